source [file join [file dirname [info script]] straps.tcl]

# Fill goes in before routing, so that the router sees every row's strap whole. After
# routing the fill would close the strap over met2 wires laid across the gaps.
filler_placement $::env(AXT_FILL_CELLS)
global_connect
axt_strap::check_rows 1
