name: hilint11t
grid: 0.005
site:
  name: hilintsite
  width: 0.48
  width: 0.96
