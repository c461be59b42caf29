# ------------------------------------------------------------------------------
# post_cts.tcl   Timing repair after the clock tree
# ------------------------------------------------------------------------------

# The SDC is read again with the tree built, so that the port budgets count
# from the registers' mean clock arrival. The tie-cell padding of pad_tie.tcl,
# set before CTS, still holds in this session.
set ::clock_tree_built 1
source $::env(TK_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
