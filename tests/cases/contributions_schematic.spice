* gp_input_core cut down to the phase generator's first two slices and one switch, with the device and
* net names of the project's schematic
.subckt gp_clock_receiver inp inn outp outn vdd vss
xn1 outn inp vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=2
xp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8 w=33.88 l=0.15 nf=5
xn2 outp inn vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=2
xp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8 w=33.88 l=0.15 nf=5
xn3 outn outp vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15
xp3 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15
xn4 outp outn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15
xp4 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15
.ends gp_clock_receiver

.subckt gp_phase_slice a b ph vdd vss
xna nx a mid vss sky130_fd_pr__nfet_01v8 w=6.85 l=0.15 nf=2
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=0.15 nf=2
xpa nx a vdd vdd sky130_fd_pr__pfet_01v8 w=1.49 l=0.15
xpb nx b vdd vdd sky130_fd_pr__pfet_01v8 w=13.14 l=0.15 nf=2
xn1 n1 nx vss vss sky130_fd_pr__nfet_01v8 w=7.98 l=0.15 nf=2
xp1 n1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=11.52 l=0.15 nf=4
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=5.57 l=0.15 nf=2
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=13.58 l=0.15 nf=4
xn3 ph n2 vss vss sky130_fd_pr__nfet_01v8 w=14.71 l=0.15 nf=4
xp3 ph n2 vdd vdd sky130_fd_pr__pfet_01v8 w=40.75 l=0.15 nf=7
.ends gp_phase_slice

.subckt gp_phase_gen ip in qp qn ph0 ph1 vdd vss
xri ip in i ib vdd vss gp_clock_receiver
xrq qp qn q qb vdd vss gp_clock_receiver
xs0 i qb ph0 vdd vss gp_phase_slice
xs1 q i ph1 vdd vss gp_phase_slice
.ends gp_phase_gen

.subckt gp_input_switches rf path0 ph0 vss
xsw0 rf ph0 path0 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6
.ends gp_input_switches

.subckt gp_input_core rf clk_ip clk_in clk_qp clk_qn vcm vdd vss path0 path1 path2 path3
xgen clk_ip clk_in clk_qp clk_qn ph0 ph1 vdd vss gp_phase_gen
xsw rf path0 ph0 vss gp_input_switches
.ends gp_input_core
