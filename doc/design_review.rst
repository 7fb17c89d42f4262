Design review
=============

The plan was reviewed before any design work, by reading and arithmetic alone. Eight faults were found and fixed in the plan before the first circuit was written. The table gives each failing case, its severity, the fix and the run or test that now covers it.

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
     - The model bench at tt, ss_cold and ff_hot (model_gain, 0.24 to 0.26 dB), and the test in tests/test_model.py in which half the follower's gain moves the model's gain by -6.02 dB
   * - R3
     - Tuning only the NAND to zero imbalance leaves a whole inverter's rise-minus-fall in the pulse width, about 4% of the period, and the corner, threshold and gate-load terms add 1.3% at ss_cold.
     - Blocks halfheight
     - Every stage from the receiver to the switch gate has the same rise-to-fall ratio. The receiver counts as a stage, because its cross-coupled pair does not null its own imbalance, so the slice has five stages. The slow stages (the NAND and the second inverter) are sized so that their delays add up to those of the fast ones (the receiver, the first and the last inverter), which keeps the alternating sum of the imbalances near zero as the N to P strength moves. The last stage was planned to drive the switch gate in 20 ps at ss_cold and does it in about 26 ps, which the width rows tolerate.
     - The phases bench at tt, ss_cold and ff_hot on the drawn cells, which prints each stage's rise-minus-fall and all eight widths; ``make crossings`` and doc/crossings.rst; the planted fault slice_mis_sized
   * - R4
     - At -6 dBm the 2 pF load needs 1.06 mA peak at 450 MHz, more than the 1 mA follower can give, and vcm = 0.30 V left too little headroom at ss_cold.
     - Blocks compression
     - vcm is 0.20 V. The follower was first built at 1 mA, and the compression bench prints its least current and the current source's least drain-source voltage. It missed at -6.09 dBm, so the bias was raised to 1.18 mA, the least that holds -5 dBm at ss_cold and ff_hot (R9).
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

Review of the first landing
---------------------------

The first converter was reviewed again once it worked on its schematics: its netlists and converter waveforms were read and the whole CI was rerun in a fresh clone. The plan was then revised for the follower bias, the crossings, the layout, the model bench and the faults, and the revision was read against the specification and the landed circuits. Each finding below was fixed in the plan, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The phases bench gave -0.40% at ff, 1.9 V, -20 C and -0.257% at ss, 1.7 V, 85 C, where four mismatch samples already reached 0.454%, so 32 samples would likely pass 0.5%.
     - Likely blocks halfheight at the crossings
     - The temperature drift of the NAND's and the last stage's ratios is mended until the systematic error is within 0.2% at every crossing, and the phases bench runs 32 samples at each crossing.
     - ``make crossings`` and its table, doc/crossings.rst
   * - F2
     - The switch gate rises to 1.93 V at tt for a moment before each falling edge, the last stage's input coupling through its own gate-drain overlap, and near 2.05 V at ff_hot.
     - Costs margin on device rating
     - The phases bench prints each gate's highest and lowest voltage, and the design notes compare them with the kit's 1.8 V rating. No row is added.
     - The phases bench at ff_hot (figures gate_max_v and gate_min_v); tests/test_phases.py
   * - F3
     - The R3 row above described an even number of stages at equal delay, which is not the rule that was built.
     - Misleads the reader
     - The R3 row describes the five-stage rule with balanced slow and fast stages.
     - This table
   * - F4
     - The noise deck lived in a Python string, where a reader of benches/ would not find it.
     - Misleads the reader
     - The deck is benches/noise.sp, and the command fills in the header and netlist paths.
     - The noise bench; tests/test_noise.py
   * - R9
     - A 2 mA follower and mirror draw 3.78 mW, which leaves 0.7 mW under the 14 mW row for all the drawn clock wiring.
     - May block power
     - The bias is tried first at 1.5 mA and set only once power is measured on the extracted core, within 13 mW.
     - The compression bench at ss_cold and ff_hot; the power row on the extracted core
   * - R10
     - Once the generator is drawn, the slice fault patches only the schematic, so LVS compares the patched schematic with an unpatched GDS and fails, which is a crash and no catch.
     - Blocks the fault check
     - The layout script reads every device's w, l and nf from spice/, and the fault rebuilds the layout. The nets that the phases bench reads are labelled in the drawn top cells.
     - The fault slice_mis_sized, caught by halfheight on the extracted cells
   * - R11
     - After extraction the noise bench grouped devices by schematic names, so the flat, renumbered input switches and resistors would print 0% while their share moved into other_pct.
     - Hides a miss
     - Devices are grouped by the nets on their terminals, read from the netlist, and a group that matches no device or no noise contribution fails the run.
     - tests/test_noise.py and tests/test_netlist.py on tests/cases/renumbered_cells.spice
   * - R12
     - Capacitance-only extraction cannot see route resistance, so a wrap-around branch of a few fF or a long li1 branch would not be caught.
     - Hides a miss
     - Clock and gate nets run on metal1 and above, with li1 and poly only as device stubs, and the layout fault adds enough capacitance to one receiver branch to move its phases past 0.5%.
     - The fault long_receiver_branch, caught by core_halfheight
   * - R13
     - An output switch at half size delays the readout steps by about 11 ps at ss_cold, which moves the spurs only to about -46 dBc.
     - Blocks the fault check
     - The circuit fault drops a digit (1.8 um for 18 um then, 3.6 um for 36 um since the output switches were widened, in one finger because fingers of 0.3 um do not simulate), and the model is given each output path's readout settling.
     - The fault readout_switch_digit, caught by spurs at every corner (-29.6 dBc at tt), with the model bench's predicted spur moving from -58.7 to -28.7 dBc at tt; the readout-settling test in tests/test_model.py

Review of the drawn core and the plan for margins
-------------------------------------------------

The landed design with its input core drawn was read again (netlists, layout script, GDS and extraction, gate, follower and supply waveforms, and the model against transistor runs outside its own tests), and the plan for margins, the whole converter drawn and the I/Q variant was reviewed by a reader who had no part in it. F5 to F12 come from the first reading and R14 to R18 from the second.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F5
     - The rf pin reached the switches through a 0.8 um met4 run and one via3, about 8 ohm that the capacitance-only extraction cannot see and that adds about 0.2 dB of noise figure.
     - Hides a miss on noise_figure
     - The rf feed and the path trunks are wide met3, met4 and met5 with via arrays. The layout script counts each route from the drawn widths and via counts with the kit's sheet and via values, prints it and stops above 0.5 ohm. The worst is 0.30 ohm from the rf pin and 0.39 ohm, current-weighted, from a switch to its units.
     - ``make layout``, whose printout is in the README
   * - F6
     - The core had no decoupling, and a supply lead of a few nH moved one input phase's width from 0.03% to 0.86%.
     - Hides a miss on halfheight
     - 59 pF of nfet_01v8 decoupling (gp_decap) sits under the generator in schematic and layout, a ptap ring separates the generator from the switches and capacitors, and the phases_supply bench puts 1 nH and 0.5 ohm in each rail.
     - The project row halfheight_supply at every corner; ``make decap``; a converter run at tt behind the same leads, in the design notes
   * - F7
     - The switch gates reach 2.03 V at ff_hot, above the supply and the devices' 1.8 V rating, each cycle.
     - Costs margin on device life
     - The project row gate_peak holds the gates within 1.95 V at every corner. The lighter slice brought the peak to 1.996 V, and three recorded attempts show that the rest needs a slower end edge than the gate edge, power and width budgets allow, so the row stands in signoff/pending with out_of_reach.
     - The phases bench at ff_hot (gate_max_v); the design notes on the switch gate peak
   * - F8
     - The generators drew 11.1 of 13.4 mW, with a buffer that tapered the wrong way.
     - Costs the power margin
     - The slice is sized back from the switch gate. The input generator draws 7.26 mW, above the 6.5 mW budget, because smaller receivers and NANDs broke the mismatch row at ss_cold; the output generator draws 2.08 mW with switches twice as wide, and the converter 12.69 mW at tt.
     - The converter's power_mw at tt; the block split in the design notes
   * - F9
     - The noise figure read 11.49 dB at ff_hot through a model gain 0.24 to 0.30 dB high, with F5's rf resistance unseen, so its margin was near zero.
     - Hides a miss on noise_figure
     - The model shares charge at each read (R14), F5 is mended, and the output side is quieter: a 560 um follower at 1.7 mA and 36 um output switches.
     - The noise bench at the three corners with its contributions; the stretch row, still missed at ff_hot
   * - F10
     - At -5 dBm and ss_cold the 1.18 mA follower slewed, and the ibias pin left 0.39 V to the bench's sink.
     - Costs margin
     - The follower runs at 1.7 mA, which moves the 1 dB point to about -2 dBm at ss_cold, and the datasheet gives the ibias pin's compliance at each corner and a two-tone intercept.
     - The compression bench at ss_cold and ff_hot; ``make sweep-pins`` and ``make sweep-iip3`` with their tables
   * - F11
     - The converter post had its tones fixed for 1.45 GHz, so a bench at 1.4625 GHz printed a gain of -112 dB with no error.
     - Hides a miss
     - The deck writes the f1, f2 and fin of its run beside its record, the post builds every tone from them, and it stops when the strongest tone is not the planned wanted tone.
     - tests/test_converter.py and tests/test_plan.py, with a second input frequency and garbled plans
   * - F12
     - The layout script has grown into a generator library of about 1,400 lines.
     - Costs every later drawing
     - None yet. The script is split into a device module, one netlist reader and one script per cell before the rest of the converter is drawn.
     - The split of the layout code, which must leave both cells' DRC, LVS and extracted figures unchanged
   * - R14
     - The model left out the charge that each read shares between the readout node and the path, which a wider follower makes larger.
     - Costs margin on model_gain and the stretch row
     - The model shares charge a = Cro / (C + Cro) at each read against the refresh through Rs + Ron, and the readout node is held within 0.25 pF, follower included.
     - The model bench at three corners (model_gain within 0.08 dB); the known answer of -1.12 dB at a = 0.1 in tests/test_model.py
   * - R15
     - Shrinking the two buffer inverters alone cannot bring the input generator to 5.5 mW.
     - Costs margin
     - The budget was 6.5 mW with a little taken from the receivers and the NAND. Taking more than about a quarter from them raised the random width error beyond the mismatch rows at ss_cold, so the input generator stands at 7.26 mW and the follower was held at 1.7 mA to keep the total within 12.7 mW.
     - The converter's power at tt; the attempts in the design notes
   * - R16
     - The random width budget did not close with the systematic one, and mismatch was judged at tt alone.
     - Hides a miss
     - The project row halfheight_mismatch_corners runs 16 samples at ss_cold and ff_hot (0.458% at worst), and the crossings run 32 samples each on the drawing, where two crossings miss (signoff/pending).
     - That row in CI; ``make crossings`` and doc/crossings.rst
   * - R17
     - A lighter cell for the output group alone would leave the locked generator row judging a schematic.
     - Hides a miss
     - One drawn cell serves both groups.
     - ``signoff run signoff/gp_phase_gen.toml``, whose bench runs the extracted gp_phase_gen
   * - R18
     - Sixty CPU minutes would miss the 30-minute aim on two cores.
     - Costs margin
     - The noise bench refers its output side through the model, and the whole CI is timed with two jobs. It is not met: the whole CI takes 42 min 28 s with two jobs and 75 to 80 CPU minutes, because a converter run takes 1.7 times as long on the hardened core and the project's rows add 35 phases-length runs. It stands in signoff/pending.
     - The CPU table in README.md

Review of the margins stage
---------------------------

The converter with its margins in place was read again: the whole CI in a fresh clone, the phases bench at every combination of 1.7 and 1.9 V with -20 and 85 C at ss and ff, a stage-by-stage decomposition of phase 0, each slice device's contribution to the width sigma, 64 mismatch samples at ss_cold, the power by block, and the route and decoupling resistances by a mesh solver on the GDS. F13 to F20 come from that reading, and R21 and R23 from a second reader of the plan that followed. F21 comes from a later reading of the datasheet against converter runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F13
     - The slice solved at tt, ss_cold and ff_hot gave 0.62% at ss, 1.7 V, 85 C and 0.94% at ff, 1.7 V, -20 C, with every one of 16 mismatch samples over 0.5% at the first.
     - Blocks halfheight inside the specification's range
     - Receivers near the first drawn size, whose rise-minus-fall scales with process like the slice's, and every size solved over tt and the eight crossings on the drawing, with the i clock pair loaded to match the q pair. The worst phase lies within -0.10 to +0.13% at the nine points. Each stage's own term still moves by up to 12 ps, so the rule that each stays within a few ps is not met (design notes, slice over every crossing).
     - The project rows halfheight_crossings (eight crossings) and halfheight_mismatch_ss_hot and halfheight_mismatch_ff_cold (16 samples each); ``make crossings`` and doc/crossings.rst
   * - F14
     - The width sigma at ss_cold was 0.145 to 0.185% against 0.11%, with the second inverter, the NAND and the first inverter holding nine tenths of the variance.
     - Hides a miss at ss_cold
     - Device area placed by the contribution table. The sigma came down to 0.122% at ss_cold and 0.109% at ss, 1.7 V, 85 C (doc/tables/contributions.csv), still above 0.11% at ss_cold after three recorded sizings; it stands in signoff/pending with its best figure.
     - ``make contributions`` and doc/tables/contributions.csv; the mismatch rows at ss_cold and at the two worst crossings
   * - F15
     - The 6.5 mW generator budget and the 35 ps gate edge made the middle stages slow and mismatch-sensitive.
     - Costs the main figure's margin
     - Neither budget stands. The width rows came first, the converter draws 13.47 mW at tt with the follower at 1.36 mA, and the gate edge is 47 ps rising at ss_cold, with the trade in the design notes.
     - The converter's power_mw at tt; compression at ss_cold
   * - F16
     - The route resistances stop at met2; to the diffusion contacts the rf side reaches about 1 ohm.
     - Hides a miss on the 0.5 ohm budget
     - None yet. It is layout work of the next stage, which draws the whole converter.
     - Not covered yet
   * - F17
     - The decoupling block joins the generator through about 1.6 ohm of metal.
     - Costs margin on the supply rows
     - None yet; next stage's layout work.
     - halfheight_supply and spurs_supply hold with it as drawn
   * - F18
     - One gate wire runs under the rf feed, which enters the bar at one end, and the q clock was heavier than the others.
     - Costs margin on spurs
     - The i pair's folds now load i and ib to match q. The feed and the gate wire are the next stage's layout work.
     - halfheight_crossings (phase-to-phase spread within 0.04% at every crossing)
   * - F19
     - The ptap ring is contacted on one side only.
     - Costs margin on substrate coupling
     - None yet; next stage's layout work.
     - Not covered yet
   * - F20
     - The CI time row was measured with two CI runs sharing the machine.
     - A measurement fault
     - The README's CPU table comes from one fresh-clone CI run alone on the 8-core machine, against the aim of 30 minutes of wall time.
     - The CPU table in README.md
   * - R21
     - The width, mismatch and power targets contradicted each other.
     - Blocks the stage's done condition
     - One budget per sampled point, the converter within 13.5 mW at tt and the follower at no less than 1.3 mA. The systematic error is within 0.15% at every crossing; the sigma target of 0.11% is missed at ss_cold.
     - doc/tables/contributions.csv; the crossing mismatch rows; power_mw at tt; compression at ss_cold
   * - R23
     - The phases post averaged each phase over its pulses, so a width that moves from pulse to pulse passed.
     - Hides a miss
     - The post judges every pulse and prints each phase's worst, and the project row spurs_supply holds the converter's spurs behind 1 nH and 0.5 ohm leads on a 40 ns record.
     - The known answer of pulses alternating 25.6 and 24.4% (0.6%) in tests/test_phases.py; spurs_supply at every corner
   * - F21
     - The datasheet asked for no equal rise and fall at the clock pins, which every width needs, and gave no settling time for the follower's bias.
     - Misleads the user
     - Both conditions are in the datasheet.
     - Documents only, no run
