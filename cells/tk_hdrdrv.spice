* ------------------------------------------------------------------------------
* tk_hdrdrv.spice   Break-before-make drive of one row header
* ------------------------------------------------------------------------------

.subckt tk_hdrdrv vdd vss selb ph2 supn1 supn2 rst

* rst falls first, and go1 senses it low before supn1 falls. supn1 and supn2
* must both read high at the and3 before rst rises again. supn2 is pulled down
* through a long-channel foot (no kit cell limits its slew) and pulled up by
* the kit PMOS.
xrst   selb supn1 supn2          vss vss vdd vdd rst    sky130_fd_sc_hd__and3_1   $ 32 reset gates and 56 um; reset lasts three cycles
xgo1   rst selb                  vss vss vdd vdd go1    sky130_fd_sc_hd__nor2_1
xsupn1 go1                       vss vss vdd vdd supn1  sky130_fd_sc_hd__inv_2    $ fast rise for break-before-make
xgo2   go1 ph2                   vss vss vdd vdd go2    sky130_fd_sc_hd__and2_1
xsupn2 go2                       foot vss vdd vdd supn2 sky130_fd_sc_hd__inv_2    $ fast rise; fall set by the foot
xfoot  foot vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, supn2 falls over about 1.3 ns at tt

.ends tk_hdrdrv
