CELLS = ["inv_x1", "buf_x4", "tap", "fill_x1"]

# Output functions in Liberty syntax; cells not listed have no logic.
FUNCTIONS = {
    "inv_x1": {"Y": "!A"},
    "buf_x4": {"X": "A"},
}

# Row cells that the block flow places itself rather than the netlist
TAP = "tap"
FILLS = ["fill_x1"]

# Kit cells of the same function and drive, for the comparison report
KIT_PEERS = {
    "inv_x1": "sg13g2_inv_1",
    "buf_x4": "sg13g2_buf_4",
}
