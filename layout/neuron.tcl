# Integrate-and-fire neuron layout

source [file dirname [info script]]/draw.tcl

set top neuron
load $top -silent

# Place a transistor in its own guard ring, centred at x y
# Left and right name the nets of the two diffusion contacts. Rail contacts join
# the ring in li. A diode (gate on the left or right net) straps that contact to
# its gate pad in m1 on the side given.
proc fet {name gen w l x y left gate right {strap t}} {
    set cell [device $gen $w $l {nf 1 m 1 guard 1 full_metal 1}]
    place $cell $x $y
    set pmos [string match pfet* $gen]
    set rail [expr {$pmos ? "VDD" : "VSS"}]
    set hx [expr {($l + 1.43) / 2.0}]
    set strip [expr {$l / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set half [expr {min(0.5, $w / 2.0)}]
    set ::pos($name,l) [list [expr {$x - $strip}] $y]
    set ::pos($name,r) [list [expr {$x + $strip}] $y]
    set ::pos($name,t) [list $x [expr {$y + $pad}]]
    set ::pos($name,b) [list $x [expr {$y - $pad}]]
    foreach net [list $left $right] side {-1 1} {
        if {$net eq $rail} {
            set sx [expr {$x + $side * $strip}]
            rect li $sx [expr {$y - $half}] [expr {$x + $side * $hx}] [expr {$y + $half}]
        }
    }
    if {$gate eq $left || $gate eq $right} {
        set side [expr {$gate eq $left ? -1 : 1}]
        set up [expr {$strap eq "t" ? 1 : -1}]
        set sx [expr {$x + $side * $strip}]
        set py [expr {$y + $up * $pad}]
        rect m1 [expr {$sx - 0.115}] $y [expr {$sx + 0.115}] [expr {$py + $up * 0.115}]
        rect m1 $sx [expr {$py - 0.115}] $x [expr {$py + 0.115}]
    }

    # Widen short gate pads to the metal1 minimum area
    if {$l < 0.5} {
        foreach side {t b} {patch m1 {*}$::pos($name,$side) 0.36 0.26}
    }
    return [expr {$x + $hx}]
}

# Give a terminal's coordinates
proc at {name term} {return $::pos($name,$term)}

# Drop a via1 on a terminal pad and give its coordinates
proc up {name term} {
    lassign $::pos($name,$term) x y
    if {$term in {t b}} {
        patch m1 $x $y 0.36 0.26
        patch m2 $x $y 0.36 0.26
    } else {
        patch m1 $x $y 0.26 0.32
        patch m2 $x $y 0.26 0.32
    }
    patch via1 $x $y 0.26
    return [list $x $y]
}

# Drop a via1 anywhere on a metal1 strip
proc via {x y} {
    patch m1 $x $y 0.36 0.26
    patch m2 $x $y 0.36 0.26
    patch via1 $x $y 0.26
    return [list $x $y]
}

# Drop a via2 with an m3 patch of minimum area
proc via23 {x y} {
    via2 $x $y
    patch m3 $x $y 0.5
    return [list $x $y]
}

# Draw a wire through points, each segment horizontal or vertical
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    set points [concat {*}$args]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {abs($x1 - $x2) > 1e-6 && abs($y1 - $y2) > 1e-6} {error "neuron: $layer wire from $x1 $y1 to $x2 $y2 is not straight"}
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}
proc m1 {args} {wire m1 0.2 {*}$args}
proc m2 {args} {wire m2 0.2 {*}$args}
proc m3 {args} {wire m3 0.3 {*}$args}
proc m4 {args} {wire m4 0.3 {*}$args}

# Place a MIM capacitor by the lower left corner of its bottom plate
# The kit's cell has the top plate in m4 over the middle and the bottom plate in
# m3, brought up to an m4 strip beside a wide margin on the right. A mirrored
# cell (m) has that margin on the left.
proc mim {size x y {mirror ""}} {
    lassign $size w l
    set cy [expr {$y + $l / 2.0 + 0.2}]
    if {$mirror eq ""} {
        capacitor $size [expr {$x + $w / 2.0 + 0.2}] $cy
    } else {
        place [device cap_mim_m3_1 $w $l] [expr {$x + $w / 2.0 + 0.93}] $cy
        sideways
    }
}

# Drop a via stack from m4 to m2 on an m3 island of minimum area
# An island stays 1.34 um from every MIM (capm.11).
proc island {x y} {
    via3 $x $y
    patch m3 $x $y 0.5
    via2 $x $y
}

# Leak stack: three copies of the leak device beside the ILK diode
# Their gate strips join XM8's bottom strip and each other in m1.
fet XM8 nfet_01v8 10 4 3.215 6.285 VSS ILK ILK
fet XM28 nfet_01v8 1 20 17.245 1.785 VSS ILK FB
fet XM16 nfet_01v8 1 20 17.245 4.355 PON ILK VSS
fet XM9 nfet_01v8 1 20 17.245 6.925 VSS ILK MEM
m1 5.1 1.01 7.4 1.01
m1 7.8 2.56 7.8 3.58
m1 7.8 5.13 7.8 6.15
rect li 5.9 2.985 6.6 3.155

# Capacitors over the stack: XC4 (PON), XC7 (RISE), XC1, XC5 and XC2 (MEM)
# A narrow plate margin faces its neighbour across 1.14 um (capm.11), a wide one
# across 0.4 um.
mim {7 7} 1.3 1.3 m
mim {3 3} 11.3 1.3
mim {2 2} 17.56 1.3 m
mim {2.1 2.1} 22.56 1.3 m
mim {2.1 2.1} 22.56 5.0

# Membrane row above the stack
# MEM runs in m2 along the row centre, with gates leaving down (PON, RISE) to the
# capacitors and up (HOLD, ACK, FALL, REQ) to their clusters. MEM keeps clear of
# RANGE and crosses REQ, ACK and REQB only at right angles, so that it meets REQ
# mainly through XC2 and FB through XC5.
set row_y 10.025
set x 15.31
set x [fet XM15 nfet_01v8 0.42 0.5 [expr {$x + 0.965}] $row_y VSS HOLD MEM]
set x [fet XM7 nfet_01v8 0.42 0.5 [expr {$x + 0.965}] $row_y MEM ACK VSS]
set x [fet XM17 nfet_01v8 0.42 0.5 [expr {$x + 0.965}] $row_y VSS PON MEM]
set x [fet XM32 nfet_01v8 0.42 2 [expr {$x + 1.715}] $row_y MEM RISE RH]
set x [fet XM34 nfet_01v8 0.42 2 [expr {$x + 1.715}] $row_y RH FALL MEM]
set x [fet XM6 nfet_01v8 0.42 4 [expr {$x + 2.715}] $row_y MEM REQ KEEP]

# Refractory mirror left of the row, XM10 stacked on XM11
fet XM11 nfet_01v8 2.2 4 11.795 10.715 VSS IRF HOLD
fet XM10 nfet_01v8 2 4 11.795 14.385 VSS IRF IRF

# Hold and reset switches above the row's left end
fet XM24 nfet_01v8 0.42 0.35 16.275 12.815 VSS HOLD RB
fet XM14 pfet_01v8 0.42 0.35 16.595 16.0 HOLD ACKB VDD

# First inverter above the row, its pull-up beside the starving pair
fet XM1 nfet_01v8 4 0.5 21.1 14.605 NS MEM REQB
fet XM21 nfet_01v8 4 0.5 19.17 14.605 VSS NS NS
fet XM18 pfet_01v8 0.42 4 15.64 19.23 VDD PB PS
fet XM23 pfet_01v8 0.42 0.35 19.245 19.23 PS RB VDD
fet XM2 pfet_01v8 0.42 0.5 21.1 19.23 PS MEM REQB
fet XM19 pfet_01v8 0.42 4 15.64 22.11 PB PB VDD b
fet XM25 pfet_01v8 0.42 0.5 19.32 22.11 VDD PB RB
fet XM20 nfet_01v8 2 4 9.185 22.085 VSS ILK PB
rect nwell 12.66 17.925 22.33 23.415
rect nwell 15.44 14.695 17.75 17.925

# Membrane: the row, XM9, the inverter gates and the capacitors in m4
foreach {name term} {XM15 r XM7 l XM17 r XM32 l XM34 r XM6 l XM9 r} {up $name $term}
m2 [at XM15 r] [at XM6 l]
m2 [at XM9 r] [at XM34 r]
m2 21.1 $row_y [up XM1 b]
m1 [at XM1 t] [at XM2 b]
m4 20.9 2.55 22.7 2.55
rect m4 22.58 3.6 23.3 5.6
m4 24.4 6.9 24.4 9.0 24.67 9.0
island 24.67 9.0
m2 24.67 9.0 24.67 $row_y

# Range holds and their switches above the row's right end, XC8 (FALL) over XM33
fet XM35 nfet_01v8 0.42 0.35 24.28 12.815 RH REQB VSS
fet XM33 nfet_01v8 1 8 30.685 13.105 FALL ILK VSS
fet XM22 nfet_01v8 1 0.35 24.28 15.895 NS REQ VSS
mim {5.2 5.2} 25.9 12.2 m

# Inverters and keeper
fet XM29 nfet_01v8 0.42 0.5 26.935 18.995 RANGEB RANGE VSS
fet XM12 nfet_01v8 0.42 0.35 28.79 18.995 VSS ACK ACKB
fet XM3 nfet_01v8 0.42 0.35 30.57 18.995 VSS REQB REQ
fet XM30 pfet_01v8 0.84 0.5 26.935 22.04 RANGEB RANGE VDD
fet XM13 pfet_01v8 0.84 0.35 28.79 22.04 VDD ACK ACKB
fet XM4 pfet_01v8 1 0.35 31.37 22.12 REQ REQB VDD
rect nwell 25.7 20.5 32.6 23.75
fet XM5 pfet_01v8 0.42 1 34.215 16.23 KEEP ACK VDD

# Feedback switches and the rise hold's leak beside the stack
fet XM27 nfet_01v8 0.42 0.35 29.65 1.495 FB ACK VSS
fet XM26 pfet_01v8 0.42 0.35 32.23 1.54 FB REQB VDD
fet XM31 nfet_01v8 1 4 31.475 6.485 RISE ILK VSS

# Hold: XM11, XM15 and XM24 gates in m1, XM14 in m2, XC3 from m4
m1 [at XM11 r] 13.94 10.51 [at XM15 t]
m1 [at XM15 t] [at XM24 b]
m2 [up XM24 t] [up XM14 l]
mim {1 1} 17.7 12.3
m4 16.275 13.9 16.275 13.0 18.4 13.0
island 16.275 13.9

# Reset of the first inverter: XM24, XC6, XM23 and XM25
m2 [up XM24 r] 17.3 12.815 17.3 20.65 19.245 20.65 [up XM23 t]
m2 [up XM25 r] 19.715 20.65 19.245 20.65

# Starving bias: XM19's diode, XM18, XM25 and XM20
m1 14.0 19.76 14.0 21.58
m1 17.5 21.58 [at XM25 b]
m1 [at XM20 r] 11.33 22.11 [at XM19 l]

# Starved supply: XM18, XM23 and XM2
m1 [at XM18 r] [at XM23 l]
m2 [up XM23 l] 18.925 18.6 20.705 18.6 [up XM2 l]

# Refractory mirror gates
m1 10.2 12.09 10.2 13.11

# First inverter drains and source
m1 [at XM21 r] 19.565 15.2 20.705 15.2 [at XM1 l]
m2 [up XM1 r] [up XM2 r]

# Power-on hold: XM16 under XC4's plate, the plate's tab to XM17
m2 [up XM16 l] 2.5 4.355
via2 2.5 4.355
rect m3 9.8 8.4 20.4 8.7
via2 20.135 8.55
m2 20.135 8.55 [up XM17 b]

# Rise hold: XC7's tab to XM32, between two rows of leak gates
rect m3 15.7 4.6 16.1 6.0
via2 15.9 5.64
m2 15.9 5.64 22.815 5.64 [up XM32 b]
m2 22.815 5.64 29.33 5.64 [up XM31 l]

# Feedback: XC5's top plate to XM28
m4 26.0 2.55 28.1 2.55
island 28.1 2.55
m2 28.1 2.55 28.1 1.785 [up XM28 r]

# Bottom plate of XC1 to the stack's ring, top plates of XC7 and XC4 down to m2
via2 18.4 3.07
via1 18.4 3.07
mcon 18.4 3.07
m4 13.0 4.2 13.0 6.3
island 13.0 6.3
m4 7.5 8.2 7.5 10.2
island 7.5 10.2

# Fall hold: XM34 up to XM33 and the XC8 plate above it
m2 [up XM34 t] 26.245 11.4 26.54 11.4 [up XM33 l] 26.54 13.7
via2 26.54 13.7

# Range hold release: the RH pair leaves in m1 along the ring line between XM32
# and XM34, under the MEM spine, and climbs to XM35
m1 [at XM32 r] [at XM34 l]
m1 24.53 $row_y 24.53 11.4
m2 [via 24.53 11.4] 23.96 11.4 [up XM35 l]

# First inverter's source to XM22, in m3 over the hold cluster
m1 20.135 15.2 20.135 15.6
via1 20.135 15.6
via2 20.135 15.6
patch m3 20.135 15.6 0.5
m3 20.135 15.6 23.96 15.6 23.96 15.895
patch m3 23.96 15.895 0.5
via2 23.96 15.895
up XM22 l

# Leak gates: the stack's top strip to XM31, on to XM33 across the MEM pin in m1
m1 27.225 7.7 29.6 7.7 29.6 7.26
m1 33.4 7.26 34.4 7.26 34.4 12.33 34.6 12.33

# Keeper: XM6 to XM5
m2 [up XM6 r] 32.82 10.6 33.57 10.6 [up XM5 l]

# Request: XM6, XM22, the inverter drains, XC2's bottom plate and the pin
m2 [via 32.3 10.51] 32.3 28.0 37.2 28.0
m2 32.3 14.9 24.28 14.9 [up XM22 b]
m2 [up XM3 r] 30.89 20.2 32.3 20.2
m2 [up XM4 l] 31.05 20.2
m4 26.26 7.3 30.0 7.3 30.0 10.6
island 30.0 10.6
via 30.0 10.51

# Request bar: the first inverter to XM35, XM3, XM4 and XM26
m2 21.495 14.605 21.495 14.0 24.28 14.0 [up XM35 t]
m2 21.495 17.2 30.57 17.2 [up XM3 b]
m1 [at XM3 t] 30.57 20.45 31.37 20.45 [at XM4 b]
up XM4 t
via23 31.37 22.94
m3 31.37 22.94 31.37 25.0 34.25 25.0 34.25 2.5
via23 34.25 2.5
m2 34.25 2.5 32.23 2.5 [up XM26 t]

# Acknowledge: XM7 across in m3, XM12, XM13, XM5, XM27 and the pin
m2 [up XM7 t] 18.205 17.75
via23 18.205 17.75
m3 18.205 17.75 25.2 17.75
via23 25.2 17.75
m2 25.2 17.75 28.79 17.75 [up XM12 b]
m1 [at XM12 t] [at XM13 b]
up XM13 t
via23 28.79 22.78
m3 28.79 22.78 28.79 26.0 36.05 26.0 36.05 1.6
via23 36.05 26.0
m2 36.05 26.0 37.2 26.0
via23 36.05 16.76
m2 36.05 16.76 [via 34.215 16.76]
via23 36.05 1.6
m2 36.05 1.6 36.05 1.01 [up XM27 b]

# Acknowledge bar: XM12 and XM13 to XM14 in m3
m2 [up XM12 r] [up XM13 r]
via23 29.11 20.4
m3 29.11 20.4 16.7 20.4
via23 16.7 20.4
m2 16.7 20.4 16.7 16.53 [up XM14 t]

# Range: left pin to XC7 and along the top to the inverter
m2 0.9 9.5 13.0 9.5 13.0 6.3
m2 0.8 9.5 0.8 26.5 1.7 26.5
via23 1.7 26.5
m3 1.7 26.5 26.935 26.5
via23 26.935 26.5
m2 26.935 26.5 [up XM30 t]
m1 [at XM29 t] [at XM30 b]

# Range bar: the inverter drains and XC8's top plate
m2 [up XM29 l] [up XM30 l]
rect m2 25.3 18.4 26.67 19.155
m4 28.0 17.3 28.0 18.6 25.5 18.6
via3 25.5 18.6
via23 25.5 18.6

# Refractory bias: XM10's gate to the pin in m3
via 10.2 15.66
via23 10.2 15.66
m3 10.2 15.66 10.2 19.4 33.5 19.4
via23 33.5 19.4
m2 33.5 19.4 37.2 19.4

# Leak bias: XM8 to XM20, and the pin at XM33
m2 [via 3.215 11.56] 3.215 20.81 [via 7.5 20.81]
via 34.4 10.6
m2 34.4 10.6 37.2 10.6

# Membrane pin
m2 27.39 8.5 37.2 8.5

# Feedback: on to XM27 and XM26
up XM27 l
up XM26 l
m2 28.1 1.785 28.1 1.5 31.91 1.5

# Reset capacitor XC6 above the starving pair
mim {2.1 2.1} 11.9 21.7 m
m4 15.4 22.9 17.3 22.9
via3 17.3 22.9
via23 17.3 22.9
m2 17.3 20.65 17.3 22.9

# Supply: XC4's top plate, the pull-ups and the rail to the pin
m2 7.5 10.2 7.5 18.8 12.925 18.8
via 12.925 18.8
mcon 12.925 18.8
rect li 15.915 17.0 16.085 18.2
rect li 13.115 20.2 13.285 21.1
mcon 14.5 23.15
wire m1 0.3 14.5 23.15 14.5 24.0 37.2 24.0
foreach {x y} {27.5 23.29 29.5 23.29 32.0 23.45} {
    mcon $x $y
    m1 $x $y $x 24.0
}
via 35.35 24.0
via23 35.35 24.0
m3 35.35 24.0 35.35 3.5
via23 35.35 3.5
m2 35.35 3.5 31.6 3.5 [via 31.6 2.58]
mcon 31.6 2.58
via23 35.35 15.7
via 35.43 15.7
rect m2 35.15 15.5 35.61 15.9
mcon 35.43 15.7

# Ground: join the guard rings in li and tie the capacitor plates
foreach {x y1 y2} {15.5 8.2 9.05  10.0 8.2 9.05  15.6 11.0 11.85  18.6 11.0 11.85
        24.9 11.0 11.85  28.5 11.0 11.85  24.9 13.8 14.65  26.2 14.39 18.05  9.5 16.1 20.4} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}
rect li 27.96 0.415 28.8 0.585
rect li 27.96 5.555 28.8 5.725
via23 20.135 13.2
via 20.135 13.2
mcon 20.135 13.2
via23 12.6 23.0
m2 12.6 23.0 [via 11.9 23.0]
mcon 11.9 23.0
rect li 31.46 18.115 33.1 18.285
mcon 33.0 18.2
m2 [via 33.0 18.2] 33.0 21.6 37.2 21.6

select top cell
set left_edge [expr {[lindex [box values] 0] / 200.0}]

# Pins: m2 from the block's edges, VDD and VSS twice as tall
set ports {VDD VSS MEM ILK IRF RANGE ACK REQ}
set edge 37.4
set pin_y [dict create REQ 28.0 ACK 26.0 VDD 24.0 VSS 21.6 IRF 19.4 ILK 10.6 MEM 8.5 RANGE 9.5]
foreach net $ports {
    set y [dict get $pin_y $net]
    set half [expr {$net in {VDD VSS} ? 0.6 : 0.3}]
    if {$net eq "RANGE"} {
        set x1 $left_edge
        set x2 [expr {$left_edge + 2.2}]
    } else {
        set x1 [expr {$edge - 2.2}]
        set x2 $edge
    }
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    box values [um $x1] [um [expr {$y - $half}]] [um $x2] [um [expr {$y + $half}]]
    label $net c m2
    port make [expr {[lsearch $ports $net] + 1}]
    puts "neuron: pin $net centre [format %.3f [expr {($x1 + $x2) / 2.0}]] [format %.3f $y]"
}

select top cell
puts "neuron: bounding box [lmap v [box values] {format %.3f [expr {$v / 200.0}]}] um"
write_stream
quit -noprompt
