# Run from the repository root after synthesis: tclsh tests/run_logic_reset.tcl

set models $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set work build/logic
file mkdir $work

set designs [list \
    rtl rtl/sar_logic.sv \
    netlist $work/sar_logic_netlist.v]

# The kit models need -gspecify, otherwise Icarus stops on their specify
# blocks and the delayed clock and data nets stay undriven.
proc simulate {name source} {
    global models work
    if {![file exists $source]} {
        puts "$name: FAIL, $source is missing"
        return 0
    }
    set image $work/logic_reset_$name.vvp
    set command [list iverilog -g2012 -gspecify -o $image \
        tests/logic_reset_tb.sv $source $models/sg13g2_stdcell.v $models/sg13g2_udp.v]
    if {[catch {exec {*}$command 2>@1} message] && ![file exists $image]} {
        puts "$name: FAIL, compile error\n$message"
        return 0
    }
    set status [catch {exec vvp -n $image 2>@1} log]
    set log_file [open $work/logic_reset_$name.log w]
    puts $log_file $log
    close $log_file
    set passed [expr {$status == 0 && [regexp -line {^PASS: } $log] && ![regexp {FAIL} $log]}]
    if {$passed} {
        regexp -line {^PASS: .*$} $log line
        puts "$name: $line"
    } else {
        puts "$name: FAIL, see $work/logic_reset_$name.log"
        foreach line [lrange [split $log "\n"] 0 9] { puts "  $line" }
    }
    return $passed
}

set failures 0
foreach {name source} $designs {
    file delete $work/logic_reset_$name.vvp
    if {![simulate $name $source]} { incr failures }
}
puts "logic_reset_failures = $failures"
exit [expr {$failures > 0}]
