BEICO core block bench

* iscale scales the stand-in reference current for corner checks
.param vss_offset=0 iscale=1
.options method=gear reltol=1e-4

* supplies
* VSS sits vss_offset above the quiet ground and the supply stays vdd across the part
VSUP VDD 0 DC {vdd+vss_offset} PWL(0 0 1u {vdd+vss_offset})
VGND VSS 0 DC {vss_offset} AC 1

* mirror gate stand-in
IREF PB VSS {10u*iscale}
XPB PB PB VDD VDD sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* reference through its source resistance
VREFIN REFIN 0 0.3
RREF REFIN VREF 1k

XDUT VDD VSS 0 PB VREF FB G VOUT beico_core

* next stage
XS2 VDD VSS PB G VOUT beico_stage2

* load and divider
CL VOUT 0 10p
RL VOUT 0 5k
RTOP VOUT FB 10k
RBOT FB 0 10k

.control
set num_threads=1
save v(vout) v(g) v(vss) v(vdd) v(refin) v(xdut.x) v(xdut.tail) v(xdut.ncas) v(xdut.xstage1.d) v(xdut.xstage1.xd)
tran 5n 10u

* take the settled levels
let last = length(time) - 1
let vo = v(vout)[last]
let vg = v(g)[last]
let vx = v(xdut.x)[last]
let vt = v(xdut.tail)[last]
let vn = v(xdut.ncas)[last]
let vd = v(xdut.xstage1.d)[last]
let vxd = v(xdut.xstage1.xd)[last]
let vs = v(vss)[last]
let vdd_end = v(vdd)[last]
let error_mv = (vo - 2*v(refin)[last])*1000

* compute every stage-1 margin
let m_po = (vt - vg) - @n.xdut.xstage1.xpo1.nsg13_lv_pmos[vdss]
let m_pd = (vt - vd) - @n.xdut.xstage1.xpd1.nsg13_lv_pmos[vdss]
let m_nd = (vxd - vs) - @n.xdut.xstage1.xmnd.nsg13_lv_nmos[vdss]
let m_no = (vx - vs) - @n.xdut.xstage1.xmno.nsg13_lv_nmos[vdss]
let m_cd = (vd - vxd) - @n.xdut.xstage1.xmcd.nsg13_lv_nmos[vdss]
let m_co = (vg - vx) - @n.xdut.xstage1.xmco.nsg13_lv_nmos[vdss]
let m_t = (vdd_end - vt) - @n.xdut.xbias.xmt.nsg13_lv_pmos[vdss]
let worst = m_po
if m_pd < worst
  let worst = m_pd
end
if m_nd < worst
  let worst = m_nd
end
if m_no < worst
  let worst = m_no
end
if m_cd < worst
  let worst = m_cd
end
if m_co < worst
  let worst = m_co
end
if m_t < worst
  let worst = m_t
end

* small-signal figures of the pair and the output cascode
let pair_gm = 4*@n.xdut.xstage1.xpo1.nsg13_lv_pmos[gm]
let pair_gm_gds = @n.xdut.xstage1.xpo1.nsg13_lv_pmos[gm]/@n.xdut.xstage1.xpo1.nsg13_lv_pmos[gds]
let mco_gm = @n.xdut.xstage1.xmco.nsg13_lv_nmos[gm]
let mco_gds = @n.xdut.xstage1.xmco.nsg13_lv_nmos[gds]
let mco_gmb = @n.xdut.xstage1.xmco.nsg13_lv_nmos[gmb]
let mco_id = @n.xdut.xstage1.xmco.nsg13_lv_nmos[ids]
let mco_gm_gds = mco_gm/mco_gds
let mn_gm = @n.xdut.xstage1.xmno.nsg13_lv_nmos[gm]
let m2_id = @n.xs2.xm2.nsg13_lv_nmos[ids]
let gmc_gm1 = mco_gm/pair_gm

* print in mV, mS and uA
* G is given from VSS, the other levels from VSSQ
let g_mv = (vg - vs)*1000
let x_mv = vx*1000
let ncas_mv = vn*1000
let tail_mv = vt*1000
let worst_margin_mv = worst*1000
let po_margin_mv = m_po*1000
let pd_margin_mv = m_pd*1000
let nd_margin_mv = m_nd*1000
let no_margin_mv = m_no*1000
let cd_margin_mv = m_cd*1000
let co_margin_mv = m_co*1000
let tail_margin_mv = m_t*1000
let pair_gm_ms = pair_gm*1000
let mco_gm_ms = mco_gm*1000
let mco_gds_us = mco_gds*1e6
let mco_gmb_ms = mco_gmb*1000
let mco_id_ua = mco_id*1e6
let mn_gm_ms = mn_gm*1000
let m2_id_ua = m2_id*1e6
let vss_offset_mv = vs*1000

* G window that keeps 50 mV on the VREF-side pair units and on the output cascode
let g_max_mv = (vt - @n.xdut.xstage1.xpo1.nsg13_lv_pmos[vdss] - 0.05)*1000
let g_min_mv = (vx + @n.xdut.xstage1.xmco.nsg13_lv_nmos[vdss] + 0.05)*1000
echo "vss_offset_mv = $&vss_offset_mv"
echo "error_mv = $&error_mv"
echo "g_mv = $&g_mv"
echo "x_mv = $&x_mv"
echo "ncas_mv = $&ncas_mv"
echo "tail_mv = $&tail_mv"
echo "worst_margin_mv = $&worst_margin_mv"
echo "po_margin_mv = $&po_margin_mv"
echo "pd_margin_mv = $&pd_margin_mv"
echo "nd_margin_mv = $&nd_margin_mv"
echo "no_margin_mv = $&no_margin_mv"
echo "cd_margin_mv = $&cd_margin_mv"
echo "co_margin_mv = $&co_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_gm_gds = $&pair_gm_gds"
echo "mco_gm_ms = $&mco_gm_ms"
echo "mco_gds_us = $&mco_gds_us"
echo "mco_gmb_ms = $&mco_gmb_ms"
echo "mco_gm_gds = $&mco_gm_gds"
echo "mco_id_ua = $&mco_id_ua"
echo "gmc_over_gm1 = $&gmc_gm1"
echo "mn_gm_ms = $&mn_gm_ms"
echo "m2_id_ua = $&m2_id_ua"
echo "g_min_mv = $&g_min_mv"
echo "g_max_mv = $&g_max_mv"

* ground path at 1 MHz, only from an operating point that matches the transient
op
let vo_op = v(vout)
if abs(vo_op - tran1.vo) < 0.012
  ac lin 1 1meg 1meg
  let vss_to_x_db = db(v(xdut.x)/v(vss))
  let vss_to_ncas_db = db(v(xdut.ncas)/v(vss))
  let vss_to_vout_db = db(v(vout)/v(vss))
  echo "vss_to_x_db = $&vss_to_x_db"
  echo "vss_to_ncas_db = $&vss_to_ncas_db"
  echo "vss_to_vout_db = $&vss_to_vout_db"
end
.endc

.end
