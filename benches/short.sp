* BEICO output short-circuit current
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

* shorts of 10 Ohm from VOUT to VSSQ and to VDD
* Each closes 20 us after power-up when its enable source is at 1; the control block enables one
* at a time. The ammeters read the current into each short.
vclose close 0 pwl(0 0 20u 0 20.01u 1)
venable_ground enable_ground 0 0
venable_supply enable_supply 0 0
bcontrol_ground control_ground 0 v = v(close) * v(enable_ground)
bcontrol_supply control_supply 0 v = v(close) * v(enable_supply)
vammeter_ground vout short_ground 0
sground short_ground 0 control_ground 0 short_switch
vammeter_supply vdd short_supply 0
ssupply short_supply vout control_supply 0 short_switch
.model short_switch sw vt=0.5 vh=0 ron=10 roff=1g

.control
save v(vout) v(vref) i(vammeter_ground) i(vammeter_supply) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]

* short VOUT to VSSQ (tran1), then to VDD (tran2)
foreach short ground supply
  alter venable_{$short} dc = 1
  tran 10n 30u 0 20n uic
  alter venable_{$short} dc = 0

  let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
  let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
  let error = v(vout) - 2 * v(vref)
  let last = length(time) - 1

  * check the 5 us before the short closes
  let outside = (time lt 15u) or (time gt 20u)
  let alive_{$short} = alive(error, reference, m2, outside)

  * take the current at the end and check that it held over the last 2 us
  let current = i(vammeter_{$short})
  let tail = time gt 28u
  let current_ma_{$short} = current[last] * 1e3
  let spread_{$short} = (vecmax(current * tail - 1 * (1 - tail)) - vecmin(current * tail + 1 * (1 - tail))) / abs(current[last])
  let vout_{$short} = v(vout)[last]
end

let source_ma = tran1.current_ma_ground
let sink_ma = tran2.current_ma_supply
let alive_both = tran1.alive_ground and tran2.alive_supply
let spread_ground = tran1.spread_ground
let spread_supply = tran2.spread_supply
let vout_ground_mv = tran1.vout_ground * 1e3
let vout_supply_v = tran2.vout_supply
let settled = (spread_ground lt 0.01) and (spread_supply lt 0.01)
if alive_both and settled
  echo "source_ma = $&source_ma"
  echo "sink_ma = $&sink_ma"
  echo "vout_shorted_ground_mv = $&vout_ground_mv"
  echo "vout_shorted_supply_v = $&vout_supply_v"
else
  echo "no figure: the buffer is not alive before a short or its current did not settle (alive $&tran1.alive_ground and $&tran2.alive_supply, current spread over the last 2 us $&spread_ground and $&spread_supply, VOUT at the end $&vout_ground_mv mV and $&vout_supply_v V)"
end
.endc
.end
