Differential to CMOS converter
.subckt d2c in_p in_n out vdd vss

* Steer the latch from the inputs
xpair_p out_b in_p foot vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ each fine output carries two pairs and two lifts, so kept small for the second fine cell
xpair_n out in_n foot vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matches pair_p
xfoot foot foot vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice a pair device and low Vt, so the foot carries a static flip
xfoot_cap vdd foot vdd vdd sky130_fd_pr__pfet_01v8 w=8.7 l=9.9 ad=2.523 as=2.523 pd=17.98 ps=17.98 $ about 86 um2 of gate, holds the foot while an edge draws current

* Restore the high side
xup out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the rising edge into the gate inputs, wider slows the flip of out_b
xup_b out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ lighter, out_b drives only gates inside the cell

* Start the rising edge
xlift vdd in_p out vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ small, since a 1.15 V input leaves it partly on against the sink
xlift_b vdd in_n out_b vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ matches lift

* Pull the low side to ground
xsink out out_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, takes the low level from the foot toward ground without slowing the flip
xsink_b out_b out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches sink

* Estimate wiring
cw_out out vss 1.5f
cw_out_b out_b vss 1.1f
cw_foot foot vss 0.5f
.ends d2c
