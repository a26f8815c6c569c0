* BEICO settling of a 200 mV output step
.include spice/beico.spice
.include benches/liveness.sp

* supplies, grounds and reference
* VREF steps from 0.3 to 0.4 V with a 200 ps edge, through 1 kOhm into the pin's own capacitance.
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vref_source vref_source 0 pwl(0 0.3 20u 0.3 20.0002u 0.4)
rref vref_source vref 1k

* receiver termination
cload vout 0 10p
rload vout 0 5k

xdut vdd vss 0 vref vout vout beico

.control
save v(vout) v(vref) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
tran 1n 25u 0 2n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)

* check the settled intervals before and after the step
let outside_before = (time lt 15u) or (time gt 20u)
let outside_after = time lt 24u
let alive_before = alive(error, reference, m2, outside_before)
let alive_after = alive_high(error, reference, m2, outside_after)

* take the levels before and after the step
let initial = mean(v(vout) * (1 - outside_before)) / mean(1 - outside_before)
let final = mean(v(vout) * (1 - outside_after)) / mean(1 - outside_after)
let band = 0.001 * abs(final - initial)

* find the last sample outside 0.1 % of the step
let away = abs(v(vout) - final) gt band
let sample = vector(length(time))
let last_away = vecmax(away * sample)
let last = length(time) - 1

if alive_before and alive_after and (last_away lt last) and (time[last_away] gt 20u)
  let settle_ns = (time[last_away + 1] - 20u) * 1e9
  let step_mv = (final - initial) * 1e3
  echo "settle_ns = $&settle_ns"
  echo "step_mv = $&step_mv"
else
  let show_initial = initial
  let show_final = final
  echo "no figure: the buffer is not alive or did not settle (VOUT $&show_initial V before, $&show_final V after)"
end
.endc
.end
