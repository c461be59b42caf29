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

.ends tk_replica
