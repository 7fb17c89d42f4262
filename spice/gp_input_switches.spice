* gp_input_switches
.subckt gp_input_switches rf path0 path1 path2 path3 ph0 ph1 ph2 ph3 vcm vss

* switches, drains on rf
* 18 um gives about 46 ohm at vgs = 1.6 V (model bench, tt to ff_hot); 6 fingers of 3 um
xsw0 rf ph0 path0 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=1.74 ps=8.32
xsw1 rf ph1 path1 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=1.74 ps=8.32
xsw2 rf ph2 path2 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=1.74 ps=8.32
xsw3 rf ph3 path3 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=1.74 ps=8.32

* path capacitors, top plate on the path, four units each for the common-centroid array
* 20.77 um square is 0.875 pF at 2 fF/um2 with the kit's 0.15 um edge growth, so four make 3.50 pF
xc0a path0 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc0b path0 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc0c path0 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc0d path0 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc1a path1 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc1b path1 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc1c path1 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc1d path1 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc2a path2 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc2b path2 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc2c path2 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc2d path2 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc3a path3 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc3b path3 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc3c path3 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
xc3d path3 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77

* common mode
* about 40 kohm, so its noise is small against the 50 ohm source
xcm0 path0 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
xcm1 path1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
xcm2 path2 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
xcm3 path3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
.ends gp_input_switches
