# Tyrkey

Tyrkey is a 256-bit power-gated 8T SRAM PUF macro on SKY130 that supplies the device key of a Bluetooth Low Energy SoC. A 16 x 16 array of 8T cells (a 6T core with two reset pulldowns) is powered up one row at a time through a two-phase header. A replica row on its own header times the power-up. Two detectors compare the replica supply with VDDA: tk_det_lo latches ph2 0.1 to 0.4 V under VDDA, depending on the corner, once the replica's cells have decided, and starts phase II, and tk_det_st, a regenerative comparator with about 0.9 V of hysteresis, trips nearer VDDA and enables the wordline through a set-only latch that also waits for phase II. The wordline closes as the reads start, and sixteen fully split bit-line pairs are multiplexed 4:1 and sensed by four StrongARM latches, each read as deselect, select and sense. The sequencer (rtl/tk_seq.sv) evaluates each row 15 times, votes, and applies a dark-bit mask; a run starts on a rising edge of start. It goes through the kit's stock OpenROAD flow (flow/). An error model (model/) predicts each cell's probability of powering up to one from DC currents and .noise of the array's own cells at the point where a power-up decides, and from it the mask and the voted error at every corner. The datasheet is doc/datasheet.md. Row 0 with both detectors (tk_core) is drawn in Magic (layout/tk_core.tcl).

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

The table below holds the figures of the CI run recorded in section 4 (`signoff run` on signoff/tyrkey.toml and signoff/tk_core.toml from a clean clone of commit a327e3b; tk_core ends SIGNOFF PASS, and tyrkey SIGNOFF OPEN because trip_offset, which is listed in signoff/pending, is missed). Rows with samples ran 2 fixed-seed mismatch samples at each corner named. Every bench that holds the array (reset, row, powerup, leak, macro, macro_ends) simulates tk_core extracted from its layout (capacitance only), with the replica, read path, drivers and rows 1 to 15 as schematic; that view is written "extracted core" below. The row and reset benches hold rows 1 to 15, which stay in reset there, in an idle form (each cell's access devices, the header and the wire loads), which matches the whole rows within 0.4 fJ a bit and 0.02 ns of reset time on the same draws (doc/tables/idle_rows.md, with the header drive before R30). signoff words these rows "on the schematic" because their benches hold cells without a layout, and a note of the same run names those cells; the view column below says which part is extracted. wlgate holds the drivers alone, and inrush one row (tk_row) on its own tk_hdrdrv, on the schematic.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| reset_discharge | at most 5 ns | 0.483 ns | ss, sample 2 | extracted core | met |
| row_cycle | at most 250 ns | 200.02 ns (160 to 200.02 over the corners) | ss, sample 2 | extracted core | met; 0.02 ns over the plan's 200 ns aim since the detectors' reset clears (190 ns before) |
| phase_order | 1 | 1 | all five | extracted core | met |
| replica_decided (project) | 0 | 0 | all five | extracted core | met |
| det_lo_headroom (project) | at least 60 mV | 77.0 mV | ss, sample 2 | extracted core | met |
| decision_to_ph2 (project) | at most 40 ns | 20.8 ns | ss, sample 2 | extracted core | met |
| trip_margin (project) | at least 40 mV | 200.4 mV | sf, sample 2 | extracted core | met |
| trip_alike (project) | at most 15 mV | 11.3 mV | ss, sample 2 | extracted core | met |
| trip_offset (project) | at most 15 mV | 332.3 mV (203.4 to 332.3) | fs, sample 1 | extracted core | missed after three attempts (signoff/pending) |
| row_margin (project) | at least 40 mV | 177.6 mV | sf, sample 1 | extracted core | met |
| wl_gate_case (project) | at least 0.5 ns | 1.09 ns | ff | schematic (drivers) | met |
| sense_margin (project) | at least 390 mV | 477.1 mV | sf, sample 2 | extracted core | met |
| select_overlap (project) | 0 ns | 0 ns | all five | extracted core | met |
| energy_per_bit | at most 300 fJ | 287.3 fJ (277.3 to 287.3) | tt, sample 2 | extracted core | met (aim 255 not reached) |
| energy_per_bit_stretch | at most 150 fJ | 287.3 fJ | tt | extracted core | missed (stretch row) |
| leakage | at most 200 nA | 28.0 nA | ff | extracted core | met, within the 150 nA aim |
| inrush | at most 0.5 | 0.249 | tt, sample 2 | extracted core | met, within the 0.4 aim |
| ones_fraction | 35 to 65 % | 48.0 to 49.6 % | tt | extracted core | met |
| function_typical | 0 | 0 | tt | extracted core | met |
| function_corners | 0 | 0 | all five | extracted core | met |
| sequencer_bench, sequencer_reset | 0, 0 | 0, 0 | once | logic | met |
| masked_fraction | at most 20 % | 9.37 % (4.31 to 9.37) | ff, sample 2 | model | met |
| voted_error_rate | at most 1000 ppm | 101.6 ppm (49.5 to 101.6) | ff, sample 2 | model | met |
| cross_corner_error | at most 5 % | 0.086 % | ff, sample 2 | model | met (stretch row) |
| model_agreement | at least 95 % | 96.9 % (99.6 in sample 1) | tt, sample 2 | model against extracted core | met |
| flow_violations | 0 | 0 | slow and fast | flow | met |
| flow_slack | at least 0 ns | 0.159 ns (hold, fast) | slow and fast, 5 % derate | flow | met |
| core_reset (tk_core.toml) | at most 5 ns | 0.499 ns | ss, sample 1 | tk_core alone, extracted | met |

The planted faults are all caught in that run: stale_rdy by sequencer_bench (11159 failures), reset_gates_on_vss by reset_discharge (5.7 to 49.0 ns), datan_junction by model_agreement (76.2 and 80.9 %), lo_clear_missing by trip_alike (70.8 to 107.9 mV at every corner, both samples), and tk_core_missing_contact by the LVS of tk_core. The in-rush peak is 47.5 and 54.5 uA against 225.0 and 218.5 uA for phase II alone. In sample 1 it is phase II's own step, 7.0 ns after ph2; in sample 2 it falls in phase I, 25.0 ns before ph2. The replica supply is at 1.646 to 1.648 V when ph2 latches, and row 0's at 1.790 to 1.794 V (inrush, tt). The sense amplifier's offset sigma is 36.5 to 63.5 mV over the five corners (offset bench, 32 amplifiers in each of 2 samples, schematic, doc/tables/sense_offset.md), so the smallest split at dl (477.1 mV at sf) is 7.5 times the largest sigma.

The model's figures come from the model bench at each corner and sample: the decision point of a power-up from reset (row supply 0.82 V and both nodes at 0.16 V at tt, where the pull-ups lead the race), the offset current and transconductance of each of the 256 cells there, and the current noise of 16 cells from .noise, integrated over the band of the decision window (an estimate). Each cell's offset adds the split that it carries out of the reset release (sigma about 4 mV), from a transient of the same cells on the row's own rst and vddv. The offset sigma is 36 to 54 mV and the noise 1.8 to 2.7 mV over the corners, so 4.3 to 9.4 % of the cells are masked and 49 to 102 ppm of the voted bits differ (doc/datasheet.md, section 7). With the mask enrolled at tt on the same instance, 0.004 to 0.086 % differ at the other corners. The agree bench powers up all 256 cells at once and compares them with the sign of each cell's offset: 98.4 % and 96.9 % agree, against 96.9 % and 93.0 % for the DC offset alone (doc/notes/model.md, doc/tables/agree_points.md). The full-supply point and the static saddle agree on only 55 to 64 %.

Records made outside CI, each with the run that made it:

- doc/tables/detector_mismatch.md: the powerup bench with 30 samples at each of ss, sf and tt on the extracted core (`make detector-table` on the compact layout with the detectors' reset clears, 2026-12-24, with the header drive before R30), every figure the worst of power-ups 2 and 3. Every sample meets the headroom (73.8 mV at least, at ss), the time from decision to ph2, the 40 mV trip margin (100.4 mV at least, at sf), the det_st order and trip_alike (11.3 mV at most); every sample misses trip_offset (R25).
- doc/tables/crossings_powerup.md, crossings_reset.md, crossings_row.md and crossings_inrush.md: the powerup, reset, row and inrush benches at ss 1.98 V -20 C, ss 1.62 V 85 C, ff 1.62 V 85 C and ff 1.98 V -20 C, 2 samples each, extracted core where the bench holds it and the schematic in the inrush bench (`make crossings` of commit 6eb61ba, 2026-12-24). Every project and locked row is met there except trip_offset (212.2 to 286.1 mV, signoff/pending) and energy, which the limit names at tt only: the row draws 337.8 to 342.0 fJ a bit at 1.98 V and 226.4 to 230.0 fJ at 1.62 V. The in-rush ratio is 0.136 to 0.189.
- doc/tables/row_mismatch.md: the row bench with 20 samples at tt and at ss, extracted core (`make row-mismatch` of commit 6eb61ba, 2026-12-24). At tt the cycle is 170.0 to 170.1 ns and the energy 276.6 to 285.3 fJ a bit, all 20 within 300; at ss the cycle is 199.8 to 200.0 ns and the energy 216.7 to 222.7 fJ; in_order 1 and no unsplit replica cell in all 40.
- doc/tables/sense_offset.md: the offset bench at the five corners.
- doc/tables/agree_points.md: the agree bench at tt with 2 samples and a grid of forced points (`make agree-study`, extracted core, with the header drive before R30): the decision point against the full-supply point, the static saddle and supplies of 0.70 to 1.20 V with common modes of 0.05 to 0.60 V.

Energy is the charge drawn from VDDA, and from VDD by the drivers, times the supply over one evaluation, from the start of its reset to the start of the next, divided by the 16 bits of the row. The sequencer (tk_seq) is not included. It is budgeted and measured by block as follows (fJ a bit at tt). The budget is the plan's allocation, and the measured split is the row bench at tt in the CI run (2 samples, extracted core).

| Block (meter) | Budget | Measured |
|---|---|---|
| Array: row 0 with its header, both detectors, rows 1 to 15 idle | 45 | 56.0 to 56.4 |
| Replica row and its header | 30 | 28.9 to 29.0 |
| Read path (bit lines, mux, dl and sense) | 70 | 91.0 to 95.9 |
| Drivers | 105 | 104.3 to 104.9 |
| Margin | 50 | |
| Total | 300 (aim 255) | 280.6 to 285.8 |

The plan counts the detectors with the replica, while the bench meters them with the array, so the first two rows are best read together: 75 fJ budgeted against 84.9 to 85.4 measured.

The header and both detectors are drawn as one compact block beside the row (doc/notes/layout.md), which took the detectors' inner-net wiring from 160.5 fF to 60.8 fF and vrep's from 25.4 fF to 9.4 fF, and the energy from 305.2 to 308.0 fJ a bit to 280.6 to 285.8 fJ at tt (277.3 to 287.3 fJ over 20 samples with the detectors' reset clears, doc/tables/row_mismatch.md). The read path and drivers are budgeted net by net in doc/notes/readdrv.md, section 3 (an estimate checked against meters on each cell group of a row rerun at tt): the falling bit line of each pair is the largest single item, about 58 fJ a bit, and the budget puts the best reachable total at about 260 to 267 fJ, short of the 255 aim.

## 2. Drawn core

tk_core (row 0 with its 16 cells, its header and both detectors) is 99.1 um x 9.2 um (916 um², tk_core.area_um2 of the CI run); the cell is 2.32 um x 5.06 um, mirror-symmetric about its axis, and the header and both detectors form one hand-placed block of 59 um x 9.2 um beside the row, with long devices as series fingers and each comparator's matched devices side by side (doc/notes/layout.md, doc/tk_core_layout.png). `signoff run signoff/tk_core.toml` gives zero DRC errors in the KLayout deck and Magic's rules, an LVS match, a capacitance-only extraction (182 fF of wiring), and core_reset of 0.14 to 0.46 ns at the five corners with both samples, on the extracted netlist of tk_core alone.

## 3. Open items

signoff/pending lists every item not met or not built, each with its figure or reason. These are open:

- The detectors' static trip is not fixed (R25). Each detector now clears its mirror gate in reset, so every power-up starts from one state: the powerup bench's first power-up, from the operating point, trips 3 to 11 mV above the two that follow a tripped one (trip_alike), where the drawn detectors tripped 74 to 106 mV lower after the first. trip_margin, trip_alike and row_margin are built and met. trip_offset is built and missed: tk_det_lo trips 203 to 211 mV above its slow-ramp trip at ss and sf and 268 to 332 mV at tt, ff and fs (CI run of a327e3b), because its trip is set by settling, not by its static threshold, which lies 290 mV under VDDA at ss and about 570 mV under at ff. Three redesigns with vrep on a gate only are recorded in doc/notes/detectors.md (sections 3, 4 and 8); the best lagged 95 mV at ss, and the estimate there puts a 15 mV trip at about 9 to 13 uA in the deciding node at the trip.
- Energy meets 300 fJ a bit at tt, but the 255 aim is not reached. The net-by-net budget of the read path and drivers (doc/notes/readdrv.md, section 3, an estimate) puts the best reachable figure at about 260 to 267 fJ, and only with a limited bit-line swing that the kit cells' timing does not allow.
- tk_det_lo's static threshold (hyst bench with the folded devices, schematic: 1.357 V at ss, 1.395 V at sf, `signoff sim signoff/tyrkey.toml hyst`) lies under the highest replica decision voltages of the detector table (1.452 V at ss, 1.455 V at sf). Its trip lands in the window only through its response delay, so the margin is a race that the 90 samples have not lost (doc/notes/core.md, section 6; design review R19).
- CI took 40.4 minutes and 171 core-minutes on 8 cores, against the 30-minute aim and the budget of about 150 core-minutes (section 4, ci_wall_time and ci_cpu_time in signoff/pending).
- The agree bench found that the reset release puts splits of tens of millivolts on some cells with a 0.2 ns time step, against 15 mV at most with 0.05 ns. The whole-macro benches run with a 1 ns step bound, so their bitmaps share that numerical uncertainty at the reset release (their read_errors compare each read with the cell's own settled state, and are not affected).

## 4. Set-up and use

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout, Yosys and OpenROAD with its flow scripts under $FLOW_HOME, and the sky130A kit under $PDK_ROOT. The flow's own `make lvs` fails as installed and is not run (doc/notes/flow.md). Only a last line of SIGNOFF PASS from `signoff run` is signed off. Python 3.11 with numpy, scipy and pytest runs the scripts, and matplotlib draws the datasheet's plots.

| Command | What it does |
|---|---|
| `make` | builds the sequencer image and the layout, runs the whole macro at typical, then prints the bitmap and figures of sample 1 |
| `make test` | what CI runs: build, unit tests, the sequencer bench, `signoff run` on both configurations side by side, and the pending list |
| `make crossings` | powerup, reset, row and inrush benches at the four crossings, into doc/tables/crossings_*.md |
| `make row-mismatch` | row bench with 20 samples at tt and ss, into doc/tables/row_mismatch.md |
| `make offset-table`, `make detector-table` | sense offset at the five corners, detector mismatch with 30 samples at ss, sf and tt |
| `make idle-check` | row and reset benches with rows 1 to 15 idle and whole, same draws, into doc/tables/idle_rows.md |
| `make responses` | model bench at tt, then the sequencer bench's noisy responses from sample 1's P(one), into tests/cases/ |
| `make agree-study` | agree bench at tt with a grid of forced points, into doc/tables/agree_points.md |
| `make datasheet RUN_NAME=...` | plots and doc/datasheet.md from the run folders build/signoff/tyrkey and build/signoff/tk_core |
| `bash .ci/run` | installs what the tests use (apt and pip) and calls `make test` |

cells/tk_array.spice, cells/tk_macro.spice, benches/tk_macro_metered.spice and benches/tk_array_idle.spice are generated by cells/gen_levels.py. Every deck writes its waveforms for a post script (benches/meas_*.py), whose measurements have known-answer tests under tests/.

The CI record of one whole run of .ci/run on a clean clone of commit a327e3b with an empty HOME, on this machine with nothing else running, is given below; .ci/run prints the same lines at its end. The results above and the datasheet are taken from it. The reference figure is one row bench run alone at tt on the same machine (`signoff sim signoff/tyrkey.toml row --corner tt -j 1`, 2 samples one after the other), because the same commit has taken very different times on different machines.

| Figure | Value |
|---|---|
| Wall time | 2424 s (40.4 min), over the 30-minute aim |
| CPU time (user) | 10256 s (171 core-minutes), over the budget of about 150 (ci_cpu_time in signoff/pending) |
| Peak memory | 15.3 GB resident in CI's own processes, 15.7 GB in use on the machine |
| Cores | 8 (tyrkey on 6, tk_core on 2) |
| Reference | row bench at tt, 2 samples on one core: 135 s wall, 132 s user, right after the run (115 s wall for 5b7cf61) |
| Flow | about 8 minutes of the wall time, on 2 cores (doc/notes/flow.md) |

The CI run of 452155f, the commit before, took 2155 s wall and 9282 s of CPU (155 core-minutes); a327e3b only starts the powerup bench's slow ramp at 1.25 V, and every bench both runs share (whole macro, macro_ends, row, reset, inrush, leak) took 10 to 25 % longer in its run; the reference figure, 135 s now, was 115 s at the record of 5b7cf61. The CI run of 5b7cf61 took 1845 s wall and 8797 s of CPU, with the powerup bench's single power-up and three faults. The CI run of bd0086c took 1938 s wall and 9136 s of CPU, with two simulations of another worktree on the machine for its first ten minutes. The run before it, of commit 17e2fc7, took 1994 s wall and 9006 s of CPU with more of the machine taken by other work; it failed because the model bench stopped at fs, where the row's supply reaches the race within 0.5 ns of the reset release, which bd0086c answers. The earlier record, of d7f680d, was 1584 s wall and 8293 s of CPU. The CPU added since comes mostly from the datan_junction fault, which reruns the agree bench at tt with 2 samples (about 11 core-minutes), and from the model's release runs. The wall time is set by the two whole-macro runs at tt, about 20 minutes each; splitting each into two runs of the same instance is the next step if the aim is to be kept on this machine. On a machine with two cores, the Makefile gives tyrkey both and tk_core's short run shares one; CI was not run that way here, and from its CPU time it would take about 70 minutes there, inside the 120-minute limit.
