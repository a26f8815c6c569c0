* BEICO first stage

.subckt beico_stage1 VDD VSS TAIL VREF FB NCAS NBIAS G X

* input pair, ABBA BAAB
* The n-well sits on VDD. Its body effect lifts TAIL by 50 to 80 mV, which keeps G and D clear of
* the pair at the hot corners, and the tail pays for it in headroom at ss, 1.08 V, 125 C.
* unit 16.8u/1.2u, four a side, gm1 0.57 mS at tt. The units' gds sets most of the conductance at G,
* so 1.2 um rather than 1 um buys loop gain with VSS held +50 mV, where their Vsd is least.
* The divider's speed-up capacitor is matched to this FB gate load.
XPO1 G VREF TAIL VDD sg13_lv_pmos w=16.8u l=1.2u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u
XPD1 D FB TAIL VDD sg13_lv_pmos w=16.8u l=1.2u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u
XPD2 D FB TAIL VDD sg13_lv_pmos w=16.8u l=1.2u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u
XPO2 G VREF TAIL VDD sg13_lv_pmos w=16.8u l=1.2u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u
XPD3 D FB TAIL VDD sg13_lv_pmos w=16.8u l=1.2u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u
XPO3 G VREF TAIL VDD sg13_lv_pmos w=16.8u l=1.2u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u
XPO4 G VREF TAIL VDD sg13_lv_pmos w=16.8u l=1.2u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u
XPD4 D FB TAIL VDD sg13_lv_pmos w=16.8u l=1.2u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u

* mirror lower devices
* 40 fingers of 1u by 0.8u, in moderate inversion, so Vds,sat is 0.18 V at ff_hot where 8 fingers
* needed 0.29 V. 32 um2 a side keeps the mirror's share of the offset under 1 mV.
XMND XD DG VSS VSS sg13_lv_nmos w=40u l=0.8u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
XMNO X DG VSS VSS sg13_lv_nmos w=40u l=0.8u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u

* diode connection through a level shift
* The gates sit I x R below D, so D rises above Vgs of the lower devices and the diode-side
* cascode keeps its Vds with VSS held 50 mV below VSSQ while the lower device keeps its own with VSS
* held above. Ib x R is about 0.135 V at tt (26 kOhm at 5 uA). The shift tracks M2's Vgs over the
* corners, so D and G stay within 16 mV, which ground rejection with VSS held off VSSQ needs.
XRLS D DG VSS rppd w=1u l=100u
* 0.5 pF across the resistor, so that the mirror pole stays far above the loop's crossover
XCLS D DG cap_cmim w=18.3u l=18.3u

* level-shift sinks, one a side
* Ib is drawn equally from D (through the resistor) and from G, so its own motion with VSS and
* its mismatch with the tail current cancel in the mirror. Both drains follow VSS with D and G.
* 16u/4u for a low gds at G and Vds,sat below DG at ff, 1.08 V, 125 C.
XMSD DG NBIAS VSS VSS sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMSO G NBIAS VSS VSS sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror cascodes
* weak inversion, Vds,sat 0.15 V at 125 C; 0.6u rather than 1u to cut the gate-to-body capacitance
* that drags NCAS and X with a VSS edge
XMCD D NCAS XD VSS sg13_lv_nmos w=160u l=0.6u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
XMCO G NCAS X VSS sg13_lv_nmos w=160u l=0.6u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u

.ends beico_stage1
