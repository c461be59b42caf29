* ------------------------------------------------------------------------------
* tk_colmux.spice   4:1 column multiplexer with dl restore
* ------------------------------------------------------------------------------

.subckt tk_colmux vdda bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel_n0 sel_n1 sel_n2 sel_n3 pre_n dl dlb

* pass gates, bodies at vdda
xpbl0  bl0  sel_n0 dl  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum; shares a bit line onto dl in about 0.3 ns
xpblb0 blb0 sel_n0 dlb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpbl0
xpbl1  bl1  sel_n1 dl  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpbl0
xpblb1 blb1 sel_n1 dlb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpbl0
xpbl2  bl2  sel_n2 dl  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpbl0
xpblb2 blb2 sel_n2 dlb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpbl0
xpbl3  bl3  sel_n3 dl  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpbl0
xpblb3 blb3 sel_n3 dlb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpbl0

* dl restore with the bit lines, once an evaluation
* dl is not precharged between reads. The next column's share still splits it
* widely, and these two keep dl on a DC path to vdda while every select is off.
xpdl   dl   pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum; reset lasts three cycles
xpdlb  dlb  pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpdl

.ends tk_colmux
