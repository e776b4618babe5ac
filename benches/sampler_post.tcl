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

# Every other column of an ngspice wrdata file of count vectors.
proc read_columns {path count} {
    if {![file readable $path]} {
        error "sampler_post: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    for {set k 0} {$k < $count} {incr k} { set column($k) {} }
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "sampler_post: unreadable line '$line' in $path"
        }
        for {set k 0} {$k < $count} {incr k} {
            set value [lindex $fields [expr {2 * $k + 1}]]
            if {![string is double -strict $value]} {
                error "sampler_post: '$value' in $path is not a number"
            }
            lappend column($k) $value
        }
    }
    set columns {}
    for {set k 0} {$k < $count} {incr k} { lappend columns $column($k) }
    return $columns
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]

# TONE
set samples [read_column [file join $folder sampler_tone.txt]]
if {[llength $samples] != 64} {
    error "sampler_post: expected 64 tone samples, found [llength $samples]"
}
puts [format "sfdr_db = %.2f" [spectrum::sfdr_db $samples]]
puts [format "hd2_dbc = %.2f" [spectrum::harmonic_dbc $samples 2]]
puts [format "hd3_dbc = %.2f" [spectrum::harmonic_dbc $samples 3]]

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

# VOLTAGE ACROSS THE SWITCH DEVICES
# Every MOS device of bootstrap_switch, from the netlist that this run simulated, is
# checked gate to source, gate to drain and drain to source over the whole tone run.
proc switch_devices {path} {
    if {![file readable $path]} {
        error "sampler_post: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.subckt\s+bootstrap_switch\s+(.*)$} $text -> ports]} {
        error "sampler_post: no bootstrap_switch subcircuit in $path"
    }
    set body [string range $text [string first $ports $text] end]
    set body [string range $body 0 [string first "\n.ends" [string tolower $body]]]
    set devices {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [regexp -nocase {^sg13_lv_[np]mos$} [lindex $words 5]]} {
            lappend devices [lrange $words 0 3]
        }
    }
    if {[llength $devices] < 4} {
        error "sampler_post: only [llength $devices] MOS devices found in bootstrap_switch"
    }
    return [list [regexp -all -inline {\S+} $ports] $devices]
}

# Nodes as the tone run saved them, in the order of its wrdata line
set saved {vdd track inp inn top_p top_n}
foreach side {p n} {
    foreach node {gate boot_top boot_bottom gate_on gate_low track_n track_late hold_n hold_mid} { lappend saved xswitch_$side.$node }
}
set columns [read_columns [file join $folder sampler_nodes.txt] [llength $saved]]
foreach name $saved values $columns { set trace($name) $values }
set trace(0) [lrepeat [llength $trace(vdd)] 0.0]

lassign [switch_devices [file join $folder cells.spice]] ports devices
set worst 0.0
set worst_where ""
foreach {instance nodes} {xswitch_p {vdd 0 track inp inn top_p} xswitch_n {vdd 0 track inn inp top_n}} {
    foreach port $ports node $nodes { set map([string toupper $port]) $node }
    foreach device $devices {
        lassign $device name drain gate source
        set terminals {}
        foreach terminal [list $drain $gate $source] {
            set key [string toupper $terminal]
            lappend terminals [expr {[info exists map($key)] ? $map($key) : "$instance.[string tolower $terminal]"}]
        }
        foreach terminal $terminals {
            if {![info exists trace($terminal)]} {
                error "sampler_post: node $terminal of $instance.$name was not saved"
            }
        }
        lassign $terminals d g s
        foreach pair [list [list $g $s gs] [list $g $d gd] [list $d $s ds]] {
            lassign $pair a b what
            foreach x $trace($a) y $trace($b) {
                set across [expr {abs($x - $y)}]
                if {$across > $worst} {
                    set worst $across
                    set worst_where "$instance.$name $what"
                }
            }
        }
    }
}
puts "largest voltage across a switch device: $worst_where"
puts [format "device_max_v = %.4f" $worst]
