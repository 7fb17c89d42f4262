* gp_phase_gen

.subckt gp_clock_receiver inp inn outp outn vdd vss
* main inverters; outp follows inp
* near the first drawn size rather than wider: a receiver much wider than its load has a
* rise-minus-fall that moves about 8 ps from -20 to 85 C at ss and ff alike, which the slice,
* whose terms scale with process, cannot cancel at both
xn1 outn inp vss vss sky130_fd_pr__nfet_01v8 w=14.84 l=0.15 nf=4 ad=2.1518 as=3.2277 pd=8.58 ps=12.87
* p at 2.3 times n, so the outputs rise 3 to 15 ps later than they fall; the slice cancels it
xp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8 w=33.93 l=0.15 nf=9 ad=5.4665 as=5.4665 pd=21.75 ps=21.75
xn2 outp inn vss vss sky130_fd_pr__nfet_01v8 w=14.84 l=0.15 nf=4 ad=2.1518 as=3.2277 pd=8.58 ps=12.87
xp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8 w=33.93 l=0.15 nf=9 ad=5.4665 as=5.4665 pd=21.75 ps=21.75

* cross-coupled pair
* a third of the main n and a quarter of the main p; a stronger pair adds to the temperature term
xn3 outn outp vss vss sky130_fd_pr__nfet_01v8 w=4.72 l=0.15 nf=2 ad=0.6844 as=1.3688 pd=2.94 ps=5.88
xp3 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=7.94 l=0.15 nf=2 ad=1.1513 as=2.3026 pd=4.55 ps=9.1
xn4 outp outn vss vss sky130_fd_pr__nfet_01v8 w=4.72 l=0.15 nf=2 ad=0.6844 as=1.3688 pd=2.94 ps=5.88
xp4 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=7.94 l=0.15 nf=2 ad=1.1513 as=2.3026 pd=4.55 ps=9.1

.ends gp_clock_receiver

* A phase is T/4 wide plus the receiver's, the nand's, the first, second and last inverters'
* rise-minus-fall delays, with alternating signs. Each term moves by 6 to 12 ps over supply and
* temperature; the sizes hold their sum within 1 ps at tt and at ss and ff with 1.7 and 1.9 V and
* -20 and 85 C. They come from a solve over those nine points on the extracted core, with the
* random width sigma weighed device by device from the contribution table.
.subckt gp_phase_slice a b ph vdd vss
* nand2; a starts the pulse and sits next to the output, b ends it
* a sixth of the width variance at ss_cold sits in na
xna nx a mid vss sky130_fd_pr__nfet_01v8 w=8.19 l=0.15 nf=2 ad=1.1875 as=2.3751 pd=4.675 ps=9.35
* b wider than a, so the stack falls like one device at every corner
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=12.795 l=0.15 nf=3 ad=2.4737 as=2.4737 pd=9.69 ps=9.69
* b is already low whenever a falls; above minimum, it widens the pulse at ss, 85 C
xpa nx a vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=0.15 nf=3 ad=0.841 as=0.841 pd=4.06 ps=4.06
* b-rise against a-fall, with the largest share of the width variance (a fifth at ss_cold)
xpb nx b vdd vdd sky130_fd_pr__pfet_01v8 w=17.76 l=0.15 nf=3 ad=3.4336 as=3.4336 pd=13 ps=13

* inverters
* wide p, so the first inverter is slow to rise and offsets the nand's term
xn1 n1 nx vss vss sky130_fd_pr__nfet_01v8 w=7.17 l=0.15 nf=2 ad=1.0396 as=2.0793 pd=4.165 ps=8.33
xp1 n1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=21.87 l=0.15 nf=6 ad=3.1711 as=4.2282 pd=12.675 ps=16.9
* n widened from 5.6 um, which took n2 off the slowest edge of the slice
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=3 ad=1.624 as=1.624 pd=6.76 ps=6.76
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=15.3 l=0.15 nf=5 ad=2.6622 as=2.6622 pd=10.92 ps=10.92
* switch gate and its wiring (about 40 fF) in 47 ps rising and 22 ps falling, 10 to 90 %, at
* ss_cold. A wider last stage holds 3 % of the width variance and would take power from the
* middle stages, which hold four fifths of it
xn3 ph n2 vss vss sky130_fd_pr__nfet_01v8 w=20.1 l=0.15 nf=5 ad=3.4974 as=3.4974 pd=13.8 ps=13.8
xp3 ph n2 vdd vdd sky130_fd_pr__pfet_01v8 w=19.6 l=0.15 nf=5 ad=3.4104 as=3.4104 pd=13.5 ps=13.5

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
