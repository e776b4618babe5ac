# Run from the repository root, after synth/synth.tcl: tclsh synth/stdcell_spice.tcl
# or after flow/run.sh: openroad -exit -no_init -no_splash synth/stdcell_spice.tcl

set stdcell_spice $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

set top_ports {clk rst_n slow pd cmp_p track cmp_clk}
foreach bus {dac_up dac_dn} {
    for {set bit 8} {$bit >= 0} {incr bit -1} { lappend top_ports ${bus}_$bit }
}
for {set bit 9} {$bit >= 0} {incr bit -1} { lappend top_ports dout_$bit }
lappend top_ports valid

proc fail {message} {
    puts stderr "stdcell_spice: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return [split $text "\n"]
}

# KIT SUBCIRCUITS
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

# NAME RULES
# Bus bits become scalar names (Yosys writes dac_up.5, OpenROAD dac_up[5]),
# anything else outside [A-Za-z0-9_] an underscore, and numbered nets get a prefix.
proc spice_name {name} {
    regsub -all {\\} $name {} name
    regsub -all {\[([0-9]+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    if {[regexp {^[0-9]+$} $name]} { return n$name }
    return $name
}

array set node {}
array set node_owner {}
proc node_of {net} {
    global node node_owner
    if {[info exists node($net)]} { return $node($net) }
    set spice [spice_name $net]
    if {$spice in {VDD VSS}} { fail "net $net lands on the supply $spice, so a constant has no tie cell" }
    if {[info exists node_owner($spice)]} { fail "nets $net and $node_owner($spice) both become $spice" }
    set node_owner($spice) $net
    set node($net) $spice
    return $spice
}

# INSTANCES
# Each source hands over an instance as its name, its cell and the node on
# every pin, supplies included.
set body {}
set transistors 0
array set cell_count {}
array set on_pins {}
proc add_instance {name cell pins} {
    global kit_pins kit_devices body transistors cell_count on_pins
    if {![info exists kit_pins($cell)]} { fail "$cell is not a kit stdcell" }
    if {$kit_devices($cell) == 0} { fail "$cell has no transistors in the kit" }
    array set connection $pins
    set ordered {}
    foreach pin $kit_pins($cell) {
        if {![info exists connection($pin)]} { fail "$name: pin $pin of $cell is not connected" }
        lappend ordered $connection($pin)
        set on_pins($connection($pin)) 1
    }
    if {[llength $ordered] != [array size connection]} { fail "$name: pin sets of $cell differ" }
    lappend body "$name [join $ordered] $cell"
    incr transistors $kit_devices($cell)
    incr cell_count($cell)
}

set trailer {}
set left_out {}
set left_out_total {}
set summary {}

if {[info commands ord::get_db] eq ""} {
    # YOSYS NETLIST
    set yosys_spice build/logic/sar_logic_yosys.spice
    set cell_ports build/logic/sar_logic_cells.v
    set output build/logic/sar_logic.spice
    set title "* sar_logic mapped to sg13g2_stdcell"

    set text [join [read_lines $cell_ports] "\n"]
    foreach {match name ports} [regexp -inline -all {module\s+(\S+)\s*\(([^)]*)\)\s*;} $text] {
        set yosys_pins($name) [regexp -inline -all {[A-Za-z_][A-Za-z0-9_]*} $ports]
    }

    # Yosys writes a DC source as a jumper between aliased nets. Merge them
    # into one node, keeping the port name where there is one.
    proc find_net {net} {
        global alias
        set net [node_of $net]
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
            set first [find_net [lindex $words 1]]
            set second [find_net [lindex $words 2]]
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

    foreach words $instances {
        set name [lindex $words 0]
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {![info exists yosys_pins($cell)]} { fail "no port order for $cell" }
        if {[llength $nets] != [llength $yosys_pins($cell)]} { fail "$name has [llength $nets] nets, $cell has [llength $yosys_pins($cell)] pins" }
        set pins {}
        foreach pin $yosys_pins($cell) net $nets {
            lappend pins $pin [find_net $net]
        }
        lappend pins VDD VDD VSS VSS
        add_instance $name $cell $pins
    }
} else {
    # FINAL LAYOUT
    set results build/flow/results/ihp-sg13g2/sar_logic/base
    set database $results/6_final.odb
    set parasitics $results/6_final.spef
    set output build/flow/sar_logic_final.spice
    set title "* sar_logic from the stock flow's final layout, with extracted wire capacitance"

    if {![file readable $database]} { fail "$database is missing" }
    read_db $database
    set block [[[ord::get_db] getChip] getBlock]

    # Each port keeps its own name as the node of the net behind it.
    set layout_ports {}
    foreach bterm [$block getBTerms] {
        set net [$bterm getNet]
        if {[$net getSigType] in {POWER GROUND}} continue
        set port [spice_name [$bterm getName]]
        if {$port ni $top_ports} { fail "layout port $port is not a port of sar_logic" }
        if {[info exists node([$net getName])]} { fail "ports $port and $node([$net getName]) share one net" }
        set node([$net getName]) $port
        set node_owner($port) [$net getName]
        lappend layout_ports $port
    }
    foreach port $top_ports {
        if {$port ni $layout_ports} { fail "port $port is missing from the layout" }
    }

    # Fill has no transistors and no subcircuit in the kit, so it is only counted.
    array set physical_count {}
    foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
        set master [$inst getMaster]
        set cell [$master getName]
        if {[$master isFiller] || [$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} {
            incr physical_count($cell)
            continue
        }
        set name [$inst getName]
        set pins {}
        foreach iterm [$inst getITerms] {
            set mterm [$iterm getMTerm]
            set pin [$mterm getName]
            set net [$iterm getNet]
            switch -- [$mterm getSigType] {
                POWER { lappend pins $pin VDD; continue }
                GROUND { lappend pins $pin VSS; continue }
            }
            if {$net ne "NULL"} {
                lappend pins $pin [node_of [$net getName]]
            } elseif {[$mterm getIoType] eq "OUTPUT"} {
                lappend pins $pin [node_of $name/$pin]
            } else {
                fail "$name: input $pin of $cell is not connected"
            }
        }
        add_instance X[spice_name $name] $cell $pins
    }

    # WIRE CAPACITANCE
    # Coupling is lumped to VSS with the rest of each net's total, which is what
    # the D_NET line of OpenRCX's SPEF holds (no pin capacitance).
    set scale ""
    array set spef_name {}
    set capacitors {}
    set total_ff 0.0
    foreach line [read_lines $parasitics] {
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)} $line -> amount unit]} {
            switch -- [string toupper $unit] {
                PF { set scale [expr {$amount * 1e3}] }
                FF { set scale [expr {$amount * 1.0}] }
                default { fail "unknown capacitance unit $unit in $parasitics" }
            }
        } elseif {[regexp {^(\*[0-9]+)\s+(\S+)$} $line -> index name]} {
            set spef_name($index) $name
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> reference value]} {
            if {$scale eq ""} { fail "no *C_UNIT ahead of the nets in $parasitics" }
            if {![string is double -strict $value]} { fail "unreadable net capacitance '$line'" }
            if {[info exists spef_name($reference)]} { set reference $spef_name($reference) }
            set net [$block findNet $reference]
            if {$net eq "NULL"} {
                regsub -all {\\} $reference {} reference
                set net [$block findNet $reference]
            }
            if {$net eq "NULL"} { fail "SPEF net $reference is not in the layout" }
            set capacitance_ff [expr {$value * $scale}]
            if {$capacitance_ff <= 0.0} continue
            set spice [node_of [$net getName]]
            lappend capacitors [format "Cwire_%s %s VSS %.4ff" $spice $spice $capacitance_ff]
            set total_ff [expr {$total_ff + $capacitance_ff}]
        }
    }
    if {[llength $capacitors] == 0} { fail "no net capacitance in $parasitics" }

    set trailer [list "* WIRE CAPACITANCE" {*}$capacitors]
    set physical 0
    foreach cell [lsort [array names physical_count]] {
        lappend left_out [format "%-20s %4d  left out" $cell $physical_count($cell)]
        incr physical $physical_count($cell)
    }
    lappend left_out_total "physical_only_cells = $physical"
    lappend summary "wire_capacitors = [llength $capacitors]"
    lappend summary [format "wire_capacitance_ff = %.1f" $total_ff]
}

foreach port $top_ports {
    if {![info exists on_pins($port)]} { fail "port $port is not connected" }
}

# WRITE
set channel [open $output w]
puts $channel $title
puts $channel ".subckt sar_logic [join $top_ports] VDD VSS"
foreach line [concat $body $trailer] { puts $channel $line }
puts $channel ".ends sar_logic"
close $channel

set cells 0
foreach cell [lsort [array names cell_count]] {
    puts [format "%-20s %4d" $cell $cell_count($cell)]
    incr cells $cell_count($cell)
}
foreach line $left_out { puts $line }
puts "cells = $cells"
foreach line $left_out_total { puts $line }
puts "transistors = $transistors"
foreach line $summary { puts $line }
