#!/usr/bin/env tclsh
# usage: tclsh benches/dc.tcl fast|slow stdcell|cosim [set|power]

set root [pwd]
source [file join $root tools endpoint.tcl]
source [file join $root tools power.tcl]
source [file join $root tools model.tcl]

lassign $argv mode logic inputs_wanted
if {$inputs_wanted eq ""} { set inputs_wanted set }
# The inner inputs sit at the centres of codes on both sides of the major carries,
# where an unsettled C8 or C7 step or a wrong group weight moves a code.
switch -- $mode {
    fast { set inner {128 255 256 767 768 896}; set slow 0; set period_ns 200.0; set per_run 2 }
    slow { set inner {256 767}; set slow 1; set period_ns 1000.0; set per_run 1 }
    default { puts stderr "usage: dc.tcl fast|slow stdcell|cosim"; exit 2 }
}
# The co-simulated conversions run at reltol 5e-4 (the header sets 1e-4), which
# left every code and the top-plate difference at each decision within 15 uV of a
# run at 1e-4 on a third fewer Newton iterations. The stdcell runs stay at 1e-4,
# where KLU gave the same codes, edges and power as ngspice's default solver in
# 30% less time. A deck that stops with "timestep too small" is run again with the
# fallback: reltol 1e-4 for the co-simulated decks, Sparse for the stdcell ones.
switch -- $logic {
    stdcell {
        set logic_netlist [file join $root build flow sar_logic_final.spice]
        set solver ".option klu"
        set fallback_solver ""
        set fallback_name "ngspice's default solver"
    }
    cosim {
        set logic_netlist [file join $root spice sar_logic_cosim.spice]
        set solver ".option klu reltol=5e-4"
        set fallback_solver ".option klu"
        set fallback_name "reltol 1e-4"
    }
    default { puts stderr "usage: dc.tcl fast|slow stdcell|cosim \[set|power\]"; exit 2 }
}

# A longer DAC-request delay for the search outside CI. Icarus cannot restart within
# one ngspice process, so the parameter is changed before the first run only.
set delay_setting ""
if {$logic eq "cosim" && [info exists env(DAC_REQUEST_DELAY_NS)]} {
    set delay_setting "alterparam sar_logic dac_delay=$env(DAC_REQUEST_DELAY_NS)n\nreset"
    puts "dac_delay_ns = $env(DAC_REQUEST_DELAY_NS)"
}

# A power run converts one input at code 511 (0111111111). Mid-scale codes draw the
# most reference charge, about 2.4 times the end codes (tools/reference_charge.tcl),
# and 511 sets the most DAC and output bits among them.
switch -- $inputs_wanted {
    set { set single_code "" }
    power { set single_code 511 }
    default { puts stderr "usage: dc.tcl fast|slow stdcell|cosim \[set|power\]"; exit 2 }
}

# The set spans 95% of the 2.0 Vpp full scale at the input pins.
set span_volts 1.90

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_VCM SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "dc: $name is not set"
        exit 2
    }
}
set vdd $env(SIGNOFF_VDD)
set vcm $env(SIGNOFF_VCM)
set directory $env(SIGNOFF_DIR)
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set lsb_ideal [expr {2.0 * $env(SIGNOFF_VREF) / 1024}]

# POWER-UP
# Every deck starts from zero with uic and ramps its supplies, because the held top
# plates have no DC path and the operating point fails on them.

# CLOCK AND RESET
# RST_N rises 4 ns after a CLK rising edge. The logic starts tracking on the gated clock
# edge first_track_cycle CLK cycles later, and the input steps just before that edge.
set clock_ns [expr {1000.0 / 60.0}]
set release_cycle 2
set release_ns [expr {$release_cycle * $clock_ns + 4.0}]
set first_track_cycle 3
set first_track_ns [expr {($release_cycle + $first_track_cycle) * $clock_ns}]

source [file join $root benches block_run.tcl]

# The stdcell runs hold the longest single simulations of the sign-off, so the
# co-simulated decks, which are many and short, yield to them.
if {$logic eq "cosim"} { set priority 19 }

proc stop {message} {
    puts stderr "dc: $message"
    exit 1
}

# MODEL PARAMETERS
# The group steps, the comparator offset and the held-charge loss are measured at
# this corner by the project's own block decks, beside the edges and conversions.
# A power run converts one input and has no model to check. In a mismatch sample
# the block decks would draw other devices than the conversions, because ngspice
# draws mismatch in instance order, so the model is checked at the corners only,
# and against the co-simulated sets, whose rows judge it; the stdcell set at tt
# differs from them only in its logic.
set mismatch [header_mismatch]
set check_model [expr {$logic eq "cosim" && $single_code eq "" && !$mismatch}]
set parameter_decks {}
if {$check_model} {
    write_file steps.sp [reused_deck [file join $root benches dac_weights.sp]]
    write_file offset.sp [reused_deck [file join $root benches comparator_offset.sp]]
    write_file loss.sp [reused_deck [file join $root benches leakage.sp]]
    set parameter_decks {steps.sp offset.sp loss.sp}
}
set parameter_runs [start_decks $parameter_decks $directory]

if {[catch {code_edges} edges]} {
    finish_decks $parameter_runs
    stop $edges
}
lassign $edges edge(low) edge(high)

# POWER-DOWN
# The 1 MS/s power run also takes the converter through power-down with CLK
# running and back (benches/standby.tcl), in a folder of its own, so that the
# two longest single runs of the sign-off start together. It places its inputs
# from this run's code edges, found at the same corner on the same netlists.
set standby_channel ""
if {$logic eq "stdcell" && $mode eq "slow" && $single_code ne ""} {
    set standby_folder [file join $directory standby]
    file mkdir $standby_folder
    set env(SIGNOFF_DIR) $standby_folder
    set env(STANDBY_CODE_EDGES) $edges
    set standby_channel [open [list |tclsh [file join $root benches standby.tcl] down 2>@1] r]
    set env(SIGNOFF_DIR) $directory
}
if {$single_code ne ""} {
    set codes [list $single_code]
} elseif {[catch {endpoint::codes $edge(low) $code_low $edge(high) $code_high $inner $span_volts} codes]} {
    finish_decks $parameter_runs
    stop $codes
}
set inputs [endpoint::centres $edge(low) $code_low $edge(high) $code_high $codes]
if {$single_code eq "" && [lindex $inputs end] - [lindex $inputs 0] < $span_volts} {
    finish_decks $parameter_runs
    stop [format "the end inputs are %.4f V apart, less than %.2f V" \
        [expr {[lindex $inputs end] - [lindex $inputs 0]}] $span_volts]
}
set gain [expr {($code_high - $code_low) * $lsb_ideal / ($edge(high) - $edge(low))}]
set offset_lsb [expr {$code_low - 512 - $edge(low) / $lsb_ideal * $gain}]
puts [format "gain = %.5f" $gain]
puts [format "offset_lsb = %.3f" $offset_lsb]

# The top-plate parasitic attenuates the DAC steps but not the sampled input.
puts [format "cp_ratio_pct = %.3f" [expr {100.0 * ($gain - 1.0)}]]

# CONVERSIONS
proc conversion_deck {inputs power_file solver} {
    global vdd vcm slow release_ns first_track_ns period_ns per_run logic_netlist delay_setting
    set text [header]
    append text ".include $logic_netlist
.include [file join [pwd] spice sar_adc.spice]
$solver

vvdd vdd 0 pwl(0 0 2n {vdd})
vvref vref_src 0 pwl(0 0 2n {vref})
vvcm vcm_src 0 pwl(0 0 2n {vcm})
rref vref_src vref 50
rcm vcm_src vcm 50
vclock clock_src 0 pulse(0 {vdd} 0 0.5n 0.5n 7.8333n 16.6667n)
rclock clock_src clock 50
vreset reset_src 0 pwl(0 0 ${release_ns}n 0 [expr {$release_ns + 0.5}]n {vdd})
rreset reset_src reset_n 50
vslow slow_src 0 [expr {$slow ? "{vdd}" : 0}]
rslow slow_src slow 50
vpd pd_src 0 0
rpd pd_src pd 50
"
    # input steps just before each tracking phase
    set points_p "0 [expr {$vcm + [lindex $inputs 0] / 2}]"
    set points_n "0 [expr {$vcm - [lindex $inputs 0] / 2}]"
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        set t [expr {$first_track_ns + $k * $period_ns - 3.0}]
        set previous [lindex $inputs [expr {$k - 1}]]
        set input [lindex $inputs $k]
        append points_p " ${t}n [expr {$vcm + $previous / 2}] [expr {$t + 0.5}]n [expr {$vcm + $input / 2}]"
        append points_n " ${t}n [expr {$vcm - $previous / 2}] [expr {$t + 0.5}]n [expr {$vcm - $input / 2}]"
    }
    append text "vinp inp_src 0 pwl($points_p)
vinn inn_src 0 pwl($points_n)
rinp inp_src inp 50
rinn inn_src inn 50

* The macro's VDD pin is fed by one source for each block, so that each block's
* power is read. The bench's own loads hang on vdd.
vsupply_sample vdd_sample 0 pwl(0 0 2n {vdd})
vsupply_dac_p vdd_dac_p 0 pwl(0 0 2n {vdd})
vsupply_dac_n vdd_dac_n 0 pwl(0 0 2n {vdd})
vsupply_comparator vdd_comparator 0 pwl(0 0 2n {vdd})
vsupply_logic vdd_logic 0 pwl(0 0 2n {vdd})
xadc vdd_sample vdd_dac_p vdd_dac_n vdd_comparator vdd_logic 0 vref vcm inp inn clock reset_n slow pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_adc_core
"
    foreach pin {dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid} {
        append text "xload_$pin ${pin}_load $pin vdd 0 sg13g2_inv_1\n"
    }
    set count [llength $inputs]
    set stop [expr {$first_track_ns + $count * $period_ns + 10.0}]
    append text "
.tran 0.5n ${stop}n uic
.save v(vdd) v(vref) v(vref_src) v(vcm) v(vcm_src) v(valid) v(xadc.track)
+ i(vsupply_sample) i(vsupply_dac_p) i(vsupply_dac_n) i(vsupply_comparator) i(vsupply_logic)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
$delay_setting
run
"
    for {set k 1} {$k <= $count} {incr k} {
        append text "meas tran track_$k when v(xadc.track)=[expr {$vdd / 2}] rise=$k td=[expr {$first_track_ns - 8.0}]n\n"
        append text "meas tran valid_$k when v(valid)=[expr {$vdd / 2}] rise=$k td=[expr {$first_track_ns - 8.0}]n\n"
        foreach bit {9 8 7 6 5 4 3 2 1 0} {
            append text "meas tran bit_${k}_$bit find v(dout$bit) when v(valid)=[expr {$vdd / 2}] rise=$k td=[expr {$first_track_ns - 8.0}]n\n"
        }
    }
    append text "let vref_current = (v(vref_src) - v(vref)) / 50
let vcm_current = (v(vcm_src) - v(vcm)) / 50
let sample_current = -i(vsupply_sample)
let dac_p_current = -i(vsupply_dac_p)
let dac_n_current = -i(vsupply_dac_n)
let comparator_current = -i(vsupply_comparator)
let logic_current = -i(vsupply_logic)
wrdata $power_file v(vref) vref_current v(vcm) vcm_current v(vdd) sample_current v(vdd) dac_p_current v(vdd) dac_n_current v(vdd) comparator_current v(vdd) logic_current
.endc
.end
"
    return $text
}

proc write_conversions {decks solver} {
    global inputs per_run directory
    foreach deck $decks {
        set k [expr {$per_run * [string range [file rootname $deck] 3 end]}]
        set power_file [file join $directory [file rootname $deck].power.txt]
        write_file $deck [conversion_deck [lrange $inputs $k [expr {$k + $per_run - 1}]] $power_file $solver]
    }
}

set decks {}
for {set run 0} {$run * $per_run < [llength $inputs]} {incr run} {
    lappend decks run$run.sp
}
write_conversions $decks $solver
set failed [finish_decks [start_decks $decks]]

set stopped [stopped_decks $decks]
if {[llength $stopped]} {
    puts "runs again with $fallback_name after \"timestep too small\": $stopped"
    write_conversions $stopped $fallback_solver
    set kept {}
    foreach deck $failed {
        if {$deck ni $stopped} { lappend kept $deck }
    }
    set failed [concat $kept [finish_decks [start_decks $stopped]]]
}
lappend failed {*}[finish_decks $parameter_runs]
if {[llength $failed]} {
    stop "runs failed: $failed"
}

# CODES, LINEARITY AND POWER
set power_blocks {sample dac_p dac_n comparator logic}
set measured {}
set powers {}
set run 0
foreach deck $decks {
    set text [read_log $deck]
    set count [expr {min($per_run, [llength $inputs] - $run * $per_run)}]
    for {set k 1} {$k <= $count} {incr k} {
        set track($k) [expr {[value $text track_$k $deck] * 1e9}]
        set code 0
        foreach bit {9 8 7 6 5 4 3 2 1 0} {
            set level [value $text bit_${k}_$bit $deck]
            if {abs($level - $vdd / 2) < 0.3 * $vdd} {
                error "dc: $deck: DOUT$bit at $level V is no logic level"
            }
            if {$level > $vdd / 2} { incr code [expr {1 << $bit}] }
        }
        lappend measured $code
    }

    # the input must step inside the gap between conversions
    if {abs($track(1) - $first_track_ns) > 2.0} {
        error "dc: $deck: tracking starts at $track(1) ns, the input plan expects $first_track_ns ns"
    }
    for {set k 2} {$k <= $count} {incr k} {
        set spacing [expr {$track($k) - $track([expr {$k - 1}])}]
        if {abs($spacing - $period_ns) > 1.0} {
            error "dc: $deck: conversions $spacing ns apart, not $period_ns"
        }
    }

    # The VDD pin's power is the sum of its blocks.
    set columns [power::read_wrdata [file join $directory [file rootname $deck].power.txt] 14]
    set times [lindex $columns 0]
    set from [expr {$track(1) * 1e-9}]
    set to [expr {($track(1) + $count * $period_ns) * 1e-9}]
    set pin 0.0
    set total 0.0
    foreach volts {1 5 9 13 17 21 25} amps {3 7 11 15 19 23 27} supply [concat {vref vcm} $power_blocks] {
        set part [power::average $times [lindex $columns $volts] [lindex $columns $amps] $from $to]
        lappend supply_powers($supply) $part
        if {$supply in $power_blocks} { set pin [expr {$pin + $part}] }
        set total [expr {$total + $part}]
    }
    lappend supply_powers(vdd) $pin
    lappend powers $total
    incr run
}

foreach input $inputs code $codes reading $measured {
    puts [format "input %+.6f V  aimed at %4d  read %4d" $input $code $reading]
}
if {[llength $inputs] > 1} {
    puts [format "span_v = %.4f" [expr {[lindex $inputs end] - [lindex $inputs 0]}]]
}
if {[llength $inputs] >= 3} {
    lassign [endpoint::score $inputs $measured] worst index
    puts [format "endpoint_error_lsb = %.3f" $worst]
}

# MODEL AGREEMENT
# The model converts the same inputs in the same mode with this corner's measured
# parameters alone, noise and mismatch off. The two edges only placed the inputs.
if {$mismatch} {
    puts "model agreement: not checked in a mismatch sample"
}
if {$check_model} {
    if {[catch {
        set steps [dac_steps [file join $directory dac_steps.txt]]
        set text [read_log offset.sp]
        set comparator_offset [expr {1e-3 * [value $text offset_mv offset.sp]}]
        set text [read_log loss.sp]
        set held_loss [held_loss [value $text held_slow_mv loss.sp] [value $text held_fast_mv loss.sp]]

        set parameter_file [file join $directory model_params.txt]
        write_parameters $parameter_file [list temperature_c $env(SIGNOFF_TEMP) vref_v $env(SIGNOFF_VREF) \
            steps_v $steps cmp_offset_v $comparator_offset droop_v [expr {$held_loss * 160.0 / $loss_hold_ns}]]

        set image [model::build [file join $directory model]]
        set parameters [dict merge [model::read_parameters $parameter_file] {noise 0}]
        set model_codes [model::convert $image $parameters $inputs $slow]
        lassign [linearity::code_error $model_codes $measured] model_error index
    } message]} {
        stop "model run failed: $message"
    }
    puts [format "model_cp_ratio_pct = %.3f" [expr {100.0 * [dict get $parameters cp_ratio]}]]
    puts [format "comparator_offset_mv = %.4f" [expr {1e3 * $comparator_offset}]]
    puts [format "held_loss_mv = %.4f" [expr {1e3 * $held_loss}]]
    puts "model codes: $model_codes"
    puts [format "model_error_lsb = %g" $model_error]
}

# Power counts only where the logic is transistors too.
if {$logic eq "stdcell"} {
    set mean_power 0.0
    foreach p $powers { set mean_power [expr {$mean_power + $p / [llength $powers]}] }
    foreach supply [concat {vdd vref vcm} $power_blocks] {
        set mean 0.0
        foreach p $supply_powers($supply) { set mean [expr {$mean + $p / [llength $powers]}] }
        puts [format "power_%s_uw = %.2f" $supply [expr {$mean * 1e6}]]
    }
    puts [format "power_uw = %.2f" [expr {$mean_power * 1e6}]]
}
set k 0
foreach reading $measured {
    puts "code_$k = $reading"
    incr k
}

if {$standby_channel ne ""} {
    set report [read $standby_channel]
    if {[catch {close $standby_channel} message]} {
        puts -nonewline $report
        stop "power-down run failed: $message"
    }
    puts -nonewline $report
}
