package require Tcl 8.6

namespace eval noise {}

# Input-referred sigma of an integrating comparator stage. A stage that integrates
# its input for a time T passes noise through |H(f)|^2 = sinc^2(pi f T), so
#   sigma^2 = integral of S(f) sinc^2(pi f T) df
# with S(f) the one-sided input-referred density in V^2/Hz. The integral is taken
# by the trapezoid rule over the given points; density is given in V/sqrt(Hz).
proc noise::integrated_sigma {frequencies densities time} {
    if {[llength $frequencies] != [llength $densities]} {
        error "noise: [llength $frequencies] frequencies against [llength $densities] densities"
    }
    if {[llength $frequencies] < 2} {
        error "noise: at least two points are needed"
    }
    if {![string is double -strict $time] || $time <= 0.0} {
        error "noise: integration time '$time' is not a positive number"
    }
    set previous_f ""
    set total 0.0
    foreach f $frequencies density $densities {
        foreach value [list $f $density] {
            if {![string is double -strict $value] || $value < 0.0} {
                error "noise: '$value' is not a number of zero or more"
            }
        }
        set x [expr {acos(-1) * $f * $time}]
        set weight [expr {$x == 0.0 ? 1.0 : (sin($x) / $x) ** 2}]
        set term [expr {$density * $density * $weight}]
        if {$previous_f ne ""} {
            if {$f <= $previous_f} {
                error "noise: frequencies must rise, $f after $previous_f"
            }
            set total [expr {$total + 0.5 * ($term + $previous_term) * ($f - $previous_f)}]
        }
        set previous_f $f
        set previous_term $term
    }
    return [expr {sqrt($total)}]
}

package provide noise 1.0
