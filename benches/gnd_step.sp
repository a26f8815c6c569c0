* BEICO 50 mV VSS steps with 200 ps edges
.include spice/beico.spice

* supplies, grounds and reference
* VSS rises to +50 mV, returns, falls to -50 mV and returns, each edge 200 ps and each level held 5 us.
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 pwl(0 0 20u 0 20.0002u 50m 25u 50m 25.0002u 0 30u 0 30.0002u -50m 35u -50m 35.0002u 0)
vref_source vref_source 0 0.3
rref vref_source vref 1k

* receiver termination
cload vout 0 10p
rload vout 0 5k

xdut vdd vss 0 vref vout vout beico

* probes
.save v(vout) v(vref)
.save @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
.save @n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xpo2.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xstage1.xpo2.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xpo3.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xstage1.xpo3.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xpo4.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xstage1.xpo4.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xpd1.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xstage1.xpd1.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xpd2.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xstage1.xpd2.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xpd3.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xstage1.xpd3.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xpd4.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xstage1.xpd4.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xmnd.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xcore.xstage1.xmnd.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xmno.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xcore.xstage1.xmno.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xmcd.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xcore.xstage1.xmcd.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vdss]

.control
tran 10n 40u 0 5n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)

* mask the 5 us before the first step
* Samples outside the interval are pushed 10 units away, so vecmin and vecmax see only it.
let outside = (time lt 15u) or (time gt 20u)
let alive = (vecmin(error + 10 * outside) gt -12m) and (vecmax(error - 10 * outside) lt 12m)
let alive = alive and (vecmin(reference + 10 * outside) gt 4u) and (vecmax(reference - 10 * outside) lt 25u)
let alive = alive and (vecmin(m2 + 10 * outside) gt 150u) and (vecmax(m2 - 10 * outside) lt 2.5m)
let baseline = mean(v(vout) * (1 - outside)) / mean(1 - outside)

if alive
  * take the peak disturbance after each edge
  let disturbance = abs(v(vout) - baseline) * 1e3
  let peak_rise_mv = vecmax(disturbance * (time ge 20u) * (time lt 25u))
  let peak_return_down_mv = vecmax(disturbance * (time ge 25u) * (time lt 30u))
  let peak_fall_mv = vecmax(disturbance * (time ge 30u) * (time lt 35u))
  let peak_return_up_mv = vecmax(disturbance * (time ge 35u))
  let peak_mv = vecmax(disturbance * (time ge 20u))
  echo "peak_mv = $&peak_mv"
  echo "peak_rise_mv = $&peak_rise_mv"
  echo "peak_return_down_mv = $&peak_return_down_mv"
  echo "peak_fall_mv = $&peak_fall_mv"
  echo "peak_return_up_mv = $&peak_return_up_mv"

  * take Vds - Vds,sat of every stage-1 device, in mV
  let margin_po1 = (@n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[vdss]) * 1e3
  let margin_po2 = (@n.xdut.xbuffer.xcore.xstage1.xpo2.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xpo2.nsg13_lv_pmos[vdss]) * 1e3
  let margin_po3 = (@n.xdut.xbuffer.xcore.xstage1.xpo3.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xpo3.nsg13_lv_pmos[vdss]) * 1e3
  let margin_po4 = (@n.xdut.xbuffer.xcore.xstage1.xpo4.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xpo4.nsg13_lv_pmos[vdss]) * 1e3
  let margin_pd1 = (@n.xdut.xbuffer.xcore.xstage1.xpd1.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xpd1.nsg13_lv_pmos[vdss]) * 1e3
  let margin_pd2 = (@n.xdut.xbuffer.xcore.xstage1.xpd2.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xpd2.nsg13_lv_pmos[vdss]) * 1e3
  let margin_pd3 = (@n.xdut.xbuffer.xcore.xstage1.xpd3.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xpd3.nsg13_lv_pmos[vdss]) * 1e3
  let margin_pd4 = (@n.xdut.xbuffer.xcore.xstage1.xpd4.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xpd4.nsg13_lv_pmos[vdss]) * 1e3
  let margin_mnd = (@n.xdut.xbuffer.xcore.xstage1.xmnd.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xmnd.nsg13_lv_nmos[vdss]) * 1e3
  let margin_mno = (@n.xdut.xbuffer.xcore.xstage1.xmno.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xmno.nsg13_lv_nmos[vdss]) * 1e3
  let margin_mcd = (@n.xdut.xbuffer.xcore.xstage1.xmcd.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xmcd.nsg13_lv_nmos[vdss]) * 1e3
  let margin_mco = (@n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[vdss]) * 1e3
  let margin_mt = (@n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vdss]) * 1e3

  * keep the smallest margin at each sample
  let margin_least = margin_po1
  foreach device po2 po3 po4 pd1 pd2 pd3 pd4 mnd mno mcd mco mt
    let margin_least = (margin_least + margin_{$device} - abs(margin_least - margin_{$device})) / 2
  end

  * sample it at the end of each held level
  let sample = vector(length(time))
  let after_rise = vecmax(sample * (time lt 24.9u))
  let after_return_down = vecmax(sample * (time lt 29.9u))
  let after_fall = vecmax(sample * (time lt 34.9u))
  let after_return_up = vecmax(sample * (time lt 39.9u))
  let margin_least_after_rise_mv = margin_least[after_rise]
  let margin_least_after_return_down_mv = margin_least[after_return_down]
  let margin_least_after_fall_mv = margin_least[after_fall]
  let margin_least_after_return_up_mv = margin_least[after_return_up]
  echo "margin_least_after_rise_mv = $&margin_least_after_rise_mv"
  echo "margin_least_after_return_down_mv = $&margin_least_after_return_down_mv"
  echo "margin_least_after_fall_mv = $&margin_least_after_fall_mv"
  echo "margin_least_after_return_up_mv = $&margin_least_after_return_up_mv"
else
  echo "no figure: the buffer is not alive before the first step"
end
.endc
.end
