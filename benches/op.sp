* BEICO operating point, output level and power
.include spice/beico.spice
.include benches/liveness.sp

* supplies, grounds and reference
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vref_source vref_source 0 0.3
rref vref_source vref 1k

* receiver termination
cload vout 0 10p
rload vout 0 5k

xdut vdd vss 0 vref vout vout beico

.control
save v(vout) v(vref) v(vdd) i(vdd) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
tran 10n 20u 0 20n uic

* check the last 5 us
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)
let outside = time lt 15u
let last = length(time) - 1

if alive(error, reference, m2, outside)
  * report output level, power and currents
  let error_mv = abs(error[last]) * 1e3
  let supply_current = vdd#branch
  let supply_voltage = v(vdd)
  let power_mw = -1e3 * supply_current[last] * supply_voltage[last]
  let ref_ua = reference[last] * 1e6
  let m2_ua = m2[last] * 1e6
  echo "error_mv = $&error_mv"
  echo "power_mw = $&power_mw"
  echo "ref_ua = $&ref_ua"
  echo "m2_ua = $&m2_ua"
else
  let show_vout = v(vout)[last]
  let show_reference = reference[last] * 1e6
  let show_m2 = m2[last] * 1e6
  echo "no figure: the buffer is not alive (VOUT $&show_vout V, reference $&show_reference uA, M2 $&show_m2 uA)"
end
.endc
.end
