* ------------------------------------------------------------------------------
* tk_det_lo.spice   Decision detector that starts phase II
* ------------------------------------------------------------------------------

.subckt tk_det_lo vdda vss in out

* half cell at its metastable point, fed from the replica supply
xcut   top    out    in     in     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ cuts the half cell once tripped
xpa    mid    mid    top    in     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cell pull-up copy
xna    mid    mid    vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ cell pulldown copy

* comparison of the mirrored cell current with the reference
xnm    sense  mid    vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ mirror, equal to the copy
xpe    ref    out    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cuts the reference once tripped, long to weaken it
xps    sense  mid    ref    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ reference, falls with the headroom vdda - Vtn - Vtp

* hold and re-arm
xnk    sense  out    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, loses to the re-arm device
xpr    sense  in     vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ re-arms while the replica is in reset

* output inverter
xpo    out    sense  vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ fast edge, sense snaps so crowbar is brief
xno    out    sense  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ fast edge, sense snaps so crowbar is brief

.ends tk_det_lo
