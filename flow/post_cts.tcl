# After the tree: clocks propagated, the kept clk cells dont_touch, then the stock repair on both corners
set ::clock_tree_built 1
source $::env(NYQ_SDC)
set_dont_touch [get_cells {u_csl u_wel u_go u_wen u_wle}]
repair_timing_helper
detailed_placement
check_placement -verbose
