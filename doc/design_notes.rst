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
