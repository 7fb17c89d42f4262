gaspath converter with skewed input clocks, 1.45 GHz at -26 dBm to 450 MHz
.include ../spice/gaspath.spice

.param f1=1.5g f2=0.4g fin=1.45g
.param t1={1/f1} t2={1/f2}
.param edge=50p
.param vcm=0.2
.param emf=31.7m

* width error delta in fractions of the input period. four=0 gives the 2-cycle pattern (-delta, +delta, -delta, +delta)
* by moving the Q pair; four=1 gives the 4-cycle one (-delta/3 three times, then +delta) by also shortening
* both pairs' high halves
.param delta=0 four=0
.param q={-delta*(1-2*four/3)} i={-2*delta*four/3} qw={-2*delta*four/3}

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
iref ibias 0 100u

vsig src 0 sin({vcm} {emf} {fin})
rsrc src rf 50

v1ip c1ip 0 pulse(0 {vdd} 0 {edge} {edge} {t1/2-edge+i*t1} {t1})
v1in c1in 0 pulse({vdd} 0 0 {edge} {edge} {t1/2-edge+i*t1} {t1})
v1qp c1qp 0 pulse(0 {vdd} {t1/4+q*t1} {edge} {edge} {t1/2-edge+qw*t1} {t1})
v1qn c1qn 0 pulse({vdd} 0 {t1/4+q*t1} {edge} {edge} {t1/2-edge+qw*t1} {t1})
r1ip c1ip clk1_ip 100
r1in c1in clk1_in 100
r1qp c1qp clk1_qp 100
r1qn c1qn clk1_qn 100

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

.tran 5p 120n 40n

.control
save v(out) v(xdut.xcore.ph0) v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3)
run
linearize v(out) v(xdut.xcore.ph0) v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3)
set wr_singlescale
set wr_vecnames
wrdata skew.txt v(out) v(xdut.xcore.ph0) v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3)
.endc
.end
