* read snm trial
.include netlist/gw_bitcell.sp
VDD vdd 0 {vdd}
x1 vdd vdd vdd vdd 0 vdd 0 gw_bitcell
.control
op
let qv = v(x1.q)
print qv
.endc
.end
