* ------------------------------------------------------------------------------
* leak.sp   Idle leakage of the analog macro
* ------------------------------------------------------------------------------

.include cells/tk_array.spice
.include cells/tk_readpath.spice
.include benches/tk_macro_metered.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd      vdd          0  {vdd}
vss      vss          0  0
varray   vdda_array   0  {vdda}
vreplica vdda_replica 0  {vdda}
vread    vdda_read    0  {vdda}

* ------------------------------------------------------------------------------
* Idle inputs through std-cell buffers
* ------------------------------------------------------------------------------
* Every row gated and in reset, precharge off (pre_in high), sense off.

xbp1  vss vss vss vdd vdd p1     sky130_fd_sc_hd__buf_2
xbpre vdd vss vss vdd vdd pre_in sky130_fd_sc_hd__buf_2
xbwle vss vss vss vdd vdd wle    sky130_fd_sc_hd__buf_2
xbr0  vss vss vss vdd vdd row0   sky130_fd_sc_hd__buf_2
xbr1  vss vss vss vdd vdd row1   sky130_fd_sc_hd__buf_2
xbr2  vss vss vss vdd vdd row2   sky130_fd_sc_hd__buf_2
xbr3  vss vss vss vdd vdd row3   sky130_fd_sc_hd__buf_2
xbc0  vss vss vss vdd vdd col0   sky130_fd_sc_hd__buf_2
xbc1  vss vss vss vdd vdd col1   sky130_fd_sc_hd__buf_2
xbsae vss vss vss vdd vdd sae_in sky130_fd_sc_hd__buf_2
xbcen vss vss vss vdd vdd col_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xmac vdda_array vdda_replica vdda_read vdd vss row0 row1 row2 row3 p1 pre_in wle
+ col0 col1 col_en sae_in q0 q1 q2 q3 rdy tk_macro_metered

* The idle bit lines have long since drained through the gated array, so the
* run starts them there instead of waiting milliseconds for it.
.ic v(xmac.bl0)=0  v(xmac.blb0)=0  v(xmac.bl1)=0  v(xmac.blb1)=0  v(xmac.bl2)=0  v(xmac.blb2)=0
.ic v(xmac.bl3)=0  v(xmac.blb3)=0  v(xmac.bl4)=0  v(xmac.blb4)=0  v(xmac.bl5)=0  v(xmac.blb5)=0
.ic v(xmac.bl6)=0  v(xmac.blb6)=0  v(xmac.bl7)=0  v(xmac.blb7)=0  v(xmac.bl8)=0  v(xmac.blb8)=0
.ic v(xmac.bl9)=0  v(xmac.blb9)=0  v(xmac.bl10)=0 v(xmac.blb10)=0 v(xmac.bl11)=0 v(xmac.blb11)=0
.ic v(xmac.bl12)=0 v(xmac.blb12)=0 v(xmac.bl13)=0 v(xmac.blb13)=0 v(xmac.bl14)=0 v(xmac.blb14)=0
.ic v(xmac.bl15)=0 v(xmac.blb15)=0

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* benches/meas_leak.py averages the currents over the last microsecond of a
* 2 us transient.

.control
save vdd i(varray) i(vreplica) i(vread) i(vdd) xmac.bl0 xmac.xarr.vddv0 xmac.vrep
tran 1n 2u

* waveforms for benches/meas_leak.py
let i_array = i(varray)
let i_replica = i(vreplica)
let i_read = i(vread)
let i_logic = i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt vdd i_array i_replica i_read i_logic
.endc

.end
