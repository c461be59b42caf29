* ------------------------------------------------------------------------------
* tk_colmux.spice   4:1 PMOS column multiplexer for one sense amplifier
* ------------------------------------------------------------------------------

.subckt tk_colmux vdda bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel_n0 sel_n1 sel_n2 sel_n3 dl dlb

* pass gates, bodies at vdda
xpbl0  bl0  sel_n0 dl  vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ settles dl in well under 1 ns
xpblb0 blb0 sel_n0 dlb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as xpbl0
xpbl1  bl1  sel_n1 dl  vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as xpbl0
xpblb1 blb1 sel_n1 dlb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as xpbl0
xpbl2  bl2  sel_n2 dl  vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as xpbl0
xpblb2 blb2 sel_n2 dlb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as xpbl0
xpbl3  bl3  sel_n3 dl  vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as xpbl0
xpblb3 blb3 sel_n3 dlb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as xpbl0

.ends tk_colmux
