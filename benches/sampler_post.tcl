source [file join [file dirname [file normalize [info script]]] .. tools spectrum.tcl]

# Second column of an ngspice wrdata file.
proc read_column {path} {
    if {![file readable $path]} {
        error "sampler_post: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2} {
            error "sampler_post: unreadable line '$line' in $path"
        }
        lappend values [lindex $line 1]
    }
    return $values
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]

# TONE
set samples [read_column [file join $folder sampler_tone.txt]]
if {[llength $samples] != 64} {
    error "sampler_post: expected 64 tone samples, found [llength $samples]"
}
puts [format "sfdr_db = %.2f" [spectrum::sfdr_db $samples]]

# HELD DROOP
# Window length on the 0.5 ns grid: 833 ns plus the first point.
set droop 0.0
foreach offset {-0.475 0.475} {
    set held [read_column [file join $folder sampler_droop_$offset.txt]]
    if {[llength $held] != 1667} {
        error "sampler_post: droop window at offset $offset has [llength $held] points, expected 1667"
    }
    set start [lindex $held 0]
    foreach value $held {
        if {![string is double -strict $value]} {
            error "sampler_post: droop value '$value' is not a number"
        }
        set droop [expr {max($droop, abs($value - $start))}]
    }
}
puts [format "droop_mv = %.4f" [expr {1e3 * $droop}]]
