* Bias current reference

.subckt bias_ref ibias0 ibias1 ibias2 vdd vss

* beta multiplier core
* The resistor is n-diffusion because its positive temperature coefficient cancels most
* of the mobility's, which keeps the output within about 15% over corners and temperature.
xcorep1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ long for output resistance
xcorep2 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode, sets the mirror gate
xcoren1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device
xcoren2a gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
xcoren2b gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
xcoren2c gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
xcoren2d gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
xdegen degen vss vss sky130_fd_pr__res_generic_nd w=0.5 l=51 $ sets 10 uA in each core branch

* start-up
xstartpull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, about 1 uA
xstartoff start gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once the core runs
xstartkick gate_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the mirror gate down from zero current

* outputs, two units each for 20 uA
xout0a ibias0 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the core devices
xout0b ibias0 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the core devices
xout1a ibias1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the core devices
xout1b ibias1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the core devices
xout2a ibias2 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the core devices
xout2b ibias2 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the core devices

* wiring
cwgatep gate_p vss 5f
cwgaten gate_n vss 2f

.ends bias_ref
