# Design notes: power-up core

These notes cover tk_cell, tk_header, tk_hdrdrv, tk_row, tk_replica, tk_core, tk_det_lo and tk_det_st. Each figure names the bench, corner and samples that produced it. Those of section 4.2, of the mismatch table and of sections 6 and 7 come from tk_core extracted from its layout, the hyst bench runs the detectors' schematics alone, and the rest come from the schematic with estimated wire loads.

## 1. Replica plateau

The replica's vddv stops rising where the crowbar current of its sixteen cells equals the phase I current. A cell half at its metastable point is a pfet diode over an nfet diode with no body effect, and its current matches the plateau at every corner checked. The plateau is 1.28 V at tt, 1.437 V at ss (phase I at 3.2 uA, in triode) and 1.07 V at ff. Once the last cell has split, the crowbar stops and phase I lifts vrep towards VDDA, so a detector that trips above the plateau can only trip after the replica has decided.

## 2. Header and its drive

Each header has a narrow phase I PMOS (0.42/1 um), a wide phase II PMOS (1.68/0.3 um) and a discharge NMOS (1/0.15 um). tk_hdrdrv pulls each header gate up through a minimum PMOS and down through a 0.42/1 um NMOS behind a minimum cascode whose gate is at VDD. supn1 falls in 0.20 ns and supn2 in 0.25 ns at tt (90 to 10 %), and neither overshoots VDD by more than 115 mV at any corner.

The inrush bench (benches/inrush.sp) powers up one tk_row on its own tk_hdrdrv, driven as tk_drivers drives row 0, on the schematic with a 2 ps step. It runs twice on the same mismatch instance: two-phase, with ph2 at 30 ns, and with the row's supn1 held at VDD and ph2 high from the start, which is the reference. The table below gives the figures of the repaired drive (`signoff sim signoff/tyrkey.toml inrush --corner C`, 2 samples at each corner). At ss and sf, ph2 comes before vddv has settled in this fixed-time bench, so phase II's step sets the peak there.

| Corner | Ratio | Two-phase peak (uA) | Phase II alone (uA) | Phase I edge (uA) | Phase II edge (uA) |
|---|---|---|---|---|---|
| tt | 0.146 to 0.152 | 15.9 to 16.1 | 106.0 to 108.7 | 12.3 to 12.4 | 15.9 to 16.1 |
| ss | 0.212 to 0.244 | 12.7 to 15.2 | 59.7 to 62.1 | 8.7 to 8.9 | 12.7 to 15.2 |
| ff | 0.123 to 0.128 | 20.2 to 20.6 | 160.8 to 163.9 | 18.4 to 18.6 | 20.2 to 20.4 |
| sf | 0.289 to 0.310 | 16.9 to 17.4 | 56.2 to 58.7 | 10.4 to 10.7 | 16.9 to 17.4 |
| fs | 0.113 to 0.114 | 18.4 to 18.6 | 162.2 to 165.2 | 18.4 to 18.6 | 14.5 to 14.7 |

A phase I device of 0.42/2 um was tried first to cut phase I's peak. It slowed the replica at ss so much that phase I to ph2 took 118 ns (powerup, ss, 1 sample), so phase I was returned to 0.42/1 um.

### 2.1 In-rush at the gate edges

The first drive pulled supn1 down with a kit inv_2 and supn2 with an inv_2 over a 0.42/4 um foot. With one row on the schematic and a 2 ps step, the two-phase peak was 55.9 to 56.9 uA against 86.7 to 88.9 uA for phase II alone, a ratio of 0.629 to 0.656 against at most 0.5 (tt, 2 samples). supn1 fell in 44 ps, so phase I's gate charge came from VDDA as a spike. supn2 shared its charge with the node between its inverter and the foot, which the foot's inverted channel holds near ground, so its first volt fell within about 0.1 ns and the phase II edge drew 35.1 to 38.6 uA with vddv already at VDDA. The former inrush bench missed this: its reference held row 0 and the replica, its core was extracted, whose wiring slows supn1, and its 0.1 ns step did not resolve the edge.

Four pull-downs were tried in place of the kit inverters (inrush, tt, schematic, 2 samples). The overshoot and lowest current of the first and third come from sample 1 alone. The old drive's own meter read 104.6 to 104.7 fJ a bit in the row bench at tt on the same machine.

| Pull-down | Ratio | Gate overshoot | Lowest VDDA current | Drivers in the row bench |
|---|---|---|---|---|
| 0.42/4 um NMOS with its gate at VDD, over a minimum switch | 0.139 to 0.140 | 0.78 V | -40 uA | not run |
| 0.42/4 um NMOS gated by go | 0.139 to 0.143 | 0.55 V | -12 uA | not run |
| 0.42/4 um NMOS gated by go, behind a minimum cascode | 0.134 to 0.139 | 0.07 V | -1.6 uA | 113.7 to 114.0 fJ a bit |
| 0.42/1 um NMOS gated by go, behind a minimum cascode | 0.146 to 0.152 | 0.09 V | -4.9 uA | 104.3 to 104.7 fJ a bit |

The long device's channel forms in a few tens of picoseconds once go rises or its source falls, and the model gives 40 % of that charge to the drain. Without a cascode, that lifted the header gate above VDD, the header device went into accumulation, and current flowed back into VDDA. The cascode turns off while the kick lifts x, so the kick stays off supn. A 0.42/4 um gate on each go cost about 9 fJ a bit, so the landed pull-down is 0.42/1 um, which keeps the drivers' energy where it was. The ratio is the same to 0.4 % with a 1 ps step.

The repair moved the detectors' margins on the same draws. In the detector table (doc/tables/detector_mismatch.md, 30 samples at each of ss, sf and tt) the least trip margin fell from 112.8 to 75.7 mV at ss and from 100.4 to 86.4 mV at sf, and the highest decision voltage at ss rose from 1.452 to 1.471 V. Every sample still meets the 40 mV margin. The cause of the shift was not looked into. The row bench's energy at tt over 20 samples is 276.6 to 285.3 fJ a bit, against 277.3 to 287.3 before (doc/tables/row_mismatch.md).

## 3. Detectors

Both detectors compare the replica supply with VDDA. A reference PMOS diode (xpa) runs from VDDA at a bias current set by a long PMOS and an NMOS mirror. A wider copy (xpb) shares its gate and runs from the replica supply into a smaller mirror leg (xnb). The sense node rises once vrep comes within about nVt ln(k m) of VDDA, where k is the W/L ratio of xpb to xpa and m the current ratio of the reference leg to xnb. The trip therefore follows VDDA rather than the cells' thresholds. Once the sense node passes the first inverter, xcut removes every bias current and xpk pulls the sense node to VDDA and holds it, so the detector draws nothing between its trip and the next reset. While the replica is in reset, idle is high: it opens xpsw, holds g at ground, disables the bias and clears the sense node, and no current flows.

The two detectors differ in their ratios and bias, as the table below shows. The static thresholds are from the hyst bench (section 4).

| Cell | xpa | xpb | xna | xnb | k m | Bias master | Static trip at ss |
|---|---|---|---|---|---|---|---|
| tk_det_lo | 1.26/7 um | 6.72/1 um | 0.84/2 um | 0.42/8 um | 299 | 0.42/16 um | 259 mV under VDDA (1.361 V) |
| tk_det_st | 0.84/1 um | 3.36/1 um | 0.84/2 um | 0.42/4 um | 16 | two 0.42/16 um in series | 31 mV under VDDA |

The sizes follow from the way the replica supply approaches VDDA. The detectors' sense legs draw their current from vrep, and at ss phase I feeds only about 1 uA with vrep 50 mV under VDDA (the current both xpb devices drew there, read through a 0 V source in series with each). With both detectors loaded, vrep stalled about 50 mV under VDDA at ss, where the former tk_det_lo sat, so that detector crept instead of tripping (without their load vrep reaches VDDA minus 10 mV within 40 ns of phase I). tk_det_lo's sense leg runs at an eighth of the reference to load vrep less. A larger bias current would shorten the lag further, but it pulled the trip to 1.44 to 1.47 V at ss, too close to the highest decision voltages over mismatch (1.444 V in the former table, 1.455 V at ss and 1.461 V at sf in the present one).

tk_det_lo has no feedback device from the sense node to g, while tk_det_st keeps one (xnfb). In tk_det_lo on the extracted core, xnfb pulled g down as the sense node rose, so xpb drew from vrep and sagged it by 40 to 140 mV before the first inverter switched. The sag, not the comparator threshold, set most of the spread of vrep at the trip over mismatch. Without xnfb the sense node is latched by xpk alone, and xpa (1.26/7 um, 8.8 um2) has five times its former area at a ratio of 37 to xpb, so in the powerup bench on the extracted core the trip sits about 80 mV under VDDA at ss and sf. Its static threshold is much lower (section 6).

tk_det_st only enables the wordline, and the drivers' wl_en latch also waits for ph2 and for the replica's supn2 to fall, so its threshold need not hug VDDA. Its reference leg is doubled (k m = 16, from 8), so it trips 31 mV under VDDA at ss rather than 3 mV, and phase II, which lifts vrep to within a few millivolts of VDDA, overdrives it at once. Its static threshold sits 227 mV above tk_det_lo's at ss and 317 mV above at tt (hyst bench, section 4).

Both detectors re-arm when vrep falls. The enable inverter (xpi, xni) is weak on purpose, so it crowbars little during phase I, and with idle pulled up by xpi alone the former detectors released about 6 ns after vrep fell (ss, no wiring), with the keeper xpk fighting xnr meanwhile. A stack of two short PMOS devices (xpr1 gated by vrep, xpr2 by outb) now pulls idle up hard, but only while the detector is tripped and vrep is low, so it draws no current during phase I or after the trip.

Measured on the hyst bench, each detector latches on its rising threshold and releases only when idle rises again, where vrep falls through the enable inverter's threshold (0.6 to 1.0 V). The hysteresis is therefore 0.46 to 0.98 V, far larger than any noise on vrep.

## 4. Figures

The figures of this section and of section 4.1 are from the schematic with estimated wire loads and the former tk_det_lo (xpa 0.84/2 um, with xnfb). Section 4.2 gives the present sizes on the extracted core. The decision is the moment the last replica cell's abs(Data - DataN) exceeds vrep/2, and the decision voltage is vrep at that moment.

The table below gives the powerup bench (replica, tk_core with both detectors, tk_drivers) with 2 mismatch samples at each corner (`signoff sim signoff/tyrkey.toml powerup --corner C --samples 2`). Phase I to ph2 and ph2 to wl_en are read from the same runs' waveforms. The former detectors gave 55 to 80 mV of headroom, 52 to 55 ns from phase I to ph2 and 30 ns from ph2 to wl_en at ss.

| Corner | Headroom (mV) | Decision to ph2 (ns) | Phase I to ph2 (ns) | ph2 to wl_en (ns) | Trip margin (mV) | det_st margin (mV) | Unsplit |
|---|---|---|---|---|---|---|---|
| ss | 102 to 130 | 20.9 to 21.5 | 45.2 to 45.8 | 10.9 to 15.9 | 163 to 235 | 96 to 112 | 0 |
| sf | 138 to 165 | 22.9 to 23.1 | 46.7 to 48.8 | 12.4 to 21.0 | 121 to 172 | 131 to 136 | 0 |
| tt | 195 to 224 | 15.1 to 16.1 | 26.6 to 27.6 | 6.7 to 8.7 | 375 to 488 | 175 to 188 | 0 |
| ff | 302 to 320 | 11.0 to 11.9 | 18.4 to 18.6 | 4.8 to 5.8 | 505 to 646 | 256 to 270 | 0 |
| fs | 281 to 304 | 11.6 to 12.5 | 19.1 to 19.3 | 4.9 to 5.5 | 621 to 767 | 242 to 258 | 0 |

The hyst bench (benches/hyst.sp) ramps vrep from 0 V to VDDA and back at 0.5 mV/ns with VDDA fixed, and benches/meas_hyst.py reads the input at each output edge. The table below gives its thresholds with the present sizes (`signoff sim signoff/tyrkey.toml hyst --corner C`, one run at each of the five corners, schematic, no mismatch, run on 2026-12-23).

| Corner | VDDA (V) | det_lo rise (V) | det_st rise (V) | Both fall (V) | det_lo hysteresis (mV) | det_st hysteresis (mV) |
|---|---|---|---|---|---|---|
| ss | 1.62 | 1.361 | 1.589 | 0.690 | 671 | 898 |
| sf | 1.62 | 1.397 | 1.595 | 0.617 | 779 | 977 |
| tt | 1.80 | 1.422 | 1.739 | 0.804 | 618 | 935 |
| ff | 1.98 | 1.470 | 1.888 | 0.918 | 552 | 970 |
| fs | 1.98 | 1.430 | 1.881 | 0.970 | 460 | 910 |

The row bench (`signoff sim signoff/tyrkey.toml row --corner tt,ss --samples 2`) gives a cycle of 200.0 ns at ss (230 ns before) and 170.0 ns at tt, in_order 1 and no unsplit replica cell in all four runs, and 301.1 to 303.3 fJ a bit at tt (302.4 to 305.1 before), of which the replica and detectors take 28.3 to 29.0 fJ. The energy falls because both detectors now trip sooner and draw their bias for less time.

The leakage is 26.8 nA at ff (leak, ff). The wlgate bench does not contain the detectors, and the wordline rises 1.16 ns (ff) to 2.37 ns (ss) after ph2 at every corner.

The former tk_det_lo on the schematic met the headroom, the time from decision to ph2, the det_st order and the replica's split in 30 of 30 samples at each of ss, sf and tt (powerup, 30 samples, schematic), but missed the 40 mV trip margin in 2 samples at ss and 6 at sf (12.5 to 39.9 mV), all with decision voltages of 1.41 to 1.46 V. Its dynamic trip spanned about 70 mV at ss, wider than the window of about 60 mV between the highest decision voltage plus 40 mV and VDDA minus 60 mV.

### 4.1 Pessimistic wiring

The wiring test is a scratch copy of the powerup deck with 10 fF to ground on every inner net of both detectors and 7 fF between each pair of g, sense and outb, run at each corner (sample 1) with p1 falling at 130 ns, 30 ns of reset and a second power-up. A milder case has 5 fF to ground and 2 fF between the pairs. The table below gives what the two power-ups showed, in each cell the first and then the second.

| Corner | Phase I to ph2, 10 and 7 fF (ns) | ph2 to wl_en, 10 and 7 fF (ns) | Phase I to ph2, 5 and 2 fF (ns) | ph2 to wl_en, 5 and 2 fF (ns) | Re-arm after vrep falls, 10 and 7 fF (ns) |
|---|---|---|---|---|---|
| ss | 68.2, 63.1 | never | 54.0, 50.7 | 40.4, 50.9 | 9.3 |
| sf | 70.4, 66.1 | never | 56.8, 53.9 | 50.7, 61.1 | 8.8 |
| tt | 35.6, 32.2 | 36.6, 45.2 | 30.7, 28.6 | 17.4, 19.9 | 5.5 |
| ff | 21.0, 20.0 | 16.3, 18.5 | 19.5, 18.6 | 9.5, 10.2 | 3.8 |
| fs | 22.1, 21.0 | 16.0, 18.1 | 20.1, 19.1 | 9.1, 9.8 | 4.4 |

The re-arm works at every corner: det_lo falls 3.8 to 9.3 ns after vrep falls with the pessimistic wiring (2.1 to 5.1 ns with the milder one), idle reaches VDDA within about 2 ns, and the second power-up is never latched early. The time that remains is outb rising through the long xp1 against its wiring. The trip is not yet insensitive to wiring. The coupling between sense and outb acts as Miller capacitance on the sense node, and the coupling from g, which falls as xnfb regenerates, also pulls sense down, so the sense node must be charged two or three times over by a current of a few hundred nanoamperes. With the pessimistic wiring det_lo trips 20 ns later at ss, and its regeneration through xnfb and xpb then sags vrep by up to 0.12 V, which raises the measured headroom. tk_det_st, overdriven by only about 30 mV after phase II, did not trip in either power-up at ss and sf. Ground capacitance alone (10 fF, no coupling) slowed ph2 to wl_en to 34.5 ns at ss but left both detectors working.

### 4.2 Extracted core

The figures below are from the powerup bench on the extracted tk_core (capacitance only, with the present tk_det_lo) and the replica and drivers as schematic. The table below gives two mismatch samples at each corner. At ss, sf and tt they are samples 1 and 2 of doc/tables/detector_mismatch.md; at ff and fs they are from `signoff sim signoff/tyrkey.toml powerup --corner ff,fs --samples 2`.

| Corner | Headroom (mV) | Decision to ph2 (ns) | Phase I to ph2 (ns) | Trip margin (mV) | det_st margin (mV) | Unsplit |
|---|---|---|---|---|---|---|
| ss | 114 to 145 | 21.1 to 24.6 | 51.5 to 55.5 | 138 to 159 | 99 to 126 | 0 |
| sf | 94 to 123 | 23.5 to 27.0 | 54.7 to 58.9 | 170 to 176 | 56 to 86 | 0 |
| tt | 180 to 214 | 14.9 to 15.9 | 29.3 to 30.8 | 410 to 417 | 133 to 168 | 0 |
| ff | 337 to 384 | 9.0 to 9.4 | 17.5 to 18.5 | 498 to 512 | 276 to 327 | 0 |
| fs | 364 to 403 | 10.2 to 10.6 | 18.6 to 19.4 | 587 to 596 | 316 to 358 | 0 |

The table below summarises the mismatch samples of doc/tables/detector_mismatch.md (powerup, 30 samples at each corner, extracted tk_core), which benches/detector_table.py writes.

| Figure | ss | sf | tt |
|---|---|---|---|
| Headroom, VDDA minus vrep at ph2 (mV) | 114.5 to 144.9 | 94.4 to 123.1 | 179.3 to 214.0 |
| Decision to ph2 (ns) | 19.2 to 27.9 | 21.3 to 29.0 | 14.3 to 16.3 |
| Decision voltage (V) | 1.186 to 1.448 | 1.237 to 1.433 | 1.124 to 1.249 |
| vrep at the det_lo trip (V) | 1.475 to 1.505 | 1.496 to 1.524 | 1.585 to 1.620 |
| Trip margin, det_lo trip minus decision voltage (mV) | 45.2 to 315.0 | 74.1 to 283.2 | 347.1 to 475.7 |
| det_st margin (mV) | 93.0 to 138.4 | 56.1 to 116.3 | 132.6 to 187.2 |
| Replica cells unsplit at ph2 | 0 | 0 | 0 |
| Samples met | 30 of 30 | 30 of 30 | 30 of 30 |

Every sample met every bound at ss, sf and tt. vrep at the det_lo trip spans 1.475 to 1.505 V at ss (30 mV) and 1.496 to 1.524 V at sf (28 mV), against about 70 mV at ss over 30 samples with the former tk_det_lo on the schematic and 54 mV over 8 samples on the extracted core. The least trip margin is 45.2 mV at ss and 74.1 mV at sf, the least headroom 114.5 mV at ss and 94.4 mV at sf, and decision to ph2 takes at most 29.0 ns. tk_det_st still trips at least 56.1 mV above tk_det_lo.

The row bench at ss on the extracted core (`signoff sim signoff/tyrkey.toml row --corner ss --samples 2`) gives a cycle of 200.0 and 210.0 ns (210 to 230 ns with the former tk_det_lo), phase I to ph2 of 42.1 and 46.2 ns (51.6 to 57.4 ns before), ph2 to wl of 22.3 and 25.4 ns (24 to 35 ns before), in_order 1, no unsplit replica cell and 264.8 and 269.6 fJ a bit.

## 5. Failures met

A level-shifted inverter (input nfet with a pfet diode under its source) never tripped. Its output node cannot fall below the |Vgs| of the pfet diode, about 0.8 V, which is above the threshold of the next inverter. The detector was rebuilt as a copy of a cell half fed from the replica supply, mirrored against a pfet reference gated by the half cell's nfet node.

A characterisation stack with the nfet on top read about 0.11 V high against the real plateau. The nfet's source sat at the pfet diode voltage, so body effect raised its threshold. The half cell is now characterised as a pfet diode over an nfet diode, as in the cell.

The reference pfet of the half-cell detector at a length of 8 um or more put about 28 fF of gate on the half-cell node. Its gate-drain capacitance coupled the phase I ramp into the sense node, which rose 0.25 V above VDDA and delayed the trip.

A current-limited Schmitt trigger for tk_det_st tripped during the ss plateau. Near VDDA its pfet stack is almost off, so the trigger node drifts low on nfet subthreshold current while the input sits still.

The half-cell detector tripped 13 mV under VDDA at ss and crept for about 80 ns, because its reference fell with VDDA - Vtn - Vtp rather than following VDDA. It was replaced by the VDDA comparison of section 3.

In the first VDDA comparison, xpb had its well on the replica supply. Its gate-to-well capacitance lifted g above VDDA as vrep rose, xpb stayed off, and the detector never tripped. The well is now on VDDA.

A self-biased version (the mirror fed back into the reference) had no current to start from. Grown from leakage at a loop gain just above one, it took microseconds to trip. A long PMOS now sets the bias.

The bias was first switched by the long PMOS itself, and later by a short switch on its source side. Either way, when idle fell, charge from the long device's channel pulled nm to -0.45 V, and the bias took about 40 ns to recover. The short switch now sits on the drain side of the long device.

With g left to settle from near VDDA, 40 fF of gate on g took about 50 ns to come down on the bias current, so the trip was late. g is now held at ground in reset and released by idle, so the reference diode pulls it up quickly. Holding g at ground with the reference diode still on VDDA drew about 20 uA a detector in reset, which showed in the in-rush bench as a 97 uA peak. xpsw now opens the reference diode in reset.

The output inverters were first at minimum size. The first one sees a slow sense edge, and its crowbar at the trip reached 66 uA, above the phase I peak of the in-rush bench. Both inverters are now long.

A long xnb (0.42/16 um) put 60 fF on the mirror gate, which then settled over 40 ns after enable and left the sense node floating near 0.4 V. xnb is now 0.42/8 um in tk_det_lo and 0.42/4 um in tk_det_st.

The tk_det_lo trip lagged the replica's ramp by 50 to 80 mV at ss, and its headroom fell to 38 mV over 30 samples. Raising k m from 32 to 64 or 128 with a narrower xpa moved the trip only 5 to 25 mV, because the detectors' own sense-leg current (0.3 to 0.9 uA at ss, read through a 0 V source in series with xpb) stalled vrep about 50 mV under VDDA, just where the detector sat. k m is now 128 with xnb at an eighth of the reference, and xpa is lengthened to 2 um instead of narrowed, for matching.

Doubling tk_det_lo's bias (xpbs 0.42/8 um, or xna 1.68/2 um) cut the lag and gave 145 to 170 mV of headroom at ss, but the trip fell to 1.44 to 1.47 V, within 30 mV of the highest decision voltage of the mismatch table. The bias stays at 0.42/16 um.

tk_det_st tripped 3 to 17 mV under VDDA, where vrep creeps even after phase II, and took 30 ns from ph2 to wl_en at ss. Its reference leg is doubled (k m 16), which gives 11 to 16 ns at ss.

The re-arm through idle relied on the weak xpi alone. Idle rose about 6 ns after vrep fell at ss without wiring, with xnr fighting the keeper xpk meanwhile, and extra capacitance on idle slows it in proportion. The xpr1 and xpr2 stack now pulls idle up only while the detector is tripped and vrep is low.

A minimum-length keeper xpk (0.42/0.15 um, to regenerate sooner) was as strong as xnr, so a detector that started tripped could not be cleared in reset, and tk_det_st came out of the operating point latched high. xpk stays at 0.42/1 um.

A current-mirror comparator was tried for tk_det_lo: xpb into an NMOS diode, mirrored sixteen times against a PMOS copy of the reference on VDDA, with a latch on the output. Its trip no longer depends on g having settled, but the diode node starts from 0 V in reset and must charge to its Vgs (about 0.7 V at ss) on tens of nanoamperes, so phase I to ph2 took 55 ns at ss without wiring and 87 ns with the pessimistic wiring. It was dropped.

Doubling tk_det_st's bias (its two long PMOS devices at 0.42/8 um) with a minimum-length xn1, and a PMOS on outb gated by vrep in both detectors, let tk_det_st trip under the pessimistic wiring at ss and sf, but only 180 ns after ph2. It was not kept.

The former tk_det_lo (xpa 0.84/2 um, with xnfb) on the extracted core missed decision_to_ph2 at ss: 31.2 to 41.4 ns over 8 samples (powerup, ss, 8 samples, extracted tk_core), with phase I to ph2 at 65 to 70 ns. vrep stalled 55 to 70 mV under VDDA on the detectors' own load, det_lo tripped 20 to 30 ns later, and as it tripped xnfb pulled g down, so xpb drew from vrep and sagged it by 40 to 80 mV. vrep at the trip then spread from 1.477 to 1.531 V, though its peak before the trip spread only from 1.552 to 1.565 V in the five samples read. The sag, not the comparator's threshold, set most of the spread. xnfb is now left out of tk_det_lo.

The trials below were run on a scratch copy of a powerup run folder with the extracted netlist edited, at seeds 1 to 8, so that each sample can be compared with the same sample of the former sizes while the device count is unchanged. Figures are vrep at the det_lo trip unless stated.

xpa at 1.68/4 um (four times the area, same ratio) with the mirror and xnfb unchanged cut phase I to ph2 to 60 to 64 ns and decision_to_ph2 to 34.6 ns at most at ss, but the trip still spread from 1.480 to 1.524 V at ss and from 1.414 to 1.515 V at sf, with a trip margin down to 40.2 mV at sf. The sag through xnfb was untouched. Only the larger xpa was kept.

A larger mirror (xnm 0.84/4 um and xna 1.68/4 um, same ratios) added about 60 fF of gate on nm, which then settled so slowly that phase I to ph2 took 86 to 87 ns at ss and decision_to_ph2 53 to 59 ns, and in one sample det_st tripped 11 mV under det_lo. It was dropped.

xnfb at 0.84/0.3 um, for four times its area, turned on at a lower sense voltage. Regeneration started earlier and the sag grew, to a trip of 1.416 to 1.437 V at sf and a trip margin of -0.8 mV in one sample at ss. It was dropped, and the trial led to leaving xnfb out.

Without xnfb and with xpa at 1.68/4 um (k m 128), the sag was gone and the trip sat at 1.539 to 1.555 V over two samples at each of ss and sf, but the headroom fell to 62 to 78 mV and decision_to_ph2 rose to 39.5 ns at sf. The ratio was raised by lengthening xpa to 6 um and then 7 um at 1.26 um wide (k m 299), which lowered the trip by about 20 mV and gave 72 to 92 mV of headroom and 27 to 32 ns from decision to ph2 in the same samples.

## 6. Open items

tk_det_lo now meets the trip margin, the headroom and the time from decision to ph2 in 30 of 30 samples at ss, 30 of 30 samples at sf, 30 of 30 samples at tt on the extracted core (section 4.2). Its trip spread is 30 mV at ss and 28 mV at sf, inside the window of about 60 mV. The least margins (trip margin at ss, headroom at sf) are a few tens of millivolts.

tk_det_lo's static threshold does not lie in that window at ss and sf. The hyst bench (section 4, schematic, no mismatch) puts its rising threshold at 1.361 V at ss and 1.397 V at sf, under the highest decision voltages of the mismatch table (1.448 V at ss, 1.433 V at sf) and under the ss plateau of section 1. In the powerup runs (mismatch table, extracted core) it trips at 1.474 to 1.505 V at ss and 1.496 to 1.524 V at sf, 110 to 140 mV above its static threshold: its bias starts only once vrep lifts idle, and its sense node then takes time to charge. The trip lands in the window through that delay, not through its threshold, so a replica that held its plateau longer than the detector's response would let ph2 latch on undecided cells. No such sample appeared in the 90 of the mismatch table or in the crossings, but the margin is a race. A threshold in the window needs a much smaller k m, and a threshold nearer VDDA met the stall of vrep under the detectors' load described in section 3; this is left open (README, section 3).

tk_det_st does not trip at ss and sf with the pessimistic wiring of section 4.1, and tk_det_lo slows by about 20 ns there. Both detectors carry only a few hundred nanoamperes into a sense node that the couplings to g and outb load two or three times over, and the sense-leg current cannot grow much because it comes from vrep, which phase I feeds with about 1 uA near VDDA at ss. A robust detector needs its high-swing node driven from VDDA, for example an output stage whose current is set by the reference rather than by vrep, with the node that vrep drives kept small and with little swing, and its layout must keep outb and g away from the sense node. outb would also rise sooner in reset with a PMOS from VDDA gated by vrep, which is off near every trip point.

## 7. Extracted core in the macro

With tk_core's layout key in signoff/tyrkey.toml and the former detectors, the row bench ran on the extracted core (capacitance only) with the replica, read path and drivers as schematic. At ss and sf, in both samples, ph2 latched 0.7 to 0.9 ns before phase I began, while the replica supply was still at 0 V, so the wordline opened on undecided cells. At tt, phase I to ph2 took 51 to 52 ns against 34 ns on the schematic, the replica supply sagged by about 0.15 V as det_lo tripped (xpb, sourced from vrep, turns fully on), and the row drew 380 fJ a bit with a 220 to 230 ns cycle. The extracted detectors carried 5 to 7 fF of wiring coupling between g, sense and outb, and the core drew a 44 uA pulse about 12 ns into reset as the detectors re-armed while idle rose slowly.

An early ph2 at p1 rise means det_lo was still high when p1 rose, which the slow re-arm explains. The re-arm stack of section 3 now clears both detectors within 9.3 ns of vrep falling at every corner even with the pessimistic wiring, and no early ph2 appeared in the second power-up of section 4.1. The sag and the slow trip at tt match the coupling mechanism of section 4.1, which the present detectors do not yet tolerate at ss and sf, so the drawn core must keep those couplings small until the detectors are made robust. With the present detectors the row bench ran on the extracted core at ss (section 4.2) in order, with no early ph2 and no unsplit replica cell in either sample. The whole macro on the extracted core reads all 256 cells with no error at tt in both samples, and its first and last rows at every corner (macro and macro_ends benches in the CI run of the README, section 1).
