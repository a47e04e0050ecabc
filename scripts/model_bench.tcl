#!/usr/bin/env tclsh
# model bench: characterises the blocks at one corner, writes the model's parameters, and runs
# the model and the transistors through the same load step

set root [pwd]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts figures.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SPICE_USERINIT_DIR} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set osdi [file join $root build osdi didcot_rail.osdi]
if {![file exists $osdi]} {
    puts stderr "model bench: no $osdi, run make model"
    exit 1
}

# the kit's and the instrument's OSDI files, and the model's
set init [file join $work init]
file mkdir $init
spit [file join $init .spiceinit] "[slurp [file join $env(SPICE_USERINIT_DIR) .spiceinit]]\nosdi '$osdi'\n"

# the SPICE levels above the leaves, without their includes of the leaf netlists
set levels {}
foreach line [split [slurp [file join $root spice didcot_rail.spice]] \n] {
    if {![regexp -nocase {^\s*\.include} $line]} {
        lappend levels $line
    }
}
spit [file join $work levels.spice] [join $levels \n]

# a bench deck with the macro as transistors or as the model, parameters overridden at the end
proc write_deck {name bench macro overrides {replacements {}}} {
    global work root env vdd
    set folder [file join $work $name]
    file mkdir $folder
    set text [slurp [file join $root $bench]]
    if {$macro eq "transistors"} {
        set body ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include [file join $work levels.spice]"
    } else {
        set body ".include [file join $work model.spice]"
    }
    if {![regsub -line {^\.include spice/didcot_rail\.spice$} $text $body text]} {
        error "$bench does not include the macro"
    }
    foreach {pattern replacement} $replacements {
        if {![regsub -line $pattern $text $replacement text]} {
            error "$bench has no line $pattern"
        }
    }
    regsub -line {^\.end\s*$} $text "" text
    append text "\n.param vdd=$vdd $overrides\n.end\n"
    spit [file join $folder deck.sp] $text
    return $folder
}

# runs one deck; any ngspice error fails the bench
proc simulate {folder} {
    global init
    set ::env(SPICE_USERINIT_DIR) $init
    return [figures [run_deck $folder]]
}

proc figure {figures name folder} {
    if {![dict exists $figures $name]} {
        error "$folder printed no $name"
    }
    set value [lindex [dict get $figures $name] end]
    if {![string is double -strict $value]} {
        error "$folder printed $name = $value"
    }
    return $value
}

proc parameter {name value} {
    global parameters
    dict set parameters $name $value
}

set parameters [dict create v_supply $vdd]

# operating point at the light level and with no load
set folder [write_deck operating_point benches/model/operating_point.sp transistors ""]
set found [simulate $folder]
set rest [figure $found rest_v $folder]
parameter v_rest $rest
parameter i_quiescent [expr {1e-6 * [figure $found quiescent_ua $folder]}]

# gate drivers
set folder [write_deck gate_drivers benches/model/gate_drivers.sp transistors "" \
    [list {^let rest = .*$} "let rest = $rest"]]
simulate $folder
set rows [read_rows [file join $folder static.txt] 8]
set drive [column $rows 0]
set slave {}
set master {}
foreach slave_gate [column $rows 1] master_gate [column $rows 3] {
    lappend slave [expr {$vdd - $slave_gate}]
    lappend master [expr {$vdd - $master_gate}]
}

# pass cell
set folder [write_deck pass_cell benches/model/pass_cell.sp transistors ""]
simulate $folder
foreach device {slave master} high {4e-3 20e-3} {
    set rows [read_rows [file join $folder $device.txt] 2]
    set source_gate {}
    foreach gate [column $rows 0] {
        lappend source_gate [expr {$vdd - $gate}]
    }
    lassign [square_law $source_gate [column $rows 1] 2e-4 $high] k threshold
    parameter k_$device $k
    parameter v_threshold_$device $threshold
}

# Early voltage of the master from 50 mV more drop
set nominal [column $rows 1]
set wider [column [read_rows [file join $folder master_low_drain.txt] 2] 1]
set early {}
foreach current $nominal more $wider {
    if {$current > 5e-3 && $current < 15e-3 && $more > $current} {
        lappend early [expr {0.05 * $current / ($more - $current)}]
    }
}
if {![llength $early]} {
    error "no master current between 5 and 15 mA in the pass cell sweep"
}
parameter v_early [expr {[tcl::mathop::+ {*}$early] / [llength $early]}]

# static map: the slave gate as a line in DRIVE, the master from where it crosses its threshold
set below {}
foreach value $drive {
    lappend below [expr {$rest - $value}]
}
# the slave's line passes through its rest point, so the model rests where the transistors do
lassign [anchored_line $below $slave 0] slave_rest slave_gain
parameter v_slave_rest $slave_rest
parameter a_slave $slave_gain
set handover [first_crossing $drive $master [dict get $parameters v_threshold_master]]
set xs {}
set ys {}
foreach value $drive source_gate $master {
    if {$value < $handover - 0.005} {
        lappend xs [expr {$handover - $value}]
        lappend ys $source_gate
    }
}
lassign [line_fit $xs $ys] master_on master_gain
parameter v_handover $handover
parameter v_master_on $master_on
parameter a_master $master_gain

# gate poles and slews
set folder [file join $work gate_drivers]
set rows [read_rows [file join $folder slave_pole.txt] 2]
parameter f_slave [step_pole_hz [column $rows 0] [column $rows 1] 1e-6]
set rows [read_rows [file join $folder master_pole.txt] 2]
parameter f_master [step_pole_hz [column $rows 0] [column $rows 1] 1e-6]
set rows [read_rows [file join $folder slew.txt] 4]
parameter slew_slave [step_slew [column $rows 0] [column $rows 1] 1e-6]
parameter slew_master [step_slew [column $rows 0] [column $rows 3] 1e-6]

# error amplifier slew over Cm
set folder [write_deck error_amp_slew benches/model/error_amp_slew.sp transistors ""]
simulate $folder
set rows [read_rows [file join $folder slew.txt] 2]
parameter slew_drive [step_slew [column $rows 0] [column $rows 1] 1e-6]

# Cm and Cint from the capacitor instances of the simulated netlist
set miller {}
set internal {}
set cell ""
foreach line [split [slurp $env(SIGNOFF_NETLIST)] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} continue
    if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> plus minus size]} continue
    if {$cell eq "didcot_core" && [lsort [list $plus $minus]] eq {EA_OUT VOUT}} {
        lappend miller "xm[llength $miller] PLUS MINUS cap_cmim $size"
    }
    if {$cell eq "didcot_pass" && [lsort [list $plus $minus]] eq {SLAVE_OUT VSS}} {
        lappend internal "xi[llength $internal] PLUS MINUS cap_cmim $size"
    }
}
if {![llength $miller] || ![llength $internal]} {
    error "no Cm or no Cint among the capacitors of $env(SIGNOFF_NETLIST)"
}
set folder [file join $work capacitors]
file mkdir $folder
spit [file join $folder capacitor_instances.spice] [join [list \
    ".include $env(SIGNOFF_HEADER)" \
    ".subckt miller_capacitor PLUS MINUS" {*}$miller ".ends" \
    ".subckt internal_capacitor PLUS MINUS" {*}$internal ".ends"] \n]
file copy -force [file join $root benches model capacitors.sp] [file join $folder deck.sp]
set found [simulate $folder]
parameter c_miller [figure $found c_miller $folder]
parameter c_int [figure $found c_int $folder]

# loop gain at the light level of the load step
set folder [write_deck loop_gain benches/loop_gain.sp transistors "range_pin=1 iload=0.1m cload=100p"]
simulate $folder
set rows [read_rows [file join $folder loop_gain.txt]]
lassign [unity_gain [column $rows 0] [column $rows 1] [column $rows 2]] loop_gain_db f_unity
parameter f_unity $f_unity

# first-stage gain from the DC loop gain: A0 = a_first (a_slave gm_slave) R_out beta at 0.1 mA
set light 0.1056e-3
set gm_slave [expr {2 * sqrt([dict get $parameters k_slave] * $light)}]
set r_out [expr {1 / ($light / [dict get $parameters v_early] + 1 / 160e3)}]
parameter a_first [expr {pow(10, $loop_gain_db / 20) / ($slave_gain * $gm_slave * $r_out * 5.0 / 9.0)}]

# supply rejection of the transistors
set folder [write_deck psr benches/psr.sp transistors "range_pin=1 iload=10m cload=100p"]
set psr [figure [simulate $folder] psr_100k_db $folder]

# the model card, then the model's own supply coupling
proc write_model {coupling} {
    global parameters work
    set card ".model didcot_rail_model didcot_rail"
    dict for {name value} $parameters {
        append card "\n+ $name=[format %.6g $value]"
    }
    append card "\n+ g_supply=[format %.6g $coupling]"
    spit [file join $work model.spice] [join [list \
        $card \
        ".subckt didcot_rail VIN VSS VOUT SENSE VREF EN RANGE" \
        "nmodel VIN VSS VOUT SENSE VREF EN RANGE didcot_rail_model" \
        ".ends"] \n]\n
}
set psr_probe [list {^\s*let psr_100k_db = .*$} "let psr_100k_db = db(v(VOUT)/v(VIN))\nlet psr_phase = ph(v(VOUT)/v(VIN))\nprint psr_phase"]
set transfer {}
foreach coupling {0 1e-3} {
    write_model $coupling
    set folder [write_deck model_psr_$coupling benches/psr.sp model "range_pin=1 iload=10m cload=100p" $psr_probe]
    set found [simulate $folder]
    lappend transfer [expr {pow(10, [figure $found psr_100k_db $folder] / 20)}] [figure $found psr_phase $folder]
}
set coupling [supply_coupling $psr {*}$transfer 1e-3]
write_model $coupling
file copy -force [file join $work model.spice] [file join $work didcot_rail_model.spice]

dict for {name value} $parameters {
    puts "$name = [format %.6g $value]"
}
puts "g_supply = [format %.6g $coupling]"
puts "loop_gain_db = [format %.4g $loop_gain_db]"
puts "transistor_psr_db = [format %.4g $psr]"

# the same load step on the model, then on the transistors; a step that rings or leaves the
# band prints no undershoot, which leaves its rows without a figure while the parameters stay judged
set step "range_pin=1 cload=100p"
set undershoot {}
foreach macro {model transistors} name {model_undershoot_mv transistor_undershoot_mv} {
    set folder [write_deck ${macro}_step benches/load_step.sp $macro $step]
    set found [simulate $folder]
    if {![dict exists $found undershoot_mv]} {
        puts "the load step on the $macro gave no undershoot (see [file join $folder run.log])"
        exit 0
    }
    dict set undershoot $macro [figure $found undershoot_mv $folder]
    puts "$name = [format %.4g [dict get $undershoot $macro]]"
}
puts "undershoot_error_pct = [format %.4g [undershoot_error [dict get $undershoot model] [dict get $undershoot transistors]]]"
