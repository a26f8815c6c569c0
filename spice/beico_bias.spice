* BEICO bias mirrors

.subckt beico_bias VDD VSS VSSQ PB TAIL NCAS

* tail source
* ten mirror units as fingers, 100 uA
XMT TAIL PB VDD VDD sg13_lv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* cascode gate bias
* one mirror unit, 10 uA
XMF NCAS PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The diode returns to VSSQ so that NCAS and the cascode sources follow the
* quiet ground. It must stay one device: its body term cancels most of the
* cascode's own, where a stack of diodes would add them up. Its short channel
* holds X near 0.25 V from cold to hot, where a long diode rises 100 mV.
* strong inversion, NCAS 0.54 V at 10 uA
XMB NCAS NCAS VSSQ VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode gate decoupling
* The cascodes' gate-to-body capacitance drags NCAS with a fast VSS edge, and X and VOUT follow it.
* 2 pF to VSSQ holds NCAS quiet above the diode's pole. Bottom plate on VSSQ, away from NCAS.
XDEC NCAS VSSQ cap_cmim w=36.5u l=36.5u

.ends beico_bias
