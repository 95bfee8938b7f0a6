set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corner $::env(FLOW_CORNER)

# one corner a session
# every corner reads the flow's one SPEF, extracted at nominal RC
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

if { $corner eq "typical" } {
  set sequence_gate [get_pins {sequence_gate.icg/GATE}]
  set track_gate [get_pins {track_gate.icg/GATE}]
  set count_gate [get_pins {count_gate.icg/GATE}]

  # running a full calibration, with the sequence gate open and TRACK low
  set_power_activity -pins $sequence_gate -activity 0 -duty 1
  set_power_activity -pins $track_gate -activity 0 -duty 0
  set_power_activity -pins $count_gate -activity 0 -duty 0
  report_power -digits 4 > $reports/power_run.rpt

  # idle after DONE with TRACK low, every gate closed and only clk toggling
  # the power engine takes tie cell outputs as inputs, so the input default holds them too
  set_power_activity -input -activity 0 -duty 0
  set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
  set_power_activity -pins $sequence_gate -activity 0 -duty 0
  report_power -digits 4 > $reports/power_idle.rpt
  report_power -instances [get_cells *] -digits 4 >> $reports/power_idle.rpt

  # idle with TRACK high between short calibrations
  # the tracking gate is open, and the count gate opens for one cycle in 16 on the low bits' carry
  set_power_activity -input_ports [get_ports track] -activity 0 -duty 1
  set_power_activity -pins $track_gate -activity 0 -duty 1
  set_power_activity -pins $count_gate -activity 0.125 -duty 0.0625
  report_power -digits 4 > $reports/power_track.rpt
  report_power -instances [get_cells *] -digits 4 >> $reports/power_track.rpt
} else {
  set report $reports/timing_$corner.rpt
  report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded > $report
  report_checks -to [get_pins {sequence_gate.icg/GATE track_gate.icg/GATE count_gate.icg/GATE}] -path_delay min_max >> $report
  report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
  report_worst_slack -max -digits 4 >> $report
  report_worst_slack -min -digits 4 >> $report
}

# unrouted signal nets
if { $corner eq "slow" } {
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    set terms [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { [$net getSigType] ni {POWER GROUND} && $terms > 1 && [$net getWire] eq "NULL" } {
      incr unrouted
    }
  }
  set stream [open $reports/unrouted.rpt w]
  puts $stream "unrouted nets $unrouted"
  close $stream
}
