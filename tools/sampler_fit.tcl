package require Tcl 8.6
package require math::linearalgebra

namespace eval sampler_fit {}

proc sampler_fit::check {values what} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sampler_fit: $what '$value' is not a number"
        }
    }
}

# Least-squares fit of held samples taken at known tone phases (radians):
#   held = c + b1 sin(phase) + b2 cos(phase) + a2' u^2 + a3' u^3
# where u = b1 sin(phase) + b2 cos(phase) is the fundamental as held. The fit runs
# twice, the second time with u from the first. Returns {a2 a3 amplitude} for
# held = u + a2 u^2 + a3 u^3, so a2 is in 1/V and a3 in 1/V^2.
proc sampler_fit::fit {phases held} {
    check $phases phase
    check $held "held value"
    if {[llength $phases] != [llength $held]} {
        error "sampler_fit: [llength $phases] phases against [llength $held] samples"
    }
    if {[llength $held] < 8} {
        error "sampler_fit: at least 8 samples are needed, got [llength $held]"
    }

    set b1 0.0
    set b2 0.0
    set a2 0.0
    set a3 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set rows {}
        foreach phase $phases {
            set u [expr {$b1 * sin($phase) + $b2 * cos($phase)}]
            lappend rows [list 1.0 [expr {sin($phase)}] [expr {cos($phase)}] [expr {$u * $u}] [expr {$u * $u * $u}]]
        }
        if {$pass == 0} {
            set rows [lmap row $rows {lrange $row 0 2}]
        }
        set solution [math::linearalgebra::leastSquaresSVD $rows $held]
        lassign $solution c b1 b2 a2 a3
        if {$pass == 0} {
            set a2 0.0
            set a3 0.0
        }
    }
    set amplitude [expr {hypot($b1, $b2)}]
    if {$amplitude <= 0.0} {
        error "sampler_fit: the held samples carry no tone"
    }
    return [list $a2 $a3 $amplitude]
}

# Droop of the held difference, as the least-squares slope of (late - early)
# against early, scaled to the change at a held difference of reference volts.
proc sampler_fit::droop {early late reference} {
    check $early "early sample"
    check $late "late sample"
    if {[llength $early] != [llength $late] || [llength $early] < 2} {
        error "sampler_fit: droop needs equal lists of two samples or more"
    }
    set sum_xy 0.0
    set sum_xx 0.0
    foreach x $early y $late {
        set sum_xy [expr {$sum_xy + $x * ($y - $x)}]
        set sum_xx [expr {$sum_xx + $x * $x}]
    }
    if {$sum_xx <= 0.0} {
        error "sampler_fit: the early samples are all zero"
    }
    return [expr {-$sum_xy / $sum_xx * $reference}]
}

package provide sampler_fit 1.0
