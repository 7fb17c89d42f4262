gaspath contributions, phase 0 of the input core on its own supply
.include ../spice/gp_input_core.spice

.param f1=1.5g
.param t1={1/f1}
.param edge=50p
* 40 ps from 10 to 90 %, so 50 ps from rail to rail
.param vcm=0.2

* the core alone, because its paths hold vcm and the output side would not move the gates
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
vsig src 0 {vcm}
rsrc src rf 50

* 1.5 GHz clocks, I leading Q by a quarter period, as in the phases testbench
v1ip c1ip 0 pulse(0 {vdd} 0 {edge} {edge} {t1/2-edge} {t1})
v1in c1in 0 pulse({vdd} 0 0 {edge} {edge} {t1/2-edge} {t1})
v1qp c1qp 0 pulse(0 {vdd} {t1/4} {edge} {edge} {t1/2-edge} {t1})
v1qn c1qn 0 pulse({vdd} 0 {t1/4} {edge} {edge} {t1/2-edge} {t1})
r1ip c1ip clk1_ip 100
r1in c1in clk1_in 100
r1qp c1qp clk1_qp 100
r1qn c1qn clk1_qn 100

xcore rf clk1_ip clk1_in clk1_qp clk1_qn vcm vdd vss path0 path1 path2 path3 gp_input_core

* five pulses of phase 0 after the phases testbench's settling time
.tran 2p 6n 0 2p

.control
save v(xcore.ph0) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata contributions.txt v(xcore.ph0) i(vdd)
.endc
.end
