* BEICO operating point and headroom
.include spice/beico.spice

* supplies, grounds and reference
* VSS is set to -50, 0 and +50 mV from VSSQ in turn.
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vref_source vref_source 0 0.3
rref vref_source vref 1k

* receiver termination
cload vout 0 10p
rload vout 0 5k

xdut vdd vss 0 vref vout vout beico

* probes
.save v(vout) v(vref) v(vdd) i(vdd)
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
let vss_m50 = -0.05
let vss_0 = 0
let vss_p50 = 0.05

foreach label m50 0 p50
  let volts = const.vss_{$label}
  alter vss dc = $&volts
  tran 10n 20u 0 20n uic

  * mask all but the last 5 us
  * Samples outside the interval are pushed 10 units away, so vecmin and vecmax see only it.
  let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
  let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
  let error = v(vout) - 2 * v(vref)
  let outside = time lt 15u
  let alive = (vecmin(error + 10 * outside) gt -12m) and (vecmax(error - 10 * outside) lt 12m)
  let alive = alive and (vecmin(reference + 10 * outside) gt 4u) and (vecmax(reference - 10 * outside) lt 25u)
  let alive = alive and (vecmin(m2 + 10 * outside) gt 150u) and (vecmax(m2 - 10 * outside) lt 2.5m)
  let last = length(time) - 1

  if alive
    * take Vds - Vds,sat of every stage-1 device, in mV
    let margin_po1 = (@n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[vdss][last]) * 1e3
    let margin_po2 = (@n.xdut.xbuffer.xcore.xstage1.xpo2.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xpo2.nsg13_lv_pmos[vdss][last]) * 1e3
    let margin_po3 = (@n.xdut.xbuffer.xcore.xstage1.xpo3.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xpo3.nsg13_lv_pmos[vdss][last]) * 1e3
    let margin_po4 = (@n.xdut.xbuffer.xcore.xstage1.xpo4.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xpo4.nsg13_lv_pmos[vdss][last]) * 1e3
    let margin_pd1 = (@n.xdut.xbuffer.xcore.xstage1.xpd1.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xpd1.nsg13_lv_pmos[vdss][last]) * 1e3
    let margin_pd2 = (@n.xdut.xbuffer.xcore.xstage1.xpd2.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xpd2.nsg13_lv_pmos[vdss][last]) * 1e3
    let margin_pd3 = (@n.xdut.xbuffer.xcore.xstage1.xpd3.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xpd3.nsg13_lv_pmos[vdss][last]) * 1e3
    let margin_pd4 = (@n.xdut.xbuffer.xcore.xstage1.xpd4.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xpd4.nsg13_lv_pmos[vdss][last]) * 1e3
    let margin_mnd = (@n.xdut.xbuffer.xcore.xstage1.xmnd.nsg13_lv_nmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xmnd.nsg13_lv_nmos[vdss][last]) * 1e3
    let margin_mno = (@n.xdut.xbuffer.xcore.xstage1.xmno.nsg13_lv_nmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xmno.nsg13_lv_nmos[vdss][last]) * 1e3
    let margin_mcd = (@n.xdut.xbuffer.xcore.xstage1.xmcd.nsg13_lv_nmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xmcd.nsg13_lv_nmos[vdss][last]) * 1e3
    let margin_mco = (@n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[vdss][last]) * 1e3
    let margin_mt = (@n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vdss][last]) * 1e3

    * keep the smallest margin
    let margin_least = margin_po1
    foreach device po2 po3 po4 pd1 pd2 pd3 pd4 mnd mno mcd mco mt
      let margin_least = (margin_least + margin_{$device} - abs(margin_least - margin_{$device})) / 2
    end

    foreach device po1 po2 po3 po4 pd1 pd2 pd3 pd4 mnd mno mcd mco mt
      let shown = margin_{$device}
      echo "margin_{$device}_vss_{$label}_mv = $&shown"
    end
    echo "margin_least_vss_{$label}_mv = $&margin_least"

    * report output level, power and currents at equal grounds
    if volts eq 0
      let error_mv = error[last] * 1e3
      let error_mv = abs(error_mv)
      let supply_current = vdd#branch
      let supply_voltage = v(vdd)
      let power_mw = -1e3 * supply_current[last] * supply_voltage[last]
      let ref_ua = reference[last] * 1e6
      let m2_ua = m2[last] * 1e6
      echo "error_mv = $&error_mv"
      echo "power_mw = $&power_mw"
      echo "ref_ua = $&ref_ua"
      echo "m2_ua = $&m2_ua"
    end
  else
    let show_vout = v(vout)[last]
    let show_reference = reference[last] * 1e6
    let show_m2 = m2[last] * 1e6
    echo "no figure at VSS offset $label mV: the buffer is not alive (VOUT $&show_vout V, reference $&show_reference uA, M2 $&show_m2 uA)"
  end
end
.endc
.end
