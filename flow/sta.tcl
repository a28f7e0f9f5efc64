# Timing or power of the routed calibration logic with one Liberty view loaded
# Environment: STA_ODB, STA_SPEF, STA_SDC, STA_LIB and STA_MODE (timing or power)

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

if { $::env(STA_MODE) eq "timing" } {
    check_setup -verbose -no_clock -loops -generated_clocks
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators
} else {
    report_power -digits 6
}
