* extracted-style cells: flat, renumbered devices, inner nets named x1_n, parasitic capacitors
.subckt gp_input_core rf clk_ip clk_in clk_qp clk_qn vcm vdd vss path0 path1 path2 path3
X0 xgen_i clk_ip vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=7 l=0.15
X1 xgen_i clk_ip vdd vdd sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4 ps=4 w=7 l=0.15
X2 ph0 xgen_xs0_n2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4 ps=4 w=5 l=0.15
X3 ph0 xgen_xs0_n2 vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=4.5 l=0.15
X4 path2 ph2 rf vss sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=3 l=0.15
X5 rf ph0 path0 vss sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=3 l=0.15
X6 path0 ph0 rf vss sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=3 l=0.15
X7 rf ph1 path1 vss sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=3 l=0.15
X8 rf ph3 path3 vss sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=3 l=0.15
X9 vcm path3 vss sky130_fd_pr__res_high_po w=0.35 l=43
X10 path1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
X11 path0 vcm vss sky130_fd_pr__res_high_po w=0.35 l=43
X12 vcm path2 vss sky130_fd_pr__res_high_po w=0.35 l=43
X13 path0 vss sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
C0 ph0 vss 9.1f
C1 xgen_i vss 4.3f
.ends

.subckt gp_phase_gen ip in qp qn ph0 ph1 ph2 ph3 vdd vss
X0 ph0 i vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=4.5 l=0.15
X1 ph0 i vdd vdd sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4 ps=4 w=5 l=0.15
C0 ph0 vss 6.2f
.ends
