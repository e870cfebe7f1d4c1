package require tcltest
namespace import ::tcltest::*

set root [file join [file dirname [file normalize [info script]]] ..]
set limits [file join $root tests cases limits_two_rows.toml]

proc table {values} {
    global root limits
    set path [makeFile $values values.csv]
    return [exec tclsh [file join $root scripts datasheet_table.tcl] $limits $path]
}

proc row_of {text name} {
    foreach line [split $text "\n"] {
        if {[string match "| $name |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    error "no row $name"
}

set header "row,where,value,unit,netlist"

test datasheet-max-worst {a max row keeps the larger figure of a corner, in either order} -body {
    set first [row_of [table "$header\nerror_row,tt part=0,2.5,mV,schematic\nerror_row,tt part=1,4.0,mV,schematic\n"] error_row]
    set second [row_of [table "$header\nerror_row,tt part=0,4.0,mV,schematic\nerror_row,tt part=1,2.5,mV,schematic\n"] error_row]
    list [lindex $first 2] [lindex $second 2] [lindex $first end]
} -result {4 4 met}

test datasheet-min-worst {a min row keeps the smaller figure, in either order} -body {
    set first [row_of [table "$header\nmargin_row,ss_hot,88.0,deg,layout\nmargin_row,ss_hot,61.0,deg,layout\n"] margin_row]
    set second [row_of [table "$header\nmargin_row,ss_hot,61.0,deg,layout\nmargin_row,ss_hot,88.0,deg,layout\n"] margin_row]
    list [lindex $first 3] [lindex $second 3]
} -result {61 61}

test datasheet-missed {a figure past its limit is not met, and a sample goes to the mismatch column} -body {
    set row [row_of [table "$header\nerror_row,tt,3.0,mV,schematic\nerror_row,\"tt, worst of 10 samples\",12.0,mV,schematic\n"] error_row]
    list [lindex $row 2] [lindex $row 6] [lindex $row end]
} -result {3 12 {not met}}

test datasheet-unmeasured {a row without figures says so} -body {
    lindex [row_of [table "$header\n"] margin_row] end
} -result {not measured}

test datasheet-garbled {a garbled figure fails} -body {
    table "$header\nerror_row,tt,abc,mV,schematic\n"
} -returnCodes error -match glob -result {*unreadable line*}

test datasheet-missing {a missing values table fails} -body {
    exec tclsh [file join $root scripts datasheet_table.tcl] $limits /nonexistent/values.csv
} -returnCodes error -match glob -result {*}

cleanupTests
