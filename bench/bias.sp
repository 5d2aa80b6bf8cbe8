bias reference start-up

* Supply ramp from zero, 100 us first
.param ramp = 100e-6
vsup vdd 0 pwl(0 0 {ramp} {vdd})

xdut ibias0 ibias1 ibias2 vdd 0 bias_ref

* fine DAC loads
* Each output feeds one segment's DAC at mid-code, as in the core. The 0 V sources are ammeters in series
* with the loads.
vsense0 ibias0 dac0 0
vsense1 ibias1 dac1 0
vsense2 ibias2 dac2 0
xdac0 0 0 0 vdd dac0 vctrl0 vdd 0 fine_dac
xdac1 0 0 0 vdd dac1 vctrl1 vdd 0 fine_dac
xdac2 0 0 0 vdd dac2 vctrl2 vdd 0 fine_dac

* Integrate with Gear, because trapezoidal integration rang from sample to sample by 2% in the sensed
* currents at ff.
.options method=gear

.save v(vdd) i(vsense0) i(vsense1) i(vsense2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* slow ramp
tran 1n 140u 0 100n
wrdata bias_slow.txt v(vdd) i(vsense0) i(vsense1) i(vsense2)
destroy all

* fast ramp
alterparam ramp = 100e-9
reset
tran 10p 40u 0 20n
wrdata bias_fast.txt v(vdd) i(vsense0) i(vsense1) i(vsense2)
.endc
.end
