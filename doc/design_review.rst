Design review
=============

The plan was reviewed before design work by three independent passes that had only the
specification and the plan. Each finding below has a failing case, a severity, the fix and the test
or run in this repository that covers it. Findings S1 to S4 came later: S1 to S3 from a second
reading of the plan and the specification, S4 from the first simulations of the whole buffer. No
requirement of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A beta multiplier left in its zero-current state on the 10 us ramp gives a VOUT that never
       moves, which is "settled" at once.
     - blocking
     - Settling counts until VOUT stays within 1 % of its value at 40 us, which must lie within
       12 mV of 2 VREF with the reference and M2 currents in their windows. The bench prints the
       reference and start-up leg currents.
     - benches/startup.sp at every corner; fault ``startup_miswired_startup``
   * - R2
     - A dead circuit couples VSS into the load only through tens of fF and passes the ground rows.
     - blocking
     - Every testbench checks VOUT, the reference current and the M2 current over a settled
       interval of a transient and prints no figure otherwise.
     - every bench in benches/; fault ``startup_miswired_rejection`` (gnd_ac prints nothing with
       the reference dead)
   * - R3
     - Indirect compensation makes a complex pole pair near sqrt(gm2 gmc / (C_G C_L)) with low
       damping, and a 30 degree margin.
     - blocking
     - Output cascode gmc above 1 mS, and a damping network at G (S1).
     - benches/loop.sp at every corner, printing phase and gain margin
   * - R4
     - The loop gain crosses 0 dB more than once, and a script that reads only the first crossing
       passes a ringing loop.
     - serious
     - tools/loop_gain.py reports the smallest margin over every crossing of every cut, and the
       gain margin.
     - tests/test_loop_gain.py: a complex pole pair with an LHP zero and three crossings, the worst
       last and the worst first, and two cuts in both orders
   * - R5
     - The divider's source resistance and the FB capacitance make a pole near the unity-gain
       frequency, and a large mirror adds a doublet.
     - serious
     - cap_cmim across the divider's upper half matched to the FB capacitance. Mirror devices small
       enough for a doublet above 300 MHz (640 MHz at tt with the first-cut mirror; the resized
       mirror has not been measured on its own).
     - benches/loop.sp at every corner; benches/offset.sp (the divider block bench that checked FB
       flatness was removed with the other block benches, which fed blocks from ideal stand-ins)
   * - R6
     - At ff_hot G = Vgs2 rises toward the VREF-side PMOS's edge while the stack below G needs
       two saturation voltages.
     - blocking
     - G is a two-sided window. M2, the mirror and the cascode bias are sized to centre it.
     - benches/headroom.sp, a design bench run with ``--schematic``, prints every stage-1 and tail
       Vds - Vds,sat (L1)
   * - R7
     - A lasting 50 mV offset between VSS and VSSQ moves the stage-1 stack from one side of the G
       window to the other.
     - serious
     - 50 mV of margin is required with VSS at -50, 0 and +50 mV from VSSQ.
     - benches/headroom.sp at -50, 0 and +50 mV; the rows with VSS held in beico.toml (F2)
   * - R8
     - At ss_cold the reference falls to 0.6x and M2 starves, losing gain.
     - serious
     - The stage-2 load is 69 mirror units (690 uA at tt).
     - benches/op.sp prints the M2 current at every corner
   * - R9
     - A stack of diodes for NCAS compounds the body effect and doubles the VSS step peak.
     - serious
     - NCAS comes from one diode-connected NMOS returning to VSSQ.
     - benches/gnd_step.sp prints the steps of X and NCAS; fault ``ncas_to_vss``, which now
       rebuilds the layout. gnd_ac printed VSS to X and NCAS at 1 MHz until the core was drawn; with
       the faulted layout those unlabelled nets void the run, so gnd_ac prints VOUT only
   * - R10
     - The model's ground path misses the cascode's gds and the NCAS body term.
     - serious
     - model/beico.va carries gmb and gds of the cascode, the NCAS diode's body term and the lower
       devices' g_o on both mirror sides, fitted from block runs that drive VSS. The fitted gm / gds
       of the output cascode is 8.5 to 13.8 over the five corners (make model-records, commit
       cd40e37), under the plan's 30 as the netlist comment says; the block terminals define it
       only loosely.
     - model testbench, row model_agreement: 0.32 to 0.79 dB at the five corners
       (``signoff run signoff/beico.toml``, commit 55f1f48)
   * - R11
     - VREF fed through 1 kOhm and 10 pF takes half the settling budget by itself.
     - minor
     - VREF is fed through 1 kOhm into the pin's own capacitance.
     - benches/settle.sp
   * - S1
     - Injection between VOUT and VSENSE opens only the divider loop. The inner loop VOUT, Cc, X,
       cascode, G, M2 stays closed and can ring while the measured margin is large. Held: at tt
       the first cut gave 70 degrees at the VSENSE cut and 38 degrees at the G cut.
     - blocking
     - The loop testbench also injects at G, where both loops are cut, and phase_margin_deg is the
       smaller margin of both cuts. A 1 pF capacitor in series with 1.5 kOhm from G to VSS damps
       the inner loop (64.1 and 66.3 degrees at tt in ``signoff run`` on commit a845f9f).
     - benches/loop.sp; tests/test_loop_gain.py (two cuts in both orders)
   * - S2
     - Rows that the specification states on the extracted layout can be met on the schematic in
       a configuration of kind models and then taken off the pending list. Held: beico.toml
       judges the schematic and reports those rows as met.
     - serious
     - The rows stayed in signoff/pending (key ``extracted_rows``) until beico.toml simulated the
       whole buffer with the extracted core at the locked limits; they are now judged there.
     - ``signoff run signoff/beico.toml``, beico_core from its layout with parasitics "c"
   * - S3
     - The AC analyses solve their own operating point, which can be the reference's zero-current
       state even where the transient was alive, and a dead buffer passes the ground row.
     - serious
     - gnd_ac and loop keep the operating point of every AC run and check VOUT, the reference
       current and the M2 current in it before any figure is printed.
     - benches/gnd_ac.sp and benches/loop.sp; fault ``startup_miswired_rejection``
   * - S4
     - The cascodes' gate-to-body capacitance pulls NCAS with a fast VSS edge, X follows NCAS and
       VOUT follows X through the inner loop. The first cut gave a 34 mV step peak at tt.
     - serious
     - 2 pF from NCAS to VSSQ (10.7 mV at tt in ``signoff run`` on commit a845f9f).
     - benches/gnd_step.sp

Review of the first circuit and of the revised plan
---------------------------------------------------

Findings F1 to F6 came from a review of the first circuit with runs at the crossings and with VSS
held off VSSQ; L1 to L5 from a review of the revised plan. The figures of the fixes are from
``signoff run`` on commit e179f25 (extracted core, other blocks from their schematics) unless the
entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - fix
     - test or run
   * - F1
     - DC loop gain 43.4 to 44.9 dB at 1.08 V and 125 C (sf; ss with bcs passives; ff), set by
       the output-side pair units' gds at G.
     - M2 cascoded, pair units 1 um long, G re-centred by M2's width; 50.7 dB at worst over the
       three crossings, 53.1 dB at the CI corners.
     - ``make crossings`` (doc/crossings.rst); signoff/crossings.toml holds sf_hot_low,
       ss_bcs_hot_low and ff_hot_low
   * - F2
     - Loop gain 41.5 to 43.6 dB and rejection about 38 dB with VSS held 50 mV above VSSQ.
     - As F1; X set by the NCAS diode's width so that the lower output device keeps its Vds at
       ff_hot; 50.1 dB and 43.4 dB at worst.
     - rows loop_gain_vss_held and ground_rejection_vss_held in beico.toml and crossings.toml
   * - F3
     - Offset sigma 2.72 mV at tt and 2.83 mV at ff_cold over 300 samples.
     - Lower mirror devices 8 um by 0.8 um (from 5 um by 0.5 um); the plan's 1.8 mV budget is
       still missed (pending ``offset_budget``).
     - ``make offset300`` (doc/offset300.rst); offset row in CI
   * - F4
     - FB is the node most sensitive to capacitance.
     - FB drawn short beside VSSQ; extracted FB wire capacitance 20.4 fF (12 fF of it to VDD);
       phase margin on the extracted core 58.4 deg at worst.
     - beico.toml on the extracted core; doc/design_notes.rst records the extracted capacitances
   * - F5
     - Output cascode 31 mV into triode and a 14.25 mV step at ff with wcs passives, 1.08 V,
       125 C.
     - Shorter cascodes (0.6 um) cut their gate-to-body capacitance; the step there is in
       doc/crossings.rst. The output cascode is still below the plan's margin at ff_hot
       (pending ``headroom_margins``).
     - ``make crossings``; gnd_step at every corner
   * - F6
     - Comments drifted from the runs; seven copies of the liveness windows; block benches fed
       from ideal stand-ins.
     - Comments give the figures of the runs (Cc, X window, M2, the cascode bias). One included
       file benches/liveness.sp. The block benches are removed; beico_core.toml's core_gain bench
       feeds the core from beico_ref, beico_divider and beico_stage2.
     - reading the netlists; every row bench
   * - L1
     - Device probes into a drawn block void a run.
     - Row benches probe nets and undrawn blocks' devices only; stage-1 margins in
       benches/headroom.sp, run with ``--schematic`` from benches/crossings.toml. The model fits
       from block terminal currents and the FB and PB levels.
     - ``signoff run signoff/beico.toml`` with the extracted core, the model testbench included
   * - L2
     - 50 mV margins at both VSS offsets leave G no window at ff_hot.
     - The rows with VSS held decide; the margins are printed and the miss stays pending.
     - benches/headroom.sp; the VSS-held rows
   * - L3
     - A larger mirror loads D and lowers the doublet.
     - 8 um by 0.8 um lower devices with 1 um pair units; phase margin 58.4 deg at worst.
     - loop at every corner; ``make offset300``
   * - L4
     - No configuration held a crossing with a held ground offset.
     - Crossings run at -50, 0 and +50 mV; each mended crossing holds the VSS-held rows too.
     - ``make crossings``; signoff/crossings.toml
   * - L5
     - The NCAS capacitor stops the body-term cancellation at fast edges.
     - Capacitor kept; gnd_step prints the peaks of NCAS and X after each edge.
     - gnd_step at every corner

Review of the first release and of the plan revised after it
------------------------------------------------------------

Findings M1 to M9 came from a review of the first release, which had signed off with its rows
judged at nominal; P1 to P5 from a review of the plan revised after it. The figures of the fixes
are from ``signoff run signoff/beico.toml`` and ``signoff run signoff/crossings.toml`` in ``.ci/run`` on a
clean clone of commit 93ad9b0 (extracted core, other blocks from their schematics) unless the entry names another run. The entries on the Verilog-A model (M4 to
M7 and P4) name ``signoff sim signoff/beico.toml model`` at the five corners on the revised model,
2026-12-25. P2 and P3 concern the trim, and P5 the sg13_hv version, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - fix
     - test or run
   * - M1
     - With VSS held 50 mV above VSSQ at ff_hot, 1 MHz rejection under mismatch fell to 32.8 to
       33.7 dB: the lower mirror devices were in triode, so rejection rested on the two mirror
       sides matching. CI sampled no row.
     - The lower devices take their gates from D through a level shift (26 kOhm of rppd with 5 uA
       of its own, 0.5 pF across it), with an equal sink on G; 40 fingers of 1 um by 0.8 um in
       moderate inversion; M2 0.3 um long so that G tracks D within 16 mV. Worst over 30 draws at
       the five corners with VSS held -50 and +50 mV: rejection 40.6 dB (ff_hot, +50 mV), loop gain 49.6 dB (ff_hot, +50 mV), phase margin
       60.5 deg (ss_cold, +50 mV) and VSS step peak 12.2 mV (ff_hot); at the four crossings of
       crossings.toml 37.4 dB, 46.3 dB, 62.4 deg and 12.2 mV. Offset over 300 samples 1.33 mV at tt
       and 1.41 mV at ff_cold, inside the plan's 1.8 mV budget (``make offset300``).
     - rows ground_rejection_vss_held, loop_gain_vss_held, phase_margin_vss_held and
       ground_step_sampled, samples = 30 at every corner, in beico.toml and crossings.toml;
       ``make draws-ff-hot`` (doc/draws_ff_hot.rst: no draw of 100 under 36 dB, worst 39.3 dB)
   * - M2
     - Headroom margins negative at 1.32 V and 125 C for process and passive combinations outside
       the eight crossings.
     - As M1. During the redesign the loop gain with VSS held +50 mV failed at sf with bcs
       passives, 1.32 V and 125 C (43.4 dB), mended by the second stage's load of 1.5 um long
       units; that crossing is now a corner of crossings.toml with the sampled rows, where the
       rejection with VSS held +50 mV keeps 37.4 dB at worst over 30 draws. Every row is
       met at the seventeen crossings at VSS -50, 0 and +50 mV nominal. The margins themselves
       still miss at the fast hot crossings (least -33 mV) and stay pending
       (``headroom_margins``).
     - ``make crossings`` (doc/crossings.rst, 0 misses); the headroom bench at the five corners
       nominal and over 30 draws, figures in signoff/pending
   * - M3
     - The 12 mV liveness window refused a working 2.4-sigma draw.
     - Sampled rows run with vout_window = 0.06, the mismatch liveness window; the output_level
       rows keep 12 mV.
     - the sampled rows of M1
   * - M4
     - The fit's heaviest target is the joined VSS-to-VOUT response, so a wrong ground-path model
       can still agree.
     - The fit follows the blocks' own port responses alone. Its network gained the level shift's
       node DG with its sinks, the pair's body term from VDD, the reference's output conductance,
       the load's capacitance to its n-well and the cascodes' gate-to-drain capacitance to NCAS,
       and leaves 0.05 to 0.06 of rms error. The model then agrees within 0.9 dB at 1 MHz
       (doc/design_notes.rst has the attempts on the way).
     - model bench at the five corners; fault ``model_body_terms``, which removes both body terms
       from model/beico.va and fails the model_network row
   * - M5
     - Every model comparison is a magnitude.
     - The bench compares the complex 1 MHz response; the project's model_phase row holds the
       phase within 15 deg. It misses at tt and ff_hot (16.6 and 18.7 deg) and is pending.
     - model bench; tests/test_model_fit.py refuses a sign-flipped response and the network
       without Cc
   * - M6
     - No block run drives VDD or holds VSS off VSSQ; the operating point and offset are copied
       from the closed-loop run.
     - The block runs drive VDD and hold VSS 50 mV below and above VSSQ; the operating point and
       the systematic offset come from the blocks by a search on block runs. VDD rejection agrees
       within 0.6 dB, the VSS step's peak within 7.3 %, the slew within 7.4 % and the offset
       within 0.01 mV.
     - model bench rows model_vdd_rejection, model_step, model_slew, model_offset; model records
   * - M7
     - The model reads like a fitted netlist.
     - The header of model/beico.va states the DC loop gain, the poles, the compensation zero
       gm_c / (2 pi cc), the level shift's zero and pole and the ground path's terms as formulas
       of named parameters, and the analog block computes them under those names. A parameter
       that ends at a bound of the fit fails the fit.
     - reading model/beico.va; tests/test_model_fit.py (a parameter at a bound)
   * - M8
     - 55 deg held only up to about 12.5 pF at ff_hot; the datasheet stated no load range.
     - The largest load in parallel with 5 kOhm holding 55 deg is 20.2 pF at tt, 18.0 pF at
       ss_cold, 25.5 pF at ss_hot, 15.8 pF at ff_cold and 17.7 pF at ff_hot; the datasheet states
       it.
     - ``make load-range`` (doc/load_range.rst)
   * - M9
     - Layout: empty area, X's long trunk, no centroid check, FB beside VDD, no dummies on the
       cascode rows, the tail, XMF or the NCAS diode.
     - beico_core redrawn: 10271 um2 (budget 10500 um2), the cascodes in rows that fill the ring,
       centroid and finger-count checks that refuse an off-centre group, FB between VSSQ tracks
       (its track adds 0.7 fF to VDD; 9.6 fF of FB's 10.3 fF to VDD is the gate poly over the
       pair's own n-well), dummies at the ends of every matched row. Extracted capacitances of X,
       XD, D, G, FB, NCAS, TAIL and DG are in doc/design_notes.rst.
     - ``signoff run signoff/beico_core.toml`` (DRC, LVS, extraction "c", area);
       tests/test_layout_centroid.py (an AABB pair is refused)
   * - P1
     - Placing X cannot give both diode-side margins 50 mV: their sum is Vgs3 - Vds,sat3 -
       Vds,sat4, 24 mV at ff_hot.
     - The level shift of M1 adds I x R to that sum: 120 mV at ff_hot and 205 mV at tt nominal
       (diode_sum, headroom bench). The rows decide over mismatch, as M1.
     - the sampled rows; the headroom bench printing both sums; ``make draws-ff-hot``
   * - P2
     - In the trim plan, bridge outputs would not move with VSS.
     - Later: the trim.
     - the trim's ground and start-up benches (to come)
   * - P3
     - The tap tree's resistance puts a pole near the crossover; the trim range is short.
     - Later: the trim.
     - the trim's loop bench and search (to come)
   * - P4
     - The model is compared only with equal grounds, and its offset never.
     - Rows on magnitude and phase with VSS held 50 mV below and above VSSQ, each on its own fit,
       and on the offset. The magnitudes agree within 1.0 dB and the offset holds; the phase
       with VSS held misses at ff_cold and ff_hot (up to 20.3 deg) and is pending.
     - model bench rows model_agreement_vss_below and _above, model_phase_vss_below and _above,
       model_offset
   * - P5
     - The sg13_hv budget is 2.75 times the power row.
     - Later: the sg13_hv version.
     - that version's power row (to come)
