Start-up file of the model bench
================================

Failure
-------
In the CI run of commit 961580b, the model bench's ngspice runs printed "No compatibility mode
selected" and ran without the sign-off start-up lines (ng_nomodcheck among them), while every deck
bench ran in the kit's compatibility mode (hs, a) that the sign-off start-up file selects.

Cause
-----
model/bench.py wrote its own .spiceinit (one line, set num_threads=1) into its run folder, and
ngspice reads the start-up file of its working folder in place of the one that the sign-off command
points it to. The figures of that run did not move: at all five corners filter_ac inside the model
bench printed the same figures as the filter_ac bench (fc 49.9881 MHz at tt), but for gain_db at
ff_cold in its sixth digit, since no device of the design carries sa or sb, where the compatibility
mode changes the kit's bin choice. Under mismatch the figures did move: the mismatch samples of the
model bench were not those of the other benches. Sample 1's filter_ac deck of the later run of
``make model-montecarlo``, run with only set num_threads=1 in its start-up file, tuned to fc 49.938
MHz and bw 5.008 MHz, where the sign-off start-up file gives 49.898 and 4.961 MHz, the figures of
the same sample in CI (record "Model records").

Fix
---
The model bench writes no start-up file, so its decks start from the same file as every other bench.
