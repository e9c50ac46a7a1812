# Integrate-and-fire neuron layout

source [file dirname [info script]]/draw.tcl

set top neuron
load $top -silent

# Channel tracks, bottom to top, one channel below each band of devices
# The membrane's devices and capacitors sit at the right ends of the bands, next to the
# first riser, so that MEM's tracks stay short. MEM's neighbouring tracks carry quiet
# nets, never REQ, ACK, RANGE or REQB, so that REQ meets MEM only at XC2 and FB only at XC5.
set tracks(0) {VSS IRF ILK FB}
set tracks(1) {VSS PB PON HOLD ILK MEM RISE FALL RANGE REQB REQ ACK}
set tracks(2) {VSS NS RH MEM RISE FALL KEEP FB RB HOLD PS REQB REQ ACKB RANGEB VDD}
set tracks(3) {VSS MEM PB RB HOLD FB PON RISE FALL RANGEB RANGE ACKB ACK REQB REQ VDD}

# Pins, top to bottom on the right edge, RANGE on the left
set ports {VDD VSS MEM ILK IRF RANGE ACK REQ}
set right_pins {REQ ACK VDD VSS IRF ILK MEM}

set pitch 0.8
set drops {}
set ends {}
set vias1 {}
set gates1 {}
set contacts {}
set pads {}

# Record a vertical m2 drop from a terminal to a track of its channel
proc drop {net x y channel} {
    lappend ::drops [list $net $x $y $channel]
}

# Place one transistor and record its drops
# Rail terminals join the guard ring in li. A diode straps its drain to the gate pad
# on the far side in m1 and drops from its gate (g) or its drain (d).
proc transistor {gen w l xc yc drain gate source dchan schan gchan gside {diode ""}} {
    set cell [device $gen $w $l {nf 1 m 1 guard 1 full_metal 1}]
    place $cell $xc $yc
    set pmos [string match pfet* $gen]
    set rail [expr {$pmos ? "VDD" : "VSS"}]
    set hx [expr {($l + 1.43) / 2.0}]
    set strip [expr {$l / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set half [expr {min(0.5, $w / 2.0)}]
    foreach net [list $drain $source] side {-1 1} channel [list $dchan $schan] {
        set x [expr {$xc + $side * $strip}]
        if {$net eq $rail} {
            rect li $x [expr {$yc - $half}] [expr {$xc + $side * $hx}] [expr {$yc + $half}]
        } elseif {!($diode eq "g" && $side < 0)} {
            lappend ::vias1 [list $x $yc]
            drop $net $x $yc $channel
        }
    }
    if {$diode ne ""} {
        set py [expr {$yc - $gside * $pad}]
        set xd [expr {$xc - $strip}]
        rect m1 [expr {$xd - 0.115}] [expr {$yc - $gside * $w / 2.0}] [expr {$xd + 0.115}] [expr {$py - $gside * 0.115}]
        rect m1 [expr {$xd - 0.115}] [expr {$py - 0.115}] $xc [expr {$py + 0.115}]
    }
    if {$diode eq ""} {
        lappend ::pads [list $xc [expr {$yc - $gside * $pad}]]
    }
    if {$diode ne "d"} {
        set gy [expr {$yc + $gside * $pad}]
        lappend ::gates1 [list $xc $gy]
        drop $gate $xc $gy $gchan
    }
    return [expr {2 * $hx}]
}

# Place a row of devices of one width that share guard ring sides
# S/D drops go to channel sd, gate drops to channel gc; the ring joins its rail
# at the left corner on the S/D side.
proc group {gen w x0 base devices sd gc} {
    set pmos [string match pfet* $gen]
    set hy [expr {($w + 2 * ($pmos ? 0.32 : 0.275) + 1.02) / 2.0}]
    set yc [expr {$base + 0.3 + $hy}]
    set up [expr {$sd > $gc ? 1 : -1}]
    set x $x0
    foreach device $devices {
        lassign $device l drain gate source diode
        set hx [expr {($l + 1.43) / 2.0}]
        set x [expr {$x + $hx}]
        transistor $gen $w $l $x $yc $drain $gate $source $sd $sd $gc [expr {-$up}] $diode
        set x [expr {$x + $hx}]
    }
    set ry [expr {$yc + $up * $hy}]
    lappend ::contacts [list $x0 $ry]
    lappend ::vias1 [list $x0 $ry]
    drop [expr {$pmos ? "VDD" : "VSS"}] $x0 $ry $sd
    set ::height [expr {max($::height, 2 * $hy + 0.6)}]
    return $x
}

# Stack the three copies of the leak device, sharing ring sides
# Their gates share one m2 line down to channel 0. FB leaves downwards and MEM and
# PON upwards, on opposite sides, so that no drop crosses another's via.
proc leak_stack {x0 base} {
    set hx 10.715
    set hy 1.285
    set xc [expr {$x0 + $hx}]
    set yc [expr {$base + 0.3 + $hy}]
    transistor nfet_01v8 1 20 $xc $yc FB ILK VSS 0 0 0 -1
    transistor nfet_01v8 1 20 $xc [expr {$yc + 2 * $hy}] VSS ILK MEM 1 1 0 -1
    transistor nfet_01v8 1 20 $xc [expr {$yc + 4 * $hy}] PON ILK VSS 1 1 0 -1
    set ry [expr {$yc + 5 * $hy}]
    lappend ::contacts [list $x0 $ry]
    lappend ::vias1 [list $x0 $ry]
    drop VSS $x0 $ry 1
    set ::height [expr {max($::height, 6 * $hy + 0.6)}]
    return [expr {$x0 + 2 * $hx}]
}

# Lay out a channel's tracks from its bottom edge
proc channel {index bottom} {
    set y [expr {$bottom + 0.6}]
    set ::level($index) {}
    foreach entry $::tracks($index) {
        lappend ::level($index) [list $entry $y]
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch + 0.6}]
}

# Give the nearest track of a net in a channel
proc track {net index y} {
    set best ""
    foreach item $::level($index) {
        lassign $item entry ty
        if {[lsearch $entry $net] < 0} continue
        if {$best eq "" || abs($ty - $y) < abs($best - $y)} {set best $ty}
    }
    if {$best eq ""} {error "neuron: no track for $net in channel $index"}
    return $best
}

# Place one MIM capacitor with its plates dropped in m4 to channel 3
# The kit's cell carries the bottom plate up to a metal4 strip at its right edge.
proc mim {size topnet bottomnet x base} {
    lassign $size w l
    set xc [expr {$x + $w / 2.0 + 0.2}]
    set yc [expr {$base + $l / 2.0 + 0.2}]
    capacitor $size $xc $yc
    set xb [expr {$xc + $w / 2.0 + 1.4}]
    lappend ::ends [list $topnet 3 $xc $yc 0.25]
    lappend ::ends [list $bottomnet 3 $xb $yc 0.2]
    set ::height [expr {max($::height, $l + 0.4)}]
    return [expr {$xb + 0.26}]
}

# Draw a substrate tap strip tied to VSS at its left end
proc strip {x1 x2 y channel} {
    rect ptap $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ptapc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    set x [expr {$x1 + 2.6}]
    lappend ::contacts [list $x $y]
    lappend ::vias1 [list $x $y]
    drop VSS $x $y $channel
}

# Stack bands and channels from the bottom
set left 4.0
set y 0.5
set y_strip_low $y
set bottom [expr {$y + 1.0}]
set top_channel(0) [channel 0 $bottom]

# Band 1: refractory mirror, starving current source, ILK diode and leak copies
set height 0
set base1 $top_channel(0)
set x [group nfet_01v8 2 $left $base1 \
    {{4 PB ILK VSS} {4 HOLD IRF VSS} {4 IRF IRF VSS g}} 1 0]
set x [group nfet_01v8 10 [expr {$x + 0.8}] $base1 {{4 ILK ILK VSS g}} 1 0]
set x [leak_stack [expr {$x + 0.8}] $base1]
set band_right $x
set top1 [expr {$base1 + $height}]
set top_channel(1) [channel 1 $top1]

# Band 2: hold sources, small switches, membrane switches and the first inverter
set height 0
set base2 $top_channel(1)
set x [group nfet_01v8 1 $left $base2 {{8 FALL ILK VSS} {4 RISE ILK VSS} {0.35 NS REQ VSS}} 2 1]
set x [group nfet_01v8 0.42 [expr {$x + 0.8}] $base2 {
    {0.5 RANGEB RANGE VSS} {0.35 ACKB ACK VSS} {0.35 FB ACK VSS} {0.35 RB HOLD VSS}
    {0.35 REQ REQB VSS} {0.35 RH REQB VSS} {2 RH RISE MEM} {2 MEM FALL RH}
    {4 KEEP REQ MEM} {0.5 MEM ACK VSS} {0.5 MEM HOLD VSS} {0.5 MEM PON VSS}} 2 1]
set x [group nfet_01v8 4 [expr {$x + 0.8}] $base2 {{0.5 NS NS VSS d} {0.5 NS MEM REQB}} 2 1]
set band_right [expr {max($band_right, $x)}]
set top2 [expr {$base2 + $height}]
set top_channel(2) [channel 2 $top2]

# Band 3: PMOS, S/D down to channel 2 and gates up to channel 3
set height 0
set base3 $top_channel(2)
set x [group pfet_01v8 0.84 [expr {$left + 1.0}] $base3 {{0.5 RANGEB RANGE VDD} {0.35 ACKB ACK VDD}} 2 3]
set x [group pfet_01v8 1 [expr {$x + 0.8}] $base3 {{0.35 REQ REQB VDD}} 2 3]
set x [group pfet_01v8 0.42 [expr {$x + 0.8}] $base3 {
    {0.35 HOLD ACKB VDD} {1 KEEP ACK VDD} {0.35 FB REQB VDD} {0.5 RB PB VDD}
    {4 PB PB VDD g} {4 PS PB VDD} {0.35 PS RB VDD} {0.5 PS MEM REQB}} 2 3]
rect nwell [expr {$left + 0.7}] $base3 [expr {$x + 0.3}] [expr {$base3 + $height}]
set band_right [expr {max($band_right, $x)}]
set top3 [expr {$base3 + $height}]
set top_channel(3) [channel 3 $top3]

# Band 4: MIM capacitors, top plate first as in the schematic
set height 0
set base4 [expr {$top_channel(3) + 1.0}]
set x [expr {$left + 0.5}]
foreach {size topnet bottomnet} {
    {7 7} VDD PON  {5.2 5.2} RANGEB FALL  {3 3} RANGE RISE  {1.4 1.4} HOLD VSS
    {2.1 2.1} RB VSS  {2.1 2.1} FB MEM  {2.1 2.1} MEM REQ  {3 3} MEM VSS} {
    set x [expr {[mim $size $topnet $bottomnet $x $base4] + 1.4}]
}
set band_right [expr {max($band_right, $x)}]
set top4 [expr {$base4 + $height}]
set y_strip_high [expr {$top4 + 1.2}]

# Tap strips along the bottom and top edges
set risers_left [expr {$band_right + 1.0}]
strip 0.5 [expr {$risers_left - 0.5}] $y_strip_low 0
strip 0.5 [expr {$risers_left - 0.5}] $y_strip_high 3

# Check that no two drops of different nets come too close
foreach a $drops {
    lassign $a net x1 y1 c1
    set t1 [track $net $c1 $y1]
    foreach b $drops {
        lassign $b other x2 y2 c2
        if {$other eq $net || abs($x1 - $x2) > 0.55} continue
        set t2 [track $other $c2 $y2]
        set low1 [expr {min($y1 - 0.16, $t1 - 0.2)}]
        set high1 [expr {max($y1 + 0.16, $t1 + 0.2)}]
        set low2 [expr {min($y2 - 0.16, $t2 - 0.2)}]
        set high2 [expr {max($y2 + 0.16, $t2 + 0.2)}]
        if {max($low1, $low2) < min($high1, $high2) + 0.14} {
            puts "neuron: drops of $net and $other cross near x = [format %.2f $x1]"
        }
    }
}

# Collect the points of every track
foreach d $drops {
    lassign $d net x y index
    set ty [track $net $index $y]
    rect m2 [expr {$x - 0.13}] [expr {min($y, $ty) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $ty) + 0.16}]
    lappend vias2 [list $x $ty]
    lappend points($index,$ty,$net) $x
}
foreach e $ends {
    lassign $e net index x y half
    set ty [track $net $index $y]
    rect m4 [expr {$x - $half}] $ty [expr {$x + $half}] $y
    lappend vias3 [list $x $ty]
    lappend points($index,$ty,$net) $x
}

# Give every net on more than one track, and every pin, a metal4 riser
foreach key [array names points] {
    lassign [split $key ,] index ty net
    lappend spans($net) $ty
}
set risers {}
foreach net [lsort [array names spans]] {
    if {[llength $spans($net)] > 1 || [lsearch $right_pins $net] >= 0} {lappend risers $net}
}
set risers [linsert [lsearch -all -inline -not $risers MEM] 0 MEM]
set column 0
foreach net $risers {
    if {$net eq "RANGE"} {
        set riser($net) 2.0
    } else {
        set riser($net) [expr {$risers_left + $column * $pitch}]
        incr column
    }
}
set right [expr {$risers_left + ($column - 1) * $pitch + 2.2}]

# Place the right pins in the capacitor band and band 1, where no track runs
set pin_y(REQ) [expr {$top4 - 0.8}]
set pin_y(ACK) [expr {$top4 - 2.8}]
set pin_y(VDD) [expr {$top4 - 5.0}]
set pin_y(VSS) [expr {$top1 - 1.2}]
set pin_y(IRF) [expr {$top1 - 3.4}]
set pin_y(ILK) [expr {$top1 - 5.4}]
set pin_y(MEM) [expr {$top1 - 7.4}]

# Draw the tracks, the risers and the pins
foreach key [array names points] {
    lassign [split $key ,] index ty net
    set xs $points($key)
    if {[info exists riser($net)]} {
        lappend xs $riser($net)
        lappend vias3 [list $riser($net) $ty]
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect m3 [expr {$low - 0.2}] [expr {$ty - 0.2}] [expr {$high + 0.2}] [expr {$ty + 0.2}]
}
foreach net [array names riser] {
    set ys $spans($net)
    if {$net eq "RANGE"} {
        set pin_y(RANGE) [lindex [lsort -real $ys] 0]
    }
    set pin [expr {[lsearch $ports $net] >= 0}]
    if {$pin} {lappend ys $pin_y($net)}
    set x $riser($net)
    rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
    if {!$pin} continue
    if {$net ne "RANGE"} {
        lappend vias3 [list $x $pin_y($net)]
        patch m3 $x $pin_y($net) 0.5
    }
    lappend vias2 [list $x $pin_y($net)]
}
foreach net $ports {
    set half [expr {$net in {VDD VSS} ? 0.6 : 0.3}]
    set y $pin_y($net)
    if {$net eq "RANGE"} {
        set x1 0
        set x2 2.2
    } else {
        set x1 [expr {$riser($net) - 0.2}]
        set x2 $right
    }
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Paint the vias last, so that no wire overwrites a contact
# Widen the spare gate pads to the metal1 minimum area
foreach c $pads {patch m1 {*}$c 0.36 0.26}
foreach c $contacts {mcon {*}$c}
foreach v $vias1 {
    lassign $v x y
    patch m1 $x $y 0.26 0.32
    patch m2 $x $y 0.26 0.32
    patch via1 $x $y 0.26
}
foreach v $gates1 {
    lassign $v x y
    patch m1 $x $y 0.36 0.26
    patch m2 $x $y 0.36 0.26
    patch via1 $x $y 0.26
}
foreach v $vias2 {via2 {*}$v}
foreach v $vias3 {via3 {*}$v}

# Label the ports
foreach net $ports {
    set half [expr {$net in {VDD VSS} ? 0.6 : 0.3}]
    set y $pin_y($net)
    if {$net eq "RANGE"} {
        box values [um 0] [um [expr {$y - $half}]] [um 2.2] [um [expr {$y + $half}]]
    } else {
        box values [um [expr {$right - 2.0}]] [um [expr {$y - $half}]] [um $right] [um [expr {$y + $half}]]
    }
    label $net c m2
    port make [expr {[lsearch $ports $net] + 1}]
}

# Write the stream file
select top cell
set bounds [box values]
puts "neuron: bounding box [lmap v $bounds {format %.3f [expr {$v / 200.0}]}] um"
foreach net $ports {
    set x [expr {$net eq "RANGE" ? 1.1 : $right - 1.0}]
    puts "neuron: pin $net centre [format %.3f $x] [format %.3f $pin_y($net)]"
}
puts "neuron: writing build/layout/neuron.gds"
file mkdir build/layout
gds write build/layout/neuron.gds
quit -noprompt
