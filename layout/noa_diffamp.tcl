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
set row_x 3.0
set pitch 5.12
set row_y 100.0
set head 75.28

# Give each net its metal3 strap track above or below the row
array set track {
    VSS,upper 178.0  VA,upper 178.0  VB,upper 178.0  NR1,upper 178.0
    NF1,upper 178.0  A3F,upper 178.0  REFO,upper 178.0
    NR3,upper 180.6  NF3,upper 183.2
    VSS,lower 22.0  NP,lower 22.0  NN,lower 22.0
    NR2,lower 19.4  NF2,lower 16.8  NF4,lower 14.2  NR4,lower 11.6
}

# Place the resistor units
# Strap both heads of every unit alike, on 1.6 um of metal2 and nine via2.
puts "layout: resistor row"
foreach {position name upper lower} $units {
    set x [expr {$row_x + $position * $pitch}]
    device $name rppd $x $row_y {w 4 l 150 bar 0}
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
foreach position {0 13} {
    set x [expr {$row_x + $position * $pitch}]
    foreach track_y {178.0 22.0} {
        wire metal3 $x $track_y [expr {$position == 0 ? $x - 2.56 : $x + 2.56}] $track_y 1.6
    }
}

# Tie the shared ring's ends to VSS on metal4
set ring_left [expr {$row_x - 2.56}]
set ring_right [expr {$row_x + 13 * $pitch + 2.56}]
foreach y [list [expr {$row_y - 50}] [expr {$row_y + 50}]] {
    ring_tap $ring_left $y
    ring_tap $ring_right $y
}
wire metal4 $ring_left 22.0 $ring_left 178.0 0.6
wire metal4 $ring_right 22.0 $ring_right 178.0 0.6
foreach x [list $ring_left $ring_right] {
    foreach y [list 22.0 178.0 [expr {$row_y - 50}] [expr {$row_y + 50}]] {
        via 3 $x $y
    }
    wire metal3 $x 22.0 $x 22.0 0.4
    wire metal3 $x 178.0 $x 178.0 0.4
}

# Join the resistor row's VSS to the op-amp's
wire metal3 $ring_right 22.0 80.5 22.0 0.4

# Place a row of MOS with their rings abutting, from x rightwards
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
}

# Place the NMOS rows
puts "layout: op-amp transistors"
row 9.0 82.0 {M4C nmos 10 16 8}
row 26.0 82.0 {M3 nmos 10 25 2  M4 nmos 10 25 2  MDM nmos 10 25 1}
row 43.0 82.0 {MDC nmos 10 16 4  M6 nmos 8 0.13 2}

# Place M1A and M2A in two rows of shared-source fingers
# Fingers run A B B A A in the lower row and B A A B B in the upper one.
row 60.0 82.0 {PA1 pmos 9 20 5}
row 76.0 82.0 {PA2 pmos 9 20 5}

# Interleave M1B and M2B finger by finger
set cascodes {}
for {set index 0} {$index < 30} {incr index} {
    lappend cascodes PB$index pmos 10 2.5 1
}
row 93.0 82.0 $cascodes

# Place the PMOS on VDD
row 112.0 82.0 {MB pmos 8 4 1  MT pmos 8 4 2  MBC pmos 7.6 8 1  M7 pmos 9.33 4 12  M7X pmos 9.33 4 9  MSW pmos 0.5 2 1}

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

# Place the power-down switches
small_switch MSC nmos 162.0 43.0 0.15 0.13 0.285 0.37
small_switch MSM nmos 168.0 43.0 0.15 0.13 0.285 0.37
small_switch MSN nmos 174.0 43.0 0.15 0.13 0.285 0.37
small_switch MSB pmos 211.5 112.0 0.3 0.5 0.44 0.37

# Join MSB's well to the VDD row's well
rect nwell [expr {[centre MSW] + 1.7}] 110.9 213.1 113.1

# Wire M4C to N1, X4 and VBC
puts "layout: op-amp wiring"
taps M4C {0 2 4 6 8} 2.5
taps M4C {1 3 5 7} -2.5
gates M4C {0 1 2 3 4 5 6 7} 16.0

# Wire M3, M4 and MDM to MIR, X4 and XD
taps M3 {0 2} 3.0
taps M4 {0 2} 1.0
taps MDM {0} -1.0 {186.0}
taps M3 {1} -3.0 {80.5}
taps M4 {1} -3.0
taps MDM {1} -3.0 {80.5 212.0}
gates M3 {0 1} 33.0
gates M4 {0 1} 33.0 {110.0}
gates MDM {0} 34.0 {186.0}

# Wire MDC and M6 to VBC, XD, A3O and N1
taps MDC {0 2 4} 2.0
taps MDC {1 3} -2.0 {186.0}
gates MDC {0 1 2 3} 50.0
taps M6 {0 2} 3.5 {155.0}
taps M6 {1} -3.5 {80.5}

# Join M6's gate pads on metal1 and lift them once
# Bar both fingers' pads at each end, which also gives metal1 its minimum area.
# Lift finger 0 alone, because via pads on both fingers, 0.51 um apart, would leave metal2 0.11 um gaps.
lassign $placed(M6) m6_x m6_y m6_width
foreach pad_y [list [expr {$m6_y - $m6_width / 2.0 - 0.22}] [expr {$m6_y + $m6_width / 2.0 + 0.22}]] {
    rect metal1 [expr {[column M6 0] - 0.05}] [expr {$pad_y - 0.08}] [expr {[column M6 2] + 0.05}] [expr {$pad_y + 0.08}]
}
gates M6 {0} 51.0 {150.0}

# Tie the NMOS rings to VSS
ring_tap 82.0 9.0
wire metal3 80.5 9.0 82.0 9.0 0.3
ring_tap 82.0 23.0
ring_tap 82.0 39.5

# Wire M1A and M2A to P1, P2, TAIL, NP and NN
taps PA1 {0 4} 3.0
taps PA1 {2} 1.0 {130.0}
taps PA1 {1 3 5} -2.5 {90.0}
gates PA1 {0 3 4} 66.5 {88.0}
gates PA1 {1 2} 67.5 {86.0}
taps PA2 {2} 3.0 {125.0}
taps PA2 {0 4} 1.0
taps PA2 {1 3 5} -2.5 {90.0}
gates PA2 {1 2} 82.5 {88.0}
gates PA2 {0 3 4} 83.5 {86.0}

# Wire M1B and M2B to N1, MIR, P1 and P2 on four tracks
foreach {net first side offset} {N1 0 0 3.0  MIR 1 0 1.0  P1 0 1 -1.0  P2 1 1 -3.0} {
    set span {}
    for {set index $first} {$index < 30} {incr index 2} {
        taps PB$index $side $offset
        lappend span [column PB$index $side]
    }
    wire metal3 [tcl::mathfunc::min {*}$span] [expr {93.0 + $offset}] [tcl::mathfunc::max {*}$span] [expr {93.0 + $offset}] 0.3
}

# Lift M1B's gates to NP and M2B's to NN
for {set index 0} {$index < 30} {incr index} {
    gates PB$index {0} [expr {$index % 2 ? 101.0 : 100.0}]
}
wire metal3 86.0 101.0 [centre PB29] 101.0 0.3
wire metal3 [column PB0 0] 100.0 [centre PB28] 100.0 0.3

# Tie the pair's rings to the well switch
ring_tap 184.92 60.0
ring_tap 184.92 76.0
ring_tap 199.0 93.0
wire metal3 184.92 60.0 187.0 60.0 0.3
wire metal3 184.92 76.0 187.0 76.0 0.3
wire metal3 187.0 93.0 [column MSW 0] 93.0 0.3

# Wire the VDD row's drains
taps MB {0} 3.2
taps MT {0 2} 1.6 {90.0}
taps MBC {0} 0.2 {95.0}
taps M7 {0 2 4 6 8 10 12} 1.6
taps M7X {0 2 4 6 8} 1.6 {155.0}
taps MSW {0} 0.0

# Wire the VDD row's sources and gates
foreach name {MB MT MBC M7 M7X} {
    lassign $placed($name) x y width length fingers
    set sources {}
    for {set index 1} {$index <= $fingers} {incr index 2} {lappend sources $index}
    taps $name $sources -3.0 {82.0 212.7}
    set all {}
    for {set index 0} {$index < $fingers} {incr index} {lappend all $index}
    gates $name $all 119.0 {82.51 210.3}
}
gates MSW {0} 120.0 {178.0}
ring_tap 82.0 109.0

# Tie MSW's source to its ring
rect metal1 [column MSW 1] 111.92 [expr {[centre MSW] + 1.7}] 112.08

# Drop the trunks of VSS, VBC, XD, X4, MIR, N1, A3O, IB, TAIL, P1, P2 and NW
trunk 80.5 {9.0 22.0 23.0 39.5}
trunk 95.0 {16.0 45.0 50.0 112.2}
trunk 186.0 {25.0 34.0 41.0}
trunk 140.0 {6.5 27.0}
trunk 110.0 {29.0 33.0 94.0}
trunk 150.0 {11.5 51.0 96.0} {120.0}
trunk 155.0 {46.5 113.6 137.78}
trunk [column MB 0] {115.2 119.0}
trunk 90.0 {57.5 73.5 113.6}
trunk 125.0 {63.0 79.0 92.0}
trunk 130.0 {61.0 77.0 90.0}
trunk 187.0 {60.0 76.0 93.0}
trunk [column MSW 0] {93.0 112.0}

# Drop the switches' trunks
trunk 160.8 {16.0 43.0}
trunk 163.2 {23.0 43.0}
trunk 166.8 {33.0 43.0}
trunk 169.2 {23.0 43.0}
trunk 172.8 {11.5 43.0}
trunk 175.2 {23.0 43.0}
wire metal3 162.0 44.3 178.0 44.3 0.3
trunk 178.0 {44.3 120.0}
trunk 210.3 {112.0 119.0}
trunk 212.7 {112.0 109.0}
trunk 211.5 {113.3} {121.0}

# Bring NP and NN from the row's lower tracks to the pair's gates
# Run both under the cell on metal4, so neither crosses the other.
via 3 31.0 22.0
wire metal4 31.0 22.0 31.0 1.5 0.3
wire metal4 31.0 1.5 88.0 1.5 0.3
trunk 88.0 {66.5 82.5 100.0} {1.5}
via 3 44.0 22.0
wire metal4 44.0 22.0 44.0 3.0 0.3
wire metal4 44.0 3.0 86.0 3.0 0.3
trunk 86.0 {67.5 83.5 101.0} {3.0}

# Build Cc from nine cmim units of 22.67 um, which merge to the schematic's area
# Offset the centre by one unit pitch, because the generator's abutment box is the array's top right unit.
puts "layout: compensation"
device CC cap_cmim 174.47 185.47 {w 22.67 l 22.67 nx 3 ny 3}

# Join the three columns' plates
# Bridge the lower plates' gaps on metal5, and join the upper plates' strips below the array on metal6.
# Keep the metal6 bar 1.64 um below the plates, its minimum spacing.
rect metal5 137.465 124.595 138.065 197.405
rect metal5 161.935 124.595 162.535 197.405
rect metal6 124.71 121.755 175.29 123.755
foreach x {125.53 150.0 174.47} {
    rect metal6 [expr {$x - 0.82}] 123.755 [expr {$x + 0.82}] 124.295
}

# Place Rz beside the resistor row, sharing its ring
set rz_x [expr {$ring_right + 1.06}]
device RZ rppd $rz_x $row_y {w 1 l 75 bar 0}

# Lift N1 to Cc's upper plates through metal5 and TopVia1
via 4 150.0 120.0
rect metal5 149.4 119.4 150.6 120.6
rect via5 149.55 119.55 150.45 120.45
rect metal6 149.0 119.0 151.0 127.0

# Join Rz's lower head to Cc's lower plates on metal5
set rz_lower [expr {$row_y - 37.78}]
set rz_upper [expr {$row_y + 37.78}]
stack $rz_x $rz_lower 2 5
wire metal5 $rz_x $rz_lower 115.0 $rz_lower 0.8
wire metal5 115.0 $rz_lower 115.0 126.0 0.8

# Join Rz's upper head to the A3O trunk on metal4
stack $rz_x $rz_upper 2 4
wire metal4 $rz_x $rz_upper 155.0 $rz_upper 0.3
wire metal4 155.0 $rz_upper 155.0 137.78 0.3

# Label the ports on metal
pin VA metal3 [expr {$row_x + 6 * $pitch}] 178.0
pin VB metal3 [expr {$row_x + 7 * $pitch}] 178.0
pin REFO metal3 [expr {$row_x + 12 * $pitch}] 178.0
pin A3O metal3 155.0 113.6
pin A3F metal3 [expr {$row_x + 2 * $pitch}] 178.0
pin IB metal3 100.0 119.0
pin PD metal3 190.0 120.0
pin PDB metal4 211.5 121.0
pin VDD metal3 100.0 109.0
pin VSS metal3 76.0 22.0

# Write the GDS
select top cell
file mkdir build/layout
gds write build/layout/noa_diffamp.gds
puts "layout: wrote build/layout/noa_diffamp.gds"
quit -noprompt
