* BEICO first stage

.subckt beico_stage1 VDD VSS TAIL VREF FB NCAS G X

* input pair, ABBA BAAB
* The n-well sits on VDD. Its body effect lifts TAIL by 50 to 80 mV, which
* keeps G and D clear of the pair at ff_hot, and the wide mirror unit pays
* for it in tail headroom at ss_hot.
* unit 12u/0.7u, four a side for gm1 0.6 mS at 50 uA; no larger, since the
* divider's speed-up capacitor is matched to the FB gate load
XPO1 G VREF TAIL VDD sg13_lv_pmos w=12u l=0.7u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD1 D FB TAIL VDD sg13_lv_pmos w=12u l=0.7u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD2 D FB TAIL VDD sg13_lv_pmos w=12u l=0.7u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPO2 G VREF TAIL VDD sg13_lv_pmos w=12u l=0.7u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD3 D FB TAIL VDD sg13_lv_pmos w=12u l=0.7u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPO3 G VREF TAIL VDD sg13_lv_pmos w=12u l=0.7u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPO4 G VREF TAIL VDD sg13_lv_pmos w=12u l=0.7u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD4 D FB TAIL VDD sg13_lv_pmos w=12u l=0.7u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* mirror lower devices
* 1u fingers at 0.5u for the higher threshold, so that D clears the cascode
* with a low Vds,sat; offset sigma 2.4 mV with the pair
XMND XD D VSS VSS sg13_lv_nmos w=5u l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMNO X D VSS VSS sg13_lv_nmos w=5u l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u

* mirror cascodes
* weak inversion, gmc 1.3 mS at 50 uA, Vds,sat 0.15 V at 125 C
XMCD D NCAS XD VSS sg13_lv_nmos w=240u l=1u ng=48 as=47.1p ad=45.6p ps=268.84u pd=258.24u
XMCO G NCAS X VSS sg13_lv_nmos w=240u l=1u ng=48 as=47.1p ad=45.6p ps=268.84u pd=258.24u

.ends beico_stage1
