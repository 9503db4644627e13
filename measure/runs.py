"""Bench, corner and netlist of a run folder that signoff made (OUT/spec/BENCH/CORNER)."""

import re
from pathlib import Path

from .errors import MeasureError

FIRST_LINE = "* The cells of bench "
HEADING = re.compile(r"\* (\w+)(, extracted by (?:Magic|the project))?")


class RunError(MeasureError):
    pass


def cells_of(path):
    """Each cell that a run's cells.spice holds, and whether it came from an extraction."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith(FIRST_LINE):
        raise RunError(f"{path}: the first line is not signoff's '{FIRST_LINE.strip()} NAME'")

    # signoff heads each cell's netlist with "* NAME", and an extracted one with "* NAME, extracted by ..." first
    cells = {}
    for line in lines[1:]:
        match = HEADING.fullmatch(line)
        if match:
            cells[match[1]] = cells.get(match[1], False) or bool(match[2])
    if not cells:
        raise RunError(f"{path}: names no cell")
    return cells


def netlist_of(folder):
    """Which cells of the run were extracted, in words."""
    cells = cells_of(Path(folder) / "cells.spice")
    extracted = [name for name, flag in cells.items() if flag]
    if not extracted:
        return "schematic"
    rest = ", other cells schematic" if len(extracted) < len(cells) else ""
    return f"{' and '.join(extracted)} extracted{rest}"


def run_of(path):
    """Bench, corner and folder of the run that holds path."""
    path = Path(path).resolve()
    for folder in [path] + list(path.parents):
        if (folder / "cells.spice").is_file():
            if folder.parent.parent.name != "spec":
                raise RunError(f"{folder} holds cells.spice but is not a run folder OUT/spec/BENCH/CORNER")
            return folder.parent.name, folder.name, folder
    raise RunError(f"{path} lies in no signoff run folder (none above it holds cells.spice)")
