source [file join [file dirname [info script]] straps.tcl]

namespace eval axt_vmid {
    variable stripe_um      1.60  ;# met4 width, as the platform's VPWR and VGND stripes
    variable cut_offset_um  0.30  ;# two cuts a level, either side of the stripe centre
    variable met3_pad_x_um  1.00
    variable met3_pad_y_um  0.50  ;# 0.5 um2, over met3's 0.24 um2 minimum area
}

proc axt_vmid::um {value} {
    return [expr {round($value * [[ord::get_db_tech] getDbUnitsPerMicron])}]
}

# Centres of the gaps between the platform's met4 supply stripes, on a 10 nm grid
proc axt_vmid::stripe_centres {block} {
    variable stripe_um
    set spans {}
    foreach net [$block getNets] {
        if {![$net isSpecial] || [$net getName] eq "VMID"} {
            continue
        }
        foreach swire [$net getSWires] {
            foreach box [$swire getWires] {
                if {[$box isVia]} {
                    continue
                }
                if {[[$box getTechLayer] getName] eq "met4"} {
                    lappend spans [list [$box xMin] [$box xMax]]
                }
            }
        }
    }
    set spans [lsort -integer -index 0 -unique $spans]
    set grid [um 0.01]
    set centres {}
    for {set i 1} {$i < [llength $spans]} {incr i} {
        set left [lindex $spans [expr {$i - 1}] 1]
        set right [lindex $spans $i 0]
        if {$right - $left > 4 * [um $stripe_um]} {
            lappend centres [expr {(($left + $right) / 2 / $grid) * $grid}]
        }
    }
    if {[llength $centres] == 0} {
        error "vmid: no room between the met4 supply stripes for a VMID stripe"
    }
    return $centres
}

proc axt_vmid::draw {} {
    variable stripe_um
    variable cut_offset_um
    variable met3_pad_x_um
    variable met3_pad_y_um

    set block [ord::get_db_block]
    set tech [ord::get_db_tech]
    set core [$block getCoreArea]

    axt_strap::check_rows

    # NET AND GLOBAL CONNECTION
    set net [$block findNet VMID]
    if {$net eq "NULL"} {
        set net [odb::dbNet_create $block VMID]
    }
    $net setSpecial
    $net setSigType POWER
    add_global_connection -net VMID -inst_pattern {.*} -pin_pattern {^VMID$} -power
    global_connect

    set met3 [$tech findLayer met3]
    set met4 [$tech findLayer met4]
    set via2 [$tech findVia M2M3_PR_R]
    set via3 [$tech findVia M3M4_PR]
    foreach {name object} [list met3 $met3 met4 $met4 M2M3_PR_R $via2 M3M4_PR $via3] {
        if {$object eq "NULL"} {
            error "vmid: the technology has no $name"
        }
    }

    # MET4 STRIPES WITH A VIA STACK ON EVERY ROW
    set half [expr {[um $stripe_um] / 2}]
    set offset [um $cut_offset_um]
    set pad_x [expr {[um $met3_pad_x_um] / 2}]
    set pad_y [expr {[um $met3_pad_y_um] / 2}]
    set swire [odb::dbSWire_create $net ROUTED]
    set centres [stripe_centres $block]
    foreach x $centres {
        odb::dbSBox_create $swire $met4 [expr {$x - $half}] [$core yMin] \
            [expr {$x + $half}] [$core yMax] STRIPE
        foreach row [$block getRows] {
            set y [expr {[[$row getBBox] yMin] + [um $axt::strap_y]}]
            odb::dbSBox_create $swire $met3 [expr {$x - $pad_x}] [expr {$y - $pad_y}] \
                [expr {$x + $pad_x}] [expr {$y + $pad_y}] STRIPE
            foreach cut_x [list [expr {$x - $offset}] [expr {$x + $offset}]] {
                odb::dbSBox_create $swire $via2 $cut_x $y STRIPE
                odb::dbSBox_create $swire $via3 $cut_x $y STRIPE
            }
        }
    }

    # BLOCK PIN ON THE FIRST STRIPE
    set bterm [$block findBTerm VMID]
    if {$bterm eq "NULL"} {
        set bterm [odb::dbBTerm_create $net VMID]
    }
    $bterm setSigType POWER
    $bterm setIoType INOUT
    $bterm setSpecial
    set bpin [odb::dbBPin_create $bterm]
    set x [lindex $centres 0]
    odb::dbBox_create $bpin $met4 [expr {$x - $half}] [$core yMin] [expr {$x + $half}] [$core yMax]
    $bpin setPlacementStatus FIRM

    puts "vmid: [llength $centres] met4 stripes over [llength [$block getRows]] rows"
}

axt_vmid::draw
