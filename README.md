# gaspath

gaspath is a 4-path frequency-translating down-converter for the SkyWater SKY130 process, built as an analog IP block for a software-defined radio receiver. Four nfet_01v8_lvt switches, driven by 25% phases at f1 = 1.5 GHz, sample a 1.45 GHz band from a 50 ohm source onto four 3.5 pF path capacitors. Four more switches, driven by 25% phases at f2 = 0.4 GHz, read the capacitors out in the opposite rotation into a PMOS source follower that drives 2 pF. The band leaves at f1 + f2 - fin = 450 MHz with its bandwidth unchanged and its spectrum inverted.

The main figure is the untrimmed level of the image and harmonic spurs. These come from differences between the four phases' half-height durations, so both phase generators build every phase from the same NAND2 slice, with the clock whose rising edge starts the pulse on input a and the one whose falling edge ends it on input b. A pulse's half-height duration is a quarter period plus the alternating sum of the rise-minus-fall delays of the five stages from the clock receiver to the switch gate. Every stage has the same rise-to-fall ratio, and the slow stages (the NAND and the second inverter) add up to the same delay as the fast ones (the receiver, the first and the last inverter), so the alternating sum stays near zero as the N to P strength moves with the corner. Differential receivers with cross-coupled inverters make both outputs of a clock pair switch near its crossing.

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
| gp_input_switches | spice/gp_input_switches.spice | four 18 um nfet_01v8_lvt switches (39 ohm), four 3.5 pF cap_mim_m3_1, four 40 kohm res_high_po to vcm |
| gp_phase_gen | spice/gp_phase_gen.spice | two differential clock receivers and four identical NAND2 slices with tapered buffers |
| gp_input_core | spice/gp_input_core.spice | gp_phase_gen and gp_input_switches, phase nets ph0..ph3 |
| gp_output_switches | spice/gp_output_switches.spice | four switches of the input size and one res_high_po from readout to vcm |
| gp_output_buffer | spice/gp_output_buffer.spice | pfet_01v8 follower at 1 mA, 10:1 mirror with a filtered gate |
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

## Results

Each figure below is the worst over the corners (and mismatch samples) that its row names, from the run `signoff run signoff/gaspath.toml -j 8` of 2026-12-23 on the commit that added this table. Every figure comes from the schematics, with junction areas and estimated wire loads. No block is drawn yet, so none comes from an extracted layout, and the model does not exist yet. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). Mismatch runs use fixed seeds at tt.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| translates_tt, strongest output tone | 443.75 to 456.25 MHz | 450 MHz | tt | schematic | met |
| translates | 443.75 to 456.25 MHz | 450 MHz | every corner | schematic | met |
| gain, at -26 dBm into 2 pF | at least -10 dB | +0.39 dB | ff_hot | schematic | met, pending the extracted core |
| spurs | at most -32 dBc | -70.1 dBc | ff_hot | schematic | met, pending the extracted core |
| spurs_mismatch, 16 samples | at most -32 dBc | -48.8 dBc | tt, sample 3 | schematic | met, pending the extracted core |
| spurs_stretch | at most -40 dBc | -70.1 dBc | ff_hot | schematic | met (stretch) |
| spurs_mismatch_stretch | at most -40 dBc | -48.8 dBc | tt, sample 3 | schematic | met (stretch) |
| halfheight | at most 0.5% of the period | 0.070% | ss_cold | schematic | met, pending the extracted core |
| halfheight_mismatch, 32 samples | at most 0.5% of the period | 0.205% | tt, sample 29 | schematic | met, pending the extracted core |
| compression, input 1 dB point | at least -6 dBm at ss_cold and ff_hot | -6.09 dBm | ss_cold | schematic | missed, pending |
| noise_figure, 290 K source | at most 12 dB | 10.6 dB | ff_hot | schematic with ideal folding | met |
| noise_figure_stretch | at most 9 dB | 10.6 dB | ff_hot | schematic with ideal folding | missed (stretch) |
| power | at most 14 mW at tt | 11.5 mW | tt | schematic | met |
| model_gain | at most 1 dB | none | | | not built, pending |

The noise figure is an estimate from .noise of the on-state path (input phase 0 and output phase 0 held on by DC clock levels) at 50 MHz, because ngspice has no periodic noise analysis and its devices are silent in transient. The 4-path folding is the ideal factor pi^2/8 (0.91 dB) until the model gives its own. The rows that the specification holds with the input core extracted (gain, spurs, spurs_mismatch, halfheight, halfheight_mismatch) are met on the schematic only. signoff/pending lists every row and part that is not met or not built, with its reason.

The design has no feedback amplifier and no self-biased block, so no stability or start-up row applies. It has no logic, because the clocks come from outside the block.

CPU time of one run of each testbench at tt on this machine, from ngspice's own count or `/usr/bin/time` around `signoff sim`:

| Testbench | Contents | CPU time |
|---|---|---|
| converter | 120 ns transient at 5 ps, FFT of the last 80 ns | 52 s |
| phases | 10 ns transient, half-height durations of the eight phases | 6 s |
| compression | eleven input levels from -26 to -3 dBm, 30 ns each | 73 s |
| noise | .op and .noise of the on-state path | 2 s |

The whole of CI (`bash .ci/run` in a fresh clone with an empty HOME) took 3 min 43 s of wall time with 8 jobs and 11 min 36 s with `JOBS=2`, each about 23 CPU minutes, on 2026-12-23 on an 8-core machine. The converter's 16 mismatch samples take about 60% of it.

## Use

The project needs the `signoff` command, the SKY130 PDK under `$PDK_ROOT`, ngspice, and Python 3 with the packages in requirements.txt. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the rows of signoff/pending.

From a fresh clone, one testbench at one corner:

    make sim BENCH=converter CORNER=tt

The tests and the whole sign-off, as CI runs them:

    make check

`make check` runs the pytest tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending. `JOBS=2 make check` limits the sign-off to two cores.
