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
* The code 15 current is built from three parts so that the slow end follows gate speed over the corners. A fixed
* mirror moves with the bias reference, which runs about 9% high at ss and 11% low at ff, the opposite of gate
* speed. A device gated by the filtered supply falls to about 0.6 at ss and rises to about 1.7 at ff. A second
* supply-gated device runs into a mirror that caps its current, so it falls at ss but cannot rise at ff.
xbase vctrl ibias vss vss sky130_fd_pr__nfet_01v8 w=7.14 l=5 ad=2.071 as=2.071 pd=14.86 ps=14.86 $ about 14 uA at tt, the fixed part of the code 15 current
xtrack vctrl quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 8 uA at tt, sets the rise at ff against the fall at ss
xtrack_capped vctrl quiet capped vss sky130_fd_pr__nfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ just strong enough at tt to hold the ceiling saturated
xceiling capped ibias vss vss sky130_fd_pr__nfet_01v8 w=6.63 l=5 ad=1.923 as=1.923 pd=13.84 ps=13.84 $ caps the capped share near 12 uA at tt
xquiet_r vdd quiet vss sky130_fd_pr__res_xhigh_po_0p35 l=175 $ about 1 Mohm, with quiet_c a 1 us filter
xquiet_c vss quiet vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, about 1 pF

* graded units, unit k feeds vctrl while the code is below k and the dump otherwise
xunit1 u1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.713 l=5 ad=0.787 as=0.787 pd=6.01 ps=6.01 $ graded for an equal delay step
xsw1_1 u1 fb3 s1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1_2 s1_3 fb2 s1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1_3 s1_2 fb1 s1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1_4 s1_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_5 u1 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_6 u1 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_7 u1 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_8 u1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit2 u2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.437 l=5 ad=0.707 as=0.707 pd=5.45 ps=5.45 $ graded for an equal delay step
xsw2_1 u2 fb3 s2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2_2 s2_3 fb2 s2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2_3 s2_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2d_4 u2 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2d_5 u2 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2d_6 u2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit3 u3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.215 l=5 ad=0.642 as=0.642 pd=5.01 ps=5.01 $ graded for an equal delay step
xsw3_1 u3 fb3 s3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3_2 s3_3 fb2 s3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3_3 s3_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3_4 s3_2 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_5 u3 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_6 u3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_7 u3 f1 o3d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_8 o3d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit4 u4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.962 l=5 ad=0.569 as=0.569 pd=4.5 ps=4.5 $ graded for an equal delay step
xsw4_1 u4 fb3 s4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw4_2 s4_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw4d_3 u4 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw4d_4 u4 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit5 u5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.787 l=5 ad=0.518 as=0.518 pd=4.15 ps=4.15 $ graded for an equal delay step
xsw5_1 u5 fb3 s5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5_2 s5_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5_3 s5_3 fb1 s5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5_4 s5_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_5 u5 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_6 u5 f2 o5d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_7 o5d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_8 o5d_2 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit6 u6 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.661 l=5 ad=0.482 as=0.482 pd=3.9 ps=3.9 $ graded for an equal delay step
xsw6_1 u6 fb3 s6_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6_2 s6_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6_3 s6_3 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6d_4 u6 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6d_5 u6 f2 o6d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6d_6 o6d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit7 u7 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.539 l=5 ad=0.446 as=0.446 pd=3.66 ps=3.66 $ graded for an equal delay step
xsw7_1 u7 fb3 s7_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7_2 s7_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7_3 s7_3 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7_4 s7_3 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_5 u7 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_6 u7 f2 o7d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_7 o7d_2 f1 o7d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_8 o7d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit8 u8 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.408 l=5 ad=0.408 as=0.408 pd=3.4 ps=3.4 $ graded for an equal delay step
xsw8_1 u8 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw8d_2 u8 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit9 u9 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=5 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ graded for an equal delay step
xsw9_1 u9 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9_2 u9 fb2 s9_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9_3 s9_2 fb1 s9_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9_4 s9_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_5 u9 f3 o9d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_6 o9d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_7 o9d_3 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_8 o9d_3 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit10 u10 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.188 l=5 ad=0.345 as=0.345 pd=2.96 ps=2.96 $ graded for an equal delay step
xsw10_1 u10 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10_2 u10 fb2 s10_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10_3 s10_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10d_4 u10 f3 o10d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10d_5 o10d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10d_6 o10d_3 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit11 u11 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.098 l=5 ad=0.318 as=0.318 pd=2.78 ps=2.78 $ graded for an equal delay step
xsw11_1 u11 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11_2 u11 fb2 s11_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11_3 s11_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11_4 s11_2 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_5 u11 f3 o11d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_6 o11d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_7 o11d_3 f1 o11d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_8 o11d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit12 u12 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.01 l=5 ad=0.293 as=0.293 pd=2.6 ps=2.6 $ graded for an equal delay step
xsw12_1 u12 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw12_2 u12 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw12d_3 u12 f3 o12d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw12d_4 o12d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit13 u13 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.935 l=5 ad=0.271 as=0.271 pd=2.45 ps=2.45 $ graded for an equal delay step
xsw13_1 u13 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13_2 u13 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13_3 u13 fb1 s13_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13_4 s13_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_5 u13 f3 o13d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_6 o13d_3 f2 o13d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_7 o13d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_8 o13d_2 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit14 u14 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.872 l=5 ad=0.253 as=0.253 pd=2.32 ps=2.32 $ graded for an equal delay step
xsw14_1 u14 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14_2 u14 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14_3 u14 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14d_4 u14 f3 o14d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14d_5 o14d_3 f2 o14d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14d_6 o14d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit15 u15 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=5 ad=0.238 as=0.238 pd=2.22 ps=2.22 $ graded for an equal delay step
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
xfilter vdd vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ MOS capacitor, holds vctrl to the supply on a step

* wiring
cw_vctrl vctrl vss 5f
cw_ibias ibias vss 2f
.ends fine_dac
