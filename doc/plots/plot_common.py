# ------------------------------------------------------------------------------
# plot_common.py   Arguments, inputs and PNG output of the plots
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

WIDTH_IN = 8
HEIGHT_IN = 5
DPI = 100
LIMIT_BYTES = 100_000


class PlotError(Exception):
    pass


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", nargs="?", default="build/signoff/tyrkey", help="run folder of signoff/tyrkey.toml")
    parser.add_argument("--run-name", required=True, help="words that name the run")
    args = parser.parse_args()
    if not args.run_name.strip():
        parser.error("--run-name is empty")
    args.run = Path(args.run)
    return args


def folder(run, bench, place):
    path = run / "spec" / bench / place
    if not path.is_dir():
        raise PlotError(f"missing run folder {path}")
    return path


def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save(fig, name, run, run_name, source, view):
    """Writes doc/plots/NAME with its run, source and view in the PNG's text."""
    path = ROOT / "doc" / "plots" / name
    metadata = {"Source": source, "View": view, "Run": run_name, "Folder": str(run.resolve()),
                "Software": f"doc/plots, matplotlib {matplotlib.__version__}"}
    fig.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(fig)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {LIMIT_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


def main(plot, description):
    import make_datasheet
    import waveform

    args = arguments(description)
    try:
        plot(args.run, args.run_name.strip())
    except (PlotError, make_datasheet.DatasheetError, waveform.MeasureError, OSError, ValueError) as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
