CELLS = ["inv_x1", "buf_x4", "hidly_hold_x1", "hidly_hold_x2", "hidly_prog4", "tie_hi", "tie_lo", "tap", "fill_x1",
         "fill_x2"]

# Output functions in Liberty syntax; cells not listed have no logic.
FUNCTIONS = {
    "inv_x1": {"Y": "!A"},
    "buf_x4": {"X": "A"},
    "hidly_hold_x1": {"X": "A"},
    "hidly_hold_x2": {"X": "A"},
    "tie_hi": {"Y": "1"},
    "tie_lo": {"Y": "0"},
    "hidly_prog4": {"X": "A"},
}

# Cells whose arcs are given for each state of their select pins, named from the
# most significant, so that the code is 2*S1 + S0 for hidly_prog4
CONDITIONS = {
    "hidly_prog4": ["S1", "S0"],
}

# Cells whose output is a constant: no input, no arc, one leakage state
TIES = ["tie_hi", "tie_lo"]

# Row cells that the block flow places itself rather than the netlist
TAP = "tap"
FILLS = ["fill_x1", "fill_x2"]

# Kit cells of the same function and drive, for the comparison report, whose slew
# and load index a cell takes
KIT_PEERS = {
    "inv_x1": "sg13g2_inv_1",
    "buf_x4": "sg13g2_buf_4",
    "hidly_hold_x1": "sg13g2_dlygate4sd3_1",
    "hidly_prog4": "sg13g2_dlygate4sd3_1",
}

# Kit cells beside which the comparison report gives area and leakage alone
AREA_PEERS = {
    "tie_hi": "sg13g2_tiehi",
    "tie_lo": "sg13g2_tielo",
    "fill_x2": "sg13g2_fill_2",
}

# Kit cells whose slew and load index a cell takes where it has no peer: the
# kit scales the load index with the drive.
INDEX_PEERS = {
    "hidly_hold_x2": "sg13g2_buf_2",
}
