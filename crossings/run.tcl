set config crossings/crossings.toml
set report doc/crossings.md

# columns: bench, figure, how the worst is taken, limit
set columns {
    {vref vref_err_pct absolute "VREF error, %" {-3 3}}
    {loop pm_deg lowest "Phase margin, deg" {55 {}}}
    {startup settle_us highest "Settle, us" {{} 50}}
    {startup core_low_us highest "Core low, us" {{} 50}}
    {startup bias_settle_us highest "Bias settle, us" {{} 20}}
    {startup release_pct lowest "Release, %" {70 {}}}
    {register errors highest "Register errors" {{} 0}}
}
set benches {}
foreach column $columns {
    if {[lindex $column 0] ni $benches} {
        lappend benches [lindex $column 0]
    }
}

# corners in file order
set corners {}
set in_corner 0
set handle [open $config]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq {[[corner]]}} {
        set in_corner 1
    } elseif {$in_corner && [regexp {^name = "([^"]+)"} $line -> name]} {
        lappend corners $name
        set in_corner 0
    }
}
close $handle

# every figure that a run printed, by bench, corner and name
# Each bench runs once at every corner in one call, so that signoff spreads the runs over the cores.
foreach bench $benches {
    # signoff exits non-zero on a missed row, and catch keeps its output either way
    catch {exec signoff sim $config $bench --samples 0 2>@1} output
    foreach line [split $output \n] {
        if {![regexp "^$bench (\\S+)\[^:\]*: (.*)\$" $line -> corner figures]} {
            continue
        }
        foreach pair [split $figures ,] {
            if {![regexp {^\s*(\w+)=(\S+)$} $pair -> name value]} {
                continue
            }
            foreach number [split [string map {.. " "} $value]] {
                if {[string is double -strict $number]} {
                    lappend found($bench,$corner,$name) $number
                }
            }
        }
    }
    puts "$bench done"
}

# the revision that made the figures
set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne ""}]
if {$dirty} {
    set revision "$commit with uncommitted changes"
} else {
    set revision $commit
}

set failures 0
set below_aim 0
set lines {}
foreach corner $corners {
    set cells {}
    foreach column $columns {
        lassign $column bench name worst title limit
        if {![info exists found($bench,$corner,$name)]} {
            lappend cells "no figure"
            incr failures
            continue
        }
        set values $found($bench,$corner,$name)
        switch $worst {
            absolute {
                set value [lindex $values 0]
                foreach candidate $values {
                    if {abs($candidate) > abs($value)} {set value $candidate}
                }
            }
            lowest {set value [tcl::mathfunc::min {*}$values]}
            highest {set value [tcl::mathfunc::max {*}$values]}
        }
        lassign $limit low high
        set text [format %.4g $value]
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            set text "**$text**"
            incr failures
        }
        if {$name eq "pm_deg" && $value < 60} {
            incr below_aim
        }
        lappend cells $text
    }
    lappend lines "| $corner | [join $cells { | }] |"
}

set out [open $report w]
puts $out "# Crossings"
puts $out ""
puts $out "This file is written by `make crossings` (crossings/run.tcl), which runs the vref, loop and start-up benches and"
puts $out "the register's transistor deck once each at every crossing of process (tt, ss, ff, sf, fs), supply (1.62, 1.98 V),"
puts $out "temperature (-40, 125 C) and passives (low, high), from crossings/crossings.toml. The core (bgr_pnp, bgr_res,"
puts $out "bgr_mirror, ota_in) is simulated from its extracted layout, the other leaves from their schematics and the routed"
puts $out "register as the kit's cell transistors. It was made at commit $revision."
puts $out "Each cell is the worst value over both ranges and both supply ramps. A figure in bold misses its limit,"
puts $out "and 'no figure' means the bench printed none there."
puts $out ""
puts $out "| Crossing | [join [lmap column $columns {lindex $column 3}] { | }] |"
puts $out "|---|[string repeat ---| [llength $columns]]"
puts $out [join $lines \n]
puts $out ""
puts $out "Limits: VREF within 3 %, phase margin 55 deg or more, settle and core low 50 us or less (specification);"
puts $out "bias settle 20 us or less, release 70 % or more and no register error (the project's own rows)."
puts $out "Misses: $failures. Crossings with a phase margin below the design aim of 60 deg: $below_aim."
close $out
puts "wrote $report, $failures misses, $below_aim below the phase margin aim"
