Fine stage on its coarse chains, supply steps
.include ../cells/segment.sp
.param vdd=1.8
.param period=1.876n

* One 50 mV supply step a run, up or down, with a 1 ns edge. The edge starts about 0.8 ns before the chains'
* next rising crossing, where the shift is largest. The supply and code bits are plain sources, as in the
* segment bench.
vsup supply 0 {vdd}
vstep vdd supply pwl(0 0 11.25n 0 12.25n 0.05)
vgnd vss 0 0

* bias reference on the stepped supply
xbias ibias spare1 spare2 vdd vss bias_ref
vspare1 spare1 vss 0
vspare2 spare2 vss 0

* Drive the pins from the PHY's clkbuf_8 on a supply of its own, which the step does not reach, with 10 fF of
* route on each pin
vquiet quiet 0 {vdd}
vclk_p clk_p 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
vclk_n clk_n 0 pulse({vdd} 0 0.5n 50p 50p {period/2-50p} {period})
rclk_p clk_p drive_p 50
rclk_n clk_n drive_n 50
xphy_p drive_p vss vss quiet quiet in_p sky130_fd_sc_hd__clkbuf_8
xphy_n drive_n vss vss quiet quiet in_n sky130_fd_sc_hd__clkbuf_8
croute_p in_p vss 10f
croute_n in_n vss 10f

* coarse code 0, loaded directly before the first edge, and the fine code
vdload dload vss pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
vf0 f0 vss 0
vf1 f1 vss 0
vf2 f2 vss 0
vf3 f3 vss 0
xseg in_p in_n out_p out_n vss vss vss vss vdd dload f0 f1 f2 f3 vdd vdd state ibias vdd vss segment

* Load each output with an entry net and the PHY's clkbuf_4, as the strobe pins are loaded in the core
xentry_p out_p vdd vss entry_dummy
xentry_n out_n vdd vss entry_dummy
xload_p out_p vss vss quiet quiet load_p sky130_fd_sc_hd__clkbuf_4
xload_n out_n vss vss quiet quiet load_n sky130_fd_sc_hd__clkbuf_4

* Device bypass off and at most T/200 a step, as in the segment and loop benches. KLU needs the stronger
* pivoting: with the default, vctrl jumped from its operating point by up to 0.5 V on the first time step at ff,
* and with bypass on the operating point fell into a state with both chains at mid-rail.
.options klu bypass=0 pivrel=0.1
.save v(xseg.chain_p) v(xseg.chain_n) v(xseg.fine_p) v(xseg.fine_n)

.control
set num_threads=1
let period = 1.876e-9
let first = 0.5e-9 + 25e-12
let step = 11.25e-9
let before = 6e-9
let after = 50e-9
let shift = 0
let runs = 0

let nominal = @vsup[dc]
foreach code 0 15
  let bit = nominal * $code / 15
  alter vf0 dc = $&bit
  alter vf1 dc = $&bit
  alter vf2 dc = $&bit
  alter vf3 dc = $&bit
  foreach sense 1 -1
    if $sense > 0
      alter @vstep[pwl] = [ 0 0 11.25n 0 12.25n 0.05 ]
    else
      alter @vstep[pwl] = [ 0 0 11.25n 0 12.25n -0.05 ]
    end
    tran 5p 63.25n 0 9.38p
    let runs = runs + 1

    * Read the fine stage from the chains' crossing to its own, every edge against the mean of those before the step
    let din = v(xseg.chain_p) - v(xseg.chain_n)
    let dout = v(xseg.fine_p) - v(xseg.fine_n)
    let edge = ceil((step - before - first) / period)
    let base_rise = 0
    let base_fall = 0
    let count = 0
    let worst = 0
    while first + edge * period < step + after
      let t_rise = first + edge * period - 0.3e-9
      let t_fall = t_rise + period / 2
      unlet rise_delay
      unlet fall_delay
      meas tran rise_delay trig din val=0 rise=1 td=$&t_rise targ dout val=0 rise=1 td=$&t_rise
      meas tran fall_delay trig din val=0 fall=1 td=$&t_fall targ dout val=0 fall=1 td=$&t_fall
      * A failed measure leaves its vector unset, so the next line raises an ngspice error.
      let delay_r = rise_delay
      let delay_f = fall_delay
      if first + edge * period < step
        let base_rise = base_rise + delay_r
        let base_fall = base_fall + delay_f
        let count = count + 1
      else
        if count = 0
          echo error: no settled edge before the step
          let delay_r = missing_baseline
        end
        let worst = max(worst, max(abs(delay_r - base_rise / count), abs(delay_f - base_fall / count)))
      end
      let edge = edge + 1
    end
    let worst_ps = worst * 1e12
    let base_ps = base_rise / count * 1e12
    echo code $code step $sense shift $&worst_ps ps from a delay of $&base_ps ps, $&count settled edges
    let shift = max(shift, worst)
    destroy all
  end
end

let shift_ps = shift * 1e12
echo shift_ps = $&shift_ps
echo psr_chain_runs = $&runs
.endc
.end
