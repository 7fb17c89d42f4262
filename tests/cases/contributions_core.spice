* phase 0's devices of the merged extraction of gp_input_core, with slice 1's, a switch, passives and
* wire capacitors: flat, renumbered, drain and source as extraction left them
.subckt gp_input_core rf clk_ip clk_in clk_qp clk_qn vcm vdd vss path0 path1 path2 path3
X2 ph0 xgen_xs0_n2 vss vss sky130_fd_pr__nfet_01v8 ad=2.4288 pd=16.04 as=3.496 ps=23.98 w=14.72 l=0.15 nf=4
X12 vss clk_in xgen_i vss sky130_fd_pr__nfet_01v8 ad=3.255 pd=22.24 as=1.7325 ps=11.16 w=10.5 l=0.15 nf=2
X15 vdd clk_in xgen_i vdd sky130_fd_pr__pfet_01v8 ad=6.57173 pd=42.59 as=6.57173 ps=42.59 w=33.875 l=0.15 nf=5
X18 vdd xgen_xs1_nx xgen_xs1_n1 vdd sky130_fd_pr__pfet_01v8 ad=2.736 pd=19.18 as=1.9008 ps=12.84 w=11.52 l=0.15 nf=4
X19 path0 vss sky130_fd_pr__cap_mim_m3_1 l=20.77 w=20.77
X20 vdd xgen_xs0_nx xgen_xs0_n1 vdd sky130_fd_pr__pfet_01v8 ad=2.736 pd=19.18 as=1.9008 ps=12.84 w=11.52 l=0.15 nf=4
X43 vdd clk_ip xgen_ib vdd sky130_fd_pr__pfet_01v8 ad=6.57173 pd=42.59 as=6.57173 ps=42.59 w=33.875 l=0.15 nf=5
X57 vcm path0 vss sky130_fd_pr__res_high_po_0p35 l=43
X71 vdd clk_qp xgen_qb vdd sky130_fd_pr__pfet_01v8 ad=6.57173 pd=42.59 as=6.57173 ps=42.59 w=33.875 l=0.15 nf=5
X77 vdd clk_qn xgen_q vdd sky130_fd_pr__pfet_01v8 ad=6.57173 pd=42.59 as=6.57173 ps=42.59 w=33.875 l=0.15 nf=5
X82 vdd xgen_i xgen_ib vdd sky130_fd_pr__pfet_01v8 ad=1.612 pd=11.02 as=1.612 ps=11.02 w=5.2 l=0.15 nf=1
X92 vss xgen_qb xgen_q vss sky130_fd_pr__nfet_01v8 ad=0.682 pd=5.02 as=0.682 ps=5.02 w=2.2 l=0.15 nf=1
X102 vss xgen_xs0_nx xgen_xs0_n1 vss sky130_fd_pr__nfet_01v8 ad=2.4738 pd=17.2 as=1.3167 ps=8.64 w=7.98 l=0.15 nf=2
X104 path0 ph0 rf vss sky130_fd_pr__nfet_01v8_lvt ad=3.84 pd=26.56 as=2.97 ps=19.98 w=18 l=0.15 nf=6
X130 vdd xgen_i xgen_xs1_nx vdd sky130_fd_pr__pfet_01v8 ad=4.0734 pd=27.52 as=2.1681 ps=13.8 w=13.14 l=0.15 nf=2
X131 vdd xgen_qb xgen_xs0_nx vdd sky130_fd_pr__pfet_01v8 ad=4.0734 pd=27.52 as=2.1681 ps=13.8 w=13.14 l=0.15 nf=2
X143 vss clk_qp xgen_qb vss sky130_fd_pr__nfet_01v8 ad=3.255 pd=22.24 as=1.7325 ps=11.16 w=10.5 l=0.15 nf=2
X158 ph1 xgen_xs1_n2 vdd vdd sky130_fd_pr__pfet_01v8 ad=7.566 pd=49.16 as=7.566 ps=49.16 w=40.74 l=0.15 nf=7
X160 ph0 xgen_xs0_n2 vdd vdd sky130_fd_pr__pfet_01v8 ad=7.566 pd=49.16 as=7.566 ps=49.16 w=40.74 l=0.15 nf=7
X185 xgen_xs1_mid xgen_q xgen_xs1_nx vss sky130_fd_pr__nfet_01v8 ad=2.1235 pd=14.94 as=1.13024 ps=7.51 w=6.85 l=0.15 nf=2
X188 xgen_xs0_mid xgen_i xgen_xs0_nx vss sky130_fd_pr__nfet_01v8 ad=2.1235 pd=14.94 as=1.13024 ps=7.51 w=6.85 l=0.15 nf=2
X189 vss xgen_qb xgen_xs0_mid vss sky130_fd_pr__nfet_01v8 ad=2.4304 pd=16.92 as=1.2936 ps=8.5 w=7.84 l=0.15 nf=2
X194 vdd xgen_xs1_n1 xgen_xs1_n2 vdd sky130_fd_pr__pfet_01v8 ad=3.22526 pd=22.27 as=2.24072 ps=14.9 w=13.58 l=0.15 nf=4
X198 vdd xgen_xs0_n1 xgen_xs0_n2 vdd sky130_fd_pr__pfet_01v8 ad=3.22526 pd=22.27 as=2.24072 ps=14.9 w=13.58 l=0.15 nf=4
X237 ph1 xgen_xs1_n2 vss vss sky130_fd_pr__nfet_01v8 ad=2.4288 pd=16.04 as=3.496 ps=23.98 w=14.72 l=0.15 nf=4
X266 vss xgen_q xgen_qb vss sky130_fd_pr__nfet_01v8 ad=0.682 pd=5.02 as=0.682 ps=5.02 w=2.2 l=0.15 nf=1
X322 vss clk_ip xgen_ib vss sky130_fd_pr__nfet_01v8 ad=3.255 pd=22.24 as=1.7325 ps=11.16 w=10.5 l=0.15 nf=2
X351 vss xgen_ib xgen_i vss sky130_fd_pr__nfet_01v8 ad=0.682 pd=5.02 as=0.682 ps=5.02 w=2.2 l=0.15 nf=1
X356 vss xgen_xs1_nx xgen_xs1_n1 vss sky130_fd_pr__nfet_01v8 ad=2.4738 pd=17.2 as=1.3167 ps=8.64 w=7.98 l=0.15 nf=2
X394 vss xgen_i xgen_xs1_mid vss sky130_fd_pr__nfet_01v8 ad=2.4304 pd=16.92 as=1.2936 ps=8.5 w=7.84 l=0.15 nf=2
X424 vdd xgen_qb xgen_q vdd sky130_fd_pr__pfet_01v8 ad=1.612 pd=11.02 as=1.612 ps=11.02 w=5.2 l=0.15 nf=1
X465 vss xgen_xs1_n1 xgen_xs1_n2 vss sky130_fd_pr__nfet_01v8 ad=1.7267 pd=12.38 as=0.91904 ps=6.23 w=5.57 l=0.15 nf=2
X469 vss xgen_xs0_n1 xgen_xs0_n2 vss sky130_fd_pr__nfet_01v8
+ ad=1.7267 pd=12.38 as=0.91904 ps=6.23 w=5.57 l=0.15 nf=2
X541 vss xgen_i xgen_ib vss sky130_fd_pr__nfet_01v8 ad=0.682 pd=5.02 as=0.682 ps=5.02 w=2.2 l=0.15 nf=1
X565 vdd xgen_q xgen_xs1_nx vdd sky130_fd_pr__pfet_01v8 ad=0.4619 pd=3.6 as=0.4619 ps=3.6 w=1.49 l=0.15 nf=1
X568 vdd xgen_i xgen_xs0_nx vdd sky130_fd_pr__pfet_01v8 ad=0.4619 pd=3.6 as=0.4619 ps=3.6 w=1.49 l=0.15 nf=1
X614 vdd xgen_q xgen_qb vdd sky130_fd_pr__pfet_01v8 ad=1.612 pd=11.02 as=1.612 ps=11.02 w=5.2 l=0.15 nf=1
X618 vss clk_qn xgen_q vss sky130_fd_pr__nfet_01v8 ad=3.255 pd=22.24 as=1.7325 ps=11.16 w=10.5 l=0.15 nf=2
X679 vdd xgen_ib xgen_i vdd sky130_fd_pr__pfet_01v8 ad=1.612 pd=11.02 as=1.612 ps=11.02 w=5.2 l=0.15 nf=1
Cw0 clk_in clk_ip 2.96891e-15
Cw1 clk_in clk_qn 2.94e-18
Cw2 clk_in vdd 1.35908e-14
Cw3 clk_in vss 8.73882e-15
Cw4 clk_in xgen_i 1.13381e-15
Cw5 clk_in xgen_ib 5.5216e-16
.ends gp_input_core
