#!/usr/bin/env tclsh
# usage: tclsh tools/crossings_table.tcl LOG_FOLDER
# Reads the "row ..." lines of the signoff sim logs that `make crossings` leaves and
# prints them as one reStructuredText table, a row of the table for each bench row.

set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory $folder]} {
    puts stderr "usage: crossings_table.tcl LOG_FOLDER"
    exit 2
}

set corners {}
set rows {}
set logs [lsort [glob -nocomplain -directory $folder *.log]]
if {![llength $logs]} {
    puts stderr "crossings_table: no logs in $folder"
    exit 1
}
foreach path $logs {
    lassign [split [file rootname [file tail $path]] .] bench corner
    if {$corner ni $corners} { lappend corners $corner }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), (met|missed|not measured)[^:]*: (.*)$} $line -> row verdict rest]} {
            if {$row ni $rows} { lappend rows $row }
            if {$verdict eq "not measured"} {
                set cell($row,$corner) "no figure"
            } else {
                regexp {^(\S+ \S+)} $rest -> figure
                set cell($row,$corner) [expr {$verdict eq "met" ? $figure : "$figure MISSED"}]
            }
            incr found
        }
    }
    if {!$found} {
        foreach row $rows {
            if {![info exists cell($row,$corner)]} { set cell($row,$corner) "" }
        }
        puts stderr "crossings_table: $path holds no row line"
        set failed 1
    }
}

puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - row"
foreach corner $corners { puts "     - $corner" }
foreach row $rows {
    puts "   * - $row"
    foreach corner $corners {
        puts "     - [expr {[info exists cell($row,$corner)] && $cell($row,$corner) ne "" ? $cell($row,$corner) : "not run"}]"
    }
}
exit [info exists failed]
