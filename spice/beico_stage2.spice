* BEICO second stage

.subckt beico_stage2 VDD VSS PB G VOUT

* common-source device and its cascode
* M2's own gds was the main path from VSS to VOUT at 1 MHz and capped the loop gain. The cascode
* takes it off the output and adds about 4 dB of loop gain.
* 680 uA at tt. The 0.3 um length makes Vgs track the first stage's D over the corners (D and G
* within 16 mV from 1.08 to 1.32 V and -40 to 125 C), which ground rejection with VSS held off
* VSSQ needs; 19 fingers of 4 um put G at 0.45 to 0.49 V at the hot corners.
xm2 S2 G VSS VSS sg13_lv_nmos w=76u l=0.3u ng=19 as=15.04p ad=15.04p ps=87.52u pd=87.52u
* cascode, wider than M2 so that its Vgs leaves M2 its Vds,sat from NC2
xm2c VOUT NC2 S2 VSS sg13_lv_nmos w=80u l=0.18u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* cascode gate bias
* One PB unit (10 uA) into a self-biased stack: xmbb, narrow, sits in triode under xmbt, so NC2 is
* one Vgs plus a small Vds above VSS, which keeps M2 just in saturation at every corner. Both devices
* and the capacitor return to VSS, so NC2 follows M2's source ground.
xm4 NC2 PB VDD VDD sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmbt NC2 NC2 NB VSS sg13_lv_nmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbb NB NC2 VSS VSS sg13_lv_nmos w=0.2u l=0.18u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* about 0.9 pF, holds NC2 to VSS against the cascode's gate-to-drain coupling from VOUT
xcd NC2 VSS cap_cmim w=25u l=25u

* current-source load
* 140 units of 24u/1.5u (about 830 uA at tt), so M2 keeps 250 uA at ss_cold beside the load and
* divider. The 1.5 um length lowers the load's gds at VOUT, which beside the 5 kOhm termination sets
* the second stage's gain (about 4 dB more loop gain with VSS held +50 mV at sf, 1.08 V, 125 C than
* 1 um). A 1.5 um unit carries less than a 16u/1u PB unit, and less again when cold.
xm3 VOUT PB VDD VDD sg13_lv_pmos w=3360u l=1.5u ng=140 as=645.6p ad=638.4p ps=3461.8u pd=3413.2u

* gate damping network
* 1 pF in series with 1.5 kOhm from G to VSS. The capacitor lowers the inner loop's crossover below
* the current buffer's pole gmc / Cc, and the resistor's zero at 1 / (2 pi Rz Cg), about 100 MHz,
* returns the phase that the divider loop takes near its own crossover. Bottom plate on VSS, so that
* G follows its own ground.
xrz G GZ VSS rppd w=2u l=11.3u
xcg GZ VSS cap_cmim w=25.7u l=25.7u

.ends beico_stage2
