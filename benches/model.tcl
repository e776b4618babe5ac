#!/usr/bin/env tclsh
# usage: tclsh benches/model.tcl

set root [pwd]
source [file join $root tools weights.tcl]
source [file join $root tools sampler_fit.tcl]
source [file join $root tools noise.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_VCM SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set vdd $env(SIGNOFF_VDD)
set vcm $env(SIGNOFF_VCM)
set vref $env(SIGNOFF_VREF)
set directory $env(SIGNOFF_DIR)
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set lsb_ideal [expr {2.0 * $vref / 1024}]

source [file join $root benches block_run.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# A deck bench of the project, run here with the corner's header and netlist in
# place of its own includes.
proc reused_deck {source} {
    set lines [split [read_text $source] "\n"]
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\s*\.(?:include|INCLUDE)\s}]
    return "[lindex $lines 0]\n[string range [header] [string first "\n" [header]] end][join $body "\n"]"
}

# wrdata columns, one list each
proc read_columns {path count} {
    set columns [lrepeat $count {}]
    foreach line [split [string trim [read_text $path]] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} { fail "$path: unreadable line '$line'" }
        for {set k 0} {$k < $count} {incr k} {
            set value [lindex $fields $k]
            if {![string is double -strict $value]} { fail "$path: '$value' is not a number" }
            lset columns $k end+1 $value
        }
    }
    return $columns
}

# COMPARATOR COPY
# The noise deck needs the first-stage nodes of the comparator as nodes of its own,
# so the comparator of the corner's netlist is copied in flat with its internal
# nodes prefixed.
proc flat_comparator {ports} {
    set text [read_text $::env(SIGNOFF_NETLIST)]
    regsub -all {\n\+} $text " " text
    set inside 0
    set body {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq "comparator"} {
            set inside 1
            set pins [lrange $words 2 end]
            if {[llength $pins] != [llength $ports]} { fail "the comparator has [llength $pins] pins" }
            foreach pin $pins port $ports { set map($pin) $port }
            continue
        }
        if {!$inside} continue
        if {$key eq ".ends"} {
            set inside 0
            break
        }
        if {[string index $key 0] ne "x"} { fail "unexpected line in the comparator: $line" }
        set settings [lsearch -all -inline -glob [lrange $words 1 end] *=*]
        set rest [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set model [lindex $rest end]
        set nodes {}
        foreach node [lrange $rest 0 end-1] {
            lappend nodes [expr {[info exists map($node)] ? $map($node) : "cmp_$node"}]
        }
        lappend body "[lindex $words 0]_flat [join $nodes] $model [join $settings]"
    }
    if {[llength $body] == 0} { fail "no comparator in $::env(SIGNOFF_NETLIST)" }
    return [join $body "\n"]
}

# BLOCK RUNS
# Comparator noise: the first stage at the middle of its integration, with the clock
# held high and its two integration nodes held at 0.75 VDD through 1 H chokes, which
# set the operating point and are open at the frequencies that matter.
write_file noise.sp "comparator input-referred noise
[string range [header] [string first "\n" [header]] end]
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 {vcm}
vmid mid 0 {0.75 * vdd}
lhold_p cmp_dip mid 1
lhold_n cmp_din mid 1
[flat_comparator {vdd 0 clk inp inn outp outn}]
.control
noise v(cmp_dip, cmp_din) vinp dec 20 1k 100g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum
.endc
.end
"

# Integration time: from the clock edge to where the common mode of the integration
# nodes reaches VDD/2, which is where the reset devices start to release the latch.
write_file integration.sp "comparator integration time
[string range [header] [string first "\n" [header]] end]
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 2n 0.5n 0.5n 7.83n 16.667n)
rclk clk_src clk 50
vinp inp 0 {vcm}
vinn inn 0 {vcm + 1m}
xcompare vdd 0 clk inp inn outp outn comparator
xload_p outp_load outp vdd 0 sg13g2_inv_1
xload_n outn_load outn vdd 0 sg13g2_inv_1
.ic v(outp)=0
.control
save v(clk) v(xcompare.dip) v(xcompare.din)
tran 5p 9n
let common = (v(xcompare.dip) + v(xcompare.din)) / 2
meas tran start when v(clk)=[expr {0.5 * $env(SIGNOFF_VDD)}] rise=1
meas tran finish when common=[expr {0.5 * $env(SIGNOFF_VDD)}] fall=1 td=2.2n
let integration = finish - start
echo integration_s = \$&integration
.endc
.end
"

# Sampler distortion and droop: a short 12-sample stretch of the sampler's 2.42 MHz
# tone. Each sample is read 9.7 ns after the switch opens and again 160 ns later,
# near the last decision of a fast conversion.
set tone_hz 2.421875e6
set deck [reused_deck [file join $root benches sampler.sp]]
set cut [string first "* TONE, 64 COHERENT SAMPLES" $deck]
if {$cut < 0} { fail "benches/sampler.sp has no tone section" }
write_file tone.sp "[string range $deck 0 [expr {$cut - 1}]]
tran 5n 2.5u
linearize v(top_p) v(top_n)
let held = v(top_p) - v(top_n)
set toneplot = \$curplot
setplot new
let early = vector(12)
let late = vector(12)
let k = 0
while k < 12
  let early\[k\] = {\$toneplot}.held\[11 + 40 * k\]
  let late\[k\] = {\$toneplot}.held\[43 + 40 * k\]
  let k = k + 1
end
wrdata sampler_short.txt early late
.endc
.end
"

# The settled group steps and the comparator's own offset, from their benches
write_file steps.sp [reused_deck [file join $root benches dac_weights.sp]]

# The edges need less resolution here than in the DC sets, tracking starts after
# 12 ns of boot-capacitor charge instead of 30, and the offset search takes fewer
# steps, to keep a run within its CPU budget.
set steps 7
set span_lsb 12.0
set track_start_ns 12.0
write_edge_decks
set deck [reused_deck [file join $root benches comparator_offset.sp]]
if {![regsub {while count < 16} $deck {while count < 8} deck]} { fail "benches/comparator_offset.sp has no 16-step search" }
write_file offset.sp $deck

set decks {edge_low.sp edge_high.sp noise.sp integration.sp tone.sp steps.sp offset.sp}
set failed [run_decks $decks $directory]
if {[llength $failed]} { fail "block runs failed: $failed" }
foreach deck $decks {
    if {[catch {read_log $deck} log($deck)]} { fail $log($deck) }
}

# OFFSET, NOISE AND DISTORTION
set cmp_offset_v [expr {1e-3 * [value $log(offset.sp) offset_mv offset.sp]}]
set integration_s [value $log(integration.sp) integration_s integration.sp]
if {$integration_s <= 0.0 || $integration_s > 8e-9} { fail "integration time $integration_s s is out of the evaluation phase" }
lassign [read_columns [file join $directory comparator_noise.txt] 2] frequencies densities
set cmp_noise_v [noise::integrated_sigma $frequencies $densities $integration_s]

lassign [read_columns [file join $directory sampler_short.txt] 4] - early - late
set phases {}
for {set k 0} {$k < [llength $early]} {incr k} {
    lappend phases [expr {2.0 * acos(-1) * $tone_hz * 200e-9 * $k}]
}
lassign [sampler_fit::fit $phases $early] sampler_a2 sampler_a3 tone_amplitude
set droop_v [sampler_fit::droop $early $late 0.95]

# GROUP STEPS, GAIN AND OFFSET
# The measured steps give the ratios of the groups. The two edges set the gain,
# by one factor on every step, and the offset against the model's own levels.
lassign [read_columns [file join $directory dac_steps.txt] 2] - measured_steps
if {[llength $measured_steps] != 9} { fail "dac_steps.txt holds [llength $measured_steps] steps" }
if {[catch {read_edges} edges]} { fail $edges }
lassign $edges edge_low edge_high
proc held {v} {
    global sampler_a2 sampler_a3
    return [expr {$v + $sampler_a2 * $v * $v + $sampler_a3 * $v * $v * $v}]
}
set levels [weights::transitions $measured_steps]
set model_span [expr {[lindex $levels [expr {$code_high - 1}]] - [lindex $levels [expr {$code_low - 1}]]}]
set scale [expr {([held $edge_high] - [held $edge_low]) / $model_span}]
set steps_v [lmap step $measured_steps {expr {$step * $scale}}]
set levels [weights::transitions $steps_v]
set offset_v [expr {[lindex $levels [expr {$code_low - 1}]] - [held $edge_low] + $cmp_offset_v}]
set gain [expr {($code_high - $code_low) * $lsb_ideal / ($edge_high - $edge_low)}]

puts [format "gain = %.5f" $gain]
puts [format "offset_mv = %.3f" [expr {1e3 * $offset_v}]]
puts [format "step_scale = %.5f" $scale]
puts [format "comparator_offset_mv = %.4f" [expr {1e3 * $cmp_offset_v}]]
puts [format "integration_ns = %.4f" [expr {1e9 * $integration_s}]]
puts [format "comparator_noise_uv = %.1f (.noise estimate)" [expr {1e6 * $cmp_noise_v}]]
puts [format "sampler_a2 = %.4e" $sampler_a2]
puts [format "sampler_a3 = %.4e" $sampler_a3]
puts [format "droop_mv = %.4f" [expr {1e3 * $droop_v}]]

# MODEL PARAMETERS
# The array holds 256 units of 6.3 fF a side; the gain adds the top-plate parasitic.
set parameters [file join $directory model_params.txt]
set handle [open $parameters w]
puts $handle "temperature_c $env(SIGNOFF_TEMP)"
puts $handle "vref_v $vref"
puts $handle "steps_v [join $steps_v]"
puts $handle "units 128 64 32 16 8 4 2 1 1"
puts $handle "unit_sigma 0.005"
puts $handle "side_f [expr {256 * 6.3e-15 * $gain}]"
puts $handle "offset_v $offset_v"
puts $handle "cmp_offset_v $cmp_offset_v"
puts $handle "cmp_noise_v $cmp_noise_v"
puts $handle "sampler_a2 $sampler_a2"
puts $handle "sampler_a3 $sampler_a3"
puts $handle "droop_v $droop_v"
close $handle

# MODEL RUNS
if {[catch {exec tclsh [file join $root tools model.tcl] $parameters [file join $directory model] draws tone 2>@1} output]} {
    puts $output
    fail "the model runs failed"
}
puts $output
