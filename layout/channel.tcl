# Channel macro layout

source [file dirname [info script]]/draw.tcl

# Block pins, in each block's port order
set pins(sos) {VDD VSS IN V1 V2 IT1 IT2 IQ}
set pins(readout) {VDD VSS V1 V2 IR ITH ILK OUT}
set pins(bias) {VDD VSS IREF RANGE IT1 IT2 IQ IR ITH ILK IRF}
set pins(neuron) {VDD VSS MEM ILK IRF RANGE ACK REQ}

# Edge of each block that faces the channel
set faces {sos left readout right bias right neuron right}

# Nets that a pin joins where they differ from its name
set nets(sos) {}
set nets(readout) {OUT MEM}
set nets(bias) {}
set nets(neuron) {}

# Macro pins, in the schematic's port order
set ports {VDD VSS IN IREF RANGE ACK REQ}

# Channel tracks between the left column and the section, left to right
# REQ and ACK rise from the neuron's top pins to the top edge, crossed only by the bias bank's
# stubs, and MEM joins the readout's top pin to the neuron's bottom pin, so no route runs beside
# any of the three. The bias nets and the supplies stand between them and the section's nets,
# and V1 and V2 lie next to the section, farthest from the handshake.
set tracks {REQ ACK MEM ILK IRF ITH IR VSS VDD IQ IT2 IT1 IN V2 V1}
set wide {VDD VSS}

# Ring: outer VSS and inner VDD in metal 4, 2 um wide
set ring_width 2.0
set ring_gap 1.0
set margin 8.0

# Gap between blocks, enough for unrelated n-wells
set gap 4.0

# Read a block's outline and pin centres, and which edge each pin is on
proc outline {block} {
    load $block -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    set ::outline($block) [list $x1 $y1 $x2 $y2]
    foreach pin $::pins($block) {
        if {[catch {findlabel $pin}]} {
            error "channel: $block has no pin $pin"
        }
        lassign [box values] px1 py1 px2 py2
        set edge [expr {$x2 - $px2 < 3.0 ? "right" : ($px1 - $x1 < 3.0 ? "left" : "none")}]
        if {$edge eq "none"} {error "channel: $block pin $pin is not within 3 um of the left or right edge"}
        set ::pinat($block,$pin) [list [expr {($py1 + $py2) / 2.0}] [expr {$py2 - $py1}] $edge]
    }
}

# Give a block's width and height
proc size {block} {
    lassign $::outline($block) x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# Place a block with its outline's lower left corner at x, y
proc put {block x y} {
    lassign $::outline($block) x1 y1
    set ::origin($block) [list [expr {$x - $x1}] [expr {$y - $y1}]]
    place $block [expr {$x - $x1}] [expr {$y - $y1}]
}

# Give a pin's net, its height, and its end on the block's edge in macro coordinates
proc terminal {block pin} {
    lassign $::pinat($block,$pin) y height edge
    lassign $::origin($block) ox oy
    lassign $::outline($block) x1 y1 x2 y2
    set net $pin
    if {[dict exists $::nets($block) $pin]} {set net [dict get $::nets($block) $pin]}
    set x [expr {$edge eq "right" ? $x2 : $x1}]
    list $net [expr {$ox + $x}] [expr {$oy + $y}] $height $edge
}

# Read the blocks
foreach block {sos readout bias neuron} {
    if {![file exists build/layout/$block.gds]} {error "channel: build/layout/$block.gds is missing"}
    gds read build/layout/$block.gds
}
units microns
foreach block {sos readout bias neuron} {outline $block}

# Start the macro
set top channel
load $top -silent
units microns
set vias {}

# Stack the left column: readout at the bottom, neuron, then bias
# The readout's top pin (OUT) faces the neuron's bottom pin (MEM), so MEM stays a few um long,
# and RANGE runs from the bias bank down to the neuron without passing the readout.
set column 0
foreach block {readout bias neuron} {set column [expr {max($column, [lindex [size $block] 0])}]}
set range_x [expr {$margin + 1.0}]
set shield_x [expr {$range_x + 1.5}]
set column_right [expr {$shield_x + 3.0 + $column}]
set y_readout $margin
lassign [size readout] w h
set y_neuron [expr {$y_readout + $h + $gap}]
lassign [size neuron] w h
set y_bias [expr {$y_neuron + $h + $gap}]

# Set the tracks right of the column
set x [expr {$column_right + 2.0}]
foreach net $tracks {
    set width [expr {[lsearch $wide $net] >= 0 ? 2.0 : 0.6}]
    set x [expr {$x + $width / 2.0}]
    set track($net) $x
    set track_width($net) $width
    set x [expr {$x + $width / 2.0 + 1.0}]
}
set section_x [expr {$x + 1.5}]

# Set the section's pins just below the readout's, so V1 and V2 run a few um
# No left-column pin lies level with the section's, so their stubs never meet.
proc pin_span {block} {
    set ys {}
    foreach pin $::pins($block) {lappend ys [lindex $::pinat($block,$pin) 0]}
    list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
lassign [pin_span readout] low
lassign $outline(readout) x1 y1
set band_top [expr {$y_readout + $low - $y1 - 2.0}]
lassign [pin_span sos] low high
lassign $outline(sos) x1 y1
set y_section [expr {$band_top - $high + $y1}]

# Lift everything clear of the ring
set lift [expr {max(0, $margin - $y_section)}]
foreach name {y_bias y_readout y_neuron y_section} {set $name [expr {[set $name] + $lift}]}

# Place the blocks
foreach {block y} [list bias $y_bias readout $y_readout neuron $y_neuron] {
    lassign [size $block] w h
    put $block [expr {$column_right - $w}] $y
}
put sos $section_x $y_section

# Size the macro
set right [expr {$section_x + [lindex [size sos] 0] + $margin}]
set top_y 0
foreach {block y} [list bias $y_bias sos $y_section] {
    set top_y [expr {max($top_y, $y + [lindex [size $block] 1])}]
}
set top_y [expr {$top_y + $margin}]

# Collect the stubs and track ends
# Each pin runs in metal 2 straight from its block's edge to its net's track (left column and
# section) or to the range track left of the column.
foreach net $tracks {set ends($net) {}}
set ends(RANGE) {}
foreach block {sos readout bias neuron} {
    foreach pin $pins($block) {
        lassign [terminal $block $pin] net x y height edge
        if {$edge ne [dict get $faces $block]} {
            if {$net eq "RANGE"} {
                rect m2 $range_x [expr {$y - $height / 2.0}] $x [expr {$y + $height / 2.0}]
                lappend ends(RANGE) $y
                if {$block eq "bias"} {set range_pin $y}
            } else {
                set left_pin($net) [list $x $y $height]
            }
            continue
        }
        if {![info exists track($net)]} {error "channel: no track for $block $pin ($net)"}
        set tx $track($net)
        rect m2 $x [expr {$y - $height / 2.0}] $tx [expr {$y + $height / 2.0}]
        lappend ends($net) $y
    }
}

# Draw the tracks in metal 3 with a via at every stub
# IN runs down to the bottom edge, REQ and ACK up to the top edge, the supplies to their rings.
set vss_ring [list 0 $ring_width]
set vdd_ring [list [expr {$ring_width + $ring_gap}] [expr {2 * $ring_width + $ring_gap}]]
foreach net [concat $tracks RANGE] {
    set ys $ends($net)
    if {![llength $ys]} {error "channel: net $net reaches no pin"}
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    switch $net {
        IN {set low 0}
        REQ - ACK {set high $top_y}
        VSS {set low 0; set high $top_y}
        VDD {set low [lindex $vdd_ring 0]; set high [expr {$top_y - [lindex $vdd_ring 0]}]}
    }
    set tx [expr {$net eq "RANGE" ? $range_x : $track($net)}]
    set half [expr {$net eq "RANGE" ? 0.3 : $track_width($net) / 2.0}]
    rect m3 [expr {$tx - $half}] [expr {max(0, $low - 0.3)}] [expr {$tx + $half}] [expr {min($top_y, $high + 0.3)}]
    set middle [expr {($low + $high) / 2.0}]
    box values [um [expr {$tx - $half}]] [um [expr {$middle - 0.3}]] [um [expr {$tx + $half}]] [um [expr {$middle + 0.3}]]
    label $net c m3
    foreach y $ys {
        if {$half > 0.5} {
            via2 [expr {$tx - 0.5}] $y
            via2 [expr {$tx + 0.5}] $y
        } else {
            via2 $tx $y
        }
    }
}

# Shield the column from RANGE
# A VSS track stands between RANGE and the blocks' left sides, tied to the VSS ring at the
# bottom, so RANGE's edges couple into VSS and not into the neuron's hold nodes.
set low [tcl::mathfunc::min {*}$ends(RANGE)]
set high [tcl::mathfunc::max {*}$ends(RANGE)]
rect m3 [expr {$shield_x - 0.3}] 0 [expr {$shield_x + 0.3}] [expr {$high + 1.0}]
foreach dy {-0.5 0.5} {via3 $shield_x [expr {$ring_width / 2.0 + $dy}]}

# Run IREF and RANGE out to the left edge in metal 2
lassign $left_pin(IREF) x y height
rect m2 0 [expr {$y - $height / 2.0}] $x [expr {$y + $height / 2.0}]
set iref_pin $y
rect m2 0 [expr {$range_pin - 0.3}] $range_x [expr {$range_pin + 0.3}]

# Draw the rings in metal 4, VSS outside and VDD inside
proc ring {inset width} {
    set x2 [expr {$::right - $inset}]
    set y2 [expr {$::top_y - $inset}]
    rect m4 $inset $inset $x2 [expr {$inset + $width}]
    rect m4 $inset [expr {$y2 - $width}] $x2 $y2
    rect m4 $inset $inset [expr {$inset + $width}] $y2
    rect m4 [expr {$x2 - $width}] $inset $x2 $y2
}
ring 0 $ring_width
ring [lindex $vdd_ring 0] $ring_width

# Join the supply tracks to their rings
foreach {net inset} [list VSS 0 VDD [lindex $vdd_ring 0]] {
    set tx $track($net)
    foreach y [list [expr {$inset + $ring_width / 2.0}] [expr {$top_y - $inset - $ring_width / 2.0}]] {
        foreach dx {-0.5 0.5} {
            foreach dy {-0.5 0.5} {via3 [expr {$tx + $dx}] [expr {$y + $dy}]}
        }
    }
}

# Label the macro's pins on its edge
proc pin {net layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [expr {[lsearch $::ports $net] + 1}]
}
pin VSS m4 0 0 $right $ring_width
set inset [lindex $vdd_ring 0]
pin VDD m4 $inset [expr {$top_y - $inset - $ring_width}] [expr {$right - $inset}] [expr {$top_y - $inset}]
pin IN m3 [expr {$track(IN) - 0.3}] 0 [expr {$track(IN) + 0.3}] 2
pin IREF m2 0 [expr {$iref_pin - 0.3}] 2 [expr {$iref_pin + 0.3}]
pin RANGE m2 0 [expr {$range_pin - 0.3}] 2 [expr {$range_pin + 0.3}]
pin ACK m3 [expr {$track(ACK) - 0.3}] [expr {$top_y - 2}] [expr {$track(ACK) + 0.3}] $top_y
pin REQ m3 [expr {$track(REQ) - 0.3}] [expr {$top_y - 2}] [expr {$track(REQ) + 0.3}] $top_y

# Write the stream file and the abstract
puts [format "channel: %.2f x %.2f um" $right $top_y]
select top cell
file mkdir build/layout
puts "channel: writing build/layout/channel.gds"
gds write build/layout/channel.gds
puts "channel: writing build/layout/channel.lef"
lef write build/layout/channel.lef -hide

# Mark the abstract as generated
set handle [open build/layout/channel.lef r]
set text [read $handle]
close $handle
set handle [open build/layout/channel.lef w]
puts -nonewline $handle "# Generated file: written by layout/channel.tcl with Magic's lef write, from the drawn macro\n$text"
close $handle
quit -noprompt
