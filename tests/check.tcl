# tclsh tests/check.tcl CONFIG ...
# the project's own tests, then signoff on each configuration, then the open
# items; the last line counts every step as one test, unit tests one by one

# a run passes on exit code 0 and a verdict of PASS, or OPEN with every
# failing item on the pending list; PARTIAL, FAIL, ERROR or no verdict fail
proc verdict_ok {code last} {
    return [expr {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN)\M} $last]}]
}

if {[info exists ::check_library]} {
    return
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

proc step {name ok} {
    global passed failed
    if {$ok} {
        incr passed
        puts "check: $name passed"
    } else {
        incr failed
        puts "check: $name FAILED"
    }
}

# run a command with its output shown as it comes, and return its exit code
# and its last line
proc run {args} {
    set channel [open |[list {*}$args 2>@1] r]
    set last ""
    while {[gets $channel line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set code 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $code $last]
}

# unit tests
lassign [run tclsh tests/all.tcl] code last
if {[regexp {^(\d+) passed, (\d+) failed} $last -> unit_passed unit_failed]} {
    incr passed $unit_passed
    incr failed $unit_failed
    if {$code != 0 && $unit_failed == 0} {
        step "unit tests (exit code $code)" 0
    }
} else {
    step "unit tests (no count line)" 0
}

# guard rings of every built layout
lassign [run make ring] code last
step "make ring" [expr {$code == 0}]

# port labels of the switch arrays
lassign [run make ports] code last
step "make ports" [expr {$code == 0}]

# matched sets of the common-centroid cells
lassign [run make centroid] code last
step "make centroid" [expr {$code == 0}]

# generated reports are committed and must be what their generators write
foreach report {analysis/switch.txt doc/analysis.md} {
    lassign [run git status --porcelain -- $report] code last
    step "$report as committed" [expr {$code == 0 && $last eq ""}]
}

foreach config $argv {
    lassign [run signoff run $config] code last
    step "signoff run $config ($last)" [verdict_ok $code $last]
}

puts "\nopen items (signoff/pending):"
set channel [open signoff/pending]
puts [read $channel]
close $channel

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
