* dll core
.include segment.sp

.subckt dll_core ck ckb dqs dqs_n strobe strobe_n
+ cm0 cm1 cm2 cm3 load_m fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3
+ cs0 cs1 cs2 cs3 load_s dload_s fs0 fs1 fs2 fs3
+ gate_en rstn gate_state pd_main pd_guard mid_p vdd vss

* bias, one output a segment
xbias ibias_a ibias_b ibias_s vdd vss bias_ref

* master segment A, gate held open
xsega ck ckb mid_p mid_n cm0 cm1 cm2 cm3 load_m vss fa0 fa1 fa2 fa3 vdd vdd state_a ibias_a vdd vss segment

* master segment B, gate held open
xsegb mid_p mid_n end_p end_n cm0 cm1 cm2 cm3 load_m vss fb0 fb1 fb2 fb3 vdd vdd state_b ibias_b vdd vss segment

* slave segment
xsegs dqs dqs_n strobe strobe_n cs0 cs1 cs2 cs3 load_s dload_s fs0 fs1 fs2 fs3 gate_en rstn gate_state ibias_s vdd vss segment

* phase detector and harmonic guard
xmain ckb end_p end_n pd_main pd_main_b vdd vss saff
xguard ckb mid_p mid_n pd_guard pd_guard_b vdd vss saff

* Pin loads. Every pin carries one chain entry and two SAFF clocks, as ckb does.
xckl1 ck vdd vss dck1_q dck1_qb vdd vss saff
xckl2 ck vdd vss dck2_q dck2_qb vdd vss saff
xdqsl1 dqs vdd vss ddp1_q ddp1_qb vdd vss saff
xdqsl2 dqs vdd vss ddp2_q ddp2_qb vdd vss saff
xdqsnl1 dqs_n vdd vss ddn1_q ddn1_qb vdd vss saff
xdqsnl2 dqs_n vdd vss ddn2_q ddn2_qb vdd vss saff

* Output loads of A. B's entry and the guard are real, the buffer inputs dummies.
xbufa_p mid_p vss vss vdd vdd dbufa_p sky130_fd_sc_hd__clkbuf_4
xbufa_n mid_n vss vss vdd vdd dbufa_n sky130_fd_sc_hd__clkbuf_4

* Output loads of B. The main SAFF is real, entries and buffers dummies.
xentb_p end_p vdd vss entry_dummy
xentb_n end_n vdd vss entry_dummy
xbufb_p end_p vss vss vdd vdd dbufb_p sky130_fd_sc_hd__clkbuf_4
xbufb_n end_n vss vss vdd vdd dbufb_n sky130_fd_sc_hd__clkbuf_4

* Output loads of S. The pins' own buffer load is outside the core.
xents_p strobe vdd vss entry_dummy
xents_n strobe_n vdd vss entry_dummy
xsafs vss strobe strobe_n dsafs_q dsafs_qb vdd vss saff
.ends dll_core
