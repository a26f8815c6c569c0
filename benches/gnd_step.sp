* BEICO 50 mV VSS steps with 200 ps edges
.include spice/beico.spice
.include benches/liveness.sp
* VOUT window of the liveness check, widened to 60 mV for mismatch samples
.param vout_window=12m
.csparam vout_window={vout_window}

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

.control
save v(vout) v(vref) v(xdut.xbuffer.xcore.x) v(xdut.xbuffer.xcore.ncas) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
* Largest step 20 ns: each edge is a breakpoint and the step control resolves the response
* after it; 5 ns gave the same VOUT peaks to 0.01 mV at tt, ss_cold and ff_hot in 2.6 times the
* time.
tran 10n 40u 0 20n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)

* check the 5 us before the first step
let outside = (time lt 15u) or (time gt 20u)
let settled = 1 - outside

if alive_window(error, reference, m2, outside, vout_window)
  * take the peak disturbance of each net after each edge, in mV
  let vout_wave = v(vout)
  let x_wave = v(xdut.xbuffer.xcore.x)
  let ncas_wave = v(xdut.xbuffer.xcore.ncas)
  foreach net vout x ncas
    let wave = {$net}_wave
    let disturbance = abs(wave - mean(wave * settled) / mean(settled)) * 1e3
    let {$net}_peak_rise_mv = vecmax(disturbance * (time ge 20u) * (time lt 25u))
    let {$net}_peak_return_down_mv = vecmax(disturbance * (time ge 25u) * (time lt 30u))
    let {$net}_peak_fall_mv = vecmax(disturbance * (time ge 30u) * (time lt 35u))
    let {$net}_peak_return_up_mv = vecmax(disturbance * (time ge 35u))
    let {$net}_peak_mv = vecmax(disturbance * (time ge 20u))
  end
  let peak_mv = vout_peak_mv
  echo "peak_mv = $&peak_mv"
  foreach net vout x ncas
    foreach edge rise return_down fall return_up
      let shown = {$net}_peak_{$edge}_mv
      echo "{$net}_peak_{$edge}_mv = $&shown"
    end
  end
  echo "x_peak_mv = $&x_peak_mv"
  echo "ncas_peak_mv = $&ncas_peak_mv"
else
  echo "no figure: the buffer is not alive before the first step"
end
.endc
.end
