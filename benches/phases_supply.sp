gaspath phases_supply, half-height duration of the eight phases behind a packaged supply
.include ../spice/gaspath.spice

.param f1=1.5g f2=0.4g
.param t1={1/f1} t2={1/f2}
.param edge=50p
* 40 ps from 10 to 90 %, so 50 ps from rail to rail
.param vcm=0.2

* package: 1 nH and 0.5 ohm in each rail from the corner's supply
vsupply supply 0 {vdd}
rvdd supply vdd_lead 0.5
lvdd vdd_lead vdd 1n
rvss 0 vss_lead 0.5
lvss vss_lead vss 1n
vvcm vcm 0 {vcm}
iref ibias 0 100u

* source at rest, so the gates see only their own clocks
vsig src 0 {vcm}
rsrc src rf 50

* 1.5 GHz clocks, I leading Q by a quarter period
v1ip c1ip 0 pulse(0 {vdd} 0 {edge} {edge} {t1/2-edge} {t1})
v1in c1in 0 pulse({vdd} 0 0 {edge} {edge} {t1/2-edge} {t1})
v1qp c1qp 0 pulse(0 {vdd} {t1/4} {edge} {edge} {t1/2-edge} {t1})
v1qn c1qn 0 pulse({vdd} 0 {t1/4} {edge} {edge} {t1/2-edge} {t1})
r1ip c1ip clk1_ip 100
r1in c1in clk1_in 100
r1qp c1qp clk1_qp 100
r1qn c1qn clk1_qn 100

* 0.4 GHz clocks
v2ip c2ip 0 pulse(0 {vdd} 0 {edge} {edge} {t2/2-edge} {t2})
v2in c2in 0 pulse({vdd} 0 0 {edge} {edge} {t2/2-edge} {t2})
v2qp c2qp 0 pulse(0 {vdd} {t2/4} {edge} {edge} {t2/2-edge} {t2})
v2qn c2qn 0 pulse({vdd} 0 {t2/4} {edge} {edge} {t2/2-edge} {t2})
r2ip c2ip clk2_ip 100
r2in c2in clk2_in 100
r2qp c2qp clk2_qp 100
r2qn c2qn clk2_qn 100

xdut rf clk1_ip clk1_in clk1_qp clk1_qn clk2_ip clk2_in clk2_qp clk2_qn vcm ibias out vdd vss gaspath
cload out 0 2p

* the leads ring against the core's decoupling near 0.5 GHz for a few ns after the clocks start,
* so the widths are taken over the last 8 ns
.tran 2p 16n 0 2p

.control
save v(xdut.xcore.ph0) v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3)
save v(xdut.ph2_0) v(xdut.ph2_1) v(xdut.ph2_2) v(xdut.ph2_3)
save v(xdut.xcore.xgen_i) v(xdut.xcore.xgen_ib) v(xdut.xcore.xgen_q) v(xdut.xcore.xgen_qb)
save v(xdut.xcore.xgen_xs0_nx) v(xdut.xcore.xgen_xs0_n1) v(xdut.xcore.xgen_xs0_n2)
run
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(xdut.xcore.ph0) v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3) v(xdut.ph2_0) v(xdut.ph2_1) v(xdut.ph2_2) v(xdut.ph2_3) v(xdut.xcore.xgen_i) v(xdut.xcore.xgen_ib) v(xdut.xcore.xgen_q) v(xdut.xcore.xgen_qb) v(xdut.xcore.xgen_xs0_nx) v(xdut.xcore.xgen_xs0_n1) v(xdut.xcore.xgen_xs0_n2)
.endc
.end
