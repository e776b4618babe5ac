#!/usr/bin/env tclsh
# usage: tclsh benches/model.tcl

set root [pwd]
source [file join $root tools sampler_fit.tcl]
source [file join $root tools noise.tcl]
source [file join $root tools model.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_VCM SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)
set directory $env(SIGNOFF_DIR)
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

proc deck_of {source} {
    if {[catch {reused_deck $source} deck]} { fail $deck }
    return $deck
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
meas tran start when v(clk)=[expr {0.5 * $vdd}] rise=1
meas tran finish when common=[expr {0.5 * $vdd}] fall=1 td=2.2n
let integration = finish - start
echo integration_s = \$&integration
.endc
.end
"

# Sampler distortion and droop: the first 25 samples of the sampler bench's tone,
# 174.4 degrees apart. Samples 0 to 24 take the fundamental from 40 degrees through
# zero to the peaks on both sides. Each sample is read 9.7 ns after the switch opens
# and again 160 ns later, near the last decision of a fast conversion.
set tone_hz 2.421875e6
set tone_amplitude 1.0
set tone_period 200e-9
set tone_samples 25
set deck [deck_of [file join $root benches sampler.sp]]
foreach text {".param tone=1 offset=0 period=200n" "sin({vcm + offset} {0.5 * tone} 2.421875e6)"
        "sin({vcm - offset} {-0.5 * tone} 2.421875e6)"} {
    if {[string first $text $deck] < 0} { fail "benches/sampler.sp no longer holds '$text'" }
}
set cut [string first "* TONE, 64 COHERENT SAMPLES" $deck]
if {$cut < 0} { fail "benches/sampler.sp has no tone section" }
write_file tone.sp "[string range $deck 0 [expr {$cut - 1}]]
tran 5n [expr {5 * (43 + 40 * ($tone_samples - 1)) + 5}]n
linearize v(top_p) v(top_n)
let held = v(top_p) - v(top_n)
set toneplot = \$curplot
setplot new
let early = vector($tone_samples)
let late = vector($tone_samples)
let k = 0
while k < $tone_samples
  let early\[k\] = {\$toneplot}.held\[11 + 40 * k\]
  let late\[k\] = {\$toneplot}.held\[43 + 40 * k\]
  let k = k + 1
end
wrdata sampler_short.txt early late
.endc
.end
"

# Top-plate capacitance of one DAC half as it holds a sample: the array with its
# bottom plates at VCM, the open sampler, the comparator input with its clock low
# and the wire load. The 1 G resistor only sets the floating plate's operating point.
set probe_hz 1e6
write_file capacitance.sp "top-plate capacitance of one DAC half
[string range [header] [string first "\n" [header]] end]
vdd vdd 0 {vdd}
vvref vref 0 {vref}
vvcm vcm 0 {vcm}
vtrack track 0 0
vinp inp 0 {vcm}
vinn inn 0 {vcm}
xsample_p vdd 0 track inp inn top_p bootstrap_switch
xdac_p vdd 0 vref vcm top_p [lrepeat 18 0] cdac_side
xcompare vdd 0 0 top_p vcm cmp_p cmp_n comparator
xwire_top_p top_p 0 cparasitic c=10f
rbias top_p vcm 1g
itop 0 top_p dc 0 ac 1
.control
ac lin 1 $probe_hz $probe_hz
let side_f = imag(1 / v(top_p)) / (2 * pi * $probe_hz)
echo side_f = \$&side_f
.endc
.end
"

# The settled group steps and the comparator's own offset, from their benches
# The weights deck runs as three decks side by side; it is the longest block run here.
if {[catch {step_decks [deck_of [file join $root benches dac_weights.sp]]} step_texts]} { fail $step_texts }
set step_names {}
foreach text $step_texts {
    set name steps_[llength $step_names].sp
    write_file $name $text
    lappend step_names $name
}
set deck [deck_of [file join $root benches comparator_offset.sp]]
if {![regexp {while count < (\d+)} $deck -> bisections] || $bisections < 14} {
    fail "benches/comparator_offset.sp no longer bisects 14 times or more"
}
write_file offset.sp $deck

set decks [concat {noise.sp integration.sp tone.sp} $step_names {offset.sp capacitance.sp}]
set failed [run_decks $decks $directory]
if {[llength $failed]} { fail "block runs failed: $failed" }
foreach deck $decks {
    if {[catch {read_log $deck} log($deck)]} { fail $log($deck) }
}

# OFFSET AND NOISE
if {[catch {
    set cmp_offset_v [expr {1e-3 * [value $log(offset.sp) offset_mv offset.sp]}]
    set integration_s [value $log(integration.sp) integration_s integration.sp]
    set side_f [value $log(capacitance.sp) side_f capacitance.sp]
} message]} {
    fail $message
}
if {$integration_s <= 0.0 || $integration_s > 8e-9} { fail "integration time $integration_s s is out of the evaluation phase" }
if {!($side_f > 0.0)} { fail "top-plate capacitance of $side_f F" }
lassign [read_columns [file join $directory comparator_noise.txt] 2] frequencies densities
if {[catch {noise::integrated_sigma $frequencies $densities $integration_s} cmp_noise_v]} { fail $cmp_noise_v }

# DISTORTION AND DROOP
lassign [read_columns [file join $directory sampler_short.txt] 4] - early - late
if {[llength $early] != $tone_samples} { fail "sampler_short.txt holds [llength $early] samples" }
set phases {}
for {set k 0} {$k < $tone_samples} {incr k} {
    lappend phases [expr {2.0 * acos(-1) * $tone_hz * $tone_period * $k}]
}
if {[catch {
    set harmonics [sampler_fit::harmonics $phases $early]
    lassign [sampler_fit::terms $harmonics $tone_amplitude] sampler_a2 sampler_a3
    set droop_v [sampler_fit::droop $early $late 0.95]
} message]} {
    fail $message
}

if {[catch {merge_steps $directory; dac_steps [file join $directory dac_steps.txt]} steps_v]} { fail $steps_v }

# MODEL PARAMETERS
set parameter_file [file join $directory model_params.txt]
write_parameters $parameter_file [list temperature_c $env(SIGNOFF_TEMP) vref_v $vref steps_v $steps_v \
    unit_sigma 0.005 side_f $side_f cmp_offset_v $cmp_offset_v cmp_noise_v $cmp_noise_v \
    sampler_a2 $sampler_a2 sampler_a3 $sampler_a3 droop_v $droop_v]

# MODEL RUNS
if {[catch {
    set parameters [model::read_parameters $parameter_file]
    set image [model::build [file join $directory model]]
    set figures [model::dnl_figures $image [dict merge $parameters {noise 0}] 500 0.8]
    set figures [dict merge $figures [model::tone_figures $image $parameters 4096 5e6 2.42e6 0.5]]
    set distortion [model::distortion_figures $image $parameters $tone_amplitude]
} message]} {
    fail "the model runs failed: $message"
}

puts [format "comparator_offset_mv = %.4f" [expr {1e3 * $cmp_offset_v}]]
puts [format "integration_ns = %.4f" [expr {1e9 * $integration_s}]]
puts [format "comparator_noise_uv = %.1f (.noise estimate)" [expr {1e6 * $cmp_noise_v}]]
puts [format "side_pf = %.4f" [expr {1e12 * $side_f}]]
puts [format "cp_ratio_pct = %.3f" [expr {100.0 * [dict get $parameters cp_ratio]}]]
puts [format "sampler_hd2_dbc = %.2f" [dict get $harmonics hd2_dbc]]
puts [format "sampler_hd3_dbc = %.2f" [dict get $harmonics hd3_dbc]]
puts [format "sampler_a2 = %.4e" $sampler_a2]
puts [format "sampler_a3 = %.4e" $sampler_a3]
puts [format "droop_mv = %.4f" [expr {1e3 * $droop_v}]]
dict for {name value} $figures {
    puts "$name = $value"
}
puts [format "model_hd2_dbc = %.2f" [dict get $distortion model_hd2_dbc]]
puts [format "model_hd3_dbc = %.2f" [dict get $distortion model_hd3_dbc]]
puts [format "distortion_agreement_db = %.4f" \
    [expr {abs([dict get $harmonics hd3_dbc] - [dict get $distortion model_hd3_dbc])}]]
