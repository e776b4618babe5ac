package require Tcl 8.6
package require math::linearalgebra

namespace eval sampler_fit {}

proc sampler_fit::check {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "sampler_fit: $what '$value' is not a finite number"
        }
    }
}

# HARMONIC FIT
# Least-squares fit of held samples at known tone phases (radians) to a constant and
# the fundamental, second and third harmonic, each in phase and in quadrature. The
# samples must come within 1% of the peak on both sides, because a stretch that stays
# short of the peaks leaves the distortion at full swing to extrapolation.
# second_in_phase and third_in_phase are the parts of each harmonic in phase with
# what positive terms make of u = A sin(theta) in held = u + a2 u^2 + a3 u^3, that is
# -a2 A^2/2 cos(2 theta) and -a3 A^3/4 sin(3 theta).
proc sampler_fit::harmonics {phases held} {
    check $phases phase
    check $held "held value"
    if {[llength $phases] != [llength $held]} {
        error "sampler_fit: [llength $phases] phases against [llength $held] samples"
    }
    if {[llength $held] < 16} {
        error "sampler_fit: at least 16 samples are needed, got [llength $held]"
    }

    set rows {}
    foreach phase $phases {
        set row 1.0
        foreach order {1 2 3} {
            lappend row [expr {sin($order * $phase)}] [expr {cos($order * $phase)}]
        }
        lappend rows $row
    }
    lassign [math::linearalgebra::leastSquaresSVD $rows $held] offset sin1 cos1 sin2 cos2 sin3 cos3
    set fundamental [expr {hypot($sin1, $cos1)}]
    set swing [expr {0.5 * ([tcl::mathfunc::max {*}$held] - [tcl::mathfunc::min {*}$held])}]
    if {!($swing > 0.0) || $fundamental < 0.5 * $swing} {
        error "sampler_fit: the held samples carry no tone"
    }
    set lead [expr {atan2($cos1, $sin1)}]

    # peaks reached
    set highest -1.0
    set lowest 1.0
    foreach phase $phases {
        set unit [expr {sin($phase + $lead)}]
        set highest [expr {max($highest, $unit)}]
        set lowest [expr {min($lowest, $unit)}]
    }
    if {$highest < 0.99 || $lowest > -0.99} {
        error [format "sampler_fit: the samples reach %.1f%% and %.1f%% of the peak, 99%% is needed on both sides" \
            [expr {100.0 * $highest}] [expr {-100.0 * $lowest}]]
    }

    set result [dict create fundamental $fundamental offset $offset]
    foreach order {2 3} sine [list $sin2 $sin3] cosine [list $cos2 $cos3] {
        set size [expr {hypot($sine, $cosine)}]
        if {!($size > 0.0)} {
            error "sampler_fit: no harmonic $order in the held samples"
        }
        dict set result hd${order}_dbc [expr {20.0 * log10($size / $fundamental)}]
    }
    set angle [expr {2.0 * $lead}]
    dict set result second_in_phase [expr {$sin2 * sin($angle) - $cos2 * cos($angle)}]
    set angle [expr {3.0 * $lead}]
    dict set result third_in_phase [expr {-$sin3 * cos($angle) - $cos3 * sin($angle)}]
    return $result
}

# Terms a2 (1/V) and a3 (1/V^2) of held = u + a2 u^2 + a3 u^3 that give the fitted
# HD2 and HD3 for a tone of the given amplitude at u, signs from the in-phase parts.
proc sampler_fit::terms {harmonics amplitude} {
    foreach name {hd2_dbc hd3_dbc second_in_phase third_in_phase} {
        if {![dict exists $harmonics $name]} {
            error "sampler_fit: the harmonics give no $name"
        }
        check [list [dict get $harmonics $name]] $name
    }
    check [list $amplitude] amplitude
    if {!($amplitude > 0.0)} {
        error "sampler_fit: the amplitude $amplitude is not positive"
    }
    set second [expr {10.0 ** ([dict get $harmonics hd2_dbc] / 20.0)}]
    set third [expr {10.0 ** ([dict get $harmonics hd3_dbc] / 20.0)}]
    if {$third >= 0.1} {
        error "sampler_fit: HD3 of [dict get $harmonics hd3_dbc] dBc is beyond a weak third order term"
    }
    if {[dict get $harmonics second_in_phase] < 0.0} { set second [expr {-$second}] }
    if {[dict get $harmonics third_in_phase] < 0.0} { set third [expr {-$third}] }

    # The third order term adds 3 a3 A^3/4 to the fundamental.
    set harmonic3 [expr {$third * $amplitude / (1.0 - 3.0 * $third)}]
    set fundamental [expr {$amplitude + 3.0 * $harmonic3}]
    set a2 [expr {2.0 * $second * $fundamental / $amplitude ** 2}]
    set a3 [expr {4.0 * $harmonic3 / $amplitude ** 3}]
    return [list $a2 $a3]
}

# HELD DROOP
# Least-squares slope of (late - early) against early, as the loss of a held
# difference of reference volts. A held difference that falls towards zero gives a
# positive loss.
proc sampler_fit::droop {early late reference} {
    check $early "early sample"
    check $late "late sample"
    check [list $reference] reference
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
