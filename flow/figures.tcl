namespace eval calflow {}

# The one 'NAME = NUMBER' line of a figure in a tool's output
proc calflow::figure {text name} {
    set found [regexp -all -inline -line "^[regsub -all {\W} $name {\\&}] = (\\S+)\\s*$" $text]
    if {[llength $found] == 0} { error "no line '$name = ...'" }
    if {[llength $found] > 2} { error "more than one line '$name = ...'" }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# Violations in the detailed router's report, and the count that its log gave last
proc calflow::drc_violations {report log} {
    set count 0
    foreach line [split $report "\n"] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^\s*violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "unread line in the routing report: '$line'"
        }
    }
    set counts [regexp -all -inline {Number of violations = (\d+)} $log]
    if {![llength $counts]} { error "the routing log gives no count of violations" }
    set last [lindex $counts end]
    if {$last != $count} { error "the routing log ends on $last violations, its report lists $count" }
    return $count
}

proc calflow::worst {values} {
    if {![llength $values]} { error "no values" }
    return [tcl::mathfunc::min {*}$values]
}
