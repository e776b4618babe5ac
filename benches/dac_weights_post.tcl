source [file join [file dirname [file normalize [info script]]] .. tools weights.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set path [file join $folder dac_steps.txt]
if {![file readable $path]} {
    error "dac_weights_post: $path is missing"
}
set handle [open $path]
set text [read $handle]
close $handle

# wrdata writes index and value, group 8 first
set steps {}
foreach line [split [string trim $text] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
        error "dac_weights_post: unreadable line '$line' in $path"
    }
    lappend steps [lindex $fields 1]
}

# Steps in LSB of the nominal scale: one unit on one side steps 1 LSB.
set unit [expr {[lindex $steps end]}]
set lsb_steps {}
foreach step $steps { lappend lsb_steps [expr {$step / $unit}] }

set k 8
foreach error [weights::errors $lsb_steps] step $steps {
    puts [format "group_%d_step_mv = %.5f" $k [expr {1e3 * $step}]]
    puts [format "group_%d_error_lsb = %+.4f" $k $error]
    incr k -1
}
set k 8
foreach carry [weights::carries $lsb_steps] {
    puts [format "carry_%d_dnl_lsb = %.4f" $k $carry]
    incr k -1
}
lassign [weights::worst_dnl $lsb_steps] worst code
puts "largest systematic DNL at code $code"
puts [format "systematic_dnl_lsb = %.4f" [expr {abs($worst)}]]
