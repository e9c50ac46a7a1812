# Bias mirror bank layout

# Pins, top to bottom on each edge
set right_pins {ILK IRF ITH IR IQ IT2 IT1 VDD VSS}
set left_pins {RANGE IREF}
set ports {VDD VSS IREF RANGE IT1 IT2 IQ IR ITH ILK IRF}

# Trunks, right to left, so that RANGE and IREF lie next to the left pins
set nets {VDD VSS ILK IRF ITH IR IQ IT2 IT1 neuron_gate copy copy_switched
    ref_switched range_bar RANGE IREF}

source [file dirname [info script]]/draw.tcl

# Mirror units, drain gate source
set unit(D) dummy
set unit(R0) {IREF IREF VDD}
set unit(R) {ref_switched IREF VDD}
set unit(C0) {copy IREF VDD}
set unit(C) {copy_switched IREF VDD}
set unit(T1) {IT1 IREF VDD}
set unit(T2) {IT2 IREF VDD}
set unit(Q) {IQ IREF VDD}
set unit(R1) {IR IREF VDD}
set unit(TH) {ITH IREF VDD}
set unit(N) {neuron_gate neuron_gate VDD}
set unit(LK) {ILK neuron_gate VDD}
set unit(RF) {IRF neuron_gate VDD}
set unit(DV) {copy copy VSS}
set unit(DO) {neuron_gate copy VSS}

# Array columns, centred on XMREF0
# Each output's units lie mirrored in both output rows, or point-symmetric
# across them where they come in pairs or odd counts. Edge columns are dummies.
set output_top {D LK N R1 R1 T2 T1 Q T1 T2 R1 R1 R1 D D}
set copy_row {D C C C C C C0 C C C C C D}
set reference_row {D R R R R R R0 R R R R R D}
set threshold_row {D D D D TH D D D D}
set output_bottom {D D R1 R1 R1 T1 T2 Q T2 T1 R1 R1 N RF D}
set divider_row {D DV DV DV DO DV DV DV D}

# Look up the fingers of a row
proc fingers {columns} {
    set list {}
    foreach column $columns {lappend list $::unit($column)}
    return $list
}

# Tie a guard ring corner to its bus with an m1 strap
# A tap's m2 track would pass too close to a row's lower gate track.
proc strap {net x y} {
    mcon $x $y
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $::bus($net)
    via1 $x $::bus($net)
}

# Give the left edge of a row of n units centred on x
proc centred {gen w l n x} {
    set geometry [shape $gen $w $l]
    return [expr {$x - $n * [dict get $geometry hx]}]
}

set top bias
load $top -silent
set vias {}
set right 0

# Place the columns about one centre line, right of the trunks and the left pins
set x0 [expr {[llength $nets] + 3.5}]
set width [expr {[llength $output_top] * ([dict get [shape pfet_01v8 6 6] hx] * 2)}]
set xc [expr {$x0 + $width / 2.0}]

# Stack the nmos rows, divider at the bottom, switches and inverter above
set y [row nfet_01v8 4 4 $x0 0 [fingers $divider_row] copy - {copy neuron_gate}]
set ring $y
set y [row nfet_01v8 1 0.5 $x0 $y [list {ref_switched range_bar IREF}] range_bar - {ref_switched IREF} -0.04]
set y [row nfet_01v8 1 0.5 $x0 $y [list {copy_switched range_bar copy}] range_bar - {copy_switched copy} -0.04]
set y [row nfet_01v8 0.42 0.5 $x0 $y [list {range_bar RANGE VSS}] - - {range_bar} 0.06]

# Set out the buses above the nmos rows, VSS lowest
# RANGE and IREF share the heights of ILK and IRF left of every right-hand bus.
set y [expr {$y + 0.3}]
foreach net [lreverse $right_pins] {
    set y [expr {$y + 2.0}]
    set bus($net) $y
}
set bus(RANGE) $bus(ILK)
set bus(IREF) $bus(IRF)
strap VSS $x0 $ring

# Stack the pmos array from the lower output row up
set y [expr {$y + 0.8}]
strap VDD $x0 [expr {$y + 0.5}]
set y [row pfet_01v8 6 6 $x0 $y [fingers $output_bottom] IREF - {IT1 IT2 IQ IR neuron_gate IRF}]

# Lift the threshold row by 0.8 um, so the output rows sit symmetric about XMREF0
# The n-well fills the gap, which is under its spacing rule.
set x [centred pfet_01v8 5.2 10 [llength $threshold_row] $xc]
rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.8}]
rect nwell $x0 $y [expr {2 * $xc - $x0}] [expr {$y + 1.3}]
set y [row pfet_01v8 5.2 10 $x [expr {$y + 0.8}] [fingers $threshold_row] IREF - {ITH}]
set x [centred pfet_01v8 6 6.47 [llength $reference_row] $xc]
set y [row pfet_01v8 6 6.47 $x $y [fingers $reference_row] IREF - {IREF ref_switched}]
set y [row pfet_01v8 6 6.47 $x $y [fingers $copy_row] IREF - {copy copy_switched}]
strap VDD $x0 [expr {$y + 0.5}]
set y [row pfet_01v8 6 6 $x0 $y [fingers $output_top] IREF - {IT1 IT2 IQ IR neuron_gate ILK}]

# Stack the pmos switches and inverter, gates low to keep m3 clear of the top edge
set y [row pfet_01v8 1 0.5 $x0 $y [list {ref_switched RANGE IREF}] - - {ref_switched IREF}]
set y [row pfet_01v8 1 0.5 $x0 $y [list {copy_switched RANGE copy}] - - {copy_switched copy}]
set y [row pfet_01v8 0.84 0.5 $x0 $y [list {range_bar RANGE VDD}] - - {range_bar}]

# Route every net to its trunk and the ports down to their buses
set port_map {}
foreach net $ports {dict set port_map $net $net}
route $x0 $nets $port_map

# Find the right edge of the drawn cells
select top cell
lassign [box values] left low edge high
box values [um 0] [um 0] [um 1] [um 1]
set scale [lindex [box values] 2]
set edge [expr {$edge / double($scale)}]
set margin [expr {$x0 - 1.5 - [llength $nets] - 2.0}]

# Draw the buses to the edges and label the pins
foreach net $ports {
    set half [expr {$net in {VDD VSS} ? 0.6 : 0.3}]
    set tx [expr {$x0 - 1.5 - [lsearch $nets $net]}]
    if {$net in $left_pins} {
        set x1 $margin
        set x2 [expr {$tx + 0.3}]
        set pin [list $margin [expr {$margin + 2.0}]]
    } else {
        set x1 [expr {$tx - 0.3}]
        set x2 $edge
        set pin [list [expr {$edge - 2.0}] $edge]
    }
    rect m2 $x1 [expr {$bus($net) - $half}] $x2 [expr {$bus($net) + $half}]
    box values [um [lindex $pin 0]] [um [expr {$bus($net) - $half}]] \
        [um [lindex $pin 1]] [um [expr {$bus($net) + $half}]]
    label $net c m2
    port make [expr {[lsearch $ports $net] + 1}]
}

# Write the stream file
write_stream
quit -noprompt
