source [file join [file dirname [info script]] .. tools model.tcl]
source [file join [file dirname [info script]] harness.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set directory [file join $root build model agreement]
file mkdir $directory
source [file join $root benches block_run.tcl]

set image [model::build $directory]

# RECORDED CASE
# Parameters and codes of one DC bench run on transistors: the model must agree with
# it, and must stop agreeing when a parameter that the run measured is spoiled.
proc read_case {name} {
    global root
    set handle [open [file join $root tests cases $name] r]
    set lines [split [read $handle] "\n"]
    close $handle
    set inputs {}
    set codes {}
    set kept {}
    set mode ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            "" - "#" {}
            mode { set mode [lindex $fields 1] }
            conversion {
                lappend inputs [lindex $fields 1]
                lappend codes [lindex $fields 2]
            }
            default { lappend kept $fields }
        }
    }
    if {$mode ni {fast slow} || ![llength $inputs]} {
        error "$name holds no mode or no conversion"
    }
    return [list $kept [expr {$mode eq "slow"}] $inputs $codes]
}

# Model parameters from the recorded lines, with the C8 step in volts scaled by
# factor and the other steps left as measured
proc parameters {lines {factor 1.0}} {
    global directory
    set path [file join $directory case_params.txt]
    set handle [open $path w]
    foreach fields $lines {
        if {[lindex $fields 0] eq "steps_v"} {
            lset fields 1 [expr {$factor * [lindex $fields 1]}]
        }
        puts $handle [join $fields]
    }
    close $handle
    return [dict merge [model::read_parameters $path] {noise 0}]
}

proc agreement {parameters slow inputs codes} {
    global image
    set model_codes [model::convert $image $parameters $inputs $slow]
    return [lindex [linearity::code_error $model_codes $codes] 0]
}

foreach case {agreement_fast_tt.txt} {
    lassign [read_case $case] lines slow inputs codes
    set figure [agreement [parameters $lines] $slow $inputs $codes]
    puts "      $case: model against transistors $figure LSB"
    check "$case: model agrees within 1 LSB" {$figure <= 1}

    foreach factor {1.01 0.99} {
        set figure [agreement [parameters $lines $factor] $slow $inputs $codes]
        puts "      $case: C8 step times $factor, $figure LSB"
        check "$case: C8 step times $factor fails the agreement" {$figure > 1}
    }

    set bare [dict replace [parameters $lines] cp_ratio 0.0]
    set figure [agreement $bare $slow $inputs $codes]
    puts "      $case: Cp left out, $figure LSB"
    check "$case: Cp left out fails the agreement" {$figure > 1}
}

# HELD LOSS
check "loss towards zero reads positive" {abs([held_loss -0.05 -0.20] - 1.5e-4) < 1e-12}
check "growth reads negative" {abs([held_loss -0.20 -0.05] + 1.5e-4) < 1e-12}
raises "garbled reading" { held_loss 0.1x 0.2 }

# STEPS FILE
proc steps_file {name count value} {
    global directory
    set path [file join $directory $name]
    set handle [open $path w]
    for {set k 0} {$k < $count} {incr k} { puts $handle "$k $value" }
    close $handle
    return $path
}
check "nine steps read in order" {[dac_steps [steps_file steps.txt 9 0.25]] eq [lrepeat 9 0.25]}

# BAD INPUT
raises "missing case" { read_case none.txt }
raises "steps file with eight steps" { dac_steps [steps_file short_steps.txt 8 0.1] }
raises "garbled steps file" { dac_steps [steps_file garbled_steps.txt 9 0.1x] }
raises "missing steps file" { dac_steps [file join $directory none.txt] }

if {$failures} {
    puts "agreement tests: $failures failed"
    exit 1
}
puts "agreement tests: all passed"
