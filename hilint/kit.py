import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hilint.limits.toml"
PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}


class KitError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def corners(limits=LIMITS):
    """The [[corner]] tables of the locked limits, each with name, process, vdd, temp, res, cap, lib."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except OSError as error:
        raise KitError(f"{limits}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{limits}: {error}") from None
    found = data.get("corner", [])
    if not found:
        raise KitError(f"{limits}: no [[corner]]")
    for corner in found:
        for key in ("name", "process", "vdd", "temp", "lib"):
            if key not in corner:
                raise KitError(f"{limits}: corner {corner.get('name', '?')} has no {key}")
        if corner["process"] not in PROCESS_NAMES:
            raise KitError(f"{limits}: corner {corner['name']} has process {corner['process']}")
    return found


def corner(name, limits=LIMITS):
    for item in corners(limits):
        if item["name"] == name:
            return item
    raise KitError(f"{limits}: no corner {name}")


def volts(value):
    return f"{value:.2f}".replace(".", "p") + "V"


def degrees(value):
    return (f"m{-value:g}" if value < 0 else f"{value:g}") + "C"


def stdcell_liberty(corner):
    """The kit's sg13g2_stdcell Liberty at the corner's process, voltage and temperature."""
    name = f"sg13g2_stdcell_{PROCESS_NAMES[corner['process']]}_{volts(corner['vdd'])}_{degrees(corner['temp'])}.lib"
    path = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / name
    if not path.is_file():
        raise KitError(f"no kit Liberty {path} for corner {corner['name']}")
    return path


def model_lines(corner):
    """ngspice .lib lines of the kit's models at a corner (thin-oxide MOS, resistors, capacitors)."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}"]
    lines.append(f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}")
    lines.append(f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}")
    return lines


def osdi_files():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    files = [osdi / "psp103.osdi", osdi / "psp103_nqs.osdi", osdi / "r3_cmc.osdi"]
    for path in files:
        if not path.is_file():
            raise KitError(f"no OSDI model {path}")
    return files
