* gp_output_switches
.subckt gp_output_switches path0 path1 path2 path3 ph0 ph1 ph2 ph3 readout vcm vss

* switches, drains on readout
* 36 um for about 23 ohm, so the output switch adds little to the noise; wider switches' drains
* would take the readout node past 0.25 pF. The drains, the narrower side of 3 um fingers, sit on readout
xsw0 readout ph0 path0 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=3.48 ps=10.06
xsw1 readout ph1 path1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=3.48 ps=10.06
xsw2 readout ph2 path2 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=3.48 ps=10.06
xsw3 readout ph3 path3 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=3.48 ps=10.06

* holds the follower gate at vcm in the gaps between phases; about 40 kohm, so it draws little of the path signal through the on switch
xcm readout vcm vss sky130_fd_pr__res_high_po w=0.35 l=43

* wire loads
cwro readout vss 15f
.ends gp_output_switches
