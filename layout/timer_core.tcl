# ============================================================================
# timer_core.tcl  Timer core layout on the kit's device generators
# ============================================================================
# Values are in um. The unit array is centred on x = 0 at the bottom, with the
# bus field, the switch row and the resistor band stacked above it and the
# damping capacitor to its right.

load timer_core

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set unit_pitch_x    17.2
set unit_pitch_y    11.0
set centre_pitch_y  11.8
set half_offset     3.15
set track_pitch     0.8
set bus_pitch       0.8
set bus_bottom      74.0
set row_start       -93.0
set device_gap      0.3
set group_gap       2.0

# Bottom to top. Array tracks land on the lowest bus of their net, drops from
# the switch row and the resistor band on the highest, so the array's metal4
# and the resistors' metal4 never share a stretch of the field.
set buses {
    vss platep vgp unitplus0 unitplus1 unitplus2 unitplus3 unitplus4
    unitminus0 unitminus1 unitminus2 unitminus3 unitminus4 vgn platen vss
    outp outn vcm unity short charge charge_bar connect connect_bar rest damping off
    select0 select1 select2 select3 select4
    deselect0 deselect1 deselect2 deselect3 deselect4
    code0 code1 code2 code3 code4
    vss divider taphigh taplow feedplus feedminus
    damping_plus damping_mid damping_minus vdd vss
}

set ports {
    vcm off short charge charge_bar connect connect_bar unity rest damping
    code0 code1 code2 code3 code4 vgp vgn outp outn platep platen
    taphigh taplow vdd vss
}

set bus_top   [expr {$bus_bottom + ([llength $buses] - 1) * $bus_pitch}]
set rail      [expr {$bus_top + 2.5}]
set drops     {}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc internal {value} {
    return [expr {round($value * 200)}]i
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

# Contact boxes at their smallest, surround included
array set via_half {mcon 0.085 via1 0.13 via2 0.14 via3 0.16}

proc via {type x y} {
    global via_half
    set h $via_half($type)
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via1 and via2 need 0.085 um of metal on two adjacent sides. The pad leans
# to one side (-1, 1) where a neighbour leaves no room for the other.
proc via1 {x y {lean 0}} {
    set x1 [expr {$x - ($lean > 0 ? 0.13 : 0.16)}]
    set x2 [expr {$x + ($lean < 0 ? 0.13 : 0.16)}]
    rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    via via1 $x $y
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    via via2 $x $y
}

# Metal1 up to metal4, on a resistor head
proc stack {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
}

# A drop is a strap from a terminal to its bus: metal2 from the switch row,
# metal4 from the resistors above or from the array below
proc drop {net from x y} {
    global drops
    lappend drops [list $net $from $x $y]
}

# One generator cell, parked far below the drawing until shift moves it, so
# that Magic never finds it on top of an identical copy on the way; returns
# its fixed box in um
set parking -10000.0

proc place {device name parameters} {
    global parking
    box values 0 [internal $parking] 0 [internal $parking]
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $parameters]
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    move e [lindex $fixed 0]i
    move n [lindex $fixed 1]i
    select clear
    return [lmap value $fixed {expr {$value / 200.0}}]
}

proc shift {name x y} {
    global parking
    select cell $name
    if {$x != 0} {move e [internal $x]}
    move n [internal [expr {$y - $parking}]]
    select clear
}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# 11 x 11 slots, row 10 first. F is a fixed unit, a digit a code bit, the sign
# its side; H holds both half units and D is a dummy. Every group is
# point-symmetric about the centre slot; bit 0 and one fixed unit per side sit
# beside it.

set array_rows {
    {4+ 4- F+ D  3+ 3- 3+ F- D  4- 4+}
    {4+ 4- F+ F- F- 3- F+ F- F+ 4- 4+}
    {2+ 2- F+ F- F+ 3- F- F- F+ 2- 2+}
    {4+ 4- F+ F- 3+ 3- 3+ F- F+ 4- 4+}
    {4+ 4- F+ F- F- F- F+ F- F+ 4- 4+}
    {1+ 1- F+ F- 0+ H  0- F- F+ 1- 1+}
    {4+ 4- F+ F- F+ F+ F- F- F+ 4- 4+}
    {4+ 4- F+ F- 3+ 3- 3+ F- F+ 4- 4+}
    {2+ 2- F+ F- F- 3- F+ F- F+ 2- 2+}
    {4+ 4- F+ F- F+ 3- F- F- F+ 4- 4+}
    {4+ 4- D  F- 3+ 3- 3+ D  F+ 4- 4+}
}

proc column_x {column} {
    global unit_pitch_x
    return [expr {($column - 5) * $unit_pitch_x}]
}

proc row_y {row} {
    global unit_pitch_y centre_pitch_y
    set steps [expr {abs($row - 5)}]
    if {$steps == 0} {return 0.0}
    set sign [expr {$row > 5 ? 1 : -1}]
    return [expr {$sign * ($centre_pitch_y + ($steps - 1) * $unit_pitch_y)}]
}

# Each capacitor of a slot: top net, bottom net, length, offset from the slot
proc slot_units {code} {
    set side [string index $code 1]
    set bottom [expr {$side eq "+" ? "platep" : "platen"}]
    switch -glob $code {
        D       {return {}}
        H       {return [list [list vgp platep 4.55 $::half_offset] \
                             [list vgn platen 4.55 -$::half_offset]]}
        F+      {return [list [list vgp $bottom 9.25 0]]}
        F-      {return [list [list vgn $bottom 9.25 0]]}
        default {
            set word [expr {$side eq "+" ? "unitplus" : "unitminus"}]
            return [list [list $word[string index $code 0] $bottom 9.25 0]]
        }
    }
}

# Tracks of the channel left of each column: the bottom plates of the column
# to its left, then the top plates of its own column. Each side's nets are
# kept together, so a bit track never runs beside the other virtual ground.
proc side_rank {net} {
    switch -glob $net {
        unitplus* {return 0}
        vgp       {return 1}
        vgn       {return 2}
        default   {return 3}
    }
}

proc side_order {a b} {
    set order [expr {[side_rank $a] - [side_rank $b]}]
    return [expr {$order != 0 ? $order : [string compare $a $b]}]
}

for {set column 0} {$column <= 11} {incr column} {
    set bottoms {}
    set tops {}
    for {set row 0} {$row <= 10} {incr row} {
        set line [lindex $array_rows [expr {10 - $row}]]
        if {$column > 0} {
            foreach unit [slot_units [lindex $line [expr {$column - 1}]]] {
                lappend bottoms [lindex $unit 1]
            }
        }
        if {$column <= 10} {
            foreach unit [slot_units [lindex $line $column]] {
                lappend tops [lindex $unit 0]
            }
        }
    }
    set channel($column) [concat [lsort -unique $bottoms] \
        [lsort -command side_order -unique $tops]]
}

# Tracks start 0.4 um clear of the left unit's bottom plate and stay 1.34 um
# clear of the right unit's MiM cap (capm.11), six tracks at most
proc track_x {column net} {
    global channel track_pitch
    set index [lsearch -exact $channel($column) $net]
    return [expr {[column_x [expr {$column - 1}]] + 6.155 + $index * $track_pitch}]
}

proc note_track {column net y} {
    global track_low
    set key $column,$net
    if {![info exists track_low($key)] || $y < $track_low($key)} {
        set track_low($key) $y
    }
}

# Top plate to the channel on its left, bottom plate to the one on its right
proc unit {name column x y length top bottom} {
    place sky130_fd_pr__cap_mim_m3_1 $name [list w 9.25 l $length]
    shift $name $x $y

    set left [track_x $column $top]
    set high [expr {$y + 1.0}]
    rect metal4 [expr {$left - 0.2}] [expr {$high - 0.2}] [expr {$x - 5.0}] [expr {$high + 0.2}]
    via via3 $left $high
    note_track $column $top $high

    set right [track_x [expr {$column + 1}] $bottom]
    set low [expr {$y - 1.0}]
    rect metal4 [expr {$x + 5.1}] [expr {$low - 0.2}] [expr {$right + 0.2}] [expr {$low + 0.2}]
    via via3 $right $low
    note_track [expr {$column + 1}] $bottom $low
}

for {set row 0} {$row <= 10} {incr row} {
    set line [lindex $array_rows [expr {10 - $row}]]
    for {set column 0} {$column <= 10} {incr column} {
        set part 0
        foreach item [slot_units [lindex $line $column]] {
            lassign $item top bottom length offset
            unit unit_${column}_${row}_$part $column [column_x $column] \
                [expr {[row_y $row] + $offset}] $length $top $bottom
            incr part
        }
    }
}

# Channel tracks on metal3, then metal4 from the gap under the top ring row
set track_turn [expr {[row_y 10] + 5.5}]
foreach key [lsort [array names track_low]] {
    lassign [split $key ,] column net
    set x [track_x $column $net]
    rect metal3 [expr {$x - 0.2}] [expr {$track_low($key) - 0.2}] [expr {$x + 0.2}] [expr {$track_turn + 0.2}]
    via via3 $x $track_turn
    drop $net below $x $track_turn
}

# Dummy ring, both plates on vss, joined plate to plate on metal3
proc dummy {column row} {
    set x [column_x $column]
    set y [row_y $row]
    place sky130_fd_pr__cap_mim_m3_1 dummy_${column}_$row {w 9.25 l 9.25}
    shift dummy_${column}_$row $x $y

    # Top plate to the bottom plate's contact
    rect metal4 [expr {$x + 3.5}] [expr {$y - 0.5}] [expr {$x + 5.2}] [expr {$y + 0.5}]
}

for {set column -1} {$column <= 11} {incr column} {
    foreach row {-1 11} {
        dummy $column $row
        if {$column < 11} {
            set y [row_y $row]
            rect metal3 [expr {[column_x $column] + 5.5}] [expr {$y - 2.0}] \
                [expr {[column_x [expr {$column + 1}]] - 5.5}] [expr {$y + 2.0}]
        }
    }
}
for {set row -1} {$row <= 10} {incr row} {
    foreach column {-1 11} {
        if {$row >= 0} {dummy $column $row}
        set x [column_x $column]
        rect metal3 [expr {$x - 2.0}] [expr {[row_y $row] + 4.8}] \
            [expr {$x + 2.0}] [expr {[row_y [expr {$row + 1}]] - 4.8}]
    }
}
foreach column {-1 11} {
    drop vss below [expr {[column_x $column] + 5.3}] [expr {[row_y 11] + 4.5}]
}

# Dummies inside the array, in the top and bottom rows, joined to the ring
for {set row 0} {$row <= 10} {incr row} {
    set line [lindex $array_rows [expr {10 - $row}]]
    for {set column 0} {$column <= 10} {incr column} {
        if {[lindex $line $column] ne "D"} continue
        dummy $column $row
        set ring [expr {$row == 0 ? -1 : 11}]
        set y1 [expr {[row_y [expr {min($row, $ring)}]] + 4.8}]
        set y2 [expr {[row_y [expr {max($row, $ring)}]] - 4.8}]
        set x [column_x $column]
        rect metal3 [expr {$x - 2.0}] $y1 [expr {$x + 2.0}] $y2
    }
}

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------
# Every transistor keeps the generator's guard ring, with its bottom side on a
# metal1 rail: vss under the NMOS groups, vdd under the PMOS group. Fingers of
# one device share its drain strap (odd strips) and source strap (even strips).

set cursor $row_start

proc transistor {model name width fingers drain gate source} {
    global cursor rail device_gap
    set fixed [place sky130_fd_pr__${model}_01v8 $name \
        [list w $width l 0.15 nf $fingers viagb 100]]
    lassign $fixed x1 y1 x2 y2

    if {$fingers == 1} {
        set strips {-0.22 0.22}
        set fingers_x {0.0}
    } else {
        set strips {}
        set fingers_x {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend strips [expr {($k - $fingers / 2.0) * 0.48}]
        }
        for {set j 0} {$j < $fingers} {incr j} {
            lappend fingers_x [expr {($j - ($fingers - 1) / 2.0) * 0.48}]
        }
    }
    set source_x [expr {[lindex $strips 0] - 1.0}]
    set gate_x   [expr {[lindex $strips 0] - 0.45}]
    set drain_x  [expr {[lindex $strips end] + 0.5}]
    set left     [expr {min($x1 - 0.27, $source_x - 0.185)}]
    set right    [expr {max($x2 + 0.27, $drain_x + 0.185)}]

    set x [expr {$cursor - $left}]
    set y [expr {$rail - $y1}]
    shift $name $x $y
    set cursor [expr {$x + $right + $device_gap}]

    # Source and drain straps
    set pad [expr {$model eq "pfet" ? 0.32 : 0.275}]
    if {$fingers == 1} {
        set source_y $y
        set drain_y  $y
    } else {
        set source_y [expr {$y + $width / 4.0}]
        set drain_y  [expr {$y - $width / 4.0}]
    }
    set k 0
    foreach strip $strips {
        set lean [expr {$fingers == 1 ? ($k == 0 ? -1 : 1) : 0}]
        if {$k % 2 == 0} {
            via1 [expr {$x + $strip}] $source_y $lean
            set last_source $strip
        } else {
            via1 [expr {$x + $strip}] $drain_y $lean
        }
        incr k
    }
    rect metal2 [expr {$x + $source_x - 0.14}] [expr {$source_y - 0.13}] \
        [expr {$x + $last_source + 0.13}] [expr {$source_y + 0.13}]
    rect metal2 [expr {$x + [lindex $strips 1] - 0.13}] [expr {$drain_y - 0.13}] \
        [expr {$x + $drain_x + 0.14}] [expr {$drain_y + 0.13}]

    # Gate contacts alternate bottom and top, joined round the left end
    set bottom_y [expr {$y - $width / 2.0 - $pad}]
    set top_y    [expr {$y + $width / 2.0 + $pad}]
    set j 0
    foreach finger $fingers_x {
        if {$j % 2 == 0} {set last_bottom $finger} else {set last_top $finger}
        incr j
    }
    rect metal1 [expr {$x + $gate_x - 0.13}] [expr {$bottom_y - 0.115}] \
        [expr {$x + $last_bottom + 0.145}] [expr {$bottom_y + 0.115}]
    via1 [expr {$x + $gate_x}] $bottom_y
    if {$fingers == 1} {
        rect metal1 [expr {$x - 0.25}] [expr {$top_y - 0.115}] [expr {$x + 0.25}] [expr {$top_y + 0.115}]
    } else {
        rect metal1 [expr {$x + $gate_x - 0.1}] [expr {$top_y - 0.115}] \
            [expr {$x + $last_top + 0.145}] [expr {$top_y + 0.115}]
        rect metal1 [expr {$x + $gate_x - 0.1}] $bottom_y [expr {$x + $gate_x + 0.1}] $top_y
    }

    drop $source row [expr {$x + $source_x}] $source_y
    drop $drain  row [expr {$x + $drain_x}]  $drain_y
    drop $gate   row [expr {$x + $gate_x}]   $bottom_y
}

# A group of one kind on one rail; the rail drop sits in the gap at its left
# end, or at its right end for the last group
proc group {model supply list {end left}} {
    global cursor rail group_gap
    set start $cursor
    foreach device $list {
        transistor $model {*}$device
    }
    set stop [expr {$cursor - 0.3}]
    set tap [expr {$end eq "left" ? $start - 0.6 : $stop + 0.6}]
    rect metal1 [expr {min($start, $tap) - 0.2}] [expr {$rail - 0.115}] \
        [expr {max($stop, $tap) + 0.2}] [expr {$rail + 0.115}]
    via1 $tap $rail
    drop $supply row $tap $rail
    # One well for the group, as high as its tallest device
    if {$model eq "pfet"} {
        rect nwell $start [expr {$rail - 0.4}] $stop [expr {$rail + 12.5}]
    }
    set cursor [expr {$cursor + $group_gap}]
}

group nfet vss {
    {xdampingplus   10    1  vgp        damping    damping_plus}
    {xrestplus      10    1  feedplus   rest       vcm}
    {xjoinplus      10    1  feedplus   connect    vgp}
    {xunityplus     10    1  vgp        unity      outn}
    {xshortplus     4     1  platep     short      vgp}
    {xconnectplusn  10    1  platep     connect    outn}
    {xchargeplusn   10    8  platep     charge     taphigh}
    {xseriesplus4   1.5   8  unitplus4  select4    vgp}
    {xseriesplus3   1.5   4  unitplus3  select3    vgp}
    {xseriesplus2   1.5   2  unitplus2  select2    vgp}
    {xseriesplus1   1.5   1  unitplus1  select1    vgp}
    {xseriesplus0   0.75  1  unitplus0  select0    vgp}
    {xshortnplus4   0.42  1  unitplus4  deselect4  platep}
    {xshortnplus3   0.42  1  unitplus3  deselect3  platep}
    {xshortnplus2   0.42  1  unitplus2  deselect2  platep}
    {xshortnplus1   0.42  1  unitplus1  deselect1  platep}
    {xshortnplus0   0.42  1  unitplus0  deselect0  platep}
    {xcoden0        0.42  1  deselect0  code0      vss}
    {xcoden1        0.42  1  deselect1  code1      vss}
    {xcoden2        0.42  1  deselect2  code2      vss}
    {xcoden3        0.42  1  deselect3  code3      vss}
    {xcoden4        0.42  1  deselect4  code4      vss}
}
group pfet vdd {
    {xshortpplus4   0.42  1  unitplus4  select4    platep}
    {xshortpplus3   0.42  1  unitplus3  select3    platep}
    {xshortpplus2   0.42  1  unitplus2  select2    platep}
    {xshortpplus1   0.42  1  unitplus1  select1    platep}
    {xshortpplus0   0.42  1  unitplus0  select0    platep}
    {xchargeplusp   10    2  platep     charge_bar taphigh}
    {xconnectplusp  10    1  platep     connect_bar outn}
    {xcodep0        0.84  1  deselect0  code0      vdd}
    {xcodep1        0.84  1  deselect1  code1      vdd}
    {xcodep2        0.84  1  deselect2  code2      vdd}
    {xcodep3        0.84  1  deselect3  code3      vdd}
    {xcodep4        0.84  1  deselect4  code4      vdd}
    {xselectp0      0.84  1  select0    deselect0  vdd}
    {xselectp1      0.84  1  select1    deselect1  vdd}
    {xselectp2      0.84  1  select2    deselect2  vdd}
    {xselectp3      0.84  1  select3    deselect3  vdd}
    {xselectp4      0.84  1  select4    deselect4  vdd}
    {xheadp         4     2  divider    off        vdd}
    {xshortpminus0  0.42  1  unitminus0 select0    platen}
    {xshortpminus1  0.42  1  unitminus1 select1    platen}
    {xshortpminus2  0.42  1  unitminus2 select2    platen}
    {xshortpminus3  0.42  1  unitminus3 select3    platen}
    {xshortpminus4  0.42  1  unitminus4 select4    platen}
}
group nfet vss {
    {xselectn0      0.42  1  select0    deselect0  vss}
    {xselectn1      0.42  1  select1    deselect1  vss}
    {xselectn2      0.42  1  select2    deselect2  vss}
    {xselectn3      0.42  1  select3    deselect3  vss}
    {xselectn4      0.42  1  select4    deselect4  vss}
    {xshortnminus0  0.42  1  unitminus0 deselect0  platen}
    {xshortnminus1  0.42  1  unitminus1 deselect1  platen}
    {xshortnminus2  0.42  1  unitminus2 deselect2  platen}
    {xshortnminus3  0.42  1  unitminus3 deselect3  platen}
    {xshortnminus4  0.42  1  unitminus4 deselect4  platen}
    {xseriesminus0  0.75  1  unitminus0 select0    vgn}
    {xseriesminus1  1.5   1  unitminus1 select1    vgn}
    {xseriesminus2  1.5   2  unitminus2 select2    vgn}
    {xseriesminus3  1.5   4  unitminus3 select3    vgn}
    {xseriesminus4  1.5   8  unitminus4 select4    vgn}
    {xchargeminus   10    2  platen     charge     taplow}
    {xconnectminus  10    1  platen     connect    outp}
    {xshortminus    4     1  platen     short      vgn}
    {xunityminus    10    1  vgn        unity      outp}
    {xjoinminus     10    1  feedminus  connect    vgn}
    {xrestminus     10    1  feedminus  rest       vcm}
    {xdampingminus  10    1  vgn        damping    damping_minus}
} right

# ----------------------------------------------------------------------------
# Resistor band
# ----------------------------------------------------------------------------
# 1.0 um res_high_po on the 1.41 um generator. Each bank is one generator cell
# with a dummy at each end, tied to its guard ring, which goes to vss.

set string_y [expr {$rail + 32.0}]

# Strip x of a bank, dummies at 0 and count - 1
proc bank {name length count x y} {
    set fixed [place sky130_fd_pr__res_high_po_1p41 $name \
        [list w 1.0 wmin 1.0 l $length nx $count]]
    shift $name $x $y
    set strips {}
    for {set i 0} {$i < $count} {incr i} {
        lappend strips [expr {$x + ($i - ($count - 1) / 2.0) * 1.48}]
    }

    # Dummy heads to the guard ring
    set ring [expr {[lindex $fixed 2] - 0.085}]
    foreach end {1 -1} {
        set middle [head $y $length $end]
        rect locali [expr {$x - $ring - 0.05}] [expr {$middle - 0.5}] \
            [expr {[lindex $strips 0] - 0.45}] [expr {$middle + 0.5}]
        rect locali [expr {[lindex $strips end] + 0.45}] [expr {$middle - 0.5}] \
            [expr {$x + $ring + 0.05}] [expr {$middle + 0.5}]
    }
    terminal $strips 0 $y $length -1 vss
    return $strips
}

# Centre x of the next bank, guard rings 1.5 um apart
proc beside {strips count} {
    return [expr {[lindex $strips end] + 2.98 + ($count - 1) * 0.74}]
}

# Head centre of a strip at its top (1) or bottom (-1) end
proc head {y length end} {
    return [expr {$y + $end * ($length / 2.0 + 1.0)}]
}

# A head brought up to metal4 and down to its bus
proc terminal {strips position y length end net} {
    set x [lindex $strips $position]
    stack $x [head $y $length $end]
    drop $net above $x [head $y $length $end]
}

# Neighbouring heads joined on metal1
proc join_heads {x1 x2 y length end} {
    set inner [head $y $length $end]
    set outer [expr {$y + $end * ($length / 2.0 + 2.0)}]
    rect metal1 [expr {$x1 - 0.45}] [expr {min($inner, $outer)}] \
        [expr {$x2 + 0.45}] [expr {max($inner, $outer)}]
}

# Heads further apart joined outside the guard ring, at a given height
proc loop_heads {x1 x2 from to} {
    set y1 [expr {min($from, $to) - 0.15}]
    set y2 [expr {max($from, $to) + 0.15}]
    rect metal1 [expr {$x1 - 0.15}] $y1 [expr {$x1 + 0.15}] $y2
    rect metal1 [expr {$x2 - 0.15}] $y1 [expr {$x2 + 0.15}] $y2
    rect metal1 [expr {min($x1, $x2) - 0.15}] [expr {$to - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$to + 0.15}]
}

# Timer strings: 40 segments a side, interleaved ABBA so both sides share one
# centroid, each side a serpentine from its tap at the left to its trim
set segment 29.57
set string [bank resistor_string $segment 82 -30.0 $string_y]
set plus {}
set minus {}
for {set p 1} {$p <= 80} {incr p} {
    if {($p - 1) % 4 == 0 || ($p - 1) % 4 == 3} {lappend plus $p} else {lappend minus $p}
}
foreach side [list $plus $minus] {
    for {set k 1} {$k < 40} {incr k} {
        set here [lindex $string [lindex $side [expr {$k - 1}]]]
        set next [lindex $string [lindex $side $k]]
        set end [expr {$k % 2 == 1 ? -1 : 1}]
        if {abs($next - $here) < 2.0} {
            join_heads [expr {min($here, $next)}] [expr {max($here, $next)}] $string_y $segment $end
        } else {
            loop_heads $here $next [expr {$string_y + $end * ($segment / 2.0 + 2.0)}] \
                [expr {$string_y + $end * ($segment / 2.0 + 3.3)}]
        }
    }
}
terminal $string 1 $string_y $segment 1 taphigh
terminal $string 2 $string_y $segment 1 taplow

# Trims, top heads level with the string's
set trim 8.187
set trim_y [expr {$string_y + ($segment - $trim) / 2.0}]
set trims [bank resistor_trim $trim 4 [beside $string 4] $trim_y]
set edge [expr {$string_y + $segment / 2.0 + 2.0}]
loop_heads [lindex $string 80] [lindex $trims 1] $edge [expr {$edge + 2.1}]
loop_heads [lindex $string 79] [lindex $trims 2] $edge [expr {$edge + 2.9}]
terminal $trims 1 $trim_y $trim -1 feedplus
terminal $trims 2 $trim_y $trim -1 feedminus

# Divider: six units side by side, then the match unit
set unit_length 4.98
set divider_y [expr {$string_y + ($segment - $unit_length) / 2.0}]
set divider [bank resistor_divider $unit_length 8 [beside $trims 8] $divider_y]
foreach {first end} {1 -1 2 1 3 -1 4 1 5 -1 6 1} {
    join_heads [lindex $divider $first] [lindex $divider [expr {$first + 1}]] \
        $divider_y $unit_length $end
}
set match_length 3.3
set match_y [expr {$string_y + ($segment - $match_length) / 2.0}]
set match [bank resistor_match $match_length 3 [beside $divider 3] $match_y]
set loop [expr {$divider_y - $unit_length / 2.0 - 3.3}]
loop_heads [lindex $divider 6] [lindex $match 1] [expr {$divider_y - $unit_length / 2.0 - 2.0}] $loop
rect metal1 [expr {[lindex $match 1] - 0.15}] $loop \
    [expr {[lindex $match 1] + 0.15}] [expr {$match_y - $match_length / 2.0 - 2.0}]
terminal $divider 1 $divider_y $unit_length 1 divider
terminal $divider 3 $divider_y $unit_length -1 taphigh
terminal $match 1 $match_y $match_length 1 taplow

# Damping resistor between dummies. The top head's drop runs down the strip,
# so the bottom head steps over to the right dummy on metal2 first.
set damping_length 0.51
set damping_y [expr {$string_y + ($segment - $damping_length) / 2.0}]
set damping [bank resistor_damping $damping_length 3 [beside $match 3] $damping_y]
terminal $damping 1 $damping_y $damping_length 1 damping_plus
set low [head $damping_y $damping_length -1]
set x1 [lindex $damping 1]
set x2 [lindex $damping 2]
via1 $x1 $low
rect metal2 [expr {$x1 - 0.2}] [expr {$low - 0.2}] [expr {$x2 + 0.2}] [expr {$low + 0.2}]
rect metal3 [expr {$x2 - 0.2}] [expr {$low - 0.3}] [expr {$x2 + 0.2}] [expr {$low + 0.3}]
via via2 $x2 $low
via via3 $x2 $low
drop damping_mid above $x2 $low

# ----------------------------------------------------------------------------
# Damping capacitor
# ----------------------------------------------------------------------------
# Sixteen 25 um units right of the array. In the generator's cell the bottom
# plate is 26.86 by 25.4 um, the top plate sits 0.73 um left of the centre and
# the bottom plate's metal4 contact strip 13.17 um right of it.

set block_left    [expr {[column_x 11] + 21.0}]
set block_top     56.0
set block_pitch_x 28.36
set block_pitch_y 26.9
set plate_half_x  13.43
set plate_half_y  12.7
set top_offset    -0.73
set contact_x     13.17

# Units, bottom plates joined across every gap on metal3
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set x [expr {$block_left + $i * $block_pitch_x}]
        set y [expr {$block_top - $j * $block_pitch_y}]
        place sky130_fd_pr__cap_mim_m3_1 damping_${i}_$j {w 25 l 25}
        shift damping_${i}_$j $x $y
        if {$i < 3} {
            rect metal3 [expr {$x + $plate_half_x - 0.1}] [expr {$y - $plate_half_y}] \
                [expr {$x + $block_pitch_x - $plate_half_x + 0.1}] [expr {$y + $plate_half_y}]
        }
        if {$j < 3} {
            rect metal3 [expr {$x - $plate_half_x}] [expr {$y - $block_pitch_y + $plate_half_y - 0.1}] \
                [expr {$x + $plate_half_x}] [expr {$y - $plate_half_y + 0.1}]
        }
    }
}

# Top plates, a metal4 column each into one strap above the block
set strap_y [expr {$block_top + 14.5}]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$block_left + $i * $block_pitch_x + $top_offset}]
    rect metal4 [expr {$x - 1.0}] [expr {$block_top - 3 * $block_pitch_y}] \
        [expr {$x + 1.0}] [expr {$strap_y + 0.5}]
}
set strap_left  [expr {$block_left + $top_offset - 1.0}]
set strap_right [expr {$block_left + 3 * $block_pitch_x + $top_offset + 1.0}]
rect metal4 $strap_left [expr {$strap_y - 0.5}] $strap_right [expr {$strap_y + 0.5}]
drop damping_mid below [expr {$strap_right - 0.5}] $strap_y

# Bottom plates from the last unit's contact strip
set corner_x [expr {$block_left + 3 * $block_pitch_x + $contact_x}]
rect metal4 [expr {$corner_x - 0.24}] [expr {$block_top + 12.0}] \
    [expr {$corner_x + 0.24}] [expr {$strap_y + 0.5}]
drop damping_minus below $corner_x $strap_y

# ----------------------------------------------------------------------------
# Bus field
# ----------------------------------------------------------------------------

proc bus_y {net from_below} {
    global buses bus_bottom bus_pitch
    set indices [lsearch -all -exact $buses $net]
    set index [expr {$from_below ? [lindex $indices 0] : [lindex $indices end]}]
    return [expr {$bus_bottom + $index * $bus_pitch}]
}

foreach item $drops {
    lassign $item net from x y
    set from_below [expr {$from eq "below"}]
    set level [bus_y $net $from_below]
    if {$from eq "row"} {
        rect metal2 [expr {$x - 0.14}] [expr {$level - 0.14}] [expr {$x + 0.14}] $y
        via2 $x $level
    } elseif {$from_below} {
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
        via via3 $x $level
    } else {
        rect metal4 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via via3 $x $level
    }
    set key $net,$level
    lappend reach($key) $x
}

# The vss buses are tied at both ends of the field
set all_x {}
foreach key [lsort [array names reach]] {set all_x [concat $all_x $reach($key)]}
set field_left  [expr {[tcl::mathfunc::min {*}$all_x] - 2.0}]
set field_right [expr {[tcl::mathfunc::max {*}$all_x] + 2.0}]
set vss_levels {}
foreach index [lsearch -all -exact $buses vss] {
    set level [expr {$bus_bottom + $index * $bus_pitch}]
    lappend vss_levels $level
    lappend reach(vss,$level) $field_left $field_right
    via2 $field_left $level
    via2 $field_right $level
}
foreach x [list $field_left $field_right] {
    rect metal2 [expr {$x - 0.14}] [expr {[lindex $vss_levels 0] - 0.14}] \
        [expr {$x + 0.14}] [expr {[lindex $vss_levels end] + 0.14}]
}

foreach key [lsort [array names reach]] {
    lassign [split $key ,] net level
    set x1 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}]
    rect metal3 $x1 [expr {$level - 0.2}] $x2 [expr {$level + 0.2}]
    if {[lsearch -exact $ports $net] >= 0 && ![info exists labelled($net)]} {
        box values [internal $x1] [internal [expr {$level - 0.2}]] \
            [internal [expr {$x1 + 0.4}]] [internal [expr {$level + 0.2}]]
        label $net center metal3
        set labelled($net) 1
    }
}

select top cell
gds write build/layout/timer_core.gds
quit -noprompt
