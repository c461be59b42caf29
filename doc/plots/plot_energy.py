#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_energy.py   Energy by block at tt against its budget
# ------------------------------------------------------------------------------
import numpy as np

import plot_common
import make_datasheet  # noqa: E402, on the path that plot_common sets


def plot(run, run_name):
    config = make_datasheet.read_config(plot_common.ROOT, make_datasheet.CONFIG)
    names = [f"e_{meter}_fj" for meter, _, _ in make_datasheet.ENERGY_BUDGET]
    runs = [(sample, figures) for corner, sample, figures
            in make_datasheet.bench_figures(run, config, "row", names) if corner == "tt"]
    if not runs:
        raise plot_common.PlotError(f"the row bench in {run} has no run at tt")

    budget = np.array([value for _, _, value in make_datasheet.ENERGY_BUDGET], dtype=float)
    measured = np.array([[figures[name] for name in names] for _, figures in runs])
    mean, low, high = measured.mean(axis=0), measured.min(axis=0), measured.max(axis=0)

    fig, axis = plot_common.figure()
    position = np.arange(len(names))
    width = 0.38
    axis.bar(position - width / 2, budget, width, color="0.75", label="budget (plan)")
    axis.bar(position + width / 2, mean, width, color="tab:blue",
             yerr=[mean - low, high - mean], capsize=4, label=f"measured, mean and range of {len(runs)} samples")
    for x, value in zip(position + width / 2, mean):
        axis.text(x, value + 3, f"{value:.1f}", ha="center", va="bottom", fontsize=8)
    axis.set_xticks(position, ["array\n(row 0, detectors, idle rows)", "replica", "read path", "drivers"])
    axis.set_ylim(0, 1.2 * max(high.max(), budget.max()))
    axis.set_ylabel("fJ a bit")
    axis.set_title("Energy by block at tt (row bench, extracted core)", fontsize=11)
    totals = measured.sum(axis=1)
    axis.legend(fontsize=8, frameon=False, loc="upper left",
                title=f"total {totals.min():.1f} to {totals.max():.1f} fJ; budget "
                      f"{budget.sum() + make_datasheet.ENERGY_MARGIN:.0f} fJ with {make_datasheet.ENERGY_MARGIN} "
                      "fJ margin", title_fontsize=8)
    axis.grid(axis="y", alpha=0.3)
    fig.tight_layout()

    samples = ", ".join(str(sample) for sample, _ in runs)
    plot_common.save(fig, "energy.png", run, run_name,
                     f"row bench post.log of {run / 'spec' / 'row'} at tt, samples {samples}", "extracted core")


if __name__ == "__main__":
    plot_common.main(plot, "Plots the row bench's energy by block at tt.")
