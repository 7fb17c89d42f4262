* gp_phase_gen

.subckt gp_clock_receiver inp inn outp outn vdd vss
* main inverters; outp follows inp
* 14/35 um drive two nand inputs in about 28 ps with 3.3 and 2.6 mV threshold sigma
xn1 outn inp vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2
xp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=5 ad=6.09 as=6.09 pd=43.7 ps=43.7
xn2 outp inn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2
xp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=5 ad=6.09 as=6.09 pd=43.7 ps=43.7

* cross-coupled pair, a fifth of the main inverters, ties the outputs to the inputs' crossing
xn3 outn outp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6
xn4 outp outn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp4 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6

.ends gp_clock_receiver

* A phase is T/4 wide plus the alternating sum of the rise-minus-fall delays of its five stages,
* receiver to gate. Every stage has about the same rise-to-fall ratio, and the nand and second
* inverter are sized slower than the receiver and the other two inverters, so the imbalances
* cancel as the n-to-p strength moves with the corner. The cross-coupled pair does not null the
* receiver's own imbalance, which is why the receiver counts as a stage of the sum.
.subckt gp_phase_slice a b ph vdd vss
* nand2; a starts the pulse and sits next to the output, b ends it
* 8.75 um, so the nand's rise-to-fall ratio follows the inverters' with temperature; 7 um left
* ff, 1.9 V, -20 C at -0.31%. The a device, which times the start, has 4.4 mV threshold sigma
xna nx a mid vss sky130_fd_pr__nfet_01v8 w=8.75 l=0.15 nf=2 ad=1.27 as=2.54 pd=9.33 ps=18.7
* wider than a; its quicker fall raises the nand's imbalance against the drawn receiver and gate wiring
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* b is already low whenever a falls; 2 um rather than minimum widens the pulse most at ss, 85 C,
* where it was narrowest
xpa nx a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* b-rise against a-fall near the inverters' ratio, so the end of the pulse tracks the inverters
* over the corners and crossings
xpb nx b vdd vdd sky130_fd_pr__pfet_01v8 w=18.3 l=0.15 nf=2 ad=2.65 as=5.31 pd=18.9 ps=37.8

* inverters, p 2.2 to 2.5 times n for a rise-to-fall ratio near 1.15 at tt
* first inverter as wide as the second, so it is a fast stage of the sum
xn1 n1 nx vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.2
xp1 n1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.78 pd=23.2 ps=34.7
* fanout of two into the last stage, the slow stage that balances the receiver
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.2
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* switch gate (14 to 26 fF over its swing) and about 16 fF of drawn wiring; larger sizes gain little edge
* against their own drain load
xn3 ph n2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.91 pd=19.2 ps=28.7
* p at 35 um brings the last stage's ratio nearer the inverters' (1.02 against 1.15 at tt, 0.95 at 40 um)
xp3 ph n2 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.3 ps=42.3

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
