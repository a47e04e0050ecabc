#!/usr/bin/env tclsh
# Writes doc/characteristics.rst, the datasheet's electrical characteristics, from the values.csv of a
# signoff run, or prints the same table as Markdown. Its output is generated and carries a comment saying so.

set root [file dirname [file dirname [file normalize [info script]]]]

set macro_source "extracted core, bias and pass cell from schematics"
set model_source "model against extracted core"
set model_rows {model_undershoot_error}

proc field {block key} {
    if {[dict exists $block $key]} {
        return [dict get $block $key]
    }
    return ""
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# toml values: basic strings, numbers and booleans; arrays and inline tables are kept as text
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} {
        return [subst -nocommands -novariables $value]
    }
    regexp {^([^#]*?)\s*(#.*)?$} $text -> text
    return $text
}

# corners and [[spec]] rows of a configuration, those of the files that it includes first
proc read_config {path {config {}}} {
    global root
    if {![dict size $config]} {
        set config [dict create name [file rootname [file tail $path]] corners {} specs {}]
    }
    set table ""
    set block {}
    set includes {}
    set blocks {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]} $line -> name]} {
            lappend blocks $table $block
            set table $name
            set block {}
            continue
        }

        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*)$} $line -> key text]} continue
        if {$table eq ""} {
            switch -- $key {
                include { lappend includes {*}[regexp -all -inline {"[^"]*"} $text] }
                name { dict set config name [toml_value $text] }
            }
            continue
        }
        dict set block $key [toml_value $text]
    }
    lappend blocks $table $block

    foreach include $includes {
        set config [read_config [file join $root [string trim $include \"]] $config]
    }
    foreach {table block} $blocks {
        set config [add_block $config $table $block $path]
    }
    return $config
}

proc add_block {config table block path} {
    switch -- $table {
        corner {
            if {![dict exists $block name]} {
                error "a \[\[corner\]\] in $path has no name"
            }
            dict lappend config corners $block
        }
        spec {
            if {![dict exists $block name]} {
                error "a \[\[spec\]\] in $path has no name"
            }
            foreach key {min max} {
                if {[dict exists $block $key] && ![string is double -strict [dict get $block $key]]} {
                    error "the $key of [dict get $block name] in $path is not a number"
                }
            }
            # rows of a locked limits file are the specification's, the others the project's own
            dict set block project [expr {![string match *.limits.toml $path]}]
            dict lappend config specs $block
        }
    }
    return $config
}

# rows listed in a pending file, by the first word of each line
proc read_pending {path} {
    set keys {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend keys [lindex [regexp -all -inline {\S+} $line] 0]
    }
    return $keys
}

proc is_pending {keys config row} {
    foreach key $keys {
        set parts [split $key :]
        if {[llength $parts] == 1 && $key eq $row} {
            return 1
        }
        if {[llength $parts] == 3 && [lindex $parts 1] eq "spec"
                && [string match [lindex $parts 0] [dict get $config name]]
                && [string match [lindex $parts 2] $row]} {
            return 1
        }
    }
    return 0
}

# values.csv: row,where,value,unit,netlist, one line for each point or sample
proc read_values {path config} {
    set corners {}
    foreach corner [dict get $config corners] {
        lappend corners [dict get $corner name]
    }
    set units [dict create]
    foreach spec [dict get $config specs] {
        dict set units [dict get $spec name] [field $spec unit]
    }

    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        set fields [split $line ,]
        lassign $fields row where value unit netlist
        set place [regexp -all -inline {\S+} $where]
        if {[llength $fields] != 5 || ![regexp {^\w+$} $row] || ![string is double -strict $value]
                || [lindex $place 0] ni $corners} {
            error "garbled line $number in $path: $line"
        }
        set conditions {}
        for {set k 1} {$k < [llength $place]} {incr k} {
            set condition [lindex $place $k]
            if {[regexp {^\w+=\S+$} $condition]} {
                lappend conditions $condition
                continue
            }

            # a mismatch sample is written as "sample N"
            set sample [lindex $place [incr k]]
            if {$condition ne "sample" || ![string is integer -strict $sample]} {
                error "garbled line $number in $path: $line"
            }
            lappend conditions sample=$sample
        }
        if {![dict exists $units $row]} {
            error "line $number of $path names $row, which no \[\[spec\]\] defines"
        }
        if {$unit ne [dict get $units $row]} {
            error "line $number of $path gives $row in '$unit', and its \[\[spec\]\] in '[dict get $units $row]'"
        }
        dict lappend values $row [list $value [lindex $place 0] $conditions $netlist]
    }
    return $values
}

# distance inside the limits, negative outside; the worst point has the least
proc margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {![llength $margins]} {
        return 0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# equal margins go to the first point by name, so the order of the lines does not matter
proc worst_point {spec points} {
    set worst {}
    foreach point $points {
        if {![llength $worst]} {
            set worst $point
            continue
        }
        set difference [expr {[margin $spec [lindex $point 0]] - [margin $spec [lindex $worst 0]]}]
        if {$difference < 0 || ($difference == 0 && [string compare [lrange $point 1 2] [lrange $worst 1 2]] < 0)} {
            set worst $point
        }
    }
    return $worst
}

proc figure_text {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} {
        return 0
    }
    if {$magnitude < 1e-3 || $magnitude >= 1e5} {
        return [format %.4g $value]
    }
    set decimals [expr {max(0, 3 - int(floor(log10($magnitude))))}]
    return [format "%.${decimals}f" $value]
}

proc limit_text {spec} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        return [format "%g to %g" [dict get $spec min] [dict get $spec max]]
    }
    if {$has_min} {
        return [format "at least %g" [dict get $spec min]]
    }
    if {$has_max} {
        return [format "at most %g" [dict get $spec max]]
    }
    return ""
}

proc place_text {corner conditions} {
    set order {range_pin iload cload temp vdd}
    set known [dict create]
    set others {}
    foreach condition $conditions {
        lassign [split $condition =] name value
        if {$name in $order} {
            dict set known $name $value
        } else {
            lappend others [expr {$name eq "sample" ? "sample $value" : $condition}]
        }
    }
    set words [list $corner]
    foreach name $order {
        if {![dict exists $known $name]} continue
        set value [dict get $known $name]
        switch -- $name {
            range_pin { lappend words "RANGE=[format %g $value]" }
            iload { lappend words "[format %g [expr {$value * 1e3}]] mA" }
            cload { lappend words [expr {$value == 0 ? "CL 0" : "CL [format %g [expr {$value * 1e12}]] pF"}] }
            temp { lappend words "[format %g $value] C" }
            vdd { lappend words "VIN [format %g $value] V" }
        }
    }
    return [join [concat $words $others] ", "]
}

# one line of the table for each [[spec]] row, in the order of the configuration
proc characteristics {config values pending {partial 0}} {
    global macro_source model_source model_rows
    set typical {}
    foreach corner [dict get $config corners] {
        if {[dict exists $corner process] && [dict get $corner process] eq "tt"} {
            lappend typical [dict get $corner name]
        }
    }

    set lines {}
    set unmeasured {}
    foreach spec [dict get $config specs] {
        set row [dict get $spec name]
        set figure [field $spec figure]
        set stretch [expr {[field $spec stretch] eq "true"}]
        set source $macro_source
        if {$row in $model_rows || [string match model.* $figure]} {
            set source $model_source
        }
        set label [expr {[dict get $spec project] ? "$row (project)" : $row}]
        set line [dict create row $row label $label about [field $spec about] \
            limit [limit_text $spec] unit [field $spec unit] \
            minimum "" typical "" maximum "" where "" source $source]

        set points [field $values $row]
        if {![llength $points]} {
            if {!$partial && ![is_pending $pending $config $row]} {
                lappend unmeasured $row
            }
            dict set line status "not run"
            lappend lines $line
            continue
        }

        set numbers {}
        set typical_points {}
        foreach point $points {
            lappend numbers [lindex $point 0]
            if {[lindex $point 1] in $typical} {
                lappend typical_points $point
            }
        }
        dict set line minimum [figure_text [tcl::mathfunc::min {*}$numbers]]
        dict set line maximum [figure_text [tcl::mathfunc::max {*}$numbers]]
        if {[llength $typical_points]} {
            dict set line typical [figure_text [lindex [worst_point $spec $typical_points] 0]]
        }
        set worst [worst_point $spec $points]
        dict set line where [place_text [lindex $worst 1] [lindex $worst 2]]
        set status [expr {[margin $spec [lindex $worst 0]] >= 0 ? "met" : "missed"}]
        dict set line status [expr {$stretch ? "$status (stretch)" : $status}]
        lappend lines $line
    }

    if {[llength $unmeasured]} {
        error "no values for [join $unmeasured {, }], and the pending list does not name them"
    }
    return $lines
}

set columns {label Row about What limit Limit minimum Minimum typical Typical maximum Maximum unit Unit
    where {Worst point} source Source status Status}

proc rst_table {lines header} {
    global columns
    set text "$header\n\n.. list-table::\n   :header-rows: 1\n\n"
    set first "   * - "
    set rest "     - "
    set prefix $first
    foreach {key title} $columns {
        append text $prefix $title \n
        set prefix $rest
    }
    foreach line $lines {
        set prefix $first
        foreach {key title} $columns {
            set cell [dict get $line $key]
            if {$key eq "label"} {
                set cell [regsub {^\S+} $cell {``&``}]
            }
            append text [string trimright "$prefix$cell"] \n
            set prefix $rest
        }
    }
    return $text
}

proc markdown_table {lines} {
    global columns
    set titles {}
    set rule {}
    foreach {key title} $columns {
        lappend titles $title
        lappend rule ---
    }
    set text "| [join $titles { | }] |\n|[join $rule |]|\n"
    foreach line $lines {
        set cells {}
        foreach {key title} $columns {
            set cell [dict get $line $key]
            if {$key eq "label"} {
                set cell [regsub {^\S+} $cell {`&`}]
            }
            lappend cells $cell
        }
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

proc project_path {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc usage {} {
    puts stderr "usage: characteristics.tcl ?--values CSV? ?--config TOML? ?--pending FILE? ?--output RST?\
        ?--source TEXT? ?--markdown? ?--partial?"
    exit 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create \
        values [file join $root build signoff didcot_rail spec values.csv] \
        config [file join $root signoff didcot_rail.toml] \
        pending [file join $root signoff pending] \
        output [file join $root doc characteristics.rst] \
        markdown 0 partial 0]
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set argument [lindex $argv $k]
        switch -- $argument {
            --markdown - --partial {
                dict set options [string range $argument 2 end] 1
            }
            --values - --config - --pending - --output {
                if {[incr k] >= [llength $argv]} usage
                dict set options [string range $argument 2 end] [lindex $argv $k]
            }
            --source {
                if {[incr k] >= [llength $argv]} usage
                set macro_source [lindex $argv $k]
            }
            default usage
        }
    }

    set status [catch {
        set config [read_config [dict get $options config]]
        set pending [read_pending [dict get $options pending]]
        set values [read_values [dict get $options values] $config]
        set lines [characteristics $config $values $pending [dict get $options partial]]
    } message]
    if {$status} {
        puts stderr "characteristics: $message"
        exit 1
    }

    if {[dict get $options markdown]} {
        puts -nonewline [markdown_table $lines]
        exit 0
    }

    # the run folder is the one that holds spec/values.csv
    set values [project_path [dict get $options values]]
    if {[file tail [file dirname $values]] eq "spec"} {
        set origin "the run in [file dirname [file dirname $values]]"
    } else {
        set origin $values
    }
    set header ".. generated by scripts/characteristics.tcl from $origin"
    if {[dict get $options partial]} {
        append header ", where rows with no values are printed as not run"
    }
    set handle [open [dict get $options output] w]
    puts -nonewline $handle [rst_table $lines $header]
    close $handle
}
