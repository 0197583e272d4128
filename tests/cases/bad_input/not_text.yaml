name: hilint11t
ÿþ grid: 0.005
