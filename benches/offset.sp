* BEICO input-referred offset, one mismatch sample
.include spice/beico.spice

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

* mask all but the last 5 us
* Samples outside the interval are pushed 10 units away, so vecmin and vecmax see only the interval.
* Mismatch moves VOUT by design, so the window on VOUT is 60 mV here.
let outside = time lt 15u
let alive = (vecmin(error + 10 * outside) gt -60m) and (vecmax(error - 10 * outside) lt 60m)
let alive = alive and (vecmin(reference + 10 * outside) gt 4u) and (vecmax(reference - 10 * outside) lt 25u)
let alive = alive and (vecmin(m2 + 10 * outside) gt 150u) and (vecmax(m2 - 10 * outside) lt 2.5m)

* refer the output error to the input through the divider
let last = length(time) - 1
if alive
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
