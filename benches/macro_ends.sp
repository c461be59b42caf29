* ------------------------------------------------------------------------------
* macro_ends.sp   Whole macro, raw reads of rows 0 and 15
* ------------------------------------------------------------------------------

.param program = 1
.include benches/macro_top.inc

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* benches/meas_macro.py compares each raw read with the settled state of its
* row's cells and counts the ones. The run stops once the host raises done.

.control
save vdd p1 ready err done key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13
+ key14 key15 xmac.xarr.xcore.x0_data xmac.xarr.xcore.x0_datan xmac.xarr.xcore.x1_data
+ xmac.xarr.xcore.x1_datan xmac.xarr.xcore.x2_data xmac.xarr.xcore.x2_datan xmac.xarr.xcore.x3_data
+ xmac.xarr.xcore.x3_datan xmac.xarr.xcore.x4_data xmac.xarr.xcore.x4_datan xmac.xarr.xcore.x5_data
+ xmac.xarr.xcore.x5_datan xmac.xarr.xcore.x6_data xmac.xarr.xcore.x6_datan xmac.xarr.xcore.x7_data
+ xmac.xarr.xcore.x7_datan xmac.xarr.xcore.x8_data xmac.xarr.xcore.x8_datan xmac.xarr.xcore.x9_data
+ xmac.xarr.xcore.x9_datan xmac.xarr.xcore.x10_data xmac.xarr.xcore.x10_datan
+ xmac.xarr.xcore.x11_data xmac.xarr.xcore.x11_datan xmac.xarr.xcore.x12_data
+ xmac.xarr.xcore.x12_datan xmac.xarr.xcore.x13_data xmac.xarr.xcore.x13_datan
+ xmac.xarr.xcore.x14_data xmac.xarr.xcore.x14_datan xmac.xarr.xcore.x15_data
+ xmac.xarr.xcore.x15_datan xmac.xarr.xr15.x0.data xmac.xarr.xr15.x0.datan xmac.xarr.xr15.x1.data
+ xmac.xarr.xr15.x1.datan xmac.xarr.xr15.x2.data xmac.xarr.xr15.x2.datan xmac.xarr.xr15.x3.data
+ xmac.xarr.xr15.x3.datan xmac.xarr.xr15.x4.data xmac.xarr.xr15.x4.datan xmac.xarr.xr15.x5.data
+ xmac.xarr.xr15.x5.datan xmac.xarr.xr15.x6.data xmac.xarr.xr15.x6.datan xmac.xarr.xr15.x7.data
+ xmac.xarr.xr15.x7.datan xmac.xarr.xr15.x8.data xmac.xarr.xr15.x8.datan xmac.xarr.xr15.x9.data
+ xmac.xarr.xr15.x9.datan xmac.xarr.xr15.x10.data xmac.xarr.xr15.x10.datan xmac.xarr.xr15.x11.data
+ xmac.xarr.xr15.x11.datan xmac.xarr.xr15.x12.data xmac.xarr.xr15.x12.datan xmac.xarr.xr15.x13.data
+ xmac.xarr.xr15.x13.datan xmac.xarr.xr15.x14.data xmac.xarr.xr15.x14.datan xmac.xarr.xr15.x15.data
+ xmac.xarr.xr15.x15.datan
stop when v(done) > 0.8
tran 1n 800n

* waveforms for benches/meas_macro.py, one split a cell and one file a row,
* because a single wrdata line for 256 vectors overruns ngspice's buffers
set wr_singlescale
set wr_vecnames
option numdgt=5
set names = "vdd p1 ready"
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set names = "$names key{$bit}"
end
wrdata waves.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row0_split{$cell} = v(xmac.xarr.xcore.x{$cell}_data) - v(xmac.xarr.xcore.x{$cell}_datan)
  set names = "$names row0_split{$cell}"
end
wrdata row0.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row15_split{$cell} = v(xmac.xarr.xr15.x{$cell}.data) - v(xmac.xarr.xr15.x{$cell}.datan)
  set names = "$names row15_split{$cell}"
end
wrdata row15.txt $names
.endc

.end
