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
short-channel diode (0.5 um by 0.3 um) holds X between 0.22 and 0.31 V. Run:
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
