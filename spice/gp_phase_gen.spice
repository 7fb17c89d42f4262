* gp_phase_gen

.subckt gp_clock_receiver inp inn outp outn vdd vss
* main inverters; outp follows inp
* n at three quarters of the first drawn size, which the random width budget still allows at
* ss_cold; the wide p sets the receiver's rise-to-fall ratio against the lighter slices it drives
xn1 outn inp vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=2 ad=1.5225 as=3.045 pd=11.08 ps=22.16
xp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8 w=33.88 l=0.15 nf=5 ad=5.8951 as=5.8951 pd=42.396 ps=42.396
xn2 outp inn vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=2 ad=1.5225 as=3.045 pd=11.08 ps=22.16
xp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8 w=33.88 l=0.15 nf=5 ad=5.8951 as=5.8951 pd=42.396 ps=42.396

* cross-coupled pair, a fifth of the main inverters, ties the outputs to the inputs' crossing
xn3 outn outp vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xp3 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn4 outp outn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xp4 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

.ends gp_clock_receiver

* A phase is T/4 wide plus the alternating sum of the rise-minus-fall delays of its five stages,
* receiver to gate. The nand and second inverter are the slow stages and the receiver, the first
* and the last inverter the fast ones; their delays and ratios are set together so that the sum
* stays near zero at tt, ss_cold and ff_hot. The sizes were found by stepping each one at the three
* corners on the drawn cells and solving for the widths, under the power, edge and mismatch budgets.
.subckt gp_phase_slice a b ph vdd vss
* nand2; a starts the pulse and sits next to the output, b ends it
* about three quarters of the first drawn size, for threshold matching at ss_cold; b wider than a, so
* the stack falls like one device at every corner
xna nx a mid vss sky130_fd_pr__nfet_01v8 w=6.85 l=0.15 nf=2 ad=0.9932 as=1.9865 pd=7.43 ps=14.86
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=0.15 nf=2 ad=1.1368 as=2.2736 pd=8.42 ps=16.84
* b is already low whenever a falls; above minimum, it widens the pulse at ss, 85 C
xpa nx a vdd vdd sky130_fd_pr__pfet_01v8 w=1.49 l=0.15 ad=0.4321 as=0.4321 pd=3.56 ps=3.56
* b-rise against a-fall, which centres the error over the corners
xpb nx b vdd vdd sky130_fd_pr__pfet_01v8 w=13.14 l=0.15 nf=2 ad=1.9053 as=3.8106 pd=13.72 ps=27.44

* inverters sized back from the switch gate
* first inverter as wide as the second, which it drives, with a narrow p for the slice's balance
xn1 n1 nx vss vss sky130_fd_pr__nfet_01v8 w=7.98 l=0.15 nf=2 ad=1.1571 as=2.3142 pd=8.56 ps=17.12
xp1 n1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=11.52 l=0.15 nf=4 ad=1.6704 as=2.5056 pd=12.68 ps=19.02
* second inverter into the last stage at a fanout near three, so it is a slow stage of the sum
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=5.57 l=0.15 nf=2 ad=0.8076 as=1.6153 pd=6.15 ps=12.3
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=13.58 l=0.15 nf=4 ad=1.9691 as=2.9537 pd=14.74 ps=22.11
* switch gate (14 to 26 fF over its swing) and about 16 fF of drawn wiring, in 33 ps from 10 to
* 90 % at ss_cold. The wide p shortens the rise and holds the gate at vdd against the second
* inverter's edge, which couples through its gate-drain overlap at the end of each pulse
xn3 ph n2 vss vss sky130_fd_pr__nfet_01v8 w=14.71 l=0.15 nf=4 ad=2.133 as=3.1994 pd=15.87 ps=23.805
xp3 ph n2 vdd vdd sky130_fd_pr__pfet_01v8 w=40.75 l=0.15 nf=7 ad=6.7529 as=6.7529 pd=48.8914 ps=48.8914

.ends gp_phase_slice

.subckt gp_phase_gen ip in qp qn ph0 ph1 ph2 ph3 vdd vss
xri ip in i ib vdd vss gp_clock_receiver
xrq qp qn q qb vdd vss gp_clock_receiver

* phase k = start AND end; each receiver output drives one a and one b
xs0 i qb ph0 vdd vss gp_phase_slice
xs1 q i ph1 vdd vss gp_phase_slice
xs2 ib q ph2 vdd vss gp_phase_slice
xs3 qb ib ph3 vdd vss gp_phase_slice
.ends gp_phase_gen
