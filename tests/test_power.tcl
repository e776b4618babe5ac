source [file join [file dirname [info script]] .. tools power.tcl]
source [file join [file dirname [info script]] harness.tcl]

# KNOWN ANSWERS
set times {0 1e-9 2e-9 3e-9 4e-9}
set volts {1.2 1.2 1.2 1.2 1.2}
set amps {100e-6 100e-6 100e-6 100e-6 100e-6}
check "constant 1.2 V at 100 uA is 120 uW" {abs([power::average $times $volts $amps 0 4e-9] - 120e-6) < 1e-12}

set amps {0 1e-3 2e-3 3e-3 4e-3}
check "ramp over the whole record" {abs([power::average $times $volts $amps 0 4e-9] - 2.4e-3) < 1e-12}
check "ramp over a window between samples" {abs([power::average $times $volts $amps 0.5e-9 1.5e-9] - 1.2e-3) < 1e-12}
set amps {-1e-3 -1e-3 -1e-3 -1e-3 -1e-3}
check "current out of the pin is negative power" {abs([power::average $times $volts $amps 0 4e-9] + 1.2e-3) < 1e-12}

# pulse of charge inside one sample step
set times {0 1e-9 1.1e-9 2e-9 10e-9}
set volts {1.0 1.0 1.0 1.0 1.0}
set amps {0 0 1e-3 0 0}
check "triangle pulse energy" {abs([power::average $times $volts $amps 0 10e-9] - 0.5e-3 * 1e-9 / 10e-9) < 1e-12}

# WRDATA FILE
set path [file join [file dirname [info script]] cases power_wrdata.txt]
set columns [power::read_wrdata $path 2]
check "wrdata columns read" {[llength $columns] == 4 && [lindex $columns 1 2] == 1.2 && [lindex $columns 3 2] == -2e-4}

# BAD INPUT
raises "window outside the data" { power::average {0 1 2} {1 1 1} {1 1 1} 0 3 }
raises "empty window" { power::average {0 1 2} {1 1 1} {1 1 1} 1 1 }
raises "time runs backwards" { power::average {0 2 1} {1 1 1} {1 1 1} 0 1 }
raises "unequal lengths" { power::average {0 1 2} {1 1} {1 1 1} 0 2 }
raises "garbled wrdata" { power::read_wrdata [file join [file dirname [info script]] cases power_garbled.txt] 2 }
raises "missing wrdata" { power::read_wrdata [file join [file dirname [info script]] cases no_such_file.txt] 2 }

if {$failures} {
    puts "power tests: $failures failed"
    exit 1
}
puts "power tests: all passed"
