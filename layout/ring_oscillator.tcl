# koulock ring oscillator in Magic (sky130A): the delay cell, the replica bias and the ring. make layout

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist [file join $root build netlist delay_cell.spice]
set bias_netlist [file join $root build netlist replica_bias.spice]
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

# REPLICA

# Replica bias: devices in rows by kind, each row's terminals on metal 2 stubs down into the channel
# below it, where every net has a metal 3 track. Nets in more than one channel, and every port, meet on
# metal 2 columns beside the rows.

# Every element of a netlist, with its nets, model and sizes
proc read_elements {path} {
    if {![file readable $path]} { fail "missing netlist $path; run make netlist" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set elements [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} { continue }
        set tokens [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $tokens 0]]
        # wire estimates, not devices
        if {[string match CW_* $name]} { continue }
        if {[string index $name 0] ne "X"} { fail "element $name of $path is no kit device" }
        set index [lsearch -regexp $tokens {^sky130_fd_pr__}]
        if {$index < 3} { fail "element $name has no kit model" }
        set params [dict create]
        foreach token [lrange $tokens [expr {$index + 1}] end] {
            if {[regexp {^([A-Za-z]+)=([0-9.eE+-]+)$} $token -> key value]} { dict set params $key $value }
        }
        foreach key {W L m} {
            if {![dict exists $params $key]} { fail "element $name has no $key" }
        }
        dict set elements [string range $name 1 end] [dict create nets [lrange $tokens 1 [expr {$index - 1}]] \
            model [string range [lindex $tokens $index] 14 end] w [dict get $params W] l [dict get $params L] \
            m [dict get $params m]]
    }
    return $elements
}

set bias [read_elements $bias_netlist]
set bias_ports {vctl band0 band1 band2 ibias vbn vbpb sel0 sel1 sel2 vdd vss}

# Rows from the bottom, each kind wrapped at the row width. One kind a row keeps one well and one
# implant under each ring, and devices that must match stand side by side.
# nmos: quarter cell's tail and pair beside the amplifier's mirror, the tuned mirrors as a pair, band switches last
# pmos: quarter cell's loads beside the amplifier pair, the limiter with its filter, band switches last
# res: the extra-high ones together, apart from the high ones (separate implants)
# cap: the filters' MIM plates, then the band switches' decoupling
set bias_plan {
    nmos {MRTAIL MREP MAM1 MAM2 MTM1 MTM2 MND MNFIX MCFN MINV0N MTN0 MINV1N MTN1 MINV2N MTN2}
    pmos {MDR MFR MS0R MS1R MS2R MA1 MA2 MAT MTUNE MBIAS MRD MPF MLIM MINV0P MTP0 MOFF0 MINV1P MTP1 MOFF1
          MINV2P MTP2 MOFF2}
    res {RF RFN RL1 RL2 RND RNF RDEG RTM1 RTM2 RZERO}
    cap {CF CVLOW CSEL0 CSEL1 CSEL2}
}
set bias_width [u 100]

set kinds [dict create nfet_01v8 nmos nfet_01v8_lvt nmos pfet_01v8 pmos pfet_01v8_lvt pmos \
    res_high_po res res_xhigh_po res cap_mim_m3_1 cap]
set planned {}
dict for {kind names} $bias_plan {
    foreach name $names {
        if {![dict exists $bias $name]} { fail "replica_bias has no $name" }
        set model [dict get $bias $name model]
        if {![dict exists $kinds $model] || [dict get $kinds $model] ne $kind} { fail "$name is a $model, not $kind" }
        lappend planned $name
    }
}
foreach name [dict keys $bias] {
    if {$name ni $planned} { fail "replica_bias device $name has no place in the plan" }
}

load scratch -force
box values 0 0 0 0

# MOS units: fingers of at most 10 um (nfet) or 4 um (pfet), at most 12 fingers a unit
proc mos_units {name} {
    global bias
    set device [dict get $bias $name]
    set w [dict get $device w]
    set m [dict get $device m]
    set widest [expr {[string match n* [dict get $device model]] ? 10.0 : 4.0}]
    set per_copy [fingers $w $widest]
    set width [finger_width $w $per_copy]
    set total [expr {$per_copy * $m}]
    # the 10 nm finger grid draws a 0.645 um finger at 0.65 um, inside the match's 1 %
    if {abs($width * $total - $w * $m) > 0.008 * $w * $m} { fail "$name can't be drawn within 0.8 % of its width" }
    set count [expr {int(ceil($total / 12.0))}]
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        set nf [expr {$total / $count + ($k < $total % $count ? 1 : 0)}]
        set cell [generate "bias_[dict get $device model]_${width}_[dict get $device l]_$nf" \
            sky130_fd_pr__[dict get $device model] $width [dict get $device l] $nf 0 1]
        lappend units $cell
    }
    return $units
}

# Poly resistors at the kit's widths, in straight segments of at most 12.5 um joined on metal 1.
# An even count of segments puts both ends at the bottom.
set kit_widths {0.35 0.69 1.41 2.85 5.73}
proc resistor_segments {name} {
    global bias kit_widths
    set device [dict get $bias $name]
    set w [dict get $device w]
    # a width between the kit's is drawn as parallel copies of one kit width, the fewest that hit it
    set kit 0
    foreach width $kit_widths {
        set copies [expr {max(1, int(round($w / $width)))}]
        if {abs($copies * $width - $w) <= 0.001 * $w && ($kit == 0 || $copies < $parallel)} {
            set kit $width
            set parallel $copies
        }
    }
    if {$kit == 0} { fail "$name is $w um wide, no kit width or whole multiple of one" }
    if {$parallel > 1} { puts "replica_bias: $name drawn as $parallel parallel copies $kit um wide" }
    set l [dict get $device l]
    set count [expr {int(ceil($l / 12.5 - 1e-9))}]
    if {$count > 1 && $count % 2} { incr count }
    # double: the netlist's whole numbers divide as integers in Tcl
    set length [expr {round(double($l) / $count * 100.0) / 100.0}]
    set variant [string map {. p} [format %.2f $kit]]
    set key "bias_[dict get $device model]_${variant}_$length"
    if {![dict exists $::generated $key]} {
        # one cell for equal parameters, since the generator won't place a second copy
        set instance "generate_[dict size $::generated]"
        magic::gencell sky130::sky130_fd_pr__[dict get $device model]_$variant $instance w $kit l $length m 1 nx 1 \
            guard 0 full_metal 1
        dict set ::generated $key [instance list celldef $instance]
    }
    return [lrepeat $parallel [list [dict get $::generated $key] $count]]
}

# MIM capacitors as an array of equal units, at most 30 um a side
proc capacitor_cell {name} {
    global bias
    set device [dict get $bias $name]
    set w [dict get $device w]
    set l [dict get $device l]
    set count [expr {max(int(ceil($w / 30.0 - 1e-9)), int(ceil($l / 30.0 - 1e-9)))}]
    set key "bias_cap_[expr {double($w) / $count}]_[expr {double($l) / $count}]_$count"
    if {![dict exists $::generated $key]} {
        set instance "generate_[dict size $::generated]"
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w [expr {double($w) / $count}] l [expr {double($l) / $count}] \
            nx $count ny $count
        dict set ::generated $key [instance list celldef $instance]
    }
    return [dict get $::generated $key]
}

set bias_cells [dict create]
foreach name $planned {
    switch [dict get $kinds [dict get $bias $name model]] {
        nmos - pmos { dict set bias_cells $name [mos_units $name] }
        res { dict set bias_cells $name [resistor_segments $name] }
        cap { dict set bias_cells $name [capacitor_cell $name] }
    }
}
writeall force

# Layers of a generated cell as {layer {rects}}
proc read_layers {definition} {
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
    return $shapes
}

proc outline_of {shapes} {
    set rects {}
    dict for {layer list} $shapes {
        if {$layer in {checkpaint nwell}} { continue }
        set rects [concat $rects $list]
    }
    return [bounds $rects]
}

# Units of a row in x from 0: each a dict of its cell, origin, points {net x y} relative to the row's
# inner bottom, and the metal to draw with it
set unit_gap [u 1.0]

proc plan_mos {name cell x} {
    global bias geometry unit_gap
    if {![dict exists $geometry $cell]} { dict set geometry $cell [read_cell $cell] }
    set shape [dict get $geometry $cell]
    lassign [dict get $shape outline] ox0 oy0 ox1 oy1
    lassign [dict get $shape gates] gx0 gy0 gx1 gy1
    set device [dict get $bias $name]
    lassign [dict get $device nets] drain gate source
    set origin_x [expr {$x - $ox0}]
    set bar_y [expr {($gy0 + $gy1) / 2}]
    set bottom [expr {min($oy0, $bar_y - 32)}]
    set origin_y [expr {-$bottom}]
    lassign [dict get $shape diffusion] dx0 dy0 dx1 dy1
    set points {}
    set index 0
    foreach centre [dict get $shape stripes] {
        lappend points [list [expr {$index % 2 ? $drain : $source}] [expr {$origin_x + $centre}] \
            [expr {$origin_y + $dy0 + 32}]]
        incr index
    }
    set gate_x [expr {$origin_x + [lindex [dict get $shape stripes] end] + [u 0.6]}]
    lappend points [list $gate [expr {$gate_x}] [expr {$origin_y + $bar_y}]]
    set metal [list [list metal1 [expr {$origin_x + $gx0 - 12}] [expr {$origin_y + $gy0 - 6}] [expr {$gate_x + 26}] \
        [expr {$origin_y + $gy1 + 6}]]]
    return [dict create cell $cell x $origin_x y $origin_y points $points metal $metal \
        top [expr {$origin_y + $oy1}] right [expr {$gate_x + 26}] diffusion [list [expr {$origin_x + $ox0}] \
        [expr {$origin_y + $oy0}] [expr {$origin_x + $ox1}] [expr {$origin_y + $oy1}]]]
}

proc plan_resistor {name cell count x} {
    global bias
    set shapes [read_layers $cell]
    lassign [outline_of $shapes] ox0 oy0 ox1 oy1
    set contacts [lsort -index 1 -integer [dict get $shapes xpolycontact]]
    set bottom_y [expr {([lindex $contacts 0 1] + [lindex $contacts 0 3]) / 2}]
    set top_y [expr {([lindex $contacts end 1] + [lindex $contacts end 3]) / 2}]
    lassign [dict get $bias $name nets] first second
    set origin_y [expr {-$oy0}]
    set metal {}
    set points {}
    if {$count == 1} {
        # top end on a metal 1 jog to the left, so both stubs run down side by side
        set jog_x [expr {$x + 26}]
        set origin_x [expr {$jog_x + [u 0.5] - $ox0}]
        lappend metal [list metal1 [expr {$jog_x - 26}] [expr {$origin_y + $top_y - 32}] [expr {$origin_x + 25}] \
            [expr {$origin_y + $top_y + 32}]]
        lappend points [list $first $origin_x [expr {$origin_y + $bottom_y}]] \
            [list $second $jog_x [expr {$origin_y + $top_y}]]
        set instances [list $origin_x]
        set right [expr {$origin_x + $ox1}]
    } else {
        set pitch [expr {$ox1 - $ox0 + [u 1.0]}]
        set instances {}
        for {set k 0} {$k < $count} {incr k} { lappend instances [expr {$x - $ox0 + $k * $pitch}] }
        # joints: top, bottom, top ... so the two ends lie at the bottom
        for {set k 0} {$k < $count - 1} {incr k} {
            set y [expr {$origin_y + ($k % 2 ? $bottom_y : $top_y)}]
            lappend metal [list metal1 [expr {[lindex $instances $k] - 25}] [expr {$y - 40}] \
                [expr {[lindex $instances [expr {$k + 1}]] + 25}] [expr {$y + 40}]]
        }
        lappend points [list $first [lindex $instances 0] [expr {$origin_y + $bottom_y}]] \
            [list $second [lindex $instances end] [expr {$origin_y + $bottom_y}]]
        set right [expr {[lindex $instances end] + $ox1}]
    }
    return [dict create cell $cell instances $instances y $origin_y points $points metal $metal \
        top [expr {$origin_y + $oy1}] right $right]
}

# A capacitor's plates reach down on metal 4 strips: the top plate's from its lowest contact, the
# bottom plate's from its lowest via 3, both past the cell's bottom edge
proc plan_capacitor {name cell x} {
    global bias
    set shapes [read_layers $cell]
    lassign [outline_of $shapes] ox0 oy0 ox1 oy1
    # every unit of the lowest row, since the generator joins an array's units only by columns
    set strips {}
    set lowest [lindex [bounds [dict get $shapes mimcapcontact]] 1]
    foreach contact [dict get $shapes mimcapcontact] {
        if {[lindex $contact 1] != $lowest} { continue }
        set centre [expr {([lindex $contact 0] + [lindex $contact 2]) / 2}]
        lappend strips top [list [expr {$centre - 52}] [lindex $contact 1] [expr {$centre + 52}]]
    }
    set lowest [lindex [bounds [dict get $shapes via3]] 1]
    foreach via [dict get $shapes via3] {
        if {[lindex $via 1] != $lowest} { continue }
        lappend strips bottom [list [expr {[lindex $via 0] - 16}] [lindex $via 1] [expr {[lindex $via 2] + 16}]]
    }
    set floor $oy0
    set nets [dict create top [lindex [dict get $bias $name nets] 0] bottom [lindex [dict get $bias $name nets] 1]]
    set stack_y [u 0.6]
    # capm.11: 1.34 um from the bottom plate to other metal 3
    set origin_y [expr {$stack_y + [u 2.0] - $floor}]
    set origin_x [expr {$x - $ox0}]
    set points {}
    set metal {}
    foreach {plate strip} $strips {
        set net [dict get $nets $plate]
        set sx [expr {$origin_x + ([lindex $strip 0] + [lindex $strip 2]) / 2}]
        lappend points [list $net $sx $stack_y stack]
        lappend metal [list metal4 [expr {$origin_x + [lindex $strip 0]}] [expr {$stack_y - 34}] \
            [expr {$origin_x + [lindex $strip 2]}] [expr {$origin_y + [lindex $strip 1] + 16}]]
    }
    return [dict create cell $cell x $origin_x y $origin_y points $points metal $metal \
        top [expr {$origin_y + $oy1}] right [expr {$origin_x + $ox1}]]
}

# Rows: units planned in x, wrapped at the row width
set bias_rows {}
dict for {kind names} $bias_plan {
    set row {}
    set x 0
    foreach name $names {
        set entries {}
        switch $kind {
            nmos - pmos { foreach cell [dict get $bias_cells $name] { lappend entries [list mos $cell] } }
            res { foreach copy [dict get $bias_cells $name] { lappend entries [concat resistor $copy] } }
            cap { lappend entries [list capacitor [dict get $bias_cells $name]] }
        }
        foreach entry $entries {
            set attempt 0
            while {1} {
                switch [lindex $entry 0] {
                    mos { set unit [plan_mos $name [lindex $entry 1] $x] }
                    resistor { set unit [plan_resistor $name [lindex $entry 1] [lindex $entry 2] $x] }
                    capacitor { set unit [plan_capacitor $name [lindex $entry 1] $x] }
                }
                if {[dict get $unit right] <= $bias_width || ![llength $row] || $attempt} { break }
                lappend bias_rows [list $kind $row]
                set row {}
                set x 0
                incr attempt
            }
            dict set unit name $name
            dict set unit kind [lindex $entry 0]
            lappend row $unit
            # capm.11: 1.34 um from a MIM to other metal 3
            set x [expr {[dict get $unit right] + ($kind eq "cap" ? [u 2.0] : $unit_gap)}]
        }
    }
    lappend bias_rows [list $kind $row]
}

# Extents: rows span x from 0 to the widest row; rings 1.2 um around each transistor row's units
set bias_right 0
foreach row $bias_rows {
    foreach unit [lindex $row 1] { set bias_right [expr {max($bias_right, [dict get $unit right])}] }
}
set ring_margin [u 1.2]
set ring_x0 [expr {-$ring_margin}]
set ring_x1 [expr {$bias_right + $ring_margin}]

# Points of each row: its units' terminals and, on a transistor row, two taps on the ring's bottom side
set ground [lindex $bias_ports end]
set supply [lindex $bias_ports end-1]
set row_points {}
foreach row $bias_rows {
    lassign $row kind unit_list
    set list {}
    foreach unit $unit_list {
        foreach point [dict get $unit points] { lappend list [lrange $point 0 1] }
    }
    if {$kind in {nmos pmos}} {
        set net [expr {$kind eq "nmos" ? $ground : $supply}]
        lappend list [list $net [expr {$ring_x0 + [u 0.5]}]] [list $net [expr {$ring_x1 - [u 0.5]}]]
    }
    lappend row_points $list
}

# Columns: the ports, and nets with points in more than one channel
set channels_of [dict create]
set mean_x [dict create]
set index 0
foreach list $row_points {
    foreach point $list {
        lassign $point net x
        dict lappend channels_of $net $index
        dict lappend mean_x $net $x
    }
    incr index
}
foreach port $bias_ports {
    if {![dict exists $channels_of $port]} { fail "replica_bias port $port reaches no device" }
}
dict for {net list} $channels_of {
    if {[llength $list] < 2 && $net ni $bias_ports} { fail "replica_bias net $net has one terminal" }
}
# Ports for the delay cells face them on the right, the others on the left
set right_ports {vbn vbpb sel0 sel1 sel2 vdd vss}
set bias_columns [dict create]
set left_next [expr {$ring_x0 - [u 1.5]}]
set right_next [expr {$ring_x1 + [u 1.5]}]
foreach net [lsort [dict keys $channels_of]] {
    set port [expr {$net in $bias_ports}]
    if {!$port && [llength [lsort -unique [dict get $channels_of $net]]] < 2} { continue }
    set xs [dict get $mean_x $net]
    set centre [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    if {$net in $right_ports || (!$port && $centre > $bias_right / 2)} {
        dict set bias_columns $net $right_next
        incr right_next [u 1.0]
    } else {
        dict set bias_columns $net $left_next
        incr left_next [expr {-[u 1.0]}]
    }
}

# Channels and rows from the bottom up
set track_pitch [u 0.7]
set y 0
set bias_tracks {}
set row_bottoms {}
set row_rings {}
set index 0
foreach row $bias_rows list $row_points {
    lassign $row kind unit_list
    set spans $list
    foreach net [lsort -unique [lmap point $list {lindex $point 0}]] {
        if {[dict exists $bias_columns $net]} { lappend spans [list $net [dict get $bias_columns $net]] }
    }
    set levels 0
    foreach track [track_group channel$index $spans 0 1 1] { set levels [expr {max($levels, [lindex $track 2] + 1)}] }
    set base [expr {$y + [u 0.5]}]
    set bias_tracks [concat $bias_tracks [track_group channel$index $spans $base $track_pitch 1]]
    set floor [expr {$base + ($levels - 1) * $track_pitch + [u 0.8]}]
    set top 0
    foreach unit $unit_list { set top [expr {max($top, [dict get $unit top])}] }
    if {$kind in {nmos pmos}} {
        set ring_y0 [expr {$floor + [u 0.7]}]
        set bottom [expr {$ring_y0 + $ring_margin}]
        set ring_y1 [expr {$bottom + $top + $ring_margin}]
        lappend row_rings [list $kind $ring_x0 $ring_y0 $ring_x1 $ring_y1]
        set y [expr {$ring_y1 + [u 1.0]}]
    } else {
        set bottom [expr {$floor + [u 0.2]}]
        lappend row_rings {}
        set y [expr {$bottom + $top + [u 0.8]}]
    }
    lappend row_bottoms $bottom
    incr index
}
set bias_top $y

proc bias_track {group net x} {
    foreach track $::bias_tracks {
        lassign $track tgroup tnet y x0 x1
        if {$tgroup eq $group && $tnet eq $net && $x >= $x0 && $x <= $x1} { return $y }
    }
    fail "replica_bias: no $net track in $group at $x"
}

# Drawing

load replica_bias -force

proc stub {x from to} {
    rect metal2 [expr {$x - 26}] [expr {min($from, $to) - 38}] [expr {$x + 26}] [expr {max($from, $to) + 32}]
}

set index 0
foreach row $bias_rows bottom $row_bottoms ring $row_rings {
    lassign $row kind unit_list
    foreach unit $unit_list {
        set uy [expr {$bottom + [dict get $unit y]}]
        if {[dict get $unit kind] eq "resistor"} {
            foreach ux [dict get $unit instances] {
                box values $ux $uy $ux $uy
                getcell [dict get $unit cell] child 0 0 parent $ux $uy
            }
        } else {
            set ux [dict get $unit x]
            box values $ux $uy $ux $uy
            getcell [dict get $unit cell] child 0 0 parent $ux $uy
        }
        foreach shape [dict get $unit metal] {
            lassign $shape layer x0 y0 x1 y1
            rect $layer $x0 [expr {$bottom + $y0}] $x1 [expr {$bottom + $y1}]
        }
        foreach point [dict get $unit points] {
            lassign $point net x py stack
            set py [expr {$bottom + $py}]
            set ty [bias_track channel$index $net $x]
            if {$stack eq "stack"} {
                # metal 4 to metal 2, the MIM's plate strip above
                rect via3 [expr {$x - 32}] [expr {$py - 32}] [expr {$x + 32}] [expr {$py + 32}]
                # met3.6: 0.24 um2 at least
                rect metal3 [expr {$x - 38}] [expr {$py - 66}] [expr {$x + 38}] [expr {$py + 66}]
                via2 $x $py
            } else {
                via1 $x $py
            }
            stub $x $ty $py
            via2 $x $ty
        }
    }
    if {[llength $ring]} {
        lassign $ring kind x0 y0 x1 y1
        box values $x0 $y0 $x1 $y1
        if {$kind eq "nmos"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
        set net [expr {$kind eq "nmos" ? $ground : $supply}]
        foreach x [list [expr {$x0 + [u 0.5]}] [expr {$x1 - [u 0.5]}]] {
            # tap: mcon on the ring's li, via 1 below the ring
            set vy [expr {$y0 - [u 0.5]}]
            rect mcon [expr {$x - 17}] [expr {$y0 - 17}] [expr {$x + 17}] [expr {$y0 + 17}]
            rect metal1 [expr {$x - 26}] [expr {$vy - 32}] [expr {$x + 26}] [expr {$y0 + 29}]
            via1 $x $vy
            set ty [bias_track channel$index $net $x]
            stub $x $ty $vy
            via2 $x $ty
        }
    }
    incr index
}

# Tracks, then the columns with a via at each of their net's tracks
foreach track $bias_tracks {
    lassign $track group net y x0 x1
    rect metal3 [expr {$x0 - [u 0.3]}] [expr {$y - 33}] [expr {$x1 + [u 0.3]}] [expr {$y + 33}]
}
dict for {net x} $bias_columns {
    set ys {}
    foreach track $bias_tracks {
        lassign $track group tnet y x0 x1
        if {$tnet eq $net && $x >= $x0 && $x <= $x1} { lappend ys $y; via2 $x $y }
    }
    set ys [lsort -integer $ys]
    # ports run the full height, for the ring level to join anywhere
    if {$net in $bias_ports} { set ys [concat 0 $ys $bias_top] }
    rect metal2 [expr {$x - 30}] [expr {[lindex $ys 0] - 40}] [expr {$x + 30}] [expr {[lindex $ys end] + 40}]
}

# Ports on their columns' top ends, in the schematic's order
set index 1
foreach port $bias_ports {
    set x [dict get $bias_columns $port]
    box values [expr {$x - 30}] [expr {$bias_top}] [expr {$x + 30}] [expr {$bias_top + 40}]
    label $port c metal2
    port make $index
    incr index
}

select top cell
cellname delete scratch
save replica_bias
writeall force
gds write replica_bias
file delete scratch.mag
set unit_count 0
foreach row $bias_rows { incr unit_count [llength [lindex $row 1]] }
puts "replica_bias: [llength $bias_rows] rows, $unit_count units, tracks [llength $bias_tracks],\
 columns [dict size $bias_columns], [expr {($right_next - $left_next) / 200.0}] x [expr {$bias_top / 200.0}] um"

# RING
# Ring level: three delay cells in a row right of the replica bias, joined on metal 4 lines with
# metal 3 legs down to the cells' metal 2 tracks. Every cell has its legs at the same places, so the
# three stages see the same wiring. The row sits beside the replica's delay-cell ports, so the bias
# lines run straight along it.

proc bbox_of {cell} {
    load $cell
    select top cell
    set b [box values]
    select clear
    return $b
}
set delay_box [bbox_of delay_cell]
set bias_box [bbox_of replica_bias]

# Slots for legs on a 0.8 um grid inside both rings of the cell
set slot_pitch [u 0.8]
set slot_x0 [expr {max([lindex $nmos_ring 0], [lindex $nwell_ring 0]) + [u 1.0]}]
set slot_x1 [expr {min([lindex $nmos_ring 2], [lindex $nwell_ring 2]) - [u 1.0]}]
set slots {}
for {set x $slot_x0} {$x <= $slot_x1} {incr x $slot_pitch} { lappend slots $x }

proc cell_track {group net} {
    foreach track $::drawn_tracks {
        lassign $track tgroup tnet y x0 x1
        if {$tgroup eq $group && $tnet eq $net} { return [list $y $x0 $x1] }
    }
    fail "delay cell has no $net track in $group"
}

# A free slot on a net's track, or two side by side on two nets' tracks
set taken {}
# (every slot on every track of the list when both is set)
proc free_slots {pairs {both 0}} {
    global slots taken
    for {set k 0} {$k + [llength $pairs] <= [llength $slots]} {incr k} {
        set fit 1
        set picked {}
        foreach pair $pairs {
            set x [lindex $slots [expr {$k + [llength $picked]}]]
            foreach other [expr {$both ? $pairs : [list $pair]}] {
                lassign [cell_track {*}$other] y x0 x1
                if {$x in $taken || $x < $x0 || $x > $x1} { set fit 0 }
            }
            lappend picked $x
        }
        if {$fit} {
            set taken [concat $taken $picked]
            return $picked
        }
    }
    fail "no slot for $pairs"
}

# Pins of the cell and their groups
set leg_groups [dict create inp pair_gate inn pair_gate outp pair_row outn pair_row vbn tail_gate \
    vbpb load_gate sel0 load_gate sel1 load_gate sel2 load_gate vdd load_row vss tail_row]
# the pins of each side side by side, so both sides' lines are equally long
lassign [free_slots {{pair_gate inp} {pair_gate inn}}] slot_inp slot_inn
# stage 3 swaps its outputs' slots, so each output track must hold both
lassign [free_slots {{pair_row outp} {pair_row outn}} 1] slot_outp slot_outn
set leg_slots [dict create inp $slot_inp inn $slot_inn outp $slot_outp outn $slot_outn]
foreach pin {vbn vbpb sel0 sel1 sel2 vdd vss} {
    dict set leg_slots $pin [free_slots [list [list [dict get $leg_groups $pin] $pin]]]
}

# Placement: the replica bias at the origin, its delay-cell ports facing the row
set cell_gap [u 3.0]
set delay_width [expr {[lindex $delay_box 2] - [lindex $delay_box 0]}]
set first_x [expr {[lindex $bias_box 2] + $cell_gap - [lindex $delay_box 0]}]
set delay_y [expr {[lindex $bias_box 1] - [lindex $delay_box 1]}]
set stage_x {}
for {set k 0} {$k < 3} {incr k} { lappend stage_x [expr {$first_x + $k * ($delay_width + $cell_gap)}] }

# Connections of each stage's pins at the ring level, from spice/ring_oscillator.spice
set stage_pins {
    {outp outn stage1p stage1n}
    {stage1p stage1n stage2p stage2n}
    {stage2p stage2n outn outp}
}
# stage 3 taps its outputs on each other's slot, so the crossed return runs as straight as the forward nets
set legs {}
foreach x $stage_x nets $stage_pins index {0 1 2} {
    foreach pin {inp inn outp outn} net $nets {
        set slot [dict get $leg_slots $pin]
        if {$index == 2 && $pin eq "outp"} { set slot $slot_outn }
        if {$index == 2 && $pin eq "outn"} { set slot $slot_outp }
        lassign [cell_track [dict get $leg_groups $pin] $pin] y
        lappend legs [list $net [expr {$x + $slot}] [expr {$delay_y + $y}]]
    }
    foreach pin {vbn vbpb sel0 sel1 sel2 vdd vss} {
        lassign [cell_track [dict get $leg_groups $pin] $pin] y
        lappend legs [list $pin [expr {$x + [dict get $leg_slots $pin]}] [expr {$delay_y + $y}]]
    }
}


# Bias lines in the band of the replica's first transistor row, where its columns carry no metal 3
set band [lindex $row_rings 0]
set bias_nets {vss vbn vbpb sel0 sel1 sel2 vdd}
set half_widths [dict create vss 100 vdd 100]
set line_y [dict create]
set y [expr {[lindex $band 2] + [u 0.6]}]
foreach net $bias_nets {
    set half [expr {[dict exists $half_widths $net] ? [dict get $half_widths $net] : 40}]
    incr y $half
    dict set line_y $net $y
    incr y [expr {$half + [u 0.4]}]
}
if {$y > [lindex $band 4] - [u 0.6]} { fail "bias lines don't fit the replica's first row" }
set signal_base [expr {$y + [u 0.6]}]

# Signal nets: each line from its first leg to its last, then lengthened to the longest net, so that
# every stage output carries the same wire load and the ring's duty and phases stay even
set signal_nets {stage1p stage1n stage2p stage2n outp outn}
set spans [dict create]
set lengths [dict create]
foreach net $signal_nets {
    set xs {}
    foreach leg $legs { if {[lindex $leg 0] eq $net} { lappend xs [lindex $leg 1] } }
    dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
# Levels: lines whose spans are disjoint share a level
proc pack {spans} {
    set placed {}
    foreach net [dict keys $spans] {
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
    return $placed
}
proc net_length {net y x0 x1} {
    set total [expr {$x1 - $x0}]
    foreach leg $::legs {
        if {[lindex $leg 0] eq $net} { incr total [expr {abs($y - [lindex $leg 2])}] }
    }
    return $total
}
# Twice: levels from the bare spans, the lengthening, then levels again with it
for {set pass 0} {$pass < 2} {incr pass} {
    set levels [pack $spans]
    set longest 0
    foreach entry $levels {
        lassign $entry net level x0 x1
        set y [expr {$signal_base + $level * [u 0.8]}]
        dict set line_y $net $y
    }
    foreach net $signal_nets {
        set xs {}
        foreach leg $legs { if {[lindex $leg 0] eq $net} { lappend xs [lindex $leg 1] } }
        set bare [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        dict set lengths $net [net_length $net [dict get $line_y $net] {*}$bare]
        set longest [expr {max($longest, [dict get $lengths $net])}]
    }
    foreach net $signal_nets {
        set xs {}
        foreach leg $legs { if {[lindex $leg 0] eq $net} { lappend xs [lindex $leg 1] } }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        # the shortfall as a stub past the last leg
        dict set spans $net [list $x0 [expr {$x1 + $longest - [dict get $lengths $net]}]]
    }
}
set signal_top [expr {$signal_base + [llength [lsort -unique [lmap entry $levels {lindex $entry 1}]]] * [u 0.8]}]

load ring_oscillator -force
box values 0 0 0 0
getcell replica_bias child 0 0 parent 0 0
foreach x $stage_x {
    box values $x $delay_y $x $delay_y
    getcell delay_cell child 0 0 parent $x $delay_y
}

# Legs: via 2 on the cell's track, metal 3 up or down to the line, via 3
foreach leg $legs {
    lassign $leg net x y
    set ly [dict get $line_y $net]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    # the pad stays inside the track's height, beside its neighbours
    rect metal2 [expr {$x - 38}] [expr {$y - 32}] [expr {$x + 38}] [expr {$y + 32}]
    # met3.6: a leg whose line lies level with its track still holds 0.24 um2
    rect metal3 [expr {$x - 38}] [expr {min($y, $ly) - 66}] [expr {$x + 38}] [expr {max($y, $ly) + 66}]
    rect via3 [expr {$x - 32}] [expr {$ly - 32}] [expr {$x + 32}] [expr {$ly + 32}]
}

# Lines
set line_spans [dict create]
foreach net $bias_nets {
    set xs [list [dict get $bias_columns $net]]
    foreach leg $legs { if {[lindex $leg 0] eq $net} { lappend xs [lindex $leg 1] } }
    dict set line_spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach net $signal_nets { dict set line_spans $net [dict get $spans $net] }
dict for {net span} $line_spans {
    lassign $span x0 x1
    set y [dict get $line_y $net]
    set half [expr {[dict exists $half_widths $net] ? [dict get $half_widths $net] : 40}]
    rect metal4 [expr {$x0 - 40}] [expr {$y - $half}] [expr {$x1 + 40}] [expr {$y + $half}]
}

# Bias lines onto the replica's columns: via 3 and via 2 in one stack
foreach net $bias_nets {
    set x [dict get $bias_columns $net]
    set y [dict get $line_y $net]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    # met3.6: 0.24 um2 at least
    rect metal3 [expr {$x - 38}] [expr {$y - 66}] [expr {$x + 38}] [expr {$y + 66}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {$x - 30}] [expr {$y - 38}] [expr {$x + 30}] [expr {$y + 38}]
}

# Guard ring round the block, tied to vss at its right side on the vss line
set outer_x0 [expr {[lindex $bias_box 0] - [u 2.0]}]
set outer_y0 [expr {min([lindex $bias_box 1], $delay_y + [lindex $delay_box 1]) - [u 2.0]}]
set outer_x1 [expr {[lindex $stage_x end] + [lindex $delay_box 2] + [u 2.0]}]
set outer_y1 [expr {max([lindex $bias_box 3], $delay_y + [lindex $delay_box 3], $signal_top) + [u 2.0]}]
box values $outer_x0 $outer_y0 $outer_x1 $outer_y1
sky130::subconn_guard_draw
set y [dict get $line_y vss]
set x $outer_x1
rect metal4 [lindex [dict get $line_spans vss] 1] [expr {$y - 100}] [expr {$x + 40}] [expr {$y + 100}]
rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
rect metal1 [expr {$x - 29}] [expr {$y - 32}] [expr {$x + 29}] [expr {$y + 32}]
rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
rect metal3 [expr {$x - 38}] [expr {$y - 66}] [expr {$x + 38}] [expr {$y + 66}]
rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]

# Ports: the replica's outer ones on metal 2 over its columns' top ends, the rest on their lines
set ring_ports {vctl band0 band1 band2 ibias outp outn vdd vss}
set index 1
foreach port $ring_ports {
    if {[dict exists $line_spans $port]} {
        set x [lindex [dict get $line_spans $port] 0]
        set y [dict get $line_y $port]
        box values [expr {$x - 40}] [expr {$y - 20}] [expr {$x}] [expr {$y + 20}]
        label $port c metal4
    } else {
        set x [dict get $bias_columns $port]
        rect metal2 [expr {$x - 30}] [expr {[lindex $bias_box 3] - 80}] [expr {$x + 30}] [lindex $bias_box 3]
        box values [expr {$x - 30}] [expr {[lindex $bias_box 3] - 40}] [expr {$x + 30}] [lindex $bias_box 3]
        label $port c metal2
    }
    port make $index
    incr index
}

save ring_oscillator
writeall force
# Magic drops the poly resistors' implants (rpm, urpm) from cells that a second GDS of one run holds
# again, so the ring's GDS comes from a run of its own
set script [open write_ring.tcl w]
puts $script "load ring_oscillator\ngds write ring_oscillator\nquit -noprompt"
close $script
exec magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] write_ring.tcl \
    > write_ring.log 2>@1
file delete write_ring.tcl
set report {}
foreach net $signal_nets { lappend report "$net [expr {$longest / 200.0}]" }
puts "ring_oscillator: [expr {($outer_x1 - $outer_x0) / 200.0}] x [expr {($outer_y1 - $outer_y0) / 200.0}] um,\
 stage nets [expr {$longest / 200.0}] um of line and legs each"
quit -noprompt
