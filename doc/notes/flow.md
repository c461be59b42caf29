# Flow design notes

## 1. Flow

tk_seq is taken from RTL to GDS by the stock OpenROAD flow (ORFS, $FLOW_HOME) on sky130hd at a 10 ns clock. flow/run_flow.py clears the design's folders under build/flow, runs the flow's finish target and then its drc target (KLayout on the final GDS) with two cores, and times the routed block in an openroad session of its own (flow/report.tcl). Yosys reads the RTL through read_slang. The script is the command of the flow bench in signoff/tyrkey.toml, and writes its logs and the timing report to $SIGNOFF_DIR, or to build/flow/logs/bench when run by hand. The flow's files are listed in the following table.

| File | Contents |
|---|---|
| flow/config.mk | design, corners, floorplan and hooks |
| flow/tk_seq.sdc | clock, derate, drivers, loads and port budgets |
| flow/post_cts.tcl | timing repair after the clock tree |
| flow/pad_tie.tcl | tie-cell padding before each legalisation |
| flow/report.tcl | slack and electrical checks at both corners |

The flow's own `make lvs` is left out. As installed, KLayout stops while reading the platform's CDL (a pin count mismatch in sky130_fd_sc_hd__macro_sparecell) before it compares anything.

## 2. Floorplan

The die is 300 um square with the core 10 um inside each edge. The size is set by the 797 pins rather than by the logic: the pin placer has 1082 slots on met2 and met3 around that edge. The synthesised cells take 27,760 um², 36% of the core. After port buffers, the clock tree and hold buffers the standard cells fill 51% of it, and global placement runs at a target density of 0.50. Tie cells get one site of padding on each side, because conb_1 beside some cells breaks npc.2. The design has none at present.

## 3. Corners and constraints

The flow times and repairs two corners at once, slow (ss_100C_1v60) and fast (ff_n40C_1v95), from the PDK's Liberty. The SDC sets a 5% derate on cells and nets (set_timing_derate -early 0.95 -late 1.05), 0.2 ns setup and 0.05 ns hold uncertainty, a buf_4 driver on every input and 10 fF on every output. Setup and hold are repaired to a margin of 0.1 ns.

Inputs have 2.0 ns maximum and 0.1 ns minimum delay and outputs 2.0 ns and 0.0 ns, counted from the registers' mean clock arrival (at_mean_arrival of /opt/signoff/sdc.tcl). Before the tree that is the clock source. CTS skips its own timing repair, and post_cts.tcl reads the SDC again with the tree built before it repairs. rdy is asynchronous and only enters the two-flop synchroniser, so it has a 5 ns bound (set_max_delay -ignore_clock_latency) and no hold check.

The flow extracts the routed block once with the platform's OpenRCX rules. report.tcl reads that one SPEF at both corners, so the slack below has no separate maximum and minimum wire RC.

## 4. Results

The figures below come from one run of `python3 flow/run_flow.py` under `/usr/bin/time -v`. `signoff sim signoff/tyrkey.toml flow` gave the same figures and met both rows.

| Figure | Value |
|---|---|
| Route DRC (5_route_drc.rpt) | 0 |
| Antenna net violations (final check_antennas) | 0 |
| KLayout DRC (6_drc_count.rpt) | 0 |
| Max slew, capacitance and fanout violations | 0 |
| Setup slack, slow | 1.258 ns |
| Hold slack, slow | 0.420 ns |
| Setup slack, fast | 2.296 ns |
| Hold slack, fast | 0.159 ns |
| violations | 0 |
| worst_slack_ns | 0.159 ns |

The worst setup path runs from the row register to a key_o register through the row decode of the vote write. The worst hold path is the synchroniser's second stage at the fast corner.

The run took the times given in the following table. Detailed routing takes 4 min of the wall time, global routing 56 s and the KLayout DRC 41 s.

| Measure | Value |
|---|---|
| Wall time | 7 min 20 s |
| CPU user time | 706 s |
| CPU system time | 24 s |
| Peak memory (largest process) | 800 MB |
