package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build analysis lavs_test]
source [file join $root analysis lavs.tcl]

proc case {name} {
    return [file join $::root tests cases lavs $name]
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance ? "ok" : $value}
}

set tt {name tt process tt vdd 1.8 temp 27 res typical cap typical vl 1.2 vm 1.5}

# judging

test lavs-judge-1 {a value just past a maximum misses} -body {
    lindex [lavs::judge 30.01 {name dip max 30}] 0
} -result miss

test lavs-judge-2 {a value on the maximum passes} -body {
    lindex [lavs::judge 30 {name dip max 30}] 0
} -result pass

test lavs-judge-3 {a value just under a window's minimum misses with its margin} -body {
    lassign [lavs::judge 374.9 {name slope min 375 max 625}] result margin
    list $result [format %.1f $margin]
} -result {miss -0.1}

test lavs-judge-4 {a row without limits fails} -body {
    lavs::judge 1 {name empty}
} -returnCodes error -result {row empty has no limit}

# worst

test lavs-worst-1 {largest first} -body {
    dict get [lavs::worst {{corner a value 3} {corner b value 2}} value max] corner
} -result a

test lavs-worst-2 {largest last} -body {
    dict get [lavs::worst {{corner a value 2} {corner b value 3}} value max] corner
} -result b

test lavs-worst-3 {least first} -body {
    dict get [lavs::worst {{corner a value 2} {corner b value 3}} value min] corner
} -result a

test lavs-worst-4 {least last} -body {
    dict get [lavs::worst {{corner a value 3} {corner b value 2}} value min] corner
} -result b

test lavs-worst-5 {an empty list fails} -body {
    lavs::worst {} value max
} -returnCodes error -result {no records to choose from}

test lavs-worst-6 {an unknown sense fails} -body {
    lavs::worst {{value 1}} value most
} -returnCodes error -result {sense must be max or min, not most}

# reference design

test lavs-paper-1 {300 uW for 100 ns is 30 pJ} -body {
    format %.1f [expr {[lavs::paper_energy 300e-6 100e-9] * 1e12}]
} -result 30.0

test lavs-paper-2 {400 pF from 1 V to 0.5 V in 100 ns at constant current needs 250 ohm} -body {
    format %.1f [lavs::pulldown_constant_current 400e-12 1.0 0.5 100e-9]
} -result 250.0

test lavs-paper-3 {the same discharge as RC ln 2 needs 360.7 ohm} -body {
    format %.1f [lavs::pulldown_time_constant 400e-12 1.0 0.5 100e-9]
} -result 360.7

test lavs-paper-5 {a constant-current discharge to zero volts fails} -body {
    lavs::pulldown_constant_current 400e-12 1.0 0 100e-9
} -returnCodes error -result {the discharge must fall to a positive lower voltage}

test lavs-paper-4 {a discharge to a higher voltage fails} -body {
    lavs::pulldown_time_constant 400e-12 0.5 1.0 100e-9
} -returnCodes error -result {the discharge must fall to a positive lower voltage}

# trim

test lavs-trim-1 {the range spans the factors with its margin in 15 steps} -body {
    set range [lavs::trim_range {1.0 1.29 0.747} 4 0.02]
    lmap key {low high step codes} {format %.4f [dict get $range $key]}
} -result {0.7270 1.3100 0.0389 16.0000}

test lavs-trim-2 {the range takes its ends in either order} -body {
    set range [lavs::trim_range {1.29 0.747 1.0} 4 0.02]
    list [format %.3f [dict get $range low]] [format %.3f [dict get $range high]]
} -result {0.727 1.310}

test lavs-trim-3 {a factor at the top of the range takes the last code} -body {
    lavs::trim_code 1.31 [lavs::trim_range {1.0 1.29 0.747} 4 0.02]
} -result 15

test lavs-trim-4 {a factor just past the top of the range fails} -body {
    lavs::trim_code 1.33 [lavs::trim_range {1.0 1.29 0.747} 4 0.02]
} -returnCodes error -result {factor 1.330 lies outside the trim range}

test lavs-trim-5 {a factor just under the bottom of the range fails} -body {
    lavs::trim_code 0.70 [lavs::trim_range {1.0 1.29 0.747} 4 0.02]
} -returnCodes error -result {factor 0.700 lies outside the trim range}

test lavs-trim-6 {code 15 of the range is its top} -body {
    format %.3f [lavs::trim_factor 15 [lavs::trim_range {1.0 1.29 0.747} 4 0.02]]
} -result 1.310

# kT/q at 27 C is 25.86 mV
test lavs-thermal-1 {the thermal voltage at 27 C} -body {
    format %.2f [expr {[lavs::thermal_volts 27] * 1e3}]
} -result 25.86

# pull-down path

test lavs-pulldown-1 {2 mA at 1.14 V with 10 % margin is 518 ohm} -body {
    format %.1f [lavs::pulldown_total 1.14 2e-3 0.1]
} -result 518.2

test lavs-pulldown-2 {a section shorter than its head fails} -body {
    lavs::section_length {i_res 1e-3 i_res_short 2e-3} 100
} -returnCodes error -result {a section of 100.0 ohm is below the resistor's head resistance}

test lavs-pulldown-3 {1000 ohm at 20 um and 500 ohm at 5 um put 750 ohm at 12.5 um} -body {
    format %.2f [lavs::section_length {i_res 1e-3 i_res_short 2e-3} 750]
} -result 12.50

# loop

# with no zero, no gate pole and no conductance the loop is one integrator,
# so it crosses at kp gm / (2 pi C) with 90 degrees of margin
test lavs-loop-1 {an integrator crosses at kp gm over 2 pi C} -body {
    set loop {kp 0.5 gm 0.1 zero_hz 1e-3 pole_hz 1e15 conductance 0 capacitance 100e-12}
    lassign [lavs::crossover $loop] frequency margin
    list [format %.2f [expr {$frequency / 1e6}]] [format %.1f $margin]
} -result {79.58 90.0}

test lavs-loop-2 {a zero at a fifth and a pole at twice the crossover leave 52.1 degrees} -body {
    set loop {kp 0.5 gm 0.1 zero_hz 16e6 pole_hz 160e6 conductance 0 capacitance 100e-12}
    dict set loop kp [lavs::proportional_gain 80e6 $loop]
    lassign [lavs::crossover $loop] frequency margin
    list [format %.1f [expr {$frequency / 1e6}]] [format %.1f $margin]
} -result {80.0 52.1}

test lavs-loop-3 {a loop that never reaches unity fails} -body {
    lavs::crossover {kp 1e-9 gm 1e-9 zero_hz 1 pole_hz 1e15 conductance 1 capacitance 1e-12}
} -returnCodes error -result {the loop gain does not cross unity between 1 kHz and 100 GHz}

# comparator

test lavs-pause-1 {12 mV less 4 mV of overrun, 5 mV of offset and 2 mV of overshoot leaves 1 mV} -body {
    format %.1f [expr {[lavs::pause_margin 0.012 2e-9 2e6 0.005 0.002] * 1e3}]
} -result 1.0

test lavs-pause-2 {a positive margin drives no reverse current} -body {
    lavs::reverse_current 0.001 0.83
} -result 0.0

test lavs-pause-3 {13 mV past VS into 0.83 ohm is 15.7 mA} -body {
    format %.1f [expr {[lavs::reverse_current -0.013 0.83] * 1e3}]
} -result 15.7

test lavs-pause-4 {a resistance of zero fails} -body {
    lavs::reverse_current -0.013 0
} -returnCodes error -result {the resistance of S must be positive}

# ramp reference

test lavs-ramp-1 {a VBE that rises with temperature leaves no positive share} -body {
    lavs::ramp_beta {i_res 1e-3 v_be1 0.5} {i_res 1e-3 v_be1 0.6} -40 125
} -returnCodes error -result {no positive share of VBE makes the ramp current flat over temperature}

test lavs-ramp-2 {with a flat resistor, 29.6 mV of PTAT rise over 300 mV of VBE fall is 0.0986} -body {
    set beta [lavs::ramp_beta {i_res 1e-3 v_be1 0.85} {i_res 1e-3 v_be1 0.55} -40 125]
    format %.4f $beta
} -result 0.0986

# comparator thresholds

test lavs-threshold-1 {29.6 mV of PTAT rise over 300 mV of VBE fall is 0.0986} -body {
    format %.4f [lavs::threshold_beta {v_be1 0.85} {v_be1 0.55} -40 125]
} -result 0.0986

test lavs-threshold-2 {a VBE that rises with temperature fails} -body {
    lavs::threshold_beta {v_be1 0.55} {v_be1 0.85} -40 125
} -returnCodes error -result {VBE does not fall with temperature, so no share of it flattens the thresholds}

test lavs-threshold-3 {the typical device at 27 C scales by one} -body {
    format %.6f [lavs::threshold_scale {v_be1 0.7} 27 {v_be1 0.7} 0.09]
} -result 1.000000

# loop operating points

set ff_cold {name ff_cold process ff vdd 1.89 temp -40 res low cap low vl 1.26 vm 1.575}

test lavs-point-1 {a hand-over sits on the rail being left} -body {
    lavs::case_vcore $ff_cold {array vh off {vm vl} point handover from vm}
} -result 1.575

test lavs-point-2 {the end of a ramp to VH sits delta below VDDC} -body {
    format %.3f [lavs::case_vcore $ff_cold {array vh off {vm vl} point end from vh}]
} -result 1.760

test lavs-point-3 {a down move from VM starts 100 mV below VM} -body {
    format %.3f [lavs::case_vcore $ff_cold {array vm off {vl vh} point down from vm}]
} -result 1.475

test lavs-point-4 {an unknown point fails} -body {
    lavs::case_vcore $ff_cold {array vm off {vl vh} point middle from vm}
} -returnCodes error -result {unknown operating point middle}

test lavs-point-5 {an operating point 4.9 mV off its VCORE passes} -body {
    lavs::settled case 1.2049 1.2 0.6 1.8
} -result {}

test lavs-point-6 {an operating point 5.1 mV above its VCORE fails} -body {
    lavs::settled case 1.2051 1.2 0.6 1.8
} -returnCodes error -match glob -result {case: the operating point sits at VCORE 1.2051 V*}

test lavs-point-7 {an operating point 5.1 mV below its VCORE fails} -body {
    lavs::settled case 1.1949 1.2 0.6 1.8
} -returnCodes error -match glob -result {case: the operating point sits at VCORE 1.1949 V*}

test lavs-point-8 {a gate below VSS is a false solution} -body {
    lavs::settled case 1.2 1.2 -55.3 1.8
} -returnCodes error -match glob -result {*gate at -55.3000 V*}

test lavs-point-9 {a gate above VDDC is a false solution} -body {
    lavs::settled case 1.2 1.2 1.81 1.8
} -returnCodes error -match glob -result {*gate at 1.8100 V*}

# area

test lavs-area-1 {eight units take a ring of sixteen dummies around nine sites} -body {
    lavs::mim_sites 8
} -result 25

test lavs-area-2 {49 units take 81 sites} -body {
    lavs::mim_sites 49
} -result 81

# verdicts and the checks table

proc checks_setup {} {
    set lavs::checks {}
    set lavs::text {}
}

test lavs-checks-1 {a binding value just past its maximum fails the script} -setup checks_setup -body {
    lavs::verdict "dip" 30.01 {name dip max 30}
    lavs::write_checks
} -result {{dip: 30.0 against at most 30.0}}

test lavs-checks-2 {a stretch value just past its maximum is listed and does not fail the script} \
        -setup checks_setup -body {
    lavs::verdict "energy" 100.1 {name energy max 100} 0
    list [lavs::write_checks] [regexp -line -inline {^\| energy \|.*$} [join $lavs::text \n]]
} -result {{} {{| energy | 100 | at most 100 | stretch | miss |}}}

test lavs-checks-3 {an open row on its limit reads miss and does not fail the script} -setup checks_setup -body {
    set result [lavs::open_verdict "iq" 20 {name iq max 20}]
    list $result [lavs::write_checks] [regexp -line -inline {^\| iq \|.*$} [join $lavs::text \n]]
} -result {miss {} {{| iq | 20.0 | at most 20.0 | binding, open | miss |}}}

test lavs-checks-4 {an open row whose own figure is just past its limit fails the script} -setup checks_setup -body {
    lavs::open_verdict "iq" 20.01 {name iq max 20}
    lavs::write_checks
} -result {{iq: 20.0 against at most 20.0}}

test lavs-checks-5 {an open row before a binding miss: only the binding miss fails the script} \
        -setup checks_setup -body {
    lavs::open_verdict "iq" 6.75 {name iq max 20}
    lavs::verdict "dip" 31 {name dip max 30}
    lavs::write_checks
} -result {{dip: 31.0 against at most 30.0}}

test lavs-checks-6 {a binding miss before an open row: only the binding miss fails the script} \
        -setup checks_setup -body {
    lavs::verdict "dip" 31 {name dip max 30}
    lavs::open_verdict "iq" 6.75 {name iq max 20}
    lavs::write_checks
} -result {{dip: 31.0 against at most 30.0}}

test lavs-checks-7 {an open row without a limit fails} -setup checks_setup -body {
    lavs::open_verdict "iq" 6.75 {name iq}
} -returnCodes error -result {row iq has no limit}

test lavs-checks-8 {a value that is not a number fails} -setup checks_setup -body {
    lavs::open_verdict "iq" six {name iq max 20}
} -returnCodes error -match glob -result {*non-numeric*}

test lavs-checks-9 {a check of a kind that is neither binding, stretch nor open fails} -setup checks_setup -body {
    lavs::verdict "dip" 31 {name dip max 30} maybe
    lavs::write_checks
} -returnCodes error -match glob -result {*maybe*}

# report tables

test lavs-table-1 {a row with a missing cell fails} -body {
    lavs::table {a b} {{1 2} {3}}
} -returnCodes error -result {a table row has 1 cells against 2 headings}

# model cards

test lavs-models-1 {a process that the kit lacks fails} -body {
    lavs::models nokit typical typical
} -returnCodes error -match glob -result {*sky130.lib.spice: no section nokit}

test lavs-models-2 {passive corners are swapped into the process section} -body {
    set text [lavs::models ss high high]
    list [regexp {parameters_fet_ss} $text] [regexp {parameters_res_high} $text] \
        [regexp {res_nom|cap_nom|res_typical} $text]
} -result {1 1 0}

# ngspice runs

test lavs-run-1 {a deck's figure is read} -body {
    set results [lavs::simulate $scratch [list [list good $tt [case print_good.sp] {}]] figure 1]
    format %.3e [dict get $results good figure]
} -result 1.000e-03

test lavs-run-2 {a figure that is not a number fails} -body {
    lavs::simulate $scratch [list [list nan $tt [case print_nan.sp] {}]] figure 1
} -returnCodes error -match glob -result {*figure is "*", not a positive number}

test lavs-run-3 {a figure that is never printed fails} -body {
    lavs::simulate $scratch [list [list none $tt [case print_none.sp] {}]] figure 1
} -returnCodes error -match glob -result {*figure is missing}

test lavs-run-4 {an ngspice error fails} -body {
    lavs::simulate $scratch [list [list error $tt [case print_error.sp] {}]] figure 1
} -returnCodes error -match glob -result {*ngspice reported*}

test lavs-run-5 {a missing deck fails} -body {
    lavs::simulate $scratch [list [list absent $tt [case absent.sp] {}]] figure 1
} -returnCodes error -match glob -result {*absent.sp*}

# second calculation: the MIM unit against the kit's 2 fF per um2 on the
# plate grown by its 0.15 um edge term, (10.15 um)^2
test lavs-device-1 {a 10 um MIM unit at tt is 206 fF within 2 %} -body {
    set lavs::pair [dict merge {current 20e-6} \
        [pswitch::read_instance [case instances_good.tcl] fr_diffpair {fingers finger_um length_um}]]
    set results [lavs::simulate $scratch [list [list device $tt devices.sp [lavs::device_parameters]]] \
        [lavs::device_names] 1]
    near [dict get $results device c_mim] [expr {2e-15 * 10.15 * 10.15}] 0.02
} -result ok


# drawn instances

test lavs-instance-1 {the drawn pair is read with its keys} -body {
    pswitch::read_instance [case instances_good.tcl] fr_diffpair {fingers finger_um length_um}
} -result {fingers 6 finger_um 5.0 length_um 2.0}

test lavs-instance-2 {a size that is not a number fails} -body {
    pswitch::read_instance [case instances_garbled.tcl] fr_diffpair {fingers finger_um}
} -returnCodes error -match glob -result {*instance(fr_diffpair) fingers is not a number: six}

test lavs-instance-3 {a missing key fails} -body {
    pswitch::read_instance [case instances_garbled.tcl] fr_mirror {cascode_length_um}
} -returnCodes error -match glob -result {*instance(fr_mirror) has no cascode_length_um}

test lavs-instance-4 {a missing instance fails} -body {
    pswitch::read_instance [case instances_good.tcl] fr_pswitch_vl {segments}
} -returnCodes error -match glob -result {*instance(fr_pswitch_vl) is not set}

test lavs-instance-5 {an instance that is not a list of keys and values fails} -body {
    pswitch::read_instance [case instances_garbled.tcl] fr_pswitch_vl {segments}
} -returnCodes error -match glob -result {*not a list of keys and values}

test lavs-instance-6 {a missing table fails} -body {
    pswitch::read_instance [case no_such_table.tcl] fr_mirror {ratio}
} -returnCodes error -match glob -result {*no_such_table.tcl*}

# mirror output resistance

# one unit of 2 Mohm (1 Mohm each device, no cascode gain) at 5 uA, 1 V
# above the input: 1 V / (2 Mohm 5 uA) is 10 %
set unit {v_in 0.8 gds1 1e-6 gds3 1e-6 gm3 0 gmb3 0}

test lavs-mirror-1 {output resistance without cascode gain} -body {
    format %.3f [lavs::mirror_hand_pct 1.8 $unit 5e-6]
} -result 10.000

# a cascode gain (gm3 + gmb3) / gds1 of 99 makes R 101 Mohm
test lavs-mirror-2 {the cascode's gain divides the error} -body {
    format %.4f [lavs::mirror_hand_pct 1.8 [dict merge $unit {gm3 90e-6 gmb3 9e-6}] 5e-6]
} -result 0.1980

test lavs-mirror-3 {an output below the input reads negative} -body {
    format %.3f [lavs::mirror_hand_pct 0.3 $unit 5e-6]
} -result -5.000

# input pair

test lavs-pair-1 {two devices of 60 um2 at 3.356 mV um spread by 1.838 mV at three sigma} -body {
    format %.3f [expr {[lavs::pair_spread 3.356e-3 60] * 1e3}]
} -result 1.838

test lavs-pair-2 {four times the area halves the spread} -body {
    format %.3f [expr {[lavs::pair_spread 3.356e-3 240] * 1e3}]
} -result 0.919

test lavs-pair-3 {a device without area fails} -body {
    lavs::pair_spread 3.356e-3 0
} -returnCodes error -result {a device of 0 um2 has no spread}

test lavs-pair-4 {the drawn pair is read with its current} -body {
    lavs::read_pair [case instances_good.tcl]
} -result {current 20e-6 fingers 6 finger_um 5.0 length_um 2.0 rows 2}

test lavs-pair-5 {a pair of four fingers can't take the planted third and fails} -body {
    lavs::read_pair [case instances_four.tcl]
} -returnCodes error -result {the input pair has 4 fingers, which the planted fault can't widen by a third}

# mirror runs

set main_corners [list $tt {name ss_hot process ss vdd 1.71 temp 125 res high cap high vl 1.14 vm 1.425} \
    {name ss_cold process ss vdd 1.71 temp -40 res high cap high vl 1.14 vm 1.425}]

test lavs-mirror-4 {the mirror runs at the main corners only} -body {
    set lavs::main_names {tt ss_hot ff_cold}
    set mirror [pswitch::read_instance [case instances_good.tcl] fr_mirror {type ratio finger_um length_um cascode_finger_um cascode_length_um}]
    lmap run [lavs::mirror_runs $main_corners $mirror] {lindex $run 0}
} -result {mirror_tt mirror_ss_hot}

test lavs-mirror-5 {a mirror of another ratio than the deck's fails} -body {
    lavs::mirror_runs $main_corners {type nfet ratio 6 finger_um 3.0 length_um 8.0 cascode_finger_um 5.0 cascode_length_um 1.0}
} -returnCodes error -match glob -result {*not nfet 1 to 6}

test lavs-mirror-6 {a pfet mirror fails, because the deck holds nfets} -body {
    lavs::mirror_runs $main_corners {type pfet ratio 4 finger_um 3.0 length_um 8.0 cascode_finger_um 5.0 cascode_length_um 1.0}
} -returnCodes error -match glob -result {*not pfet 1 to 4}

cleanupTests
