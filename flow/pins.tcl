# analog-facing pins, left to right along the top edge in rawl_analog's order
# the order must match the macro's own pins, so that every link is a straight metal2 wire
set stream [open [file join [file dirname [info script]] analog_pins.txt]]
set analog_pins [split [string trim [read $stream]] "\n"]
close $stream

set host_pins {}
foreach port [get_ports *] {
  set name [get_full_name $port]
  if { [lsearch -exact $analog_pins $name] < 0 } {
    lappend host_pins $name
  }
}

set_io_pin_constraint -region top:* -pin_names $analog_pins
set_io_pin_constraint -group -order -pin_names $analog_pins
set_io_pin_constraint -region bottom:* -pin_names $host_pins
