# gaspath

gaspath is a 4-path frequency-translating down-converter for the SkyWater SKY130 process, built as an analog IP block for a software-defined radio receiver. Four nfet_01v8_lvt switches, driven by 25% phases at f1 = 1.5 GHz, sample a 1.45 GHz band from a 50 ohm source onto four 3.5 pF path capacitors. Four more switches, driven by 25% phases at f2 = 0.4 GHz, read the capacitors out in the opposite rotation into a PMOS source follower that drives 2 pF. The band leaves at f1 + f2 - fin = 450 MHz with its bandwidth unchanged and its spectrum inverted.

The main figure is the untrimmed level of the image and harmonic spurs. These come from differences between the four phases' half-height durations, so both phase generators build every phase from the same NAND2 slice, with the clock whose rising edge starts the pulse on input a and the one whose falling edge ends it on input b. A pulse's half-height duration is a quarter period plus the alternating sum of the rise-minus-fall delays of the five stages from the clock receiver to the switch gate. Each term moves with the N to P strength, which temperature sets, in proportion to its stage's delay. The receivers are sized near their load, so that their term scales with process as the slice's stages do, and the sizes were solved so that the sum stays within 1 ps at tt and at ss and ff with every combination of 1.7 and 1.9 V and -20 and 85 C. Each receiver output follows its own pin's edge, so the widths need equal rise and fall times at the clock pins.

## Block diagram

```
          clk1_ip clk1_in clk1_qp clk1_qn             clk2_ip clk2_in clk2_qp clk2_qn
          (1.5 GHz)      |                            (0.4 GHz)      |
                  +--------------+                           +--------------+
                  | gp_phase_gen |                           | gp_phase_gen |
                  +--------------+                           +--------------+
                         | ph0..ph3                                 | read in the order 0 3 2 1
 rf --+------------------------+  path0..3  +--------------------+ readout +------------------+
 50 R | gp_input_switches      |============| gp_output_switches |---------| gp_output_buffer |-- out
      | 4 x 3.5 pF, R_cm       |            | R_cm               |         | PMOS follower    |   2 pF
      +------------------------+            +--------------------+         +------------------+
 |<------------ gp_input_core ------------->|                                 ibias (100 uA)
```

| Block | File | Contents |
|---|---|---|
| gp_input_switches | spice/gp_input_switches.spice | four 18 um nfet_01v8_lvt switches (46 ohm), four 3.5 pF path capacitors of four 0.875 pF cap_mim_m3_1 units each, four 40 kohm res_high_po to vcm |
| gp_phase_gen | spice/gp_phase_gen.spice | two differential clock receivers and four identical NAND2 slices with tapered buffers, drawn by layout/gp_input_core.py |
| gp_decap | spice/gp_decap.spice | 59 pF of supply decoupling, 14 rows of nfet_01v8 with the gate on vdd and the rest on vss |
| gp_input_core | spice/gp_input_core.spice | gp_phase_gen, gp_input_switches and gp_decap, phase nets ph0..ph3, drawn by layout/gp_input_core.py |
| gp_output_switches | spice/gp_output_switches.spice | four 36 um nfet_01v8_lvt switches (about 23 ohm) and one res_high_po from readout to vcm |
| gp_output_buffer | spice/gp_output_buffer.spice | 500 um pfet_01v8 follower at 1.36 mA, 28:2 mirror with a filtered gate |
| gaspath | spice/gaspath.spice | the top, included by the testbenches |

| Port | Direction | Description |
|---|---|---|
| rf | input | signal from a 50 ohm source whose DC level is vcm |
| clk1_ip, clk1_in, clk1_qp, clk1_qn | input | 1.5 GHz differential quadrature 50% clocks, I leading Q by 90 degrees |
| clk2_ip, clk2_in, clk2_qp, clk2_qn | input | 0.4 GHz clocks of the same form |
| vcm | input | common-mode reference, 0.20 V |
| ibias | input | 100 uA drawn out of the pin |
| out | output | follower output into 2 pF |
| vdd, vss | supply | 1.7 V to 1.9 V, ground |

The follower runs at 1.36 mA at tt, above the 1 mA that the specification describes, because the binding compression row stands over the description's bias. At -6 dBm the converter's +1 dB of gain puts 0.18 V at 450 MHz on the 2 pF load, which needs 2 pi x 450 MHz x 2 pF x 0.18 V = 1.02 mA of peak current, so a 1 mA follower slews there (its 1 dB point was -6.09 dBm at ss_cold). 1.36 mA leaves 0.34 mA above that peak, which puts the 1 dB point at -4.0 dBm at ss_cold. It is not higher because the converter's power is held within 13.5 mW at tt and the phase generators take what the width rows need: 1.36 mA x 1.8 V = 2.44 mW, with 0.18 mW in the 100 uA reference. The trials are in doc/design_notes.rst.

## Layout

gp_input_core and gp_phase_gen are drawn by one klayout.db script, layout/gp_input_core.py, which takes every device's w, l and nf from the schematics in spice/ and writes build/gds/gp_phase_gen.gds and build/gds/gp_input_core.gds (`make layout`). GDS is never committed. The output group's generator is the same drawn cell, so both generators are simulated from their extraction, while gp_output_switches and gp_output_buffer stay schematics with estimated wire loads.

![gp_input_core](doc/gp_input_core.png)

The four path capacitors form a 4 x 4 common-centroid array of 0.875 pF MIM units (top of the picture), each path's four units at mirrored positions about the array's centre. The four switches sit side by side below the array at a 6.9 um pitch, so that each path's trunk, 5.8 um of stitched met3 and met4 between vss shields, rises straight from its switch up the middle of the array. A met5 branch with via4 arrays at both ends reaches each unit's plate, the outer units' along the channels between the rows and the inner units' across the middle. Every pair of paths crosses four times, so the coupling is alike for each pair of neighbouring paths and for both opposite pairs. The drains share one met2 strap under a met3 and met4 bar, which a met3, met4 and met5 feed joins from the rf pin at the right edge. The res_high_po resistors to vcm are straight and lie under the bottom row.

The phase generator (middle) has its four slices as one cell placed by translation, one receiver cell for both clock pairs, every receiver output reaching its A and B inputs by branches of equal length on the same layers (the i and ib folds carry 37 and 53 um of extra met2, which loads the i pair to match the q pair's mutual coupling), and four gate wires of equal length and layers to the switches. A ptap ring runs round it, between it and the switches. Under it, gp_decap holds 14 rows of 40 nfet_01v8 fingers of 6.6 by 2 um, whose met4 straps join the generator's vss and vdd straps at its lower corners. The four clock inputs cross the block on met3 to the core's bottom edge, the two inputs of each pair 4.6 um apart. Every placement follows the generator's drawn extent. The script checks these equalities and stops when one fails. Clock and gate nets run on metal1 and above, because the capacitance-only extraction cannot see their resistance. The picture is made by `make picture`.

Because the extraction has no resistance either, `make layout` prints the series resistance of the rf and path routes, counted from the drawn widths, lengths and via counts with the typical sheet and via values of the kit's Magic tech file, and stops when one exceeds 0.5 ohm. A path's figure is the resistance that dissipates as much as its trunk and branches when its four units take equal currents. The feed enters the rf bar at its right end, so xsw0 sees 0.11 ohm more than xsw3, and the paths differ by 0.009 ohm because their units lie in different rows.

| Route | Series resistance |
|---|---|
| rf pin to the drain strap of xsw0, xsw1, xsw2, xsw3 | 0.301, 0.262, 0.224, 0.186 ohm |
| path0 source strap to its units | 0.382 ohm (1.143 ohm to the farthest unit) |
| path1 source strap to its units | 0.386 ohm (1.258 ohm to the farthest unit) |
| path2 source strap to its units | 0.381 ohm (1.266 ohm to the farthest unit) |
| path3 source strap to its units | 0.377 ohm (1.151 ohm to the farthest unit) |

`make decap` measures gp_decap from its schematic in an ac run at 1.5 GHz with the kit's models at each corner. The model is quasi-static, so the run adds the channel's distributed resistance as a twelfth of the rows' drain-source resistance at rest. The gate poly, reached from one end of each 6.6 um finger, adds about 0.09 ohm by the kit's 48.2 ohm per square. Counting its channel and poly alone, the block is close to an ideal capacitor against its 1.8 ohm of reactance at 1.5 GHz. The metal between it and the generator's rails adds about 1.6 ohm more (the design review, F17), which is not mended yet. The kit's models keep the gate oxide of nfet_01v8 at its typical thickness at every corner, so the capacitance hardly moves.

| Corner | Capacitance | Model's series resistance | Channel's series resistance |
|---|---|---|---|
| tt | 59.20 pF | 0.009 ohm | 0.157 ohm |
| ss_cold | 59.16 pF | 0.009 ohm | 0.134 ohm |
| ff_hot | 59.21 pF | 0.009 ohm | 0.188 ohm |

Against the core without the wide routes, the decoupling block and the ring, the extraction puts 25.4 fF between rf and vss (6.5 fF before), 237 to 240 fF between each path and vss (213 to 215 fF), 7.9 to 10.1 fF between pairs of paths (0.8 to 2.5 fF) and 26.9 to 27.2 fF on each clock input (5.2 to 5.5 fF). The slower clock inputs narrow all four input phases alike. With the first drawn slice, before it was resized, `signoff run signoff/gp_input_core.toml` gave core_halfheight of 0.137%, 0.175% and 0.066% at tt, ss_cold and ff_hot, against 0.165%, 0.136% and 0.077% before. The phases bench at tt (`signoff sim signoff/gaspath.toml phases --corner tt`) gave 0.137%, and 0.333% at worst over its 32 mismatch samples, against 0.164% and 0.257%. The results below are for the slice sized over the supply and temperature crossings. Reversing the order of the devices in the earlier core's netlist alone moved that worst to 0.269% and one phase's spread from 0.051% to 0.076%, because the fixed seeds then fall on other devices, so 32 samples do not tell the two layouts apart.

## Results

Each figure below is the worst over the corners (and mismatch samples) that its row names, from `bash .ci/run` in a fresh clone with an empty HOME on 2026-12-24 at commit 62f7ad2, alone on the eight-core machine with the default of one job per core (run C). It ended in SIGNOFF PASS for gp_input_core and gp_phase_gen and in SIGNOFF OPEN for gaspath, whose one failing row, gate_peak, stands in signoff/pending. gp_input_core and gp_phase_gen (both generators) are simulated from their extracted layout, with parallel fingers merged, and gp_output_switches and gp_output_buffer from their schematics with estimated wire loads, so every row of signoff/gaspath.toml is from that mix. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). Mismatch runs use fixed seeds, at tt for the specification's rows. doc/datasheet.rst gives the minimum, typical and maximum of each figure.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| translates_tt, strongest output tone | 443.75 to 456.25 MHz | 450 MHz | tt | extracted core | met |
| translates | 443.75 to 456.25 MHz | 450 MHz | every corner | extracted core | met |
| gain, at -26 dBm into 2 pF | at least -10 dB | +0.67 dB | ff_hot (+1.20 dB at best) | extracted core | met |
| spurs | at most -32 dBc | -56.6 dBc | ss_cold | extracted core | met |
| spurs_mismatch, 16 samples | at most -32 dBc | -49.2 dBc | tt, sample 1 | extracted core | met |
| spurs_stretch | at most -40 dBc | -56.6 dBc | ss_cold | extracted core | met (stretch) |
| spurs_mismatch_stretch | at most -40 dBc | -49.2 dBc | tt, sample 1 | extracted core | met (stretch) |
| halfheight, eight phases | at most 0.5% of the period | 0.122% | ss_cold | extracted core | met |
| halfheight_mismatch, 32 samples | at most 0.5% of the period | 0.218% | tt, sample 9 | extracted core | met |
| compression, input 1 dB point | at least -6 dBm at ss_cold and ff_hot | -4.00 dBm | ss_cold (-2.64 dBm at ff_hot) | extracted core | met |
| noise_figure, 290 K source | at most 12 dB | 10.43 dB | ff_hot (8.09 dB at best) | extracted core, model's folding | met |
| noise_figure_stretch | at most 9 dB | 10.43 dB | ff_hot (9.08 dB at tt) | extracted core, model's folding | missed (stretch) |
| power | at most 14 mW at tt | 13.47 mW | tt | extracted core | met |
| model_gain, model against transistors | at most 1 dB | 0.068 dB | ff_hot (0.035 dB at best) | model and extracted core | met |
| gate_peak (the project's) | at most 1.95 V | 2.019 V | ff_hot (1.934 V at tt) | extracted core | missed, in signoff/pending |
| halfheight_supply (the project's) | at most 0.5% of the period | 0.198% | ss_cold | extracted core | met |
| halfheight_mismatch_corners (the project's), 16 samples at ss_cold and ff_hot | at most 0.5% of the period | 0.305% | ss_cold, sample 9 | extracted core | met |
| halfheight_crossings (the project's), ss and ff at 1.7 and 1.9 V and -20 and 85 C | at most 0.5% of the period | 0.134% | ff, 1.7 V, -20 C | extracted core | met |
| halfheight_mismatch_ss_hot (the project's), 16 samples at ss, 1.7 V, 85 C | at most 0.5% of the period | 0.279% | sample 9 | extracted core | met |
| halfheight_mismatch_ff_cold (the project's), 16 samples at ff, 1.7 V, -20 C | at most 0.5% of the period | 0.346% | sample 9 | extracted core | met |
| spurs_supply (the project's), behind 1 nH and 0.5 ohm in each rail | at most -32 dBc | -49.9 dBc | ss_cold (-52.4 dBc at tt) | extracted core | met |
| core_halfheight (gp_input_core) | at most 0.5% of the period | 0.090% | ss_cold | extracted core | met |
| phase_gen_halfheight (gp_phase_gen) | at most 0.5% of the period | 0.122% | ss_cold | extracted generator | met |

The rows marked as the project's are not in the locked limits. They live in signoff/gaspath.toml with the parts that they guard: gate_peak with the phase generator's last stage, halfheight_supply and spurs_supply with the phases_supply and converter_supply testbenches and the decoupling in gp_input_core, and the crossing and mismatch rows with the slice, whose terms move with supply and temperature and whose random width error is largest at ss. The two crossing mismatch rows sit where the systematic error and the sigma leave the least room: ss at 1.7 V and 85 C has the largest sigma, and ff at 1.7 V and -20 C the largest systematic error. gate_peak was missed after three recorded attempts (doc/attempts/, listed in the row's out_of_reach), so gaspath ends in SIGNOFF OPEN rather than SIGNOFF PASS until it is met.

Both drawn cells have zero DRC errors in the kit's KLayout deck and in Magic's rules, and match their schematics in LVS. The planted faults are caught in the same run:

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| slice_mis_sized | the slice's second inverter drawn with its PMOS at the NMOS's 8.4 um, schematic and layout | halfheight | 5.26% at ss_cold |
| long_receiver_branch | clock i's branch to slice 0 routed the long way round on met5, about 32 fF more on the net | core_halfheight | 1.52% at ss_cold |
| readout_switch_digit | path 1's output switch at 3.6 um for 36 um (one finger) | spurs | -31.6 dBc at ff_hot (-32.5 to -31.6 dBc at the three corners) |

The readout switch fault is caught at ff_hot alone, by 0.44 dB, since the follower went to 1.36 mA (at 1.7 mA it reached -30.1 dBc and was caught at every corner). With the readout switch fault the model bench's predicted spur moved from -58.7 dBc to -28.7 dBc at tt when the switches were 18 um, against -29.6 dBc from the transistor run in the same bench (one run on a patched copy). It was not rerun with the 36 um switches.

### Power and the budgets

The converter draws 13.47 mW at tt. A converter run at tt with vdd split by hand into three zero-volt sources gives 8.45 mW for the input core (its generator's receivers, slices and switch gates), 2.40 mW for the output generator and 2.62 mW for the follower, its mirror and the reference. The width rows at every crossing set the generators' sizes, and the follower takes what is left within 13.5 mW: 1.36 mA, which holds the 1 dB point at -4.0 dBm at ss_cold. The random width sigma at ss_cold is 0.122% of the period by the contribution table, over the 0.11% planned, and sigma squared times the input core's power at tt is 0.125, against 0.173 for the slice before it (the same table made on the sources of commit d5f7fa1) (doc/tables/contributions.csv). doc/design_notes.rst gives the attempts.

The switch gates reach 2.019 V at ff_hot for about 25 ps before each falling edge, 0.12 V above the 1.9 V supply and 0.22 V above the kit's 1.8 V device rating. The peak is set by the edge rate of the last stage's input, not by its size, and the three attempts to bring it within 1.95 V are in doc/attempts/. The slice sized over the crossings has a last stage of 20.1 and 19.6 um, whose gate edge is 47 ps rising and 22 ps falling at ss_cold (10 to 90%), and raised the peak from 1.996 V.

### Model

gaspath/model.py computes the harmonic transfer functions of both commutators from the Fourier coefficients of trapezoidal phases with their own half-height crossings and edges, the switched-RC kernel of each path with the source resistance and Ron in series, each output path's readout settling, the charge that each read shares between the readout node and its path (a = Cro / (C + Cro), 0.05 to 0.07 with the present follower) against the path's refresh through Rs + Ron, and the follower's complex gain. The model bench takes each parameter from block runs at the corner and compares the model's gain with a 60 ns transistor run of the converter. The model's gain lies within 0.09 dB of the transistors' at the three corners (the table above), where it read 0.24 to 0.26 dB high before the charge sharing. Its tests in tests/test_model.py hold it to known answers, among them the sum rule of matched phases, the -45 degree kernel phase, mirrored errors of both signs, edges that do not matter at a fixed half-height duration, the 2-cycle and 4-cycle spur patterns of the clock-imperfections paper, the loss of a = 0.1 before refresh (1.12 dB at 450 MHz), and an exact solution of ideal switches with the sharing. doc/datasheet.rst compares the model's tones with the transistors' for both patterns.

The noise figure is an estimate from .noise of the on-state path (input phase 0 and output phase 0 held on by DC clock levels) at 50 MHz, because ngspice has no periodic noise analysis and its devices are silent in transient. The model folds the source and input switch noise over the clock harmonics and refers the rest through the converter's gain rather than the on-state path's, with matched, sharp phases, the corner's Ron and C of path 0 from an ac run in the same deck, and the charge sharing with the readout capacitance of a second readout in that deck. signoff/pending lists every row and part that is not met or not built, with its reason.

The phases and noise benches were also run at every combination of 1.7 and 1.9 V with -20 and 85 C at ss and ff, and at two crossings of the passives against the transistors, once without mismatch and with 32 mismatch samples each (`make crossings`, outside CI, on the sources of commit 62f7ad2, those of run C). Every crossing is met: the systematic error lies within 0.134% (ff, 1.7 V, -20 C) and the worst sample within 0.346% (the same crossing), with the noise figure at most 10.88 dB (ss, 1.7 V, 85 C). doc/crossings.rst has the table with the run that made it.

### Sweeps

The long sweeps run outside CI and keep their results in doc/tables/, each table naming the command, date and commit that made it, and `make plots` draws doc/plots/ from them. The compression, spectrum, two-tone and pin tables were rerun on the sources of commit 62f7ad2. At tt the strongest limited spur is at 50 MHz (-58.1 dBc), with the 350 MHz image at -73.0 dBc. The strongest bins above the spur limit are the 1150 MHz and 1450 MHz harmonic tones (-12.4 dBc and -29.5 dBc) and the 1600, 300 and 1900 MHz clock tones (-23.9, -25.1 and -26.4 dBc), which no row limits. Under mismatch the worst sample's strongest spur is also the 50 MHz tone, the paths' own frequency f1 - fin (-49.2 dBc in sample 1 of run C, whose 350 MHz image stays at -61.7 dBc). The input frequency and width error sweeps (doc/tables/fin.csv and width.csv) were not rerun and are from the earlier output side (1.18 mA follower, 18 um output switches), where the model's gain lay within 0.06 dB of the transistors' at 1.425, 1.45 and 1.475 GHz, and its worst spur against a 2-cycle or 4-cycle width error within 2.2 dB of theirs (the model higher) at 0.5, 1 and 2% of the period.

![gain and spurs against input frequency](doc/plots/fin.png)

![spurs against width error](doc/plots/width.png)

![compression](doc/plots/compression.png)

![spectrum at tt](doc/plots/spectrum_tt.png)

The design has no feedback amplifier and no self-biased block, so no stability or start-up row applies. It has no logic, because the clocks come from outside the block.

CPU time of one run of each testbench at tt on this machine, from `/usr/bin/time` around `signoff sim ... --corner tt --samples 0 -j 1`, one run after another with nothing else running, on 2026-12-24 in the fresh clone of run C with its drawn cells extracted and merged.

| Testbench | Contents | CPU time |
|---|---|---|
| converter | 120 ns transient at 5 ps, FFT of the last 80 ns | 63 s |
| converter_supply | the converter behind 1 nH and 0.5 ohm in each rail, 80 ns, FFT of the last 40 ns | 54 s |
| phases | 10 ns transient, half-height durations of the eight phases and phase 0's stage terms | 36 s |
| phases_supply | 16 ns transient behind 1 nH and 0.5 ohm in each rail | 18 s |
| compression | fifteen input levels from -26 to +3 dBm, 30 ns each | 124 s |
| noise | .op, .ac and .noise of the on-state path, and the model's folding | 7 s |
| model | block runs, a 6 ns phase run and a 60 ns converter run, and the model | 28 s |
| core (gp_input_core) | 10 ns transient, the four input phases | 11 s |
| phase_gen (gp_phase_gen) | 10 ns transient, the four output phases | 8 s |

The whole of CI (run C: `bash .ci/run` in a fresh clone with an empty HOME, commit 62f7ad2, alone on the eight-core machine with one job per core) took 7 min 44 s of wall time and 44.6 CPU minutes (`/usr/bin/time -v`), within the aim of 30 minutes on the 8-core CI machine. gaspath's spec check takes about 5 minutes of that: the converter bench runs 22 times (three corners, 16 mismatch samples and the readout switch fault at three corners), and the project's rows add 8 crossing runs and 64 mismatch runs of the phases bench and three converter_supply runs.

## Use

The project needs the `signoff` command, the SKY130 PDK under `$PDK_ROOT`, ngspice, and Python 3 with the packages in requirements.txt. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the rows of signoff/pending.

From a fresh clone, one testbench at one corner:

    make sim BENCH=converter CORNER=tt

The tests and the whole sign-off, as CI runs them:

    make check

`make check` runs the pytest tests, draws the layout and extracts it (`make layout`), then runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `JOBS=2 make check` limits the sign-off to two cores. `make layout` needs the klayout Python module and calls `signoff extract`, and `make picture` redraws doc/gp_input_core.png from the GDS.

The sweeps run outside CI and need the extracted cells of `make layout`. `make sweep-compression` runs the compression testbench at ss_cold and ff_hot with two jobs and writes doc/tables/compression.csv, and `make sweep-spectrum` runs the converter testbench at tt and writes doc/tables/spectrum_tt.csv. `make sweep-fin` runs the model bench at the three corners and sweeps/skew.sp at three input frequencies at tt, and writes doc/tables/fin.csv. `make sweep-width` runs the model bench and sweeps/skew.sp with 2-cycle and 4-cycle width errors of 0.5, 1 and 2% of the period, and writes doc/tables/width.csv and doc/tables/dissymmetry_tones.csv. `make sweep-iip3` runs the two-tone testbench sweeps/twotone.sp at -20 and -14 dBm per tone at tt, ss_cold and ff_hot, and writes the third-order intercept to doc/tables/iip3.csv. `make sweep-pins` runs sweeps/pins.sp at the same corners and writes the ibias pin's voltage and the clock pins' input capacitance to doc/tables/pins.csv. Both use two jobs. `make contributions` writes doc/tables/contributions.csv, the random width budget of input phase 0 by device. Its command bench in crossings/gaspath.toml runs the drawn input core alone, once with a 5 mV and once with a -5 mV source in series with the gate of each device of both receivers and slice 0, at ss_cold, ss_hot (ss, 1.7 V, 85 C) and tt, and weighs each sensitivity with the device's threshold sigma from the kit's mismatch formula. Beside the budget it gives 16 mismatch samples of the phases testbench at the two slow corners, with three jobs. sweeps/gaspath.toml holds the skewed-clock, two-tone and pins testbenches, outside signoff/ so that CI does not run them. A table is written even when a corner or level misses, and the target then fails. `make plots` needs matplotlib and redraws doc/plots/ from the committed tables. The datasheet is doc/datasheet.rst.
