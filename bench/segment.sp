segment delay tables
.include ../cells/segment.sp

* supply and bias
vsup vdd 0 {vdd}
xbias ibias ibias_spare1 ibias_spare2 vdd 0 bias_ref

* Complementary input at 533 MHz through a driver equal to a segment's own output stage, so the input edges are
* those that segment B sees from segment A. Cycle n rises at 0.2 + 1.876n ns.
* Every run is judged from cycle 1 on. The first rising edge after the operating point comes out up to 26 ps
* long, while cycles 1 to 3 read within 0.05 ps of cycles 4 to 6 at tt, ss and ss -40 C, so no run waits longer.
vinp src_p 0 pulse(0 {vdd} 0.2n 50p 50p 0.888n 1.876n)
vinn src_n 0 pulse({vdd} 0 0.2n 50p 50p 0.888n 1.876n)
xdrive src_p src_n vdd vdd in_p in_n drive_state vdd 0 strobe_gate

* Coarse code k from 1 to 15 is set 0.45 ns into cycle 1 + 3k, three cycles a code, after the fine table's
* cycles 1 to 3 at code 0. The true chain's register takes it at that cycle's falling edge and the complement
* chain's at the next rising edge, so the falling edge of the next cycle is the first that sees it in both.
vsweep0 c0 held0 pulse(0 {vdd} 8.154n 50p 50p 5.578n 11.256n)
vsweep1 c1 held1 pulse(0 {vdd} 13.782n 50p 50p 11.206n 22.512n)
vsweep2 c2 held2 pulse(0 {vdd} 25.038n 50p 50p 22.462n 45.024n)
vsweep3 c3 held3 pulse(0 {vdd} 47.550n 50p 50p 100n 200n)
vheld0 held0 0 0
vheld1 held1 0 0
vheld2 held2 0 0
vheld3 held3 0 0

* fine code as gains of 0 or 1 on the supply
ef0 f0 0 vdd 0 0
ef1 f1 0 vdd 0 0
ef2 f2 0 vdd 0 0
ef3 f3 0 vdd 0 0

* Load the code registers directly through the operating point and release them before the first edge, so both
* chains start on the held code. A register left to the operating point can settle with both latch sides equal.
vdload dload 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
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

* Device bypass off and at most T/200 a step, as in the loop bench. The code bits are plain voltage sources,
* because with controlled sources on them KLU's operating points fell through gmin stepping.
.options method=trap klu bypass=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let runs = 0

* Take fine code 0 and sweep coarse up through the load path in one run, with the select lines
save v(in_p) v(in_n) v(out_p) v(out_n)
save v(xdut.xcoarse.sp0) v(xdut.xcoarse.sp1) v(xdut.xcoarse.sp2) v(xdut.xcoarse.sp3) v(xdut.xcoarse.sp4)
save v(xdut.xcoarse.sp5) v(xdut.xcoarse.sp6) v(xdut.xcoarse.sp7) v(xdut.xcoarse.sp8) v(xdut.xcoarse.sp9)
save v(xdut.xcoarse.sp10) v(xdut.xcoarse.sp11) v(xdut.xcoarse.sp12) v(xdut.xcoarse.sp13) v(xdut.xcoarse.sp14)
save v(xdut.xcoarse.sp15) v(xdut.xcoarse.sn0) v(xdut.xcoarse.sn1) v(xdut.xcoarse.sn2) v(xdut.xcoarse.sn3)
save v(xdut.xcoarse.sn4) v(xdut.xcoarse.sn5) v(xdut.xcoarse.sn6) v(xdut.xcoarse.sn7) v(xdut.xcoarse.sn8)
save v(xdut.xcoarse.sn9) v(xdut.xcoarse.sn10) v(xdut.xcoarse.sn11) v(xdut.xcoarse.sn12) v(xdut.xcoarse.sn13)
save v(xdut.xcoarse.sn14) v(xdut.xcoarse.sn15)
tran 5p 95n 0 9.38p
wrdata segment_sweep.txt v(in_p) v(in_n) v(out_p) v(out_n)
wrdata segment_select.txt v(in_p) v(in_n) v(xdut.xcoarse.sp0) v(xdut.xcoarse.sp1) v(xdut.xcoarse.sp2) v(xdut.xcoarse.sp3) v(xdut.xcoarse.sp4) v(xdut.xcoarse.sp5) v(xdut.xcoarse.sp6) v(xdut.xcoarse.sp7) v(xdut.xcoarse.sp8) v(xdut.xcoarse.sp9) v(xdut.xcoarse.sp10) v(xdut.xcoarse.sp11) v(xdut.xcoarse.sp12) v(xdut.xcoarse.sp13) v(xdut.xcoarse.sp14) v(xdut.xcoarse.sp15) v(xdut.xcoarse.sn0) v(xdut.xcoarse.sn1) v(xdut.xcoarse.sn2) v(xdut.xcoarse.sn3) v(xdut.xcoarse.sn4) v(xdut.xcoarse.sn5) v(xdut.xcoarse.sn6) v(xdut.xcoarse.sn7) v(xdut.xcoarse.sn8) v(xdut.xcoarse.sn9) v(xdut.xcoarse.sn10) v(xdut.xcoarse.sn11) v(xdut.xcoarse.sn12) v(xdut.xcoarse.sn13) v(xdut.xcoarse.sn14) v(xdut.xcoarse.sn15)
destroy all
delete all
save v(in_p) v(in_n) v(out_p) v(out_n)
let runs = runs + 1

* Hold the top coarse code and take it at fine 0 and fine 15, each from its own operating point as the fine
* codes are
let high = @vsup[dc]
alter vheld0 dc = $&high
alter vheld1 dc = $&high
alter vheld2 dc = $&high
alter vheld3 dc = $&high
alter @vsweep0[pulse] = [ 0 0 8.154n 50p 50p 5.578n 11.256n ]
alter @vsweep1[pulse] = [ 0 0 13.782n 50p 50p 11.206n 22.512n ]
alter @vsweep2[pulse] = [ 0 0 25.038n 50p 50p 22.462n 45.024n ]
alter @vsweep3[pulse] = [ 0 0 47.550n 50p 50p 100n 200n ]
tran 5p 9.6n 0 9.38p
wrdata segment_top.txt v(in_p) v(in_n) v(out_p) v(out_n)
destroy all
let runs = runs + 1
alter ef0 gain = 1
alter ef1 gain = 1
alter ef2 gain = 1
alter ef3 gain = 1
tran 5p 9.6n 0 9.38p
wrdata segment_longest.txt v(in_p) v(in_n) v(out_p) v(out_n)
destroy all
let runs = runs + 1

* Take fine codes 1 to 15 at coarse 0, each from its own operating point, judged on cycles 1 to 3
alter vheld0 dc = 0
alter vheld1 dc = 0
alter vheld2 dc = 0
alter vheld3 dc = 0
let fine = 1
while fine < 16
  let bit0 = (fine % 2)
  let bit1 = (floor(fine / 2) % 2)
  let bit2 = (floor(fine / 4) % 2)
  let bit3 = (floor(fine / 8) % 2)
  alter ef0 gain = $&bit0
  alter ef1 gain = $&bit1
  alter ef2 gain = $&bit2
  alter ef3 gain = $&bit3
  tran 5p 7.8n 0 9.38p
  wrdata segment_fine{$&fine}.txt v(in_p) v(in_n) v(out_p) v(out_n)
  destroy all
  let runs = runs + 1
  let fine = fine + 1
end
echo "segment_runs = $&runs"
.endc
.end
