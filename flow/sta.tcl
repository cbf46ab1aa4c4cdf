define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

# the project's constraints, since the flow's written copy drops the waveform and the derate
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "corner $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
puts "antenna [check_antennas]"
