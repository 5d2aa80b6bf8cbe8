SAFF aperture in place

* supply
vsup vdd 0 {vdd}

* Pin edge time, data shift from its nominal time, and data sense at the sample (1 rising)
.param edge = 50e-12
.param shift = 0
.param rise = 1

* CK and CK# pins
* Full-swing ramps of the given edge time through 50 ohm. CK# rises at 0.3 ns, falls at 0.9 ns
* and rises again at 1.5 ns, the edge that is judged.
vck ck_src 0 pwl(0 {vdd} {0.3e-9-edge/2} {vdd} {0.3e-9+edge/2} 0 {0.9e-9-edge/2} 0 {0.9e-9+edge/2} {vdd} {1.5e-9-edge/2} {vdd} {1.5e-9+edge/2} 0)
vckb ckb_src 0 pwl(0 0 {0.3e-9-edge/2} 0 {0.3e-9+edge/2} {vdd} {0.9e-9-edge/2} {vdd} {0.9e-9+edge/2} 0 {1.5e-9-edge/2} 0 {1.5e-9+edge/2} {vdd})
rck ck_src ck 50
rckb ckb_src ckb 50

* pin loads as in the core
xentck ck vdd 0 entry_dummy
xentckb ckb vdd 0 entry_dummy
xtapck ckb ck clock clock_b vdd 0 tap

* Segment output pair
* A copy of a segment's output stage with its gate open, from 50 ps sources. The first sample at 0.3 ns
* sees the old data level, so the judged sample must move the latch. The data edge sits near 1.5 ns.
vsrcp src_p 0 pwl(0 0 0.02e-9 0 0.07e-9 {vdd*(1-rise)} {1.44e-9+shift-25e-12} {vdd*(1-rise)} {1.44e-9+shift+25e-12} {vdd*rise})
vsrcn src_n 0 pwl(0 {vdd} 0.02e-9 {vdd} 0.07e-9 {vdd*rise} {1.44e-9+shift-25e-12} {vdd*rise} {1.44e-9+shift+25e-12} {vdd*(1-rise)})
ven en 0 {vdd}
vrstn rstn 0 {vdd}
xdrive src_p src_n en rstn seg_p seg_n drive_state vdd 0 strobe_gate

* segment output loads as in the core
xentp seg_p vdd 0 entry_dummy
xentn seg_n vdd 0 entry_dummy
xtapd seg_p seg_n data_p data_n vdd 0 tap

* main SAFF with the loads on its tap outputs
xmain clock data_p data_n q qb vdd 0 saff
xguard clock guard_p guard_n vdd 0 saff_dummy
xmain2 clock_b data_n data_p vdd 0 saff_dummy
xguard2 clock_b guard_n guard_p vdd 0 saff_dummy
vguardp guard_p 0 0
vguardn guard_n 0 {vdd}

.options method=trap
.save v(ck) v(ckb) v(seg_p) v(seg_n) v(q) v(qb)

.control
set num_threads=1
let offsets = vector(4)
let resolves = vector(4)
let case = 0
let steps = 12

foreach edge 50e-12 150e-12
  foreach rise 1 0
    alterparam edge = $edge
    alterparam rise = $rise
    let sense = 2 * $rise - 1

    * Bracket the flip point, then halve it. A data edge early by lo is taken as the new level, one
    * late by hi is not.
    let lo = -50e-12
    let hi = 50e-12
    let offset_lo = 0
    let offset_hi = 0
    let step = 0
    while step < steps
      if step = 0
        let point = lo
      else
        if step = 1
          let point = hi
        else
          let point = (lo + hi) / 2
        end
      end
      alterparam shift = $&point
      reset
      tran 1e-12 2.3e-9 0 4e-12

      * read the decision and both crossings
      let pins = v(ckb) - v(ck)
      let data = v(seg_p) - v(seg_n)
      let out = v(q) - v(qb)
      unlet pin_cross
      unlet data_cross
      unlet decision
      meas tran pin_cross when pins=0 rise=2
      if $rise = 1
        meas tran data_cross when data=0 rise=1 td=0.7e-9
      else
        meas tran data_cross when data=0 fall=1 td=0.7e-9
      end
      meas tran decision find out at=2.2e-9
      * A failed measure leaves its vector unset, so the next line raises an ngspice error.
      let skew = data_cross - pin_cross
      let taken = (decision * sense) gt 0
      set skew_text = "$&skew"
      set taken_text = "$&taken"
      destroy all
      let skew = $skew_text
      let taken = $taken_text

      if step = 0
        if taken = 0
          echo error: data early by 50 ps is not taken
          let skew = bracket_failed
        end
        let offset_lo = skew
      else
        if step = 1
          if taken = 1
            echo error: data late by 50 ps is taken
            let skew = bracket_failed
          end
          let offset_hi = skew
        else
          if taken = 1
            let lo = point
            let offset_lo = skew
          else
            let hi = point
            let offset_hi = skew
          end
        end
      end
      let step = step + 1
    end
    let offsets[$&case] = (offset_lo + offset_hi) / 2
    echo edge $edge rise $rise flip between $&offset_lo and $&offset_hi

    * Time from the pin crossing to the output, data 1 ps early of the flip point
    let point = (lo + hi) / 2 - 1e-12
    alterparam shift = $&point
    reset
    tran 1e-12 2.3e-9 0 4e-12
    let pins = v(ckb) - v(ck)
    let out = v(q) - v(qb)
    unlet resolve
    if $rise = 1
      meas tran resolve trig pins val=0 rise=2 targ out val=0 rise=1 td=1.4e-9
    else
      meas tran resolve trig pins val=0 rise=2 targ out val=0 fall=1 td=1.4e-9
    end
    set resolve_text = "$&resolve"
    destroy all
    let resolves[$&case] = $resolve_text
    let case = case + 1
  end
end

* report
let offset_50_rise_ps = offsets[0] * 1e12
let offset_50_fall_ps = offsets[1] * 1e12
let offset_150_rise_ps = offsets[2] * 1e12
let offset_150_fall_ps = offsets[3] * 1e12
let offset_50_ps = offset_50_rise_ps
if abs(offset_50_fall_ps) > abs(offset_50_rise_ps)
  let offset_50_ps = offset_50_fall_ps
end
let offset_150_ps = offset_150_rise_ps
if abs(offset_150_fall_ps) > abs(offset_150_rise_ps)
  let offset_150_ps = offset_150_fall_ps
end
let offset_ps = max(abs(offset_50_ps), abs(offset_150_ps))
let resolve_ps = vecmax(resolves) * 1e12
echo "offset_50_rise_ps = $&offset_50_rise_ps"
echo "offset_50_fall_ps = $&offset_50_fall_ps"
echo "offset_150_rise_ps = $&offset_150_rise_ps"
echo "offset_150_fall_ps = $&offset_150_fall_ps"
echo "offset_50_ps = $&offset_50_ps"
echo "offset_150_ps = $&offset_150_ps"
echo "offset_ps = $&offset_ps"
echo "resolve_ps = $&resolve_ps"
.endc
.end
