* ------------------------------------------------------------------------------
* tk_core.spice     Row 0 with the replica detectors
* ------------------------------------------------------------------------------

.subckt tk_core vdda vss supn1 supn2 rst wl vddv vrep det_lo det_st
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15

* row
xrow vdda vss supn1 supn2 rst wl vddv
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 tk_row

* detectors
xlo vdda vss vrep det_lo tk_det_lo
xst vdda vss vrep det_st tk_det_st

* estimated wire load, replica supply run across the row, 56 um
cvrep vrep vss 11.2f

.ends tk_core
