* BEICO bias mirrors

.subckt beico_bias VDD VSS VSSQ PB TAIL NCAS

* tail source
* ten mirror units as fingers, 100 uA, Vsd,sat 0.19 V at ss_hot
XMT TAIL PB VDD VDD sg13_lv_pmos w=160u l=1u ng=10 as=35.2p ad=30.4p ps=196.4u pd=163.8u

* cascode gate bias
* one mirror unit, 10 uA
XMF NCAS PB VDD VDD sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* The diode returns to VSSQ so that NCAS and the cascode sources follow the
* quiet ground. It must stay one device: its body term cancels most of the
* cascode's own, where a stack of diodes would add them up. Its short channel
* holds X between 0.25 and 0.31 V from cold to hot, where a long diode rises 100 mV.
* minimum length for its higher threshold; 1 um wide puts X where the lower output
* device and its cascode share the stack's little room at ff_hot about equally
XMB NCAS NCAS VSSQ VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gate decoupling
* The cascodes' gate-to-body capacitance drags NCAS with a fast VSS edge, and X and VOUT follow it.
* 2 pF to VSSQ holds NCAS quiet above the diode's pole. Bottom plate on VSSQ, away from NCAS.
XDEC NCAS VSSQ cap_cmim w=36.5u l=36.5u

.ends beico_bias
