gaspath model, switch resistances, path and readout capacitances and follower gain of the blocks
.include ../spice/gp_input_core.spice
.include ../spice/gp_output_switches.spice
.include ../spice/gp_output_buffer.spice

.param vcm=0.2
.param step=5m

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
iref ibias 0 100u

* input switches, one core for each phase, turned on by the clock levels (ip in qp qn):
* phase 0 by 1 0 0 1, phase 1 by 1 0 1 0, phase 2 by 0 1 1 0, phase 3 by 0 1 0 1
xron0 ronrf0 vdd vss vss vdd vcm vdd vss ron0 vcm vcm vcm gp_input_core
xron1 ronrf1 vdd vss vdd vss vcm vdd vss vcm ron1 vcm vcm gp_input_core
xron2 ronrf2 vss vdd vdd vss vcm vdd vss vcm vcm ron2 vcm gp_input_core
xron3 ronrf3 vss vdd vss vdd vcm vdd vss vcm vcm vcm ron3 gp_input_core
vronrf0 ronrf0 0 {vcm}
vronrf1 ronrf1 0 {vcm}
vronrf2 ronrf2 0 {vcm}
vronrf3 ronrf3 0 {vcm}
vron0 ron0 0 {vcm+step}
vron1 ron1 0 {vcm+step}
vron2 ron2 0 {vcm+step}
vron3 ron3 0 {vcm+step}

* output switches, all four gates high, readout held at vcm
xrout rout0 rout1 rout2 rout3 vdd vdd vdd vdd vcm vcm vss gp_output_switches
vrout0 rout0 0 {vcm+step}
vrout1 rout1 0 {vcm+step}
vrout2 rout2 0 {vcm+step}
vrout3 rout3 0 {vcm+step}

* paths with every switch off, one pair of cells for each driven path and the other paths at vcm
* all four clock inputs high pull both outputs of each receiver low, so no phase is on
xcin0 vcm vdd vdd vdd vdd vcm vdd vss cap0 vcm vcm vcm gp_input_core
xcin1 vcm vdd vdd vdd vdd vcm vdd vss vcm cap1 vcm vcm gp_input_core
xcin2 vcm vdd vdd vdd vdd vcm vdd vss vcm vcm cap2 vcm gp_input_core
xcin3 vcm vdd vdd vdd vdd vcm vdd vss vcm vcm vcm cap3 gp_input_core
xcout0 cap0 vcm vcm vcm vss vss vss vss vcm vcm vss gp_output_switches
xcout1 vcm cap1 vcm vcm vss vss vss vss vcm vcm vss gp_output_switches
xcout2 vcm vcm cap2 vcm vss vss vss vss vcm vcm vss gp_output_switches
xcout3 vcm vcm vcm cap3 vss vss vss vss vcm vcm vss gp_output_switches
vcap0 cap0 0 dc {vcm} ac 1
vcap1 cap1 0 dc {vcm} ac 1
vcap2 cap2 0 dc {vcm} ac 1
vcap3 cap3 0 dc {vcm} ac 1

* readout with every output switch off, and the follower into the converter's load
xroff vcm vcm vcm vcm vss vss vss vss readout vcm vss gp_output_switches
xbuf readout out ibias vdd vss gp_output_buffer
cload out 0 2p
vreadout readout 0 dc {vcm} ac 1

.control
set num_threads=1
op
print v(vdd) v(ronrf0) v(ronrf1) v(ronrf2) v(ronrf3) v(ron0) v(ron1) v(ron2) v(ron3) v(vcm) v(rout0) v(rout1) v(rout2) v(rout3)
print i(vronrf0) i(vronrf1) i(vronrf2) i(vronrf3) i(vrout0) i(vrout1) i(vrout2) i(vrout3)
print v(xron0.ph0) v(xron0.ph1) v(xron0.ph2) v(xron0.ph3) v(xron1.ph0) v(xron1.ph1) v(xron1.ph2) v(xron1.ph3)
print v(xron2.ph0) v(xron2.ph1) v(xron2.ph2) v(xron2.ph3) v(xron3.ph0) v(xron3.ph1) v(xron3.ph2) v(xron3.ph3)
print v(xcin0.ph0) v(xcin0.ph1) v(xcin0.ph2) v(xcin0.ph3) v(xcin1.ph0) v(xcin1.ph1) v(xcin1.ph2) v(xcin1.ph3)
print v(xcin2.ph0) v(xcin2.ph1) v(xcin2.ph2) v(xcin2.ph3) v(xcin3.ph0) v(xcin3.ph1) v(xcin3.ph2) v(xcin3.ph3)
* 10 MHz steps up to the converter spectrum's highest tone
ac lin 210 10meg 2.1g
set wr_singlescale
set wr_vecnames
wrdata model_blocks.txt i(vcap0) v(cap0) i(vcap1) v(cap1) i(vcap2) v(cap2) i(vcap3) v(cap3) i(vreadout) v(readout) v(out)
.endc
.end
