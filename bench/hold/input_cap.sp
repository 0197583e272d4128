Hold cells: input capacitance of pin A, charge over swing at 96.6 ps and 23.4 fF per drive
* A rises at 0.2 ns and falls at 4.2 ns, each edge a straight ramp of 161 ps (96.6 ps from 20 % to 80 %).
* Each window ends once the output has settled, so the gate-to-drain charge of every stage is counted.
vsupply vdd 0 {vdd}
va1 a1 0 pwl(0 0 0.2n 0 0.361n {vdd} 4.2n {vdd} 4.361n 0)
x1 a1 x1 vdd 0 hidly_hold_x1
cx1 x1 0 23.4f
va2 a2 0 pwl(0 0 0.2n 0 0.361n {vdd} 4.2n {vdd} 4.361n 0)
x2 a2 x2 vdd 0 hidly_hold_x2
cx2 x2 0 46.8f

.control
tran 1p 8n
meas tran swing1 find v(a1) at=4n
meas tran rise1 integ i(va1) from=0.1n to=4n
meas tran fall1 integ i(va1) from=4.1n to=8n
meas tran swing2 find v(a2) at=4n
meas tran rise2 integ i(va2) from=0.1n to=4n
meas tran fall2 integ i(va2) from=4.1n to=8n
let hidly_hold_x1_ff = (abs(rise1) + abs(fall1)) / 2 / swing1 * 1e15
let hidly_hold_x2_ff = (abs(rise2) + abs(fall2)) / 2 / swing2 * 1e15
print hidly_hold_x1_ff hidly_hold_x2_ff
.endc
.end
