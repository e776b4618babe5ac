namespace eval linearity {}

proc linearity::check_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "linearity: $what '$value' is not a finite number"
        }
    }
}

# TRANSITION LEVELS
# Levels of codes 1 to 1023, where the code steps from c - 1 to c. A SAR converter
# picks each bit by a threshold inside the input range that the earlier bits leave,
# so a level outside that range moves no input: the codes beyond it are missing and
# the edge stays at the range limit. The levels are clamped down the decision tree.
proc linearity::edges {levels} {
    if {[llength $levels] != 1023} {
        error "linearity: 1023 transition levels are needed, got [llength $levels]"
    }
    check_numbers $levels level
    set edges [lrepeat 1023 0.0]
    set pending [list [list 0 1024 -Inf Inf]]
    while {[llength $pending]} {
        set pending [lassign $pending node]
        lassign $node first end low high
        if {$end - $first < 2} continue
        set code [expr {($first + $end) / 2}]
        set edge [expr {min(max([lindex $levels [expr {$code - 1}]], $low), $high)}]
        lset edges [expr {$code - 1}] $edge
        lappend pending [list $first $code $low $edge] [list $code $end $edge $high]
    }
    return $edges
}

# DNL of codes 1 to 1022 against the line through the edges of codes 1 and 1023
proc linearity::dnl {levels} {
    set edges [edges $levels]
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {!($span > 0)} {
        error "linearity: the edges of codes 1 and 1023 are not in order"
    }
    set lsb [expr {$span / 1022.0}]
    set dnl {}
    for {set index 0} {$index < 1022} {incr index} {
        lappend dnl [expr {([lindex $edges [expr {$index + 1}]] - [lindex $edges $index]) / $lsb - 1.0}]
    }
    return $dnl
}

# Largest DNL in size and its code
proc linearity::worst_dnl {levels} {
    set worst 0.0
    set where 0
    set code 1
    foreach value [dnl $levels] {
        if {abs($value) > abs($worst)} {
            set worst $value
            set where $code
        }
        incr code
    }
    return [list $worst $where]
}

# A missing code has no width, which is a DNL of exactly -1.
proc linearity::missing_codes {levels} {
    set missing {}
    set code 1
    foreach value [dnl $levels] {
        if {$value <= -1.0 + 1e-9} { lappend missing $code }
        incr code
    }
    return $missing
}

# Share in percent of the draws with DNL within limit and no missing code
proc linearity::yield {draws limit} {
    if {![llength $draws]} {
        error "linearity: no draw"
    }
    set passed 0
    foreach levels $draws {
        set good 1
        foreach value [dnl $levels] {
            if {abs($value) > $limit || $value <= -1.0 + 1e-9} {
                set good 0
                break
            }
        }
        incr passed $good
    }
    return [expr {100.0 * $passed / [llength $draws]}]
}

# CODE AGREEMENT
# Worst difference between two readings of the same inputs, and its index
proc linearity::code_error {model measured} {
    if {[llength $model] != [llength $measured] || ![llength $model]} {
        error "linearity: [llength $model] model codes against [llength $measured] measured"
    }
    foreach code [concat $model $measured] {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "linearity: '$code' is not a 10-bit code"
        }
    }
    set worst -1
    set index 0
    foreach a $model b $measured {
        if {abs($a - $b) > $worst} {
            set worst [expr {abs($a - $b)}]
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# CUBIC FIT
# Least-squares coefficients a0 to a3 of y = a0 + a1 x + a2 x^2 + a3 x^3
proc linearity::cubic_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "linearity: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < 4} {
        error "linearity: a cubic needs 4 points, got [llength $xs]"
    }
    check_numbers $xs x
    check_numbers $ys y
    if {[llength [lsort -real -unique $xs]] < 4} {
        error "linearity: a cubic needs 4 distinct x values"
    }

    # normal equations, solved by Gaussian elimination with partial pivoting
    set rows {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            set sum 0.0
            foreach x $xs { set sum [expr {$sum + $x ** ($i + $j)}] }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys { set sum [expr {$sum + $y * $x ** $i}] }
        lappend row $sum
        lappend rows $row
    }
    for {set column 0} {$column < 4} {incr column} {
        set pivot $column
        for {set i $column} {$i < 4} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} { set pivot $i }
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set i 0} {$i < 4} {incr i} {
            if {$i == $column} continue
            set factor [expr {[lindex $rows $i $column] / [lindex $rows $column $column]}]
            for {set j $column} {$j < 5} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $column $j]}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < 4} {incr i} {
        lappend coefficients [expr {[lindex $rows $i 4] / [lindex $rows $i $i]}]
    }
    return $coefficients
}

# TONE
# Odd bin of a coherent tone of count samples nearest to frequency at rate
proc linearity::coherent_bin {count rate frequency} {
    check_numbers [list $count $rate $frequency] "tone setting"
    if {$count < 8 || ($count & ($count - 1))} {
        error "linearity: sample count $count is not a power of 2"
    }
    if {!($frequency > 0) || !($frequency < 0.5 * $rate)} {
        error "linearity: $frequency Hz lies outside the first Nyquist zone of $rate"
    }
    set bin [expr {int(round($frequency * $count / $rate))}]
    if {$bin % 2 == 0} {
        set bin [expr {($frequency * $count / $rate >= $bin) ? $bin + 1 : $bin - 1}]
    }
    return [expr {min(max($bin, 1), $count / 2 - 1)}]
}

# Samples of a sine in bin over count samples
proc linearity::tone {count bin amplitude middle {phase 0.3}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$middle + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
    }
    return $samples
}
