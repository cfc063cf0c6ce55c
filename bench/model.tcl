set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_RANGE_SEL} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set run_dir $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)
set range_sel $env(SIGNOFF_RANGE_SEL)
set osdi [file join $root build/model/impergap.osdi]
if {![file exists $osdi]} {
    puts stderr "model: $osdi is missing, run make model"
    exit 1
}

set boltzmann_over_charge 8.617333262e-5
set zero_celsius 273.15
set temperature_fit 27.0
set fit_temperatures {-40 27 125}
set low_current 1.0e-6
set high_current 2.0e-6
set current_fit [expr {sqrt($low_current * $high_current)}]
set compare_temperatures {-40 -16.43 7.14 30.71 54.29 77.86 101.43 125}

# The fit reads sub-millivolt differences, far below the default reltol of a 0.8 V node,
# so every fit deck converges to 1 ppm. The OTA's offset moved by 0.36 mV with the default.
set precise ".options reltol=1e-6 vntol=1e-9"

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc thermal {celsius} {
    expr {$::boltzmann_over_charge * ($celsius + $::zero_celsius)}
}

# one ngspice run of a deck over the corner's cells, returning its printed figures
proc simulate {name title body {wanted {}}} {
    set deck [file join $::run_dir $name.sp]
    set file [open $deck w]
    puts $file "impergap model fit: $title"
    puts $file ".include $::header"
    puts $file ".include $::netlist"
    puts $file $body
    puts $file ".end"
    close $file
    set log [file join $::run_dir $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "$name: ngspice failed, see $log ($message)"
    }
    # ngspice only warns of a card parameter that the model lacks and keeps the default, so that fails too.
    set figures [dict create]
    set file [open $log]
    while {[gets $file line] >= 0} {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|unrecognized parameter} $line]} {
            close $file
            fail "$name: $line"
        }
        if {[regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                close $file
                fail "$name: $key is not a number: $value"
            }
            dict set figures $key $value
        }
    }
    close $file
    foreach key $wanted {
        if {![dict exists $figures $key]} {
            fail "$name: no figure $key in $log"
        }
    }
    return $figures
}

# quadratic through three points about the fit temperature
proc quadratic {temperatures values} {
    lassign $temperatures t1 t2 t3
    lassign $values v1 v2 v3
    set d1 [expr {$t1 - $::temperature_fit}]
    set d3 [expr {$t3 - $::temperature_fit}]
    set slope1 [expr {($v1 - $v2) / $d1}]
    set slope3 [expr {($v3 - $v2) / $d3}]
    set curvature [expr {($slope3 - $slope1) / ($d3 - $d1)}]
    set slope [expr {$slope1 - $curvature * $d1}]
    return [list $v2 $slope $curvature]
}

file mkdir $run_dir
set spiceinit [open [file join $run_dir .spiceinit] w]
puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $spiceinit
cd $run_dir

# pnp pair at two currents and three temperatures
set body "$precise\nxpnp ea eb 0 bgr_pnp\niea 0 ea dc $low_current\nieb 0 eb dc $low_current\n.control\nset num_threads=1"
set wanted {}
foreach temperature $fit_temperatures index {0 1 2} {
    foreach current [list $low_current $high_current] level {low high} {
        append body "\noption temp = $temperature\nalter iea dc = $current\nalter ieb dc = $current\nop"
        append body "\nlet pnp_${index}_${level}_a = v(ea)\nlet pnp_${index}_${level}_b = v(eb)"
        append body "\nprint pnp_${index}_${level}_a pnp_${index}_${level}_b\ndestroy"
        lappend wanted pnp_${index}_${level}_a pnp_${index}_${level}_b
    }
}
append body "\n.endc"
set pnp [simulate pnp "bgr_pnp at two currents and three temperatures" $body $wanted]

# VEB of Q1 after Tsividis, with its ideality at each temperature
set logarithm [expr {log($high_current / $low_current)}]
foreach temperature $fit_temperatures index {0 1 2} {
    set low_a [dict get $pnp pnp_${index}_low_a]
    set high_a [dict get $pnp pnp_${index}_high_a]
    set low_delta [expr {$low_a - [dict get $pnp pnp_${index}_low_b]}]
    set high_delta [expr {$high_a - [dict get $pnp pnp_${index}_high_b]}]
    set vt [thermal $temperature]
    lappend emitter [expr {($low_a + $high_a) / 2.0}]
    lappend ideality [expr {($high_a - $low_a) / ($vt * $logarithm)}]
    lappend excess [expr {($low_delta + $high_delta) / 2.0 - $vt * log(8.0)}]
    lappend excess_current [expr {($high_delta - $low_delta) / $logarithm}]
}
set kelvin_fit [expr {$temperature_fit + $zero_celsius}]
set emitter_fit [lindex $emitter 1]
# two equations, for the bandgap voltage and the temperature exponent
foreach index {0 2} {
    set kelvin [expr {[lindex $fit_temperatures $index] + $zero_celsius}]
    set ratio [expr {$kelvin / $kelvin_fit}]
    lappend rows [list [expr {1.0 - $ratio}] [expr {-[thermal [lindex $fit_temperatures $index]] * log($ratio)}] \
        [expr {[lindex $emitter $index] - $emitter_fit * $ratio}]]
}
lassign [lindex $rows 0] a11 a12 b1
lassign [lindex $rows 1] a21 a22 b2
set determinant [expr {$a11 * $a22 - $a12 * $a21}]
if {abs($determinant) < 1e-12} {
    fail "VEB fit is singular"
}
set bandgap [expr {($b1 * $a22 - $a12 * $b2) / $determinant}]
set exponent [expr {($a11 * $b2 - $b1 * $a21) / $determinant}]
lassign [quadratic $fit_temperatures $ideality] ideality_fit ideality_slope ideality_curvature
lassign [quadratic $fit_temperatures $excess] excess_fit excess_slope excess_curvature
lassign [quadratic $fit_temperatures $excess_current] excess_current_fit excess_current_slope excess_current_curvature

# resistor cell at the core's node voltages
set body "$precise\nxres na nb eb top high0 high1 high2 high3 high4 high5 high6 low0 low1 low2 low3 low4 low5 low6 low7 0 bgr_res\nvna na 0 dc 0.7\nvnb nb 0 dc 0.7\nveb eb 0 dc 0.65\nvtop top 0 dc 1.0\n.control\nset num_threads=1"
set wanted {}
foreach temperature $fit_temperatures index {0 1 2} {
    set node [lindex $emitter $index]
    set lower [expr {$node - [thermal $temperature] * log(8.0) - [lindex $excess $index]}]
    append body "\noption temp = $temperature\nalter vna dc = $node\nalter vnb dc = $node\nalter veb dc = $lower\nop"
    append body "\nlet res_${index}_r0 = (v(nb) - v(eb))/i(veb)"
    append body "\nlet res_${index}_r1a = -v(na)/i(vna)"
    append body "\nlet res_${index}_r3 = -v(top)/i(vtop)"
    append body "\nprint res_${index}_r0 res_${index}_r1a res_${index}_r3"
    lappend wanted res_${index}_r0 res_${index}_r1a res_${index}_r3
    if {$temperature == $temperature_fit} {
        foreach tap {high0 high1 high2 high3 high4 high5 high6 low0 low1 low2 low3 low4 low5 low6 low7} {
            append body "\nlet res_$tap = v($tap)/v(top)\nprint res_$tap"
            lappend wanted res_$tap
        }
    }
    append body "\ndestroy"
}
append body "\n.endc"
set resistors [simulate resistors "bgr_res at three temperatures" $body $wanted]
foreach index {0 1 2} {
    lappend r0 [dict get $resistors res_${index}_r0]
}
lassign [quadratic $fit_temperatures $r0] resistance resistance_slope resistance_curvature
set resistance_slope [expr {$resistance_slope / $resistance}]
set resistance_curvature [expr {$resistance_curvature / $resistance}]
set ratio_r1 [expr {[dict get $resistors res_1_r1a] / $resistance}]
set ratio_r3 [expr {[dict get $resistors res_1_r3] / $resistance}]

# each range's taps by code as shares of the top, whose own tap is code 7 of the 1.0 V range
dict set resistors res_high7 1.0
set codes {0 1 2 3 4 5 6 7}
foreach range {high low} {
    foreach code $codes {
        set share($range,$code) [dict get $resistors res_$range$code]
    }
}

# mirror and OTA at the core's current, with the bias leaf
# A servo on pg sets M1's current, and a servo on the input makes the OTA's output equal pg,
# so the input difference is the OTA's systematic offset.
proc gain_deck {name temperature vdd} {
    set index [lsearch -exact $::fit_temperatures $temperature]
    if {$index < 0} {
        fail "$name: $temperature C is not a fit temperature"
    }
    set vt [thermal $temperature]
    set node [lindex $::emitter $index]
    set resistance_now [lindex $::r0 $index]
    set ptat [expr {$vt * log(8.0) / $resistance_now}]
    set current [expr {$ptat + $node / ($::ratio_r1 * $resistance_now)}]
    set top [expr {$::ratio_r3 * $resistance_now * $current}]
    set body [join [list \
        $::precise \
        "vsupply vdd 0 dc $vdd" \
        "xmirror vdd pg pc da db dout bgr_mirror" \
        "xbias pg pc nraw nbias 0 vdd 0 bias" \
        "xinput inp inn x tail vdd 0 ota_in" \
        "xoutput x tail nbias pg_amp vdd 0 ota_out" \
        "vda da 0 dc $node" \
        "vdb db 0 dc $node" \
        "vdout dout 0 dc $top" \
        "vinn inn 0 dc $node" \
        "bpg pg 0 v = [expr {$vdd - 0.9}] + 1e8*(i(vda) - $current)" \
        "binp inp 0 v = $node - (v(pg_amp) - v(pg))" \
        ".nodeset v(pg)=[expr {$vdd - 0.9}] v(pg_amp)=[expr {$vdd - 0.9}]" \
        ".control" \
        "set num_threads=1" \
        "option temp = $temperature" \
        "op" \
        "let ${name}_mirror_b = i(vdb)/i(vda)" \
        "let ${name}_mirror_out = i(vdout)/i(vda)" \
        "let ${name}_offset = v(inn) - v(inp)" \
        "let ${name}_drain = i(vda)" \
        "print ${name}_mirror_b ${name}_mirror_out ${name}_offset ${name}_drain" \
        ".endc"] "\n"]
    set figures [simulate $name "bgr_mirror, bias and the OTA at $temperature C and $vdd V" $body \
        [list ${name}_mirror_b ${name}_mirror_out ${name}_offset ${name}_drain]]
    if {abs([dict get $figures ${name}_drain] / $current - 1.0) > 0.002} {
        fail "$name: the pg servo did not reach [format %.3g $current] A"
    }
    # M2's error moves Q2's current off Q1's, which acts as an offset of VT ln(I_Q2/I_Q1)
    set mirror_b [dict get $figures ${name}_mirror_b]
    set imbalance [expr {$vt * log(1.0 + ($mirror_b - 1.0) * $current / $ptat)}]
    return [list [expr {[dict get $figures ${name}_mirror_out] / $mirror_b}] \
        [expr {[dict get $figures ${name}_offset] + $imbalance}]]
}

# gain term at two temperatures and two supplies, bilinear about 27 C and 1.8 V
set supply_fit 1.8
set gain_temperatures {-40 125}
set gain_supplies {1.62 1.98}
foreach temperature $gain_temperatures thermal_name {cold hot} {
    foreach vdd $gain_supplies supply_name {low high} {
        lassign [gain_deck gain_${thermal_name}_$supply_name $temperature $vdd] \
            gain_points($thermal_name,$supply_name) offset_points($thermal_name,$supply_name)
    }
}
proc bilinear {table} {
    upvar $table value
    lassign $::gain_temperatures cold hot
    lassign $::gain_supplies low high
    set to_fit [expr {$::temperature_fit - $cold}]
    set slope_low [expr {($value(hot,low) - $value(cold,low)) / ($hot - $cold)}]
    set slope_high [expr {($value(hot,high) - $value(cold,high)) / ($hot - $cold)}]
    set at_low [expr {$value(cold,low) + $slope_low * $to_fit}]
    set at_high [expr {$value(cold,high) + $slope_high * $to_fit}]
    set supply [expr {($at_high - $at_low) / ($high - $low)}]
    set supply_slope [expr {($slope_high - $slope_low) / ($high - $low)}]
    set centre [expr {$at_low + $supply * ($::supply_fit - $low)}]
    set slope [expr {$slope_low + $supply_slope * ($::supply_fit - $low)}]
    return [list $centre $slope $supply $supply_slope]
}
lassign [bilinear gain_points] mirror_ratio mirror_ratio_slope mirror_ratio_supply mirror_ratio_supply_slope
lassign [bilinear offset_points] offset offset_slope offset_supply offset_supply_slope

# model card
set parameters [dict create \
    temperature_fit $temperature_fit current_fit $current_fit emitter_voltage $emitter_fit \
    bandgap_voltage $bandgap temperature_exponent $exponent \
    ideality $ideality_fit ideality_slope $ideality_slope ideality_curvature $ideality_curvature \
    excess $excess_fit excess_slope $excess_slope excess_curvature $excess_curvature \
    excess_current $excess_current_fit excess_current_slope $excess_current_slope \
    excess_current_curvature $excess_current_curvature \
    resistance $resistance resistance_slope $resistance_slope resistance_curvature $resistance_curvature \
    ratio_r1 $ratio_r1 ratio_r3 $ratio_r3]
foreach range {high low} {
    foreach code $codes {
        dict set parameters ${range}_tap$code $share($range,$code)
    }
}
set parameters [dict merge $parameters [dict create supply_fit $supply_fit \
    mirror_ratio $mirror_ratio mirror_ratio_slope $mirror_ratio_slope \
    mirror_ratio_supply $mirror_ratio_supply mirror_ratio_supply_slope $mirror_ratio_supply_slope \
    offset $offset offset_slope $offset_slope offset_supply $offset_supply offset_supply_slope $offset_supply_slope]]
proc card {name parameters} {
    set text ".model $name impergap"
    dict for {key value} $parameters {
        append text "\n+ $key=[format %.10g $value]"
    }
    return $text
}

# a code's bits as VDD or ground, for the model's pins and the register's data inputs
proc code_nodes {code} {
    set nodes {}
    foreach bit {2 1 0} {
        lappend nodes [expr {$code >> $bit & 1 ? "vdd" : "0"}]
    }
    return [join $nodes]
}

# trim inputs, idle at the reset code, or writing another code 8 us after the power-on reset
# The write is one CLK pulse with the lock low, as the trim benches write, and the write and data
# inputs are tied through 1 kOhm to VDD or ground, so they follow the supply's ramp.
proc trim_lines {release code} {
    if {$code == 4} {
        return [list "xtrim clk reset_n write data2 data1 data0 lock 0 trim_idle release=$release"]
    }
    set lines [list \
        "vreset reset_source 0 pwl(0 0 $release 0 [format %.6g [expr {$release + 1e-9}]] $::supply)" \
        "rreset reset_source reset_n 1k" \
        "xpulse clock_source 0 write_pulse at=[format %.6g [expr {$release + 8e-6}]]" "rclock clock_source clk 1k" \
        "rwrite write vdd 1k" "rlock lock 0 1k"]
    foreach bit {2 1 0} node [code_nodes $code] {
        lappend lines "rdata$bit data$bit $node 1k"
    }
    return $lines
}

# whole circuit with the benches' fixture, from a supply source and a RANGE source
proc circuit_lines {source range_source release {code 4}} {
    return [list \
        ".include [file join $::root netlist/impergap.spice]" \
        ".include [file join $::root bench/fixture.spice]" \
        "vsupply supply 0 $source" "rsupply supply vdd 10" \
        "vrange range_source 0 $range_source" "rrange range_source range 1k" \
        "xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap" \
        {*}[trim_lines $release $code] \
        "xreadback code2 code1 code0 locked vdd 0 trim_readback" \
        "xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1" \
        "vcomparator comparator_supply 0 $::supply" \
        "xcomparator vref comparator_supply 0 comparator_input"]
}

# model with the same load, from the same sources
proc model_lines {source range_source} {
    return [list \
        ".control" "pre_osdi $::osdi" ".endc" \
        ".include [file join $::root bench/fixture.spice]" \
        "vsupply supply 0 $source" "rsupply supply vdd 10" \
        "vrange range_source 0 $range_source" "rrange range_source range 1k" \
        "nmodel vdd 0 range vref [code_nodes 4] impergap_fitted" \
        "xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1" \
        "vcomparator comparator_supply 0 $::supply" \
        "xcomparator vref comparator_supply 0 comparator_input"]
}

proc ramp_sources {ramp_us selected} {
    set ramp_end [expr {$ramp_us * 1e-6}]
    return [list "pwl(0 0 $ramp_end $::supply)" \
        "pwl(0 0 $ramp_end 0 [expr {$ramp_end + 1e-9}] [expr {$selected * $::supply}])" \
        [expr {$ramp_end + 2e-6}]]
}

# control lines that measure the settling of VREF into 1 % after the ramp
# The print step holds until 60 us after the ramp, past every settling that the rows read, and the
# step may then grow to a fiftieth of the run, which stays under the end windows.
# Each run starts from the unpowered state (uic), since ngspice found the operating point at zero
# supply singular at some temperatures and needed gmin stepping, to the same levels.
proc settle_lines {name ramp_us} {
    set ramp_end [expr {$ramp_us * 1e-6}]
    set stop [expr {$ramp_end + 150e-6}]
    return [list \
        "stop when time = [expr {$ramp_end + 60e-6}]" \
        "tran 0.1u $stop uic" \
        "set nostepsizelimit" "resume" "unset nostepsizelimit" "delete all" \
        "meas tran ${name}_final avg v(vref) from=[expr {$stop - 10e-6}] to=$stop" \
        "meas tran ${name}_supply avg i(vsupply) from=[expr {$stop - 20e-6}] to=$stop" \
        "let ${name}_band = abs(v(vref) - ${name}_final) - 0.01*${name}_final" \
        "meas tran ${name}_last when ${name}_band=0 cross=last" \
        "let ${name}_us = (${name}_last - $ramp_end)*1e6" \
        "if ${name}_us < 0" "let ${name}_us = 0" "end" \
        "let ${name}_ua = -${name}_supply*1e6" \
        "print ${name}_us ${name}_ua ${name}_final" \
        "destroy"]
}

# start-up of the whole circuit after a 1 us ramp in each range, and its supply current
set start [dict create]
foreach name {high low} selected {1 0} {
    set body [join [list {*}[circuit_lines {*}[ramp_sources 1 $selected]] ".control" "set num_threads=1" \
        "save v(vref) i(vsupply)" {*}[settle_lines start_$name 1] ".endc"] "\n"]
    set start [dict merge $start [simulate start_$name "the whole circuit after a 1 us ramp" $body \
        [list start_${name}_us start_${name}_ua]]]
}
set supply_current [expr {[dict get $start start_high_ua] * 1e-6}]

# VREF after a step of the top of R3 (time constant tau) through the tap's resistance into the load
proc residue {tau output time} {
    if {abs($tau - $output) < 1e-3 * $output} {
        return [expr {(1.0 + $time / $output) * exp(-$time / $output)}]
    }
    return [expr {($tau * exp(-$time / $tau) - $output * exp(-$time / $output)) / ($tau - $output)}]
}

proc settle_time {tau output} {
    set low 0.0
    set high [expr {50.0 * ($tau + $output)}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[residue $tau $output $middle] > 0.01} {set low $middle} else {set high $middle}
    }
    return $high
}

# The model starts once VDD passes its threshold, so the circuit's settling time counts from there.
set switch_resistance 20e3
set supply_threshold 1.4
set load_capacitance 10e-12
set threshold_time [expr {1e-6 * $supply_threshold / $supply}]
foreach name {high low} {
    set output [expr {($share($name,4) * $ratio_r3 * $resistance + $switch_resistance) * $load_capacitance}]
    set target [expr {[dict get $start start_${name}_us] * 1e-6 + 1e-6 - $threshold_time}]
    set low 1e-8
    set high 1e-3
    if {[settle_time $low $output] >= $target} {
        set high $low
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[settle_time $middle $output] < $target} {set low $middle} else {set high $middle}
    }
    set settling($name) $high
}
dict set parameters settling_time $settling(high)
dict set parameters settling_time_low $settling(low)
dict set parameters supply_threshold $supply_threshold
dict set parameters switch_resistance $switch_resistance
dict set parameters supply_current $supply_current
set fitted_card [card impergap_fitted $parameters]
set file [open [file join $run_dir impergap_model.spice] w]
puts $file $fitted_card
close $file

proc indices {items} {
    set indices {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend indices $index
    }
    return $indices
}

# whole circuit at a code and a list of temperatures, with the register's read-back at the end
# Each start-up runs from the unpowered state at the print step. ngspice drops a stop set in a later
# run of one deck as lying in the past, so no coarse tail is attempted, and the settled tail takes
# few iterations anyway. KLU gives the levels of Sparse to 0.1 uV in two thirds of its time.
proc circuit_levels {name title code temperatures} {
    set body [join [list {*}[circuit_lines "pwl(0 0 10u $::supply)" \
        "pwl(0 0 10u 0 10.001u [expr {$::range_sel * $::supply}])" 12e-6 $code] ".control" "set num_threads=1" \
        "option klu" "save v(vref) v(code2) v(code1) v(code0)"] "\n"]
    set wanted {}
    foreach temperature $temperatures index [indices $temperatures] {
        append body "\noption temp = $temperature\ntran 0.2u 120u uic"
        append body "\nmeas tran circuit_$index avg v(vref) from=110u to=120u"
        foreach bit {2 1 0} {
            append body "\nmeas tran read${bit}_$index find v(code$bit) at=120u"
            lappend wanted read${bit}_$index
        }
        append body "\nprint circuit_$index read2_$index read1_$index read0_$index\ndestroy"
        lappend wanted circuit_$index
    }
    append body "\n.endc"
    set figures [simulate $name $title $body $wanted]
    foreach temperature $temperatures index [indices $temperatures] {
        foreach bit {2 1 0} {
            if {([dict get $figures read${bit}_$index] > $::supply / 2.0) != ($code >> $bit & 1)} {
                fail "$name: the register does not read back code $code at $temperature C"
            }
        }
    }
    return $figures
}

set circuit [circuit_levels circuit "the whole circuit at eight temperatures" 4 $compare_temperatures]

# whole circuit at codes 0 and 7, each written through the register
# The taps are ratios of one resistor type, so -40, 27 and 125 C at each code carry the trim law
# over the range, and the eight temperatures stay with code 4.
set code_temperatures {-40 27 125}
foreach code {0 7} {
    set circuit_code($code) [circuit_levels circuit_code$code "the whole circuit at code $code" $code $code_temperatures]
}

# the model at a code and a list of temperatures, and at 27 C, with a card of its parameters
proc model_levels {name card_text code temperatures} {
    set body [join [list \
        ".control" "pre_osdi $::osdi" ".endc" \
        "vsupply vdd 0 dc $::supply" "vrange range 0 dc [expr {$::range_sel * $::supply}]" \
        "nmodel vdd 0 range vref [code_nodes $code] impergap_fitted" \
        $card_text \
        ".control" "set num_threads=1"] "\n"]
    set wanted {}
    foreach temperature [concat $temperatures 27] index [concat [indices $temperatures] typical] {
        append body "\noption temp = $temperature\nop\nlet model_$index = v(vref)\nprint model_$index\ndestroy"
        lappend wanted model_$index
    }
    append body "\n.endc"
    return [simulate $name "the model at code $code" $body $wanted]
}

proc worst_difference {model circuit temperatures label} {
    set worst 0.0
    foreach temperature $temperatures index [indices $temperatures] {
        set difference [expr {[dict get $model model_$index] - [dict get $circuit circuit_$index]}]
        puts [format "# %-9s %7.2f C  circuit %.5f V  model %.5f V  difference %+.3f mV" $label $temperature \
            [dict get $circuit circuit_$index] [dict get $model model_$index] [expr {$difference * 1e3}]]
        set worst [expr {max($worst, abs($difference))}]
    }
    return $worst
}

set model [model_levels model $fitted_card 4 $compare_temperatures]
set worst [worst_difference $model $circuit $compare_temperatures fitted]
foreach code {0 7} {
    set model_code($code) [model_levels model_code$code $fitted_card $code $code_temperatures]
    set worst_code($code) [worst_difference $model_code($code) $circuit_code($code) $code_temperatures "code $code"]
}

# start-up of the model against the circuit in this range, after ramps of 1 and 100 us
set body [join [list {*}[circuit_lines {*}[ramp_sources 100 $range_sel]] ".control" "set num_threads=1" \
    "save v(vref) i(vsupply)" {*}[settle_lines slow 100] ".endc"] "\n"]
set slow [simulate slow "the whole circuit after a 100 us ramp" $body {slow_us}]
set circuit_start(1) [dict get $start [expr {$range_sel ? "start_high_us" : "start_low_us"}]]
set circuit_start(100) [dict get $slow slow_us]
set start_error 0.0
foreach ramp_us {1 100} {
    set body [join [list {*}[model_lines {*}[lrange [ramp_sources $ramp_us $range_sel] 0 1]] $fitted_card \
        ".control" "set num_threads=1" "save v(vref) i(vsupply)" {*}[settle_lines model_$ramp_us $ramp_us] ".endc"] "\n"]
    set model_start [dict get [simulate model_start_$ramp_us "the model after a $ramp_us us ramp" $body \
        [list model_${ramp_us}_us]] model_${ramp_us}_us]
    puts [format "# start-up after a %3d us ramp  circuit %.2f us  model %.2f us" $ramp_us $circuit_start($ramp_us) $model_start]
    set start_error [expr {max($start_error, abs($model_start - $circuit_start($ramp_us)))}]
}

# the card committed for this corner, as an integrator loads it
set committed [file join $root model/cards/$env(SIGNOFF_CORNER).spice]
if {![file exists $committed]} {
    fail "$committed is missing, run make cards"
}
set file [open $committed]
set committed_card [read $file]
close $file
regsub -all {\.model impergap_\S+} $committed_card {.model impergap_fitted} committed_card
set card_worst [worst_difference [model_levels card $committed_card 4 $compare_temperatures] $circuit \
    $compare_temperatures committed]

foreach key [lsort [array names gain_points]] {
    puts [format "# gain term %-9s mirror %.6f  offset %+.4f mV" $key $gain_points($key) [expr {$offset_points($key) * 1e3}]]
}
puts [format "vref_model = %.6f" [dict get $model model_typical]]
puts [format "vref_model_code0 = %.6f" [dict get $model_code(0) model_typical]]
puts [format "vref_model_code7 = %.6f" [dict get $model_code(7) model_typical]]
puts [format "err_mv = %.4f" [expr {$worst * 1e3}]]
puts [format "err_mv_code0 = %.4f" [expr {$worst_code(0) * 1e3}]]
puts [format "err_mv_code7 = %.4f" [expr {$worst_code(7) * 1e3}]]
puts [format "card_err_mv = %.4f" [expr {$card_worst * 1e3}]]
puts [format "startup_error_us = %.3f" $start_error]
