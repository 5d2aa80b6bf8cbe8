segment delay tables
.include ../cells/segment.sp

* supply and bias
vsup vdd 0 {vdd}
xbias ibias ibias_spare1 ibias_spare2 vdd 0 bias_ref

* Complementary input at 250 MHz through a driver equal to a segment's own output stage, so the input edges are
* those that segment B sees from segment A. The period is longer than the longest delay at ss, so every output
* edge pairs with the input edge that caused it.
vinp src_p 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vinn src_n 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)
xdrive src_p src_n vdd vdd in_p in_n drive_state vdd 0 strobe_gate

* Coarse code k is set just after 18 + 8k ns, in a high phase of in_p. The true chain's register takes it at the
* falling edge 1 ns later and the complement chain's at the next rising edge, so the edges from 23 + 8k ns show its
* delay. The sweep rests at code 0 before 26 ns. Its edges sit off whole nanoseconds, because an edge on one
* stopped ngspice with a time step too small.
vsweep0 sweep0 0 pulse(0 {vdd} 26.0137n 50p 50p 7.95n 16n)
vsweep1 sweep1 0 pulse(0 {vdd} 34.0137n 50p 50p 15.95n 32n)
vsweep2 sweep2 0 pulse(0 {vdd} 50.0137n 50p 50p 31.95n 64n)
vsweep3 sweep3 0 pulse(0 {vdd} 82.0137n 50p 50p 100n 200n)
ec0 c0 held0 sweep0 0 1
ec1 c1 held1 sweep1 0 1
ec2 c2 held2 sweep2 0 1
ec3 c3 held3 sweep3 0 1
eh0 held0 0 vdd 0 0
eh1 held1 0 vdd 0 0
eh2 held2 0 vdd 0 0
eh3 held3 0 vdd 0 0

* fine code and direct load as gains of 0 or 1 on the supply
ef0 f0 0 vdd 0 0
ef1 f1 0 vdd 0 0
ef2 f2 0 vdd 0 0
ef3 f3 0 vdd 0 0
edload dload 0 vdd 0 0
vload load 0 {vdd}
ven en 0 {vdd}
vrstn rstn 0 {vdd}

xdut in_p in_n out_p out_n c0 c1 c2 c3 load dload f0 f1 f2 f3 en rstn state ibias vdd 0 segment

* Loads as in the core: every input and output net carries one entry net and one tap stage, and every tap
* output two SAFF data inputs, as segment B's nets do.
xtapin in_p in_n tin_p tin_n vdd 0 tap
xtin1 0 tin_p tin_n vdd 0 saff_dummy
xtin2 0 tin_n tin_p vdd 0 saff_dummy
xentp out_p vdd 0 entry_dummy
xentn out_n vdd 0 entry_dummy
xtapout out_p out_n tout_p tout_n vdd 0 tap
xtout1 0 tout_p tout_n vdd 0 saff_dummy
xtout2 0 tout_n tout_p vdd 0 saff_dummy

.save v(in_p) v(in_n) v(out_p) v(out_n)
.save v(xdut.xcoarse.sp0) v(xdut.xcoarse.sn0)
.save v(xdut.xcoarse.sp1) v(xdut.xcoarse.sn1)
.save v(xdut.xcoarse.sp2) v(xdut.xcoarse.sn2)
.save v(xdut.xcoarse.sp3) v(xdut.xcoarse.sn3)
.save v(xdut.xcoarse.sp4) v(xdut.xcoarse.sn4)
.save v(xdut.xcoarse.sp5) v(xdut.xcoarse.sn5)
.save v(xdut.xcoarse.sp6) v(xdut.xcoarse.sn6)
.save v(xdut.xcoarse.sp7) v(xdut.xcoarse.sn7)
.save v(xdut.xcoarse.sp8) v(xdut.xcoarse.sn8)
.save v(xdut.xcoarse.sp9) v(xdut.xcoarse.sn9)
.save v(xdut.xcoarse.sp10) v(xdut.xcoarse.sn10)
.save v(xdut.xcoarse.sp11) v(xdut.xcoarse.sn11)
.save v(xdut.xcoarse.sp12) v(xdut.xcoarse.sn12)
.save v(xdut.xcoarse.sp13) v(xdut.xcoarse.sn13)
.save v(xdut.xcoarse.sp14) v(xdut.xcoarse.sn14)
.save v(xdut.xcoarse.sp15) v(xdut.xcoarse.sn15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
setplot const

* Sweep coarse through the load path in one transient, at fine code 0.
tran 5p 148n 17n 20p
wrdata segment_coarse.txt v(in_p) v(in_n) v(out_p) v(out_n)
wrdata segment_select.txt v(in_p) v(in_n) v(xdut.xcoarse.sp0) v(xdut.xcoarse.sp1) v(xdut.xcoarse.sp2) v(xdut.xcoarse.sp3) v(xdut.xcoarse.sp4) v(xdut.xcoarse.sp5) v(xdut.xcoarse.sp6) v(xdut.xcoarse.sp7) v(xdut.xcoarse.sp8) v(xdut.xcoarse.sp9) v(xdut.xcoarse.sp10) v(xdut.xcoarse.sp11) v(xdut.xcoarse.sp12) v(xdut.xcoarse.sp13) v(xdut.xcoarse.sp14) v(xdut.xcoarse.sp15) v(xdut.xcoarse.sn0) v(xdut.xcoarse.sn1) v(xdut.xcoarse.sn2) v(xdut.xcoarse.sn3) v(xdut.xcoarse.sn4) v(xdut.xcoarse.sn5) v(xdut.xcoarse.sn6) v(xdut.xcoarse.sn7) v(xdut.xcoarse.sn8) v(xdut.xcoarse.sn9) v(xdut.xcoarse.sn10) v(xdut.xcoarse.sn11) v(xdut.xcoarse.sn12) v(xdut.xcoarse.sn13) v(xdut.xcoarse.sn14) v(xdut.xcoarse.sn15)
destroy all

* Sweep fine at coarse 0, each code from its own operating point, with the register held open. The loop's
* preset sets stride to 15 to take the end codes only.
alter edload gain = 1
let stride = 1
let runs = 1
let fine = 0
while fine < 16
  let bit0 = (fine % 2)
  let bit1 = (floor(fine / 2) % 2)
  let bit2 = (floor(fine / 4) % 2)
  let bit3 = (floor(fine / 8) % 2)
  alter ef0 gain = $&bit0
  alter ef1 gain = $&bit1
  alter ef2 gain = $&bit2
  alter ef3 gain = $&bit3
  tran 5p 12n 8.5n 10p
  wrdata segment_fine{$&fine}.txt v(in_p) v(in_n) v(out_p) v(out_n)
  destroy all
  let runs = runs + 1
  let fine = fine + stride
end

* Take the longest code, then the top coarse code at fine 0 in a run started alike.
alter eh0 gain = 1
alter eh1 gain = 1
alter eh2 gain = 1
alter eh3 gain = 1
tran 5p 14n 8.5n 10p
wrdata segment_longest.txt v(in_p) v(in_n) v(out_p) v(out_n)
destroy all
let runs = runs + 1
alter ef0 gain = 0
alter ef1 gain = 0
alter ef2 gain = 0
alter ef3 gain = 0
tran 5p 14n 8.5n 10p
wrdata segment_top.txt v(in_p) v(in_n) v(out_p) v(out_n)
let runs = runs + 1
echo "segment_runs = $&runs"
.endc
.end
