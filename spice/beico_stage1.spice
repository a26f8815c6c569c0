* BEICO first stage

.subckt beico_stage1 VDD VSS TAIL VREF FB NCAS G X

* input pair, ABBA BAAB
* The n-well sits on VDD. Its body effect lifts TAIL by 50 to 80 mV, which
* keeps G and D clear of the pair at ff_hot, and the wide mirror unit pays
* for it in tail headroom at ss_hot.
* unit 12u/1u, four a side for gm1 0.55 mS at 50 uA. The 1 um length halves the
* units' gds at G against 0.7 um and raises Vsg, which lifts TAIL, so that the
* output side keeps its Vsd at sf, 1.08 V, 125 C with VSS 50 mV above VSSQ.
* The divider's speed-up capacitor is matched to this FB gate load.
XPO1 G VREF TAIL VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD1 D FB TAIL VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD2 D FB TAIL VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPO2 G VREF TAIL VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD3 D FB TAIL VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPO3 G VREF TAIL VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPO4 G VREF TAIL VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD4 D FB TAIL VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* mirror lower devices
* 1u fingers at 0.8u: 6.4 um2 for an offset sigma near 2 mV with the pair;
* a longer channel has a lower threshold here, and D would then sink onto the
* cascode at ff_hot
XMND XD D VSS VSS sg13_lv_nmos w=8u l=0.8u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMNO X D VSS VSS sg13_lv_nmos w=8u l=0.8u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* mirror cascodes
* weak inversion, Vds,sat 0.15 V at 125 C; 0.6u rather than 1u to cut the
* gate-to-body capacitance that drags NCAS and X with a VSS edge; gm/gds of the
* output cascode 12 at ff_hot to 25 at ss_cold, under the plan's 30
XMCD D NCAS XD VSS sg13_lv_nmos w=160u l=0.6u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XMCO G NCAS X VSS sg13_lv_nmos w=160u l=0.6u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u

.ends beico_stage1
