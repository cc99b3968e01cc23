"""Figures that a deck printed in its run log."""

import math
import re

# Lines that a deck echoes; meas and print put spaces around the equals sign
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
MEASURED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures_in(lines, pattern=FIGURE):
    """The 'name = number' lines among lines, last value of each; a garbled number is NaN."""
    found = {}
    for line in lines:
        match = pattern.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    return found


def figures(log, pattern=FIGURE):
    """The 'name = number' lines of a run log file."""
    return figures_in(log.read_text(errors="replace").split("\n"), pattern)
