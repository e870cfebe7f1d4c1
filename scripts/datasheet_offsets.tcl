# usage: tclsh datasheet_offsets.tcl SPEC_FOLDER
# Prints the datasheet's tables of segment offsets, alpha and SNDR from the model bench's run
# folders (SPEC_FOLDER/model/CORNER/command.log) of one signoff run.
if {[llength $argv] != 1} {
    error "usage: datasheet_offsets.tcl SPEC_FOLDER"
}
set spec [lindex $argv 0]
set corners {}
foreach folder [lsort [glob -nocomplain -type d [file join $spec model *]]] {
    lappend corners [file tail $folder]
}
set corners [lsort -command {apply {{a b} {
    expr {[lsearch {tt ss_hot ss_cold ff_cold} $a] - [lsearch {tt ss_hot ss_cold ff_cold} $b]}
}}} $corners]
if {![llength $corners]} {
    error "no model run folders under $spec"
}

# FIGURES OF EACH CORNER
foreach corner $corners {
    set path [file join $spec model $corner command.log]
    if {![file readable $path]} {
        error "no model log at $path"
    }
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "unreadable figure in $path: $line"
            }
            dict set figures $corner $name $value
        }
    }
    close $handle
    foreach name {sndr_cal_db sndr_uncal_db converge_conversions alpha} {
        if {![dict exists $figures $corner $name]} {
            error "$path prints no $name"
        }
    }
}

proc cell {corner name} {
    global figures
    if {![dict exists $figures $corner $name]} {
        error "the model run at $corner prints no $name"
    }
    return [format %.2f [dict get $figures $corner $name]]
}

# OFFSETS
set header "| Segment |"
foreach half {A B} {
    foreach corner $corners {
        append header " $half, $corner |"
    }
}
puts $header
puts "|---|[string repeat ---| [expr {2 * [llength $corners]}]]"
for {set segment 0} {$segment < 9} {incr segment} {
    set line "| $segment |"
    foreach half {a b} {
        foreach corner $corners {
            if {$half eq "a" && $segment == 8} {
                append line "  |"
            } else {
                append line " [cell $corner offset_$half${segment}_lsb] |"
            }
        }
    }
    puts $line
}

# ALPHA AND SNDR
puts ""
puts "| Corner | alpha | Conversions to within 1 dB | SNDR calibrated, dB | SNDR uncalibrated, dB |"
puts "|---|---|---|---|---|"
foreach corner $corners {
    puts [format "| %s | %.4f | %d | %.1f | %.1f |" $corner [dict get $figures $corner alpha] \
        [expr {int([dict get $figures $corner converge_conversions])}] \
        [dict get $figures $corner sndr_cal_db] [dict get $figures $corner sndr_uncal_db]]
}
