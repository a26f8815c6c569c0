* BEICO output noise
.include spice/beico.spice
.include benches/liveness.sp
.option keepopinfo

* supplies, grounds and reference
* The reference's source resistance and the termination are noiseless, so that the figures are the
* buffer's own noise.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
vref_source vref_source 0 dc 0.3 ac 1
rref vref_source vref 1k noisy=0

* receiver termination
cload vout 0 10p
rload vout 0 5k noisy=0

xdut vdd vss 0 vref vout vout beico

* lone rppd unit for the thermal noise check
* It carries no current, so it makes no flicker noise, and its absolute temperature is read from a
* node.
icheck 0 rcheck dc 0 ac 1
xcheck rcheck 0 0 rppd w=2u l=19.1u b=0
bkelvin kelvin 0 v = temper + 273.15

.control
save v(vout) v(vref) v(kelvin) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
save onoise_spectrum inoise_spectrum onoise_total

* settle from the supply ramp
tran 10n 20u 0 20n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)

* check the last 5 us
let outside = time lt 15u
let tran_alive = alive(error, reference, m2, outside)

* run the noise from 1 kHz to 100 MHz, 20 points a decade
noise v(vout) vref_source dec 20 1k 100meg

* check the operating point that the noise used
setplot op1
let op_error = v(vout) - 2 * v(vref)
let op_reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let op_m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let op_alive = alive_op(op_error, op_reference, op_m2)
let op_vout = v(vout)
let op_reference_ua = op_reference * 1e6
let op_m2_ua = op_m2 * 1e6

* run the rppd unit alone at 10 kHz
noise v(rcheck) icheck dec 1 10k 100k

* pick the densities at 1 kHz, 100 kHz and 1 MHz
setplot noise1
let density = onoise_spectrum * 1e9
let hertz = real(frequency)
let found = 1
foreach point 1k 100k 1meg
  let where = abs(hertz / $point - 1) lt 1m
  let found = found and (mean(where) * length(where) eq 1)
end
let density_1khz_nv = vecmax(density * (abs(hertz / 1k - 1) lt 1m))
let density_100khz_nv = vecmax(density * (abs(hertz / 100k - 1) lt 1m))
let density_1mhz_nv = vecmax(density * (abs(hertz / 1meg - 1) lt 1m))
let integrated_uv = noise2.onoise_total * 1e6

* compare the rppd unit's density with 4kTR
* R is the transfer impedance from icheck, which is the noise analysis's own gain.
let kelvin = op2.v(kelvin)
let check_density = noise3.onoise_spectrum[0]
let check_resistance = check_density / noise3.inoise_spectrum[0]
let thermal_ratio = check_density * check_density / (4 * boltz * kelvin * check_resistance)
let check_kohm = check_resistance / 1k
let thermal_ok = (thermal_ratio gt 0.95) and (thermal_ratio lt 1.05)

if tran1.tran_alive and op1.op_alive and thermal_ok and found
  echo "density_1khz_nv = $&density_1khz_nv"
  echo "density_100khz_nv = $&density_100khz_nv"
  echo "density_1mhz_nv = $&density_1mhz_nv"
  echo "integrated_uv = $&integrated_uv"
  echo "rppd_thermal_ratio = $&thermal_ratio"
  echo "rppd_check_kohm = $&check_kohm"
else
  echo "no figure: the buffer is not alive, rppd is not thermal or a frequency is missing (transient check $&tran1.tran_alive, noise operating point check $&op1.op_alive: VOUT $&op1.op_vout V, reference $&op1.op_reference_ua uA, M2 $&op1.op_m2_ua uA; rppd $&check_kohm kOhm, density over 4kTR $&thermal_ratio; frequencies found $&found)"
end
.endc
.end
