* BEICO start-up on a 10 us supply ramp
.include spice/beico.spice
.include benches/liveness.sp

* supplies, grounds and reference
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vref_source vref_source 0 0.3
rref vref_source vref 1k

* receiver termination
cload vout 0 10p
rload vout 0 5k

xdut vdd vss 0 vref vout vout beico

.control
save v(vout) v(vref) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xref.xms1.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
tran 10n 40u 0 20n uic

* name the probes
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let start_leg = @n.xdut.xbuffer.xref.xms1.nsg13_lv_pmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)

* check the last 5 us
let outside = time lt 35u

* find the last sample more than 1 % away from the value at 40 us
let last = length(time) - 1
let final = v(vout)[last]
let away = abs(v(vout) - final) gt 0.01 * final
let sample = vector(length(time))
let last_away = vecmax(away * sample)

if alive(error, reference, m2, outside) and (last_away lt last)
  let settle_us = time[last_away + 1] * 1e6
  let ref_ua = reference[last] * 1e6
  let startup_ua = start_leg[last] * 1e6
  let vout_v = final
  echo "settle_us = $&settle_us"
  echo "ref_ua = $&ref_ua"
  echo "startup_ua = $&startup_ua"
  echo "vout_v = $&vout_v"
else
  let show_vout = final
  let show_reference = reference[last] * 1e6
  let show_m2 = m2[last] * 1e6
  echo "no figure: the buffer is not alive at 40 us (VOUT $&show_vout V, reference $&show_reference uA, M2 $&show_m2 uA)"
end
.endc
.end
