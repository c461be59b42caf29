#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_cells.py   Model P(one) histogram and a transistor bitmap
# ------------------------------------------------------------------------------
import re

import numpy as np

import plot_common

CELLS = 256
ROWS = 16
COLUMNS = 16
CORNERS = ("tt", "ss", "ff", "sf", "fs")
BINS = np.linspace(0.0, 1.0, 21)
BITMAP_LINE = re.compile(r"^bitmap row(\d+) ([01]{16})$")


def read_p_one(path):
    if not path.is_file():
        raise plot_common.PlotError(f"missing {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            value = float(line)
        except ValueError:
            raise plot_common.PlotError(f"{path}:{number}: '{line}' is not a probability") from None
        if not 0.0 <= value <= 1.0:
            raise plot_common.PlotError(f"{path}:{number}: {value} lies outside 0 to 1")
        values.append(value)
    if len(values) != CELLS:
        raise plot_common.PlotError(f"{path}: {len(values)} cells, not {CELLS}")
    return np.array(values)


def read_bitmap(path):
    if not path.is_file():
        raise plot_common.PlotError(f"missing {path}")
    bits = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = BITMAP_LINE.match(line.strip())
        if not match or int(match.group(1)) in bits or int(match.group(1)) >= ROWS:
            raise plot_common.PlotError(f"{path}:{number}: unreadable bitmap line '{line}'")
        bits[int(match.group(1))] = [int(bit) for bit in match.group(2)]
    if sorted(bits) != list(range(ROWS)):
        raise plot_common.PlotError(f"{path}: rows {sorted(bits)}, not 0 to {ROWS - 1}")
    return np.array([bits[row] for row in range(ROWS)])


def plot_p_one(run, run_name):
    fig, axis = plot_common.figure()
    sources = []
    for corner in CORNERS:
        path = run / "spec" / "model" / f"{corner}_sample_1" / "p_one.txt"
        if corner != "tt" and not path.parent.is_dir():
            continue
        p = read_p_one(path)
        sources.append(str(path))
        undecided = np.mean((p > 0.01) & (p < 0.99)) * 100
        axis.hist(p, bins=BINS, histtype="step", linewidth=1.5,
                  label=f"{corner}, sample 1: {undecided:.1f} % of cells between 0.01 and 0.99")
    axis.set_yscale("log")
    axis.set_xlim(0, 1)
    axis.set_xlabel("P(one) of a cell")
    axis.set_ylabel("cells of 256")
    axis.set_title("P(one) of the model's cells (model bench)", fontsize=11)
    axis.legend(fontsize=8, frameon=False, loc="upper center")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    plot_common.save(fig, "p_one.png", run, run_name, f"model bench p_one.txt in {', '.join(sources)}", "model")


def plot_bitmap(run, run_name):
    path = plot_common.folder(run, "macro", "tt_sample_1") / "bitmap.txt"
    bits = read_bitmap(path)
    fig, axis = plot_common.figure()
    axis.imshow(bits, cmap="gray_r", vmin=0, vmax=1, interpolation="nearest")
    axis.set_xticks(range(COLUMNS))
    axis.set_yticks(range(ROWS))
    axis.tick_params(labelsize=7)
    axis.set_xticks(np.arange(-0.5, COLUMNS), minor=True)
    axis.set_yticks(np.arange(-0.5, ROWS), minor=True)
    axis.grid(which="minor", color="0.6", linewidth=0.5)
    axis.tick_params(which="minor", length=0)
    axis.set_xlabel("column")
    axis.set_ylabel("row")
    axis.set_title(f"Power-up values at tt, sample 1 (macro bench, extracted core): {bits.sum()} ones of {CELLS}, "
                   "black is one", fontsize=10)
    fig.tight_layout()
    plot_common.save(fig, "bitmap.png", run, run_name, f"macro bench {path}", "extracted core")


def plot(run, run_name):
    plot_p_one(run, run_name)
    plot_bitmap(run, run_name)


if __name__ == "__main__":
    plot_common.main(plot, "Plots the model's P(one) and a bitmap of the whole macro.")
