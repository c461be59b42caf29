* ------------------------------------------------------------------------------
* row.sp   Second evaluation of a boot on row 0
* ------------------------------------------------------------------------------

.include cells/tk_array.spice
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

vclk   clk_src   0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrstn  rstn_src  0  pwl(0 0 12n 0 12.1n {vdd})
vprg1  prg1_src  0  {vdd}
vprg0  prg0_src  0  0

aadc [clk_src rstn_src prg1_src prg0_src q3 q2 q1 q0 rdy]
+ [d_clk d_rstn d_prg1 d_prg0 d_q3 d_q2 d_q1 d_q0 d_rdy] to_logic
.model to_logic adc_bridge in_low=0.8 in_high=0.8 rise_delay=10p fall_delay=10p

ahost [d_clk d_rstn d_prg1 d_prg0 d_q3 d_q2 d_q1 d_q0 d_rdy]
+ [d_row3 d_row2 d_row1 d_row0 d_p1 d_pre d_wle d_col1 d_col0 d_sae d_ready d_busy d_err d_done
+ d_k15 d_k14 d_k13 d_k12 d_k11 d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/tk_macro_host.vvp"] delay=10p

adac [d_row3 d_row2 d_row1 d_row0 d_p1 d_pre d_wle d_col1 d_col0 d_sae]
+ [s_row3 s_row2 s_row1 s_row0 s_p1 s_pre s_wle s_col1 s_col0 s_sae] to_analog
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
xosae s_sae  vss vss vdd_seq vdd_seq sae    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xmac vdda_array vdda_replica vdda_read vdd vss row0 row1 row2 row3 p1 pre_in wle
+ col0 col1 sae q0 q1 q2 q3 rdy tk_macro_metered

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* The second evaluation runs from the first fall of p1 (its reset) to the
* second. Energy is the charge from every metered supply over that span
* times the supply, over 16 bits. t_cycle_ns ends at the fourth read's sae
* fall, when the sequencer has taken q.

.control
save vdd i(varray) i(vreplica) i(vread) i(vdrivers) p1 sae xmac.supn1_0 xmac.supn2_0 xmac.wl0
+ xmac.xdrv.ph2 xmac.xdrv.wl_en xmac.vrep xmac.xrep.x0.data xmac.xrep.x0.datan xmac.xrep.x1.data
+ xmac.xrep.x1.datan xmac.xrep.x2.data xmac.xrep.x2.datan xmac.xrep.x3.data xmac.xrep.x3.datan
+ xmac.xrep.x4.data xmac.xrep.x4.datan xmac.xrep.x5.data xmac.xrep.x5.datan xmac.xrep.x6.data
+ xmac.xrep.x6.datan xmac.xrep.x7.data xmac.xrep.x7.datan xmac.xrep.x8.data xmac.xrep.x8.datan
+ xmac.xrep.x9.data xmac.xrep.x9.datan xmac.xrep.x10.data xmac.xrep.x10.datan xmac.xrep.x11.data
+ xmac.xrep.x11.datan xmac.xrep.x12.data xmac.xrep.x12.datan xmac.xrep.x13.data xmac.xrep.x13.datan
+ xmac.xrep.x14.data xmac.xrep.x14.datan xmac.xrep.x15.data xmac.xrep.x15.datan
tran 1n 650n

let vs = v(vdd)[0]
let half = vs / 2
meas tran t_start when v(p1)=$&half fall=1
meas tran t_end when v(p1)=$&half fall=2
meas tran t_read4 when v(sae)=$&half fall=8
meas tran t_phase1 when v(xmac.supn1_0)=$&half fall=2
meas tran t_phase2 when v(xmac.supn2_0)=$&half fall=2
meas tran t_wl when v(xmac.wl0)=$&half rise=2
meas tran t_ph2 when v(xmac.xdrv.ph2)=$&half rise=2
meas tran t_wl_en when v(xmac.xdrv.wl_en)=$&half rise=2
meas tran vddv_rep_ph2 find v(xmac.vrep) at=$&t_ph2
meas tran vddv_rep_wl_en find v(xmac.vrep) at=$&t_wl_en

* timing and order
let t_cycle_ns = (t_read4 - t_start) * 1e9
let in_order = (t_phase1 gt t_start) * (t_phase2 gt t_phase1) * (t_wl gt t_phase2) * (t_wl_en gt t_ph2)
echo "t_cycle_ns = $&t_cycle_ns"
echo "in_order = $&in_order"
let ph1_to_ph2_ns = (t_ph2 - t_phase1) * 1e9
let ph2_to_wl_ns = (t_wl - t_ph2) * 1e9
echo "ph1_to_ph2_ns = $&ph1_to_ph2_ns"
echo "ph2_to_wl_ns = $&ph2_to_wl_ns"
echo "vddv_rep_ph2 = $&vddv_rep_ph2"
echo "vddv_rep_wl_en = $&vddv_rep_wl_en"

* replica cells not yet split when ph2 latches
let unsplit = 0
let split_min = 10
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran node_a find v(xmac.xrep.x{$cell}.data) at=$&t_ph2
  meas tran node_b find v(xmac.xrep.x{$cell}.datan) at=$&t_ph2
  let split = abs(node_a - node_b)
  if split lt vddv_rep_ph2 / 2
    let unsplit = unsplit + 1
  end
  if split lt split_min
    let split_min = split
  end
end
let replica_split_min_mv = split_min * 1e3
echo "replica_unsplit = $&unsplit"
echo "replica_split_min_mv = $&replica_split_min_mv"

* energy by block over the second evaluation, fJ a bit
meas tran q_array integ i(varray) from=t_start to=t_end
meas tran q_replica integ i(vreplica) from=t_start to=t_end
meas tran q_read integ i(vread) from=t_start to=t_end
meas tran q_drivers integ i(vdrivers) from=t_start to=t_end
let e_array_fj = -q_array * vs * 1e15 / 16
let e_replica_fj = -q_replica * vs * 1e15 / 16
let e_read_fj = -q_read * vs * 1e15 / 16
let e_drivers_fj = -q_drivers * vs * 1e15 / 16
let fj_per_bit = e_array_fj + e_replica_fj + e_read_fj + e_drivers_fj
echo "fj_per_bit = $&fj_per_bit"
echo "e_array_fj = $&e_array_fj"
echo "e_replica_fj = $&e_replica_fj"
echo "e_read_fj = $&e_read_fj"
echo "e_drivers_fj = $&e_drivers_fj"
.endc

.end
