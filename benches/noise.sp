gaspath noise, on-state path of input phase 0 and output phase 0
.include ../spice/gaspath.spice

.param vcm=0.2

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
iref ibias 0 100u

* source, whose resistor ngspice holds at the corner temperature
vsig src 0 dc {vcm} ac 1
rsrc src rf 50

* clocks at rest with ip and qn high, so phase 0 of both groups is on
v1ip clk1_ip 0 {vdd}
v1in clk1_in 0 0
v1qp clk1_qp 0 0
v1qn clk1_qn 0 {vdd}
v2ip clk2_ip 0 {vdd}
v2in clk2_in 0 0
v2qp clk2_qp 0 0
v2qn clk2_qn 0 {vdd}

xdut rf clk1_ip clk1_in clk1_qp clk1_qn clk2_ip clk2_in clk2_qp clk2_qn vcm ibias out vdd vss gaspath
cload out 0 2p

* a second readout with every switch off, for the capacitance that the model shares with each path.
* It meets the bench only at ideal sources, so it adds no noise at out
xroff vcm vcm vcm vcm vss vss vss vss ro vcm vss gp_output_switches
xrobuf ro roout roibias vdd vss gp_output_buffer
croload roout 0 2p
iroref roibias 0 100u
vro ro 0 dc {vcm} ac 1

* KLU gives wrong .noise results in this ngspice build
.options sparse

.control
set num_threads=1
set sqrnoise
op
print v(vdd) v(xdut.xcore.ph0) v(xdut.ph2_0) v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3) v(xdut.ph2_1) v(xdut.ph2_2) v(xdut.ph2_3)
* the paths' own baseband, |fin - f1|; the ac run gives the model the path's Ron and C
ac lin 1 50meg 50meg
print vr(rf) vi(rf) vr(xdut.path0) vi(xdut.path0)
noise v(out) vsig lin 1 50meg 50meg 1
setplot noise1
print all
* the second readout at the output tone, where the model bench takes it too. It runs last, because
* ngspice numbers the noise plot after the ac plots before it
ac lin 1 450meg 450meg
print vr(ro) vi(ro) real(i(vro)) imag(i(vro))
.endc
.end
