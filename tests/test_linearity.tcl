source [file join [file dirname [info script]] .. tools linearity.tcl]
source [file join [file dirname [info script]] .. tools weights.tcl]
source [file join [file dirname [info script]] harness.tcl]

set lsb [expr {2.0 / 1024}]
proc volts {levels} {
    global lsb
    set result {}
    foreach level $levels { lappend result [expr {$level * $lsb}] }
    return $result
}
proc largest {values} {
    set worst 0.0
    foreach value $values { set worst [expr {max($worst, abs($value))}] }
    return $worst
}

# KNOWN ANSWERS
set ideal [volts [weights::transitions {256 128 64 32 16 8 4 2 1}]]
check "ideal levels give no DNL" {[largest [linearity::dnl $ideal]] < 1e-9}
check "ideal levels miss no code" {[linearity::missing_codes $ideal] eq {}}

set heavy [volts [weights::transitions {256.5 128 64 32 16 8 4 2 1}]]
lassign [linearity::worst_dnl $heavy] worst code
check "heavy C8 widens code 511 by 0.5 LSB" {$code == 511 && abs($worst - 0.5) < 0.01}
set light [volts [weights::transitions {255.5 128 64 32 16 8 4 2 1}]]
lassign [linearity::worst_dnl $light] worst code
check "light C8 narrows code 511 by 0.5 LSB" {$code == 511 && abs($worst + 0.5) < 0.01}
lassign [weights::worst_dnl {256 128 64 32 16 8.3 4 2 1}] expected expected_code
lassign [linearity::worst_dnl [volts [weights::transitions {256 128 64 32 16 8.3 4 2 1}]]] worst code
check "heavy C3 as in the weights tool" {abs($worst - $expected) < 1e-9 && $code == $expected_code}

# MISSING CODES
# C8 3 LSB light: the lower half's levels run up to +2 LSB and the upper half's down
# to -2 LSB, past the first threshold at 0, so both are clamped there and every code
# between them is missing.
set missing [volts [weights::transitions {253 128 64 32 16 8 4 2 1}]]
set raw [lindex [weights::transitions {253 128 64 32 16 8 4 2 1}] 510]
check "raw level of code 511 lies above code 512's" {$raw > 0.0}
check "light C8 misses codes 509 to 514" {[linearity::missing_codes $missing] eq {509 510 511 512 513 514}}
check "a missing code reads exactly -1" {abs([lindex [linearity::dnl $missing] 510] + 1.0) < 1e-12}
set edges [linearity::edges $missing]
set ordered 1
for {set k 1} {$k < 1023} {incr k} { if {[lindex $edges $k] < [lindex $edges [expr {$k - 1}]]} { set ordered 0 } }
check "clamped edges are in order" {$ordered}
set wide [volts [weights::transitions {259 128 64 32 16 8 4 2 1}]]
check "heavy C8 misses no code" {[linearity::missing_codes $wide] eq {}}

# WORST DNL IN EITHER ORDER
proc widened {first first_dnl second second_dnl} {
    set levels {}
    for {set code 1} {$code < 1024} {incr code} {
        set level [expr {$code - 512.0}]
        if {$code > $first} { set level [expr {$level + $first_dnl}] }
        if {$code > $second} { set level [expr {$level + $second_dnl}] }
        lappend levels $level
    }
    return [volts $levels]
}
lassign [linearity::worst_dnl [widened 100 0.3 700 -0.6]] worst code
check "later, larger DNL picked" {$code == 700 && $worst < -0.55}
lassign [linearity::worst_dnl [widened 100 -0.6 700 0.3]] worst code
check "earlier, larger DNL picked" {$code == 100 && $worst < -0.55}

# YIELD
set too_wide [volts [weights::transitions {256.9 128 64 32 16 8 4 2 1}]]
check "one of three draws over 0.8 LSB" {abs([linearity::yield [list $ideal $heavy $too_wide] 0.8] - 200.0 / 3) < 1e-9}
check "the failing draw first" {abs([linearity::yield [list $too_wide $ideal $heavy] 0.8] - 200.0 / 3) < 1e-9}
check "a missing code fails at any limit" {[linearity::yield [list $missing] 5.0] == 0.0}

# CODE AGREEMENT
check "worst code difference later" {[linearity::code_error {10 512 900} {11 512 897}] eq {3 2}}
check "worst code difference earlier" {[linearity::code_error {10 512 900} {13 512 899}] eq {3 0}}
check "sign of the difference ignored" {[linearity::code_error {11 512 897} {10 512 900}] eq {3 2}}
check "equal readings" {[linearity::code_error {0 1023} {0 1023}] eq {0 0}}

# CUBIC FIT
set xs {}
set ys {}
for {set k -10} {$k <= 10} {incr k} {
    set x [expr {0.095 * $k}]
    lappend xs $x
    lappend ys [expr {0.002 + 1.013 * $x - 0.0031 * $x ** 2 + 0.00047 * $x ** 3}]
}
lassign [linearity::cubic_fit $xs $ys] a0 a1 a2 a3
check "cubic fit constant and slope" {abs($a0 - 0.002) < 1e-12 && abs($a1 - 1.013) < 1e-12}
check "cubic fit second order, sign kept" {abs($a2 + 0.0031) < 1e-12}
check "cubic fit third order" {abs($a3 - 0.00047) < 1e-12}

# TONE
check "4096 points near 2.42 MHz at 5 MS/s" {[linearity::coherent_bin 4096 5e6 2.42e6] == 1983}
check "64 points near 2.42 MHz at 5 MS/s" {[linearity::coherent_bin 64 5e6 2.42e6] == 31}
check "even nearest bin goes up" {[linearity::coherent_bin 64 64 10.2] == 11}
check "even nearest bin goes down" {[linearity::coherent_bin 64 64 9.8] == 9}
set samples [linearity::tone 8 1 0.5 0.1 0.0]
check "tone peak a quarter period in" {abs([lindex $samples 2] - 0.6) < 1e-12 && abs([lindex $samples 6] + 0.4) < 1e-12}

# BAD INPUT
raises "1022 levels" { linearity::dnl [lrange $ideal 1 end] }
raises "garbled level" { linearity::dnl [lreplace $ideal 7 7 0.1x] }
raises "level not a number" { linearity::dnl [lreplace $ideal 7 7 nan] }
raises "end levels reversed" { linearity::dnl [lreverse $ideal] }
raises "no draw" { linearity::yield {} 0.8 }
raises "code past 1023" { linearity::code_error {1024} {1023} }
raises "garbled code" { linearity::code_error {51x} {512} }
raises "unequal readings" { linearity::code_error {1 2} {1} }
raises "empty readings" { linearity::code_error {} {} }
raises "cubic from 3 points" { linearity::cubic_fit {0 1 2} {0 1 2} }
raises "cubic from repeated x" { linearity::cubic_fit {0 1 1 0 2} {0 1 1 0 3} }
raises "garbled cubic point" { linearity::cubic_fit {0 1 2 3} {0 1 {} 3} }
raises "tone count not a power of 2" { linearity::coherent_bin 100 5e6 2.42e6 }
raises "tone above Nyquist" { linearity::coherent_bin 4096 5e6 2.6e6 }

if {$failures} {
    puts "linearity tests: $failures failed"
    exit 1
}
puts "linearity tests: all passed"
