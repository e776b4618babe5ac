#!/usr/bin/env tclsh
# usage: tclsh tools/model_curves.tcl PARAMETERS OUTDIR

source [file join [file dirname [file normalize [info script]]] model.tcl]

lassign $argv path folder
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/model_curves.tcl PARAMETERS OUTDIR"
    exit 2
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# A file without the measured steps would leave the model at its ideal ones.
proc measured_parameters {path} {
    set parameters [model::read_parameters $path]
    foreach name {vref step0 step1 step2 step3 step4 step5 step6 step7 step8 cp_ratio} {
        if {![dict exists $parameters $name]} {
            error "model_curves: $path gives no $name"
        }
    }
    return $parameters
}

# DNL AND INL
# The INL of a code is that of its lower transition, against the line through the
# transitions of codes 1 and 1023, as linearity::dnl takes its LSB.
proc linearity_lines {image parameters} {
    set levels [lindex [model::levels $image [dict merge $parameters {noise 0}] 0] 0]
    set edges [linearity::edges $levels]
    set lsb [expr {([lindex $edges end] - [lindex $edges 0]) / 1022.0}]
    set lines [list "# code dnl_lsb inl_lsb"]
    set code 1
    foreach dnl [linearity::dnl $levels] {
        set inl [expr {([lindex $edges [expr {$code - 1}]] - [lindex $edges 0]) / $lsb - ($code - 1)}]
        lappend lines [format "%d %.5f %.5f" $code $dnl $inl]
        incr code
    }
    return $lines
}

# TONE SPECTRUM
# The tone of model::tone_figures, with the codes kept. Full scale is a sine of
# 512 codes amplitude.
proc spectrum_lines {image parameters count rate frequency backoff_db} {
    lassign [model::full_scale $image $parameters] full_scale middle
    set bin [linearity::coherent_bin $count $rate $frequency]
    set amplitude [expr {0.5 * $full_scale * 10 ** (-$backoff_db / 20.0)}]
    set codes [model::convert $image $parameters [linearity::tone $count $bin $amplitude $middle]]
    set sndr [spectrum::sndr_db $codes]
    set sfdr [spectrum::sfdr_db $codes]
    set tone_hz [expr {double($bin) * $rate / $count}]
    set full_power [expr {512.0 ** 2 / 2.0}]
    set lines [list [format "# sndr_db = %.2f sfdr_db = %.2f tone_hz = %.1f" $sndr $sfdr $tone_hz]]
    lappend lines "# frequency_hz power_dbfs"
    set k 1
    foreach power [spectrum::bin_powers $codes] {
        if {$power > 0.0} {
            set dbfs [format %.3f [expr {10.0 * log10($power / $full_power)}]]
        } else {
            set dbfs -inf
        }
        lappend lines [format "%.1f %s" [expr {double($k) * $rate / $count}] $dbfs]
        incr k
    }
    return [list $lines [dict create sndr_db $sndr sfdr_db $sfdr tone_hz $tone_hz]]
}

# RUNS
if {[catch {
    set parameters [measured_parameters $path]
    file mkdir $folder
    set image [model::build [file join $folder model_work]]
    write_lines [file join $folder model_dnl_inl.txt] [linearity_lines $image $parameters]
    lassign [spectrum_lines $image $parameters 4096 5e6 2.42e6 0.5] lines figures
    write_lines [file join $folder model_spectrum.txt] $lines
} message]} {
    puts stderr $message
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.2f" $name $value]
}
