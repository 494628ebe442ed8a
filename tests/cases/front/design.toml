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
