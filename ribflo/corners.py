"""Corners of RIBFLO outside sign-off: the locked corners of the specification, and the crossings of its ranges."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from .freq import MeasureError

LOCK = Path(__file__).resolve().parent.parent / "signoff" / "ribflo.limits.toml"
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")

# Each crossing is a locked corner with its temperature, supply or passives moved to the other end
# of the specification's range.
CROSSINGS = {
    "fast_room":  ("fast_hot", {"temp": 27}),
    "ss_cold_hv": ("slow_cold", {"vdd": 1.3}),
    "ff_hot_lv":  ("fast_hot", {"vdd": 1.1}),
    "ss_rc_bcs":  ("slow_cold", {"res": "bcs", "cap": "bcs"}),
    "ff_rc_wcs":  ("fast_hot", {"res": "wcs", "cap": "wcs"}),
}


def locked(path=LOCK):
    """{name: corner table} of the locked limits file."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the corners of {path}: {error}")
    return {corner["name"]: corner for corner in table.get("corner", [])}


def corner(name, path=LOCK):
    corners = locked(path)
    if name in corners:
        return dict(corners[name])
    if name in CROSSINGS:
        base, changes = CROSSINGS[name]
        if base not in corners:
            raise MeasureError(f"crossing {name} moves corner {base}, which {path} does not hold")
        return {**corners[base], **changes, "name": name}
    raise MeasureError(f"no corner {name}; there are {', '.join(list(corners) + list(CROSSINGS))}")


def header(setting, kit):
    """The model libraries, seed, temperature and supply of a corner, as sign-off writes them."""
    models = Path(kit) / MODELS
    lines = [f"* {setting['name']}",
             f".lib {models}/cornerMOSlv.lib mos_{setting['process']}",
             f".lib {models}/cornerRES.lib res_{setting.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{setting.get('cap', 'typ')}",
             ".option seed=1",
             f".temp {setting['temp']}",
             f".param vdd={setting['vdd']}"]
    lines += [f".param {name}={value}" for name, value in setting.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["header", "names"])
    parser.add_argument("corner", nargs="?")
    args = parser.parse_args(argv)
    try:
        if args.action == "names":
            print(" ".join(list(locked()) + list(CROSSINGS)))
        else:
            print(header(corner(args.corner), os.environ.get("PDK_ROOT", "/opt/pdk")), end="")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
