#!/usr/bin/env tclsh

set folder [file dirname [file normalize [info script]]]
set totals {passed 0 failed 0 skipped 0}

# Each file runs in its own tclsh, so that a file that dies before its
# summary counts as a failure instead of ending the run.
foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        dict incr totals failed
        continue
    }
    dict incr totals passed $passed
    dict incr totals skipped $skipped
    dict incr totals failed $failed
}

set line "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals skipped]} {
    append line ", [dict get $totals skipped] skipped"
}
puts $line

if {[dict get $totals failed] || ![dict get $totals passed]} {
    exit 1
}
