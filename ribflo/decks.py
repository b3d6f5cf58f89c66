"""Decks that the project's own commands write around the RIBFLO macro."""

import os
import sys
from pathlib import Path

from .freq import MeasureError

OPTIONS = ".options reltol=1e-4 rshunt=1e12"


def context():
    """Project root, sign-off header and netlist of this run, and its folder."""
    try:
        return (Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set")


def macro_deck(title, root, header, netlist, temp, code, body, preset=True):
    """A deck with the macro at a temperature and trim code; body holds the control lines."""
    macro = (Path(root) / "spice" / "ribflo.spice").read_text().replace("$ROOT", str(root))
    bits = "\n".join(f"alterparam b{bit} = {code >> bit & 1}" for bit in range(7))
    preset_line = f".include {root}/benches/preset.inc" if preset else ""
    return f"""* {title}
.include {header}
.include {netlist}
.temp {temp}
{macro}
.include {root}/benches/macro.inc
{OPTIONS}
{preset_line}

.control
{bits}
{body}
.endc
.end
"""


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    return 1
