* gp_output_buffer
.subckt gp_output_buffer readout out ibias vdd vss

* follower, body tied to its source in its own n-well
* 560 um at 1.7 mA gives about 17 mS at ff_hot and 20 mS at tt, for the output side's noise.
* Its gate-drain overlap (about 50 fF) is not bootstrapped, so it is no wider: the readout node stays within 0.25 pF.
* 1.7 mA rather than 2.2 mA, because the phase generators need 9.3 mW of the 12.7 mW power budget
xfol vss readout out out sky130_fd_pr__pfet_01v8 w=560 l=0.15 nf=112 ad=81.2 as=82.65 pd=32.48 ps=43.06

* current source mirrored from the 100 uA reference in 6 um fingers
* 37 fingers against 2 give about 1.7 mA at tt, because the diode sits at 0.45 V more drain-source voltage than the source
* l = 0.35 for output resistance, at the overdrive of the 1.2 mA source before it, which the headroom at ss_cold allows
xcs out bias vdd vdd sky130_fd_pr__pfet_01v8 w=222 l=0.35 nf=37 ad=32.19 as=32.19 pd=19.27 ps=19.27
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* mirror gate filter
* about 100 kohm and 1.8 pF put the corner near 0.9 MHz, so neither the reference nor the resistor adds much noise at 50 MHz
xrf ibias bias vss sky130_fd_pr__res_high_po w=0.35 l=107
xcf bias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
* out also carries the follower's n-well, about 85 fF to the substrate at 560 um
cwout out vss 105f
cwbias bias vss 8f
.ends gp_output_buffer
