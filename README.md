# Tyrkey

Tyrkey is a 256-bit power-gated 8T SRAM PUF macro on SKY130 that supplies the device key of a Bluetooth Low Energy SoC. A 16 x 16 array of 8T cells (a 6T core with two reset pulldowns) is powered up one row at a time through a two-phase header. A replica row on its own header times the power-up. Two detectors compare the replica supply with VDDA: tk_det_lo latches ph2 about 0.15 V under VDDA, once the replica's cells have decided, and starts phase II, and tk_det_st, a regenerative comparator with about 0.9 V of hysteresis, trips nearer VDDA and enables the wordline through a set-only latch that also waits for phase II. The wordline closes as the reads start, and sixteen fully split bit-line pairs are multiplexed 4:1 and sensed by four StrongARM latches, each read as deselect, select and sense. The sequencer (rtl/tk_seq.sv) evaluates each row 15 times, votes, and applies a dark-bit mask. Row 0 with both detectors (tk_core) is drawn in Magic (layout/tk_core.tcl).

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

The table below holds the figures of the CI run recorded in section 4 (`signoff run` on signoff/tyrkey.toml and signoff/tk_core.toml from a clean clone, ending SIGNOFF OPEN and SIGNOFF PASS). Rows with samples ran 2 fixed-seed mismatch samples at each corner named. tk_core is drawn and signed off on its own (section 2), but the macro benches simulate its schematic with row 0's estimated wire loads, because with the extracted core the detectors fail (section 3).

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| reset_discharge | 5 ns | 0.29 ns | ss | schematic | met |
| row_cycle | 250 ns | 230 ns (180 to 190 at tt) | ss | schematic | met; the 200 ns aim is missed at ss and sf |
| phase_order | 1 | 1 | all five | schematic | met |
| replica_decided | 0 | 0 | all five | schematic | met |
| det_lo_headroom (project) | at least 60 mV | 54.8 mV | ss | schematic | missed, pending |
| decision_to_ph2 (project) | at most 40 ns | 30.3 ns | sf | schematic | met |
| wl_gate_case (project) | at least 0.5 ns | 1.16 ns | ff | schematic | met |
| sense_margin (project) | at least 180 mV | 643 mV | sf | schematic | met |
| select_overlap (project) | 0 ns | 0 ns | all five | schematic | met |
| energy_per_bit | 300 fJ | 305.1 fJ | tt | schematic | missed, pending (aim 255) |
| leakage | 200 nA | 27.5 nA | ff | schematic | met, within the 150 nA aim |
| inrush | 0.5 | 0.317 | tt | schematic | met, within the 0.4 aim |
| ones_fraction | 35 to 65 % | 46.1 to 46.5 % | tt | schematic | met |
| function_typical | 0 | 0 | tt | schematic | met |
| function_corners | 0 | 0 | all five | schematic | met |
| sequencer_bench, sequencer_reset | 0, 0 | 0, 0 | once | logic | met |
| core_reset (tk_core.toml) | 5 ns | 0.26 ns | ss | extracted | met |
| model, agree and flow rows | | | | | not built, pending |

The planted faults are all caught in that run: stale_rdy by sequencer_bench, reset_gates_on_vss by reset_discharge, and tk_core_missing_contact by the LVS of tk_core. The in-rush peak (62 to 63 uA) falls in phase I, 31 to 32 ns before ph2, against 199 to 216 uA for phase II alone. The sense amplifier's offset sigma is 21 to 28 mV over tt, ss and ff (offset bench, 32 amplifiers in each of 2 samples, doc/notes/readdrv.md), so the smallest split at dl (643 mV at sf) is more than 20 sigmas. The crossings (ss at 1.98 V and -20 C, ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, ff at 1.98 V and -20 C) of the powerup, reset and row benches are all met and recorded in doc/tables/crossings_*.md; the row bench draws 364 to 369 fJ a bit at 1.98 V. The detectors over 30 mismatch samples at ss, sf and tt are in doc/tables/detector_mismatch.md.

The energy is budgeted and measured by block as follows (fJ a bit at tt). The budget is the plan's allocation, and the measured split is the row bench at tt with 2 samples.

| Block | Budget | Measured |
|---|---|---|
| Array row and its header | 45 | 46.1 to 46.8 |
| Replica and detectors | 30 | 29.0 to 33.9 |
| Read path (bit lines, mux, dl and sense) | 70 | 95.8 to 98.6 |
| Drivers | 105 | 128.6 |
| Margin | 50 | |
| Total | 300 (aim 255) | 302.4 to 305.1 |

The drivers' switched nets were budgeted net by net at 97.7 fJ a bit (doc/notes/readdrv.md, section 3); the rest of the drivers' figure is their internal charge.

## 2. Drawn core

tk_core is 183.2 um x 9.6 um (1755 um²); the cell is 2.32 um x 5.06 um, mirror-symmetric about its axis (doc/notes/layout.md, doc/tk_core_layout.png). `signoff run signoff/tk_core.toml` gives zero DRC errors in the KLayout deck and Magic's rules, an LVS match of 170 devices and 42 ports, a capacitance-only extraction (327 fF of wiring), and core_reset of 0.12 to 0.26 ns at the five corners with both samples, on the extracted netlist of tk_core alone.

## 3. Open items

signoff/pending lists every item not met or not built, each with its figure or reason. Beyond the error model, agree bench, flow and datasheet (the next issue), these are open:

- Energy misses 300 fJ by 2.4 to 5.1 fJ at tt with row 0's estimated wire loads (280 to 286 fJ without them), after two of three recorded attempts.
- det_lo's headroom falls to 55 mV at ss in one sample of two, under the 60 mV project row, because its trip lags the replica's ramp. Over 30 samples it is met in 14 at ss and 27 at sf, and one sf sample takes 43 ns from decision to ph2 against 40.
- With the extracted core in the macro, the detectors latch ph2 at p1 rise at ss and sf, and trip late at tt (220 to 230 ns cycle, 380 fJ). The macro benches therefore run the schematic core.
- tk_det_st is a latched comparator, not the Schmitt trigger that the specification names.
- Row cycle is 220 to 230 ns at ss and 210 to 220 ns at sf against the 200 ns aim.
- The 20-sample row mismatch run (`make row-mismatch`) has not been run.

## 4. Set-up and use

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout and the sky130A kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Python 3.11 with numpy, scipy and pytest runs the scripts.

| Command | What it does |
|---|---|
| `make` | builds the sequencer image and the layout, runs the whole macro at typical, then prints the bitmap and figures of sample 1 |
| `make test` | what CI runs: build, unit tests, the sequencer bench, `signoff run` on both configurations side by side, and the pending list |
| `make crossings` | powerup, reset and row benches at the four crossings, into doc/tables/crossings_*.md |
| `make row-mismatch` | row bench with 20 samples at tt and ss, into doc/tables/row_mismatch.md |
| `make offset-table`, `make detector-table` | sense offset at the five corners, detector mismatch with 30 samples at ss, sf and tt |
| `bash .ci/run` | installs what the tests use (apt and pip) and calls `make test` |

cells/tk_array.spice, cells/tk_macro.spice and benches/tk_macro_metered.spice are generated by cells/gen_levels.py. Every deck writes its waveforms for a post script (benches/meas_*.py), whose measurements have known-answer tests under tests/.

The CI record of one whole run of .ci/run on a clean clone with an empty HOME is given below; .ci/run prints the same lines at its end. Two crossing sweeps (make crossings, on two cores) ran on the same machine during that run, so its wall time and peak memory are higher than CI alone would give. The wall time is above the 30-minute aim.

| Figure | Value |
|---|---|
| Wall time | 2090 s (34.8 min) |
| CPU time (user) | 8839 s (147 core-minutes) |
| Peak memory in use on the machine | 21.1 GB, sweeps included |
| Cores | 8 (tyrkey on 6, tk_core on 2) |

A whole-macro run at tt takes 19 minutes of wall time and 37 core-minutes for its two samples, which makes it the critical path of CI.
