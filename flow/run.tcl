# Krevo controller OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
set flow [file join $root flow]
set design krevo_ctrl
set platform ihp-sg13g2

# Default the tool locations
foreach {name value} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        set ::env($name) $value
    }
}

# Keep Yosys's abc from hanging on a long temporary path
set ::env(TMPDIR) /tmp

# Choose the build folder
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set logs [file join $work logs $platform $design base]
set reports [file join $work reports $platform $design base]
set results [file join $work results $platform $design base]

# Stop with a message
proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Stop after a failed make, with the end of its log
proc fail_with_log {message log} {
    puts stderr [exec tail -n 30 $log]
    fail "$message, see $log"
}

# Read a whole file
proc read_file {file} {
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

# Clear the previous build
# make would otherwise reuse stages built with another configuration.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder $platform $design]
}
file mkdir $work
cd $work

# Run the stock flow a stage at a time
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$work]
set started [clock seconds]
puts "flow: building $design on $platform in $work"
puts "flow: stage logs in $logs"
foreach stage {synth floorplan place cts route finish} {
    set log [file join $work make_$stage.log]
    puts "flow: $stage (make output in $log)"
    flush stdout
    set begun [clock seconds]
    if {[catch {exec {*}$make $stage >& $log}]} {
        fail_with_log "$stage failed" $log
    }
    puts "flow: $stage done in [expr {[clock seconds] - $begun}] s"
}

# Check the finished design
foreach file {6_final.odb 6_final.spef 6_final.gds 6_final.v} {
    if {![file exists [file join $results $file]]} {
        fail "the flow left no $file in $results"
    }
}

# Time and measure the finished design
set log [file join $work make_report.log]
set figures_file [file join $reports krevo_figures.txt]
file delete $figures_file
puts "flow: timing and power of 6_final (log in $log)"
flush stdout
if {[catch {exec {*}$make run RUN_SCRIPT=[file join $flow report.tcl] \
        RUN_LOG_NAME_STEM=krevo_report >& $log}]} {
    fail_with_log "the timing and power report failed" $log
}
if {![file exists $figures_file]} {
    fail_with_log "the report wrote no figures" $log
}

# Read the report's figures
proc number {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        fail "no $name in the report's figures"
    }
    if {![string is double -strict $value]
            || [catch {expr {abs($value) < 1e6}} finite] || !$finite} {
        fail "$name = $value is not a finite number"
    }
    return $value
}
set text [read_file $figures_file]
foreach corner {slow fast} {
    set setup($corner) [number $text setup_slack_${corner}_ns]
    set hold($corner) [number $text hold_slack_${corner}_ns]
    set current($corner) [number $text clock_current_${corner}_ua]
}

# Count the detailed router's violations
# The last "Number of violations" in the router's log is the count that the
# final iteration left. The router's DRC report lists the same violations
# and is empty when none are left, and the larger of the two counts is taken.
set route_log [file join $logs 5_2_route.log]
set route_report [file join $reports 5_route_drc.rpt]
foreach file [list $route_log $route_report] {
    if {![file exists $file]} {
        fail "the detailed router left no $file"
    }
}
set text [read_file $route_log]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $text]
if {[llength $counts] == 0} {
    fail "no violation count in $route_log"
}
set listed [regexp -all -line {^\s*violation type:} [read_file $route_report]]
set violations [expr {max([lindex $counts end], $listed)}]

# Print the figures
# The headline current is the larger of the two corners'.
puts "flow: finished in [expr {[clock seconds] - $started}] s"
puts "setup_slack_ns = [format %.4f [expr {min($setup(slow), $setup(fast))}]]"
puts "hold_slack_ns = [format %.4f [expr {min($hold(slow), $hold(fast))}]]"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [format %.4f $setup($corner)]"
    puts "hold_slack_${corner}_ns = [format %.4f $hold($corner)]"
}
puts "route_violations = $violations"
puts "clock_current_ua = [format %.4f [expr {max($current(slow), $current(fast))}]]"
foreach corner {slow fast} {
    puts "clock_current_${corner}_ua = [format %.4f $current($corner)]"
}
