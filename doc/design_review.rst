Tyrkey design review
====================

The plan was reviewed before design work. The table keeps each finding, its severity, the fix taken and the run that covers it now. R9 and R10 come from a second reading of the plan, R11 to R18 from the review of the first circuit, R19 from the static thresholds of the drawn detectors, R20 to R29 from the review of the drawn core, and R30 from a one-row in-rush bench.

+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| ID  | Failing case                                                | Severity | Fix                                                           | Covered by                                                 |
+=====+=============================================================+==========+===============================================================+============================================================+
| R1  | Detector window tied to VDDA misses the replica plateau     | high     | tk_det_lo compares vrep with VDDA (R11)                       | row bench replica_unsplit, project row replica_decided at  |
|     |                                                             |          |                                                               | every corner (tt run: 0)                                   |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R2  | Stale rdy starts the next reads with the wordline shut      | high     | four-phase handshake in tk_seq                                | seq bench with the analog stub; fault stale_rdy.patch      |
|     |                                                             |          |                                                               | (7111 failures); row bench measures the second evaluation  |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R3  | In-rush ratio out of reach with a fast phase II edge        | high     | supn1 and supn2 fall through 0.42/1 NMOS behind a cascode     | inrush bench (both peaks, supn2 fall), CI run              |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R4  | Static-saddle offset does not predict power-up              | high     | offset taken at the decision point of a power-up from reset   | agree bench at tt x 2 (CI run of bd0086c): 98.4 and 96.9 % |
|     |                                                             |          | (row supply and common mode from a phase I transient of one   | against 95, met; DC offset alone 96.9 and 93.0 %, full-    |
|     |                                                             |          | row, model/decision.py), plus the split each cell carries out | supply point 57 to 58 % and static saddle 65 % in the same |
|     |                                                             |          | of the reset release (model bench's release run)              | runs; grid in doc/tables/agree_points.md (earlier layout); |
|     |                                                             |          |                                                               | fault datan_junction.patch caught by model_agreement (82.0 |
|     |                                                             |          |                                                               | and 82.8 %). Phase I current halved and doubled not run    |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R5  | Leakage 1 to 2.5 times the limit                            | high     | long phase II and precharge devices, idle with precharge off  | leak bench by path, CI run                                 |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R6  | CI over budget                                              | medium   | macro minutes = 60, KLU, 1 ns step bound                      | CI wall time, CPU time and peak memory, printed by .ci/run |
|     |                                                             |          |                                                               | and recorded in the README; the last run is over the       |
|     |                                                             |          |                                                               | 30-minute aim and the 150 core-minute budget (README,      |
|     |                                                             |          |                                                               | section 3)                                                 |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R7  | Energy allocation too thin                                  | medium   | energy printed by block                                       | row bench energy by block (R12); 308.3 to 308.5 fJ a bit   |
|     |                                                             |          |                                                               | at tt with the extracted core, listed in signoff/pending   |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R8  | Raw mode and masked bits leak key bits                      | medium   | lock refuses raw and enrol; key_o cleared at start, err, rst  | seq bench cases under lock and raw after boot              |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R9  | Row bench energy misses the bit-line load of rows 1 to 15   | medium   | the row bench holds the whole array, rows 1 to 15 in reset    | row bench, metered macro                                   |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R10 | At ss tk_det_st can trip before tk_det_lo and open the      | high     | wl_en sets only with det_st, ph2 latched and supn2_rep low    | wlgate bench, det_st 20 ns before det_lo, and project row  |
|     | wordline on undecided cells                                 |          |                                                               | wl_gate_case at every corner; row bench in_order           |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R11 | tk_det_lo did not follow the window between the replica's   | high     | tk_det_lo and tk_det_st compare the replica supply with VDDA  | powerup bench and project rows det_lo_headroom (at least   |
|     | decision and VDDA: it tripped 13 mV under VDDA at ss and    |          | through a PMOS diode and a wider copy, latch and cut their    | 60 mV) and decision_to_ph2 (at most 40 ns), every corner,  |
|     | crept for about 80 ns                                       |          | bias once tripped, and re-arm through a two-PMOS pull-up as   | 2 samples, extracted core, met;                            |
|     |                                                             |          | vrep falls; tk_det_lo has no sense-to-g feedback and a 1.26/7 | doc/tables/detector_mismatch.md (30 samples at ss, sf and  |
|     |                                                             |          | um reference diode; det_st trips nearer VDDA                  | tt, all met, least trip margin 76 mV at ss);               |
|     |                                                             |          |                                                               | doc/tables/crossings_powerup.md (all met). det_lo's static |
|     |                                                             |          |                                                               | threshold (hyst bench) lies under the highest decision     |
|     |                                                             |          |                                                               | voltage at ss and sf, see R19                              |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R12 | Energy 372 to 378 fJ a bit against 300: full bit-line       | high     | wordline closed as the reads start, minimum mux and precharge | row bench energy by block at tt, 2 samples: 308.3 to 308.5 |
|     | discharge, large sense pairs and broadcast driver nets      |          | devices, 1/0.3 um sense pair with a minimum latch, ph2 and    | fJ a bit with the extracted core (270.5 to 275.9 on the    |
|     |                                                             |          | wlg gated by the predecode, no dl precharge (dl restored with | schematic), missed after three attempts and listed in      |
|     |                                                             |          | the bit lines through the mux), and3_1 row resets and buf_1   | signoff/pending; doc/tables/row_mismatch.md (20 samples at |
|     |                                                             |          | p1 and pre_n; a swing-limited read was tried three times and  | tt and ss); offset bench at the five corners               |
|     |                                                             |          | dropped                                                       | (doc/tables/sense_offset.md); project row sense_margin (at |
|     |                                                             |          |                                                               | least 6 fs offset sigmas) at every corner                  |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R13 | In-rush ratio 0.520 to 0.528: phase I's peak at p1 rise     | high     | phase II widened to 1.68/0.3 um on the same 0.42/4 um foot;   | inrush bench at tt, 2 samples, which prints both peaks,    |
|     | against a narrow phase II                                   |          | the phase-II-alone reference rose to about 200 uA             | the phase of each and vddv at ph2                          |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R14 | A column change flipping both col bits could select two     | medium   | selects are a nand3 of col_en and the decoded col; col moves  | project row select_overlap (row bench, every corner, 2     |
|     | pairs at once                                               |          | only while col_en is low                                      | samples); read bench                                       |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R15 | The decks' measurements had never run on a waveform with a  | medium   | every measurement moved into a Python post script             | tests/test_waveform.py and tests/test_meas_*.py, run by    |
|     | known answer                                                |          | (benches/meas_*.py on benches/waveform.py)                    | make unit in CI                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R16 | A whole-macro run holds about 2.7 GB, so eight at once      | medium   | the macro configuration runs on at most six cores beside the  | the README's CI record of wall time, CPU time and peak     |
|     | nearly fill the machine                                     |          | core's two; the row and reset benches hold rows 1 to 15 in an | memory (CI's own processes and the whole machine: 15.1 GB  |
|     |                                                             |          | idle form (1.4 GB a run against 2.5 GB), checked against the  | and 15.5 GB in the CI run of 8a04fc1);                     |
|     |                                                             |          | whole rows on the same draws                                  | doc/tables/idle_rows.md (make idle-check)                  |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R17 | A dl precharge had no slot, because one column was always   | high     | each read runs deselect, select and sense from col_en; the dl | project row select_overlap (row bench, every corner, 2     |
|     | selected                                                    |          | precharge was removed in the energy work (R12), and dl and    | samples); row bench split_dl_min_mv for the read that      |
|     |                                                             |          | dlb are restored with the bit lines through two multiplexer   | starts from the previous column's dl                       |
|     |                                                             |          | PMOS on pre_n, once an evaluation, while every select is off  |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R18 | A det_lo that follows the cells' decision voltage trips low | medium   | det_lo referenced to VDDA (R11)                               | inrush bench prints vddv at ph2 and the phase II step      |
|     | and makes phase II's own step the peak                      |          |                                                               |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R19 | tk_det_lo's static threshold (hyst bench: 1.361 V at ss,    | medium   | not fixed: a threshold in the window needs a much smaller k   | hyst bench at five corners (doc/notes/core.md, section 4); |
|     | 1.397 V at sf) lies under the highest replica decision      |          | m, and a threshold nearer VDDA stalled under the detectors'   | powerup trip margins over 90 samples and four crossings    |
|     | voltages (1.448 V at ss, 1.433 V at sf); its trip lands 110 |          | load at ss (doc/notes/core.md, section 3 and 6)               | all met; not covered by a row; README, section 3           |
|     | to 140 mV higher only through its response delay            |          |                                                               |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R20 | tk_det_lo trips about 90 mV lower in every evaluation after | high     | fixed: an nfet in each detector clears nm in reset, so every  | trip_alike and trip_margin rows (powerup bench) at five    |
|     | the first: its mirror gate nm keeps the last trip's charge  |          | power-up starts from one state; the later power-ups now trip  | corners x 2 in CI; row bench trip margin printed; detector |
|     | through reset, and the benches measure only the first       |          | 103 to 136 mV higher than before, and the first trips 3 to 11 | table on power-ups 2 and 3                                 |
|     | power-up                                                    |          | mV above them (doc/notes/detectors.md, section 7.2). The      | (doc/tables/detector_mismatch.md)                          |
|     |                                                             |          | powerup bench powers up three times and its figures are the   |                                                            |
|     |                                                             |          | worst of power-ups 2 and 3                                    |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R21 | Energy on the drawn core 305.2 to 308.0 fJ a bit at tt      | high     | header and both detectors redrawn as one hand-placed block of | energy_per_bit, row bench at tt x 2 in CI; row bench at tt |
|     | against 300: the header and detectors drawn in one line     |          | 59 x 9.2 um, long devices as series fingers, matched devices  | x 20, 276.6 to 285.3 fJ with the header drive of R30       |
|     | with track routing, 159 fF of wiring on the detectors'      |          | side by side (doc/notes/layout.md); phase I length not        | (doc/tables/row_mismatch.md); detectors' wiring 160.5 fF   |
|     | inner nets                                                  |          | changed                                                       | before and 60.8 fF after (doc/notes/layout.md)             |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R22 | tool_view_label is not a fault of signoff: a row is worded  | low      | row removed from signoff/pending; the README keeps its view   | signoff/pending; README, section 1                         |
|     | on the schematic whenever its bench holds a cell without a  |          | column                                                        |                                                            |
|     | layout, and the run's note names those cells                |          |                                                               |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R23 | CI time depends on the machine: the same commit took 998 s  | medium   | each CI record gives the core count and one reference figure  | the README's CI record                                     |
|     | on one 8-core machine and 2559 s on another                 |          | (the row bench alone at tt)                                   |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R24 | The transistor bitmap is reproducible only to the           | medium   | the agree bench prints undecided_cells (cells that read       | agree bench at tt x 2 in CI (3 and 5 undecided cells in    |
|     | simulator's resolution (5 to 12 of 256 bits between solver  |          | differently at 0.05 and 0.025 ns steps) beside the agreement; | the run of bd0086c); doc/notes/model.md, section 3         |
|     | settings)                                                   |          | the runs' tolerances are stated once                          |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R25 | A static threshold inside the window cannot also be the     | high     | not fixed: three attempts with vrep on a gate only (attempt 1 | trip_offset row at five corners x 2 in CI, unmet and       |
|     | trip while the sense node is charged from vrep              |          | tripped 56 to 138 mV above its static threshold, attempt 2's  | listed in signoff/pending (205 to 214 mV at ss and sf with |
|     |                                                             |          | best lagged 6.3 ns at ss, attempt 3's best lagged 95 mV at    | the reset clears, 97 to 102 mV before them)                |
|     |                                                             |          | ss); doc/notes/detectors.md, sections 3, 4, 5 and 8. The      |                                                            |
|     |                                                             |          | landed detector's slow-ramp trip stays 290 mV under VDDA at   |                                                            |
|     |                                                             |          | ss, so its trip is set by settling                            |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R26 | Clearing the detectors' bias every power-up makes them slow | high     | not taken as stated: nm is cleared in reset after all. On the | row_cycle and leakage rows in CI; doc/notes/detectors.md,  |
|     | (70 to 115 ns at ss from 0 V)                               |          | compact layout phase I to ph2 grows from 35.6 to 44.9 ns at   | sections 7.2 and 9                                         |
|     |                                                             |          | ss and the row cycle from 190 to 200 ns, within the 250 ns    |                                                            |
|     |                                                             |          | limit; nothing is left on through reset (27.95 nA at ff).     |                                                            |
|     |                                                             |          | Holding nm undriven left the trip about 20 mV a decade        |                                                            |
|     |                                                             |          | dependent on the reset time                                   |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R27 | The energy levers of R21 reach about 289 to 296 fJ a bit,   | high     | 300 met by the compact layout (R21) with no bias added; the   | energy_per_bit in CI; doc/notes/readdrv.md, section 3      |
|     | not 255                                                     |          | read path and drivers budgeted net by net                     |                                                            |
|     |                                                             |          | (doc/notes/readdrv.md, section 3, an estimate), which puts    |                                                            |
|     |                                                             |          | the best reachable figure at about 260 to 267 fJ; nothing of  |                                                            |
|     |                                                             |          | it built                                                      |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R28 | A planted fault on the part that fixes R20 can pass the     | high     | tests/faults/lo_clear_missing.patch leaves tk_det_lo's clear  | the fault's own run in CI (spec:trip_alike)                |
|     | trip margin row on most seeds                               |          | out of the schematic and the layout; trip_alike (the spread   |                                                            |
|     |                                                             |          | of the trip over a first power-up from the operating point    |                                                            |
|     |                                                             |          | and two after a tripped one) then reads 77.0 to 77.3 mV at ss |                                                            |
|     |                                                             |          | in both samples, against 15                                   |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R29 | row_unsplit cannot fail: row 0's vddv is 1.798 V at ph2 at  | medium   | row_margin built: row 0's vddv at ph2 minus row 0's own last  | row_margin row (row bench) at five corners x 2 in CI       |
|     | tt while vrep is at 1.601 V                                 |          | decision voltage, second evaluation of the row bench, printed |                                                            |
|     |                                                             |          | with vddv_row0_ph2 beside vddv_rep_ph2                        |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R30 | In-rush 0.63 to 0.66 on one row (schematic, 2 ps step):     | high     | 0.42/1 um pull-downs behind a cascode (0.146 to 0.152)        | inrush and inrush_edges rows, tt x 2, CI                   |
|     | fast supn1 edge, supn2 charge sharing with its foot         |          |                                                               |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
