Tyrkey design review
====================

The plan was reviewed before design work. The table keeps each finding, its severity, the fix taken and the run that covers it now. R9 and R10 come from a second reading of the plan, and R11 to R18 from the review of the first circuit.

+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| ID  | Failing case                                                | Severity | Fix                                                           | Covered by                                                 |
+=====+=============================================================+==========+===============================================================+============================================================+
| R1  | Detector window tied to VDDA misses the replica plateau     | high     | tk_det_lo compares vrep with VDDA (R11)                       | row bench replica_unsplit, project row replica_decided at  |
|     |                                                             |          |                                                               | every corner (tt run: 0)                                   |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R2  | Stale rdy starts the next reads with the wordline shut      | high     | four-phase handshake in tk_seq                                | seq bench with the analog stub; fault stale_rdy.patch      |
|     |                                                             |          |                                                               | (7111 failures); row bench measures the second evaluation  |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R3  | In-rush ratio out of reach with a fast phase II edge        | high     | supn2 falls through a 0.42/4 NMOS foot (about 2 ns)           | inrush bench (both peaks, supn2 fall), CI run              |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R4  | Static-saddle offset does not predict power-up              | high     | taken at the power-up operating point in the model            | later: agree bench, with the error model                   |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R5  | Leakage 1 to 2.5 times the limit                            | high     | long phase II and precharge devices, idle with precharge off  | leak bench by path, CI run                                 |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R6  | CI over budget                                              | medium   | macro minutes = 60, KLU, 1 ns step bound                      | CI wall time printed by .ci/run                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R7  | Energy allocation too thin                                  | medium   | energy printed by block                                       | row bench: 372 to 378 fJ, listed in signoff/pending        |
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
|     | crept for about 80 ns                                       |          | bias once tripped; det_st trips nearer VDDA than det_lo       | 2 samples; doc/tables/detector_mismatch.md. Headroom is    |
|     |                                                             |          |                                                               | missed in part of the ss and sf samples and is listed in   |
|     |                                                             |          |                                                               | signoff/pending                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R12 | Energy 372 to 378 fJ a bit against 300: full bit-line       | high     | wordline closed as the reads start, minimum mux and precharge | row bench energy by block at tt, 2 samples: 280 to 286 fJ  |
|     | discharge, large sense pairs and broadcast driver nets      |          | devices, 1/0.3 um sense pair, ph2 and wlg gated by the        | with the core as schematic, missed with the extracted core |
|     |                                                             |          | predecode, smaller buffers; a swing-limited read was tried    | (signoff/pending); offset bench at tt, ss and ff           |
|     |                                                             |          | three times and dropped                                       | (doc/tables/sense_offset.md); project row sense_margin at  |
|     |                                                             |          |                                                               | every corner                                               |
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
|     | nearly fill the machine                                     |          | core's two                                                    | memory                                                     |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R17 | A dl precharge had no slot, because one column was always   | high     | each read runs deselect, dl precharge, select and sense from  | project row select_overlap (select with the dl precharge   |
|     | selected                                                    |          | col_en and dlpre_n; the dl precharge waits for every select   | counts as overlap); seq bench stub checks                  |
|     |                                                             |          | to read off                                                   |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R18 | A det_lo that follows the cells' decision voltage trips low | medium   | det_lo referenced to VDDA (R11)                               | inrush bench prints vddv at ph2 and the phase II step      |
|     | and makes phase II's own step the peak                      |          |                                                               |                                                            |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
