# Difference readout layout

# Pins on the right edge, top to bottom, and the port order of the subcircuit
set pins {OUT VDD VSS ILK ITH IR V2 V1}
set ports {VDD VSS V1 V2 IR ITH ILK OUT}

# Routed nets, one m3 trunk each left of the rows
set nets {VSS VDD V1 V2 IR ITH ILK OUT TAIL S1 S2 C1 C2 DM X1 X2 replica sense_bias clamp_gate}

source [file dirname [info script]]/draw.tcl

# Place a row of narrow single fingers
# As row, but a 1 or 2 um wide finger has no room to spread its source and
# drain tracks, so each net takes the height given in heights (offset from
# the row centre, default 0, "-" for a net wired by hand). A diode's drain
# joins its gate contact in m1 and takes no track of its own. Gates go to
# the upper contact for net top, to the lower one for every other net.
proc unit_row {gen w l x0 base fingers top heights} {
    set cell [device $gen $w $l {nf 1 m 1 guard 1 full_metal 1}]
    set geometry [shape $gen $w $l]
    dict with geometry {}
    set yc [expr {$base + 0.5 + $hy}]
    rect li [expr {$x0 - 0.085}] $base [expr {$x0 + 0.085}] [expr {$yc - $hy}]

    set xc [expr {$x0 + $hx}]
    foreach finger $fingers {
        place $cell $xc $yc
        if {$finger eq "dummy"} {set finger [list $rail $rail $rail]}
        lassign $finger drain gate source
        set up [expr {$gate eq $top ? 1 : -1}]
        foreach net [list $drain $source] side {-1 1} {
            set x [expr {$xc + $side * $strip}]
            if {$net eq $rail} {
                rect li $x [expr {$yc - 0.5}] [expr {$xc + $side * $hx}] [expr {$yc + 0.5}]
            } elseif {$net eq $gate} {
                rect m1 [expr {$x + $side * 0.115}] [expr {$yc + $up * ($w / 2.0 - 0.1)}] \
                    [expr {$xc + $side * ($l / 2.0 - 0.1)}] [expr {$yc + $up * ($pad + 0.115)}]
            } else {
                set dy 0
                if {[dict exists $heights $net]} {set dy [dict get $heights $net]}
                if {$dy ne "-"} {
                    lappend ::points($net) [list $x [expr {$yc + $dy}]]
                    lappend ::vias [list $x [expr {$yc + $dy}]]
                }
            }
        }
        if {$gate eq $rail} {
            rect li [expr {$xc - 0.15}] [expr {$yc + $pad}] [expr {$xc + 0.15}] [expr {$yc + $hy}]
        } else {
            set y [expr {$yc + $up * $pad}]
            lappend ::points($gate) [list $xc $y]
            lappend ::vias [list $xc $y]
        }
        set xc [expr {$xc + 2 * $hx}]
    }
    set ::right [expr {max($::right, $xc - $hx)}]
    return [expr {$yc + $hy}]
}

# Repeat a finger pattern
proc repeat {count pattern} {
    set fingers {}
    for {set i 0} {$i < $count} {incr i} {lappend fingers {*}$pattern}
    return $fingers
}

# Draw the clamp capacitor beside the clamp row
# The top plate comes out in m4 and drops to m2 at the height of the clamp
# gate track, 1.5 um clear of the bottom plate for the MIM spacing rules.
# The bottom plate drops to m2 at the row centre, where ITH runs.
proc clamp_capacitor {x y} {
    set cell [device cap_mim_m3_1 2.1 2.1]
    place $cell $x $y
    rect m4 [expr {$x - 3.92}] [expr {$y - 0.3}] [expr {$x - 1.5}] [expr {$y + 0.3}]
    via3 [expr {$x - 3.7}] $y
    rect m3 [expr {$x - 3.9}] $y [expr {$x - 3.5}] [expr {$y + 0.775}]
    via2 [expr {$x - 3.7}] [expr {$y + 0.775}]
    lappend ::points(clamp_gate) [list [expr {$x - 3.7}] [expr {$y + 0.775}]]
    via2 [expr {$x + 1.05}] $y
    lappend ::points(ITH) [list [expr {$x + 1.05}] $y]
}

set top readout
load $top -silent
set vias {}
set right 0
set x0 21

# Name the pair's devices by their nets in the block
set xb {IR IR VSS}
set xt {TAIL IR VSS}
set xd1 {S1 S1 TAIL}
set xd2 {S2 S2 TAIL}
set xm1 {C1 V2 S1}
set xm2 {C2 V1 S2}
set xc1 {DM V2 C1}
set xc2 {ITH V1 C2}
set xp1 {X1 DM VDD}
set xp2 {X2 DM VDD}
set xp1b {DM DM X1}
set xp2b {ITH DM X2}

# Stack the pair's nmos rows, eight fingers a device in ABBA order
puts "readout: drawing the nmos rows"
set y [row nfet_01v8 4 8 $x0 0 [list dummy $xb $xt dummy] IR - {IR TAIL}]

# Tap the ring at the first row's centre
# A tap at the ring's lower corner would bring the VSS trunk within 1 um of the edge.
tap VSS $x0 [expr {0.5 + [dict get [shape nfet_01v8 4 8] hy]}]

set y [row nfet_01v8_lvt 8 4 $x0 $y \
    [list dummy {*}[repeat 4 [list $xd1 $xd2 $xd2 $xd1]] dummy] S1 S2 {S1 TAIL S2}]
set y [row nfet_01v8 4 4 $x0 $y \
    [list dummy {*}[repeat 4 [list $xm1 $xm2 $xm2 $xm1]] dummy] V2 V1 {C1 S1 S2 C2}]
set y [row nfet_01v8_lvt 4 1 $x0 $y \
    [list dummy {*}[repeat 4 [list $xc1 $xc2 $xc2 $xc1]] dummy] V2 V1 {DM C1 C2 ITH}]

# Stack the clamp's nmos rows, each replica above the device that it copies
set y [unit_row nfet_01v8 1 20 $x0 $y [list {sense_bias ILK VSS}] ILK {}]
set y [unit_row nfet_01v8 1 20 $x0 $y [list {clamp_gate ILK VSS}] ILK {}]
set base $y
set y [unit_row nfet_01v8 1 1 $x0 $y \
    [list {ITH clamp_gate clamp_mid} {clamp_mid clamp_gate VSS}] clamp_gate {clamp_mid -}]

# Join the two clamp devices in m1 across their shared ring side
set geometry [shape nfet_01v8 1 1]
dict with geometry {}
set yc [expr {$base + 0.5 + $hy}]
rect m1 [expr {$x0 + $hx + $strip - 0.115}] [expr {$yc - 0.15}] \
    [expr {$x0 + 3 * $hx - $strip + 0.115}] [expr {$yc + 0.15}]
clamp_capacitor [expr {$x0 + 14}] $yc

# Set out the buses between the nmos and pmos rows, on a 0.5 um grid
set y [expr {ceil(($y + 1.5) * 2) / 2.0}]
foreach net [lreverse $pins] {
    set bus($net) $y
    set y [expr {$y + 2.0}]
}

# Stack the pmos rows, the mirror as two crossed rows
puts "readout: drawing the pmos rows"
set y [expr {$y + 0.5}]
tap VDD $x0 [expr {$y + 0.5}]
set y [row pfet_01v8_lvt 4 4 $x0 $y \
    [list dummy {*}[repeat 4 [list $xp1b $xp2b $xp2b $xp1b]] dummy] DM - {DM X1 X2 ITH}]
set y [row pfet_01v8_lvt 16 16 $x0 $y [list dummy $xp1 $xp2 $xp2 $xp1 dummy] DM - {X1 X2}]
set y [row pfet_01v8_lvt 16 16 $x0 $y [list dummy $xp2 $xp1 $xp1 $xp2 dummy] DM - {X1 X2}]

# Place the rectifier diode and the membrane mirror between the clamp reference units
set unit {replica replica VDD}
set fingers [list dummy {*}[repeat 5 [list $unit]] {ITH ITH VDD} {OUT ITH VDD} \
    {*}[repeat 5 [list $unit]] dummy]
set y [unit_row pfet_01v8 1 2 $x0 $y $fingers replica {}]

# Place the clamp sense above its replica
# The top row takes its gate on the lower contact to keep m3 clear of the edge.
set y [unit_row pfet_01v8 2 4 $x0 $y [list {sense_bias sense_bias replica}] sense_bias {}]
set y [unit_row pfet_01v8 2 4 $x0 $y [list {clamp_gate sense_bias ITH}] - \
    {clamp_gate 0.5 ITH -0.5}]

# Route every net to its trunk and the ports to their buses
set map {}
foreach net $pins {dict set map $net $net}
route $x0 $nets $map

# Draw the buses from their trunks to the right edge and label the pins
set edge [expr {ceil($right + 1.0)}]
foreach net $pins {
    set half [expr {$net in {VDD VSS} ? 0.6 : 0.3}]
    set trunk [expr {$x0 - 1.5 - [lsearch $nets $net]}]
    rect m2 [expr {$trunk - 0.3}] [expr {$bus($net) - $half}] $edge [expr {$bus($net) + $half}]
}
foreach net $ports {
    set half [expr {$net in {VDD VSS} ? 0.6 : 0.3}]
    box values [um [expr {$edge - 2}]] [um [expr {$bus($net) - $half}]] [um $edge] [um [expr {$bus($net) + $half}]]
    label $net c m2
    port make [expr {[lsearch $ports $net] + 1}]
}

# Fix the cell boundary from the left edge to the pin ends
# The boundary keeps the trunks at least 1 um inside on the left.
select top cell
set inner [box values]
units microns
lassign [box values] x1 y1 x2 y2
set scale [expr {double([lindex $inner 2]) / $x2}]
units internal
property FIXED_BBOX [format "0 %d %d %d" [lindex $inner 1] \
    [expr {round($edge * $scale)}] [lindex $inner 3]]

# Write the stream file
puts "readout: writing build/layout/readout.gds"
file mkdir build/layout
gds write build/layout/readout.gds
quit -noprompt
