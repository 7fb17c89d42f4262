gaspath converter_supply, 1.45 GHz at -26 dBm to 450 MHz behind a packaged supply
.include ../spice/gaspath.spice

.param f1=1.5g f2=0.4g fin=1.45g
* the post reads its tone plan from these, which take the last .param of each name, as the run does
.csparam f1={f1}
.csparam f2={f2}
.csparam fin={fin}
.param t1={1/f1} t2={1/f2}
.param edge=50p
* 40 ps from 10 to 90 %, so 50 ps from rail to rail
.param vcm=0.2
* -26 dBm available from 50 ohm: emf = sqrt(8 * 50 ohm * 2.512 uW)
.param emf=31.7m

* package: 1 nH and 0.5 ohm in each rail from the corner's supply
vsupply supply 0 {vdd}
rvdd supply vdd_lead 0.5
lvdd vdd_lead vdd 1n
rvss 0 vss_lead 0.5
lvss vss_lead vss 1n
vvcm vcm 0 {vcm}
iref ibias 0 100u

* source
vsig src 0 sin({vcm} {emf} {fin})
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

* 40 ns record after 40 ns of settling, the window that the post's --start and --stop must name
* the leads ring near 0.5 GHz against the core's decoupling and decay with 2L/R of about 4 ns
.tran 5p 80n 40n
* drawn from the corner's supply, so the leads' own loss is counted
.meas tran power_mw avg par('-1000*i(vsupply)*vdd') from=40n to=80n

.control
run
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(out)
set numdgt=15
print f1 f2 fin > converter_plan.txt
.endc
.end
