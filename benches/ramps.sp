* BEICO start-up on supply ramps of any length
.include spice/beico.spice
.include benches/liveness.sp
.param ramp_us=10

* supplies, grounds and reference
vdd vdd 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
vss vss 0 0
vref_source vref_source 0 0.3
rref vref_source vref 1k

* receiver termination
cload vout 0 10p
rload vout 0 5k

xdut vdd vss 0 vref vout vout beico

* end of the ramp, in seconds, as a node for the control block
vramp_end ramp_end 0 {ramp_us * 1e-6}

* run 30 us past the end of the ramp
* The maximum step is 20 ns, or a 500th of the ramp when that is longer, so that a 1 ms ramp
* takes about as many steps as a short one.
.tran 10n {ramp_us * 1e-6 + 30e-6} 0 {max(20e-9, ramp_us * 2e-9)} uic

.control
save v(vout) v(vref) v(vdd) v(ramp_end) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
run

* name the probes
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)
let last = length(time) - 1
let ramp_end = v(ramp_end)[0]

* check the last 5 us
let outside = time lt (time[last] - 5u)

* find the last sample more than 1 % away from the final value
let final = v(vout)[last]
let away = abs(v(vout) - final) gt 0.01 * final
let sample = vector(length(time))
let last_away = vecmax(away * sample)

* write the waveforms for plotting
set wr_singlescale
set wr_vecnames
wrdata ramps.dat v(vdd) v(vout)

if alive(error, reference, m2, outside) and (last_away lt last)
  let settle_us = time[last_away + 1] * 1e6
  let settle_after_ramp_us = (time[last_away + 1] - ramp_end) * 1e6
  let overshoot_mv = (vecmax(v(vout)) - final) * 1e3
  let ramp_us = ramp_end * 1e6
  echo "settle_us = $&settle_us"
  echo "settle_after_ramp_us = $&settle_after_ramp_us"
  echo "overshoot_mv = $&overshoot_mv"
  echo "ramp_us = $&ramp_us"
else
  let show_vout = final
  let show_reference = reference[last] * 1e6
  let show_m2 = m2[last] * 1e6
  echo "no figure: the buffer is not alive 30 us after the ramp (VOUT $&show_vout V, reference $&show_reference uA, M2 $&show_m2 uA)"
end
.endc
.end
