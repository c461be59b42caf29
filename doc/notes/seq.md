# Sequencer design notes

## 1. Design

tk_seq is one state machine with a two-flop synchroniser on rdy. A rising edge of start in IDLE clears key_o, mask_o, the counters, ready and err, and either refuses the mode (lock high with raw or enrol, or mode 3) by raising err, or starts a run. Boot and enrol evaluate each row 15 times back to back and keep one 4-bit ones counter per column, so 16 counters serve the whole array. After the fifteenth evaluation of a row the vote is written and the counters are cleared. Raw mode runs one evaluation and writes the count's LSB, so it shares the vote state. The states are listed below.

| State | p1 | pre_n | wle | Leaves when |
|---|---|---|---|---|
| IDLE | 0 | 1 | 0 | rising edge of start, not refused |
| RESET | 0 | 0 | 0 | synchronised rdy reads 0 |
| WAIT_RDY | 1 | 1 | 1 | synchronised rdy reads 1, or the watchdog expires |
| READ | 1 | 1 | 0 | eighth step, with the fourth q taken |
| VOTE | 0 | 0 | 0 | after one cycle, to RESET or IDLE |

wle falls as READ begins, so the wordline is open only from wl_en to the synchronised rdy. The bit lines have split fully by then and float through the reads. Because no cell is connected during the reads, a dl share costs no supply charge and the precharge at the end never draws through an open cell.

Each read takes two cycles and runs deselect, select and sense in that order. col_en is high for the first cycle of a read and selects the column given by col. sae is col_en delayed to the falling edge and cut by col_en, so it is high in the second half of that cycle. q is taken on the rising edge that drops col_en and sae. col moves on the next falling edge, in the middle of the cycle in which no column is selected. The first read is preceded by one such cycle, in which the wordline closes. dl is not precharged between reads (doc/notes/readdrv.md), so the only order that matters is that no column is selected while col moves or while the wordline is open. The timing of one read is shown below (R is a rising edge, F a falling one).

| Signal | R0 | F0 | R1 | F1 | R2 |
|---|---|---|---|---|---|
| col_en | rises | | falls | | rises (next read) |
| sae | | rises | falls | | |
| q taken | | | yes | | |
| col | | | | moves | |

sae is an AND of a rising-edge and a falling-edge flop, which change on different edges, so it cannot glitch.

p1 and sae fall together at the fourth read and pre_n falls with them. mode and raw_row are held from the start, so inputs that change during a run have no effect. mask_o is cleared at every start like key_o, so it is valid only after an enrolment with ready high.

start is sampled on every clock edge by one flop (start_last), and a run begins only on an edge where start is high and start_last low. A start held high across the end of a run therefore leaves ready, key_o and mask_o held, and the next run needs start to fall and rise again. A rising edge while busy is ignored and not remembered. start_last resets low, so a start pulse in the first cycle after rst_n is taken, and a start held high through rst_n begins one run. The SoC must hold start low for at least one clock edge between runs. tb/tk_macro_host.sv already does so, because it raises start for one cycle a run.

## 2. Timing

The figures below hold at a 10 ns clock.

| Interval | Cycles |
|---|---|
| Precharge before the first p1 rise of a run | 1 |
| p1 low between evaluations of a run | 3 (handshake) |
| rdy to reads, through the synchroniser | 2 to 3 |
| Reads, rdy seen to fourth q taken | 8 |
| Watchdog, p1 rise to abort | 26 |
| Worst reset to fourth read in the bench, rdy at 100 ns | 22.6 |

RESET has no cycle count of its own. Inside a run the handshake holds p1 low for three cycles, because rdy was high when p1 fell and takes two flops to read 0. Between runs p1 has been low for at least the idle cycle and the cycle of RESET. A fixed two-cycle minimum in RESET was left out because it would already flush a stale rdy from the synchroniser and so hide a missing handshake from the bench.

The watchdog accepts an rdy that arrives up to 24 cycles after p1 rose and counts two more cycles for the synchroniser. The bench runs one evaluation with rdy at 235 ns to hold that edge.

## 3. Verification

The bench drives tk_seq through a behavioural stub. The stub clears rdy 0.5 ns after p1 falls and sets it 40 to 100 ns after p1 rises (seeded), opens its wordline when rdy and wle are high, and takes each cell's power-up value at p1 rise from the noisy responses in tests/cases/seq_responses.txt. The bench tells the stub the mode of each run. Evaluation k of a row (k = 0 to 14) in an enrolment takes enrol draw k of that row, in a boot it takes boot draw k, and a raw read takes boot draw 0 of its row. The stub counts a failure on sae before the wordline has opened in the evaluation, sae with precharge on, sae with no column selected or less than 2 ns after the select, a read out of column order, col moving during sae or with a column selected, a select with the wordline open or less than 2 ns after the last deselect, a select with p1 low, row moving with p1 high, wle without p1, p1 rising with precharge on or less than 20 ns after it fell, a precharge shorter than a cycle, an evaluation ending short of four reads, a row powered more than 15 times in a run, and a row cycle above 250 ns. The bench computes key and mask from the bits the stub delivered and checks all 512 output bits after every run against them. It also checks mask_o of every enrolment against the file's mask, key_o of every boot against the vote of the file's boot draws with the mask applied, key_o of every boot with the enrolled mask against the file's key, and each raw row against boot draw 0.

| Case | Checked |
|---|---|
| enrol, boot with the enrolled mask, boot with a random mask | every mask and key bit, 15 reads a cell, 240 evaluations |
| raw after boot, raw rows 15, 10, 5 and 0 back to back | row bits as read, every other bit 0 |
| start while busy, twice with other modes | the boot completes unchanged |
| start held high across the end of an enrolment and a boot | ready, key_o and mask_o held 20 cycles with no p1 rise; a second rising edge starts the boot |
| start held high through rst_n | one raw run, then held |
| rst_n during an enrolment | every output cleared at once, then a clean enrolment |
| watchdog in row 2 of a boot | err, abort 26 to 28 cycles after p1 rose, key_o and mask_o 0, then a raw run |
| raw and enrol under lock, mode 3 | err, no p1 rise, key_o and mask_o 0 |
| boot under lock | every key bit |
| ready and result held | 20 cycles after each of the main runs |

The bench checks 16032 output bits in all. The reset test lowers rst_n before any clock edge and counts unknown output bits (526 in all) right after the fall and again after four clock edges under reset, and reports the sum. tests/faults/stale_rdy.patch removes the handshake from RESET. The bench then gives failures = 11145 (sae before the wordline opened, p1 low for 10 ns), against 0 for the clean design.

### 3.1 Response file

tests/cases/seq_responses.txt is generated and must not be edited. It is written from a P(one) file, 256 probabilities one a line with cell = 16*row + column and # comments allowed, by the command below.

```
python3 model/responses.py tests/cases/p_one.txt tests/cases/seq_responses.txt --seed 1
```

Each cell is drawn 15 times for each mode, as independent Bernoulli draws at its P(one) from numpy's default_rng(seed), enrolment first. The file begins with comment lines that name the command, the P(one) file and the seed. Its data lines are given in the table below, in this order. Each word is 64 hex digits holding cell i at bit i of a 256-bit number, so the last digit holds cells 0 to 3 with cell 0 as its LSB.

| Line | Count | Content |
|---|---|---|
| enrol K WORD | 15, K = 0 to 14 | evaluation K of every cell in an enrolment |
| boot K WORD | 15, K = 0 to 14 | evaluation K of every cell in a boot |
| mask WORD | 1 | cells with 2 to 13 ones of the 15 enrol draws |
| key WORD | 1 | cells with 8 ones or more of the 15 boot draws, with the mask bits at 0 |

tests/cases/p_one.txt holds, for now, the probabilities that the former stand-in script wrote (seed 7), until the error model writes its own P(one) there and the file is generated again. The stub fails on a missing file, a line that is not one of the four forms, a word that is not 64 hex digits, and any line missing or given twice, and the bench fails when the file's mask or key does not follow from its draws. tests/test_responses.py holds the writer's known-answer tests.

In ngspice, tk_seq runs through d_cosim inside tb/tk_macro_host.sv, which adds the SoC host of the macro benches. Before that host existed, a scratch deck with an RC-delayed copy of p1 as rdy ran two raw starts under signoff sim at tt: p1, wle, sae and col followed the order above, ready rose after each start, and the second p1 rise waited for rdy to fall.

## 4. Design failures

- The stub's sae checks first ran in the same time step as the select, so a sequencer whose sae rose together with col_en still passed (failures = 0). The checks now wait 10 ps and compare with the time sae rose, and that sequencer gives failures = 7068.
- The deselect and the dl precharge request left the sequencer on the same edge, and in the macro the dl precharge could turn on before the pass gates were off. The drivers held the dl precharge until all four selects read off, until the dl precharge was removed (doc/notes/readdrv.md).
- A start held high in IDLE began another run one cycle after ready and cleared key_o and mask_o. start now acts on its rising edge.
- start_last first reset high, so that a start held through rst_n would begin nothing. A start pulse in the first cycle after rst_n was then lost, and the enrolment after rst_n in the bench never finished. start_last now resets low.
- Icarus rejected a variable index into the packed counter array (logic [15:0][3:0]) inside a loop. The counters became one 64-bit vector read with indexed part-selects, which Icarus, Verilator and Yosys all accept.
