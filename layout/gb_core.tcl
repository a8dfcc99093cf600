drc off
snap internal
load gb_core
box 0 0 0 0

# DRAWING HELPERS
# Lengths are in um on the 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical m1 from y1 to y2 with a via to the m2 track at y2
proc drop {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    via1 $x $y2
}

proc gen {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

proc bbox {name} {
    select cell $name
    set values {}
    foreach value [box values] { lappend values [expr {$value * 0.005}] }
    select clear
    return $values
}

# substrate or well tie, a vertical strip with m1 on top
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    set xc [expr {($x1 + $x2) / 2.0}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect locali [expr {$xc - 0.2}] [expr {$y1 + 0.12}] [expr {$xc + 0.2}] [expr {$y2 - 0.12}]
    rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.3}] [expr {$xc + 0.085}] [expr {$y2 - 0.3}]
    rect metal1 [expr {$xc - 0.2}] [expr {$y1 + 0.24}] [expr {$xc + 0.2}] [expr {$y2 - 0.24}]
}

# SPINE
# Every net runs on its own m3 column here and each block's m2 tracks end on it.

set spine_nets {vss vdd en enb park parkb vcp vbn pg og va vb e2 co vtop vtap
                cA cB x d2 tail cz t5 s6 s7 vtd vpd vad vbd ved}
set ports {vdd vss en enb park parkb pg og vcp vbn va vb e2 co vtop vtap}
set spine_x0 110.0
set spine_pitch 1.0

proc spine_x {net} {
    global spine_nets spine_x0 spine_pitch
    set index [lsearch -exact $spine_nets $net]
    if {$index < 0} { error "net $net has no spine column" }
    return [expr {$spine_x0 + $index * $spine_pitch}]
}

proc to_spine {net y x_end} {
    global reach
    set x [spine_x $net]
    rect metal2 $x [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    via2 $x $y
    lappend reach($net) $y
}

# CHANNEL
# pins are {net x y}: m1 runs from the pin end at y to its net's track.
# Pins above and below the channel must not share an x.

proc channel {top pins {nets {}}} {
    foreach pin $pins {
        set net [lindex $pin 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set index 0
    foreach net $nets {
        set track($net) [expr {$top - 0.6 - 0.7 * $index}]
        set reach_x($net) [spine_x $net]
        incr index
    }
    foreach pin $pins {
        lassign $pin net x y
        drop $x $y $track($net)
        set reach_x($net) [expr {max($reach_x($net), $x)}]
    }
    foreach net $nets { to_spine $net $track($net) $reach_x($net) }
    return [expr {$top - 0.6 - 0.7 * ($index - 1) - 0.6}]
}

# TRANSISTOR ROW
# Each device is {name kind w l source gate drain}, nf 1 with the gate
# contact on top. Returns {gate_pins diffusion_pins right_edge}.

proc mos {name kind w l x y} {
    gen $name ${kind}_01v8 $x $y w $w l $l nf 1 guard 0 botc 0
    if {$kind eq "pfet"} { set a 0.18; set b 0.31; set g 0.205; set width [expr {$l + 0.94}] } \
    else { set a 0.0; set b 0.13; set g 0.16; set width [expr {$l + 0.58}] }
    return [dict create left [expr {$x + $a + 0.145}] right [expr {$x + $a + $l + 0.435}] \
        bottom [expr {$y + $b}] top [expr {$y + $b + $w}] \
        gate_y1 [expr {$y + $b + $w + $g}] gate_y2 [expr {$y + $b + $w + $g + 0.23}] \
        gate_x1 [expr {$x + $a + 0.31}] gate_x2 [expr {$x + $a + $l + 0.27}] \
        right_edge [expr {$x + $width}]]
}

proc mos_row {x y gap devices} {
    set gates {}
    set diffusions {}
    foreach device $devices {
        lassign $device name kind w l source gate drain
        set pins [mos $name $kind $w $l $x $y]
        set xg [expr {([dict get $pins gate_x1] + [dict get $pins gate_x2]) / 2.0}]
        if {$gate eq $source} {
            # dummy: gate strapped to its source strip
            rect metal1 [expr {[dict get $pins left] - 0.115}] [expr {[dict get $pins top] - 0.3}] \
                [expr {[dict get $pins gate_x1] + 0.3}] [dict get $pins gate_y2]
        } else {
            lappend gates [list $gate $xg [expr {[dict get $pins gate_y2] - 0.1}]]
        }
        lappend diffusions [list $source [dict get $pins left] [expr {[dict get $pins bottom] + 0.1}]]
        lappend diffusions [list $drain [dict get $pins right] [expr {[dict get $pins bottom] + 0.1}]]
        set x [expr {[dict get $pins right_edge] + $gap}]
    }
    return [list $gates $diffusions [expr {$x - $gap}]]
}

# DEVICE STACK
# Rows of transistors from the top down. A row is {devices bus}: with bus
# set, the gates that are not strapped as dummies share one m1 line. The
# channel between two rows takes the diffusion pins of the upper row and
# the gate pins of the lower one, so rows that share a channel must keep
# gates clear of the strips above.

set free_bands {}
set stack_right 0.0

proc stack {x top rows} {
    set above {}
    foreach row $rows {
        lassign $row devices bus
        set height 0.0
        set gate_nets {}
        foreach device $devices {
            lassign $device name kind w l source gate drain
            set height [expr {max($height, $w + ($kind eq "pfet" ? 0.81 : 0.57))}]
            if {$gate ne $source && [lsearch -exact $gate_nets $gate] < 0} { lappend gate_nets $gate }
        }
        set nets {}
        foreach pin $above { if {[lsearch -exact $nets [lindex $pin 0]] < 0} { lappend nets [lindex $pin 0] } }
        set nets [concat $nets $gate_nets]
        set y [expr {$top - 1.2 - 0.7 * ([llength $nets] - 1) - 0.3 - $height}]
        set kind [lindex $devices 0 1]
        set tie [expr {$kind eq "pfet" ? "n" : "p"}]
        set supply [expr {$kind eq "pfet" ? "vdd" : "vss"}]
        set b [expr {$kind eq "pfet" ? 0.31 : 0.13}]
        set y_tap1 [expr {$y + $b}]
        set y_tap2 [expr {$y + $height - 0.5}]

        # ties at both ends and between long devices keep every diffusion within 15 um of one
        set gates {}
        set diffusions {}
        set x_tap $x
        set x_device [expr {$x + 1.1}]
        tap $tie $x $y_tap1 [expr {$x + 0.6}] $y_tap2
        lappend diffusions [list $supply [expr {$x + 0.3}] [expr {$y_tap1 + 0.5}]]
        foreach device $devices {
            set l [lindex $device 3]
            if {$x_device > $x_tap + 1.2 && $x_device + $l + 1.0 - $x_tap > 14.0} {
                set x_tap [expr {$x_device - 0.3}]
                tap $tie $x_tap $y_tap1 [expr {$x_tap + 0.6}] $y_tap2
                lappend diffusions [list $supply [expr {$x_tap + 0.3}] [expr {$y_tap1 + 0.5}]]
                set x_device [expr {$x_tap + 1.1}]
            }
            lassign [mos_row $x_device $y 0.8 [list $device]] gate diffusion right
            set gates [concat $gates $gate]
            set diffusions [concat $diffusions $diffusion]
            set x_device [expr {$right + 0.8}]
        }
        set right [expr {$x_device - 0.8}]
        tap $tie [expr {$right + 0.5}] $y_tap1 [expr {$right + 1.1}] $y_tap2
        lappend diffusions [list $supply [expr {$right + 0.8}] [expr {$y_tap1 + 0.5}]]
        if {$kind eq "pfet"} {
            rect nwell [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$right + 1.4}] [expr {$y + $height + 0.1}]
        }
        if {$bus} {
            set first [lindex $gates 0]
            set last [lindex $gates end]
            set gate_top [lindex $first 2]
            rect metal1 [expr {[lindex $first 1] - 1.0}] [expr {$gate_top - 0.13}] [expr {[lindex $last 1] + 1.0}] [expr {$gate_top + 0.1}]
            set gates [list $first]
        }
        channel $top [concat $above $gates] $nets
        lappend ::free_bands [list [expr {$y + $b + 0.8}] [expr {$y + $b + $height - 1.5}]]
        set ::stack_right [expr {max($::stack_right, $right + 1.1)}]
        set above $diffusions
        set top [expr {$y + $b - 0.3}]
    }
    return [channel $top $above]
}

# RESISTOR ARRAY
# One res_xhigh_po_1p41 unit (L 13.5) per letter, every row of one
# orientation: A R1A, B R1B, P R2, T R3A, S R3B, D dummy. Each string runs
# through its rows in turn, and its units chain on m2 tracks in the
# channels between rows.

set rows {
    DSSSSTTTTTTTTTTTTTPPPPPPPPPPTTTTTTTTTTTTTSSSSD
    DABABABABABABABABABABABBABABABABABABABABABABAD
    DABABABABABABABABABABABBABABABABABABABABABABAD
    DDDDABABABABABABABABABABABABABABABABABABABDDDD
    DABABABABABABABABABABABBABABABABABABABABABABAD
    DABABABABABABABABABABABBABABABABABABABABABABAD
    DSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSSD
}
set strings {A B S T P}
array set string_ends {
    A {va vss up}  B {vb vss up}  S {vtap vss up}  T {vtop vtap down}  P {vb e2 down}
}

set res_x 12.0
set res_y 54.0
set res_pitch 1.89
set res_length 17.66
set channel_height 4.6
set row_pitch [expr {$res_length + $channel_height}]
set columns [string length [lindex $rows 0]]
set res_right [expr {$res_x + ($columns - 1) * $res_pitch + 1.41}]
set res_top [expr {$res_y + [llength $rows] * $row_pitch - $channel_height}]

proc unit_x {column} {
    global res_x res_pitch
    return [expr {$res_x + 0.705 + $column * $res_pitch}]
}

# head m1 spans 6.695 to 8.8 um from the unit centre
proc head {row side} {
    global res_y row_pitch res_length
    set centre [expr {$res_y + $row * $row_pitch + $res_length / 2.0}]
    if {$side eq "top"} { return [list [expr {$centre + 6.695}] [expr {$centre + 8.8}]] }
    return [list [expr {$centre - 8.8}] [expr {$centre - 6.695}]]
}

# track of a string below (bottom) or above (top) its row
proc res_track {row side slot} {
    global res_y row_pitch res_length
    set bottom [expr {$res_y + $row * $row_pitch}]
    if {$side eq "bottom"} { return [expr {$bottom - 0.6 - 0.6 * $slot}] }
    return [expr {$bottom + $res_length + 0.6 + 0.6 * $slot}]
}

proc margin_x {string side} {
    global strings res_x res_right
    set index [lsearch $strings $string]
    if {$side eq "left"} { return [expr {$res_x - 1.0 - $index * 1.0}] }
    return [expr {$res_right + 1.0 + $index * 1.0}]
}

set row_index 0
foreach pattern $rows {
    gen r_$row_index res_xhigh_po_1p41 $res_x [expr {$res_y + $row_index * $row_pitch}] \
        w 1.41 l 13.5 nx $columns guard 0
    incr row_index
}

# unit stub from its head to a track, with the via
proc res_stub {row column side y} {
    lassign [head $row $side] y1 y2
    set x [unit_x $column]
    if {$side eq "top"} { set from [expr {$y2 - 0.3}] } else { set from [expr {$y1 + 0.3}] }
    rect metal1 [expr {$x - 0.25}] $from [expr {$x + 0.25}] $y
    via1 $x $y
}

foreach string $strings {
    set occurrence 0
    set previous {}
    set row_index 0
    foreach pattern $rows {
        set columns_here {}
        for {set column 0} {$column < [string length $pattern]} {incr column} {
            if {[string index $pattern $column] eq $string} { lappend columns_here $column }
        }
        if {$columns_here eq ""} { incr row_index; continue }
        set present {}
        foreach other $strings {
            if {[string first $other $pattern] >= 0} { lappend present $other }
        }
        set slot [lsearch $present $string]
        if {$occurrence % 2} {
            set columns_here [lreverse $columns_here]
            set entry_side right
        } else {
            set entry_side left
        }
        set exit_side [expr {$entry_side eq "left" ? "right" : "left"}]
        set count [llength $columns_here]

        # chain
        for {set i 0} {$i < $count - 1} {incr i} {
            set side [expr {$i % 2 ? "bottom" : "top"}]
            set y [res_track $row_index $side $slot]
            set c1 [lindex $columns_here $i]
            set c2 [lindex $columns_here [expr {$i + 1}]]
            res_stub $row_index $c1 $side $y
            res_stub $row_index $c2 $side $y
            rect metal2 [unit_x $c1] [expr {$y - 0.15}] [unit_x $c2] [expr {$y + 0.15}]
        }

        # entry and exit run out to the margins
        set ends [list [list [lindex $columns_here 0] bottom $entry_side] \
                      [list [lindex $columns_here end] [expr {$count % 2 ? "top" : "bottom"}] $exit_side]]
        set points {}
        foreach end $ends {
            lassign $end column side margin
            set y [res_track $row_index $side $slot]
            res_stub $row_index $column $side $y
            set xm [margin_x $string $margin]
            rect metal2 [unit_x $column] [expr {$y - 0.15}] $xm [expr {$y + 0.15}]
            via2 $xm $y
            lappend points [list $xm $y]
        }
        if {$previous ne ""} {
            lassign $previous xm y1
            set y2 [lindex $points 0 1]
            rect metal3 [expr {$xm - 0.2}] $y1 [expr {$xm + 0.2}] $y2
        } else {
            set string_start($string) [lindex $points 0]
        }
        set previous [lindex $points 1]
        incr occurrence
        incr row_index
    }
    set string_end($string) $previous
}

# dummies at the row ends tie to the ring
set ring_left [expr {$res_x - 6.6}]
set ring_right [expr {$res_right + 6.0}]
set ring_bottom [expr {$res_y - $channel_height - 1.2}]
set ring_top [expr {$res_top + $channel_height + 0.6}]
set row_index 0
foreach pattern $rows {
    regexp {^D*} $pattern left_dummies
    regexp {D*$} $pattern right_dummies
    foreach side {top bottom} {
        lassign [head $row_index $side] y1 y2
        set last [expr {[string length $left_dummies] - 1}]
        rect metal1 [expr {$ring_left + 0.3}] $y1 [expr {[unit_x $last] + 0.655}] $y2
        set first [expr {$columns - [string length $right_dummies]}]
        rect metal1 [expr {[unit_x $first] - 0.655}] $y1 [expr {$ring_right + 0.3}] $y2
    }
    incr row_index
}
tap p $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top
tap p $ring_right $ring_bottom [expr {$ring_right + 0.6}] $ring_top

# TERMINAL LINES
# String ends leave the array on m3 and land on m2 lines that run to the spine.

set terminal_nets {va vb e2 vtop vtap}
proc terminal_y {net} {
    global terminal_nets res_y channel_height
    return [expr {$res_y - $channel_height - 3.0 - 0.8 * [lsearch $terminal_nets $net]}]
}
set top_line [expr {$ring_top + 1.5}]

foreach string $strings {
    lassign $string_ends($string) start_net end_net end_way
    lassign $string_start($string) x y
    rect metal3 [expr {$x - 0.2}] [terminal_y $start_net] [expr {$x + 0.2}] $y
    via2 $x [terminal_y $start_net]
    lassign $string_end($string) x y
    if {$end_way eq "down"} {
        rect metal3 [expr {$x - 0.2}] [terminal_y $end_net] [expr {$x + 0.2}] $y
        via2 $x [terminal_y $end_net]
    } else {
        rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $top_line
        via2 $x $top_line
    }
}

foreach net $terminal_nets {
    to_spine $net [terminal_y $net] [margin_x P left]
}
to_spine vss $top_line [expr {$ring_left + 0.3}]
foreach x [list $ring_left $ring_right] {
    rect metal1 [expr {$x + 0.1}] [expr {$ring_top - 1.0}] [expr {$x + 0.5}] $top_line
    via1 [expr {$x + 0.3}] $top_line
}

# RIGHT COLUMN
# Blocks are stacked from the top, each owning its channels.

set block_x [expr {$spine_x0 + [llength $spine_nets] * $spine_pitch + 2.0}]
set cursor [expr {$top_line + 0.6}]

# MIRROR AND CASCODES
# Legs D A B O O B A D in both rows, so each leg has its centroid in the
# middle and a dummy at each end.

set cursor [stack $block_x $cursor {
    {{{mmd1 pfet 15 10 vdd vdd vdd} {mma1 pfet 15 10 vdd pg cA} {mmb1 pfet 15 10 vdd pg cB}
      {mmo1 pfet 15 10 vdd pg co} {mmo2 pfet 15 10 vdd pg co} {mmb2 pfet 15 10 vdd pg cB}
      {mma2 pfet 15 10 vdd pg cA} {mmd2 pfet 15 10 vdd vdd vdd}} 1}
    {{{mcd1 pfet 10 1 vdd vdd vdd} {mca1 pfet 10 1 cA vcp va} {mcb1 pfet 10 1 cB vcp vb}
      {mco1 pfet 10 1 co vcp vtop} {mco2 pfet 10 1 co vcp vtop} {mcb2 pfet 10 1 cB vcp vb}
      {mca2 pfet 10 1 cA vcp va} {mcd2 pfet 10 1 vdd vdd vdd}} 1}
}]
set mirror_bottom $cursor
set stack_right 0.0

# INPUT PAIR AND LOAD
# Each device is split in two and the halves are crossed between two rows.

set cursor [stack $block_x $cursor {
    {{{m1a nfet 20 4 tail vb x} {m2a nfet 20 4 tail va d2}} 0}
    {{{m2b nfet 20 4 tail va d2} {m1b nfet 20 4 tail vb x}} 0}
}]

set cursor [stack $block_x $cursor {
    {{{m3a pfet 2.2 10 vdd d2 x} {m4a pfet 2.2 10 vdd d2 d2}} 1}
    {{{m4b pfet 2.2 10 vdd d2 d2} {m3b pfet 2.2 10 vdd d2 x}} 1}
}]

# OTA PARK SWITCHES
# M5S, M6S and M7S cut the tail and both second-stage legs while parked,
# MPP with MPN shorts x to og, and MZP with MZN holds cz at og.

set park_pfets {
    {m6s pfet 4 0.5 vdd park s6}
    {mpp pfet 1 0.5 x parkb og}
    {mzp pfet 1 0.5 cz parkb og}
}
set park_nfets {
    {m5s nfet 4 0.5 vss parkb t5}
    {m7s nfet 2 0.5 vss parkb s7}
    {mpn nfet 1 0.5 x park og}
    {mzn nfet 1 0.5 cz park og}
}

# SECOND STAGE, TAIL AND SWITCHES

set pfets [concat {{m6 pfet 15 10 s6 x og}} $park_pfets {{mpg pfet 1 0.5 vdd en pg}}]
set cursor [stack $block_x $cursor [list [list $pfets 0]]]

set nfets [concat {{m5 nfet 4 8 t5 vbn tail} {m7 nfet 6 8 s7 vbn og}} $park_nfets]
set cursor [stack $block_x $cursor [list [list $nfets 0]]]

# EN-LOW PULL-DOWNS
# Always-on long devices over the switches, in rows of their own below the OTA.

set cursor [stack $block_x $cursor {
    {{{mvtl nfet 0.7 10 vtd vdd vtop} {mvpl nfet 0.7 10 vpd vdd vtap} {mval nfet 0.7 10 vad vdd va}
      {mvbl nfet 0.7 10 vbd vdd vb} {mvel nfet 0.7 10 ved vdd e2}} 0}
    {{{mvt nfet 0.7 0.5 vss enb vtd} {mvp nfet 0.7 0.5 vss enb vpd} {mva nfet 0.7 0.5 vss enb vad}
      {mvb nfet 0.7 0.5 vss enb vbd} {mve nfet 0.7 0.5 vss enb ved}} 0}
}]

# MILLER CAPACITOR AND NULLING RESISTOR
# The capacitor is the schematic's nine 22 um MiM units in parallel. It
# sits beside the OTA rows, so its lines to the spine cross them inside a
# row, where there is no m2.

proc free_y {target taken} {
    for {set step 0} {$step < 2000} {incr step} {
        set y [expr {$target + ($step % 2 ? -1 : 1) * ($step / 2) * 0.05}]
        foreach band $::free_bands {
            lassign $band y1 y2
            if {$y < $y1 || $y > $y2} { continue }
            set clear 1
            foreach other $taken { if {abs($y - $other) < 0.8} { set clear 0 } }
            if {$clear} { return $y }
        }
    }
    error "no free row near y = $target"
}

set mim_side 22.0
set mim_gap 2.0
set mim_span [expr {3 * $mim_side + 2 * $mim_gap}]
set mim_x [expr {$stack_right + 6.0}]
set mim_top [expr {$mirror_bottom - 2.0}]
set mim_y [expr {$mim_top - $mim_span}]
rect metal3 [expr {$mim_x - 1.0}] [expr {$mim_y - 1.0}] [expr {$mim_x + $mim_span + 0.5}] [expr {$mim_top + 0.5}]
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set x [expr {$mim_x + $i * ($mim_side + $mim_gap)}]
        set y [expr {$mim_y + $j * ($mim_side + $mim_gap)}]
        rect mimcap $x $y [expr {$x + $mim_side}] [expr {$y + $mim_side}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $mim_side - 0.2}] [expr {$y + $mim_side - 0.2}]
        rect metal4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $mim_side - 0.195}] [expr {$y + $mim_side - 0.195}]
    }
    set x [expr {$mim_x + $i * ($mim_side + $mim_gap) + $mim_side / 2.0}]
    set y [expr {$mim_y + $i * ($mim_side + $mim_gap) + $mim_side / 2.0}]
    rect metal4 [expr {$x - 1.0}] [expr {$mim_y + 1.0}] [expr {$x + 1.0}] [expr {$mim_top - 1.0}]
    rect metal4 [expr {$mim_x + 1.0}] [expr {$y - 1.0}] [expr {$mim_x + $mim_span - 1.0}] [expr {$y + 1.0}]
}

set y_og [free_y [expr {$mim_top - $mim_side / 2.0}] {}]
set y_cz [free_y [expr {$mim_y + $mim_side / 2.0}] [list $y_og]]
rect metal4 [expr {$mim_x - 2.5}] [expr {$y_og - 0.5}] [expr {$mim_x + 2.0}] [expr {$y_og + 0.5}]
via3 [expr {$mim_x - 2.5}] $y_og
via2 [expr {$mim_x - 2.5}] $y_og
to_spine og $y_og [expr {$mim_x - 2.5}]
via2 [expr {$mim_x - 0.5}] $y_cz
to_spine cz $y_cz [expr {$mim_x - 0.5}]

gen rz res_xhigh_po_0p35 [expr {$mim_x - 5.0}] [expr {$mim_y + 2.0}] w 0.35 l 57 guard 0
lassign [bbox rz] x1 y1 x2 y2
set xr [expr {($x1 + $x2) / 2.0}]
set yr [expr {($y1 + $y2) / 2.0}]
set y_x [free_y [expr {$yr + 29.5}] [list $y_og $y_cz]]
rect metal1 [expr {$xr - 0.125}] [expr {$yr + 29.0}] [expr {$xr + 0.125}] $y_x
via1 $xr $y_x
to_spine x $y_x $xr
rect metal1 [expr {$xr - 0.125}] $y_cz [expr {$xr + 0.125}] [expr {$yr - 29.0}]
via1 $xr $y_cz

# PNP ARRAY
# 5x5 at 7.1 um: Q1 in the centre, the eight Q2 units around it, dummies outside.

set pnp_pitch 7.1
set pnp_x [expr {$block_x + 2.0}]
set pnp_y [expr {$cursor - 3.0 - 5 * $pnp_pitch}]
proc pnp_centre {row column} {
    global pnp_x pnp_y pnp_pitch
    return [list [expr {$pnp_x + $column * $pnp_pitch + 3.35}] [expr {$pnp_y + $row * $pnp_pitch + 3.35}]]
}

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$pnp_x + $column * $pnp_pitch}]
        set y [expr {$pnp_y + $row * $pnp_pitch}]
        gen q_${row}_$column pnp_05v5_W3p40L3p40 $x $y
        # base ring to collector ring, both on vss
        rect locali [expr {$x + 0.13}] [expr {$y + 3.0}] [expr {$x + 1.3}] [expr {$y + 3.7}]
        via1 {*}[pnp_centre $row $column]
    }
}

foreach {ring first last} {dummy 0 4 q2 1 3} {
    lassign [pnp_centre $first $first] x1 y1
    lassign [pnp_centre $last $last] x2 y2
    rect metal2 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
    rect metal2 [expr {$x1 - 0.25}] [expr {$y2 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect metal2 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
    rect metal2 [expr {$x2 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# emitter taps rise on m3 to lines over the array
set index 0
foreach {net point} [list va [pnp_centre 2 2] e2 [pnp_centre 3 1] vss [pnp_centre 4 3]] {
    lassign $point x y
    set y_line [expr {$cursor - 0.6 - 0.8 * $index}]
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y_line
    via2 $x $y_line
    to_spine $net $y_line $x
    incr index
}

# SPINE COLUMNS AND PORT LABELS

foreach net $spine_nets {
    if {![info exists reach($net)]} { continue }
    set x [spine_x $net]
    set y1 [tcl::mathfunc::min {*}$reach($net)]
    set y2 [expr {max([tcl::mathfunc::max {*}$reach($net)], $y1 + 1.0)}]
    if {[lsearch -exact $ports $net] >= 0} { set y2 $top_line }
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    if {[lsearch -exact $ports $net] >= 0} {
        box [um [expr {$x - 0.2}]] [um [expr {$y2 - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y2 + 0.2}]]
        label $net FreeSans 40 0 0 0 c metal3
    }
}

gds write build/layout/gb_core.gds
quit -noprompt
