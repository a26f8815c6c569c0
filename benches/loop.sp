* BEICO loop gain by double injection at two cuts
.include spice/beico.spice
.include benches/liveness.sp
.option keepopinfo
.param vss_dc=0
.param cload=10p
* VOUT window of the liveness check, widened to 60 mV for mismatch samples
.param vout_window=12m
.csparam vout_window={vout_window}

* supplies, grounds and reference
* VSS may be held off VSSQ by vss_dc.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 {vss_dc}
vref_source vref_source 0 0.3
rref vref_source vref 1k

* receiver termination, with cload swept for the load range
cload vout 0 {cload}
rload vout 0 5k

* cut between VOUT and VSENSE, which opens the divider loop
vinject_sense vsense vout dc 0 ac 1
iinject_sense 0 vsense dc 0 ac 0

* cut at G between the core and the second stage, which opens both loops
vinject_g g_stage2 g_core dc 0 ac 0
iinject_g 0 g_stage2 dc 0 ac 0

xdut vdd vss 0 vref vout vsense g_core g_stage2 beico_cut

.control
save v(vout) v(vref) v(vsense) v(g_core) v(g_stage2) i(vinject_sense) i(vinject_g) @n.xdut.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xstage2.xm2.nsg13_lv_nmos[ids]

* settle from the supply ramp
* The transient only proves the buffer alive; the AC runs solve their own operating point. A
* 100 ns largest step gave the same figures as 20 ns at tt, ss_cold and ff_hot in two thirds
* of the time.
tran 10n 20u 0 100n uic
let reference = @n.xdut.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)

* check the last 5 us
let outside = time lt 15u
if not alive_window(error, reference, m2, outside, vout_window)
  set dead
  echo "transient: the buffer is not alive over the settled interval"
end

* inject voltage, then current, at each cut
ac dec 20 10 10g
alter @vinject_sense[acmag] = 0
alter @iinject_sense[acmag] = 1
ac dec 20 10 10g
alter @iinject_sense[acmag] = 0
alter @vinject_g[acmag] = 1
ac dec 20 10 10g
alter @vinject_g[acmag] = 0
alter @iinject_g[acmag] = 1
ac dec 20 10 10g

* check the operating point of every AC run
foreach run 1 2 3 4
  setplot op$run
  let op_error = v(vout) - 2 * v(vref)
  let op_reference = @n.xdut.xref.xmn1.nsg13_lv_nmos[ids]
  let op_m2 = @n.xdut.xstage2.xm2.nsg13_lv_nmos[ids]
  if not alive_op_window(op_error, op_reference, op_m2, vout_window)
    set dead
    let show_vout = v(vout)
    let show_reference = op_reference * 1e6
    echo "AC run $run: operating point not alive (VOUT $&show_vout V, reference $&show_reference uA)"
  end
end

* write both cuts for the loop-gain script
if $?dead eq 0
  setplot ac2
  let va = ac1.v(vout)
  let vb = ac1.v(vsense)
  let ia = -ac2.vinject_sense#branch
  let ib = ia + 1
  set wr_singlescale
  set wr_vecnames
  wrdata loop_vsense.dat va vb ia ib
  setplot ac4
  let va = ac3.v(g_core)
  let vb = ac3.v(g_stage2)
  let ia = -ac4.vinject_g#branch
  let ib = ia + 1
  wrdata loop_g.dat va vb ia ib
  echo "both cuts written from live operating points"
else
  echo "no figure: the buffer is not alive in the transient or in an AC operating point"
end
.endc
.end
