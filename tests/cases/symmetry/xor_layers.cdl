.SUBCKT xor_layers
.ENDS
