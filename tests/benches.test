package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases benches]
set scratch [file join $root build tests benches]
set number_pattern {^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
set error_pattern {^\s*Error|error:|failed!|Timestep too small|Unable to open}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc library {} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    set path [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    return $path
}

# ngspice runs

# Writes header, stub and bench netlist as one deck in the case's own folder
# and runs it. A non-zero exit is kept in the status, so that a case can
# expect it; a missing ngspice is an error.
proc simulate {name bench stub parameters {models 0}} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory

    set deck [list "* $name"]
    if {$models} {
        lappend deck ".lib [library] tt"
    }
    dict for {key value} $parameters {
        lappend deck ".param $key=$value"
    }
    if {$stub ne ""} {
        lappend deck [string trimright [read_text [file join $::cases $stub]]]
    }
    lappend deck [read_text [file join $::root build xschem $bench.spice]]
    write_text [file join $directory deck.spice] [join $deck \n]

    set init [file join $::scratch init]
    file mkdir $init
    write_text [file join $init .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    set ::env(SPICE_USERINIT_DIR) $init

    set status ok
    set previous [pwd]
    cd $directory
    try {
        exec ngspice -b deck.spice 2>@1
    } on ok {output} {
    } trap CHILDSTATUS {output options} {
        set status "ngspice exited with status [lindex [dict get $options -errorcode] 2]"
    } finally {
        cd $previous
    }
    write_text [file join $directory ngspice.log] $output
    return [dict create status $status log $output]
}

proc diffpair {name offset} {
    simulate $name tb_diffpair diffpair.sp [list vdd 1.8 vcm 0.9 stub_vos $offset]
}

proc mirror {name offset slope knee drop} {
    set parameters [list vdd 1.8 stub_offset $offset stub_slope $slope stub_knee $knee stub_drop $drop]
    simulate $name tb_mirror mirror.sp $parameters 1
}

# log reading

proc figure_lines {log name} {
    regexp -all -line -inline "^\\s*$name\\s*=.*\$" $log
}

proc figure {run name} {
    if {[dict get $run status] ne "ok"} {
        error [dict get $run status]
    }
    set log [dict get $run log]
    foreach line [split $log \n] {
        if {[regexp $::error_pattern $line]} {
            error "ngspice reported \"[string trim $line]\""
        }
    }
    set lines [figure_lines $log $name]
    if {[llength $lines] != 1} {
        error "$name is printed [llength $lines] times"
    }
    if {![regexp "^$name = (\\S+)\$" [lindex $lines 0] -> value] || ![regexp $::number_pattern $value]} {
        error "cannot read $name from \"[lindex $lines 0]\""
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

test benches-read-1 {a figure printed twice fails} -body {
    figure {status ok log "offset_mv = 1.0e+00\noffset_mv = 1.0e+00"} offset_mv
} -returnCodes error -result {offset_mv is printed 2 times}

test benches-read-2 {a figure that is not a number fails} -body {
    figure {status ok log "ratio_err_pct = nan"} ratio_err_pct
} -returnCodes error -result {cannot read ratio_err_pct from "ratio_err_pct = nan"}

test benches-read-3 {an error line fails a log that has its figure} -body {
    figure {status ok log "Error: no such vector vos_v\noffset_mv = 1.0e+00"} offset_mv
} -returnCodes error -result {ngspice reported "Error: no such vector vos_v"}

test benches-read-4 {a non-zero exit fails a log that has its figure} -body {
    figure {status {ngspice exited with status 1} log "offset_mv = 1.0e+00"} offset_mv
} -returnCodes error -result {ngspice exited with status 1}

# differential pair

test benches-diffpair-1 {a built-in offset of +1.000 mV reads +1.000 mV} -body {
    near [figure [diffpair diffpair_plus 1m] offset_mv] 1.000 0.002
} -result ok

test benches-diffpair-2 {a built-in offset of -1.000 mV reads -1.000 mV} -body {
    near [figure [diffpair diffpair_minus -1m] offset_mv] -1.000 0.002
} -result ok

test benches-diffpair-3 {an offset of 40 mV lies past the 30 mV sweep and gives no figure} -body {
    set run [diffpair diffpair_outside 40m]
    set log [dict get $run log]
    list [llength [figure_lines $log offset_mv]] [regexp -line {vos_v when idiff=0 failed} $log] \
        [catch {figure $run offset_mv}]
} -result {0 1 1}

# mirror

test benches-mirror-1 {err = (v - 1) %: -0.550 at 0.45 V, +0.800 at 1.8 V, so +0.800} -body {
    near [figure [mirror mirror_rising 0 1.0 0 0] ratio_err_pct] 0.800 0.002
} -result ok

test benches-mirror-2 {err = -0.3 + (v - 1) %: -0.850 at 0.45 V, +0.500 at 1.8 V, so -0.850} -body {
    near [figure [mirror mirror_falling -0.3 1.0 0 0] ratio_err_pct] -0.850 0.002
} -result ok

test benches-mirror-3 {a -5 % step below 0.44 V lies before the 0.45 V start and reads 0} -body {
    near [figure [mirror mirror_step_440 0 0 0.44 -5] ratio_err_pct] 0.000 0.002
} -result ok

test benches-mirror-4 {a -5 % step below 0.46 V covers the first points and reads -5.000} -body {
    near [figure [mirror mirror_step_460 0 0 0.46 -5] ratio_err_pct] -5.000 0.002
} -result ok

test benches-mirror-5 {a deck without fr_mirror gives no figure} -body {
    set run [simulate mirror_missing tb_mirror "" {vdd 1.8} 1]
    set log [dict get $run log]
    list [llength [figure_lines $log ratio_err_pct]] [regexp -line {unknown subckt: xdut .* fr_mirror} $log] \
        [catch {figure $run ratio_err_pct}]
} -result {0 1 1}

cleanupTests
