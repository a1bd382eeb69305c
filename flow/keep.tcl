# The RTL's kept cells (delay chains, latches, drivers): powered, then dont_touch before the flow's first repair.
# A dont_touch cell is skipped by later global connections, so the kit's supply pins are joined here first.
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^(VGND|VNB)$} -ground
global_connect
# Those with a clk pin (the input latches, u_go, u_wen, u_wle) once the tree has reached them (post_cts.tcl):
# the tree builder moves their clk pins onto its buffers.
set_dont_touch [get_cells {g_* u_wdly u_start u_pre u_kick}]
