# ------------------------------------------------------------------------------
# test_responses.py   Known-answer tests of the response writer
# ------------------------------------------------------------------------------
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from responses import (CELLS, EVALUATIONS, ResponseError, boot_key, draw, enrol_mask,
                       format_responses, from_hex, read_p_one, read_responses, to_hex)

SCRIPT    = ROOT / "model" / "responses.py"
COMMITTED = ROOT / "tests" / "cases" / "seq_responses.txt"


# cell i with counts[i] ones, the rest of the array none
def with_ones(counts):
    draws = np.zeros((EVALUATIONS, CELLS), dtype=np.uint8)
    for cell, count in enumerate(counts):
        draws[:count, cell] = 1
    return draws


def write_p_one(path, lines):
    path.write_text("# test P(one)\n" + "".join(f"{line}\n" for line in lines))
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------

def test_certain_cells():
    p_one = np.zeros(CELLS)
    p_one[128:] = 1.0
    for draws in draw(p_one, seed=3):
        assert draws.shape == (EVALUATIONS, CELLS)
        assert not draws[:, :128].any()
        assert draws[:, 128:].all()


def test_draw_rate_and_modes_apart():
    enrol, boot = draw(np.full(CELLS, 0.2), seed=4)
    assert abs(enrol.mean() - 0.2) < 0.03
    assert abs(boot.mean() - 0.2) < 0.03
    assert not np.array_equal(enrol, boot)


def test_seed_repeats():
    p_one = np.linspace(0.0, 1.0, CELLS)
    first, second = draw(p_one, seed=9), draw(p_one, seed=9)
    assert all(np.array_equal(a, b) for a, b in zip(first, second))
    assert not np.array_equal(first[0], draw(p_one, seed=10)[0])


# ------------------------------------------------------------------------------
# Votes
# ------------------------------------------------------------------------------

def test_dark_thresholds():
    mask = enrol_mask(with_ones([1, 2, 13, 14, 0, 15]))
    assert list(mask[:6]) == [0, 1, 1, 0, 0, 0]
    assert not mask[6:].any()


def test_vote_threshold():
    key = boot_key(with_ones([7, 8, 15, 0]), np.zeros(CELLS))
    assert list(key[:4]) == [0, 1, 1, 0]


def test_masked_bits_zero():
    mask = np.zeros(CELLS)
    mask[[1, 2]] = 1
    key = boot_key(with_ones([15, 15, 8, 8]), mask)
    assert list(key[:4]) == [1, 0, 0, 1]


def test_hand_case():
    enrol = with_ones([15, 0, 7, 14, 1, 2])
    boot = with_ones([15, 0, 15, 8, 7, 15])
    mask = enrol_mask(enrol)
    key = boot_key(boot, mask)
    assert to_hex(mask) == "0" * 62 + "24"
    assert to_hex(key) == "0" * 62 + "09"


# ------------------------------------------------------------------------------
# Bit order and file
# ------------------------------------------------------------------------------

def test_bit_order():
    bits = np.zeros(CELLS, dtype=np.uint8)
    bits[[0, 5, 255]] = 1
    assert to_hex(bits) == "8" + "0" * 61 + "21"
    assert np.array_equal(from_hex(to_hex(bits)), bits)


def test_cli_known_file(tmp_path):
    p_one = ["0"] * CELLS
    p_one[0] = p_one[255] = "1"
    p_one[17] = "1.0"
    source = write_p_one(tmp_path / "p_one.txt", p_one)
    out = tmp_path / "responses.txt"
    result = run_cli(source, out, "--seed", 2)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("# Generated file, do not edit.")
    assert f"#   python3 model/responses.py {source} {out} --seed 2\n" in text
    word = "8" + "0" * 58 + "20001"
    data = [line for line in text.splitlines() if not line.startswith("#")]
    assert data == ([f"enrol {k} {word}" for k in range(EVALUATIONS)]
                    + [f"boot {k} {word}" for k in range(EVALUATIONS)]
                    + ["mask " + "0" * 64, f"key {word}"])


def test_file_round_trip(tmp_path):
    enrol, boot = draw(np.linspace(0.0, 1.0, CELLS), seed=5)
    path = tmp_path / "responses.txt"
    path.write_text(format_responses(enrol, boot, "command", "source", 5))
    words = read_responses(path)
    assert np.array_equal(words["enrol"], enrol)
    assert np.array_equal(words["boot"], boot)
    assert np.array_equal(words["mask"], enrol_mask(enrol))
    assert np.array_equal(words["key"], boot_key(boot, enrol_mask(enrol)))


def test_same_seed_same_file(tmp_path):
    source = write_p_one(tmp_path / "p_one.txt", [f"{x:.4f}" for x in np.linspace(0, 1, CELLS)])
    out = tmp_path / "responses.txt"
    assert run_cli(source, out, "--seed", 8).returncode == 0
    first = out.read_bytes()
    assert run_cli(source, out, "--seed", 8).returncode == 0
    assert out.read_bytes() == first
    assert run_cli(source, out, "--seed", 9).returncode == 0
    assert out.read_bytes() != first


def test_committed_file_current():
    lines = COMMITTED.read_text().splitlines()
    command = shlex.split(lines[1].lstrip("#"))
    assert command[:2] == ["python3", "model/responses.py"]
    source, seed = command[2], int(command[command.index("--seed") + 1])
    enrol, boot = draw(read_p_one(ROOT / source), seed)
    fresh = format_responses(enrol, boot, "", source, seed).splitlines()
    assert [l for l in lines if not l.startswith("#")] == [l for l in fresh if not l.startswith("#")]


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

GARBLED = {
    "short":      ["0.5"] * (CELLS - 1),
    "long":       ["0.5"] * (CELLS + 1),
    "above one":  ["0.5"] * 100 + ["1.5"] + ["0.5"] * 155,
    "below zero": ["0.5"] * 100 + ["-0.1"] + ["0.5"] * 155,
    "word":       ["0.5"] * 100 + ["half"] + ["0.5"] * 155,
    "nan":        ["0.5"] * 100 + ["nan"] + ["0.5"] * 155,
    "two values": ["0.5"] * 100 + ["0.5 0.5"] + ["0.5"] * 155,
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_input_fails(tmp_path, case):
    source = write_p_one(tmp_path / "p_one.txt", GARBLED[case])
    out = tmp_path / "responses.txt"
    result = run_cli(source, out)
    assert result.returncode != 0
    assert result.stderr.startswith("responses: ")
    assert not out.exists()


def test_missing_input_fails(tmp_path):
    out = tmp_path / "responses.txt"
    result = run_cli(tmp_path / "none.txt", out)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not out.exists()
    with pytest.raises(ResponseError):
        read_p_one(tmp_path / "none.txt")


def test_short_responses_fail(tmp_path):
    path = tmp_path / "responses.txt"
    lines = COMMITTED.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("boot 14")) + "\n")
    with pytest.raises(ResponseError):
        read_responses(path)
