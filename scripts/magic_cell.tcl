# Runs one cell script and turns any Tcl error into a non-zero exit, which Magic
# does not do for a script given on its command line.
if {[catch {source $::env(AXT_CELL_SCRIPT)} message]} {
    puts stderr "error in $::env(AXT_CELL_SCRIPT): $message"
    puts stderr $::errorInfo
    exit 2
}
exit 0
