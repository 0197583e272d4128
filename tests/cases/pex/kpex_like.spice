* a netlist in klayout-pex's form: every labelled net is a port
.SUBCKT cml_delay INN VBT VCC INP AP AN
+ GND VDDL C0 C1 C2 OUTP OUTN
X$19 AN INP \$11 GND npn13G2 le=9e-07 we=7e-08 Nx=2 m=1
Cext_1 \$11 AN 0.651371f
Cext_2 AN GND 1.5f
C3 AP GND 2e-15
.ENDS cml_delay
