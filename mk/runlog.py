"""Figures that a deck printed in its run log."""

import math
import re

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def figures(log, pattern=FIGURE):
    """The 'name = number' lines of a run log, last value of each; a garbled number is NaN."""
    found = {}
    for line in log.read_text(errors="replace").split("\n"):
        match = pattern.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    return found
