namespace eval weights {}

# Group steps of the DAC, in LSB, listed from group 8 down to group 0. Group k is moved
# by decision k+1 and ideally steps the top-plate difference by 2^k LSB.
proc weights::check {steps} {
    if {[llength $steps] != 9} {
        error "weights: 9 group steps are needed, got [llength $steps]"
    }
    foreach step $steps {
        if {![string is double -strict $step] || $step <= 0} {
            error "weights: a group step must be a positive number, got '$step'"
        }
    }
}

# Transition level of every code c from 1 to 1023, the input at which the code steps
# from c-1 to c. The two codes part at decision j, the lowest set bit of c, whose
# threshold is the sum over the groups k >= j already moved, s_k * step_k, with s_k
# = +1 where bit k+1 of c is set and -1 where it is clear.
proc weights::transitions {steps} {
    weights::check $steps
    set levels {}
    for {set code 1} {$code < 1024} {incr code} {
        set lowest 0
        while {!(($code >> $lowest) & 1)} { incr lowest }
        set level 0.0
        for {set k $lowest} {$k <= 8} {incr k} {
            set step [lindex $steps [expr {8 - $k}]]
            set sign [expr {(($code >> ($k + 1)) & 1) ? 1.0 : -1.0}]
            set level [expr {$level + $sign * $step}]
        }
        lappend levels $level
    }
    return $levels
}

# Code widths in LSB of the endpoint line through the edges of codes 1 and 1023,
# for codes 1 to 1022, minus one.
proc weights::dnl {steps} {
    set levels [weights::transitions $steps]
    set lsb [expr {([lindex $levels end] - [lindex $levels 0]) / 1022.0}]
    set dnl {}
    for {set index 0} {$index < 1022} {incr index} {
        lappend dnl [expr {([lindex $levels [expr {$index + 1}]] - [lindex $levels $index]) / $lsb - 1.0}]
    }
    return $dnl
}

# Largest DNL in size and the code where it stands
proc weights::worst_dnl {steps} {
    set worst 0.0
    set where 0
    set code 1
    foreach value [weights::dnl $steps] {
        if {abs($value) > abs($worst)} {
            set worst $value
            set where $code
        }
        incr code
    }
    return [list $worst $where]
}

# Each group's step against its share of the measured full scale, in LSB
proc weights::errors {steps} {
    set levels [weights::transitions $steps]
    set scale [expr {1022.0 / ([lindex $levels end] - [lindex $levels 0])}]
    set errors {}
    for {set k 8} {$k >= 0} {incr k -1} {
        lappend errors [expr {$scale * [lindex $steps [expr {8 - $k}]] - (1 << $k)}]
    }
    return $errors
}

# Largest DNL in size at the carries into each group, from group 8 down to group 0:
# the codes just below a step of bit k+1 that leaves the higher bits alone,
# c = m * 2^(k+1) - 1 with m odd.
proc weights::carries {steps} {
    set dnl [weights::dnl $steps]
    set result {}
    for {set k 8} {$k >= 0} {incr k -1} {
        set period [expr {1 << ($k + 1)}]
        set worst 0.0
        for {set code [expr {$period - 1}]} {$code <= 1022} {incr code [expr {2 * $period}]} {
            set worst [expr {max($worst, abs([lindex $dnl [expr {$code - 1}]]))}]
        }
        lappend result $worst
    }
    return $result
}
