# koulock ring oscillator in Magic (sky130A), so far the delay cell: make layout

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist [file join $root build netlist delay_cell.spice]
set out [file join $root build layout]
# a sizing study draws another netlist into its own folder
if {[info exists ::env(DELAY_CELL_NETLIST)]} { set netlist [file normalize $::env(DELAY_CELL_NETLIST)] }
if {[info exists ::env(LAYOUT_FOLDER)]} { set out [file normalize $::env(LAYOUT_FOLDER)] }
file mkdir $out
cd $out
snap internal

# Internal units are 5 nm
proc u {microns} { return [expr {int(round($microns * 200.0))}] }

proc fail {message} {
    puts stderr "ring_oscillator.tcl: $message"
    exit 1
}

# Schematic devices
# Sizes come from the netlist and never from this script, so a resized device is drawn at its new size.
proc read_devices {path} {
    if {![file readable $path]} { fail "missing netlist $path; run make netlist" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$} \
                $line -> name drain gate source bulk model params]} { continue }
        set values [dict create]
        foreach key {W L m} {
            if {![regexp "(?:^|\\s)${key}=(\[0-9.eE+-\]+)(?:\\s|$)" $params -> value]} {
                fail "device $name has no $key"
            }
            dict set values $key $value
        }
        dict set devices [string toupper $name] [dict create drain $drain gate $gate source $source \
            bulk $bulk model $model w [dict get $values W] l [dict get $values L] m [dict get $values m]]
    }
    return $devices
}

set devices [read_devices $netlist]
set pair {MINP MINN}
set loads_plus {MS2P MS1P MS0P MFP MDP}
set loads_minus {MDN MFN MS0N MS1N MS2N}
foreach name [concat $pair MTAIL $loads_plus $loads_minus] {
    if {![dict exists $devices $name]} { fail "schematic has no $name" }
}
foreach name [concat $loads_plus $loads_minus] {
    if {[dict get $devices $name model] ne "sky130_fd_pr__pfet_01v8_lvt"} { fail "$name is not a pfet_01v8_lvt" }
}
foreach name [concat $pair MTAIL] {
    if {[dict get $devices $name model] ne "sky130_fd_pr__nfet_01v8_lvt"} { fail "$name is not an nfet_01v8_lvt" }
}
if {[dict get $devices MINP w] != [dict get $devices MINN w] || [dict get $devices MINP l] != [dict get $devices MINN l]
        || [dict get $devices MINP m] != [dict get $devices MINN m]} {
    fail "MINP and MINN differ, so the pair can't be interleaved"
}

# Fingers: a unit is one generator cell with nf fingers of width w, repeated count times
proc fingers {total widest} {
    return [expr {max(1, int(ceil($total / $widest - 1e-9)))}]
}

proc finger_width {total count} {
    # 10 nm grid keeps every finger centred on the 5 nm grid
    return [expr {round(double($total) / $count * 100.0) / 100.0}]
}

set pair_w [expr {[dict get $devices MINP w] * [dict get $devices MINP m]}]
set pair_units [expr {max(1, int(ceil($pair_w / 20.0 - 1e-9)))}]
set pair_finger [finger_width $pair_w [expr {2 * $pair_units}]]
set tail_w [expr {[dict get $devices MTAIL w] * [dict get $devices MTAIL m]}]
set tail_fingers [fingers $tail_w 10.0]
if {$tail_fingers % 2} { incr tail_fingers }
set tail_finger [finger_width $tail_w $tail_fingers]

# Generator cells

load scratch -force
box values 0 0 0 0
set generated [dict create]

proc generate {key device w l nf top bottom} {
    global generated
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    set instance "generate_[dict size $generated]"
    magic::gencell sky130::$device $instance w $w l $l nf $nf m 1 guard 0 full_metal 1 \
        topc $top botc $bottom viasrc 100 viadrn 100 viagate 100
    set definition [instance list celldef $instance]
    dict set generated $key $definition
    return $definition
}

set pair_cell [generate pair sky130_fd_pr__nfet_01v8_lvt $pair_finger [dict get $devices MINP l] 2 1 0]
set tail_cell [generate tail sky130_fd_pr__nfet_01v8_lvt $tail_finger [dict get $devices MTAIL l] $tail_fingers 1 0]
foreach name [concat $loads_plus $loads_minus] {
    set w [dict get $devices $name w]
    set nf [fingers $w 4.0]
    set width [finger_width $w $nf]
    set l [dict get $devices $name l]
    dict set devices $name cell [generate "load_${width}_${l}_${nf}" sky130_fd_pr__pfet_01v8_lvt $width $l $nf 0 1]
    dict set devices $name fingers $nf
}
writeall force

# Geometry of a generator cell from its file: diffusion, contact stripes and gate contacts
proc read_cell {definition} {
    set handle [open "$definition.mag"]
    set text [read $handle]
    close $handle
    set layer ""
    set shapes [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
        }
    }
    set diffusion {}
    foreach layer {ndiff pdiff} { if {[dict exists $shapes $layer]} { set diffusion [concat $diffusion [dict get $shapes $layer]] } }
    set stripes {}
    foreach layer {ndiffc pdiffc} { if {[dict exists $shapes $layer]} { set stripes [concat $stripes [dict get $shapes $layer]] } }
    if {![llength $diffusion] || ![llength $stripes] || ![dict exists $shapes polycont]} {
        fail "generator cell $definition lacks diffusion, contacts or gate contacts"
    }
    set outline {}
    dict for {layer rects} $shapes {
        if {$layer in {checkpaint nwell}} { continue }
        set outline [concat $outline $rects]
    }
    set geometry [dict create diffusion [bounds $diffusion] outline [bounds $outline] gates [bounds [dict get $shapes polycont]]]
    set centres {}
    foreach rect $stripes { lappend centres [expr {([lindex $rect 0] + [lindex $rect 2]) / 2}] }
    dict set geometry stripes [lsort -integer -unique $centres]
    set pads {}
    foreach rect [dict get $shapes polycont] { lappend pads [expr {([lindex $rect 0] + [lindex $rect 2]) / 2}] }
    dict set geometry pads [lsort -integer -unique $pads]
    return $geometry
}

proc bounds {rects} {
    set x0 [lindex $rects 0 0]; set y0 [lindex $rects 0 1]; set x1 [lindex $rects 0 2]; set y1 [lindex $rects 0 3]
    foreach rect $rects {
        set x0 [expr {min($x0, [lindex $rect 0])}]
        set y0 [expr {min($y0, [lindex $rect 1])}]
        set x1 [expr {max($x1, [lindex $rect 2])}]
        set y1 [expr {max($y1, [lindex $rect 3])}]
    }
    return [list $x0 $y0 $x1 $y1]
}

set geometry [dict create]
dict for {key definition} $generated { dict set geometry $definition [read_cell $definition] }

# Drawing

load delay_cell -force
set units {}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# metal 1 past the via along the stripe or strap (via.5a)
proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect metal3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}

# A unit: its cell placed with its diffusion's lower left corner at (x, bottom of the row), the net
# of each stripe (even stripes source, odd drain) and of its gate, and its gate side.
proc place {definition x row_centre nets gate_net side} {
    global geometry units
    set shape [dict get $geometry $definition]
    lassign [dict get $shape diffusion] dx0 dy0 dx1 dy1
    set origin_x [expr {$x - $dx0}]
    set origin_y [expr {$row_centre - ($dy0 + $dy1) / 2}]
    box values $origin_x $origin_y $origin_x $origin_y
    getcell $definition child 0 0 parent $origin_x $origin_y
    set stripes {}
    set index 0
    foreach centre [dict get $shape stripes] {
        lappend stripes [list [expr {$origin_x + $centre}] [lindex $nets [expr {$index % 2}]]]
        incr index
    }
    lassign [dict get $shape gates] gx0 gy0 gx1 gy1
    set pads {}
    foreach centre [dict get $shape pads] { lappend pads [expr {$origin_x + $centre}] }
    set unit [dict create stripes $stripes gate $gate_net side $side pads $pads \
        bar [list [expr {$origin_x + $gx0 - 12}] [expr {$origin_y + $gy0 - 6}] [expr {$origin_x + $gx1 + 12}] [expr {$origin_y + $gy1 + 6}]] \
        diffusion [list [expr {$origin_x + $dx0}] [expr {$origin_y + $dy0}] [expr {$origin_x + $dx1}] [expr {$origin_y + $dy1}]]]
    lappend units $unit
    set outline [dict get $shape outline]
    return [expr {$origin_x + [lindex $outline 2]}]
}

proc width_of {definition} {
    global geometry
    lassign [dict get $geometry $definition outline] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc diffusion_of {definition} {
    global geometry
    lassign [dict get $geometry $definition diffusion] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc offset_of {definition} {
    # outline's left edge to the diffusion's left edge
    global geometry
    return [expr {[lindex [dict get $geometry $definition diffusion] 0] - [lindex [dict get $geometry $definition outline] 0]}]
}

set gap [u 0.5]

# One row of units, centred on x = 0; each entry is {definition nets gate side}
proc row {entries row_centre} {
    global gap
    set total [expr {-$gap}]
    foreach entry $entries { incr total [expr {[width_of [lindex $entry 0]] + $gap}] }
    set x [expr {-$total / 2}]
    set first [llength $::units]
    foreach entry $entries {
        lassign $entry definition nets gate side
        set right [place $definition [expr {$x + [offset_of $definition]}] $row_centre $nets $gate $side]
        set x [expr {$right + $gap}]
    }
    return [lrange $::units $first end]
}

# Rows: y of each row's centre, from the tail upwards
set tail_height [lindex [diffusion_of $tail_cell] 1]
set pair_height [lindex [diffusion_of $pair_cell] 1]
set load_height 0
foreach name [concat $loads_plus $loads_minus] {
    set load_height [expr {max($load_height, [lindex [diffusion_of [dict get $devices $name cell]] 1])}]
}
set pitch [u 0.6]

# tail
set tail_y 0
set tail_units [row [list [list $tail_cell [list [dict get $devices MTAIL source] [dict get $devices MTAIL drain]] \
    [dict get $devices MTAIL gate] top]] $tail_y]

# pair, ABBA per four units, a dummy at each end
set tail_net [dict get $devices MINP source]
# Dummies have every terminal on the ground, so LVS drops them as shorted devices.
set dummy_gate [dict get $devices MTAIL source]
set plus_entry [list $pair_cell [list $tail_net [dict get $devices MINP drain]] [dict get $devices MINP gate] top]
set minus_entry [list $pair_cell [list $tail_net [dict get $devices MINN drain]] [dict get $devices MINN gate] top]
set dummy_entry [list $pair_cell [list $dummy_gate $dummy_gate] $dummy_gate top]
set entries [list $dummy_entry]
for {set k 0} {$k < 2 * $pair_units} {incr k} {
    lappend entries [expr {($k % 4 == 0 || $k % 4 == 3) ? $plus_entry : $minus_entry}]
}
lappend entries $dummy_entry
# the vbn track between the rows, then the pair
set tail_bar_top [expr {$tail_y + $tail_height / 2 + [u 0.6]}]
set vbn_y [expr {$tail_bar_top + [u 0.6]}]
set pair_y [expr {$vbn_y + [u 1.0] + $pair_height / 2}]
set pair_units_drawn [row $entries $pair_y]

# loads, the outn side mirrored
proc load_entries {names} {
    global devices
    set entries {}
    foreach name $names {
        set device [dict get $devices $name]
        for {set k 0} {$k < [dict get $device m]} {incr k} {
            lappend entries [list [dict get $device cell] [list [dict get $device source] [dict get $device drain]] \
                [dict get $device gate] bottom]
        }
    }
    return $entries
}
set load_list [concat [load_entries $loads_plus] [load_entries $loads_minus]]

# Track groups above the pair: the pair's gates, then the loads' gates
set pair_gate_nets [lsort -unique [list [dict get $devices MINP gate] [dict get $devices MINN gate] $dummy_gate]]
set load_gate_nets {}
foreach entry $load_list { lappend load_gate_nets [lindex $entry 2] }
set load_gate_nets [lsort -unique $load_gate_nets]

set nmos_ring_top [expr {$pair_y + $pair_height / 2 + [u 1.6]}]
set pair_gate_base [expr {$nmos_ring_top + [u 1.2]}]
# loads' gate levels: diode gates share one level, split at the centre
set load_levels [llength $load_gate_nets]
if {[dict get $devices MDP gate] eq [dict get $devices MDP drain] && [dict get $devices MDN gate] eq [dict get $devices MDN drain]} {
    incr load_levels -1
}
set load_gate_base [expr {$pair_gate_base + [llength $pair_gate_nets] * $pitch}]
set nwell_ring_bottom [expr {$load_gate_base + $load_levels * $pitch + [u 0.6]}]
set load_y [expr {$nwell_ring_bottom + [u 1.6] + $load_height / 2}]
set load_units [row $load_list $load_y]

# Tracks: each net's connection points in each group, then levels packed without overlap
proc track_group {group points base step direction} {
    # points: {net x} pairs; returns {net level x0 x1} with nets of disjoint spans sharing a level
    set spans [dict create]
    foreach point $points {
        lassign $point net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set levels {}
    set placed {}
    foreach net [lsort [dict keys $spans]] {
        lassign [dict get $spans $net] x0 x1
        set level 0
        while {1} {
            set clash 0
            foreach other $placed {
                lassign $other onet olevel ox0 ox1
                if {$olevel == $level && !($x1 + 200 < $ox0 || $ox1 + 200 < $x0)} { set clash 1 }
            }
            if {!$clash} { break }
            incr level
        }
        lappend placed [list $net $level $x0 $x1]
    }
    set result {}
    foreach entry $placed {
        lassign $entry net level x0 x1
        lappend result [list $group $net [expr {$base + $direction * $level * $step}] $x0 $x1]
    }
    return $result
}

proc stripe_points {unit_list} {
    set points {}
    foreach unit $unit_list {
        foreach stripe [dict get $unit stripes] { lappend points [list [lindex $stripe 1] [lindex $stripe 0]] }
    }
    return $points
}

# Gate straps: one at a single pad, the bar's middle for two fingers, three along a long bar
proc strap_points {unit_list} {
    set points {}
    foreach unit $unit_list {
        set pads [dict get $unit pads]
        set count [llength $pads]
        if {$count == 1} {
            set xs $pads
        } elseif {$count <= 3} {
            set xs [list [expr {([lindex $pads 0] + [lindex $pads end]) / 2}]]
        } else {
            set xs [list [lindex $pads 0] [lindex $pads [expr {$count / 2}]] [lindex $pads end]]
        }
        foreach x $xs { lappend points [list [dict get $unit gate] $x] }
    }
    return $points
}

# Connection points of each track group: stripes in the rows, gate straps between them
set points [dict create \
    tail_row [stripe_points $tail_units] pair_row [stripe_points $pair_units_drawn] load_row [stripe_points $load_units] \
    tail_gate [strap_points $tail_units] pair_gate [strap_points $pair_units_drawn] load_gate [strap_points $load_units]]

# Guard rings, on centrelines around each device group
proc extent {unit_list} {
    set rects {}
    foreach unit $unit_list { lappend rects [dict get $unit diffusion] [dict get $unit bar] }
    return [bounds $rects]
}
lassign [extent [concat $tail_units $pair_units_drawn]] nx0 ny0 nx1 ny1
set nmos_ring [list [expr {$nx0 - [u 1.2]}] [expr {$ny0 - [u 1.2]}] [expr {$nx1 + [u 1.2]}] $nmos_ring_top]
lassign [extent $load_units] px0 py0 px1 py1
set nwell_ring [list [expr {$px0 - [u 1.2]}] $nwell_ring_bottom [expr {$px1 + [u 1.2]}] [expr {$py1 + [u 1.2]}]]
if {$ny1 + [u 0.6] > $nmos_ring_top} { fail "pair gates reach the p-tap ring" }
if {$py0 - [u 0.6] < $nwell_ring_bottom} { fail "load gates reach the n-tap ring" }

box values {*}$nmos_ring
sky130::subconn_guard_draw
box values {*}$nwell_ring
sky130::nwell_draw

# Columns: nets in more than one group meet on metal 3 outside both rings
set ring_left [expr {min([lindex $nmos_ring 0], [lindex $nwell_ring 0]) - [u 1.5]}]
set ring_right [expr {max([lindex $nmos_ring 2], [lindex $nwell_ring 2]) + [u 1.5]}]
set groups_of [dict create]
dict for {group list} $points {
    foreach point $list { dict lappend groups_of [lindex $point 0] $group }
}
set columns [dict create]
set left_next $ring_left
set right_next $ring_right
set plus_net [dict get $devices MDP drain]
foreach net [lsort [dict keys $groups_of]] {
    if {[llength [lsort -unique [dict get $groups_of $net]]] < 2} { continue }
    # The outp side's loads lie left of the centre, so its column stands on the left
    if {$net eq $plus_net} {
        dict set columns $net $left_next
        incr left_next [expr {-[u 1.0]}]
    } else {
        dict set columns $net $right_next
        incr right_next [u 1.0]
    }
}

# Ring taps on the supply tracks where they cross each ring's sides
set ground [dict get $devices MTAIL source]
set supply [dict get $devices MDP source]
set tap_sides [dict create tail_row [list $ground [lindex $nmos_ring 0] [lindex $nmos_ring 2]] \
    load_row [list $supply [lindex $nwell_ring 0] [lindex $nwell_ring 2]]]

# Spans: connection points, the net's column and its ring taps
proc span_points {group} {
    global points columns tap_sides
    set list [dict get $points $group]
    foreach net [lsort -unique [lmap point $list {lindex $point 0}]] {
        if {[dict exists $columns $net]} { lappend list [list $net [dict get $columns $net]] }
        if {[dict exists $tap_sides $group] && [lindex [dict get $tap_sides $group] 0] eq $net} {
            lappend list [list $net [lindex [dict get $tap_sides $group] 1]] [list $net [lindex [dict get $tap_sides $group] 2]]
        }
    }
    return $list
}

# In-row levels spread across the narrowest finger
proc inrow {group centre unit_list} {
    set list [span_points $group]
    set height [lindex [dict get [lindex $unit_list 0] diffusion] 3]
    foreach unit $unit_list {
        lassign [dict get $unit diffusion] x0 y0 x1 y1
        set height [expr {min($height, $y1 - $y0)}]
    }
    set levels 1
    foreach track [track_group $group $list 0 1 1] { set levels [expr {max($levels, [lindex $track 2] + 1)}] }
    set step [expr {$levels > 1 ? min([u 2.0], max([u 0.5], ($height - [u 0.6]) / ($levels - 1))) : 0}]
    if {$levels > 1 && ($levels - 1) * $step + [u 0.26] > $height} {
        fail "$group: $levels tracks don't fit a finger of [expr {$height / 200.0}] um"
    }
    set base [expr {$centre - ($levels - 1) * $step / 2}]
    return [track_group $group $list $base $step 1]
}

set load_top_level [expr {$load_gate_base + ($load_levels - 1) * $pitch}]
set load_gate_tracks [track_group load_gate [span_points load_gate] $load_top_level $pitch -1]
foreach track $load_gate_tracks {
    if {[lindex $track 2] < $load_gate_base} { fail "load gates need more than $load_levels levels" }
}
set all_tracks [concat [inrow tail_row $tail_y $tail_units] [inrow pair_row $pair_y $pair_units_drawn] \
    [inrow load_row $load_y $load_units] [track_group tail_gate [span_points tail_gate] $vbn_y $pitch 1] \
    [track_group pair_gate [span_points pair_gate] $pair_gate_base $pitch 1] $load_gate_tracks]

set taps {}
foreach track $all_tracks {
    lassign $track group net y
    if {[dict exists $tap_sides $group] && [lindex [dict get $tap_sides $group] 0] eq $net} {
        lassign [dict get $tap_sides $group] name left right
        lappend taps [list $net $y $left 1] [list $net $y $right -1]
    }
}
if {[llength $taps] != 4} { fail "no single $ground track in the tail row or $supply track in the loads" }

# Metal 2 tracks
set drawn_tracks {}
foreach track $all_tracks {
    lassign $track group net y x0 x1
    rect metal2 [expr {$x0 - [u 0.3]}] [expr {$y - 32}] [expr {$x1 + [u 0.3]}] [expr {$y + 32}]
    lappend drawn_tracks $track
}

proc track_of {group net x} {
    foreach track $::drawn_tracks {
        lassign $track tgroup tnet y x0 x1
        if {$tgroup eq $group && $tnet eq $net && $x >= $x0 && $x <= $x1} { return $y }
    }
    fail "no $net track in $group at $x"
}

# Stripes to in-row tracks
foreach group {tail_row pair_row load_row} {
    foreach point [dict get $points $group] {
        lassign $point net x
        via1 $x [track_of $group $net $x]
    }
}

# Gate bars and straps to gate tracks
proc straps {unit_list group} {
    foreach unit $unit_list {
        lassign [dict get $unit bar] bx0 by0 bx1 by1
        rect metal1 $bx0 $by0 $bx1 $by1
    }
    foreach point [strap_points $unit_list] {
        lassign $point net x
        set unit_bar {}
        foreach unit $unit_list {
            lassign [dict get $unit bar] bx0 by0 bx1 by1
            if {$x >= $bx0 && $x <= $bx1} { set unit_bar [dict get $unit bar] }
        }
        lassign $unit_bar bx0 by0 bx1 by1
        set y [track_of $group $net $x]
        rect metal1 [expr {$x - 26}] [expr {$y > $by1 ? $by0 : $by1}] [expr {$x + 26}] [expr {$y > $by1 ? $y + 26 : $y - 26}]
        via1 $x $y
    }
}
straps $tail_units tail_gate
straps $pair_units_drawn pair_gate
straps $load_units load_gate

# Columns
dict for {net x} $columns {
    set ys {}
    foreach track $drawn_tracks {
        lassign $track group tnet y
        if {$tnet eq $net} { lappend ys $y }
    }
    set ys [lsort -integer $ys]
    rect metal3 [expr {$x - 38}] [expr {[lindex $ys 0] - 60}] [expr {$x + 38}] [expr {[lindex $ys end] + 60}]
    foreach y $ys { via2 $x $y }
}

# Taps: li stub from the ring inwards, li to metal 1 beside the track, then metal 2
foreach tap $taps {
    lassign $tap net y x direction
    set cx [expr {$x + $direction * [u 0.45]}]
    set cy [expr {$y - [u 0.35]}]
    rect locali $x [expr {$cy - 17}] [expr {$cx + $direction * 17}] [expr {$cy + 17}]
    rect mcon [expr {$cx - 17}] [expr {$cy - 17}] [expr {$cx + 17}] [expr {$cy + 17}]
    rect metal1 [expr {$cx - 26}] [expr {$cy - 29}] [expr {$cx + 26}] [expr {$y + 26}]
    via1 $cx $y
}

# Ports on metal, in the schematic's order
set ports {inp inn outp outn vbn vbpb sel0 sel1 sel2 vdd vss}
set index 1
foreach port $ports {
    set done 0
    foreach track $drawn_tracks {
        lassign $track group net y x0 x1
        if {$net ne $port || $done} { continue }
        box values [expr {$x0 - 40}] [expr {$y - 20}] [expr {$x0}] [expr {$y + 20}]
        label $port c metal2
        port make $index
        set done 1
    }
    if {!$done} { fail "port $port has no track" }
    incr index
}

select top cell
cellname delete scratch
save delay_cell
writeall force
gds write delay_cell
file delete scratch.mag
puts "delay_cell: [llength $units] units, tracks [llength $drawn_tracks], columns [dict size $columns]"
quit -noprompt
