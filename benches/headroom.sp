* BEICO stage-1 headroom with VSS held off VSSQ
* Design testbench: it probes devices inside beico_core, so run it on the schematic
* (signoff sim --schematic). It gates no row.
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
set pmos = ( po1 po2 po3 po4 pd1 pd2 pd3 pd4 )
set nmos = ( mnd mno mcd mco msd mso )

* save the probes
save v(vout) v(vref) v(vss) v(vdd) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
save v(xdut.g) v(xdut.xbuffer.xcore.x) v(xdut.xbuffer.xcore.tail) v(xdut.xbuffer.xcore.ncas) v(xdut.xbuffer.xcore.xstage1.d) v(xdut.xbuffer.xcore.xstage1.xd) v(xdut.xbuffer.xcore.xstage1.dg)
foreach device $pmos
  save @n.xdut.xbuffer.xcore.xstage1.x{$device}.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xstage1.x{$device}.nsg13_lv_pmos[vdss]
end
foreach device $nmos
  save @n.xdut.xbuffer.xcore.xstage1.x{$device}.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xcore.xstage1.x{$device}.nsg13_lv_nmos[vdss]
end
save @n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vdss]
save @n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[gm] @n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[gds]
save @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[gm] @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[gds] @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[gmb]
save @n.xdut.xbuffer.xcore.xstage1.xmno.nsg13_lv_nmos[gm] @n.xdut.xbuffer.xcore.xstage1.xmno.nsg13_lv_nmos[gds]
save @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[gm] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[gds] @n.xdut.xbuffer.xstage2.xm3.nsg13_lv_pmos[gds]
save @n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[gm] @n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[gmb] @n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[gds]
save @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[vdss]

let offset_m50 = -0.05
let offset_0 = 0
let offset_p50 = 0.05

foreach label m50 0 p50
  let volts = const.offset_{$label}
  alter vss dc = $&volts
  tran 10n 20u 0 20n uic

  let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
  let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
  let error = v(vout) - 2 * v(vref)
  let outside = time lt 15u
  let last = length(time) - 1

  if alive(error, reference, m2, outside)
    * take Vds - Vds,sat of every stage-1 device and the tail, in mV
    let margin_least = 1
    foreach device $pmos
      let margin_{$device} = (@n.xdut.xbuffer.xcore.xstage1.x{$device}.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.x{$device}.nsg13_lv_pmos[vdss][last]) * 1e3
    end
    foreach device $nmos
      let margin_{$device} = (@n.xdut.xbuffer.xcore.xstage1.x{$device}.nsg13_lv_nmos[vds][last] - @n.xdut.xbuffer.xcore.xstage1.x{$device}.nsg13_lv_nmos[vdss][last]) * 1e3
    end
    let margin_mt = (@n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vds][last] - @n.xdut.xbuffer.xcore.xbias.xmt.nsg13_lv_pmos[vdss][last]) * 1e3

    * keep the smallest
    let margin_least = margin_mt
    foreach device $pmos $nmos
      let margin_least = (margin_least + margin_{$device} - abs(margin_least - margin_{$device})) / 2
    end
    foreach device $pmos $nmos mt least
      let shown = margin_{$device}
      echo "margin_{$device}_vss_{$label}_mv = $&shown"
    end

    * sum each side's margins below D and below G
    * With D and G on VSS and X and XD on VSSQ, each sum must reach 100 mV for both margins of a side
    * to stay positive with VSS held 50 mV either way.
    let diode_sum = margin_mnd + margin_mcd
    let output_sum = margin_mno + margin_mco
    echo "diode_sum_vss_{$label}_mv = $&diode_sum"
    echo "output_sum_vss_{$label}_mv = $&output_sum"

    * the second stage's two devices, printed only
    let margin_m2 = (@n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[vds][last] - @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[vdss][last]) * 1e3
    let margin_m2c = (@n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[vds][last] - @n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[vdss][last]) * 1e3
    echo "margin_m2_vss_{$label}_mv = $&margin_m2"
    echo "margin_m2c_vss_{$label}_mv = $&margin_m2c"

    * print the levels, G from VSS and the rest from VSSQ
    let g_mv = (v(xdut.g)[last] - v(vss)[last]) * 1e3
    let x_mv = v(xdut.xbuffer.xcore.x)[last] * 1e3
    let d_mv = (v(xdut.xbuffer.xcore.xstage1.d)[last] - v(vss)[last]) * 1e3
    let xd_mv = v(xdut.xbuffer.xcore.xstage1.xd)[last] * 1e3
    let tail_mv = v(xdut.xbuffer.xcore.tail)[last] * 1e3
    let ncas_mv = v(xdut.xbuffer.xcore.ncas)[last] * 1e3
    let dg_mv = (v(xdut.xbuffer.xcore.xstage1.dg)[last] - v(vss)[last]) * 1e3
    foreach node g x d xd tail ncas dg
      let shown = {$node}_mv
      echo "{$node}_vss_{$label}_mv = $&shown"
    end

    * estimate both stages' gain from the small-signal parameters
    * The conductance at G is that of the four VREF-side pair units and the cascoded mirror output.
    let gm1 = 4 * @n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[gm][last]
    let pair_gds = 4 * @n.xdut.xbuffer.xcore.xstage1.xpo1.nsg13_lv_pmos[gds][last]
    let cascode_gm = @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[gm][last] + @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[gmb][last]
    let cascode_gds = @n.xdut.xbuffer.xcore.xstage1.xmco.nsg13_lv_nmos[gds][last]
    let lower_gds = @n.xdut.xbuffer.xcore.xstage1.xmno.nsg13_lv_nmos[gds][last]
    let mirror_g = cascode_gds * lower_gds / (cascode_gm + cascode_gds + lower_gds)
    let gm2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[gm][last]
    * The conductance at VOUT is that of the cascoded M2, the load, the 5 kOhm termination and the
    * 20 kOhm divider.
    let m2_gds = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[gds][last]
    let m2c_gm = @n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[gm][last] + @n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[gmb][last]
    let m2c_gds = @n.xdut.xbuffer.xstage2.xm2c.nsg13_lv_nmos[gds][last]
    let output_g = m2_gds * m2c_gds / (m2c_gm + m2c_gds + m2_gds) + @n.xdut.xbuffer.xstage2.xm3.nsg13_lv_pmos[gds][last] + 1 / 5k + 1 / 20k
    let gm1_ms = gm1 * 1e3
    let pair_gds_us = pair_gds * 1e6
    let mirror_g_us = mirror_g * 1e6
    let cascode_gm_gds = cascode_gm / cascode_gds
    let gm2_ms = gm2 * 1e3
    let output_g_us = output_g * 1e6
    let a1_db = 20 * log10(gm1 / (pair_gds + mirror_g))
    let a2_db = 20 * log10(gm2 / output_g)
    foreach figure gm1_ms pair_gds_us mirror_g_us cascode_gm_gds gm2_ms output_g_us a1_db a2_db
      let shown = {$figure}
      echo "{$figure}_vss_{$label} = $&shown"
    end
  else
    let show_vout = v(vout)[last]
    echo "no figure at VSS offset $label mV: the buffer is not alive (VOUT $&show_vout V)"
  end
end
.endc
.end
