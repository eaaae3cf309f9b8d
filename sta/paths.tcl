# Arrival at each chain's output for a rising and a falling input, every stage included.
# The job file named by SKREFF_PATHS_JOB sets liberty and chains {name verilog slew load wires}.
if {![info exists ::env(SKREFF_PATHS_JOB)]} {
  puts "Error: SKREFF_PATHS_JOB is not set"
  exit 1
}
source $::env(SKREFF_PATHS_JOB)
read_liberty $liberty

foreach chain $chains {
  lassign $chain name verilog slew load wires
  read_verilog $verilog
  link_design $name
  set_input_transition $slew [get_ports in0]
  set_load $load [get_ports out0]
  foreach {net cap} $wires {
    set_load $cap [get_nets $net]
  }
  foreach edge {rise fall} {
    puts "PATH $name $edge"
    report_checks -${edge}_from [get_ports in0] -to [get_ports out0] -unconstrained -format full -digits 5
    puts "END $name $edge"
  }
}
exit 0
