foreach name {CALFLOW_LIB CALFLOW_ODB CALFLOW_SPEF CALFLOW_SDC} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        error "$name names no file"
    }
}

# DESIGN AND PARASITICS
read_liberty $::env(CALFLOW_LIB)
read_db $::env(CALFLOW_ODB)
read_spef $::env(CALFLOW_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(CALFLOW_SDC)

# OpenSTA times a port load set after the SPEF wrongly until the SPEF is read again.
read_spef $::env(CALFLOW_SPEF)

# SLACKS
foreach {figure side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} { error "no constrained path for $figure" }
    puts "$figure = [format %.4f $slack]"
}
