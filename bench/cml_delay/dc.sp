CML delay: DC operating points at codes 0 and 7 and with VDDL at 0 V
.include {header}
.include {netlist}

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vinp vcc inp 0
vinn vcc inn {swing}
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
