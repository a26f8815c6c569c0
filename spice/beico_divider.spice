* BEICO feedback divider

.subckt beico_divider VSENSE FB VSSQ VSS

* resistor array, in placement order
* Units of 2u x 19.1u (2.5 kOhm) give 0.1% sigma on the ratio, a third of the divider's offset share.
xdummy1 VSS VSS VSS rppd w=2u l=19.1u b=0
xtop1 VSENSE top1 VSS rppd w=2u l=19.1u b=0
xbottom1 FB bottom1 VSS rppd w=2u l=19.1u b=0
xbottom2 bottom1 bottom2 VSS rppd w=2u l=19.1u b=0
xtop2 top1 top2 VSS rppd w=2u l=19.1u b=0
xtop3 top2 top3 VSS rppd w=2u l=19.1u b=0
xbottom3 bottom2 bottom3 VSS rppd w=2u l=19.1u b=0
xbottom4 bottom3 VSSQ VSS rppd w=2u l=19.1u b=0
xtop4 top3 FB VSS rppd w=2u l=19.1u b=0
xdummy2 VSS VSS VSS rppd w=2u l=19.1u b=0

* FB pole cancellation
* Sized so that R_top C_top equals R_bottom C_FB with the input gates and their wiring on FB; 21 um
* gave 1.5 deg more phase margin at ff_hot than 19 um. The bottom plate goes to VSENSE, a
* low-impedance node, to keep its substrate parasitic off FB.
xspeedup FB VSENSE cap_cmim w=21u l=21u

.ends beico_divider
