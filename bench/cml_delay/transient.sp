CML delay: transient with a piecewise-linear differential input at one code
.include {header}
.include {netlist}

* The input sources hang from VCC, so the inputs sit at VCC and VCC less the swing.
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vinp vcc inp pwl({inp_drop})
vinn vcc inn pwl({inn_drop})
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
xdut vcc vddl 0 inp inn c0 c1 c2 outp outn {cell}
cp outp 0 10f
cn outn 0 10f

.control
{control}
.endc
.end
