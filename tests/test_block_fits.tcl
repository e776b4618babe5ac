source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools sampler_fit.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools noise.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools spectrum.tcl]

# SAMPLER DISTORTION
# Held samples of a tone of 31 cycles in 64 points, 174.4 degrees apart, with a phase
# lag, an offset and the given second and third order terms. From a zero crossing
# (start 0) the envelope reaches the peak on both sides after 17 samples.
proc tone {a2 a3 count {start 0.0} {amplitude 0.98}} {
    set phases {}
    set held {}
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {2.0 * acos(-1) * 31 * $k / 64.0}]
        set u [expr {$amplitude * sin($phase + $start)}]
        lappend phases [expr {$phase - 0.05}]
        lappend held [expr {0.003 + $u + $a2 * $u * $u + $a3 * $u * $u * $u}]
    }
    return [list $phases $held]
}

# Harmonics of a given size and sign in place of a polynomial
proc harmonic_tone {hd2_dbc hd3_dbc count} {
    set phases {}
    set held {}
    set second [expr {0.9 * 10 ** ($hd2_dbc / 20.0)}]
    set third [expr {0.9 * 10 ** ($hd3_dbc / 20.0)}]
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {2.0 * acos(-1) * 31 * $k / 64.0 - 0.7}]
        lappend phases $phase
        set theta [expr {$phase + 0.4}]
        lappend held [expr {0.9 * sin($theta) - $second * cos(2 * $theta) - $third * sin(3 * $theta)}]
    }
    return [list $phases $held]
}

# HD2 = a2 A/2 and HD3 = a3 A^2/4 over 1 + 3 a3 A^2/4 at A = 0.98
proc expected_dbc {a2 a3} {
    set fundamental [expr {1.0 + 0.75 * $a3 * 0.98 ** 2}]
    return [list [expr {20 * log10(abs($a2) * 0.98 / 2 / $fundamental)}] \
        [expr {20 * log10(abs($a3) * 0.98 ** 2 / 4 / $fundamental)}]]
}

foreach {a2 a3} {2e-4 -5e-4 -2e-4 5e-4 3e-3 1e-3} {
    lassign [tone $a2 $a3 25 0.69] phases held
    set fit [sampler_fit::harmonics $phases $held]
    lassign [expected_dbc $a2 $a3] hd2 hd3
    check "HD2 of a2 $a2, a3 $a3" {abs([dict get $fit hd2_dbc] - $hd2) < 0.01}
    check "HD3 of a2 $a2, a3 $a3" {abs([dict get $fit hd3_dbc] - $hd3) < 0.01}
    check "fundamental of a2 $a2, a3 $a3" {abs([dict get $fit fundamental] - 0.98 * (1 + 0.75 * $a3 * 0.98 ** 2)) < 1e-9}
    lassign [sampler_fit::terms $fit 0.98] fitted_a2 fitted_a3
    check "a2 $a2 back with its sign" {abs($fitted_a2 / $a2 - 1.0) < 1e-6}
    check "a3 $a3 back with its sign" {abs($fitted_a3 / $a3 - 1.0) < 1e-6}
}

lassign [harmonic_tone -70.0 -76.0 20] phases held
set fit [sampler_fit::harmonics $phases $held]
check "HD2 of -70 dBc" {abs([dict get $fit hd2_dbc] + 70.0) < 0.01}
check "HD3 of -76 dBc" {abs([dict get $fit hd3_dbc] + 76.0) < 0.01}
check "harmonics in phase with positive terms" {[dict get $fit second_in_phase] > 0 && [dict get $fit third_in_phase] > 0}
lassign [sampler_fit::terms $fit 0.9] a2 a3
check "positive a2 of HD2 -70 dBc" {abs($a2 - 2 * 10 ** (-70 / 20.0) / 0.9 * (1 + 3 * $a3 * 0.9 ** 2 / 4)) < 1e-12}
check "positive a3 of HD3 -76 dBc" {abs($a3 * 0.9 ** 2 / 4 / (1 + 3 * $a3 * 0.9 ** 2 / 4) - 10 ** (-76 / 20.0)) < 1e-12}
lassign [harmonic_tone -76.0 -70.0 20] phases held
set fit [sampler_fit::harmonics $phases $held]
check "HD2 and HD3 swapped" {abs([dict get $fit hd2_dbc] + 76.0) < 0.01 && abs([dict get $fit hd3_dbc] + 70.0) < 0.01}

# Sixteen samples from a zero crossing reach the peak on one side only.
lassign [tone 2e-4 -5e-4 17] phases held
check "17 samples from a zero crossing" {![catch {sampler_fit::harmonics $phases $held}]}
lassign [tone 2e-4 -5e-4 16] phases held
raises "16 samples from a zero crossing" {sampler_fit::harmonics $phases $held}
lassign [tone 2e-4 -5e-4 20 0.69] phases held
raises "20 samples that reach 92% of the peak" {sampler_fit::harmonics $phases $held}
lassign [tone 2e-4 -5e-4 25 0.69] phases held
raises "too few samples" {sampler_fit::harmonics [lrange $phases 0 14] [lrange $held 0 14]}
raises "unequal lists" {sampler_fit::harmonics [lrange $phases 0 19] [lrange $held 0 18]}
raises "garbled sample" {sampler_fit::harmonics $phases [lreplace $held 3 3 1.2.3]}
raises "garbled phase" {sampler_fit::harmonics [lreplace $phases 3 3 nan] $held}
raises "no tone" {sampler_fit::harmonics $phases [lrepeat 25 0.1]}
raises "terms without HD3" {sampler_fit::terms {hd2_dbc -70 second_in_phase 1 third_in_phase 1} 1.0}
raises "terms at no amplitude" {sampler_fit::terms [sampler_fit::harmonics $phases $held] 0}

# TRANSISTOR RECORD
# The sampler bench's 64-point tone at ss_cold. The model bench fits samples 0 to 24
# of the same tone, which must give the HD3 of the whole record.
set handle [open [file join [file dirname [file normalize [info script]]] cases sampler_tone_ss_cold.txt]]
set record {}
foreach line [split [string trim [read $handle]] \n] {
    if {[string index $line 0] ne "#"} { lappend record [lindex $line 1] }
}
close $handle
set phases {}
for {set k 0} {$k < 64} {incr k} { lappend phases [expr {2.0 * acos(-1) * 31 * $k / 64.0}] }
set fit [sampler_fit::harmonics [lrange $phases 0 24] [lrange $record 0 24]]
set whole [spectrum::harmonic_dbc $record 3]
puts [format "      ss_cold record: HD3 %.2f dBc from 25 samples, %.2f dBc from 64" [dict get $fit hd3_dbc] $whole]
check "25 samples give the record's HD3" {abs([dict get $fit hd3_dbc] - $whole) < 0.3}
check "third order term compresses" {[dict get $fit third_in_phase] < 0}
raises "the first 16 samples stop short of the peaks" {sampler_fit::harmonics [lrange $phases 0 15] [lrange $record 0 15]}

# HELD DROOP
# Every held value loses 0.1% of itself: 0.95 mV at 0.95 V.
set early {0.9 -0.5 0.2 -0.8}
set late [lmap x $early {expr {$x * 0.999}}]
check "droop at the reference" {abs([sampler_fit::droop $early $late 0.95] - 0.95e-3) < 1e-9}
set late [lmap x $early {expr {$x * 1.001}}]
check "growth reads negative" {abs([sampler_fit::droop $early $late 0.95] + 0.95e-3) < 1e-9}
check "droop scales with the reference" {abs([sampler_fit::droop $early [lmap x $early {expr {$x * 0.998}}] 0.5] - 1e-3) < 1e-9}
raises "droop needs equal lists" {sampler_fit::droop {0.1 0.2} {0.1}}
raises "droop of all-zero samples" {sampler_fit::droop {0 0} {0 0}}
raises "garbled late sample" {sampler_fit::droop {0.1 0.2} {0.1 0.2V}}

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
