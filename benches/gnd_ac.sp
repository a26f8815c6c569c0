* BEICO ground rejection, AC on VSS
.include spice/beico.spice
.include benches/liveness.sp
.option keepopinfo
.param vss_dc=0
* VOUT window of the liveness check, widened to 60 mV for mismatch samples
.param vout_window=12m
.csparam vout_window={vout_window}

* supplies, grounds and reference
* VSS alone carries the AC drive, and vss_dc may hold it off VSSQ. VDD holds its DC value for the AC
* operating point and ramps in the transient.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 dc {vss_dc} ac 1
vref_source vref_source 0 0.3
rref vref_source vref 1k

* receiver termination
cload vout 0 10p
rload vout 0 5k

xdut vdd vss 0 vref vout vout beico

.control
save v(vout) v(vref) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]

* settle from the supply ramp
* The transient only proves the buffer alive; the AC runs solve their own operating point. A
* 100 ns largest step gave the same figures as 20 ns at tt, ss_cold and ff_hot in two thirds
* of the time.
tran 10n 20u 0 100n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)

* check the last 5 us
let outside = time lt 15u
let tran_alive = alive_window(error, reference, m2, outside, vout_window)

* run the AC at 1 and 10 MHz
ac dec 1 1meg 10meg

* check the operating point that the AC used
setplot op1
let op_error = v(vout) - 2 * v(vref)
let op_reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let op_m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let op_alive = alive_op_window(op_error, op_reference, op_m2, vout_window)
let op_vout = v(vout)
let op_reference_ua = op_reference * 1e6
let op_m2_ua = op_m2 * 1e6

setplot ac1
if tran1.tran_alive and op1.op_alive
  let rejection = -20 * log10(abs(v(vout)))
  let rejection_1mhz_db = rejection[0]
  let rejection_10mhz_db = rejection[1]
  echo "rejection_1mhz_db = $&rejection_1mhz_db"
  echo "rejection_10mhz_db = $&rejection_10mhz_db"
else
  echo "no figure: the buffer is not alive (transient check $&tran1.tran_alive, AC operating point check $&op1.op_alive: VOUT $&op1.op_vout V, reference $&op1.op_reference_ua uA, M2 $&op1.op_m2_ua uA)"
end
.endc
.end
