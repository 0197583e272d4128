.SUBCKT w_equal DL
ÿþ
.ENDS
