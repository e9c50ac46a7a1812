# Painting helpers for the block layouts

# Paint boxes and vias in um
proc um {v} {
    format %.3fum [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y dx {dy ""}} {
    if {$dy eq ""} {set dy $dx}
    rect $layer [expr {$x - $dx / 2.0}] [expr {$y - $dy / 2.0}] \
        [expr {$x + $dx / 2.0}] [expr {$y + $dy / 2.0}]
}

proc mcon {x y} {patch m1 $x $y 0.29; patch mcon $x $y 0.17}
proc via1 {x y} {patch m1 $x $y 0.32; patch m2 $x $y 0.32; patch via1 $x $y 0.26}
proc via2 {x y} {patch m2 $x $y 0.40; patch m3 $x $y 0.40; patch via2 $x $y 0.28}
proc via3 {x y} {patch m3 $x $y 0.44; patch m4 $x $y 0.44; patch via3 $x $y 0.32}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Draw one generator cell a size
# The kit's generators draw at the origin whatever the box holds, so
# each size is drawn once into its own cell and placed as an instance.
# Cell names carry the block's name, so blocks read into one macro never
# share a device cell.
proc device {gen w l {options {}}} {
    set name [string map {. p} "${::top}_${gen}_${w}_${l}"]
    if {![info exists ::cells($name)]} {
        load $name -silent
        set defaults [sky130::sky130_fd_pr__${gen}_defaults]
        sky130::sky130_fd_pr__${gen}_draw [dict merge $defaults [list w $w l $l] $options]
        load $::top -silent
        set ::cells($name) 1
    }
    return $name
}

# Give the ring pitch, terminal offsets and rail of a transistor cell
proc shape {gen w l} {
    set pmos [string match pfet* $gen]
    set gate [expr {$pmos ? 0.32 : 0.275}]
    dict create hx [expr {($l + 1.43) / 2.0}] \
        hy [expr {($w + 2 * $gate + 1.02) / 2.0}] \
        strip [expr {$l / 2.0 + 0.145}] pad [expr {$w / 2.0 + $gate}] \
        rail [expr {$pmos ? "VDD" : "VSS"}]
}

# Place a row of single fingers, {D G S} or dummy, with shared guard rings
# Gates on net top take a via on the upper poly contact, others the lower.
# Rows of different pitch must not share a ring side, because their tap
# contacts then fall too close. Every row stands 0.5 um clear of the
# last and joins its ring in li at the left end. On a narrow device,
# shift moves the tracks away from the gate vias to keep m2 space.
proc row {gen w l x0 base fingers top bottom body {shift 0}} {
    set cell [device $gen $w $l {nf 1 m 1 guard 1 full_metal 1}]
    set geometry [shape $gen $w $l]
    dict with geometry {}
    set yc [expr {$base + 0.5 + $hy}]
    rect li [expr {$x0 - 0.085}] $base [expr {$x0 + 0.085}] [expr {$yc - $hy}]

    # Spread the source and drain tracks over the diffusion
    # Tracks stay 0.54 um apart on a narrow device, so two nets keep m2 space.
    set count [llength $body]
    set pitch 0
    if {$count > 1} {set pitch [expr {min(1.5, max(0.54, ($w - 1.0) / ($count - 1)))}]}
    foreach net $body {
        set offset($net) [expr {([lsearch $body $net] - ($count - 1) / 2.0) * $pitch + $shift}]
    }

    # Tie rail terminals to the ring in li, drop a via1 for the rest
    set xc [expr {$x0 + $hx}]
    foreach finger $fingers {
        place $cell $xc $yc
        if {$finger eq "dummy"} {set finger [list $rail $rail $rail]}
        lassign $finger drain gate source
        foreach net [list $drain $source] side {-1 1} {
            set x [expr {$xc + $side * $strip}]
            if {$net eq $rail} {
                set half [expr {min(0.5, $w / 2.0)}]
                rect li $x [expr {$yc - $half}] [expr {$xc + $side * $hx}] [expr {$yc + $half}]
            } else {
                set y [expr {$yc + $offset($net)}]
                lappend ::points($net) [list $x $y]
                lappend ::vias [list $x $y]
            }
        }
        if {$gate eq $rail} {
            rect li [expr {$xc - 0.15}] [expr {$yc + $pad}] [expr {$xc + 0.15}] [expr {$yc + $hy}]
        } else {
            set y [expr {$gate eq $top ? $yc + $pad : $yc - $pad}]
            lappend ::points($gate) [list $xc $y]
            lappend ::vias [list $xc $y]
        }
        set xc [expr {$xc + 2 * $hx}]
    }
    set ::right [expr {max($::right, $xc - $hx)}]
    return [expr {$yc + $hy}]
}

# Tie a guard ring corner to its rail
proc tap {net x y} {
    mcon $x $y
    rect m1 [expr {$x - 0.8}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    lappend ::points($net) [list [expr {$x - 0.8}] $y]
    lappend ::vias [list [expr {$x - 0.8}] $y]
}

# Route the collected points: one m2 track a net and height, one m3
# trunk a net in the channel left of x0, ports run down to the buses
proc route {x0 nets ports} {
    foreach net $nets {
        set trunk($net) [expr {$x0 - 1.5 - [lsearch $nets $net]}]
    }
    foreach net [array names ::points] {
        set tx $trunk($net)
        set ys {}
        foreach point $::points($net) {
            lassign $point x y
            set key [format %.3f $y]
            lappend xs($net,$key) $x
            if {[lsearch $ys $key] < 0} {lappend ys $key}
        }
        foreach y $ys {
            set left [expr {min($tx, [tcl::mathfunc::min {*}$xs($net,$y)])}]
            set right [expr {max($tx, [tcl::mathfunc::max {*}$xs($net,$y)])}]
            rect m2 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
        }
        if {[dict exists $ports $net]} {
            set target [dict get $ports $net]
            lappend ys $::bus($target)
            reach $target $tx
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect m3 [expr {$tx - 0.2}] [expr {$low - 0.2}] [expr {$tx + 0.2}] [expr {$high + 0.2}]
        foreach y $ys {via2 $tx $y}
    }
    foreach v $::vias {via1 {*}$v}
    array unset ::points
    set ::vias {}
}

# Extend a bus to a riser
proc reach {net x} {
    if {![info exists ::reach($net)] || $x > $::reach($net)} {set ::reach($net) $x}
}

# Place a MIM unit centred on its mimcap, which lies 0.73 um left of the
# cell centre because of the bottom plate contact
proc capacitor {size x y} {
    lassign $size w l
    set cell [device cap_mim_m3_1 $w $l]
    place $cell [expr {$x + 0.73}] $y
}

# Write the block's stream file
proc write_stream {} {
    puts "$::top: writing build/layout/$::top.gds"
    select top cell
    file mkdir build/layout
    gds write build/layout/$::top.gds
}
