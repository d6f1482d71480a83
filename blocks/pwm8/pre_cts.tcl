# LEAF SIZE
# On these 20 sinks the tree builder sizes its leaves by the design's fanout limit and leaves CTS_CLUSTER_SIZE
# unused, so a limit of 8 is set for the tree alone. post_cts.tcl lifts it again, because the spare bank's tie
# drives 16 inputs.
set_max_fanout 8 [current_design]
