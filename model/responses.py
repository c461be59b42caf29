#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# responses.py   Seeded noisy cell responses for the sequencer bench
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import puf  # noqa: E402

CELLS       = 256
EVALUATIONS = puf.EVALUATIONS
VOTE_ONE    = puf.VOTE          # ones >= 8 votes 1
DARK_LOW    = puf.DARK_LOW      # 2 to 13 ones is dark
DARK_HIGH   = puf.DARK_HIGH
DIGITS      = CELLS // 4
MODES       = ("enrol", "boot")


class ResponseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Draws and votes
# ------------------------------------------------------------------------------

def draw(p_one, seed):
    p_one = np.asarray(p_one, dtype=float)
    if p_one.shape != (CELLS,):
        raise ResponseError(f"{p_one.size} probabilities, expected {CELLS}")
    rng = np.random.default_rng(seed)
    enrol = (rng.random((EVALUATIONS, CELLS)) < p_one).astype(np.uint8)
    boot = (rng.random((EVALUATIONS, CELLS)) < p_one).astype(np.uint8)
    return enrol, boot


def enrol_mask(enrol):
    ones = np.asarray(enrol).sum(axis=0)
    return ((ones >= DARK_LOW) & (ones <= DARK_HIGH)).astype(np.uint8)


def boot_key(boot, mask):
    ones = np.asarray(boot).sum(axis=0)
    return ((ones >= VOTE_ONE) & (np.asarray(mask) == 0)).astype(np.uint8)


# ------------------------------------------------------------------------------
# Bit vectors as hex
# ------------------------------------------------------------------------------

# cell i is bit i of the 256-bit word, so the last digit holds cells 0 to 3
def to_hex(bits):
    value = 0
    for index, bit in enumerate(bits):
        value |= int(bit) << index
    return f"{value:0{DIGITS}x}"


def from_hex(digits):
    if len(digits) != DIGITS:
        raise ResponseError(f"{len(digits)} hex digits, expected {DIGITS}")
    value = int(digits, 16)
    return np.array([(value >> index) & 1 for index in range(CELLS)], dtype=np.uint8)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_p_one(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResponseError(f"missing P(one) file {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a number: {text!r}") from None
        if not (math.isfinite(value) and 0.0 <= value <= 1.0):
            raise ResponseError(f"{path}:{number}: {text} lies outside 0 to 1")
        values.append(value)
    if len(values) != CELLS:
        raise ResponseError(f"{path}: {len(values)} probabilities, expected {CELLS}")
    return np.array(values)


def format_responses(enrol, boot, command, source, seed):
    mask = enrol_mask(enrol)
    key = boot_key(boot, mask)
    lines = [
        "# Generated file, do not edit. Written by",
        f"#   {command}",
        f"# from the P(one) file {source} with seed {seed}.",
        "# Each word is 64 hex digits with cell i (16*row + column) at bit i,",
        "# so the last digit holds cells 0 to 3 and cell 0 is its LSB.",
        "# enrol K and boot K: evaluation K of every cell in that mode.",
        "# mask: dark cells of the enrolment (2 to 13 ones of 15).",
        "# key: vote of the boot (8 ones or more) with the mask bits at 0.",
    ]
    for mode, draws in zip(MODES, (enrol, boot)):
        lines += [f"{mode} {k} {to_hex(draws[k])}" for k in range(EVALUATIONS)]
    lines += [f"mask {to_hex(mask)}", f"key {to_hex(key)}"]
    return "\n".join(lines) + "\n"


def read_responses(path):
    found = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) == 3 and fields[0] in MODES:
            name = (fields[0], int(fields[1]))
        elif len(fields) == 2 and fields[0] in ("mask", "key"):
            name = fields[0]
        else:
            raise ResponseError(f"{path}:{number}: garbled line")
        if name in found:
            raise ResponseError(f"{path}:{number}: {name} given twice")
        found[name] = from_hex(fields[-1])
    words = {}
    for mode in MODES:
        names = [(mode, k) for k in range(EVALUATIONS)]
        if any(name not in found for name in names):
            raise ResponseError(f"{path}: {mode} evaluations missing")
        words[mode] = np.array([found[name] for name in names])
    for name in ("mask", "key"):
        if name not in found:
            raise ResponseError(f"{path}: no {name} line")
        words[name] = found[name]
    return words


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write seeded noisy responses of the 256 cells.")
    parser.add_argument("p_one_file")
    parser.add_argument("out_file")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        p_one = read_p_one(args.p_one_file)
    except ResponseError as error:
        print(f"responses: {error}", file=sys.stderr)
        return 1

    enrol, boot = draw(p_one, args.seed)
    command = f"python3 model/responses.py {args.p_one_file} {args.out_file} --seed {args.seed}"
    text = format_responses(enrol, boot, command, args.p_one_file, args.seed)
    pathlib.Path(args.out_file).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
