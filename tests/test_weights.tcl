source [file join [file dirname [info script]] .. tools weights.tcl]
source [file join [file dirname [info script]] harness.tcl]

set ideal {256 128 64 32 16 8 4 2 1}

# KNOWN ANSWERS
set levels [weights::transitions $ideal]
check "ideal edge of code 512 at 0" {[lindex $levels 511] == 0.0}
check "ideal edge of code 513 at 1" {[lindex $levels 512] == 1.0}
check "ideal edge of code 2 at -510" {[lindex $levels 1] == -510.0}
check "ideal edge of code 1023 at 511" {[lindex $levels end] == 511.0}
set flat 1
foreach value [weights::dnl $ideal] { if {abs($value) > 1e-12} { set flat 0 } }
check "ideal steps give no DNL" {$flat}

# C8 half an LSB heavy widens code 511 and narrows nothing else by as much
lassign [weights::worst_dnl {256.5 128 64 32 16 8 4 2 1}] worst code
check "heavy C8 widens code 511 by about 0.5 LSB" {$code == 511 && abs($worst - 0.5) < 0.01}
lassign [weights::worst_dnl {255.5 128 64 32 16 8 4 2 1}] worst code
check "light C8 narrows code 511 by about 0.5 LSB" {$code == 511 && abs($worst + 0.5) < 0.01}
lassign [weights::worst_dnl {256 128 64 32 16 8 4 2 1.2}] worst code
check "heavy C0 moves every odd edge, worst 0.2 LSB" {abs(abs($worst) - 0.2) < 0.01}
lassign [weights::worst_dnl {256 128 64 32 16 8.3 4 2 1}] worst code
check "heavy C3 shows at its own carries" {abs(abs($worst) - 0.3) < 0.01 && $code % 16 == 15}

# unequal errors in both orders: the larger one is picked. Every group error also
# enters the carry at code 511 against C8.
lassign [weights::worst_dnl {256.6 128 64 32 16 8 4.2 2 1}] worst code
check "larger error at the C8 carry picked" {abs($worst - 0.4) < 0.01 && $code == 511}
lassign [weights::worst_dnl {256.2 128 64 32 16 8 4.6 2 1}] worst code
check "larger error at a C2 carry picked" {abs(abs($worst) - 0.6) < 0.01 && $code != 511}

set carries [weights::carries {256.5 128 64 32 16 8 4 2 1}]
check "heavy C8 shows at the C8 carry" {abs([lindex $carries 0] - 0.5) < 0.01}
check "and not at the C1 carries" {[lindex $carries 7] < 0.01}
set carries [weights::carries {256 128 64 32 16 8 4 2.3 1}]
check "heavy C1 shows at the C1 carries" {abs([lindex $carries 7] - 0.3) < 0.01}

# a gain on every step is no DNL and no group error
set doubled {}
foreach step $ideal { lappend doubled [expr {2.0 * $step}] }
lassign [weights::worst_dnl $doubled] worst code
check "steps twice as large give no DNL" {abs($worst) < 1e-9}
set errors [weights::errors $doubled]
set largest 0.0
foreach value $errors { set largest [expr {max($largest, abs($value))}] }
check "steps twice as large give no group error" {$largest < 1e-9}
set errors [weights::errors {256.5 128 64 32 16 8 4 2 1}]
# the full scale holds C8 twice, so half of its error goes into the gain
check "heavy C8 reads 0.249 LSB heavy" {abs([lindex $errors 0] - (256.5 * 1022 / 1023 - 256)) < 1e-9}
check "C7 then reads 0.125 LSB light" {abs([lindex $errors 1] - (128.0 * 1022 / 1023 - 128)) < 1e-9}

# BAD INPUT
raises "eight steps" { weights::transitions {256 128 64 32 16 8 4 2} }
raises "garbled step" { weights::transitions {256 128 64 32 16 8 4 2 1x} }
raises "negative step" { weights::transitions {256 128 64 32 16 8 4 2 -1} }
raises "empty step" { weights::dnl {256 128 64 32 16 8 4 {} 1} }

if {$failures} {
    puts "weights tests: $failures failed"
    exit 1
}
puts "weights tests: all passed"
