* ------------------------------------------------------------------------------
* reset.sp   Row 0 reset from resolved cells
* ------------------------------------------------------------------------------

* Rows 1 to 15 stay in reset throughout, so they are held in their idle form
* (access devices, header and wire loads), checked against the whole array in
* doc/tables/idle_rows.md.
.include benches/tk_array_idle.spice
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
* Control inputs through std-cell buffers
* ------------------------------------------------------------------------------
* Row 0 powers up at 20 ns, the wordline opens, and p1 falls at 150 ns.

vp1   p1_src   0  pwl(0 0 20n 0 20.1n {vdd} 150n {vdd} 150.1n 0)
vpre  pre_src  0  pwl(0 0 19n 0 19.1n {vdd} 150n {vdd} 150.1n 0)
vwle  wle_src  0  pwl(0 0 20n 0 20.1n {vdd} 150n {vdd} 150.1n 0)

xbp1  p1_src  vss vss vdd vdd p1     sky130_fd_sc_hd__buf_2
xbpre pre_src vss vss vdd vdd pre_in sky130_fd_sc_hd__buf_2
xbwle wle_src vss vss vdd vdd wle    sky130_fd_sc_hd__buf_2
xbr0  vss     vss vss vdd vdd row0   sky130_fd_sc_hd__buf_2
xbr1  vss     vss vss vdd vdd row1   sky130_fd_sc_hd__buf_2
xbr2  vss     vss vss vdd vdd row2   sky130_fd_sc_hd__buf_2
xbr3  vss     vss vss vdd vdd row3   sky130_fd_sc_hd__buf_2
xbc0  vss     vss vss vdd vdd col0   sky130_fd_sc_hd__buf_2
xbc1  vss     vss vss vdd vdd col1   sky130_fd_sc_hd__buf_2
xbsae vss     vss vss vdd vdd sae_in sky130_fd_sc_hd__buf_2
xbcen vss     vss vss vdd vdd col_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xmac vdda_array vdda_replica vdda_read vdd vss row0 row1 row2 row3 p1 pre_in wle
+ col0 col1 col_en sae_in q0 q1 q2 q3 rdy tk_macro_metered

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* benches/meas_reset.py takes t_reset_ns from rst0 crossing vdd/2 upwards to
* the last moment any of the 32 storage nodes of row 0 is above 50 mV, and
* split_min_mv, which shows that every cell had resolved before the reset.

.control
save vdd xmac.rst0 xmac.xarr.vddv0
+ xmac.xarr.xcore.x0_data  xmac.xarr.xcore.x0_datan  xmac.xarr.xcore.x1_data  xmac.xarr.xcore.x1_datan
+ xmac.xarr.xcore.x2_data  xmac.xarr.xcore.x2_datan  xmac.xarr.xcore.x3_data  xmac.xarr.xcore.x3_datan
+ xmac.xarr.xcore.x4_data  xmac.xarr.xcore.x4_datan  xmac.xarr.xcore.x5_data  xmac.xarr.xcore.x5_datan
+ xmac.xarr.xcore.x6_data  xmac.xarr.xcore.x6_datan  xmac.xarr.xcore.x7_data  xmac.xarr.xcore.x7_datan
+ xmac.xarr.xcore.x8_data  xmac.xarr.xcore.x8_datan  xmac.xarr.xcore.x9_data  xmac.xarr.xcore.x9_datan
+ xmac.xarr.xcore.x10_data xmac.xarr.xcore.x10_datan xmac.xarr.xcore.x11_data xmac.xarr.xcore.x11_datan
+ xmac.xarr.xcore.x12_data xmac.xarr.xcore.x12_datan xmac.xarr.xcore.x13_data xmac.xarr.xcore.x13_datan
+ xmac.xarr.xcore.x14_data xmac.xarr.xcore.x14_datan xmac.xarr.xcore.x15_data xmac.xarr.xcore.x15_datan
tran 1n 200n

* waveforms for benches/meas_reset.py
let rst = v(xmac.rst0)
let vddv = v(xmac.xarr.vddv0)
set names = "vdd rst vddv"
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let data{$cell} = v(xmac.xarr.xcore.x{$cell}_data)
  let datan{$cell} = v(xmac.xarr.xcore.x{$cell}_datan)
  set names = "$names data{$cell} datan{$cell}"
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt $names
.endc

.end
