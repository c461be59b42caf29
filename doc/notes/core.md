# Design notes: power-up core

These notes cover tk_cell, tk_header, tk_hdrdrv, tk_row, tk_replica, tk_core, tk_det_lo and tk_det_st. Every figure is from the schematic with estimated wire loads, and names the bench, corner and samples that produced it.

## 1. Replica plateau

The replica's vddv stops rising where the crowbar current of its sixteen cells equals the phase I current. A cell half at its metastable point is a pfet diode over an nfet diode with no body effect, and its current matches the plateau at every corner checked. The plateau is 1.28 V at tt, 1.437 V at ss (phase I at 3.2 uA, in triode) and 1.07 V at ff. Once the last cell has split, the crowbar stops and phase I lifts vrep towards VDDA, so a detector that trips above the plateau can only trip after the replica has decided.

## 2. Header and its drive

Each header has a narrow phase I PMOS (0.42/1 um), a wide phase II PMOS (1.68/0.3 um) and a discharge NMOS (1/0.15 um). Phase II was doubled from 0.84 um. The supn2 foot in tk_hdrdrv stays at 0.42/4 um, so supn2 falls in about 1.3 ns at tt. Phase II alone now draws about 200 uA at tt, so the phase I peak at p1 rise (row and replica together) stays under 0.4 of it without a longer phase I device.

A supn2 foot of 0.84/4 um, scaled with phase II, made supn2 fall in 0.66 ns. The older figure of about 1.5 ns for the 0.42/4 um foot came from a 1 ns time step. With 0.42/8 um the fall was 2.45 ns and the reference dropped to 150 uA, so the foot stays at 0.42/4 um.

A phase I device of 0.42/2 um was tried first to cut its peak. It slowed the replica at ss so much that phase I to ph2 took 118 ns (powerup, ss, 1 sample), so phase I was returned to 0.42/1 um and the in-rush ratio is met by phase II alone.

## 3. Detectors

Both detectors compare the replica supply with VDDA. A reference PMOS diode (xpa) runs from VDDA at a bias current set by a long PMOS and an NMOS mirror. A wider copy (xpb) shares its gate and runs from the replica supply into a smaller mirror leg (xnb). The sense node rises once vrep comes within about nVt ln(k m) of VDDA, where k is the width ratio of xpb to xpa and m the current ratio of the reference leg to xnb. The trip therefore follows VDDA rather than the cells' thresholds, and the same circuit sits about 0.1 V under VDDA at every corner. Once the output rises, xcut removes every bias current and xpk holds the sense node, so the detector draws nothing between its trip and the next reset. While the replica is in reset, idle is high: it opens xpsw, holds g at ground, disables the bias and clears the sense node, and no current flows.

The two detectors differ in their ratios only, as the table below shows.

| Cell | xpb | xnb | k m | Bias master |
|---|---|---|---|---|
| tk_det_lo | 6.72/1 um | 0.42/4 um | 32 | 0.42/16 um |
| tk_det_st | 3.36/1 um | 0.42/4 um | 8 | two 0.42/16 um in series |

The trip under a real replica ramp lies 50 to 80 mV above the static trip at ss. The lag is set by the charge that xpb must put on the sense node at the rate at which vrep rises, so it shrinks only with more bias current or with a smaller sense node. Changing the ratios alone moves the static trip and the lag by the same amount.

## 4. Figures

The figures below are from the powerup bench (replica, tk_core with both detectors, tk_drivers) on the schematic. The decision is the moment the last replica cell's abs(Data - DataN) exceeds vrep/2.

The table below summarises the mismatch samples of doc/tables/detector_mismatch.md (powerup, 30 samples at each corner), which benches/detector_table.py writes. The decision voltage is the replica supply at the decision.

| Figure | ss | sf | tt |
|---|---|---|---|
| Headroom, VDDA minus vrep at ph2 (mV) | 38 to 105 | 51 to 150 | 87 to 195 |
| Samples with headroom of 60 mV or more | 14 of 30 | 27 of 30 | 30 of 30 |
| Decision to ph2 (ns) | 21 to 36 | 22 to 43 | 17 to 23 |
| Replica cells unsplit at ph2 | 0 | 0 | 0 |

One sf sample (11) takes 43.2 ns from decision to ph2, over the 40 ns project row, which the two CI samples meet. The table file gives the decision voltage and the det_st margin of every sample.

The wlgate bench drives det_st 20 ns before det_lo through the drivers with row 0 and the replica as loads. The wordline rises 1.2 ns (ff) to 2.4 ns (ss) after ph2 at every corner, and stays under 1.3 mV before ph2 (wlgate, all five corners, 1 sample).

The in-rush ratio is 0.29 to 0.32 at tt (inrush, tt, 2 samples). The two-phase peak (62 to 63 uA) falls in phase I, 31 to 32 ns before ph2. Phase II adds 38 to 42 uA, phase II alone draws 199 to 216 uA, and supn2 falls in 1.25 to 1.28 ns.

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

A long xnb (0.42/16 um) put 60 fF on the mirror gate, which then settled over 40 ns after enable and left the sense node floating near 0.4 V. xnb is now 0.42/4 um.

## 6. Open items

The headroom at ss and sf falls under 60 mV in part of the mismatch samples (section 4). The detector needs either more bias current, which costs energy at tt where it is not needed, or a sense node much smaller than the drain of xpb, for example a mirror of xpb's current into a small comparison node. The detectors' bias, estimated from the mirror ratios at about 2.5 uA for tk_det_lo and 1 uA for tk_det_st at tt while armed and not yet measured on its own, is a visible part of the energy per bit.

## 7. Extracted core in the macro

With tk_core's layout key in signoff/tyrkey.toml, the row bench ran on the extracted core (capacitance only) with the replica, read path and drivers as schematic. At ss and sf, in both samples, ph2 latched 0.7 to 0.9 ns before phase I began, while the replica supply was still at 0 V, so the wordline opened on undecided cells. At tt, phase I to ph2 took 51 to 52 ns against 34 ns on the schematic, the replica supply sagged by about 0.15 V as det_lo tripped (xpb, sourced from vrep, turns fully on), and the row drew 380 fJ a bit with a 220 to 230 ns cycle. The extracted detectors carry 5 to 7 fF of wiring coupling between g, sense and outb, which the schematic does not have, and the core draws a 44 uA pulse about 12 ns into reset as the detectors re-arm while idle rises slowly. The likely cause of the false trip is g's rise coupling into the sense node when idle releases it at p1 rise. The fix (for example a delayed release of xnr, and routing g apart from sense) is not made, so the macro benches simulate the schematic core with row 0's estimated wire loads in tk_array, and the case is listed in signoff/pending as tk_core_extracted_in_macro.
