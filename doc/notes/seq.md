# Sequencer design notes

## 1. Design

tk_seq is one state machine with a two-flop synchroniser on rdy. A start in IDLE clears key_o, mask_o, the counters, ready and err, and either refuses the mode (lock high with raw or enrol, or mode 3) by raising err, or starts a run. Boot and enrol evaluate each row 15 times back to back and keep one 4-bit ones counter per column, so 16 counters serve the whole array. After the fifteenth evaluation of a row the vote is written and the counters are cleared. Raw mode runs one evaluation and writes the count's LSB, so it shares the vote state. The states are listed below.

| State | p1 | pre_n | wle | Leaves when |
|---|---|---|---|---|
| IDLE | 0 | 1 | 0 | start, not refused |
| RESET | 0 | 0 | 0 | synchronised rdy reads 0 |
| WAIT_RDY | 1 | 1 | 1 | synchronised rdy reads 1, or the watchdog expires |
| READ | 1 | 1 | 1 | eighth step, with the fourth q taken |
| VOTE | 0 | 0 | 0 | after one cycle, to RESET or IDLE |

Each read takes two cycles. col is set while sae is low, sae is high for one cycle, and q is taken at the edge that drops sae, 10 ns after the latch fired. p1, wle and sae fall together at the fourth read and pre_n falls with them. mode and raw_row are held from the start, so inputs that change during a run have no effect. mask_o is cleared at every start like key_o, so it is valid only after an enrolment with ready high.

## 2. Timing

The figures below hold at a 10 ns clock.

| Interval | Cycles |
|---|---|
| Precharge before the first p1 rise of a run | 1 |
| p1 low between evaluations of a run | 3 (handshake) |
| rdy to reads, through the synchroniser | 2 to 3 |
| Reads, col set to fourth sae | 8 |
| Watchdog, p1 rise to abort | 26 |
| Worst reset to fourth read in the bench, rdy at 100 ns | 22.1 |

RESET has no cycle count of its own. Inside a run the handshake holds p1 low for three cycles, because rdy was high when p1 fell and takes two flops to read 0. Between runs p1 has been low for at least the idle cycle and the cycle of RESET. A fixed two-cycle minimum in RESET was left out because it would already flush a stale rdy from the synchroniser and so hide a missing handshake from the bench.

The watchdog accepts an rdy that arrives up to 24 cycles after p1 rose and counts two more cycles for the synchroniser. The bench runs one evaluation with rdy at 235 ns to hold that edge.

## 3. Verification

The bench drives tk_seq through a behavioural stub. The stub clears rdy 0.5 ns after p1 falls and sets it 40 to 100 ns after p1 rises (seeded), opens its wordline when rdy and wle are high, and draws each cell's power-up value at p1 rise from the probabilities in tests/cases/seq_responses.txt. It counts a failure on sae with its wordline low, sae with precharge on, a read out of column order, col moving during sae, row moving with p1 high, wle without p1, p1 rising with precharge on or less than 20 ns after it fell, a precharge shorter than a cycle, an evaluation ending short of four reads, and a row cycle above 250 ns. The bench computes key and mask from the bits the stub delivered and checks all 512 output bits after every run.

| Case | Checked |
|---|---|
| enrol, boot with the enrolled mask, boot with a random mask | every mask and key bit, 15 reads a cell, 240 evaluations |
| raw after boot, raw rows 15, 10, 5 and 0 back to back | row bits as read, every other bit 0 |
| start while busy, twice with other modes | the boot completes unchanged |
| rst_n during an enrolment | every output cleared at once, then a clean enrolment |
| watchdog in row 2 of a boot | err, abort 26 to 28 cycles after p1 rose, key_o and mask_o 0, then a raw run |
| raw and enrol under lock, mode 3 | err, no p1 rise, key_o and mask_o 0 |
| boot under lock | every key bit |
| ready and result held | 20 cycles after each of the main runs |

The reset test lowers rst_n before any clock edge and counts unknown output bits (525 in all) right after the fall and again after four clock edges under reset, and reports the sum. tests/faults/stale_rdy.patch removes the handshake from RESET. The bench then gives failures = 7111 (sae with the wordline low, p1 low for 10 ns), against 0 for the clean design.

In ngspice, tk_seq runs through d_cosim inside tb/tk_macro_host.sv, which adds the SoC host of the macro benches. Before that host existed, a scratch deck with an RC-delayed copy of p1 as rdy ran two raw starts under signoff sim at tt: p1, wle, sae and col followed the order above, ready rose after each start, and the second p1 rise waited for rdy to fall.

## 4. Design failures

- Icarus rejected a variable index into the packed counter array (logic [15:0][3:0]) inside a loop. The counters became one 64-bit vector read with indexed part-selects, which Icarus, Verilator and Yosys all accept.
