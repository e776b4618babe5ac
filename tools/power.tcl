namespace eval power {}

# Columns of an ngspice wrdata file, as a list of lists. wrdata repeats the time
# column before every vector, so a file of n vectors has 2n columns.
proc power::read_wrdata {path vectors} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set columns [lrepeat [expr {2 * $vectors}] {}]
    set rows 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $vectors} {
            error "power: $path: expected [expr {2 * $vectors}] columns, got '$line'"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "power: $path: not a number: '$field'"
            }
            lset columns $index [concat [lindex $columns $index] $field]
            incr index
        }
        incr rows
    }
    if {$rows < 2} {
        error "power: $path holds $rows rows"
    }
    return $columns
}

# Value of a piecewise-linear waveform at time t
proc power::at {times values t} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    error "power: time $t lies after the data"
}

# Mean of the product volts * amps over [from, to], trapezoidal on the product.
# Current is positive into the macro, so delivered power is positive.
proc power::average {times volts amps from to} {
    set count [llength $times]
    if {$count < 2 || [llength $volts] != $count || [llength $amps] != $count} {
        error "power: waveforms of unequal or too short length"
    }
    if {!($to > $from)} {
        error "power: empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "power: window $from to $to lies outside the data"
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $previous} { error "power: time runs backwards at $t" }
        set previous $t
    }

    set product {}
    foreach v $volts i $amps { lappend product [expr {$v * $i}] }

    # window ends and the samples inside it
    set points [list [list $from [at $times $product $from]]]
    foreach t $times p $product {
        if {$t > $from && $t < $to} { lappend points [list $t $p] }
    }
    lappend points [list $to [at $times $product $to]]

    set energy 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] t0 p0
        lassign [lindex $points $k] t1 p1
        set energy [expr {$energy + 0.5 * ($p0 + $p1) * ($t1 - $t0)}]
    }
    return [expr {$energy / ($to - $from)}]
}
