# Design notes: layout of tk_core

tk_core is drawn by one Magic Tcl script, layout/tk_core.tcl, from the kit's device generators (sky130_fd_pr__nfet_01v8 and pfet_01v8, one generator cell a transistor, no guard ring). `make layout` runs it in batch and writes build/layout/tk_core.gds. doc/plot_layout.py draws doc/tk_core_layout.png from that GDS.

## 1. Cell

The cell is 2.32 um wide and 5.06 um high (11.7 um²), against a plan of 3.5 um x 4 um. Its eight transistors stand in three rows on one gate pitch of 0.44 um. Within a row, neighbouring devices of equal width share a source or drain: their generator cells overlap there, contact on contact. The rows, from the bottom, are listed in the following table.

| Row | Contents |
|---|---|
| p tap | substrate tap along the row under the vss rail (metal1) |
| wl | wordline rail (metal1) on the access gate contacts |
| rst | reset rail (metal1) on one contact at the cell axis, where the two reset gates are joined in poly |
| access and reset | bl, xnm3, data, xnm2, vss, xnm5, datan, xnm4, blb in one diffusion |
| pulldown | data, xnm0, vss, xnm1, datan in one diffusion |
| gate contacts | inverter gate contacts outside the storage nodes, and the two cross-coupling wires |
| pull-up | data, xpm0, vddv, xpm1, datan in one diffusion, in the vddv n-well |
| n tap | n-well tap along the row under the vddv rail (metal1) |

Each storage node is one vertical strip of local interconnect through the three rows, labelled data or datan in the cell, so that the extracted netlist has x0_data to x15_datan where the schematic has x0.data to x15.datan. The pulldowns and reset devices share vss on the axis. That node is strapped on metal2 down to the tap row, and the bit lines run on metal2 over the outer sources of the access devices.

The cell is mirror-symmetric about its vertical axis: xpm1, xnm1, xnm5 and xnm4 are the mirror images of xpm0, xnm0, xnm2 and xnm3, with their contacts, strips and rail contacts. The two cross-coupling wires cannot be mirror images, because they cross. Both are metal1 in the gate-contact row and have the same length. data runs 0.18 um above the gate contacts to the right gate, and datan 0.18 um below them to the left gate, so one wire is the other turned half a turn about the cell centre. The data wire lies over the n-well and the datan wire over the substrate. The extracted wiring capacitance of a cell in the middle of the row is given in the following table (tk_core extraction, capacitance only).

| Node | Total wiring | To vddv | To vss | To rst | To the other node |
|---|---|---|---|---|---|
| data | 1.20 fF | 0.27 fF | 0.29 fF | 0.03 fF | 0.37 fF |
| datan | 1.18 fF | 0.20 fF | 0.32 fF | 0.05 fF | 0.37 fF |

The 0.07 fF more coupling of data to vddv pulls data up slightly while vddv rises. It is the one asymmetry of the drawn cell.
## 2. Floorplan

The 16 cells abut in one row at a 2.32 um pitch, with bit lines vertical on metal2 and the rails (vss, wl, rst, vddv) horizontal on metal1. A 1 um end cap at each end of the row continues both tap rows and holds a dummy poly line tied to vss. Dummy poly forms no device, so LVS is unaffected.

The header and both detectors form one block of 60 um x 9.2 um beyond the right end cap (59 um before the reset clears of nm were added; doc/notes/detectors.md, section 7.2). Its device rows, from the bottom, are listed in the following table.

| Row | Contents | Edge aligned | Gate contacts |
|---|---|---|---|
| vss tap rail | p taps, local interconnect and metal1, continuing the row's vss rail | | |
| N | every nfet | top, at 1.75 um | above, into the channel |
| channel | five metal2 tracks t1 to t5 on a 0.37 um pitch | | |
| P | every pfet except the bias fingers | bottom, at 4.73 um | below, into the channel |
| vdda tap rail | n taps, local interconnect and metal1 | | |
| B1 | tk_det_lo xpbs, tk_det_st xpbs2 | bottom, at 7.38 um | above |
| B2 | tk_det_st xpbs1, over xpbs2 | bottom, at 8.44 um | below, sharing B1's contacts |

One n-well at vdda covers the P, B1 and B2 rows. It starts 1.3 um from the cells' n-well at vddv, as the schematic's bodies are separate. Both tap rails run the length of the block, so no diffusion is more than 3 um from a tap.

Along the block stand the header, tk_det_lo and tk_det_st. The header's xn0 stands under the end of the row's rst rail and its two pfets next to it, so vddv, rst, supn1 and supn2 stay within 4.5 um of the end cap. Each detector has two zones. The comparator zone holds the long devices: xpen, xpsw, xpa and xpb in the P row over one diffusion strip of the mirror in the N row. The logic zone holds the keeper, the output inverters, the re-arm devices, xpi, xni, xngr, xnr and xcut. tk_det_lo is drawn comparator zone first and tk_det_st logic zone first, so that the two logic zones meet in the middle of the block. xpb, xpi, xpr1 and xni, the devices on vrep, then lie along 33.5 um of the block, between the two xpb. The zones in the N row from left to right are listed in the following table.

| Detector | Strip | Nets and devices, left to right |
|---|---|---|
| tk_det_lo | clear | vss xnclr nm, a strip of its own 0.27 um left of the mirror, joined to it by local interconnect |
| tk_det_lo | mirror | nm xnm cut xna_a g xna_b cut xnb_4 nb_3 xnb_3 nb_2 xnb_2 nb_1 xnb_1 sense |
| tk_det_lo | logic | xnr, the output inverter nfets, xcut, xngr, xni |
| tk_det_st | logic | xni, xngr, xcut, the output inverter nfets, xnfb, xnr |
| tk_det_st | mirror | sense xnb_1 nb_1 xnb_2 cut xna_b g xna_a cut xnm nm |
| tk_det_st | clear | nm xnclr vss, a strip of its own 0.27 um right of the mirror, joined to it by local interconnect |

Each clear has its own strip because its gate contact, drawn above the diffusion, would stand closer than the poly spacing to the mirror's 2 um gate if it shared the mirror's diffusion. The strap that ties the bias gates to vss moved from 4.6 to 3.3 um to make room for the clear's gate on track t1. The matched devices stand side by side. Each mirror is one diffusion, xnm, the two halves of xna (0.42/2 each) and the fingers of xnb, so every leg sees the same surroundings. xpa's fingers and xpb's copies of 1.68 um stand next to each other in the P row, with one gate line of local interconnect over all of them. The output inverters' pfets stand over their nfets, and each gate pair is joined by a vertical strip of local interconnect across the channel.

A device longer than 2 um is drawn as ceil(L / 2 um) series fingers of equal length, named x<name>_1 to x<name>_N from drain to source, with inner nets <name>_1 to <name>_(N-1). The schematics, cells/tk_det_lo.spice and cells/tk_det_st.spice, carry the same fingers, so LVS compares them one to one. Fingers of one device share a source or drain, with their generator cells overlapping contact on contact. The folded devices are listed in the following table.

| Device | Drawn | Fingers |
|---|---|---|
| tk_det_lo xpbs | 0.42/16 | 8 of 0.42/2 |
| tk_det_lo xpa | 1.26/7 | 4 of 1.26/1.75 |
| tk_det_lo xnb | 0.42/8 | 4 of 0.42/2 |
| tk_det_lo and tk_det_st xpi | 0.42/4 | 2 of 0.42/2 |
| tk_det_st xpbs1 and xpbs2 | 0.42/16 each | 8 of 0.42/2 each |
| tk_det_st xnb | 0.42/4 | 2 of 0.42/2 |

The header's devices are 1 um long at most and are not folded. xpb is drawn as parallel copies of 1.68 um (four in tk_det_lo, two in tk_det_st) and xna as two copies of 0.42 um. LVS merges parallel copies.

Minimum-length devices do not share diffusion. Their gate contacts are wider than the gate, and a neighbour's gate 0.29 um away would stand 0.2 um from the contact poly, against 0.21 um.

## 3. Routing of the header and detectors

Every wire of the block is written out in the script's wire table as a path of points on one layer. A point is a pin of a placed device (its source, drain or gate contact), a height from the script's level table, or a number, so a change of placement moves the wires with the pins. Contacts are marked on the points. Nothing is placed or routed by a program.

Local interconnect carries the gate lines (mirror gates, xpa and xpb gates, the bias fingers' gates to vss), the inverter gate joins across the channel, the short jumpers between neighbouring strips (top, rearm, idle), and every source tied to a rail. Metal1 carries the vertical risers from sources, drains and gate contacts into the channel. Metal2 carries the horizontal runs, on the channel tracks, and vrep, which runs over the upper part of the P row, at 6.12 um, from tk_det_lo's xpb to tk_det_st's xpb. The tracks carry the nets listed in the following table.

| Track | tk_det_lo | tk_det_st |
|---|---|---|
| t1 | idle, 24.6 um | idle, 15.4 um |
| t2 | cut, 19.8 um | cut, 16.0 um |
| t3 | sense, 2.6 um | sense, 2.6 um |
| t4 | g, 8.4 um | g, 15.0 um |
| t5 | outb, 4.6 um | outb, 4.4 um |

A riser beside the gate contact of a minimum-length device would stand too close to the riser of the device's own source or drain. Those gate contacts are carried sideways on local interconnect, over a source column that is tied to a rail, before their contact to metal1. nm is joined on the gate line of its mirror, and its diode connection and xpen's drain meet on one riser. The bias node leaves xpen's source on local interconnect above the P row and crosses the vdda rail on metal2 to the first bias finger. The bias fingers' gate line reaches the vss rail on metal2 at the block's left edge.

## 4. Ports

Every port is labelled on metal in the top cell, with the schematic's name, as listed in the following table.

| Port | Layer | Place |
|---|---|---|
| vss, vddv, rst, wl | metal1 | rails, at the left end |
| bl0 to bl15, blb0 to blb15 | metal2 | bit lines, at the bottom of each cell |
| vdda | metal1 | n tap rail, at its left end |
| vrep | metal2 | vrep line, over tk_det_lo's first xpb source |
| det_lo, det_st | metal1 | the output inverter's riser, on track t3 |
| supn1, supn2 | metal1 | contact on the header pfets' gates |

## 5. Area

The whole core is 99.1 um x 9.2 um, 916 um² (tk_core.area_um2 of `signoff run signoff/tk_core.toml --only drc,lvs` on 2026-12-24; 907 um² before the reset clears), against 133.8 um x 17.2 um (2297 um²) for the track-routed layout before it. The row of cells with its end caps is 39.1 um x 5.1 um (200 um²), and the header and detectors take 59 um of the length, against 95 um before. The header and detectors stand beyond the array's last column, so their height does not add to the array's row pitch.

## 6. Wiring capacitance of the detectors

The extracted wiring capacitance (capacitance only, `signoff extract signoff/tk_core.toml tk_core`) of the detectors' nets is given in the following table, for the track-routed layout of commit 5f2dc53 and for this layout. The total includes the capacitance to vss and the substrate. The finger nets are pi_1, pbs_1 to pbs_7, pa_1 to pa_3, nb_1 to nb_3 and mid, which the track-routed layout did not have except mid.

| Net | Before | After |
|---|---|---|
| tk_det_lo g | 16.23 fF | 7.67 fF |
| tk_det_lo sense | 17.40 fF | 3.55 fF |
| tk_det_lo outb | 10.97 fF | 3.59 fF |
| tk_det_lo idle | 12.73 fF | 5.72 fF |
| tk_det_lo nm | 21.90 fF | 5.31 fF |
| tk_det_lo cut | 10.66 fF | 4.25 fF |
| tk_det_lo bias | 4.45 fF | 0.69 fF |
| tk_det_lo top | 1.35 fF | 0.25 fF |
| tk_det_lo rearm | 1.93 fF | 0.19 fF |
| tk_det_lo finger nets | | 1.50 fF |
| tk_det_st g | 9.45 fF | 5.30 fF |
| tk_det_st sense | 11.14 fF | 3.48 fF |
| tk_det_st outb | 7.78 fF | 3.59 fF |
| tk_det_st idle | 10.34 fF | 5.03 fF |
| tk_det_st nm | 8.95 fF | 3.88 fF |
| tk_det_st cut | 6.39 fF | 4.14 fF |
| tk_det_st bias | 5.73 fF | 0.64 fF |
| tk_det_st top | 0.92 fF | 0.21 fF |
| tk_det_st rearm | 1.38 fF | 0.19 fF |
| tk_det_st finger nets and mid | 0.79 fF | 1.65 fF |
| all inner nets of both detectors | 160.5 fF | 60.8 fF |
| vrep | 25.38 fF | 9.42 fF |
| det_lo, det_st | 2.50 fF, 2.54 fF | 0.69 fF, 0.68 fF |
| vddv | 23.37 fF | 21.75 fF |

The whole core's wiring fell from 273.3 fF to 182.3 fF. The largest coupling left between two inner nets is idle to cut, 2.07 fF in tk_det_lo and 1.50 fF in tk_det_st, because the two run on neighbouring tracks, t1 and t2, for most of their length. g picks up 0.86 fF from sense and 0.65 fF from vrep, mostly at xpb, where they are the device's own terminals. The cells' storage nodes are unchanged (section 1).

## 7. Verification

`signoff run -j 2 signoff/tk_core.toml` on commit a974c62 gave SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, extraction, and the planted layout fault caught by LVS. The row core_reset, on the extracted netlist with two mismatch samples a corner, is given in the following table. The CI run of d7f680d, with the track-routed layout, gave 0.1445 ns to 0.4502 ns.

| Corner | Sample 1 | Sample 2 | Limit |
|---|---|---|---|
| tt | 0.218 ns | 0.235 ns | 5 ns |
| ss | 0.424 ns | 0.458 ns | 5 ns |
| ff | 0.140 ns | 0.152 ns | 5 ns |
| sf | 0.257 ns | 0.310 ns | 5 ns |
| fs | 0.201 ns | 0.235 ns | 5 ns |

The bench, benches/core.sp, holds tk_core alone. Its header is driven through tk_hdrdrv and its wordline through an and2b_4, as in tk_drivers, and vrep comes from a tk_replica on its own tk_hdrdrv. Phase II starts at a fixed time from a kit buffer rather than from the tk_det_lo latch, so that the figure depends on the row and not on the detector's trip. The bit lines carry tk_precharge, driven by a buf_4. The 15 other rows of the array are not on the bit lines. benches/meas_reset.py measures the figure.

The planted fault, tests/faults/tk_core_missing_contact.patch, leaves out the contact from the wordline rail to the access gates in every cell. DRC stays clean and LVS fails.

## 8. Extracted core in the macro

signoff/tyrkey.toml gives tk_core its layout key (capacitance only), and tk_array carries no estimated wire loads for row 0, so every bench that holds tk_core simulates its extracted netlist, with the replica, read path and drivers as schematic. Probes inside tk_core use the flat names of the extraction (xmac.xarr.xcore.x0_data for xmac.xarr.xcore.x0.data). The row and powerup benches on the extracted core (`signoff sim signoff/tyrkey.toml BENCH --corner CORNER`, two mismatch samples) gave the figures in the following table, for the track-routed layout and for this one. The row at tt before is this worktree's run of commit 5f2dc53, which repeats the CI figures (305.2 fJ to 308.0 fJ). The powerup figures before are not rerun here.

| Figure | Limit | tt, before | tt, this layout | ss, this layout |
|---|---|---|---|---|
| row fj_per_bit | at most 300 fJ | 305.17 to 308.02 | 280.60 to 285.81 | |
| row e_array_fj | | 70.79 to 71.80 | 55.96 to 56.40 | |
| row e_replica_fj | | 36.11 to 36.12 | 28.92 to 28.99 | |
| row e_read_fj | | 93.29 to 95.67 | 90.97 to 95.95 | |
| row e_drivers_fj | | 104.43 to 104.99 | 104.31 to 104.91 | |
| row t_cycle_ns | at most 250 ns | 170 | 160 to 170 | |
| row in_order | at least 1 | 1 | 1 | |
| row ph1_to_ph2_ns | | 24.76 to 26.39 | 20.94 to 22.09 | |
| row headroom_mv | | 302.8 to 320.9 | 267.9 to 272.0 | |
| powerup headroom_mv | at least 60 mV | | 182.6 to 189.1 | 112.3 to 114.9 |
| powerup decision_to_ph2_ns | at most 40 ns | | 10.41 to 11.62 | 15.72 to 16.35 |
| powerup trip_margin_mv | | | 354.5 to 485.0 | 181.8 to 231.2 |
| powerup st_margin_mv | | | 141.4 to 148.0 | 83.9 to 86.7 |

The energy a bit fell by 22 fJ to 25 fJ, more than the 19 fJ that R27 estimated for keeping a third of the wiring. The array block, whose meter feeds tk_core with its header and detectors, fell by 15 fJ. The replica block fell by 7 fJ, because vrep carries 16 fF less wiring (about 3 fJ a bit at full swing) and tk_det_lo trips about 4 ns sooner, which ends phase I sooner. The powerup rows at ss and tt hold with the folded devices, with the headroom well above 60 mV. The row bench at ss and the other corners, and the 20-sample energy table, were not run on this layout.

## 9. Failures met

### Reset clear sharing the mirror's diffusion

The first drawing of the reset clears put each one at the end of its mirror's diffusion strip. Magic's DRC then found a poly spacing error (poly.2) at each: the clear's gate contact, drawn above the diffusion, stood under 0.21 um from the mirror's 2 um gate. Each clear now has a strip of its own, 0.27 um from the mirror, joined to it by local interconnect, and the block is 1 um longer.

### Compact block

The bias finger's contact on xpen's source stood 0.135 um from the nm contact on xpen's drain (met1.2), because a via pad is 0.32 um wide and the two columns of a minimum-length device are 0.44 um apart. The bias node now rises on local interconnect above the P row to its via.

Two vrep risers in tk_det_st, from xni's gate and from xpi's gate line, stood 0.07 um apart on the gate line (met1.2). xni's riser now carries on up to the vrep line, and xpi's own riser was removed. tk_det_lo was drawn the same way.

The outb drop from tk_det_st xpk's gate to track t5 stood 0.115 um from the g via of xnfb on track t4 (met2.2). The drop now stands at the left end of xpk's gate contact.

The contacts of supn1 and supn2 on the header pfets' gates overlapped the extension of the row's vddv rail (met1.2, and a short of supn1 to vddv). Both gate contacts are carried down on local interconnect to the height of track t5 before their contact.

The tap rails' contact loop put its last contacts beyond the end of the rails (li.3, li.6), and the vss drop of the bias gates had a local interconnect contact next to a rail contact (mcon.2). The loop now stops 0.6 um inside the rail, and the drop lands on the rail's metal1 with a via alone.

The vdda jog of tk_det_st's xpbs1 ended 0.025 um beyond the end of the rail's metal1 (met1.2). It now lands inside the rail.

The core_reset table of the track-routed layout in these notes (0.155 ns to 0.247 ns) was older than the CI run of d7f680d (0.1445 ns to 0.4502 ns). The figures of section 7 are compared with the CI run.

### Track-routed layout

A poly contact 0.215 um from the pull-up diffusion failed licon.9 with psdm.5a, which asks 0.235 um from p diffusion. The gap between the pulldown and pull-up rows was widened from 0.6 um to 0.66 um.

The pfet generator draws its n-well 0.31 um beyond the diffusion at the gate ends, not 0.18 um, so the pulldowns were 0.29 um from the n-well (diff/tap.9 asks 0.34 um), and the cells' own n-well band left notches against the generator's (nwell.2a). The gap row of 0.66 um fixed the first, and the band now starts 0.31 um below the pull-up diffusion.

The n taps of the row ran to the ends of the n-well (diff/tap.10). They stop 0.2 um inside the end caps.

The header and detectors first had one tap a group, and the long devices put diffusion more than 15 um from a tap (LU.2 and LU.3 in Magic's rules). A tap now stands at least every 12 um.

LVS found vss and rst shorted after the tracks were packed. The via at the foot of the rst drop had a metal1 pad that landed on the vss rail. The drop and its track are both metal2, so that via was removed.

The first cell was 4.2 um x 4.6 um (19.3 um²), with two device columns a half and no shared diffusion. Its data wire crossed the pull-up row, which gave 1.68 fF of wiring on data and 1.56 fF on datan, with 0.51 fF and 0.25 fF to vddv. The cell was redrawn as three rows of shared diffusion, with both cross-coupling wires of equal length in the gate-contact row.

The dummy poly lines were first left floating, and each became a net of its own in the extracted netlist. They are now tied to vss.

The bench's probes of the storage nodes, written in a loop as `v(xdut.x{$cell}.data)`, were not renamed for the extracted netlist, where the node is xdut.x0_data, and the run stopped with "no such vector". The probes are now written out one by one.

When the detectors were redesigned, the drawn periphery no longer matched the schematic, and the simulated netlist lost the names data and datan as well (the run stopped with "no such vector data0"). Those names come from the LVS match, so a bench on tk_core runs only on a layout that matches. The device table was brought up to date.

With the first layout in the macro, the row bench at ss latched ph2 0.9 ns before phase I began, in both samples. The waveforms (row ss sample 1, probes of the extracted detectors) show that tk_det_lo did not re-arm within the 30 ns reset. Its idle node, pulled up by xpi (0.42/4) through 18 fF of wiring, reached 0.93 V only 20 ns into reset. xnr then took sense down against the keeper by 28 ns, and xp1 (0.42/1) raised outb, with 23 fF of wiring, past 0.9 V at 32 ns. det_lo fell 33 ns into reset, 3 ns after p1 rose, and the ph2 latch had already taken the old det_lo. The pulse of about 50 uA 12 ns to 14 ns into reset at tt is the same re-arm, while xnr fights the keeper and outb's inverter passes through its crowbar. At tt the re-arm ended 19 ns into reset, and phase I to ph2 took 51 to 52 ns because sense, with 30 fF of wiring, rose for about 22 ns before the trip. The routing of sections 2 and 3 halved the wiring of idle, sense and outb, and det_lo now falls 16.7 ns into reset at ss (sample 2).

vrep was first treated as a quiet net, and the sense track of tk_det_lo ran beside it for 30 um (4.6 fF to 5.9 fF). vrep is now a fast net.

The joining risers were first placed at the free place nearest the centre of each net. In the packed rows the nearest free places were gaps, so the risers of g, sense and outb stood 0.55 um apart in one gap, and outb's riser lay 20 um outside its detector. A riser may now go down from one of the net's own contacts, and risers of sensitive and fast nets stay 1 um apart.

A riser then landed 0.28 um from a via of its own net on the same track (via.2, Magic's via1 spacing). A riser now either stands on its own pin or at least 0.5 um from it.

An empty track on both sides of every sensitive net was tried. It changed the totals of section 6 by -1.1 fF to +0.2 fF and made the core 1.4 um taller, so it was not kept.

The reset bench's probes of row 0, written in a loop as `v(xmac.xarr.xcore.x{$cell}.data)`, found no vector under extraction ("no such vector data0"). The loop now names `x{$cell}_data`.
