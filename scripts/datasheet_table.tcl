# usage: tclsh datasheet_table.tcl LIMITS_TOML VALUES_CSV [LIMITS_TOML VALUES_CSV ...]
# Prints the datasheet's table of rows, one column a corner and one for mismatch samples, from the
# figures that a signoff run left in spec/values.csv, worst first by each row's own limit.
package require csv

set corners {tt ss_hot ss_cold ff_cold}

# ROWS OF A LIMITS FILE
# Only the keys the table needs: name, min, max, unit and stretch of every [[spec]].
proc read_rows {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        lappend starts [lindex $block 0]
    }
    lappend starts [string length $text]
    for {set i 0} {$i < [llength $starts] - 1} {incr i} {
        set body [string range $text [lindex $starts $i] [expr {[lindex $starts [expr {$i + 1}]] - 1}]]
        set row [dict create min "" max "" unit "" stretch 0]
        foreach key {name unit} {
            if {[regexp "\n$key = \"(\[^\"\]*)\"" $body -> value]} {
                dict set row $key $value
            }
        }
        foreach key {min max} {
            if {[regexp "\n$key = (\[-0-9.eE+\]+)" $body -> value]} {
                dict set row $key $value
            }
        }
        if {[regexp "\nstretch = true" $body]} {
            dict set row stretch 1
        }
        if {![dict exists $row name]} {
            error "a \[\[spec\]\] block of $path has no name"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "no \[\[spec\]\] rows in $path"
    }
    return $rows
}

# The worse of two figures under a row's limit: the larger for a max, the smaller for a min.
proc worse {row a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    if {[dict get $row min] ne "" && [dict get $row max] eq ""} {
        return [expr {min($a, $b)}]
    }
    return [expr {max($a, $b)}]
}

proc meets {row value} {
    set min [dict get $row min]
    set max [dict get $row max]
    return [expr {($min eq "" || $value >= $min) && ($max eq "" || $value <= $max)}]
}

proc limit_text {row} {
    set unit [dict get $row unit]
    set parts {}
    if {[dict get $row min] ne ""} {lappend parts "at least [dict get $row min] $unit"}
    if {[dict get $row max] ne ""} {lappend parts "at most [dict get $row max] $unit"}
    if {![llength $parts]} {return "printed"}
    return [string trim [join $parts ", "]]
}

proc figure_text {value} {
    if {$value eq ""} {return ""}
    return [format %.4g $value]
}

if {[llength $argv] < 2 || [llength $argv] % 2} {
    error "usage: datasheet_table.tcl LIMITS_TOML VALUES_CSV ..."
}

puts "| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Mismatch at tt | Status |"
puts "|---|---|---|---|---|---|---|---|"
foreach {limits values} $argv {
    set handle [open $values]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex [csv::split [lindex $lines 0]] 0] ne "row"} {
        error "$values does not start with the header of a values table"
    }
    set figures {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "unreadable line in $values: $line"
        }
        dict lappend figures [lindex $fields 0] [lrange $fields 1 2]
    }
    foreach row [read_rows $limits] {
        set name [dict get $row name]
        set cells {}
        set sampled ""
        set worst ""
        if {[dict exists $figures $name]} {
            foreach entry [dict get $figures $name] {
                lassign $entry where value
                set corner [lindex [split $where " ,"] 0]
                if {$corner in $::corners && ![string match "*sample*" $where]} {
                    dict set cells $corner [worse $row [expr {[dict exists $cells $corner] ? [dict get $cells $corner] : ""}] $value]
                } else {
                    set sampled [worse $row $sampled $value]
                }
                set worst [worse $row $worst $value]
            }
        }
        if {$worst eq ""} {
            set status "not measured"
        } elseif {[dict get $row min] eq "" && [dict get $row max] eq ""} {
            set status "printed"
        } elseif {[meets $row $worst]} {
            set status "met"
        } else {
            set status [expr {[dict get $row stretch] ? "missed (stretch)" : "not met"}]
        }
        set columns [lmap corner $::corners {figure_text [expr {[dict exists $cells $corner] ? [dict get $cells $corner] : ""}]}]
        puts "| $name | [limit_text $row] | [join $columns { | }] | [figure_text $sampled] | $status |"
    }
}
