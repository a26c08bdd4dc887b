set results $::env(RESULTS_DIR)
set reports $::env(REPORT_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# DESIGN
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# PARASITICS
# the kit's extraction rules have one corner, so both corners read one SPEF
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# TIMING
foreach corner {slow fast} {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 3 > $reports/sta_${corner}_${delay}.rpt
  }
}
report_check_types -violators > $reports/sta_violators.rpt

# ROUTING DRC AND ANTENNAS
drt::check_drc -output_file $reports/drc.rpt
check_antennas -report_file $reports/antenna.rpt
