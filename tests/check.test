package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set check_library 1
source [file join $root tests check.tcl]

test check-verdict-1 {an open run with exit code 0 passes} -body {
    verdict_ok 0 "SIGNOFF OPEN primitives (not signed off): 5 passed; open: spec"
} -result 1

test check-verdict-2 {a signed-off run passes} -body {
    verdict_ok 0 "SIGNOFF PASS primitives"
} -result 1

test check-verdict-3 {a failed run fails} -body {
    verdict_ok 1 "SIGNOFF FAIL primitives (not signed off): 4 passed; failed: spec"
} -result 0

test check-verdict-4 {a partial run fails though it exits 0} -body {
    verdict_ok 0 "SIGNOFF PARTIAL primitives"
} -result 0

test check-verdict-5 {an open verdict with a non-zero exit code fails} -body {
    verdict_ok 2 "SIGNOFF OPEN primitives"
} -result 0

test check-verdict-6 {a run cut off before its verdict fails} -body {
    verdict_ok 0 "PASS  drc          3 of 3 items passed, 39 s"
} -result 0

test check-verdict-7 {a verdict word that only starts like OPEN fails} -body {
    verdict_ok 0 "SIGNOFF OPENED"
} -result 0

cleanupTests
