* ------------------------------------------------------------------------------
* macro.sp   Whole macro, sixteen raw reads back to back
* ------------------------------------------------------------------------------

.param program = 0
.include benches/macro_top.inc

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Each raw read is compared with the settled state of its row's cells, taken
* as p1 falls (the row is still at full supply), and the key bits the host
* captured after ready. The run stops once the host raises done.

.control
save vdd p1 ready err done key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13
+ key14 key15 xmac.xarr.xcore.xrow.x0.data xmac.xarr.xcore.xrow.x0.datan
+ xmac.xarr.xcore.xrow.x1.data xmac.xarr.xcore.xrow.x1.datan xmac.xarr.xcore.xrow.x2.data
+ xmac.xarr.xcore.xrow.x2.datan xmac.xarr.xcore.xrow.x3.data xmac.xarr.xcore.xrow.x3.datan
+ xmac.xarr.xcore.xrow.x4.data xmac.xarr.xcore.xrow.x4.datan xmac.xarr.xcore.xrow.x5.data
+ xmac.xarr.xcore.xrow.x5.datan xmac.xarr.xcore.xrow.x6.data xmac.xarr.xcore.xrow.x6.datan
+ xmac.xarr.xcore.xrow.x7.data xmac.xarr.xcore.xrow.x7.datan xmac.xarr.xcore.xrow.x8.data
+ xmac.xarr.xcore.xrow.x8.datan xmac.xarr.xcore.xrow.x9.data xmac.xarr.xcore.xrow.x9.datan
+ xmac.xarr.xcore.xrow.x10.data xmac.xarr.xcore.xrow.x10.datan xmac.xarr.xcore.xrow.x11.data
+ xmac.xarr.xcore.xrow.x11.datan xmac.xarr.xcore.xrow.x12.data xmac.xarr.xcore.xrow.x12.datan
+ xmac.xarr.xcore.xrow.x13.data xmac.xarr.xcore.xrow.x13.datan xmac.xarr.xcore.xrow.x14.data
+ xmac.xarr.xcore.xrow.x14.datan xmac.xarr.xcore.xrow.x15.data xmac.xarr.xcore.xrow.x15.datan
+ xmac.xarr.xr1.x0.data xmac.xarr.xr1.x0.datan xmac.xarr.xr1.x1.data xmac.xarr.xr1.x1.datan
+ xmac.xarr.xr1.x2.data xmac.xarr.xr1.x2.datan xmac.xarr.xr1.x3.data xmac.xarr.xr1.x3.datan
+ xmac.xarr.xr1.x4.data xmac.xarr.xr1.x4.datan xmac.xarr.xr1.x5.data xmac.xarr.xr1.x5.datan
+ xmac.xarr.xr1.x6.data xmac.xarr.xr1.x6.datan xmac.xarr.xr1.x7.data xmac.xarr.xr1.x7.datan
+ xmac.xarr.xr1.x8.data xmac.xarr.xr1.x8.datan xmac.xarr.xr1.x9.data xmac.xarr.xr1.x9.datan
+ xmac.xarr.xr1.x10.data xmac.xarr.xr1.x10.datan xmac.xarr.xr1.x11.data xmac.xarr.xr1.x11.datan
+ xmac.xarr.xr1.x12.data xmac.xarr.xr1.x12.datan xmac.xarr.xr1.x13.data xmac.xarr.xr1.x13.datan
+ xmac.xarr.xr1.x14.data xmac.xarr.xr1.x14.datan xmac.xarr.xr1.x15.data xmac.xarr.xr1.x15.datan
+ xmac.xarr.xr2.x0.data xmac.xarr.xr2.x0.datan xmac.xarr.xr2.x1.data xmac.xarr.xr2.x1.datan
+ xmac.xarr.xr2.x2.data xmac.xarr.xr2.x2.datan xmac.xarr.xr2.x3.data xmac.xarr.xr2.x3.datan
+ xmac.xarr.xr2.x4.data xmac.xarr.xr2.x4.datan xmac.xarr.xr2.x5.data xmac.xarr.xr2.x5.datan
+ xmac.xarr.xr2.x6.data xmac.xarr.xr2.x6.datan xmac.xarr.xr2.x7.data xmac.xarr.xr2.x7.datan
+ xmac.xarr.xr2.x8.data xmac.xarr.xr2.x8.datan xmac.xarr.xr2.x9.data xmac.xarr.xr2.x9.datan
+ xmac.xarr.xr2.x10.data xmac.xarr.xr2.x10.datan xmac.xarr.xr2.x11.data xmac.xarr.xr2.x11.datan
+ xmac.xarr.xr2.x12.data xmac.xarr.xr2.x12.datan xmac.xarr.xr2.x13.data xmac.xarr.xr2.x13.datan
+ xmac.xarr.xr2.x14.data xmac.xarr.xr2.x14.datan xmac.xarr.xr2.x15.data xmac.xarr.xr2.x15.datan
+ xmac.xarr.xr3.x0.data xmac.xarr.xr3.x0.datan xmac.xarr.xr3.x1.data xmac.xarr.xr3.x1.datan
+ xmac.xarr.xr3.x2.data xmac.xarr.xr3.x2.datan xmac.xarr.xr3.x3.data xmac.xarr.xr3.x3.datan
+ xmac.xarr.xr3.x4.data xmac.xarr.xr3.x4.datan xmac.xarr.xr3.x5.data xmac.xarr.xr3.x5.datan
+ xmac.xarr.xr3.x6.data xmac.xarr.xr3.x6.datan xmac.xarr.xr3.x7.data xmac.xarr.xr3.x7.datan
+ xmac.xarr.xr3.x8.data xmac.xarr.xr3.x8.datan xmac.xarr.xr3.x9.data xmac.xarr.xr3.x9.datan
+ xmac.xarr.xr3.x10.data xmac.xarr.xr3.x10.datan xmac.xarr.xr3.x11.data xmac.xarr.xr3.x11.datan
+ xmac.xarr.xr3.x12.data xmac.xarr.xr3.x12.datan xmac.xarr.xr3.x13.data xmac.xarr.xr3.x13.datan
+ xmac.xarr.xr3.x14.data xmac.xarr.xr3.x14.datan xmac.xarr.xr3.x15.data xmac.xarr.xr3.x15.datan
+ xmac.xarr.xr4.x0.data xmac.xarr.xr4.x0.datan xmac.xarr.xr4.x1.data xmac.xarr.xr4.x1.datan
+ xmac.xarr.xr4.x2.data xmac.xarr.xr4.x2.datan xmac.xarr.xr4.x3.data xmac.xarr.xr4.x3.datan
+ xmac.xarr.xr4.x4.data xmac.xarr.xr4.x4.datan xmac.xarr.xr4.x5.data xmac.xarr.xr4.x5.datan
+ xmac.xarr.xr4.x6.data xmac.xarr.xr4.x6.datan xmac.xarr.xr4.x7.data xmac.xarr.xr4.x7.datan
+ xmac.xarr.xr4.x8.data xmac.xarr.xr4.x8.datan xmac.xarr.xr4.x9.data xmac.xarr.xr4.x9.datan
+ xmac.xarr.xr4.x10.data xmac.xarr.xr4.x10.datan xmac.xarr.xr4.x11.data xmac.xarr.xr4.x11.datan
+ xmac.xarr.xr4.x12.data xmac.xarr.xr4.x12.datan xmac.xarr.xr4.x13.data xmac.xarr.xr4.x13.datan
+ xmac.xarr.xr4.x14.data xmac.xarr.xr4.x14.datan xmac.xarr.xr4.x15.data xmac.xarr.xr4.x15.datan
+ xmac.xarr.xr5.x0.data xmac.xarr.xr5.x0.datan xmac.xarr.xr5.x1.data xmac.xarr.xr5.x1.datan
+ xmac.xarr.xr5.x2.data xmac.xarr.xr5.x2.datan xmac.xarr.xr5.x3.data xmac.xarr.xr5.x3.datan
+ xmac.xarr.xr5.x4.data xmac.xarr.xr5.x4.datan xmac.xarr.xr5.x5.data xmac.xarr.xr5.x5.datan
+ xmac.xarr.xr5.x6.data xmac.xarr.xr5.x6.datan xmac.xarr.xr5.x7.data xmac.xarr.xr5.x7.datan
+ xmac.xarr.xr5.x8.data xmac.xarr.xr5.x8.datan xmac.xarr.xr5.x9.data xmac.xarr.xr5.x9.datan
+ xmac.xarr.xr5.x10.data xmac.xarr.xr5.x10.datan xmac.xarr.xr5.x11.data xmac.xarr.xr5.x11.datan
+ xmac.xarr.xr5.x12.data xmac.xarr.xr5.x12.datan xmac.xarr.xr5.x13.data xmac.xarr.xr5.x13.datan
+ xmac.xarr.xr5.x14.data xmac.xarr.xr5.x14.datan xmac.xarr.xr5.x15.data xmac.xarr.xr5.x15.datan
+ xmac.xarr.xr6.x0.data xmac.xarr.xr6.x0.datan xmac.xarr.xr6.x1.data xmac.xarr.xr6.x1.datan
+ xmac.xarr.xr6.x2.data xmac.xarr.xr6.x2.datan xmac.xarr.xr6.x3.data xmac.xarr.xr6.x3.datan
+ xmac.xarr.xr6.x4.data xmac.xarr.xr6.x4.datan xmac.xarr.xr6.x5.data xmac.xarr.xr6.x5.datan
+ xmac.xarr.xr6.x6.data xmac.xarr.xr6.x6.datan xmac.xarr.xr6.x7.data xmac.xarr.xr6.x7.datan
+ xmac.xarr.xr6.x8.data xmac.xarr.xr6.x8.datan xmac.xarr.xr6.x9.data xmac.xarr.xr6.x9.datan
+ xmac.xarr.xr6.x10.data xmac.xarr.xr6.x10.datan xmac.xarr.xr6.x11.data xmac.xarr.xr6.x11.datan
+ xmac.xarr.xr6.x12.data xmac.xarr.xr6.x12.datan xmac.xarr.xr6.x13.data xmac.xarr.xr6.x13.datan
+ xmac.xarr.xr6.x14.data xmac.xarr.xr6.x14.datan xmac.xarr.xr6.x15.data xmac.xarr.xr6.x15.datan
+ xmac.xarr.xr7.x0.data xmac.xarr.xr7.x0.datan xmac.xarr.xr7.x1.data xmac.xarr.xr7.x1.datan
+ xmac.xarr.xr7.x2.data xmac.xarr.xr7.x2.datan xmac.xarr.xr7.x3.data xmac.xarr.xr7.x3.datan
+ xmac.xarr.xr7.x4.data xmac.xarr.xr7.x4.datan xmac.xarr.xr7.x5.data xmac.xarr.xr7.x5.datan
+ xmac.xarr.xr7.x6.data xmac.xarr.xr7.x6.datan xmac.xarr.xr7.x7.data xmac.xarr.xr7.x7.datan
+ xmac.xarr.xr7.x8.data xmac.xarr.xr7.x8.datan xmac.xarr.xr7.x9.data xmac.xarr.xr7.x9.datan
+ xmac.xarr.xr7.x10.data xmac.xarr.xr7.x10.datan xmac.xarr.xr7.x11.data xmac.xarr.xr7.x11.datan
+ xmac.xarr.xr7.x12.data xmac.xarr.xr7.x12.datan xmac.xarr.xr7.x13.data xmac.xarr.xr7.x13.datan
+ xmac.xarr.xr7.x14.data xmac.xarr.xr7.x14.datan xmac.xarr.xr7.x15.data xmac.xarr.xr7.x15.datan
+ xmac.xarr.xr8.x0.data xmac.xarr.xr8.x0.datan xmac.xarr.xr8.x1.data xmac.xarr.xr8.x1.datan
+ xmac.xarr.xr8.x2.data xmac.xarr.xr8.x2.datan xmac.xarr.xr8.x3.data xmac.xarr.xr8.x3.datan
+ xmac.xarr.xr8.x4.data xmac.xarr.xr8.x4.datan xmac.xarr.xr8.x5.data xmac.xarr.xr8.x5.datan
+ xmac.xarr.xr8.x6.data xmac.xarr.xr8.x6.datan xmac.xarr.xr8.x7.data xmac.xarr.xr8.x7.datan
+ xmac.xarr.xr8.x8.data xmac.xarr.xr8.x8.datan xmac.xarr.xr8.x9.data xmac.xarr.xr8.x9.datan
+ xmac.xarr.xr8.x10.data xmac.xarr.xr8.x10.datan xmac.xarr.xr8.x11.data xmac.xarr.xr8.x11.datan
+ xmac.xarr.xr8.x12.data xmac.xarr.xr8.x12.datan xmac.xarr.xr8.x13.data xmac.xarr.xr8.x13.datan
+ xmac.xarr.xr8.x14.data xmac.xarr.xr8.x14.datan xmac.xarr.xr8.x15.data xmac.xarr.xr8.x15.datan
+ xmac.xarr.xr9.x0.data xmac.xarr.xr9.x0.datan xmac.xarr.xr9.x1.data xmac.xarr.xr9.x1.datan
+ xmac.xarr.xr9.x2.data xmac.xarr.xr9.x2.datan xmac.xarr.xr9.x3.data xmac.xarr.xr9.x3.datan
+ xmac.xarr.xr9.x4.data xmac.xarr.xr9.x4.datan xmac.xarr.xr9.x5.data xmac.xarr.xr9.x5.datan
+ xmac.xarr.xr9.x6.data xmac.xarr.xr9.x6.datan xmac.xarr.xr9.x7.data xmac.xarr.xr9.x7.datan
+ xmac.xarr.xr9.x8.data xmac.xarr.xr9.x8.datan xmac.xarr.xr9.x9.data xmac.xarr.xr9.x9.datan
+ xmac.xarr.xr9.x10.data xmac.xarr.xr9.x10.datan xmac.xarr.xr9.x11.data xmac.xarr.xr9.x11.datan
+ xmac.xarr.xr9.x12.data xmac.xarr.xr9.x12.datan xmac.xarr.xr9.x13.data xmac.xarr.xr9.x13.datan
+ xmac.xarr.xr9.x14.data xmac.xarr.xr9.x14.datan xmac.xarr.xr9.x15.data xmac.xarr.xr9.x15.datan
+ xmac.xarr.xr10.x0.data xmac.xarr.xr10.x0.datan xmac.xarr.xr10.x1.data xmac.xarr.xr10.x1.datan
+ xmac.xarr.xr10.x2.data xmac.xarr.xr10.x2.datan xmac.xarr.xr10.x3.data xmac.xarr.xr10.x3.datan
+ xmac.xarr.xr10.x4.data xmac.xarr.xr10.x4.datan xmac.xarr.xr10.x5.data xmac.xarr.xr10.x5.datan
+ xmac.xarr.xr10.x6.data xmac.xarr.xr10.x6.datan xmac.xarr.xr10.x7.data xmac.xarr.xr10.x7.datan
+ xmac.xarr.xr10.x8.data xmac.xarr.xr10.x8.datan xmac.xarr.xr10.x9.data xmac.xarr.xr10.x9.datan
+ xmac.xarr.xr10.x10.data xmac.xarr.xr10.x10.datan xmac.xarr.xr10.x11.data xmac.xarr.xr10.x11.datan
+ xmac.xarr.xr10.x12.data xmac.xarr.xr10.x12.datan xmac.xarr.xr10.x13.data xmac.xarr.xr10.x13.datan
+ xmac.xarr.xr10.x14.data xmac.xarr.xr10.x14.datan xmac.xarr.xr10.x15.data xmac.xarr.xr10.x15.datan
+ xmac.xarr.xr11.x0.data xmac.xarr.xr11.x0.datan xmac.xarr.xr11.x1.data xmac.xarr.xr11.x1.datan
+ xmac.xarr.xr11.x2.data xmac.xarr.xr11.x2.datan xmac.xarr.xr11.x3.data xmac.xarr.xr11.x3.datan
+ xmac.xarr.xr11.x4.data xmac.xarr.xr11.x4.datan xmac.xarr.xr11.x5.data xmac.xarr.xr11.x5.datan
+ xmac.xarr.xr11.x6.data xmac.xarr.xr11.x6.datan xmac.xarr.xr11.x7.data xmac.xarr.xr11.x7.datan
+ xmac.xarr.xr11.x8.data xmac.xarr.xr11.x8.datan xmac.xarr.xr11.x9.data xmac.xarr.xr11.x9.datan
+ xmac.xarr.xr11.x10.data xmac.xarr.xr11.x10.datan xmac.xarr.xr11.x11.data xmac.xarr.xr11.x11.datan
+ xmac.xarr.xr11.x12.data xmac.xarr.xr11.x12.datan xmac.xarr.xr11.x13.data xmac.xarr.xr11.x13.datan
+ xmac.xarr.xr11.x14.data xmac.xarr.xr11.x14.datan xmac.xarr.xr11.x15.data xmac.xarr.xr11.x15.datan
+ xmac.xarr.xr12.x0.data xmac.xarr.xr12.x0.datan xmac.xarr.xr12.x1.data xmac.xarr.xr12.x1.datan
+ xmac.xarr.xr12.x2.data xmac.xarr.xr12.x2.datan xmac.xarr.xr12.x3.data xmac.xarr.xr12.x3.datan
+ xmac.xarr.xr12.x4.data xmac.xarr.xr12.x4.datan xmac.xarr.xr12.x5.data xmac.xarr.xr12.x5.datan
+ xmac.xarr.xr12.x6.data xmac.xarr.xr12.x6.datan xmac.xarr.xr12.x7.data xmac.xarr.xr12.x7.datan
+ xmac.xarr.xr12.x8.data xmac.xarr.xr12.x8.datan xmac.xarr.xr12.x9.data xmac.xarr.xr12.x9.datan
+ xmac.xarr.xr12.x10.data xmac.xarr.xr12.x10.datan xmac.xarr.xr12.x11.data xmac.xarr.xr12.x11.datan
+ xmac.xarr.xr12.x12.data xmac.xarr.xr12.x12.datan xmac.xarr.xr12.x13.data xmac.xarr.xr12.x13.datan
+ xmac.xarr.xr12.x14.data xmac.xarr.xr12.x14.datan xmac.xarr.xr12.x15.data xmac.xarr.xr12.x15.datan
+ xmac.xarr.xr13.x0.data xmac.xarr.xr13.x0.datan xmac.xarr.xr13.x1.data xmac.xarr.xr13.x1.datan
+ xmac.xarr.xr13.x2.data xmac.xarr.xr13.x2.datan xmac.xarr.xr13.x3.data xmac.xarr.xr13.x3.datan
+ xmac.xarr.xr13.x4.data xmac.xarr.xr13.x4.datan xmac.xarr.xr13.x5.data xmac.xarr.xr13.x5.datan
+ xmac.xarr.xr13.x6.data xmac.xarr.xr13.x6.datan xmac.xarr.xr13.x7.data xmac.xarr.xr13.x7.datan
+ xmac.xarr.xr13.x8.data xmac.xarr.xr13.x8.datan xmac.xarr.xr13.x9.data xmac.xarr.xr13.x9.datan
+ xmac.xarr.xr13.x10.data xmac.xarr.xr13.x10.datan xmac.xarr.xr13.x11.data xmac.xarr.xr13.x11.datan
+ xmac.xarr.xr13.x12.data xmac.xarr.xr13.x12.datan xmac.xarr.xr13.x13.data xmac.xarr.xr13.x13.datan
+ xmac.xarr.xr13.x14.data xmac.xarr.xr13.x14.datan xmac.xarr.xr13.x15.data xmac.xarr.xr13.x15.datan
+ xmac.xarr.xr14.x0.data xmac.xarr.xr14.x0.datan xmac.xarr.xr14.x1.data xmac.xarr.xr14.x1.datan
+ xmac.xarr.xr14.x2.data xmac.xarr.xr14.x2.datan xmac.xarr.xr14.x3.data xmac.xarr.xr14.x3.datan
+ xmac.xarr.xr14.x4.data xmac.xarr.xr14.x4.datan xmac.xarr.xr14.x5.data xmac.xarr.xr14.x5.datan
+ xmac.xarr.xr14.x6.data xmac.xarr.xr14.x6.datan xmac.xarr.xr14.x7.data xmac.xarr.xr14.x7.datan
+ xmac.xarr.xr14.x8.data xmac.xarr.xr14.x8.datan xmac.xarr.xr14.x9.data xmac.xarr.xr14.x9.datan
+ xmac.xarr.xr14.x10.data xmac.xarr.xr14.x10.datan xmac.xarr.xr14.x11.data xmac.xarr.xr14.x11.datan
+ xmac.xarr.xr14.x12.data xmac.xarr.xr14.x12.datan xmac.xarr.xr14.x13.data xmac.xarr.xr14.x13.datan
+ xmac.xarr.xr14.x14.data xmac.xarr.xr14.x14.datan xmac.xarr.xr14.x15.data xmac.xarr.xr14.x15.datan
+ xmac.xarr.xr15.x0.data xmac.xarr.xr15.x0.datan xmac.xarr.xr15.x1.data xmac.xarr.xr15.x1.datan
+ xmac.xarr.xr15.x2.data xmac.xarr.xr15.x2.datan xmac.xarr.xr15.x3.data xmac.xarr.xr15.x3.datan
+ xmac.xarr.xr15.x4.data xmac.xarr.xr15.x4.datan xmac.xarr.xr15.x5.data xmac.xarr.xr15.x5.datan
+ xmac.xarr.xr15.x6.data xmac.xarr.xr15.x6.datan xmac.xarr.xr15.x7.data xmac.xarr.xr15.x7.datan
+ xmac.xarr.xr15.x8.data xmac.xarr.xr15.x8.datan xmac.xarr.xr15.x9.data xmac.xarr.xr15.x9.datan
+ xmac.xarr.xr15.x10.data xmac.xarr.xr15.x10.datan xmac.xarr.xr15.x11.data xmac.xarr.xr15.x11.datan
+ xmac.xarr.xr15.x12.data xmac.xarr.xr15.x12.datan xmac.xarr.xr15.x13.data xmac.xarr.xr15.x13.datan
+ xmac.xarr.xr15.x14.data xmac.xarr.xr15.x14.datan xmac.xarr.xr15.x15.data xmac.xarr.xr15.x15.datan
stop when v(done) > 0.8
tran 1n 4.5u

let vs = v(vdd)[0]
let half = vs / 2
let read_errors = 0
let ones = 0
let cells = 0
let split_min = 10
let missing = 0
let k = 0
set one = 1
set zero = 0
foreach path xmac.xarr.xcore.xrow xmac.xarr.xr1 xmac.xarr.xr2 xmac.xarr.xr3 xmac.xarr.xr4 xmac.xarr.xr5 xmac.xarr.xr6 xmac.xarr.xr7 xmac.xarr.xr8 xmac.xarr.xr9 xmac.xarr.xr10 xmac.xarr.xr11 xmac.xarr.xr12 xmac.xarr.xr13 xmac.xarr.xr14 xmac.xarr.xr15
  let k = k + 1
  let t_settled = -1
  let t_ready = -1
  meas tran t_settled when v(p1)=$&half fall=$&k
  meas tran t_ready when v(ready)=$&half rise=$&k
  if t_settled lt 0 or t_ready lt 0
    let missing = missing + 1
    let t_settled = 0
    let t_ready = 0
  end
  let t_key = t_ready + 15e-9
  set bits = ""
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran node_a find v({$path}.x{$c}.data) at=$&t_settled
    meas tran node_b find v({$path}.x{$c}.datan) at=$&t_settled
    meas tran key_bit find v(key{$c}) at=$&t_key
    let state = node_a gt node_b
    let read = key_bit gt half
    if state ne read
      let read_errors = read_errors + 1
    end
    if abs(node_a - node_b) lt split_min
      let split_min = abs(node_a - node_b)
    end
    let ones = ones + state
    let cells = cells + 1
    if state gt 0
      set bits = "$bits$one"
    else
      set bits = "$bits$zero"
    end
  end
  echo "bitmap $path $bits"
end

* an evaluation that never completed counts all of its bits as errors
let read_errors = read_errors + 16 * missing
let ones_pct = 100 * ones / cells
let split_min_mv = split_min * 1e3
let t_run_us = time[length(time) - 1] * 1e6
echo "read_errors = $&read_errors"
echo "ones_pct = $&ones_pct"
echo "missing_reads = $&missing"
echo "split_min_mv = $&split_min_mv"
echo "t_run_us = $&t_run_us"
.endc

.end
