# ------------------------------------------------------------------------------
# spice.py   ngspice runs for the model and agree benches
# ------------------------------------------------------------------------------
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROWS = 16
COLUMNS = 16

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(Exception):
    pass


def array_nodes():
    """Data and DataN of each cell, cell = 16 * row + column, as flat names.

    Row 0 is the drawn core, whose extraction flattens its cells' nets.
    """
    nodes = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            if row == 0:
                nodes.append((f"xarr.xcore.x{column}_data", f"xarr.xcore.x{column}_datan"))
            else:
                nodes.append((f"xarr.xr{row}.x{column}.data", f"xarr.xr{row}.x{column}.datan"))
    return nodes


def split_lines(nodes, prefix, stem):
    """ngspice lines that write Data minus DataN of each cell, one file a row."""
    lines = []
    for row in range(ROWS):
        names = []
        for column in range(COLUMNS):
            data, datan = nodes[COLUMNS * row + column]
            lines.append(f"let {prefix}{row}_{column} = v({data}) - v({datan})")
            names.append(f"{prefix}{row}_{column}")
        lines.append(f"wrdata {stem}{row}.txt " + " ".join(names))
    return lines


def final_splits(folder, prefix, stem):
    """Each cell's split at the end of the run, from the files of split_lines (V)."""
    split = np.zeros(ROWS * COLUMNS)
    for row in range(ROWS):
        table = read_table(pathlib.Path(folder) / f"{stem}{row}.txt")
        for column in range(COLUMNS):
            split[COLUMNS * row + column] = table[f"{prefix}{row}_{column}"][-1]
    return split


PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def draw_lines(devices):
    """ngspice lines that print the mismatch draw of each (instance path, model) device."""
    return [f"print @m.{path}.m{model}[delvto]" for path, model in devices]


def read_draws(text, devices):
    """The draws that draw_lines printed, by device, or an error if any is missing."""
    found = dict(re.findall(r"^@m\.(\S+)\[delvto\]\s*=\s*(\S+)", text, re.M))
    if len(found) != len(devices):
        raise SimulationError("the run did not print every device's mismatch draw")
    return {name: float(value) for name, value in found.items()}


def same_draws(first, second):
    """Two runs hold the same mismatch instance when the printed draws are equal."""
    if first.keys() != second.keys() or any(abs(first[k] - second[k]) > 1e-6 * abs(first[k]) for k in first):
        raise SimulationError("the runs drew different mismatch instances")


@dataclasses.dataclass
class Run:
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path
    corner: str
    vdd: float
    seed: str

    @classmethod
    def from_environment(cls):
        try:
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            return cls(folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                       pathlib.Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_SEED", ""))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None

    def simulate(self, name, lines):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
        found = ERROR.search(result.stdout + result.stderr)
        if found:
            raise SimulationError(f"ngspice printed '{found.group(0).strip()}', see {log}")
        return result.stdout


def read_table(path):
    """A wrdata file with one scale column and named vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"unreadable number in {path}") from None
    if values.ndim != 2 or values.shape[1] != len(names) or len(values) < 2:
        raise SimulationError(f"{path} holds {values.shape} values for {len(names)} names")
    return {name: values[:, index] for index, name in enumerate(names)}


def run_bench(name, measure, errors=()):
    """Print the figures of a command bench, or exit non-zero with the reason."""
    try:
        figures = measure()
    except (SimulationError, ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
