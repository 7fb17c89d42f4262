Design review
=============

The plan was reviewed once, before any design work, by reading and arithmetic alone. Eight faults were found and fixed in the plan before the first circuit was written. The table gives each failing case, its severity, the fix and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain, spur and half-height rows name the cell gp_input_core, which was not a listed cell, so none of them could be judged.
     - Blocks five rows
     - gp_input_core is listed, with gp_input_switches among its schematic files, beside gp_phase_gen, gp_output_switches and gp_output_buffer. When the core is drawn it gets its layout key and loses its wire loads.
     - ``signoff run signoff/gaspath.toml``, whose spec table holds a value for each of the five rows
   * - R2
     - The model took only Ron, C and the widths, so it left out the follower and would predict about 2 dB more gain than the transistors.
     - Blocks model_gain
     - The model also takes the follower's complex gain at 450 MHz into 2 pF and the readout capacitance from an AC block run at the corner.
     - Not yet covered. The model and its bench are listed in signoff/pending.
   * - R3
     - Tuning only the NAND to zero imbalance leaves a whole inverter's rise-minus-fall in the pulse width, about 4% of the period, and the corner, threshold and gate-load terms add 1.3% at ss_cold.
     - Blocks halfheight
     - Every stage of a slice has the same rise-to-fall imbalance ratio, with an even number of stages at equal delay. Differential receivers with cross-coupled inverters switch at the clock pair's crossing. The last stage drives the switch gate in 20 ps or less at ss_cold.
     - The phases bench at tt, ss_cold and ff_hot, which prints each stage's rise-minus-fall and all eight widths; the planted fault slice_mis_sized. The crossings are not run yet.
   * - R4
     - At -6 dBm the 2 pF load needs 1.06 mA peak at 450 MHz, more than the 1 mA follower can give, and vcm = 0.30 V left too little headroom at ss_cold.
     - Blocks compression
     - vcm is 0.20 V. The follower is first built at 1 mA, and the compression bench prints its least current and the current source's least drain-source voltage. A miss moves the bias to 2 mA.
     - The compression bench at ss_cold and ff_hot
   * - R5
     - An unfiltered 10:1 mirror multiplies its reference's noise by the mirror ratio and costs about 4 dB of noise figure.
     - Blocks noise_figure
     - The mirror gate is filtered by a res_high_po and a cap_mim_m3_1.
     - The noise bench at tt, ss_cold and ff_hot, which prints each device's contribution
   * - R6
     - The noise budget left out the output switch and the current source, so it promised 6 to 8 dB where about 9.5 dB is expected.
     - Costs margin
     - The budget carries every term.
     - The noise bench's contributions at tt, ss_cold and ff_hot
   * - R7
     - .noise puts the source resistor at the corner temperature, so a 12.5 dB noise figure at ff_hot would print as 11.6 dB.
     - Hides a miss
     - The noise figure refers to a 290 K source by scaling F - 1 by T / 290.
     - tests/test_noise.py, where a 50 ohm source with a 50 ohm series resistor at 85 C reads 3.49 dB
   * - R8
     - Faults, the analog configuration and the extracted core were left out of the CPU budget, which puts a whole CI run near 100 minutes on two cores.
     - Costs margin
     - Faults aim at the phases bench and the single-sample halfheight row, and the whole CI is timed with -j 2 and -j 8.
     - The timings in README.md
