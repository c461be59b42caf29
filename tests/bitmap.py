#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bitmap.py   Prints the bitmap and figures of a macro run
# ------------------------------------------------------------------------------
"""Reads a macro run's bitmap.txt and post.log and prints its bitmap and figures.

Usage: python3 tests/bitmap.py RUN_FOLDER
"""
import re
import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16
FIGURES = ("read_errors", "ones_pct", "missing_reads", "split_min_mv", "t_run_us")

BITMAP_LINE = re.compile(r"^bitmap\s+(\S+)\s+(\S*)\s*$")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_run(text):
    """Bitmap rows and figures of one run log; raises ValueError on a bad log."""
    rows, figures = [], {}
    for line in text.splitlines():
        bitmap = BITMAP_LINE.match(line)
        if bitmap:
            bits = bitmap.group(2)
            if len(bits) != COLUMNS or set(bits) - {"0", "1"}:
                raise ValueError(f"garbled bitmap line: {line!r}")
            rows.append(bits)
            continue
        figure = FIGURE_LINE.match(line)
        if figure and figure.group(1) in FIGURES:
            figures[figure.group(1)] = float(figure.group(2))
    if len(rows) != ROWS:
        raise ValueError(f"expected {ROWS} bitmap rows, found {len(rows)}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"figures missing from the log: {', '.join(missing)}")
    return rows, figures


def render(rows, figures):
    lines = ["row  " + "".join(f"{column % 10}" for column in range(COLUMNS))]
    lines += [f"{index:3d}  " + bits.replace("0", ".").replace("1", "#") for index, bits in enumerate(rows)]
    ones = sum(bits.count("1") for bits in rows)
    lines.append(f"ones {ones} of {ROWS * COLUMNS}")
    lines += [f"{name} = {figures[name]:g}" for name in FIGURES]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        text = (folder / "bitmap.txt").read_text() + (folder / "post.log").read_text()
        rows, figures = read_run(text)
    except (OSError, ValueError) as error:
        print(f"bitmap: {error}", file=sys.stderr)
        return 1
    print(render(rows, figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
