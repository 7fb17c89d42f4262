Design notes
============

Each failure met while building the converter is kept here with its cause and fix, in the order it was met. Figures come from ``signoff sim CONFIGURATION BENCH --corner CORNER`` runs, and each note says whether they were taken on the schematics or with gp_input_core and gp_phase_gen extracted from their layout.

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

With the core and generators extracted, the CI run of the commit that draws the core gives -4.76 dBm at ss_cold and -3.40 dBm at ff_hot. The plan expected about -3 dBm from a 1.5 mA follower. The lower figure follows from setting the least bias that holds -5 dBm, which also keeps 0.4 mW that the power budget no longer has.

Phase generator pulse width
---------------------------

The first phase generator made every input phase 1.99% of the period too wide at tt (1.11% at ss_cold, 1.27% at ff_hot). Its NAND had a rise-to-fall ratio of 1.56 against 1.0 to 1.15 for the inverters, and the receiver's own imbalance was 14.5 ps.

The cross-coupled pair does not null the receiver's imbalance. Even at full strength it left 5.8 ps at tt, 15.8 ps at ss_cold and -0.2 ps at ff_hot. The receiver therefore counts as a fifth stage, and five stages at equal delay cannot cancel. The chain now gives every stage the same rise-to-fall ratio with unequal delays: the NAND and the second inverter are slow, and the receiver, the first and the last inverter are fast, so that the sum of the slow delays equals the sum of the fast ones and the alternating sum of the imbalances stays near zero as the N to P strength moves with the corner. With equal ratios but unbalanced delays the error was 0.06%, 0.60% and 0.38% at the three corners. Balanced, it is 0.04%, 0.07% and 0.05%, with a worst of 0.205% over 32 mismatch samples at tt.

The NAND's stack drifted on its own at ff_hot, with a ratio of 1.46 against 0.99 for the inverters. Making the b device wider than the a device fixed it, so that the stack falls like one device at every corner. The b-side PMOS width (16.6 um) centres the error at tt.

Gate edge at ss_cold
--------------------

The last stage switches the switch gate in 26.2 ps (rise) and 19.6 ps (fall) at ss_cold, against the 20 ps that the plan allows. The last stage's own drain and overlap capacitance grows with its size, so larger sizes gain little. A 24/60 um last stage gave 22.2 and 16.7 ps for 13.1 mW in the phases bench, against 11.5 mW now. Because the width rows are met with margin, the smaller stage was kept to save power.

On the drawn cells the phases bench gives 32.1 ps (rise) and 22.1 ps (fall) at ss_cold and 27.6 and 20.0 ps at tt, because the extracted wiring adds about 16 fF to each phase net. The width rows are still met, so the stage was not enlarged, which would cost power that the budget no longer has.

Phase generator power
---------------------

The matched phase generators draw about 11.5 mW at tt in the phases bench (7.2 mW in the input group, of which the receivers take 1.9 mW, and about 2 mW in the output group), against 2 mW in the plan's budget. The receivers and NAND devices are wide for threshold matching, and the stages are balanced in delay rather than scaled at the smallest fanout. This leaves little margin under the 14 mW power row once the follower moves to 2 mA.

Phases at the crossings
-----------------------

The phases bench was first run by hand at three crossings. It gave -0.257% at ss, 1.7 V and 85 C, 0.046% at ff, 1.7 V and 85 C, and -0.397% at ff, 1.9 V and -20 C, the last outside the 0.2% systematic budget because the NAND and the last stage shift their ratios differently with temperature. Removing the first-cut wire loads from the drawn cells moved these to -0.138%, 0.045% and -0.309%.

Each of 14 sizes of the slice was stepped by 25% at all six corners and crossings. Only the NAND's a device moved the ff, -20 C case much more than the others, so it was widened (7 to 8.75 um) and paired with sizes that move every corner together: the NAND's a-side PMOS (1 to 2 um), which widens the pulse most at ss, 85 C, the b-side PMOS (16.6 to 18.3 um), which centres the error, and the last stage's PMOS (40 to 35 um), whose ratio now matches the inverters'. On the schematics this gave 0.065% at tt, 0.071% at ss_cold, 0.067% at ff_hot and -0.075% to +0.071% at the five crossings, with a worst of 0.354% over 32 mismatch samples (ss, -20 C, passives low). The converter's power at tt rose by 0.04 mW. The crossings table, doc/crossings.rst, is made by ``make crossings`` on the drawn cells.

I and Q skew in the drawn generator
-----------------------------------

The first drawn core gave width errors of -0.085%, -0.259%, -0.073% and -0.280% for ph0 to ph3 at tt in the core bench, where the schematic had the four phases within 0.001% of each other. Phases 1 and 3 start on a Q edge and end on an I edge, so the 0.19% split between the odd and even phases meant that the Q receiver's edges arrived about 0.6 ps after the I receiver's. The extraction showed why. The qp and qn inputs ran over the I receiver and carried 6.3 and 6.7 fF against 3.8 and 5.3 fF on ip and in, and the two Q outputs coupled to each other by 1.84 fF against 0.83 fF between i and ib. Coupling between two nets that swing in opposite directions counts about twice, and each fF on a receiver output moves its edges by about 0.25 ps.

Both receivers are now one cell placed by translation, stacked about the centre of the slice column, with all four inputs on met3 straight from the cell's left edge. The far Q trunk crosses the other clocks' stubs on a met4 bridge, its partner has a bridge of the same length, and a vss met2 shield runs between the q and qb tracks where both run. A 16 um fold of extra met2 on ib, the lightest clock after these changes, evens ph0 against ph2. The split fell to 0.133% at tt, 0.167% at ss_cold and 0.113% at ff_hot. The rest comes from q's stubs crossing the qb track, which the present lane order cannot avoid.

Noise bench without the output generator
----------------------------------------

With the core extracted, the noise bench stopped with "xdut.xgen2: no subcircuit or kit device named gp_phase_gen". The schematic core had carried gp_phase_gen into the bench's netlist for the output group too, but the flat extracted core does not, and the bench did not list gp_phase_gen among its cells. The netlist reader stopped the run before ngspice did. The bench now lists gp_phase_gen.

Narrow phases on the drawn cells
--------------------------------

The slice was centred on schematics without wire loads. Extraction put about 24 fF on each receiver output and about 16 fF on each phase net, mostly on the fast stages of the alternating sum (the receiver and the last inverter), so all four input phases of the extracted core came out narrow: the mean of the four was -0.176% at tt, -0.401% at ss_cold and -0.073% at ff_hot, and the worst phase at ss_cold was -0.503%, past the 0.5% row. Three attempts were run on the drawn cells at the three corners and the five crossings.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - ss, 85 C
     - ff, 1.7 V, 85 C
     - ff, -20 C
   * - Sizes before
     - -0.176
     - -0.401
     - -0.073
     - -0.447
     - -0.181
     - -0.178
   * - Second inverter at 7.5 and 16.8 um
     - -0.067
     - -0.080
     - +0.044
     - -0.382
     - -0.005
     - -0.488
   * - NAND b device at 10.2 um
     - +0.116
     - -0.028
     - +0.053
     - -0.017
     - -0.024
     - +0.004
   * - NAND b device at 10 um (kept)
     - +0.073
     - -0.087
     - -0.004
     - -0.079
     - -0.093
     - -0.035

The figures are the mean width error of the four input phases in percent of the period, from the core bench and the crossings configuration. A smaller second inverter centred the sign-off corners but slowed the edge into the last stage and pushed ff, -20 C to -0.488%. This shows that ss_cold and ff_hot alone cannot judge a change to the slice. The NAND's b device was the only size that moved all six conditions the same way. At 10 um its quicker fall raises the NAND's imbalance by about 1 ps at tt, which offsets what the wiring adds to the receiver and the last stage, and leaves the NAND's mean delay at 33.5 ps. The NAND's rise-to-fall ratio is now about 1.19 at tt against 1.13 to 1.15 for the inverters. The change costs 0.07 mW.

Power above the budget
----------------------

The plan allowed 13 mW at tt with the extracted core and the raised follower bias. The converter bench gives 13.39 mW (13.32 mW before the NAND change), within the 14 mW row but above that budget. The drawn wiring adds about 2 mW to the schematic's 11.3 mW, mostly the 24 fF on each of the four 1.5 GHz receiver outputs, the 16 fF on each phase net and the extracted generator of the output group. No follower bias meets both the budget and the compression row: 1 mA would bring the power to about 13.1 mW and leaves the 1 dB point at -6.09 dBm at ss_cold. The bias stays at 1.18 mA, because the binding compression row stands over a budget. A lower-power generator would need smaller receivers and NAND devices, and so a new mismatch budget, which was not attempted.

Bench time on the extraction
----------------------------

Magic extracts every transistor finger as its own device, which took the converter bench at tt from 52 s of CPU time on the schematics to 360 s, and the compression bench from 73 s to 559 s. A whole CI run would then have needed about 160 CPU minutes, near 85 minutes of wall time on a 2-core machine. The device evaluation was most of it, with 2,421 time points in 10 ns either way. The benches now simulate Magic's extraction with the parallel fingers merged into one device each (``python3 -m gaspath.fingers``, run by ``make layout``), with w, nf and the junction areas and perimeters summed and every capacitor kept. signoff checks that this netlist matches the schematic. The core bench moved by at most 0.012% of the period between the two netlists at tt, ss_cold and ff_hot, and a 10 ns converter run went from 19.5 s to 5.7 s. The crossings table in doc/crossings.rst was made just before this change, on the unmerged extraction of the same layout and sizes.

Switch gate above the supply
----------------------------

The phases bench prints each switch gate's highest and lowest voltage. In the CI run of the commit that draws the core, the gates reach 1.94 V at tt, 1.86 V at ss_cold and 2.03 V at ff_hot, and fall to -0.13 V at worst (ss_cold). The overshoot lasts a few picoseconds before each falling edge and comes from the last stage's input coupling through its own gate-drain overlap. At ff_hot it is 0.13 V above the 1.9 V supply and 0.23 V above the kit's 1.8 V device rating. No row covers device stress, so this is recorded and not mended. A series resistor or a slower last stage would lower it at the cost of gate edge time, which the width rows at ss_cold already spend.

Stale device outline in the layout script
-----------------------------------------

The layout script's MOSFET drawing returned its outline from the cell's bounding box before the layout was updated, so a 3 um finger reported (0, 0; 3, 3) in place of (-0.125, -0.46; 3.295, 3.18). The generator placed nothing from it, but the switch bank did. The outline is now taken after ``layout.update()``, and gp_phase_gen stayed DRC and LVS clean.

Crossing mismatch at one corner only
------------------------------------

The first ``make crossings`` ran ``signoff sim`` with ``--samples 32`` and no ``--corner``, and the 32 samples then ran at the first crossing alone, which the table generator reported as missed samples at the others. The target now names all five crossings with ``--corner``.

Noise figure with the model's folding
-------------------------------------

Until the model existed, the noise bench multiplied the on-state path's whole noise factor by the ideal folding factor pi^2/8 (0.91 dB), which gave 10.1 dB at ff_hot. That factor is right only for the source and the input switches. The output switch, the follower and its current source sit behind both commutators, so they must be referred to the input through the converter's gain to the readout node, which is 2.5 to 2.8 dB below the on-state path's at 50 MHz (the sinc-squared of the two commutators and the kernel's narrower bandwidth D f_RC). The noise bench now takes the folding of the source and input switches (1.45 to 1.65 dB) and this conversion loss from the model at the corner, with the corner's Ron and C of path 0 from an ac run in the same deck and sharp, matched phases, which fold the most. The noise figure rose to 10.16 dB at tt, 9.19 dB at ss_cold and 11.49 dB at ff_hot (``signoff sim signoff/gaspath.toml noise``, extracted core), within the 12 dB row by 0.5 dB at ff_hot. The follower and its current source make 51 to 60% of the on-state path's noise.

The readout switch fault's width
--------------------------------

The readout switch fault was first written as the dropped digit alone, w=1.8 with nf=6. Six fingers of 0.3 um lie below the smallest nfet_01v8_lvt width, the kit's models have no bin for them, and ngspice stopped at every corner ("could not find a valid modelname"). The spurs row then failed because it had no value, which shows nothing about the circuit. The patch now gives the switch 1.8 um in one finger. Its Ron is 468 ohm at tt against 46 ohm, and the readout settles in 55 ps on that path against 5.5 ps (model bench, tt). The converter bench then gives -29.6, -30.0 and -29.0 dBc at tt, ss_cold and ff_hot, and the model predicts -28.7 dBc at tt.

Tones far from the baseband in the model
----------------------------------------

The model's kernel is the slow-loop approximation of the switched RC, which gives each path a low-pass of bandwidth D f_RC at every frequency. It is close at the baseband, where the gain is within 0.27 dB of the transistors at every corner, but it overstates the path's content far from it. The even tone at 750 MHz comes through the input's second harmonic with the path at 1.55 GHz, and the model puts it at -29.6 dBc against -35.8 dBc on transistors at tt. The image and harmonic spurs that the specification limits come from the baseband and are within 1 to 4 dB of the transistors, so the model is kept as the paper gives it.

Spur tones on clock harmonics
-----------------------------

The first transistor point of the input frequency sweep was at 1.40 GHz, where the baseband is 100 MHz. Every spur tone (m f2 plus or minus 100 MHz) then falls on a multiple of 100 MHz, where the clocks' own products lie, and the worst spur read -25.1 dBc (the 1.5 GHz clock at the 1500 MHz spur bin), against -40.8 dBc in the model, which has no clock feedthrough. The transistor points were moved to 1.425, 1.45 and 1.475 GHz, whose spur tones miss the clock products. The model's curve keeps 1.40 GHz, where other ideal products of the model also land on the spur tones.

Model gain above the transistors
--------------------------------

The model read the converter's gain 0.24, 0.25 and 0.26 dB above the transistors at tt, ss_cold and ff_hot. It left out the charge that each read shares. When a path's output switch closes, the readout node (119 to 138 fF) still holds the previous path's value, and the two settle to their charge-weighted mean, which keeps a = Cro / (C + Cro) = 0.028 to 0.040 of the step between the paths. The input commutator then refreshes the path through Rs + Ron, but with a time constant of about 1.4 ns against a 625 ps read, so much of the error stays through the read and some of it until the path is read again. gaspath/model.py now carries this error from read to read as a gain on each pair of harmonics, which takes 0.29, 0.27 and 0.34 dB off the wanted tone at the three corners. The model's gain is then 0.058, 0.019 and 0.077 dB below the transistors' (``signoff sim signoff/gaspath.toml model --corner CORNER --samples 0`` at commit 9aa679c, extracted core). Against an exact solution of ideal switches the model's loss is within 0.05 dB at a = 0.1, about what the readout's load on its path during the read adds there, which the model leaves out.

The first version shared charge on every pair, also on the paths' content far above the baseband, which the single-pole kernel gives only as its average over a read and not as its value at the read's start. At a = 0.1 it put the matched converter's own 50 MHz product 13 dB above that of ideal switches, and at tt it moved the model's worst spur from -58.7 to -57.0 dBc. The sharing now acts on the paths' baseband (up to f1 / 2) alone. The 50 MHz product then stays within 0.6 dB of the ideal switches', and the worst spur at tt is -58.4 dBc, higher than before only by the wanted tone's own loss.

The noise bench refers the output side's noise through this gain. Its deck holds a second readout with every switch off, whose ac run at 450 MHz gives the readout capacitance as the model bench takes it, and the model's path capacitance is the on-state path's less the readout's. The noise figure rose from 10.16 to 10.35 dB at tt, and is 9.36 dB at ss_cold and 11.73 dB at ff_hot, inside the 12 dB row by 0.27 dB (``signoff sim signoff/gaspath.toml noise --corner CORNER --samples 0`` at commit 9aa679c, extracted core).

Noise plot after a second ac run
--------------------------------

With the readout's ac run placed before .noise, the noise bench stopped with "no such plot named noise1", because ngspice numbered the noise plot noise2 after the two ac plots. The readout's ac run now comes after the noise output is printed.

Converter post at another input frequency
-----------------------------------------

The converter post had its tones fixed for 1.45 GHz. On the record of a run at 1.4625 GHz (``signoff sim signoff/gaspath.toml converter --corner tt --samples 0 --at fin=1.4625e9``, extracted core), whose wanted tone is at 437.5 MHz, the former post printed a gain of -106.5 dB, a worst spur of -9.1 dBc and a clock tone of +80.3 dBc, with no error. The deck now prints f1, f2 and fin as its run used them into converter_plan.txt beside its record, and the post builds every tone from them as a product of the two commutators (gaspath/plan.py). It stops when that file is missing or garbled, when a planned tone misses the record's 12.5 MHz bins, falls at DC or shares a bin with a tone of another class, and when the strongest tone from 25 MHz to 2 GHz is not the planned wanted tone. The same record now reads as a gain of 1.48 dB and a worst spur of -61.6 dBc (at 37.5 MHz), and the bench at 1.45 GHz prints the same figures as before. signoff reads no figure name that holds a dot, so a tone of a fractional MHz is named with p (spur_362p5_dbc).

Trunk width and the switch pitch
--------------------------------

The first path trunks took the switches' own pitch of 4.19 um, which leaves 3.29 um of met3 and met4 between the vss shields. The layout script's count then gave 0.486 ohm from path 0's source strap to its units, too close to the 0.5 ohm limit, and the trunk alone took 0.27 ohm of it. A wider pitch makes room for wider trunks, but between 4.7 and 6.5 um the gate wires could not be drawn, because the fold of ph3 ran into another wire. At 6.9 um (5.8 um trunks) the folds fit again and each gate wire's met3 is 21.16 um in place of 23.87 um.

Wide metal on the trunks and the rf feed
----------------------------------------

The first drawing of the wide trunks, the rf bar and its feed kept 0.3 um from their neighbours, which both decks reject beside metal over 3 um wide (0.4 um on met3 and met4, 0.28 um on met2). Every gap beside them is now 0.4 um, and the drain strap and the source pads are 0.28 um apart. Magic also flagged 32 MiM cap contacts narrower than 0.32 um where a via4 array landed on a unit's plate, because it reads a via3 on capm that a via4 covers in part as a narrower contact. Each unit's via3 array now leaves out the area under its via4s, which keeps the capm, and so the capacitor, as it was. The inner units' branches first lay 1.0 um above the channel's upper met5 track where both cross the middle of the array, and now lie 1.6 um above it.

Coupling between the paths through the branches
-----------------------------------------------

With 3.1 um met5 branches along their whole length, the extraction put 10.8 to 14.2 fF between each pair of paths, against 0.8 to 2.5 fF with the earlier met3 trunks, most of it where a branch crosses the other trunks. Between their landings the branches are now 1.6 um wide, which gives 7.9 to 10.1 fF. A branch that would leave a neck shorter than the met5 spacing keeps its full width. Every pair of paths crosses four times, so the coupling is 9.8 to 10.1 fF for each of the four pairs of neighbouring paths and 7.9 and 8.3 fF for the two opposite pairs, which adds capacitance without favouring a path. The current-weighted resistance of each path rose from 0.32 to 0.38 ohm.

Contacts at the ptap ring's corners
-----------------------------------

The first ptap ring round the generator carried its licons along each horizontal side to the ends of the tap, where the li1 of the side, 0.17 um high, enclosed the last licon by nothing at the corner (li.5 in both decks). The licons of every side now stop 0.2 um short of the corners, which the li1 of both sides covers.

Clock inputs across the decoupling block
----------------------------------------

The decoupling block needs about 7,400 um2 of gate, far more than the 40 um high band beside the generator holds, so it sits under the generator, where the four clock inputs leave it. The first drawing ran the two inputs of each pair straight across the block 0.3 um apart, as they leave the generator. The extraction then put 30.6 fF on each clock input against 5.2 fF before, 12.7 fF of it between the two inputs of a pair, which counts twice for inputs that swing in opposite directions. Behind the bench's 100 ohm this slowed the receivers' input edges, all four input phases narrowed, and core_halfheight at ss_cold went from 0.132% to 0.203%. Each input now steps 2 um away from its partner before it crosses the block, which leaves 26.9 fF on each input with 3.0 fF between the pair, and core_halfheight at ss_cold is 0.175%.

Supply joins of the decoupling block
------------------------------------

The met4 join from the block's vss column to the generator's vss strap first ended exactly at the corner where the generator's upright and lying vss straps meet. Magic's rule for metal beside wide met4 (met4.5a) grows a 0.4 um halo round the wide join, and at that corner the halo fell into two pieces touching at one point, which Magic reports as spaced 0 um apart. The joins now abut the lower ends of the straps. Magic also gives the whole vss diffusion of the block to one finger and writes it as as=1.31938k, which stopped the finger merger until it read SPICE scale letters.

Phase generator sized back from its load
----------------------------------------

The first drawn generator drew 8.71 mW in the input group and 2.34 mW in the output group at tt. Its last inverter's input was larger than the switch gate that it drives, and every earlier stage was sized to drive that input. The slice was resized from the switch gate backwards, under four budgets at once: the input group within 6.5 mW, a gate edge within 35 ps from 10 to 90% at ss_cold, a systematic width error within 0.2% at every corner, and the mismatch rows, of which the new one runs 16 samples at ss_cold, where the overdrive is lowest and the random error about twice that at tt.

Each size was stepped by 14 to 30% at tt, ss_cold and ff_hot on the drawn cells, and the widths were solved for by least squares on those steps, two or three times over because the steps are not linear. The figures below are the input group's power from a phases run at tt with the groups on separate supplies, the worst of the eight nominal widths, and the worst of 16 mismatch samples at ss_cold, all on the extracted cells (``signoff sim signoff/gaspath.toml phases`` at each corner, on the drawing before the rf feed and decoupling were added, except the last two rows).

.. list-table::
   :header-rows: 1

   * - Sizing
     - Input group
     - Nominal worst
     - ss_cold, 16 samples
     - Random sigma at ss_cold
   * - First drawn slice
     - 8.71 mW
     - 0.16%
     - 0.38%
     - 0.10%
   * - Fanout of about three from the gate, receivers and NAND at 0.7
     - 6.54 mW
     - 0.44% (widths drift from -0.30% at ss_cold to +0.24% at ff_hot)
     - not run
     - not run
   * - Solved for widths, power and edges
     - 6.24 mW
     - 0.28%
     - 0.88%
     - 0.20%
   * - Receivers and NAND at 0.7, inverters stepped
     - 6.90 mW
     - 0.76%
     - 0.96%
     - 0.16%
   * - Every device at 0.75 but the last stage
     - 7.34 mW
     - 0.61%
     - 0.41%
     - 0.14%
   * - The same, solved for widths (kept)
     - 7.26 mW
     - 0.18%
     - 0.40%
     - 0.14%

The 6.24 mW slice met every nominal budget but its random error was twice the first slice's, because its second inverter had a narrow p device driving the last stage at a fanout of five, and small devices in slow stages set most of the random error. Restoring any single group of devices to its first size (receivers, cross-coupled pairs, NAND, buffer inverters or last stage) lowered the sigma at ss_cold by less than the 16 samples resolve, so no one group dominates, and the random error follows the devices' total area, which is the power. The kept slice takes every device but the last stage to about three quarters of its first size and solves the widths with the inverters' p and n devices and the receivers' p. It draws 7.26 mW in the input group, 0.76 mW over its budget, and 2.08 mW in the output group with output switches twice as wide, 0.08 mW over. To hold the converter within 12.7 mW the follower was set to 1.7 mA in place of the 2.2 mA that the plan gave it (see the follower note below).

Two layout changes came with the smaller slice. The slice pitch is kept at whole 0.02 um steps with a least pitch of 18.24 um, and the second receiver's offset at whole 0.01 um steps, because the i and q pairs' met2 is matched by a fold of half their difference, which must be on the grid. The first smaller slices stopped the layout script with "i has 45.885 um of met2, q 45.890".

Switch gate peak
----------------

The switch gates of the first drawn generator reached 2.03 V at ff_hot, and the plan expected a lighter last stage to lower the peak through its smaller input coupling. The peak does not come from the last stage's size. At the end of each pulse the second inverter's output rises, and its edge couples through the gate-drain overlap of the last stage's p device, which is still on and can return the charge to vdd only through its own on-resistance. Both the overlap and the conductance scale with the device's width, so the peak depends on the edge rate of the last stage's input alone. A last stage driven by a ramp into the switch gate and 16 fF, in a deck of its own at ff_hot, reached 2.079, 2.042, 2.018, 1.987 and 1.969 V for ramps of 20, 30, 40, 60 and 80 ps, whether its n device was 9 or 18 um and its p device 35 or 50 um. A peak within 1.95 V needs a ramp of about 110 ps at ff_hot, about 170 ps at ss_cold, where the gate's end edge would then take about 35 ps and its start edge, for the same inverter, over 45 ps.

Three attempts were recorded on the drawn cells (``signoff sim signoff/gaspath.toml phases --corner ff_hot``):

1. Slice sized back from the gate at a fanout of about three, receivers and NAND at 0.7: 1.990 V, with 6.54 mW in the input group.
2. Slice solved for widths, power and edges at the three corners: 1.982 V, with 6.24 mW, but its mismatch missed at ss_cold (previous note).
3. Last stage's p widened by 30% and the second inverter's p narrowed by 20% from attempt 2, for a slower end edge into a stronger pull-up: 1.960 V, with 6.65 mW, an end edge of 38 ps at ss_cold against 35 ps, and every phase 2.4 to 3.8% wide before any rebalancing.

The kept slice reaches 1.996 V at ff_hot, 1.908 V at tt and 1.830 V at ss_cold. The gate_peak row stays in signoff/pending with out_of_reach. The overshoot lasts about 25 ps of each cycle and is 0.10 V above the 1.9 V supply.

Follower bias and the power budget
----------------------------------

The plan put the follower at about 2.2 mA with a gm near 34 mS. A pfet_01v8 of 0.15 um at 2.2 mA reaches only 25 to 27 mS at tt from 600 to 900 um, and 19 to 23 mS at ff_hot from 480 to 960 um (operating points in a deck of the follower alone into 2 pF), because the short device is far from weak inversion. At 720 um the readout node came to 281 fF at ff_hot in the noise bench, against 250 fF, with four 42 um output switches adding about 115 fF of drain and overlap. The output switches went to 36 um (about 23 ohm) and the follower to 640 um, which gave 249 fF and 9.48 dB at ff_hot with the model's charge sharing.

With the input generator at 7.26 mW the converter drew 13.5 mW at tt with a 2.2 mA follower, so the mirror was cut to 37 fingers (1.7 mA), which gives 12.69 mW. At 1.7 mA the 640 um follower put the readout node at 261 fF at ff_hot, as its lower source-gate voltage bootstraps less of its gate, so the follower is 560 um, which gives 244 fF and a noise figure of 9.93 dB at ff_hot. The 9 dB stretch row is missed at ff_hot and met at tt and ss_cold.

Compression above 0 dBm
-----------------------

With the wider follower the compression bench at ff_hot stopped with "the gain falls by at most 0.93 dB up to 0 dBm", because its levels ended at 0 dBm. The bench now sweeps to +3 dBm, with -9 and -7 dBm left out to keep its run time.

Converter behind a packaged supply
----------------------------------

The phases_supply bench puts 1 nH and 0.5 ohm in each of vdd and vss between the corner's supply and the converter, against the 59 pF of decoupling in the core, and measures the widths over the last 8 ns of 16, after the leads' ringing near 0.5 GHz has settled. The converter was run once by hand at tt with the same leads, from a copy of benches/converter.sp whose vdd and vss sources were replaced by the leads (``signoff sim`` of that bench in a configuration kept outside the repository). Against the converter bench with its ideal supply at the same commit, the gain moved from 1.29 to 1.37 dB, the power from 12.69 to 12.65 mW, the worst limited spur from -56.6 dBc (at 50 MHz) to -49.1 dBc (the 350 MHz image), the even tones from -34.1 to -34.3 dBc, and the worst clock tone from -24.8 to -19.8 dBc. The image rises because the two clock groups' supply currents modulate each other's edges through the shared leads, which the decoupling reduces but does not remove. The spurs stay inside the -40 dBc stretch row. No row held the converter behind leads then; the project row spurs_supply now does, on the converter_supply testbench with a 40 ns record.

Receiver placement after resizing
---------------------------------

With the receivers at their new sizes, the fresh-clone CI run of commit 5a589df failed DRC in both drawn cells: 3 violations of met3 spacing in KLayout's deck and 20 to 22 in Magic's, where one clock's exit from its receiver ran 0.01 to 0.06 um from another clock's trunk to the slice column. The receivers' height had moved with their sizes, and RECEIVER_LIFT, which places them about the column's centre, had been chosen for the first sizes. Lifts of 0.3 to 0.5 um cleared met3 but shorted the q trunk to a neighbouring net in LVS, and 0.0 to 0.2 um kept the spacing fault. At -0.2 um (the receivers 0.2 um below the centre) both cells pass DRC in both decks and LVS. The layout script does not check the spacing itself, so each new receiver size needs a DRC run of both cells.

Crossings of the resized slice
------------------------------

``make crossings`` on the sources of commit f93bd27 missed two of the five crossings: at ss, 1.7 V, 85 C the input phases came out up to 0.62% narrow (0.93% over 32 mismatch samples), and at ff, 1.9 V, -20 C up to 0.82% narrow (0.97%). The slice had been solved at tt, ss_cold and ff_hot alone, which lie on the diagonal where process and temperature move the N to P strength the same way, and the crossings move them against each other. One attempt stepped nine sizes at the three corners and both crossings and solved for all five (NAND n devices 27% wider, second inverter's p 11% wider and n 14% narrower, first inverter 12 and 21% narrower, last stage's n 17% narrower). On the drawn cells it gave input-group means of +0.08, -0.11, +0.22, -0.10 and -0.22% at tt, ss_cold, ff_hot and the two crossings, and drew 7.12 mW in the input group, but the mismatch row at ss_cold reached 0.5014% on its sample 16, over the 0.5% limit, so it was not taken. Both crossings stood in signoff/pending until the slice was sized over every crossing (next note).

Slice over every crossing of supply and temperature
---------------------------------------------------

The phases bench on the extracted cells of commit 518e4e1, run at ss and ff with every combination of 1.7 and 1.9 V and -20 and 85 C, gave 0.62% at ss, 1.7 V, 85 C and 0.94% and 0.82% at ff, -20 C, against 0.5%, and every one of 16 mismatch samples at ss, 1.7 V, 85 C was over 0.5%. The slice had been solved at tt, ss_cold and ff_hot alone.

A pulse's width error is the receiver's rise-minus-fall subtracted from the alternating sum of the slice's four stages (NAND, first, second and last inverter), which the phases bench now prints for phase 0. Each term moves with temperature by about a quarter of its stage's delay, because cold favours the n devices. The slice's stages are load-limited, so their terms scale with process: the slice's sum moved by 8.4 ps from -20 to 85 C at ss and 4.8 ps at ff, 1.7 V. The first redesign had receivers twice the first drawn size, much wider than their load, and their term moved by 7.9 ps at ss and 8.3 ps at ff, independent of process, so a slice that cancelled it at ss left 3.5 ps (0.53%) at ff, -20 C. Runs on that extraction with devices scaled in the merged netlist (ngspice on the run folders of ``signoff sim``) sorted out the cause. Clock edges of 20 ps in place of 50 ps moved the receiver's term at ff, 1.7 V, -20 C only from 7.6 to 6.7 ps, so the input slope is not the cause. A cross-coupled pair three times stronger raised the term (11.4 ps at ss_cold against 9.6 ps), and one five times weaker widened the spread over the crossings from 0.67 to 0.83%. Receivers at half the size made the term scale with process (12.7 and 1.8 ps at ss, 7.1 and -0.1 ps at ff, -20 and 85 C), like the slice's.

With receivers back near the first drawn size, every size was solved over tt and the eight crossings together: a step of each of the 14 device groups gave the change of the eight phases' widths at the nine points, and a minimax fit within a power cap, with the random sigma estimated device by device from the contribution table (its sensitivity times the kit's threshold sigma, scaled with the area), gave the next sizes. The steps are far from linear, so each fit was drawn, extracted and run again. The drawn slice then left phases 0 and 2 about 0.05% wider than 1 and 3 at every point, because the q receiver's outputs couple to each other more than the i receiver's and came about 0.3 ps late. 37 um of extra met2 in the i fold and 53 um in the ib fold (16 um before) load the i pair to match.

Three sizings were recorded on the drawing, each drawn and extracted with ``make layout`` and run with ``signoff sim signoff/gaspath.toml phases --corner ss_cold,ff_hot --at temp=-20,85 --at vdd=1.7,1.9 --samples 0``, the same at tt, and ``--corner ss_cold --at temp=-20,85 --samples 16`` for the mismatch columns (the first row's 32 samples came from a run without ``--samples``). Power is the converter bench's at tt with the follower at 1.7 mA, except for the first row, where it is the whole phases bench's.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Nominal, worst phase over the nine points
     - ss_cold, 16 samples
     - ss, 1.7 V, 85 C, 16 samples
     - Power at tt
   * - Receivers at 22.4/59.6 um, slice solved over the three corners
     - -0.59 to +0.09%
     - 0.44% (32 samples)
     - 0.50% (32 samples)
     - 14.86 mW (phases bench)
   * - Receivers at 13.4/31.6 um, solved over the nine points, i pair loaded
     - -0.14 to +0.10%
     - 0.53% (sample 9)
     - 0.49%
     - 13.91 mW
   * - 0.24 mW moved to the NAND, the first and second inverters' n devices and the receivers, by the contribution table, and the last stage's p 2.5% wider (kept)
     - -0.10 to +0.13%
     - 0.30%
     - 0.28%
     - 14.19 mW (13.47 mW with the follower at 1.36 mA)

The kept slice's stage terms are not within a few ps. Over the nine points the receiver's rise-minus-fall runs from 2.9 to 14.6 ps, the NAND's from 1.9 to 14.8 ps, the first inverter's from -5.1 to +2.9 ps, the second's from 4.2 to 14.9 ps and the last stage's from 8.1 to 12.6 ps. Their sum holds within 1 ps because the receiver's and the slice's terms now scale alike with process, not because each is small. Small terms at every point would need stages whose rise-minus-fall does not move with temperature, such as a receiver of two inverters in which each clock edge passes one rising and one falling stage; that receiver was not tried. The random sigma is 0.122% of the period at ss_cold and 0.109% at ss, 1.7 V, 85 C by the contribution table (``make contributions`` on the sources of commit e887901), against 0.11% planned, with sigma squared times the input core's power at tt at 0.125 against 0.173 for the slice before. The mismatch rows hold with it: the worst of 16 samples is 0.305% at ss_cold, 0.279% at ss, 1.7 V, 85 C and 0.346% at ff, 1.7 V, -20 C.

The gate edge was left to the rows. The kept last stage (20.1/19.6 um) drives the switch gate and wiring in 47 ps rising and 22 ps falling (10 to 90%) at ss_cold, against 37 ps before, and in 38 and 19 ps at tt. A wider last stage holds 3% of the width variance, and its power went to the middle stages, which hold most of it. The switch gates reach 2.02 V at ff_hot (1.996 V before), so gate_peak stays out of reach.

The converter bench at tt, with vdd split by hand into three zero-volt sources for the input core, the output generator and the output buffer (a copy of the run folder of ``signoff sim signoff/gaspath.toml converter --corner tt``), gives 8.45 mW for the input core, 2.40 mW for the output generator and 2.62 mW for the follower, its mirror and the reference, 13.47 mW in all. The follower takes about 1.36 mA at tt, from 28 mirror fingers of 6.11 um (37 of 6 um before). At 1.36 mA the 560 um follower bootstraps less of its gate, and the model bench put the readout node at 260 fF at ff_hot, over its 0.25 pF budget, so the follower is 500 um, which gives 245 fF. Its 1 dB point at ss_cold is -4.0 dBm (compression bench), and the noise figure at ff_hot 10.43 dB (noise bench; 10.32 dB at 560 um and 9.93 dB with the 1.7 mA follower). At tt it is 9.08 dB, so the 9 dB stretch row is now missed at tt as well as at ff_hot.

Sizes scaled in the extracted netlist against the drawing
---------------------------------------------------------

The first redesign was found by scaling the devices of the merged extraction, which keeps the old drawing's wiring and diffusion. It predicted the worst phase within -0.18 to +0.09% at tt and the eight crossings, but drawn and extracted it gave -0.59 to +0.09%, worst at ff, 1.7 V, -20 C, because devices up to twice as wide carry more drain and wiring capacitance than the scaled netlist held. Every later step was drawn and extracted before it was judged, and the netlist scaling was used only for the steps of the solve, each under about 20%.

Width sigma from a solve on the sensitivities
---------------------------------------------

After the kept sizing, a fourth solve took the random sigma at ss_cold from each device's sensitivity, recomputed at every step (the contribution bench's ±5 mV gate offsets, run in parallel on the merged extraction with the devices scaled), rather than from the area. It predicted 0.102% at 0.6 mW less power. Run at those sizes on the scaled netlist it gave 0.121%, the same as the kept slice, with the widths spread over 0.39%. The sigma changes that the solve relied on, about 2% of the sigma for a 15% step of one device, were of the size of the scatter of the ±5 mV differences (with the second inverter's n device 2% wider, ±5 mV offsets gave 0.7% less sigma and ±20 mV offsets 0.1% less), so the solve followed noise. It was not drawn. The power that it saved came from the last stage and the first inverter's p device, so the kept slice may have about 0.5 mW of power to trade for sigma, which was not tried.

Crossings table with a corner that it did not run
-------------------------------------------------

With the tt corner added to crossings/gaspath.toml for the contribution bench's power, the first table of the ten crossings listed tt as missed ("no systematic width error; no mismatch samples; no noise figure"), because crossings/table.py took every corner of the configuration. It now takes the corners that its command's ``--corner`` list names, and stops when that list is missing or names a corner that the configuration lacks (tests/test_crossings_table.py).
