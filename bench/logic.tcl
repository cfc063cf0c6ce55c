if {[info exists env(SIGNOFF_DIR)]} {
    set run_dir $env(SIGNOFF_DIR)
} else {
    set run_dir build/logic
}
file mkdir $run_dir

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# compile and run one bench, returning its printed counts
proc simulate {name} {
    set binary [file join $::run_dir $name.vvp]
    set log [file join $::run_dir $name.log]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $binary rtl/clock_gate.sv rtl/trim_reg.sv bench/$name.sv 2>@1} message]} {
        fail "iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $binary > $log 2>@1} message]} {
        fail "vvp failed on $name, see $log ($message)"
    }
    set counts [dict create]
    set file [open $log]
    while {[gets $file line] >= 0} {
        if {[regexp {^([a-z]+) = (\d+)$} $line -> key value]} {
            dict set counts $key $value
        }
    }
    close $file
    if {![dict exists $counts checks] || [dict get $counts checks] == 0} {
        fail "$name made no checks, see $log"
    }
    return $counts
}

set check [simulate trim_reg_check]
set reset [simulate trim_reg_reset]
if {![dict exists $check failures]} {
    fail "no failure count from trim_reg_check"
}
if {![dict exists $reset unknowns]} {
    fail "no unknown count from trim_reg_reset"
}
puts "failures = [dict get $check failures]"
puts "unknowns = [dict get $reset unknowns]"
