# ------------------------------------------------------------------------------
# sweeps.py   Runs made outside CI and the tables they fill
# ------------------------------------------------------------------------------

# corners that the supply and temperature ranges allow beyond the five
CROSSINGS = [
    ("ss_1v98_m20", "ss", 1.98, -20),
    ("ss_1v62_85", "ss", 1.62, 85),
    ("ff_1v62_85", "ff", 1.62, 85),
    ("ff_1v98_m20", "ff", 1.98, -20),
]


def crossing_cases(samples=2):
    return [{"name": name,
             "args": ["--corner", process, "--samples", str(samples), "--at", f"vdd={supply}",
                      "--at", f"vdda={supply}", "--at", f"temp={temp}"]}
            for name, process, supply, temp in CROSSINGS]


def crossing_sweep(bench, figures, about):
    return {
        "name": f"crossings_{bench}",
        "make": "crossings",
        "bench": bench,
        "title": f"Crossings of the {bench} bench",
        "about": about + " Each case sets the process, supply and temperature named in its first column, "
                 "with tk_core extracted from its layout where the bench holds it, the other blocks on the "
                 "schematic, and two mismatch samples.",
        "table": f"doc/tables/crossings_{bench}.md",
        "cases": crossing_cases(),
        "figures": figures,
    }


SWEEPS = {
    "row_mismatch": {
        "name": "row_mismatch",
        "make": "row-mismatch",
        "bench": "row",
        "title": "Row bench over 20 mismatch samples",
        "about": "The row bench (second evaluation of a boot on row 0, whole macro with tk_core extracted from its "
                 "layout and every other block on the schematic) "
                 "ran 20 fixed-seed mismatch samples at tt and at ss.",
        "table": "doc/tables/row_mismatch.md",
        "cores": 6,
        "cases": [{"name": corner, "args": ["--corner", corner, "--samples", "20"]} for corner in ("tt", "ss")],
        "figures": ["t_cycle_ns", "in_order", "ph1_to_ph2_ns", "decision_to_ph2_ns", "headroom_mv",
                    "replica_unsplit", "split_dl_min_mv", "fj_per_bit"],
    },
    "offset": {
        "name": "offset",
        "make": "offset-table",
        "bench": "offset",
        "title": "Sense amplifier offset by corner",
        "about": "The offset bench (benches/offset.sp) ramps the input of 32 sense amplifiers behind their "
                 "multiplexers and takes each offset at the first flip of q, on the schematic with two "
                 "mismatch samples at each corner.",
        "table": "doc/tables/sense_offset.md",
        "cores": 2,
        "cases": [{"name": corner, "args": ["--corner", corner, "--samples", "2"]}
                  for corner in ("tt", "ss", "ff", "sf", "fs")],
        "figures": ["offset_sigma_mv", "offset_mean_mv", "offset_max_mv", "offset_outside"],
    },
    "crossings_powerup": crossing_sweep("powerup", ["headroom_mv", "decision_to_ph2_ns", "trip_margin_mv",
                                                    "st_margin_mv", "replica_unsplit"],
                                        "The powerup bench powers up the replica with both detectors and the drivers."),
    "crossings_reset": crossing_sweep("reset", ["t_reset_ns", "split_min_mv"],
                                      "The reset bench resets row 0 from resolved cells."),
    "crossings_row": crossing_sweep("row", ["t_cycle_ns", "in_order", "decision_to_ph2_ns", "headroom_mv",
                                            "replica_unsplit", "split_dl_min_mv", "fj_per_bit"],
                                    "The row bench runs the second evaluation of a boot on row 0."),
    "crossings_inrush": crossing_sweep("inrush", ["peak_ratio", "edge_ratio", "peak_two_phase_ua",
                                                  "peak_phase2_ua", "phase2_edge_ua", "vddv_ph2"],
                                       "The inrush bench powers up one row on its own header drive, two-phase "
                                       "and on phase II alone."),
}
