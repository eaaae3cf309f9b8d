# A load three times inv_1's max_capacitance must show as a max_capacitance violation at its
# output and a max_transition violation at the next input, 5% past it a max_capacitance
# violation, and nine tenths of it neither. make runs it once for every written library, named
# in LIMITS_LIBRARY (build/lib/LIB/CORNER.lib).
if {![info exists ::env(LIMITS_LIBRARY)] || ![file exists $::env(LIMITS_LIBRARY)]} {
  puts "Error: LIMITS_LIBRARY names no Liberty file"
  exit 1
}
set library $::env(LIMITS_LIBRARY)
set family [file tail [file dirname $library]]
# the extracted flavour's folder carries its flavour after the kit's library name
regsub {_extracted$} $family {} kit_family
set cell "sky130_fd_sc_${kit_family}__inv_1"

# limits.v written for this library's inv_1
set file [open sta/limits.v]
set netlist [string map [list sky130_fd_sc_hd__inv_1 $cell] [read $file]]
close $file
file mkdir build/sta
set verilog build/sta/limits_${family}.v
set file [open $verilog w]
puts -nonewline $file $netlist
close $file

read_liberty $library
read_verilog $verilog
link_design limits

# max_capacitance of inv_1's Y, as written in the Liberty
set file [open $library]
set text [read $file]
close $file
set start [string first "cell (\"$cell\")" $text]
if {$start < 0 || ![regexp -start $start {max_capacitance : ([0-9.eE+-]+);} $text -> limit]} {
  puts "Error: $cell has no max_capacitance in $library"
  exit 1
}
set_input_transition 0.1 [get_ports in]

proc violations {load} {
  set_load $load [get_nets middle]
  with_output_to_variable report {
    report_check_types -max_capacitance -max_slew -violators
  }
  puts $report
  return [list [regexp {max capacitance.*first/Y[^\n]*VIOLATED} $report] [regexp {max slew.*second/A[^\n]*VIOLATED} $report]]
}

set failed 0
lassign [violations [expr {3.0 * $limit}]] capacitance slew
if {!$capacitance} {
  puts "Error: three times max_capacitance gives no max_capacitance violation at first/Y"
  set failed 1
}
if {!$slew} {
  puts "Error: three times max_capacitance gives no max_transition violation at second/A"
  set failed 1
}
lassign [violations [expr {1.05 * $limit}]] capacitance slew
if {!$capacitance} {
  puts "Error: a load 5% past max_capacitance gives no max_capacitance violation"
  set failed 1
}
lassign [violations [expr {0.9 * $limit}]] capacitance slew
if {$capacitance || $slew} {
  puts "Error: nine tenths of max_capacitance is reported as a violation"
  set failed 1
}
if {$failed} {
  exit 1
}
puts "limits: $library $cell max_capacitance [format %.4f $limit] pF; violations at 3x and 1.05x, none at 0.9x"
exit 0
