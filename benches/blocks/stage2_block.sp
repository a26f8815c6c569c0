* BEICO second stage block bench

* supplies and grounds
vsupply vdd 0 {vdd}
vground vss 0 0
vquiet vssq 0 0

* PB from a unit PMOS diode
* The sink follows the reference current's corner spread from the op testbench: 0.61x slow cold,
* 1.14x slow hot, 0.99x fast cold and 1.75x fast hot, picked by supply and temperature.
.param slow = {vdd < 1.1}
.param fast = {vdd > 1.3}
xunit pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
breference pb vss i = 10u * ({slow} ? (temper < 50 ? 0.61 : 1.14) : ({fast} ? (temper < 50 ? 0.99 : 1.75) : 1))

* device under test
xdut vdd vss pb g vout beico_stage2

* load, divider and stand-in input gates on FB
rload vout vssq 5k
cload vout vssq 10p
xdivider vout fb vssq vss beico_divider
cgates fb vssq 0.15p

* output servo
* A lossy integrator drives G so that VOUT sits at the target, 0.6 V and then 0.8 V. The sigmoid
* holds G between 0.2 and 0.8 V to keep the operating point away from a railed solution.
vtarget target 0 pwl(0 0.6 4u 0.6 4.2u 0.8)
bintegrator 0 servo i = 0.2m * (v(vout) - v(target))
cintegrator servo 0 1n
rintegrator servo 0 100meg
bgate g 0 v = 0.2 + 0.6 / (1 + exp(-(v(servo) - 0.5) / 0.15))
.nodeset v(servo)=0.45 v(vout)=0.6

.options method=gear reltol=1e-4
.save v(vout) v(g) v(vdd)
.save @n.xdut.xm2.nsg13_lv_nmos[ids] @n.xdut.xm2.nsg13_lv_nmos[gm] @n.xdut.xm2.nsg13_lv_nmos[gds]
.save @n.xdut.xm2.nsg13_lv_nmos[cgs] @n.xdut.xm2.nsg13_lv_nmos[cgsol] @n.xdut.xm2.nsg13_lv_nmos[cgd]
.save @n.xdut.xm2.nsg13_lv_nmos[cgdol] @n.xdut.xm2.nsg13_lv_nmos[cgg]
.save @n.xdut.xm3.nsg13_lv_pmos[ids] @n.xdut.xm3.nsg13_lv_pmos[vdss] @n.xdut.xm3.nsg13_lv_pmos[gds]
.save @n.xdut.xm3.nsg13_lv_pmos[cdd] @n.xdut.xm3.nsg13_lv_pmos[cgdol] @n.xdut.xm3.nsg13_lv_pmos[cjd]
.save @n.xdut.xm3.nsg13_lv_pmos[cgg] @n.xdut.xm3.nsg13_lv_pmos[cgsol]

.control
set num_threads=1
tran 10n 8u

* settled windows at both output levels
let low = (time ge 3.7u) * (time le 3.9u)
let high = (time ge 7.7u) * (time le 7.9u)
let nlow = mean(low)
let nhigh = mean(high)

* check the servo held both levels before any figure is printed
if nlow gt 0 & nhigh gt 0
  let vout_low = mean(v(vout) * low) / nlow
  let vout_high = mean(v(vout) * high) / nhigh
  let held = (abs(vout_low - 0.6) lt 2m) * (abs(vout_high - 0.8) lt 2m)
else
  let held = 0
end

* print the figures
if held = 1
  let vdd_end = mean(v(vdd) * high) / nhigh
  let m2_ua = mean(@n.xdut.xm2.nsg13_lv_nmos[ids] * low) / nlow * 1e6
  let m2_0v8_ua = mean(@n.xdut.xm2.nsg13_lv_nmos[ids] * high) / nhigh * 1e6
  let vg = mean(v(g) * low) / nlow
  let gm2 = mean(@n.xdut.xm2.nsg13_lv_nmos[gm] * low) / nlow
  let gds2 = mean(@n.xdut.xm2.nsg13_lv_nmos[gds] * low) / nlow
  let gds_load = mean(@n.xdut.xm3.nsg13_lv_pmos[gds] * low) / nlow
  let load_ua = mean(@n.xdut.xm3.nsg13_lv_pmos[ids] * low) / nlow * 1e6
  let load_0v8_ua = mean(@n.xdut.xm3.nsg13_lv_pmos[ids] * high) / nhigh * 1e6
  let vdss_low = mean(@n.xdut.xm3.nsg13_lv_pmos[vdss] * low) / nlow
  let vdss_high = mean(@n.xdut.xm3.nsg13_lv_pmos[vdss] * high) / nhigh
  let cgs = mean((@n.xdut.xm2.nsg13_lv_nmos[cgs] + @n.xdut.xm2.nsg13_lv_nmos[cgsol]) * low) / nlow
  let cgd = mean((@n.xdut.xm2.nsg13_lv_nmos[cgd] + @n.xdut.xm2.nsg13_lv_nmos[cgdol]) * low) / nlow
  let cgate = mean((@n.xdut.xm2.nsg13_lv_nmos[cgg] + @n.xdut.xm2.nsg13_lv_nmos[cgsol] + @n.xdut.xm2.nsg13_lv_nmos[cgdol]) * low) / nlow
  let cdrain = mean((@n.xdut.xm3.nsg13_lv_pmos[cdd] + @n.xdut.xm3.nsg13_lv_pmos[cgdol] + @n.xdut.xm3.nsg13_lv_pmos[cjd]) * low) / nlow
  let cpb = mean((@n.xdut.xm3.nsg13_lv_pmos[cgg] + @n.xdut.xm3.nsg13_lv_pmos[cgsol] + @n.xdut.xm3.nsg13_lv_pmos[cgdol]) * low) / nlow
  let gm2_ms = gm2 * 1e3
  let gds2_us = gds2 * 1e6
  let load_gds_us = gds_load * 1e6
  let load_margin_mv = (vdd_end - vout_low - vdss_low) * 1e3
  let load_margin_0v8_mv = (vdd_end - vout_high - vdss_high) * 1e3
  let a2_db = 20 * log10(gm2 / (gds2 + gds_load + 1 / 5k + 1 / 20k))
  let cgs_ff = cgs * 1e15
  let cgd_ff = cgd * 1e15
  let cgate_ff = cgate * 1e15
  let cdrain_load_ff = cdrain * 1e15
  let cpb_load_ff = cpb * 1e15
  echo "m2_ua = $&m2_ua"
  echo "m2_0v8_ua = $&m2_0v8_ua"
  echo "vg = $&vg"
  echo "gm2_ms = $&gm2_ms"
  echo "gds2_us = $&gds2_us"
  echo "load_ua = $&load_ua"
  echo "load_0v8_ua = $&load_0v8_ua"
  echo "load_gds_us = $&load_gds_us"
  echo "load_margin_mv = $&load_margin_mv"
  echo "load_margin_0v8_mv = $&load_margin_0v8_mv"
  echo "a2_db = $&a2_db"
  echo "cgs_ff = $&cgs_ff"
  echo "cgd_ff = $&cgd_ff"
  echo "cgate_ff = $&cgate_ff"
  echo "cdrain_load_ff = $&cdrain_load_ff"
  echo "cpb_load_ff = $&cpb_load_ff"
else
  echo "stage2_block: VOUT not held at 0.6 and 0.8 V, no figures"
end
.endc

.end
