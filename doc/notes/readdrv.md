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

Energy per evaluated bit is the supply charge of one evaluation, from the start of reset to the next, times the supply, over 16 bits. The row bench on the drawn core (tt, 2 samples, tk_core extracted with capacitance only, the rest schematic) draws 305.2 to 308.0 fJ a bit, of which 93.3 to 95.7 fJ is the read path and 104.4 to 105.0 fJ the drivers (`signoff sim signoff/tyrkey.toml row --corner tt` in this worktree, the same figures as the CI run). The read path and drivers are two thirds of the total and are still schematic, with estimated wire loads.

### 3.1 Budget by net

The budget below gives each net's capacitance, its rising swing in the measured evaluation, and its energy, C times the rising swing times the 1.8 V supply, over 16. It is an estimate made by doc/readdrv_budget.py from the netlist that signoff flattened for sample 1 of that row run, and from a rerun of the same deck (sample 1, same seed) that saves every net of the read path and drivers. The rerun drew the same energy by block as the signoff run (95.67 fJ read path, 104.43 fJ drivers). Sample 2 was not rerun. The capacitance of a net is made up as follows.

- Gates are W L Cox plus the overlap on each side, with the tt models' Cox (8.32 fF/um^2 NMOS, 8.16 PMOS) and overlap (0.245 fF/um NMOS, 0.052 PMOS).
- Junctions take ad, as, pd and ps with the tt models' zero-bias cjs, cjsws and cjswgs, scaled by their average over a 0 to 1.8 V swing.
- Wires are the estimated loads of the schematics and, inside tk_core, the extracted capacitance to every other node.
- Kit cell inputs take their Liberty pin capacitance (sky130_fd_sc_hd, tt, 25 C, 1.8 V). The kit cells' own output diffusion is not counted, because their netlists carry no junction areas and the simulator gives them none.

A logic net swings 1.8 V at each rising crossing. Bit lines and dl are counted only while pre_n is low, and the amplifiers' latch and tail nodes only while sae is low, so that charge moved between nets (a dl share, a coupled step) is not counted as supply charge.

The read path's nets are given in the table below (sample 1).

| Net | C (fF) | Rising swing | fJ a bit |
|---|---|---|---|
| Falling line of each pair, 16 | 19.3 to 19.5 each | 1.46 to 1.84 V | 58.3 |
| Other line of each pair, 16 | 19.3 to 19.5 each | 0.05 to 0.35 V | 5.9 |
| dl and dlb, 8 | 7.0 each | 0.14 to 1.29 V | 4.7 |
| Amplifier latch and tail nodes (tail, midn, midp, outn, outp), 4 amplifiers | 1.1 to 3.7 each | 0.4 to 7.4 V over four reads | 21.7 |
| Amplifier SR latch (qi, qbi and their stack nodes) | 0.6 to 3.7 each | 0 to 2 rises | 6.7 |
| q0 to q3 | 4.6 each | 0 to 2 rises | 3.7 |
| Read path nets, in all | | | 101.0 |

A bit line is 19.5 fF: 13.9 fF of wire (15 estimated rows at 0.8 fF, 0.8 fF through the precharge and multiplexer strip, and row 0's extracted wiring), 3.9 fF of junction and 1.7 fF of access-device overlap. dl is 7.0 fF, of which 3.0 fF is the amplifier's input gate and 2.8 fF wire.

The drivers' nets are given in the table below (sample 1). Each was charged from vdd by a cell of tk_drivers.

| Net | C (fF) | Cycles | fJ a bit |
|---|---|---|---|
| sae, four amplifiers (7.4 fF) and 56 um (11.2 fF) | 18.6 | 4 | 15.1 |
| sel_n0 to sel_n3, eight pass gates (4.5 fF) and 56 um each | 15.7 each | 1 each | 12.7 |
| pre_n, 32 precharge and 8 dl restore gates (33.3 fF) and 56 um | 44.5 | 1 | 9.0 |
| rst0, 32 reset gates and the discharge device (25.1 fF), one kit input and 14.5 fF extracted wiring | 42.0 | 1 | 8.5 |
| wl0, 32 access gates (23.4 fF), 17.2 fF extracted wiring | 40.5 | 1 | 8.2 |
| rst_rep, as rst0 with 11.2 fF of estimated wire | 38.7 | 1 | 7.8 |
| p1d, seven kit inputs and 56 um | 24.5 | 1 | 5.0 |
| hi0, six kit inputs and 56 um | 23.5 | 1 | 4.8 |
| ph2, seven kit inputs and 14 um | 14.9 | 1 | 3.0 |
| supn1_0, supn2_0, supn1_rep, supn2_rep | 5.0 to 8.2 | 1 each | 5.1 |
| go1 and go2 of the two header drives | 4.5 to 5.9 | 1 each | 4.2 |
| colb0, colb1 | 4.7, 4.8 | 2, 1 | 2.9 |
| ph2g0, wlg, whi0, each four kit inputs and 14 to 16 um | 8.8 to 9.2 | 1 each | 5.5 |
| selb_rep, selb0, wl_en, ph2b, s2low, wlset, wled | 1.5 to 8.6 | 1 each | 5.3 |
| Drivers' nets, in all | | | 97.0 |

lo0 to lo3, hi1 to hi3 and every net of rows 1 to 15 stay still through an evaluation of row 0, so they cost nothing. The sequencer's own output cells drive p1, pre_in, wle, col0, col1, col_en, sae_in and row0 from a separate supply that the energy row does not count (29.8 fJ a bit on that meter in the rerun, 14.7 fJ of it in the drivers' input pins).

The nets account for the meters as shown below (sample 1 rerun).

| Block | Nets (estimate) | Meter (simulated) | Remainder |
|---|---|---|---|
| Read path | 101.0 | 95.7 | -5.3 |
| Drivers | 97.0 | 104.4 | 7.4 |

The drivers' remainder is the kit cells' internal nodes and their crossover current, which the net budget leaves out. The read path's nets come out 5 fJ (6 %) above its meter, so the junction and gate estimates lean high there. The bit lines' 64.2 fJ is within 3 % of the precharge's own meter (62.4 fJ, section 3.2).

This budget replaces a first one made by hand on the schematic core (C V^2 with 8.4 fF/um^2, 0.27 fF/um of overlap for both device types and 2 fF for each driver output), and corrects it in four places. The PMOS overlap of the models is 0.052 fF/um, not 0.27, so pre_n is 44.5 fF and not 54.8, and sel_n 15.7 and not 20.7. wl0 carries 17.2 fF of extracted wiring in the drawn core, so it is 40.5 fF and not 26.2. colb0 toggles twice and colb1 once in the column order 0 to 3, not three times each. The header drives of row 0 and the replica, now included, cost 25.6 fJ a bit in their nets alone.

### 3.2 Meters by cell group

Each group of driver cells and each group of read-path instances was put on its own 0 V meter in a further rerun of sample 1 (`doc/readdrv_budget.py deck`, schematic read path and drivers, extracted core). The meters changed the block totals by at most 0.3 fJ a bit against the signoff run. The groups that draw anything are given below, beside the nets that they charge, in fJ a bit.

| Cell group | Meter | Its nets (section 3.1, estimate) |
|---|---|---|
| Precharge, 16 columns | 62.4 | 64.2 (bit lines) |
| Amplifiers, four (5.3, 7.9, 7.7 and 10.3) | 31.3 | 32.1 |
| Multiplexers (dl restore) | 2.0 | 4.7 (dl) |
| sae buffer, buf_1 | 16.7 | 15.1 |
| Header drive of row 0 | 13.6 | 13.0 |
| Column select, four nand3_1 | 13.4 | 12.7 |
| Header drive of the replica | 13.1 | 12.6 |
| pre_n buffer, buf_1 | 8.1 | 9.0 |
| Wordline and2_1 of row 0 | 7.6 | 8.2 |
| Upper predecode, four and3_1 | 5.1 | 4.8 |
| p1 buffer, buf_1 | 5.0 | 5.0 |
| wl_en latch with its inv_1, nor2_1 and and2_1 | 4.5 | 2.5 |
| ph2 latch | 3.3 | 3.0 |
| Column inverters | 2.7 | 2.9 |
| wlg, whi and ph2g gates | 6.7 | 5.5 |
| selb_rep inv_1, rdy a221o_1, row select nand2_1, wle buf_1 | 4.6 | 2.8 |

The amplifiers differ by the data. Amplifier 0 held q through all four reads and drew 5.3 fJ a bit (21 fJ a decision), and amplifier 3, whose q rose twice, drew 10.3 fJ a bit (41 fJ a decision). The wl_en latch and rdy draw about 3 fJ a bit more than their nets. Their inputs det_st, det_lo and supn2_rep are the slowest edges in the drivers, so the likely cause is current through the kit gates while those inputs cross, which was not checked further.

### 3.3 Changes and their savings

The changes below are estimates from the budget of sections 3.1 and 3.2. None has been built or simulated. A saving is given in fJ a bit at tt and holds for sample 1's data; the read path moves by 2 to 3 fJ a bit with the data of a sample.

| Change | Saving | Risk against the other rows | Verdict |
|---|---|---|---|
| Stop the falling bit line near 0.6 V, where the PMOS pass gates stop passing a low level anyway | up to 18 | The falling lines pass 0.6 V within 0.3 to 0.4 ns of the wordline's half-supply crossing at tt (sample 1 rerun, time points about 0.1 ns apart there), about one kit gate delay, so a loop that closes the wordline cannot act in time at tt or ff unless the read current is slowed, which section 5 showed spreads the cells' read currents by 12 times. A close that comes early at ss or sf leaves the weakest cell's line high, and the split at dl shrinks toward the 390 mV sense margin (492 mV at sf in section 4). A slow cell then reads wrong. | The largest lever, but not buildable with kit-cell timing. It needs a replica column that tracks the slowest of 256 cells and a close path faster than 0.3 ns. |
| Stop it near 0.9 V | up to 28 | As above, and the dl low side then rises with the line, so the smallest split drops nearly volt for volt and would fall below 390 mV at sf (796 mV at tt in the run of section 3.1, 553 at ss and 492 at sf in the runs of section 4). | Rejected. |
| Precharge to VDD - Vt with NMOS | about 18 | The high side at dl falls to about 1.2 V while the low side stays near the pass gates' floor, so the split at tt drops from about 0.8 V to about 0.5 V, and further at ss and sf. | Rejected. The specification also asks for PMOS precharge. |
| Equalise bl and blb before the restore | 0 | None | Rejected. Restoring two lines from 0.9 V draws the same charge as one line from 0 V. |
| Precharge PMOS at l = 0.15 um instead of 0.25 | about 2 | pre_n falls from 44.5 to about 33 fF. tk_precharge takes l = 0.25 um to cut its idle off-current about 70 times, so a minimum length weighs against the 200 nA leakage row (27.7 nA at ff today, 6.7 nA of it the read path). | Small, and only with a leakage run at ff. |
| Drop the SR latch and q inverter, and let the sequencer take outn while sae is high | about 4 | Saves 10.4 fJ of SR-latch and q charge, but q's 4 fF of wire then moves with outn, which is reset every read (about 6.5 fJ). The sequencer must take q before sae falls, a hold condition that the read bench does not check today. | Small, with a sequencer change. |
| inv_1 in place of buf_1 for sae and pre_n, with the sequencer giving the other polarity | about 2 | Each buffer's first stage toggles with its output (1.7 fJ beside sae's 15.1, four times an evaluation). Edges stay within the present timing. | Small. |
| Slow-edge crossover in the wl_en latch and rdy | about 2 | Sharpening det_st, det_lo and supn2_rep adds devices to the detectors or the replica, in the array and replica meters. | Small. |
| Fewer broadcast loads on p1d and hi0 | about 1 | Only hi0 of the four upper predecode nets moves, and three of p1d's seven inputs are the idle groups' and3. The 56 um wires (11.2 fF each) stay. | Small. |
| Shorter sae and sel_n wires | 0 | Each of these five nets must reach all four multiplexer groups, so their 56 um does not shrink. Their wire is 18 fJ a bit of the total. | None available. |
| Drive sae, pre_n or the selects from the sequencer's own output cells | 0 | This only moves charge onto the sequencer's supply, which the energy row does not count. The macro draws the same. | Not a saving. |

The header drives and the wordline of row 0 and the replica (34.4 fJ a bit on their meters) are left as they are. Their loads are set by the reset row, the in-rush row, the replica's match to the row and the read itself, and every cell is already the smallest of its kind except the inv_2 on supn1 and supn2, which give break-before-make its edge.

### 3.4 The 255 fJ aim

The compact detector layout is expected (R21, R27) to bring the CI figure of 305.2 to 308.0 fJ a bit to about 289 to 296. From there 255 needs 34 to 41 fJ more. The small changes of section 3.3 together give about 11 fJ (precharge length, SR latch, buffer stage, crossover, broadcast loads), which leaves about 278 to 285. Only a limited bit-line swing is large enough for the rest, and even the whole 18 fJ that stopping at the pass gates' floor would give leaves about 260 to 267. Stopping the lines higher than that, near 0.9 V, would give about 250 to 257 but breaks the 390 mV sense margin at sf.

So no combination of these changes reaches 255 fJ with the sense margin held, on this estimate. The 300 fJ limit is reached by the detector layout with the small changes, with about 15 to 22 fJ of room on CI's two samples and about 19 fJ in the worst of the 20-sample table (310.9 fJ). 255 fJ needs a read that moves less charge than a full bit-line swing without a timing loop, which none of the changes above provides.

### 3.5 Earlier figures

A scratch deck of one amplifier (tt, no mismatch, 1.57 V and 0.74 V at its inputs) takes 26 fJ a decision when q holds and 52 fJ when q toggles, so a toggle of the SR latch and q (with 4 fF of wire) costs as much as the decision. With minimum latch NMOS and the smaller q inverter and tie-break device, these became 22 and 44 fJ. The read path's share therefore moves by several fJ a bit with the data of a sample, because q toggles only where two reads in a row differ.

The row bench gives the split below (tt, 2 mismatch samples). The first three columns are on the schematic core, the last on the extracted core with the design of attempt 3 (the run of section 3.1). Removing devices reorders the mismatch draws, so the cells' data are not the same in the designs.

| Block | First circuit | Attempt 2 (CI run) | Attempt 3 | Drawn core |
|---|---|---|---|---|
| Array | 43 | 46.1 to 46.8 | 44.8 to 45.3 | 70.8 to 71.8 |
| Replica and detectors | 26 | 29.0 to 33.9 | 29.1 | 36.1 |
| Read path | 153 | 95.8 to 98.6 | 95.5 to 100.3 | 93.3 to 95.7 |
| Drivers | 156 | 128.6 | 101.1 | 104.4 to 105.0 |
| Total | 372 to 378 | 302.4 to 305.1 | 270.5 to 275.9 | 305.2 to 308.0 |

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

