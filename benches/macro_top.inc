* ------------------------------------------------------------------------------
* macro_top.inc   Whole macro with its sequencer and host
* ------------------------------------------------------------------------------
* The including deck sets .param program = 0, 1 or 2 (tb/tk_macro_host.sv).

.include cells/tk_array.spice
.include cells/tk_readpath.spice
.include cells/tk_macro.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vss   vss      0  0
vdda  vdda     0  {vdda}
vdd   vdd      0  {vdd}
vseq  vdd_seq  0  {vdd}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
* Mismatch is drawn in netlist order, so the macro, whose array comes first,
* stands ahead of every other device. The agree bench then draws the same cells.

xmac vdda vdd vss row0 row1 row2 row3 p1 pre_in wle col0 col1 col_en sae q0 q1 q2 q3 rdy
+ tk_macro

* ------------------------------------------------------------------------------
* Sequencer and host in d_cosim
* ------------------------------------------------------------------------------
* Bridges switch at 0.8 V, inside the input range of every corner.

* The clock drives only the bridge, so its edges take 1 ns. Every source edge
* limits the time step of the whole circuit, and slow edges cost fewer steps.
vclk   clk_src   0  pulse(0 {vdd} 4.5n 1n 1n 4n 10n)
vrstn  rstn_src  0  pwl(0 0 12n 0 12.1n {vdd})
vprg1  prg1_src  0  {vdd * floor(program / 2)}
vprg0  prg0_src  0  {vdd * (program - 2 * floor(program / 2))}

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

* host status and key bits, for the measurement only
aflags [d_ready d_err d_done d_k15 d_k14 d_k13 d_k12 d_k11 d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4
+ d_k3 d_k2 d_k1 d_k0]
+ [ready err done key15 key14 key13 key12 key11 key10 key9 key8 key7 key6 key5 key4
+ key3 key2 key1 key0] to_analog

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
