# Decks of the converter's blocks alone, shared by the DC and model benches. The caller
# sets directory and stdcells, and vdd, vcm and lsb_ideal for the edge decks.

# Decks run in the project root, where the co-simulated logic finds its image,
# unless a folder is given for decks that write files of their own. A caller can
# lower their priority (nice) so that a single long run elsewhere keeps its core.
set priority 0

proc start_decks {decks {folder ""}} {
    global directory priority
    set here [pwd]
    if {$folder ne ""} { cd $folder }
    set channels {}
    foreach deck $decks {
        set log [file rootname $deck].log
        set command [list |nice -n $priority ngspice -b [file join $directory $deck] -o [file join $directory $log] 2>@1]
        lappend channels [open $command r] $deck
    }
    cd $here
    return $channels
}

proc finish_decks {channels} {
    set failed {}
    foreach {channel deck} $channels {
        read $channel
        if {[catch {close $channel} message]} {
            lappend failed $deck
        }
    }
    return $failed
}

proc run_decks {decks {folder ""}} {
    return [finish_decks [start_decks $decks $folder]]
}

proc read_log {deck} {
    global directory
    set handle [open [file join $directory [file rootname $deck].log] r]
    set text [read $handle]
    close $handle
    foreach pattern {{Timestep too small} {\m(?:[Ee]rror|ERROR)\M}} {
        if {[regexp -line "^.*$pattern.*$" $text line]} {
            error "$deck: $line"
        }
    }
    return $text
}

# The decks among those given whose runs stopped with "timestep too small"
proc stopped_decks {decks} {
    set stopped {}
    foreach deck $decks {
        if {[catch {read_log $deck} message] && [string match "*Timestep too small*" $message]} {
            lappend stopped $deck
        }
    }
    return $stopped
}

proc value {text name deck} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> number] || ![string is double -strict $number]} {
        error "$deck printed no $name"
    }
    return $number
}

proc header {} {
    global env stdcells
    return "* block run
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $stdcells
"
}

# A deck bench of the project, run with the corner's header and netlist in place of
# its own includes
proc reused_deck {source} {
    if {[catch {open $source r} handle]} {
        error "cannot read $source"
    }
    set lines [split [read $handle] "\n"]
    close $handle
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\s*\.(?:include|INCLUDE)\s}]
    return "[lindex $lines 0]\n[string range [header] [string first "\n" [header]] end][join $body "\n"]"
}

proc write_file {name text} {
    global directory
    set handle [open [file join $directory $name] w]
    puts -nonewline $handle $text
    close $handle
}

# PARAMETER DECKS
# The settled group steps in volts of top-plate difference, group 8 first, as the
# dac_weights deck writes them (index and value on each line)
proc dac_steps {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    set steps {}
    foreach line [split [string trim $text] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            error "$path: unreadable line '$line'"
        }
        lappend steps [lindex $fields 1]
    }
    if {[llength $steps] != 9} {
        error "$path holds [llength $steps] steps, not 9"
    }
    return $steps
}

# The weights deck split into decks that each move some of the groups, so that they
# run side by side. A group that does not move in a deck has its request held idle
# (high); its step there is read but not used. Every group keeps its own moment, so
# each moving group starts from the same held top plates as in the whole deck.
set step_group_sets {{8 7 6} {5 4 3} {2 1 0}}

proc step_decks {text} {
    global step_group_sets
    set decks {}
    set part 0
    foreach groups $step_group_sets {
        set deck $text
        for {set k 0} {$k <= 8} {incr k} {
            if {$k in $groups} continue
            if {[regsub -line "^vup$k up${k}_src 0 pwl\\(.*\\)\$" $deck "vup$k up${k}_src 0 {vdd}" deck] != 1} {
                error "the weights deck has no request source for group $k"
            }
        }
        if {[regsub -line {^wrdata dac_steps\.txt steps$} $deck "wrdata dac_steps_$part.txt steps" deck] != 1} {
            error "the weights deck writes no dac_steps.txt"
        }
        lappend decks $deck
        incr part
    }
    return $decks
}

# dac_steps.txt from the split decks' files, each group's step from the deck that moved it
proc merge_steps {folder} {
    global step_group_sets
    set lines {}
    set part 0
    foreach groups $step_group_sets {
        set values [dac_steps [file join $folder dac_steps_$part.txt]]
        foreach k $groups {
            lappend lines "[expr {8 - $k}] [lindex $values [expr {8 - $k}]]"
        }
        incr part
    }
    set handle [open [file join $folder dac_steps.txt] w]
    puts $handle [join [lsort -integer -index 0 $lines] "\n"]
    close $handle
}

# The leakage deck holds -0.95 V (VINP at 0.025 V, VINN at 0.975 V) through a slow
# conversion and through the same switching compressed into 40 ns. A loss of held
# charge towards zero leaves the slow reading above the compressed one. Returns
# the loss in volts over the loss_hold_ns that the two holds differ by.
set loss_hold_ns 793.3

proc held_loss {slow_mv fast_mv} {
    foreach value [list $slow_mv $fast_mv] {
        if {![string is double -strict $value]} {
            error "held reading '$value' is not a number"
        }
    }
    return [expr {1e-3 * ($slow_mv - $fast_mv)}]
}

# Parameter file of the model, a "name value ..." line each
proc write_parameters {path entries} {
    set handle [open $path w]
    puts $handle "units 128 64 32 16 8 4 2 1 1"
    foreach {name value} $entries {
        puts $handle "$name [join $value]"
    }
    close $handle
}

# BLOCK RUN: TWO CODE EDGES
# Samplers, DAC and comparator alone, with the DAC set as for the last comparison of
# code_low - 1 and code_high - 1. Bisection on the differential input finds where the
# decision flips, which is where the code steps to code_low and code_high.
# The last comparison only separates an even code from the odd one above it, so
# each edge is taken at an odd code (997 for the top code 996).
# The search spans 32 LSB on each side of the edge that the nominal gain puts, in
# 12 bisections, to 1/64 LSB. A mismatch sample needs that span: its offset
# moved both edges by up to 14 LSB. At a corner both edges lay within 0.9 LSB of
# their nominal places, so a corner searches 4 LSB on each side in 9 bisections,
# to the same 1/64 LSB, and searches the whole span again for an edge found at
# an end.
set code_low 15
set code_high 1009
set steps 12
set span_lsb 32.0
set corner_steps 9
set corner_span_lsb 4.0
set nominal_gain 1.025
set track_start_ns 30.0

# A time in the edge deck, in ns after the start of tracking
proc at {offset} {
    global track_start_ns
    return [expr {$track_start_ns + $offset}]
}

proc edge_deck {code {steps ""} {span_lsb ""}} {
    global vdd vcm lsb_ideal nominal_gain
    if {$steps eq ""} { set steps $::steps }
    if {$span_lsb eq ""} { set span_lsb $::span_lsb }
    set state [expr {$code - 1}]

    # group k follows bit k+1 of the state; the N half is wired swapped and its group 0 idles
    set up_p {}
    set dn_p {}
    for {set k 8} {$k >= 0} {incr k -1} {
        set bit [expr {($state >> ($k + 1)) & 1}]
        if {$bit} {
            lappend dn_p set; lappend up_p 0
        } else {
            lappend dn_p 0; lappend up_p set
        }
    }
    set up_n [lreplace $dn_p end end 0]
    set dn_n [lreplace $up_p end end 0]

    # The samplers, DAC halves and comparator come first and in the order of sar_adc,
    # because ngspice draws mismatch in instance order. A mismatch sample then gets the
    # same devices here as in its conversion runs.
    set text [header]
    append text "
xsample_p vdd 0 track inp inn top_p bootstrap_switch
xsample_n vdd 0 track inn inp top_n bootstrap_switch
xdac_p vdd 0 vref vcm top_p $up_p $dn_p cdac_side
xdac_n vdd 0 vref vcm top_n $up_n $dn_n cdac_side
xcompare vdd 0 cmp_clk top_p top_n cmp_p cmp_n comparator

vvdd vdd 0 pwl(0 0 2n {vdd})
vvref vref_src 0 pwl(0 0 2n {vref})
vvcm vcm_src 0 pwl(0 0 2n {vcm})
rref vref_src vref 50
rcm vcm_src vcm 50
xdecap 0 vref vcm ref_decap
.param vd=0
vinp inp_src 0 {vcm + vd / 2}
vinn inn_src 0 {vcm - vd / 2}
rinp inp_src inp 50
rinn inn_src inn 50

xwire_top_p top_p 0 cparasitic c=10f
xwire_top_n top_n 0 cparasitic c=10f
xload_p cmp_p_load cmp_p vdd 0 sg13g2_inv_1
xload_n cmp_n_load cmp_n vdd 0 sg13g2_inv_1

vtrack track_src 0 pwl(0 0 [at 0]n 0 [at 0.5]n {vdd} [at 25]n {vdd} [at 25.5]n 0)
rtrack track_src track_b 50
xtrack_1 track_n track_b vdd 0 sg13g2_inv_1
xtrack_2 track track_n vdd 0 sg13g2_inv_4
vclock clock_src 0 pwl(0 {vdd} [at 36]n {vdd} [at 36.5]n 0 [at 45]n 0 [at 45.5]n {vdd})
rclock clock_src clock_b 50
xclock cmp_clk clock_b vdd 0 sg13g2_inv_2
vset set_src 0 pwl(0 {vdd} [at 27]n {vdd} [at 27.5]n 0)
rset set_src set_b 50
xset set set_b vdd 0 sg13g2_inv_1
"
    set centre [expr {($code - 512) * $lsb_ideal / $nominal_gain}]
    set low [expr {$centre - $span_lsb * $lsb_ideal}]
    set high [expr {$centre + $span_lsb * $lsb_ideal}]
    append text "
.tran 0.5n [at 40]n uic
.save v(cmp_p) v(cmp_n)
.control
let low = $low
let high = $high
let count = 0
while count < $steps
  let middle = (low + high) / 2
  alterparam vd = \$&middle
  reset
  run
  meas tran decision find v(cmp_p) at=[at 39]n
  meas tran other find v(cmp_n) at=[at 39]n
  if abs(decision - other) < [expr {0.5 * $vdd}]
    echo unresolved decision at vd = \$&middle
    quit 1
  end
  if decision > other
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
end
let edge = (low + high) / 2
echo edge = \$&edge
echo first = $low
echo last = $high
.endc
.end
"
    return $text
}

# An edge deck of the whole span, or of the corner's narrow span
proc write_edge_deck {deck narrow} {
    global code_low code_high corner_steps corner_span_lsb
    set code [expr {$deck eq "edge_low.sp" ? $code_low : $code_high}]
    if {$narrow} {
        write_file $deck [edge_deck $code $corner_steps $corner_span_lsb]
    } else {
        write_file $deck [edge_deck $code]
    }
}

# The edge from the log of an edge deck, in volts of differential input
proc read_edge {deck} {
    global lsb_ideal
    set text [read_log $deck]
    set edge [value $text edge $deck]
    set first [value $text first $deck]
    set last [value $text last $deck]
    if {abs($edge - $first) < 0.1 * $lsb_ideal || abs($edge - $last) < 0.1 * $lsb_ideal} {
        error "$deck: the edge lies at the end of its search range"
    }
    return $edge
}

# True where the corner's header draws device mismatch
proc header_mismatch {} {
    global env
    set handle [open $env(SIGNOFF_HEADER) r]
    set text [read $handle]
    close $handle
    return [regexp -line {^\.lib\s.*_mismatch\s*$} $text]
}

proc code_edges {} {
    set decks {edge_low.sp edge_high.sp}
    set narrow [expr {![header_mismatch]}]
    foreach deck $decks { write_edge_deck $deck $narrow }
    set failed [run_decks $decks]
    if {[llength $failed]} {
        error "block run failed: $failed"
    }
    set wide {}
    foreach deck $decks {
        if {[catch {read_edge $deck} edge($deck)]} {
            if {!$narrow || ![string match "*end of its search range" $edge($deck)]} {
                error $edge($deck)
            }
            lappend wide $deck
        }
    }
    if {[llength $wide]} {
        puts "edges searched again over the whole span: $wide"
        foreach deck $wide { write_edge_deck $deck 0 }
        set failed [run_decks $wide]
        if {[llength $failed]} {
            error "block run failed: $failed"
        }
        foreach deck $wide { set edge($deck) [read_edge $deck] }
    }
    return [list $edge(edge_low.sp) $edge(edge_high.sp)]
}
