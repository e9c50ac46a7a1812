# Second-order section layout

# Mirror XP1/XP2 of both WLR OTAs, W and L in um, drawn as two halves
set mirror_w 16
set mirror_l 16

# Capacitor units (W L in um), four a capacitor
set c1_unit {21.7 21.7}
set c2_unit {21.7 21.7}

# Top-level buses, top to bottom
set buses {VDD V2 IT1 IT2 IQ IN V1 VSS}
set ports {VDD VSS IN V1 V2 IT1 IT2 IQ}

source [file dirname [info script]]/draw.tcl

# Wide-linear-range OTA, pairs and mirror in common centroid
proc wlr_ota {x0 y0 ports} {
    global mirror_w mirror_l
    puts "sos: drawing wlr_ota at x = [format %.2f $x0] um"
    set half [expr {$mirror_w / 2.0}]
    set xm1 {C1 INP S1}
    set xm2 {C2 INN S2}
    set xd1 {S1 S1 TAIL}
    set xd2 {S2 S2 TAIL}
    set xc1 {DM INP C1}
    set xc2 {OUT INN C2}
    set xp1 {X1 DM VDD}
    set xp2 {X2 DM VDD}
    set xp1b {DM DM X1}
    set xp2b {OUT DM X2}

    # Stack the nmos rows
    tap VSS $x0 [expr {$y0 + 0.5}]
    set top [row nfet_01v8 4 8 $x0 $y0 \
        [list dummy {IB IB VSS} {TAIL IB VSS} dummy] IB - {IB TAIL}]
    set top [row nfet_01v8_lvt 16 4 $x0 $top \
        [list dummy $xd1 $xd2 $xd2 $xd1 dummy] S1 S2 {S1 TAIL S2}]
    set top [row nfet_01v8 16 4 $x0 $top \
        [list dummy $xm1 $xm2 $xm2 $xm1 dummy] INP INN {C1 S1 S2 C2}]
    set top [row nfet_01v8_lvt 32 1 $x0 $top \
        [list dummy $xc1 $xc2 $xc2 $xc1 dummy] INP INN {DM C1 C2 OUT}]

    # Stack the pmos rows, mirror as a cross-coupled quad
    set top [expr {$top + 2.5}]
    tap VDD $x0 [expr {$top + 0.5}]
    set top [row pfet_01v8_lvt 8 2 $x0 $top \
        [list dummy $xp1b $xp2b $xp2b $xp1b dummy] DM - {DM X1 X2 OUT}]
    set top [row pfet_01v8_lvt $half $mirror_l $x0 $top \
        [list dummy $xp1 $xp2 dummy] DM - {X1 X2}]
    set top [row pfet_01v8_lvt $half $mirror_l $x0 $top \
        [list dummy $xp2 $xp1 dummy] DM - {X1 X2}]

    route $x0 {INP VSS VDD INN OUT IB TAIL S1 S2 C1 C2 DM X1 X2} $ports
}

# Q feedback OTA
proc q_ota {x0 y0 ports} {
    puts "sos: drawing q_ota at x = [format %.2f $x0] um"
    # Stack the nmos rows
    tap VSS $x0 [expr {$y0 + 0.5}]
    set top [row nfet_01v8 4 8 $x0 $y0 [list {IB IB VSS}] IB - {IB}]
    set top [row nfet_01v8 4.2 8 $x0 $top [list {TAIL IB VSS}] IB - {TAIL}]
    set top [row nfet_01v8_lvt 16 4 $x0 $top [list {COM COM TAIL}] COM - {COM TAIL}]
    set top [row nfet_01v8 16 2 $x0 $top \
        [list {DM INP COM} {OUT INN COM}] INP INN {DM COM OUT}]

    # Place the mirror
    set top [expr {$top + 2.5}]
    tap VDD $x0 [expr {$top + 0.5}]
    row pfet_01v8_lvt 4 8 $x0 $top [list {DM DM VDD} {OUT DM VDD}] DM - {DM OUT}
    route $x0 {INP VSS VDD INN IB OUT TAIL COM DM} $ports
}

# Interleave C1 and C2 units in one row, C1 C2 C1 C2 C2 C1 C2 C1
# C1 units reach down to V1, which rises round the left end, and C2
# units reach up to V2. Bottom plates join in m3 between the units.
proc capacitors {x0 high} {
    puts "sos: drawing the capacitor row"
    global c1_unit c2_unit
    lassign $c1_unit w1 l1
    lassign $c2_unit w2 l2
    set w [expr {max($w1, $w2)}]
    set l [expr {max($l1, $l2)}]
    set pitch [expr {$w + 3.4}]
    set y0 [expr {$high - $l / 2.0 - 1.7}]
    set low [expr {$y0 - $l / 2.0 - 1.7}]
    set left [expr {$x0 - 2.0}]
    foreach unit {1 2 1 2 2 1 2 1} c {0 1 2 3 4 5 6 7} {
        set x [expr {$x0 + $w / 2.0 + $c * $pitch}]
        if {$unit == 1} {
            capacitor $c1_unit $x $y0
            rect m4 [expr {$x - 0.5}] [expr {$y0 - $l1 / 2.0 + 1}] [expr {$x + 0.5}] $low
            lappend c1 $x
        } else {
            capacitor $c2_unit $x $y0
            rect m4 [expr {$x - 0.5}] [expr {$y0 + $l2 / 2.0 - 1}] [expr {$x + 0.5}] $high
            lappend c2 $x
        }
        if {$c < 7} {
            rect m3 [expr {$x + $w / 2.0}] [expr {$y0 - 2}] [expr {$x + $pitch - $w / 2.0}] [expr {$y0 + 2}]
        }
    }

    # Run V1 below the row and up the left end, V2 above the row
    rect m4 $left [expr {$low - 0.3}] [lindex $c1 end] [expr {$low + 0.3}]
    rect m4 [expr {$left - 0.3}] [expr {$low - 0.3}] [expr {$left + 0.3}] $high
    rect m4 [lindex $c2 0] [expr {$high - 0.3}] [lindex $c2 end] [expr {$high + 0.3}]

    # Rise to the buses in m3
    via3 $left $high
    rect m3 [expr {$left - 0.2}] $high [expr {$left + 0.2}] $::bus(V1)
    via2 $left $::bus(V1)
    reach V1 $left
    set riser [lindex $c2 1]
    via3 $riser $high
    rect m3 [expr {$riser - 0.2}] $high [expr {$riser + 0.2}] $::bus(V2)
    via2 $riser $::bus(V2)
    reach V2 $riser
    set riser [expr {$x0 + $w + 1.7}]
    rect m3 [expr {$riser - 0.2}] $y0 [expr {$riser + 0.2}] $::bus(VSS)
    via2 $riser $::bus(VSS)
    reach VSS $riser
}

# Set out the buses below the OTAs
set top sos
load $top -silent
set vias {}
set y 0
foreach net $buses {
    set y [expr {$y - 1.5}]
    set bus($net) $y
}

# Draw A1, A2, A3 and the capacitors
set right 0
wlr_ota 16 0 {VDD VDD VSS VSS INP IN INN V1 OUT V1 IB IT1}
wlr_ota [expr {$right + 18}] 0 {VDD VDD VSS VSS INP V1 INN V2 OUT V2 IB IT2}
q_ota [expr {$right + 13}] 0 {VDD VDD VSS VSS INP V1 INN V2 OUT V1 IB IQ}
capacitors 3 [expr {$bus(VSS) - 3.0}]

# Draw the buses and label the ports
foreach net $buses {
    rect m2 0 [expr {$bus($net) - 0.3}] [expr {$reach($net) + 0.5}] [expr {$bus($net) + 0.3}]
}
foreach net $ports {
    box values [um 0] [um [expr {$bus($net) - 0.3}]] [um 2] [um [expr {$bus($net) + 0.3}]]
    label $net c m2
    port make [expr {[lsearch $ports $net] + 1}]
}

# Write the stream file
write_stream
quit -noprompt
