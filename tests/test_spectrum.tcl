#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. tools spectrum.tcl]

set failures 0
set pi [expr {acos(-1.0)}]

# Coherent tone in bin 'signal' with spurs given as {bin dBc ...}.
proc tone {count signal spurs} {
    global pi
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {0.3 + 0.5 * sin(2.0 * $pi * $signal * $n / $count + 0.2)}]
        foreach {bin dbc} $spurs {
            set amplitude [expr {0.5 * pow(10.0, $dbc / 20.0)}]
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + 1.1)}]
        }
        lappend samples $value
    }
    return $samples
}

proc expect_near {name got want tolerance} {
    global failures
    if {abs($got - $want) <= $tolerance} {
        puts [format "PASS %-28s %.4f (want %.4f +- %g)" $name $got $want $tolerance]
    } else {
        puts [format "FAIL %-28s %.4f (want %.4f +- %g)" $name $got $want $tolerance]
        incr failures
    }
}

proc expect_error {name script} {
    global failures
    if {[catch {uplevel 1 $script} message]} {
        puts [format "PASS %-28s error: %s" $name $message]
    } else {
        puts [format "FAIL %-28s returned %s, an error was expected" $name $message]
        incr failures
    }
}

# KNOWN ANSWERS
expect_near second_harmonic_70dBc [spectrum::sfdr_db [tone 64 7 {14 -70}]] 70.0 0.05
expect_near aliased_harmonic_70dBc [spectrum::sfdr_db [tone 64 31 {2 -70}]] 70.0 0.05

# A Nyquist spur is sampled at its phase (1.1 rad) and is not doubled.
set nyquist_db [expr {70.0 - 20.0 * log10(sin(1.1)) - 10.0 * log10(2.0)}]
expect_near nyquist_spur [spectrum::sfdr_db [tone 64 31 {32 -70}]] $nyquist_db 0.05
expect_near sndr_two_spurs [spectrum::sndr_db [tone 64 7 {14 -60 21 -60}]] [expr {60.0 - 10.0 * log10(2.0)}] 0.05

# WORST SPUR IN EITHER ORDER
expect_near worst_spur_low_bin [spectrum::sfdr_db [tone 64 5 {9 -60 20 -66}]] 60.0 0.05
expect_near worst_spur_high_bin [spectrum::sfdr_db [tone 64 5 {9 -66 20 -60}]] 60.0 0.05
expect_near signal_above_spur [spectrum::sfdr_db [tone 64 20 {5 -60}]] 60.0 0.05

# DOUBLED SPUR
set single [spectrum::sfdr_db [tone 64 5 {9 -60}]]
set doubled [spectrum::sfdr_db [tone 64 5 [list 9 [expr {-60 + 20.0 * log10(2.0)}]]]]
expect_near doubled_spur_step [expr {$single - $doubled}] 6.0206 0.01

# HARMONICS AT THEIR FOLDED BINS
# In a 64-point record the tone of bin 31 has its second harmonic at bin 2 and its
# third at bin 29. A larger spur elsewhere must not be taken for either.
expect_near folded_bin_second [spectrum::harmonic_bin 64 31 2] 2 0
expect_near folded_bin_third [spectrum::harmonic_bin 64 31 3] 29 0
expect_near unfolded_bin_third [spectrum::harmonic_bin 64 7 3] 21 0
expect_near nyquist_bin [spectrum::harmonic_bin 64 16 2] 32 0
set folded [tone 64 31 {2 -70 29 -76 10 -60}]
expect_near second_at_bin_2 [spectrum::harmonic_dbc $folded 2] -70.0 0.05
expect_near third_at_bin_29 [spectrum::harmonic_dbc $folded 3] -76.0 0.05
set swapped [tone 64 31 {2 -76 29 -70 10 -60}]
expect_near second_swapped [spectrum::harmonic_dbc $swapped 2] -76.0 0.05
expect_near third_swapped [spectrum::harmonic_dbc $swapped 3] -70.0 0.05
expect_near third_unfolded [spectrum::harmonic_dbc [tone 64 7 {14 -66 21 -81}] 3] -81.0 0.05
expect_error harmonic_on_dc {spectrum::harmonic_bin 64 16 4}
expect_error harmonic_on_signal {spectrum::harmonic_bin 64 16 3}
expect_error first_order {spectrum::harmonic_bin 64 31 1}
expect_error garbled_order {spectrum::harmonic_dbc $folded 2x}
expect_error garbled_harmonic_sample {spectrum::harmonic_dbc [lreplace $folded 5 5 abc] 2}

# BAD INPUT
set garbled [tone 64 7 {14 -70}]
lset garbled 17 0.1x
expect_error garbled_sample {spectrum::sfdr_db $garbled}
expect_error nan_sample {spectrum::sfdr_db [lreplace [tone 16 3 {}] 4 4 nan]}
expect_error short_input {spectrum::sfdr_db {0.1 0.5 0.2 0.4}}
expect_error not_power_of_two {spectrum::sfdr_db [lrange [tone 64 7 {}] 0 47]}
expect_error constant_input {spectrum::sfdr_db [lrepeat 64 0.25]}
expect_error empty_input {spectrum::sfdr_db {}}

if {$failures} {
    puts "$failures case(s) failed"
    exit 1
}
puts "all cases passed"
