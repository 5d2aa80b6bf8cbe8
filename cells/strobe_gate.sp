Strobe gate with output drivers
.subckt strobe_gate in_p in_n en rstn out_p out_n state vdd vss

* Drive out_p, gated in its pull-up
xup_p_gate up_p gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=57.6 l=0.15 ad=16.704 as=16.704 pd=115.78 ps=115.78 $ four times up_p_data, its gate is static so the width costs no input load
xup_p_hold up_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.28 l=0.15 ad=0.951 as=0.951 pd=7.14 ps=7.14 $ about a quarter of up_p_data, enough to finish an edge that started as the gate closed
xup_p_data out_p in_n up_p vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ wider loads the converter more than it gains
xdn_p_data out_p in_n dn_p vss sky130_fd_pr__nfet_01v8_lvt w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ low Vt, matched to up_p_data for equal edges
xdn_p_tie dn_p vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=14.08 l=0.15 ad=4.083 as=4.083 pd=29.3 ps=29.3 $ always on, same size as dn_n_gate so the halves match
xdn_p_hold dn_p out_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.44 l=0.15 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ same size as dn_n_hold

* Drive out_n, gated in its pull-down
xup_n_tie up_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=57.6 l=0.15 ad=16.704 as=16.704 pd=115.78 ps=115.78 $ always on, same size as up_p_gate so the halves match
xup_n_hold up_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.28 l=0.15 ad=0.951 as=0.951 pd=7.14 ps=7.14 $ same size as up_p_hold
xup_n_data out_n in_p up_n vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ matches up_p_data
xdn_n_data out_n in_p dn_n vss sky130_fd_pr__nfet_01v8_lvt w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ matches dn_p_data
xdn_n_gate dn_n gate vss vss sky130_fd_pr__nfet_01v8_lvt w=14.08 l=0.15 ad=4.083 as=4.083 pd=29.3 ps=29.3 $ four times dn_n_data, its gate is static so the width costs no input load
xdn_n_hold dn_n out_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.44 l=0.15 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ about 40% of dn_n_data, enough to finish an edge that started as the gate closed

* Hold up_p and dn_n at the closed output level, because a closed gate leaves them floating at the rail
* and the next data edge would share that charge with the output. The other half carries unused copies.
xup_p_clear up_p gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loses to up_p_data if a pulse is running
xup_n_clear up_n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, same load as up_p_clear
xdn_n_clear dn_n gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loses to dn_n_data if a pulse is running
xdn_p_clear dn_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, same load as dn_n_clear

* Keep the outputs between edges
xkeep_up_p out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum and long, holds the outputs while both stacks are off and loses every edge to them
xkeep_dn_p out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as keep_up_p
xkeep_up_n out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as keep_up_p
xkeep_dn_n out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as keep_up_p

* Latch the enable while in_p is low
xpass_n held in_n en vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same size as feed_dn_clock, so in_p and in_n carry equal loads
xpass_p held in_p en vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same size as feed_up_clock, so in_p and in_n carry equal loads
xfeed_up feed_up_mid closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, off the signal path
xfeed_up_clock held in_n feed_up_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same size as the pass devices
xfeed_dn_clock held in_p feed_dn_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same size as the pass devices
xfeed_dn feed_dn_mid closed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, off the signal path

* Combine reset and enable
xnand_up_held closed held vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the pass pair into the 57.6 um gating device
xnand_up_reset closed rstn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same size as nand_up_held
xnand_dn_held closed held nand_mid vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ wider, two in series
xnand_dn_reset nand_mid rstn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ wider, two in series

* Pass gate_b through an always-on pair that matches the delay of inv, so that both halves open and
* close together. A late enable then cannot start an edge on one output alone.
xmatch_n gate_b vdd closed vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sized with match_p to track inv into the 57.6 um device
xmatch_p gate_b vss closed vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sized with match_n to track inv into the 57.6 um device
xinv_up gate closed vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives the 14 um gating device
xinv_dn gate closed vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the 14 um gating device

* Report the held state
xstate_up state closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, drives one synchroniser input
xstate_dn state closed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one synchroniser input

* Estimate wiring
cw_out_p out_p vss 3f
cw_out_n out_n vss 3f
cw_in_p in_p vss 1f
cw_in_n in_n vss 1f
cw_up_p up_p vss 0.5f
cw_up_n up_n vss 0.5f
cw_dn_p dn_p vss 0.5f
cw_dn_n dn_n vss 0.5f
cw_gate gate vss 1f
cw_gate_b gate_b vss 1f
cw_closed closed vss 0.5f
cw_held held vss 0.3f
.ends strobe_gate
