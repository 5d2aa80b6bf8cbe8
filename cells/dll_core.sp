* dll core
.include segment.sp

.subckt dll_core ck ckb dqs dqs_n strobe strobe_n
+ cm0 cm1 cm2 cm3 cb0 cb1 cb2 cb3 load_m fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3
+ cs0 cs1 cs2 cs3 load_s dload_s fs0 fs1 fs2 fs3
+ gate_en rstn gate_state pd_main pd_guard pd_fall mid_p vdd vss

* bias, one output a segment
xbias ibias_a ibias_b ibias_s vdd vss bias_ref

* master segment A, gate held open
xsega ck ckb mid_p mid_n cm0 cm1 cm2 cm3 load_m vss fa0 fa1 fa2 fa3 vdd vdd state_a ibias_a vdd vss segment

* master segment B, own coarse code on A's load request, gate held open
xsegb mid_p mid_n end_p end_n cb0 cb1 cb2 cb3 load_m vss fb0 fb1 fb2 fb3 vdd vdd state_b ibias_b vdd vss segment

* slave segment
xsegs dqs dqs_n strobe strobe_n cs0 cs1 cs2 cs3 load_s dload_s fs0 fs1 fs2 fs3 gate_en rstn gate_state ibias_s vdd vss segment

* phase detector and harmonic guard
* Clock and data reach the SAFFs through equal tap stages. The clock tap takes ckb on in_p, so its
* out_p rises with CK# and its out_n with CK. The main SAFF samples delayed CK at CK#'s rising edge and
* the fall SAFF delayed CK# at CK's, so their decisions straddle T/2 by the CK duty error.
xtapck ckb ck clock clock_b vdd vss tap
xtapmid mid_p mid_n guard_p guard_n vdd vss tap
xtapend end_p end_n main_p main_n vdd vss tap
xmain clock main_p main_n pd_main pd_main_b vdd vss saff
xguard clock guard_p guard_n pd_guard pd_guard_b vdd vss saff
xfall clock_b main_n main_p pd_fall pd_fall_b vdd vss saff

* Load every tap output with two SAFF inputs
xguard2 clock_b guard_n guard_p vdd vss saff_dummy

* Give every pin and segment output an entry net and one tap input. On the strobe pins the PHY's
* clkbuf_4 takes the tap's place.
xtapdqs dqs dqs_n vdd vss tap_dummy
xentb_p end_p vdd vss entry_dummy
xentb_n end_n vdd vss entry_dummy
xents_p strobe vdd vss entry_dummy
xents_n strobe_n vdd vss entry_dummy
.ends dll_core
