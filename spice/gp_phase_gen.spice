* gp_phase_gen

.subckt gp_clock_receiver inp inn outp outn vdd vss
* main inverters; outp follows inp
xn1 outn inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 outp inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair, a quarter of the main inverters
xn3 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn4 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
cwp outp vss 3f
cwn outn vss 3f
.ends gp_clock_receiver

.subckt gp_phase_slice a b ph vdd vss
* nand2, a starts the pulse and sits next to the output
xna nx a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa nx a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb nx b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tapered buffer
xn1 n1 nx vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
xp1 n1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 ph n2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xp3 ph n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=1.16 ps=7.74
cwnx nx vss 1f
cwn1 n1 vss 1f
cwn2 n2 vss 2f
.ends gp_phase_slice

.subckt gp_phase_gen ip in qp qn ph0 ph1 ph2 ph3 vdd vss
xri ip in i ib vdd vss gp_clock_receiver
xrq qp qn q qb vdd vss gp_clock_receiver

* phase k = start AND end; each receiver output drives one a and one b
xs0 i qb ph0 vdd vss gp_phase_slice
xs1 q i ph1 vdd vss gp_phase_slice
xs2 ib q ph2 vdd vss gp_phase_slice
xs3 qb ib ph3 vdd vss gp_phase_slice
cwi i vss 4f
cwib ib vss 4f
cwq q vss 4f
cwqb qb vss 4f
.ends gp_phase_gen
