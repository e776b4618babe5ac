package require Tcl 8.6
package require math::fourier

namespace eval spectrum {
    namespace export check bin_powers sfdr_db sndr_db harmonic_bin harmonic_dbc
}

# INPUT CHECKS
proc spectrum::check {samples} {
    set count [llength $samples]
    if {$count < 8} {
        error "spectrum: need at least 8 samples, got $count"
    }
    if {$count & ($count - 1)} {
        error "spectrum: sample count $count is not a power of 2"
    }
    foreach value $samples {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "spectrum: sample '$value' is not a finite number"
        }
    }
    if {[tcl::mathfunc::max {*}$samples] == [tcl::mathfunc::min {*}$samples]} {
        error "spectrum: every sample has the same value"
    }
    return $count
}

# One-sided power of bins 1 to N/2, DC removed. Bins below Nyquist are
# doubled because each stands for its mirror image as well.
proc spectrum::bin_powers {samples} {
    set count [check $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set centred {}
    foreach value $samples {
        lappend centred [expr {$value - $mean}]
    }

    set bins [math::fourier::dft $centred]
    set half [expr {$count / 2}]
    set powers {}
    for {set k 1} {$k <= $half} {incr k} {
        lassign [lindex $bins $k] re im
        set power [expr {($re * $re + $im * $im) / double($count * $count)}]
        if {$k < $half} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

proc spectrum::signal_bin {powers} {
    set best 0
    for {set i 1} {$i < [llength $powers]} {incr i} {
        if {[lindex $powers $i] > [lindex $powers $best]} {
            set best $i
        }
    }
    return $best
}

# SFDR AND SNDR
proc spectrum::sfdr_db {samples} {
    set powers [bin_powers $samples]
    set signal [signal_bin $powers]
    set spur 0.0
    foreach power [lreplace $powers $signal $signal] {
        if {$power > $spur} {
            set spur $power
        }
    }
    if {$spur <= 0.0} {
        error "spectrum: no spur above zero, SFDR is unbounded"
    }
    return [expr {10.0 * log10([lindex $powers $signal] / $spur)}]
}

proc spectrum::sndr_db {samples} {
    set powers [bin_powers $samples]
    set signal [signal_bin $powers]
    set rest [tcl::mathop::+ 0.0 {*}[lreplace $powers $signal $signal]]
    if {$rest <= 0.0} {
        error "spectrum: no noise or distortion, SNDR is unbounded"
    }
    return [expr {10.0 * log10([lindex $powers $signal] / $rest)}]
}

# HARMONICS
# Bin of harmonic order of a tone in signal_bin, folded into bins 1 to count/2
proc spectrum::harmonic_bin {count signal_bin order} {
    foreach value [list $count $signal_bin $order] {
        if {![string is integer -strict $value]} {
            error "spectrum: '$value' is not an integer"
        }
    }
    if {$order < 2} {
        error "spectrum: harmonic order $order is below 2"
    }
    if {$signal_bin < 1 || $signal_bin >= $count / 2} {
        error "spectrum: signal bin $signal_bin lies outside 1 to [expr {$count / 2 - 1}]"
    }
    set bin [expr {($order * $signal_bin) % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    if {$bin == 0 || $bin == $signal_bin} {
        error "spectrum: harmonic $order of bin $signal_bin folds onto [expr {$bin ? "the signal" : "DC"}]"
    }
    return $bin
}

# Power of a harmonic over that of the tone, in dBc
proc spectrum::harmonic_dbc {samples order} {
    set powers [bin_powers $samples]
    set signal [signal_bin $powers]
    set bin [harmonic_bin [llength $samples] [expr {$signal + 1}] $order]
    set power [lindex $powers [expr {$bin - 1}]]
    if {$power <= 0.0} {
        error "spectrum: no power in bin $bin of harmonic $order"
    }
    return [expr {10.0 * log10($power / [lindex $powers $signal])}]
}

package provide spectrum 1.0
