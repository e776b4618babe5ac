#!/usr/bin/env tclsh
# usage: tclsh sweeps/delay_search.tcl
# Finds the largest DAC-request delay at which the co-simulated fast set still
# converts at ss_cold: coarse steps up to the first miss, then halving the gap.
# The delay is the logic's dac_delay parameter. The buffers and bridges add about
# 0.35 ns at tt before the request reaches the DAC driver, so the default 1.15 ns
# stands for 1.5 ns at the driver.

set coarse {2.15 3.15 4.15 5.15 6.15 7.15}
set resolution 0.5
file mkdir build/delay_search

proc trial {delay} {
    set log build/delay_search/delay_$delay.log
    set ::env(DAC_REQUEST_DELAY_NS) $delay
    catch {exec signoff sim sweeps/corners.toml dc_fast_delay --corner ss_cold --samples 0 > $log 2>@1}
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^row dc_linearity_fast_delay, (met|missed)[^:]*: (\S+) LSB} $text -> verdict figure]} {
        puts [format "delay %5.2f ns  %-6s  %s LSB" $delay $verdict $figure]
        return [expr {$verdict eq "met"}]
    }
    regexp -line {^row dc_linearity_fast_delay.*$} $text line
    puts [format "delay %5.2f ns  no figure  %s" $delay [expr {[info exists line] ? $line : "see $log"}]]
    return 0
}

set passed ""
set failed ""
foreach delay $coarse {
    if {[trial $delay]} {
        set passed $delay
    } else {
        set failed $delay
        break
    }
}
if {$passed eq ""} {
    puts "the set fails already at [lindex $coarse 0] ns; the CI rows hold it at 1.15 ns"
    exit 1
}
if {$failed eq ""} {
    puts "the set converts up to [lindex $coarse end] ns, the end of the search"
    exit 0
}
while {$failed - $passed > $resolution} {
    set middle [expr {($passed + $failed) / 2.0}]
    if {[trial $middle]} { set passed $middle } else { set failed $middle }
}
puts "largest delay that converts: $passed ns (fails at $failed ns)"
