* gp_input_switches
.subckt gp_input_switches rf path0 path1 path2 path3 ph0 ph1 ph2 ph3 vcm vss

* switches, drains on rf
* 18 um gives 39 ohm at vgs = 1.6 V over tt, ss_cold and ff_hot; 6 fingers of 3 um
xsw0 rf ph0 path0 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=1.74 ps=8.32
xsw1 rf ph1 path1 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=1.74 ps=8.32
xsw2 rf ph2 path2 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=1.74 ps=8.32
xsw3 rf ph3 path3 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=1.74 ps=8.32

* path capacitors, top plate on the path
* 41.7 um square is 3.50 pF at 2 fF/um2 with the kit's 0.15 um edge growth
xc0 path0 vss sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
xc1 path1 vss sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
xc2 path2 vss sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
xc3 path3 vss sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7

* common mode
* about 40 kohm, so its noise is small against the 50 ohm source
xcm0 path0 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
xcm1 path1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
xcm2 path2 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
xcm3 path3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43

* wire loads
cwrf rf vss 10f
cwp0 path0 vss 5f
cwp1 path1 vss 5f
cwp2 path2 vss 5f
cwp3 path3 vss 5f
.ends gp_input_switches
