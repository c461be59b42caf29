Tyrkey design review
====================

The plan was reviewed before design work. The table keeps each finding, its severity, the fix taken and the run that covers it now. R9 and R10 come from a second reading of the plan.

+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| ID  | Failing case                                                | Severity | Fix                                                           | Covered by                                                 |
+=====+=============================================================+==========+===============================================================+============================================================+
| R1  | Detector window tied to VDDA misses the replica plateau     | high     | tk_det_lo compares a half-cell copy on vrep with a reference; | row bench replica_unsplit, project row replica_decided at  |
|     |                                                             |          | trip still above VDDA - 0.1 V at ss (listed as open)          | every corner (tt run: 0)                                    |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
| R2  | Stale rdy starts the next reads with the wordline shut      | high     | four-phase handshake in tk_seq                                | seq bench with the analog stub; fault stale_rdy.patch      |
|     |                                                             |          |                                                               | (7111 failures); row bench measures the second evaluation |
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
| R10 | At ss tk_det_st can trip before tk_det_lo and open the      | high     | wl_en sets only with det_st, ph2 latched and supn2_rep low    | driver scratch bench at ss with det_st first (wl 2.7 ns    |
|     | wordline on undecided cells                                 |          |                                                               | after ph2); row bench in_order; a project row is pending   |
+-----+-------------------------------------------------------------+----------+---------------------------------------------------------------+------------------------------------------------------------+
