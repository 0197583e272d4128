CELLS = ["inv_x1", "buf_x4", "tap", "fill_x1"]

# Output functions in Liberty syntax; cells not listed have no logic.
FUNCTIONS = {
    "inv_x1": {"Y": "!A"},
    "buf_x4": {"X": "A"},
}
