gp_decap, capacitance and series resistance between vdd and vss from its schematic
* make decap writes a copy for each corner, with its process section, temperature and supply
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.include ../../spice/gp_decap.spice
.temp @TEMP@
vsupply vdd 0 dc @VDD@ ac 1
vground vss 0 0
xdecap vdd vss gp_decap

.control
set num_threads=1
op
* drain-source conductance of every row at rest; a channel fed from both ends adds a twelfth
* of its resistance in series
let gds = 0
let row = 0
while row < 14
  let gds = gds + @m.xdecap.xdc{$&row}.msky130_fd_pr__nfet_01v8[gds]
  let row = row + 1
end
let esr_channel = 1 / (12 * gds)
echo "esr_channel_ohm = $&esr_channel"
ac lin 1 1.5e9 1.5e9
let y = -i(vsupply) / v(vdd)
let c_pf = imag(y) / (2 * pi * frequency) * 1e12
let esr_model = real(1 / y)
echo "c_pf = $&c_pf"
echo "esr_model_ohm = $&esr_model"
.endc
.end
