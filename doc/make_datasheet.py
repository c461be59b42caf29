#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_datasheet.py   Writes doc/datasheet.md from recorded sign-off runs
# ------------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import shlex
import struct
import sys
import tomllib
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tyrkey.toml"
CORE_CONFIG = "signoff/tk_core.toml"
PENDING = "signoff/pending"
OUTPUT = "doc/datasheet.md"

ROWS = 16
EVALUATIONS = 15
CLOCK_NS = 10
WATCHDOG_CYCLES = 24

# View of each bench's figures. tk_core is extracted from its layout in every
# bench that holds the array, with the other blocks on the schematic.
VIEWS = {
    "reset": "extracted core", "row": "extracted core", "powerup": "extracted core",
    "leak": "extracted core", "macro": "extracted core",
    "macro_ends": "extracted core",
    "inrush": "schematic", "wlgate": "schematic", "offset": "schematic", "hyst": "schematic",
    "model": "model", "agree": "transistors and model",
    "seq": "logic", "flow": "flow",
}
EXTRACTED_MARK = "* tk_core, extracted by Magic"

# Energy at tt by meter, fJ a bit: the plan's allocation. Its bit lines (40)
# and mux, dl and sense (30) share the read path's meter.
ENERGY_BUDGET = (("array", "Array: row 0 with its header, both detectors, rows 1 to 15", 45),
                 ("replica", "Replica row and its header", 30),
                 ("read", "Read path: bit lines, mux, dl and sense", 70),
                 ("drivers", "Drivers", 105))
ENERGY_MARGIN = 50

# Leakage at ff by meter, nA: the plan's allocation. The array's meter holds
# the 16 headers (100) and the detectors (10).
LEAK_BUDGET = (("array", "Array: 16 rows with their headers, both detectors", 110),
               ("replica", "Replica row and its header", 10),
               ("read", "Read path", 40))
LEAK_MARGIN = 40

MODEL_ERRORS = (("masked_pct", "Masked (dark) bits", "%"),
                ("error_ppm", "Voted unmasked bits differing from enrolment", "ppm"),
                ("cross_error_pct", "The same with the mask enrolled at tt", "%"),
                ("ones_expected_pct", "Expected ones", "%"),
                ("enrol_flips_pct", "Noiseless values that differ from tt", "%"))
MODEL_POINT = (("offset_sigma_mv", "Offset sigma", "mV"),
               ("noise_mv", "Noise, median over the cells", "mV"),
               ("noise_current_na", "Noise current", "nA"),
               ("noise_band_mhz", "Noise bandwidth", "MHz"),
               ("decision_vddv", "Decision point, vddv", "V"),
               ("decision_common", "Decision point, common mode", "V"),
               ("decision_window_ns", "Decision window", "ns"))
AGREE_FIGURES = (("agreement_pct", "Agreement at the decision point", "%"),
                 ("undecided_cells", "Cells read differently at two time steps", ""),
                 ("ones_pct", "Ones on transistors", "%"),
                 ("offset_sigma_mv", "Offset sigma", "mV"),
                 ("full_supply_agreement_pct", "Agreement at full supply, mid-rail", "%"),
                 ("saddle_agreement_pct", "Agreement at each cell's static saddle", "%"))
SEQ_FIGURES = (("failures", "Wrong mask and key bits in the self-checking bench", ""),
               ("unknown_outputs", "Unknown outputs after reset in Icarus", ""))
FLOW_FIGURES = (("violations", "Routing, DRC and antenna violations after the stock flow", ""),
                ("worst_slack_ns", "Worst setup or hold slack, slow and fast corners, 5 % derate", "ns"))

PLOTS = (("plots/powerup.png", "Power-up of the replica and row 0 at tt and ss"),
         ("plots/energy.png", "Energy by block at tt against the plan's budget"),
         ("plots/p_one.png", "P(one) of the model's cells"),
         ("plots/bitmap.png", "Power-up values of one mismatch sample"),
         ("tk_core_layout.png", "Layout of tk_core"))

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
WHERE = re.compile(r"^([a-z]{2})(?: sample (\d+))?$")
FOLDER = re.compile(r"^([a-z]{2})(?:_sample_(\d+))?$")
ABSENT = "not in this run"


class DatasheetError(Exception):
    pass


class MissingInput(DatasheetError):
    """A file, row or figure that the run does not hold."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_toml(path):
    if not path.is_file():
        raise MissingInput(f"missing {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(root, name):
    """Corners, benches and rows of a configuration with its includes."""
    config = read_toml(root / name)
    parts = [config]
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts.append(read_toml(root / include))
    corners, benches, rows = [], {}, {}
    for part in parts:
        corners += part.get("corner", [])
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for row in part.get("spec", []):
            if "figure" not in row or "." not in row["figure"]:
                raise DatasheetError(f"{name}: row {row.get('name')} has no BENCH.NAME figure")
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{name}: row {row['name']} has no limit")
            rows[row["name"]] = row
    if not corners:
        raise DatasheetError(f"{name}: no corner")
    return {"corners": corners, "benches": benches, "rows": rows}


def row_bench(row):
    return row["figure"].split(".", 1)[0]


def row_corners(row, corners):
    return row.get("corners", [corner["name"] for corner in corners])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{plain(row['min'])} to {plain(row['max'])}{unit}"
    if "max" in row:
        return f"at most {plain(row['max'])}{unit}"
    return f"at least {plain(row['min'])}{unit}"


def read_pending(path):
    if not path.is_file():
        raise MissingInput(f"missing {path}")
    items = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = re.split(r"\s{2,}", line.strip(), maxsplit=1)
        if len(parts) != 2 or not parts[1].strip():
            raise DatasheetError(f"{path}:{line_number}: no reason after the key")
        items.append((parts[0], parts[1].strip()))
    return items


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def number(value):
    """Four significant digits in fixed notation; whole numbers as they are."""
    value = float(value)
    if not math.isfinite(value):
        raise DatasheetError(f"non-finite value {value}")
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) < 1e-3:
        return f"{value:.3e}"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def plain(value):
    """A configured number as written: 0.5, 1.8, 300."""
    return f"{float(value):g}"


def span(values):
    if any(value is None for value in values):
        return ABSENT
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def parse_where(text, source):
    match = WHERE.match(text.strip())
    if not match:
        raise DatasheetError(f"{source}: unreadable place '{text}'")
    return match.group(1), int(match.group(2)) if match.group(2) else None


def shown(value):
    return ABSENT if value is None else number(value)


def where_text(corner, sample):
    return corner if sample is None else f"{corner}, sample {sample}"


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_values(path):
    """Values of every row in a run's values.csv, by row name."""
    if not path.is_file():
        raise MissingInput(f"missing {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, not row,where,value,unit,netlist")
        values = {}
        for line, entry in enumerate(reader, start=2):
            if None in entry or None in entry.values():
                raise DatasheetError(f"{path}:{line}: wrong number of fields")
            try:
                value = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{line}: value '{entry['value']}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value is not finite")
            corner, sample = parse_where(entry["where"], f"{path}:{line}")
            values.setdefault(entry["row"], []).append(
                {"corner": corner, "sample": sample, "value": value, "unit": entry["unit"]})
    return values


def read_statuses(path):
    """Status that signoff printed for each row, by the row's description."""
    if not path.is_file():
        raise MissingInput(f"missing {path}")
    statuses = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] == "Row" or set(cells[0]) <= {"-"}:
            continue
        statuses[cells[0]] = cells[7]
    if not statuses:
        raise DatasheetError(f"{path}: no row")
    return statuses


def read_figures(path):
    """Figures printed as 'name = number' in a log, each name with its values."""
    if not path.is_file():
        raise MissingInput(f"missing {path}")
    figures = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            if " = " in line:
                raise DatasheetError(f"{path}:{line_number}: unreadable figure line '{line.strip()}'")
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: {match.group(1)} is not finite")
        figures.setdefault(match.group(1), []).append(value)
    return figures


def figure(figures, name, path, partial=False):
    """One figure of a log; with partial, None for one that the log lacks."""
    if name not in figures:
        if partial:
            return None
        raise MissingInput(f"{path} prints no {name}")
    if len(figures[name]) != 1:
        raise DatasheetError(f"{path} prints {name} {len(figures[name])} times")
    return figures[name][0]


def bench_runs(run, config, bench):
    """Run folders of a bench in corner order: (corner, sample, folder)."""
    if bench not in config["benches"]:
        raise DatasheetError(f"no bench {bench} in {CONFIG}")
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise MissingInput(f"missing {folder}")
    order = [corner["name"] for corner in config["corners"]]
    runs = []
    for path in folder.iterdir():
        if not path.is_dir():
            continue
        match = FOLDER.match(path.name)
        if not match or match.group(1) not in order:
            raise DatasheetError(f"{path}: unreadable run folder name")
        runs.append((match.group(1), int(match.group(2)) if match.group(2) else None, path))
    if not runs:
        raise MissingInput(f"{folder} holds no run")
    return sorted(runs, key=lambda entry: (order.index(entry[0]), entry[1] or 0))


def bench_figures(run, config, bench, names, partial=False):
    """The named figures of every run of a bench, from its post or command log."""
    log = "post.log" if "deck" in config["benches"][bench] else "command.log"
    table = []
    for corner, sample, folder in bench_runs(run, config, bench):
        path = folder / log
        figures = read_figures(path)
        table.append((corner, sample, {name: figure(figures, name, path, partial) for name in names}))
    return table


def check_view(run, config, bench):
    """Benches said to hold the extracted core must have run it."""
    if VIEWS.get(bench) != "extracted core":
        return
    for _, _, folder in bench_runs(run, config, bench):
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise MissingInput(f"missing {cells}")
        with open(cells) as stream:
            head = [stream.readline().rstrip("\n") for _ in range(3)]
        if EXTRACTED_MARK not in head:
            raise DatasheetError(f"{cells}: tk_core is not the extracted netlist")


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def margin(row, value):
    """Distance to the nearest limit, negative outside."""
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def worst(row, values):
    """The value nearest to or furthest beyond a limit; the first one on a tie."""
    return min(values, key=lambda entry: margin(row, entry["value"]))


def met(row, values):
    """Every value inside the limits. A lone max met only by a negative value is missed."""
    for entry in values:
        if margin(row, entry["value"]) < 0:
            return False
        if "max" in row and "min" not in row and entry["value"] < 0 <= row["max"]:
            return False
    return True


def judge(name, row, values, corners, statuses=None, partial=False):
    """Worst value, place and status of one row; checks the run holds every place.

    With partial, places that the run lacks are returned instead of failing."""
    if not values:
        raise MissingInput(f"row {name} is absent from values.csv")
    unit = row.get("unit", "")
    for entry in values:
        if entry["unit"] != unit:
            raise DatasheetError(f"row {name}: unit '{entry['unit']}' in values.csv, '{unit}' in the limits")
    places = {(entry["corner"], entry["sample"]) for entry in values}
    if len(places) != len(values):
        raise DatasheetError(f"row {name} holds a place twice in values.csv")
    named = row_corners(row, corners)
    samples = [None] if "samples" not in row else list(range(1, row["samples"] + 1))
    lacks = [where_text(corner, sample) for corner in named for sample in samples if (corner, sample) not in places]
    if lacks and not partial:
        raise MissingInput(f"row {name} has no value at {lacks[0]}")
    stray = sorted({entry["corner"] for entry in values} - set(named))
    if stray:
        raise DatasheetError(f"row {name} has values at {', '.join(stray)}, which it does not name")
    extreme = worst(row, values)
    verdict = "met" if met(row, values) else "missed"
    if statuses is not None:
        about = row.get("about", name)
        if about not in statuses:
            raise MissingInput(f"row {name} is absent from table.md")
        printed = statuses[about]
        if printed.startswith("not measured"):
            raise MissingInput(f"row {name} is not measured in table.md")
        printed_verdict = printed.split()[0] if printed else ""
        if printed_verdict not in ("met", "missed"):
            raise DatasheetError(f"row {name}: unreadable status '{printed}' in table.md")
        if printed_verdict != verdict:
            raise DatasheetError(f"row {name}: table.md says {printed_verdict}, the values give {verdict}")
    return {"worst": extreme, "verdict": verdict, "lacks": lacks,
            "range": span([entry["value"] for entry in values]), "values": values}


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def png_text(path):
    """Text chunks of a PNG, which the plot scripts fill with their source."""
    if not path.is_file():
        raise MissingInput(f"missing {path}")
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG")
    text, position = {}, 8
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            text[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            text[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
        elif kind == b"iTXt":
            key, _, rest = body.partition(b"\0")
            compressed, rest = rest[0], rest[2:]
            _, _, rest = rest.partition(b"\0")
            _, _, value = rest.partition(b"\0")
            text[key.decode("utf-8")] = (zlib.decompress(value) if compressed else value).decode("utf-8")
        position += 12 + length
    return text


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

class Datasheet:
    def __init__(self, run, core, run_name, draft, root=ROOT):
        self.run, self.core, self.run_name, self.draft, self.root = run, core, run_name, draft, root
        self.config = read_config(root, CONFIG)
        self.core_config = read_config(root, CORE_CONFIG)
        self.lines = []
        self.absent = []
        self.viewed = set()

    # text

    def add(self, *lines):
        self.lines.extend(lines)

    def paragraph(self, text):
        self.add(text, "")

    def table(self, sentence, header, rows, run_named=True):
        if run_named:
            sentence = f"{sentence} Run: {self.run_name}."
        self.paragraph(sentence)
        self.add("| " + " | ".join(header) + " |", "|" + "---|" * len(header))
        for row in rows:
            if any(str(cell).strip() == "" for cell in row):
                raise DatasheetError(f"blank cell in a table row {row}")
            self.add("| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |")
        self.add("")

    def part(self, build):
        """One table or paragraph; in a draft, what the run lacks is named instead."""
        try:
            build()
        except MissingInput as error:
            if not self.draft:
                raise
            self.absent.append(str(error))
            self.paragraph(f"Not in this run: {error}.")

    # inputs

    def values(self):
        if not hasattr(self, "_values"):
            self._values = read_values(self.run / "spec" / "values.csv")
            self._statuses = read_statuses(self.run / "spec" / "table.md")
            unknown = set(self._values) - set(self.config["rows"])
            if unknown:
                raise DatasheetError(f"values.csv holds rows that no configuration names: {sorted(unknown)}")
        return self._values

    def bench_figures(self, bench, names):
        table = bench_figures(self.run, self.config, bench, names, partial=self.draft)
        for corner, sample, figures in table:
            for name, value in figures.items():
                if value is None:
                    self.absent.append(f"{bench} figure {name} at {where_text(corner, sample)}")
        return table

    def judged(self, name):
        row = self.config["rows"][name]
        values = self.values().get(name, [])
        result = judge(name, row, values, self.config["corners"], self._statuses, partial=self.draft)
        if result["lacks"]:
            self.absent.append(f"row {name} at {', '.join(result['lacks'])}")
        if row_bench(row) not in self.viewed:
            check_view(self.run, self.config, row_bench(row))
            self.viewed.add(row_bench(row))
        return result

    def verdict(self, folder):
        report = folder / "report.json"
        if not report.is_file():
            raise MissingInput(f"missing {report}")
        try:
            data = json.loads(report.read_text())
            return data, data["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{report}: {error}") from None

    # sections

    def build(self, command):
        self.add("# Tyrkey datasheet", "",
                 f"This file is generated by `{command}` and must not be edited; run the command again instead.", "")
        if self.draft:
            self.paragraph("This is a draft made with --draft from development runs that do not hold every "
                           "row, so some tables name what the run lacks in place of figures. It is not a sign-off.")
        self.description()
        self.pins()
        self.timing()
        self.conditions()
        self.figures()
        self.energy()
        self.error_model()
        self.stretch()
        self.not_shown()
        self.plots()
        return "\n".join(self.lines).rstrip("\n") + "\n"

    def description(self):
        self.add("## 1. Description", "")
        self.paragraph(
            "Tyrkey is a 256-bit SRAM physical unclonable function on SKY130 that supplies the device key of a "
            "Bluetooth Low Energy SoC. Its 16 x 16 array of 8T cells (a 6T core with two reset pulldowns) is "
            "powered up one row at a time through a two-phase header on each row. A replica row on its own header "
            "times every power-up: tk_det_lo starts phase II once the replica's cells have decided, and tk_det_st "
            "enables the wordline near VDDA, so no fixed delay decides either event. The row is then read through "
            "sixteen bit-line pairs, a 4:1 column multiplexer and four StrongARM latches. The sequencer (tk_seq) "
            "evaluates each row 15 times, takes the majority, and marks a cell dark when it gave 2 to 13 ones. "
            "Enrolment exports that mask, and a boot releases only the unmasked bits. Row 0 with both detectors "
            "(tk_core) is drawn in Magic, and every figure below names whether it comes from the extracted core, "
            "the schematic, the model, the logic or the flow.")
        self.paragraph("The block diagram below shows the macro and its internal nets.")
        self.add("```", *readme_diagram(self.root), "```", "")

    def pins(self):
        self.add("## 2. Pins", "")
        rows = [
            ("VDDA", "supply", "analog supply: array, headers, replica, detectors, read path"),
            ("VDD", "supply", "logic supply: drivers and sequencer"),
            ("VSS", "supply", "ground"),
            ("clk", "in", "sequencer clock, 100 MHz at most"),
            ("rst_n", "in", "asynchronous reset, active low"),
            ("start", "in", "a rising edge starts a run in the selected mode, and is ignored while busy. A start "
                            "held high across ready begins nothing, so start must be low for at least one clock "
                            "edge between runs"),
            ("mode[1:0]", "in", "0 boot, 1 enrol, 2 raw read"),
            ("lock", "in", "from OTP, set together with the mask; refuses raw read and enrolment"),
            ("raw_row[3:0]", "in", "row evaluated once in raw mode"),
            ("mask_i[255:0]", "in", "mask from OTP, which must be held stable from start until ready in a boot"),
            ("key_o[255:0]", "out", "boot: voted bits with the masked bits at 0; raw: the row read once; "
                                    "otherwise 0"),
            ("mask_o[255:0]", "out", "enrolment: the dark bits"),
            ("ready", "out", "run complete"),
            ("busy", "out", "run in progress"),
            ("err", "out", f"the watchdog expired ({WATCHDOG_CYCLES} cycles after p1 rose without rdy), or the "
                           "mode was refused (raw or enrol under lock, or mode 3)"),
        ]
        self.table("VDD and VDDA form one 1.62 to 1.98 V domain on two pins, tied together in the SoC, so that "
                   "the analog current can be measured alone. The pins are listed in the following table.",
                   ("Pin", "Direction", "Function"), rows, run_named=False)
        self.paragraph("key_o, mask_o and the vote counters are cleared at every start, on err and on rst_n. mode "
                       "and raw_row are taken at the start, so a change during a run has no effect.")

    def timing(self):
        self.add("## 3. Timing", "")
        self.paragraph(
            f"A boot or an enrolment evaluates each of the {ROWS} rows {EVALUATIONS} times at a {CLOCK_NS} ns clock. "
            "One evaluation runs reset, phase I, phase II, the wordline and four reads, and the row bench measures "
            "it inside a boot from the fall of p1 to the fourth read latched, so a run lasts "
            f"{ROWS} x {EVALUATIONS} row cycles and a few clock cycles at its start and end. A raw read is one "
            "evaluation.")

        def build():
            result = self.judged("row_cycle")
            rows = []
            for corner in row_corners(self.config["rows"]["row_cycle"], self.config["corners"]):
                cycles = [entry["value"] for entry in result["values"] if entry["corner"] == corner]
                if not cycles:
                    rows.append((corner, ABSENT, ABSENT, ABSENT))
                    continue
                cycle = max(cycles)
                run_us = ROWS * EVALUATIONS * cycle * 1e-3
                rows.append((corner, number(cycle), number(run_us), number(cycle)))
            self.table(f"The following table gives the longest row cycle of the samples at each corner (row bench, "
                       f"extracted core) and the boot or enrolment time computed from it as {ROWS} x "
                       f"{EVALUATIONS} cycles.",
                       ("Corner", "Row cycle (ns)", "Boot or enrolment (us)", "Raw read (ns)"), rows)
        self.part(build)

    def conditions(self):
        self.add("## 4. Operating conditions", "")
        rows = []
        for corner in self.config["corners"]:
            wiring = f"{corner['res']} R, {corner['cap']} C" if "res" in corner else "typical"
            rows.append((corner["name"], corner["process"], plain(corner["vdd"]), plain(corner["temp"]), wiring))
        self.table("The macro operates from 1.62 to 1.98 V on VDD and VDDA, which are held equal, and from -20 to "
                   "85 C, with a clock of 100 MHz at most. It is signed off at the corners of the following table, "
                   "with two fixed-seed mismatch samples where matching matters.",
                   ("Corner", "Process", "VDD and VDDA (V)", "Temperature (C)", "Wiring"), rows, run_named=False)

    def figures(self):
        self.add("## 5. Figures", "")

        def verdict():
            _, text = self.verdict(self.run)
            self.paragraph(f"The sign-off run of the macro ended SIGNOFF {text}. Only SIGNOFF PASS is signed off.")
        self.part(verdict)
        self.paragraph("Each row is judged at every corner and sample that it names. The worst value is the one "
                       "nearest to its limit, or furthest beyond it. The view says what was simulated: the extracted "
                       "core is tk_core extracted from its layout (capacitance only) with the replica, read path, "
                       "drivers and rows 1 to 15 as schematic. signoff words these rows as met or missed on the "
                       "schematic, because their benches hold cells without a layout, and names those cells in a "
                       "note of the same run. The netlist of every run folder of these benches was checked to hold "
                       "the extracted tk_core.")
        pending = {key for key, _ in read_pending(self.root / PENDING)}
        names = [name for name, row in self.config["rows"].items() if not row.get("stretch")]

        judged = {}
        rows = []
        for name in names:
            row = self.config["rows"][name]
            try:
                result = self.judged(name)
            except MissingInput as error:
                if not self.draft:
                    raise
                self.absent.append(str(error))
                rows.append((name, limit_text(row), ABSENT, ABSENT, view_of(row), ABSENT))
                continue
            judged[name] = result
            entry = result["worst"]
            status = result["verdict"]
            if status == "missed" and f"tyrkey:spec:{name}" in pending:
                status = "missed, open (section 9)"
            if result["lacks"]:
                status += f"; {ABSENT} at {lacking(result['lacks'])}"
            place = "once" if "no_corners" in self.config["benches"][row_bench(row)] else \
                where_text(entry["corner"], entry["sample"])
            unit = f" {row['unit']}" if row.get("unit") else ""
            rows.append((name, limit_text(row), number(entry["value"]) + unit, place, view_of(row), status))
        self.table("The following table gives every row of the specification with its worst value.",
                   ("Row", "Limit", "Worst", "Where", "View", "Status"), rows)

        corners = [corner["name"] for corner in self.config["corners"]]
        rows = []
        for name in names:
            named = row_corners(self.config["rows"][name], self.config["corners"])
            cells = [name]
            for corner in corners:
                if corner not in named:
                    cells.append("n/a")
                    continue
                values = [entry["value"] for entry in judged[name]["values"] if entry["corner"] == corner] \
                    if name in judged else []
                cells.append(span(values) if values else ABSENT)
            rows.append(cells)
        self.table("The values of each row at each corner follow, as the range over the samples; n/a marks a "
                   "corner that the row does not name.", ["Row"] + corners, rows)

        self.add("### 5.1 Drawn core", "")
        self.part(self.drawn_core)

        self.add("### 5.2 Sequencer", "")
        self.part(self.logic)

        self.add("### 5.3 Records outside the sign-off run", "")
        self.records()

    def logic(self):
        rows = []
        for bench, group in (("seq", SEQ_FIGURES), ("flow", FLOW_FIGURES)):
            for _, _, figures in self.bench_figures(bench, [name for name, _, _ in group]):
                rows += [(bench, label, f"{shown(figures[name])} {unit}".strip()) for name, label, unit in group]
        self.table("tk_seq is checked by its own bench around the model's responses and by the kit's stock "
                   "OpenROAD flow on sky130hd at a 10 ns clock. The figures that the two benches printed follow.",
                   ("Bench", "Figure", "Value"), rows)

    def records(self):
        def build():
            rows = []
            for path in sorted((self.root / "doc" / "tables").glob("*.md")):
                title, made_by = record_summary(path)
                rows.append((f"[{path.name}](tables/{path.name})", title, made_by))
            if not rows:
                raise MissingInput("no record under doc/tables")
            self.table("Records made outside the sign-off run are kept under doc/tables, each naming its own "
                       "command and run, and are listed below.", ("Record", "Title", "Made by"), rows,
                       run_named=False)
        self.part(build)

    def drawn_core(self):
        report, text = self.verdict(self.core)
        checks = report.get("checks", {})
        figures = report.get("figures", {})

        def item(check):
            items = checks.get(check, {}).get("items", [])
            if not items:
                raise DatasheetError(f"{self.core}/report.json holds no {check} result")
            return "; ".join(f"{entry['status']}, {entry['text'].split(' in /')[0]}" for entry in items)

        for key in ("tk_core.area_um2", "tk_core.wiring_fF"):
            if key not in figures:
                raise DatasheetError(f"{self.core}/report.json holds no {key}")
        values = read_values(self.core / "spec" / "values.csv")
        statuses = read_statuses(self.core / "spec" / "table.md")
        core_rows = []
        for name, row in self.core_config["rows"].items():
            result = judge(name, row, values.get(name, []), self.core_config["corners"], statuses)
            entry = result["worst"]
            core_rows.append((name, limit_text(row), f"{number(entry['value'])} {row.get('unit', '')}".strip(),
                              where_text(entry["corner"], entry["sample"]), result["range"], result["verdict"]))
        rows = [("Verdict", f"SIGNOFF {text}"), ("DRC", item("drc")), ("LVS", item("lvs")),
                ("Extraction", f"{number(figures['tk_core.wiring_fF'])} fF of wiring, capacitance only"),
                ("Area", f"{number(figures['tk_core.area_um2'])} um²")]
        self.table(f"tk_core (row 0 with its 16 cells, its header and both detectors) has its own sign-off in "
                   f"{CORE_CONFIG}, whose results are given below.", ("Check", "Result"), rows)
        self.table("Its one row, on the extracted netlist of tk_core alone, follows.",
                   ("Row", "Limit", "Worst", "Where", "Range", "Status"), core_rows)

    def energy(self):
        self.add("## 6. Energy and leakage", "")
        self.paragraph("Energy is the charge drawn from VDDA, and from VDD by the drivers, times the supply over "
                       "one evaluation, from the start of its reset to the start of the next, divided by the 16 bits "
                       "of the row. The sequencer (tk_seq) is not included. The row "
                       "bench meters each block on its own supply, on the extracted core. The plan counts the "
                       "detectors with the replica, while the bench meters them with the array, so the first two "
                       "rows are best read together.")

        def build_energy():
            runs = self.bench_figures("row",
                                 [f"e_{meter}_fj" for meter, _, _ in ENERGY_BUDGET] + ["fj_per_bit"])
            typical = [figures for corner, _, figures in runs if corner == "tt"]
            if not typical:
                raise MissingInput("the row bench has no run at tt")
            rows = [(label, budget, span([figures[f"e_{meter}_fj"] for figures in typical]))
                    for meter, label, budget in ENERGY_BUDGET]
            total = sum(budget for _, _, budget in ENERGY_BUDGET) + ENERGY_MARGIN
            rows += [("Margin", ENERGY_MARGIN, "not metered"),
                     ("Total", total, span([figures["fj_per_bit"] for figures in typical]))]
            self.table("The following table sets the plan's budget at tt against the row bench's split over the "
                       "samples at tt (fJ a bit).", ("Block", "Budget", "Measured"), rows)
            corners = []
            for corner in [c["name"] for c in self.config["corners"]]:
                here = [figures for name, _, figures in runs if name == corner]
                if here:
                    corners.append([corner] + [span([f[f"e_{meter}_fj"] for f in here])
                                               for meter, _, _ in ENERGY_BUDGET]
                                   + [span([f["fj_per_bit"] for f in here])])
            self.table("The split at each corner of the run follows (fJ a bit, range over the samples).",
                       ["Corner"] + [meter.capitalize() for meter, _, _ in ENERGY_BUDGET] + ["Total"], corners)
        self.part(build_energy)

        def build_leakage():
            runs = self.bench_figures("leak",
                                 [f"i_{meter}_na" for meter, _, _ in LEAK_BUDGET] + ["i_logic_na", "i_leak_na"])
            for corner, sample, figures in runs:
                rows = [(label, budget, shown(figures[f"i_{meter}_na"])) for meter, label, budget in LEAK_BUDGET]
                total = sum(budget for _, _, budget in LEAK_BUDGET) + LEAK_MARGIN
                rows += [("Margin", LEAK_MARGIN, "not metered"), ("Analog total", total, shown(figures["i_leak_na"])),
                         ("Drivers on VDD, outside the figure", "not budgeted", shown(figures["i_logic_na"]))]
                self.table(f"Leakage by path with every row gated, precharge and sensing off, at "
                           f"{where_text(corner, sample)} (leak bench, extracted core, nA), against the plan's "
                           f"budget, is given below.", ("Path", "Budget", "Measured"), rows)
        self.part(build_leakage)

    def error_model(self):
        self.add("## 7. Error model", "")
        self.paragraph(
            "The model gives each cell a probability of powering up to one, Phi(offset / noise). The offset is "
            "taken where the power-up from reset decides (vddv at the row's decision voltage, both nodes at the "
            "common-mode voltage of that moment), as the net node current over the node transconductance. The "
            "noise is an estimate from .noise at the same point, integrated over the bandwidth of the decision "
            "window: ngspice has no periodic noise analysis and its devices are silent in transient. Enrolment and "
            "boot are binomial over 15 evaluations and are computed exactly, both at the same corner, and the "
            "cross-corner error takes the mask enrolled at tt on the same mismatch sample.")

        def build_model():
            names = [name for name, _, _ in MODEL_ERRORS + MODEL_POINT]
            runs = self.bench_figures("model", names)
            for title, group in (("The model's error figures at each corner and sample are given below.",
                                  MODEL_ERRORS),
                                 ("The decision point, offset and noise estimate behind them follow.",
                                  MODEL_POINT)):
                header = ["Corner and sample"] + [f"{label} ({unit})" for _, label, unit in group]
                rows = [[where_text(corner, sample)] + [shown(figures[name]) for name, _, _ in group]
                        for corner, sample, figures in runs]
                self.table(f"{title} View: model.", header, rows)
        self.part(build_model)

        def build_agree():
            runs = self.bench_figures("agree", [name for name, _, _ in AGREE_FIGURES])
            header = ["Corner and sample"] + [f"{label} ({unit})" if unit else label
                                              for _, label, unit in AGREE_FIGURES]
            rows = [[where_text(corner, sample)] + [shown(figures[name]) for name, _, _ in AGREE_FIGURES]
                    for corner, sample, figures in runs]
            self.table("The agree bench powers up the array on transistors and compares each cell's value with "
                       "the sign of its offset on the same mismatch instance, at the decision point and, for "
                       "comparison, at full supply and at each cell's static saddle. Its figures follow. View: "
                       "transistors and model.", header, rows)
        self.part(build_agree)

    def stretch(self):
        self.add("## 8. Stretch goals", "")
        self.paragraph("Stretch rows are printed and gate nothing.")
        rows = []
        for name, row in self.config["rows"].items():
            if not row.get("stretch"):
                continue
            try:
                result = self.judged(name)
            except MissingInput as error:
                if not self.draft:
                    raise
                self.absent.append(str(error))
                rows.append((name, row.get("about", name), limit_text(row), ABSENT, ABSENT, view_of(row), ABSENT))
                continue
            entry = result["worst"]
            unit = f" {row['unit']}" if row.get("unit") else ""
            status = result["verdict"]
            if result["lacks"]:
                status += f"; {ABSENT} at {lacking(result['lacks'])}"
            rows.append((name, row.get("about", name), limit_text(row), number(entry["value"]) + unit,
                         where_text(entry["corner"], entry["sample"]), view_of(row), status))
        self.table("The stretch rows follow.", ("Row", "Goal", "Limit", "Worst", "Where", "View", "Status"), rows)

    def not_shown(self):
        self.add("## 9. Not shown", "")
        self.paragraph(
            "Stability and start-up rows do not apply. The macro holds no linear feedback amplifier: the sense "
            "latches, the detectors and the Schmitt trigger are regenerative and have no loop to compensate. No "
            "block is self-biased: each detector takes its bias from VDDA through a long PMOS device, and the ph2 "
            "and wl_en latches hold each event once an evaluation, so a supply sag at the phase II turn-on cannot "
            "toggle the header.")
        rows = [(f"`{key}`", reason) for key, reason in read_pending(self.root / PENDING)]
        self.table("Every item of signoff/pending, each not met or not built, is listed below with its reason as "
                   "the file gives it.", ("Item", "Reason"), rows, run_named=False)

    def plots(self):
        self.add("## 10. Plots", "")
        self.paragraph("The plots are drawn by the scripts under doc/plots, which write the run that they come from "
                       "into each PNG, and the layout plot by doc/plot_layout.py.")
        for index, (path, title) in enumerate(PLOTS, start=1):
            def build(path=path, title=title, index=index):
                text = png_text(self.root / "doc" / path)
                if path == "tk_core_layout.png":
                    caption = "Source: build/layout/tk_core.gds, drawn by doc/plot_layout.py. View: layout."
                else:
                    for key in ("Source", "View", "Run", "Folder"):
                        if not text.get(key):
                            raise DatasheetError(f"doc/{path} does not name its {key.lower()}")
                    caption = f"Run: {text['Run']}. Source: {text['Source']}. View: {text['View']}."
                    if Path(text["Folder"]) != self.run.resolve():
                        if not self.draft:
                            raise DatasheetError(f"doc/{path} was drawn from {text['Folder']}, not from {self.run}")
                        caption += " Note that this plot comes from another run folder than the tables."
                self.paragraph(f"Figure {index}. {title}. {caption}")
                self.paragraph(f"![{title}]({path})")
            self.part(build)


def lacking(places):
    """Places a draft lacks, by corner where whole corners are missing."""
    corners = []
    for place in places:
        corner = place.split(",")[0]
        if corner not in corners:
            corners.append(corner)
    return ", ".join(corners)


def view_of(row):
    bench = row_bench(row)
    if bench not in VIEWS:
        raise DatasheetError(f"no view is known for bench {bench}")
    return VIEWS[bench]


def readme_diagram(root):
    """The block diagram of the README, its first fenced block that names tk_seq."""
    path = root / "README.md"
    if not path.is_file():
        raise MissingInput(f"missing {path}")
    blocks = re.findall(r"^```[^\n]*\n(.*?)^```", path.read_text(), flags=re.S | re.M)
    for block in blocks:
        if "tk_seq" in block and "tk_array" in block:
            return block.rstrip("\n").split("\n")
    raise DatasheetError(f"{path} holds no block diagram")


def record_summary(path):
    """Title of a record under doc/tables and the script that made it."""
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path} has no title")
    maker = re.search(r"[Gg]enerated by (\S+)(?: (\([^)]*\)))?", text)
    if not maker:
        raise DatasheetError(f"{path} does not name the script that made it")
    made_by = f"{maker.group(1)} {maker.group(2)}" if maker.group(2) else maker.group(1)
    return lines[0][2:].strip(), made_by


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet from recorded runs.")
    parser.add_argument("--run", default="build/signoff/tyrkey", help="run folder of signoff/tyrkey.toml")
    parser.add_argument("--core", default="build/signoff/tk_core", help="run folder of signoff/tk_core.toml")
    parser.add_argument("--run-name", required=True, help="words that name the run, printed beside each table")
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--draft", action="store_true",
                        help="name what the run lacks instead of failing (development runs only)")
    args = parser.parse_args(argv)
    if not args.run_name.strip():
        parser.error("--run-name is empty")

    command = "python3 doc/make_datasheet.py " + shlex.join(argv if argv is not None else sys.argv[1:])
    try:
        sheet = Datasheet(Path(args.run), Path(args.core), args.run_name.strip(), args.draft)
        text = sheet.build(command)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for item in sheet.absent:
        print(f"make_datasheet: draft lacks {item}", file=sys.stderr)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
