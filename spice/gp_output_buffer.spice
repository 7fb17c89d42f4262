* gp_output_buffer
.subckt gp_output_buffer readout out ibias vdd vss

* follower, body tied to its source in its own n-well
* 200 um gives gm of about 10 mS at 1 mA, a pole near 800 MHz into 2 pF
xfol vss readout out out sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18

* current source mirrored from the 100 uA reference in 6 um fingers
* 21 fingers against 2 give 0.99 mA at tt, because the diode sits at 0.45 V more drain-source voltage than the source
* l = 0.35 for output resistance. Its 0.25 V saturation voltage at ss_cold stays under the 0.34 V left at the top of the -6 dBm swing
xcs out bias vdd vdd sky130_fd_pr__pfet_01v8 w=126 l=0.35 nf=21 ad=19.14 as=19.14 pd=12.38 ps=12.38
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* mirror gate filter
* about 100 kohm and 1.8 pF put the corner near 0.9 MHz, so neither the reference nor the resistor adds much noise at 50 MHz
xrf ibias bias vss sky130_fd_pr__res_high_po w=0.35 l=107
xcf bias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
* out also carries the follower's n-well, about 30 fF to the substrate
cwout out vss 50f
cwbias bias vss 5f
.ends gp_output_buffer
