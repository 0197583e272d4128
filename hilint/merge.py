from pathlib import Path

import klayout.db as db

from hilint import gds


class MergeError(ValueError):
    pass


def merge(def_path, lef_paths, gds_paths, map_path, out_path):
    for path in [def_path, map_path, *lef_paths]:
        if not Path(path).is_file():
            raise MergeError(f"missing input {path}")
    cells = [gds.read(path, MergeError) for path in gds_paths]
    drawn = {cell.name for layout in cells for cell in layout.top_cells()}

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(map_path).resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2        # geometry from the GDS, never from LEF
    config.macro_layouts = cells
    options.lefdef_config = config

    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise MergeError(f"{def_path}: {error}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise MergeError(f"{def_path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    macros = {line.split()[1] for path in lef_paths for line in Path(path).read_text().splitlines()
              if line.startswith("MACRO ")}
    placed = {layout.cell(index).name for index in top.each_child_cell()} & macros
    undrawn = sorted(name for name in placed if name not in drawn)
    if undrawn:
        raise MergeError(f"no drawn layout for placed cell(s) {', '.join(undrawn)}")
    for name in placed:
        if layout.cell(name).is_empty():
            raise MergeError(f"placed cell {name} came out empty")

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    return top.name, len(placed)
