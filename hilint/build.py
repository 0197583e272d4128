import argparse
import importlib
import sys
from pathlib import Path

from hilint import lef, outpath, spec as spec_module
from hilint.library import CELLS

ROOT = Path(__file__).resolve().parent.parent


class BuildError(RuntimeError):
    pass


def build(spec_path, out, cells):
    spec = spec_module.load(spec_path)
    gds_dir, lef_dir = out / "gds", out / "lef"
    outpath.make_folder(gds_dir, BuildError)
    outpath.make_folder(lef_dir, BuildError)

    # gdsfactory takes seconds to import, so a folder that cannot be made stops the build first
    from hilint import draw
    sys.path.insert(0, str(ROOT))
    for name in cells:
        module = importlib.import_module(f"cells.{name}")
        drawing = module.draw(spec)
        gds = gds_dir / f"{name}.gds"
        drawing.write(gds)
        lef.write_cell(gds, name, ROOT / "cells" / "cdl" / f"{name}.cdl", spec["site"]["name"],
                       lef_dir / f"{name}.lef", layers=draw.layers())
        print(f"{name}: {gds} ({module.SITES} sites), layers from {draw.layer_source()}")
    lef.write_site(spec, lef_dir / f"{spec['site']['name'].lower()}.lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-build")
    parser.add_argument("--spec", default=str(ROOT / "template" / "hilint11t.yaml"))
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args(argv)
    try:
        build(args.spec, Path(args.out), args.cells)
    except (BuildError, spec_module.SpecError, lef.LefError, ValueError) as error:
        print(f"hilint-build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
