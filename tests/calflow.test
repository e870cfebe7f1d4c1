package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow figures.tcl]

# FIGURE LINES

test figure-found {a figure line is read among others} -body {
    calflow::figure "setup_slack_ns = 61.2345\nhold_slack_ns = 0.1080\n" hold_slack_ns
} -result 0.1080

test figure-negative {a negative slack is read with its sign} -body {
    calflow::figure "noise\nsetup_slack_ns = -0.0421\n" setup_slack_ns
} -result -0.0421

test figure-prefix {a longer name that starts alike is not taken} -body {
    calflow::figure "setup_slack_slow_ns = 3.0\n" setup_slack_ns
} -returnCodes error -match glob -result {no line*}

test figure-missing {a log without the figure fails} -body {
    calflow::figure "\[ERROR STA-0171\] syntax error\n" setup_slack_ns
} -returnCodes error -match glob -result {no line*}

test figure-garbled {a value that is no number fails} -body {
    calflow::figure "hold_slack_ns = INF\n" hold_slack_ns
} -returnCodes error -match glob -result {*not a number*}

test figure-twice {two lines of one figure fail} -body {
    calflow::figure "cells = 10\ncells = 12\n" cells
} -returnCodes error -match glob -result {more than one*}

# WORST OF THE CORNERS

test worst-both-orders {the lower slack wins in either order} -body {
    list [calflow::worst {0.31 0.12}] [calflow::worst {0.12 0.31}] [calflow::worst {2.5 -0.4}]
} -result {0.12 0.12 -0.4}

test worst-empty {no corner is an error} -body {
    calflow::worst {}
} -returnCodes error -match glob -result {no values*}

# ROUTING VIOLATIONS

set short "  violation type: Short\n    srcs: net:_0412_ net:_0588_ \n    bbox = ( 101.2, 88.4 ) - ( 101.5, 88.54 ) on Layer met1\n"
set spacing "  violation type: Metal Spacing\n    srcs: net:_1130_ iterm:_2207_/A \n    bbox = ( 12.01, 40.2 ) - ( 12.3, 40.34 ) on Layer met2\n"

test drc-count {two markers in the report agree with the log's last count} -body {
    calflow::drc_violations "$short$spacing" "Number of violations = 3296.\nNumber of violations = 2.\n"
} -result 2

test drc-clean {an empty report after a clean last iteration is zero} -body {
    calflow::drc_violations "" "Number of violations = 441.\nNumber of violations = 0.\n"
} -result 0

test drc-disagree {a report that misses the log's last count fails} -body {
    calflow::drc_violations $short "Number of violations = 2.\n"
} -returnCodes error -match glob -result {*ends on 2 violations, its report lists 1}

test drc-stale-log {an earlier clean iteration does not hide a later count} -body {
    calflow::drc_violations "" "Number of violations = 0.\nNumber of violations = 191.\n"
} -returnCodes error -match glob -result {*ends on 191*}

test drc-garbled {an unknown line in the report fails} -body {
    calflow::drc_violations "${short}stray text\n" "Number of violations = 1.\n"
} -returnCodes error -match glob -result {unread line*}

test drc-no-log-count {a log without any count fails} -body {
    calflow::drc_violations "" "detailed_route crashed\n"
} -returnCodes error -match glob -result {*no count*}
