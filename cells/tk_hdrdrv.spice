* ------------------------------------------------------------------------------
* tk_hdrdrv.spice   Break-before-make drive of one row header
* ------------------------------------------------------------------------------

.subckt tk_hdrdrv vdd vss selb ph2 supn1 supn2 rst

* rst falls first, and go1 senses it low before supn1 falls. supn1 and supn2
* must both read high at the and3 before rst rises again.
xrst   selb supn1 supn2          vss vss vdd vdd rst    sky130_fd_sc_hd__and3_1   $ 32 reset gates and 56 um; reset lasts three cycles
xgo1   rst selb                  vss vss vdd vdd go1    sky130_fd_sc_hd__nor2_1
xgo2   go1 ph2                   vss vss vdd vdd go2    sky130_fd_sc_hd__and2_1

* Each header gate falls on the current of a long pull-down, with no inner
* node to share its charge with, so the header device's gate charge is drawn
* over a few hundred picoseconds rather than tens. The pull-down's channel
* forms on a fast go edge and pushes part of its charge into its drain. The
* cascode turns off while that lifts x, so the gate overshoots vdd by about
* 0.1 V at most and pushes little current back into VDDA.

* phase I gate
xpu1   supn1 go1 vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum; fast rise for break-before-make
xcas1  supn1 vdd x1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, to add little charge of its own
xpd1   x1    go1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ supn1 falls over about 0.2 ns at tt

* phase II gate
xpu2   supn2 go2 vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum; fast rise for break-before-make
xcas2  supn2 vdd x2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, to add little charge of its own
xpd2   x2    go2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ supn2 falls over about 0.2 ns at tt

.ends tk_hdrdrv
