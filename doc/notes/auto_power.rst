Power with AUTO high
====================

Failure
-------
The specification limits the power at tt to 24 mW, including the tuning pins' current. With AUTO
high the pins' current is the IP's own, so the locked row power_auto takes the power from VDD and
VDDH over autotune_im3's second two-tone window, with both pins driven by the reference, DACs and
regulators. Its first run (``signoff sim signoff/ladder_bpf.toml autotune_im3 --corner tt``,
commit efb207e, extracted core, tuning blocks as schematics) gave 54.84 mW, 0.67 mA from VDD and
16.25 mA from VDDH.

Cause
-----
The core draws about 13.4 mA on VTUNE_F and VTUNE_Q at tt. The regulators' followers ran from VDDH,
so that current was paid at 3.3 V and not at the pins' 1.56 V. Each regulator's least load of
1 mA, the error amplifiers and the reference added about 2.8 mA more from VDDH.

Any series regulator pays the pin current at its own supply. The lowest supply of the IP is VDD,
and at tt the pins' 13.4 mA with the IP's own 0.67 mA on VDD take 1.8 V x 14.1 mA = 25.4 mW before
any current of the regulators. A conversion below VDD needs a switched converter, whose flying
capacitors for 13 mA would be larger than the core, and whose switching would fall in or near the
filter's band. The row can therefore be met only by a core that draws less from its pins. With the
regulators as they are now (0.6 mA of least loads and dividers on VDD, 2.2 mW from VDDH) that is
about 10.9 mA, 19 % less than today, which the gm-C core sets through its node capacitance and the
overdrive that IM3 needs.

Attempts
--------
Each attempt was run with ``signoff sim`` on autotune_im3 (extracted core, tuning blocks as
schematics) and on the tune_reg bench at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Change
     - Power at tt
     - Other figures
   * - none (commit efb207e)
     - 54.84 mW
     - IM3 -34.43 dBc at tt
   * - 1. The follower's drain switched to VDD while IN is below 0.9 VDD, by a native switch with
       its gate at VDDH, and to VDDH above, by a pfet, with break-before-make logic
     - 31.68 mW
     - IM3 -34.42 dBc at tt, -35.20 dBc at ss_hot, -33.87 dBc at fs_hot. At a change of supply
       (scratch deck, tt, 20 mA) OUT moved by +1.17 V and -0.89 V.
   * - 2. Least load 1 mA to 0.25 mA, the 24 pF of decoupling removed, Miller capacitor 18 to
       20 um with 8 um of resistor in place of 6 um
     - 29.16 mW
     - idle margin 57.3 to 68.8 deg, IM3 -35.15 dBc at ss_hot, -33.87 dBc at fs_hot
   * - 3. Error amplifier's tail and second stage halved
     - 28.61 mW
     - margin 55.2 to 66.8 deg, IM3 -33.86 dBc (fs_hot) to -35.11 dBc, impedance at 1 MHz up to
       0.9 ohm at ss_hot outside the 0.88 VDD case

The jumps of the first attempt came from two places. Near the threshold the follower runs in triode
with its gate far above OUT, so a step of DRAIN to VDDH drove a surge into OUT, and in the
break-before-make gap the follower emptied DRAIN within a few ns. The regulator of commit 52d4624
keeps attempts 1 to 3 and replaces the two switches by an ideal diode from VDD and a follower from
VDDH whose gate ramps slowly (note "Tuning regulator"). It gives 28.79 mW at tt (14.79 mA from VDD,
0.66 mA from VDDH), IM3 of -33.86 dBc (fs_hot) to -35.08 dBc over the five corners, and OUT within
18.5 to 32.3 mV of IN through a change of supply at 20 mA.

The row stays in signoff/pending at 28.79 mW. The power at the other corners with AUTO high, which
the specification does not limit, is 41.4 mW (ss_hot), 43.2 mW (ff_cold), 41.6 mW (sf_cold) and
83.0 mW (fs_hot), because ss_hot, sf_cold and VTUNE_F at fs_hot sit above 0.9 VDD and run from
VDDH.
