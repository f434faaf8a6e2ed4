# noa_diffamp drawn core

# Open the cell
units microns
snap internal
cellname create noa_diffamp
load noa_diffamp
puts "layout: noa_diffamp"

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a straight wire between two points
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Place one via between metal level and the level above
# Pad metal1 along x only, because it sits on 0.26 um columns, and the others to 0.16 um2 for their minimum area.
proc via {level x y {size 0.22}} {
    set lower [lindex {none metal1 metal2 metal3 metal4} $level]
    set upper [lindex {none metal2 metal3 metal4 metal5} $level]
    set half [expr {$size / 2.0}]
    if {$level == 1} {
        rect $lower [expr {$x - $half - 0.05}] [expr {$y - $half}] [expr {$x + $half + 0.05}] [expr {$y + $half}]
    } else {
        rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal level up to another
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Place a generated device with its centre at x y
proc device {name generator x y parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    set outline [instance list abutment $name]
    set shift_x [expr {$x - ([lindex $outline 0] + [lindex $outline 2]) / 2.0}]
    set shift_y [expr {$y - ([lindex $outline 1] + [lindex $outline 3]) / 2.0}]
    select cell $name
    if {$shift_x >= 0} {move e ${shift_x}um} else {move w [expr {-$shift_x}]um}
    if {$shift_y >= 0} {move n ${shift_y}um} else {move s [expr {-$shift_y}]um}
    select clear
}

# Place a MOS with metal1 only and remember its place
# Each finger is width wide, so a schematic device of ng fingers keeps its total width.
proc mos {name type x y width length fingers {guard 1}} {
    global placed
    device $name sg13_lv_$type $x $y [list w $width l $length nf $fingers guard $guard \
        viasrc 0 viadrn 0 viagate 0]
    set placed($name) [list $x $y $width $length $fingers]
}

# Give the x of a device's source or drain column (even columns are drains)
proc column {name index} {
    global placed
    lassign $placed($name) x y width length fingers
    return [expr {$x + ($index - $fingers / 2.0) * ($length + 0.38)}]
}

# Give the x of a device's centre
proc centre {name} {
    global placed
    return [lindex $placed($name) 0]
}

# Tap source or drain columns onto one metal3 track at height offset from the device
# The track also reaches every x in reach, where trunks land.
proc taps {name columns offset {reach {}}} {
    global placed
    lassign $placed($name) x y width length fingers
    set track [expr {$y + $offset}]
    set span $reach
    foreach index $columns {
        set column_x [column $name $index]
        stack $column_x $track 1 3
        lappend span $column_x
    }
    wire metal3 [tcl::mathfunc::min {*}$span] $track [tcl::mathfunc::max {*}$span] $track 0.3
}

# Lift gate fingers on metal2 to a metal3 track
proc gates {name indices track {reach {}}} {
    global placed
    lassign $placed($name) x y width length fingers
    set pad_y [expr {$y + $width / 2.0 + 0.22}]
    set span $reach
    foreach index $indices {
        set gate_x [expr {$x + ($index - ($fingers - 1) / 2.0) * ($length + 0.38)}]
        via 1 $gate_x $pad_y
        wire metal2 $gate_x $pad_y $gate_x $track 0.26
        via 2 $gate_x $track
        lappend span $gate_x
    }
    wire metal3 [tcl::mathfunc::min {*}$span] $track [tcl::mathfunc::max {*}$span] $track 0.3
}

# Drop a metal4 trunk with a via3 at every track height
proc trunk {x heights {ends {}}} {
    set all [concat $heights $ends]
    wire metal4 $x [tcl::mathfunc::min {*}$all] $x [tcl::mathfunc::max {*}$all] 0.3
    foreach y $heights {
        via 3 $x $y
    }
}

# Join a ring to metal3 through a metal1 pad
proc ring_tap {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack $x $y 1 3
}

# Label a port on metal
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Size the resistor unit
# Keep about 600 um2 a unit, so that the ratio holds about 0.07 % sigma a unit, at 39.0 kOhm (typical) for about 1.5 uA a leg.
set unit_w 2.0
set unit_l 301.5

# List the resistor units by position with their upper and lower nets
# Positions 0 and 13 are the dummies, R1P and R1N sit in the middle,
# and each R2 string's centroid falls on its R1.
set units {
    0  RD1   VSS  VSS
    1  R2P4  NR3  NR4
    2  R2N5  A3F  NF4
    3  R2N3  NF3  NF2
    4  R2P2  NR1  NR2
    5  R2P1  NR1  NP
    6  R1P   VA   NP
    7  R1N   VB   NN
    8  R2P3  NR3  NR2
    9  R2N1  NF1  NN
    10 R2N2  NF1  NF2
    11 R2N4  NF3  NF4
    12 R2P5  REFO NR4
    13 RD2   VSS  VSS
}

# Set the resistor row's grid
# Share each ring side with the next unit, so the pitch is the ring's width less one side.
# Keep the lower heads at 24.72 um, so that the row's VSS track meets the op-amp's VSS trunk at 22 um.
# End the ring 4.5 um short of that trunk, which leaves room for Rz.
set pitch [expr {$unit_w + 1.12}]
set head [expr {$unit_l / 2.0 + 0.28}]
set row_y [expr {24.72 + $head}]
set ring_right 76.0
set row_x [expr {$ring_right - 13.5 * $pitch}]
set ring_left [expr {$row_x - $pitch / 2.0}]

# Give each net its metal3 strap track, counted outwards from the heads
# Leave the third upper track empty, so that the straps of both legs add up to the same length.
array set track_index {
    VSS,upper 0  VA,upper 0  VB,upper 0  NR1,upper 0  NF1,upper 0  A3F,upper 0  REFO,upper 0
    NR3,upper 1  NF3,upper 3
    VSS,lower 0  NP,lower 0  NN,lower 0
    NF2,lower 1  NR2,lower 2  NF4,lower 3  NR4,lower 4
}
foreach key [array names track_index] {
    set sign [expr {[string match *,upper $key] ? 1 : -1}]
    set track($key) [expr {$row_y + $sign * ($head + 2.72 + 2.6 * $track_index($key))}]
}

# Place the resistor units
# Strap both heads of every unit alike, on 1.6 um of metal2 and nine via2.
puts "layout: resistor row"
foreach {position name upper lower} $units {
    set x [expr {$row_x + $position * $pitch}]
    device $name rppd $x $row_y [list w $unit_w l $unit_l bar 0]
    lappend straps($upper,upper) $x
    lappend straps($lower,lower) $x
    foreach side {upper lower} net [list $upper $lower] sign {1 -1} {
        set head_y [expr {$row_y + $sign * $head}]
        set track_y $track($net,$side)
        wire metal2 $x $head_y $x $track_y 1.6
        rect via2 [expr {$x - 0.6}] [expr {$track_y - 0.6}] [expr {$x + 0.6}] [expr {$track_y + 0.6}]
    }
}

# Join each net's straps on its track
foreach key [array names straps] {
    lassign [split $key ,] net side
    set span $straps($key)
    set track_y $track($key)
    if {$net eq "VSS"} {
        foreach x $span {
            wire metal3 $x $track_y $x $track_y 1.6
        }
    } else {
        wire metal3 [tcl::mathfunc::min {*}$span] $track_y [tcl::mathfunc::max {*}$span] $track_y 1.6
    }
}

# Tie the dummies' straps to the shared ring
foreach position {0 13} ring_x [list $ring_left $ring_right] {
    set x [expr {$row_x + $position * $pitch}]
    foreach side {upper lower} {
        wire metal3 $x $track(VSS,$side) $ring_x $track(VSS,$side) 1.6
    }
}

# Tie the shared ring's sides to VSS on metal4
# Tap the ring at heights clear of Rz, which shares the right side from 70 um to 230 um.
set ring_taps {45.0 255.0 300.0}
foreach x [list $ring_left $ring_right] {
    foreach y $ring_taps {
        ring_tap $x $y
    }
    wire metal4 $x $track(VSS,lower) $x $track(VSS,upper) 0.6
    foreach y [concat $track(VSS,lower) $track(VSS,upper) $ring_taps] {
        via 3 $x $y
    }
}

# Join the resistor row's VSS to the op-amp's
wire metal3 $ring_right $track(VSS,lower) 80.5 $track(VSS,lower) 0.4

# Size the op-amp's devices as in its schematic
# Give each MOS its finger width, length and finger count, whose product with the width is its schematic width.
# They stand for MB, MT, M1A and M2A, M1B and M2B, M3 and M4, M4C, MBC, MDC, MDM, M7, M6 and MSW in that order,
# then Cc's cmim unit and array side, and Rz's width and length.
# Keep finger widths at 10 um or less, because the rows sit 17 um apart with their tracks set for that.
# Keep ten fingers a pair row, because its two rows' A BB AA BB AA B order is wired finger by finger.
# Split the mirror into two rows of seven fingers, whose drains alternate between M3 and M4.
set bias           {4.6 4 1}
set tail           {10 4 2}
set pair           {9 10 10}
set pair_cascode   {10 2.5 15}
set mirror         {10 20 7}
set mirror_cascode {10 8 9}
set cascode_bias   {7.6 8 1}
set cascode_diode  {9.375 8 8}
set mirror_diode   {10 25 1}
set output_source  {9 4 4}
set output_sink    {7 0.13 1}
set well_switch    {0.5 2 1}
set miller_unit    21.33
set miller_count   3
set zero_resistor  {1 160}

# Place a row of MOS with their rings abutting, from x rightwards, and return its right end
# Leave 0.8 um and bridge it on metal1 between rings of unequal height, whose contacts would collide.
proc row {y x devices} {
    set last ""
    foreach {name type width length fingers} $devices {
        if {$last ne "" && $last != $width} {
            rect metal1 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.88}] [expr {$y + 0.08}]
            set x [expr {$x + 0.8}]
        }
        set half [expr {$fingers * ($length + 0.38) / 2.0 + 0.51}]
        mos $name $type [expr {$x + $half}] $y $width $length $fingers
        set x [expr {$x + 2 * $half}]
        set last $width
    }
    return $x
}

# List a device's drain columns, source columns or gates
# Count every other column from first, because drains and sources alternate.
proc alternate {name first} {
    global placed
    set fingers [lindex $placed($name) 4]
    set indices {}
    for {set index $first} {$index <= $fingers} {incr index 2} {lappend indices $index}
    return $indices
}

proc drains {name} {
    return [alternate $name 0]
}

proc sources {name} {
    return [alternate $name 1]
}

proc fingers {name} {
    global placed
    set indices {}
    for {set index 0} {$index < [lindex $placed($name) 4]} {incr index} {lappend indices $index}
    return $indices
}

# Place the NMOS rows
# Put the mirror's two halves in rows 9 and 26, with M4C and MDM in a row below them.
puts "layout: op-amp transistors"
row -8.0 82.0 [list M4C nmos {*}$mirror_cascode  MDM nmos {*}$mirror_diode]
row 9.0 82.0 [list MR1 nmos {*}$mirror]
row 26.0 82.0 [list MR2 nmos {*}$mirror]
set sink_end [row 43.0 82.0 [list MDC nmos {*}$cascode_diode  M6 nmos {*}$output_sink]]

# Place M1A and M2A in two rows of shared-source fingers
# Fingers run A BB AA BB AA B in the lower row and B AA BB AA BB A in the upper one.
set pair_end [row 60.0 82.0 [list PA1 pmos {*}$pair]]
row 76.0 82.0 [list PA2 pmos {*}$pair]

# Interleave M1B and M2B finger by finger
lassign $pair_cascode cascode_width cascode_length cascode_fingers
set cascodes {}
for {set index 0} {$index < 2 * $cascode_fingers} {incr index} {
    lappend cascodes PB$index pmos $cascode_width $cascode_length 1
}
set cascode_end [row 93.0 82.0 $cascodes]

# Place the PMOS on VDD
row 112.0 82.0 [list MB pmos {*}$bias  MT pmos {*}$tail  MBC pmos {*}$cascode_bias \
    M7 pmos {*}$output_source  MSW pmos {*}$well_switch]

# Place a small switch without a ring, wired out on metal1
proc small_switch {name type x y width length reach gate} {
    device $name sg13_lv_$type $x $y [list w $width l $length nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
    rect metal1 [expr {$x - 1.2}] [expr {$y - 0.08}] [expr {$x - $reach}] [expr {$y + 0.08}]
    rect metal1 [expr {$x + $reach}] [expr {$y - 0.08}] [expr {$x + 1.2}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y + $gate - 0.08}] [expr {$x + 0.13}] [expr {$y + 1.3}]
    stack [expr {$x - 1.2}] $y 1 3
    stack [expr {$x + 1.2}] $y 1 3
    stack $x [expr {$y + 1.3}] 1 3
    # Widen the unused lower gate pad to metal1's minimum area
    rect metal1 [expr {$x - 0.23}] [expr {$y - $gate - 0.08}] [expr {$x + 0.23}] [expr {$y - $gate - 0.4}]
}

# Place the power-down switches past the third NMOS row and beside the well switch
# Take PD up on a trunk past the NMOS switches to the well switch's gate.
set switch_x [expr {$sink_end + 10.62}]
set pd_x [expr {$switch_x + 16.0}]
set bias_switch_x [expr {[centre MSW] + 6.8}]
foreach name {MSC MSM MSN} offset {0.0 6.0 12.0} {
    small_switch $name nmos [expr {$switch_x + $offset}] 43.0 0.15 0.13 0.285 0.37
}
small_switch MSB pmos $bias_switch_x 112.0 0.3 0.5 0.44 0.37

# Join MSB's well to the VDD row's well
rect nwell [expr {[centre MSW] + 1.7}] 110.9 [expr {$bias_switch_x + 1.6}] 113.1

# Wire M4C to N1, X4 and VBC
puts "layout: op-amp wiring"
taps M4C [drains M4C] 2.5 [list [expr {$switch_x + 10.8}]]
taps M4C [sources M4C] -2.5
gates M4C [fingers M4C] -1.0 [list 95.0 [expr {$switch_x - 1.2}]]

# Fill the 0.05 um notch between M4C's last drain via and N1's trunk via
rect metal3 [expr {[column M4C 8] - 0.2}] -5.7 150.2 -5.3

# Wire MDM to XD and VSS
# Run its source track below M4C's, since it crosses M4C on its way to the VSS trunk.
taps MDM [drains MDM] -1.0 {186.0}
taps MDM [sources MDM] -3.5 {80.5}
gates MDM [fingers MDM] 0.0 {186.0}

# Wire the mirror's two rows to MIR, X4 and VSS
# Give M3 drain columns 0 and 4 of the lower row and 2 and 6 of the upper one, and M4 the others.
taps MR1 {0 4} 3.0
taps MR1 {2 6} 1.0
taps MR1 [sources MR1] -3.0 {80.5}
gates MR1 [fingers MR1] 16.0 {110.0}
taps MR2 {2 6} 3.0 {110.0}
taps MR2 {0 4} 1.0
taps MR2 [sources MR2] -3.0 {80.5}
gates MR2 [fingers MR2] 33.0 [list 110.0 [expr {$switch_x + 4.8}]]

# Wire MDC and M6 to VBC, XD, A3O and N1
taps MDC [drains MDC] 2.0
taps MDC [sources MDC] -2.0 {186.0}
gates MDC [fingers MDC] 50.0
# Tap M6 at 3 um, since its metal1 columns stop 0.07 um inside the 7 um finger; the A3O and VSS trunks meet these tracks.
taps M6 [drains M6] 3.0 {112.0}
taps M6 [sources M6] -3.0 {80.5}

# Join M6's gate pads on metal1 and lift them once
# Bar every finger's pads at each end, which also gives metal1 its minimum area.
# Lift finger 0 alone, because via pads on neighbouring fingers, 0.51 um apart, would leave metal2 0.11 um gaps.
lassign $placed(M6) m6_x m6_y m6_width m6_length m6_fingers
foreach pad_y [list [expr {$m6_y - $m6_width / 2.0 - 0.22}] [expr {$m6_y + $m6_width / 2.0 + 0.22}]] {
    rect metal1 [expr {[column M6 0] - 0.05}] [expr {$pad_y - 0.08}] [expr {[column M6 $m6_fingers] + 0.05}] [expr {$pad_y + 0.08}]
}
gates M6 {0} 51.0 {150.0}

# Tie the NMOS rings to VSS
ring_tap 82.0 -8.0
wire metal3 80.5 -8.0 82.0 -8.0 0.3
ring_tap 82.0 9.0
wire metal3 80.5 9.0 82.0 9.0 0.3
ring_tap 82.0 23.0
ring_tap 82.0 40.0

# Wire M1A and M2A to P1, P2, TAIL, NP and NN
taps PA1 {0 4 8} 3.0
taps PA1 {2 6 10} 1.0 {130.0}
taps PA1 [sources PA1] -2.5 {90.0}
gates PA1 {0 3 4 7 8} 66.5 {88.0}
gates PA1 {1 2 5 6 9} 67.5 {86.0}
taps PA2 {2 6 10} 3.0 {125.0}
taps PA2 {0 4 8} 1.0
taps PA2 [sources PA2] -2.5 {90.0}
gates PA2 {1 2 5 6 9} 82.5 {88.0}
gates PA2 {0 3 4 7 8} 83.5 {86.0}

# Wire M1B and M2B to N1, MIR, P1 and P2 on four tracks
set last_cascode [expr {2 * $cascode_fingers - 1}]
foreach {net first side offset} {N1 0 0 3.0  MIR 1 0 1.0  P1 0 1 -1.0  P2 1 1 -3.0} {
    set span {}
    for {set index $first} {$index <= $last_cascode} {incr index 2} {
        taps PB$index $side $offset
        lappend span [column PB$index $side]
    }
    wire metal3 [tcl::mathfunc::min {*}$span] [expr {93.0 + $offset}] [tcl::mathfunc::max {*}$span] [expr {93.0 + $offset}] 0.3
}

# Lift M1B's gates to NP and M2B's to NN
for {set index 0} {$index <= $last_cascode} {incr index} {
    gates PB$index {0} [expr {$index % 2 ? 101.0 : 100.0}]
}
wire metal3 86.0 101.0 [centre PB$last_cascode] 101.0 0.3
wire metal3 [column PB0 0] 100.0 [centre PB[expr {$last_cascode - 1}]] 100.0 0.3

# Tie the pair's rings to the well switch
ring_tap $pair_end 60.0
ring_tap $pair_end 76.0
ring_tap $cascode_end 93.0
set well_x [expr {$pair_end + 2.08}]
wire metal3 $pair_end 60.0 $well_x 60.0 0.3
wire metal3 $pair_end 76.0 $well_x 76.0 0.3
set well_span [list $well_x $cascode_end [column MSW 0]]
wire metal3 [tcl::mathfunc::min {*}$well_span] 93.0 [tcl::mathfunc::max {*}$well_span] 93.0 0.3

# Wire the VDD row's drains
# Tap MB inside its 4.6 um fingers, and drop its source to the VDD track on metal3.
taps MB [drains MB] 1.6
taps MB [sources MB] -1.6
wire metal3 [column MB 1] 109.0 [column MB 1] 110.4 0.3
taps MT [drains MT] 1.6 {90.0}
taps MBC [drains MBC] 0.2 {95.0}
taps M7 [drains M7] 1.6 {112.0}
taps MSW {0} 0.0

# Wire the VDD row's sources and gates
foreach name {MT MBC M7} {
    taps $name [sources $name] -3.0 [list 82.0 [expr {$bias_switch_x + 1.2}]]
}
foreach name {MB MT MBC M7} {
    gates $name [fingers $name] 119.0 [list 82.51 [expr {$bias_switch_x - 1.2}]]
}
gates MSW {0} 120.0 [list $pd_x]
ring_tap 82.0 109.0

# Tie MSW's source to its ring
rect metal1 [column MSW 1] 111.92 [expr {[centre MSW] + 1.7}] 112.08

# Drop the trunks of VSS, VBC, XD, X4, MIR, N1, IB, TAIL, P1, P2 and NW
# Keep each trunk clear of the others when a row is resized, since their x are set here by hand.
trunk 80.5 {-11.5 -8.0 6.0 9.0 22.0 23.0 40.0}
trunk 95.0 {-1.0 45.0 50.0 112.2}
trunk 186.0 {-9.0 0.0 41.0}
trunk 140.0 {-10.5 10.0 27.0}
trunk 110.0 {12.0 16.0 29.0 33.0 94.0}
trunk 150.0 {-5.5 51.0 96.0} {120.0}
trunk [column MB 0] {113.6 119.0}
trunk 90.0 {57.5 73.5 113.6}
trunk 125.0 {63.0 79.0 92.0}
trunk 130.0 {61.0 77.0 90.0}
trunk $well_x {60.0 76.0 93.0}
trunk [column MSW 0] {93.0 112.0}

# Drop the switches' trunks
foreach offset {0.0 6.0 12.0} signal {-1.0 33.0 -5.5} {
    set x [expr {$switch_x + $offset}]
    trunk [expr {$x - 1.2}] [list $signal 43.0]
    trunk [expr {$x + 1.2}] {23.0 43.0}
}
wire metal3 $switch_x 44.3 $pd_x 44.3 0.3
trunk $pd_x {44.3 120.0}
trunk [expr {$bias_switch_x - 1.2}] {112.0 119.0}
trunk [expr {$bias_switch_x + 1.2}] {112.0 109.0}
trunk $bias_switch_x {113.3} {121.0}

# Bring NP and NN from the row's lower tracks to the pair's gates
# Tap each half a pitch from its R1, so that R1P and R1N carry the same length of track.
# Run both under the cell on metal4, below the VSS trunk's end, so neither crosses the other.
set np_x [expr {$row_x + 5.5 * $pitch}]
set nn_x [expr {$row_x + 7.5 * $pitch}]
via 3 $np_x $track(NP,lower)
wire metal4 $np_x $track(NP,lower) $np_x -16.0 0.3
wire metal4 $np_x -16.0 88.0 -16.0 0.3
trunk 88.0 {66.5 82.5 100.0} {-16.0}
via 3 $nn_x $track(NN,lower)
wire metal4 $nn_x $track(NN,lower) $nn_x -14.5 0.3
wire metal4 $nn_x -14.5 86.0 -14.5 0.3
trunk 86.0 {67.5 83.5 101.0} {-14.5}

# Build Cc from a square array of cmim units, which merge to the schematic's area
# Keep a unit at 30 um or less, because the generator clamps a larger one without an error.
# Centre Cc over N1's trunk, and offset the generator's centre by one unit pitch, because its abutment box is the array's top right unit.
puts "layout: compensation"
set cc_pitch [expr {$miller_unit + 1.8}]
set cc_x 150.0
set cc_bottom 124.295
set cc_top [expr {$cc_bottom + $miller_count * $cc_pitch}]
set cc_offset [expr {($miller_count - 1) * $cc_pitch / 2.0}]
set cc_y [expr {($cc_bottom + $cc_top) / 2.0}]
device CC cap_cmim [expr {$cc_x + $cc_offset}] [expr {$cc_y + $cc_offset}] \
    [list w $miller_unit l $miller_unit nx $miller_count ny $miller_count]

# Join the columns' plates
# Bridge the lower plates' gaps on metal5, and join the upper plates' strips below the array on metal6.
# Keep the metal6 bar 1.64 um below the plates, its minimum spacing.
set first_column [expr {$cc_x - $cc_offset}]
set last_column [expr {$cc_x + $cc_offset}]
for {set index 0} {$index < $miller_count} {incr index} {
    set column_x [expr {$first_column + $index * $cc_pitch}]
    rect metal6 [expr {$column_x - 0.82}] [expr {$cc_bottom - 0.54}] [expr {$column_x + 0.82}] $cc_bottom
    if {$index > 0} {
        set gap_x [expr {$column_x - $cc_pitch / 2.0}]
        rect metal5 [expr {$gap_x - 0.3}] [expr {$cc_bottom + 0.3}] [expr {$gap_x + 0.3}] [expr {$cc_top - 0.3}]
    }
}
rect metal6 [expr {$first_column - 0.82}] [expr {$cc_bottom - 2.54}] [expr {$last_column + 0.82}] [expr {$cc_bottom - 0.54}]

# Place Rz beside the resistor row, sharing its ring
# Centre it near 150 um on the ring's 0.34 um contact pitch, so that the shared side's contacts coincide.
lassign $zero_resistor rz_width rz_length
set rz_x [expr {$ring_right + ($rz_width + 1.12) / 2.0}]
set rz_y [expr {$row_y - 0.34 * round(($row_y - 150.0) / 0.34)}]
device RZ rppd $rz_x $rz_y [list w $rz_width l $rz_length bar 0]

# Lift N1 to Cc's upper plates through metal5 and TopVia1
via 4 $cc_x 120.0
rect metal5 [expr {$cc_x - 0.6}] 119.4 [expr {$cc_x + 0.6}] 120.6
rect via5 [expr {$cc_x - 0.45}] 119.55 [expr {$cc_x + 0.45}] 120.45
rect metal6 [expr {$cc_x - 1.0}] 119.0 [expr {$cc_x + 1.0}] 127.0

# Join Rz's lower head to Cc's lower plates on metal5
set rz_lower [expr {$rz_y - $rz_length / 2.0 - 0.28}]
set rz_upper [expr {$rz_y + $rz_length / 2.0 + 0.28}]
set plate_x [expr {$first_column - $miller_unit / 2.0 + 0.8}]
stack $rz_x $rz_lower 2 5
wire metal5 $rz_x $rz_lower $plate_x $rz_lower 0.8
wire metal5 $plate_x $rz_lower $plate_x [expr {$cc_bottom + 1.7}] 0.8

# Join Rz's upper head to the A3O trunk on metal4
# Keep the trunk left of Cc and of the well switch, inside M7's drain span.
stack $rz_x $rz_upper 2 4
wire metal4 $rz_x $rz_upper 112.0 $rz_upper 0.3
trunk 112.0 {46.0 113.6} [list $rz_upper]

# Label the ports on metal
pin VA metal3 [expr {$row_x + 6 * $pitch}] $track(VA,upper)
pin VB metal3 [expr {$row_x + 7 * $pitch}] $track(VB,upper)
pin REFO metal3 [expr {$row_x + 12 * $pitch}] $track(REFO,upper)
pin A3O metal3 112.0 113.6
pin A3F metal3 [expr {$row_x + 2 * $pitch}] $track(A3F,upper)
pin IB metal3 100.0 119.0
pin PD metal3 [expr {$pd_x - 2.0}] 120.0
pin PDB metal4 $bias_switch_x 121.0
pin VDD metal3 100.0 109.0
pin VSS metal3 [expr {$ring_right + 2.0}] $track(VSS,lower)

# Write the GDS
select top cell
file mkdir build/layout
gds write build/layout/noa_diffamp.gds
puts "layout: wrote build/layout/noa_diffamp.gds"
quit -noprompt
