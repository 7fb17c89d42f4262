* gp_output_buffer
.subckt gp_output_buffer readout out ibias vdd vss

* follower, body tied to its source in its own n-well
* 500 um for the output side's noise. Its gate-drain overlap (about 45 fF) is not bootstrapped,
* and at 1.36 mA less of its gate is, so it is no wider: the readout node stays within 0.25 pF
* (245 fF at ff_hot, 260 fF at 560 um)
* 1.36 mA at tt, near the least that the compression margin allows, because the phase generators take
* about 10.8 mW of the converter's 13.5 mW at tt for the width rows
xfol vss readout out out sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=29 ps=39.58

* current source mirrored from the 100 uA reference
* 28 fingers of 6.11 um against 2 of 6 um give about 1.36 mA at tt, more than the width ratio
* because the diode sits at 0.45 V more drain-source voltage than the source
* l = 0.35 for output resistance, at the overdrive of the 1.2 mA source before it, which the headroom at ss_cold allows
xcs out bias vdd vdd sky130_fd_pr__pfet_01v8 w=171.08 l=0.35 nf=28 ad=24.807 as=26.579 pd=93.66 ps=100.35
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* mirror gate filter
* about 100 kohm and 1.8 pF put the corner near 0.9 MHz. The reference and the resistor still make
* about 4 % of the output noise at ff_hot, 0.17 dB of noise figure
xrf ibias bias vss sky130_fd_pr__res_high_po w=0.35 l=107
xcf bias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
* out also carries the follower's n-well, about 85 fF to the substrate at 560 um, kept at 500 um
cwout out vss 105f
cwbias bias vss 8f
.ends gp_output_buffer
