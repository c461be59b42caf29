* ------------------------------------------------------------------------------
* reset.sp   Row 0 reset from resolved cells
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

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xmac vdda_array vdda_replica vdda_read vdd vss row0 row1 row2 row3 p1 pre_in wle
+ col0 col1 sae_in q0 q1 q2 q3 rdy tk_macro_metered

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* t_reset_ns runs from rst0 crossing vdd/2 upwards to the last moment any of
* the 32 storage nodes of row 0 is above 50 mV. split_min_mv shows that every
* cell had resolved before the reset.

.control
save vdd xmac.rst0 xmac.xarr.vddv0
+ xmac.xarr.xcore.xrow.x0.data  xmac.xarr.xcore.xrow.x0.datan  xmac.xarr.xcore.xrow.x1.data  xmac.xarr.xcore.xrow.x1.datan
+ xmac.xarr.xcore.xrow.x2.data  xmac.xarr.xcore.xrow.x2.datan  xmac.xarr.xcore.xrow.x3.data  xmac.xarr.xcore.xrow.x3.datan
+ xmac.xarr.xcore.xrow.x4.data  xmac.xarr.xcore.xrow.x4.datan  xmac.xarr.xcore.xrow.x5.data  xmac.xarr.xcore.xrow.x5.datan
+ xmac.xarr.xcore.xrow.x6.data  xmac.xarr.xcore.xrow.x6.datan  xmac.xarr.xcore.xrow.x7.data  xmac.xarr.xcore.xrow.x7.datan
+ xmac.xarr.xcore.xrow.x8.data  xmac.xarr.xcore.xrow.x8.datan  xmac.xarr.xcore.xrow.x9.data  xmac.xarr.xcore.xrow.x9.datan
+ xmac.xarr.xcore.xrow.x10.data xmac.xarr.xcore.xrow.x10.datan xmac.xarr.xcore.xrow.x11.data xmac.xarr.xcore.xrow.x11.datan
+ xmac.xarr.xcore.xrow.x12.data xmac.xarr.xcore.xrow.x12.datan xmac.xarr.xcore.xrow.x13.data xmac.xarr.xcore.xrow.x13.datan
+ xmac.xarr.xcore.xrow.x14.data xmac.xarr.xcore.xrow.x14.datan xmac.xarr.xcore.xrow.x15.data xmac.xarr.xcore.xrow.x15.datan
tran 1n 200n

let half = v(vdd)[0] / 2
meas tran t_rst when v(xmac.rst0)=$&half rise=1
meas tran vddv_resolved find v(xmac.xarr.vddv0) at=149n

* last moment above 50 mV, storage node by storage node
let t_last = 0
let split_min = 10
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let above = (v(xmac.xarr.xcore.xrow.x{$cell}.data) gt 0.05) or (v(xmac.xarr.xcore.xrow.x{$cell}.datan) gt 0.05)
  let after = time gt t_rst
  let t_cell = vecmax(time * above * after)
  if t_cell gt t_last
    let t_last = t_cell
  end
  meas tran high find v(xmac.xarr.xcore.xrow.x{$cell}.data) at=149n
  meas tran low find v(xmac.xarr.xcore.xrow.x{$cell}.datan) at=149n
  if abs(high - low) lt split_min
    let split_min = abs(high - low)
  end
end

let t_reset_ns = (t_last - t_rst) * 1e9
echo "t_reset_ns = $&t_reset_ns"
let split_min_mv = split_min * 1e3
echo "vddv_resolved = $&vddv_resolved"
echo "split_min_mv = $&split_min_mv"
.endc

.end
