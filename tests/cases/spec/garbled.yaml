name: hilint11t
grid: 0.005
site: {name: HilintSite, width: 0.48
track_pitch: 0.42
