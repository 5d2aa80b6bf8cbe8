Fine control DAC
.subckt fine_dac f0 f1 f2 f3 ibias vctrl vdd vss

* reference diode
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 um2 for matching, takes 20 uA

* code complements
xinv0_p fb0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xinv0_n fb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xinv1_p fb1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xinv1_n fb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xinv2_p fb2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xinv2_n fb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xinv3_p fb3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xinv3_n fb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* always-on share, sets code 15
* The code 15 current is built from three parts so that the slow end follows gate speed over the corners, with
* no part taken from the supply. A fixed mirror moves with the bias reference, which runs about 9% high at ss and
* 11% low at ff, the opposite of gate speed. A long device gated by two stacked diodes on a copy of ibias falls
* to about 0.68 at ss and rises to about 1.5 at ff. A second such device runs into a mirror that caps its
* current, so it falls at ss but cannot rise at ff.
xbase vctrl ibias vss vss sky130_fd_pr__nfet_01v8 w=2.900 l=5 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ about 5.5 uA at tt, the fixed part of the code 15 current
xtrack vctrl high vss vss sky130_fd_pr__nfet_01v8 w=0.610 l=6.6 ad=0.177 as=0.177 pd=1.8 ps=1.8 $ about 7 uA at tt, sets the rise at ff against the fall at ss
xtrack_capped vctrl high capped vss sky130_fd_pr__nfet_01v8 w=2.600 l=6 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ a little short of the ceiling at tt, so that it still falls at ss
xceiling capped ibias vss vss sky130_fd_pr__nfet_01v8 w=12.324 l=5 ad=3.574 as=3.574 pd=25.23 ps=25.23 $ caps the capped share near 24 uA at tt

* gate for the tracking share
* Two diodes at a mirrored 2 uA set high near 1.5 V from ibias alone, so that high rejects the supply.
xhigh_sink high_p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 uA
xhigh_pd high_p high_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 for matching
xhigh_ps high high_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 for matching, long for output resistance
xhigh_d1 high high middle vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper diode
xhigh_d2 middle middle vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower diode

* graded units, unit k feeds vctrl while the code is below k and the dump otherwise
xunit1 u1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.746 l=5 ad=0.796 as=0.796 pd=6.07 ps=6.07 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw1_1 u1 fb3 s1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1_2 s1_3 fb2 s1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1_3 s1_2 fb1 s1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1_4 s1_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_5 u1 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_6 u1 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_7 u1 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_8 u1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit2 u2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.466 l=5 ad=0.715 as=0.715 pd=5.51 ps=5.51 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw2_1 u2 fb3 s2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2_2 s2_3 fb2 s2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2_3 s2_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2d_4 u2 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2d_5 u2 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2d_6 u2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit3 u3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.242 l=5 ad=0.65 as=0.65 pd=5.06 ps=5.06 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw3_1 u3 fb3 s3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3_2 s3_3 fb2 s3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3_3 s3_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3_4 s3_2 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_5 u3 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_6 u3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_7 u3 f1 o3d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_8 o3d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit4 u4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.986 l=5 ad=0.576 as=0.576 pd=4.55 ps=4.55 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw4_1 u4 fb3 s4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw4_2 s4_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw4d_3 u4 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw4d_4 u4 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit5 u5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.808 l=5 ad=0.524 as=0.524 pd=4.2 ps=4.2 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw5_1 u5 fb3 s5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5_2 s5_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5_3 s5_3 fb1 s5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5_4 s5_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_5 u5 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_6 u5 f2 o5d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_7 o5d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_8 o5d_2 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit6 u6 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.681 l=5 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw6_1 u6 fb3 s6_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6_2 s6_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6_3 s6_3 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6d_4 u6 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6d_5 u6 f2 o6d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6d_6 o6d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit7 u7 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.557 l=5 ad=0.452 as=0.452 pd=3.69 ps=3.69 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw7_1 u7 fb3 s7_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7_2 s7_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7_3 s7_3 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7_4 s7_3 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_5 u7 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_6 u7 f2 o7d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_7 o7d_2 f1 o7d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_8 o7d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit8 u8 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.425 l=5 ad=0.413 as=0.413 pd=3.43 ps=3.43 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw8_1 u8 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw8d_2 u8 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit9 u9 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.295 l=5 ad=0.376 as=0.376 pd=3.17 ps=3.17 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw9_1 u9 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9_2 u9 fb2 s9_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9_3 s9_2 fb1 s9_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9_4 s9_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_5 u9 f3 o9d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_6 o9d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_7 o9d_3 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_8 o9d_3 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit10 u10 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.202 l=5 ad=0.349 as=0.349 pd=2.98 ps=2.98 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw10_1 u10 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10_2 u10 fb2 s10_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10_3 s10_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10d_4 u10 f3 o10d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10d_5 o10d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10d_6 o10d_3 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit11 u11 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.111 l=5 ad=0.322 as=0.322 pd=2.8 ps=2.8 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw11_1 u11 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11_2 u11 fb2 s11_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11_3 s11_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11_4 s11_2 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_5 u11 f3 o11d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_6 o11d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_7 o11d_3 f1 o11d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_8 o11d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit12 u12 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.022 l=5 ad=0.296 as=0.296 pd=2.62 ps=2.62 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw12_1 u12 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw12_2 u12 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw12d_3 u12 f3 o12d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw12d_4 o12d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit13 u13 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.946 l=5 ad=0.274 as=0.274 pd=2.47 ps=2.47 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw13_1 u13 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13_2 u13 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13_3 u13 fb1 s13_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13_4 s13_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_5 u13 f3 o13d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_6 o13d_3 f2 o13d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_7 o13d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_8 o13d_2 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit14 u14 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.882 l=5 ad=0.256 as=0.256 pd=2.34 ps=2.34 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw14_1 u14 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14_2 u14 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14_3 u14 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14d_4 u14 f3 o14d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14d_5 o14d_3 f2 o14d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14d_6 o14d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit15 u15 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.830 l=5 ad=0.241 as=0.241 pd=2.24 ps=2.24 $ graded for an equal delay step, 1.2% over the earlier grading to hold code 0
xsw15_1 u15 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw15_2 u15 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw15_3 u15 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw15_4 u15 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw15d_5 u15 f3 o15d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw15d_6 o15d_3 f2 o15d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw15d_7 o15d_2 f1 o15d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw15d_8 o15d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA

* replica load
xload_d vctrl vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ a cell load at 1:3.2, sets vctrl near 0.8 V at code 0
xload_c vctrl vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ a cell load at 1:3.2, sets vctrl near 0.8 V at code 0

* dump for unused units
* Steering keeps the unit drains near vctrl, so that the shared gate node is not kicked on a code change.
xdump dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sits near vctrl at mid-range

* filter to the supply
xfilter vdd vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=10 nf=3 ad=23.2 as=23.2 pd=81.16 ps=81.16 $ MOS capacitor, about 10 pF, holds vctrl to the supply on a fast step against the amplifier's input

* wiring
cw_vctrl vctrl vss 5f
cw_ibias ibias vss 2f
.ends fine_dac
