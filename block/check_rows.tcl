source [file join [file dirname [info script]] straps.tcl]

axt_strap::check_rows 1
