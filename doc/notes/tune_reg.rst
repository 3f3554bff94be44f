Tuning regulator
================

Design
------
tune_reg drives one tuning pin from a DAC output. A native follower (eight nfet_03v3_nvt of
100/0.5 um) drives OUT from a node DRAIN, and a two-stage error amplifier on VDDH drives its gate
with OUT fed back to the second input at unity gain. The same cell serves VTUNE_F (0 to 25 mA) and
VTUNE_Q (0 to 6 mA).

DRAIN is VDD whenever the pin's level allows it, so that the tuning current is paid at VDD and not
at VDDH. A mode comparator sets VDDH mode while IN is above 0.90 VDD (0.89 VDD on the way down).
That leaves the follower 0.1 VDD, enough for 25 mA with its gate driven into triode, and keeps
both pins of tt (1.56 and 1.58 V at VDD 1.8 V) in VDD mode with about 45 mV to spare.

* In VDD mode an ideal diode connects DRAIN to VDD: twenty thin pfet_01v8 of 100/0.15 um with
  their n-well on DRAIN, 42 mV at 25 mA at tt. A comparator on the halves of DRAIN and VDD opens it
  when DRAIN passes VDD by about 15 mV and closes it when DRAIN falls back to VDD, so no current is
  sent back into VDD in VDDH mode and the switch does not chatter at light load. Its gate driver
  runs from DRAIN, so the open switch's gate sits at DRAIN, and its weak pull-up opens it over
  about 100 ns.
* In VDDH mode a second native follower (twelve of 100/0.5 um) from VDDH lifts DRAIN to 0.1 to
  0.3 V below VDDH. Its gate ramps between VSS and VDDH on about 1 uA, so DRAIN moves at about
  3 V/us and the loop follows it without a step on OUT. While the diode opens, current flows back
  into VDD for about 0.25 us (at most 26 mA, 2.9 nC at tt).

The first stage has native inputs (5/0.9 um), whose threshold the body effect at 1.3 to 1.93 V
lifts above zero, so the tail keeps its headroom, and a wide pfet_g5v0d10v5 mirror (60/1 um).
Both input drains sit at the diode's voltage, so neither VDDH nor the pin voltage moves the
offset. The second stage is a pfet of four times the load device against two sink copies under an
nfet_g5v0d10v5 cascode on VDD, so it balances at the diode's voltage. The follower gate is the
second stage's output, with Miller compensation (20 x 20 um MIM, about 0.8 pF, and about 2.9 kohm)
to the first stage's output.

Every current is a copy of NBIAS, the core's follower sink reference (nfet_01v8 2/1 um at about
30 uA): one copy in the tail, two in the second stage and eight (about 0.25 mA) as the least load
on OUT, which keeps the follower's transconductance, and with it the phase margin, while the pin
draws nothing. OUT carries no decoupling of its own, because capacitance there lowers the output
pole at idle. With the pin idle in VDD mode at tt one regulator takes 0.31 mA from VDD (the least
load and the dividers) and 0.12 mA from VDDH.

EN enters through two VDD inverters and a level shifter to VDDH. With EN low the follower gate and
the ramp are pulled to VSS, the bias gates are at VSS, the threshold divider and the ideal diode's
halves are off and the first stage's output rises to VDDH.

=========  ===========  ==============================================================
Port       Level        Function
=========  ===========  ==============================================================
IN         1.20-1.98 V  DAC output, a gate only
OUT        1.30-1.98 V  tuning pin, 0 to 25 mA
EN         VDD          high enables, low puts the follower gate at VSS
VDDH       3.0-3.6 V    supply of the amplifier and comparators, and of the pin in VDDH mode
VDD        1.62-1.98 V  supply of the pin in VDD mode, EN inverters, cascode gates
VSS        0 V
NBIAS      about 0.9 V  the core's sink reference, nfet_01v8 2/1 um diode at 30 uA
=========  ===========  ==============================================================

The cell holds the subcircuits tune_reg_enable, tune_reg_supply and tune_reg_loop. The loop
closes in tune_reg's wiring (OUT to FB), so the bench can open it at the feedback gate with the
same blocks.

The follower's threshold is negative near zero source voltage. With EN low and the pin held from
outside at 1.3 V, 1.3 to 1.5 nA flows into OUT.

Load and bench
--------------
The VTUNE_F pin was measured once on the extracted core (ladder_bpf of commit 26dff26, scratch
deck, pin driven at the filter_ac tuning of the README's results):

=========  ========  ==========  ============  ====================
corner     VTUNE_F   current     small-signal  capacitance
                                 resistance    (from 100 MHz)
=========  ========  ==========  ============  ====================
tt         1.559 V   10.1 mA     31 ohm        9.0 pF
fs_hot     1.846 V   22.6 mA     24 ohm        16.6 pF
=========  ========  ==========  ============  ====================

benches/tune_reg.sp models the pin as a resistor that draws the bench's current at its voltage and
18 pF (17 pF of pin and 1 pF of wire). That resistor is above the pin's small-signal resistance,
which leaves the follower less help. IN comes from a source behind 8 kohm of res_high_po and
0.2 pF, NBIAS from cells/bias.spice itself. The loop gain is taken by Middlebrook's double
injection at the feedback gate in eight cases: 1.93 V (VDDH mode at every corner), 1.35 V and
0.88 VDD (VDD mode, the last with the least headroom) at 25 mA and at 5 mA, and 1.93 and 1.35 V
idle. Output impedance and the settling after a step of four codes (6.08 mV) up and down to within
0.1 mV are taken in the six loaded cases, the full-load error OUT - IN at 25 mA, and the line
error at 1.93 V and 25 mA between VDDH 3.0 and 3.6 V. Each case fails the bench if its follower
runs from the other supply than its level asks for. A transient at 20 mA then steps IN from 30 mV
below the threshold to 30 mV above it for 7 us and back, and gives the largest difference between
OUT and IN from 0.2 us after each step (switch_error_mv) and the largest current back into VDD
(switch_back_ma).

Results
-------
Schematic, commit 52d4624, ``signoff sim signoff/ladder_bpf.toml tune_reg`` at each corner:

=========  ======  =========  ===========  ========  ==========  ========  =========  ========
corner     pm_deg  zout_1mhz  zout_100mhz  settle    full load   VDDH      supply     back into
                   (ohm)      (ohm)        (ns)      error (mV)  line (mV) change     VDD (mA)
                                                                           (mV)
=========  ======  =========  ===========  ========  ==========  ========  =========  ========
tt         60.4    0.63       26.8         62.1      0.24        0.20      20.6       20.3
ss_hot     59.8    2.22       41.5         240.4     0.24        0.18      32.3       15.2
ff_cold    58.1    0.26       14.6         24.1      0.23        0.24      26.0       26.0
sf_cold    66.7    0.70       25.0         80.0      0.15        0.21      18.5       17.2
fs_hot     55.2    0.71       33.8         59.8      0.25        0.02      26.6       21.6
=========  ======  =========  ===========  ========  ==========  ========  =========  ========

The worst margin is idle in every run. The worst impedance at 1 MHz and the longest settling are
in VDD mode at 0.88 VDD and 25 mA, where the follower runs in triode (crossover 7 MHz at ss_hot).
The pins of the five tuned corners carry 3 to 23 mA, and at 5 mA that case settles in 41 ns at
ss_hot. At 100 MHz the pin's impedance is that of its capacitance, which the loop no longer lowers.
The crossings of the record "Crossings" were not run: their configuration gives no vddh parameter.
At fs_hot and sf_cold some of the bench's operating points converge only through ngspice's
transient fallback (at tt and ff_cold through source stepping), which signoff notes. Each of those
cases is still held to the bench's checks: the follower's supply against its level, and OUT - IN,
at most 0.47 mV in the CI run of commit d1f33fc.

Scratch decks at tt with mismatch (the kit's mismatch switch on, seeds 1 to 20) held the ideal
diode closed at idle in VDD mode in all 20 seeds. Through the change of supply at 20 mA (seeds 1 to
6) OUT stayed within 32 mV of IN from 20 ns after each step of IN, and at most 23.5 mA flowed back
into VDD.

Single-stage error amplifier
----------------------------
The first cut had one stage, native inputs and a pfet mirror whose output drove the follower gate.
Its output sat 33 mV above IN at 1.35 V and 25 mA and 57 mV with the pin idle at tt. The native
inputs have a gm over gds of 11 to 22, so the gain was about 14, and the follower gate, 0.5 to
0.8 V from the diode's voltage, set the offset. That difference moves with VDDH, which would have
made a code's pin voltage move with VDDH. The second stage makes both input drains equal, and the
full-load error is now 0.3 to 0.4 mV.

Input headroom at sf_cold
-------------------------
With 20 um inputs and 20 um loads, at sf_cold with IN at 1.93 V the inputs ran with 36 mV across
them: the load diode sat 1.40 V below VDDH 3.0 V, and the inputs' sources only 0.37 V below IN.
The loop gain fell (crossover 5 MHz, OUT 4 to 12 mV above IN, settling 137 ns). 5 um inputs and
60 um loads raise the inputs' gate-source voltage and lower the diode's, and the error is 0.34 mV
there.
