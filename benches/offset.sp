* BEICO input-referred offset, one mismatch sample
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
save v(vout) v(vref) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
tran 10n 20u 0 20n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)

* check the last 5 us
let outside = time lt 15u

* refer the output error to the input through the divider
let last = length(time) - 1
if alive_mismatch(error, reference, m2, outside)
  let offset_mv = error[last] / 2 * 1e3
  echo "offset_mv = $&offset_mv"
else
  let show_vout = v(vout)[last]
  let show_reference = reference[last] * 1e6
  let show_m2 = m2[last] * 1e6
  echo "no figure: the buffer is not alive (VOUT $&show_vout V, reference $&show_reference uA, M2 $&show_m2 uA)"
end
.endc
.end
