* BEICO first-stage gain of beico_core, fed from its real neighbours
* The core sits in the whole buffer, so it takes PB from beico_ref, FB from beico_divider and drives
* beico_stage2 at G. The loop stays closed, so the gain is read as v(G) over the core's differential
* input v(VREF) - v(FB) at 100 Hz, far below the loop's crossover.
.include spice/beico.spice
.include spice/beico_ref.spice
.include spice/beico_stage2.spice
.include spice/beico_divider.spice
.include benches/liveness.sp
.option keepopinfo

* supplies, grounds and reference
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
vref_source vref_source 0 dc 0.3 ac 1
rref vref_source vref 1k

* receiver termination
cload vout 0 10p
rload vout 0 5k

xdut vdd vss 0 vref vout vout beico

.control
save v(vout) v(vref) v(xdut.xbuffer.fb) v(xdut.g) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]

* settle from the supply ramp
tran 10n 20u 0 20n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)
let outside = time lt 15u
let tran_alive = alive(error, reference, m2, outside)

ac dec 1 100 1k

* check the operating point that the AC used
setplot op1
let op_error = v(vout) - 2 * v(vref)
let op_alive = alive_op(op_error, @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids], @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids])

setplot ac1
if tran1.tran_alive and op1.op_alive
  let gain = 20 * log10(abs(v(xdut.g)) / abs(v(vref) - v(xdut.xbuffer.fb)))
  let first_stage_gain_db = gain[0]
  echo "first_stage_gain_db = $&first_stage_gain_db"
else
  echo "no figure: the buffer around the core is not alive (transient check $&tran1.tran_alive, AC operating point check $&op1.op_alive)"
end
.endc
.end
