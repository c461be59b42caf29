# Bench design notes

The first timing of the reset bench on the whole metered macro took 16 minutes for 200 ns at tt. ngspice used the SPARSE solver and took the 10 ps print step as its step bound. With KLU (spice options) and a 1 ns print step the same deck ran in 30 s for two samples, with the same reset figure. Every bench now runs that way, and the adaptive step still resolves the edges.

In an ngspice .control block, `<` and `>` inside `if` and `let` can be read as redirects ("ambiguous output redirect"), which voided the first row runs. The benches use lt, gt and ne.

A loop variable written as `$cell.data` is read as a variable named cell.data. The benches write `{$cell}` and `{$path}`.

signoff needs every listed cell's schematic to be complete, so tk_row, which tk_core holds, is listed as a cell rather than included by the decks.
