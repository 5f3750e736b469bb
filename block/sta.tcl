# Worst path of the routed block at each sign-off corner, on the project's Liberty and the SPEF that
# the flow's final step extracts. Every input is a file named in the environment, and a missing
# one stops the run, because a report on a partial design would still look complete.
foreach name {AXT_NETLIST AXT_SPEF AXT_SDC AXT_LIB_TT AXT_LIB_SS} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        puts stderr "sta.tcl: $name does not name a file"
        exit 1
    }
}

# CORNERS
define_corners tt ss
read_liberty -corner tt $::env(AXT_LIB_TT)
read_liberty -corner ss $::env(AXT_LIB_SS)

# DESIGN
read_verilog $::env(AXT_NETLIST)
link_design axt_block
read_spef $::env(AXT_SPEF)
read_sdc $::env(AXT_SDC)

# The SDC's virtual clock times every port-to-port path, so an unclocked or unconstrained endpoint
# here means a cell without arcs.
check_setup -verbose

# WORST PATHS
foreach corner {tt ss} {
    puts "AXT_CORNER $corner"
    report_checks -corner $corner -path_delay max -format full -fields {slew cap input_pin net} \
        -digits 3
}
exit 0
