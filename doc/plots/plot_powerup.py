#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_powerup.py   Replica and row power-up at tt and ss
# ------------------------------------------------------------------------------
import plot_common
import waveform

CORNERS = ("tt", "ss")
CELLS = 3
BEFORE_NS = 5
AFTER_NS = 15

# the row's own supply appears only where the bench writes it
OPTIONAL = {"vddv": ("vddv, row 0", "tab:green")}
TRACES = {"vrep": ("vrep, replica supply", "tab:blue"), "ph2": ("ph2", "tab:orange"),
          "wl_en": ("wl_en", "tab:red"), "wl": ("wl, row 0", "tab:purple")}


def window(waves):
    """Phase I of the second evaluation to shortly after wl_en."""
    t = waves.time
    half = waves["vdd"][0] / 2
    start = waveform.cross(t, waves["p1"], half, "fall", 1)
    phase1 = waveform.cross(t, waves["supn1"], half, "fall", after=start)
    wl_en = waveform.cross(t, waves["wl_en"], half, "rise", after=start)
    return phase1, phase1 - BEFORE_NS * 1e-9, wl_en + AFTER_NS * 1e-9


def plot(run, run_name):
    fig, axes = plot_common.figure(1, len(CORNERS), sharey=True)
    sources, drawn = [], set()
    for axis, corner in zip(axes, CORNERS):
        path = plot_common.folder(run, "row", f"{corner}_sample_1")
        waves = waveform.read(path / "waves.txt")
        sources.append(str(path / "waves.txt"))
        origin, start, stop = window(waves)
        inside = (waves.time >= start) & (waves.time <= stop)
        t = (waves.time[inside] - origin) * 1e9

        for cell in range(CELLS):
            for node, style in (("data", "-"), ("datan", "--")):
                label = "replica cells' Data and DataN" if cell == 0 and node == "data" else None
                axis.plot(t, waves[f"rep_{node}{cell}"][inside], style, color="0.6", linewidth=0.8, label=label)
        for name, (label, color) in {**OPTIONAL, **TRACES}.items():
            if name in OPTIONAL and name not in waves:
                continue
            axis.plot(t, waves[name][inside], color=color, linewidth=1.4, label=label)
            drawn.add(name)
        axis.set_title(f"{corner}, sample 1, VDDA {waves['vdda'][0]:.2f} V", fontsize=10)
        axis.set_xlabel("time from phase I (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=3, fontsize=8, frameon=False)
    fig.suptitle("Power-up of the replica and row 0 (row bench, extracted core)", fontsize=11)
    fig.tight_layout(rect=(0, 0.12, 1, 1))

    traces = ", ".join(sorted(drawn)) + f", Data and DataN of replica cells 0 to {CELLS - 1}"
    if not drawn & set(OPTIONAL):
        traces += "; the bench writes no vddv of row 0"
    plot_common.save(fig, "powerup.png", run, run_name,
                     f"row bench waves ({traces}) in {', '.join(sources)}", "extracted core")


if __name__ == "__main__":
    plot_common.main(plot, "Plots the power-up of the row bench at tt and ss.")
