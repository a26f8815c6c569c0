* BEICO ground rejection, AC on VSS
.include spice/beico.spice
.option keepopinfo

* supplies, grounds and reference
* VSS alone carries the AC drive. VDD holds its DC value for the AC operating point and ramps in the
* transient.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 dc 0 ac 1
vref_source vref_source 0 0.3
rref vref_source vref 1k

* receiver termination
cload vout 0 10p
rload vout 0 5k

xdut vdd vss 0 vref vout vout beico

.control
save v(vout) v(vref) v(xdut.xbuffer.xcore.x) v(xdut.xbuffer.xcore.ncas) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]

* settle from the supply ramp
tran 10n 20u 0 20n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)

* mask all but the last 5 us
* Samples outside the interval are pushed 10 units away, so vecmin and vecmax see only the interval.
let outside = time lt 15u
let tran_alive = (vecmin(error + 10 * outside) gt -12m) and (vecmax(error - 10 * outside) lt 12m)
let tran_alive = tran_alive and (vecmin(reference + 10 * outside) gt 4u) and (vecmax(reference - 10 * outside) lt 25u)
let tran_alive = tran_alive and (vecmin(m2 + 10 * outside) gt 150u) and (vecmax(m2 - 10 * outside) lt 2.5m)

* run the AC at 1 and 10 MHz
ac dec 1 1meg 10meg

* check the operating point that the AC used
setplot op1
let op_error = v(vout) - 2 * v(vref)
let op_reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let op_m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let op_alive = (abs(op_error) lt 12m) and (op_reference gt 4u) and (op_reference lt 25u) and (op_m2 gt 150u) and (op_m2 lt 2.5m)
let op_vout = v(vout)
let op_reference_ua = op_reference * 1e6
let op_m2_ua = op_m2 * 1e6

setplot ac1
if tran1.tran_alive and op1.op_alive
  let rejection = -20 * log10(abs(v(vout)))
  let to_x = 20 * log10(abs(v(xdut.xbuffer.xcore.x)))
  let to_ncas = 20 * log10(abs(v(xdut.xbuffer.xcore.ncas)))
  let rejection_1mhz_db = rejection[0]
  let rejection_10mhz_db = rejection[1]
  let vss_to_x_1mhz_db = to_x[0]
  let vss_to_ncas_1mhz_db = to_ncas[0]
  echo "rejection_1mhz_db = $&rejection_1mhz_db"
  echo "rejection_10mhz_db = $&rejection_10mhz_db"
  echo "vss_to_x_1mhz_db = $&vss_to_x_1mhz_db"
  echo "vss_to_ncas_1mhz_db = $&vss_to_ncas_1mhz_db"
else
  echo "no figure: the buffer is not alive (transient check $&tran1.tran_alive, AC operating point check $&op1.op_alive: VOUT $&op1.op_vout V, reference $&op1.op_reference_ua uA, M2 $&op1.op_m2_ua uA)"
end
.endc
.end
