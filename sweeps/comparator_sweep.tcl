#!/usr/bin/env tclsh
# usage: tclsh sweeps/comparator_sweep.tcl SIGNOFF_OUT TABLE
# SIGNOFF_OUT is the --out folder of "signoff sim signoff/adc.toml comparator --corner tt".

set inputs_mv {0.01 0.03 0.1 0.3 1 3 10 30 100}
set supplies {1.08 1.2}

lassign $argv out table
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh sweeps/comparator_sweep.tcl SIGNOFF_OUT TABLE"
    exit 2
}

proc fail {message} {
    puts stderr "comparator_sweep: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

set run [file normalize [file join $out spec comparator tt]]
set template [read_text [file join $run run.sp]]
if {![file exists [file join $run cells.spice]]} { fail "no cells.spice in $run" }
if {![file exists [file join $out spice .spiceinit]]} { fail "no spice/.spiceinit in $out" }

# DECKS
# The bench steps each bottom plate by 0.51 mV for a 1 mV top-plate difference and
# checks that difference, so both scale with the input.
proc deck {vdd input_mv} {
    global template run
    set text $template
    set step [format %.6g [expr {0.51e-3 * $input_mv}]]
    set least [format %.6g [expr {1e-3 * $input_mv}]]
    set changes [list \
        {^\* run at .*$} "* comparator decision at tt, $vdd V, $input_mv mV" 1 \
        {^\.param vdd=\S+$} ".param vdd=$vdd" 2 \
        {\{vcm([-+])0\.51m\}} "{vcm\\1$step}" 10 \
        {\(input2 ge 1e-3\) & \(input3 le -1e-3\)} "(input2 ge $least) \\& (input3 le -$least)" 1 \
        {^\.include cells\.spice$} ".include [file join $run cells.spice]" 1]
    foreach {pattern replacement expected} $changes {
        set count [regsub -all -line $pattern $text $replacement text]
        if {$count != $expected} { fail "run.sp: '$pattern' found $count times, $expected expected" }
    }
    return $text
}

# RUNS
# Two ngspice runs at a time
set work [file join [file dirname [file normalize $table]] comparator_sweep]
file mkdir $work
set env(SPICE_USERINIT_DIR) [file normalize [file join $out spice]]
set env(PDK) ihp-sg13g2
set cases {}
foreach vdd $supplies {
    foreach input_mv $inputs_mv {
        set name [format "vdd%s_in%s" $vdd $input_mv]
        set handle [open [file join $work $name.sp] w]
        puts -nonewline $handle [deck $vdd $input_mv]
        close $handle
        lappend cases [list $name $vdd $input_mv]
    }
}

proc start {name} {
    global work
    return [open [list |ngspice -b [file join $work $name.sp] -o [file join $work $name.log] 2>@1] r]
}

for {set k 0} {$k < [llength $cases]} {incr k 2} {
    set running {}
    foreach case [lrange $cases $k [expr {$k + 1}]] {
        lappend running [start [lindex $case 0]] [lindex $case 0]
    }
    foreach {channel name} $running {
        read $channel
        if {[catch {close $channel} message]} { fail "$name: ngspice failed: $message" }
    }
}

# TABLE
# A run whose decision is wrong or lost in reset gets "none" and is named on stderr.
set rows [list "# input_mv vdd decision_ns"]
set lost 0
foreach case $cases {
    lassign $case name vdd input_mv
    set log [read_text [file join $work $name.log]]
    foreach pattern {{Timestep too small} {[Ee]rror}} {
        if {[regexp -line "^.*$pattern.*$" $log line]} { fail "$name: $line" }
    }
    if {[regexp -line {^decision_ns\s*=\s*(\S+)} $log -> decision] && [string is double -strict $decision]} {
        lappend rows [format "%s %s %.4f" $input_mv $vdd $decision]
    } elseif {[regexp -line {^comparator decision wrong or lost in reset} $log]} {
        set measured {}
        foreach figure {input2 input3 decided1 decided2 held2 decided3 held3} {
            if {[regexp -line "^$figure\\s*=\\s*(\\S+)" $log -> value]} { lappend measured "$figure=$value" }
        }
        puts stderr "comparator_sweep: no decision at $input_mv mV, $vdd V: [join $measured {, }]"
        lappend rows "$input_mv $vdd none"
        incr lost
    } else {
        fail "$name: no decision_ns and no verdict in [file join $work $name.log]"
    }
}
set handle [open $table w]
puts $handle [join $rows \n]
close $handle
puts [join $rows \n]
if {$lost} { puts stderr "comparator_sweep: $lost of [llength $cases] runs gave no decision" }
