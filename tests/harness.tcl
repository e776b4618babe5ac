set failures 0
proc check {name condition} {
    global failures
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name"
        incr failures
    }
}
proc raises {name script} {
    global failures
    if {[catch {uplevel 1 $script}]} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name (no error)"
        incr failures
    }
}
