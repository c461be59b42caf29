* ------------------------------------------------------------------------------
* tk_precharge.spice   Bit-line precharge and equaliser
* ------------------------------------------------------------------------------

.subckt tk_precharge vdda bl blb pre_n

* precharge
xpbl  bl  pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 25 fF in about 3 ns at ss; l=0.35 cuts off-current about 500x from minimum
xpblb blb pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as xpbl

* equaliser
xpeq  bl  pre_n blb  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ shares the high line into the low one, long for leakage

.ends tk_precharge
