if {![info exists ::env(CALFLOW_ODB)] || ![file isfile $::env(CALFLOW_ODB)]} {
    error "CALFLOW_ODB names no file"
}
read_db $::env(CALFLOW_ODB)
set block [ord::get_db_block]

# CELLS
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
    if {[string match *decap* [$master getName]] || [string match *fill* [$master getName]]} continue
    incr cells
}
puts "cells = $cells"

# CORE AREA
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"

# ANTENNAS
puts "antenna_violations = [check_antennas]"
