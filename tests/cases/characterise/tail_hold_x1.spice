* A stand-in for hidly_hold_x1 (X = A) whose VDD current has a known tail: X follows A through
* a voltage-controlled source, which draws nothing from VDD, and while A is high a switch charges
* 10 fF from VDD through 100 kOhm (a 1 ns time constant). A rising edge so draws C VDD^2 from VDD
* over about ten time constants; a falling edge empties the capacitor into VSS. A test swaps
* r1 for 10 MOhm to make a tail too slow for any window of the characteriser.
.subckt hidly_hold_x1 A X VDD VSS
ex X VSS A VSS 1
sup VDD t A VSS switch_high
r1 t c 100k
c1 c VSS 10f
sdown c VSS VSS A switch_low
.model switch_high sw vt=0.6 vh=0 ron=1 roff=1e12
.model switch_low sw vt=-0.6 vh=0 ron=1 roff=1e12
.ends hidly_hold_x1
