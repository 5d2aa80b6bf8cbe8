slave segment burst
.include ../cells/segment.sp

* supply and bias
vsup vdd 0 {vdd}
xbias ibias ibias_spare1 ibias_spare2 vdd 0 bias_ref

* DQS timing, changed per run with alterparam
.param period = 1.876n
.param half = {period/2}
.param edge = 50p
.param start = 1.0137n
* Park for a whole number of periods, at least 200 ns, so that every edge sits alike on the step grid below
.param idle = {ceil(200n/period)*period}
.param low_burst = {start+23.5*period+idle}
.param high_burst = {low_burst+5*period+idle}

* Force a time point every period/110 over the last ten cycles of the continuous run and over both bursts,
* through the corners of pulse sources that drive nothing else. ngspice cuts the step to a tenth of the
* spacing after each forced point, so the largest step there stays under period/200, while the parked
* phases run at the coarse step of the tran line. Every stretch starts a whole number of grid steps
* before a DQS edge, so every judged cycle is integrated alike.
.param grid = {period/110}
.param tail = 1.5n
.param fine_from = {start+14*period-10*grid}
.param fine_to = {start+24*period+tail}
.param low_from = {low_burst+period-10*grid}
.param low_to = {low_burst+5*period+edge+tail}
.param high_from = {high_burst-10*grid}
.param high_to = {high_burst+4.5*period+edge+tail}
vgrid_fine grid_fine 0 pulse(0 1 {fine_from} {grid} {grid} {grid} {4*grid} {ceil((fine_to-fine_from)/(4*grid))})
vgrid_low grid_low 0 pulse(0 1 {low_from} {grid} {grid} {grid} {4*grid} {ceil((low_to-low_from)/(4*grid))})
vgrid_high grid_high 0 pulse(0 1 {high_from} {grid} {grid} {grid} {4*grid} {ceil((high_to-high_from)/(4*grid))})
rgrid_fine grid_fine 0 1k
rgrid_low grid_low 0 1k
rgrid_high grid_high 0 1k

* DQS runs 24 cycles, parks low, sends preamble, BL8 and postamble, parks high and repeats the read.
* The driver is a segment's own output stage, so the input edges are those of the PHY's strobe path.
vdqs dqs 0 pwl(0 0
+ {start} 0 {start+edge} {vdd} {start+half} {vdd} {start+half+edge} 0
+ {start+1*period} 0 {start+1*period+edge} {vdd} {start+1*period+half} {vdd} {start+1*period+half+edge} 0
+ {start+2*period} 0 {start+2*period+edge} {vdd} {start+2*period+half} {vdd} {start+2*period+half+edge} 0
+ {start+3*period} 0 {start+3*period+edge} {vdd} {start+3*period+half} {vdd} {start+3*period+half+edge} 0
+ {start+4*period} 0 {start+4*period+edge} {vdd} {start+4*period+half} {vdd} {start+4*period+half+edge} 0
+ {start+5*period} 0 {start+5*period+edge} {vdd} {start+5*period+half} {vdd} {start+5*period+half+edge} 0
+ {start+6*period} 0 {start+6*period+edge} {vdd} {start+6*period+half} {vdd} {start+6*period+half+edge} 0
+ {start+7*period} 0 {start+7*period+edge} {vdd} {start+7*period+half} {vdd} {start+7*period+half+edge} 0
+ {start+8*period} 0 {start+8*period+edge} {vdd} {start+8*period+half} {vdd} {start+8*period+half+edge} 0
+ {start+9*period} 0 {start+9*period+edge} {vdd} {start+9*period+half} {vdd} {start+9*period+half+edge} 0
+ {start+10*period} 0 {start+10*period+edge} {vdd} {start+10*period+half} {vdd} {start+10*period+half+edge} 0
+ {start+11*period} 0 {start+11*period+edge} {vdd} {start+11*period+half} {vdd} {start+11*period+half+edge} 0
+ {start+12*period} 0 {start+12*period+edge} {vdd} {start+12*period+half} {vdd} {start+12*period+half+edge} 0
+ {start+13*period} 0 {start+13*period+edge} {vdd} {start+13*period+half} {vdd} {start+13*period+half+edge} 0
+ {start+14*period} 0 {start+14*period+edge} {vdd} {start+14*period+half} {vdd} {start+14*period+half+edge} 0
+ {start+15*period} 0 {start+15*period+edge} {vdd} {start+15*period+half} {vdd} {start+15*period+half+edge} 0
+ {start+16*period} 0 {start+16*period+edge} {vdd} {start+16*period+half} {vdd} {start+16*period+half+edge} 0
+ {start+17*period} 0 {start+17*period+edge} {vdd} {start+17*period+half} {vdd} {start+17*period+half+edge} 0
+ {start+18*period} 0 {start+18*period+edge} {vdd} {start+18*period+half} {vdd} {start+18*period+half+edge} 0
+ {start+19*period} 0 {start+19*period+edge} {vdd} {start+19*period+half} {vdd} {start+19*period+half+edge} 0
+ {start+20*period} 0 {start+20*period+edge} {vdd} {start+20*period+half} {vdd} {start+20*period+half+edge} 0
+ {start+21*period} 0 {start+21*period+edge} {vdd} {start+21*period+half} {vdd} {start+21*period+half+edge} 0
+ {start+22*period} 0 {start+22*period+edge} {vdd} {start+22*period+half} {vdd} {start+22*period+half+edge} 0
+ {start+23*period} 0 {start+23*period+edge} {vdd} {start+23*period+half} {vdd} {start+23*period+half+edge} 0
+ {low_burst+period} 0 {low_burst+period+edge} {vdd} {low_burst+period+half} {vdd} {low_burst+period+half+edge} 0
+ {low_burst+2*period} 0 {low_burst+2*period+edge} {vdd} {low_burst+2*period+half} {vdd} {low_burst+2*period+half+edge} 0
+ {low_burst+3*period} 0 {low_burst+3*period+edge} {vdd} {low_burst+3*period+half} {vdd} {low_burst+3*period+half+edge} 0
+ {low_burst+4*period} 0 {low_burst+4*period+edge} {vdd} {low_burst+4*period+half} {vdd} {low_burst+4*period+half+edge} 0
+ {low_burst+5*period} 0 {low_burst+5*period+edge} {vdd}
+ {high_burst} {vdd} {high_burst+edge} 0
+ {high_burst+period} 0 {high_burst+period+edge} {vdd} {high_burst+period+half} {vdd} {high_burst+period+half+edge} 0
+ {high_burst+2*period} 0 {high_burst+2*period+edge} {vdd} {high_burst+2*period+half} {vdd} {high_burst+2*period+half+edge} 0
+ {high_burst+3*period} 0 {high_burst+3*period+edge} {vdd} {high_burst+3*period+half} {vdd} {high_burst+3*period+half+edge} 0
+ {high_burst+4*period} 0 {high_burst+4*period+edge} {vdd} {high_burst+4*period+half} {vdd} {high_burst+4*period+half+edge} 0)
edqs_n dqs_n 0 vdd dqs 1
xdrive dqs dqs_n vdd vdd in_p in_n drive_state vdd 0 strobe_gate

* coarse 2, fine 8, loaded at the chain edges as in a read
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 0
vc3 c3 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 {vdd}
vload load 0 {vdd}
vdload dload 0 0
ven en 0 {vdd}
vrstn rstn 0 {vdd}

xdut in_p in_n out_p out_n c0 c1 c2 c3 load dload f0 f1 f2 f3 en rstn state ibias vdd 0 segment

* core loads, as in the segment bench
xtapin in_p in_n tin_p tin_n vdd 0 tap
xtin1 0 tin_p tin_n vdd 0 saff_dummy
xtin2 0 tin_n tin_p vdd 0 saff_dummy
xentp out_p vdd 0 entry_dummy
xentn out_n vdd 0 entry_dummy
xtapout out_p out_n tout_p tout_n vdd 0 tap
xtout1 0 tout_p tout_n vdd 0 saff_dummy
xtout2 0 tout_n tout_p vdd 0 saff_dummy

.save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.xd2cp.out_b) v(xdut.xd2cn.out_b)
.options method=trap klu bypass=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* Run 533 MHz, then 333 MHz, each stopping after its last burst's output edges
tran 5p 467n 0 250p
wrdata burst_533.txt v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.xd2cp.out_b) v(xdut.xd2cn.out_b)
rusage time
destroy all
alterparam period = 3.003n
reset
tran 5p 505n 0 250p
wrdata burst_333.txt v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.xd2cp.out_b) v(xdut.xd2cn.out_b)
rusage time
.endc
.end
