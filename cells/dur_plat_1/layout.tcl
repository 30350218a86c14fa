source [file join [file dirname [info script]] core.tcl]

layout::begin dur_plat_1 $plat::sites
layout::frame
plat::draw 0 "" {D {D 1} P {P 2} Q {Q 3}}
layout::finish
