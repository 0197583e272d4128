CELLS = ["inv_x1", "tap", "fill_x1"]
