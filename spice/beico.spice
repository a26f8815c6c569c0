* BEICO top level

* buffer with the G net brought out on both sides
* The loop testbench cuts the loop at G, where both the divider loop and the inner compensation loop
* pass, so G_CORE and G_STAGE2 are separate ports here; beico joins them.
.subckt beico_cut VDD VSS VSSQ VREF VOUT VSENSE G_CORE G_STAGE2
xref VDD VSS PB beico_ref
xcore VDD VSS VSSQ PB VREF FB G_CORE VOUT beico_core
xstage2 VDD VSS PB G_STAGE2 VOUT beico_stage2
xdivider VSENSE FB VSSQ VSS beico_divider

* wire loads, beico_ref
* Each value is about 0.1 fF per um of Metal2 over substrate, for the length the net is expected to
* run. PB runs from the reference to the core and along the second stage's load row.
xwire_ref_pb PB VSS cparasitic c=25f

* beico_core is drawn, and its wires come with its extracted netlist.

* wire loads, beico_stage2
xwire_stage2_g G_STAGE2 VSS cparasitic c=6f
xwire_stage2_vout VOUT VSS cparasitic c=15f

* wire loads, beico_divider
xwire_divider_vsense VSENSE VSS cparasitic c=8f
xwire_divider_fb FB VSS cparasitic c=4f
.ends beico_cut

* buffer
.subckt beico VDD VSS VSSQ VREF VOUT VSENSE
xbuffer VDD VSS VSSQ VREF VOUT VSENSE G G beico_cut
.ends beico
