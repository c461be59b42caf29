* ------------------------------------------------------------------------------
* row.sp   Second evaluation of a boot on row 0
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
* One meter a block: array (row 0, detectors, idle rows 1 to 15), replica,
* read path and drivers. The sequencer's output cells sit on vseq, apart.

vss       vss          0  0
varray    vdda_array   0  {vdda}
vreplica  vdda_replica 0  {vdda}
vread     vdda_read    0  {vdda}
vdrivers  vdd          0  {vdd}
vseq      vdd_seq      0  {vdd}

* ------------------------------------------------------------------------------
* Sequencer and host in d_cosim
* ------------------------------------------------------------------------------
* program 2 starts a boot. Bridges switch at 0.8 V, inside the input range of
* every corner.

* The clock drives only the bridge, so its edges take 1 ns. Every source edge
* limits the time step of the whole circuit, and slow edges cost fewer steps.
vclk   clk_src   0  pulse(0 {vdd} 4.5n 1n 1n 4n 10n)
vrstn  rstn_src  0  pwl(0 0 12n 0 12.1n {vdd})
vprg1  prg1_src  0  {vdd}
vprg0  prg0_src  0  0

aadc [clk_src rstn_src prg1_src prg0_src q3 q2 q1 q0 rdy]
+ [d_clk d_rstn d_prg1 d_prg0 d_q3 d_q2 d_q1 d_q0 d_rdy] to_logic
.model to_logic adc_bridge in_low=0.8 in_high=0.8 rise_delay=10p fall_delay=10p

ahost [d_clk d_rstn d_prg1 d_prg0 d_q3 d_q2 d_q1 d_q0 d_rdy]
+ [d_row3 d_row2 d_row1 d_row0 d_p1 d_pre d_wle d_col1 d_col0 d_colen d_sae d_ready d_busy d_err d_done
+ d_k15 d_k14 d_k13 d_k12 d_k11 d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/tk_macro_host.vvp"] delay=10p

adac [d_row3 d_row2 d_row1 d_row0 d_p1 d_pre d_wle d_col1 d_col0 d_colen d_sae]
+ [s_row3 s_row2 s_row1 s_row0 s_p1 s_pre s_wle s_col1 s_col0 s_colen s_sae] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* sequencer output cells
xor3  s_row3 vss vss vdd_seq vdd_seq row3   sky130_fd_sc_hd__buf_2
xor2  s_row2 vss vss vdd_seq vdd_seq row2   sky130_fd_sc_hd__buf_2
xor1  s_row1 vss vss vdd_seq vdd_seq row1   sky130_fd_sc_hd__buf_2
xor0  s_row0 vss vss vdd_seq vdd_seq row0   sky130_fd_sc_hd__buf_2
xop1  s_p1   vss vss vdd_seq vdd_seq p1     sky130_fd_sc_hd__buf_2
xopre s_pre  vss vss vdd_seq vdd_seq pre_in sky130_fd_sc_hd__buf_2
xowle s_wle  vss vss vdd_seq vdd_seq wle    sky130_fd_sc_hd__buf_2
xoc1  s_col1 vss vss vdd_seq vdd_seq col1   sky130_fd_sc_hd__buf_2
xoc0  s_col0 vss vss vdd_seq vdd_seq col0   sky130_fd_sc_hd__buf_2
xocen s_colen vss vss vdd_seq vdd_seq col_en sky130_fd_sc_hd__buf_2
xosae s_sae  vss vss vdd_seq vdd_seq sae    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xmac vdda_array vdda_replica vdda_read vdd vss row0 row1 row2 row3 p1 pre_in wle
+ col0 col1 col_en sae q0 q1 q2 q3 rdy tk_macro_metered

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* benches/meas_row.py measures the second evaluation, from the first fall of
* p1 (its reset) to the second. Energy is the charge from every metered
* supply over that span times the supply, over 16 bits. t_cycle_ns ends at
* the fourth read's sae fall, when the sequencer has taken q.

.control
save vdd vdda_array i(varray) i(vreplica) i(vread) i(vdrivers) p1 sae xmac.supn1_0 xmac.supn2_0 xmac.wl0
+ xmac.xdrv.ph2 xmac.xdrv.wl_en xmac.vrep
+ xmac.sel_n0 xmac.sel_n1 xmac.sel_n2 xmac.sel_n3
+ xmac.xrp.dl0 xmac.xrp.dlb0 xmac.xrp.dl1 xmac.xrp.dlb1 xmac.xrp.dl2 xmac.xrp.dlb2 xmac.xrp.dl3 xmac.xrp.dlb3
+ xmac.xrep.x0.data xmac.xrep.x0.datan xmac.xrep.x1.data
+ xmac.xrep.x1.datan xmac.xrep.x2.data xmac.xrep.x2.datan xmac.xrep.x3.data xmac.xrep.x3.datan
+ xmac.xrep.x4.data xmac.xrep.x4.datan xmac.xrep.x5.data xmac.xrep.x5.datan xmac.xrep.x6.data
+ xmac.xrep.x6.datan xmac.xrep.x7.data xmac.xrep.x7.datan xmac.xrep.x8.data xmac.xrep.x8.datan
+ xmac.xrep.x9.data xmac.xrep.x9.datan xmac.xrep.x10.data xmac.xrep.x10.datan xmac.xrep.x11.data
+ xmac.xrep.x11.datan xmac.xrep.x12.data xmac.xrep.x12.datan xmac.xrep.x13.data xmac.xrep.x13.datan
+ xmac.xrep.x14.data xmac.xrep.x14.datan xmac.xrep.x15.data xmac.xrep.x15.datan
+ xmac.xarr.vddv0
+ xmac.xarr.xcore.x0_data  xmac.xarr.xcore.x0_datan  xmac.xarr.xcore.x1_data  xmac.xarr.xcore.x1_datan
+ xmac.xarr.xcore.x2_data  xmac.xarr.xcore.x2_datan  xmac.xarr.xcore.x3_data  xmac.xarr.xcore.x3_datan
+ xmac.xarr.xcore.x4_data  xmac.xarr.xcore.x4_datan  xmac.xarr.xcore.x5_data  xmac.xarr.xcore.x5_datan
+ xmac.xarr.xcore.x6_data  xmac.xarr.xcore.x6_datan  xmac.xarr.xcore.x7_data  xmac.xarr.xcore.x7_datan
+ xmac.xarr.xcore.x8_data  xmac.xarr.xcore.x8_datan  xmac.xarr.xcore.x9_data  xmac.xarr.xcore.x9_datan
+ xmac.xarr.xcore.x10_data xmac.xarr.xcore.x10_datan xmac.xarr.xcore.x11_data xmac.xarr.xcore.x11_datan
+ xmac.xarr.xcore.x12_data xmac.xarr.xcore.x12_datan xmac.xarr.xcore.x13_data xmac.xarr.xcore.x13_datan
+ xmac.xarr.xcore.x14_data xmac.xarr.xcore.x14_datan xmac.xarr.xcore.x15_data xmac.xarr.xcore.x15_datan
* The run stops once p1 falls the second time, which ends the measured
* evaluation: after 335 ns, when the first reset is over at every corner and
* crossing recorded (first fall at 205 to 265 ns, second at 365 ns or later).
* A stop before the second fall leaves meas_row.py without it, and it fails.
stop when time > 335n when v(p1) < 0.3
tran 1n 650n

* waveforms for benches/meas_row.py
let vdda = v(vdda_array)
let i_array = i(varray)
let i_replica = i(vreplica)
let i_read = i(vread)
let i_drivers = i(vdrivers)
let supn1 = v(xmac.supn1_0)
let supn2 = v(xmac.supn2_0)
let wl = v(xmac.wl0)
let ph2 = v(xmac.xdrv.ph2)
let wl_en = v(xmac.xdrv.wl_en)
let vrep = v(xmac.vrep)
set names = "vdd vdda p1 sae supn1 supn2 wl ph2 wl_en vrep i_array i_replica i_read i_drivers"
foreach select 0 1 2 3
  let sel{$select} = v(xmac.sel_n{$select})
  set names = "$names sel{$select}"
end
foreach amplifier 0 1 2 3
  let dl{$amplifier} = v(xmac.xrp.dl{$amplifier})
  let dlb{$amplifier} = v(xmac.xrp.dlb{$amplifier})
  set names = "$names dl{$amplifier} dlb{$amplifier}"
end
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rep_data{$cell} = v(xmac.xrep.x{$cell}.data)
  let rep_datan{$cell} = v(xmac.xrep.x{$cell}.datan)
  set names = "$names rep_data{$cell} rep_datan{$cell}"
end

* Row 0's own cells, by the flat names of the extracted tk_core, go to a file
* of their own. Added to the one names list, they made ngspice abort with a
* heap error after the run.
let vddv0 = v(xmac.xarr.vddv0)
set rownames = "vddv0"
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row_data{$cell} = v(xmac.xarr.xcore.x{$cell}_data)
  let row_datan{$cell} = v(xmac.xarr.xcore.x{$cell}_datan)
  set rownames = "$rownames row_data{$cell} row_datan{$cell}"
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt $names
wrdata row0.txt $rownames
.endc

.end
