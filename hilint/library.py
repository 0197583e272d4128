CELLS = ["inv_x1", "buf_x4", "hidly_hold_x1", "hidly_hold_x2", "tap", "fill_x1"]

# Output functions in Liberty syntax; cells not listed have no logic.
FUNCTIONS = {
    "inv_x1": {"Y": "!A"},
    "buf_x4": {"X": "A"},
    "hidly_hold_x1": {"X": "A"},
    "hidly_hold_x2": {"X": "A"},
}

# Row cells that the block flow places itself rather than the netlist
TAP = "tap"
FILLS = ["fill_x1"]

# Kit cells of the same function and drive, for the comparison report
KIT_PEERS = {
    "inv_x1": "sg13g2_inv_1",
    "buf_x4": "sg13g2_buf_4",
    "hidly_hold_x1": "sg13g2_dlygate4sd3_1",
}

# Kit cells whose slew and load index a cell takes where it has no peer: the
# kit scales the load index with the drive.
INDEX_PEERS = {
    "hidly_hold_x2": "sg13g2_buf_2",
}
