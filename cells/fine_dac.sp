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
xbase vctrl ibias vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=5 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ about 13 uA at tt, the fixed part of the code 15 current
xtrack vctrl quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 8 uA at tt, sets the rise at ff against the fall at ss
xtrack_capped vctrl quiet capped vss sky130_fd_pr__nfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ just strong enough at tt to hold the ceiling saturated
xceiling capped ibias vss vss sky130_fd_pr__nfet_01v8 w=6.63 l=5 ad=1.923 as=1.923 pd=13.84 ps=13.84 $ caps the capped share near 12 uA at tt
xquiet_r vdd quiet vss sky130_fd_pr__res_xhigh_po_0p35 l=175 $ about 1 Mohm, with quiet_c a 1 us filter
xquiet_c vss quiet vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, about 1 pF

* graded units, unit k feeds vctrl while the code is below k and the dump otherwise
xunit1 u1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.785 l=5 ad=0.808 as=0.808 pd=6.15 ps=6.15 $ graded for an equal delay step
xsw1_1 u1 fb3 s1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1_2 s1_3 fb2 s1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1_3 s1_2 fb1 s1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1_4 s1_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_5 u1 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_6 u1 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_7 u1 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw1d_8 u1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit2 u2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.501 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ graded for an equal delay step
xsw2_1 u2 fb3 s2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2_2 s2_3 fb2 s2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2_3 s2_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2d_4 u2 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2d_5 u2 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw2d_6 u2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit3 u3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.273 l=5 ad=0.659 as=0.659 pd=5.13 ps=5.13 $ graded for an equal delay step
xsw3_1 u3 fb3 s3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3_2 s3_3 fb2 s3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3_3 s3_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3_4 s3_2 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_5 u3 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_6 u3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_7 u3 f1 o3d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw3d_8 o3d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit4 u4 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.014 l=5 ad=0.584 as=0.584 pd=4.61 ps=4.61 $ graded for an equal delay step
xsw4_1 u4 fb3 s4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw4_2 s4_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw4d_3 u4 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw4d_4 u4 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit5 u5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.834 l=5 ad=0.532 as=0.532 pd=4.25 ps=4.25 $ graded for an equal delay step
xsw5_1 u5 fb3 s5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5_2 s5_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5_3 s5_3 fb1 s5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5_4 s5_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_5 u5 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_6 u5 f2 o5d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_7 o5d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw5d_8 o5d_2 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit6 u6 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.705 l=5 ad=0.494 as=0.494 pd=3.99 ps=3.99 $ graded for an equal delay step
xsw6_1 u6 fb3 s6_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6_2 s6_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6_3 s6_3 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6d_4 u6 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6d_5 u6 f2 o6d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw6d_6 o6d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit7 u7 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.579 l=5 ad=0.458 as=0.458 pd=3.74 ps=3.74 $ graded for an equal delay step
xsw7_1 u7 fb3 s7_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7_2 s7_3 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7_3 s7_3 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7_4 s7_3 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_5 u7 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_6 u7 f2 o7d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_7 o7d_2 f1 o7d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw7d_8 o7d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit8 u8 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.445 l=5 ad=0.419 as=0.419 pd=3.47 ps=3.47 $ graded for an equal delay step
xsw8_1 u8 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw8d_2 u8 f3 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit9 u9 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.314 l=5 ad=0.381 as=0.381 pd=3.21 ps=3.21 $ graded for an equal delay step
xsw9_1 u9 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9_2 u9 fb2 s9_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9_3 s9_2 fb1 s9_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9_4 s9_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_5 u9 f3 o9d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_6 o9d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_7 o9d_3 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw9d_8 o9d_3 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit10 u10 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.219 l=5 ad=0.354 as=0.354 pd=3.02 ps=3.02 $ graded for an equal delay step
xsw10_1 u10 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10_2 u10 fb2 s10_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10_3 s10_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10d_4 u10 f3 o10d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10d_5 o10d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw10d_6 o10d_3 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit11 u11 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.127 l=5 ad=0.327 as=0.327 pd=2.83 ps=2.83 $ graded for an equal delay step
xsw11_1 u11 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11_2 u11 fb2 s11_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11_3 s11_2 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11_4 s11_2 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_5 u11 f3 o11d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_6 o11d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_7 o11d_3 f1 o11d_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw11d_8 o11d_1 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit12 u12 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.036 l=5 ad=0.3 as=0.3 pd=2.65 ps=2.65 $ graded for an equal delay step
xsw12_1 u12 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw12_2 u12 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw12d_3 u12 f3 o12d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw12d_4 o12d_3 f2 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit13 u13 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=5 ad=0.278 as=0.278 pd=2.5 ps=2.5 $ graded for an equal delay step
xsw13_1 u13 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13_2 u13 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13_3 u13 fb1 s13_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13_4 s13_1 fb0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_5 u13 f3 o13d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_6 o13d_3 f2 o13d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_7 o13d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw13d_8 o13d_2 f0 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit14 u14 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.895 l=5 ad=0.26 as=0.26 pd=2.37 ps=2.37 $ graded for an equal delay step
xsw14_1 u14 fb3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14_2 u14 fb2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14_3 u14 fb1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14d_4 u14 f3 o14d_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14d_5 o14d_3 f2 o14d_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xsw14d_6 o14d_2 f1 dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, carries a few uA
xunit15 u15 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.842 l=5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ graded for an equal delay step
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
