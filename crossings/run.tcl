set config crossings/crossings.toml
set report doc/crossings.md
set rows {vref_corners phase_margin startup_settle startup_core startup_bias startup_release}
set benches {vref loop startup}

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

# one run of each bench at each crossing
set failures 0
foreach corner $corners {
    foreach row $rows {
        set result($corner,$row) {}
    }
    foreach bench $benches {
        # signoff exits non-zero on a missed row, and catch keeps its output either way
        catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output
        foreach line [split $output \n] {
            if {[regexp {^row (\w+), (met|missed|not measured)[^:]*: (\S+)} $line -> row state value]} {
                if {[lsearch -exact $rows $row] < 0} {
                    continue
                }
                if {$state eq "not measured"} {
                    set result($corner,$row) "no figure"
                } elseif {$state eq "missed"} {
                    set result($corner,$row) "**[format %.4g $value]**"
                } else {
                    set result($corner,$row) [format %.4g $value]
                }
                set state_of($corner,$row) $state
            }
        }
    }
    puts "$corner done"
}

# the revision that made the figures
set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne ""}]
if {$dirty} {
    set revision "$commit with uncommitted changes"
} else {
    set revision $commit
}

set out [open $report w]
puts $out "# Crossings"
puts $out ""
puts $out "This file is written by `make crossings` (crossings/run.tcl), which runs the vref, loop and start-up benches once each"
puts $out "at every crossing of process (tt, ss, ff, sf, fs), supply (1.62, 1.98 V), temperature (-40, 125 C) and passives"
puts $out "(low, high), from crossings/crossings.toml. The core (bgr_pnp, bgr_res, bgr_mirror, ota_in) is simulated from its"
puts $out "extracted layout and the other leaves from their schematics. It was made at commit $revision."
puts $out "Each cell is the worst value over both ranges and both supply ramps. A figure in bold misses its limit,"
puts $out "and 'no figure' means the bench printed none there."
puts $out ""
puts $out "| Crossing | VREF error, % | Phase margin, deg | Settle, us | Core low, us | Bias settle, us | Release, % |"
puts $out "|---|---|---|---|---|---|---|"
foreach corner $corners {
    set cells {}
    foreach row $rows {
        set value $result($corner,$row)
        if {$value eq ""} {
            set value "not run"
            incr failures
        } elseif {$state_of($corner,$row) ne "met"} {
            incr failures
        }
        lappend cells $value
    }
    puts $out "| $corner | [join $cells { | }] |"
}
puts $out ""
puts $out "Limits: VREF within 3 %, phase margin 55 deg or more, settle and core low 50 us or less (specification);"
puts $out "bias settle 20 us or less and release 70 % or more (the project's own rows). Misses: $failures."
close $out
puts "wrote $report, $failures misses"
