Trim switches in simulation
===========================

Failure
-------
The first drawing of the capacitor trim cut every switch of the bank into fingers of about 3.6 um,
so Magic extracted about 430 switch transistors per resonator, and the resonator grew from about 440
transistors to 886. A filter_ac run at tt on that extraction took 4 min 33 s with other runs on the
machine, against about 32 s for the resonator without the trim, and each filter testbench simulates
three resonators.

Separately, at ff_cold the operating point of the filter with any bit switched on needed dynamic
gmin stepping on every trial of the tuning search (a single operating point took about 20 s
instead of a fraction of a second), and with code 7 the gmin stepping failed and ngspice fell back
to source stepping. With every bit off (code 0) it converged directly.

Cause
-----
The time goes into device evaluation and the expansion of the kit's subcircuits, which grow with
the number of extracted transistors. The switches do not need narrow fingers, because their gates
are static.

The operating point of the switched-on banks converges to the only solution, with every inner node
of the bank at VSS. Scratch decks of the filter at ff_cold showed that neither the MIM units, nor the
series switches, nor the switches to VSS, nor the DC paths alone cause it; with every inner node
started at VSS by .nodeset the same operating point converged directly (5.8 s against 64 s for two
operating points).

Fix
---
The switches are drawn as fingers of 17 to 25 um (3, 5 and 9 fingers for the series switches of
bits 0, 1 and 2, and 2, 4 and 8 for each switch to VSS), which leaves 518 transistors in the
extracted resonator. benches/tune.inc starts the 36 inner nodes of the three resonators' banks at
VSS with .nodeset, under the flat names of the extracted netlist (xdut.xa.xt1_t0p), and filter_ac
does the same for its two schematic banks beside the filter. A run of the schematic resonator
(``--schematic``) has other names, so ngspice ignores those nodesets with a warning and falls back
to gmin stepping at ff_cold.

Nodesets on the extracted banks
-------------------------------
With the switches drawn as wide fingers, the extracted filter no longer needs the nodesets on the
banks' inner nodes. A scratch deck of the filter with its pins near the tuned point converged
directly at the five corners, on code 7 and on code 0, with the short pins asserted and released,
to the same operating point with and without them. The nodesets doubled the time of each
operating point (at ff_cold on code 7, 0.47 s against 0.24 s), so the filter decks and
resonator_alone no longer set them. filter_ac keeps them on its two schematic banks beside the
filter, whose single-finger switches still need them (one operating point at ff_cold took 33 s of
gmin stepping without them, 0.37 s with them).
