* gp_output_buffer
.subckt gp_output_buffer readout out ibias vdd vss

* follower, body tied to its source in its own n-well
* 1.18 mA, because 1 mA slews into 2 pF at -6 dBm; the least in whole mirror fingers that keeps the
* input 1 dB point at -5 dBm or better at ss_cold. 240 um keeps the overdrive that 200 um had at 1 mA
xfol vss readout out out sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=13.92 ps=24.5

* current source mirrored from the 100 uA reference in 6 um fingers
* 25 fingers against 2 give 1.18 mA at tt, because the diode sits at 0.45 V more drain-source voltage than the source
* l = 0.35 for output resistance. Its 0.25 V saturation voltage at ss_cold stays under the 0.33 V left at the top of the -6 dBm swing
xcs out bias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.35 nf=25 ad=22.62 as=22.62 pd=13.54 ps=13.54
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* mirror gate filter
* about 100 kohm and 1.8 pF put the corner near 0.9 MHz, so neither the reference nor the resistor adds much noise at 50 MHz
xrf ibias bias vss sky130_fd_pr__res_high_po w=0.35 l=107
xcf bias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
* out also carries the follower's n-well, about 36 fF to the substrate at 240 um
cwout out vss 56f
cwbias bias vss 5f
.ends gp_output_buffer
