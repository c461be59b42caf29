# Read path and drivers: design notes

## 1. Design

The wordline of the selected row opens once wl_en is latched and closes when the sequencer starts the reads, 20 to 30 ns later. The bit lines split fully in about 1 ns and then float through the four reads, so no cell is connected while a dl is shared or the bit lines are precharged again. A swing-limited read was tried and dropped (section 5): the minimum-size cells' read currents spread too widely under an under-driven wordline.

Each column has two precharge PMOS (tk_precharge), 0.42/0.25 um. Both lines end every evaluation at vdda, so there is no equaliser. Four columns share one sense amplifier (tk_sa) through minimum PMOS pass gates (tk_colmux). The multiplexer also holds the dl precharge, two minimum PMOS that restore dl and dlb before each select. The amplifier is a StrongARM latch with a 1/0.3 um NMOS input pair, 0.84/0.15 um latch NMOS and minimum PMOS and tail. Only its outputs are reset while sae is low (the pair's drains follow through the latch to a threshold below vdda), and a NAND SR latch holds q between sae pulses. tk_readpath holds 16 precharge cells, 4 multiplexers and 4 amplifiers, with estimated wire loads.

Each read runs deselect, dl precharge, select and sense, with no overlap. The sequencer gives col_en, dlpre_n and sae half-cycle timing (doc/notes/seq.md). A select is a nand3 of col_en and the decoded col, so col can move while col_en is low without selecting anything. The dl precharge is a nand2b of the request and an and4 of the four selects, so it turns on only once every pass gate is off, although the sequencer drops col_en and requests the precharge on the same edge.

tk_drivers is built from sky130_fd_sc_hd cells on vdd. The selected row and the replica use the same header drive (tk_hdrdrv). The wordline gate wlg, the and of wl_en and wle, and ph2 reach only the selected group of four rows, through and2 gates on the upper predecode (whi0 to whi3, ph2g0 to ph2g3), so each broadcast net carries four loads and a short wire. Each wordline is an and2_1 of its lower predecode and its group's whi. rdy is the latched wl_en. ph2 and wl_en are set-only latches (o21a) cleared while p1 is low, and wl_en is set only by det_st AND ph2 AND supn2_rep sensed low by a nor2.

## 2. Ports

The subcircuits have the following port lists.

| Cell | Ports |
|---|---|
| tk_precharge | vdda bl blb pre_n |
| tk_colmux | vdda bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel_n0 sel_n1 sel_n2 sel_n3 dlpre_n dl dlb |
| tk_sa | vdda vss inp inn sae q |
| tk_readpath | vdda vss pre_n dlpre_n sel_n0..3 sae bl0 blb0 .. bl15 blb15 q0..q3 |
| tk_drivers | vdd vss row0..3 p1 wle col0 col1 col_en sae_in pre_in dlpre_in det_lo det_st supn1_0..15 supn2_0..15 rst0..15 wl0..15 supn1_rep supn2_rep rst_rep pre_n dlpre_n sae sel_n0..3 rdy |
| tk_macro | vdda vdd vss row0..3 p1 pre_in wle col0 col1 col_en dlpre_in sae_in q0..q3 rdy |

col_en and dlpre_in are new sequencer outputs. In a deck without the sequencer, col_en is held low and dlpre_in high.

## 3. Energy

Energy per evaluated bit is the supply charge of one evaluation, from the start of reset to the next, times the supply, over 16 bits. The budget below was made net by net from the netlists before the redesign, as C V^2 times the full cycles of one evaluation, over 16. Gate loads are W L times 8.4 fF/um^2 plus 0.27 fF/um of overlap on each side, kit inputs take their Liberty pin capacitance, and each driver output adds 2 fF. The drivers' internal charge is not in it.

| Net | C (fF) | Cycles | fJ a bit |
|---|---|---|---|
| pre_n, 32 precharge gates and 56 um | 48.7 | 1 | 9.9 |
| sae, four amplifiers and 56 um | 22.3 | 4 | 18.0 |
| sel_n0..3, eight pass gates and 56 um each | 20.7 | 4 | 16.8 |
| dlpre_n, eight precharge gates and 56 um | 19.2 | 4 | 15.6 |
| deselected (dl precharge interlock) | 4.4 | 4 | 3.6 |
| colb0, colb1 | 6.7 | 3 | 4.1 |
| wl0, 32 access gates | 26.2 | 1 | 5.3 |
| wlg and one whi | 22.0 | 1 | 4.5 |
| wl_en and rdy | 12.0 | 1 | 2.4 |
| ph2 and one ph2g | 28.2 | 1 | 5.7 |
| p1d | 26.5 | 1 | 5.4 |
| hi0 | 25.4 | 1 | 5.1 |
| selb0 | 6.9 | 1 | 1.4 |
| Drivers' nets above, in all | | | 97.7 |

The row bench gives the split below (tt, 2 mismatch samples, schematic). In an earlier run of the same bench with the minimum amplifier, the read path drew 58 fJ a bit at reset, when the bit lines are restored (about 18 fF a line swung fully), and 8 to 9 fJ a bit in each read for the amplifiers and the dl precharge.

| Block | First circuit | This design |
|---|---|---|
| Array | 43 | 37.9 to 38.7 |
| Replica and detectors | 26 | 24.8 |
| Read path | 153 | 93.3 to 99.0 |
| Drivers | 156 | 123.5 to 124.1 |
| Total | 372 to 378 | 280.0 to 286.0 |

## 4. Figures

The figures below come from the schematic. The read bench runs the sequencer in d_cosim through two evaluations of row 0 in a boot. It prints the worst overlap of two column selects and of a select with the dl precharge, the shortest time from a deselect or a dl precharge to the next select, the split at dl at each sae rise, and the number of reads that disagree with the cell read. The offset bench clocks 32 amplifiers, each behind its own multiplexer with column 0 selected, every 2 ns while the input difference ramps from -250 mV to +250 mV about a common mode 0.2 V below vdda. The offset of each is the input difference at the sae rise that first latches q = 1.

Each figure below names its run. The read runs at ss and ff used the minimum amplifier of section 5, and the run at tt also preceded the last changes to the detectors and header, which the select timing does not depend on.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Two selects on at once (ns) | 0 | 0 | 0 | read, 1 run a corner |
| Select on with the dl precharge (ns) | 0 | 0 | 0 | read, 1 run a corner |
| Deselect or dl precharge end to next select (ns) | 5.01 | 4.97 | 5.01 | read, 1 run a corner |
| Read errors (of 32) | 0 | 0 | 0 | read, 1 run a corner |
| Bit-line restore to vdda - 50 mV (ns) | 1.38 | 2.06 | 1.05 | read, 1 run a corner |
| Split at dl at sense time, smallest (mV) | 1036 to 1048 | 710 to 725 | 1410 | row, 2 samples (tt, ss); read (ff) |
| Amplifier offset sigma (mV) | 23.4 to 25.0 (the amplifier inlined in a scratch copy of the deck) | 21.4 to 22.8 | 27.5 to 27.8 | offset, 32 amplifiers in each of 2 samples |
| Amplifier offset mean (mV) | 20.8 to 21.4 | 14.0 to 14.7 | 28.5 to 30.3 | as above |
| Row cycle, reset to fourth read (ns) | 160 to 170 | 200 to 210 | | row, 2 samples |
| Energy per bit (fJ) | 280.0 to 286.0 | 222.1 to 223.1 | | row, 2 samples |

## 5. Design failures

- A swing-limited read with a slow wordline (0.42/2 um pull-up, about 0.45 V/ns) and a replica column on its own replica wordline did not limit the swing. Row 0 is the drawn block and has no wire load, so its wordline rose twice as fast as the replica's, and every bit line had fallen fully before the replica bit line reached the detector (split at dl 1.02 V, read path 103 fJ a bit, tt). The replica was moved into the rows' own wordlines, which removes the mismatch of the two ramps.
- With the wordline clamped at 0.68 V by a diode-connected NMOS, the read currents of one row spread by a factor of 12 (bit lines fell 40 to 510 mV at the moment the replica tripped), because the minimum access devices then work near threshold where mismatch rules. The split at dl was 8 to 26 mV.
- With a replica column on the rows' own wordlines (four replica cells a row) and the clamp at 0.8 to 0.9 V, the drops in one row still ran from 27 to 1036 mV. A limited swing that keeps the weakest of 256 cells above six amplifier sigmas would need a wordline loop far faster than the 0.4 ns that kit cells give, so the full swing was kept and the energy was taken from the loads instead.
- With the wordline held open through the reads, the precharge at p1's fall fought cells still connected (wl fell 0.48 ns after p1, pre_n 0.15 ns) and each dl share was pulled to 0 V through the open cell. Together this cost about 25 fJ a bit (read path 107 to 112 fJ). The sequencer now closes the wordline as the reads begin (read path 84 to 86 fJ).
- An amplifier with every device at minimum (0.42/0.3 um pair) and no reset on the pair's drains had an offset sigma of 84 to 86 mV at tt, 75 mV at ss and 89 to 90 mV at ff, with a mean of +40 to +65 mV (offset bench, 2 samples each). Restoring the drain resets brought only 56 to 64 mV. A 1/0.3 um pair with 0.84/0.15 um latch NMOS gives 23 to 25 mV at tt without the resets, and was kept.
- In the first offset deck, sae had 50 ps edges and ngspice stopped with a timestep too small at 165 ns. The edges are 100 ps.
