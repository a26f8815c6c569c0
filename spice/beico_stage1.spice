* BEICO first stage

.subckt beico_stage1 VDD VSS TAIL VREF FB NCAS G X

* input pair, ABBA BAAB
* The n-well sits on TAIL, not VDD: the body effect would cost the tail its
* headroom at 1.08 V on the slow corners.
* unit W/L 12, four a side for gm1 0.55 mS at 50 uA
XPO1 G VREF TAIL TAIL sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD1 D FB TAIL TAIL sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD2 D FB TAIL TAIL sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPO2 G VREF TAIL TAIL sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD3 D FB TAIL TAIL sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPO3 G VREF TAIL TAIL sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPO4 G VREF TAIL TAIL sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPD4 D FB TAIL TAIL sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* mirror lower devices
* strong inversion so that D clears the cascode, area for 1.4 mV offset
XMND XD D VSS VSS sg13_lv_nmos w=8u l=1.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMNO X D VSS VSS sg13_lv_nmos w=8u l=1.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* mirror cascodes
* weak inversion, gmc 1.1 mS at 50 uA
XMCD D NCAS XD VSS sg13_lv_nmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u
XMCO G NCAS X VSS sg13_lv_nmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u

.ends beico_stage1
