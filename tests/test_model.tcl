source [file join [file dirname [info script]] .. tools model.tcl]
source [file join [file dirname [info script]] .. tools weights.tcl]
source [file join [file dirname [info script]] .. tools sampler_fit.tcl]
source [file join [file dirname [info script]] harness.tcl]

set image [model::build [file join $model::root build model test]]
set lsb [expr {2.0 / 1024}]
set quiet [dict create noise 0]

proc centres {codes {gain 1.0} {offset 0.0}} {
    global lsb
    set inputs {}
    foreach code $codes { lappend inputs [expr {(($code - 511.5) * $lsb + $offset) * $gain}] }
    return $inputs
}

# TRANSITION LEVELS
set levels [lindex [model::levels $image $quiet 0] 0]
set largest 0.0
foreach level $levels ideal [weights::transitions {256 128 64 32 16 8 4 2 1}] {
    set largest [expr {max($largest, abs($level - $ideal * $lsb))}]
}
check "ideal levels at (code - 512) LSB" {$largest < 1e-12}

set heavy [dict merge $quiet {step8 256.5}]
lassign [linearity::worst_dnl [lindex [model::levels $image $heavy 0] 0]] worst code
lassign [weights::worst_dnl {256.5 128 64 32 16 8 4 2 1}] expected expected_code
check "measured C8 step as in the weights tool" {$code == $expected_code && abs($worst - $expected) < 1e-6}
set light [dict merge $quiet {step0 0.7}]
lassign [linearity::worst_dnl [lindex [model::levels $image $light 0] 0]] worst code
lassign [weights::worst_dnl {256 128 64 32 16 8 4 2 0.7}] expected expected_code
check "measured C0 step as in the weights tool" {abs($worst - $expected) < 1e-6}

# The mid-code DNL sigma of 0.5% units is 0.113 LSB: C8 and the other groups each
# hold 128 units a side.
set draws [model::levels $image [dict merge $quiet {mismatch_seed 11}] 200]
set sum 0.0
set squares 0.0
foreach draw $draws {
    set value [lindex [linearity::dnl $draw] 510]
    set sum [expr {$sum + $value}]
    set squares [expr {$squares + $value ** 2}]
}
set sigma [expr {sqrt($squares / 200 - ($sum / 200) ** 2)}]
puts [format "      mid-code DNL sigma over 200 draws %.4f LSB" $sigma]
check "mid-code DNL sigma near 0.113 LSB" {abs($sigma - 0.113) < 0.015}
set again [model::levels $image [dict merge $quiet {mismatch_seed 11}] 2]
check "draws repeat with their seed" {[lindex $again 1] eq [lindex $draws 1]}

# CONVERSIONS
set codes {0 1 2 255 256 511 512 513 767 768 1021 1022 1023}
check "code centres read as aimed" {[model::convert $image $quiet [centres $codes]] eq $codes}
check "and in slow mode" {[model::convert $image $quiet [centres $codes] 1] eq $codes}
check "over-range inputs clip" {[model::convert $image $quiet {1.3 -1.3 1.0 -1.0}] eq {1023 0 1023 0}}
set parasitic [dict merge $quiet {cp_ratio 0.025}]
check "Cp of 2.5% shrinks the DAC" {[model::convert $image $parasitic [centres $codes [expr {1 / 1.025}]]] eq $codes}
check "Cp moves codes away from mid-scale" {[model::convert $image $parasitic [centres {100 900}]] eq {90 910}}
set offset [dict merge $quiet [list offset [expr {3 * $lsb}]]]
check "positive offset reads low" {[model::convert $image $offset [centres {100 512 900}]] eq {97 509 897}}
set droop [dict merge $quiet {droop_rate 3e3}]
check "droop pulls slow codes to mid-scale" {[model::convert $image $droop [centres {12 1011}] 1] eq {13 1010}}

# FULL SCALE
set cp 0.0231
set vos -0.0047
lassign [model::full_scale $image [dict merge $quiet [list cp_ratio $cp offset $vos]]] full_scale middle
check "full scale 2.0 / (1 + Cp)" {abs($full_scale - 2.0 / (1 + $cp)) < 1e-9}
check "mid-scale at the offset" {abs($middle - $vos) < 1e-9}

# TONE
set tone [model::tone_figures $image $quiet 4096 5e6 2.42e6 0.5]
set ideal_sndr [expr {6.02 * 10 + 1.76 - 0.5}]
puts [format "      quiet tone: SNDR %.2f dB, SFDR %.2f dB" [dict get $tone sndr_db] [dict get $tone sfdr_db]]
check "quantisation alone gives 61.5 dB" {abs([dict get $tone sndr_db] - $ideal_sndr) < 0.5}
set noisy [model::tone_figures $image {noise 1 comparator_noise 500e-6} 4096 5e6 2.42e6 0.5]
puts [format "      500 uV comparator noise: SNDR %.2f dB" [dict get $noisy sndr_db]]
check "500 uV of noise costs about 2.6 dB" {abs([dict get $noisy sndr_db] - 58.9) < 0.5}
# kT/C of a 16 fF array is 715 uV rms differential at 27 C, beside 564 uV of quantisation.
set sampled [model::tone_figures $image {noise 1 capacitance 1.62e-14} 4096 5e6 2.42e6 0.5]
puts [format "      kT/C of a 16 fF array: SNDR %.2f dB" [dict get $sampled sndr_db]]
check "kT/C of 16 fF costs 4.2 dB" {abs([dict get $sampled sndr_db] - 57.3) < 0.4}
set bent [model::tone_figures $image {noise 0 second 0.001} 4096 5e6 2.42e6 0.5]
check "second order of 1e-3 limits SFDR near 66 dB" {abs([dict get $bent sfdr_db] - 66.0) < 1.5}

# PARAMETER FILE
proc parameter_file {name lines} {
    global image
    set path [file join [file dirname $image] $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
set steps_v {0.47 0.24 0.121 0.0605 0.0302 0.0151 0.0076 0.0038 0.0019}
set path [parameter_file bench.txt [list "vref_v 1.0" "steps_v $steps_v" "units 128 64 32 16 8 4 2 1 1" \
    "offset_v 0.0012" "cmp_offset_v 0.0005" "side_f 1.7e-12" "droop_v 2e-4" "sampler_a2 1e-4"]]
set parameters [dict merge [model::read_parameters $path] {noise 0}]
set levels [lindex [model::levels $image $parameters 0] 0]
set largest 0.0
foreach level $levels expected [weights::transitions $steps_v] {
    set largest [expr {max($largest, abs($level - ($expected + 0.0005 - 0.0012)))}]
}
check "levels from volt steps as in the weights tool, offsets applied" {$largest < 1e-12}
check "capacitance without Cp" {abs([dict get $parameters capacitance] * (1 + [dict get $parameters cp_ratio]) - 1.7e-12) < 1e-24}
check "Cp of the volt steps" {abs([dict get $parameters cp_ratio] - (1.0 / (2 * (0.0019 + [tcl::mathop::+ {*}[lrange $steps_v 0 7]] / 2)) - 1)) < 1e-12}
check "droop read as a loss" {abs([dict get $parameters droop_rate] - 2e-4 / 0.95 / 160e-9) < 1e-6}
check "distortion passed on" {[dict get $parameters second] == 1e-4}
set path [parameter_file ideal.txt [list "vref_v 1.0" "steps_v 0.5 0.25 0.125 0.0625 0.03125 0.015625 0.0078125 0.00390625 0.001953125"]]
check "ideal volt steps give no Cp" {abs([dict get [model::read_parameters $path] cp_ratio]) < 1e-12}
raises "missing parameter file" { model::read_parameters [file join [file dirname $image] none.txt] }
raises "garbled parameter value" { model::read_parameters [parameter_file garbled.txt {"vref_v 1.0x"}] }
raises "eight steps" { model::read_parameters [parameter_file short.txt {"steps_v 0.5 0.25 0.125 0.0625 0.03125 0.015625 0.0078125 0.00390625"}] }
raises "other unit counts" { model::read_parameters [parameter_file units.txt {"units 128 64 32 16 8 4 2 2 1"}] }

# HELD DIFFERENCE
set pairs [model::held $image {second 2e-3 third -1e-3} {0.5 -0.25 0.0} 160]
set expected {}
foreach x {0.5 -0.25 0.0} { lappend expected [expr {$x + 2e-3 * $x ** 2 - 1e-3 * $x ** 3}] }
check "held through the distortion" {abs([lindex $pairs 0 0] - [lindex $expected 0]) < 1e-12 && abs([lindex $pairs 1 0] - [lindex $expected 1]) < 1e-12 && [lindex $pairs 2 0] == 0.0}
check "held kept without droop" {[lindex $pairs 0 1] == [lindex $pairs 0 0] && [lindex $pairs 1 1] == [lindex $pairs 1 0]}
check "held with noise asked off" {[model::held $image {noise 1 capacitance 1e-15} {0.5} 0] eq [model::held $image {} {0.5} 0]}

# DROOP, RECORD TO MODEL
# Early and late samples of a held tone whose difference falls by 0.2% over 160 ns,
# as the model bench records them, must make the model's held difference fall as much.
set early {0.6255 -0.5461 0.4615 -0.3724 0.2797 -0.1843 0.0872 0.0108 -0.1087 0.2056 -0.3004 0.3924}
foreach {name factor} {falling 0.998 growing 1.001} {
    set late [lmap x $early {expr {$x * $factor}}]
    set droop_v [sampler_fit::droop $early $late 0.95]
    set path [parameter_file droop_$name.txt [list "vref_v 1.0" "steps_v $steps_v" "droop_v $droop_v"]]
    set pairs [model::held $image [model::read_parameters $path] [concat $early 0.95] 160]
    set worst 0.0
    foreach pair [lrange $pairs 0 end-1] x $early {
        lassign $pair held_early held_late
        set worst [expr {max($worst, abs(($held_late - $held_early) - ($factor - 1.0) * $x))}]
    }
    check "$name record: model held moves as recorded" {$worst < 1e-9}
    lassign [lindex $pairs end] held_early held_late
    check "$name record: loss at 0.95 V is droop_v" {abs(($held_early - $held_late) - $droop_v) < 1e-12}
}
check "falling record reads as a positive droop_v" {[sampler_fit::droop $early [lmap x $early {expr {$x * 0.998}}] 0.95] > 0}

# DISTORTION, RECORD TO MODEL
# A held record with known HD2 and HD3 goes through the harmonic fit, the terms and
# the parameter file. The model's own held tone must show the same HD2 and HD3, in
# the same phase.
proc held_record {hd2_dbc sign2 hd3_dbc sign3} {
    set phases {}
    set held {}
    set second [expr {$sign2 * 10 ** ($hd2_dbc / 20.0)}]
    set third [expr {$sign3 * 10 ** ($hd3_dbc / 20.0)}]
    for {set k 0} {$k < 25} {incr k} {
        set phase [expr {2.0 * acos(-1) * 31 * $k / 64.0}]
        set theta [expr {$phase + 0.69}]
        lappend phases $phase
        lappend held [expr {0.002 + 0.99 * (sin($theta) - $second * cos(2 * $theta) - $third * sin(3 * $theta))}]
    }
    return [list $phases $held]
}
set model_phases {}
for {set n 0} {$n < 64} {incr n} { lappend model_phases [expr {2.0 * acos(-1) * 31 * $n / 64.0}] }
foreach {hd2 sign2 hd3 sign3} {-72.0 1 -76.0 1 -72.0 -1 -81.0 1 -79.0 1 -76.0 -1} {
    set label "HD2 $hd2 dBc ($sign2), HD3 $hd3 dBc ($sign3)"
    lassign [held_record $hd2 $sign2 $hd3 $sign3] phases held
    lassign [sampler_fit::terms [sampler_fit::harmonics $phases $held] 1.0] a2 a3
    set path [parameter_file distortion.txt [list "vref_v 1.0" "steps_v $steps_v" "sampler_a2 $a2" "sampler_a3 $a3"]]
    set parameters [model::read_parameters $path]
    set figures [model::distortion_figures $image $parameters 1.0]
    check "$label: model HD2" {abs([dict get $figures model_hd2_dbc] - $hd2) < 0.01}
    check "$label: model HD3" {abs([dict get $figures model_hd3_dbc] - $hd3) < 0.01}
    set model_held [lmap pair [model::held $image $parameters [linearity::tone 64 31 1.0 0.0] 0] {lindex $pair 0}]
    set model_fit [sampler_fit::harmonics $model_phases $model_held]
    check "$label: model harmonics in phase" {[dict get $model_fit second_in_phase] * $sign2 > 0 && [dict get $model_fit third_in_phase] * $sign3 > 0}
}

# BAD INPUT
raises "unknown parameter" { model::convert $image {gain 1.0} {0.0} }
raises "garbled parameter" { model::convert $image {offset 0.1x} {0.0} }
raises "step that is not positive" { model::convert $image {step8 -256} {0.0} }
raises "garbled input" { model::convert $image $quiet {0.0 0.1x} }
raises "no input" { model::convert $image $quiet {} }
raises "garbled held input" { model::held $image $quiet {0.1 0.2x} 160 }
raises "no held input" { model::held $image $quiet {} 160 }
raises "negative hold" { model::held $image $quiet {0.1} -1 }

if {$failures} {
    puts "model tests: $failures failed"
    exit 1
}
puts "model tests: all passed"
