namespace eval axt {
    # ROW NUMBERS (doc/template.md)
    variable site_width   0.46
    variable row_height   2.72
    variable rail_half    0.24      ;# met1 rails are 0.48 um, centred on y = 0 and 2.72
    variable li_rail_half 0.085
    variable strap_y      1.36      ;# VMID strap centre, the row centre, so flipped rows agree
    variable strap_width  0.28      ;# via2 width, so a via2 lands anywhere on the strap
    variable nwell_bottom 1.305
    variable nwell_top    2.91
    variable nwell_over   0.19
    variable nsdm_top     1.015
    variable psdm_bottom  1.355
    variable hvtp_bottom  1.25
    variable implant_edge 0.19

    variable root [pwd]
    variable build [expr {[info exists ::env(AXT_BUILD)] ? $::env(AXT_BUILD) : "build"}]
    variable name ""
    variable width 0.0
    variable ports {}
}

proc axt::um {value} {
    return [format "%.3fum" $value]
}

proc axt::internal {value} {
    # magscale 1 2 on the sky130A tech: one internal unit is 5 nm
    return [expr {int(round($value / 0.005))}]
}

proc axt::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Square 0.17 um contact centred on (x, y)
proc axt::contact {type x y} {
    set half 0.085
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# mcon with met1 pad: 0.03 um all round, 0.06 um in one direction (ct.4, met1.5)
proc axt::mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    contact viali $x $y
}

# via1 drawn as Magic's 0.26 um contact, with met1 and met2 pads 0.03 um wider in x
proc axt::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Port label over a box, numbered in the schematic's port order so the LEF agrees
proc axt::pin {text layer x1 y1 x2 y2 use {class bidirectional} {shape ""}} {
    variable ports
    set index [lsearch -exact $ports $text]
    if {$index < 0} {
        error "port $text is not in the port list $ports"
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $text center $layer
    port make [expr {$index + 1}]
    port use $use
    port class $class
    if {$shape ne ""} {
        port shape $shape
    }
}

proc axt::begin {cell sites port_list {lef_class CORE}} {
    variable root
    variable build
    variable name
    variable width
    variable ports
    variable site_width

    set name $cell
    set width [expr {$sites * $site_width}]
    set ports $port_list

    foreach folder {mag gds} {
        file mkdir [file join $root $build $folder]
    }
    # Magic takes the folder into the cell name unless it loads from the .mag folder
    cd [file join $root $build mag]
    file delete -force $cell.mag
    snap internal
    load $cell -silent
    property LEFclass $lef_class
    property LEFsite unithd
    property LEFsymmetry "X Y"

    rails
    strap
}

# RAILS
proc axt::rails {} {
    variable width
    variable row_height
    variable rail_half
    variable li_rail_half
    variable site_width

    rect metal1 0 -$rail_half $width $rail_half
    rect metal1 0 [expr {$row_height - $rail_half}] $width [expr {$row_height + $rail_half}]
    rect locali 0 -$li_rail_half $width $li_rail_half
    rect locali 0 [expr {$row_height - $li_rail_half}] $width [expr {$row_height + $li_rail_half}]
    for {set x [expr {$site_width / 2}]} {$x < $width} {set x [expr {$x + $site_width}]} {
        contact viali $x 0
        contact viali $x $row_height
    }
    pin VGND metal1 0 -$rail_half $width $rail_half ground bidirectional abutment
    pin VPWR metal1 0 [expr {$row_height - $rail_half}] $width [expr {$row_height + $rail_half}] \
        power bidirectional abutment
}

# VMID STRAP
proc axt::strap {} {
    variable width
    variable strap_y
    variable strap_width
    set half [expr {$strap_width / 2}]
    rect metal2 0 [expr {$strap_y - $half}] $width [expr {$strap_y + $half}]
    pin VMID metal2 0 [expr {$strap_y - $half}] $width [expr {$strap_y + $half}] \
        power bidirectional abutment
}

# WELLS AND BODY LABELS
proc axt::wells {{body_labels 1}} {
    variable width
    variable nwell_bottom
    variable nwell_top
    variable nwell_over
    variable row_height
    rect nwell -$nwell_over $nwell_bottom [expr {$width + $nwell_over}] $nwell_top
    rect pwell 0.015 0.19 [expr {$width - 0.015}] 0.975
    if {!$body_labels} {
        return
    }
    pin VPB nwell 0.145 [expr {$row_height - 0.085}] 0.315 [expr {$row_height + 0.085}] power
    pin VNB pwell 0.145 0.19 0.315 0.36 ground
}

# Implant and marker hints, full cell width, so that neighbours' implants merge
proc axt::hints {{kind logic}} {
    variable width
    variable row_height
    variable implant_edge
    variable nsdm_top
    variable psdm_bottom
    variable hvtp_bottom
    set w [internal $width]
    set top [internal [expr {$row_height + $implant_edge}]]
    set bottom [internal -$implant_edge]
    if {$kind eq "tap"} {
        property MASKHINTS_NSDM "0 $bottom $w [internal 0.19] 0 [internal 1.395] $w [internal 2.53]"
        property MASKHINTS_PSDM "0 [internal 0.19] $w [internal 0.975] 0 [internal 2.53] $w $top"
    } else {
        property MASKHINTS_NSDM "0 $bottom $w [internal $nsdm_top]"
        property MASKHINTS_PSDM "0 [internal $psdm_bottom] $w $top"
    }
    property MASKHINTS_HVTP "0 [internal $hvtp_bottom] $w [internal $row_height]"
    property MASKHINTS_STDCELL "0 0 $w [internal $row_height]"
}

proc axt::finish {{kind logic}} {
    variable root
    variable build
    variable name
    variable width
    variable row_height

    hints $kind
    box 0 0 [internal $width] [internal $row_height]
    property FIXED_BBOX [box values]

    select top cell
    drc catchup
    set errors [drc listall count total]
    if {$errors != 0} {
        set report "$name: Magic DRC reports $errors errors"
        foreach {why boxes} [drc listall why] {
            append report "\n  $why: $boxes"
        }
        error $report
    }

    save $name
    gds write [file join $root $build gds $name.gds]
    lef write [file join $root $build mag $name.lef]
    puts "$name: written"
}
