* coarse delay line

* Path NAND of both chains, entry and chain alike. Input a is the one next to the output.
.subckt coarse_nand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.79 ps=3.58 $ rise matched to the stacked fall
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.79 ps=3.58 $ same as xpa for symmetry
xna y a mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=0.42 $ low Vt for the ss budget, area for Vt matching
xnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.21 as=0.29 pd=0.42 ps=2.58 $ same as xna
.ends coarse_nand

* Control logic gates
.subckt coarse_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light loads
.ends coarse_inv

.subckt coarse_lnand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26 $ as the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26 $ as the inverter
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.13 pd=1.86 ps=0.42 $ stacked, wider than the inverter
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.13 as=0.19 pd=0.42 ps=1.86 $ stacked, wider than the inverter
.ends coarse_lnand

.subckt coarse_lnor a b y vdd vss
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.26 as=0.37 pd=0.42 ps=3.1 $ stacked, wider than the inverter
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.26 pd=3.1 ps=0.42 $ stacked, wider than the inverter
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42 $ minimum
.ends coarse_lnor

.subckt coarse_tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate
.ends coarse_tg

.subckt coarse_cinv a y en enb vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.09 as=0.12 pd=0.42 ps=1.42 $ minimum keeper
xpe y enb mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.09 pd=1.42 ps=0.42 $ minimum keeper
xne y en nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.09 pd=1.42 ps=0.42 $ minimum keeper
xna nmid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.09 as=0.12 pd=0.42 ps=1.42 $ minimum keeper
.ends coarse_cinv

* Synchroniser flip-flop
.subckt coarse_sync_bit d q qb me meb se seb vdd vss
xtm d m1 me meb vdd vss coarse_tg
xim m1 m2 vdd vss coarse_inv
xfm m2 m1 meb me vdd vss coarse_cinv
xts m2 s1 se seb vdd vss coarse_tg
xis s1 q vdd vss coarse_inv
xfs q s1 seb se vdd vss coarse_cinv
xiq q qb vdd vss coarse_inv
.ends coarse_sync_bit

.subckt coarse_inv2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ twice the NMOS for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ low Vt, drives the decoder at ss
.ends coarse_inv2

* Code register bit. The slave is a set-reset latch written by NMOS stacks, so the side that
* falls needs one stack and no PMOS switch after the clock. Its foot is opened by the inverted
* chain input (ck) or by dload.
.subckt coarse_bit d q qb me meb ck dl vdd vss

* master, open while me is high
xtm d m1 me meb vdd vss coarse_tg
xim m1 m2 vdd vss coarse_inv2
xfm m2 m1 meb me vdd vss coarse_cinv

* slave write stacks
xwt hqb m1 foot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.71 $ overpowers the latch PMOS
xwc hq m2 foot vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.71 $ overpowers the latch PMOS
xfc foot ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shared by both stacks, low Vt for the settling time
xfd foot dl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dload has 5 ns, minimum

* slave latch and outputs
xlt hq hqb vdd vss coarse_hold
xlc hqb hq vdd vss coarse_hold
xoq hqb q vdd vss coarse_inv2
xoqb hq qb vdd vss coarse_inv2
.ends coarse_bit

.subckt coarse_hold a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ raises the released side, weaker than the write stack
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends coarse_hold

* Master enable of a code register: open while the chain input is high (ckb low) or dload is high
.subckt coarse_enable ckb dloadb me meb vdd vss
xme ckb dloadb me vdd vss coarse_lnand
xmeb me meb vdd vss coarse_inv
.ends coarse_enable

* Decoder gates
.subckt coarse_dnand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.97 ps=3.94 $ drives four NOR inputs
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.97 ps=3.94 $ drives four NOR inputs
xna y a mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=0.42 $ stacked, low Vt, drives four NOR inputs
xnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.21 as=0.29 pd=0.42 ps=2.58 $ stacked, low Vt, drives four NOR inputs
.ends coarse_dnand

.subckt coarse_dnor a b y vdd vss
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.34 as=0.49 pd=0.42 ps=3.94 $ stacked, raises the select line fast
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.34 pd=3.94 ps=0.42 $ stacked, raises the select line fast
xna y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26 $ low Vt, drops the old select alone
xnb y b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26 $ low Vt, drops the old select alone
.ends coarse_dnor

* 4-to-16 decoder, active high
.subckt coarse_decoder q0 qb0 q1 qb1 q2 qb2 q3 qb3
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vdd vss

* predecode the bit pairs, active low
xa0 qb0 qb1 a0 vdd vss coarse_dnand
xa1 q0 qb1 a1 vdd vss coarse_dnand
xa2 qb0 q1 a2 vdd vss coarse_dnand
xa3 q0 q1 a3 vdd vss coarse_dnand
xb0 qb2 qb3 b0 vdd vss coarse_dnand
xb1 q2 qb3 b1 vdd vss coarse_dnand
xb2 qb2 q3 b2 vdd vss coarse_dnand
xb3 q2 q3 b3 vdd vss coarse_dnand

* combine
xs0 a0 b0 s0 vdd vss coarse_dnor
xs1 a1 b0 s1 vdd vss coarse_dnor
xs2 a2 b0 s2 vdd vss coarse_dnor
xs3 a3 b0 s3 vdd vss coarse_dnor
xs4 a0 b1 s4 vdd vss coarse_dnor
xs5 a1 b1 s5 vdd vss coarse_dnor
xs6 a2 b1 s6 vdd vss coarse_dnor
xs7 a3 b1 s7 vdd vss coarse_dnor
xs8 a0 b2 s8 vdd vss coarse_dnor
xs9 a1 b2 s9 vdd vss coarse_dnor
xs10 a2 b2 s10 vdd vss coarse_dnor
xs11 a3 b2 s11 vdd vss coarse_dnor
xs12 a0 b3 s12 vdd vss coarse_dnor
xs13 a1 b3 s13 vdd vss coarse_dnor
xs14 a2 b3 s14 vdd vss coarse_dnor
xs15 a3 b3 s15 vdd vss coarse_dnor

* wiring
cwa0 a0 vss 1.5f
cwa1 a1 vss 1.5f
cwa2 a2 vss 1.5f
cwa3 a3 vss 1.5f
cwb0 b0 vss 1.5f
cwb1 b1 vss 1.5f
cwb2 b2 vss 1.5f
cwb3 b3 vss 1.5f
.ends coarse_decoder

* One unit: entry NAND, a NAND from the unit before, and the NAND that joins them.
* Unselected units upstream of the entry rest with out low.
* The entry edge switches the fast input (a) of both short-path gates. The chain edge switches
* the slow input (b) of both step gates, so each step has one slow fall on either edge and
* out_p rises and falls with the same step.
.subckt coarse_unit in sel prev out vdd vss
xe in sel entry vdd vss coarse_nand
xc vdd prev pass vdd vss coarse_nand
xo entry pass out vdd vss coarse_nand

* wiring
cwe entry vss 0.3f
cwp pass vss 0.3f
cwo out vss 0.5f
.ends coarse_unit

* 16-unit entry-point chain. Code k enters at unit k and passes 2k + 2 NANDs.
.subckt coarse_chain in s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 out vdd vss
xu0 in s0 o1 out vdd vss coarse_unit
xu1 in s1 o2 o1 vdd vss coarse_unit
xu2 in s2 o3 o2 vdd vss coarse_unit
xu3 in s3 o4 o3 vdd vss coarse_unit
xu4 in s4 o5 o4 vdd vss coarse_unit
xu5 in s5 o6 o5 vdd vss coarse_unit
xu6 in s6 o7 o6 vdd vss coarse_unit
xu7 in s7 o8 o7 vdd vss coarse_unit
xu8 in s8 o9 o8 vdd vss coarse_unit
xu9 in s9 o10 o9 vdd vss coarse_unit
xu10 in s10 o11 o10 vdd vss coarse_unit
xu11 in s11 o12 o11 vdd vss coarse_unit
xu12 in s12 o13 o12 vdd vss coarse_unit
xu13 in s13 o14 o13 vdd vss coarse_unit
xu14 in s14 o15 o14 vdd vss coarse_unit

* Tie the far end low, so the last unit's chain NAND rests high as every other one upstream of the entry
xu15 in s15 vss o15 vdd vss coarse_unit

* wiring of the select lines from the decoder
cws0 s0 vss 2f
cws1 s1 vss 2f
cws2 s2 vss 2f
cws3 s3 vss 2f
cws4 s4 vss 2f
cws5 s5 vss 2f
cws6 s6 vss 2f
cws7 s7 vss 2f
cws8 s8 vss 2f
cws9 s9 vss 2f
cws10 s10 vss 2f
cws11 s11 vss 2f
cws12 s12 vss 2f
cws13 s13 vss 2f
cws14 s14 vss 2f
cws15 s15 vss 2f
.ends coarse_chain

.subckt coarse_line in_p in_n out_p out_n c0 c1 c2 c3 load dload vdd vss

* buffer the chain inputs as register clocks, alike on both so the pins see equal loads
xckp in_p ckp vdd vss coarse_inv2
xckn in_n ckn vdd vss coarse_inv2
xdl dload dloadb vdd vss coarse_inv

* synchronise load on the rising edge of in_p
xsk1 ckp sync_clk vdd vss coarse_inv
xsk2 sync_clk sync_clkb vdd vss coarse_inv
xsy1 load sync1 sync1b sync_clkb sync_clk sync_clk sync_clkb vdd vss coarse_sync_bit
xsy2 sync1 sync2 sync2b sync_clkb sync_clk sync_clk sync_clkb vdd vss coarse_sync_bit

* select the code inputs while the request is synchronised or dload is high
xld sync2 dload take_b vdd vss coarse_lnor
xldi take_b take vdd vss coarse_inv

* Register the code on the falling edge of in_p. The slave opens about 60 ps before the master
* closes, which is safe because the master then sees either the held code or c3..c0, and c3..c0
* must stay stable until the synchronised request has dropped (three in_p cycles after load).
xenp ckp dloadb mep mebp vdd vss coarse_enable
xmc0 c0 d0 take take_b vdd vss coarse_tg
xmq0 q0 d0 take_b take vdd vss coarse_tg
xq0 d0 q0 qb0 mep mebp ckp dload vdd vss coarse_bit
xmc1 c1 d1 take take_b vdd vss coarse_tg
xmq1 q1 d1 take_b take vdd vss coarse_tg
xq1 d1 q1 qb1 mep mebp ckp dload vdd vss coarse_bit
xmc2 c2 d2 take take_b vdd vss coarse_tg
xmq2 q2 d2 take_b take vdd vss coarse_tg
xq2 d2 q2 qb2 mep mebp ckp dload vdd vss coarse_bit
xmc3 c3 d3 take take_b vdd vss coarse_tg
xmq3 q3 d3 take_b take vdd vss coarse_tg
xq3 d3 q3 qb3 mep mebp ckp dload vdd vss coarse_bit

* The complement chain holds its selected entry active while in_p is low, so a select change
* there would send a runt to out_n. Its own register copies the code on the falling edge of
* in_n, half a cycle after the first one moved, so each chain's selects move only while its
* own input is low.
xenn ckn dloadb men mebn vdd vss coarse_enable
xr0 q0 r0 rb0 men mebn ckn dload vdd vss coarse_bit
xr1 q1 r1 rb1 men mebn ckn dload vdd vss coarse_bit
xr2 q2 r2 rb2 men mebn ckn dload vdd vss coarse_bit
xr3 q3 r3 rb3 men mebn ckn dload vdd vss coarse_bit

* decode
xdecp q0 qb0 q1 qb1 q2 qb2 q3 qb3 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ vdd vss coarse_decoder
xdecn r0 rb0 r1 rb1 r2 rb2 r3 rb3 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ vdd vss coarse_decoder

* chains
xchp in_p sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 out_p vdd vss coarse_chain
xchn in_n sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 out_n vdd vss coarse_chain

* wiring of the entry nets and the outputs
cwip in_p vss 10f
cwin in_n vss 10f
cwop out_p vss 1f
cwon out_n vss 1f
.ends coarse_line
