source [file join [file dirname [info script]] .. tools model.tcl]
source [file join [file dirname [info script]] .. tools weights.tcl]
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

# FIT TO A BLOCK RUN
set cp 0.0231
set vos -0.0047
set low [expr {$vos + (15 - 512) * $lsb / (1 + $cp)}]
set high [expr {$vos + (1009 - 512) * $lsb / (1 + $cp)}]
set fitted [model::fit $image $quiet $low 15 $high 1009]
check "fit finds Cp" {abs([dict get $fitted cp_ratio] - $cp) < 1e-9}
check "fit finds the offset, sign kept" {abs([dict get $fitted offset] - $vos) < 1e-9}
lassign [model::full_scale $image $fitted] full_scale middle
check "full scale 2.0 / (1 + Cp)" {abs($full_scale - 2.0 / (1 + $cp)) < 1e-9}
check "mid-scale at the offset" {abs($middle - $vos) < 1e-9}
set distorted [dict merge $quiet {third -0.002}]
set fitted [model::fit $image $distorted $low 15 $high 1009]
check "fit takes the edges through the distortion" {abs([dict get $fitted offset] - $vos) > 1e-6}
set codes [model::convert $image $fitted [list [expr {$low + 1e-6}] [expr {$low - 1e-6}] [expr {$high + 1e-6}] [expr {$high - 1e-6}]]]
check "fitted model steps at both edges" {$codes eq {15 14 1009 1008}}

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
    "offset_v 0.0012" "cmp_offset_v 0.0005" "side_f 1.7e-12" "droop_v -2e-4" "sampler_a2 1e-4"]]
set parameters [dict merge [model::read_parameters $path] {noise 0}]
set levels [lindex [model::levels $image $parameters 0] 0]
set largest 0.0
foreach level $levels expected [weights::transitions $steps_v] {
    set largest [expr {max($largest, abs($level - ($expected + 0.0005 - 0.0012)))}]
}
check "levels from volt steps as in the weights tool, offsets applied" {$largest < 1e-12}
check "capacitance without Cp" {abs([dict get $parameters capacitance] * (1 + [dict get $parameters cp_ratio]) - 1.7e-12) < 1e-24}
check "droop read as a loss" {abs([dict get $parameters droop_rate] - 2e-4 / 0.95 / 160e-9) < 1e-6}
check "distortion passed on" {[dict get $parameters second] == 1e-4}
set path [parameter_file ideal.txt [list "vref_v 1.0" "steps_v 0.5 0.25 0.125 0.0625 0.03125 0.015625 0.0078125 0.00390625 0.001953125"]]
check "ideal volt steps give no Cp" {abs([dict get [model::read_parameters $path] cp_ratio]) < 1e-12}
raises "missing parameter file" { model::read_parameters [file join [file dirname $image] none.txt] }
raises "garbled parameter value" { model::read_parameters [parameter_file garbled.txt {"vref_v 1.0x"}] }
raises "eight steps" { model::read_parameters [parameter_file short.txt {"steps_v 0.5 0.25 0.125 0.0625 0.03125 0.015625 0.0078125 0.00390625"}] }
raises "other unit counts" { model::read_parameters [parameter_file units.txt {"units 128 64 32 16 8 4 2 2 1"}] }

# BAD INPUT
raises "unknown parameter" { model::convert $image {gain 1.0} {0.0} }
raises "garbled parameter" { model::convert $image {offset 0.1x} {0.0} }
raises "step that is not positive" { model::convert $image {step8 -256} {0.0} }
raises "garbled input" { model::convert $image $quiet {0.0 0.1x} }
raises "no input" { model::convert $image $quiet {} }
raises "edges out of order" { model::fit $image $quiet $high 15 $low 1009 }

if {$failures} {
    puts "model tests: $failures failed"
    exit 1
}
puts "model tests: all passed"
