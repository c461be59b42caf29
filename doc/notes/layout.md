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

The header and both detectors stand at the right end, in one row of devices with their gate contacts below. Every source, drain and well tap rises on metal1 to a metal2 track of its net above the row, and every gate drops to a track below it. Tracks are packed left to right, so nets that do not overlap share a track. A net with pins above and below rises once on metal1 where no other riser is near, mostly over a long device. rst leaves the row's rail on metal2 down to its track, and vddv and vss reach their tracks on metal1, beyond the end cap. The device groups are listed in the following table, in their order from the row end.

| Group | Devices | Well or tap |
|---|---|---|
| nfets | header xn0 and the tk_det_lo nfets | p taps to vss |
| pfets | the tk_det_lo pfets, header xp1 and xp2, the tk_det_st pfets | one n-well at vdda, n taps to vdda |
| nfets | the tk_det_st nfets | p taps to vss |

A tap stands at the start of each group and at least every 12 um. The cells' n-well at vddv and the header and detector n-well at vdda are separate, as the schematic's bodies are. The header and detector sizes and nets are kept in one table at the top of the script. A device wider than 1.68 um is drawn as parallel copies of 1.68 um (xpb of tk_det_lo as four, xpb of tk_det_st as two), which LVS merges.

## 3. Ports

Every port is labelled on metal in the top cell, with the schematic's name, as listed in the following table.

| Port | Layer | Place |
|---|---|---|
| vss, vddv, rst, wl | metal1 | rails, at the left end |
| bl0 to bl15, blb0 to blb15 | metal2 | bit lines, at the bottom of each cell |
| vdda, vrep, det_lo, det_st | metal2 | upper tracks, at their left ends |
| supn1, supn2 | metal2 | lower tracks, at their left ends |

## 4. Area

The whole core is 183.2 um x 9.6 um, 1755 um² (tk_core.area_um2 of signoff). The row of cells with its end caps is 39.1 um x 5.1 um (200 um²). The header and detectors take 142 um of the length, most of it in long gates (three of 16 um, five of 4 um and five of 2 um).

## 5. Verification

`signoff run signoff/tk_core.toml -j 2` gave SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 170 devices and 42 ports, extraction, and the planted layout fault caught by LVS. The row core_reset, on the extracted netlist with two mismatch samples a corner, is given in the following table.

| Corner | Sample 1 | Sample 2 | Limit |
|---|---|---|---|
| tt | 0.163 ns | 0.171 ns | 5 ns |
| ss | 0.256 ns | 0.247 ns | 5 ns |
| ff | 0.123 ns | 0.124 ns | 5 ns |
| sf | 0.186 ns | 0.186 ns | 5 ns |
| fs | 0.169 ns | 0.152 ns | 5 ns |

The bench, benches/core.sp, holds tk_core alone. Its header is driven through tk_hdrdrv and its wordline through an and2b_4, as in tk_drivers, and vrep comes from a tk_replica on its own tk_hdrdrv. Phase II starts at a fixed time from a kit buffer rather than from the tk_det_lo latch, so that the figure depends on the row and not on the detector's trip. The bit lines carry tk_precharge, driven by a buf_4. The 15 other rows of the array are not on the bit lines. benches/meas_reset.py measures the figure.

The planted fault, tests/faults/tk_core_missing_contact.patch, leaves out the contact from the wordline rail to the access gates in every cell. DRC stays clean and LVS fails.

## 6. Failures met

A poly contact 0.215 um from the pull-up diffusion failed licon.9 with psdm.5a, which asks 0.235 um from p diffusion. The gap between the pulldown and pull-up rows was widened from 0.6 um to 0.66 um.

The pfet generator draws its n-well 0.31 um beyond the diffusion at the gate ends, not 0.18 um, so the pulldowns were 0.29 um from the n-well (diff/tap.9 asks 0.34 um), and the cells' own n-well band left notches against the generator's (nwell.2a). The gap row of 0.66 um fixed the first, and the band now starts 0.31 um below the pull-up diffusion.

The n taps of the row ran to the ends of the n-well (diff/tap.10). They stop 0.2 um inside the end caps.

The header and detectors first had one tap a group, and the long devices put diffusion more than 15 um from a tap (LU.2 and LU.3 in Magic's rules). A tap now stands at least every 12 um.

LVS found vss and rst shorted after the tracks were packed. The via at the foot of the rst drop had a metal1 pad that landed on the vss rail. The drop and its track are both metal2, so that via was removed.

The first cell was 4.2 um x 4.6 um (19.3 um²), with two device columns a half and no shared diffusion. Its data wire crossed the pull-up row, which gave 1.68 fF of wiring on data and 1.56 fF on datan, with 0.51 fF and 0.25 fF to vddv. The cell was redrawn as three rows of shared diffusion, with both cross-coupling wires of equal length in the gate-contact row.

The dummy poly lines were first left floating, and each became a net of its own in the extracted netlist. They are now tied to vss.

The bench's probes of the storage nodes, written in a loop as `v(xdut.x{$cell}.data)`, were not renamed for the extracted netlist, where the node is xdut.x0_data, and the run stopped with "no such vector". The probes are now written out one by one.

When the detectors were redesigned, the drawn periphery no longer matched the schematic, and the simulated netlist lost the names data and datan as well (the run stopped with "no such vector data0"). Those names come from the LVS match, so a bench on tk_core runs only on a layout that matches. The device table was brought up to date.
