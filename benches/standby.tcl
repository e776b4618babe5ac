#!/usr/bin/env tclsh
# usage: tclsh benches/standby.tcl down|leakage

set root [pwd]
source [file join $root tools endpoint.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_VCM} {
    if {![info exists env($name)]} {
        puts stderr "standby: $name is not set"
        exit 2
    }
}
set vdd $env(SIGNOFF_VDD)
set vcm $env(SIGNOFF_VCM)
set directory $env(SIGNOFF_DIR)
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set lsb_ideal [expr {2.0 * $env(SIGNOFF_VREF) / 1024}]
set logic_netlist [file join $root build flow sar_logic_final.spice]

source [file join $root benches block_run.tcl]

proc stop {message} {
    puts stderr "standby: $message"
    exit 1
}

if {![file readable $logic_netlist]} {
    stop "$logic_netlist is missing, run make flow first"
}

# The power-down decks of the converter, with the flow's netlist as stdcell transistors
proc converter_deck {source} {
    global root logic_netlist
    set text [reused_deck [file join $root benches $source]]
    set includes ".include $logic_netlist\n.include [file join $root spice sar_adc.spice]\n"
    regsub {\n} $text "\n$includes" text
    return $text
}

# The standby run and its wake-up conversion run at the typical corner, where the
# specification sets power, beside the 1 MS/s power run (benches/dc.tcl). The
# leakage run with CLK stopped runs at every corner as a bench of its own.
switch -- [lindex $argv 0] {
    down { set wake 1 }
    leakage { set wake 0 }
    default { puts stderr "usage: standby.tcl down|leakage"; exit 2 }
}

# PLACED INPUTS
# Codes 300 before power-down and 700 after it, at code centres from two code edges
set aimed_before 300
set aimed_after 700
if {$wake} {
    # The 1 MS/s power run that starts this deck (benches/dc.tcl) hands over its two
    # code edges, in volts of differential input, found at this corner.
    if {![info exists env(STANDBY_CODE_EDGES)]} {
        stop "STANDBY_CODE_EDGES is not set: the power-down deck runs from benches/dc.tcl"
    }
    set edges $env(STANDBY_CODE_EDGES)
    if {[llength $edges] != 2 || ![string is double -strict [lindex $edges 0]] \
            || ![string is double -strict [lindex $edges 1]]} {
        stop "STANDBY_CODE_EDGES holds '$edges', not two edges in volts"
    }
    lassign $edges edge_low edge_high
    lassign [endpoint::centres $edge_low $code_low $edge_high $code_high [list $aimed_before $aimed_after]] \
        input_before input_after
    set text [converter_deck standby.sp]
    if {![regsub -line {^\.param input_before=\S+ input_after=\S+$} $text \
            ".param input_before=$input_before input_after=$input_after" text]} {
        stop "standby.sp has no input parameter line"
    }
    write_file standby_run.sp $text
}
if {!$wake} {
    write_file leakage_run.sp [converter_deck power_down_leakage.sp]
}

# A deck that stops with "timestep too small" under KLU is run again with ngspice's
# default solver.
set decks [expr {$wake ? "standby_run.sp" : "leakage_run.sp"}]
set failed [run_decks $decks]
set stopped [stopped_decks $failed]
if {[llength $stopped]} {
    puts "runs again with ngspice's default solver after \"timestep too small\": $stopped"
    foreach deck $stopped {
        set handle [open [file join $directory $deck] r]
        set text [read $handle]
        close $handle
        if {![regsub -line {^\.option klu$} $text "" text]} {
            stop "$deck has no KLU option line"
        }
        write_file $deck $text
    }
    set kept {}
    foreach deck $failed {
        if {$deck ni $stopped} { lappend kept $deck }
    }
    set failed [concat $kept [run_decks $stopped]]
}
if {[llength $failed]} {
    stop "runs failed: $failed"
}

# LEAKAGE
if {!$wake} {
    if {[catch {
        set text [read_log leakage_run.sp]
        set leakage 0.0
        foreach supply {vdd vref vcm} {
            set leakage [expr {$leakage + [value $text leakage_$supply leakage_run.sp]}]
        }
        set leakage_logic [value $text leakage_logic leakage_run.sp]
        set track_down [value $text track_down leakage_run.sp]
        set cmp_clk_down [value $text cmp_clk_down leakage_run.sp]
    } message]} {
        stop $message
    }
    if {$track_down > $vdd / 2 || $cmp_clk_down > $vdd / 2} {
        stop [format "leakage run: TRACK at %.3f V and the comparator clock at %.3f V while down" $track_down $cmp_clk_down]
    }
    puts [format "leakage_logic_uw = %.5f" [expr {$leakage_logic * 1e6}]]
    puts [format "leakage_uw = %.5f" [expr {$leakage * 1e6}]]
    exit 0
}

# CODES BEFORE, DURING AND AFTER POWER-DOWN
proc code {text prefix} {
    global vdd
    set code 0
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        set level [value $text ${prefix}_$bit standby_run.sp]
        if {abs($level - $vdd / 2) < 0.3 * $vdd} {
            error "DOUT$bit at $level V is no logic level ($prefix)"
        }
        if {$level > $vdd / 2} { incr code [expr {1 << $bit}] }
    }
    return $code
}

set errors 0
if {[catch {
    set text [read_log standby_run.sp]
    set before [code $text before]
    set held [code $text held]
    set after [code $text after]
    set pd_fall [value $text pd_fall standby_run.sp]
    set wake_track [value $text wake_track standby_run.sp]
    foreach name {track_down cmp_clk_down valid_down up8_down dn8_down up0_down dn0_down} {
        set down($name) [value $text $name standby_run.sp]
    }
    foreach supply {vdd vref vcm sample dac_p dac_n comparator logic} {
        set standby($supply) [value $text standby_$supply standby_run.sp]
    }
} message]} {
    stop $message
}
puts "code before power-down $before, aimed at $aimed_before"
puts "code held while down $held"
puts "first code after power-down $after, aimed at $aimed_after"
foreach {reading aimed what} [list $before $aimed_before "the conversion in flight" $held $before "DOUT while down" \
        $after $aimed_after "the first conversion after power-down"] {
    if {$reading != $aimed} {
        puts "FAIL $what reads $reading, not $aimed"
        incr errors
    }
}
foreach name [lsort [array names down]] {
    if {$down($name) > $vdd / 2} {
        puts [format "FAIL %s reaches %.3f V while down" [string map {_down ""} $name] $down($name)]
        incr errors
    }
}
puts [format "wake_latency_ns = %.2f" [expr {($wake_track - $pd_fall) * 1e9}]]
puts "power_down_errors = $errors"

# STANDBY POWER
set total [expr {$standby(vdd) + $standby(vref) + $standby(vcm)}]
foreach supply {vdd vref vcm sample dac_p dac_n comparator logic} {
    puts [format "standby_%s_uw = %.4f" $supply [expr {$standby($supply) * 1e6}]]
}
puts [format "standby_power_uw = %.4f" [expr {$total * 1e6}]]
