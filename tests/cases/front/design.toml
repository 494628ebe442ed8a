# Sizes of the conveyor. w is one finger's width in um, l the length in um, m the number
# of fingers. Written by `make adopt` (tubas/study.py) from the sizing study's proposal:
#   study dccii-tpe-seed7, seed 7, trial 1 of 60, storage sqlite:///build/size/study.db; trials that meet every row: 1
#   alpha spread over the study's 16 samples at tt: alpha_p 0.9250 to 1.0981, alpha_n 0.9014 to 1.0885
# docs/design.md gives the reasons for the topology; docs/sizing.md for the sizes.
[dev]
M5  = {w = 8, l = 4, m = 1}
M25 = {w = 8, l = 4, m = 2}
M8  = {w = 10, l = 2, m = 4}
M35 = {w = 10, l = 2, m = 2}
M34 = {w = 1, l = 4, m = 1}
M37 = {w = 8, l = 4, m = 1}
M36 = {w = 2, l = 2, m = 1}
M9  = {w = 10, l = 2, m = 4}
M1  = {w = 5, l = 0.5, m = 8}
M3  = {w = 5, l = 1, m = 16}
M6  = {w = 8, l = 4, m = 2}
M10 = {w = 10, l = 2, m = 20}
M2  = {w = 5, l = 0.5, m = 1}
M4  = {w = 5, l = 1, m = 32}
M7  = {w = 8, l = 4, m = 4}
M12 = {w = 5, l = 0.5, m = 4}
M31 = {w = 5, l = 0.5, m = 4}
M13 = {w = 10, l = 2, m = 20}
M14 = {w = 5, l = 0.5, m = 1}
M15 = {w = 5, l = 1, m = 32}
M16 = {w = 8, l = 4, m = 4}
M19 = {w = 5, l = 0.5, m = 4}
M32 = {w = 5, l = 0.5, m = 4}
M20 = {w = 5, l = 0.5, m = 4}
M33 = {w = 5, l = 0.5, m = 4}
M24 = {w = 5, l = 0.5, m = 4}
M26 = {w = 5, l = 0.5, m = 4}
M21 = {w = 5, l = 0.5, m = 4}
M28 = {w = 5, l = 0.5, m = 4}
M18 = {w = 5, l = 0.5, m = 4}
M27 = {w = 5, l = 0.5, m = 4}
M38 = {w = 5, l = 5, m = 3}
M39 = {w = 5, l = 5, m = 3}
R38 = {w = 0.35, l = 2, m = 1}
R39 = {w = 0.35, l = 2, m = 1}

# Margins that the sizing study requires of the schematic at every corner point, the run
# that gave the guard bands, and the points where each trial runs first (design review DR20).
[study]
guard_run = "signoff run at commit afe1aca, wire resistance, and make schematic-rows at commit afe1aca, the same design"
screen = ["ss_cold vdd=1.62", "sf_cold_high vdd=1.62", "sf_cold_low vdd=1.62", "fs_cold_high vdd=1.62", "fs_hot_low vdd=1.62", "fs_hot_low vdd=1.98", "fs_hot_high vdd=1.98"]
screen_run = "worst points of the schematic rows after the guard bands in docs/rows.md (make test at commit 47640d6) and the start's rxn miss in the 60-trial study at commit b45c38a"

# idd keeps 20 uA under its row, first held for the real bias cell against the bench
# model; the cell is inside the conveyor now and the margin stays.
[study.required]
idd = {max = 380}

# Extracted over schematic value, least and greatest over the corner points; the
# damping rows take the greatest difference (`python -m tubas.study guards`). With wire
# resistance rxn and idd read under 1; the study scales a limit only toward tightening.
[study.guard]
rxp = {low = 0.9828, high = 1.0432}
rxn = {low = 0.8593, high = 0.9615}
alpha_p = {low = 1.0007, high = 1.0011}
alpha_n = {low = 1.0058, high = 1.0079}
beta_p = {low = 0.9997, high = 1.0009}
beta_n = {low = 1, high = 1.0015}
bw_p = {low = 0.361, high = 0.4643}
bw_n = {low = 0.4111, high = 0.4897}
idd = {low = 0.9813, high = 0.9873}
damp_p = {offset = 0.0093}
damp_n = {offset = 0.0073}

# The block as the sizer sees it: its cell, the row whose greatest value over the points is the
# second objective, the matched groups whose one device's gate area (W L m) the proposal's tables
# show, the parameters the front's table shows, and the rows whose worst value the trade-off
# table shows.
[study.block]
cell = "dccii"
name = "conveyor"
greatest = "idd"
areas = ["n_mirror", "p_mirror"]
shown = ["follower_m"]
worst = ["bw_p", "bw_n", "idd", "damp_p", "damp_n"]

# The first objective: how far the worse of alpha_p's and alpha_n's mean -/+ 3 sigma reaches past
# the window, over the study's own seeds at one corner point. signoff's samples use seeds 1 to 40
# and stay a check on the result.
[study.spread]
bench = "itransfer"
figures = ["alpha_p", "alpha_n"]
window = [0.97, 1.02]
corner = "tt"
vdd = 1.8
seeds = [1001, 1002, 1003, 1004, 1005, 1006, 1007, 1008, 1009, 1010, 1011, 1012, 1013, 1014, 1015, 1016]

# The parameters: matched devices share one, and branch currents move through the finger counts
# of sources and sinks. The bounds hold the gm/ID start and the committed design. The layout
# generator draws a matched pair in common centroid from one finger or an even count (design review
# DR25), so the four matched groups' counts are drawn on that grid only; a cascode count is drawn
# as an index into its grid.
[study.params]
n_mirror_w = {devices = ["M19", "M20", "M12", "M24"], field = "w", low = 2.0, high = 8.0, step = 0.5}
n_mirror_l = {devices = ["M19", "M20", "M12", "M24"], field = "l", low = 0.5, high = 10.0, step = 0.25}
n_mirror_m = {devices = ["M19", "M20", "M12", "M24"], field = "m", low = 2, high = 24, step = 2}
p_mirror_w = {devices = ["M21", "M18"], field = "w", low = 2.0, high = 8.0, step = 0.5}
p_mirror_l = {devices = ["M21", "M18"], field = "l", low = 0.5, high = 8.0, step = 0.25}
p_mirror_m = {devices = ["M21", "M18"], field = "m", low = 2, high = 32, step = 2}
n_cascode_m = {devices = ["M31", "M32", "M33", "M26"], field = "m", low = 1, high = 8, step = 1, grid = [1, 2, 4, 6, 8]}
p_cascode_m = {devices = ["M28", "M27"], field = "m", low = 1, high = 8, step = 1, grid = [1, 2, 4, 6, 8]}
follower_m = {devices = ["M4", "M15"], field = "m", low = 16, high = 48, step = 2}
source_m = {devices = ["M10", "M13"], field = "m", low = 10, high = 28, step = 1}
sink_m = {devices = ["M7", "M16"], field = "m", low = 2, high = 6, step = 1}
lead_m = {devices = ["M38", "M39"], field = "m", low = 1, high = 6, step = 1}
lead_l = {devices = ["R38", "R39"], field = "l", low = 1.0, high = 4.0, step = 0.25}
