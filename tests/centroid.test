package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases centroid]
set scratch [file join $root build tests centroid]
set gds [file join $scratch centroid.gds]
set table [file join $cases cases.toml]
set reversed [file join $cases reversed.toml]

# the check's output and exit code
proc centroid {args} {
    set channel [open |[list python3 [file join $::root checks centroid.py] {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : $message}]
    }
    return [list $code $output]
}

# the exit code and the worst line, which must not depend on the order of the table
proc verdict {path cell} {
    lassign [centroid $path $::gds $cell] code output
    return [list $code [lindex [split $output \n] end]]
}

file delete -force $scratch
file mkdir $scratch

test centroid-cases {the cases are written} -body {
    exec python3 [file join $cases make_cases.py] $scratch 2>@1
    file isfile $gds
} -result 1

# limit

test centroid-centred-1 {A B B A passes with its centroids together} -body {
    centroid $table $gds pair_centred
} -result {0 {centroid: pair_centred: pair common-centroid, centroids 0.000 um apart within 0.625 um (A 2 at (3.750, 0.000) um, B 2 at (3.750, 0.000) um)
centroid: pair_centred: worst set pair, 0.000 um against 0.625 um}}

test centroid-limit-1 {centroids 5 nm inside the limit of 2.5 um / 4 pass} -body {
    centroid $table $gds pair_inside
} -result {0 {centroid: pair_inside: pair common-centroid, centroids 0.620 um apart within 0.625 um (A 2 at (3.750, 0.000) um, B 2 at (3.750, 0.620) um)
centroid: pair_inside: worst set pair, 0.620 um against 0.625 um}}

test centroid-limit-2 {centroids 5 nm past the limit fail} -body {
    centroid $table $gds pair_past
} -result {1 {centroid: pair_past: pair off centre, centroids 0.630 um apart over the limit of 0.625 um (A 2 at (3.750, 0.000) um, B 2 at (3.750, 0.630) um)
centroid: pair_past: worst set pair, 0.630 um against 0.625 um}}

# order

test centroid-order-1 {B before A gives the verdict of A before B, inside the limit} -body {
    list [verdict $reversed pair_inside] [expr {[verdict $reversed pair_inside] eq [verdict $table pair_inside]}]
} -result {{0 {centroid: pair_inside: worst set pair, 0.620 um against 0.625 um}} 1}

test centroid-order-2 {B before A gives the verdict of A before B, past the limit} -body {
    list [verdict $reversed pair_past] [expr {[verdict $reversed pair_past] eq [verdict $table pair_past]}]
} -result {{1 {centroid: pair_past: worst set pair, 0.630 um against 0.625 um}} 1}

test centroid-worst-1 {of two sets 0.2 and 0.4 um off, the second is the worst} -body {
    centroid $table $gds two_sets
} -result {0 {centroid: two_sets: near common-centroid, centroids 0.200 um apart within 0.625 um (A 2 at (3.750, 0.000) um, B 2 at (3.750, 0.200) um)
centroid: two_sets: far common-centroid, centroids 0.400 um apart within 0.625 um (C 2 at (3.750, 10.000) um, D 2 at (3.750, 10.400) um)
centroid: two_sets: worst set far, 0.400 um against 0.625 um}}

test centroid-worst-2 {with the sets and their members in the other order, the worst is the same} -body {
    verdict $reversed two_sets
} -result {0 {centroid: two_sets: worst set far, 0.400 um against 0.625 um}}

# kinds of device

test centroid-cascode-1 {mirror units known by the drain that their cascode reaches pass when centred} -body {
    centroid $table $gds stack
} -result {0 {centroid: stack: mirror common-centroid, centroids 0.000 um apart within 1.250 um (in 2 at (7.500, 0.000) um, out 2 at (7.500, 0.000) um)
centroid: stack: cascode common-centroid, centroids 0.000 um apart within 1.250 um (in 2 at (9.000, 0.000) um, out 2 at (9.000, 0.000) um)
centroid: stack: worst set cascode, 0.000 um against 1.250 um}}

test centroid-cascode-2 {the input units at one end fail} -body {
    centroid $table $gds stack_end
} -result {1 {centroid: stack_end: mirror off centre, centroids 10.000 um apart over the limit of 1.250 um (in 2 at (2.500, 0.000) um, out 2 at (12.500, 0.000) um)
centroid: stack_end: worst set mirror, 10.000 um against 1.250 um}}

test centroid-cascode-3 {and fail with the members in the other order} -body {
    list [verdict $reversed stack_end] [expr {[verdict $reversed stack_end] eq [verdict $table stack_end]}]
} -result {{1 {centroid: stack_end: worst set mirror, 10.000 um against 1.250 um}} 1}

test centroid-mim-1 {MIM plates on the diagonals pass} -body {
    centroid $table $gds mim_quad
} -result {0 {centroid: mim_quad: sections common-centroid, centroids 0.000 um apart within 1.250 um (T1 2 at (4.500, 4.500) um, T2 2 at (4.500, 4.500) um)
centroid: mim_quad: worst set sections, 0.000 um against 1.250 um}}

test centroid-pnp-1 {one emitter between two passes} -body {
    centroid $table $gds pnp_row
} -result {0 {centroid: pnp_row: pair common-centroid, centroids 0.000 um apart within 1.000 um (E1 1 at (4.500, 0.500) um, E2 2 at (4.500, 0.500) um)
centroid: pnp_row: worst set pair, 0.000 um against 1.000 um}}

# sets that can't be measured

test centroid-empty-1 {a member without devices fails} -body {
    centroid $table $gds only_a
} -result {1 {centroid: only_a: pair: no device of B (gate B)}}

test centroid-empty-2 {a cell without devices fails} -body {
    centroid $table $gds no_device
} -result {1 {centroid: no_device: pair: no device of A (gate A), B (gate B)}}

test centroid-twice-1 {a device in two members fails} -body {
    centroid $table $gds pair_twice
} -result {1 {centroid: pair_twice: pair: a device is in both A and again}}

# input

test centroid-input-1 {a missing GDS fails} -body {
    centroid $table [file join $scratch absent.gds] pair_centred
} -result [list 1 "centroid: [file join $scratch absent.gds]: no such file"]

test centroid-input-2 {a file that is not GDS fails} -body {
    set path [file join $scratch text.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    lassign [centroid $table $path pair_centred] code output
    list $code [string match "centroid: $path: cannot read (*)" $output]
} -result {1 1}

test centroid-input-3 {a cell that is not in the GDS fails} -body {
    centroid $table $gds pair_absent
} -result [list 1 "centroid: pair_absent: not in $gds"]

test centroid-input-4 {a cell that the table does not list fails} -body {
    centroid $table $gds pair_unlisted
} -result [list 1 "centroid: $table: no entry for pair_unlisted"]

test centroid-input-5 {a missing table fails} -body {
    centroid [file join $cases absent.toml] $gds pair_centred
} -result [list 1 "centroid: [file join $cases absent.toml]: no such file"]

test centroid-input-6 {a table that is not TOML fails} -body {
    set path [file join $cases garbled.toml]
    lassign [centroid $path $gds pair_centred] code output
    list $code [string match "centroid: $path: cannot read (*)" $output]
} -result {1 1}

test centroid-input-7 {an unknown kind of device fails} -body {
    centroid $table $gds pair_bjt
} -result [list 1 "centroid: $table: pair_bjt: pair: device is bjt, not one of mos, mim, pnp"]

test centroid-input-8 {a set of one member fails} -body {
    centroid $table $gds pair_single
} -result [list 1 "centroid: $table: pair_single: pair: a matched set needs two or more members"]

test centroid-input-9 {a missing argument fails} -body {
    centroid $table $gds
} -result {1 {centroid: usage: python3 checks/centroid.py TABLE GDS CELL}}

cleanupTests
