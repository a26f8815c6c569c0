Design notes
============

Each design failure met while building BEICO, with its cause, the fix and the run that showed it.
Runs are ``signoff sim`` of one testbench at one corner on the schematic, on 2026-12-25, unless a
note says otherwise.

Start-up leg current at ff_cold
-------------------------------
The start-up leg drew 1.06 uA at ff_cold, above the 1 uA allowed once the reference runs. Its
pull-up PMOS had its gate on VSS, so it conducted its full current at the fast corner. The gate now
sits on nbias, which turns the leg down once the reference runs (0.45 uA at ff_cold, 0.16 uA at
tt). Run: benches/blocks/ref_block.sp at ff_cold.

Lower mirror in triode at tt
----------------------------
With the first NCAS diode (2 um by 2 um), X sat at 0.19 V and both lower mirror devices were in
triode by about 70 mV. A wider, shorter diode raised NCAS and X. Run: benches/blocks/core_block.sp
at tt.

X drifting over temperature
---------------------------
A long NCAS diode (1 um by 2 um) let X rise from 0.24 V cold to 0.37 V hot, and the cascodes went
into triode at ff_hot. The diode's Vgs rises with temperature where the cascode's falls. A
short-channel diode (0.5 um by 0.3 um) held X between 0.22 and 0.31 V. The diode is now 1 um by
0.13 um (see "M2's width against rejection with VSS held above VSSQ"), and X runs from 0.25 V
(ff_cold) to 0.31 V (ss_hot) with equal grounds. Run:
benches/blocks/core_block.sp at ss_cold and ff_hot.

Tail squeezed at 1.08 V
-----------------------
With the pair's n-well on VDD, the body effect raised Vsg and left the tail PMOS 32 mV into triode
at ss_cold and 74 mV at ss_hot. The n-well now sits on TAIL and the pair units are wider, which
brings the tail to +24 and +3 mV. The price is a larger gm1, so Cc grew to 1.1 pF. Run:
benches/blocks/core_block.sp at ss_cold and ss_hot.

Inner loop ringing behind a good margin
---------------------------------------
The first whole buffer showed 70 degrees of phase margin at the cut between VOUT and VSENSE but
38 degrees at the cut at G, which opens the inner loop through Cc and the cascode as well. The
inner loop's crossover lay above the current buffer's pole gmc / Cc. A larger capacitor from G to
VSS alone stopped at 45 degrees, because it pulls the inner crossover down onto the divider loop's.
A 1.5 kOhm rppd in series with a 1 pF capacitor from G to VSS adds a zero near 100 MHz and gives 65
and 73 degrees. Run: benches/loop.sp at tt.

VSS step reaching VOUT through NCAS
-----------------------------------
The first whole buffer let 34 mV of a 50 mV VSS step through to VOUT at tt, and 10 MHz rejection
was 22 dB. The cascodes' gate-to-body capacitance, about 0.2 pF, dragged NCAS along with the edge,
the diode's 85 uS could not hold it, X followed NCAS, and VOUT followed X through the inner loop. A
2 pF capacitor from NCAS to VSSQ holds NCAS above the diode's pole and brings the peak to 10 mV.
Runs: benches/gnd_step.sp at tt, with an ideal 20 pF capacitor on NCAS first to confirm the path.

ff_hot stack squeezed below G
-----------------------------
With the first sizes every row passed at tt, but at ff_hot the output-side stack went into triode:
G = Vgs2 was 0.42 V, X 0.31 V, the lower mirror device needed 0.33 V (8 um by 1.2 um, strong
inversion with a threshold of only 0.12 V) and the cascode 0.17 V. Loop gain fell to 43.7 dB,
ground rejection to 28.2 dB and the step peak rose to 21.3 mV, all three missing their rows. The
lower devices became 5 um by 0.5 um in 1 um fingers, whose higher threshold clears the cascode with
a lower Vds,sat, the cascodes doubled to 240 um, the NCAS diode became 1.2 um by 0.13 um, M2 became
40 um by 0.35 um to put G at 0.47 V at ff_hot, and the pair's n-well went back to VDD, whose body
effect lifts TAIL and keeps G and D clear of the pair. Every row now passes at every corner
(ff_hot: 46.0 dB, 48.9 dB, 12.6 mV). Runs: benches/op.sp, loop.sp, gnd_ac.sp and gnd_step.sp at
ff_hot, then ``signoff run signoff/beico.toml``.

Tail headroom at ss_hot
-----------------------
With the 4 um by 1 um mirror unit, the tail PMOS had a Vds,sat of 0.28 V at ss_hot against 0.27 V
of Vsd at 1.08 V. The mirror unit became 16 um by 1 um in every block, which lowers the Vds,sat of
every copy of the reference current (0.19 V for the tail at ss_hot). The wider unit raised the
reference by 7 to 8 %, and one ff_hot mismatch sample left the reference window, so the reference
resistor grew from 18.45 um to 19.5 um (10.05 uA at tt, 17.6 uA at ff_hot). Runs: benches/op.sp at
ss_hot, benches/startup.sp and benches/offset.sp at ff_hot.

Pair size against the divider's speed-up capacitor
--------------------------------------------------
A pair of 24 um by 1 um units dropped the margin at the VSENSE cut from 62 to 45 degrees at tt,
because the FB gate load no longer matched the divider's speed-up capacitor. Units of 12 um by
0.7 um keep the FB load matched (64 degrees). Run: benches/loop.sp at tt.

Offset against headroom
-----------------------
Lower mirror devices at minimum length gave the threshold needed for headroom but an offset sigma
of 8.2 mV at tt. 5 um by 0.5 um gives 2.47 mV, inside the 3 mV row but above the plan's 1.8 mV
budget, and 4 um by 0.8 um (1.8 mV) leaves too little Vgs - Vds,sat at ff_hot. The lower devices
are the offset's main share, so the next step is more area at the same length. Run:
benches/offset.sp at tt, 30 samples.

Headroom with VSS moved 50 mV from VSSQ
---------------------------------------
The 50 mV margin with VSS at -50 and +50 mV from VSSQ is not met at ss_hot and ff_hot (least
margins -6 and 13 mV at ss_hot, -36 and -40 mV at ff_hot). The lower device's gate sits on D, so
the diode side's two margins add up to Vgs - Vds,sat of the lower device minus the cascode's
Vds,sat, and D follows VSS while XD follows VSSQ, so that sum must reach 200 mV. At ff_hot it is
0.468 - 0.290 - 0.154 V, 24 mV. The item stays open in signoff/pending. Run: benches/op.sp at
ss_hot and ff_hot.

Testbench faults
----------------
``meas`` prints every result as a line of the form "name = value", which the sign-off reads as a
figure, so a dead circuit still printed figures. The testbenches take their figures from vector
operations over masked intervals instead and echo them only after the liveness check. The first
ground testbench asked for ``ac lin 2 1meg 10meg`` and got one point; it now uses
``ac dec 1 1meg 10meg``. The power-up transients at ss_cold solved their time-zero operating point
only through ngspice's transient fallback, with VDD at 0 V and VREF at 0.3 V leaving nodes
floating; every transient now starts from zero with ``uic``, which is the power-up state anyway.

Second round: crossings, grounds held apart, offset and the drawn core
----------------------------------------------------------------------
The notes below come from ``signoff sim`` runs of copies of the tree with the sizes named, on the
schematic core, on 2026-12-25; the copies were not kept. Figures of the final circuit are from
``signoff run`` on commit e179f25 with the extracted core.

Loop gain at 1.08 V and 125 C
-----------------------------
The first circuit gave 43.4 dB (sf), 44.2 dB (ss with bcs passives) and 44.9 dB (ff) at 1.08 V and
125 C, and 40.3 dB at sf with VSS 50 mV above VSSQ. The headroom bench put two causes in view: the
output-side pair units' gds at G (22 uS at sf with VSS held +50 mV, against 2 uS from the cascoded
mirror), and M2's own gds at VOUT, which also carried most of the 1 MHz path from VSS to VOUT. A
cascode on M2 (80 um by 0.18 um, its gate biased from one PB unit into a stack that returns to VSS)
gave about 3 dB at every corner (tt 50.4 to 53.4 dB). Pair units of 1 um instead of 0.7 um halve
their gds and raise TAIL; the divider's speed-up capacitor grew from 10.6 to 12.6 um to match the
larger FB gate load. M2 at 56 um by 0.18 um brings G down for the pair at sf. Final: 50.7 dB at
sf_hot_low, 46.2 dB there with VSS held +50 mV (signoff run signoff/crossings.toml).

M2's width against rejection with VSS held above VSSQ
-----------------------------------------------------
A wider M2 lowers G and buys gain at sf, but with VSS 50 mV above VSSQ at ff_hot the 1 MHz
rejection fell with it: 43.3 dB at 50 um, 39.2 dB at 56 um, 34.9 dB at 64 um, under the 36 dB row.
At ff_hot the output stack below G has only about 10 mV to share between the lower device and its
cascode, and with VSS raised the lower device leaves saturation. A narrower NCAS diode raises X
for the lower device: 1 um (from 1.2 um) with M2 at 56 um gives 43.4 dB at ff_hot with VSS held
+50 mV and leaves the output cascode and the lower device about equally short at ff_hot (-9 and
+17 mV of Vds - Vds,sat with equal grounds). 0.85 um gave 47.0 dB but put the cascode 24 mV into
triode. Runs: gnd_ac at ff_hot with vss_dc=0.05, loop at sf_hot_low with vss_dc=0.05, headroom at
ff_hot.

Step peak growing with the mirror and M2
----------------------------------------
Lower mirror devices of 8 um by 0.8 um with M2 at 60 um by 0.35 um raised the VSS step peak at
ff_hot from 11.8 to 14.2 mV and took phase margin to 53.6 deg; a larger Cc restored the margin but
raised the peak to 15.1 mV (Cc 29 um) and 16.0 mV (31 um). M2 at 0.18 um gave the margin back. The
step fell from 14.3 to 10.2 mV when the mirror cascodes went from 240 um by 1 um to 160 um by
0.6 um, which cuts the gate-to-body capacitance that drags NCAS and X with the edge (X peak 21.5
to 17.8 mV). A 2.9 pF NCAS capacitor instead of 2 pF gave 12.9 mV, at 1200 um2 more area. Final:
12.3 mV at ff_hot on the extracted core. Runs: gnd_step at ff_hot.

Offset over 300 samples
-----------------------
Attempts, each 300 samples with the other sizes of its round: lower mirror devices of 5 um by
0.5 um gave 2.72 mV at tt and 2.83 mV at ff_cold (first circuit); 8 um by 0.8 um with 0.7 um pair
units gave 1.52 and 1.92 mV, but that circuit missed the phase margin and step at ff_hot (above);
8 um by 0.8 um with 1 um pair units gives 2.05 and 2.17 mV on the schematic core (2.19 and 2.32 mV with the extracted core, doc/offset300.rst), and 10 um by
0.8 um 2.00 mV at tt. The 1 um pair units lower gm1, which refers more of the mirror's mismatch to
the input. Longer lower devices would have a lower threshold (the kit's NMOS threshold rises at
short channels), and D would sink onto the diode-side cascode at ff_hot. The 3 mV row over 30
samples is met at every corner; the plan's 1.8 mV budget stays pending (``offset_budget``), with
the figures of the final circuit in doc/offset300.rst.

Headroom at ff_hot
------------------
The plan's 50 mV of Vds - Vds,sat is not reached at ss_hot and ff_hot. The lower NMOS devices have
a threshold of 0.1 to 0.17 V at ff_hot, so the diode side's sum Vgs - Vds,sat of the lower device
minus the cascode's Vds,sat is about 25 mV, and the output side has about 10 mV to share below G.
A lower G for the pair and a higher G for the stack pull the other way (above). Every row that the
margins serve is met; the least margins are in signoff/pending (``headroom_margins``). Run:
``signoff sim benches/crossings.toml headroom --schematic`` at the five corners on commit e179f25.

Testbench and configuration faults
----------------------------------
gnd_step chose the net to probe with ``if $net eq vout``, which ngspice evaluates as an expression
of vectors, so "vector x is not available" voided every run once the X and NCAS peaks were added.
Each net's waveform is now taken into a vector of its own name before the loop. Run: gnd_step at
the five corners.

With beico_core drawn, the fault ``ncas_to_vss`` patched only the schematic, the simulated core
came from the unchanged layout and the fault was not caught. The fault now rebuilds the layout
(``build = "make layout"``), whose script takes its connections from the netlist; the script draws
the NCAS diode's source to whichever net the netlist gives it. Run: ``signoff run
signoff/beico.toml --only faults``.

signoff/beico_core.toml with the area row alone ended SIGNOFF FAIL ("no binding row is measured by
a bench"). The core now has a bench of its own, core_gain, which feeds it from beico_ref,
beico_divider and beico_stage2 and holds the first-stage gain to the project's budget of 25 dB
(28.7 dB at worst, ff_cold). Run: ``signoff run signoff/beico_core.toml``.

With the fault ``cc_half_area`` added, two faults of signoff/beico.toml rebuilt the layout at the
same time, and one build failed in the kit's PCell library ("No such file or directory:
/tmp/rfpmosHV_code_pre.py"): the library writes each preprocessed PCell module under a fixed name in
the temporary folder and removes it after loading, so two builds at once remove each other's file.
``make layout`` now gives each build a temporary folder of its own (TMPDIR). Run: .ci/run on a
clean clone, commit d7866b9 (SIGNOFF FAIL on faults, ncas_to_vss).

Extracted capacitance of the drawn core
---------------------------------------
The table gives the wire capacitance of each net of the drawn core, summed over every capacitor on
the net in the extracted netlist that signoff writes (build/signoff/beico_core/netlists/beico_core.spice).
Junction and gate capacitances are in the transistor models and are not counted. Run:
``signoff run signoff/beico_core.toml`` on 2026-12-25, working tree over commit 20c6074, parasitics
"c". It ended SIGNOFF PASS with a bounding box of 10271 um2.

====  ==========  ====================================
Net   Wire (fF)   Largest parts (fF)
====  ==========  ====================================
X     68.5        VSS 33.4, XD 8.9, G 8.8, DG 8.3
XD    62.2        VSS 29.3, DG 9.0, X 8.9, D 8.4
D     57.1        NCAS 18.5, XD 8.4, TAIL 7.7, VSS 7.4
G     58.7        NCAS 20.8, TAIL 9.4, VSS 8.8, X 8.8
FB    21.2        VDD 10.3, VSSQ 4.4, TAIL 2.8, D 2.6
NCAS  102.1       VSS 36.0, G 20.8, D 18.5, XD 6.2
TAIL  52.0        VDD 18.0, G 9.4, D 7.7, PB 6.1
DG    71.9        VSS 45.0, XD 9.0, X 8.3, D 3.3
====  ==========  ====================================

G carries 1.6 fF more than D, and X 6.2 fF more than XD. The rows give both sides of the mirror
alike tracks, and X and XD change places from row to row, so the rows' wiring of X and XD differs by
less than 1 fF. X's excess is Cc's connection, which XD has no counterpart for: X's trunk with Cc's
top plate and strap carries 6.9 fF more than XD's trunk, 4.2 fF of it to VSS and 1.8 fF to VOUT.

FB has 10.3 fF to VDD and 4.4 fF to VSSQ. Of the 10.3 fF, 9.6 fF is the gate poly of the four FB
units over their own n-well; FB's track, trunk and risers add 0.7 fF to VDD and 3.5 fF to the VSSQ
tracks that shield them (FB's track cut from its gates in a copy of the GDS and extracted alone).

Magic extracts the body of the level-shift rppd as a node of its own, with 17.6 fF to VSS, which
signoff ties to ground through 1e15 Ohm, so the simulated netlist leaves out about 18 fF on D and DG.

Against the schematic core, the extracted core costs 1.1 to 1.7 dB of ground rejection at 1 MHz,
1.7 to 2.4 deg of phase margin and 0.6 to 0.7 mV of VSS step peak over the five corners
(``signoff sim signoff/beico.toml loop gnd_ac gnd_step --samples 0``, with and without
``--schematic``, same tree and date). The largest parts at tt are the coupling of X and XD to DG in
the lower-device rows (0.8 dB) and the wire capacitance of X and of G (about 1.2 deg each). The bias
row keeps the 16 um unit of beico_ref, because folding it into 8 um fingers cost 3.4 dB of rejection
at ff_hot.

Verilog-A model fit
-------------------
The model testbench fits model/beico.va from block runs in which every block port of beico_cut is
held at its closed-loop level and one port is driven at a time. Its failures on the way:

The first network had no TAIL node, and the fit left a rms relative error of 0.44 on the block
responses. VREF and VSENSE moved PB, and through PB the load current at VOUT, which only the pair's
gate-to-source capacitance into TAIL and the tail's gate-to-drain capacitance onto PB can carry.
With a TAIL node and those capacitors the error fell to 0.09. Run: the model testbench at tt.

With one output conductance for both pair sides, the model gave 45.6 dB of ground rejection at 1 MHz
where the block runs joined as the buffer joins them gave 49.6 dB, and 66 dB at 100 kHz against
49 dB. Rejection is a near-cancellation of G's conductance against G's current from VSS, and the
diode side's conductance sets the second while the output side's sets the first; at tt they differ
by about 15 %. The two sides now have a conductance each, G and D have a capacitance each to the
n-well, and the fit also follows the joined buffer's VSS-to-VOUT response over 1 kHz to 100 MHz.
The model then gives 49.65 dB against the transistors' 50.10 dB. Run: the model testbench at tt.

The fitted divider ratio came out as 0.5049, a compromise with the other responses, and put the
model's VOUT 4.2 mV below 2 VREF where the transistors sit 1.55 mV above. The divider's resistors
are now taken from VSENSE's current and FB's level at 1 kHz and held through the fit. Run: the
model testbench at tt.

The first output-range limits were tanh factors on the load and M2 currents. At ff_hot the M2 knee
came out at 0.30 V and added about 0.27 mS of output conductance at the operating point, so the
Verilog-A model gave 56.6 dB at 1 MHz where its own fitted network gave 50.2 dB; the testbench
caught it by comparing the two. The range is now a stiff clamp of VOUT at the levels of the second
stage's G sweep, off by many decades at the operating point. Run: the model testbench at ff_hot.

With all four fixes the agreement with the transistors at 1 MHz is 0.32 to 0.79 dB over the five
corners (``signoff sim signoff/beico.toml model``, extracted core, commit 55f1f48).

The planted fault cc_half_area (Cc drawn 21.2 um square) went uncaught after the first stage's
redesign: the fit left 0.133, 0.171, 0.155 and 0.135 of rms error on the half-Cc circuit's block
responses at tt, ss_hot, ff_cold and ff_hot, above the 0.1 at which the testbench refuses the
model, so the model rows gave no figure there, which is no catch. The second stage's own input
response, which Cc does not touch, was off by 0.35 where the nominal fit leaves 0.07, so the fit
had ended in another minimum. Two causes: Cc's starting value was read at 1 kHz, where the lower
devices and the mirror's paths take 0.3 to 0.6 pF of Cc's current (0.014 pF read for about
0.68 pF at ff_hot), and the joined VSS-to-VOUT target pulled at the second stage before the block
responses had placed it. The fit now runs six fixed paths (Cc read at 1 kHz or at 3 MHz, where
the cascode's source takes Cc's whole current; from the start with the joined target, or after a
first fit on the block responses alone, or on the second stage alone) and keeps the one with the
least error on the block responses. The half-Cc circuit then fits at 0.064 to 0.071 and the
model's phase margin is 40.0 to 51.4 deg at the five corners, against 38.0 to 48.8 deg for its
transistors; the nominal circuit fits at 0.066 to 0.082 with the same 1 MHz rejection as before.
Runs: ``signoff sim signoff/beico.toml model`` and ``loop`` at the five corners on a copy of
commit 4afb6b3 with the fault's patch, and the model fit on the nominal circuit's block runs from
the same commit.

Verilog-A model from the block responses alone
----------------------------------------------
The fit no longer follows the joined VSS-to-VOUT response of the block runs, which was the compared
figure in all but name. Fitted to the block responses alone, the former network agreed with the
transistors to 2.3, 2.8, 4.3, 2.0 and 2.8 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot (the model
fit on the block runs of commit 4afb6b3). Its mirror took the lower devices' gates from D, where the
circuit now has the level shift. With a node DG behind r_ls and c_ls, c_dg to VSS and the two sinks
(g_s each, and g_sf from VDD - PB), the same runs gave -0.4 to +1.3 dB.

The block runs now also drive VDD and hold VSS 50 mV below and above VSSQ, and every level is fitted
on its own. With VDD driven the fit left 0.5 to 0.7 of rms error on the VDD responses and 0.155 in
all, because nothing in the network carried VDD into G, D and FB, or PB's level into VOUT. The pair's
body term from its n-well on VDD (gmb_p, about 0.2 mS), the reference's output conductance from PB
to VSS (g_pb_vss, about 2 uS) and the load's drain capacitance to its n-well (c_out_vdd) took it to
0.062 at tt. c_x then ended at the fit's lower bound at ss_cold, ff_cold and ff_hot, which the fit
refuses; it is now pulled weakly towards its starting value like the other loosely set parameters.
On the circuit with Cc at half its area (the planted fault cc_half_area), c_well and c_n then ended
at that bound at ss_cold, ff_cold and ff_hot, so the model rows gave no figure there, which is no
catch; both are pulled the same way now, which moved the nominal 1 MHz figures of the fitted network
by under 0.1 dB. Runs: the model testbench at the five corners, on the tree and on a copy with the
fault's patch, and the fit on their block runs.

With that network the model rows of ``signoff sim signoff/beico.toml model`` at the five corners
(2026-12-25) left the model 1.9 to 3.2 dB pessimistic at 1 MHz with equal grounds, with phase
errors of 3.5 to 20 deg, 0.4 to 3.3 dB and up to 37 deg with VSS held, and step peaks 26 to 43 %
low, while VDD rejection agreed within 0.4 dB, the slew within 7 % and the offset within 0.01 mV.
Four attempts followed, each judged at tt and ss_hot on the same block runs by the network's 1 MHz
response against the transistors' (magnitude, phase):

- VSS's responses from 0.3 to 3 MHz weighted three times (the fit as it stood): +1.9 dB, +3.8 deg
  and +3.3 dB, +19.6 deg with equal grounds; +2.8 dB, +26.5 deg and +3.1 dB, +31.4 deg with VSS
  held -50 mV.
- The same band weighted ten times: +3.4 dB, +8.3 deg and +3.5 dB, +17.2 deg; +3.1 dB, +22.5 deg
  and +3.5 dB, +23.6 deg.
- Every drive's responses from 0.3 to 3 MHz weighted three times: +3.6 dB, +7.2 deg and +3.9 dB,
  +37.3 deg; +2.6 dB, +4.3 deg and +4.0 dB, +18.2 deg.
- The cascodes' gate-to-drain capacitance from G and from D to NCAS (c_gd_c), which the network
  lacked: -0.8 dB, +16.6 deg and +0.7 dB, +0.3 deg; -0.6 dB, +14.7 deg and -0.2 dB, +6.0 deg.

The weights did not help, so they stay as they were. The block runs themselves, joined as the buffer
joins them (with VREF held), give 47.1 dB and -119 deg at tt and 47.4 dB and -121 deg at ss_hot
against the transistors' 47.8 dB and -122 deg and 48.1 dB and -125 deg, so the runs carried the
answer and the network's structure fell short. The core's G admittance showed where: from 3 to
300 MHz the fitted network had about 60 fF less at G than the block runs, while its G current per
volt of VSS was too large above 10 MHz. A capacitance from G to a quiet node was missing, and NCAS,
held to VSSQ by 2 pF, is that node: the 160 um cascodes overlap their drains G and D, and both run
beside NCAS in the layout (20.8 and 18.5 fF of wire). The fit puts c_gd_c at 147 to 167 fF over the five corners.

With c_gd_c the fit leaves 0.05 to 0.06 of rms error, and the model rows (same bench, 2026-12-25)
agree within 0.9 dB at 1 MHz with equal grounds and 1.0 dB with VSS held, 0.6 dB on VDD
rejection, 7.3 % on the VSS step's peak, 7.4 % on the slew and 0.006 mV on the offset. The 1 MHz
phase is within 15 deg at ss_cold, ss_hot and ff_cold and 16.6 to 20.3 deg off at tt and ff_hot,
so the three phase rows stay pending.

Third round: headroom over mismatch with VSS held off VSSQ
-----------------------------------------------------------
The notes below come from ``signoff sim --schematic`` runs of copies of the tree with the sizes
named, on 2026-12-25; the copies were not kept. Figures of the final circuit are from the runs
that doc/ and the README name.

The diode-side sum
------------------
With VSS held 50 mV above VSSQ at ff_hot, the lower mirror devices sat 33 mV in triode and
rejection over 30 draws fell to 33.0 dB. On the diode side the two margins add up to
Vgs3 - Vds,sat3 - Vds,sat4 from VSS, which was about 0 mV at ff_hot (D 440 mV, Vds,sat 287 mV and
154 mV), where both margins need 100 mV between them. No size of the lower device reaches that at
ff_hot: from 8 um by 0.8 um to 2 um by 0.8 um, Vgs - Vds,sat of the lower device runs from 150 to
251 mV, and the narrow ones put D above the pair's reach. A resistor in series with the
diode-side current cannot help either, because the cascode's drain and the lower devices' gate
then sit at the same end of it. The gates are therefore taken from D through 26 kOhm that carries
a current of its own (5 uA at tt, from a sink on NBIAS), so D sits I x R (0.135 V at tt, 0.21 V
at ff_hot) above Vgs of the lower devices. Runs: benches/headroom.sp at the five corners, and
device sweeps of the lower NMOS at the corner currents.

A level-shift sink on one side only
-----------------------------------
The first level shift took its 5 uA from the diode side alone, with the output-side lower device
10/9 wider to keep the mirror ratio. 1 MHz rejection at ff_hot fell from 51.2 to 30.5 dB with
equal grounds. NBIAS is made from PB, and its gate-source voltage moved by about 3 % of a VSS
swing because the reference sits on VSS, so the sink current moved with VSS and the mirror passed
that motion to G.
An equal sink now draws the same current from G, so its motion cancels in the mirror, and the lower
devices and cascodes carry equal currents on both sides. Run: gnd_ac at ff_hot, with AC currents
through zero-volt sources beside each stage-1 branch.

D and G apart
-------------
With the level shift in place, rejection with VSS held +50 mV depended on the DC difference
between G and D. With an ideal 0.10, 0.13, 0.16 and 0.19 V battery in place of the resistor at
ff_hot (G - D = 93, 63, 33 and 3 mV), it gave 29.9, 32.5, 38.1 and 44.3 dB. Over 30 draws at
ff_hot the rejection followed G - D with r = 0.96. Pair units 2 um long, cascodes 1.2 um long and
a tail gate held still by an RC each left that slope about where it was. With M2 at 0.18 um, G -
D spread over 50 to 80 mV across the corners, because M2's Vgs and the lower devices' Vgs plus
I x R move apart with NMOS process. M2 at 0.3 um (76 um wide) keeps G - D within 16 mV from 1.08
to 1.32 V and -40 to 125 C at every process and passive corner, and I x R was set by the
resistor's length for G - D near 0 at the five corners. Runs: gnd_ac at ff_hot with VSS held
+50 mV, the headroom bench at the five corners and seventeen crossings.

Loop gain with VSS held +50 mV at sf, 1.08 V, 125 C
----------------------------------------------------
With G and D raised for the lower stack, the loop gain with VSS held +50 mV fell to 43.0 dB at sf
with typical passives at 1.08 V and 125 C, and to 43.4 dB at sf with bcs passives at 1.32 V and
125 C. The pair's gds at G rises by half when VSS held +50 mV takes 50 mV of its Vsd margin
(14.3 to 21.7 uS at ff_hot). Pair units 1.2 um long gave 0.4 dB, and a second-stage load of
1.5 um long units 4.4 dB (45.8 to 50.2 dB at sf_hot_low). With 95 and then 118 such units, M2 fell
below the 150 uA liveness window at ss_cold (132 uA with 118 units and VSS held +50 mV), because a
1.5 um unit carries less current than the 16u/1u reference unit, more so when cold. 140 units give M2 258 uA at ss_cold and 0.68 mA at tt, at 1.17 mW. Runs: loop at
sf_hot_low and sf_bcs_hot_high with vss_dc=0.05, op at ss_cold.

Phase margin after the resize
-----------------------------
The larger mirror and the level shift took the phase margin at ff to 54 to 56 deg with the first
speed-up capacitor (13.6 um square) and Cc of 27 um. The speed-up capacitor at 15.5 um gave
2.8 deg, 17.5 um 2.4 deg more and 21 um 1.5 deg more, and Cc at 28.5 um 3.4 deg, for 64 deg and
more at the five corners on the schematic with Cc at 30 um. Runs: loop at ff_cold and ff_hot.

Margins that stay short
-----------------------
The tail PMOS keeps 41 mV of Vds - Vds,sat at ss_hot and 1 mV at ss with bcs passives, 1.08 V and
125 C, where the pair's n-well on VDD lifts TAIL to 0.87 V. At ff with wcs passives, ff and fs at
1.08 V and 125 C, and ff and fs with wcs passives at 1.32 V and 125 C, the diode-side sum is 74 to
111 mV, so one of the lower device and the cascode leaves saturation with VSS held 50 mV off
VSSQ. The rows there are recorded in doc/crossings.rst; the margins stay pending
(``headroom_margins``).

Headroom at the five corners
----------------------------
The least Vds - Vds,sat of the stage-1 devices and the tail, in mV, nominal / least over 30 draws,
with the device that sets it (mcd, mco: the diode- and output-side cascodes; mnd, mno: the lower
devices; msd: the diode-side level-shift sink; mt: the tail), and the diode side's and output
side's sums with equal grounds. Runs: ``signoff sim benches/crossings.toml headroom --schematic
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` with ``--samples 0`` and ``--samples 30`` on commit
4afb6b3. The plan's aim is 50 mV with equal grounds and saturation with VSS held; the misses are
listed in signoff/pending (``headroom_margins``).

=======  =====================  =====================  =====================  =========  ==========
corner   VSS held -50 mV        VSS at VSSQ            VSS held +50 mV        diode sum  output sum
=======  =====================  =====================  =====================  =========  ==========
tt       67 (mcd) / 49 (mcd)    92 (mnd) / 83 (mno)    44 (mnd) / 35 (mno)    205 / 195  206 / 199
ss_cold  114 (mt) / 104 (mt)    111 (mno) / 102 (mno)  62 (mno) / 53 (mno)    289 / 278  285 / 274
ss_hot   38 (mt) / 22 (mcd)     41 (mt) / 32 (mt)      34 (mnd) / 26 (mno)    166 / 157  172 / 165
ff_cold  78 (mco) / 59 (mcd)    98 (mno) / 89 (mno)    49 (mno) / 40 (mno)    223 / 213  223 / 216
ff_hot   13 (mco) / -4 (mcd)    44 (msd) / 42 (mcd)    12 (mno) / 3 (mno)     120 / 112  119 / 113
=======  =====================  =====================  =====================  =========  ==========

Rows that lost margin in the redesign
-------------------------------------
Against the first release (``signoff run`` on commit 55f1f48), ``signoff run signoff/beico.toml``
on commit 93ad9b0 gives, at tt, ss_cold, ss_hot, ff_cold and ff_hot:

- 1 MHz ground rejection with equal grounds: 47.8, 46.7, 48.1, 48.0 and 47.2 dB, from 50.1, 51.0,
  53.3, 48.3 and 50.8 dB (-2.3, -4.3, -5.2, -0.3 and -3.6 dB).
- 10 MHz ground rejection (stretch): 25.2, 23.5, 23.5, 26.6 and 26.2 dB, 0.8 to 2.7 dB lower.
- Phase margin at ss_cold: 62.5 deg, from 66.5 deg (-4.0 deg); the other corners lost less than
  1 deg or gained.

Of the 1 MHz loss, the schematic accounts for -1.0, -2.9, -3.6, +0.9 and -2.9 dB (``signoff sim
signoff/beico.toml gnd_ac --schematic --samples 0`` on both commits) and the drawn core for the
rest, mostly X and XD coupling to DG in the lower-device rows (the extraction note above). Runs on
copies of commit 93ad9b0, same bench, isolate the schematic part: the first release's second stage
in the new buffer gives 47.8 to 49.0 dB and the new second stage in the first release 50.4 to
54.2 dB, so it is not the second stage; the NCAS diode at the first release's 1 um moves it by
-0.4 to +1.7 dB; the level shift's capacitor removed or doubled by +-0.2 dB; the lower devices'
drain junctions removed by under 0.01 dB. Moving the level-shift sinks and their NBIAS diode to
VSSQ lowers it by 2.3 to 7.2 dB, and the resistor's body to VSSQ by 0.5 to 0.8 dB, so the sinks'
return to VSS is part of the balance that sets the figure: the first stage's paths from VSS now
include the mirror's level shift, and they cancel less well than the first release's did with
equal grounds. The trade is the one the review asked for: the first release's 1 MHz figure fell to
32.8 dB over mismatch with VSS held 50 mV above VSSQ, where the present one keeps 40.6 dB over 30
draws at every corner and 39.3 dB over 100 draws at ff_hot.

The phase margin at ss_cold loses 2.5 deg on the schematic (67.5 to 64.9 deg, same runs as above)
to the larger lower devices and the level shift, which load D and DG, and 2.4 deg more to the drawn
core's wiring of X and G.

Falling output step slower than the stretch row
-----------------------------------------------
The settle bench steps VOUT up, from 0.6 to 0.8 V. A falling step from 0.7 to 0.5 V settles to
0.1 % in 174 ns at ss_hot and 220 ns at ff_hot, over the 150 ns stretch row. The fast falling edge
disturbs PB, which biases the second stage's PMOS load, and VOUT stays outside the 0.2 mV band
while PB recovers. With PB held by 100 pF to VDD in a copy of the buffer, the same step settles in
34 ns at ff_hot. The row gates nothing, so the circuit was not changed. Runs: ``signoff sim
signoff/beico.toml settle`` at ss_hot and ff_hot on 2026-12-26, on uncommitted copies of commit
0a925b8 with VREF stepped from 0.35 to 0.25 V, and at ff_hot alone with the capacitor on PB.

VSS step with VDD riding on VSS
-------------------------------
The ground benches move VSS alone, with VDD's source returned to VSSQ. With VDD's source returned
to VSS instead, so that VDD - VSS stays constant as the logic's decoupling would hold it, the
50 mV VSS step's peak at ff_hot is 15.8 mV nominal and 15.6 to 15.9 mV over 30 draws, over the
15 mV row, because VDD's own path to VOUT adds to the ground path. The circuit was not changed,
and the datasheet states the condition. Run: ``signoff sim signoff/beico.toml gnd_step`` at ff_hot
on 2026-12-26, on an uncommitted copy of commit 0a925b8 with that source moved.
