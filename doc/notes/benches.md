# Bench design notes

## 1. Measurement

Every deck writes the vectors that it measures, under short names, with wrdata into its run folder, and a post script (benches/meas_NAME.py) prints the figures. The scripts share benches/waveform.py, whose primitives (crossing, value at a time, integral, average, extremes, last time above a level) raise an error instead of returning a default, so a run that cannot be measured fails. Each script has known-answer tests under tests/ on piecewise-linear waveforms, without the PDK or ngspice. The tests catch a factor of 2, a swapped edge and a sign, feed a worst-of figure its extreme in both orders, and check that a missing vector or a garbled file fails.

The macro decks write one vector a cell (Data minus DataN) rather than both storage nodes, and one file a row. A single wrdata line naming all 256 split vectors aborted ngspice on the whole macro ("corrupted size vs. prev_size"), while 32 vectors in one line ran clean.

## 2. Solver and step

The first timing of the reset bench on the whole metered macro took 16 minutes for 200 ns at tt. ngspice used the SPARSE solver and took the 10 ps print step as its step bound. With KLU (spice options) and a 1 ns print step the same deck ran in 30 s for two samples, with the same reset figure. Every bench now runs that way, and the adaptive step still resolves the edges.

## 3. Failures met

In an ngspice .control block, `<` and `>` inside `if` and `let` can be read as redirects ("ambiguous output redirect"), which voided the first row runs. The benches use lt, gt and ne.

A loop variable written as `$cell.data` is read as a variable named cell.data. The benches write `{$cell}` and `{$path}`.

signoff needs every listed cell's schematic to be complete, so tk_row, which tk_core held, was listed as a cell rather than included by the decks. tk_core now holds its cells directly, without estimated wire loads, because it is the drawn block; tk_row keeps them for rows 1 to 15.

linearize, first used to put the macro waveforms on a 1 ns grid, aborted ngspice on the whole macro ("realloc(): invalid next size"), after a transient halted by `stop when` and after a full one alike. On a small deck halted by `stop when` it filled the grid up to the stop time with zeros. The macro decks write the simulator's own time points instead.

Storage nodes inside a drawn block are flat nets in its extracted netlist (x0_data where the schematic has x0.data). signoff maps the dotted names for the drawn block at the top of a deck (the core bench of signoff/tk_core.toml probes v(xdut.x0.data)), but not for one nested in the macro (v(xmac.xarr.xcore.x0.data) was not found, while v(xmac.xarr.xcore.x0_data) was). The macro decks therefore probe row 0's storage nodes by their flat names (xmac.xarr.xcore.x0_data), since tk_core is extracted from its layout in every bench that holds it. Note that `signoff sim` still words each verdict as met or missed on the schematic when the deck holds the extracted tk_core; the run folder's cells.spice shows which view ran.

The whole-macro bench was moved to the head of the [[bench]] list of signoff/tyrkey.toml so that its two runs, the longest of CI, would start first. In the CI run of that commit (9c8e5b7) they still started about 9 minutes in, after the reset and row runs: in both CI runs of this issue, signoff started its runs in the order of the specification's rows (reset_discharge, row_cycle, and so on), not of the bench list. The list was put back in its former order.
