* ------------------------------------------------------------------------------
* macro.sp   Whole macro, sixteen raw reads back to back
* ------------------------------------------------------------------------------

.param program = 0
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
+ xmac.xarr.xcore.x15_datan xmac.xarr.xr1.x0.data xmac.xarr.xr1.x0.datan xmac.xarr.xr1.x1.data
+ xmac.xarr.xr1.x1.datan xmac.xarr.xr1.x2.data xmac.xarr.xr1.x2.datan xmac.xarr.xr1.x3.data
+ xmac.xarr.xr1.x3.datan xmac.xarr.xr1.x4.data xmac.xarr.xr1.x4.datan xmac.xarr.xr1.x5.data
+ xmac.xarr.xr1.x5.datan xmac.xarr.xr1.x6.data xmac.xarr.xr1.x6.datan xmac.xarr.xr1.x7.data
+ xmac.xarr.xr1.x7.datan xmac.xarr.xr1.x8.data xmac.xarr.xr1.x8.datan xmac.xarr.xr1.x9.data
+ xmac.xarr.xr1.x9.datan xmac.xarr.xr1.x10.data xmac.xarr.xr1.x10.datan xmac.xarr.xr1.x11.data
+ xmac.xarr.xr1.x11.datan xmac.xarr.xr1.x12.data xmac.xarr.xr1.x12.datan xmac.xarr.xr1.x13.data
+ xmac.xarr.xr1.x13.datan xmac.xarr.xr1.x14.data xmac.xarr.xr1.x14.datan xmac.xarr.xr1.x15.data
+ xmac.xarr.xr1.x15.datan xmac.xarr.xr2.x0.data xmac.xarr.xr2.x0.datan xmac.xarr.xr2.x1.data
+ xmac.xarr.xr2.x1.datan xmac.xarr.xr2.x2.data xmac.xarr.xr2.x2.datan xmac.xarr.xr2.x3.data
+ xmac.xarr.xr2.x3.datan xmac.xarr.xr2.x4.data xmac.xarr.xr2.x4.datan xmac.xarr.xr2.x5.data
+ xmac.xarr.xr2.x5.datan xmac.xarr.xr2.x6.data xmac.xarr.xr2.x6.datan xmac.xarr.xr2.x7.data
+ xmac.xarr.xr2.x7.datan xmac.xarr.xr2.x8.data xmac.xarr.xr2.x8.datan xmac.xarr.xr2.x9.data
+ xmac.xarr.xr2.x9.datan xmac.xarr.xr2.x10.data xmac.xarr.xr2.x10.datan xmac.xarr.xr2.x11.data
+ xmac.xarr.xr2.x11.datan xmac.xarr.xr2.x12.data xmac.xarr.xr2.x12.datan xmac.xarr.xr2.x13.data
+ xmac.xarr.xr2.x13.datan xmac.xarr.xr2.x14.data xmac.xarr.xr2.x14.datan xmac.xarr.xr2.x15.data
+ xmac.xarr.xr2.x15.datan xmac.xarr.xr3.x0.data xmac.xarr.xr3.x0.datan xmac.xarr.xr3.x1.data
+ xmac.xarr.xr3.x1.datan xmac.xarr.xr3.x2.data xmac.xarr.xr3.x2.datan xmac.xarr.xr3.x3.data
+ xmac.xarr.xr3.x3.datan xmac.xarr.xr3.x4.data xmac.xarr.xr3.x4.datan xmac.xarr.xr3.x5.data
+ xmac.xarr.xr3.x5.datan xmac.xarr.xr3.x6.data xmac.xarr.xr3.x6.datan xmac.xarr.xr3.x7.data
+ xmac.xarr.xr3.x7.datan xmac.xarr.xr3.x8.data xmac.xarr.xr3.x8.datan xmac.xarr.xr3.x9.data
+ xmac.xarr.xr3.x9.datan xmac.xarr.xr3.x10.data xmac.xarr.xr3.x10.datan xmac.xarr.xr3.x11.data
+ xmac.xarr.xr3.x11.datan xmac.xarr.xr3.x12.data xmac.xarr.xr3.x12.datan xmac.xarr.xr3.x13.data
+ xmac.xarr.xr3.x13.datan xmac.xarr.xr3.x14.data xmac.xarr.xr3.x14.datan xmac.xarr.xr3.x15.data
+ xmac.xarr.xr3.x15.datan xmac.xarr.xr4.x0.data xmac.xarr.xr4.x0.datan xmac.xarr.xr4.x1.data
+ xmac.xarr.xr4.x1.datan xmac.xarr.xr4.x2.data xmac.xarr.xr4.x2.datan xmac.xarr.xr4.x3.data
+ xmac.xarr.xr4.x3.datan xmac.xarr.xr4.x4.data xmac.xarr.xr4.x4.datan xmac.xarr.xr4.x5.data
+ xmac.xarr.xr4.x5.datan xmac.xarr.xr4.x6.data xmac.xarr.xr4.x6.datan xmac.xarr.xr4.x7.data
+ xmac.xarr.xr4.x7.datan xmac.xarr.xr4.x8.data xmac.xarr.xr4.x8.datan xmac.xarr.xr4.x9.data
+ xmac.xarr.xr4.x9.datan xmac.xarr.xr4.x10.data xmac.xarr.xr4.x10.datan xmac.xarr.xr4.x11.data
+ xmac.xarr.xr4.x11.datan xmac.xarr.xr4.x12.data xmac.xarr.xr4.x12.datan xmac.xarr.xr4.x13.data
+ xmac.xarr.xr4.x13.datan xmac.xarr.xr4.x14.data xmac.xarr.xr4.x14.datan xmac.xarr.xr4.x15.data
+ xmac.xarr.xr4.x15.datan xmac.xarr.xr5.x0.data xmac.xarr.xr5.x0.datan xmac.xarr.xr5.x1.data
+ xmac.xarr.xr5.x1.datan xmac.xarr.xr5.x2.data xmac.xarr.xr5.x2.datan xmac.xarr.xr5.x3.data
+ xmac.xarr.xr5.x3.datan xmac.xarr.xr5.x4.data xmac.xarr.xr5.x4.datan xmac.xarr.xr5.x5.data
+ xmac.xarr.xr5.x5.datan xmac.xarr.xr5.x6.data xmac.xarr.xr5.x6.datan xmac.xarr.xr5.x7.data
+ xmac.xarr.xr5.x7.datan xmac.xarr.xr5.x8.data xmac.xarr.xr5.x8.datan xmac.xarr.xr5.x9.data
+ xmac.xarr.xr5.x9.datan xmac.xarr.xr5.x10.data xmac.xarr.xr5.x10.datan xmac.xarr.xr5.x11.data
+ xmac.xarr.xr5.x11.datan xmac.xarr.xr5.x12.data xmac.xarr.xr5.x12.datan xmac.xarr.xr5.x13.data
+ xmac.xarr.xr5.x13.datan xmac.xarr.xr5.x14.data xmac.xarr.xr5.x14.datan xmac.xarr.xr5.x15.data
+ xmac.xarr.xr5.x15.datan xmac.xarr.xr6.x0.data xmac.xarr.xr6.x0.datan xmac.xarr.xr6.x1.data
+ xmac.xarr.xr6.x1.datan xmac.xarr.xr6.x2.data xmac.xarr.xr6.x2.datan xmac.xarr.xr6.x3.data
+ xmac.xarr.xr6.x3.datan xmac.xarr.xr6.x4.data xmac.xarr.xr6.x4.datan xmac.xarr.xr6.x5.data
+ xmac.xarr.xr6.x5.datan xmac.xarr.xr6.x6.data xmac.xarr.xr6.x6.datan xmac.xarr.xr6.x7.data
+ xmac.xarr.xr6.x7.datan xmac.xarr.xr6.x8.data xmac.xarr.xr6.x8.datan xmac.xarr.xr6.x9.data
+ xmac.xarr.xr6.x9.datan xmac.xarr.xr6.x10.data xmac.xarr.xr6.x10.datan xmac.xarr.xr6.x11.data
+ xmac.xarr.xr6.x11.datan xmac.xarr.xr6.x12.data xmac.xarr.xr6.x12.datan xmac.xarr.xr6.x13.data
+ xmac.xarr.xr6.x13.datan xmac.xarr.xr6.x14.data xmac.xarr.xr6.x14.datan xmac.xarr.xr6.x15.data
+ xmac.xarr.xr6.x15.datan xmac.xarr.xr7.x0.data xmac.xarr.xr7.x0.datan xmac.xarr.xr7.x1.data
+ xmac.xarr.xr7.x1.datan xmac.xarr.xr7.x2.data xmac.xarr.xr7.x2.datan xmac.xarr.xr7.x3.data
+ xmac.xarr.xr7.x3.datan xmac.xarr.xr7.x4.data xmac.xarr.xr7.x4.datan xmac.xarr.xr7.x5.data
+ xmac.xarr.xr7.x5.datan xmac.xarr.xr7.x6.data xmac.xarr.xr7.x6.datan xmac.xarr.xr7.x7.data
+ xmac.xarr.xr7.x7.datan xmac.xarr.xr7.x8.data xmac.xarr.xr7.x8.datan xmac.xarr.xr7.x9.data
+ xmac.xarr.xr7.x9.datan xmac.xarr.xr7.x10.data xmac.xarr.xr7.x10.datan xmac.xarr.xr7.x11.data
+ xmac.xarr.xr7.x11.datan xmac.xarr.xr7.x12.data xmac.xarr.xr7.x12.datan xmac.xarr.xr7.x13.data
+ xmac.xarr.xr7.x13.datan xmac.xarr.xr7.x14.data xmac.xarr.xr7.x14.datan xmac.xarr.xr7.x15.data
+ xmac.xarr.xr7.x15.datan xmac.xarr.xr8.x0.data xmac.xarr.xr8.x0.datan xmac.xarr.xr8.x1.data
+ xmac.xarr.xr8.x1.datan xmac.xarr.xr8.x2.data xmac.xarr.xr8.x2.datan xmac.xarr.xr8.x3.data
+ xmac.xarr.xr8.x3.datan xmac.xarr.xr8.x4.data xmac.xarr.xr8.x4.datan xmac.xarr.xr8.x5.data
+ xmac.xarr.xr8.x5.datan xmac.xarr.xr8.x6.data xmac.xarr.xr8.x6.datan xmac.xarr.xr8.x7.data
+ xmac.xarr.xr8.x7.datan xmac.xarr.xr8.x8.data xmac.xarr.xr8.x8.datan xmac.xarr.xr8.x9.data
+ xmac.xarr.xr8.x9.datan xmac.xarr.xr8.x10.data xmac.xarr.xr8.x10.datan xmac.xarr.xr8.x11.data
+ xmac.xarr.xr8.x11.datan xmac.xarr.xr8.x12.data xmac.xarr.xr8.x12.datan xmac.xarr.xr8.x13.data
+ xmac.xarr.xr8.x13.datan xmac.xarr.xr8.x14.data xmac.xarr.xr8.x14.datan xmac.xarr.xr8.x15.data
+ xmac.xarr.xr8.x15.datan xmac.xarr.xr9.x0.data xmac.xarr.xr9.x0.datan xmac.xarr.xr9.x1.data
+ xmac.xarr.xr9.x1.datan xmac.xarr.xr9.x2.data xmac.xarr.xr9.x2.datan xmac.xarr.xr9.x3.data
+ xmac.xarr.xr9.x3.datan xmac.xarr.xr9.x4.data xmac.xarr.xr9.x4.datan xmac.xarr.xr9.x5.data
+ xmac.xarr.xr9.x5.datan xmac.xarr.xr9.x6.data xmac.xarr.xr9.x6.datan xmac.xarr.xr9.x7.data
+ xmac.xarr.xr9.x7.datan xmac.xarr.xr9.x8.data xmac.xarr.xr9.x8.datan xmac.xarr.xr9.x9.data
+ xmac.xarr.xr9.x9.datan xmac.xarr.xr9.x10.data xmac.xarr.xr9.x10.datan xmac.xarr.xr9.x11.data
+ xmac.xarr.xr9.x11.datan xmac.xarr.xr9.x12.data xmac.xarr.xr9.x12.datan xmac.xarr.xr9.x13.data
+ xmac.xarr.xr9.x13.datan xmac.xarr.xr9.x14.data xmac.xarr.xr9.x14.datan xmac.xarr.xr9.x15.data
+ xmac.xarr.xr9.x15.datan xmac.xarr.xr10.x0.data xmac.xarr.xr10.x0.datan xmac.xarr.xr10.x1.data
+ xmac.xarr.xr10.x1.datan xmac.xarr.xr10.x2.data xmac.xarr.xr10.x2.datan xmac.xarr.xr10.x3.data
+ xmac.xarr.xr10.x3.datan xmac.xarr.xr10.x4.data xmac.xarr.xr10.x4.datan xmac.xarr.xr10.x5.data
+ xmac.xarr.xr10.x5.datan xmac.xarr.xr10.x6.data xmac.xarr.xr10.x6.datan xmac.xarr.xr10.x7.data
+ xmac.xarr.xr10.x7.datan xmac.xarr.xr10.x8.data xmac.xarr.xr10.x8.datan xmac.xarr.xr10.x9.data
+ xmac.xarr.xr10.x9.datan xmac.xarr.xr10.x10.data xmac.xarr.xr10.x10.datan xmac.xarr.xr10.x11.data
+ xmac.xarr.xr10.x11.datan xmac.xarr.xr10.x12.data xmac.xarr.xr10.x12.datan xmac.xarr.xr10.x13.data
+ xmac.xarr.xr10.x13.datan xmac.xarr.xr10.x14.data xmac.xarr.xr10.x14.datan xmac.xarr.xr10.x15.data
+ xmac.xarr.xr10.x15.datan xmac.xarr.xr11.x0.data xmac.xarr.xr11.x0.datan xmac.xarr.xr11.x1.data
+ xmac.xarr.xr11.x1.datan xmac.xarr.xr11.x2.data xmac.xarr.xr11.x2.datan xmac.xarr.xr11.x3.data
+ xmac.xarr.xr11.x3.datan xmac.xarr.xr11.x4.data xmac.xarr.xr11.x4.datan xmac.xarr.xr11.x5.data
+ xmac.xarr.xr11.x5.datan xmac.xarr.xr11.x6.data xmac.xarr.xr11.x6.datan xmac.xarr.xr11.x7.data
+ xmac.xarr.xr11.x7.datan xmac.xarr.xr11.x8.data xmac.xarr.xr11.x8.datan xmac.xarr.xr11.x9.data
+ xmac.xarr.xr11.x9.datan xmac.xarr.xr11.x10.data xmac.xarr.xr11.x10.datan xmac.xarr.xr11.x11.data
+ xmac.xarr.xr11.x11.datan xmac.xarr.xr11.x12.data xmac.xarr.xr11.x12.datan xmac.xarr.xr11.x13.data
+ xmac.xarr.xr11.x13.datan xmac.xarr.xr11.x14.data xmac.xarr.xr11.x14.datan xmac.xarr.xr11.x15.data
+ xmac.xarr.xr11.x15.datan xmac.xarr.xr12.x0.data xmac.xarr.xr12.x0.datan xmac.xarr.xr12.x1.data
+ xmac.xarr.xr12.x1.datan xmac.xarr.xr12.x2.data xmac.xarr.xr12.x2.datan xmac.xarr.xr12.x3.data
+ xmac.xarr.xr12.x3.datan xmac.xarr.xr12.x4.data xmac.xarr.xr12.x4.datan xmac.xarr.xr12.x5.data
+ xmac.xarr.xr12.x5.datan xmac.xarr.xr12.x6.data xmac.xarr.xr12.x6.datan xmac.xarr.xr12.x7.data
+ xmac.xarr.xr12.x7.datan xmac.xarr.xr12.x8.data xmac.xarr.xr12.x8.datan xmac.xarr.xr12.x9.data
+ xmac.xarr.xr12.x9.datan xmac.xarr.xr12.x10.data xmac.xarr.xr12.x10.datan xmac.xarr.xr12.x11.data
+ xmac.xarr.xr12.x11.datan xmac.xarr.xr12.x12.data xmac.xarr.xr12.x12.datan xmac.xarr.xr12.x13.data
+ xmac.xarr.xr12.x13.datan xmac.xarr.xr12.x14.data xmac.xarr.xr12.x14.datan xmac.xarr.xr12.x15.data
+ xmac.xarr.xr12.x15.datan xmac.xarr.xr13.x0.data xmac.xarr.xr13.x0.datan xmac.xarr.xr13.x1.data
+ xmac.xarr.xr13.x1.datan xmac.xarr.xr13.x2.data xmac.xarr.xr13.x2.datan xmac.xarr.xr13.x3.data
+ xmac.xarr.xr13.x3.datan xmac.xarr.xr13.x4.data xmac.xarr.xr13.x4.datan xmac.xarr.xr13.x5.data
+ xmac.xarr.xr13.x5.datan xmac.xarr.xr13.x6.data xmac.xarr.xr13.x6.datan xmac.xarr.xr13.x7.data
+ xmac.xarr.xr13.x7.datan xmac.xarr.xr13.x8.data xmac.xarr.xr13.x8.datan xmac.xarr.xr13.x9.data
+ xmac.xarr.xr13.x9.datan xmac.xarr.xr13.x10.data xmac.xarr.xr13.x10.datan xmac.xarr.xr13.x11.data
+ xmac.xarr.xr13.x11.datan xmac.xarr.xr13.x12.data xmac.xarr.xr13.x12.datan xmac.xarr.xr13.x13.data
+ xmac.xarr.xr13.x13.datan xmac.xarr.xr13.x14.data xmac.xarr.xr13.x14.datan xmac.xarr.xr13.x15.data
+ xmac.xarr.xr13.x15.datan xmac.xarr.xr14.x0.data xmac.xarr.xr14.x0.datan xmac.xarr.xr14.x1.data
+ xmac.xarr.xr14.x1.datan xmac.xarr.xr14.x2.data xmac.xarr.xr14.x2.datan xmac.xarr.xr14.x3.data
+ xmac.xarr.xr14.x3.datan xmac.xarr.xr14.x4.data xmac.xarr.xr14.x4.datan xmac.xarr.xr14.x5.data
+ xmac.xarr.xr14.x5.datan xmac.xarr.xr14.x6.data xmac.xarr.xr14.x6.datan xmac.xarr.xr14.x7.data
+ xmac.xarr.xr14.x7.datan xmac.xarr.xr14.x8.data xmac.xarr.xr14.x8.datan xmac.xarr.xr14.x9.data
+ xmac.xarr.xr14.x9.datan xmac.xarr.xr14.x10.data xmac.xarr.xr14.x10.datan xmac.xarr.xr14.x11.data
+ xmac.xarr.xr14.x11.datan xmac.xarr.xr14.x12.data xmac.xarr.xr14.x12.datan xmac.xarr.xr14.x13.data
+ xmac.xarr.xr14.x13.datan xmac.xarr.xr14.x14.data xmac.xarr.xr14.x14.datan xmac.xarr.xr14.x15.data
+ xmac.xarr.xr14.x15.datan xmac.xarr.xr15.x0.data xmac.xarr.xr15.x0.datan xmac.xarr.xr15.x1.data
+ xmac.xarr.xr15.x1.datan xmac.xarr.xr15.x2.data xmac.xarr.xr15.x2.datan xmac.xarr.xr15.x3.data
+ xmac.xarr.xr15.x3.datan xmac.xarr.xr15.x4.data xmac.xarr.xr15.x4.datan xmac.xarr.xr15.x5.data
+ xmac.xarr.xr15.x5.datan xmac.xarr.xr15.x6.data xmac.xarr.xr15.x6.datan xmac.xarr.xr15.x7.data
+ xmac.xarr.xr15.x7.datan xmac.xarr.xr15.x8.data xmac.xarr.xr15.x8.datan xmac.xarr.xr15.x9.data
+ xmac.xarr.xr15.x9.datan xmac.xarr.xr15.x10.data xmac.xarr.xr15.x10.datan xmac.xarr.xr15.x11.data
+ xmac.xarr.xr15.x11.datan xmac.xarr.xr15.x12.data xmac.xarr.xr15.x12.datan xmac.xarr.xr15.x13.data
+ xmac.xarr.xr15.x13.datan xmac.xarr.xr15.x14.data xmac.xarr.xr15.x14.datan xmac.xarr.xr15.x15.data
+ xmac.xarr.xr15.x15.datan
stop when v(done) > 0.8
tran 1n 4.5u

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
  let row1_split{$cell} = v(xmac.xarr.xr1.x{$cell}.data) - v(xmac.xarr.xr1.x{$cell}.datan)
  set names = "$names row1_split{$cell}"
end
wrdata row1.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row2_split{$cell} = v(xmac.xarr.xr2.x{$cell}.data) - v(xmac.xarr.xr2.x{$cell}.datan)
  set names = "$names row2_split{$cell}"
end
wrdata row2.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row3_split{$cell} = v(xmac.xarr.xr3.x{$cell}.data) - v(xmac.xarr.xr3.x{$cell}.datan)
  set names = "$names row3_split{$cell}"
end
wrdata row3.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row4_split{$cell} = v(xmac.xarr.xr4.x{$cell}.data) - v(xmac.xarr.xr4.x{$cell}.datan)
  set names = "$names row4_split{$cell}"
end
wrdata row4.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row5_split{$cell} = v(xmac.xarr.xr5.x{$cell}.data) - v(xmac.xarr.xr5.x{$cell}.datan)
  set names = "$names row5_split{$cell}"
end
wrdata row5.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row6_split{$cell} = v(xmac.xarr.xr6.x{$cell}.data) - v(xmac.xarr.xr6.x{$cell}.datan)
  set names = "$names row6_split{$cell}"
end
wrdata row6.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row7_split{$cell} = v(xmac.xarr.xr7.x{$cell}.data) - v(xmac.xarr.xr7.x{$cell}.datan)
  set names = "$names row7_split{$cell}"
end
wrdata row7.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row8_split{$cell} = v(xmac.xarr.xr8.x{$cell}.data) - v(xmac.xarr.xr8.x{$cell}.datan)
  set names = "$names row8_split{$cell}"
end
wrdata row8.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row9_split{$cell} = v(xmac.xarr.xr9.x{$cell}.data) - v(xmac.xarr.xr9.x{$cell}.datan)
  set names = "$names row9_split{$cell}"
end
wrdata row9.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row10_split{$cell} = v(xmac.xarr.xr10.x{$cell}.data) - v(xmac.xarr.xr10.x{$cell}.datan)
  set names = "$names row10_split{$cell}"
end
wrdata row10.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row11_split{$cell} = v(xmac.xarr.xr11.x{$cell}.data) - v(xmac.xarr.xr11.x{$cell}.datan)
  set names = "$names row11_split{$cell}"
end
wrdata row11.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row12_split{$cell} = v(xmac.xarr.xr12.x{$cell}.data) - v(xmac.xarr.xr12.x{$cell}.datan)
  set names = "$names row12_split{$cell}"
end
wrdata row12.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row13_split{$cell} = v(xmac.xarr.xr13.x{$cell}.data) - v(xmac.xarr.xr13.x{$cell}.datan)
  set names = "$names row13_split{$cell}"
end
wrdata row13.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row14_split{$cell} = v(xmac.xarr.xr14.x{$cell}.data) - v(xmac.xarr.xr14.x{$cell}.datan)
  set names = "$names row14_split{$cell}"
end
wrdata row14.txt $names
set names = ""
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row15_split{$cell} = v(xmac.xarr.xr15.x{$cell}.data) - v(xmac.xarr.xr15.x{$cell}.datan)
  set names = "$names row15_split{$cell}"
end
wrdata row15.txt $names
.endc

.end
