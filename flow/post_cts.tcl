# ---------------------------------------------------------------------------
# post_cts.tcl   timing repair against the built clock tree
# ---------------------------------------------------------------------------

# The port delays are read again once the tree exists, so that they count
# from the registers' mean clock arrival and not from the clock port.
set ::clock_tree_built 1
source $::env(SAR_CAL_SDC)

# A load set after the parasitics is timed wrongly until they are estimated
# again.
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
