Time of the tuning search
=========================

Failure
-------
The CI run of the design with the extracted resonator took 40 minutes on 8 cores, against the
30 minutes aimed at.

Cause
-----
Every bench runs the filter's tuning search in its own ngspice run, so about 110 runs of the whole
filter are made in CI. Each run reads the kit and expands about 1,500 device subcircuits (7 s of
"Subckt and Param expansion time" and 4 s of parsing at tt, alone on the machine, with the sign-off
start-up file), and the search then made 52 trials of an operating point and a three-point AC
analysis, about 1.2 s each, with ngspice's default solver, Sparse 1.3. The unit bench repeated all
of this 25 times (five corners and 20 mismatch samples) to print two block figures. An earlier
version of this note put 45 s on the expansion. Without the compatibility mode, as the model
bench's runs were (note "Start-up file of the model bench"), the same deck at tt alone spends 48 s
there, so the 45 s figure was most likely read from such a run; the deck benches never spent it.

Fix
---
The search keeps its brackets and its checks but closes in by regula falsi with the Illinois rule
after a few halvings, and its second pass starts from a 50 mV bracket around the first answer: 33
trials in place of 52. filter_ac at tt, ss_hot, ff_cold, sf_cold and fs_hot found the pins of the
bisection within 0.2 mV, and its gain at 50 MHz now lands within 0.002 dB of -6.02 dB (it was up to
0.04 dB away). The unit and integrator beside the filter moved from the unit bench into filter_ac,
which prints unit_gm_us, unit_go_us and gm_ratio over the same corners and samples, so the unit
bench is gone.

Second fix
----------
The CI run of commit 961580b with the fix above still took 2425 s. Every run now starts with
KLU as its linear solver and with the kit's faster library reading (set skywaterpdk) in the
sign-off configuration's start-up lines. On copies of that run's decks, eight at once on the
machine: filter_ac at tt took 53 s in place of 85 s and printed the same figures to the last
digit, as did filter_ac at mismatch sample 1 (54 s in place of 102 s); filter_im3 at tt took
224 s in place of 284 s, and its output differed by at most 1.3e-11 V. The expansion at tt fell
from 7.0 to 5.2 s. The first CI run with KLU lost filter_noise and the model bench: this ngspice
has no noise analysis on KLU, so both decks switch to Sparse 1.3 (option sparse) before their
noise runs.
The CI run of commit ac7b3a1 then took 1481 s (918 s for the specification's benches, 521 s for the
faults check) and printed the same value for every row, corner and sample as the run of commit
0c97800. The CI runs of commits ae584f9 and 710fb75, with the same benches, took 1128 s (659 s and
426 s) and 837 s (480 s and 334 s).

Trim code step
--------------
The search now starts with step 0, which picks the capacitor trim code. It tunes resonator A at
tt's code over the wide window, reads the VTUNE_F pin's current at that setting and 0.1 V above it,
predicts every code's VTUNE_F and proxy from the fit I = a (V - V0)^2, and tunes A again over the
wide window only if the code changed. That last tuning is the first pass of step 1, which is not
repeated, so a bench that keeps tt's code makes the same 33 trials as before plus two operating
points, and one that changes the code makes 43.

Single runs of the benches below (``signoff sim ... --schematic``, no mismatch samples) on the
trimmed schematic, with other jobs on the machine:

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - code
     - time
   * - filter_ac
     - tt
     - 3
     - 59 s
   * - filter_ac
     - ss_hot
     - 1
     - 106 s
   * - filter_ac
     - ff_cold
     - 7
     - not finished in signoff's 30 minutes, after 30 trials
   * - filter_tran
     - tt
     - 3
     - 336 s
   * - resonator_alone
     - tt
     - 3
     - 10 s
   * - resonator_alone
     - ff_cold
     - 7
     - 425 s

The time at ff_cold is the trim bank's and not the search's. There every operating point of the
trimmed filter needs gmin stepping, and once bit 2 is set, source stepping. On a copy of the run's
deck one operating point at 1.5 V took 15.5 s on code 3 and 44.5 s on code 7, and 0.4 s with the
trim banks removed or with their switches narrowed to w = 4 um. Raising itl1 to 1000 made it slower
(127 s on code 7). Narrowing the switches alone removes the stepping, so their width in a single
finger (40 to 160 um) is the likely cause.

Operating point beside the AC analysis
--------------------------------------
The CI run of commit 1dd71db took 2810 s, and the search made up about a third of the CPU time of
the specification's benches. Every trial solved its operating point twice, once for the
common-mode check and once more inside the AC analysis, and the nodesets on the trim banks' inner
nodes doubled the time of each (note "Trim switches in simulation"). The faults check took 825 to
964 s, nearly all of it the detector fault's five test_mode runs on two of signoff's slots.

The search now sets ngspice's keepopinfo option, which keeps the AC analysis's own operating point
as the plot before it, and checks the common modes there, so a trial solves one operating point.
The narrow windows of the second pass start regula falsi from their ends, and a step stops once
two regula falsi points lie within 20 uV. filter_ac at tt and fs_hot found the same pins to
0.1 mV and the same fc and bandwidth to 1 kHz as before. test_mode reads the detector's level with
no tone from an operating point rather than a transient, because with no tone the circuit rests
there (peak 6.884 mV, edge 7.274 dB and peak frequency 49.879 MHz at tt against 6.882 mV, 7.279 dB
and 49.881 MHz before). The detector fault is judged by a block bench of the detector alone
(row detector_level, about 3 s a corner), and test_mode keeps its own rows.
The CI run of commit fa6a23d took 1610 s: 1422 s for the specification's benches and 136 s for
the faults check. filter_ac took 65 s a run on average against 118 s, and filter_noise 53 s
against 82 s, eight runs at once on the machine. The transient benches kept their times (filter_tran
444 s, filter_im3 347 s, test_mode 345 s and filter_step 303 s a corner on average), so they now set
the length of the run.
