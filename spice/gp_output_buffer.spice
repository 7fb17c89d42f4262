* gp_output_buffer
.subckt gp_output_buffer readout out ibias vdd vss

* follower, body tied to its source in its own n-well
* 200 um gives gm of about 10 mS at 1 mA, a pole near 800 MHz into 2 pF
xfol vss readout out out sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=29 pd=11.6 ps=31.6

* current source, 10:1 mirror of the 100 uA reference
* l = 0.35 for output resistance; 120 um leaves 0.26 V of saturation voltage against 0.66 V of headroom at tt
xcs out bias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=24 ad=17.4 as=17.4 pd=7 ps=19
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=1.74 as=1.74 pd=0.58 ps=12.6

* mirror gate filter
* 100 kohm and 0.8 pF put the corner near 2 MHz, so the reference's noise is not multiplied by ten at the output
xrf ibias bias vss sky130_fd_pr__res_high_po w=0.35 l=107
xcf bias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
cwout out vss 20f
cwbias bias vss 5f
.ends gp_output_buffer
