# run from the project root by make layout

# devices: finger width and length in um, finger count, drain gate source
# nets carry the schematic's names, with x1/n written x1_n
set devices {
    sinkp          nfet_01v8_lvt 25    0.4   16  xgm_clampp           gatep                vss
    sinkn          nfet_01v8_lvt 25    0.4   16  xgm_clampn           gaten                vss
    mirrorp        nfet_01v8_lvt 25    0.4   16  xgm_mirrorp          gatep                vss
    mirrorn        nfet_01v8_lvt 25    0.4   16  xgm_mirrorn          gaten                vss
    sinkdummy      nfet_01v8_lvt 25    0.4   2   vss                  vss                  vss
    cascodep       nfet_01v8_lvt 25    0.5   16  srcp                 inp                  xgm_mirrorp
    cascoden       nfet_01v8_lvt 25    0.5   16  srcn                 inn                  xgm_mirrorn
    inputp         nfet_01v8_lvt 25    0.5   8   xgm_drainp           inp                  xgm_clampp
    inputn         nfet_01v8_lvt 25    0.5   8   xgm_drainn           inn                  xgm_clampn
    inputdummy     nfet_01v8_lvt 25    0.5   2   vss                  vss                  vss
    switchpp       nfet_01v8_lvt 4     0.15  4   outp                 lop                  srcp
    switchpn       nfet_01v8_lvt 4     0.15  4   outn                 lon                  srcp
    switchnp       nfet_01v8_lvt 4     0.15  4   outp                 lon                  srcn
    switchnn       nfet_01v8_lvt 4     0.15  4   outn                 lop                  srcn
    switchdummy    nfet_01v8_lvt 4     0.15  4   vss                  vss                  vss
    shiftp         nfet_01v8_lvt 5     0.15  8   vdd                  xgm_drainp           gatep
    shiftn         nfet_01v8_lvt 5     0.15  8   vdd                  xgm_drainn           gaten
    shiftsinkp     nfet_01v8     2     1     3   gatep                ibn                  vss
    shiftsinkn     nfet_01v8     2     1     3   gaten                ibn                  vss
    replicap       nfet_01v8_lvt 8     0.4   2   xcmfb_loadgate       gatep                vss
    replican       nfet_01v8_lvt 8     0.4   2   xcmfb_loadgate       gaten                vss
    sense          nfet_01v8     5     0.15  2   xcmfb_sensedrain     ctap                 xcmfb_tail
    reference      nfet_01v8     5     0.15  2   xcmfb_referencedrain vcm                  xcmfb_tail
    tail           nfet_01v8     2     1     6   xcmfb_tail           ibn                  vss
    ndiode         nfet_01v8     2     1     1   ibn                  ibn                  vss
    sourcep        pfet_01v8     13    0.5   14  xgm_drainp           ibp                  vdd
    sourcen        pfet_01v8     13    0.5   14  xgm_drainn           ibp                  vdd
    pdiode         pfet_01v8     12.4  0.5   1   ibp                  ibp                  vdd
    loadp          pfet_01v8     8.75  0.25  8   outp                 xcmfb_loadgate       vdd
    loadn          pfet_01v8     8.75  0.25  8   outn                 xcmfb_loadgate       vdd
    loaddiode      pfet_01v8     2.5   0.25  1   xcmfb_loadgate       xcmfb_loadgate       vdd
    sensediode     pfet_01v8     6     0.2   1   xcmfb_sensedrain     xcmfb_sensedrain     vdd
    referencediode pfet_01v8     6     0.2   1   xcmfb_referencedrain xcmfb_referencedrain vdd
    push           pfet_01v8     6     0.2   1   xcmfb_loadgate       xcmfb_sensedrain     vdd
}

# resistors (width, length, ends) and square mim capacitors (side, top plate, bottom plate)
set resistors {
    degenp  2.85  1.6  xgm_clampp  xgm_mid
    degenn  2.85  1.6  xgm_clampn  xgm_mid
}
set capacitors {
    millerp  3.87  outp        xcmfb_loadgate
    millern  3.87  outn        xcmfb_loadgate
    bypassp  22.4  xgm_drainp  gatep
    bypassn  22.4  xgm_drainn  gaten
}

# spines in the side channels, innermost first
# a net on neither list stays inside its band
set left_spines  {outp srcp gatep xgm_drainp xgm_clampp xgm_mirrorp inp xcmfb_sensedrain xcmfb_loadgate ibp ctap vdd vss}
set right_spines {outn srcn gaten xgm_drainn xgm_clampn xgm_mirrorn inn xcmfb_referencedrain xcmfb_loadgate ibn vcm vdd vss}
set ports {vdd vss inp inn lop lon outp outn ctap vcm ibp ibn}

# wiring pitches in um
set track_width 0.4
set track_pitch 0.8
set spine_width 0.4
set spine_pitch 1.0
set unit_gap 1.2
set band_gap 1.5
set resistor_gap 2.0

set out build/layout
file mkdir $out

foreach {name model width length fingers drain gate source} $devices {
    set device($name) [list $model $width $length $fingers $drain $gate $source]
}

# geometry helpers, all in um on the 5 nm grid

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# a via with its landing pads, from metal n to metal n+1
proc via {n x y} {
    switch $n {
        1 {pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.32 0.32; pad via1 $x $y 0.26 0.26}
        2 {pad m2 $x $y 0.4 0.4; pad m3 $x $y 0.4 0.4; pad via2 $x $y 0.28 0.28}
        3 {pad m3 $x $y 0.4 0.4; pad m4 $x $y 0.4 0.4; pad via3 $x $y 0.32 0.32}
    }
}

proc label_net {net layer x y port} {
    pad $layer $x $y 0.4 0.4
    label $net c $layer
    if {$port} {port make}
}

# bounding box of one layer inside a generated cell, in um
proc extent {cell layer} {
    set saved [units]
    set current [cellname list self]
    load $cell
    units microns
    box values -100um -100um 100um 100um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    units {*}$saved
    if {$current ne ""} {load $current}
    return $found
}

# generated cells, one per size and orientation
# up = 1 puts the gate contacts under the diffusion, up = -1 above it
proc fingers_cell {model width length count up} {
    global cellcache
    set key [list $model $width $length $count $up]
    if {[info exists cellcache($key)]} {return $cellcache($key)}
    set top [expr {$up < 0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length nf $count \
        guard 0 topc $top botc [expr {1 - $top}] min_allc 0]
    set diff [expr {[string match p* $model] ? "pdiff" : "ndiff"}]
    set contact [expr {[string match p* $model] ? "pdc" : "ndc"}]
    lassign [extent $cell $diff] dx0 dy0 dx1 dy1
    lassign [extent $cell $contact] cx0 cy0 cx1 cy1
    lassign [extent $cell pc] px0 py0 px1 py1
    set first [expr {$cx0 + 0.085}]
    set pitch [expr {($cx1 - 0.085 - $first) / $count}]
    set gate_y [expr {($py0 + $py1) / 2.0}]
    set cellcache($key) [dict create name $cell first $first pitch $pitch gate_y $gate_y \
        far [expr {$up > 0 ? $dy1 - $gate_y : $gate_y - $dy0}]]
    return $cellcache($key)
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0um 0um parent [um $x] [um $y]
}

# a row of finger units; each token is {device fingers}
# returns the units with their columns, all relative to the first column
proc plan_row {tokens up} {
    global device unit_gap
    set units {}
    set x 0.0
    set previous {}
    foreach token $tokens {
        lassign $token name count
        lassign $device($name) model width length fingers drain gate source
        set geometry [fingers_cell $model $width $length $count $up]
        set pitch [dict get $geometry pitch]
        set nets {}
        for {set k 0} {$k <= $count} {incr k} {
            lappend nets [expr {$k % 2 ? $drain : $source}]
        }
        set abut 0
        if {$previous ne ""} {
            lassign $previous last_model last_width last_length last_net last_gate
            if {$count % 2 && [lindex $nets 0] ne $last_net && $drain eq $last_net} {
                set nets [lreverse $nets]
            }
            set same [expr {$model eq $last_model && $width == $last_width && $length == $last_length}]
            set heads_clear [expr {$length >= 0.26 || $gate eq $last_gate}]
            # a contact column sits 0.145 um inside its diffusion's edge
            if {$same && $heads_clear && [lindex $nets 0] eq $last_net} {
                set abut 1
            } else {
                set x [expr {$x + $unit_gap + 0.29}]
            }
        }
        set columns {}
        for {set k 0} {$k <= $count} {incr k} {
            lappend columns [expr {$x + $k * $pitch}]
        }
        lappend units [dict create name $name gate $gate count $count geometry $geometry \
            columns $columns nets $nets abut $abut length $length]
        set x [lindex $columns end]
        set previous [list $model $width $length [lindex $nets end] $gate]
    }
    return [list $units $x]
}

# spine of a net on one side, or none
proc spine_x {net side} {
    global spine
    if {[info exists spine($side,$net)]} {return $spine($side,$net)}
    return ""
}

# a horizontal wire reaching out to the net's spines
proc reach {net x0 x1} {
    foreach side {left right} {
        set x [spine_x $net $side]
        if {$x ne ""} {
            set x0 [expr {min($x0, $x - 0.3)}]
            set x1 [expr {max($x1, $x + 0.3)}]
        }
    }
    return [list $x0 $x1]
}

# the p and n halves of a differential net (outp and outn), which take one slot where they can
proc partner {net} {
    if {[regexp {^(.*)p$} $net -> stem]} {return ${stem}n}
    if {[regexp {^(.*)n$} $net -> stem]} {return ${stem}p}
    return ""
}

# first-fit slots for horizontal wires, {net x0 x1} each
proc slots {wires} {
    set taken {}
    set result [dict create]
    foreach wire $wires {
        set span([lindex $wire 0]) [lrange $wire 1 2]
    }
    foreach wire [lsort -real -index 1 $wires] {
        set net [lindex $wire 0]
        if {[dict exists $result $net]} continue
        set group [list $net]
        set other [partner $net]
        if {$other ne "" && [info exists span($other)]} {
            lassign $span($net) x0 x1
            lassign $span($other) y0 y1
            if {$x0 > $y1 + 1.0 || $x1 < $y0 - 1.0} {lappend group $other}
        }
        set slot 0
        while {1} {
            set free 1
            foreach member $group {
                lassign $span($member) x0 x1
                foreach used $taken {
                    lassign $used other_slot other_x0 other_x1
                    if {$other_slot == $slot && $x0 < $other_x1 + 1.0 && $x1 > $other_x0 - 1.0} {set free 0}
                }
            }
            if {$free} break
            incr slot
        }
        foreach member $group {
            lappend taken [list $slot {*}$span($member)]
            dict set result $member $slot
        }
    }
    return $result
}

# record a track so that the spines can drop a via on it
proc track {net x0 x1 y} {
    global track_width tracks spans
    rect m2 $x0 [expr {$y - $track_width / 2}] $x1 [expr {$y + $track_width / 2}]
    lappend tracks($net) $y
    lappend spans($net) [list [expr {($x0 + $x1) / 2.0}] $y]
}

# wires of one net: columns above (or below) and gate stubs; {net x0 x1} with the spines reached
proc net_spans {points} {
    set spans [dict create]
    foreach {net x} $points {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set wires {}
    dict for {net span} $spans {
        lappend wires [list $net {*}[reach $net {*}$span]]
    }
    return $wires
}

# column and gate points of a planned row placed at x0: {net x net x ...}
proc row_points {plan x0} {
    set columns {}
    set gates {}
    foreach unit [lindex $plan 0] {
        set unit_columns [dict get $unit columns]
        foreach column $unit_columns net [dict get $unit nets] {
            lappend columns $net [expr {$x0 + $column}]
        }
        lappend gates [dict get $unit gate] [expr {$x0 + ([lindex $unit_columns 0] + [lindex $unit_columns end]) / 2.0}]
    }
    return [list $columns $gates]
}

# number of track slots that some points need
proc slot_count {points} {
    return [llength [lsort -unique [dict values [slots [net_spans $points]]]]]
}

# diffusion depth of a row from its gate contacts
proc row_far {plan} {
    set far 0.0
    foreach unit [lindex $plan 0] {
        set far [expr {max($far, [dict get [dict get $unit geometry] far])}]
    }
    return $far
}

# stacked tracks for some points, starting at y0 and going the way of step
proc stack_tracks {points y0 step} {
    set found [dict create]
    set wires [net_spans $points]
    set slot [slots $wires]
    foreach wire $wires {
        lassign $wire net x0 x1
        set y [expr {$y0 + [dict get $slot $net] * $step}]
        dict set found $net $y
        track $net $x0 $x1 $y
    }
    return $found
}

# draw a planned row: units at x0, gate contacts on y_gate, diffusion on the side of up
# gate_y, if given, holds the gate track of each gate net; otherwise they are stacked under the row
# facing rows that share their gate tracks put their stubs on opposite fingers (outer ones when up)
proc draw_row {plan x0 y_gate up base_y {gate_y {}}} {
    global track_pitch device
    lassign [row_points $plan $x0] column_points gate_points
    set far [row_far $plan]
    set shared [expr {$gate_y ne ""}]
    set track_y [stack_tracks $column_points [expr {$y_gate + $up * ($far + 0.7)}] [expr {$up * $track_pitch}]]
    if {$gate_y eq ""} {
        set gate_y [stack_tracks $gate_points [expr {$y_gate - $up * 0.9}] [expr {-$up * $track_pitch}]]
    }

    set previous_bar {}
    foreach unit [lindex $plan 0] {
        set geometry [dict get $unit geometry]
        set columns [dict get $unit columns]
        set pitch [dict get $geometry pitch]
        set cell_x [expr {$x0 + [lindex $columns 0] - [dict get $geometry first]}]
        set cell_y [expr {$y_gate - [dict get $geometry gate_y]}]
        place [dict get $geometry name] $cell_x $cell_y

        # columns out to their tracks
        foreach column $columns net [dict get $unit nets] {
            set x [expr {$x0 + $column}]
            set y [dict get $track_y $net]
            set from [expr {$y_gate + $up * ([dict get $geometry far] - 0.6)}]
            rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] [expr {$y + $up * 0.16}]
            via 1 $x $y
        }

        # gate bar along the contacts, joined to the last unit's when both share a gate
        set first_gate [expr {$x0 + [lindex $columns 0] + $pitch / 2.0}]
        set last_gate [expr {$x0 + [lindex $columns end] - $pitch / 2.0}]
        if {[dict get $unit abut] && $previous_bar ne "" && [lindex $previous_bar 0] eq [dict get $unit gate]} {
            set first_gate [lindex $previous_bar 1]
        }
        set head [expr {max([dict get $unit length] / 2.0, 0.165)}]
        rect poly [expr {$first_gate - $head}] [expr {$y_gate - 0.165}] [expr {$last_gate + $head}] [expr {$y_gate + 0.165}]
        rect li [expr {$first_gate - $head}] [expr {$y_gate - 0.085}] [expr {$last_gate + $head}] [expr {$y_gate + 0.085}]
        rect m1 [expr {$first_gate - 0.13}] [expr {$y_gate - 0.13}] [expr {$last_gate + 0.13}] [expr {$y_gate + 0.13}]
        set previous_bar [list [dict get $unit gate] $last_gate]

        # stub to the gate track
        set center [expr {$x0 + ([lindex $columns 0] + [lindex $columns end]) / 2.0}]
        if {$shared} {
            set side [expr {$center < 0 ? -1 : 1}]
            set center [expr {$center + $up * $side * ([dict get $unit count] - 1) * $pitch / 2.0}]
        }
        set y [dict get $gate_y [dict get $unit gate]]
        rect m1 [expr {$center - 0.13}] $y_gate [expr {$center + 0.13}] $y
        via 1 $center $y
    }

    # tap strips along both edges of the row, joined by posts at its ends to the band's tap strip
    set kind [expr {[string match p* [lindex $device([dict get [lindex $plan 0 0] name]) 0]] ? "n" : "p"}]
    set left [expr {$x0 - 0.8}]
    set right [expr {$x0 + [lindex $plan 1] + 0.8}]
    set outer [expr {$y_gate + $up * ($far + 0.55)}]
    set inner [expr {$y_gate - $up * 0.65}]
    foreach y [list $outer $inner] {
        tap_line $kind $left $right $y
        foreach x [list $left $right] {
            pad mcon $x $y 0.17 0.17
        }
    }
    foreach x [list $left $right] {
        rect m1 [expr {$x - 0.15}] $base_y [expr {$x + 0.15}] [expr {max($outer, $inner) + 0.2}]
    }
    return [expr {$y_gate + $up * ($far + 0.7 + [slot_count $column_points] * $track_pitch)}]
}

# tap diffusion with its contacts under local interconnect
proc tap_line {kind x0 x1 y} {
    rect ${kind}sd $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect ${kind}sc [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.02}] [expr {$y - 0.085}] [expr {$x1 - 0.02}] [expr {$y + 0.085}]
}

# depth of a row's gate tracks under its gate contacts
proc gate_depth {plan x0} {
    global track_pitch
    lassign [row_points $plan $x0] column_points gate_points
    return [expr {0.9 + [slot_count $gate_points] * $track_pitch}]
}

# tap strip under a band, joined to the supply spines on metal1
proc tap_strip {kind net x0 x1 y} {
    global spine
    tap_line $kind $x0 $x1 $y
    rect mcon [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    lassign [reach $net $x0 $x1] wx0 wx1
    rect m1 $wx0 [expr {$y - 0.2}] $wx1 [expr {$y + 0.2}]
    foreach side {left right} {
        set x [spine_x $net $side]
        if {$x ne ""} {
            via 1 $x $y
            track $net [expr {$x - 0.3}] [expr {$x + 0.3}] $y
        }
    }
}

# interleavings

# common centroid of equal devices in units of count fingers: abcd dcba ...
proc centroid {names count} {
    global device
    set units [expr {[lindex $device([lindex $names 0]) 3] / $count}]
    set order {}
    set forward 1
    while {[llength $order] < $units * [llength $names]} {
        foreach name [expr {$forward ? $names : [lreverse $names]}] {
            lappend order [list $name $count]
        }
        set forward [expr {!$forward}]
    }
    return $order
}

proc repeat {name count} {
    global device
    set order {}
    for {set k 0} {$k < [lindex $device($name) 3] / $count} {incr k} {
        lappend order [list $name $count]
    }
    return $order
}

# rows, bottom to top
set row_sink [concat {{sinkdummy 1}} [centroid {sinkp sinkn mirrorp mirrorn} 2] {{sinkdummy 1}}]
set row_input [concat {{inputdummy 1}} [repeat cascodep 2] [centroid {inputp inputn} 2] [repeat cascoden 2] {{inputdummy 1}}]
set row_quad_top {{switchdummy 1} {switchpp 4} {switchpn 4} {switchdummy 1}}
set row_quad_bottom {{switchdummy 1} {switchnp 4} {switchnn 4} {switchdummy 1}}
set row_small [concat [repeat shiftp 2] {{shiftsinkp 3} {replicap 2} {sense 2} {tail 2} {ndiode 1} {tail 2} {tail 2} {reference 2} {replican 2} {shiftsinkn 3}} [repeat shiftn 2]]
set row_pmos [concat [repeat loadp 2] {{sensediode 1} {push 1}} [centroid {sourcep sourcen} 2] {{pdiode 1} {loaddiode 1} {referencediode 1}} [repeat loadn 2]]

load awaiq_branch_tiles
box values 0 0 0 0

set plans [dict create]
foreach row {sink input quad_top quad_bottom small pmos} {
    set up [expr {$row eq "quad_bottom" ? -1 : 1}]
    dict set plans $row [plan_row [set row_$row] $up]
}

# side channels from the widest row
set half 0.0
dict for {row plan} $plans {
    set half [expr {max($half, [lindex $plan 1] / 2.0 + 1.0)}]
}
foreach {name width length low high} $resistors {
    set half [expr {max($half, $width + $resistor_gap)}]
}
set k 0
foreach net $left_spines {
    set spine(left,$net) [expr {-$half - 1.5 - $k * $spine_pitch}]
    incr k
}
set k 0
foreach net $right_spines {
    set spine(right,$net) [expr {$half + 1.5 + $k * $spine_pitch}]
    incr k
}
set channel [expr {$half + 1.5 + [llength $left_spines] * $spine_pitch}]

proc centered {plan} {
    return [expr {-[lindex $plan 1] / 2.0}]
}

# sink and mirror band
set y 0.0
set plan [dict get $plans sink]
tap_strip p vss -$half $half [expr {$y + 0.5}]
set y_gate [expr {$y + 1.6 + [gate_depth $plan [centered $plan]]}]
set y [draw_row $plan [centered $plan] $y_gate 1 [expr {$y + 0.5}]]

# input and cascode band
set y [expr {$y + $band_gap}]
set plan [dict get $plans input]
tap_strip p vss -$half $half [expr {$y + 0.5}]
set y_gate [expr {$y + 1.6 + [gate_depth $plan [centered $plan]]}]
set y [draw_row $plan [centered $plan] $y_gate 1 [expr {$y + 0.5}]]

# quad: two rows facing the lo tracks, mirror images of each other
set y [expr {$y + $band_gap}]
set bottom [dict get $plans quad_bottom]
set top [dict get $plans quad_top]
tap_strip p vss -$half $half [expr {$y + 0.5}]
lassign [row_points $bottom [centered $bottom]] column_points gate_points
set y_bottom_gate [expr {$y + 1.0 + [row_far $bottom] + 0.7 + [slot_count $column_points] * $track_pitch}]
set lo_y [dict create lon [expr {$y_bottom_gate + 1.2}] vss [expr {$y_bottom_gate + 1.2 + $track_pitch}] lop [expr {$y_bottom_gate + 1.2 + 2 * $track_pitch}]]
set y_top_gate [expr {$y_bottom_gate + 2.4 + 2 * $track_pitch}]
dict for {net lo} $lo_y {
    set x0 [expr {[centered $top] - 0.5}]
    lassign [reach $net $x0 [expr {-$x0}]] x0 x1
    track $net $x0 $x1 $lo
}
draw_row $bottom [centered $bottom] $y_bottom_gate -1 [expr {$y + 0.5}] $lo_y
set y [draw_row $top [centered $top] $y_top_gate 1 [expr {$y + 0.5}] $lo_y]

# small nmos band
set y [expr {$y + $band_gap}]
set plan [dict get $plans small]
tap_strip p vss -$half $half [expr {$y + 0.5}]
set y_gate [expr {$y + 1.6 + [gate_depth $plan [centered $plan]]}]
set y [draw_row $plan [centered $plan] $y_gate 1 [expr {$y + 0.5}]]

# degeneration halves, side by side about the middle
set y [expr {$y + $band_gap}]
set resistor_cells {}
set points_up {}
set points_down {}
set k 0
foreach {name width length low high} $resistors {
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    set cell [magic::gencell_makecell $generator l $length nx 1 guard 0]
    lassign [extent $cell m1] mx0 my0 mx1 my1
    set x [expr {($k == 0 ? -1 : 1) * ($width + $resistor_gap) / 2.0}]
    lappend resistor_cells $cell $x $my1 $low $high
    lappend points_down $low $x
    lappend points_up $high $x
    incr k
}
set low_wires [net_spans $points_down]
set low_slot [slots $low_wires]
set high_wires [net_spans $points_up]
set low_count [llength [lsort -unique [dict values $low_slot]]]
set y_body [expr {$y + 0.7 + $low_count * $track_pitch + $my1 + 0.6}]
foreach wire $low_wires {
    lassign $wire net wx0 wx1
    track $net $wx0 $wx1 [expr {$y + 0.7 + [dict get $low_slot $net] * $track_pitch}]
}
foreach wire $high_wires {
    lassign $wire net wx0 wx1
    set high_y [expr {$y_body + $my1 + 1.0}]
    track $net $wx0 $wx1 $high_y
}
foreach {cell x top_y low high} $resistor_cells {
    place $cell $x $y_body
    set low_y [expr {$y + 0.7 + [dict get $low_slot $low] * $track_pitch}]
    rect m1 [expr {$x - 0.13}] $low_y [expr {$x + 0.13}] [expr {$y_body - $top_y + 0.3}]
    via 1 $x $low_y
    rect m1 [expr {$x - 0.13}] [expr {$y_body + $top_y - 0.3}] [expr {$x + 0.13}] $high_y
    via 1 $x $high_y
}
set y [expr {$high_y + 0.6}]

# pmos band in one n-well, n-tap strip underneath
set y [expr {$y + $band_gap + 0.5}]
set plan [dict get $plans pmos]
set well_bottom $y
tap_strip n vdd -$half $half [expr {$y + 0.6}]
set y_gate [expr {$y + 1.7 + [gate_depth $plan [centered $plan]]}]
set well_top [expr {$y_gate + [row_far $plan] + 1.2}]
set y [draw_row $plan [centered $plan] $y_gate 1 [expr {$y + 0.6}]]
rect nwell [expr {-$half - 0.2}] $well_bottom [expr {$half + 0.2}] $well_top
set core_top $y

# mim capacitors outside the channels from the top down, bottom plates facing the spines
set cap_y [dict create left $core_top right $core_top]
foreach {name size top_net bottom_net} $capacitors {
    set side [expr {[string index $name end] eq "p" ? "left" : "right"}]
    set sign [expr {$side eq "left" ? -1 : 1}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    lassign [extent $cell m3] bx0 by0 bx1 by1
    lassign [extent $cell via3] vx0 vy0 vx1 vy1
    set cy [expr {[dict get $cap_y $side] - $by1 - 1.5}]
    set cx [expr {$sign * ($channel + 3.0 + $bx1)}]
    place $cell $cx $cy [expr {$side eq "left" ? 0 : "h"}]
    dict set cap_y $side [expr {$cy - $by1 - 3.0}]

    # bottom plate strip straight to its spine
    set strip_x [expr {$cx - $sign * ($vx0 + $vx1) / 2.0}]
    set spine_at [spine_x $bottom_net $side]
    rect m4 $strip_x [expr {$cy - 0.2}] $spine_at [expr {$cy + 0.2}]
    via 3 $spine_at $cy
    lappend plates($side,$bottom_net) $cy

    # top plate over the strip's end
    set over [expr {$cy + $by1 + 1.0}]
    rect m4 [expr {$cx - 0.2}] [expr {$cy}] [expr {$cx + 0.2}] [expr {$over + 0.2}]
    set spine_at [spine_x $top_net $side]
    rect m4 $cx [expr {$over - 0.2}] $spine_at [expr {$over + 0.2}]
    via 3 $spine_at $over
    lappend plates($side,$top_net) $over
}

# spines, with a via on every track of their net
foreach side {left right} {
    foreach net [set ${side}_spines] {
        set x $spine($side,$net)
        set ys $tracks($net)
        if {[info exists plates($side,$net)]} {lappend ys {*}$plates($side,$net)}
        set ys [lsort -real $ys]
        rect m3 [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $spine_width / 2}] [expr {[lindex $ys end] + 0.3}]
        foreach y $tracks($net) {
            via 2 $x $y
        }
    }
}

# flat copy for the gds, the extraction and the checks
flatten awaiq_branch
load awaiq_branch
select top cell

# labels: ports on a spine or a track, other nets as plain names for probing
foreach side {left right} {
    foreach net [set ${side}_spines] {
        if {$side eq "right" && [lsearch $left_spines $net] >= 0} continue
        set ys [lsort -real $tracks($net)]
        label_net $net m3 $spine($side,$net) [lindex $ys end] [expr {[lsearch $ports $net] >= 0}]
    }
}
foreach net {lop lon xgm_mid xcmfb_tail} {
    lassign [lindex $spans($net) 0] x y
    label_net $net m2 $x $y [expr {[lsearch $ports $net] >= 0}]
}

cd $out
save awaiq_branch
gds write awaiq_branch.gds

# capacitance-only extraction, one device per finger, for layout/merge_fingers.py
# it reads the gds back, because Magic finds no resistor in the flattened cell itself
cellname rename awaiq_branch awaiq_branch_drawn
gds read awaiq_branch.gds
load awaiq_branch
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o awaiq_branch.fingers.spice
quit -noprompt
