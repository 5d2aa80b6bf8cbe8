* SAFF input dummy

* The input inverters of a SAFF with their drains on the rails, so they never switch. They are about 11%
* wider than the real ones to make up for the Miller charge of a switching inverter. On a 50 ps edge at
* tt an input draws 3.800 fC here against 3.797 fC on a real SAFF's clock or data input.
.subckt saff_dummy clk d_p d_n vdd vss
xclk_up vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=0.15 ad=0.27 as=0.27 pd=2.44 ps=2.44 $ SAFF clock inverter, widened
xclk_dn vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.136 as=0.136 pd=1.52 ps=1.52 $ SAFF clock inverter, widened
xdp_up vdd d_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=0.15 ad=0.27 as=0.27 pd=2.44 ps=2.44 $ SAFF data inverter, widened
xdp_dn vss d_p vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.136 as=0.136 pd=1.52 ps=1.52 $ SAFF data inverter, widened
xdn_up vdd d_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=0.15 ad=0.27 as=0.27 pd=2.44 ps=2.44 $ SAFF data inverter, widened
xdn_dn vss d_n vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.136 as=0.136 pd=1.52 ps=1.52 $ SAFF data inverter, widened

* wiring
cwclk clk vss 0.5f
cwdp d_p vss 0.5f
cwdn d_n vss 0.5f
.ends saff_dummy
