if {[info exists env(SIGNOFF_DIR)]} {
    set directory $env(SIGNOFF_DIR)
} else {
    set directory [file join build logic bench]
}
file mkdir $directory

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set designs [list \
    rtl rtl/sar_logic.sv \
    netlist build/logic/sar_logic_netlist.v]

# The comparator runs at the 5.0 ns decision time that its row allows, so that the
# b0 capture half a CLK cycle after the last pulse is tested at that limit.
set plusargs [list +inputs=tests/cases/logic_inputs.txt +decision_delay=5.0]

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

proc figure {log name design} {
    if {![regexp -line "^$name = (\\d+)\$" $log -> value]} {
        stop "$design run printed no $name"
    }
    return $value
}

# RUNS
set failures 0
set reset_unknowns 0
foreach {design source} $designs {
    if {![file exists $source]} {
        stop "$source is missing, run make logic first"
    }
    set image [file join $directory logic_$design.vvp]
    set compile_log [file join $directory logic_${design}_compile.log]
    set run_log [file join $directory logic_$design.log]
    file delete $image

    # -gspecify keeps the kit models' delayed clock and data nets driven; Icarus
    # prints a "sorry" for each of their ifnone paths and goes on.
    set command [list iverilog -g2012 -gspecify -s logic_tb -o $image tests/logic_tb.sv $source \
        model/sar_adc_model.sv [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
    if {[catch {exec {*}$command >& $compile_log}] || ![file exists $image]} {
        set handle [open $compile_log r]
        set lines [split [read $handle] "\n"]
        close $handle
        puts stderr [join [lsearch -all -inline -not -regexp $lines {sorry|Timing checks}] "\n"]
        stop "$design did not compile, see $compile_log"
    }

    if {[catch {exec vvp -n $image {*}$plusargs >& $run_log}]} {
        stop "$design run did not complete, see $run_log"
    }
    set handle [open $run_log r]
    set log [read $handle]
    close $handle
    set design_failures [figure $log failures $design]
    set design_unknowns [figure $log reset_unknowns $design]
    set codes 0
    regexp -line {^(\d+) codes checked} $log -> codes
    puts "$design: $design_failures failures, $design_unknowns unknown output bits at reset, $codes codes checked"
    foreach line [lrange [regexp -all -inline -line {^(?:FAIL|UNKNOWN) .*$} $log] 0 9] {
        puts "  $line"
    }
    incr failures $design_failures
    incr reset_unknowns $design_unknowns
}

puts "failures = $failures"
puts "reset_unknowns = $reset_unknowns"
