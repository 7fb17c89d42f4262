gaspath datasheet
=================

gaspath is a 4-path frequency-translating down-converter for the SkyWater SKY130 process, an analog IP block for a software-defined radio receiver. A 1.45 GHz band from a 50 ohm source is sampled by four nfet_01v8_lvt switches, driven by 25% phases at f1 = 1.5 GHz, onto four 3.5 pF MIM path capacitors. Four more switches, driven by 25% phases at f2 = 0.4 GHz, read the capacitors in the opposite rotation into a pfet_01v8 source follower that drives 2 pF. The band leaves at f1 + f2 - fin = 450 MHz with its bandwidth unchanged and its spectrum inverted.

The untrimmed image and harmonic spurs are set by how well the four phases' half-height durations match. Both phase generators build every phase from one NAND2 slice with a tapered buffer. The rise-minus-fall delays of the five stages from the clock receiver to the switch gate add with alternating signs, and the sizes hold their sum within 1 ps at tt and at ss and ff with every combination of 1.7 and 1.9 V and -20 and 85 C, so the pulse width stays within 0.14% of a quarter period with equal rise and fall times at the clock pins. The input switches, their capacitors and their phase generator form one drawn cell, gp_input_core, with common-centroid capacitors and matched clock routing.

The block has no logic. The clocks come from outside, and nothing acts on a state during operation, so no logic testbench, timing library or OpenROAD flow applies.

Block diagram
-------------

.. code-block:: text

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Pin
     - Direction
     - Description
   * - rf
     - input
     - Signal from a 50 ohm source whose DC level is vcm
   * - clk1_ip, clk1_in, clk1_qp, clk1_qn
     - input
     - 1.5 GHz differential quadrature clocks of 50% duty, I leading Q by 90 degrees, rail to rail
   * - clk2_ip, clk2_in, clk2_qp, clk2_qn
     - input
     - 0.4 GHz clocks of the same form
   * - vcm
     - input
     - Common-mode reference of the paths and the readout node, 0.20 V
   * - ibias
     - input
     - Bias reference, 100 uA drawn out of the pin
   * - out
     - output
     - Follower output, for a 2 pF load
   * - vdd
     - supply
     - 1.7 V to 1.9 V
   * - vss
     - supply
     - Ground

The rf pin has no ESD protection in the block. Its protection belongs to the pad, whose capacitance adds to the 50 ohm source's load and is not included in any figure below. The rf pin itself carries about 25 fF of drawn wiring to vss.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Input clock frequency f1
     -
     - 1.5
     -
     - GHz
   * - Output clock frequency f2
     -
     - 0.4
     -
     - GHz
   * - Clock rise and fall time, 10 to 90 %, into 100 ohm, equal at each pin
     -
     - 40
     -
     - ps
   * - Input frequency fin
     - 1.40
     - 1.45
     - 1.49
     - GHz
   * - Source resistance
     -
     - 50
     -
     - ohm
   * - Load capacitance at out
     -
     - 2
     -
     - pF
   * - vcm
     -
     - 0.20
     -
     - V
   * - ibias
     -
     - 100
     -
     - uA

The corners of every characterisation below are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). The half-height duration is also characterised at ss and ff with every combination of 1.7 and 1.9 V and -20 and 85 C. Mismatch runs use fixed seeds at tt, and those of the half-height duration also at ss_cold, ff_hot, ss at 1.7 V and 85 C, and ff at 1.7 V and -20 C. The supply is ideal in every figure but those of the packaged supply below.

The half-height figures hold for equal rise and fall times at every clock pin. Each receiver output follows its own pin's edges, so unequal rise and fall times widen or narrow all four phases of a group alike, and a large enough difference between them fails the 0.5% width limit. No figure below was measured with unequal edges.

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners, or over the mismatch samples or crossings where the condition names them, and typical is tt. The source is the simulated netlist: gp_input_core and both phase generators extracted from their layout (parallel fingers merged), with gp_output_switches and gp_output_buffer from their schematics with estimated wire loads. Run C is ``bash .ci/run`` in a fresh clone of commit 62f7ad2 with an empty HOME on 2026-12-24, alone on an eight-core machine, which ended in SIGNOFF PASS for gp_input_core and gp_phase_gen and in SIGNOFF OPEN for gaspath, on the gate_peak row of signoff/pending. The gate edges are from the phases testbench's runs in the same CI run. Other runs are named where they are used.

.. list-table::
   :header-rows: 1
   :widths: 26 22 9 9 9 7 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Conversion gain (output tone over half the source emf)
     - -26 dBm at 1.45 GHz, 450 MHz into 2 pF
     - 0.67
     - 1.10
     - 1.20
     - dB
     - extracted core, run C
   * - Strongest output tone, 25 MHz to 2 GHz
     - as above
     - 450
     - 450
     - 450
     - MHz
     - extracted core, run C
   * - Image and harmonic spurs (50, 350, 1250, 1550, 1650, 1950 MHz), worst
     - as above, no trim
     - -60.3
     - -58.1
     - -56.6
     - dBc
     - extracted core, run C
   * - Spurs under mismatch, worst
     - 16 samples at tt
     - -61.9
     -
     - -49.2
     - dBc
     - extracted core, run C
   * - Spurs behind a packaged supply, worst
     - 1 nH and 0.5 ohm in each rail
     - -52.4
     - -52.4
     - -49.9
     - dBc
     - extracted core, run C
   * - Half-height duration error, worst of eight phases
     - against 25% of the period
     - 0.064
     - 0.083
     - 0.122
     - % of period
     - extracted core, run C
   * - Half-height duration error at the supply and temperature crossings
     - ss and ff at 1.7 and 1.9 V and -20 and 85 C
     - 0.061
     -
     - 0.134
     - % of period
     - extracted core, run C
   * - Half-height duration error under mismatch
     - 32 samples at tt
     - 0.067
     -
     - 0.218
     - % of period
     - extracted core, run C
   * - Half-height duration error under mismatch
     - 16 samples at each of ss_cold and ff_hot
     - 0.070
     -
     - 0.305
     - % of period
     - extracted core, run C
   * - Half-height duration error under mismatch
     - 16 samples at ss, 1.7 V, 85 C
     - 0.116
     -
     - 0.279
     - % of period
     - extracted core, run C
   * - Half-height duration error under mismatch
     - 16 samples at ff, 1.7 V, -20 C
     - 0.096
     -
     - 0.346
     - % of period
     - extracted core, run C
   * - Half-height duration error behind a packaged supply
     - 1 nH and 0.5 ohm in each rail
     - 0.123
     - 0.159
     - 0.198
     - % of period
     - extracted core, run C
   * - Random sigma of an input phase's half-height duration
     - ss_cold, contribution table
     -
     -
     - 0.122
     - % of period
     - extracted core, make contributions at commit e887901
   * - Switch gate peak
     - eight phases
     - 1.847
     - 1.934
     - 2.019
     - V
     - extracted core, run C
   * - Switch gate edge, 10 to 90 %, rising and falling
     - input phase 0
     - 34 and 19
     - 38 and 19
     - 47 and 22
     - ps
     - extracted core, run C
   * - Input 1 dB compression, available power
     - ss_cold and ff_hot
     - -4.00
     -
     - -2.64
     - dBm
     - extracted core, run C
   * - Noise figure, 290 K source (estimate)
     - 450 MHz
     - 8.09
     - 9.08
     - 10.43
     - dB
     - extracted core and model, run C
   * - Supply power, both clock groups running
     - tt
     -
     - 13.47
     -
     - mW
     - extracted core, run C
   * - Model gain against the transistors, magnitude of the difference
     - -26 dBm
     - 0.035
     - 0.038
     - 0.068
     - dB
     - model and extracted core, run C
   * - Input switch on-resistance
     - vgs = vdd - vcm
     - 46.2
     - 46.2
     - 47.0
     - ohm
     - extracted core, model bench, run C
   * - Output switch on-resistance
     - vgs = vdd - vcm
     - 23.1
     - 23.1
     - 23.5
     - ohm
     - schematic, model bench, run C
   * - Path capacitance, with wiring and switches
     -
     - 3.40
     - 3.82
     - 4.26
     - pF
     - extracted core, model bench, run C
   * - Readout node capacitance at 450 MHz
     -
     - 210
     - 221
     - 245
     - fF
     - schematic, model bench, run C
   * - Follower gain into 2 pF at 450 MHz
     -
     - -2.25
     - -1.70
     - -1.35
     - dB
     - schematic, model bench, run C

Each spur is referred to the 450 MHz tone from a coherent FFT of 80 ns recorded after 40 ns of settling. The post builds its tones from the f1, f2 and fin that the deck's run used, and stops when the strongest tone in the band is not the planned wanted tone. The tones that no row limits are larger: at tt the 1150 MHz and 1450 MHz products of the ideal converter are at -12.4 and -29.5 dBc, and the 1600, 300 and 1900 MHz clock products at -23.9, -25.1 and -26.4 dBc (doc/tables/spectrum_tt.csv, ``make sweep-spectrum`` on the sources of commit 62f7ad2).

Follower headroom
-----------------

The compression testbench prints, at each input level, the follower's least drain current and the current source's least drain-source voltage over the record. The 1 mA-class follower of the first design slewed near its 1 dB point. At 1.36 mA the follower comes close to cutting off for a moment in each period from about -6 dBm at ss_cold, while the gain has not yet fallen by 1 dB.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - 1 dB point
     - Follower least current, -26 dBm
     - Follower least current, -6 dBm
     - Source least drain-source voltage, -6 dBm
     - Source least drain-source voltage, 0 dBm
   * - ss_cold
     - -4.00 dBm
     - 0.81 mA
     - 18 uA
     - 0.369 V
     - 0.291 V
   * - ff_hot
     - -2.64 dBm
     - 1.02 mA
     - 69 uA
     - 0.935 V
     - 0.812 V

The figures are from run C.

Third-order intercept
---------------------

Two tones of equal available power at 1.4375 and 1.4625 GHz leave at 462.5 and 437.5 MHz, and their third-order products at 487.5 and 412.5 MHz. Each product's input intercept is the power per tone plus half the difference between the product and the output tone that it carries squared, and the table gives the lower of the two. Levels are from a coherent FFT of 80 ns recorded after 40 ns of settling, with each tone's available power measured from the source's emf.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - IIP3 at -20 dBm per tone (dBm)
     - IIP3 at -14 dBm per tone (dBm)
     - Product slope (dB/dB)
     - Tone slope (dB/dB)
   * - tt
     - 4.04
     - 4.16
     - 2.927 to 2.960
     - 0.966 to 0.970
   * - ss_cold
     - 3.25
     - 3.48
     - 2.884 to 2.929
     - 0.961 to 0.966
   * - ff_hot
     - 5.27
     - 5.27
     - 2.972 to 3.002
     - 0.972 to 0.975

The figures are from ``make sweep-iip3`` on the sources of commit 62f7ad2 (doc/tables/iip3.csv). The slopes are taken between the two levels, for both products and both tones. The tones' gain is 0.15 to 0.24 dB lower at -14 dBm per tone than at -20 dBm, so the intercept from the higher level is up to 0.23 dB above the one from the lower. The intercepts are 1.2 to 1.4 dB lower than with the 1.7 mA follower before (the same sweep on the sources of commit f93bd27).

Pin characteristics
-------------------

The ibias pin's compliance is the voltage left at the pin for the external sink while it draws 100 uA, with both clock groups running. A clock pin's input capacitance is the charge that it draws over one swing of the converter bench's driver (rail to rail, 40 ps from 10 to 90 % behind 100 ohm), divided by the supply. It is averaged over the whole periods of a 10 ns record after 10 ns of settling, and the rising and falling swings agree within 0.02 fF. The table gives the range over the four pins of each clock pair.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - ibias pin voltage (V)
     - clk1_ip, clk1_in, clk1_qp, clk1_qn (fF)
     - clk2_ip, clk2_in, clk2_qp, clk2_qn (fF)
   * - tt
     - 0.575
     - 92.77 to 94.55
     - 70.37 to 70.48
   * - ss_cold
     - 0.387
     - 88.90 to 90.66
     - 66.54 to 66.64
   * - ff_hot
     - 0.783
     - 96.39 to 98.20
     - 74.03 to 74.14

The figures are from ``make sweep-pins`` on the sources of commit 62f7ad2 (doc/tables/pins.csv). The 1.5 GHz pins carry about 23 fF more than the 0.4 GHz pins, the clock inputs' routes across the decoupling block to the core's edge, and clk1_qn about 1.5 fF less than the other three. The ibias pin sits at the supply less the source-gate voltage of the mirror's diode-connected reference, so the compliance is least at ss_cold, with the lowest supply and the highest threshold.

Packaged supply
---------------

The phases_supply testbench feeds the converter through 1 nH and 0.5 ohm in each of vdd and vss, against the 59 pF of MOS decoupling under the phase generator (gp_decap), and measures the half-height durations over the last 8 ns of a 16 ns run, after the leads' ringing near 0.5 GHz has settled. The worst single pulse of the eight phases is 0.159% at tt, 0.198% at ss_cold and 0.123% at ff_hot (run C), against 0.5% in the project's row halfheight_supply. The converter_supply testbench runs the converter behind the same leads on a 40 ns record after 40 ns of settling, and its worst limited spur is -52.4 dBc at tt, -49.9 dBc at ss_cold and -51.6 dBc at ff_hot (run C), against -58.1, -56.6 and -60.3 dBc with the ideal supply, because the two clock groups' supply currents modulate each other's edges through the shared leads. The project's row spurs_supply holds it within -32 dBc.

Model
-----

gaspath/model.py computes the converter's harmonic transfer functions. Each phase is a trapezoid known by its two half-height crossings and its 10 to 90 % edges, and its Fourier coefficients weight the transfer of an input tone through harmonic n of the input commutator and harmonic m of the output commutator, as in "Analysis of Clock Signals Imperfections and Their Impact on an N-path Frequency Down-converter" (Labrunee, Sombrin, David, Cazaux), Sections II to IV. Each path is the switched-RC kernel of "Behavioural modelling with the reception of a modulated signal of a radio-frequency receiver based on N-path filters and mixers" (Gubert, Lolis), Section II.A, equation (3), with the source resistance and the switch's on-resistance in series. Each output path's readout settling (its switch's Ron times the readout capacitance) delays its readout window, and the follower's complex gain, tabulated from 10 MHz to 2.1 GHz, scales every output tone.

Each read also shares charge between the readout node, which still holds the previous path's value, and the path that it joins. The read starts with a = Cro / (C + Cro) of the step between the two paths, which the refresh through Rs + Ron then lets decay during the read and over the three reads until the path is read again. For a tone at f from paths at f_p, read every T_r = T2 / 4, the transfer of each pair of harmonics is multiplied by::

   H = 1 - j 2 pi (f - f_p) T_r a E / (1 - a r / z - (1 - a) q / z^4),    z = exp(j 2 pi f T_r)

where r and q are what the refresh leaves of an error at the end of its read and at the path's next read, and E weighs the decaying error over the read. Held paths without refresh give (1 - a) / (1 - a / z), which for a = 0.1 costs 1.12 dB at 450 MHz, whose phase steps by 101.25 degrees from read to read. The model applies H to the paths' baseband (up to f1 / 2), because its single-pole kernel does not give the value of the paths' ripple at a read's start.

The model bench (``signoff sim signoff/gaspath.toml model``) takes every parameter from block runs at the corner: Ron of the eight switches from an operating point, the path and readout capacitance from an ac run, the eight half-height crossings and edges from a 6 ns phase run, and the follower's gain from an ac run. It compares the model with a 60 ns transistor run of the converter.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Model gain (dB)
     - Transistor gain (dB)
     - Difference (dB)
     - Model spur (dBc)
     - Transistor spur (dBc)
     - Noise folding (dB)
   * - tt
     - 1.30
     - 1.29
     - 0.006
     - -57.6
     - -56.7
     - 1.58
   * - ss_cold
     - 1.49
     - 1.40
     - 0.087
     - -55.6
     - -54.8
     - 1.47
   * - ff_hot
     - 0.87
     - 0.88
     - 0.014
     - -58.6
     - -58.1
     - 1.70

The figures are from run C. The readout node shares a = 0.054, 0.046 and 0.067 of each step with its path at tt, ss_cold and ff_hot, which takes 0.51, 0.47 and 0.59 dB off the wanted tone. Before the model had the charge sharing, it read 0.24 to 0.26 dB above the transistors of the earlier output side (``bash .ci/run`` at commit 19a1fab).

The model reproduces both results of the clock-imperfections paper. With the half-height duration held, 30 ps edges of any kind move its gain by less than 0.1 dB and its spurs by less than 1 dB. A 2-cycle width error raises only the tones around odd harmonics of f2, and a 4-cycle one raises the tones around every harmonic but the fourth. The same patterns appear on transistors when the bench's input clocks are skewed:

.. list-table::
   :header-rows: 1
   :widths: 12 10 13 13 13 13 13 13

   * - Tone (MHz)
     - Harmonic of f2
     - Model, matched
     - Model, 2-cycle
     - Model, 4-cycle
     - Transistors, matched
     - Transistors, 2-cycle
     - Transistors, 4-cycle
   * - 50
     - 0
     - -58.4
     - -58.2
     - -35.9
     - -61.6
     - -59.5
     - -37.0
   * - 350
     - 1
     - -70.5
     - -36.1
     - -45.6
     - -61.7
     - -38.2
     - -49.5
   * - 750
     - 2
     - -29.3
     - -29.3
     - -28.1
     - -35.8
     - -35.8
     - -33.9
   * - 850
     - 2
     - -39.3
     - -39.3
     - -42.4
     - -51.2
     - -51.1
     - -49.1
   * - 1250
     - 3
     - -70.8
     - -50.1
     - -61.1
     - -77.8
     - -51.7
     - -61.0
   * - 1550
     - 4
     - -73.4
     - -69.6
     - -72.0
     - -77.8
     - -59.6
     - -70.9
   * - 1650
     - 4
     - -72.2
     - -71.9
     - -71.8
     - -74.6
     - -76.4
     - -79.3
   * - 1950
     - 5
     - -73.3
     - -55.7
     - -64.4
     - -73.6
     - -60.0
     - -62.7

Levels are in dBc at tt, with each pattern at a width error of 1% of the input period (doc/tables/dissymmetry_tones.csv, ``make sweep-width``). On transistors the 2-cycle error also lifts the 1550 MHz tone by 18 dB, to 21 dB below the image. That tone is reached through the input's second harmonic, where the 2-cycle pattern is allowed as well, and the paper's rule holds for the tones reached through the fundamental. The model's kernel overstates the paths' content far from the baseband, so its 750 and 850 MHz tones, which come through the input's second harmonic, are 6 to 12 dB above the transistors'.

Typical characteristics
-----------------------

.. figure:: plots/fin.png

   Conversion gain and worst spur against the input frequency, from the model at each corner and from transistors at tt (doc/tables/fin.csv, ``make sweep-fin``). At 1.40 GHz every spur tone lies on a multiple of 100 MHz, where other products of the converter also land, so the worst spur there is not a dissymmetry spur.

.. figure:: plots/width.png

   Worst spur against a 2-cycle and a 4-cycle width error of the input phases at tt, from the model and from transistors with skewed input clocks (doc/tables/width.csv, ``make sweep-width``). The spur limit is reached at about 1.6% of the period in the model and 2% on transistors, against a worst measured error of 0.26% under mismatch.

.. figure:: plots/compression.png

   Conversion gain against available input power at ss_cold and ff_hot (doc/tables/compression.csv, ``make sweep-compression``).

.. figure:: plots/spectrum_tt.png

   Output spectrum at tt, -26 dBm at 1.45 GHz (doc/tables/spectrum_tt.csv, ``make sweep-spectrum``).

The tables under doc/tables name the command, date and commit that made them, and ``make plots`` draws the pictures from them.

Layout
------

.. figure:: gp_input_core.png

   gp_input_core: the 4 x 4 common-centroid array of 0.875 pF MIM units (top), the four switches on one rf bar and the res_high_po resistors (middle), and the phase generator (bottom).

gp_input_core and gp_phase_gen are drawn by layout/gp_input_core.py from the sizes in the schematics. Both have zero DRC errors in the kit's KLayout deck and Magic's rules, and match their schematics in LVS (run C).

Deviations from the specification's description
-----------------------------------------------

The follower runs at 1.36 mA at tt rather than the 1 mA that the specification describes, because the binding compression row stands over the description's bias. At -6 dBm the 2 pF load needs 2 pi x 450 MHz x 2 pF x 0.18 V = 1.02 mA of peak current, so a 1 mA follower slews (its 1 dB point was -6.09 dBm at ss_cold). At 1.36 mA the 1 dB point is -4.00 dBm at ss_cold and -2.64 dBm at ff_hot (run C). The bias is not higher because the converter is held within 13.5 mW at tt and the phase generators take what the width rows need: the follower takes 1.36 mA x 1.8 V = 2.44 mW and the reference 0.18 mW.

The output switches are 36 um (23 ohm) rather than the input switches' size, for noise, so the two groups' switches differ while one phase generator cell drives both.

The switches measure about 46 ohm rather than the description's 40 ohm, at vgs = vdd - vcm. The path capacitance is 3.5 pF of MIM plus about 0.26 pF of switch and wiring capacitance at tt.

Limits
------

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise testbench runs .noise on the on-state path at 50 MHz, with input phase 0 and output phase 0 held on by DC clock levels. The model then folds the source and input switch noise over the clock harmonics (1.47 to 1.70 dB) and refers the rest of the noise to the input through the converter's gain rather than the on-state path's (3.0 to 3.2 dB more), with matched, sharp phases and the corner's Ron and C of path 0. Sharp phases fold the most noise, so the estimate errs high for that part. The ac run's capacitance of path 0 also holds the readout node, which the on-state path keeps connected (4.13 pF at tt). A second readout in the same deck, with every switch off, gives the readout capacitance at 450 MHz (219 fF at tt), and the model takes the difference as the path's capacitance and the readout's for its charge sharing.

The follower and its current source make 45 to 55% of the on-state path's noise (run C), and the noise figure misses the 9 dB stretch row at ff_hot (10.43 dB) and tt (9.08 dB) while it meets it at ss_cold (8.09 dB).

The switch gates reach 2.019 V at ff_hot for about 25 ps before each falling edge, 0.12 V above the supply and 0.22 V above the kit's 1.8 V device rating (run C). The project's row gate_peak holds them to 1.95 V and is not met. The peak is set by the edge rate of the last stage's input, and a slower edge would break the width and power budgets (doc/attempts/).

The gain figures hold once the follower's bias has settled through the mirror's gate filter (about 100 kohm and 1.8 pF, a time constant near 0.18 us), several of its time constants after the supply and ibias are applied. Until then the gain lies below its limit. No testbench characterises the start-up.

The input frequency range is that of the sweep, 1.40 to 1.49 GHz. At 1.50 GHz the baseband falls to DC and the wanted tone lies on the 400 MHz clock.
