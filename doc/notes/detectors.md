# Detector notes

The circuits of the first two attempts are on branch det (commit e5fb6b7), and the third attempt's candidates were scratch netlists (section 8). None is in the landed design. The landed detectors are those of the drawn core (doc/notes/core.md and doc/notes/layout.md) with one device added to each: an nfet that clears the mirror gate nm while the replica is in reset (section 7.2). The branch's benches are on the main line: the powerup bench powers up three times and then trips tk_det_lo on a slow ramp, and the row bench prints row 0's supply and decision beside the replica's.

These notes record the work on tk_det_lo and tk_det_st that follows review rows R20, R25 and R26: every evaluation must see the detectors in one state, and tk_det_lo must trip within 15 mV of its static threshold (trip_offset) with the switching current taken from VDDA and vrep on a gate only. The reset clear makes every power-up alike, the first after a long idle included (trip_alike). Three attempts at the static trip have been made. None meets trip_offset, which is listed as unmet in signoff/pending. Sections 1 to 6 are from the schematic (no layout, no extraction); section 7 is from the extracted core unless it says otherwise; section 8 is from a standalone scratch deck. Each figure names its run.

## 1. Requirement

The figures that the next attempt must meet are listed below, with the check that measures each.

| Figure | Limit | Check |
|---|---|---|
| trip_offset: vrep at the det_lo trip in power-ups 2 and 3 minus its trip on the 0.5 mV/ns ramp of the same deck | at most 15 mV at ss and sf | powerup bench |
| trip_margin: vrep at ph2 minus the replica's decision voltage, power-ups 2 and 3 | at least 40 mV, every corner, 2 samples | powerup bench |
| Static threshold | at least 40 mV above the highest decision voltage of the mismatch table and at least 60 mV below VDDA at ss and sf | hyst bench |
| row_margin: row 0's vddv at ph2 minus row 0's own last decision voltage, second evaluation | at least 40 mV | row bench |
| Detector charge per evaluation | no more than the landed detectors (section 2.2) | scratch supply split, section 2.2 |
| Detector leakage, every row gated | 10 nA of the 200 nA limit | leak bench, ff |

A comparator whose output follows the crossing of its static threshold by t_d trips slope x t_d above it. At ss the replica supply rises at about 15 mV/ns near 1.53 V (section 2.1), so trip_offset needs t_d under about 1 ns there, and under 0.77 ns for a threshold at 1.50 V.

## 2. Budget

### 2.1 Slope of the replica supply

The table below gives the slope of vrep where it crosses each level in power-ups 2 and 3 of the powerup bench with the first attempt's detectors, whose inputs are gates only, so the slope is that of an unloaded replica. Runs: `signoff sim signoff/tyrkey.toml powerup --corner C --schematic --samples 2 -j 2`, sample 1, bench at a 0.1 ns step bound (build/a1_pu_ss, build/a1_pu_sf, build/a1_pu_tt, not committed). Power-ups 2 and 3 agree within 0.4 mV/ns.

| Corner | vrep (V) | Slope (mV/ns) | vrep (V) | Slope (mV/ns) | vrep (V) | Slope (mV/ns) |
|---|---:|---:|---:|---:|---:|---:|
| ss, 1.62 V | 1.50 | 19.5 | 1.53 | 15.2 | 1.56 | 10.5 |
| sf, 1.62 V | 1.50 | 19.7 | 1.53 | 15.1 | 1.56 | 10.5 |
| tt, 1.80 V | 1.67 | 29.5 | 1.70 | 22.8 | 1.73 | 15.4 |

### 2.2 Detector supply charge

The detectors share VDDA with row 0 in tk_core, so their supply was split off in a scratch copy of the powerup bench (one power-up from the operating point, tk_core schematic with each detector on its own 0 V-offset copy of VDDA, mismatch seed 1 as in sample 1 of a signoff run). The table below gives the charge each detector drew from 20 to 250 ns, which covers one evaluation, and when det_lo tripped after phase I began. The landed detectors (5f2dc53) set the budget.

| Detectors | Corner | det_lo charge (fC) | det_st charge (fC) | Sum (fC) | det_lo trip after phase I (ns) |
|---|---|---:|---:|---:|---:|
| landed | ss | 40.3 | 56.0 | 96.3 | 39.6 |
| landed | sf | 37.2 | 49.6 | 86.8 | 42.1 |
| landed | tt | 48.9 | 71.5 | 120.4 | 22.8 |
| first attempt | ss | 94.8 | 82.0 | 176.8 | 65.5 |
| first attempt | sf | 113.8 | 93.7 | 207.5 | 80.9 |
| first attempt | tt | 104.3 | 93.8 | 198.1 | 33.1 |

At tt the landed pair draws 120 fC, 13.5 fJ a bit at 1.8 V over a row of sixteen. The mean current of the landed det_lo from phase I to its trip is 0.30 uA at ss and 0.58 uA at tt, and 0.57 and 1.22 uA for det_st. The first attempt draws 1.6 to 2.4 times the landed charge, so it also breaks the rule that no bias is added.

### 2.3 Device thresholds at the slow corners

The gate voltages below were read from a scratch DC sweep of one nfet_01v8 and one pfet_01v8 of W = L = 1 um (nominal models, no mismatch) at the currents shown. They set what can be stacked under VDDA.

| Corner | nfet Vgs at 100 nA, source at 0 V (V) | nfet Vgs at 100 nA, source at 0.7 V (V) | pfet Vsg at 100 nA (V) | pfet Vsg at 1 uA (V) | pfet diode over nfet at 0.7 V (V) |
|---|---:|---:|---:|---:|---:|
| ss, -20 C, 1.62 V | 0.611 | 0.748 | 1.037 | 1.185 | 1.785 |
| sf, -20 C, 1.62 V | 0.552 | 0.688 | 1.075 | 1.220 | 1.763 |
| tt, 27 C, 1.80 V | 0.546 | 0.685 | 0.932 | 1.098 | 1.617 |
| fs, 85 C, 1.98 V | 0.536 | 0.678 | 0.770 | 0.959 | 1.448 |

An nfet with its gate at VDDA sits with its source about 0.75 to 0.8 V below VDDA at ss. Its drain therefore stays above about 0.85 V, where a pfet from VDDA sees at most 0.77 V of gate drive and carries well under 1 nA. A pfet diode load above such an nfet needs 1.78 V at ss and 1.76 V at sf, more than the 1.62 V supply. This is the headroom that the first attempt ran out of, and that every candidate of section 4 met in one form.

## 3. First attempt (commit 50b8de5)

The first attempt put vrep on the gate of an nfet pair (xnin, 3.36/1 um) against an nfet with its gate on VDDA (xnref, 0.42/1 um), with the tail and a pfet load (a sixteenth of the tail) from a mirror, followed by a short pfet sense stage (xps) and the landed latch. The mirror gates nm and g are sampled while run is high and held on nfet switches from the trip through reset.

The holding works: det_lo trips within 0.04 to 0.21 mV of the same vrep in power-ups 2 and 3 (trip_repeat). The trip does not follow the static threshold. The table below gives the powerup bench at a 0.1 ns step bound, 2 samples at each corner (`signoff sim signoff/tyrkey.toml powerup --corner C --schematic --samples 2 -j 2`, build/a1b_pu_ss, build/a1b_pu_sf, build/a1b_pu_tt, not committed). The lag runs from vrep crossing the slow-ramp trip to the det_lo trip, and the slope is that of vrep at the crossing.

| Corner | det_lo trip, power-ups 2 and 3 (V) | Trip on the slow ramp (V) | trip_offset (mV) | Lag (ns) | Slope (mV/ns) | Headroom (mV) | det_st margin (mV) |
|---|---|---|---:|---:|---:|---:|---:|
| ss | 1.619 to 1.628 | 1.518 to 1.526 | 101.3 to 101.4 | 30.4 to 33.8 | 16.1 to 17.0 | -6.1 to 2.0 | -19.0 to -11.5 |
| sf | 1.625 to 1.628 | 1.558 to 1.569 | 55.5 to 70.1 | 43.6 to 51.3 | 9.0 to 10.8 | -6.5 to -3.1 | -11.7 to -8.3 |
| tt | 1.784 to 1.795 | 1.649 to 1.657 | 134.5 to 138.3 | 12.7 to 13.8 | 31.5 to 32.9 | 5.3 to 16.8 | -17.5 to -4.8 |

At ss and sf det_lo trips only once phase I has brought vrep to within a few millivolts of VDDA, and at tt within 5 to 17 mV, so the headroom is gone and det_st trips first at every corner. The trip_offset at sf is smaller than at ss only because the slow-ramp trip there lies 51 to 62 mV under VDDA.

An earlier run of the same bench (build/a1_pu_ss, build/a1_pu_sf) found no trip on the slow ramp in three of four samples at ss and sf. That was a fault of the bench, not of the detector: the phase II header cannot pull vrep below a pfet threshold once vdda_rep has fallen, so vrep stopped at 0.66 to 0.71 V during the dip, and whether the detectors re-armed depended on the sample. A switch in the deck now empties vrep during the dip.

The first attempt's own commit gave 1.607 V and a trip_offset of 105 mV at ss at a 0.5 ns step bound; at 0.1 ns det_lo trips later still, within a few millivolts of VDDA. The cause is the one its commit named: the pair can pull its output o only down to its tail, about 0.85 V at ss by section 2.3 (estimate, the node was not probed in these runs), where xps sees at most 0.77 V of gate drive. The deciding node then carries only 20 to 80 nA (the first attempt's figure), and the trip waits until vrep is near VDDA. On the standalone ramp of section 4 the same cell trips 22.7 ns after vrep crosses its static threshold at ss while drawing 1.36 uA, and still 13.7 ns with the master's long pfet cut from 12 to 4 um, which doubles the detector's current to 2.70 uA, so more bias does not rescue this structure.

The first attempt also leaks. The leak bench at ff (`signoff sim signoff/tyrkey.toml leak --corner ff --schematic`, build/a1_leak and build/landed_leak, not committed) gives 171.0 nA in all with the first attempt's detectors (163.9 nA in the array, which holds row 0's core) against 26.0 nA (19.0 nA in the array) with the landed ones, so the pair takes about 145 nA of the detectors' 10 nA. A scratch deck with each detector alone, held in reset for 3 us at ff after one trip, draws 64 to 82 nA a detector, falling slowly, with nm held at 0.55 V. The likely cause, not probed node by node: the held nm keeps every mirror leg on through reset, so each leg is blocked by its run switch alone, with most of VDDA across that one short nfet at 85 C. A held bias needs a stack of two off devices in every leg, or legs switched where the held gate cannot turn them on.

The hyst bench on the first attempt's cells (`signoff sim signoff/tyrkey.toml hyst --corner ss,sf,tt --schematic`, build/a1_hy) gives det_lo rising thresholds of 1.502 V at ss (118 mV under VDDA), 1.540 V at sf (80 mV) and 1.635 V at tt, and det_st 28.5 to 32.5 mV above, as its commit stated.

## 4. Second attempt: candidates

The candidates below (A to F) were built as scratch netlists (build/s2, not committed) and run alone on a standalone ramp deck at ss with nominal models: an ideal VDDA, one buf_1 as the load, and an input that rests at 0 V, rises to 1.40 V in 25 ns and then climbs at 17 mV/ns to VDDA, falls back to 0 V and repeats, and finally climbs from VDDA - 0.3 V at 0.5 mV/ns. The lag is the time from the input crossing the slow-ramp trip to the output crossing VDDA/2 in the second fast power-up. The charge is that drawn from VDDA from 20 to 150 ns, which includes the first power-up. None of them was put into tk_core.

| Candidate | Structure | Trip on the slow ramp (V) | Lag at 17 mV/ns (ns) | Charge (fC) | Cause of failure |
|---|---|---:|---:|---:|---|
| A | nfet pair, vrep against VDDA on gates, pfet diode and cross-coupled loads, copy pfet into a sense node | 1.328 | not valid | 57 | the loads and the pair do not fit in 1.62 V (section 2.3): the tail sat at 0.66 V and both load nodes at 0.67 to 0.85 V, so the pair ran in triode and compared nothing |
| B | nfet followers of vrep and VDDA (1.68/0.5 and 0.42/4 um, density ratio sets the threshold), nfet pair at their 0.7 V level, pfet diode and cross-coupled loads | 1.526 | 18.0 | 121 | the static threshold is right (94 mV below VDDA), but the losing load node rests at VDDA and must fall about 1 V before the cross-coupled pfets (Vsg 1.04 V at 100 nA) regenerate, with only the pair's current |
| C | as B with diode loads only and a pfet from the reference-side diode feeding the VDDA follower (positive feedback) | 1.332 or none | not valid | | the feedback current left the reference follower with too little current of its own, so its output latched at about 1.5 V and the detector tripped at 1.33 V on every ramp or never, depending on the sizes; with the load nodes pulled to VDDA in reset, they also took over 10 ns to come down at enable |
| D | as B with diode loads only, a pfet copy of the vrep-side diode feeding the vrep follower (positive feedback) and a copy into the sense node | 1.345 | 8.7 | 88 | the vrep-side diode node carries almost no current until the pair nears balance and follows it with a time constant of C nVt / I, tens of nanoseconds at a few nanoamperes; left free, the copy pfet outran the sense sink on the slow ramp (the 1.345 V trip is false); held at VDDA in reset (as in C), the node had to fall about 0.8 V at the trip; left low, the copy charged the sense node at enable and tripped it at 1.08 V |
| E | follower of vrep driving an nfet to ground against a pfet mirror of a reference nfet driven by the VDDA follower (current comparison at node q) | 1.540 | 6.3 | 110 | the static threshold is right (80 mV below VDDA), but q must swing about 1 V before the next gate switches at ss, and the mirror gate settles from each enable (1.17 to 0.57 V over 14 ns); the follower output, 0.75 V at ss, would be about 1.2 V at ff by the thresholds of section 2.3 (estimate, not run), where the nfet to ground is in strong inversion |
| F | as E with the reference mirror gate held through reset (20:1 pfet mirror), the load current flowing only once the follower-driven nfet draws it, and an nfet clamp gated by outb between load and q | 1.526 | 6.7 | 120 | the static threshold is right (95 mV below VDDA) and nothing but the reference leg is drawn early, but the node between the load and the clamp (about 8 fF) must still fall about 0.8 V before q moves, with only the excess of the exponential current over the load |

Candidate E's variant with an nfet cascode that clamps q at one nfet threshold under VDDA (1.09 V at ss) lagged by 10.0 to 10.7 ns, drew 2 to 3.5 uA and, with the reference nfet too strong, tripped at 1.376 V on the slow ramp.

## 5. Analysis

A detector's trip lags its static threshold by the time its slowest node takes to move far enough to switch the next stage. That node moves by C dV/I. At ss with the supply of section 2.1, meeting 15 mV at 1.53 V needs the whole chain from vrep to det_lo to settle within about 1 ns.

The gain from vrep to any current in the detector is at most 1/(n Vt), about 1/30 mV at -20 C, and 0.75 of that through an nfet follower because of the body effect. On a ramp of 15 mV/ns that current grows by e every 2 ns (2.6 ns through a follower). A node driven by the difference between that current and a reference current I moves by I tau (e^x - 1 - x) in a time x tau. For a trip within 1 ns (x = 0.5, e^x - 1 - x = 0.15) a node of 2 fF that must move 0.6 V to cross a gate's threshold at ss needs I of about 4 uA at the moment of the trip. A current that grows exponentially with vrep is drawn mostly in the last few nanoseconds, so 4 uA near the trip costs about I tau, 8 fC or 13 fJ an evaluation at 1.62 V, which the energy budget can carry. The standing bias of today's detectors (section 2.2) cannot supply it. Candidates E and F draw such a current only near the trip, but the node it moves rests at VDDA and must fall about 1 V (0.8 V behind F's clamp) before the next gate switches, because a pfet there needs about 1.0 V of gate drive at ss (section 2.3); at a few microamperes on 3 to 8 fF that alone takes a few nanoseconds, which matches their lags of 6 to 7 ns.

Each node of the chain from vrep to det_lo adds a time constant of C nVt / I once it carries current: 0.75 ns for 5 fF at 0.2 uA and -20 C. A follower, a regenerating pair and a readout make at least three such nodes, and today's bias of about 0.9 uA for both detectors at ss (section 2.2) leaves about 0.2 uA a node for det_lo if det_st keeps a share, so a lag of 2 to 3 ns, 30 to 50 mV at ss, is the estimate for any of these structures at today's bias. Meeting 15 mV needs about three times the current in the deciding nodes, three times less capacitance in them (the drawn core adds wiring to every node), or a current that exists only near the trip, as in candidates E and F.

Positive feedback shortens the lag only if its loop is unpinned before the trip. Every loop tried here pinned one node at a rail (candidates B, E and F) or carried almost no current on the vrep side (candidate D), so the loop started only after a large swing.

The following have not been tried and are open for the next attempt:

- a regenerative stage in the low domain (nodes at an nfet threshold above ground) fed by followers of vrep and VDDA, whose readout does not pass through a pfet gate near VDDA; each follower costs a leg, and candidate B's figures give a budget for it;
- lead compensation: a small capacitor from vrep into the regenerating node, which cancels a lag of C/gm to first order because both scale with the bias; the replica supply decelerates near VDDA (section 2.1), so the residual is about half the curvature times t_d squared, a few millivolts for t_d of 2 ns and about 30 mV for 5 ns;
- a threshold placed where the replica is slower; 60 mV under VDDA is the limit, where the slope at ss is still 10.5 mV/ns, and the mismatch spread then leaves almost no headroom margin.

## 6. State of the branch

The cells are unchanged from the first attempt. The powerup bench now runs at a 0.1 ns step bound (2.5 minutes for 2 samples at ss on this machine, with two ngspice processes), empties vrep with a switch during the dip before the slow ramp (section 3), and its post script adds two diagnostic figures, trip_lag_ns (from vrep crossing the slow-ramp trip to the det_lo trip, worst of power-ups 2 and 3) and vrep_slope_mv_ns (the slope of vrep at that crossing). A run whose det_lo never trips on the slow ramp fails rather than report a figure. tests/test_meas_powerup.py exercises the three power-ups and the slow ramp on synthetic waveforms. benches/detector_table.py lists trip_offset and trip_repeat and counts a trip_offset over 15 mV as a miss; doc/tables/detector_mismatch.md has not been regenerated and still describes the landed detectors on the extracted core, from a single power-up.

The row bench now also writes row 0's supply (vddv0) and its sixteen cells into row0.txt beside waves.txt, and meas_row.py prints vddv_row0_ph2 beside vddv_rep_ph2, the decision voltages of row 0 (v_decision_row0) and of the replica (v_decision_rep), row_margin_mv and trip_margin_mv, all from the second evaluation. The cells are probed by the flat names of the extracted tk_core (xmac.xarr.xcore.x0_data), as the reset bench does, so a run with --schematic needs the dotted names. The names were checked on a hand run of sample 1 of `signoff sim signoff/tyrkey.toml row --corner tt --schematic --samples 2` with the dotted names put in (build/row_tt_s, first attempt's detectors, schematic core, not committed): vddv_row0_ph2 is 1.800 V beside vddv_rep_ph2 at 1.778 V, row 0 decides at 1.168 V (row_margin 632 mV) and the replica at 1.353 V (trip_margin 424 mV), with 22 mV of headroom and 261.2 fJ a bit on the schematic. The same run with row 0's vectors added to the one names list made ngspice abort with a heap error after the transient, hence the second file. The extracted tk_core in this worktree (build/layout/tk_core.gds) names its cells' inner nets net_..., so the flat names could not be checked here, and the reset bench depends on the same names.

The drawn tk_core (layout/tk_core.tcl) still holds the landed detectors, so the cells on this branch no longer match it: tk_core's LVS would fail, and every bench that takes the extracted core simulates the landed detectors, not these.

Not run in this session: the hyst, leak and inrush benches, the row bench at other corners, the detector table and any extracted view. The trip_margin, trip_offset and row_margin rows and the planted fault on the hold have not been added, because the circuit does not meet trip_offset.

## 7. Detectors on the three-power-up bench

### 7.1 Without a reset clear

The powerup bench and row bench of branch det measured the drawn core's detectors, before the reset clear, on the extracted core (`signoff sim signoff/tyrkey.toml powerup --corner C --samples 2 -j 2`, 2026-12-24, build/pu3_C, not committed). Every figure is the worst of power-ups 2 and 3 unless it says first; the slow-ramp trip is det_lo's trip on the 0.5 mV/ns ramp of the same deck.

| Corner | det_lo trip, power-ups 2 and 3 (V) | First power-up (V) | Slow ramp (V) | Trip minus slow-ramp trip (mV) | trip_repeat (mV) | trip_margin (mV) | Headroom (mV) |
|---|---|---|---|---:|---:|---:|---:|
| ss | 1.427 to 1.431 | 1.504 to 1.507 | 1.330 to 1.332 | 97.0 to 98.7 | 0.03 at most | 115.7 to 162.7 | 184.1 to 188.0 |
| sf | 1.434 to 1.440 | 1.510 to 1.513 | 1.335 to 1.338 | 99.8 to 102.3 | 0.01 at most | 42.8 to 109.4 | 177.3 to 182.9 |
| tt | 1.504 to 1.509 | 1.609 to 1.616 | 1.480 to 1.481 | 23.9 to 27.3 | 0.05 at most | 251.7 to 378.2 | 284.1 to 287.3 |
| ff | 1.567 to 1.569 | 1.644 to 1.651 | 1.626 | -58.9 to -56.8 | 0.04 at most | 561.3 to 608.3 | 399.0 to 402.8 |
| fs | 1.568 | 1.638 to 1.643 | 1.630 to 1.631 | -63.1 to -62.9 | 0.03 at most | 598.7 to 638.0 | 397.8 to 398.4 |

Power-ups 2 and 3 trip within 0.05 mV of each other: nothing clears nm once xcut has opened, so every power-up that follows a tripped one starts from the same charge on it. The first power-up starts from the operating point and trips 74 to 106 mV higher. The trip is set by lag, not by the static threshold: at ss and sf the slow-ramp trip lies 290 mV under VDDA, at or below the replica's decision voltage (1.27 to 1.39 V in these runs), and the later power-ups trip 8.4 to 9.1 ns after vrep crosses it. At ff and fs the later power-ups trip 57 to 63 mV below the slow-ramp trip, because g has not settled at the trip. The trip_offset row takes the size of the difference on either side, since the requirement is a trip within 15 mV of the static one; these runs printed the signed difference, before that change. They also started the slow ramp 300 mV under VDDA, above the slow-ramp trip at tt, ff and fs, where det_lo tripped on the fast rise to the ramp's start; the slow-ramp column is therefore valid at ss and sf only. The bench now starts the ramp at 1.25 V (section 7.2). trip_margin is met in every run, by 2.8 mV at least (sf, sample 2). The 30-sample detector table on power-ups 2 and 3 (benches/detector_table.py on the same circuit, 2026-12-24, not committed, since the circuit changed) missed the 40 mV trip margin in 6 of 60 samples at ss and sf: 12.3, 38.9 and 33.8 mV at ss and 5.7, 36.5 and 31.9 mV at sf, where the replica decided at 1.38 to 1.43 V. The row bench at ss (CI's two samples) gave 35.3 mV in sample 1.

The row bench at tt (`signoff sim signoff/tyrkey.toml row --corner tt --samples 2 -j 1`, build/row_tt, not committed) gives row 0's vddv at ph2 of 1.771 to 1.785 V beside vrep's 1.528 to 1.532 V, row 0 deciding at 1.216 to 1.311 V (row_margin 473.9 to 555.1 mV) and the replica at 1.181 to 1.305 V (trip_margin 223.2 to 351.6 mV), with 280.6 to 285.8 fJ a bit as in CI.

### 7.2 Reset clear of nm

Each detector now has an nfet (xnclr, 0.42/0.15 um, gate on idle) that pulls nm to ground while the replica is in reset. Every power-up then starts both detectors from one state: nm, g and sense at 0 V, whatever the reset or idle before it. R26 estimated that charging nm from 0 V takes 70 to 115 ns at ss and ruled a clear out. On the compact layout the later power-ups reach ph2 44.4 to 44.9 ns after phase I starts at ss, against 35.6 to 35.7 ns without the clear: nm is still charging when vrep passes, so the trip lands higher, and the row cycle at ss grows by 10 ns (below). The table below is from the extracted core (`signoff sim signoff/tyrkey.toml powerup --corner C --samples 2 -j 2`, 2026-12-24, build/pn_C, not committed), every figure the worst of power-ups 2 and 3 except trip_alike, the spread of the det_lo trip over all three.

| Corner | det_lo trip (V) | Headroom (mV) | Phase I to ph2 (ns) | Decision to ph2 (ns) | trip_margin (mV) | det_st margin (mV) | trip_alike (mV) | det_st spread (mV) | trip_offset (mV) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ss | 1.541 to 1.542 | 77.0 to 78.1 | 44.4 to 44.9 | 19.6 to 20.8 | 218.9 to 241.5 | 50.7 to 53.1 | 7.0 to 11.3 | 0.7 to 1.5 | 212.8 to 213.9 |
| sf | 1.540 to 1.541 | 78.5 to 79.1 | 44.1 to 44.9 | 18.8 to 19.7 | 200.4 to 253.0 | 46.1 to 46.9 | 6.7 to 10.6 | 0.1 to 0.3 | 205.0 to 206.5 |
| tt | 1.642 to 1.643 | 156.6 to 156.9 | 24.3 to 24.6 | 11.9 to 13.0 | 403.2 to 529.7 | 115.0 to 115.9 | 2.8 to 4.2 | 0.1 | 269.2 to 270.8 |
| ff | 1.727 to 1.731 | 246.7 to 249.9 | 15.9 to 16.0 | 9.3 to 9.4 | 607.3 to 758.9 | 190.1 to 194.7 | 6.6 to 6.7 | 0.1 | 314.9 to 319.5 |
| fs | 1.735 to 1.737 | 239.8 to 242.5 | 17.6 to 17.7 | 9.0 to 10.5 | 539.1 to 778.4 | 191.0 to 194.2 | 6.1 to 6.8 | 0.2 | 318.7 to 322.7 |

The later power-ups trip 103 to 112 mV higher at ss and sf and 136 mV higher at tt than without the clear, so the trip margin grows by about as much and the headroom falls to 77 to 79 mV at ss and sf, above the 60 mV limit. trip_offset grows with it, because the slow-ramp trip does not move: it lies 290 mV under VDDA at ss and sf (1.328 to 1.336 V), 427 mV under at tt (1.372 V) and about 570 mV under at ff and fs (1.412 to 1.416 V), and the trip is set by how far nm and g have settled when vrep passes. The trip_offset column is from the bench with its slow ramp starting 600 mV under VDDA (build/pq_C, same runs otherwise); at ff and fs the slow-ramp trip lay only 32 to 36 mV above that start, and read 8 to 10 mV high. The bench now starts the ramp at 1.25 V, 80 to 150 mV under the slow-ramp trip at every corner (a327e3b), and the CI run of that commit gives trip_offset 209.9 to 210.8 mV at ss, 203.4 to 204.5 mV at sf, 268.2 to 270.7 mV at tt, 322.2 to 327.4 mV at ff and 328.4 to 332.3 mV at fs; the detector table (doc/tables/detector_mismatch.md) was run with the ramp from 600 mV under VDDA. The first power-up, which starts from the operating point, trips 3 to 11 mV above the later ones; the rest of that difference comes from nodes that the clear leaves alone, such as the reference diode's inner nodes behind the open xpsw (not probed). On the schematic core the same spread was 2 mV at most at ss (build/pd_ss in a scratch worktree).

The row bench with the clear (`signoff sim signoff/tyrkey.toml row --corner C --samples 2 -j 2`, build/n_row_C, not committed) gives at ss a row cycle of 200.0 ns (190 ns before), vrep at ph2 of 1.535 to 1.536 V, the replica deciding at 1.348 to 1.442 V, a trip margin of 93.9 to 188.2 mV (35.3 to 100.4 mV before) and a row_margin of 212.5 to 254.4 mV; at tt 277.3 to 287.3 fJ a bit (280.6 to 285.8 fJ before), a row cycle of 170 ns and a row_margin of 491.8 to 605.1 mV. The leak bench at ff gives 27.95 nA in all (26.1 nA before), since nm is at 0 V while every row is in reset.

The 30-sample detector table on power-ups 2 and 3 with the clears and the header drive before R30 (`make detector-table`, 2026-12-24, since regenerated in doc/tables/detector_mismatch.md) met every limit but trip_offset in all 90 samples: headroom 73.8 mV at least (ss), trip margin 100.4 mV at least (sf, against 5.7 mV without the clear), det_st margin 43.4 mV at least and trip_alike 11.3 mV at most.

tests/faults/lo_clear_missing.patch leaves tk_det_lo's clear out of the schematic and the layout. The powerup bench at ss then gives a trip_alike of 77.0 to 77.3 mV in both samples (a clean clone with the patch applied, build/f_ss, not committed). The other corners were not run with the fault; by the figures of section 7.1 the first power-up trips 70 to 106 mV above the later ones there too.

## 8. Third attempt: low-domain comparators

The third attempt kept vrep on gates only and moved the comparison one nfet threshold down, where pfet loads fit under 1.62 V at ss (section 2.3). Every candidate shares one front end: two equal nfet followers with their drains switched from VDDA, one with its gate on vrep (node fa) and one with its gate on VDDA (node fr), each over a sink from the master, and both pulled to ground while the replica is in reset so that they rise at enable rather than settle from above. The master's mirror gate nm is held on a switch from the trip through reset, as in the first attempt. An nfet pair compares fa and fr, and a width ratio in the pair or in the followers sets the threshold below VDDA.

The candidates were scratch netlists (not committed) run alone on a standalone deck at ss with nominal models: an ideal VDDA, one buf_1 as the load, and an input that rests at 0 V, rises to 1.40 V in 25 ns and then approaches VDDA exponentially with a time constant of 6 ns, which gives the replica's 15 mV/ns at 90 mV under VDDA (section 2.1). It does so three times, and then climbs from VDDA - 0.3 V at 0.5 mV/ns. The offset is the input at the output's rise in the second and third power-ups minus the input at its rise on the slow ramp. The charge is that drawn from VDDA over the second power-up (220 to 420 ns).

| Candidate | Structure | Slow-ramp trip below VDDA (mV) | Offset, power-ups 2 and 3 (mV) | Charge (fC) | Cause of failure |
|---|---|---:|---:|---:|---|
| G1 | pair 8:1 (repeated 0.84/0.5 um devices) with a pfet mirror load whose output o rests low and rises at the trip, o read by an nfet-input inverter | 53.0 | 49.0 | 131 | the threshold is too close to VDDA, where vrep creeps, and o must rise about 0.6 V from its rest to the inverter's threshold on the pair's excess current |
| G1b | as G1 with four vrep followers against one | 104.0 | 95.1 to 95.2 | 140 | the threshold lies in the window, but the pair's excess current grows over 60 to 80 mV of vrep, so o reaches the inverter's threshold only near VDDA |
| G2 | G1b with a pfet diode load on each side of the pair, cross-coupled pfets at three quarters of the diodes for gain, a sink of a quarter of the master on each load node, and a copy of the vrep-side diode into o against a sink | none | none | 259 | the cross-coupled pfet sourced three quarters of the vrep side's current into the other load node, more than its sink, so that node rose to 1.605 V and the stage never switched back |
| G3 | G1b's loads as diodes with cross-coupled nfets from each load node to ground (0.42/2, 0.42/1, 0.84/1 and 0.84/2 um) | 99.6 (0.42/2); 628 to 675 (others) | 98.3 (0.42/2); -85 to -21 (others) | 261 to 1968 | the weakest pair added no regeneration; the others set the threshold themselves, and the stage tripped near 0.9 V on every ramp |
| G4 | G1b with an nfet MOS capacitor from vrep to o (4, 8 and 16 um wide, 1 um long) as a lead | 42.0 and 10.8; none at 16 um | 42.0; 0.0 | 191 to 252 | o rests in the stage's high-gain range, so the capacitor's charge moved the static threshold itself towards VDDA instead of leading the trip; the power-ups tripped only at VDDA |

Runs: /tmp/d3/ramp9.py with /tmp/d3/gen10.py (G1, G1b, G4) and /tmp/d3/gen11.py (G2, G3), 2026-12-24, not committed.

None comes near 15 mV. G1b confirms the estimate of section 5: a pair whose output integrates its excess current is late by tens of millivolts at 15 mV/ns, because in 1 ns vrep moves only about half a subthreshold slope (28 to 37 mV at -20 C), so every current in the detector changes by less than a factor of two within the allowed lag. For a trip within 1 ns, the node that decides must carry a current that grows exponentially with vrep and reaches about 9 uA at the trip for a 2 fC swing (2 fF over 0.6 V at x = 0.4 of section 5), or 13 uA for the 0.9 V that a node resting at VDDA must fall. Drawn only near the trip this costs about 20 to 30 fC an evaluation, within the budget of section 2.2, but the pfet or mirror that carries it puts 5 to 10 fF on the deciding node, which doubles the current needed. Regeneration could supply it from VDDA, but every regenerative load tried here either pinned a node at a rail (G2) or set the threshold itself (G3).

What has not been tried: a clocked comparator that samples vrep against the reference at a few hundred megahertz during phase I from a local ring, which trades the continuous comparator's lag for one sampling period (a few millivolts at 15 mV/ns for 0.3 ns) at the cost of the ring's energy; and a threshold set near VDDA - 60 mV, where vrep's slope at ss is 10.5 mV/ns, with the mismatch spread then taken out of the headroom.

## 9. Failures met

### A wide pfet did not copy twice a narrow one

In the third attempt's first netlist a 1.68 um pfet copied a 0.84 um pfet diode 1.07 times, not twice, so its output never rose. The two widths fall in different model bins of pfet_01v8, with different thresholds. Every ratio in the later candidates is made of repeated devices of one width, as the landed cells' ratios are.

### A follower clamp drew crowbar current in reset

The same netlist pulled the VDDA follower's output to ground in reset while the follower's gate and drain sat on VDDA, which drew 34.6 uA through the follower in reset. A pfet switch in the followers' drain, off in reset, removed it.

### Power-ups after a tripped one tripped lower

Without a reset clear, tk_det_lo's mirror gate nm kept the charge it had at the trip, decayed through its own diode for as long as the reset lasted, and started the next power-up at about 0.68 V at ss instead of the 0.25 V of the operating point. The reference leg then held g lower, and the detector tripped 74 to 106 mV lower in every power-up after the first (section 7.1), with 6 of 60 samples under the 40 mV trip margin at ss and sf. A scratch copy of the powerup bench showed the trip rising by about 20 mV a decade of reset time (20, 200 and 2000 ns before the third power-up at ss: 1.455, 1.475 and 1.494 V at a 0.5 ns step bound, build/rgap, not committed). An nfet now clears nm in reset (section 7.2).

A warm-up evaluation in tk_seq, discarded after an idle of 11 cycles or more, was built first (commit 1ca415c). It left the trip some 20 mV a decade dependent on the reset time and kept the 6 trip-margin misses, so it was taken out again when the clear made every power-up alike.

### The slow ramp started above the trip

The three-power-up bench from branch det started its slow ramp 300 mV under VDDA. The landed tk_det_lo's slow-ramp trip lies 290 mV under VDDA at ss but 430 to 580 mV under at tt, ff and fs, so there it tripped on the fast rise to the ramp's start, and its slow-ramp figure was not a slow-ramp trip (section 7.1). A start 600 mV under VDDA still left the trip only 32 to 36 mV above it at ff and fs, where it read 8 to 10 mV high. The ramp now starts at 1.25 V, 80 to 150 mV under the trip at every corner, and the run stops once det_lo has tripped on it.
