* ------------------------------------------------------------------------------
* tk_replica.spice  Replica row that times the power-up
* ------------------------------------------------------------------------------

.subckt tk_replica vdda vss supn1 supn2 rst vrep

* cells, wordline low and bit lines high as in an idle array row
x0   vrep vss vdda vdda vss rst tk_cell
x1   vrep vss vdda vdda vss rst tk_cell
x2   vrep vss vdda vdda vss rst tk_cell
x3   vrep vss vdda vdda vss rst tk_cell
x4   vrep vss vdda vdda vss rst tk_cell
x5   vrep vss vdda vdda vss rst tk_cell
x6   vrep vss vdda vdda vss rst tk_cell
x7   vrep vss vdda vdda vss rst tk_cell
x8   vrep vss vdda vdda vss rst tk_cell
x9   vrep vss vdda vdda vss rst tk_cell
x10  vrep vss vdda vdda vss rst tk_cell
x11  vrep vss vdda vdda vss rst tk_cell
x12  vrep vss vdda vdda vss rst tk_cell
x13  vrep vss vdda vdda vss rst tk_cell
x14  vrep vss vdda vdda vss rst tk_cell
x15  vrep vss vdda vdda vss rst tk_cell

* header
xhdr vdda vrep supn1 supn2 rst vss tk_header

* estimated wire load, 3.5 um x 4 um cell at 0.2 fF/um, and the replica
* supply's run across the array to the detectors in row 0
crst  rst  vss 11.2f   $ estimated wire load, 56 um along the row
cvrep vrep vss 22.4f   $ estimated wire load, 56 um along the row and 56 um to row 0

.ends tk_replica
