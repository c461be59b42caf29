#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seq_bench.py   Sequencer bench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT      = pathlib.Path(__file__).resolve().parent.parent
RTL       = ROOT / "rtl" / "tk_seq.sv"
RESPONSES = ROOT / "tests" / "cases" / "seq_responses.txt"
SHOWN     = 20

# bench name, sources, figure, line that closes a complete run
BENCHES = [
    ("tk_seq_tb", [RTL, ROOT / "tb" / "tk_seq_stub.sv", ROOT / "tb" / "tk_seq_tb.sv"],
     "failures", "bench complete"),
    ("tk_seq_reset_tb", [RTL, ROOT / "tb" / "tk_seq_reset_tb.sv"],
     "unknown_outputs", "reset test complete"),
]


class BenchError(Exception):
    pass


def work_folder():
    if len(sys.argv) > 1:
        folder = pathlib.Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="seq_bench_"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(text, name, closing, log):
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if closing not in text:
        raise BenchError(f"simulation stopped early, see {log}")
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name} in {log}")
    return int(values[0])


def main():
    folder = work_folder()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for source in [RESPONSES] + [s for _, sources, _, _ in BENCHES for s in sources]:
        if not source.is_file():
            raise BenchError(f"missing {source}")

    figures = {}
    for name, sources, wanted, closing in BENCHES:
        image = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
            folder / f"{name}.compile.log")
        log = folder / f"{name}.log"
        text = run(["vvp", "-n", str(image), f"+responses={RESPONSES}"], log)
        for line in [l for l in text.splitlines() if l.startswith("FAIL")][:SHOWN]:
            print(line)
        figures[wanted] = figure(text, wanted, closing, log)

    print(f"work folder {folder}")
    for wanted, value in figures.items():
        print(f"{wanted} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        sys.exit(1)
