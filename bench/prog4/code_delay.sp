hidly_prog4 code 1 (S1 low, S0 high): delay from A to X at 96.6 ps and 23.4 fF
* A rises at 0.2 ns and falls at 4.2 ns, each a straight ramp of 161 ps (96.6 ps from 20 % to 80 %).
* Delays run from the 50 % crossing of A to that of X.
vsupply vdd 0 {vdd}
vs1 s1 0 0
vs0 s0 0 {vdd}
va a 0 pwl(0 0 0.2n 0 0.361n {vdd} 4.2n {vdd} 4.361n 0)
xdut a s0 s1 x vdd 0 hidly_prog4
cx x 0 23.4f

.control
tran 0.5p 8n
let half = v(vdd)[0] / 2
meas tran a_rise when v(a)=$&half rise=1
meas tran x_rise when v(x)=$&half rise=1
meas tran a_fall when v(a)=$&half fall=1
meas tran x_fall when v(x)=$&half fall=1
let code1_rise_ps = (x_rise - a_rise) * 1e12
let code1_fall_ps = (x_fall - a_fall) * 1e12
print code1_rise_ps code1_fall_ps
.endc
.end
