# Reads every merged Liberty of build/lib; make fails the run on any warning or error in the log.
set libraries [lsort [glob -nocomplain build/lib/*/*.lib]]
if {[llength $libraries] == 0} {
  puts "Error: no Liberty under build/lib"
  exit 1
}

foreach library $libraries {
  if {[catch {read_liberty $library} message]} {
    puts "Error: $library: $message"
    exit 1
  }
  puts "read $library"
}
puts "read_libs: [llength $libraries] libraries"
exit 0
