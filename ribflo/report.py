"""Figures that the bench commands print to their logs, read back for the datasheet."""

import re
from pathlib import Path

from .freq import MeasureError, finite

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def figures(path, names):
    """The named figures of a command log, as floats.

    Every 'name = value' line must hold a number, whether or not its name is asked for, because a
    garbled line means the log itself cannot be trusted. Notes and other lines are skipped.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("note:"):
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        value = finite(word, f"{path}, line {number} ({name})")
        if name in names:
            if name in found and found[name] != value:
                raise MeasureError(f"{path} gives {name} twice, {found[name]:g} and {value:g}")
            found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return found
