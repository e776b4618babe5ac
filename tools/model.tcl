source [file join [file dirname [file normalize [info script]]] linearity.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {vref vcm step0 step1 step2 step3 step4 step5 step6 step7 step8 unit_sigma
        cp_ratio offset comparator_noise capacitance temperature second third droop_rate
        decision_delay noise noise_seed mismatch_seed}
}

# BUILD
# Icarus prints a "sorry" for every ifnone path in the kit models and goes on, so its
# messages are shown only when the image is not written.
proc model::build {work} {
    variable root
    global env
    set cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    file mkdir $work
    set image [file join $work model.vvp]
    file delete $image
    set command [list iverilog -g2012 -gspecify -s model_tb -o $image \
        [file join $root model model_tb.sv] [file join $root model sar_adc_model.sv] \
        [file join $root rtl sar_logic.sv] $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]
    if {[catch {exec {*}$command 2>@1} message] && ![file exists $image]} {
        error "model: compile failed\n$message"
    }
    return $image
}

proc model::plusargs {parameters} {
    variable names
    set arguments {}
    dict for {name value} $parameters {
        if {$name ni $names} {
            error "model: unknown parameter '$name'"
        }
        if {![string is double -strict $value]} {
            error "model: $name is not a number: '$value'"
        }
        lappend arguments +$name=$value
    }
    return $arguments
}

proc model::simulate {image parameters arguments} {
    set command [list vvp -n $image {*}[plusargs $parameters] {*}$arguments]
    if {[catch {exec {*}$command 2>@1} log] || [regexp -line {^(FATAL|ERROR|.*model_tb: )} $log]} {
        error "model: simulation failed\n$log"
    }
    return $log
}

proc model::read_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split [string trim $text] \n]
}

# RUNS
# Transition levels in volts of held difference, one list a draw. With draws 0 the
# measured steps are used without a random draw.
proc model::levels {image parameters draws} {
    set path [file join [file dirname $image] levels.txt]
    file delete $path
    simulate $image $parameters [list +levels=$path +draws=$draws]
    set result {}
    foreach line [read_lines $path] {
        set levels [regexp -all -inline {\S+} $line]
        linearity::check_numbers $levels level
        lappend result $levels
    }
    if {[llength $result] != max($draws, 1)} {
        error "model: [llength $result] draws read, $draws expected"
    }
    return $result
}

# Codes of back-to-back conversions of the given differential inputs
proc model::convert {image parameters inputs {slow 0}} {
    set folder [file dirname $image]
    set input_path [file join $folder inputs.txt]
    set code_path [file join $folder codes.txt]
    file delete $code_path
    linearity::check_numbers $inputs input
    set handle [open $input_path w]
    puts $handle [join $inputs \n]
    close $handle
    simulate $image $parameters [list +inputs=$input_path +codes=$code_path +slow=$slow]
    set codes [read_lines $code_path]
    if {[llength $codes] != [llength $inputs]} {
        error "model: [llength $codes] codes for [llength $inputs] inputs"
    }
    return $codes
}

# Held difference of each input at the sampling instant and hold_ns later, with the
# logic in reset and noise off. One {early late} pair an input.
proc model::held {image parameters inputs hold_ns} {
    set folder [file dirname $image]
    set input_path [file join $folder held_inputs.txt]
    set held_path [file join $folder held.txt]
    file delete $held_path
    linearity::check_numbers $inputs input
    linearity::check_numbers [list $hold_ns] "hold time"
    if {![llength $inputs]} {
        error "model: no input to hold"
    }
    if {$hold_ns < 0} {
        error "model: hold time $hold_ns ns is negative"
    }
    set handle [open $input_path w]
    puts $handle [join $inputs \n]
    close $handle
    simulate $image [dict merge $parameters {noise 0}] [list +held=$held_path +inputs=$input_path +hold=$hold_ns]
    set pairs {}
    foreach line [read_lines $held_path] {
        set pair [regexp -all -inline {\S+} $line]
        if {[llength $pair] != 2} {
            error "model: unreadable held line '$line'"
        }
        linearity::check_numbers $pair "held value"
        lappend pairs $pair
    }
    if {[llength $pairs] != [llength $inputs]} {
        error "model: [llength $pairs] held values for [llength $inputs] inputs"
    }
    return $pairs
}

# Full scale in volts peak to peak and the mid-scale input, from nominal levels
proc model::full_scale {image parameters} {
    set levels [lindex [levels $image $parameters 0] 0]
    set lsb [expr {([lindex $levels end] - [lindex $levels 0]) / 1022.0}]
    return [list [expr {1024.0 * $lsb}] [lindex $levels 511]]
}

# FIGURES
proc model::dnl_figures {image parameters draws limit} {
    lassign [linearity::worst_dnl [lindex [levels $image $parameters 0] 0]] systematic code
    set yield [linearity::yield [levels $image $parameters $draws] $limit]
    return [dict create dnl_yield_pct $yield systematic_dnl_lsb [expr {abs($systematic)}] systematic_code $code]
}

# A coherent tone backoff_db below the model's full scale, about its mid-scale
proc model::tone_figures {image parameters count rate frequency backoff_db} {
    lassign [full_scale $image $parameters] full_scale middle
    set bin [linearity::coherent_bin $count $rate $frequency]
    set amplitude [expr {0.5 * $full_scale * 10 ** (-$backoff_db / 20.0)}]
    set codes [convert $image $parameters [linearity::tone $count $bin $amplitude $middle]]
    return [dict create sndr_db [spectrum::sndr_db $codes] sfdr_db [spectrum::sfdr_db $codes] \
        full_scale_vpp $full_scale tone_hz [expr {double($bin) * $rate / $count}]]
}

# HD2 and HD3 of the sampler alone: a 64-point coherent tone of bin 31 and the
# given differential amplitude, held with noise off
proc model::distortion_figures {image parameters amplitude} {
    set inputs [linearity::tone 64 31 $amplitude 0.0]
    set held [lmap pair [held $image $parameters $inputs 0] {lindex $pair 0}]
    return [dict create model_hd2_dbc [spectrum::harmonic_dbc $held 2] model_hd3_dbc [spectrum::harmonic_dbc $held 3]]
}

# PARAMETER FILE
# One "name value ..." line each, as the model bench writes them. Steps are the
# held-difference steps in volts, group 8 first. Names of the model's own plusargs
# pass through unchanged.
proc model::read_parameters {path} {
    variable names
    if {[catch {open $path r} handle]} {
        error "model: cannot read $path"
    }
    set text [read $handle]
    close $handle
    set entries [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        set values [lrange $fields 1 end]
        linearity::check_numbers $values "[lindex $fields 0] value"
        dict set entries [lindex $fields 0] $values
    }
    set parameters [dict create noise 1]
    dict for {name values} $entries {
        if {$name in $names} {
            dict set parameters $name [lindex $values 0]
        }
    }
    set renames {temperature_c temperature vref_v vref cmp_noise_v comparator_noise
        sampler_a2 second sampler_a3 third unit_sigma unit_sigma}
    foreach {name parameter} $renames {
        if {[dict exists $entries $name]} { dict set parameters $parameter [lindex [dict get $entries $name] 0] }
    }
    if {[dict exists $entries vref_v]} {
        dict set parameters vcm [expr {0.5 * [dict get $parameters vref]}]
    }
    if {[dict exists $entries units] && [dict get $entries units] ne {128 64 32 16 8 4 2 1 1}} {
        error "model: the array holds 128 64 32 16 8 4 2 1 1 units, not [dict get $entries units]"
    }

    # The model scales the steps to 256 units a side and divides by the array plus Cp,
    # so the absolute size of the steps sets cp_ratio.
    if {[dict exists $entries steps_v]} {
        set steps [dict get $entries steps_v]
        if {[llength $steps] != 9} {
            error "model: 9 steps are needed, got [llength $steps]"
        }
        set total [lindex $steps end]
        foreach step [lrange $steps 0 7] group {8 7 6 5 4 3 2 1} {
            if {!($step > 0)} { error "model: step of group $group is not positive" }
            dict set parameters step$group $step
            set total [expr {$total + 0.5 * $step}]
        }
        dict set parameters step0 [lindex $steps end]
        set vref [expr {[dict exists $parameters vref] ? [dict get $parameters vref] : 1.0}]
        dict set parameters cp_ratio [expr {$vref / (2.0 * $total) - 1.0}]
    }
    if {[dict exists $entries side_f]} {
        set ratio [expr {[dict exists $parameters cp_ratio] ? [dict get $parameters cp_ratio] : 0.0}]
        dict set parameters capacitance [expr {[lindex [dict get $entries side_f] 0] / (1.0 + $ratio)}]
    }

    # The bench's offset_v is taken off the held difference and cmp_offset_v is the
    # comparator's, so a transition lies at level + cmp_offset_v - offset_v.
    if {[dict exists $entries offset_v] || [dict exists $entries cmp_offset_v]} {
        set offset 0.0
        if {[dict exists $entries cmp_offset_v]} { set offset [lindex [dict get $entries cmp_offset_v] 0] }
        if {[dict exists $entries offset_v]} { set offset [expr {$offset - [lindex [dict get $entries offset_v] 0]}] }
        dict set parameters offset $offset
    }

    # droop_v is the loss of a 0.95 V held difference over 160 ns, positive when it
    # falls towards zero, as is droop_rate.
    if {[dict exists $entries droop_v]} {
        dict set parameters droop_rate [expr {[lindex [dict get $entries droop_v] 0] / 0.95 / 160e-9}]
    }
    return $parameters
}

# COMMAND LINE
# tclsh tools/model.tcl PARAMETERS WORK [draws] [tone] [distortion]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv path work
    set runs [lrange $argv 2 end]
    if {$work eq "" || [llength [lsearch -all -inline -not -regexp $runs {^(draws|tone|distortion)$}]]} {
        puts stderr "usage: tclsh tools/model.tcl PARAMETERS WORK \[draws\] \[tone\] \[distortion\]"
        exit 2
    }
    if {![llength $runs]} { set runs {draws tone} }
    if {[catch {
        set parameters [model::read_parameters $path]
        set image [model::build $work]
        set figures [dict create]
        if {"draws" in $runs} {
            set figures [model::dnl_figures $image [dict merge $parameters {noise 0}] 500 0.8]
        }
        if {"tone" in $runs} {
            set figures [dict merge $figures [model::tone_figures $image $parameters 4096 5e6 2.42e6 0.5]]
        }
        if {"distortion" in $runs} {
            set figures [dict merge $figures [model::distortion_figures $image $parameters 1.0]]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
