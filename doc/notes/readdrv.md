# Read path and drivers: design notes

## 1. Design

The wordline of the selected row opens once wl_en is latched and closes when the sequencer starts the reads, 20 to 30 ns later. The bit lines split fully in about 1 ns and then float through the four reads, so no cell is connected while a dl is shared or the bit lines are precharged again. A swing-limited read was tried and dropped (section 5): the minimum-size cells' read currents spread too widely under an under-driven wordline.

Each column has two precharge PMOS (tk_precharge), 0.42/0.25 um. Both lines end every evaluation at vdda, so there is no equaliser. Four columns share one sense amplifier (tk_sa) through minimum PMOS pass gates (tk_colmux). dl and dlb are not precharged between reads. Two minimum PMOS in the multiplexer restore them with the bit lines while pre_n is low, once an evaluation, and otherwise keep them on a DC path to vdda while every select is off. The amplifier is a StrongARM latch with a 1/0.3 um NMOS input pair and minimum latch, tail and reset devices. Only its outputs are reset while sae is low (the pair's drains follow through the latch to a threshold below vdda), and a NAND SR latch holds q between sae pulses. tk_readpath holds 16 precharge cells, 4 multiplexers and 4 amplifiers, with estimated wire loads.

Each read runs deselect, select and sense, with no overlap. The sequencer gives col_en and sae half-cycle timing (doc/notes/seq.md). A select is a nand3 of col_en and the decoded col, so col can move while col_en is low without selecting anything.

Without a dl precharge, a read starts from whatever level the previous column left on dl. Charge is only moved between dl and the bit lines while the wordline is closed, so the dl share costs no supply charge of its own. The worst case is a high bit line shared onto a dl left low by the previous column, beside a low bit line shared onto a dlb left high. The high side then settles at (C_dl V_low + C_bl V_dd)/(C_dl + C_bl), with C_dl about 7 fF and C_bl about 18 fF, and the low side stops near |Vtp| because a PMOS pass gate passes a low level only that far. The first read of an evaluation starts from dl at vdda. The figures below come from the row bench at tt (2 samples, schematic).

| Level at sae rise | First read | Later reads |
|---|---|---|
| High side (V) | 1.79 | 1.55 to 1.57 after a low, 1.80 to 1.88 after a high |
| Low side (V) | 0.71 to 0.76 | 0.63 to 0.76 |
| Smallest split (mV) | | 802 to 820 |

A high dl that is not precharged is lifted 60 to 80 mV above vdda by the deselect edges coupled through its pass gates. That forward-biases the pass gates' drain junctions by less than 0.1 V and is harmless.

tk_drivers is built from sky130_fd_sc_hd cells on vdd. The selected row and the replica use the same header drive (tk_hdrdrv), whose rst driver is an and3_1 because reset lasts three cycles. The wordline gate wlg, the and of wl_en and wle, and ph2 reach only the selected group of four rows, through and2 gates on the upper predecode (whi0 to whi3, ph2g0 to ph2g3), so each broadcast net carries four loads and a short wire. Each wordline is an and2_1 of its lower predecode and its group's whi. rdy is the latched wl_en. ph2 and wl_en are set-only latches (o21a) cleared while p1 is low, and wl_en is set only by det_st AND ph2 AND supn2_rep sensed low by a nor2. p1, pre_n and sae are buffered by buf_1.

## 2. Ports

The subcircuits have the following port lists.

| Cell | Ports |
|---|---|
| tk_precharge | vdda bl blb pre_n |
| tk_colmux | vdda bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel_n0 sel_n1 sel_n2 sel_n3 pre_n dl dlb |
| tk_sa | vdda vss inp inn sae q |
| tk_readpath | vdda vss pre_n sel_n0..3 sae bl0 blb0 .. bl15 blb15 q0..q3 |
| tk_drivers | vdd vss row0..3 p1 wle col0 col1 col_en sae_in pre_in det_lo det_st supn1_0..15 supn2_0..15 rst0..15 wl0..15 supn1_rep supn2_rep rst_rep pre_n sae sel_n0..3 rdy |
| tk_macro | vdda vdd vss row0..3 p1 pre_in wle col0 col1 col_en sae_in q0..q3 rdy |

In a deck without the sequencer, col_en is held low.

## 3. Energy

Energy per evaluated bit is the supply charge of one evaluation, from the start of reset to the next, times the supply, over 16 bits. The budget below is made net by net from the netlists, as C V^2 times the full cycles of one evaluation, over 16. Gate loads are W L times 8.4 fF/um^2 plus 0.27 fF/um of overlap on each side, kit inputs take their Liberty pin capacitance, and each driver output adds 2 fF. The drivers' internal charge is not in it.

| Net | C (fF) | Cycles | fJ a bit |
|---|---|---|---|
| pre_n, 32 precharge and 8 dl restore gates and 56 um | 54.8 | 1 | 11.1 |
| sae, four amplifiers and 56 um | 22.3 | 4 | 18.0 |
| sel_n0..3, eight pass gates and 56 um each | 20.7 | 4 | 16.8 |
| colb0, colb1 | 6.7 | 3 | 4.1 |
| wl0, 32 access gates | 26.2 | 1 | 5.3 |
| wlg and one whi | 22.0 | 1 | 4.5 |
| wl_en and rdy | 12.0 | 1 | 2.4 |
| ph2 and one ph2g | 28.2 | 1 | 5.7 |
| p1d | 26.5 | 1 | 5.4 |
| hi0 | 25.4 | 1 | 5.1 |
| selb0 | 6.9 | 1 | 1.4 |
| Drivers' nets above, in all | | | 79.7 |

The dl precharge's own nets, dlpre_n (19.2 fF, 15.6 fJ a bit) and its interlock (4.4 fF, 3.6 fJ a bit), are gone. The header drives (rst, supn1, supn2 of row 0 and the replica) are not in the table.

Each cell of the drivers and each instance of the read path was put on its own 0 V meter in a scratch copy of the previous design's row deck (tt, sample 1, schematic). The largest shares are given below, in fJ a bit. They set the order of the changes in section 5.

| Meter | fJ a bit |
|---|---|
| Precharge, 16 columns (bit-line restore) | 56.9 |
| Sense amplifiers, four | 37.5 |
| sae buffer | 16.7 |
| dl precharge nand2b and its and4 interlock | 20.7 |
| Header drive of row 0 and of the replica, each (rst and3_4 9.6 of it) | 15.1, 15.5 |
| Column select nand3, four | 14.2 |
| pre_n buffer | 8.1 |
| Multiplexers (dl precharge) | 7.1 |
| Wordline and2 of row 0 | 6.3 |
| p1 buffer | 5.7 |

A scratch deck of one amplifier (tt, no mismatch, 1.57 V and 0.74 V at its inputs) takes 26 fJ a decision when q holds and 52 fJ when q toggles, so a toggle of the SR latch and q (with 4 fF of wire) costs as much as the decision. With minimum latch NMOS and the smaller q inverter and tie-break device, these became 22 and 44 fJ. The read path's share therefore moves by several fJ a bit with the data of a sample, because q toggles only where two reads in a row differ.

The row bench gives the split below (tt, 2 mismatch samples, schematic). Removing devices reorders the mismatch draws, so the cells' data are not the same in the two designs.

| Block | First circuit | Attempt 2 (CI run) | Attempt 3 |
|---|---|---|---|
| Array | 43 | 46.1 to 46.8 | 44.8 to 45.3 |
| Replica and detectors | 26 | 29.0 to 33.9 | 29.1 |
| Read path | 153 | 95.8 to 98.6 | 95.5 to 100.3 |
| Drivers | 156 | 128.6 | 101.1 |
| Total | 372 to 378 | 302.4 to 305.1 | 270.5 to 275.9 |

In attempt 3, the read path draws 67.2 fJ a bit from reset to the first select (bit lines and dl restored) and 7.2 to 12.1 fJ a bit in each read. The drivers draw 74.2 fJ a bit up to the first select and 7.5 to 8.5 in each read.

## 4. Figures

The figures below come from the schematic. The read bench runs the sequencer in d_cosim through two evaluations of row 0 in a boot. It prints the worst overlap of two column selects, the time a select is on while the wordline is still open, the shortest time from a deselect to the next select, the split at dl at each sae rise, and the number of reads that disagree with the cell read. The offset bench clocks 32 amplifiers, each behind its own multiplexer with column 0 selected, every 4 ns while the input difference ramps from -250 mV to +250 mV about a common mode 0.2 V below vdda. The offset of each is the input difference at the sae rise that first latches q = 1.

Each figure below names its run, all on the design of attempt 3 (row bench at ff: the energy row applies at tt only).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Two selects on at once (ns) | 0 | 0 | 0 | row, 2 samples |
| Split at dl at sense time, smallest (mV) | 802 to 820 | 553 to 571 | 1077 to 1078 | row, 2 samples |
| Row cycle, reset to fourth read (ns) | 180 | 220 | 170 | row, 2 samples |
| Energy per bit (fJ) | 270.5 to 275.9 | 210.1 to 216.4 | 343.3 to 349.3 | row, 2 samples |
| Amplifier offset sigma (mV) | 49.1 to 50.3 | 39.9 to 41.8 | 46.2 to 48.4 | offset, 32 amplifiers in each of 2 samples |
| Amplifier offset mean (mV) | 22.6 to 30.1 | 12.8 to 19.8 | 28.4 to 36.9 | as above |
| Amplifier offset, largest (mV) | 130 to 139 | 102 to 106 | 129 to 137 | as above |
| Smallest split over offset sigma | 16 | 13 | 22 | the two rows above |
| Read errors | 0 | 0 | | macro_ends, 2 samples |

At sf the smallest split is 492 to 497 mV and the row cycle 210 to 220 ns (row, 2 samples), the lowest split of the five corners and 9.8 times the largest offset sigma measured (50.3 mV at tt; the offset bench does not run at sf), and at fs they are 1111 to 1129 mV and 170 ns (row, 2 samples).

With the and3_1 reset drivers, reset takes 0.395 to 0.399 ns at ss (reset bench, 2 samples), against 5 ns. The idle leakage at ff is 27.7 nA (leak bench), of which 6.7 nA is the read path. The read bench was not rerun in attempt 3, so its own figures (select gap, bit-line restore) are not given here.

## 5. Design failures

- A swing-limited read with a slow wordline (0.42/2 um pull-up, about 0.45 V/ns) and a replica column on its own replica wordline did not limit the swing. Row 0 is the drawn block and has no wire load, so its wordline rose twice as fast as the replica's, and every bit line had fallen fully before the replica bit line reached the detector (split at dl 1.02 V, read path 103 fJ a bit, tt). The replica was moved into the rows' own wordlines, which removes the mismatch of the two ramps.
- With the wordline clamped at 0.68 V by a diode-connected NMOS, the read currents of one row spread by a factor of 12 (bit lines fell 40 to 510 mV at the moment the replica tripped), because the minimum access devices then work near threshold where mismatch rules. The split at dl was 8 to 26 mV.
- With a replica column on the rows' own wordlines (four replica cells a row) and the clamp at 0.8 to 0.9 V, the drops in one row still ran from 27 to 1036 mV. A limited swing that keeps the weakest of 256 cells above six amplifier sigmas would need a wordline loop far faster than the 0.4 ns that kit cells give, so the full swing was kept and the energy was taken from the loads instead.
- With the wordline held open through the reads, the precharge at p1's fall fought cells still connected (wl fell 0.48 ns after p1, pre_n 0.15 ns) and each dl share was pulled to 0 V through the open cell. Together this cost about 25 fJ a bit (read path 107 to 112 fJ). The sequencer now closes the wordline as the reads begin (read path 84 to 86 fJ).
- An amplifier with every device at minimum (0.42/0.3 um pair) and no reset on the pair's drains had an offset sigma of 84 to 86 mV at tt, 75 mV at ss and 89 to 90 mV at ff, with a mean of +40 to +65 mV (offset bench, 2 samples each). Restoring the drain resets brought only 56 to 64 mV. A 1/0.3 um pair with 0.84/0.15 um latch NMOS gives 23 to 25 mV at tt without the resets, and was kept until attempt 3 took the latch NMOS back to minimum for energy (section 4).
- In the first offset deck, sae had 50 ps edges and ngspice stopped with a timestep too small at 165 ns. The edges are 100 ps.

### Attempt 3

Attempt 3 took 30 fJ a bit from 302.4 to 305.1 fJ (row, tt, 2 samples, schematic, the CI design) to 270.5 to 275.9 fJ (the same run on this design). The dl precharge was removed, with its sequencer output, its nand2b and and4 interlock, its 56 um net and the port through the macro. dl is restored with the bit lines by the multiplexer's two PMOS, now on pre_n. The row resets are driven by and3_1 in place of and3_4, p1 and pre_n by buf_1 in place of buf_2, and the amplifier's latch NMOS, q inverter PMOS and SR tie-break PMOS are minimum. The drivers fell by 27.5 fJ a bit, and the read path stayed within the spread that the data of a sample gives. The amplifier's offset sigma doubled, to 40 to 50 mV, against a smallest split of 492 mV at sf and 553 mV at ss. In the powerup bench at ss (2 samples) det_lo's headroom is 53.6 to 72.0 mV, against 54.8 mV in the CI run; the detectors did not change, but the removed devices move every later mismatch draw. The 255 fJ aim is not reached. What remains is mostly the bit-line restore (57 fJ a bit), the amplifiers' decisions and q toggles (about 30, with the data), sae and the column selects (about 31), and the header drive of row 0 and the replica (about 25).

- With the dl precharge PMOS taken out, dl and dlb floated behind four off pass gates. The operating point failed dynamic and true gmin stepping and source stepping and fell back to a transient operating point, which ran for over 15 minutes of CPU without finishing the row bench (scratch deck, tt, sample 1). In a second scratch deck that also held the smaller drivers, source stepping converged but the transient stopped at 10 ps with a timestep too small at an amplifier's supply. The two PMOS were kept with their gate on pre_n, which gives dl the previous design's DC path to vdda at no cost a read.
- The first run of the design without the dl precharge (row, tt, 2 samples) drew 101.1 to 107.0 fJ a bit in the read path, 5 to 8 more than the CI design, although the charge that the dl precharge gave during the reads only moves into the restore at reset. The cells' data had changed with the mismatch draw, and sample 1 now toggled q in most reads. A one-amplifier deck showed that a toggle costs as much as a decision (26 fJ each), and the amplifier's latch and output stage were cut to minimum (read path 95.5 to 100.3 fJ a bit on the same data).

### The drawn core

With tk_core extracted from its layout (capacitance only) and the read path and drivers unchanged, the row bench at tt draws 308.3 to 308.5 fJ a bit in the CI run of the README (2 samples), against 270.5 to 275.9 fJ with the schematic core, and 300.6 to 310.9 fJ over 20 samples (doc/tables/row_mismatch.md). The split by block is 71.3 to 71.4 fJ in the array meter (row 0, its header, both detectors and the idle rows), 36.2 to 36.3 in the replica, 95.9 to 96.1 in the read path and 104.7 to 104.9 in the drivers. The read path and drivers do not hold tk_core, so the rise is in the array and replica meters, which carry row 0 and both detectors.

The extracted netlist gives the detectors' inner nets 159 fF of wiring in all: tk_det_lo's nm 21.9, sense 17.4, g 16.2, idle 12.7, outb 11.0, cut 10.7, bias 4.5, rearm 1.9 and top 1.4 fF, and tk_det_st's sense 11.1, idle 10.3, g 9.5, nm 9.0, outb 7.8, cut 6.4, bias 5.7 and rearm 1.4 fF (totals to every other node, from the extracted tk_core netlist of the row_mismatch run, which signoff made from the same layout as in the CI run). If each of these nets swings once each way across the supply in an evaluation, their wiring costs C V^2 = 159 fF x (1.8 V)^2 = 515 fJ an evaluation, 32 fJ a bit over the 16 bits of a row: most of the rise of about 35 fJ. The rest is the wiring of row 0's cells, its header and the bit lines inside the core. This is an estimate from the netlist, not a measured split by net. A denser detector layout, or detectors whose inner nets swing less, is what remains for the 300 fJ limit.

