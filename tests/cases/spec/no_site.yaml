name: nosite
grid: 0.005
outline_layer: [189, 4]
track_pitch: 0.42
height_tracks: 11
vertical_tracks: {pitch: 0.48, offset: 0.24}
rails: {layer: Metal1, width: 0.44, vss_y: 0.0, vdd_y: 4.62, strap_run: 0.16}
nwell: {lower_edge_y: 2.11}
psd: {edges_y: [0.18]}
pins:
  layers: [Metal1]
  via1: {size: 0.19, enclosure: 0.01, endcap: 0.05}
