# sign-off timing of the routed logic at the slow and fast library corners, one RC
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

report_parasitic_annotation
check_setup -verbose

foreach scene {slow fast} {
  report_checks -path_delay max -scenes $scene -group_path_count 1 -format json > $::env(OUT)/setup_$scene.json
  report_checks -path_delay min -scenes $scene -group_path_count 1 -format json > $::env(OUT)/hold_$scene.json
  report_checks -path_delay max -scenes $scene -to [get_ports {d[*]}] -format json > $::env(OUT)/d_setup_$scene.json
  report_checks -path_delay min -scenes $scene -to [get_ports {d[*]}] -format json > $::env(OUT)/d_hold_$scene.json
  report_checks -path_delay max -scenes $scene -group_path_count 1 > $::env(OUT)/setup_$scene.rpt
  report_checks -path_delay min -scenes $scene -group_path_count 1 > $::env(OUT)/hold_$scene.rpt
}
