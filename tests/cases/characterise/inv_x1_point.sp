* inv_x1 at tt, one table point, written apart from hilint.characterise
* Input ramp 20 % to 80 % in 96.6 ps, so 0 % to 100 % in 96.6 / 0.6 = 161 ps.
* Load 23.4 fF. The test puts the model and netlist paths in place of MODELS and NETLIST.
.lib MODELS/cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25

xinv in out vdd 0 inv_x1
vdd vdd 0 1.2
* rising input at 1 ns, falling input at 3 ns
vin in 0 pwl(0 0 1n 0 1.161n 1.2 3n 1.2 3.161n 0)
cl out 0 23.4f

.control
tran 0.5p 5n
meas tran t_in_rise when v(in)=0.6 rise=1
meas tran t_out_fall when v(out)=0.6 fall=1
meas tran t_in_fall when v(in)=0.6 fall=1
meas tran t_out_rise when v(out)=0.6 rise=1
let fall_delay = t_out_fall - t_in_rise
let rise_delay = t_out_rise - t_in_fall
print fall_delay rise_delay
.endc
.end
