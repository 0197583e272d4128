.SUBCKT small_block IN VCC
*.PININFO IN:I VCC:B
.ENDS
