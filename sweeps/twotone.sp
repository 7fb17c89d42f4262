gaspath two-tone intermodulation, 1.4375 and 1.4625 GHz at equal power to 462.5 and 437.5 MHz
.include ../spice/gaspath.spice

.param f1=1.5g f2=0.4g
.param t1={1/f1} t2={1/f2}
.param edge=50p
.param vcm=0.2

* both tones on 12.5 MHz bins of the 80 ns record, 25 MHz apart
.param fa=1.4375g fb=1.4625g
* available power of each tone from 50 ohm in dBm, swept by --at
.param level=-20
* without spaces, because signoff reads a parameter's use after '=' only up to the first space
.param emf={sqrt(8*50*1m*pwr(10,level/10))}

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
iref ibias 0 100u

* two sources in series behind one 50 ohm resistor
vsiga src mid sin({vcm} {emf} {fa})
vsigb mid 0 sin(0 {emf} {fb})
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

.tran 5p 120n 40n

* the post takes each tone's available power from the emf in v(src)
.control
save v(out) v(src)
run
linearize v(out) v(src)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(out) v(src)
.endc
.end
