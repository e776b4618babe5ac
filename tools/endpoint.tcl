namespace eval endpoint {}

proc endpoint::check_number {value what} {
    if {![string is double -strict $value]} {
        error "endpoint: $what is not a number: '$value'"
    }
}

# Worst distance in LSB of the codes from the line through the first and last points
# of the set, ordered by input. Returns {worst_lsb index_of_worst}.
proc endpoint::worst {inputs codes} {
    if {[llength $inputs] != [llength $codes]} {
        error "endpoint: [llength $inputs] inputs against [llength $codes] codes"
    }
    if {[llength $inputs] < 3} {
        error "endpoint: at least 3 points are needed, got [llength $inputs]"
    }
    foreach value $inputs { check_number $value input }
    foreach value $codes { check_number $value code }

    set points {}
    foreach input $inputs code $codes { lappend points [list $input $code] }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] first_input first_code
    lassign [lindex $points end] last_input last_code
    if {$last_input == $first_input} {
        error "endpoint: the set spans no input range"
    }
    if {$last_code == $first_code} {
        error "endpoint: the end codes are equal, so the line has no slope"
    }

    set slope [expr {double($last_code - $first_code) / ($last_input - $first_input)}]
    set worst 0.0
    set worst_index 0
    set index 0
    foreach point $points {
        lassign $point input code
        set line [expr {$first_code + $slope * ($input - $first_input)}]
        set error [expr {abs($code - $line)}]
        if {$error > $worst} {
            set worst $error
            set worst_index $index
        }
        incr index
    }
    return [list $worst $worst_index]
}

# Inputs placed at the centres of codes, given two measured code edges.
# edge_low is the input where the code steps from code_low - 1 to code_low.
proc endpoint::centres {edge_low code_low edge_high code_high codes} {
    foreach value [list $edge_low $code_low $edge_high $code_high] { check_number $value edge }
    if {$code_high <= $code_low || $edge_high == $edge_low} {
        error "endpoint: edges out of order"
    }
    set lsb [expr {double($edge_high - $edge_low) / ($code_high - $code_low)}]
    set inputs {}
    foreach code $codes {
        check_number $code code
        lappend inputs [expr {$edge_low + ($code - $code_low + 0.5) * $lsb}]
    }
    return $inputs
}

# Worst score of a set: the code's distance from the endpoint line plus half an LSB,
# which is the farthest that the transfer behind that reading can lie from the line.
# A set read as aimed at code centres scores 0.5, and one code off scores above 1.
proc endpoint::score {inputs codes} {
    lassign [endpoint::worst $inputs $codes] worst index
    return [list [expr {$worst + 0.5}] $index]
}

# Codes of a DC set, given two measured code edges: the inner codes as they are, and
# two end codes at the code centres nearest to span/2 either side of the converter's
# own mid-scale (the edge of code 512), rounded outward so that the ends lie at least
# span volts apart. An offset moves the ends along with the code range.
proc endpoint::codes {edge_low code_low edge_high code_high inner span} {
    foreach value [list $edge_low $code_low $edge_high $code_high $span] { check_number $value edge }
    if {$code_high <= $code_low || $edge_high <= $edge_low} {
        error "endpoint: edges out of order"
    }
    if {$span <= 0} {
        error "endpoint: a set needs a span"
    }
    set lsb [expr {double($edge_high - $edge_low) / ($code_high - $code_low)}]
    set middle [expr {$edge_low + (512 - $code_low) * $lsb}]
    set ends {}
    foreach side {-1 1} {
        set target [expr {$middle + 0.5 * $side * $span}]
        set position [expr {($target - $edge_low) / $lsb + $code_low - 0.5}]
        set code [expr {int($side < 0 ? floor($position) : ceil($position))}]
        if {$code < 1 || $code > 1022} {
            error "endpoint: code $code for [format %.4f $target] V lies at the end of the range"
        }
        lappend ends $code
    }
    lassign $ends first last
    foreach code $inner {
        if {![string is integer -strict $code]} {
            error "endpoint: inner code '$code' is not an integer"
        }
        if {$code <= $first || $code >= $last} {
            error "endpoint: inner code $code lies outside the ends $first and $last"
        }
    }
    return [list $first {*}$inner $last]
}
