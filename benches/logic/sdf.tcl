# SDF of Yosys's nyq_seq netlist at one Liberty corner (openroad -exit): cell delays with pin loads only
foreach v {NYQ_LIB NYQ_NETLIST NYQ_SDF} {
  if {![info exists ::env($v)]} { puts stderr "sdf.tcl: $v is not set"; exit 1 }
}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $::env(NYQ_LIB)
read_verilog $::env(NYQ_NETLIST)
link_design nyq_seq
# the flow's estimate of the outputs' load (flow/nyq_seq.sdc): pre reaches nine precharge gate sets, wle seventeen
# NAND3 inputs, about 40 and 55 fF
set_load 0.05 [get_ports {pre kick wle wen}]
write_sdf -divider / -include_typ -no_timestamp -digits 4 $::env(NYQ_SDF)
