* ------------------------------------------------------------------------------
* tk_row.spice      One array row of 16 cells and its header
* ------------------------------------------------------------------------------

.subckt tk_row vdda vss supn1 supn2 rst wl vddv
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

* estimated wire load, 3.5 um x 4 um cell at 0.2 fF/um
cwl   wl   vss 11.2f   $ estimated wire load, 56 um along the row
crst  rst  vss 11.2f   $ estimated wire load, 56 um along the row
cvddv vddv vss 11.2f   $ estimated wire load, 56 um along the row
cbl0   bl0   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb0  blb0  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl1   bl1   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb1  blb1  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl2   bl2   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb2  blb2  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl3   bl3   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb3  blb3  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl4   bl4   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb4  blb4  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl5   bl5   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb5  blb5  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl6   bl6   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb6  blb6  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl7   bl7   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb7  blb7  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl8   bl8   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb8  blb8  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl9   bl9   vss 0.8f   $ estimated wire load, 4 um down the cell
cblb9  blb9  vss 0.8f   $ estimated wire load, 4 um down the cell
cbl10  bl10  vss 0.8f   $ estimated wire load, 4 um down the cell
cblb10 blb10 vss 0.8f   $ estimated wire load, 4 um down the cell
cbl11  bl11  vss 0.8f   $ estimated wire load, 4 um down the cell
cblb11 blb11 vss 0.8f   $ estimated wire load, 4 um down the cell
cbl12  bl12  vss 0.8f   $ estimated wire load, 4 um down the cell
cblb12 blb12 vss 0.8f   $ estimated wire load, 4 um down the cell
cbl13  bl13  vss 0.8f   $ estimated wire load, 4 um down the cell
cblb13 blb13 vss 0.8f   $ estimated wire load, 4 um down the cell
cbl14  bl14  vss 0.8f   $ estimated wire load, 4 um down the cell
cblb14 blb14 vss 0.8f   $ estimated wire load, 4 um down the cell
cbl15  bl15  vss 0.8f   $ estimated wire load, 4 um down the cell
cblb15 blb15 vss 0.8f   $ estimated wire load, 4 um down the cell

.ends tk_row
