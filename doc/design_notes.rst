Design notes
============

Each failure met while building the converter is kept here with its cause and fix, in the order it was met. Figures come from ``signoff sim signoff/gaspath.toml BENCH --corner CORNER`` runs on the schematics.

Mismatch spurs of the first-cut phase generator
-----------------------------------------------

The first phase generator had minimum-size receivers and NAND gates. Its 16 mismatch samples of the converter bench at tt gave a worst spur of -32.4 dBc (the 350 MHz image, sample 3), against -63 dBc without mismatch and a limit of -32 dBc. The cause is the random threshold offset of the small receiver and NAND devices, which moves the four pulse widths apart. The receivers and NAND gates were widened for threshold matching, as the next notes describe.

Mirror noise above its share
----------------------------

With a 0.8 pF filter capacitor on the mirror gate, the mirror made 9.5% of the output noise at tt and 12.9% at ff_hot, against the 10% that the design review allows it. The 100 kohm filter resistor's own noise was the cause, because a corner of 2 MHz cuts it only about 25 times at 50 MHz. The capacitor was raised to 1.8 pF (30 um square), which leaves the mirror at 4.0% or less at every corner and lowers the noise figure by 0.3 to 0.5 dB.

Follower bias below 1 mA
------------------------

The first mirror gave 0.96 mA at tt. The reference and the current source had different finger widths, and the reference runs at 0.45 V more drain-source voltage than the current source. Both now use 6 um fingers, 21 against 2, which gives 0.99 mA at tt.

Compression probe lost on reset
-------------------------------

In the compression bench a ``save`` line placed before the ``alterparam`` and ``reset`` loop was dropped by ``reset``, so the follower current was missing from the second level on. The ``save`` now sits inside the loop. The follower current is read from the device itself, because a current worked out from v(out) and the 2 pF load differed from it by up to 1.4 mA at -6 dBm, the readout steps charging the follower's gate capacitance.

Compression at ss_cold
----------------------

With the 1 mA follower the input 1 dB compression point was -6.09 dBm at ss_cold, short of -6 dBm (-6.19 dBm with the first-cut phase generator). At -6 dBm the follower's current fell to 9 uA at the bottom of the swing while the current source kept 0.34 V, so the follower slewed into the 2 pF load rather than running out of headroom. The 2 pF load needs C times omega times V, which is 2 pi x 450 MHz x 2 pF x 0.18 V = 1.02 mA for the 0.18 V that the converter's +1 dB of gain gives at -6 dBm, so no sizing at 1 mA can hold the row with margin.

The follower therefore runs above the 1 mA that the specification describes, because the binding compression row stands over the description's bias. The bias was raised to the least value, in whole 6 um mirror fingers, that holds the 1 dB point at -5 dBm or better at both ss_cold and ff_hot, with the follower widened in proportion so that its overdrive stays that of 200 um at 1 mA. The trials below are from ``signoff sim signoff/gaspath.toml compression`` at each corner, on the schematics with the first-cut wire loads removed, and the power is that of the converter bench at tt.

.. list-table::
   :header-rows: 1

   * - Bias at tt
     - Follower, current source
     - 1 dB point, ss_cold
     - 1 dB point, ff_hot
     - Power at tt
   * - 0.99 mA
     - 200 um, 21 fingers
     - -6.10 dBm
     - -4.60 dBm
     - 10.99 mW
   * - 1.51 mA
     - 300 um, 32 fingers
     - -3.19 dBm
     - -1.72 dBm
     - 11.93 mW
   * - 1.28 mA
     - 250 um, 27 fingers
     - -4.35 dBm
     - -2.88 dBm
     - 11.50 mW
   * - 1.18 mA
     - 240 um, 25 fingers
     - -4.88 dBm
     - -3.48 dBm
     - 11.33 mW
   * - 1.14 mA
     - 230 um, 24 fingers
     - -5.19 dBm
     - -3.70 dBm
     - 11.25 mW

1.18 mA (25 fingers against the reference's 2) was kept. At 1.27 mA and above, the ff_hot point lay above the bench's highest level of -3 dBm, so the post found no 1 dB point and those ff_hot figures came from a copy of the bench swept to +2 dBm. The bench now sweeps to 0 dBm for the same reason. At the crossing ss, 1.7 V, -20 C with the passives low, 1.18 mA gives -5.16 dBm, inside the -6 dBm row but outside the -5 dBm aim.

Phase generator pulse width
---------------------------

The first phase generator made every input phase 1.99% of the period too wide at tt (1.11% at ss_cold, 1.27% at ff_hot). Its NAND had a rise-to-fall ratio of 1.56 against 1.0 to 1.15 for the inverters, and the receiver's own imbalance was 14.5 ps.

The cross-coupled pair does not null the receiver's imbalance. Even at full strength it left 5.8 ps at tt, 15.8 ps at ss_cold and -0.2 ps at ff_hot. The receiver therefore counts as a fifth stage, and five stages at equal delay cannot cancel. The chain now gives every stage the same rise-to-fall ratio with unequal delays: the NAND and the second inverter are slow, and the receiver, the first and the last inverter are fast, so that the sum of the slow delays equals the sum of the fast ones and the alternating sum of the imbalances stays near zero as the N to P strength moves with the corner. With equal ratios but unbalanced delays the error was 0.06%, 0.60% and 0.38% at the three corners. Balanced, it is 0.04%, 0.07% and 0.05%, with a worst of 0.205% over 32 mismatch samples at tt.

The NAND's stack drifted on its own at ff_hot, with a ratio of 1.46 against 0.99 for the inverters. Making the b device wider than the a device fixed it, so that the stack falls like one device at every corner. The b-side PMOS width (16.6 um) centres the error at tt.

Gate edge at ss_cold
--------------------

The last stage switches the switch gate in 26.2 ps (rise) and 19.6 ps (fall) at ss_cold, against the 20 ps that the plan allows. The last stage's own drain and overlap capacitance grows with its size, so larger sizes gain little. A 24/60 um last stage gave 22.2 and 16.7 ps for 13.1 mW in the phases bench, against 11.5 mW now. Because the width rows are met with margin, the smaller stage was kept to save power.

Phase generator power
---------------------

The matched phase generators draw about 11.5 mW at tt in the phases bench (7.2 mW in the input group, of which the receivers take 1.9 mW, and about 2 mW in the output group), against 2 mW in the plan's budget. The receivers and NAND devices are wide for threshold matching, and the stages are balanced in delay rather than scaled at the smallest fanout. This leaves little margin under the 14 mW power row once the follower moves to 2 mA.

Phases at the crossings
-----------------------

The phases bench was first run by hand at three crossings. It gave -0.257% at ss, 1.7 V and 85 C, 0.046% at ff, 1.7 V and 85 C, and -0.397% at ff, 1.9 V and -20 C, the last outside the 0.2% systematic budget because the NAND and the last stage shift their ratios differently with temperature. Removing the first-cut wire loads from the drawn cells moved these to -0.138%, 0.045% and -0.309%.

Each of 14 sizes of the slice was stepped by 25% at all six corners and crossings. Only the NAND's a device moved the ff, -20 C case much more than the others, so it was widened (7 to 8.75 um) and paired with sizes that move every corner together: the NAND's a-side PMOS (1 to 2 um), which widens the pulse most at ss, 85 C, the b-side PMOS (16.6 to 18.3 um), which centres the error, and the last stage's PMOS (40 to 35 um), whose ratio now matches the inverters'. On the schematics this gave 0.065% at tt, 0.071% at ss_cold, 0.067% at ff_hot and -0.075% to +0.071% at the five crossings, with a worst of 0.354% over 32 mismatch samples (ss, -20 C, passives low). The converter's power at tt rose by 0.04 mW. The crossings table, doc/crossings.rst, is made by ``make crossings`` on the drawn cells.
