if {[info exists env(SIGNOFF_DIR)]} {
    set run_dir $env(SIGNOFF_DIR)
} else {
    set run_dir build/flow/bench
}
file mkdir $run_dir
set routed build/flow/results/sky130hd/trim_reg/base/5_route.odb

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run_openroad {name script} {
    set log [file join $::run_dir $name.log]
    if {[catch {exec openroad -exit -no_init -log $log $script > /dev/null 2>@1} message]} {
        fail "openroad failed in $name, see $log ($message)"
    }
}

if {![file exists $routed]} {
    fail "no routed database $routed, run make flow"
}

# slacks at both corners, recovery and removal of the reset among them
set timing [file join $run_dir timing.spice]
set env(ROUTED_DB) $routed
set env(TIMING_FILE) $timing
run_openroad timing rtl/timing.tcl
if {![file exists $timing]} {
    fail "no slacks in $timing"
}
set slacks [dict create]
set file [open $timing]
while {[gets $file line] >= 0} {
    if {[string match {\**} $line]} continue
    if {[regexp {^\.param trim_reg_(setup|hold)_(slow|fast)_ns = (-?[0-9.]+)$} $line -> kind corner value]} {
        dict lappend slacks $kind $value
    } elseif {![regexp {^\.param trim_reg_clock_arrival_(slow|fast)_ns = -?[0-9.]+$} $line]} {
        fail "unread line in $timing: $line"
    }
}
close $file
foreach kind {setup hold} {
    if {![dict exists $slacks $kind] || [llength [dict get $slacks $kind]] != 2} {
        fail "no $kind slack at both corners in $timing"
    }
}

# routing DRC and antennas on the routed database
set drc [file join $run_dir drc.rpt]
set antennas [file join $run_dir antennas.txt]
file delete $drc $antennas
set script [file join $run_dir drc.tcl]
set file [open $script w]
puts $file [list read_db $routed]
puts $file [list drt::check_drc -output_file $drc]
puts $file [list set output $antennas]
puts $file {set nets [check_antennas]}
puts $file {set file [open $output w]}
puts $file {puts $file "antenna_nets = $nets"}
puts $file {close $file}
close $file
run_openroad drc $script
if {![file exists $drc]} {
    fail "check_drc wrote no report $drc"
}
set file [open $drc]
set drc_count [regexp -all -line {^violation type:} [read $file]]
close $file
set file [open $antennas]
set text [read $file]
close $file
if {![regexp {^antenna_nets = (\d+)\s*$} $text -> antenna_count]} {
    fail "unread antenna count in $antennas"
}

puts "setup_slack_ns = [tcl::mathfunc::min {*}[dict get $slacks setup]]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}[dict get $slacks hold]]"
puts "violations = [expr {$drc_count + $antenna_count}]"
