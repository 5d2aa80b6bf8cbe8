Differential to CMOS converter
.subckt d2c in_p in_n out vdd vss

* Steer the latch from the inputs
xpair_p out_b in_p foot vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ flips the loads within 50 ps at ss, and a 0.56 V swing still steers it
xpair_n out in_n foot vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ matches pair_p
xfoot foot foot vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide and low Vt, so the foot carries a static flip and settles the state without an edge
xfoot_cap vdd foot vdd vdd sky130_fd_pr__pfet_01v8 w=8.7 l=9.9 ad=2.523 as=2.523 pd=17.98 ps=17.98 $ about 86 um2 of gate, holds the foot while an edge draws current

* Restore the high side
xup out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ wide, it carries the rising edge into the gate inputs
xup_b out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ lighter, out_b drives only gates inside the cell

* Start the rising edge
xlift vdd in_p out vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ small, since a 1.15 V input leaves it partly on against the sink
xlift_b vdd in_n out_b vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ matches lift

* Pull the low side to ground
xsink out out_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ small, takes the low level from the foot toward ground without slowing the flip
xsink_b out_b out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ matches sink

* Estimate wiring
cw_out out vss 1.5f
cw_out_b out_b vss 1.1f
cw_foot foot vss 0.5f
.ends d2c
