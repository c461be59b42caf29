* ------------------------------------------------------------------------------
* tk_det_st.spice   Schmitt trigger on the replica supply
* ------------------------------------------------------------------------------

.subckt tk_det_st vdda vss in out

* pull-up stack with feedback
xp1    top    in     vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small input load
xp2    trig   in     top    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small input load
xp3    top    trig   vss    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ feedback, sets the falling threshold

* pull-down stack with feedback
xn2    trig   in     bot    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small input load
xn1    bot    in     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak so the rising threshold sits high
xn3    bot    trig   vdda   vss    sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong feedback lifts the rising threshold

* output inverter
xpo    out    trig   vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long to limit crowbar
xno    out    trig   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long to limit crowbar

.ends tk_det_st
