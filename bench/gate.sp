strobe gate cases on the slave segment
.include ../cells/segment.sp

* supply and bias
vsup vdd 0 {vdd}
xbias ibias ibias_spare1 ibias_spare2 vdd 0 bias_ref

* DQS at 533 MHz
* A BL8 burst from parked low at 26.4 ns, one from parked high at 48.9 ns, free toggling from 72 ns and a
* last burst from parked low at 136.4 ns, all through a driver equal to a segment's output stage.
vdqsp src_p 0 pwl(0.000n 0 26.375n 0 26.425n {vdd} 27.313n {vdd} 27.363n 0 28.251n 0 28.301n {vdd} 29.189n {vdd} 29.239n 0 30.127n
+ 0 30.177n {vdd} 31.065n {vdd} 31.115n 0 32.003n 0 32.053n {vdd} 32.941n {vdd} 32.991n 0 37.975n 0 38.025n {vdd}
+ 46.975n {vdd} 47.025n 0 48.851n 0 48.901n {vdd} 49.789n {vdd} 49.839n 0 50.727n 0 50.777n {vdd} 51.665n {vdd}
+ 51.715n 0 52.603n 0 52.653n {vdd} 53.541n {vdd} 53.591n 0 54.479n 0 54.529n {vdd} 55.417n {vdd} 55.467n 0
+ 56.355n 0 56.405n {vdd} 67.975n {vdd} 68.025n 0 71.975n 0 72.025n {vdd} 72.913n {vdd} 72.963n 0 73.851n 0
+ 73.901n {vdd} 74.789n {vdd} 74.839n 0 75.727n 0 75.777n {vdd} 76.665n {vdd} 76.715n 0 77.603n 0 77.653n {vdd}
+ 78.541n {vdd} 78.591n 0 79.479n 0 79.529n {vdd} 80.417n {vdd} 80.467n 0 81.355n 0 81.405n {vdd} 82.293n {vdd}
+ 82.343n 0 83.231n 0 83.281n {vdd} 84.169n {vdd} 84.219n 0 85.107n 0 85.157n {vdd} 86.045n {vdd} 86.095n 0
+ 86.983n 0 87.033n {vdd} 87.921n {vdd} 87.971n 0 88.859n 0 88.909n {vdd} 89.797n {vdd} 89.847n 0 136.375n 0
+ 136.425n {vdd} 137.313n {vdd} 137.363n 0 138.251n 0 138.301n {vdd} 139.189n {vdd} 139.239n 0 140.127n 0 140.177n
+ {vdd} 141.065n {vdd} 141.115n 0 142.003n 0 142.053n {vdd} 142.941n {vdd} 142.991n 0)
vdqsn src_n 0 pwl(0.000n {vdd} 26.375n {vdd} 26.425n 0 27.313n 0 27.363n {vdd} 28.251n {vdd} 28.301n 0 29.189n 0 29.239n {vdd}
+ 30.127n {vdd} 30.177n 0 31.065n 0 31.115n {vdd} 32.003n {vdd} 32.053n 0 32.941n 0 32.991n {vdd} 37.975n {vdd}
+ 38.025n 0 46.975n 0 47.025n {vdd} 48.851n {vdd} 48.901n 0 49.789n 0 49.839n {vdd} 50.727n {vdd} 50.777n 0
+ 51.665n 0 51.715n {vdd} 52.603n {vdd} 52.653n 0 53.541n 0 53.591n {vdd} 54.479n {vdd} 54.529n 0 55.417n 0
+ 55.467n {vdd} 56.355n {vdd} 56.405n 0 67.975n 0 68.025n {vdd} 71.975n {vdd} 72.025n 0 72.913n 0 72.963n {vdd}
+ 73.851n {vdd} 73.901n 0 74.789n 0 74.839n {vdd} 75.727n {vdd} 75.777n 0 76.665n 0 76.715n {vdd} 77.603n {vdd}
+ 77.653n 0 78.541n 0 78.591n {vdd} 79.479n {vdd} 79.529n 0 80.417n 0 80.467n {vdd} 81.355n {vdd} 81.405n 0
+ 82.293n 0 82.343n {vdd} 83.231n {vdd} 83.281n 0 84.169n 0 84.219n {vdd} 85.107n {vdd} 85.157n 0 86.045n 0
+ 86.095n {vdd} 86.983n {vdd} 87.033n 0 87.921n 0 87.971n {vdd} 88.859n {vdd} 88.909n 0 89.797n 0 89.847n {vdd}
+ 136.375n {vdd} 136.425n 0 137.313n 0 137.363n {vdd} 138.251n {vdd} 138.301n 0 139.189n 0 139.239n {vdd} 140.127n
+ {vdd} 140.177n 0 141.065n 0 141.115n {vdd} 142.003n {vdd} 142.053n 0 142.941n 0 142.991n {vdd})
xdrive src_p src_n vdd vdd in_p in_n drive_state vdd 0 strobe_gate

* controller registers
* en, rstn, dload and the codes come from kit flip-flops on a 100 MHz system clock that rises at 5 + 10k ns,
* so every control edge is asynchronous to DQS, as the controller's are.
vsys sysclk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrstn_d rstn_d 0 pwl(0 0 10n 0 10.1n {vdd})
ven_d en_d 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+ 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0)
vdload_d dload_d 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
vnew_d new_d 0 pwl(0 0 70n 0 70.1n {vdd})
vold_d old_d 0 pwl(0 {vdd} 70n {vdd} 70.1n 0)
xffrstn sysclk rstn_d 0 0 vdd vdd rstn sky130_fd_sc_hd__dfxtp_1
xffen sysclk en_d 0 0 vdd vdd en sky130_fd_sc_hd__dfxtp_1
xffdload sysclk dload_d 0 0 vdd vdd dload sky130_fd_sc_hd__dfxtp_1

* Codes move from coarse 3, fine 8 to coarse 4, fine 2 with the direct load at 75 ns, while the gate is closed.
* The gate opens again 50 ns after the load, once vctrl has settled.
xffc0 sysclk old_d 0 0 vdd vdd c0 sky130_fd_sc_hd__dfxtp_1
xffc1 sysclk old_d 0 0 vdd vdd c1 sky130_fd_sc_hd__dfxtp_1
xffc2 sysclk new_d 0 0 vdd vdd c2 sky130_fd_sc_hd__dfxtp_1
xfff1 sysclk new_d 0 0 vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xfff3 sysclk old_d 0 0 vdd vdd f3 sky130_fd_sc_hd__dfxtp_1

xdut in_p in_n out_p out_n c0 c1 c2 0 0 dload 0 f1 0 f3 en rstn state ibias vdd 0 segment

* Loads as in the core: every input and output net carries one entry net and one tap stage, and every tap
* output two SAFF data inputs.
xtapin in_p in_n tin_p tin_n vdd 0 tap
xtin1 0 tin_p tin_n vdd 0 saff_dummy
xtin2 0 tin_n tin_p vdd 0 saff_dummy
xentp out_p vdd 0 entry_dummy
xentn out_n vdd 0 entry_dummy
xtapout out_p out_n tout_p tout_n vdd 0 tap
xtout1 0 tout_p tout_n vdd 0 saff_dummy
xtout2 0 tout_n tout_p vdd 0 saff_dummy

.save v(in_p) v(in_n) v(out_p) v(out_n) v(en) v(state) v(dload) v(xdut.d2c_p) v(xdut.d2c_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 148n 0 50p
wrdata gate.txt v(in_p) v(in_n) v(out_p) v(out_n) v(en) v(state) v(dload) v(xdut.d2c_p) v(xdut.d2c_n)
.endc
.end
