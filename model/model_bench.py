#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py   Error model of the array at one corner
# ------------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import decision  # noqa: E402
import puf  # noqa: E402
import spice  # noqa: E402

CELLS = 256
NOISE_CELLS = 16          # cells whose noise is simulated; their mean serves every cell
STEP = 5e-3               # V on Data for the node transconductance
BOOT_SPAN = 48e-6         # s, one boot: noise slower than this is a shift of the whole boot
RELEASE_HOLD = 1e-9       # s in reset before the row's release waveform
RELEASE_STEP = "0.01n"    # the rst edge lasts about 0.3 ns at tt

# The mask is enrolled at production test, at the typical corner of the
# limits file, on the same mismatch instance.
ENROL = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def enrol_header(run):
    """The run's own mismatch sample at the enrolment corner."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise spice.SimulationError(f"missing {library}")
    if not run.seed:
        raise spice.SimulationError("the model needs a mismatch sample (SIGNOFF_SEED)")
    lines = [f'.lib "{library}" {ENROL["process"]}_mm', f".option seed={run.seed} num_threads=1",
             f".temp {ENROL['temp']}", f".param vdd={ENROL['vdd']}", f".param vdda={ENROL['vdd']}"]
    path = run.folder / "enrol_header.spice"
    path.write_text("* enrolment corner, same sample\n" + "\n".join(lines) + "\n")
    return path


def locate(run, header, tag):
    """Decision point and reset release of one row powered through phase I."""
    cells = [(f"xrow.x{c}.data", f"xrow.x{c}.datan") for c in range(spice.COLUMNS)]
    deck = [f"* decision point, {tag}", f'.include "{header}"', f'.include "{run.netlist}"',
            f'.include "{ROOT / "model" / "powerup.sp"}"', ".control",
            "save vddv rst " + " ".join(n for pair in cells for n in pair), "tran 0.05n 40n",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    names = ["vddv", "rst"]
    for c, (d, dn) in enumerate(cells):
        deck += [f"let d{c} = v({d})", f"let n{c} = v({dn})"]
        names += [f"d{c}", f"n{c}"]
    deck += [f"wrdata {tag}_powerup.txt " + " ".join(names), ".endc", ".end"]
    run.simulate(f"{tag}_powerup", deck)
    waves = spice.read_table(run.folder / f"{tag}_powerup.txt")
    data = [waves[f"d{c}"] for c in range(spice.COLUMNS)]
    datan = [waves[f"n{c}"] for c in range(spice.COLUMNS)]
    point = decision.point(waves["time"], waves["vddv"], data, datan, start=10e-9)
    # The race is taken to start at half the decision supply, where the
    # pull-ups have barely turned on and the nodes still sit near ground.
    release = decision.release(waves["time"], waves["rst"], waves["vddv"], data, datan,
                               run.vdd, point.vddv / 2)
    return point, release


def cell_devices():
    """Devices whose draws both model decks print, to show they hold one instance."""
    return [(f"x{k}.{device}", model) for k in (0, 101, 255)
            for device, model in (("xpm0", spice.PFET), ("xnm5", spice.NFET))]


def release_sources(release, rst_node, vddv_node):
    """PWL sources of the row's rst and vddv over the release, after a nanosecond held in reset."""
    times = np.concatenate(([0.0], release.time + RELEASE_HOLD))
    lines = []
    for name, node, values in (("vrst", rst_node, release.rst), ("vcell", vddv_node, release.vddv)):
        values = np.concatenate(([values[0]], values))
        lines.append(f"{name} {node} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, values)) + ")")
    return lines, times[-1]


def release_deck(run, header, tag, release):
    """Split that each of the 256 cells carries out of reset (V, Data minus DataN).

    The cells' rst and vddv follow the row's own waveforms over the release,
    after a nanosecond held in reset, with a step fine enough for the rst edge.
    """
    nodes = [(f"x{k}.data", f"x{k}.datan") for k in range(CELLS)]
    sources, end = release_sources(release, "vrst", "vcell")
    deck = [f"* reset release of the cells, {tag}", f'.include "{header}"', f'.include "{run.netlist}"',
            "vss vss 0 0", "vdda vdda 0 {vdda}"] + sources
    deck += [f"x{k} vcell vss vdda vdda vss vrst tk_cell" for k in range(CELLS)]
    deck += [".control", "option method=gear",
             "save " + " ".join(n for pair in nodes for n in pair),
             f"tran {RELEASE_STEP} {end:.6g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    deck += spice.split_lines(nodes, "s", f"{tag}_release")
    deck += spice.draw_lines(cell_devices()) + [".endc", ".end"]
    draws = spice.read_draws(run.simulate(f"{tag}_release", deck), cell_devices())
    return spice.final_splits(run.folder, "s", f"{tag}_release"), draws


def cell_deck(run, header, tag, point):
    """256 cells held at the decision point: currents, transconductance and noise."""
    deck = [f"* cells at the decision point, {tag}", f'.include "{header}"', f'.include "{run.netlist}"',
            "* KLU breaks .noise, so this deck takes the default solver",
            ".option sparse",
            "vss vss 0 0", "vdda vdda 0 {vdda}", f"vcell vcell 0 {point.vddv}",
            f"vcd fcd 0 dc {point.common} ac 1", f"vcn fcn 0 {point.common}"]
    for k in range(CELLS):
        deck += [f"x{k} vcell vss vdda vdda vss vss tk_cell",
                 f"vmd{k} x{k}.data fcd 0", f"vmn{k} x{k}.datan fcn 0"]
    for k in range(NOISE_CELLS):
        deck += [f"hd{k} od{k} 0 vmd{k} 1", f"hn{k} on{k} 0 vmn{k} 1"]
    deck += [".control", "save " + " ".join(f"i(vmd{k}) i(vmn{k})" for k in range(CELLS)),
             f"dc vcd {point.common} {point.common + STEP} {STEP}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for row in range(spice.ROWS):
        names = " ".join(f"i(vmd{k}) i(vmn{k})" for k in range(16 * row, 16 * row + 16))
        deck.append(f"wrdata {tag}_dc{row}.txt {names}")
    deck.append("delete all")
    for k in range(NOISE_CELLS):
        deck += [f"noise v(od{k},on{k}) vcd dec 10 1k 100g", f"setplot noise{2 * k + 1}",
                 f"wrdata {tag}_noise{k}.txt onoise_spectrum"]
    deck += spice.draw_lines(cell_devices()) + [".endc", ".end"]
    draws = spice.read_draws(run.simulate(f"{tag}_cells", deck), cell_devices())

    delta, gain = np.zeros(CELLS), np.zeros(CELLS)
    for row in range(spice.ROWS):
        table = spice.read_table(run.folder / f"{tag}_dc{row}.txt")
        for k in range(16 * row, 16 * row + 16):
            currents = table[f"i(vmd{k})"] - table[f"i(vmn{k})"]     # dI = I_Data - I_DataN
            if len(currents) != 2:
                raise spice.SimulationError(f"{tag}: {len(currents)} points in the transconductance sweep")
            delta[k] = currents[0]
            gain[k] = (currents[1] - currents[0]) / STEP
    spectra = []
    for k in range(NOISE_CELLS):
        table = spice.read_table(run.folder / f"{tag}_noise{k}.txt")
        spectra.append((table["frequency"], table["onoise_spectrum"] ** 2))
    return delta, gain, spectra, draws


def analyse(run, header, tag):
    point, release = locate(run, header, tag)
    delta, gain, spectra, draws = cell_deck(run, header, tag, point)
    released, release_draws = release_deck(run, header, tag, release)
    spice.same_draws(draws, release_draws)
    band = puf.bandwidth(point.window)
    low = 1.0 / (2.0 * BOOT_SPAN)
    # The noise current varies little from cell to cell, so the mean of the
    # simulated cells serves all 256, each over its own transconductance.
    noise_currents = np.array([puf.noise_current(f, s, low, band) for f, s in spectra])
    offsets = puf.effective_offset(puf.offset(delta, gain), released, release.carry)
    noise = float(np.mean(noise_currents)) / gain                          # v_n = i_n / g_m
    return {"point": point, "band": band, "offsets": offsets, "noise": noise,
            "release_split": released, "carry": release.carry,
            "noise_current": float(np.mean(noise_currents)),
            "noise_spread": float(np.std(noise_currents) / np.mean(noise_currents)),
            "p": puf.p_one(offsets, noise)}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    run = spice.Run.from_environment()
    here = analyse(run, run.header, run.corner)
    enrolled = here if run.corner == ENROL["name"] else analyse(run, enrol_header(run), "enrol")

    with open(run.folder / "p_one.txt", "w") as out:
        out.write(f"# P(one) of each cell, cell = 16*row + column, model bench at {run.corner} sample {run.seed}\n")
        out.writelines(f"{p:.6f}\n" for p in here["p"])

    point = here["point"]
    figures = {
        "masked_pct": puf.masked_pct(here["p"]),
        "error_ppm": puf.error_ppm(here["p"]),
        "cross_error_pct": puf.cross_error_pct(enrolled["p"], here["p"]),
        "offset_sigma_mv": float(np.std(here["offsets"])) * 1e3,
        "release_split_sigma_mv": float(np.std(here["release_split"])) * 1e3,
        "release_carry": here["carry"],
        "noise_mv": float(np.median(here["noise"])) * 1e3,
        "noise_current_na": here["noise_current"] * 1e9,
        "noise_spread_pct": here["noise_spread"] * 1e2,
        "decision_vddv": point.vddv,
        "decision_common": point.common,
        "decision_window_ns": point.window * 1e9,
        "noise_band_mhz": here["band"] * 1e-6,
        "ones_expected_pct": float(np.mean(here["p"])) * 1e2,
        "enrol_flips_pct": float(np.mean((enrolled["offsets"] > 0) != (here["offsets"] > 0))) * 1e2,
    }
    return figures


if __name__ == "__main__":
    spice.run_bench("model bench", main, (decision.DecisionError,))
