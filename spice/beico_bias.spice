* BEICO bias mirrors

.subckt beico_bias VDD VSS VSSQ PB TAIL NCAS NBIAS

* tail source
* ten mirror units as fingers, 100 uA, Vsd,sat 0.19 V at ss_hot
XMT TAIL PB VDD VDD sg13_lv_pmos w=160u l=1u ng=10 as=35.2p ad=30.4p ps=196.4u pd=163.8u

* cascode gate bias
* one mirror unit, 10 uA
XMF NCAS PB VDD VDD sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* The diode returns to VSSQ so that NCAS and the cascode sources follow the quiet ground. It must
* stay one device: its body term cancels most of the cascode's own, where a stack of diodes would
* add them up. Minimum length for its higher threshold, which holds X flat from cold to hot; 2.2 um
* wide puts X at 0.20 to 0.25 V over the five corners, midway between the lower devices' and the
* cascodes' needs at ff_hot.
XMB NCAS NCAS VSSQ VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u

* cascode gate decoupling
* The cascodes' gate-to-body capacitance drags NCAS with a fast VSS edge, and X and VOUT follow it.
* 2 pF to VSSQ holds NCAS quiet above the diode's pole. Bottom plate on VSSQ, away from NCAS.
XDEC NCAS VSSQ cap_cmim w=36.5u l=36.5u

* level-shift sink bias
* one mirror unit into a diode of two sink units, so each sink carries 5 uA at tt
XMFN NBIAS PB VDD VDD sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMNB NBIAS NBIAS VSS VSS sg13_lv_nmos w=32u l=4u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u

.ends beico_bias
