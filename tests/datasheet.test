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

# SEGMENT OFFSETS

proc offsets_folder {lines} {
    set spec [makeDirectory spec]
    file mkdir [file join $spec model tt]
    set handle [open [file join $spec model tt command.log] w]
    puts $handle [join $lines "\n"]
    close $handle
    return $spec
}

proc model_lines {} {
    set lines {"noise: half A 187.0 uVrms" "sndr_cal_db = 66.4" "sndr_uncal_db = 61.1" "converge_conversions = 14848" "alpha = 0.9983"}
    for {set i 0} {$i < 9} {incr i} {
        if {$i < 8} {
            lappend lines "offset_a${i}_lsb = [expr {-1.5 * $i}]"
        }
        lappend lines "offset_b${i}_lsb = [expr {2.25 * $i}]"
    }
    return $lines
}

test offsets-known {each half's offset goes to its own column and segment} -body {
    set text [exec tclsh [file join $root scripts datasheet_offsets.tcl] [offsets_folder [model_lines]]]
    set row [lmap cell [lrange [split [lindex [split $text "\n"] 5] |] 1 end-1] {string trim $cell}]
    set last [lmap cell [lrange [split [lindex [split $text "\n"] 10] |] 1 end-1] {string trim $cell}]
    list $row $last
} -result {{3 -4.50 6.75} {8 {} 18.00}}

test offsets-missing-figure {a model log without an offset fails} -body {
    exec tclsh [file join $root scripts datasheet_offsets.tcl] [offsets_folder [lrange [model_lines] 0 end-1]]
} -returnCodes error -match glob -result {*prints no offset_b8_lsb*}

test offsets-garbled {an unreadable figure fails} -body {
    exec tclsh [file join $root scripts datasheet_offsets.tcl] [offsets_folder [concat [model_lines] {"alpha2 = x1"}]]
} -returnCodes error -match glob -result {*unreadable figure*}

cleanupTests
