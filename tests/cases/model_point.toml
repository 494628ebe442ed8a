# One hand-calculated point of each equation of tubas/model.py (docs/equations.md). Small-signal
# values in S and F, round numbers near the conveyor's tt point; the steps are written out so that
# each expected figure can be checked with a pocket calculator.

[rx]
# SSF port: partner M2 (bulk not at its source), follower M4 (bulk at y, not at x), sink M7,
# feedback M12, cascode M31, P source M10.
partner  = {gm = 10e-6,  gmb = 2e-6,  gds = 0.1e-6}
follower = {gm = 200e-6, gmb = 40e-6, gds = 5e-6}
sink     = {gds = 1e-6}
feedback = {gm = 500e-6, gds = 10e-6}
cascode  = {gm = 500e-6, gmb = 90e-6, gds = 10e-6}
source   = {gds = 4e-6}
# g31 = 500 + 90 + 10 = 600 uS; k = 600 / 610 = 0.98361; gcas = 10 u * 10 u / 610 u = 0.16393 uS
# g4 = 200 + 40 + 5 = 245 uS; Zd (Cd = 0) = 1 / (5 u + 1 u) = 166.667 kohm
# 1/Rx = 12.1 u + 4 u + 0.164 u + 245 u * (1 + (491.80 u - 5 u) * 166.667 k) = 20.1391 mS
rx_dc = 49.6547        # ohm, Cd = 0
# with Cd = 1 pF at 1 MHz: Zd = 1 / (6 u + j 6.2832 u) = 79.49 k - j 83.24 k
cd = 1e-12
rx_1meg = 71.8920      # ohm, |Rx|
# share = (k gm12 g4 Zd + gcas) Rx = (0.98361 * 500 u * 245 u * 166.667 k + 0.164 u) * 49.6547
share_dc = 0.997173
# alpha = share times the copy gain, here gm(copy) / gm(M12) = 490 u / 500 u = 0.98
copy_gm = 490e-6
alpha_dc = 0.977230

[ry]
# Ry = (1/(gm1 + gds1) + 1/gds9) || (1/(gm3 + gds3) + 1/gds6), no capacitance
diode_a = {gm = 300e-6, gds = 5e-6}
gds9 = 1e-6
diode_b = {gm = 120e-6, gds = 5e-6}
gds6 = 0.8e-6
# (3.279 k + 1 M) || (8 k + 1.25 M) = 1.003279 M || 1.258 M
ry = 558146.4          # ohm

[rz]
# N: M33 over M20; P: M27 over M18 (each gds_up gds_lo / (gm_up + gmb_up + gds_up + gds_lo))
n_cascode = {gm = 700e-6, gmb = 100e-6, gds = 10e-6}
n_lower_gds = 11e-6
p_cascode = {gm = 360e-6, gmb = 60e-6, gds = 17e-6}
p_lower_gds = 9.4e-6
# 110 p / 821 u = 0.133983 uS; 159.8 p / 446.4 u = 0.357975 uS; Rz = 1 / 0.491958 uS
rz_dc = 2032694.4      # ohm
cz = 20e-15
rz_1meg = 1969458.5    # ohm, |1 / (0.491958 u + j 2 pi 1 MHz 20 fF)|

[pole]
# The [rx] devices with Cd = 1 pF at the follower drain.
# g0 = 12.1 u + 4 u + 0.16393 u = 16.26393 uS; G = g0 + g4 = 261.26393 uS
# numerator = G (gds4 + gds7) + g4 (k gm12 - gds4) = 261.264 u * 6 u + 245 u * 486.803 u = 120.8344 n
# f = 120.8344 n / (2 pi * 261.264 u * 1 pF) = 73.609 MHz (gm12 / (2 pi Cd) alone is 79.6 MHz)
cd = 1e-12
f_pole = 73.60905e6    # Hz
