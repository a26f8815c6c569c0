* Beta-multiplier current reference

.subckt beico_ref VDD VSS PB

* PMOS mirror
* mirror unit, 10 uA at tt, Vsg 0.46 V; 16u wide for Vsd,sat below 0.2 V at ss_hot
xmp1 nbias PB VDD VDD sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* mirror unit, diode on PB
xmp2 PB PB VDD VDD sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* NMOS pair, K = 4
* 1x diode, moderate inversion at 10 uA
xmn1 nbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4x, same finger as xmn1
xmn2 PB nbias degen VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* about 10.3 kOhm, 0.1 V at 10 uA with the 16u mirror unit
xr1 degen VSS VSS rppd w=1u l=19.5u b=1

* Start-up
* The beta multiplier's zero-current state is stable at ss_cold, so xms3 pulls PB low
* while nbias is low. Once the reference runs, xms2 holds start low and xms3 is off.
* leg pull-up, gate on nbias to cut its running current below 0.5 uA
xms1 start nbias VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* sense, sinks far more than xms1 supplies
xms2 start nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* injector
xms3 PB start VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends beico_ref
