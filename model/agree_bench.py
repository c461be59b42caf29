#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agree_bench.py   Power-up of 256 cells against the model
# ------------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import decision  # noqa: E402
import model_bench  # noqa: E402
import puf  # noqa: E402
import spice  # noqa: E402

STEPS = ("0.05n", "0.025n")   # two power-ups; a cell that reads differently is numerically undecided
HOLD = 2e-9                   # s at each forced point
SETTLE = 1.5e-9               # s into the hold before the currents are read
SADDLE_LINE = np.arange(0.30, 1.301, 0.05)


# ------------------------------------------------------------------------------
# Forced points
# ------------------------------------------------------------------------------

def points(point, vdda, study):
    """(vddv, Data, DataN) of each forced point, with its name."""
    found = [("settle", point.vddv, point.common, point.common),
             ("decision", point.vddv, point.common, point.common),
             ("decision_step", point.vddv, point.common + model_bench.STEP, point.common),
             ("full_supply", vdda, vdda / 2, vdda / 2)]
    found += [(f"saddle_{v:.2f}", vdda, v, v) for v in SADDLE_LINE]
    if study:
        for vddv in np.arange(0.70, 1.201, 0.05):
            for common in np.arange(0.05, 0.601, 0.05):
                found.append((f"grid_{vddv:.2f}_{common:.2f}", vddv, common, common))
    return found


def pwl(values):
    text = []
    for index, value in enumerate(values):
        start, end = index * HOLD, (index + 1) * HOLD
        text += [f"{start + (0.1e-9 if index else 0):.4g} {value:.6g}", f"{end:.4g} {value:.6g}"]
    return "pwl(" + " ".join(text) + ")"


def forcing(nodes, forced):
    lines = ["vcd fcd 0 " + pwl([p[2] for p in forced]), "vcn fcn 0 " + pwl([p[3] for p in forced]),
             "vdv fvdd 0 " + pwl([p[1] for p in forced])]
    for cell, (data, datan) in enumerate(nodes):
        lines += [f"vmd{cell} {data} fd{cell} 0", f"rfd{cell} fd{cell} fcd 1m",
                  f"vmn{cell} {datan} fn{cell} 0", f"rfn{cell} fn{cell} fcn 1m"]
    for row in range(spice.ROWS):
        lines += [f"vmv{row} xarr.vddv{row} fv{row} 0", f"rfv{row} fv{row} fvdd 1m"]
    return lines


def instance_devices():
    """A few cell devices whose mismatch draws every run prints."""
    return [(f"xarr.xr{row}.x{column}.{device}", model)
            for row, column in ((1, 0), (8, 7), (15, 15))
            for device, model in (("xpm0", spice.PFET), ("xnm1", spice.NFET))]


def release_forcing(release):
    """rst and vddv of every row held to the model's release waveforms, after a nanosecond in reset."""
    lines, end = model_bench.release_sources(release, "frst", "fvdd")
    for row in range(spice.ROWS):
        lines += [f"rfr{row} rst{row} frst 1m", f"rfv{row} xarr.vddv{row} fvdd 1m"]
    return lines, end


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(run, point, release, study):
    """Power-ups, then the forced points on the same deck with its forcing branches.

    The two runs are separate ngspice sessions on the same devices in the same
    order with the same seed, so they hold the same mismatch instance; both
    print a few devices' draws, which must be equal. Forcing branches left in the
    power-up, even at 1 TOhm, made it run several times slower.
    """
    nodes = spice.array_nodes()
    forced = points(point, float(os.environ.get("SIGNOFF_VDDA", run.vdd)), study)
    circuit = [f'.include "{run.header}"', f'.include "{run.netlist}"', f'.include "{ROOT / "model" / "agree.sp"}"']

    deck = [f"* agree bench power-ups at {run.corner}"] + circuit
    deck += [".control", "save " + " ".join(n for pair in nodes for n in pair),
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for tag, step in zip(("a", "b"), STEPS):
        deck.append(f"tran {step} 100n")
        deck += spice.split_lines(nodes, "s", f"{tag}_split") + ["destroy all"]
    deck += spice.draw_lines(instance_devices()) + [".endc", ".end"]
    first = spice.read_draws(run.simulate("agree_powerup", deck), instance_devices())

    # The model's reset release: rst and vddv of every row follow the row
    # waveforms that the model bench applies to its own cells, and the cells'
    # nodes are left free.
    lines, end = release_forcing(release)
    deck = [f"* agree bench reset release at {run.corner}"] + circuit + lines
    deck += [".control", "option method=gear",
             "save " + " ".join(n for pair in nodes for n in pair),
             f"tran {model_bench.RELEASE_STEP} {end:.6g} uic",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    deck += spice.split_lines(nodes, "r", "release")
    deck += spice.draw_lines(instance_devices()) + [".endc", ".end"]
    spice.same_draws(first, spice.read_draws(run.simulate("agree_release", deck), instance_devices()))

    # The forced points run as a transient from zero, so no operating point of
    # the whole array is solved, and Gear damps the steps at the forced nodes.
    # p1 is held high so that reset is off, as it is while the cells decide
    deck = [f"* agree bench forced points at {run.corner}"] + circuit + [".param p1_dc = 1"]
    deck += forcing(nodes, forced)
    deck += [".control", "option method=gear",
             "save " + " ".join(f"i(vmd{c}) i(vmn{c})" for c in range(len(nodes))),
             f"tran 0.05n {len(forced) * HOLD:.4g} uic",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for row in range(spice.ROWS):
        names = " ".join(f"i(vmd{c}) i(vmn{c})" for c in range(16 * row, 16 * row + 16))
        deck.append(f"wrdata forced{row}.txt {names}")
    deck += spice.draw_lines(instance_devices()) + [".endc", ".end"]
    spice.same_draws(first, spice.read_draws(run.simulate("agree_forced", deck), instance_devices()))
    return forced


def read_bits(run, tag):
    return (spice.final_splits(run.folder, "s", f"{tag}_split") > 0).astype(int)


def read_currents(run, forced):
    """dI = I_Data - I_DataN of each cell at each forced point, and the common-mode current."""
    delta = np.zeros((len(forced), 256))
    common = np.zeros((len(forced), 256))
    for row in range(spice.ROWS):
        table = spice.read_table(run.folder / f"forced{row}.txt")
        time = table["time"]
        for index in range(len(forced)):
            window = (time >= index * HOLD + SETTLE) & (time <= (index + 1) * HOLD)
            if window.sum() < 2:
                raise spice.SimulationError(f"forced point {index} holds too few time points")
            for c in range(16 * row, 16 * row + 16):
                data, datan = table[f"i(vmd{c})"][window].mean(), table[f"i(vmn{c})"][window].mean()
                delta[index, c] = data - datan
                common[index, c] = data + datan
    return delta, common


def saddle_delta(forced, delta, common):
    """dI at each cell's static saddle: where its common-mode current crosses zero on the full supply."""
    line = [i for i, p in enumerate(forced) if p[0].startswith("saddle_")]
    levels = np.array([forced[i][2] for i in line])
    result = np.zeros(256)
    for c in range(256):
        current = common[line, c]
        crossing = np.flatnonzero(np.diff(np.sign(current)) != 0)
        if len(crossing) == 0:
            raise spice.SimulationError(f"cell {c} has no saddle between {levels[0]} and {levels[-1]} V")
        i = crossing[0]
        fraction = current[i] / (current[i] - current[i + 1])
        result[c] = delta[line[i], c] + fraction * (delta[line[i + 1], c] - delta[line[i], c])
    return result


def main():
    run = spice.Run.from_environment()
    study = os.environ.get("AGREE_STUDY") == "1"
    point, release = model_bench.locate(run, run.header, run.corner)
    forced = simulate(run, point, release, study)
    bits, bits_fine = read_bits(run, "a"), read_bits(run, "b")
    delta, common = read_currents(run, forced)
    index = {p[0]: i for i, p in enumerate(forced)}
    gain = (delta[index["decision_step"]] - delta[index["decision"]]) / model_bench.STEP
    released = spice.final_splits(run.folder, "r", "release")     # V, out of the model's reset release
    dc_offsets = delta[index["decision"]] / gain
    offsets = puf.effective_offset(dc_offsets, released, release.carry)

    def agreement(prediction):
        return 100.0 * float(np.mean((prediction > 0).astype(int) == bits))

    figures = {
        "agreement_pct": agreement(offsets),
        "offset_sigma_mv": float(np.std(offsets)) * 1e3,
        "dc_agreement_pct": agreement(delta[index["decision"]]),
        "release_split_sigma_mv": float(np.std(released)) * 1e3,
        "release_carry": release.carry,
        "undecided_cells": int(np.sum(bits != bits_fine)),
        "ones_pct": 100.0 * float(np.mean(bits)),
        "full_supply_agreement_pct": agreement(delta[index["full_supply"]]),
        "saddle_agreement_pct": agreement(saddle_delta(forced, delta, common)),
        "decision_vddv": point.vddv,
        "decision_common": point.common,
        "negative_gain_cells": int(np.sum(gain <= 0)),
    }
    with open(run.folder / "cells.txt", "w") as out:
        out.write("# cell transistor_bit fine_step_bit offset_mv dc_offset_mv release_split_mv\n")
        for c in range(256):
            out.write(f"{c} {bits[c]} {bits_fine[c]} {offsets[c] * 1e3:.4f} {dc_offsets[c] * 1e3:.4f} "
                      f"{released[c] * 1e3:.4f}\n")
    if study:
        with open(run.folder / "study.txt", "w") as out:
            out.write("# name vddv data datan agreement_pct\n")
            for name, vddv, data, datan in forced:
                if data == datan:
                    out.write(f"{name} {vddv:.3f} {data:.3f} {datan:.3f} {agreement(delta[index[name]]):.2f}\n")
    return figures


if __name__ == "__main__":
    spice.run_bench("agree bench", main, (decision.DecisionError,))
