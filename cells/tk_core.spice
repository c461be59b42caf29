* ------------------------------------------------------------------------------
* tk_core.spice     Row 0 with the replica detectors
* ------------------------------------------------------------------------------
* This is the drawn block, so it carries no estimated wire loads.

.subckt tk_core vdda vss supn1 supn2 rst wl vddv vrep det_lo det_st
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15

* cells
x0   vddv vss bl0 blb0 wl rst tk_cell
x1   vddv vss bl1 blb1 wl rst tk_cell
x2   vddv vss bl2 blb2 wl rst tk_cell
x3   vddv vss bl3 blb3 wl rst tk_cell
x4   vddv vss bl4 blb4 wl rst tk_cell
x5   vddv vss bl5 blb5 wl rst tk_cell
x6   vddv vss bl6 blb6 wl rst tk_cell
x7   vddv vss bl7 blb7 wl rst tk_cell
x8   vddv vss bl8 blb8 wl rst tk_cell
x9   vddv vss bl9 blb9 wl rst tk_cell
x10  vddv vss bl10 blb10 wl rst tk_cell
x11  vddv vss bl11 blb11 wl rst tk_cell
x12  vddv vss bl12 blb12 wl rst tk_cell
x13  vddv vss bl13 blb13 wl rst tk_cell
x14  vddv vss bl14 blb14 wl rst tk_cell
x15  vddv vss bl15 blb15 wl rst tk_cell

* header
xhdr vdda vddv supn1 supn2 rst vss tk_header

* detectors
xlo  vdda vss vrep det_lo tk_det_lo
xst  vdda vss vrep det_st tk_det_st

.ends tk_core
