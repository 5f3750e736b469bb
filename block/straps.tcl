# The strap's numbers come from the row template, whose procs need Magic but are never called here.
source [file join [file dirname [info script]] .. cells template.tcl]

namespace eval axt_strap {}

# True when the master carries VMID on met2 across its full width and over the strap band
proc axt_strap::master_has_strap {master} {
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set bottom [expr {round(($axt::strap_y - $axt::strap_width / 2) * $dbu)}]
    set top [expr {round(($axt::strap_y + $axt::strap_width / 2) * $dbu)}]
    set width [$master getWidth]
    set mterm [$master findMTerm VMID]
    if {$mterm eq "NULL"} {
        return 0
    }
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            set layer [$box getTechLayer]
            if {$layer eq "NULL" || [$layer getName] ne "met2"} {
                continue
            }
            if {[$box xMin] <= 0 && [$box xMax] >= $width
                && [$box yMin] <= $bottom && [$box yMax] >= $top} {
                return 1
            }
        }
    }
    return 0
}

# Refuses every row whose VMID strap is cut: a row that does not span the core, or a placed
# instance with no full-width strap on a row. With filled set, every row must also be covered
# end to end, as it is after filler placement.
proc axt_strap::check_rows {{filled 0}} {
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    set rows [$block getRows]
    set problems {}
    if {[llength $rows] == 0} {
        error "straps: the block has no rows"
    }

    # ROWS SPAN THE CORE
    set spans {}
    foreach row $rows {
        set box [$row getBBox]
        if {[$box xMin] > [$core xMin] || [$box xMax] < [$core xMax]} {
            lappend problems "row [$row getName] runs from [$box xMin] to [$box xMax], not across the core"
        }
        dict lappend spans [$box yMin] [list [$box xMin] [$box xMax] [$row getName]]
    }
    dict for {y pieces} $spans {
        if {[llength $pieces] > 1} {
            lappend problems "rows at y = $y are cut into [llength $pieces] pieces"
        }
    }

    # INSTANCES ON ROWS
    set cover {}
    set checked {}
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} {
            continue
        }
        set master [$inst getMaster]
        set name [$master getName]
        set box [$inst getBBox]
        set on_row 0
        foreach row $rows {
            set row_box [$row getBBox]
            if {[$box yMax] > [$row_box yMin] && [$box yMin] < [$row_box yMax]
                && [$box xMax] > [$row_box xMin] && [$box xMin] < [$row_box xMax]} {
                set on_row 1
                break
            }
        }
        if {!$on_row} {
            continue
        }
        if {![dict exists $checked $name]} {
            dict set checked $name [master_has_strap $master]
        }
        if {![dict get $checked $name]} {
            lappend problems "[$inst getName] ($name) has no full-width VMID strap and cuts its row"
            continue
        }
        dict lappend cover [$box yMin] [list [$box xMin] [$box xMax]]
    }

    # ROWS COVERED END TO END
    if {$filled} {
        foreach row $rows {
            set row_box [$row getBBox]
            set y [$row_box yMin]
            set reach [$row_box xMin]
            set pieces [expr {[dict exists $cover $y] ? [dict get $cover $y] : {}}]
            foreach piece [lsort -integer -index 0 $pieces] {
                lassign $piece left right
                if {$left > $reach} {
                    lappend problems "row [$row getName] has no cell from $reach to $left"
                }
                set reach [expr {max($reach, $right)}]
            }
            if {$reach < [$row_box xMax]} {
                lappend problems "row [$row getName] has no cell from $reach to [$row_box xMax]"
            }
        }
    }

    if {[llength $problems] > 0} {
        error "straps: the VMID strap is cut\n  [join $problems "\n  "]"
    }
    puts "straps: [llength $rows] rows, every strap whole"
}
