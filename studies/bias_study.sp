* bench-side PTAT bias used by the topology study (the same circuit as benches/bias_model.sp)
.subckt bias_model iout vdd vss
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ20 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ21 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ22 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ23 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ24 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ25 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ26 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ27 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1 n2 e2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.6
XMA e1 g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XMB n2 g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XMO iout g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Eamp g vss n2 e1 1e4
.ends
