* ------------------------------------------------------------------------------
* tk_precharge.spice   Bit-line precharge of one column
* ------------------------------------------------------------------------------

.subckt tk_precharge vdda bl blb pre_n

* Reset lasts three cycles, so minimum width restores a fully discharged line
* with room, and no equaliser is needed because both lines end at vdda.
xpbl  bl  pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ l=0.25 cuts idle off-current about 70x, less gate than 0.35
xpblb blb pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpbl

.ends tk_precharge
