* BEICO second stage

.subckt beico_stage2 VDD VSS PB G VOUT

* common-source device
* 540 uA at tt, gm/Id 10 (gm2 5.3 mS); W and L set G to 0.47 V at ff_hot, where the pair above
* and the cascoded mirror below leave G the least room
xm2 VOUT G VSS VSS sg13_lv_nmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* current-source load
* 69 PB units (690 uA at tt), so M2 keeps 250 uA at ss_cold beside the load and divider
xm3 VOUT PB VDD VDD sg13_lv_pmos w=1104u l=1u ng=69 as=212.16p ad=212.16p ps=1146.52u pd=1146.52u

* gate damping network
* 1 pF in series with 1.5 kOhm from G to VSS. The capacitor lowers the inner loop's crossover below
* the current buffer's pole gmc / Cc, and the resistor's zero at 1 / (2 pi Rz Cg), about 100 MHz,
* returns the phase that the divider loop takes near its own crossover. Bottom plate on VSS, so that
* G follows its own ground.
xrz G GZ VSS rppd w=2u l=11.3u
xcg GZ VSS cap_cmim w=25.7u l=25.7u

.ends beico_stage2
