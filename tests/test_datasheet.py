# ------------------------------------------------------------------------------
# test_datasheet.py   Inputs, worst values and failures of the datasheet
# ------------------------------------------------------------------------------
import json
import shutil
import struct
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import make_datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"


@pytest.fixture(scope="module")
def config():
    return make_datasheet.read_config(ROOT, make_datasheet.CONFIG)


def reversed_case(tmp_path):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return path


def judge(config, path, name):
    values = make_datasheet.read_values(path)
    return make_datasheet.judge(name, config["rows"][name], values[name], config["corners"])


# ------------------------------------------------------------------------------
# Worst value and status, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_and_status(config, tmp_path, order):
    path = CASE if order == "as written" else reversed_case(tmp_path)

    cycle = judge(config, path, "row_cycle")
    assert cycle["worst"]["value"] == pytest.approx(210.004)
    assert (cycle["worst"]["corner"], cycle["worst"]["sample"]) == ("sf", 1)
    assert cycle["verdict"] == "met"

    energy = judge(config, path, "energy_per_bit")
    assert energy["worst"]["value"] == pytest.approx(308.023)
    assert energy["worst"]["sample"] == 2
    assert energy["verdict"] == "missed"

    # two limits: 36.5 lies 1.5 from 35, 60.2 lies 4.8 from 65
    ones = judge(config, path, "ones_fraction")
    assert ones["worst"]["value"] == pytest.approx(36.5)
    assert ones["verdict"] == "met"

    leakage = judge(config, path, "leakage")
    assert (leakage["worst"]["corner"], leakage["worst"]["sample"]) == ("ff", None)
    assert leakage["range"] == "26"


def test_min_row_takes_the_least(config):
    row = config["rows"]["sense_margin"]
    values = [{"corner": "tt", "sample": 1, "value": 500.0, "unit": "mV"},
              {"corner": "tt", "sample": 2, "value": 380.0, "unit": "mV"}]
    for ordered in (values, values[::-1]):
        assert make_datasheet.worst(row, ordered)["value"] == 380.0
        assert not make_datasheet.met(row, ordered)


def test_lone_max_met_by_a_negative_value_is_missed(config):
    row = config["rows"]["select_overlap"]
    assert not make_datasheet.met(row, [{"corner": "tt", "sample": 1, "value": -0.1, "unit": "ns"}])
    assert make_datasheet.met(row, [{"corner": "tt", "sample": 1, "value": 0.0, "unit": "ns"}])


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_corner_fails(config, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if "fs sample 2" not in line) + "\n")
    with pytest.raises(make_datasheet.MissingInput, match="fs, sample 2"):
        judge(config, path, "row_cycle")


@pytest.mark.parametrize("line, message", [
    ("row_cycle,tt sample 1,fast,ns,schematic", "not a number"),
    ("row_cycle,tt sample one,170,ns,schematic", "unreadable place"),
    ("row_cycle,tt sample 1,170,ns", "wrong number of fields"),
])
def test_garbled_values_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text() + line + "\n")
    with pytest.raises(make_datasheet.DatasheetError, match=message):
        make_datasheet.read_values(path)


def test_place_twice_fails(config, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text() + "energy_per_bit,tt sample 1,299.0,fJ,schematic\n")
    with pytest.raises(make_datasheet.DatasheetError, match="twice"):
        judge(config, path, "energy_per_bit")


def test_wrong_unit_fails(config, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text().replace("305.174,fJ", "305.174,pJ"))
    with pytest.raises(make_datasheet.DatasheetError, match="unit"):
        judge(config, path, "energy_per_bit")


def test_figure_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("work folder /tmp/x\ne_array_fj = 71.8\nfj_per_bit = 308.0\n")
    figures = make_datasheet.read_figures(path)
    assert make_datasheet.figure(figures, "e_array_fj", path) == 71.8
    with pytest.raises(make_datasheet.MissingInput, match="e_read_fj"):
        make_datasheet.figure(figures, "e_read_fj", path)
    path.write_text("e_array_fj = nan-ish\n")
    with pytest.raises(make_datasheet.DatasheetError, match="not a number"):
        make_datasheet.read_figures(path)
    path.write_text("e_array_fj = 71.8 fJ\n")
    with pytest.raises(make_datasheet.DatasheetError, match="unreadable"):
        make_datasheet.read_figures(path)


def run_folder(tmp_path, values):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| Reset to the fourth read of one row latched | at most 250 | 210 | ns | sf sample 1 | 160 | 210 | met |\n")
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    return run


def generate(tmp_path, run, capsys):
    out = tmp_path / "datasheet.md"
    status = make_datasheet.main(["--run", str(run), "--core", str(tmp_path / "core"),
                                  "--run-name", "test case", "--out", str(out)])
    return status, out, capsys.readouterr().err


def test_missing_values_file_fails(tmp_path, capsys):
    status, out, error = generate(tmp_path, run_folder(tmp_path, None), capsys)
    assert status == 1
    assert "values.csv" in error
    assert not out.exists()


def test_missing_row_fails(tmp_path, capsys):
    values = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("row_cycle"))
    status, out, error = generate(tmp_path, run_folder(tmp_path, values + "\n"), capsys)
    assert status == 1
    assert "row_cycle is absent" in error
    assert not out.exists()


def test_status_against_table_fails(config, tmp_path):
    run = run_folder(tmp_path, CASE.read_text())
    statuses = make_datasheet.read_statuses(run / "spec" / "table.md")
    values = make_datasheet.read_values(run / "spec" / "values.csv")
    statuses["Reset to the fourth read of one row latched"] = "missed on the schematic"
    with pytest.raises(make_datasheet.DatasheetError, match="table.md says missed"):
        make_datasheet.judge("row_cycle", config["rows"]["row_cycle"], values["row_cycle"], config["corners"], statuses)


def test_missing_plot_fails(tmp_path):
    with pytest.raises(make_datasheet.MissingInput):
        make_datasheet.png_text(tmp_path / "absent.png")
    shutil.copy(ROOT / "doc" / "tk_core_layout.png", tmp_path / "layout.png")
    assert isinstance(make_datasheet.png_text(tmp_path / "layout.png"), dict)


# ------------------------------------------------------------------------------
# Whole datasheet from a hand-made run
# ------------------------------------------------------------------------------

def png_with_text(path, text):
    """A 1 x 1 PNG carrying text chunks, as the plot scripts write them."""
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    data += b"".join(chunk(b"tEXt", key.encode() + b"\0" + value.encode()) for key, value in text.items())
    data += chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b"")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)


def inside(row):
    """A value inside the row's limits."""
    if "min" in row and "max" in row:
        return (row["min"] + row["max"]) / 2
    return row["max"] / 2 if "max" in row else row["min"] + 1


def write_run(folder, config, log_figures):
    """values.csv, table.md and run folders holding every row of a configuration."""
    values = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for name, row in config["rows"].items():
        bench = make_datasheet.row_bench(row)
        for corner in make_datasheet.row_corners(row, config["corners"]):
            for sample in range(1, row["samples"] + 1) if "samples" in row else [None]:
                where = corner if sample is None else f"{corner} sample {sample}"
                values.append(f"{name},{where},{inside(row)},{row.get('unit', '')},schematic")
                run = folder / "spec" / bench / (corner if sample is None else f"{corner}_sample_{sample}")
                run.mkdir(parents=True, exist_ok=True)
                (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{make_datasheet.EXTRACTED_MARK}\n")
        table.append(f"| {row.get('about', name)} | x | x | x | x | x | x | met |")
    for bench, names in log_figures.items():
        log = "post.log" if "deck" in config["benches"][bench] else "command.log"
        for run in (folder / "spec" / bench).iterdir():
            (run / log).write_text("".join(f"{name} = {index + 1.5}\n" for index, name in enumerate(names)))
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {
        "drc": {"items": [{"status": "pass", "text": "no violation"}]},
        "lvs": {"items": [{"status": "pass", "text": "173 devices and 42 ports match"}]}},
        "figures": {"tk_core.area_um2": 2297.0, "tk_core.wiring_fF": 273.3}}))


def test_whole_datasheet(config, tmp_path):
    root = tmp_path / "root"
    for part in ("signoff", "doc/tables"):
        shutil.copytree(ROOT / part, root / part)
    shutil.copy(ROOT / "README.md", root / "README.md")
    run, core = tmp_path / "run", tmp_path / "core"
    energy = [f"e_{meter}_fj" for meter, _, _ in make_datasheet.ENERGY_BUDGET] + ["fj_per_bit"]
    leak = [f"i_{meter}_na" for meter, _, _ in make_datasheet.LEAK_BUDGET] + ["i_logic_na", "i_leak_na"]
    model = [name for name, _, _ in make_datasheet.MODEL_ERRORS + make_datasheet.MODEL_POINT]
    agree = [name for name, _, _ in make_datasheet.AGREE_FIGURES]
    logic = {"seq": ["failures", "unknown_outputs"], "flow": ["violations", "worst_slack_ns"]}
    write_run(run, config, {"row": energy, "leak": leak, "model": model, "agree": agree, **logic})
    write_run(core, make_datasheet.read_config(ROOT, make_datasheet.CORE_CONFIG), {})
    for path, _ in make_datasheet.PLOTS:
        png_with_text(root / "doc" / path, {"Source": "hand-made", "View": "model", "Run": "test case",
                                            "Folder": str(run.resolve())})

    text = make_datasheet.Datasheet(run, core, "test case", draft=False, root=root).build("test")
    assert make_datasheet.ABSENT not in text
    assert "SIGNOFF PASS" in text
    for section in range(1, 11):
        assert f"\n## {section}. " in text
    assert "| tt | 125 | 30 | 125 |" in text          # row cycle of 125 ns, 16 x 15 of them
    assert "| Total | 300 | 5.500 |" in text          # the last figure printed by the row log
    assert text.count("Run: test case.") > 10

    # a plot drawn from another run fails
    png_with_text(root / "doc" / "plots" / "energy.png", {"Source": "x", "View": "model", "Run": "other",
                                                           "Folder": str(tmp_path)})
    with pytest.raises(make_datasheet.DatasheetError, match="energy.png was drawn from"):
        make_datasheet.Datasheet(run, core, "test case", draft=False, root=root).build("test")
