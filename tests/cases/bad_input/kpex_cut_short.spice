* klayout-pex's netlist of cml_delay, cut short before its .ENDS
.SUBCKT cml_delay VCC VDDL GND INP INN C0 C1 C2 OUTP OUTN
+ AN AP GN GP CM VBT
Cext_1 OUTN GND 1.5f
Cext_2 OUTP GND 1.5f
Cext_3 AN GND 0.651371f
Cext_4 AP GND 0.651371f
Cext_5 GN GND 0.2f
Cext_6 GP GND 0.2f
Cext_7 CM GND 0.8f
Cext_8 VBT GND 1.80656f
