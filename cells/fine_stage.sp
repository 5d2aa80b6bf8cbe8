Fine delay stage
.subckt fine_stage in_p in_n out_p out_n vctrl vdd vss

* First cell
xc1_in_p mid_n in_p tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ low Vt, steers the whole tail at the smallest swing
xc1_in_n mid_p in_n tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches the other input
xc1_tail tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=24.6 l=1 nf=4 ad=3.567 as=5.351 pd=13.46 ps=20.19 $ saturated through the switching dip at code 0, so its current does not follow the supply
xc1_dn mid_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=2 ad=0.841 as=1.682 pd=3.48 ps=6.96 $ about 255 uA a side at code 0 with vctrl near 0.81 V (tt)
xc1_cn mid_n vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=2 ad=0.841 as=1.682 pd=3.48 ps=6.96 $ matches the diode half
xc1_dp mid_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=2 ad=0.841 as=1.682 pd=3.48 ps=6.96 $ about 255 uA a side at code 0 with vctrl near 0.81 V (tt)
xc1_cp mid_p vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=2 ad=0.841 as=1.682 pd=3.48 ps=6.96 $ matches the diode half

* Second cell, into both converters
xc2_in_p out_n mid_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ low Vt, steers the whole tail at the smallest swing
xc2_in_n out_p mid_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches the other input
xc2_tail tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=24.6 l=1 nf=4 ad=3.567 as=5.351 pd=13.46 ps=20.19 $ as the first cell's tail
xc2_dn out_n out_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=2 ad=0.841 as=1.682 pd=3.48 ps=6.96 $ about 255 uA a side at code 0 with vctrl near 0.81 V (tt)
xc2_cn out_n vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=2 ad=0.841 as=1.682 pd=3.48 ps=6.96 $ matches the diode half
xc2_dp out_p out_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=2 ad=0.841 as=1.682 pd=3.48 ps=6.96 $ about 255 uA a side at code 0 with vctrl near 0.81 V (tt)
xc2_cp out_p vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=2 ad=0.841 as=1.682 pd=3.48 ps=6.96 $ matches the diode half

* Copy one conducting side at half scale, finger for finger
xr_in rep vdd rtail vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ half of a cell input
xr_tail rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12.3 l=1 nf=2 ad=1.784 as=3.567 pd=6.73 ps=13.46 $ two fingers of a cell tail
xr_d rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ one finger of a cell load
xr_c rep vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ one finger of a cell load

* Hold the replica level at vctrl
* The replica node drives the diode side of the mirror, so a high replica level raises vbn.
xa_p ota rep ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 50 um2 for offset, low Vt for tail headroom
xa_n vbn vctrl ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 50 um2 for offset, low Vt for tail headroom
xa_ld ota ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, long for flicker noise
xa_lo vbn ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, long for flicker noise
xa_tail ota_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ tail, 2:1 with the bias diode, so the loop keeps its speed with the larger compensation

* Bias the amplifier from vctrl
* The tail current follows the DAC through vctrl, so the loop starts whenever the DAC draws current.
xb_p nbias vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a small load copy, tracks the DAC current
xb_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold to the NMOS tail

* Tie the amplifier's tail to the supply
* The pair's gate capacitance then moves with the supply on a fast step and does not hold rep and vctrl back.
xboot vdd ota_tail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.5 pF, channel held on by the tail's low level

* Compensate on vbn
xcomp vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16 $ about 2 pF, dominant pole, holds vbn against the tails' coupling on a supply step

* Estimate wiring
cw_mid_p mid_p vss 1.5f
cw_mid_n mid_n vss 1.5f
cw_out_p out_p vss 2f
cw_out_n out_n vss 2f
cw_vbn vbn vss 3f
cw_vctrl vctrl vss 5f
.ends fine_stage
