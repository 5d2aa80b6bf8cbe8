Fine delay stage
.subckt fine_stage in_p in_n out_p out_n vctrl vdd vss

* first cell
xc1_in_p mid_n in_p tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small gate load on the driver
xc1_in_n mid_p in_n tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small gate load on the driver
xc1_tail tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=2 ad=0.93 as=1.86 pd=3.5 ps=7 $ 0.25 V overdrive at code 15 (tt)
xc1_dn mid_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ symmetric load, diode half
xc1_cn mid_n vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ symmetric load, biased half
xc1_dp mid_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ symmetric load, diode half
xc1_cp mid_p vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ symmetric load, biased half

* second cell
xc2_in_p out_n mid_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as first cell
xc2_in_n out_p mid_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as first cell
xc2_tail tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=2 ad=0.93 as=1.86 pd=3.5 ps=7 $ same as first cell
xc2_dn out_n out_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ same as first cell
xc2_cn out_n vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ same as first cell
xc2_dp out_p out_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ same as first cell
xc2_cp out_p vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ same as first cell

* half-replica
xr_in rep vdd rtail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a conducting cell side
xr_tail rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=2 ad=0.93 as=1.86 pd=3.5 ps=7 $ copy of a cell tail
xr_d rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ copy of a cell load
xr_c rep vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=1.6 ps=3.6 $ copy of a cell load

* replica amplifier
* The replica node drives the diode side of the mirror, so a high replica level raises vbn.
xa_p ota rep ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 50 um2 for offset, low Vt for tail headroom
xa_n vbn vctrl ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 50 um2 for offset, low Vt for tail headroom
xa_ld ota ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, long for flicker noise
xa_lo vbn ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, long for flicker noise
xa_tail ota_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, 1:1 with the bias diode

* amplifier bias from vctrl
* The tail current follows the DAC through vctrl, so the loop starts whenever the DAC draws current.
xb_p nbias vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a load device at 1/7 scale, tracks the DAC current
xb_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold to the NMOS tail

* compensation
xcomp vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.5 pF, dominant pole

* wiring
cw_mid_p mid_p vss 1.5f
cw_mid_n mid_n vss 1.5f
cw_out_p out_p vss 2f
cw_out_n out_n vss 2f
cw_vbn vbn vss 3f
cw_vctrl vctrl vss 5f
.ends fine_stage
