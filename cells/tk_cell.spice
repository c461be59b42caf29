* ------------------------------------------------------------------------------
* tk_cell.spice   8T PUF cell with reset pulldowns
* ------------------------------------------------------------------------------

.subckt tk_cell vddv vss bl blb wl rst

* cross-coupled core, symmetric so only mismatch picks the state
xpm0 data  datan vddv vddv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum pull-up
xpm1 datan data  vddv vddv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum pull-up
xnm0 data  datan vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the access width for read stability
xnm1 datan data  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the access width for read stability

* access
xnm3 bl    wl    data  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum access
xnm4 blb   wl    datan vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum access

* reset pulldowns
xnm2 data  rst   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, clears data in reset
xnm5 datan rst   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, clears datan in reset

.ends tk_cell
