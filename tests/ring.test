package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests ring]
set gds [file join $scratch rings.gds]

# the check's output and exit code
proc ring_check {args} {
    set channel [open |[list python3 [file join $::root checks ring_check.py] {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : $message}]
    }
    return [list $code $output]
}

file delete -force $scratch
file mkdir $scratch

test ring-cases {the cases are written} -body {
    exec python3 [file join $root tests cases ring make_cases.py] $scratch 2>@1
    file isfile $gds
} -result 1

# rings

test ring-intact-1 {an intact ring passes} -body {
    ring_check $gds ring_intact:ptap
} -result {0 {ring_check: ring_intact: p-tap ring closed in tap, psdm and 174 contacts}}

test ring-side-1 {a ring without its bottom side fails there on every layer} -body {
    ring_check $gds ring_side_gone:ptap
} -result {1 {ring_check: ring_side_gone: tap diffusion open between (0.000, -0.410) and (20.000, -0.410) um; psdm open between (0.125, -0.535) and (19.875, -0.535) um; contact row open between (0.080, -0.045) and (19.920, -0.045) um}}

test ring-halves-1 {two halves that abut at x = 10 um pass} -body {
    ring_check $gds ring_halves:ptap
} -result {0 {ring_check: ring_halves: p-tap ring closed in tap, psdm and 174 contacts}}

test ring-halves-2 {the same halves 5 nm apart fail at both joints} -body {
    ring_check $gds ring_halves_gap:ptap
} -result {1 {ring_check: ring_halves_gap: tap diffusion open between (10.000, -0.410) and (10.005, -0.410), between (10.000, 10.410) and (10.005, 10.410) um}}

test ring-contacts-1 {a bottom contact row that stops at x = 10 um fails from its last cut on} -body {
    ring_check $gds ring_contacts_short:ptap
} -result {1 {ring_check: ring_contacts_short: contact row open between (10.115, -0.490) and (20.490, -0.490), between (20.490, -0.490) and (20.490, -0.045) um}}

test ring-ntap-1 {an n-tap ring in an n-well passes} -body {
    ring_check $gds ring_ntap:ntap
} -result {0 {ring_check: ring_ntap: n-tap ring in n-well closed in tap, nsdm and 174 contacts}}

test ring-implant-1 {psdm with a 1 um gap in the top side fails there} -body {
    ring_check $gds ring_implant_gap:ptap
} -result {1 {ring_check: ring_implant_gap: psdm leaves tap bare in (9.500, 10.000) to (10.500, 10.410) um; psdm open between (9.500, 10.535) and (10.500, 10.535) um}}

test ring-several-1 {one line a ring, and all must pass} -body {
    lassign [ring_check $gds ring_intact:ptap ring_halves:ptap ring_ntap:ntap] code output
    list $code [llength [split $output \n]]
} -result {0 3}

test ring-several-2 {one failing ring fails the run} -body {
    lassign [ring_check $gds ring_intact:ptap ring_halves_gap:ptap ring_ntap:ntap] code output
    list $code [llength [split $output \n]] [regexp -line {^ring_check: ring_halves_gap: tap diffusion open} $output]
} -result {1 3 1}

# joints: tap pieces join only through tap at least 0.15 um wide, the kit's
# least tap width

test ring-joint-1 {sides that meet only at a corner point fail there} -body {
    ring_check $gds ring_corner_point:ptap
} -result {1 {ring_check: ring_corner_point: tap diffusion open where it is narrower than 0.15 um, in (-0.150, -0.150) to (0.150, 0.150) um}}

test ring-joint-2 {a jog whose parts meet only at a point fails there} -body {
    ring_check $gds ring_jog_point:ptap
} -result {1 {ring_check: ring_jog_point: tap diffusion open where it is narrower than 0.15 um, in (9.850, -0.150) to (10.150, 0.150) um}}

test ring-joint-3 {a jog whose parts overlap by 0.145 um fails} -body {
    ring_check $gds ring_jog_145:ptap
} -result {1 {ring_check: ring_jog_145: tap diffusion open where it is narrower than 0.15 um, in (9.962, -0.145) to (10.038, 0.000) um}}

test ring-joint-4 {a jog whose parts overlap by 0.15 um passes} -body {
    ring_check $gds ring_jog_150:ptap
} -result {0 {ring_check: ring_jog_150: p-tap ring closed in tap, psdm and 174 contacts}}

test ring-joint-5 {a cut bridged by tap 5 nm wide fails there} -body {
    ring_check $gds ring_sliver_005:ptap
} -result {1 {ring_check: ring_sliver_005: tap diffusion open where it is narrower than 0.15 um, in (9.780, -0.410) to (10.220, -0.405) um}}

test ring-joint-6 {a cut bridged by tap 0.145 um wide fails there} -body {
    ring_check $gds ring_sliver_145:ptap
} -result {1 {ring_check: ring_sliver_145: tap diffusion open where it is narrower than 0.15 um, in (9.892, -0.410) to (10.108, -0.265) um}}

test ring-joint-7 {a cut bridged by tap 0.15 um wide passes} -body {
    ring_check $gds ring_sliver_150:ptap
} -result {0 {ring_check: ring_sliver_150: p-tap ring closed in tap, psdm and 174 contacts}}

test ring-joint-8 {a corner joint 0.148 um across its diagonal fails} -body {
    ring_check $gds ring_diagonal_105:ptap
} -result {1 {ring_check: ring_diagonal_105: tap diffusion open where it is narrower than 0.15 um, in (-0.002, -0.107) to (0.107, 0.002) um}}

test ring-joint-9 {a corner joint 0.156 um across its diagonal passes} -body {
    ring_check $gds ring_diagonal_110:ptap
} -result {0 {ring_check: ring_diagonal_110: p-tap ring closed in tap, psdm and 174 contacts}}

test ring-loops-1 {two closed rings one inside the other fail, naming both on every layer} -body {
    ring_check $gds ring_two_loops:ptap
} -result {1 {ring_check: ring_two_loops: tap diffusion forms 2 loops, not one, in (-0.410, -0.410) to (20.410, 10.410) and in (1.590, 1.590) to (18.410, 8.410) um; psdm forms 2 loops, not one, in (-0.535, -0.535) to (20.535, 10.535) and in (1.465, 1.465) to (18.535, 8.535) um; contact row forms 2 loops, not one, in (-0.490, -0.490) to (20.490, 10.490) and in (1.510, 1.510) to (18.490, 8.490) um}}

# kind: the caller names it, and the implant and n-well must agree

test ring-kind-1 {a ring in nsdm checked as a p-tap ring fails} -body {
    ring_check $gds ring_ptap_nsdm:ptap
} -result {1 {ring_check: ring_ptap_nsdm: no psdm over the tap; nsdm over the tap in (-0.410, -0.410) to (20.410, 10.410) um}}

test ring-kind-2 {the same ring checked as an n-tap ring fails without its n-well} -body {
    ring_check $gds ring_ptap_nsdm:ntap
} -result {1 {ring_check: ring_ptap_nsdm: tap outside n-well in (-0.410, -0.410) to (20.410, 10.410) um}}

test ring-kind-3 {an n-tap ring in its n-well checked as a p-tap ring fails} -body {
    ring_check $gds ring_ntap:ptap
} -result {1 {ring_check: ring_ntap: no psdm over the tap; nsdm over the tap in (-0.410, -0.410) to (20.410, 10.410) um; tap in n-well in (-0.410, -0.410) to (20.410, 10.410) um}}

test ring-kind-4 {a p-tap ring checked as an n-tap ring fails} -body {
    ring_check $gds ring_intact:ntap
} -result {1 {ring_check: ring_intact: no nsdm over the tap; psdm over the tap in (-0.410, -0.410) to (20.410, 10.410) um; tap outside n-well in (-0.410, -0.410) to (20.410, 10.410) um}}

# input

test ring-input-1 {a missing GDS fails} -body {
    ring_check [file join $scratch absent.gds] ring_intact:ptap
} -result [list 1 "ring_check: [file join $scratch absent.gds]: no such file"]

test ring-input-2 {a file that is not GDS fails} -body {
    set path [file join $scratch text.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    lassign [ring_check $path ring_intact:ptap] code output
    list $code [string match "ring_check: $path: cannot read (*)" $output]
} -result {1 1}

test ring-input-3 {an empty cell list fails} -body {
    ring_check $gds
} -result {1 {ring_check: no ring cell named (python3 checks/ring_check.py GDS CELL:KIND [CELL:KIND ...], KIND ptap or ntap)}}

test ring-input-4 {a cell that is not in the GDS fails} -body {
    ring_check $gds ring_absent:ptap
} -result [list 1 "ring_check: ring_absent: not in $gds"]

test ring-input-5 {a cell without tap diffusion fails} -body {
    ring_check $gds no_ring:ptap
} -result {1 {ring_check: no_ring: no tap diffusion (65/44), so no ring}}

test ring-input-6 {a ring without its kind fails} -body {
    ring_check $gds ring_intact
} -result {1 {ring_check: ring_intact: no kind given (python3 checks/ring_check.py GDS CELL:KIND [CELL:KIND ...], KIND ptap or ntap)}}

test ring-input-7 {a ring with an empty kind fails} -body {
    ring_check $gds ring_intact:
} -result {1 {ring_check: ring_intact: no kind given (python3 checks/ring_check.py GDS CELL:KIND [CELL:KIND ...], KIND ptap or ntap)}}

test ring-input-8 {a ring of an unknown kind fails} -body {
    ring_check $gds ring_intact:nwell
} -result {1 {ring_check: ring_intact: kind nwell is neither ptap nor ntap}}

test ring-input-9 {one ring without its kind fails the run} -body {
    lassign [ring_check $gds ring_intact:ptap ring_ntap] code output
    list $code [llength [split $output \n]] [regexp -line {^ring_check: ring_ntap: no kind given} $output]
} -result {1 2 1}

cleanupTests
