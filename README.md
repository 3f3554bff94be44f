# issladderfilter

issladderfilter is a 50 MHz, 5 MHz-wide sixth-order Butterworth bandpass filter for SKY130, used as
the anti-alias stage in front of an undersampling ADC. It is a fully differential gm-C leapfrog
ladder of three equal gyrator resonators built from Nauta inverter transconductors, with Hughes
feed-forward compensation of the integrators' Cgd. Two supply-like pins tune it: VTUNE_F sets the
transconductance of every integrator and unit, and VTUNE_Q sets the loss of every resonator node.
A Dishal test mode shorts resonators B and C and reads resonator A's amplitude out through a
full-wave detector as a DC level.

## Block diagram

```
            +---------+      +---------+      +---------+
INP/INN --->| 2 units |--->  |  res A  |<---->|  res B  |<---->|  res C  |---> OUTP/OUTN
  (2 pF,    +---------+      | X1 | X2 |      | X1 | X2 |      | X1 | X2 |     (C.X1)
   20 kohm)                  +---------+      +---------+      +---------+
                              term 2u          couplings:       term 2u
                              detector         1 unit in,       dummy detector
                              switch (off)     2 units out      switch SHORT_C
                                               switch SHORT_B
bias: NBIAS (follower sinks), VCM (replica inverter on VTUNE_F)
```

Each resonator is two `nauta_ota` integrators in a loop with a floating MIM pair on each node.
Every inverter is the one-finger `finger` cell (nfet_01v8_lvt 0.84 um, pfet_01v8_lvt 1.40 um,
L = 0.35 um), so every coupling and termination ratio is a finger count. An integrator is
20 fingers a side, a unit one finger a side.

## Ports

| pin | direction | range | function |
|---|---|---|---|
| INP, INN | input | AC coupled | differential input, 100 mV peak per tone |
| OUTP, OUTN | output | C.X1 | differential output, 100 fF per side |
| VDD | supply | 1.62 to 1.98 V | followers, bias, switches, detector |
| VTUNE_F | supply | 1.30 to 1.98 V | frequency tuning |
| VTUNE_Q | supply | 1.30 to 1.98 V | Q tuning, any value against VTUNE_F |
| VSS | ground | 0 V | |
| SHORT_B, SHORT_C | input | VDD levels | test mode: short resonator B, resonator C |
| DETP, DETN | output | DC | detector level and its reference |

VTUNE_Q has no rule against VTUNE_F: the pin_grid bench steps both pins over the whole square of
their ranges at every corner and finds no common-mode latch.

## Tuning

Every bench tunes the filter before it measures, with the first step of Dishal's method. With B and
C shorted, VTUNE_F is bisected (12 steps over 1.10 to 2.10 V) until resonator A peaks at 50 MHz.
The shorts are then released and VTUNE_Q - VTUNE_F is bisected (10 steps over -0.20 to +0.20 V)
until the filter's gain at 50 MHz, from the input units' gates to the output, is -6.02 dB. Both
steps run twice. Every trial starts its operating point from a latched common mode and checks every
node's common mode against VCM. A negative group delay counts as too little loss, and the final
setting must show a positive group delay for A alone and for the filter. The search is
benches/tune.inc, included by every filter bench.

## Results

RESULTS_TABLE

## Use

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | the main job: filter_ac and filter_tran at the typical corner through `signoff sim`, and the response as build/response.png |
| `make check` | the project's tests, `signoff run` on every configuration in signoff/, then the open items of signoff/pending |

`.ci/run` installs what these use and calls `make check`.

The project needs `signoff`, the sign-off command of this workplace, on the PATH. It judges the
benches against the locked limits in signoff/ladder_bpf.limits.toml. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is not a sign-off.

Python 3 with numpy, scipy, matplotlib and pytest runs the measurement scripts (measure/) and the
plots. ngspice 45 and the sky130A PDK under PDK_ROOT run the benches.
