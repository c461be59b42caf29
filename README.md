# Tyrkey

Tyrkey is a 256-bit power-gated 8T SRAM PUF macro on SKY130 that supplies the device key of a Bluetooth Low Energy SoC. A 16 x 16 array of 8T cells (a 6T core with two reset pulldowns) is powered up one row at a time through a two-phase header. A replica row on its own header times the power-up. Two detectors compare the replica supply with VDDA: tk_det_lo latches ph2 0.1 to 0.4 V under VDDA, depending on the corner, once the replica's cells have decided, and starts phase II, and tk_det_st, a regenerative comparator with about 0.9 V of hysteresis, trips nearer VDDA and enables the wordline through a set-only latch that also waits for phase II. The wordline closes as the reads start, and sixteen fully split bit-line pairs are multiplexed 4:1 and sensed by four StrongARM latches, each read as deselect, select and sense. The sequencer (rtl/tk_seq.sv) evaluates each row 15 times, votes, and applies a dark-bit mask. Row 0 with both detectors (tk_core) is drawn in Magic (layout/tk_core.tcl).

```
  SoC: clk rst_n start mode lock raw_row mask_i        key_o mask_o ready busy err
         |                                                 ^
  +------v-------------------------------------------------+------+
  | tk_seq (SystemVerilog, 100 MHz)                               |
  +--+-------+------+------+-------+--------+--------^------^-----+
     row p1  pre_n  wle    col     col_en   sae      | q    | rdy
     |       |      |      |       |        |        |      |
  +--v-------v------+------v-------v--------v----+   |      |
  | tk_drivers (sky130_fd_sc_hd): decode, ph2 and wl_en latches, |
  | tk_hdrdrv header drive per row, column select and enable     |
  +--+--------------------------+-------------------+------------+
     | supn1 supn2 rst wl       | sel_n sae pre_n   | supn*_rep rst_rep
     |                          |                   |
  +--v-----------------------+  +v---------------+  +v------------------+
  | tk_array                 |==| tk_readpath    |  | tk_replica        |
  |  row 0: tk_core (drawn)  |bl|  precharge x16 |  |  16 cells, header |
  |   16 tk_cell, tk_header, |  |  colmux x4     |  +--------+----------+
  |   tk_det_lo, tk_det_st   |  |  tk_sa x4      |           | vrep
  |  rows 1..15: tk_row      |  +----------------+           |
  +-----------^--------------+---------------------------------+
```

## 1. Results

The table below holds the figures of the CI run recorded in section 4 (`signoff run` on signoff/tyrkey.toml and signoff/tk_core.toml from a clean clone of commit 8a04fc1, ending SIGNOFF OPEN and SIGNOFF PASS). Rows with samples ran 2 fixed-seed mismatch samples at each corner named. Every bench that holds the array (reset, row, powerup, inrush, leak, macro, macro_ends) simulates tk_core extracted from its layout (capacitance only), with the replica, read path, drivers and rows 1 to 15 as schematic; that view is written "extracted core" below. The row and reset benches hold rows 1 to 15, which stay in reset there, in an idle form (each cell's access devices, the header and the wire loads), which matches the whole rows within 0.4 fJ a bit and 0.02 ns of reset time on the same draws (doc/tables/idle_rows.md). signoff prints these rows as "on the schematic", which is a labelling fault of the tool (signoff/pending, tool_view_label). wlgate holds the drivers alone.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| reset_discharge | at most 5 ns | 0.482 ns | ss, sample 2 | extracted core | met |
| row_cycle | at most 250 ns | 210 ns (160 at ff, 170 at tt) | ss, sample 1, and sf | extracted core | met; the 200 ns aim is missed at ss and sf (210) |
| phase_order | 1 | 1 | all five | extracted core | met |
| replica_decided (project) | 0 | 0 | all five | extracted core | met |
| det_lo_headroom (project) | at least 60 mV | 103.9 mV | sf, sample 2 | extracted core | met |
| decision_to_ph2 (project) | at most 40 ns | 25.1 ns | sf, sample 2 | extracted core | met |
| wl_gate_case (project) | at least 0.5 ns | 1.09 ns | ff | schematic (drivers) | met |
| sense_margin (project) | at least 390 mV | 484.7 mV | sf, sample 1 | extracted core | met |
| select_overlap (project) | 0 ns | 0 ns | all five | extracted core | met |
| energy_per_bit | at most 300 fJ | 308.0 fJ (305.2 to 308.0) | tt, sample 1 | extracted core | missed, pending (aim 255) |
| energy_per_bit_stretch | at most 150 fJ | 308.0 fJ | tt | extracted core | missed (stretch row) |
| leakage | at most 200 nA | 26.0 nA | ff | extracted core | met, within the 150 nA aim |
| inrush | at most 0.5 | 0.241 | tt, sample 2 | extracted core | met, within the 0.4 aim |
| ones_fraction | 35 to 65 % | 49.6 to 50.4 % | tt | extracted core | met |
| function_typical | 0 | 0 | tt | extracted core | met |
| function_corners | 0 | 0 | all five | extracted core | met |
| sequencer_bench, sequencer_reset | 0, 0 | 0, 0 | once | logic | met |
| core_reset (tk_core.toml) | at most 5 ns | 0.450 ns | ss, sample 2 | tk_core alone, extracted | met |
| masked_fraction, voted_error_rate, cross_corner_error, model_agreement, flow_violations, flow_slack | | | | | not built, pending (next issue) |

The planted faults are all caught in that run: stale_rdy by sequencer_bench, reset_gates_on_vss by reset_discharge, and tk_core_missing_contact by the LVS of tk_core. The in-rush peak (50.4 to 55.0 uA) falls in phase I, 29.6 to 29.9 ns before ph2, against 228.6 to 237.0 uA for phase II alone; phase II's own step is 40.8 to 42.9 uA, and the replica supply is at 1.601 to 1.612 V when ph2 latches (inrush, tt). The sense amplifier's offset sigma is 36.5 to 63.5 mV over the five corners (offset bench, 32 amplifiers in each of 2 samples, schematic, doc/tables/sense_offset.md), so the smallest split at dl (484.7 mV at sf) is 7.6 times the largest sigma.

Records made outside CI, each with the run that made it:

- doc/tables/detector_mismatch.md: the powerup bench with 30 samples at each of ss, sf and tt on the extracted core; every sample meets the headroom, the time from decision to ph2, the 40 mV trip margin and the det_st order (least trip margin 45.2 mV at ss).
- doc/tables/crossings_powerup.md, crossings_reset.md and crossings_row.md: the powerup, reset and row benches at ss 1.98 V -20 C, ss 1.62 V 85 C, ff 1.62 V 85 C and ff 1.98 V -20 C, 2 samples each, extracted core. Every project and locked row is met there except energy, which the limit names at tt only: the row draws 372 to 375 fJ a bit at 1.98 V and 250 to 252 fJ at 1.62 V.
- doc/tables/row_mismatch.md: the row bench with 20 samples at tt and at ss, extracted core. At tt the cycle is 170 ns in all 20 and the energy 300.6 to 310.9 fJ a bit (all 20 above 300); at ss the cycle is 200 to 210 ns and the energy 236.9 to 242.2 fJ; in_order 1 and no unsplit replica cell in all 40.
- doc/tables/sense_offset.md: the offset bench at the five corners.

The energy is budgeted and measured by block as follows (fJ a bit at tt). The budget is the plan's allocation, and the measured split is the row bench at tt in the CI run (2 samples, extracted core).

| Block (meter) | Budget | Measured |
|---|---|---|
| Array: row 0 with its header, both detectors, rows 1 to 15 idle | 45 | 70.8 to 71.8 |
| Replica row and its header | 30 | 36.1 |
| Read path (bit lines, mux, dl and sense) | 70 | 93.3 to 95.7 |
| Drivers | 105 | 104.4 to 105.0 |
| Margin | 50 | |
| Total | 300 (aim 255) | 305.2 to 308.0 |

The plan counts the detectors with the replica, while the bench meters them with the array, so the first two rows are best read together: 75 fJ budgeted against 106.9 to 107.9 measured.

The drivers' switched nets were budgeted net by net at 97.7 fJ a bit on the schematic (doc/notes/readdrv.md, section 3); the rest of the drivers' figure is their internal charge. The array and the replica together run 32 to 33 fJ a bit over their budget, and the read path 23 to 26 fJ: the drawn detectors' inner nets carry 159 fF of wiring (extracted tk_core), which comes to about 32 fJ a bit if each swings once each way across the supply an evaluation (an estimate from the netlist, doc/notes/readdrv.md, section 5).

## 2. Drawn core

tk_core (row 0 with its 16 cells, its header and both detectors) is 133.8 um x 17.2 um (2297 um², tk_core.area_um2 of the CI run); the cell is 2.32 um x 5.06 um, mirror-symmetric about its axis (doc/notes/layout.md, doc/tk_core_layout.png). `signoff run signoff/tk_core.toml` gives zero DRC errors in the KLayout deck and Magic's rules, an LVS match, a capacitance-only extraction (273 fF of wiring), and core_reset of 0.14 to 0.45 ns at the five corners with both samples, on the extracted netlist of tk_core alone.

## 3. Open items

signoff/pending lists every item not met or not built, each with its figure or reason. Beyond the error model, agree bench, flow and datasheet (the next issue), these are open:

- Energy misses 300 fJ a bit at tt: 305.2 to 308.0 fJ in the CI run and 300.6 to 310.9 fJ over 20 samples, after three recorded attempts (doc/notes/readdrv.md). The same design with the schematic core drew 270.5 to 275.9 fJ; the drawn detectors' wiring takes the rest. Reaching 300, and the 255 aim, needs a denser detector layout or detectors whose inner nets swing less.
- The row cycle is 210 ns at ss and sf against the 200 ns aim (the 250 ns limit is met).
- tk_det_lo's static threshold (hyst bench: 1.361 V at ss, 1.397 V at sf) lies under the highest replica decision voltages of the mismatch table (1.448 V at ss, 1.433 V at sf). Its trip lands in the window 110 to 140 mV higher only through its response delay, so the margin is a race that the 90 samples and four crossings have not lost (doc/notes/core.md, section 6; design review R19).
- CI takes longer than the 30-minute aim and more CPU than its 150 core-minute budget (section 4). Each whole-macro run takes 34 minutes of one core, so CI cannot finish within 30 minutes while the 256-cell read is one ngspice run. Splitting it into two runs of the same mismatch instance that read rows 0 to 7 and 8 to 15 side by side is the next step.
- signoff labels the runs on the extracted core "on the schematic" (tool_view_label in signoff/pending).

## 4. Set-up and use

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout and the sky130A kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Python 3.11 with numpy, scipy and pytest runs the scripts.

| Command | What it does |
|---|---|
| `make` | builds the sequencer image and the layout, runs the whole macro at typical, then prints the bitmap and figures of sample 1 |
| `make test` | what CI runs: build, unit tests, the sequencer bench, `signoff run` on both configurations side by side, and the pending list |
| `make crossings` | powerup, reset and row benches at the four crossings, into doc/tables/crossings_*.md |
| `make row-mismatch` | row bench with 20 samples at tt and ss, into doc/tables/row_mismatch.md |
| `make offset-table`, `make detector-table` | sense offset at the five corners, detector mismatch with 30 samples at ss, sf and tt |
| `make idle-check` | row and reset benches with rows 1 to 15 idle and whole, same draws, into doc/tables/idle_rows.md |
| `bash .ci/run` | installs what the tests use (apt and pip) and calls `make test` |

cells/tk_array.spice, cells/tk_macro.spice, benches/tk_macro_metered.spice and benches/tk_array_idle.spice are generated by cells/gen_levels.py. Every deck writes its waveforms for a post script (benches/meas_*.py), whose measurements have known-answer tests under tests/.

The CI record of one whole run of .ci/run on a clean clone of commit 8a04fc1 with an empty HOME, on this machine with nothing else running, is given below; .ci/run prints the same lines at its end. The later commits change only documents.

| Figure | Value |
|---|---|
| Wall time | 2559 s (42.7 min), above the 30-minute aim |
| CPU time (user) | 10628 s (177 core-minutes), above the 150 core-minute budget |
| Peak memory | 15.1 GB resident in CI's own processes, 15.5 GB in use on the machine |
| Cores | 8 (tyrkey on 6, tk_core on 2) |

The run times below are taken from the run folders' file times in that run, as wall time a run (each run is one ngspice on one core).

| Bench | Runs | Time a run | Sum |
|---|---|---|---|
| macro | 2 | 2043 s | 4086 s |
| macro_ends | 10 | 288 s | 2878 s |
| row | 10 | 140 s | 1405 s |
| powerup | 10 | 88 s | 883 s |
| inrush | 2 | 164 s | 329 s |
| reset, and its fault | 10 and 10 | 30 s and 35 s | 649 s |
| leak | 1 | 195 s | 195 s |
| wlgate | 5 | 37 s | 183 s |

The whole-macro runs start 5.4 minutes into the tyrkey run, after the reset, row, leakage and in-rush runs, because signoff starts its runs in the order of the specification's rows, and they set the wall time. The idle rows of the row and reset benches took their runs from about 250 s and 54 s to 140 s and 30 s. Device bypass took 27 % off a macro_ends run with three runs on the machine (282 s against 388 s, same run folder), but in CI, with eight runs at once, a macro_ends run took 288 s against 281 s before, and a whole-macro run 2043 s against about 1965 s: there the runs are bound by the machine's memory traffic rather than by device evaluation, and only a smaller circuit helps. On a machine with two cores or three, the Makefile gives tyrkey all of them and tk_core's short run shares one; CI was not run that way here, and from its CPU time it would take about 90 minutes there, inside the 120-minute limit.
