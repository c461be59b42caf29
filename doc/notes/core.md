# Design notes: power-up core

These notes cover tk_cell, tk_header, tk_row, tk_replica, tk_core, tk_det_lo and tk_det_st. Every figure is from the schematic with estimated wire loads.

## 1. Replica plateau

The replica's vddv stops rising where the crowbar current of its sixteen cells equals the phase I current. A cell half at its metastable point is a pfet diode over an nfet diode with no body effect, and its current matches the plateau at every corner checked. The plateau is 1.28 V at tt, 1.437 V at ss (phase I at 3.2 uA, in triode) and 1.07 V at ff. At ss only 80 mV is left between the plateau and the trip of tk_det_st, so tk_det_lo has a narrow window there.

## 2. Failures met

A level-shifted inverter (input nfet with a pfet diode under its source) never tripped. Its output node cannot fall below the |Vgs| of the pfet diode, about 0.8 V, which is above the threshold of the next inverter. The detector was rebuilt as a copy of a cell half fed from the replica supply, mirrored against a pfet reference gated by the half cell's nfet node.

A characterisation stack with the nfet on top read about 0.11 V high against the real plateau. The nfet's source sat at the pfet diode voltage, so body effect raised its threshold. The half cell is now characterised as a pfet diode over an nfet diode, as in the cell.

The reference pfet of tk_det_lo at a length of 8 um or more put about 28 fF of gate on the half-cell node. Its gate-drain capacitance coupled the phase I ramp into the sense node, which rose 0.25 V above VDDA and delayed the trip. The long device was moved to the series enable, whose gate is static before the trip. Devices longer than 8 um also gave a sense node above VDDA on a slow ramp, so they are not used.

The re-arm pfet of tk_det_lo at 0.42/2 lost to its 0.42/8 keeper at ss, and the detector started in the tripped state. The re-arm device is now 0.42/0.5.

A current-limited Schmitt trigger for tk_det_st tripped during the ss plateau. Near VDDA its pfet stack is almost off, so the trigger node drifts low on nfet subthreshold current while the input sits still. The six-device Schmitt trigger with a weak long input nfet is used instead.

## 3. Open items

With 2 mismatch samples, tk_det_lo trips at 1.60 to 1.61 V at ss and 1.61 to 1.62 V at sf, above VDDA - 0.1 V (1.52 V). tk_det_st trips first at tt, ss and sf (1.39 to 1.58 V). At ss and sf that is on the plateau, at 0.86 to 0.90 VDDA, before the replica has decided. At ff and fs tk_det_lo trips first, but high (1.62 to 1.65 V). The pfet reference still does not fall fast enough from tt to ss, and the output of tk_det_lo moves slowly near its switching point at tt.
