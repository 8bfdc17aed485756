#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] limits.tcl]

namespace eval pswitch {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable rails {
        vl {label VL nominal 1.2 budget 4.5 instance fr_pswitch_vl}
        vm {label VM nominal 1.5 budget 5.7 instance fr_pswitch_vm}
        vh {label VH nominal 1.8 budget 6.8 instance fr_pswitch_vh}
    }
    variable states {nominal split}
    variable strap_ohm 0.3
    variable tolerance 0.05
    variable width_um 10
    variable length_um 0.15
    variable current 0.01

    # one licon per 0.34 um down every source and drain column (0.17 um cut, 0.17 um space)
    variable licon_pitch_um 0.34
    variable number_pattern {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable error_pattern {^Error|^ERROR|error:|Timestep too small|Unable to open}
}

# files

proc pswitch::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# drawn widths

# one instance of the table as a dict of the given keys, each a number
# but the device type
proc pswitch::read_instance {path name keys} {
    set text [read_text $path]
    set safe [interp create -safe]
    try {
        if {[catch {$safe eval $text} message]} {
            error "$path: $message"
        }
        if {![$safe eval [list info exists instance($name)]]} {
            error "$path: instance($name) is not set"
        }
        set spec [$safe eval [list set instance($name)]]
    } finally {
        interp delete $safe
    }
    if {[catch {dict size $spec}]} {
        error "$path: instance($name) is not a list of keys and values"
    }
    set result {}
    foreach key $keys {
        if {![dict exists $spec $key]} {
            error "$path: instance($name) has no $key"
        }
        set value [dict get $spec $key]
        if {$key ne "type" && ![string is double -strict $value]} {
            error "$path: instance($name) $key is not a number: $value"
        }
        dict set result $key $value
    }
    return $result
}

proc pswitch::read_instances {path} {
    variable rails
    variable length_um
    set widths {}
    dict for {rail info} $rails {
        set name [dict get $info instance]
        set where "$path: instance($name)"
        set spec [read_instance $path $name {segments fingers finger_um length_um}]
        foreach key {segments fingers} {
            if {![regexp {^[1-9][0-9]*$} [dict get $spec $key]]} {
                error "$where: $key is \"[dict get $spec $key]\", not a positive whole number"
            }
        }
        foreach key {finger_um length_um} {
            if {[dict get $spec $key] <= 0} {
                error "$where: $key is \"[dict get $spec $key]\", not a positive number"
            }
        }
        if {abs([dict get $spec length_um] - $length_um) > 1e-9} {
            error "$where: drawn length [dict get $spec length_um] um differs from the simulated $length_um um"
        }
        dict set widths $rail [expr {[dict get $spec segments] * [dict get $spec fingers]
            * [dict get $spec finger_um] / 1000.0}]
    }
    return $widths
}

# contacts

# The extract section gives one value for each group of variants. Only the
# lines for the first variant of the first style count, because that is the
# style Magic loads when none is named.
proc pswitch::read_licon {path} {
    set text [read_text $path]
    set section ""
    set styles 0
    set variant ""
    set applies 1
    set found {}
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$section eq ""} {
            set section $line
            continue
        }
        if {$line eq "end"} {
            set section ""
            continue
        }
        if {$section ne "extract"} {
            continue
        }

        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            style {
                incr styles
                set index [lsearch -exact $words variants]
                if {$index >= 0} {
                    set variant [lindex [split [lindex $words $index+1] ,] 0]
                }
                continue
            }
            variants {
                set applies [expr {$variant eq "" || [lindex $words 1] eq "*"
                    || $variant in [split [lindex $words 1] ,]}]
                continue
            }
            contact {}
            default {
                continue
            }
        }
        if {$styles > 1 || !$applies || "pdc" ni [split [lindex $words 1] ,]} {
            continue
        }
        set value [lindex $words 2]
        if {[llength $words] != 3 || ![regexp {^[0-9]+(\.[0-9]+)?$} $value] || $value <= 0} {
            error "$path:$number: cannot read the pdc contact resistance from \"$line\""
        }
        lappend found $number [expr {$value / 1000.0}]
    }

    if {![llength $found]} {
        error "$path: the extract section gives no pdc contact resistance for its default style"
    }
    if {[llength $found] > 2} {
        error "$path: pdc contact resistance is given on lines [join [dict keys $found] {, }]"
    }
    return [lindex $found 1]
}

# A column serves the fingers on both sides, so each of source and drain
# holds one cut per two pitches of total width.
proc pswitch::contact_product {licon_ohm} {
    variable licon_pitch_um
    return [expr {2 * $licon_ohm * 2 * $licon_pitch_um / 1000.0}]
}

# deck

proc pswitch::format_volts {value} {
    return [format %.6g $value]
}

proc pswitch::names {} {
    variable rails
    variable states
    set result {}
    foreach state $states {
        foreach rail [dict keys $rails] {
            lappend result [product_name $rail $state]
        }
    }
    return $result
}

proc pswitch::product_name {rail state} {
    if {$state eq "nominal"} {
        return ron_$rail
    }
    return ron_${rail}_$state
}

# The split state has each rail 5 % low while the well sits on VH 5 % high,
# which is the largest body effect three independent converters can give.
proc pswitch::bias {corner rail state} {
    variable rails
    variable tolerance
    if {$state eq "nominal"} {
        set well [dict get $corner vdd]
        if {$rail eq "vh"} {
            set source $well
        } else {
            set source [dict get $corner $rail]
        }
    } else {
        set source [expr {[dict get $rails $rail nominal] * (1 - $tolerance)}]
        if {$rail eq "vh"} {
            set well $source
        } else {
            set well [expr {[dict get $rails vh nominal] * (1 + $tolerance)}]
        }
    }
    return [list [format_volts $source] [format_volts $well]]
}

# The whole budget left after the straps is taken as the channel's drop,
# although the contacts take a little of it, so the product errs high.
proc pswitch::drop {rail} {
    variable rails
    variable strap_ohm
    variable current
    return [expr {$current * ([dict get $rails $rail budget] - $strap_ohm)}]
}

proc pswitch::deck {corner library} {
    variable rails
    variable states
    variable width_um
    variable length_um

    set lines [list "* fr_pswitch on-resistance times width, corner [dict get $corner name]"]
    lappend lines ".lib $library [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "" "vgate gate 0 0"

    set measures {}
    foreach state $states {
        foreach rail [dict keys $rails] {
            set name [product_name $rail $state]
            set tag [string range $name 4 end]
            lassign [bias $corner $rail $state] source well
            set drop [format_volts [drop $rail]]
            lappend lines ""
            lappend lines "vs_$tag s_$tag 0 $source"
            lappend lines "vd_$tag d_$tag 0 [format_volts [expr {$source - $drop}]]"
            lappend lines "vb_$tag b_$tag 0 $well"
            lappend lines "x$tag d_$tag gate s_$tag b_$tag sky130_fd_pr__pfet_01v8 w=$width_um l=$length_um nf=1"
            lappend measures "let $name = $drop / abs(i(vd_$tag)) * $width_um / 1000" "print $name"
        }
    }

    lappend lines "" ".control" "op" {*}$measures ".endc" "" ".end"
    return "[join $lines \n]\n"
}

proc pswitch::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice runs

proc pswitch::run_corners {corners folder {jobs 4}} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "$library: no such file"
    }

    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set directory [file normalize [file join $folder $name]]
        file mkdir $directory
        write_file [file join $directory deck.spice] [deck $corner $library]
        dict set runs $name $directory
    }
    set logs [run_decks $runs $jobs]

    set products {}
    set failures {}
    dict for {name log} $logs {
        if {[catch {read_log $log [names]} values]} {
            lappend failures "corner $name: $values"
        } else {
            dict set products $name $values
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $products
}

# Runs deck.spice in each folder, a few at a time, and returns the log of
# each run. A run that cannot start or exits non-zero fails the whole call.
proc pswitch::run_decks {runs {jobs 4}} {
    variable pool
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        error "jobs must be a positive integer, not \"$jobs\""
    }

    array unset pool
    set pool(queue) {}
    set pool(running) 0
    set pool(jobs) $jobs
    dict for {name directory} $runs {
        write_file [file join $directory .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
        file delete [file join $directory ngspice.log]
        lappend pool(queue) $name $directory
    }
    set pool(left) [dict size $runs]

    launch
    while {$pool(left) > 0} {
        vwait [namespace current]::pool(left)
    }

    set logs {}
    set failures {}
    dict for {name directory} $runs {
        set log [file join $directory ngspice.log]
        if {$pool(status,$name) ne "ok"} {
            lappend failures "$name: $pool(status,$name) ($log)"
        }
        dict set logs $name $log
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $logs
}

proc pswitch::launch {} {
    variable pool
    while {$pool(running) < $pool(jobs) && [llength $pool(queue)]} {
        set pool(queue) [lassign $pool(queue) name directory]
        set log [open [file join $directory ngspice.log] w]

        # ngspice reads .spiceinit from its working directory
        set previous [pwd]
        cd $directory
        set failed [catch {open |[list ngspice -b deck.spice 2>@1] r} pipe]
        cd $previous

        if {$failed} {
            close $log
            set pool(status,$name) "could not start ngspice: $pipe"
            incr pool(left) -1
            continue
        }
        fconfigure $pipe -blocking 0 -translation binary
        fconfigure $log -translation binary
        incr pool(running)
        fileevent $pipe readable [list [namespace current]::collect $name $pipe $log]
    }
}

proc pswitch::collect {name pipe log} {
    variable pool
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log

    fconfigure $pipe -blocking 1
    set pool(status,$name) ok
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set pool(status,$name) "ngspice exited with status [lindex $code 2]" }
            CHILDKILLED { set pool(status,$name) "ngspice was killed by [lindex $code 2]" }
            default { set pool(status,$name) "ngspice failed: $message" }
        }
    }
    incr pool(running) -1
    launch
    incr pool(left) -1
}

# log parsing

proc pswitch::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc pswitch::read_log {path names} {
    variable error_pattern
    set text [read_text $path]
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp $error_pattern $line]} {
            error "$path:$number: ngspice reported \"[string trim $line]\""
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name is printed twice"
        }
        if {![is_number $value] || $value <= 0} {
            error "$path:$number: $name is \"$value\", not a positive number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: $name is missing"
        }
    }
    return $values
}

# sizing

proc pswitch::worst {records} {
    if {![llength $records]} {
        error "no products to choose from"
    }
    set result [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {[dict get $record product] > [dict get $result product]} {
            set result $record
        }
    }
    return $result
}

# kohm um over ohm gives mm
proc pswitch::required_width {product contact budget} {
    if {$budget <= 0} {
        error "budget after the straps must be positive, not $budget"
    }
    return [expr {($product + $contact) / double($budget)}]
}

proc pswitch::pin_resistance {product contact width} {
    variable strap_ohm
    return [expr {($product + $contact) / double($width) + $strap_ohm}]
}

proc pswitch::meets {drawn required} {
    return [expr {$drawn >= $required}]
}

proc pswitch::margin {drawn required} {
    return [expr {($drawn / $required - 1) * 100}]
}

proc pswitch::significant {value {digits 3}} {
    set rounded [format %.*e [expr {$digits - 1}] $value]
    if {$rounded == 0} {
        return [format %.*f [expr {$digits - 1}] 0]
    }
    set exponent [expr {int(floor(log10(abs($rounded))))}]
    return [format %.*f [expr {max(0, $digits - 1 - $exponent)}] $rounded]
}

proc pswitch::summarize {corners products widths contact} {
    variable rails
    variable states
    variable strap_ohm
    set summary {}
    dict for {rail info} $rails {
        set records {}
        foreach corner $corners {
            set name [dict get $corner name]
            foreach state $states {
                lappend records [dict create corner $name state $state \
                    product [dict get $products $name [product_name $rail $state]]]
            }
        }
        set row [worst $records]
        set inner [expr {[dict get $info budget] - $strap_ohm}]
        set required [required_width [dict get $row product] $contact $inner]
        set drawn [dict get $widths $rail]
        dict set row rail $rail
        dict set row budget [dict get $info budget]
        dict set row drop [drop $rail]
        dict set row contact $contact
        dict set row required $required
        dict set row drawn $drawn
        dict set row ohm [pin_resistance [dict get $row product] $contact $drawn]
        dict set row margin [margin $drawn $required]
        dict set row pass [meets $drawn $required]
        lappend summary $row
    }
    return $summary
}

# report

proc pswitch::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc pswitch::kit_path {path} {
    set path [file normalize $path]
    if {[info exists ::env(PDK_ROOT)]} {
        set kit [file normalize $::env(PDK_ROOT)]
        if {[string first $kit/ $path] == 0} {
            return "\$PDK_ROOT/[string range $path [string length $kit/] end]"
        }
    }
    return [relative $path]
}

proc pswitch::report {corners products summary limits instances tech licon_ohm} {
    variable rails
    variable states
    variable width_um
    variable length_um
    variable strap_ohm
    variable current
    variable licon_pitch_um

    set drops {}
    foreach rail [dict keys $rails] {
        lappend drops "[dict get $rails $rail label] [expr {round([drop $rail] * 1000)}] mV"
    }
    lappend lines [join [list "On-resistance times width of one sky130_fd_pr__pfet_01v8" \
        "(W $width_um um, L $length_um um, gate at 0 V), in kohm um."]]
    lappend lines [join [list "The drain sits below the source by [expr {round($current * 1000)}] mA" \
        "times the rail's pin budget less $strap_ohm ohm: [join $drops {, }]."]]
    lappend lines [join [list "That drop is an upper bound on the channel's own, because the contacts take part" \
        "of the budget, so the products are slightly pessimistic."]]
    lappend lines "Nominal state: rails at the corner's own values, n-well at VH."
    lappend lines [join [list "Split state: VL 1.14, VM 1.425 and VH 1.71 V, n-well at 1.89 V" \
        "(the VH device has its well at its own source)."]]
    lappend lines "Corners from [relative $limits]."
    lappend lines ""

    set header [format "%-10s %-7s %6s %6s %6s %6s" corner process "temp C" "VL V" "VM V" "VH V"]
    foreach rail [dict keys $rails] {
        foreach state $states {
            append header [format "  %11s" "[dict get $rails $rail label] $state"]
        }
    }
    lappend lines $header
    foreach corner $corners {
        set name [dict get $corner name]
        set row [format "%-10s %-7s %6s %6s %6s %6s" $name [dict get $corner process] \
            [dict get $corner temp] [dict get $corner vl] [dict get $corner vm] [dict get $corner vdd]]
        foreach rail [dict keys $rails] {
            foreach state $states {
                append row [format "  %11.2f" [dict get $products $name [product_name $rail $state]]]
            }
        }
        lappend lines $row
    }

    set contact [dict get [lindex $summary 0] contact]
    lappend lines ""
    lappend lines [join [list "Each licon on p+ diffusion extracts to [format %g $licon_ohm] ohm" \
        "([kit_path $tech], extract section)."]]
    lappend lines [join [list "Source and drain each hold one licon per [format %g [expr {2 * $licon_pitch_um}]] um" \
        "of total width, so the contacts add [significant $contact] kohm um."]]
    lappend lines [join [list "Each array is sized at its worst corner and state," \
        "with $strap_ohm ohm of its pin budget left for its own straps."]]
    lappend lines [join [list "Drawn widths are from [relative $instances]," \
        "and the drawn ohm column gives the predicted pin-to-pin resistance at that width."]]
    lappend lines ""
    lappend lines [format "%-4s  %7s  %7s  %-12s  %-7s  %7s  %15s  %11s  %8s  %9s  %8s  %s" \
        rail "pin ohm" "drop mV" "worst corner" state "kohm um" "contact kohm um" "required mm" "drawn mm" \
        "drawn ohm" "margin %" result]
    foreach row $summary {
        lappend lines [format "%-4s  %7s  %7.0f  %-12s  %-7s  %7.2f  %15s  %11s  %8s  %9.2f  %+8.1f  %s" \
            [dict get $rails [dict get $row rail] label] [dict get $row budget] \
            [expr {[dict get $row drop] * 1000}] \
            [dict get $row corner] [dict get $row state] [dict get $row product] [significant [dict get $row contact]] \
            [significant [dict get $row required]] [significant [dict get $row drawn]] [dict get $row ohm] \
            [dict get $row margin] [expr {[dict get $row pass] ? "pass" : "fail"}]]
    }
    return "[join $lines \n]\n"
}

# main

proc pswitch::main {arguments} {
    variable root
    variable rails
    set limits [file join $root signoff primitives.limits.toml]
    set instances [file join $root layout instances.tcl]
    set output [file join $root analysis switch.txt]
    set jobs 4
    set tech ""
    set usage "usage: switch.tcl ?-jobs count? ?-instances file? ?-tech file? ?-output file? ?limits.toml?"

    set given 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option in {-jobs -instances -tech -output}} {
            if {![llength $arguments]} {
                error "$option needs a value\n$usage"
            }
            set arguments [lassign $arguments value]
            set [string range $option 1 end] $value
        } elseif {[string match -* $option] || $given} {
            error "unexpected argument $option\n$usage"
        } else {
            set limits $option
            set given 1
        }
    }

    if {$tech eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    }

    set corners [limits::corners $limits]
    set widths [read_instances $instances]
    set licon_ohm [read_licon $tech]
    set products [run_corners $corners [file join $root build analysis switch] $jobs]
    set summary [summarize $corners $products $widths [contact_product $licon_ohm]]
    set text [report $corners $products $summary $limits $instances $tech $licon_ohm]

    puts -nonewline $text
    write_file $output "Generated by analysis/switch.tcl, do not edit.\n\n$text"

    set misses {}
    foreach row $summary {
        if {![dict get $row pass]} {
            lappend misses [join [list \
                "[dict get $rails [dict get $row rail] label] array is drawn [significant [dict get $row drawn]] mm," \
                "below the required [significant [dict get $row required]] mm"]]
        }
    }
    if {[llength $misses]} {
        error [join $misses \n]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {pswitch::main $::argv} message]} {
        puts stderr "switch.tcl: $message"
        exit 1
    }
}
