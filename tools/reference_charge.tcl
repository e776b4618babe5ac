#!/usr/bin/env tclsh
# usage: tclsh tools/reference_charge.tcl [COUNT]
# Prints the codes whose conversion draws the most charge from VREF and VCM, for ideal
# capacitors with the tri-level steps of the DAC, in unit capacitors times volts.

set count [expr {[llength $argv] ? [lindex $argv 0] : 8}]
set vref 1.0
set vcm 0.5
set units_p {128 64 32 16 8 4 2 1 1}
set units_n {128 64 32 16 8 4 2 1 1}
set parasitic [expr {0.02 * 256}]
set total [expr {256 + $parasitic}]

proc plate {charge units bottoms} {
    global total
    set sum $charge
    foreach c $units b $bottoms { set sum [expr {$sum + $c * $b}] }
    return [expr {$sum / $total}]
}

# Charge that each source delivers into the bottom plates when they move
proc drawn {units old new top_old top_new} {
    global vref vcm
    set energy 0.0
    foreach c $units before $old after $new {
        set charge [expr {$c * (($after - $before) - ($top_new - $top_old))}]
        if {$after == $vref} {
            set energy [expr {$energy + $charge * $vref}]
        } elseif {$after == $vcm} {
            set energy [expr {$energy + $charge * $vcm}]
        }
    }
    return $energy
}

proc convert {input} {
    global vref vcm units_p units_n parasitic
    set top_p [expr {$vcm + $input / 2}]
    set top_n [expr {$vcm - $input / 2}]
    set bottom_p [lrepeat 9 $vcm]
    set bottom_n [lrepeat 9 $vcm]
    set charge_p [expr {$parasitic * $top_p}]
    set charge_n [expr {$parasitic * $top_n}]
    foreach c $units_p { set charge_p [expr {$charge_p + $c * ($top_p - $vcm)}] }
    foreach c $units_n { set charge_n [expr {$charge_n + $c * ($top_n - $vcm)}] }
    set energy 0.0
    set code 0
    for {set k 0} {$k < 9} {incr k} {
        set bit [expr {$top_p > $top_n}]
        set code [expr {($code << 1) | $bit}]
        set next_p $bottom_p
        set next_n $bottom_n
        lset next_p $k [expr {$bit ? 0.0 : $vref}]
        # group 0 of the N half never moves
        if {$k < 8} { lset next_n $k [expr {$bit ? $vref : 0.0}] }
        set new_p [plate $charge_p $units_p $next_p]
        set new_n [plate $charge_n $units_n $next_n]
        set energy [expr {$energy + [drawn $units_p $bottom_p $next_p $top_p $new_p]}]
        set energy [expr {$energy + [drawn $units_n $bottom_n $next_n $top_n $new_n]}]
        set bottom_p $next_p
        set bottom_n $next_n
        set top_p $new_p
        set top_n $new_n
    }
    set code [expr {($code << 1) | ($top_p > $top_n)}]

    # back to VCM while the next sample of the same input is tracked
    set energy [expr {$energy + [drawn $units_p $bottom_p [lrepeat 9 $vcm] $top_p [expr {$vcm + $input / 2}]]}]
    set energy [expr {$energy + [drawn $units_n $bottom_n [lrepeat 9 $vcm] $top_n [expr {$vcm - $input / 2}]]}]
    return [list $code $energy]
}

set lsb [expr {2.0 * $vref / 1024}]
set results {}
for {set aimed 0} {$aimed < 1024} {incr aimed} {
    set input [expr {($aimed - 511.5) * $lsb * (1 + $parasitic / 256)}]
    lappend results [convert $input]
}
set results [lsort -real -decreasing -index 1 $results]
foreach result [lrange $results 0 [expr {$count - 1}]] {
    puts [format "code %4d  %.2f" {*}$result]
}
puts [format "least: code %4d  %.2f" {*}[lindex $results end]]
