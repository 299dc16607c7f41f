set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

read_db $results/6_final.odb
define_corners slow fast typ
foreach {corner lib} {slow slow_1p08V_125C fast fast_1p32V_m40C typ typ_1p20V_25C} {
    read_liberty -corner $corner $platform/lib/sg13g2_stdcell_$lib.lib
}
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# worst path of each group, one Liberty corner at a time
foreach corner {slow fast} {
    report_checks -path_delay min_max -scenes $corner -group_path_count 1 -format end -digits 4 \
        > $reports/timing_$corner.rpt
}

# the locked state from the gate-level run
read_vcd -scope locked_tb/dut $::env(VCD_FILE)
report_activity_annotation > $reports/power_typ.rpt
report_power -scene typ -digits 4 >> $reports/power_typ.rpt
