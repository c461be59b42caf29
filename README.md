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

The table below holds the figures of the CI run recorded in section 4 (`signoff run` on signoff/tyrkey.toml and signoff/tk_core.toml from a clean clone of commit 7bb86d9; tk_core ends SIGNOFF PASS, and tyrkey SIGNOFF OPEN because trip_offset, which is listed in signoff/pending, is missed). Rows with samples ran 2 fixed-seed mismatch samples at each corner named. Every bench that holds the array (reset, row, powerup, leak, macro, macro_ends) simulates tk_core extracted from its layout (capacitance only), with the replica, read path, drivers and rows 1 to 15 as schematic; that view is written "extracted core" below. The row and reset benches hold rows 1 to 15, which stay in reset there, in an idle form (each cell's access devices, the header and the wire loads), which matches the whole rows within 0.4 fJ a bit and 0.02 ns of reset time on the same draws (doc/tables/idle_rows.md, with the header drive before R30). signoff words these rows "on the schematic" because their benches hold cells without a layout, and a note of the same run names those cells; the view column below says which part is extracted. wlgate holds the drivers alone, and inrush one row (tk_row) on its own tk_hdrdrv, on the schematic.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| reset_discharge | at most 5 ns | 0.444 ns | ss, sample 2 | extracted core | met |
| row_cycle | at most 250 ns | 199.995 ns (160 to 199.995 over the corners) | sf, sample 1 | extracted core | met, within the plan's 200 ns aim |
| phase_order | 1 | 1 | all five | extracted core | met |
| replica_decided (project) | 0 | 0 | all five | extracted core | met |
| det_lo_headroom (project) | at least 60 mV | 74.1 mV | ss, sample 2 | extracted core | met |
| decision_to_ph2 (project) | at most 40 ns | 21.2 ns | ss, sample 1 | extracted core | met |
| trip_margin (project) | at least 40 mV | 116.4 mV | sf, sample 1 | extracted core | met |
| trip_alike (project) | at most 15 mV | 8.3 mV | ss, sample 1 | extracted core | met |
| trip_offset (project) | at most 15 mV | 333.4 mV (193.3 to 333.4) | fs, sample 1 | extracted core | missed after three attempts (signoff/pending) |
| row_margin (project) | at least 40 mV | 154.4 mV | ss, sample 1 | extracted core | met |
| wl_gate_case (project) | at least 0.5 ns | 0.94 ns | ff | schematic (drivers) | met |
| sense_margin (project) | at least 390 mV | 493.1 mV | sf, sample 1 | extracted core | met |
| select_overlap (project) | 0 ns | 0 ns | all five | extracted core | met |
| inrush_edges (project) | at most 0.5 | 0.152 (0.146 to 0.152) | tt, sample 2 | schematic (one row) | met |
| energy_per_bit | at most 300 fJ | 281.5 fJ (279.2 to 281.5) | tt, sample 1 | extracted core | met (aim 255 not reached) |
| energy_per_bit_stretch | at most 150 fJ | 281.5 fJ | tt | extracted core | missed (stretch row) |
| leakage | at most 200 nA | 28.0 nA | ff | extracted core | met, within the 150 nA aim |
| inrush | at most 0.5 | 0.152 (0.146 to 0.152) | tt, sample 2 | schematic (one row) | met, within the 0.4 aim |
| ones_fraction | 35 to 65 % | 46.9 to 49.6 % | tt | extracted core | met |
| function_typical | 0 | 0 | tt | extracted core | met |
| function_corners | 0 | 0 | all five | extracted core | met |
| sequencer_bench, sequencer_reset | 0, 0 | 0, 0 | once | logic | met |
| masked_fraction | at most 20 % | 9.74 % (3.71 to 9.74) | ff, sample 2 | model | met |
| voted_error_rate | at most 1000 ppm | 108.3 ppm (35.2 to 108.3) | ff, sample 2 | model | met |
| cross_corner_error | at most 5 % | 0.098 % | ss, sample 1 | model | met (stretch row) |
| model_agreement | at least 95 % | 96.5 % (99.6 in sample 1) | tt, sample 2 | model against extracted core | met |
| flow_violations | 0 | 0 | slow and fast | flow | met |
| flow_slack | at least 0 ns | 0.159 ns (hold, fast) | slow and fast, 5 % derate | flow | met |
| core_reset (tk_core.toml) | at most 5 ns | 0.477 ns | ss, sample 2 | tk_core alone, extracted | met |

The planted faults are all caught in that run: stale_rdy by sequencer_bench (11159 failures), reset_gates_on_vss by reset_discharge (5.8 to 49.2 ns), datan_junction by model_agreement (77.0 and 80.5 %), lo_clear_missing by trip_alike (70.6 to 113.6 mV at every corner, both samples), and tk_core_missing_contact by the LVS of tk_core. The in-rush bench powers up one row (tk_row) on its own tk_hdrdrv on the schematic with a 2 ps step, two-phase and, on the same mismatch instance, on phase II alone. The two-phase peak is 15.9 and 16.1 uA against 108.7 and 105.9 uA for phase II alone. It falls at the phase II edge, 0.18 ns after ph2 with vddv already at 1.797 V, and the phase I edge draws 12.3 and 12.4 uA. Each header gate falls in 0.20 to 0.25 ns on a 0.42/1 um pull-down behind a cascode (doc/notes/core.md, section 2). In the row bench the replica supply is at 1.647 to 1.648 V when ph2 latches, and row 0's at 1.792 to 1.793 V (tt). The sense amplifier's offset sigma is 36.5 to 63.5 mV over the five corners (offset bench, 32 amplifiers in each of 2 samples, schematic, doc/tables/sense_offset.md), so the smallest split at dl (493.1 mV at sf) is 7.8 times the largest sigma.

The model's figures come from the model bench at each corner and sample: the decision point of a power-up from reset (row supply 0.86 V and both nodes at 0.19 V at tt, where the pull-ups lead the race), the offset current and transconductance of each of the 256 cells there, and the current noise of 16 cells from .noise, integrated over the band of the decision window (an estimate). Each cell's offset adds the split that it carries out of the reset release (sigma about 4 mV), from a transient of the same cells on the row's own rst and vddv. The offset sigma is 36 to 54 mV and the noise 1.6 to 2.7 mV over the corners, so 3.7 to 9.7 % of the cells are masked and 35 to 108 ppm of the voted bits differ (doc/datasheet.md, section 7). With the mask enrolled at tt on the same instance, 0.004 to 0.098 % differ at the other corners. The agree bench powers up all 256 cells at once and compares them with the sign of each cell's offset: 99.6 % and 96.5 % agree, against 96.9 % and 93.0 % for the DC offset alone (doc/notes/model.md, doc/tables/agree_points.md). The full-supply point and the static saddle agree on only 50 to 64 %.

Records made outside CI, each with the run that made it:

- doc/tables/detector_mismatch.md: the powerup bench with 30 samples at each of ss, sf and tt on the extracted core (`make detector-table` of commit 7bb86d9, 2026-12-24), every figure the worst of power-ups 2 and 3. Every sample meets the headroom (72.1 mV at least, at ss), the time from decision to ph2, the 40 mV trip margin (75.7 mV at least, at ss), the det_st order and trip_alike (11.4 mV at most); every sample misses trip_offset (R25). With the header drive before R30 the least trip margin was 112.8 mV at ss and 100.4 mV at sf, against 75.7 and 86.4 mV now, and the highest decision voltage was 1.452 V at ss, against 1.471 V now; the cause of that shift was not looked into.
- doc/tables/crossings_powerup.md, crossings_reset.md, crossings_row.md and crossings_inrush.md: the powerup, reset, row and inrush benches at ss 1.98 V -20 C, ss 1.62 V 85 C, ff 1.62 V 85 C and ff 1.98 V -20 C, 2 samples each, extracted core where the bench holds it and the schematic in the inrush bench (`make crossings` of commit 6eb61ba, 2026-12-24). Every project and locked row is met there except trip_offset (212.2 to 286.1 mV, signoff/pending) and energy, which the limit names at tt only: the row draws 337.8 to 342.0 fJ a bit at 1.98 V and 226.4 to 230.0 fJ at 1.62 V. The in-rush ratio is 0.136 to 0.189.
- doc/tables/row_mismatch.md: the row bench with 20 samples at tt and at ss, extracted core (`make row-mismatch` of commit 6eb61ba, 2026-12-24). At tt the cycle is 170.0 to 170.1 ns and the energy 276.6 to 285.3 fJ a bit, all 20 within 300; at ss the cycle is 199.8 to 200.0 ns and the energy 216.7 to 222.7 fJ; in_order 1 and no unsplit replica cell in all 40.
- doc/tables/sense_offset.md: the offset bench at the five corners.
- doc/tables/agree_points.md: the agree bench at tt with 2 samples and a grid of forced points (`make agree-study`, extracted core, with the header drive before R30): the decision point against the full-supply point, the static saddle and supplies of 0.70 to 1.20 V with common modes of 0.05 to 0.60 V.

Energy is the charge drawn from VDDA, and from VDD by the drivers, times the supply over one evaluation, from the start of its reset to the start of the next, divided by the 16 bits of the row. The sequencer (tk_seq) is not included. It is budgeted and measured by block as follows (fJ a bit at tt). The budget is the plan's allocation, and the measured split is the row bench at tt in the CI run (2 samples, extracted core).

| Block (meter) | Budget | Measured |
|---|---|---|
| Array: row 0 with its header, both detectors, rows 1 to 15 idle | 45 | 52.4 to 52.7 |
| Replica row and its header | 30 | 28.5 to 28.7 |
| Read path (bit lines, mux, dl and sense) | 70 | 93.6 to 95.8 |
| Drivers | 105 | 104.3 to 104.7 |
| Margin | 50 | |
| Total | 300 (aim 255) | 279.2 to 281.5 |

The plan counts the detectors with the replica, while the bench meters them with the array, so the first two rows are best read together: 75 fJ budgeted against 80.9 to 81.3 measured.

The header and both detectors are drawn as one compact block beside the row (doc/notes/layout.md), which took the detectors' inner-net wiring from 160.5 fF to 60.8 fF and vrep's from 25.4 fF to 9.4 fF, and the energy from 305.2 to 308.0 fJ a bit to 280.6 to 285.8 fJ at tt (276.6 to 285.3 fJ over 20 samples with the present circuit, doc/tables/row_mismatch.md). The read path and drivers are budgeted net by net in doc/notes/readdrv.md, section 3 (an estimate checked against meters on each cell group of a row rerun at tt): the falling bit line of each pair is the largest single item, about 58 fJ a bit, and the budget puts the best reachable total at about 260 to 267 fJ, short of the 255 aim.

## 2. Drawn core

tk_core (row 0 with its 16 cells, its header and both detectors) is 99.1 um x 9.2 um (916 um², tk_core.area_um2 of the CI run); the cell is 2.32 um x 5.06 um, mirror-symmetric about its axis, and the header and both detectors form one hand-placed block of 59 um x 9.2 um beside the row, with long devices as series fingers and each comparator's matched devices side by side (doc/notes/layout.md, doc/tk_core_layout.png). `signoff run signoff/tk_core.toml` gives zero DRC errors in the KLayout deck and Magic's rules, an LVS match, a capacitance-only extraction (182 fF of wiring), and core_reset of 0.14 to 0.46 ns at the five corners with both samples, on the extracted netlist of tk_core alone.

## 3. Open items

signoff/pending lists every item not met or not built, each with its figure or reason. These are open:

- The detectors' static trip is not fixed (R25). Each detector now clears its mirror gate in reset, so every power-up starts from one state: the powerup bench's three power-ups, the first from the operating point, trip within 3.8 to 8.3 mV of each other (trip_alike, CI run of 7bb86d9), where the drawn detectors tripped 74 to 106 mV lower after the first. trip_margin, trip_alike and row_margin are built and met. trip_offset is built and missed: tk_det_lo trips 193 to 209 mV above its slow-ramp trip at ss and sf and 259 to 333 mV at tt, ff and fs (CI run of 7bb86d9), because its trip is set by settling, not by its static threshold, which lies 290 mV under VDDA at ss and about 570 mV under at ff. Three redesigns with vrep on a gate only are recorded in doc/notes/detectors.md (sections 3, 4 and 8); the best lagged 95 mV at ss, and the estimate there puts a 15 mV trip at about 9 to 13 uA in the deciding node at the trip.
- Energy meets 300 fJ a bit at tt, but the 255 aim is not reached. The net-by-net budget of the read path and drivers (doc/notes/readdrv.md, section 3, an estimate) puts the best reachable figure at about 260 to 267 fJ, and only with a limited bit-line swing that the kit cells' timing does not allow.
- tk_det_lo's static threshold (hyst bench with the folded devices, schematic: 1.357 V at ss, 1.395 V at sf, `signoff sim signoff/tyrkey.toml hyst`) lies under the highest replica decision voltages of the detector table (1.471 V at ss, 1.459 V at sf). Its trip lands in the window only through its response delay, so the margin is a race that the 90 samples have not lost (doc/notes/core.md, section 6; design review R19).
- CI took 46.8 minutes and 197 core-minutes on 8 cores, against the 30-minute aim and the budget of about 150 core-minutes (section 4, ci_wall_time and ci_cpu_time in signoff/pending).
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

The CI record of one whole run of .ci/run on a clean clone of commit 7bb86d9 with an empty HOME, on this machine with nothing else running, is given below; .ci/run prints the same lines at its end. The results above and the datasheet are taken from it. The reference figure is one row bench run alone at tt on the same machine (`signoff sim signoff/tyrkey.toml row --corner tt -j 1`, 2 samples one after the other), because the same commit has taken very different times on different machines.

| Figure | Value |
|---|---|
| Wall time | 2808 s (46.8 min), over the 30-minute aim |
| CPU time (user) | 11812 s (197 core-minutes), over the budget of about 150 (ci_cpu_time in signoff/pending) |
| Peak memory | 15.1 GB resident in CI's own processes, 15.5 GB in use on the machine |
| Cores | 8 (tyrkey on 6, tk_core on 2) |
| Reference | row bench at tt, 2 samples on one core: 115 s wall, 112 s user, right after the run |
| Stages | tyrkey's spec rows 1767 s and its planted faults 1007 s, one after the other; the flow about 8 minutes of the first, on 2 cores (doc/notes/flow.md) |

The CI run of 1a404dd, the commit before the in-rush repair, took 2594 s wall and 11266 s of CPU (188 core-minutes) with a reference of 135 s; the run of a327e3b took 2424 s and 10256 s. The present run took longer with a faster reference, and the time of each bench was not compared between the runs. The inrush bench of 7bb86d9 holds one row and takes about 90 s of CPU for its 2 samples, against about 160 s for the former bench. The CI run of 5b7cf61 took 1845 s wall and 8797 s of CPU, with the powerup bench's single power-up and three faults. The CPU added since comes mostly from the powerup bench's three power-ups and slow ramp, the lo_clear_missing fault's ten runs of it, the datan_junction fault, which reruns the agree bench at tt with 2 samples (about 11 core-minutes), and the model's release runs. The wall time is set by the two whole-macro runs at tt, about 20 minutes each, and then by the planted faults; splitting each whole-macro run into two runs of the same instance is the next step if the aim is to be kept on this machine. On a machine with two cores, the Makefile gives tyrkey both and tk_core's short run shares one; CI was not run that way here, and from its CPU time it would take about 100 minutes there, close to the 120-minute limit.
