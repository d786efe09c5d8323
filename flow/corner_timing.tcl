read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# PATHS
set reports $::env(FLOW_REPORTS)
check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2 > $reports/hold.rpt
report_clock_latency -digits 2 > $reports/clock_latency.rpt

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_clock_latency -clocks [get_clocks {cap0 cap1 cap2 cap3}] -digits 2

# CELLS
# fill, decap and tap cells left out
set cells 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "logic cells $cells"
puts "logic area [format %.3f [expr {double($area) / $dbu / $dbu}]] um2"

# POWER
# Every sub-ADC bit toggles on half the capture edges, and the APB and reset stay idle.
set_power_activity -input_ports [get_ports {adc*}] -activity 0.5 -clock [get_clocks cap0]
set_power_activity -input_ports [get_ports {psel penable pwrite paddr* pwdata* rst_n}] -activity 0
report_power -digits 6
