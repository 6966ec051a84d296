# Routed test logic at one corner: slack at slow or fast, power at typ.
# The SDC carries the 5% derates.

set corner $::env(CRAV_CORNER)
set report $::env(CRAV_REPORT)
set paths $::env(CRAV_PATHS)

read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

if {$corner eq "typ"} {
    # power with the divided clock at 420 MHz, vectorless activity
    create_clock -name DIV_CLK -period [expr {1000.0 / 420}] [get_ports DIV_CLK]
    set_propagated_clock [all_clocks]

    sta::redirect_file_begin $report
    report_power -digits 4
    puts "antenna violations [check_antennas]"
    sta::redirect_file_end
} else {
    sta::redirect_file_begin $report
    check_setup -verbose
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    sta::redirect_file_end

    sta::redirect_file_begin $paths
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
        -fields {slew cap fanout} -digits 4
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
        -fields {slew cap fanout} -digits 4
    report_check_types -violators -max_slew -max_capacitance -max_fanout
    sta::redirect_file_end
}
