# Run from the repository root after synth/synth.tcl: tclsh synth/spice_netlist.tcl

set stdcell_spice $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set yosys_spice build/logic/sar_logic_yosys.spice
set cell_ports build/logic/sar_logic_cells.v
set output build/logic/sar_logic.spice

set top_ports {clk rst_n slow cmp_p track cmp_clk}
foreach bus {dac_up dac_dn} {
    for {set bit 8} {$bit >= 0} {incr bit -1} { lappend top_ports ${bus}_$bit }
}
for {set bit 9} {$bit >= 0} {incr bit -1} { lappend top_ports dout_$bit }
lappend top_ports valid

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return [split $text "\n"]
}

# KIT SUBCIRCUITS
# Pin order and transistor count of every stdcell subcircuit.
set cell ""
foreach line [read_lines $stdcell_spice] {
    set words [regexp -inline -all {\S+} $line]
    if {[llength $words] == 0} continue
    set key [string tolower [lindex $words 0]]
    if {$key eq ".subckt"} {
        set cell [lindex $words 1]
        set kit_pins($cell) [lrange $words 2 end]
        set kit_devices($cell) 0
    } elseif {$key eq ".ends"} {
        set cell ""
    } elseif {$cell ne "" && [regexp -nocase {\msg13_lv_[np]mos\M} $line]} {
        incr kit_devices($cell)
    }
}

# YOSYS PIN ORDER
set text [join [read_lines $cell_ports] "\n"]
foreach {match name ports} [regexp -inline -all {module\s+(\S+)\s*\(([^)]*)\)\s*;} $text] {
    set yosys_pins($name) [regexp -inline -all {[A-Za-z_][A-Za-z0-9_]*} $ports]
}

# NET NAMES
# Bus bits become scalar names, numbered nets get a prefix.
proc net_name {net} {
    if {[regexp {^[0-9]+$} $net]} { return n$net }
    if {$net in {VDD VSS}} { fail "constant net $net left without a tie cell" }
    regsub -all {\.} $net _ net
    regsub -all {[^A-Za-z0-9_]} $net _ net
    return $net
}

# Yosys writes a DC source as a jumper between aliased nets. Merge them
# into one node, keeping the port name where there is one.
proc find_net {net} {
    global alias
    while {[info exists alias($net)]} { set net $alias($net) }
    return $net
}

set instances {}
foreach line [read_lines $yosys_spice] {
    set words [regexp -inline -all {\S+} $line]
    if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
    set kind [string toupper [string index [lindex $words 0] 0]]
    if {$kind eq "X"} {
        lappend instances $words
    } elseif {$kind eq "V" && [llength $words] == 5 && [lrange $words 3 4] eq {DC 0}} {
        set first [find_net [net_name [lindex $words 1]]]
        set second [find_net [net_name [lindex $words 2]]]
        if {$first eq $second} continue
        set first_is_port [expr {$first in $top_ports}]
        set second_is_port [expr {$second in $top_ports}]
        if {$first_is_port && $second_is_port} { fail "ports $first and $second are shorted" }
        if {$second_is_port} {
            set alias($first) $second
        } else {
            set alias($second) $first
        }
    } else {
        fail "unexpected line: $line"
    }
}

# INSTANCES
set body {}
set transistors 0
array set cell_count {}
array set seen {}
foreach words $instances {
    set name [lindex $words 0]
    set cell [lindex $words end]
    set nets [lrange $words 1 end-1]
    if {![info exists kit_pins($cell)]} { fail "$cell is not a kit stdcell" }
    if {![info exists yosys_pins($cell)]} { fail "no port order for $cell" }
    if {[llength $nets] != [llength $yosys_pins($cell)]} { fail "$name has [llength $nets] nets, $cell has [llength $yosys_pins($cell)] pins" }
    array unset connection
    foreach pin $yosys_pins($cell) net $nets {
        set connection($pin) [find_net [net_name $net]]
    }
    set connection(VDD) VDD
    set connection(VSS) VSS
    set ordered {}
    foreach pin $kit_pins($cell) {
        if {![info exists connection($pin)]} { fail "$name: pin $pin of $cell not connected" }
        lappend ordered $connection($pin)
        set seen($connection($pin)) 1
    }
    if {[llength $ordered] != [llength $yosys_pins($cell)] + 2} { fail "$name: pin sets of $cell differ" }
    lappend body "$name [join $ordered] $cell"
    incr transistors $kit_devices($cell)
    incr cell_count($cell)
}

foreach port $top_ports {
    if {![info exists seen($port)]} { fail "port $port is not connected" }
}

# WRITE
set channel [open $output w]
puts $channel "* sar_logic mapped to sg13g2_stdcell"
puts $channel ".subckt sar_logic [join $top_ports] VDD VSS"
foreach line $body { puts $channel $line }
puts $channel ".ends sar_logic"
close $channel

set total 0
foreach cell [lsort [array names cell_count]] {
    puts [format "%-20s %4d" $cell $cell_count($cell)]
    incr total $cell_count($cell)
}
puts "cells = $total"
puts "transistors = $transistors"
