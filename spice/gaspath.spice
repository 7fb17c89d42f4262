* gaspath
.include gp_phase_gen.spice
.include gp_input_switches.spice
.include gp_decap.spice
.include gp_input_core.spice
.include gp_output_switches.spice
.include gp_output_buffer.spice

.subckt gaspath rf clk1_ip clk1_in clk1_qp clk1_qn clk2_ip clk2_in clk2_qp clk2_qn vcm ibias out vdd vss
xcore rf clk1_ip clk1_in clk1_qp clk1_qn vcm vdd vss path0 path1 path2 path3 gp_input_core

* output group; path k is read by output phase (4 - k) mod 4, so the commutators turn in opposite directions
xgen2 clk2_ip clk2_in clk2_qp clk2_qn ph2_0 ph2_1 ph2_2 ph2_3 vdd vss gp_phase_gen
xout path0 path1 path2 path3 ph2_0 ph2_3 ph2_2 ph2_1 readout vcm vss gp_output_switches
xbuf readout out ibias vdd vss gp_output_buffer

* wire loads
cwo0 ph2_0 vss 10f
cwo1 ph2_1 vss 10f
cwo2 ph2_2 vss 10f
cwo3 ph2_3 vss 10f
cwpath0 path0 vss 10f
cwpath1 path1 vss 10f
cwpath2 path2 vss 10f
cwpath3 path3 vss 10f
.ends gaspath
