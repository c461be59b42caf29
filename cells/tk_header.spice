* ------------------------------------------------------------------------------
* tk_header.spice   Two-phase row header with discharge
* ------------------------------------------------------------------------------

.subckt tk_header vdda vddv supn1 supn2 rst vss

* phase I
xp1    vddv   supn1  vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrow and long, feeds the replica plateau at ss

* phase II
xp2    vddv   supn2  vdda   vdda   sky130_fd_pr__pfet_01v8 w=1.68 l=0.3  ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ wide for the in-rush reference, above minimum length for leakage

* discharge
xn0    vddv   rst    vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears vddv within 2 ns at ss

.ends tk_header
