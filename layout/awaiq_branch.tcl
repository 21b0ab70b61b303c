# run from the project root by make layout

# devices: finger width and length in um, finger count, drain gate source
# nets carry the schematic's names, with x1/n written x1_n
set devices {
    sinkp          nfet_01v8     25    0.45  36  xgm_clampp           gatep                vss
    sinkn          nfet_01v8     25    0.45  36  xgm_clampn           gaten                vss
    mirrorp        nfet_01v8     25    0.45  36  xgm_mirrorp          gatep                vss
    mirrorn        nfet_01v8     25    0.45  36  xgm_mirrorn          gaten                vss
    sinkdummy      nfet_01v8     25    0.45  4   vss                  vss                  vss
    cascodep       nfet_01v8_lvt 25    0.25  16  srcp                 xgm_cascbias         xgm_mirrorp
    cascoden       nfet_01v8_lvt 25    0.25  16  srcn                 xgm_cascbias         xgm_mirrorn
    cbreplica      nfet_01v8_lvt 15    0.25  2   xgm_cascbias         xgm_cascbias         xgm_cbfoot
    inputp         nfet_01v8_lvt 35.5  0.71  8   xgm_drainp           inp                  xgm_clampp
    inputn         nfet_01v8_lvt 35.5  0.71  8   xgm_drainn           inn                  xgm_clampn
    inputdummy     nfet_01v8_lvt 35.5  0.71  2   vss                  vss                  vss
    shiftp         nfet_01v8_lvt 15    0.15  16  xgm_supplyp          xgm_drainp           gatep
    shiftn         nfet_01v8_lvt 15    0.15  16  xgm_supplyn          xgm_drainn           gaten
    switchpp       nfet_01v8_lvt 4     0.2   4   outp                 lop                  srcp
    switchpn       nfet_01v8_lvt 4     0.2   4   outn                 lon                  srcp
    switchnp       nfet_01v8_lvt 4     0.2   4   outp                 lon                  srcn
    switchnn       nfet_01v8_lvt 4     0.2   4   outn                 lop                  srcn
    switchdummy    nfet_01v8_lvt 4     0.2   4   vss                  vss                  vss
    shiftsinkp     nfet_01v8     2     1     9   gatep                ibn                  vss
    shiftsinkn     nfet_01v8     2     1     9   gaten                ibn                  vss
    replicap       nfet_01v8     18    0.45  2   xcmfb_loadgate       gatep                vss
    replican       nfet_01v8     18    0.45  2   xcmfb_loadgate       gaten                vss
    sense          nfet_01v8     5     0.15  2   xcmfb_sensedrain     ctap                 xcmfb_tail
    reference      nfet_01v8     5     0.15  2   xcmfb_referencedrain vcm                  xcmfb_tail
    tail           nfet_01v8     2     1     6   xcmfb_tail           ibn                  vss
    ndiode         nfet_01v8     2     1     1   ibn                  ibn                  vss
    sourcep        pfet_01v8     34    1     16  xgm_drainp           ibp                  vdd
    sourcen        pfet_01v8     34    1     16  xgm_drainn           ibp                  vdd
    sourcedummy    pfet_01v8     34    1     2   vdd                  vdd                  vdd
    pdiode         pfet_01v8     37    1     1   ibp                  ibp                  vdd
    cbsource       pfet_01v8     37    1     1   xgm_cascbias         ibp                  vdd
    loadp          pfet_01v8     8.75  0.25  8   outp                 xcmfb_loadgate       vdd
    loadn          pfet_01v8     8.75  0.25  8   outn                 xcmfb_loadgate       vdd
    loaddiode      pfet_01v8     2.5   0.25  1   xcmfb_loadgate       xcmfb_loadgate       vdd
    sensediode     pfet_01v8     6     0.2   1   xcmfb_sensedrain     xcmfb_sensedrain     vdd
    referencediode pfet_01v8     6     0.2   1   xcmfb_referencedrain xcmfb_referencedrain vdd
    push           pfet_01v8     6     0.2   1   xcmfb_loadgate       xcmfb_sensedrain     vdd
}

# power-down switches
lappend devices \
    offgatep       nfet_01v8     1     0.5   1   gatep                enoff                vss \
    offgaten       nfet_01v8     1     0.5   1   gaten                enoff                vss \
    offdrainp      nfet_01v8     1     0.5   1   xgm_drainp           enoff                vss \
    offdrainn      nfet_01v8     1     0.5   1   xgm_drainn           enoff                vss \
    offcascode     nfet_01v8     1     0.5   1   xgm_cascbias         enoff                vss \
    headerp        pfet_01v8     5     0.15  4   xgm_supplyp          enoff                vdd \
    headern        pfet_01v8     5     0.15  4   xgm_supplyn          enoff                vdd \
    offload        pfet_01v8     1     0.5   1   xcmfb_loadgate       enon                 vdd

# resistors from left to right (width, length, bottom and top ends)
# the kit draws high-po bodies in fixed widths only (0.35, 0.69, 1.41, 2.85 and 5.73 um)
set resistors {
    degenp  5.73  4.42   xgm_clampp  xgm_mid
    cbres   1.41  12.68  vss         xgm_cbfoot
    degenn  5.73  4.42   xgm_clampn  xgm_mid
}

# square mim capacitors: side, top plate, bottom plate, the band beside which they sit and on which side
set capacitors {
    bypassp  100   xgm_drainp    gatep           input    left
    bypassn  100   xgm_drainn    gaten           input    right
    cbcap    20    xgm_cascbias  vss             sinks    left
    holdp    19.8  srcp          vss             cascode  left
    holdn    19.8  srcn          vss             cascode  right
    millerp  3.87  outp          xcmfb_loadgate  loads    left
    millern  3.87  outn          xcmfb_loadgate  loads    right
}

# spines in the side channels, innermost first
# a net on no spine is joined across bands by a strap inside the core, or stays inside its band
set left_spines  {srcp xgm_mirrorp xgm_clampp xgm_drainp gatep xgm_cascbias xgm_cbfoot vdd vss}
set right_spines {srcn xgm_mirrorn xgm_clampn xgm_drainn gaten vdd vss}
set ports {vdd vss inp inn lop lon outp outn ctap vcm ibp ibn}

# the power-down line runs the height of the core, from the headers to the holds
lappend right_spines enoff
lappend ports enoff

# the cmfb's power-down line stays inside the loads band
lappend ports enon

# tracks of the outputs lie next to their rows, to keep their columns short
set near_nets {outp outn}

# wiring pitches in um
set track_width 0.4
set track_pitch 0.8
set slot_clearance 0.6
set spine_width 0.4
set spine_pitch 1.0
set unit_gap 1.2
set band_gap 1.5
set resistor_gap 2.0

# fingers longer than this are out of the latch-up reach of the tap lines along the row edges
set tap_reach 26.0

set out build/layout
file mkdir $out

foreach {name model width length fingers drain gate source} $devices {
    set device($name) [list $model $width $length $fingers $drain $gate $source]
}

# geometry procedures, all in um on the 5 nm grid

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
        far [expr {$up > 0 ? $dy1 - $gate_y : $gate_y - $dy0}] \
        near [expr {$up > 0 ? $dy0 - $gate_y : $gate_y - $dy1}]]
    return $cellcache($key)
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0um 0um parent [um $x] [um $y]
}

# a row of finger units; each token is {device fingers}, and a {gap} token keeps the next unit apart
# returns the units with their columns, the row's width and the middles of its gaps, all relative to the first column
proc plan_row {tokens up} {
    global device unit_gap
    set units {}
    set gaps {}
    set x 0.0
    set previous {}
    set apart 0
    foreach token $tokens {
        lassign $token name count
        if {$name eq "gap"} {
            set apart 1
            continue
        }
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
            if {!$apart && $same && $heads_clear && [lindex $nets 0] eq $last_net} {
                set abut 1
            } else {
                lappend gaps [expr {$x + ($unit_gap + 0.29) / 2.0}]
                set x [expr {$x + $unit_gap + 0.29}]
            }
        }
        set apart 0
        set columns {}
        for {set k 0} {$k <= $count} {incr k} {
            lappend columns [expr {$x + $k * $pitch}]
        }
        lappend units [dict create name $name gate $gate drain $drain diode [expr {$gate eq $drain && $drain ne $source}] \
            count $count geometry $geometry \
            columns $columns nets $nets abut $abut length $length]
        set x [lindex $columns end]
        set previous [list $model $width $length [lindex $nets end] $gate]
    }
    return [list $units $x $gaps]
}

# spine of a net on one side, or none
proc spine_x {net side} {
    global spine
    if {[info exists spine($side,$net)]} {return $spine($side,$net)}
    return ""
}

# a horizontal wire reaching out to the net's spines and strap
proc reach {net x0 x1} {
    global strap
    set targets {}
    foreach side {left right} {
        set x [spine_x $net $side]
        if {$x ne ""} {lappend targets $x}
    }
    if {[info exists strap($net)]} {lappend targets $strap($net)}
    foreach x $targets {
        set x0 [expr {min($x0, $x - 0.3)}]
        set x1 [expr {max($x1, $x + 0.3)}]
    }
    return [list $x0 $x1]
}

# the p and n halves of a differential net (outp and outn), which take one slot where they can
proc partner {net} {
    if {[regexp {^(.*)p$} $net -> stem]} {return ${stem}n}
    if {[regexp {^(.*)n$} $net -> stem]} {return ${stem}p}
    return ""
}

# first-fit slots for horizontal wires, {net x0 x1} each, the nets kept near their row first
proc slots {wires} {
    global slot_clearance near_nets
    set taken {}
    set result [dict create]
    set near {}
    set rest {}
    foreach wire [lsort -real -index 1 $wires] {
        set span([lindex $wire 0]) [lrange $wire 1 2]
        if {[lsearch $near_nets [lindex $wire 0]] >= 0} {lappend near $wire} else {lappend rest $wire}
    }
    foreach wire [concat $near $rest] {
        set net [lindex $wire 0]
        if {[dict exists $result $net]} continue
        set group [list $net]
        set other [partner $net]
        if {$other ne "" && [info exists span($other)]} {
            lassign $span($net) x0 x1
            lassign $span($other) y0 y1
            if {$x0 > $y1 + $slot_clearance || $x1 < $y0 - $slot_clearance} {lappend group $other}
        }
        set slot 0
        while {1} {
            set free 1
            foreach member $group {
                lassign $span($member) x0 x1
                foreach used $taken {
                    lassign $used other_slot other_x0 other_x1
                    if {$other_slot == $slot && $x0 < $other_x1 + $slot_clearance && $x1 > $other_x0 - $slot_clearance} {set free 0}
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

# record a track so that the spines and straps can drop a via on it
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

# nmos rows sit on p taps, pmos rows on n taps
proc row_kind {plan} {
    global device
    return [expr {[string match p* [lindex $device([dict get [lindex $plan 0 0] name]) 0]] ? "n" : "p"}]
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
    global track_pitch tap_reach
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
        set bar_x0 [expr {$first_gate - 0.13}]
        set bar_x1 [expr {$last_gate + 0.13}]

        # a diode's drain columns drop onto its own gate bar
        if {[dict get $unit diode]} {
            foreach column $columns net [dict get $unit nets] {
                if {$net ne [dict get $unit drain]} continue
                set x [expr {$x0 + $column}]
                rect m1 [expr {$x - 0.115}] $y_gate [expr {$x + 0.115}] [expr {$y_gate + $up * ([dict get $geometry near] + 0.3)}]
                set bar_x0 [expr {min($bar_x0, $x - 0.115)}]
                set bar_x1 [expr {max($bar_x1, $x + 0.115)}]
            }
        }
        rect m1 $bar_x0 [expr {$y_gate - 0.13}] $bar_x1 [expr {$y_gate + 0.13}]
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

    # tap lines along both edges of the row, joined by posts at its ends to the band's tap strip
    # deep rows also get a tap column in every gap between their units
    set kind [row_kind $plan]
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
    if {$far > $tap_reach} {
        foreach gap [lindex $plan 2] {
            tap_column $kind [expr {$x0 + $gap}] [expr {min($outer, $inner)}] [expr {max($outer, $inner)}]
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

# a tap column from one tap line to the other, its contacts kept clear of theirs
proc tap_column {kind x y0 y1} {
    rect ${kind}sd [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
    rect ${kind}sc [expr {$x - 0.085}] [expr {$y0 + 0.45}] [expr {$x + 0.085}] [expr {$y1 - 0.45}]
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

# depth of a row's gate tracks under its gate contacts
proc gate_depth {plan x0} {
    global track_pitch
    lassign [row_points $plan $x0] column_points gate_points
    return [expr {0.9 + [slot_count $gate_points] * $track_pitch}]
}

# tap strip under a band, joined to the supply spines on metal1
proc tap_strip {kind net x0 x1 y} {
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

proc centered {plan} {
    return [expr {-[lindex $plan 1] / 2.0}]
}

# a row placed so that the first column of one unit lies on the axis
proc on_axis {plan name} {
    foreach unit [lindex $plan 0] {
        if {[dict get $unit name] eq $name} {return [expr {-[lindex [dict get $unit columns] 0]}]}
    }
    error "no unit $name in the row"
}

# middle of a unit's columns in a row placed at x0
proc unit_x {plan x0 name} {
    foreach unit [lindex $plan 0] {
        if {[dict get $unit name] eq $name} {
            set columns [dict get $unit columns]
            return [expr {$x0 + ([lindex $columns 0] + [lindex $columns end]) / 2.0}]
        }
    }
    error "no unit $name in the row"
}

# a band of one row on its tap strip, the row facing up (gate tracks under it) or down (column tracks under it)
# returns the row's gate line and the band's top
proc band {row y up} {
    global plans placed half track_pitch
    set plan [dict get $plans $row]
    set x0 [dict get $placed $row]
    set kind [row_kind $plan]
    set lift [expr {$kind eq "n" ? 0.1 : 0.0}]
    set base [expr {$y + 0.5 + $lift}]
    tap_strip $kind [expr {$kind eq "n" ? "vdd" : "vss"}] -$half $half $base
    lassign [row_points $plan $x0] column_points gate_points
    if {$up > 0} {
        set y_gate [expr {$y + 1.6 + $lift + [gate_depth $plan $x0]}]
        set top [draw_row $plan $x0 $y_gate 1 $base]
        set well_top [expr {$y_gate + [row_far $plan] + 1.2}]
    } else {
        set y_gate [expr {$y + 2.3 + $lift + [row_far $plan] + [slot_count $column_points] * $track_pitch}]
        draw_row $plan $x0 $y_gate -1 $base
        set top [expr {$y_gate + [gate_depth $plan $x0]}]
        set well_top [expr {$y_gate + 1.3}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {-$half - 0.2}] $y [expr {$half + 0.2}] $well_top
    }
    return [list $y_gate $top]
}

# two rows facing each other across gate tracks that both use, the lower one facing down
proc facing_band {lower upper shared y} {
    global plans placed half track_pitch
    set bottom [dict get $plans $lower]
    set top [dict get $plans $upper]
    tap_strip p vss -$half $half [expr {$y + 0.5}]
    lassign [row_points $bottom [dict get $placed $lower]] column_points gate_points
    set y_bottom_gate [expr {$y + 2.3 + [row_far $bottom] + [slot_count $column_points] * $track_pitch}]
    set shared_y [dict create]
    set k 0
    foreach net $shared {
        dict set shared_y $net [expr {$y_bottom_gate + 1.2 + $k * $track_pitch}]
        incr k
    }
    set y_top_gate [expr {$y_bottom_gate + 2.4 + ($k - 1) * $track_pitch}]
    set x0 [expr {min([dict get $placed $upper], [dict get $placed $lower]) - 0.5}]
    dict for {net track_y} $shared_y {
        lassign [reach $net $x0 [expr {-$x0}]] wx0 wx1
        track $net $wx0 $wx1 $track_y
    }
    draw_row $bottom [dict get $placed $lower] $y_bottom_gate -1 [expr {$y + 0.5}] $shared_y
    set top_y [draw_row $top [dict get $placed $upper] $y_top_gate 1 [expr {$y + 0.5}] $shared_y]
    return [list $y_bottom_gate $y_top_gate $top_y]
}

# interleavings

# common centroid of equal devices in units of count fingers: abcd dcba ...
# units, if given, is the number of units of each device to take
proc centroid {names count {units 0}} {
    global device
    if {$units == 0} {set units [expr {[lindex $device([lindex $names 0]) 3] / $count}]}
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
# the sink and mirror array is a 2 x 36 common centroid, the upper row the mirror image of the lower
set sink_half [centroid {sinkp sinkn mirrorp mirrorn} 2 9]
set sources [centroid {sourcep sourcen} 2]
set rows [dict create \
    sources [concat {{pdiode 1} {sourcedummy 1}} [lrange $sources 0 7] {gap} [lrange $sources 8 end] {{sourcedummy 1} {cbsource 1}}] \
    input [concat [repeat shiftp 2] {{inputdummy 1}} [centroid {inputp inputn} 2] {{inputdummy 1}} [repeat shiftn 2]] \
    sinks_lower [concat {{sinkdummy 1}} $sink_half {{sinkdummy 1}}] \
    sinks_upper [concat {{sinkdummy 1}} [lreverse $sink_half] {{sinkdummy 1}}] \
    cascode [concat [repeat cascodep 2] {{cbreplica 2}} [repeat cascoden 2]] \
    quad_bottom {{switchdummy 1} {switchnp 4} {switchnn 4} {switchdummy 1}} \
    quad_top {{switchdummy 1} {switchpp 4} {switchpn 4} {switchdummy 1}} \
    loads [concat {{sensediode 1} {push 1}} [repeat loadp 2] [repeat loadn 2] {{loaddiode 1} {offload 1} {referencediode 1}}] \
    cmfb {{shiftsinkp 9} {replicap 2} {sense 2} {tail 3} {ndiode 1} {tail 3} {reference 2} {replican 2} {shiftsinkn 9}}]
set facing_down {sinks_lower quad_bottom loads cmfb}

# power-down headers at the ends of the sources row, the holds at the ends of the cmfb row
dict set rows sources [concat {{headerp 4}} [dict get $rows sources] {{headern 4}}]
dict set rows cmfb [concat {{offcascode 1} {offdrainp 1} {offgatep 1}} [dict get $rows cmfb] {{offgaten 1} {offdrainn 1}}]

load awaiq_branch_tiles
box values 0 0 0 0

set plans [dict create]
set placed [dict create]
dict for {row tokens} $rows {
    set up [expr {[lsearch $facing_down $row] >= 0 ? -1 : 1}]
    set plan [plan_row $tokens $up]
    dict set plans $row $plan
    dict set placed $row [centered $plan]
}

# the loads sit on the axis between their halves, so the output routes are mirror images
dict set placed loads [on_axis [dict get $plans loads] loadn]

# side channels from the widest row
set half 0.0
dict for {row plan} $plans {
    set x0 [dict get $placed $row]
    set half [expr {max($half, -$x0 + 1.0, $x0 + [lindex $plan 1] + 1.0)}]
}
set resistor_width [expr {([llength $resistors] / 5 - 1) * $resistor_gap}]
foreach {name width length low high} $resistors {
    set resistor_width [expr {$resistor_width + $width}]
}
set half [expr {max($half, $resistor_width / 2.0 + 1.0)}]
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
set channel [expr {$half + 1.5 + max([llength $left_spines], [llength $right_spines]) * $spine_pitch}]

# straps inside the core: outputs from the quad to the loads, the cmfb nodes from the loads to their nmos
set cmfb_x [dict get $placed cmfb]
set strap(outp) [unit_x [dict get $plans quad_top] [dict get $placed quad_top] switchpp]
set strap(outn) [unit_x [dict get $plans quad_top] [dict get $placed quad_top] switchpn]
set strap(xcmfb_loadgate) 0.0
set strap(xcmfb_sensedrain) [unit_x [dict get $plans cmfb] $cmfb_x sense]
set strap(xcmfb_referencedrain) [unit_x [dict get $plans cmfb] $cmfb_x reference]

# follower supplies from their headers up to the input row
set strap(xgm_supplyp) [unit_x [dict get $plans sources] [dict get $placed sources] headerp]
set strap(xgm_supplyn) [unit_x [dict get $plans sources] [dict get $placed sources] headern]

# bands, bottom to top, each with its extent for the capacitors beside it
set y 0.0
lassign [band sources $y 1] gate_line y_top
dict set band_extent sources [list $y $y_top $gate_line 1]
set y [expr {$y_top + $band_gap}]

lassign [band input $y 1] gate_line y_top
dict set band_extent input [list [lindex [dict get $band_extent sources] 0] $y_top $gate_line 1]
set y [expr {$y_top + $band_gap}]

# degeneration halves about the middle, the cascode bias resistor between them
set resistor_cells {}
set points_up {}
set points_down {}
set x [expr {-$resistor_width / 2.0}]
set head 0.0
foreach {name width length low high} $resistors {
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    set cell [magic::gencell_makecell $generator l $length nx 1 guard 0]
    lassign [extent $cell m1] mx0 my0 mx1 my1
    set center [expr {$x + $width / 2.0}]
    lappend resistor_cells $cell $center $my0 $my1 $low $high
    lappend points_down $low $center
    lappend points_up $high $center
    set head [expr {max($head, -$my0, $my1)}]
    set x [expr {$x + $width + $resistor_gap}]
}
set low_wires [net_spans $points_down]
set low_slot [slots $low_wires]
set high_wires [net_spans $points_up]
set high_slot [slots $high_wires]
set low_count [llength [lsort -unique [dict values $low_slot]]]
set high_count [llength [lsort -unique [dict values $high_slot]]]
set y_body [expr {$y + 0.7 + $low_count * $track_pitch + $head + 0.6}]
foreach wire $low_wires {
    lassign $wire net wx0 wx1
    track $net $wx0 $wx1 [expr {$y + 0.7 + [dict get $low_slot $net] * $track_pitch}]
}
foreach wire $high_wires {
    lassign $wire net wx0 wx1
    track $net $wx0 $wx1 [expr {$y_body + $head + 1.0 + [dict get $high_slot $net] * $track_pitch}]
}
foreach {cell x bottom top low high} $resistor_cells {
    place $cell $x $y_body
    set low_y [expr {$y + 0.7 + [dict get $low_slot $low] * $track_pitch}]
    set high_y [expr {$y_body + $head + 1.0 + [dict get $high_slot $high] * $track_pitch}]
    rect m1 [expr {$x - 0.13}] $low_y [expr {$x + 0.13}] [expr {$y_body + $bottom + 0.3}]
    via 1 $x $low_y
    rect m1 [expr {$x - 0.13}] [expr {$y_body + $top - 0.3}] [expr {$x + 0.13}] $high_y
    via 1 $x $high_y
}
set y [expr {$y_body + $head + 1.0 + $high_count * $track_pitch + $band_gap}]

# sink and mirror array
set y_foot $y
lassign [facing_band sinks_lower sinks_upper {gatep vss gaten} $y] lower_gate upper_gate y_top
dict set band_extent sinks [list $y_foot $y_top $upper_gate 1]
set y [expr {$y_top + $band_gap}]

lassign [band cascode $y 1] gate_line y_top
dict set band_extent cascode [list $y $y_top $gate_line 1]
set y [expr {$y_top + $band_gap}]

# quad: two rows facing the lo tracks, mirror images of each other
lassign [facing_band quad_bottom quad_top {lon vss lop} $y] lower_gate upper_gate y_top
dict set band_extent quad [list $y $y_top $upper_gate 1]
set y [expr {$y_top + $band_gap + 0.5}]

# loads in their own n-well, then the cmfb nmos
lassign [band loads $y -1] gate_line y_top
dict set band_extent loads [list $y $y_top $gate_line -1]
set y [expr {$y_top + $band_gap + 0.5}]

lassign [band cmfb $y -1] gate_line y_top
dict set band_extent cmfb [list $y $y_top $gate_line -1]

# mim capacitors
# outside the channels beside their band, bottom plates facing the spines, stacked where they meet
# the miller capacitors sit inside the core beside the loads and reach the straps
set cap_top [dict create left -1e9 right -1e9]
foreach {name size top_net bottom_net beside side} $capacitors {
    set sign [expr {$side eq "left" ? -1 : 1}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    lassign [extent $cell m3] bx0 by0 bx1 by1
    lassign [extent $cell via3] vx0 vy0 vx1 vy1
    lassign [dict get $band_extent $beside] band_y0 band_y1 band_gate band_up
    set inside [expr {[spine_x $top_net $side] eq ""}]

    if {$inside} {
        set plan [dict get $plans $beside]
        set x0 [dict get $placed $beside]
        set edge [expr {$sign < 0 ? $x0 - 0.8 : $x0 + [lindex $plan 1] + 0.8}]
        set cx [expr {$edge + $sign * (1.5 + $bx1)}]
        set cy [expr {$band_gate + $band_up * [row_far $plan] / 2.0}]
    } else {
        set cx [expr {$sign * ($channel + 3.0 + $bx1)}]
        set cy [expr {max(($band_y0 + $band_y1) / 2.0, [dict get $cap_top $side] + 3.0 + $by1)}]
        dict set cap_top $side [expr {$cy + $by1}]
    }
    place $cell $cx $cy [expr {$side eq "left" ? 0 : "h"}]

    # bottom plate strip straight across to its spine or strap
    set strip_x [expr {$cx - $sign * ($vx0 + $vx1) / 2.0}]
    set target [expr {$inside ? $strap($bottom_net) : [spine_x $bottom_net $side]}]
    rect m4 $strip_x [expr {$cy - 0.2}] $target [expr {$cy + 0.2}]
    via 3 $target $cy
    if {$inside} {lappend strap_plates($bottom_net) $cy} else {lappend plates($side,$bottom_net) $cy}

    # top plate round the far side of the strip: over the capacitor outside, under it inside
    set turn [expr {$inside ? $cy - $by1 - 1.0 : $cy + $by1 + 1.0}]
    rect m4 [expr {$cx - 0.2}] $cy [expr {$cx + 0.2}] [expr {$turn + ($inside ? -0.2 : 0.2)}]
    set target [expr {$inside ? $strap($top_net) : [spine_x $top_net $side]}]
    rect m4 $cx [expr {$turn - 0.2}] $target [expr {$turn + 0.2}]
    via 3 $target $turn
    if {$inside} {lappend strap_plates($top_net) $turn} else {lappend plates($side,$top_net) $turn}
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

# straps, with a via on every track of their net
foreach {net x} [array get strap] {
    set ys $tracks($net)
    if {[info exists strap_plates($net)]} {lappend ys {*}$strap_plates($net)}
    set ys [lsort -real $ys]
    rect m3 [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $spine_width / 2}] [expr {[lindex $ys end] + 0.3}]
    foreach y $tracks($net) {
        via 2 $x $y
    }
}

# flat copy for the gds, the extraction and the checks
flatten awaiq_branch
load awaiq_branch
select top cell

# labels: ports and other nets under the schematic's names, on a spine or a track
foreach net [lsort [array names tracks]] {
    set port [expr {[lsearch $ports $net] >= 0}]
    set side [expr {[spine_x $net left] ne "" ? "left" : ([spine_x $net right] ne "" ? "right" : "")}]
    if {$side ne ""} {
        set ys [lsort -real $tracks($net)]
        label_net $net m3 $spine($side,$net) [lindex $ys end] $port
    } else {
        lassign [lindex $spans($net) 0] x y
        label_net $net m2 $x $y $port
    }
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
