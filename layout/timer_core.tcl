# ============================================================================
# timer_core.tcl  Timer core layout on the kit's device generators
# ============================================================================
# Values are in um. The unit array, its switch row and the bus field come
# from unit_array.tcl. The timer's own switches stand either side of the
# array's row, the resistor band above it and the damping capacitor to the
# right of the array.

load timer_core

# Timer resistor per side: segments of the filter's unit, then the trim
set segments        40
set segment_length  29.57
set trim_length     25.79

array set array_net {
    fixed+   vgp      fixed-   vgn
    common+  vgp      common-  vgn
    bottom+  platep   bottom-  platen
}
set array_slots {10,3 D   6,5 F-   5,5 H   0,7 D}
set block_buses {
    outp outn vcm unity short charge charge_bar connect connect_bar rest damping off
    divider taphigh taplow feedplus feedminus damping_plus damping_mid damping_minus
}
set ports {
    vcm off short charge charge_bar connect connect_bar unity rest damping
    code0 code1 code2 code3 code4 vgp vgn outp outn platep platen
    taphigh taplow vdd vss
}

source [file join [file dirname [info script]] unit_array.tcl]

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------

set cursor -100.0
group nfet vss {
    {xdampingplus   10    1  vgp        damping    damping_plus}
    {xrestplus      10    1  feedplus   rest       vcm}
    {xjoinplus      10    1  feedplus   connect    vgp}
    {xunityplus     10    1  vgp        unity      outn}
    {xshortplus     4     1  platep     short      vgp}
    {xconnectplusn  10    1  platep     connect    outn}
    {xchargeplusn   10    8  platep     charge     taphigh}
}

array_row

group nfet vss {
    {xchargeminus   10    2  platen     charge     taplow}
    {xconnectminus  10    1  platen     connect    outp}
    {xshortminus    4     1  platen     short      vgn}
    {xunityminus    10    1  vgn        unity      outp}
    {xjoinminus     10    1  feedminus  connect    vgn}
    {xrestminus     10    1  feedminus  rest       vcm}
    {xdampingminus  10    1  vgn        damping    damping_minus}
}
group pfet vdd {
    {xchargeplusp   10    2  platep     charge_bar taphigh}
    {xconnectplusp  10    1  platep     connect_bar outn}
    {xheadp         4     2  divider    off        vdd}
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

# Timer strings interleaved ABBA so both sides share one centroid, each side
# a serpentine from its tap at the top left to its trim
set count [expr {2 * $segments}]
set string [bank resistor_string $segment_length [expr {$count + 2}] -30.0 $string_y]
set plus {}
set minus {}
for {set p 1} {$p <= $count} {incr p} {
    if {($p - 1) % 4 == 0 || ($p - 1) % 4 == 3} {lappend plus $p} else {lappend minus $p}
}
foreach side [list $plus $minus] {
    for {set k 1} {$k < $segments} {incr k} {
        set here [lindex $string [lindex $side [expr {$k - 1}]]]
        set next [lindex $string [lindex $side $k]]
        set end [expr {$k % 2 == 1 ? -1 : 1}]
        if {abs($next - $here) < 2.0} {
            join_heads [expr {min($here, $next)}] [expr {max($here, $next)}] $string_y $segment_length $end
        } else {
            loop_heads $here $next [expr {$string_y + $end * ($segment_length / 2.0 + 2.0)}] \
                [expr {$string_y + $end * ($segment_length / 2.0 + 3.3)}]
        }
    }
}
terminal $string 1 $string_y $segment_length 1 taphigh
terminal $string 2 $string_y $segment_length 1 taplow

# Trims level with the strings' free ends: at the top for an even count of
# segments, at the bottom for an odd one. The side whose last strip is the
# rightmost takes the left trim and the nearer loop, so the loops never cross.
set free [expr {$segments % 2 == 0 ? 1 : -1}]
set trim_y [expr {$string_y + $free * ($segment_length - $trim_length) / 2.0}]
set trims [bank resistor_trim $trim_length 4 [beside $string 4] $trim_y]
set edge [expr {$string_y + $free * ($segment_length / 2.0 + 2.0)}]
if {[lindex $plus end] > [lindex $minus end]} {
    set order {feedplus plus feedminus minus}
} else {
    set order {feedminus minus feedplus plus}
}
foreach {feed side} $order position {1 2} reach {2.1 2.9} {
    set last [lindex [set $side] end]
    loop_heads [lindex $string $last] [lindex $trims $position] $edge \
        [expr {$edge + $free * $reach}]
    terminal $trims $position $trim_y $trim_length [expr {-$free}] $feed
}

# Divider: six units side by side, then the match unit
set unit_length 4.98
set divider_y [expr {$string_y + ($segment_length - $unit_length) / 2.0}]
set divider [bank resistor_divider $unit_length 8 [beside $trims 8] $divider_y]
foreach {first end} {1 -1 2 1 3 -1 4 1 5 -1 6 1} {
    join_heads [lindex $divider $first] [lindex $divider [expr {$first + 1}]] \
        $divider_y $unit_length $end
}
set match_length 3.3
set match_y [expr {$string_y + ($segment_length - $match_length) / 2.0}]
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
set damping_y [expr {$string_y + ($segment_length - $damping_length) / 2.0}]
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

field $ports

# The fixed units' buses join the switch sources' buses of the same side,
# where the filter has its always-on switches
foreach {net x} [list vgp [expr {$field_left + 1.0}] vgn [expr {$field_right - 1.0}]] {
    set low  [bus_y $net 1]
    set high [bus_y $net 0]
    via2 $x $low
    via2 $x $high
    rect metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
}

select top cell
gds write build/layout/timer_core.gds
quit -noprompt
