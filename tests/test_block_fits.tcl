source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools sampler_fit.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools noise.tcl]

# SAMPLER DISTORTION
# Samples of a 1 V tone, 31 cycles in 64 points, held with a phase lag and the
# given second and third order terms.
proc tone {a2 a3 count} {
    set phases {}
    set held {}
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {2.0 * acos(-1) * 31 * $k / 64.0}]
        set u [expr {0.98 * sin($phase - 0.05)}]
        lappend phases $phase
        lappend held [expr {0.003 + $u + $a2 * $u * $u + $a3 * $u * $u * $u}]
    }
    return [list $phases $held]
}

lassign [tone 2e-4 -5e-4 16] phases held
lassign [sampler_fit::fit $phases $held] a2 a3 amplitude
check "a2 recovered" {abs($a2 - 2e-4) < 1e-6}
check "a3 recovered" {abs($a3 + 5e-4) < 1e-6}
check "amplitude recovered" {abs($amplitude - 0.98) < 1e-6}

lassign [tone -2e-4 5e-4 16] phases held
lassign [sampler_fit::fit $phases $held] a2 a3 amplitude
check "a2 sign follows" {abs($a2 + 2e-4) < 1e-6}
check "a3 sign follows" {abs($a3 - 5e-4) < 1e-6}

lassign [tone 0.0 0.0 16] phases held
lassign [sampler_fit::fit $phases $held] a2 a3 amplitude
check "linear hold fits no distortion" {abs($a2) < 1e-9 && abs($a3) < 1e-9}

raises "too few samples" {sampler_fit::fit {0 1 2} {0 1 0}}
raises "unequal lists" {sampler_fit::fit [lrange $phases 0 9] [lrange $held 0 8]}
raises "garbled sample" {sampler_fit::fit $phases [lreplace $held 3 3 1.2.3]}

# HELD DROOP
# Every held value loses 0.1% of itself: 0.95 mV at 0.95 V.
set early {0.9 -0.5 0.2 -0.8}
set late [lmap x $early {expr {$x * 0.999}}]
check "droop at the reference" {abs([sampler_fit::droop $early $late 0.95] - 0.95e-3) < 1e-9}
set late [lmap x $early {expr {$x * 1.001}}]
check "growth reads negative" {abs([sampler_fit::droop $early $late 0.95] + 0.95e-3) < 1e-9}
raises "droop needs equal lists" {sampler_fit::droop {0.1 0.2} {0.1}}
raises "droop of all-zero samples" {sampler_fit::droop {0 0} {0 0}}

# COMPARATOR NOISE
# A white density S over a band far above 1/T integrates to S / 2T.
set frequencies {}
set densities {}
for {set k 0} {$k <= 20000} {incr k} {
    lappend frequencies [expr {$k * 1e7}]
    lappend densities 20e-9
}
set sigma [noise::integrated_sigma $frequencies $densities 1e-9]
set expected [expr {sqrt(400e-18 / 2e-9)}]
check "white noise gives S/2T" {abs($sigma / $expected - 1.0) < 0.01}
set sigma_long [noise::integrated_sigma $frequencies $densities 4e-9]
check "four times the time halves sigma" {abs($sigma / $sigma_long - 2.0) < 0.02}
raises "falling frequencies" {noise::integrated_sigma {2 1} {1e-9 1e-9} 1e-9}
raises "garbled density" {noise::integrated_sigma {1 2} {1e-9 abc} 1e-9}
raises "no integration time" {noise::integrated_sigma {1 2} {1e-9 1e-9} 0}

exit [expr {$failures > 0}]
