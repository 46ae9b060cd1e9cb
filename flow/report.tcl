# Krevo controller final timing and power

# Load the finished design at both corners
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Read the SDC on the built tree
# This is the committed SDC, not the copy the flow wrote, so the port budgets
# are measured afresh on the routed clock tree.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
report_parasitic_annotation

set figures {}
set reports $::env(REPORTS_DIR)

# Take the worst slacks at each corner
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $side]
        dict set figures ${check}_slack_${corner}_ns [sta::time_sta_ui $slack]
        report_checks -path_delay $side -scenes $corner -fields {slew capacitance fanout} \
            -digits 4 > [file join $reports krevo_${check}_${corner}.rpt]
    }
}
report_check_types -violators > [file join $reports krevo_violators.rpt]

# Hold every port but the clock in power-down
# The wake request is low, reset is released and the rest are static, so
# the clock tree and the registers' clock pins carry the only activity.
set_power_activity -input -activity 0 -duty 0.5
set_power_activity -input_ports wake_req -activity 0 -duty 0
set_power_activity -input_ports rst_n -activity 0 -duty 1
set_power_activity -input_ports trim_load -activity 0 -duty 0

# Take the supply current at each corner
# The current is the total power over the corner's Liberty nominal voltage.
foreach corner $::env(CORNERS) {
    set library [lindex $::env([string toupper $corner]_LIB_FILES) 0]
    set stream [open $library]
    set header [read $stream 20000]
    close $stream
    if {![regexp {nom_voltage\s*:\s*([0-9.]+)} $header -> volts]} {
        error "no nom_voltage in $library"
    }
    report_power -corner $corner -digits 6 > [file join $reports krevo_power_${corner}.rpt]
    report_power -corner $corner -instances [get_cells *] -digits 6 \
        >> [file join $reports krevo_power_${corner}.rpt]
    set watts [lindex [sta::design_power [sta::find_scene $corner]] 3]
    dict set figures supply_volts_${corner} $volts
    dict set figures clock_current_${corner}_ua [expr {$watts / $volts * 1e6}]
}

# Write the figures for the runner
set stream [open [file join $reports krevo_figures.txt] w]
dict for {name value} $figures {
    puts $stream "$name = $value"
    puts "$name = $value"
}
close $stream
