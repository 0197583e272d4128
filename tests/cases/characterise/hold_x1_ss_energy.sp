* hidly_hold_x1 at ss, the rising output's internal energy at one table point, written apart
* from hilint.characterise. Corner ss: mos_ss, res_wcs, cap_wcs, 1.08 V, 125 C.
* Input ramp 20 % to 80 % in 96.6 ps, so 0 % to 100 % in 96.6 / 0.6 = 161 ps, from 1 ns.
* Load 300 fF, the cell's largest load index at ss. The window runs 60 ns past the edge, long
* enough for the VDD current to fall to the final state's leakage; xhigh, a second copy with A
* held high on its own supply, draws that leakage.
* The test puts the model and netlist paths in place of MODELS and NETLIST.
.lib MODELS/cornerMOSlv.lib mos_ss
.lib MODELS/cornerRES.lib res_wcs
.lib MODELS/cornerCAP.lib cap_wcs
.include NETLIST
.temp 125
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17

xdut in out vdd 0 hidly_hold_x1
vdd vdd 0 1.08
vin in 0 pwl(0 0 1n 0 1.161n 1.08)
cl out 0 300f

xhigh vddh outh vddh 0 hidly_hold_x1
vddh vddh 0 1.08

.control
tran 5p 61n 0 20p
meas tran qdd integ i(vdd) from=1n to=61n
meas tran idd_end find i(vdd) at=61n
meas tran idd_leak find i(vddh) at=61n
meas tran vout_end find v(out) at=61n
* energy from VDD over the window, less the final state's leakage over it, less C VDD^2
let rise_energy = -1.08 * qdd + 1.08 * idd_leak * 60e-9 - 300e-15 * 1.08 * 1.08
print rise_energy idd_end idd_leak vout_end
.endc
.end
