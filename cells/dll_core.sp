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

* Every pin and every segment output carries one entry net, two SAFF clock inputs, one SAFF data input and one
* clkbuf_4 input, so that A, B and S see equal input edges and drive equal loads. ckb's two SAFF clocks are the
* real ones, and set the count for the others.

* pins: SAFF clocks
xckc1 ck vdd vss dckc1_q dckc1_qb vdd vss saff
xckc2 ck vdd vss dckc2_q dckc2_qb vdd vss saff
xdqsc1 dqs vdd vss ddqsc1_q ddqsc1_qb vdd vss saff
xdqsc2 dqs vdd vss ddqsc2_q ddqsc2_qb vdd vss saff
xdqsnc1 dqs_n vdd vss ddqsnc1_q ddqsnc1_qb vdd vss saff
xdqsnc2 dqs_n vdd vss ddqsnc2_q ddqsnc2_qb vdd vss saff

* pins: SAFF data and buffer inputs
xckd vss ck ckb dckd_q dckd_qb vdd vss saff
xdqsd vss dqs dqs_n ddqsd_q ddqsd_qb vdd vss saff
xbufck ck vss vss vdd vdd dbufck sky130_fd_sc_hd__clkbuf_4
xbufckb ckb vss vss vdd vdd dbufckb sky130_fd_sc_hd__clkbuf_4
xbufdqs dqs vss vss vdd vdd dbufdqs sky130_fd_sc_hd__clkbuf_4
xbufdqsn dqs_n vss vss vdd vdd dbufdqsn sky130_fd_sc_hd__clkbuf_4

* A's outputs: B's entry and the guard are real
xmidc1 mid_p vdd vss dmidc1_q dmidc1_qb vdd vss saff
xmidc2 mid_p vdd vss dmidc2_q dmidc2_qb vdd vss saff
xmidnc1 mid_n vdd vss dmidnc1_q dmidnc1_qb vdd vss saff
xmidnc2 mid_n vdd vss dmidnc2_q dmidnc2_qb vdd vss saff
xbufa_p mid_p vss vss vdd vdd dbufa_p sky130_fd_sc_hd__clkbuf_4
xbufa_n mid_n vss vss vdd vdd dbufa_n sky130_fd_sc_hd__clkbuf_4

* B's outputs: the main SAFF is real
xendc1 end_p vdd vss dendc1_q dendc1_qb vdd vss saff
xendc2 end_p vdd vss dendc2_q dendc2_qb vdd vss saff
xendnc1 end_n vdd vss dendnc1_q dendnc1_qb vdd vss saff
xendnc2 end_n vdd vss dendnc2_q dendnc2_qb vdd vss saff
xentb_p end_p vdd vss entry_dummy
xentb_n end_n vdd vss entry_dummy
xbufb_p end_p vss vss vdd vdd dbufb_p sky130_fd_sc_hd__clkbuf_4
xbufb_n end_n vss vss vdd vdd dbufb_n sky130_fd_sc_hd__clkbuf_4

* S's outputs: the pins' own buffer load is outside the core
xstrc1 strobe vdd vss dstrc1_q dstrc1_qb vdd vss saff
xstrc2 strobe vdd vss dstrc2_q dstrc2_qb vdd vss saff
xstrnc1 strobe_n vdd vss dstrnc1_q dstrnc1_qb vdd vss saff
xstrnc2 strobe_n vdd vss dstrnc2_q dstrnc2_qb vdd vss saff
xents_p strobe vdd vss entry_dummy
xents_n strobe_n vdd vss entry_dummy
xsafs vss strobe strobe_n dsafs_q dsafs_qb vdd vss saff
.ends dll_core
