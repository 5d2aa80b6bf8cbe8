Fine stage supply rejection
.param vdd=1.8
.param period=1.876n
.param code0=0 code1=0 code2=0 code3=0

* supply steps, 60 ns apart, and a held offset for the settled points
* The steps are a unitless waveform scaled by vstepping, so that the settled points hold the supply with alter
* alone and need no reset.
vsteps steps 0 pwl(0 0 30n 0 31n 0.05 90n 0.05 91n 0 150n 0 151n -0.05 210n -0.05 211n 0)
vstepping stepping 0 1
voffset offset 0 0
bsup vdd 0 v = {vdd} + v(offset) + v(steps) * v(stepping)
vgnd vss 0 0

* bias current from the reference, the other two outputs of which feed other segments
xbias ibias spare1 spare2 vdd vss bias_ref
vspare1 spare1 vss 0
vspare2 spare2 vss 0

* fine code
vf0 f0 vss {code0*vdd}
vf1 f1 vss {code1*vdd}
vf2 f2 vss {code2*vdd}
vf3 f3 vss {code3*vdd}

* complementary drive through the source impedance
* The drive levels follow the stepped supply, as the coarse line's NAND outputs do.
vphase_p phase_p vss pulse(0 1 0.5n 50p 50p {period/2-50p} {period})
vphase_n phase_n vss pulse(1 0 0.5n 50p 50p {period/2-50p} {period})
bin_p src_p vss v = v(phase_p) * v(vdd)
bin_n src_n vss v = v(phase_n) * v(vdd)
rin_p src_p in_p 200
rin_n src_n in_n 200

* fine path on a metered branch of the supply
vmeter vdd vdd_fine 0
xdac f0 f1 f2 f3 ibias vctrl vdd_fine vss fine_dac
xdut in_p in_n out_p out_n vctrl vdd_fine vss fine_stage

* both converters into the open strobe gate
xd2c_p out_p out_n strobe_p vdd_fine vss d2c
xd2c_n out_n out_p strobe_n vdd_fine vss d2c
ven gate_en vss {vdd}
vrstn gate_rstn vss {vdd}
xgate strobe_p strobe_n gate_en gate_rstn seg_p seg_n gate_state vdd vss strobe_gate
* About 70 fF stands for one entry net, one SAFF input and one clkbuf_4 input with their wiring.
cload_p seg_p vss 70f
cload_n seg_n vss 70f

* nominal supply for the control section
.csparam nominal={vdd}

* solver
.options klu

.save v(in_p) v(in_n) v(out_p) v(out_n) v(vdd) i(vmeter)
.save @m.xdut.xa_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xa_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]

.control
set num_threads=1
let period = 1.876e-9
let first = 0.5e-9 + 25e-12
let steps = vector(4)
let steps[0] = 30e-9
let steps[1] = 90e-9
let steps[2] = 150e-9
let steps[3] = 210e-9
let before = 6e-9
let after = 50e-9
let shift = 0
let margin = 1
let power_code0 = 0

foreach code 0 15
  * set the code
  if $code = 0
    alterparam code0=0
    alterparam code1=0
    alterparam code2=0
    alterparam code3=0
  else
    alterparam code0=1
    alterparam code1=1
    alterparam code2=1
    alterparam code3=1
  end
  reset

  * check the amplifier pair
  op
  let margin_p = @m.xdut.xa_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xa_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = min(margin, min(margin_p, margin_n))
  echo code $code pair margins $&margin_p $&margin_n
  destroy all

  * step the supply
  tran 5p 261n 0 5p
  * read the fine path's power before the first step
  unlet supply_current
  unlet supply_volts
  meas tran supply_current avg i(vmeter) from=10n to=28n
  meas tran supply_volts avg v(vdd) from=10n to=28n
  let power = supply_current * supply_volts
  if $code = 0
    let power_code0 = power
  end
  let din = v(in_p) - v(in_n)
  let dout = v(out_p) - v(out_n)
  let j = 0
  while j < 4
    let start = steps[j] - before
    let stop = steps[j] + after
    let edge = ceil((start - first) / period)
    let base_rise = 0
    let base_fall = 0
    let count = 0
    let worst = 0
    while first + edge * period < stop
      let t_rise = first + edge * period - 0.3e-9
      let t_fall = t_rise + period / 2
      unlet rise_delay
      unlet fall_delay
      meas tran rise_delay trig din val=0 rise=1 td=$&t_rise targ dout val=0 rise=1 td=$&t_rise
      meas tran fall_delay trig din val=0 fall=1 td=$&t_fall targ dout val=0 fall=1 td=$&t_fall
      * A failed measure leaves its vector unset, so the next line raises an ngspice error.
      let delay_r = rise_delay
      let delay_f = fall_delay
      if first + edge * period < steps[j]
        let base_rise = base_rise + delay_r
        let base_fall = base_fall + delay_f
        let count = count + 1
      else
        if count = 0
          echo error: no settled edge before step $&j
          let delay_r = missing_baseline
        end
        let worst = max(worst, max(abs(delay_r - base_rise / count), abs(delay_f - base_fall / count)))
      end
      let edge = edge + 1
    end
    let worst_ps = worst * 1e12
    echo code $code step $&j shift $&worst_ps ps from $&count settled edges
    let shift = max(shift, worst)
    let j = j + 1
  end
  destroy all
end

* Hold the supply at VDD and VDD +/- 50 mV at every code. Each transient starts from its own operating point, so
* every bias node starts at its level's settled value, and the delays are read on the same edges at each level.
alter vstepping dc = 0
let levels = vector(3)
let levels[1] = 0.05
let levels[2] = -0.05
let settled = 0
let settled_code = -1
let reads = 3
* The delay moves by a few tenths of a ps over the first 10 cycles after the operating point, as the stage's bias
* and the DAC's filter take up the running currents, so the read edges start at the sixth cycle.
let read_first = 6
let settled_spread = 0
let stop = first + (read_first + reads) * period
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let base_rise = 0
  let base_fall = 0
  let worst = 0
  let k = 0
  while k < 3
    let level = levels[k]
    let high = nominal + level
    alter voffset dc = $&level
    let bit = bit0 * high
    alter vf0 dc = $&bit
    let bit = bit1 * high
    alter vf1 dc = $&bit
    let bit = bit2 * high
    alter vf2 dc = $&bit
    let bit = bit3 * high
    alter vf3 dc = $&bit
    tran 5p $&stop 0 5p
    let din = v(in_p) - v(in_n)
    let dout = v(out_p) - v(out_n)

    * average the read edges and check that they repeat
    let sum_rise = 0
    let sum_fall = 0
    let low_rise = 1
    let high_rise = 0
    let low_fall = 1
    let high_fall = 0
    let edge = read_first
    while edge < read_first + reads
      let t_rise = first + edge * period - 0.3e-9
      let t_fall = t_rise + period / 2
      unlet rise_delay
      unlet fall_delay
      meas tran rise_delay trig din val=0 rise=1 td=$&t_rise targ dout val=0 rise=1 td=$&t_rise
      meas tran fall_delay trig din val=0 fall=1 td=$&t_fall targ dout val=0 fall=1 td=$&t_fall
      * A failed measure leaves its vector unset, so the next line raises an ngspice error.
      let delay_r = rise_delay
      let delay_f = fall_delay
      let sum_rise = sum_rise + delay_r
      let sum_fall = sum_fall + delay_f
      let low_rise = min(low_rise, delay_r)
      let high_rise = max(high_rise, delay_r)
      let low_fall = min(low_fall, delay_f)
      let high_fall = max(high_fall, delay_f)
      let edge = edge + 1
    end
    let spread = max(high_rise - low_rise, high_fall - low_fall)
    let settled_spread = max(settled_spread, spread)
    if spread > 0.1e-12
      let spread_ps = spread * 1e12
      echo error: code $&code level $&level the read edges differ by $&spread_ps ps, not settled
      let delay_r = not_settled
    end
    let mean_rise = sum_rise / reads
    let mean_fall = sum_fall / reads
    if k = 0
      let base_rise = mean_rise
      let base_fall = mean_fall
    else
      let worst = max(worst, max(abs(mean_rise - base_rise), abs(mean_fall - base_fall)))
    end
    destroy all
    let k = k + 1
  end
  let worst_ps = worst * 1e12
  echo code $&code settled shift $&worst_ps ps
  if worst > settled
    let settled = worst
    let settled_code = code
  end
  let code = code + 1
end

let shift_ps = shift * 1e12
let ota_margin_mv = margin * 1e3
let fine_power_mw = power_code0 * 1e3
let settled_shift_ps = settled * 1e12
let settled_spread_ps = settled_spread * 1e12
echo shift_ps = $&shift_ps
echo settled_shift_ps = $&settled_shift_ps
echo settled_code = $&settled_code
echo settled_spread_ps = $&settled_spread_ps
echo fine_power_mw = $&fine_power_mw
echo ota_margin_mv = $&ota_margin_mv
.endc
.end
