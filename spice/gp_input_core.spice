* gp_input_core
.subckt gp_input_core rf clk_ip clk_in clk_qp clk_qn vcm vdd vss path0 path1 path2 path3
xgen clk_ip clk_in clk_qp clk_qn ph0 ph1 ph2 ph3 vdd vss gp_phase_gen
xsw rf path0 path1 path2 path3 ph0 ph1 ph2 ph3 vcm vss gp_input_switches
xdecap vdd vss gp_decap
.ends gp_input_core
