Differential to CMOS converter
.subckt d2c in_p in_n out vdd vss

* Steer the latch from the inputs
* The pair's sources sit on ground, so no node here keeps a level from the last edge. Regular threshold
* keeps the side whose input rests at vctrl (0.58 to 0.95 V) weak against the pull-up.
xpair_p out_b in_p vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ the side resting at vctrl draws current in proportion, and 2.4 um added 0.4 mW a segment at tt
xpair_n out in_n vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches pair_p

* Restore the high side
xup out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the rising edge into the gate inputs, wider fights the pair longer at each flip
xup_b out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ lighter, out_b drives only gates inside the cell

* Start the rising edge
xlift vdd in_p out vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ small, since an input at vctrl leaves it partly on
xlift_b vdd in_n out_b vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ matches lift

* Hold the low side at ground
xsink out out_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, so it barely slows the flip
xsink_b out_b out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches sink

* Estimate wiring
cw_out out vss 1.5f
cw_out_b out_b vss 1.1f
.ends d2c
