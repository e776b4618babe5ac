source [file join [file dirname [info script]] .. tools endpoint.tcl]
source [file join [file dirname [info script]] harness.tcl]

# KNOWN ANSWERS
lassign [endpoint::worst {0 1 2 3} {0 10 21 30}] worst index
check "one code high at index 2" {abs($worst - 1.0) < 1e-12 && $index == 2}
lassign [endpoint::worst {3 2 1 0} {30 21 10 0}] worst index
check "same set given in reverse" {abs($worst - 1.0) < 1e-12 && $index == 2}
lassign [endpoint::worst {0 1 2 3} {0 9 20 30}] worst index
check "one low, one high, worst picked" {abs($worst - 1.0) < 1e-12 && $index == 1}
lassign [endpoint::worst {0 1 2 3} {0 9.5 19 30}] worst index
check "worst is the later point" {abs($worst - 1.0) < 1e-12 && $index == 2}
lassign [endpoint::worst {0 1 2 3} {0 9 20.5 30}] worst index
check "worst is the earlier point" {abs($worst - 1.0) < 1e-12 && $index == 1}
lassign [endpoint::worst {-1 0 1} {100 51 0}] worst index
check "falling line" {abs($worst - 1.0) < 1e-12}

set inputs [endpoint::centres 0.1 10 1.1 110 {10 60}]
check "centre of code 10" {abs([lindex $inputs 0] - 0.105) < 1e-12}
check "centre of code 60" {abs([lindex $inputs 1] - 0.605) < 1e-12}

# IDEAL QUANTISER
set lsb [expr {2.0 / 1024}]
proc quantise {input gain offset} {
    global lsb
    return [expr {int(floor(($input * $gain + $offset) / $lsb)) + 512}]
}
proc edge {code gain offset} {
    global lsb
    return [expr {(($code - 512) * $lsb - $offset) / $gain}]
}
proc sweep_worst {count} {
    global lsb
    set worst 0.0
    for {set g 0} {$g <= 60} {incr g} {
        set gain [expr {1.0 + 0.0005 * $g}]
        for {set o -100} {$o <= 100} {incr o} {
            set offset [expr {0.01 * $o * $lsb}]
            set inputs {}
            set codes {}
            for {set k 0} {$k < $count} {incr k} {
                set input [expr {-0.95 + 1.9 * $k / ($count - 1)}]
                lappend inputs $input
                lappend codes [quantise $input $gain $offset]
            }
            set worst [expr {max($worst, [lindex [endpoint::worst $inputs $codes] 0])}]
        }
    }
    return $worst
}
set off_centre_8 [sweep_worst 8]
set off_centre_4 [sweep_worst 4]
puts [format "      ideal quantiser off centre: 8 inputs %.3f LSB, 4 inputs %.3f LSB" $off_centre_8 $off_centre_4]
check "8 evenly spaced inputs reach 0.86 LSB" {$off_centre_8 > 0.84 && $off_centre_8 < 0.87}
check "4 evenly spaced inputs reach 0.67 LSB" {$off_centre_4 > 0.64 && $off_centre_4 < 0.68}

set worst_centred 0.0
foreach gain {1.0 1.013 1.03} offset [list 0 [expr {0.37 * $lsb}] [expr {-0.9 * $lsb}]] {
    set low [edge 27 $gain $offset]
    set high [edge 997 $gain $offset]
    set codes {27 165 304 442 581 719 858 996}
    set inputs [endpoint::centres $low 27 $high 997 $codes]
    set measured {}
    foreach input $inputs { lappend measured [quantise $input $gain $offset] }
    check "centred inputs read their own codes (gain $gain)" {$measured eq $codes}
    set worst_centred [expr {max($worst_centred, [lindex [endpoint::worst $inputs $measured] 0])}]
}
check "ideal quantiser at code centres under 0.1 LSB" {$worst_centred < 0.1}

# SCORE
lassign [endpoint::score {0 1 2 3} {0 10 20 30}] score index
check "set read as aimed scores 0.5" {abs($score - 0.5) < 1e-12}
lassign [endpoint::score {0 1 2 3} {0 10 21 30}] score index
check "one code high inside the set scores 1.5" {abs($score - 1.5) < 1e-12 && $index == 2}
set inputs {0 1 2 3 4 5 6 7}
lassign [endpoint::score $inputs {0 10 20 30 40 50 60 71}] score index
check "end code one high scores 1 + 5/14" {abs($score - (0.5 + 6.0 / 7)) < 1e-12 && $score > 1.0}
lassign [endpoint::score $inputs {1 10 20 30 40 50 60 70}] score index
check "first code one high fails too" {$score > 1.0}

# SET PLACEMENT
# Gain 1 and no offset: code c steps up at (c - 512) LSB.
set lsb [expr {2.0 / 1024}]
set carries {128 255 256 767 768 896}
set low [expr {(15 - 512) * $lsb}]
set high [expr {(1009 - 512) * $lsb}]
set codes [endpoint::codes $low 15 $high 1009 $carries 1.9]
check "ideal set ends rounded outward" {[lindex $codes 0] == 25 && [lindex $codes end] == 998}
check "inner codes kept in order" {[lrange $codes 1 end-1] eq $carries}
set inputs [endpoint::centres $low 15 $high 1009 $codes]
check "ideal set spans 1.90 V" {[lindex $inputs end] - [lindex $inputs 0] >= 1.9}
check "ideal set spans less than 1.91 V" {[lindex $inputs end] - [lindex $inputs 0] < 1.9 + 2 * $lsb}
check "carry codes at their centres" {abs([lindex $inputs 3] - (256 - 511.5) * $lsb) < 1e-12}
# gain 1.026: the full scale shrinks, so the end codes move out to 999 codes apart
set low [expr {(15 - 512) * $lsb / 1.026}]
set high [expr {(1009 - 512) * $lsb / 1.026}]
set codes [endpoint::codes $low 15 $high 1009 {256 767} 1.9]
set inputs [endpoint::centres $low 15 $high 1009 $codes]
check "gain 1.026 widens the ends" {$codes eq {12 256 767 1011}}
check "gain 1.026 set spans 1.90 V" {[lindex $inputs end] - [lindex $inputs 0] >= 1.9}
# an offset of 14 LSB moves the ends along with the code range, not the carries
set offset [expr {14 * $lsb}]
set low [expr {(15 - 512) * $lsb / 1.026 - $offset}]
set high [expr {(1009 - 512) * $lsb / 1.026 - $offset}]
set codes [endpoint::codes $low 15 $high 1009 {256 767} 1.9]
set inputs [endpoint::centres $low 15 $high 1009 $codes]
check "offset set keeps the codes of no offset" {$codes eq {12 256 767 1011}}
check "offset set moves by the offset" {abs([lindex $inputs 0] + [lindex $inputs end] + 2 * $offset) < $lsb}
raises "set past the end of the range" { endpoint::codes [expr {-0.9 * 1.02}] 15 [expr {0.9 * 1.02}] 1009 {256} 2.1 }
raises "inner code beyond an end" { endpoint::codes $low 15 $high 1009 {256 1015} 1.9 }
raises "garbled inner code" { endpoint::codes $low 15 $high 1009 {256 7x7} 1.9 }

# BAD INPUT
raises "garbled code" { endpoint::worst {0 1 2} {0 1x 2} }
raises "garbled input" { endpoint::worst {0 {} 2} {0 1 2} }
raises "unequal lengths" { endpoint::worst {0 1 2} {0 1} }
raises "too few points" { endpoint::worst {0 1} {0 1} }
raises "no input span" { endpoint::worst {1 1 1} {0 1 2} }
raises "edges out of order" { endpoint::centres 1.1 110 0.1 10 {50} }
raises "garbled edge" { endpoint::codes 0.1x 15 0.9 1009 {256} 1.9 }
raises "placement edges out of order" { endpoint::codes 0.9 15 -0.9 1009 {256} 1.9 }

if {$failures} {
    puts "endpoint tests: $failures failed"
    exit 1
}
puts "endpoint tests: all passed"
