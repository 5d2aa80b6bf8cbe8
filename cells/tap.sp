* Tap stage

.subckt tap in_p in_n out_p out_n vdd vss

* input inverters
xin_p_up first_n in_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as clkbuf_4's input, so the PHY's buffer can stand in for a tap
xin_p_dn first_n in_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as clkbuf_4's input
xin_n_up first_p in_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as clkbuf_4's input
xin_n_dn first_p in_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as clkbuf_4's input

* Load the input inverters with diode-connected inverters. The low gain keeps the first node
* nearly linear, so an input edge reaches the later stages after a lag that depends little on its
* slope. The cost is standing current, about 0.25 mA a tap at tt.
xload_p_up first_p first_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the low gain of the first node
xload_p_dn first_p first_p vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ holds the node a little low, so a rising input trips the next stage early
xload_n_up first_n first_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xload_p_up
xload_n_dn first_n first_n vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ same as xload_p_dn

* restoring inverters
xsecond_p_up second_p first_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, keeps the first node light
xsecond_p_dn second_p first_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsecond_n_up second_n first_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xsecond_p_up
xsecond_n_dn second_n first_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xsecond_p_dn
* second-stage loads, for the same reason
xload2_p_up second_p second_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, low gain
xload2_p_dn second_p second_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xload2_n_up second_n second_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xload2_p_up
xload2_n_dn second_n second_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xload2_p_dn
xthird_n_up third_n second_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fan-out near two
xthird_n_dn third_n second_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xthird_p_up third_p second_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xthird_n_up
xthird_p_dn third_p second_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xthird_n_dn

* output inverters
xout_p_up out_p third_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two SAFF inputs and the route
xout_p_dn out_p third_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS for equal edges
xout_n_up out_n third_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xout_p_up
xout_n_dn out_n third_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xout_p_dn

* wiring
cwin_p in_p vss 0.5f
cwin_n in_n vss 0.5f
cwfirst_p first_p vss 0.2f
cwfirst_n first_n vss 0.2f
cwsecond_p second_p vss 0.3f
cwsecond_n second_n vss 0.3f
cwthird_p third_p vss 0.3f
cwthird_n third_n vss 0.3f
cwout_p out_p vss 2f
cwout_n out_n vss 2f
.ends tap
