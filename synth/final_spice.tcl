# Run from the repository root after flow/run.sh: openroad -exit -no_init -no_splash synth/final_spice.tcl

set stdcell_spice $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set results build/flow/results/ihp-sg13g2/sar_logic/base
set database $results/6_final.odb
set parasitics $results/6_final.spef
set output build/flow/sar_logic_final.spice

set top_ports {clk rst_n slow cmp_p track cmp_clk}
foreach bus {dac_up dac_dn} {
    for {set bit 8} {$bit >= 0} {incr bit -1} { lappend top_ports ${bus}_$bit }
}
for {set bit 9} {$bit >= 0} {incr bit -1} { lappend top_ports dout_$bit }
lappend top_ports valid

proc fail {message} {
    puts stderr "final_spice: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return [split $text "\n"]
}

# Bus bits become scalar names and anything else outside [A-Za-z0-9_] an underscore.
proc spice_name {name} {
    regsub -all {\\} $name {} name
    regsub -all {\[([0-9]+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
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

# LAYOUT
if {![file readable $database]} { fail "$database is missing" }
read_db $database
set block [[[ord::get_db] getChip] getBlock]

# PORTS
# Each port keeps its own name as the node of the net behind it.
array set node {}
set layout_ports {}
foreach bterm [$block getBTerms] {
    set net [$bterm getNet]
    if {[$net getSigType] in {POWER GROUND}} continue
    set port [spice_name [$bterm getName]]
    if {$port ni $top_ports} { fail "layout port $port is not a port of sar_logic" }
    if {[info exists node([$net getName])]} { fail "ports $port and $node([$net getName]) share one net" }
    set node([$net getName]) $port
    lappend layout_ports $port
}
foreach port $top_ports {
    if {$port ni $layout_ports} { fail "port $port is missing from the layout" }
}

proc node_of {net} {
    global node used_nodes
    set name [$net getName]
    if {[info exists node($name)]} { return $node($name) }
    set spice [spice_name $name]
    if {[info exists used_nodes($spice)]} { fail "nets $name and $used_nodes($spice) both become $spice" }
    set used_nodes($spice) $name
    set node($name) $spice
    return $spice
}
foreach {name port} [array get node] { set used_nodes($port) $name }

# INSTANCES
# Fill has no transistors and no subcircuit in the kit, so it is only counted.
set body {}
set cells 0
set transistors 0
array set cell_count {}
array set physical_count {}
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
    set master [$inst getMaster]
    set cell [$master getName]
    if {[$master isFiller] || [$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} {
        incr physical_count($cell)
        continue
    }
    if {![info exists kit_pins($cell)]} { fail "$cell is not a kit stdcell" }
    if {$kit_devices($cell) == 0} { fail "$cell has no transistors in the kit" }
    set name [$inst getName]
    array unset connection
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        set pin [$mterm getName]
        set net [$iterm getNet]
        switch -- [$mterm getSigType] {
            POWER { set connection($pin) VDD; continue }
            GROUND { set connection($pin) VSS; continue }
        }
        if {$net ne "NULL"} {
            set connection($pin) [node_of $net]
        } elseif {[$mterm getIoType] eq "OUTPUT"} {
            set connection($pin) [spice_name ${name}_$pin]
        } else {
            fail "$name: input $pin of $cell is not connected"
        }
    }
    set ordered {}
    foreach pin $kit_pins($cell) {
        if {![info exists connection($pin)]} { fail "$name: pin $pin of $cell has no layout pin" }
        lappend ordered $connection($pin)
    }
    if {[llength $ordered] != [array size connection]} { fail "$name: pin sets of $cell differ" }
    lappend body "X[spice_name $name] [join $ordered] $cell"
    incr cells
    incr transistors $kit_devices($cell)
    incr cell_count($cell)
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
        set spice [node_of $net]
        lappend capacitors [format "Cwire_%s %s VSS %.4ff" $spice $spice $capacitance_ff]
        set total_ff [expr {$total_ff + $capacitance_ff}]
    }
}
if {[llength $capacitors] == 0} { fail "no net capacitance in $parasitics" }

# WRITE
set channel [open $output w]
puts $channel "* sar_logic from the stock flow's final layout, with extracted wire capacitance"
puts $channel ".subckt sar_logic [join $top_ports] VDD VSS"
foreach line $body { puts $channel $line }
puts $channel "* WIRE CAPACITANCE"
foreach line $capacitors { puts $channel $line }
puts $channel ".ends sar_logic"
close $channel

foreach cell [lsort [array names cell_count]] {
    puts [format "%-20s %4d" $cell $cell_count($cell)]
}
set physical 0
foreach cell [lsort [array names physical_count]] {
    puts [format "%-20s %4d  left out" $cell $physical_count($cell)]
    incr physical $physical_count($cell)
}
puts "cells = $cells"
puts "physical_only_cells = $physical"
puts "transistors = $transistors"
puts "wire_capacitors = [llength $capacitors]"
puts [format "wire_capacitance_ff = %.1f" $total_ff]
