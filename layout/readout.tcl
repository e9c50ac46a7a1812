# Difference readout layout

# Pins on the right edge, top to bottom, and the port order of the subcircuit
set pins {OUT VDD VSS ILK ITH IR V2 V1}
set ports {VDD VSS V1 V2 IR ITH ILK OUT}

# Pair nets, one m3 trunk each left of the rows
set nets {VDD V1 V2 IR TAIL S1 S2 C1 C2 DM X1 X2}

# Rectifier nets, routed apart from the pair's trunks
set local {ITH OUT clamp_gate sense_bias replica ILK}

source [file dirname [info script]]/draw.tcl

# Give a net's track height in a heights list, 0 by default
proc height {heights net} {
    if {[dict exists $heights $net]} {return [dict get $heights $net]}
    return 0
}

# Place single fingers centred at yc
# As row, but each net takes the height given in heights (offset from the
# centre, "-" for a net wired by hand, gates too). A diode's drain joins its
# gate contact in m1 and takes no track of its own. Gates go to the upper
# contact for net top, to the lower one for every other net. The ring joins
# the ring below in li at the left end, down to join.
proc cells {gen w l x0 yc fingers top heights {join ""}} {
    set cell [device $gen $w $l {nf 1 m 1 guard 1 full_metal 1}]
    set geometry [shape $gen $w $l]
    dict with geometry {}
    if {$join ne ""} {
        rect li [expr {$x0 - 0.085}] $join [expr {$x0 + 0.085}] [expr {$yc - $hy}]
    }

    set xc [expr {$x0 + $hx}]
    foreach finger $fingers {
        place $cell $xc $yc
        if {$finger eq "dummy"} {set finger [list $rail $rail $rail]}
        lassign $finger drain gate source
        set up [expr {$gate eq $top ? 1 : -1}]
        foreach net [list $drain $source] side {-1 1} {
            set x [expr {$xc + $side * $strip}]
            if {$net eq $rail} {
                set half [expr {min(0.5, $w / 2.0)}]
                rect li $x [expr {$yc - $half}] [expr {$xc + $side * $hx}] [expr {$yc + $half}]
            } elseif {$net eq $gate} {
                rect m1 [expr {$x + $side * 0.115}] [expr {$yc + $up * ($w / 2.0 - 0.1)}] \
                    [expr {$xc + $side * ($l / 2.0 - 0.1)}] [expr {$yc + $up * ($pad + 0.115)}]
            } elseif {[height $heights $net] ne "-"} {
                set y [expr {$yc + [height $heights $net]}]
                lappend ::points($net) [list $x $y]
                lappend ::vias [list $x $y]
            }
        }
        if {$gate eq $rail} {
            rect li [expr {$xc - 0.15}] [expr {$yc + $pad}] [expr {$xc + 0.15}] [expr {$yc + $hy}]
        } elseif {[height $heights $gate] ne "-"} {
            set y [expr {$yc + $up * $pad}]
            lappend ::points($gate) [list $xc $y]
            lappend ::vias [list $xc $y]
        }
        set xc [expr {$xc + 2 * $hx}]
    }
}

# Repeat a finger pattern
proc repeat {count pattern} {
    set fingers {}
    for {set i 0} {$i < $count} {incr i} {lappend fingers {*}$pattern}
    return $fingers
}

# Contact the source and drain points placed since index from
# The output rows' fingers carry li alone on their source and drain, so each
# point takes its own mcon.
proc contacts {from yc half} {
    foreach point [lrange $::vias $from end] {
        lassign $point x y
        if {abs($y - $yc) < $half} {mcon $x $y}
    }
}

# Route one net on its own trunk at x
proc route_at {net x} {
    route [expr {$x + 1.5}] [list $net] {}
}

# Draw an m3 riser with a via2 at each height
proc riser {x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $ys {via2 $x $y}
}

# Draw the clamp capacitor on the ITH trunk
# The trunk crosses the bottom plate right of the top plate, so the plate
# needs no wire of its own. The top plate comes out in m4 and rises in m3 to
# the clamp gate track at height rise, 1.5 um clear of the bottom plate for
# the MIM spacing rules.
proc clamp_capacitor {x y rise} {
    set cell [device cap_mim_m3_1 2.1 2.1]
    place $cell $x $y
    rect m4 [expr {$x - 3.92}] [expr {$y - 0.3}] [expr {$x - 1.5}] [expr {$y + 0.3}]
    via3 [expr {$x - 3.7}] $y
    rect m3 [expr {$x - 3.9}] $y [expr {$x - 3.5}] $rise
    via2 [expr {$x - 3.7}] $rise
    lappend ::points(clamp_gate) [list [expr {$x - 3.7}] $rise]
}

set top readout
load $top -silent
set vias {}
set right 0

# Leave one trunk a net left of the rows, the outermost 1.5 um from the edge
set x0 [expr {[llength $nets] + 2.0}]

# Set the right edge at the n-well of the widest row, the mirror
# The n-well of a pmos cell reaches 0.265 um past its boundary.
set well 0.265
set edge [expr {$x0 + 12 * [dict get [shape pfet_01v8_lvt 16 16] hx] + $well}]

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

# Stack the mirror at the bottom, as two crossed rows
# The mirror's nets are the least sensitive to wiring, so they take the long
# trunks, and the pair's output rows can face each other at the top.
puts "readout: drawing the mirror rows"
tap VDD $x0 [expr {0.5 + [dict get [shape pfet_01v8_lvt 16 16] hy]}]
set y [row pfet_01v8_lvt 16 16 $x0 0 [list dummy $xp1 $xp2 $xp2 $xp1 dummy] DM - {X1 X2}]
set y [row pfet_01v8_lvt 16 16 $x0 $y [list dummy $xp2 $xp1 $xp1 $xp2 dummy] DM - {X1 X2}]

# Stack the pair's nmos rows in ABBA order
# The diodes take 16 fingers a device in two crossed rows, the input pair
# eight. The first ring stands 1.5 um clear of the n-well rows, and its li
# stub stops short of them. The rings meet VSS at the pin, through the sink's
# ring.
puts "readout: drawing the nmos rows"
set y [expr {$y + 1.0}]
foreach order [list [list $xd1 $xd2 $xd2 $xd1] [list $xd2 $xd1 $xd1 $xd2]] {
    set y [row nfet_01v8_lvt 8 4 $x0 $y [list dummy {*}[repeat 4 $order] dummy] S1 S2 {S1 TAIL S2}]
}
set y [row nfet_01v8 4 4 $x0 $y \
    [list dummy {*}[repeat 4 [list $xm1 $xm2 $xm2 $xm1]] dummy] V2 V1 {C1 S1 S2 C2}]
set floor $y

# Draw the output rows' fingers with li alone on source and drain
# m1 along every 8 um strip would add about 0.7 fF a finger to ITH. row
# takes these cells, because device draws each size once.
set options {nf 1 m 1 guard 1 full_metal 1 viasrc 0 viadrn 0}
device nfet_01v8_lvt 8 1 $options
device pfet_01v8_lvt 8 4 $options

# Place the cascodes, four 8 um fingers a device, under the output side
# Fewer, wider fingers keep the ITH track short. The row stands where the ITH
# trunk falls among its ITH fingers, with room for the clamp and the sink on
# its right. ITH runs near the top of the row, the unused slot keeping it
# 3 um from C2.
set x6 [expr {$edge - 56.5}]
set c6 [shape nfet_01v8_lvt 8 1]
set yc6 [expr {$floor + 0.5 + [dict get $c6 hy]}]
set from [llength $vias]
set y [row nfet_01v8_lvt 8 1 $x6 $floor \
    [list dummy {*}[repeat 2 [list $xc1 $xc2 $xc2 $xc1]] dummy] V2 V1 {DM C1 C2 - ITH}]
contacts $from $yc6 4.0
set ceiling $y
set ith6 [expr {$yc6 + 3.0}]

# Place the tail mirror left of the cascodes
# The cascodes' tracks pass over it, so its tracks and gates stand 1.375 um
# higher, in the widest gap between theirs. Its ring joins the row below in li.
set c3 [shape nfet_01v8 4 8]
set base [expr {$yc6 + 1.375 - 0.5 - [dict get $c3 hy]}]
rect li [expr {$x0 - 0.085}] $floor [expr {$x0 + 0.085}] $base
row nfet_01v8 4 8 $x0 $base [list dummy $xb $xt dummy] IR - {IR TAIL}

# Place the clamp beside the cascodes, its drain on the ITH track
puts "readout: drawing the clamp"
set xclamp [expr {$x6 + 20 * [dict get $c6 hx] + 0.5}]
cells nfet_01v8 1 1 $xclamp $ith6 \
    [list {ITH clamp_gate clamp_mid} {clamp_mid clamp_gate VSS}] clamp_gate {clamp_mid -} $floor

# Join the two clamp devices in m1 across their shared ring side
set c1 [shape nfet_01v8 1 1]
rect m1 [expr {$xclamp + [dict get $c1 hx] + [dict get $c1 strip] - 0.115}] [expr {$ith6 - 0.15}] \
    [expr {$xclamp + 3 * [dict get $c1 hx] - [dict get $c1 strip] + 0.115}] [expr {$ith6 + 0.15}]

# Place the clamp's sink and its replica at the right edge
# The sink's drain meets the clamp gate track, 0.3 um above its centre to
# keep its via clear of the gate contact.
set gate_track [expr {$ith6 + 0.775}]
set xsink [expr {$edge - 0.3 - 2 * [dict get [shape nfet_01v8 1 20] hx]}]
set ysink [expr {$gate_track - 0.3}]
set yref [expr {$ysink - 2 * [dict get [shape nfet_01v8 1 20] hy] - 0.5}]
cells nfet_01v8 1 20 $xsink $yref [list {sense_bias ILK VSS}] ILK {ILK -} $floor
cells nfet_01v8 1 20 $xsink $ysink [list {clamp_gate ILK VSS}] ILK {ILK - clamp_gate 0.3} \
    [expr {$yref + [dict get [shape nfet_01v8 1 20] hy]}]

# Stack the mirror's cascodes over the cascodes, four 8 um fingers a device
# ITH runs near the top of the row, towards the rectifier, 3 um from X2. The
# tap takes the unused slot.
puts "readout: drawing the pmos rows"
set c7 [shape pfet_01v8_lvt 8 4]
set x7 [expr {$edge - 3.5 - 20 * [dict get $c7 hx]}]
set base [expr {$ceiling + 1.0}]
set yc7 [expr {$base + 0.5 + [dict get $c7 hy]}]
tap VDD $x7 [expr {$yc7 + 1.5}]
set from [llength $vias]
set y [row pfet_01v8_lvt 8 4 $x7 $base \
    [list dummy {*}[repeat 2 [list $xp1b $xp2b $xp2b $xp1b]] dummy] - - {DM X1 X2 - ITH}]
contacts $from $yc7 4.0
set roof $y
set ith7 [expr {$yc7 + 3.0}]

# Place the rectifier diode and the membrane mirror at the top right corner
# XO stands at the edge with OUT on its right strip, next to the pin. The
# replica units stand left of XD. The row's top is level with the taller
# clamp sense row beside it.
set c0 [shape pfet_01v8 1 2]
set xrow [expr {$edge - $well - 26 * [dict get $c0 hx]}]
set yc0 [expr {$roof + 0.5 + 2 * [dict get [shape pfet_01v8 2 4] hy] - [dict get $c0 hy]}]
set top_edge [expr {$yc0 + [dict get $c0 hy] + $well}]
set unit {replica replica VDD}
cells pfet_01v8 1 2 $xrow $yc0 \
    [list dummy {*}[repeat 10 [list $unit]] {ITH ITH VDD} {VDD ITH OUT}] replica {ITH - OUT -} $roof

# Fill the n-well gap under the row, narrower than the well spacing rule
rect nwell [expr {$xrow - $well}] $roof $edge [expr {$yc0 - [dict get $c0 hy]}]
set xo [expr {$edge - $well - [dict get $c0 hx]}]
set xd [expr {$xo - 2 * [dict get $c0 hx]}]
set gate_low [expr {$yc0 - [dict get $c0 pad]}]

# Tie XO's gate to XD's in m1 under the shared ring side
rect m1 [expr {$xd + 0.9}] [expr {$gate_low - 0.115}] [expr {$xo - 0.9}] [expr {$gate_low + 0.115}]
via1 $xd $gate_low

# Place the clamp sense and its replica left of the replica units
# XSENSE's source meets the ITH trunk over the first ITH finger below. The
# replica source rises towards the unit gates, and the clamp gate takes the
# centre height of the unit row, which has no track there.
set c5 [shape pfet_01v8 2 4]
set xsense [expr {$xrow - 0.5 - 4 * [dict get $c5 hx]}]
set yc5 [expr {$roof + 0.5 + [dict get $c5 hy]}]
cells pfet_01v8 2 4 $xsense $yc5 \
    [list {sense_bias sense_bias replica} {clamp_gate sense_bias ITH}] - \
    {replica 0.8 clamp_gate 0.5 ITH -0.7} $roof
set xith [expr {$xsense + 3 * [dict get $c5 hx] + [dict get $c5 strip]}]

# Place the clamp capacitor on the ITH trunk at the top of the cascodes
clamp_capacitor [expr {$xith - 1.0}] [expr {$roof - 0.975}] [expr {$yc5 + 0.5}]

# Hold the rectifier's points back from the pair's routing
foreach net $local {
    if {[info exists points($net)]} {
        set held($net) $points($net)
        unset points($net)
    }
}

# Note the tops of the IR, V2 and V1 trunks, which rise on to their pins
foreach net {IR V2 V1} {
    set crest($net) [tcl::mathfunc::max {*}[lmap point $points($net) {lindex $point 1}]]
}

# Route the pair's nets to their trunks
route $x0 $nets {}

# Set out the pin heights down from the top right corner
set pitch 2.0
foreach net $pins {
    set pin($net) [expr {$top_edge - 0.3 - $pitch * [lsearch $pins $net]}]
}

# Route ITH on one trunk over the cascodes' ITH fingers
# The rectifier diode's riser joins the pair's track at the right end.
set points(ITH) [concat $held(ITH) [list [list $xd $ith7]]]
route_at ITH $xith
riser $xd [list $ith7 $gate_low]

# Route the clamp gate down between the clamp and the sink
set points(clamp_gate) $held(clamp_gate)
route_at clamp_gate [expr {$xsink - 2.5}]

# Route the sense bias down beside the sink
set points(sense_bias) $held(sense_bias)
route_at sense_bias [expr {$xsink + 1.33}]

# Join the replica source to the replica units' gates in m2
# The track stays in m2 because it runs within 1 um of the top edge.
set points(replica) $held(replica)
set gates {}
set ys {}
foreach point $points(replica) {
    lassign $point x y
    lappend ys $y
    if {$y > $yc0 + 0.5} {lappend gates $x}
}
set ygate [tcl::mathfunc::max {*}$ys]
set ysource [tcl::mathfunc::min {*}$ys]
set xsource [expr {$xsense + [dict get $c5 hx] + [dict get $c5 strip]}]
rect m2 [expr {$xsource - 0.2}] [expr {$ygate - 0.2}] \
    [expr {[tcl::mathfunc::max {*}$gates] + 0.2}] [expr {$ygate + 0.2}]
rect m2 [expr {$xsource - 0.16}] [expr {$ysource - 0.16}] [expr {$xsource + 0.16}] $ygate
array unset points

# Draw the pins, 2.5 um long or as far in as the riser that they meet
set xvss [expr {$edge - 3.4}]
set xilk [expr {$edge - 2.4}]
set reach [dict create VSS $xvss ILK $xilk ITH $xd]
foreach net $pins {
    set half [expr {$net in {VDD VSS} ? 0.6 : 0.3}]
    set start [expr {$edge - 2.5}]
    if {[dict exists $reach $net]} {set start [expr {[dict get $reach $net] - 0.2}]}
    rect m2 $start [expr {$pin($net) - $half}] $edge [expr {$pin($net) + $half}]
}

# Join each pin to its net
foreach net $pins {
    switch $net {
        OUT {
            # Drop from the pin to the top of XO's strip
            set xout [expr {$xo + [dict get $c0 strip]}]
            via1 $xout [expr {$yc0 + 0.34}]
            rect m2 [expr {$xout - 0.16}] [expr {$yc0 + 0.18}] [expr {$xout + 0.16}] $pin(OUT)
        }
        VDD {
            # Tie to XO's ring
            mcon [expr {$edge - $well}] $pin(VDD)
            via1 [expr {$edge - $well}] $pin(VDD)
        }
        VSS {
            # Drop to the sink's ring
            set ring [expr {$ysink + [dict get [shape nfet_01v8 1 20] hy]}]
            mcon $xvss $ring
            via1 $xvss $ring
            riser $xvss [list $pin(VSS) $ring]
        }
        ILK {
            # Drop to the gates of the sink and its replica
            set pad [dict get [shape nfet_01v8 1 20] pad]
            set ys [list [expr {$ysink + $pad}] [expr {$yref + $pad}]]
            foreach y $ys {via1 $xilk $y}
            riser $xilk [list $pin(ILK) {*}$ys]
        }
        ITH {
            # Extend the rectifier diode's riser down to the pin
            riser $xd [list $pin(ITH) $ith7]
        }
        IR - V2 - V1 {
            # Run from the trunk to the pin in m4, the via stack's m3 grown to the minimum area
            set trunk [expr {$x0 - 1.5 - [lsearch $nets $net]}]
            rect m3 [expr {$trunk - 0.2}] $crest($net) [expr {$trunk + 0.2}] [expr {$pin($net) + 0.2}]
            via3 $trunk $pin($net)
            rect m4 $trunk [expr {$pin($net) - 0.15}] [expr {$edge - 1.5}] [expr {$pin($net) + 0.15}]
            via3 [expr {$edge - 1.5}] $pin($net)
            via2 [expr {$edge - 1.5}] $pin($net)
            patch m3 [expr {$edge - 1.5}] $pin($net) 0.6
        }
    }
}

# Label the pins
foreach net $ports {
    set half [expr {$net in {VDD VSS} ? 0.6 : 0.3}]
    box values [um [expr {$edge - 2}]] [um [expr {$pin($net) - $half}]] [um $edge] [um [expr {$pin($net) + $half}]]
    label $net c m2
    port make [expr {[lsearch $ports $net] + 1}]
}

# Fix the cell boundary from the left edge to the pin ends
select top cell
set inner [box values]
units microns
lassign [box values] x1 y1 x2 y2
set scale [expr {double([lindex $inner 2] - [lindex $inner 0]) / ($x2 - $x1)}]
units internal
property FIXED_BBOX [format "0 %d %d %d" [lindex $inner 1] \
    [expr {round($edge * $scale)}] [expr {round($top_edge * $scale)}]]

# Write the stream file
write_stream
quit -noprompt
