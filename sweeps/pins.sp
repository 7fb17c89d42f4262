gaspath pins, ibias compliance and clock pin charge with the converter bench's drive
.include ../spice/gaspath.spice

.param f1=1.5g f2=0.4g fin=1.45g
.param t1={1/f1} t2={1/f2}
.param edge=50p
.param vcm=0.2
.param emf=31.7m

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
iref ibias 0 100u

vsig src 0 sin({vcm} {emf} {fin})
rsrc src rf 50

v1ip c1ip 0 pulse(0 {vdd} 0 {edge} {edge} {t1/2-edge} {t1})
v1in c1in 0 pulse({vdd} 0 0 {edge} {edge} {t1/2-edge} {t1})
v1qp c1qp 0 pulse(0 {vdd} {t1/4} {edge} {edge} {t1/2-edge} {t1})
v1qn c1qn 0 pulse({vdd} 0 {t1/4} {edge} {edge} {t1/2-edge} {t1})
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

* 10 ns of settling, then 10 ns recorded, whole periods of both clocks
.tran 5p 20n 10n

.control
save v(vdd) v(ibias) v(c1ip) v(c1in) v(c1qp) v(c1qn) v(c2ip) v(c2in) v(c2qp) v(c2qn)
+ i(v1ip) i(v1in) i(v1qp) i(v1qn) i(v2ip) i(v2in) i(v2qp) i(v2qn)
run
let clk1_ip_i = -i(v1ip)
let clk1_in_i = -i(v1in)
let clk1_qp_i = -i(v1qp)
let clk1_qn_i = -i(v1qn)
let clk2_ip_i = -i(v2ip)
let clk2_in_i = -i(v2in)
let clk2_qp_i = -i(v2qp)
let clk2_qn_i = -i(v2qn)
set wr_singlescale
set wr_vecnames
wrdata pins.txt v(vdd) v(ibias) v(c1ip) v(c1in) v(c1qp) v(c1qn) v(c2ip) v(c2in) v(c2qp) v(c2qn)
+ clk1_ip_i clk1_in_i clk1_qp_i clk1_qn_i clk2_ip_i clk2_in_i clk2_qp_i clk2_qn_i
.endc
.end
