# Tokap multiplier core layout

# Every device of the schematic is drawn by the kit's device generator, one finger a
# unit cell, in rows. Each unit brings its terminals up on metal3 risers into the
# channel of metal2 tracks above its row, one track a net, and a net that spans rows
# joins its tracks on a metal4 trunk at the left edge. The MIMs are generator arrays
# above the top channel. Mirror fingers that share a gate are interleaved, with a
# dummy finger at each end of the group.

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist [file join $root circuits tokap_cmul.spice]
if {[info exists env(TOKAP_CMUL_NETLIST)]} { set netlist $env(TOKAP_CMUL_NETLIST) }
set outdir [file join $root build layout]
if {[info exists env(TOKAP_LAYOUT_DIR)]} { set outdir $env(TOKAP_LAYOUT_DIR) }
file mkdir $outdir
cd $outdir

# Start from no cells, because load would read an old one back
foreach old [glob -nocomplain tokap_cmul*.mag] { file delete $old }

# Rules of this script, in microns
set max_finger 10.0  ;# widest finger; wider devices are split into parallel fingers
set max_cascode_finger 10.0  ;# cascodes need no matching, so fewer and wider fingers
set max_pair_finger 10.0     ;# few pair fingers keep the loads of its drains small
set rows 4
set riser_pitch 0.9  ;# metal3 risers, with room for their via pads
set track_pitch 0.8  ;# metal2 tracks
set wire 0.3

proc u {x} { return [expr {int(round($x * 200.0))}] }
proc um {n} { return [expr {$n / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# Stack a contact with pads on both layers
# Half sizes of the contact and of the lower and upper pads, x then y. The via1 pads
# are no wider than the 0.23 um stripes need, so that the two stripes of a 0.15 um
# finger keep their metal1 spacing.
set via_sizes [dict create \
    via1 {0.13 0.13 0.13 0.16 0.13 0.16} \
    via2 {0.14 0.14 0.185 0.14 0.165 0.165} \
    via3 {0.16 0.16 0.25 0.25 0.25 0.25}]

proc via {type lower upper x y} {
    global via_sizes
    set x [expr {round($x * 100.0) / 100.0}]
    set y [expr {round($y * 100.0) / 100.0}]
    lassign [dict get $via_sizes $type] cx cy lx ly ux uy
    rect $lower [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect $upper [expr {$x - $ux}] [expr {$y - $uy}] [expr {$x + $ux}] [expr {$y + $uy}]
    rect $type [expr {$x - $cx}] [expr {$y - $cy}] [expr {$x + $cx}] [expr {$y + $cy}]
}

# Read the subcircuit, joining continuation lines
proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set devices {}
    set inside 0
    foreach line $lines {
        set line [lindex [split $line "\$"] 0]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq "tokap_cmul"} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$first eq ".ends"} { set inside 0 }
        if {!$inside || [string match "\\**" $first]} continue
        if {![string match "x*" $first]} { error "$path: no layout for '$first'" }
        set params [dict create nf 1]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } elseif {$model eq ""} {
                if {[string match "sky130_fd_pr__*" $word]} {
                    set model [string range $word 14 end]
                } else {
                    lappend nodes $word
                }
            }
        }
        lappend devices [list $first $model $nodes $params]
    }
    return [list $ports $devices]
}

# Read the rectangles of one layer from a saved cell, in microns
proc layer_rects {cell layer} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set rects {}
    set current ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set current $name
        } elseif {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                               [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    return $rects
}

# Merge rectangles that overlap or touch into their bounding boxes
proc merge_rects {rects} {
    set merged $rects
    set changed 1
    while {$changed} {
        set changed 0
        set result {}
        foreach r $merged {
            set placed 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] a0 b0 a1 b1
                lassign $r x0 y0 x1 y1
                if {$x0 <= $a1 && $x1 >= $a0 && $y0 <= $b1 && $y1 >= $b0} {
                    lset result $i [list [expr {min($a0,$x0)}] [expr {min($b0,$y0)}] \
                                        [expr {max($a1,$x1)}] [expr {max($b1,$y1)}]]
                    set placed 1
                    set changed 1
                    break
                }
            }
            if {!$placed} { lappend result $r }
        }
        set merged $result
    }
    return $merged
}

proc tag {value} { return [string map {. p - m} [format %.3f $value]] }

# Draw a generator cell and return its bounding box in microns
proc draw_cell {name device parameters} {
    load $name -force
    box 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw $parameters
    select top cell
    set bbox [box values]
    save $name
    return [list [um [lindex $bbox 0]] [um [lindex $bbox 1]] [um [lindex $bbox 2]] [um [lindex $bbox 3]]]
}

# Draw one MOS finger and find its terminals
# Terminals are {name x y}: where a via1 lands on the cell's metal1.
proc mos_cell {model width length} {
    global cells
    set name "tokap_cmul_${model}_w[tag $width]_l[tag $length]"
    if {[info exists cells($name)]} { return $name }
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf 1
    dict set parameters viagr 100
    set bbox [draw_cell $name $model $parameters]

    # Sort metal1 into the two stripes, the gate pads and the ring side
    set half [expr {$width / 2.0}]
    set stripes {}
    set pads {}
    set bottoms {}
    set ring {}
    foreach r [merge_rects [layer_rects $name metal1]] {
        lassign $r x0 y0 x1 y1
        if {$y0 >= $half - 0.01} {
            lappend pads $r
        } elseif {$y1 <= -$half + 0.01} {
            lappend bottoms $r
        } elseif {$y1 - $y0 > $width + 0.5} {
            lappend ring $r
        } else {
            lappend stripes $r
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    if {[llength $stripes] != 2 || [llength $pads] != 1 || [llength $bottoms] != 1 || [llength $ring] != 1} {
        error "$name: unexpected metal1: stripes $stripes pads $pads $bottoms ring $ring"
    }
    lassign [lindex $stripes 0] s0 - s1 -
    lassign [lindex $stripes 1] d0 - d1 -
    lassign [lindex $pads 0] g0 - g1 gy1
    lassign [lindex $bottoms 0] b0 by0 b1 by1
    lassign [lindex $ring 0] r0 ry0 r1 -

    # The gate lands above its pad, so that its stub clears the drain's via pad
    set ry [expr {$ry0 + 0.2}]
    if {$ry > -0.45} { error "$name: the body stub at $ry would meet the drain pad" }
    set cells($name) [dict create bbox $bbox \
        left [list [list source [expr {($s0 + $s1) / 2.0}] 0.0]] \
        right [list [list drain [expr {($d0 + $d1) / 2.0}] 0.0] \
                    [list gate [expr {($g0 + $g1) / 2.0}] [expr {$gy1 + 0.05}]] \
                    [list body [expr {($r0 + $r1) / 2.0}] $ry]] \
        patch [list [expr {($b0 + $b1) / 2.0 - 0.15}] [expr {$by0 - 0.05}] \
                    [expr {($b0 + $b1) / 2.0 + 0.15}] $by1]]
    return $name
}

# Draw one poly resistor and find its terminals
proc res_cell {model length} {
    global cells
    set name "tokap_cmul_${model}_l[tag $length]"
    if {[info exists cells($name)]} { return $name }
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters l $length
    dict set parameters viagr 100
    set bbox [draw_cell $name $model $parameters]
    set heads {}
    set ring {}
    foreach r [merge_rects [layer_rects $name metal1]] {
        lassign $r x0 y0 x1 y1
        if {$x0 > 0.2} { lappend ring $r } else { lappend heads $r }
    }
    set heads [lsort -real -index 1 $heads]
    if {[llength $heads] != 2 || [llength $ring] != 1} {
        error "$name: unexpected metal1: heads $heads ring $ring"
    }
    lassign [lindex $heads 0] - l0 - l1
    lassign [lindex $heads 1] - h0 - h1
    lassign [lindex $ring 0] r0 ry0 r1 -
    set cells($name) [dict create bbox $bbox left {} \
        right [list [list first 0.0 [expr {($h0 + $h1) / 2.0}]] \
                    [list second 0.0 [expr {($l0 + $l1) / 2.0}]] \
                    [list body [expr {($r0 + $r1) / 2.0}] [expr {$ry0 + 0.2}]]] \
        patch {}]
    return $name
}

# Draw one MIM unit
proc mim_cell {width length} {
    global cells
    set name "tokap_cmul_mim_w[tag $width]_l[tag $length]"
    if {[info exists cells($name)]} { return $name }
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $width
    dict set parameters l $length
    set bbox [draw_cell $name cap_mim_m3_1 $parameters]
    set plate [lindex [merge_rects [layer_rects $name metal3]] 0]
    set top [lindex [merge_rects [layer_rects $name mimcapcontact]] 0]
    set cells($name) [dict create bbox $bbox plate $plate top $top]
    return $name
}

lassign [read_netlist $netlist] ports devices
if {[llength $ports] == 0} { error "$netlist: no subcircuit tokap_cmul" }

# Split the devices into fingers, grouped by model, length and gate
# A cascode groups only with the cascodes on its own source, and a bias source with
# those on its own drain, so that each sits by the branch that it serves. The input pair shares no gate, so it is named here, and its fingers are
# laid out in a common-centroid order.
set centroid {xm1 xm2}
set groups [dict create]
set order {}
set mims [dict create]
foreach device $devices {
    lassign $device name model nodes params
    switch -glob $model {
        nfet_01v8* - pfet_01v8* {
            lassign $nodes drain gate source body
            set width [magic::spice2float [dict get $params w]]
            set length [magic::spice2float [dict get $params l]]
            set widest $max_finger
            if {$gate eq "ncas" || $gate eq "pcas"} { set widest $max_cascode_finger }
            set count [expr {max([dict get $params nf], int(ceil($width / $widest - 1e-9)))}]
            set key [list $model $length $gate]
            if {$gate eq "ncas" || $gate eq "pcas"} { lappend key $source }
            if {$gate eq "nbias" || $gate eq "pbias"} { lappend key $drain }
            if {[lsearch $centroid $name] >= 0} {
                set count [expr {max([dict get $params nf], int(ceil($width / $max_pair_finger - 1e-9)))}]
                set count [expr {$count + $count % 2}]
                set key centroid
            }
            set finger [expr {round(double($width) / $count * 200.0) / 200.0}]
            if {![dict exists $groups $key]} { lappend order $key }
            dict lappend groups $key [list $name $model $finger $length $count \
                [dict create source $source drain $drain gate $gate body $body]]
        }
        res_high_po* {
            lassign $nodes first second body
            set key [list $name]
            lappend order $key
            dict set groups $key [list [list $name $model 0 [magic::spice2float [dict get $params l]] 1 \
                [dict create first $first second $second body $body]]]
        }
        cap_mim_m3_1 {
            lassign $nodes top bottom
            # The generator draws no side over 30 um, so a larger unit would not match
            foreach side {w l} {
                if {[magic::spice2float [dict get $params $side]] > 30.0} {
                    error "$name: $side over the generator's 30 um"
                }
            }
            set key [list $top $bottom [magic::spice2float [dict get $params w]] \
                         [magic::spice2float [dict get $params l]]]
            dict lappend mims $key $name
        }
        default { error "$name: no layout for model $model" }
    }
}

# Interleave the fingers of each group, evenly spread, between two dummies
set units {}
foreach key $order {
    set members [dict get $groups $key]
    set spread {}
    foreach member $members {
        lassign $member name model finger length count nets
        for {set k 0} {$k < $count} {incr k} {
            lappend spread [list [expr {($k + 0.5) / $count}] $member]
        }
    }
    set spread [lsort -real -index 0 $spread]
    if {$key eq "centroid"} {
        set half [lrange $spread 0 [expr {[llength $spread] / 2 - 1}]]
        set spread [concat $half [lreverse $half]]
    }
    set matched [expr {[llength $members] > 1}]
    if {$matched} {
        lassign [lindex $members 0] name model finger length count nets
        set body [dict get $nets body]
        set dummy [list dummy $model $finger $length 1 \
            [dict create source $body drain $body gate $body body $body]]
        lappend units $dummy
    }
    foreach item $spread { lappend units [lindex $item 1] }
    if {$matched} { lappend units $dummy }
    lappend units break
}

# Draw the unit cells and measure the rows
set widths {}
foreach unit $units {
    if {$unit eq "break"} continue
    lassign $unit name model finger length count nets
    if {[string match "res_*" $model]} {
        set cell [res_cell $model $length]
    } else {
        set cell [mos_cell $model $finger $length]
    }
    lassign [dict get $cells($cell) bbox] bx0 by0 bx1 by1
    set left [llength [dict get $cells($cell) left]]
    set right [llength [dict get $cells($cell) right]]
    lappend widths [expr {$left * $riser_pitch + ($bx1 - $bx0) + $right * $riser_pitch + 0.9}]
}

# Chain the groups so that each follows the one it shares most nets with
# The supplies and bias lines join nearly every group, so they do not count.
set group_units {}
set group_widths {}
set group_nets {}
set current {}
set width 0.0
set index 0
set quiet {vdd vss ncas pcas nbias pbias}
foreach unit $units {
    if {$unit eq "break"} {
        set nets {}
        foreach member $current {
            foreach net [dict values [lindex $member 5]] {
                if {[lsearch $quiet $net] < 0} { lappend nets $net }
            }
        }
        lappend group_units $current
        lappend group_widths $width
        lappend group_nets [lsort -unique $nets]
        set current {}
        set width 0.0
        continue
    }
    lappend current $unit
    set width [expr {$width + [lindex $widths $index]}]
    incr index
}
proc shared {a b} {
    set count 0
    foreach net $a { if {[lsearch -sorted $b $net] >= 0} { incr count } }
    return $count
}
set chain [list 0]
set left_over {}
for {set g 1} {$g < [llength $group_units]} {incr g} { lappend left_over $g }
while {[llength $left_over] > 0} {
    set best [lindex $left_over 0]
    set best_score -1
    foreach g $left_over {
        set score 0
        set weight 4
        foreach placed [lreverse [lrange $chain end-2 end]] {
            incr score [expr {$weight * [shared [lindex $group_nets $g] [lindex $group_nets $placed]]}]
            set weight [expr {$weight / 2}]
        }
        if {$score > $best_score} { set best $g; set best_score $score }
    }
    lappend chain $best
    set left_over [lsearch -all -inline -not -exact $left_over $best]
}

# Improve the chain by moving single groups while the summed span of the nets falls
# The span of a net is measured between the middles of its first and last groups. The
# nodes whose load costs the scaled loop most phase margin count ten times, the pair's
# drain d1 above all (a stability run at ff_hot, code 31, with the extracted core).
set critical {d1 d2 g3p s1p n2 s3p}
proc chain_cost {chain} {
    global group_nets group_widths critical
    set first [dict create]
    set last [dict create]
    set x 0.0
    foreach g $chain {
        set middle [expr {$x + [lindex $group_widths $g] / 2.0}]
        foreach net [lindex $group_nets $g] {
            if {![dict exists $first $net]} { dict set first $net $middle }
            dict set last $net $middle
        }
        set x [expr {$x + [lindex $group_widths $g]}]
    }
    set cost 0.0
    dict for {net x0} $first {
        set weight [expr {[lsearch $critical $net] >= 0 ? 10.0 : 1.0}]
        set cost [expr {$cost + $weight * ([dict get $last $net] - $x0)}]
    }
    return $cost
}
set cost [chain_cost $chain]
for {set pass 0} {$pass < 6} {incr pass} {
    set improved 0
    for {set i 0} {$i < [llength $chain]} {incr i} {
        set g [lindex $chain $i]
        set rest [lreplace $chain $i $i]
        set best_cost $cost
        set best_chain $chain
        for {set j 0} {$j <= [llength $rest]} {incr j} {
            if {$j == $i} continue
            set trial [linsert $rest $j $g]
            set trial_cost [chain_cost $trial]
            if {$trial_cost < $best_cost - 1e-6} {
                set best_cost $trial_cost
                set best_chain $trial
            }
        }
        if {$best_cost < $cost} {
            set chain $best_chain
            set cost $best_cost
            set improved 1
        }
    }
    if {!$improved} break
}
puts [format "chain: %d groups, summed net span %.0f um" [llength $chain] $cost]

# Cut the chain into rows of about equal length
set total 0.0
foreach width $group_widths { set total [expr {$total + $width}] }
set row_length [expr {$total / $rows}]
set row_units {}
set current {}
set length 0.0
foreach g $chain {
    set current [concat $current [lindex $group_units $g]]
    set length [expr {$length + [lindex $group_widths $g]}]
    if {$length >= $row_length * ([llength $row_units] + 1) - 0.5 * [lindex $group_widths $g] \
            && [llength $row_units] < $rows - 1} {
        lappend row_units $current
        set current {}
    }
}
if {[llength $current] > 0} { lappend row_units $current }

# Order a channel's tracks with the switched nets at the bottom, away from the
# mirror gates, and then the nets with the most risers, so that those stay short
proc track_order {nets counts} {
    set switched {}
    set rest {}
    foreach net $nets {
        if {[string match "hold*" $net]} {
            lappend switched $net
        } else {
            set count 0
            if {[dict exists $counts $net]} { set count [dict get $counts $net] }
            lappend rest [list $net $count]
        }
    }
    set ordered $switched
    foreach item [lsort -integer -decreasing -index 1 [lsort -index 0 $rest]] {
        lappend ordered [lindex $item 0]
    }
    return $ordered
}

# Find the nets of each row, and the nets that need a trunk
set mim_nets {}
foreach key [dict keys $mims] { lappend mim_nets [lindex $key 0] [lindex $key 1] }
set row_nets {}
set seen [dict create]
set r 0
foreach units_of_row $row_units {
    set nets {}
    set counts [dict create]
    foreach unit $units_of_row {
        foreach net [dict values [lindex $unit 5]] {
            lappend nets $net
            dict incr counts $net
        }
    }
    if {$r == [llength $row_units] - 1} { set nets [concat $nets $mim_nets] }
    lappend row_nets [track_order [lsort -unique $nets] $counts]
    foreach net [lindex $row_nets end] { dict lappend seen $net $r }
    incr r
}
set trunk_nets {}
foreach net [lsort [dict keys $seen]] {
    if {[llength [dict get $seen $net]] > 1} { lappend trunk_nets $net }
}
foreach port $ports {
    if {![dict exists $seen $port]} {
        lset row_nets 0 [lsort -unique [concat [lindex $row_nets 0] [list $port]]]
        dict set seen $port 0
    }
}
set x_start 1.5

# Place each row, its risers and its channel
load tokap_cmul -force
set y 0.0
set tracks [dict create]
set risers {}
set r 0
set x_end 0.0
foreach units_of_row $row_units {
    set top 0.0
    set bottom 0.0
    foreach unit $units_of_row {
        lassign $unit name model finger length count nets
        if {[string match "res_*" $model]} { set cell [res_cell $model $length] } \
        else { set cell [mos_cell $model $finger $length] }
        lassign [dict get $cells($cell) bbox] bx0 by0 bx1 by1
        set top [expr {max($top, $by1)}]
        set bottom [expr {min($bottom, $by0)}]
    }
    set y0 [expr {$y - $bottom + 1.0}]
    set x $x_start
    # Run every other row backwards, so that the chain turns at the row ends
    if {$r % 2 == 1} { set units_of_row [lreverse $units_of_row] }
    foreach unit $units_of_row {
        lassign $unit name model finger length count nets
        if {[string match "res_*" $model]} { set cell [res_cell $model $length] } \
        else { set cell [mos_cell $model $finger $length] }
        set info $cells($cell)
        lassign [dict get $info bbox] bx0 by0 bx1 by1

        set riser [expr {$x + 0.45}]
        set left_risers {}
        foreach terminal [dict get $info left] {
            lappend left_risers $riser
            set riser [expr {$riser + $riser_pitch}]
        }
        set origin [expr {$riser - $riser_pitch + 0.45 - $bx0}]
        if {[llength $left_risers] == 0} { set origin [expr {$x + 0.45 - $bx0}] }
        load tokap_cmul
        box [u $origin] [u $y0] [u $origin] [u $y0]
        getcell $cell child 0 0

        # Grow the unused bottom gate pad to the metal1 minimum area
        set patch [dict get $info patch]
        if {[llength $patch] == 4} {
            lassign $patch p0 q0 p1 q1
            rect m1 [expr {$origin + $p0}] [expr {$y0 + $q0}] [expr {$origin + $p1}] [expr {$y0 + $q1}]
        }

        # Bring each terminal out on a metal2 stub to its riser
        set stubs {}
        foreach terminal [dict get $info left] xr $left_risers {
            lappend stubs [concat $terminal $xr]
        }
        set xr [expr {$origin + $bx1 + 0.45}]
        foreach terminal [dict get $info right] {
            lappend stubs [concat $terminal $xr]
            set xr [expr {$xr + $riser_pitch}]
        }
        set x [expr {$xr - $riser_pitch + 0.45}]
        foreach stub $stubs {
            lassign $stub terminal tx ty xs
            set tx [expr {$origin + $tx}]
            set ty [expr {$y0 + $ty}]
            via via1 m1 m2 $tx $ty
            rect m2 [expr {min($tx, $xs)}] [expr {$ty - 0.15}] [expr {max($tx, $xs)}] [expr {$ty + 0.15}]
            via via2 m2 m3 $xs $ty
            lappend risers [list [dict get $nets $terminal] $r $xs $ty]
        }
    }
    set x_end [expr {max($x_end, $x)}]

    # Give every net of the row a track above it
    set channel [expr {$y0 + $top + 1.0}]
    set k 0
    foreach net [lindex $row_nets $r] {
        dict set tracks $net $r [expr {$channel + $k * $track_pitch}]
        incr k
    }
    set y [expr {$channel + $k * $track_pitch}]
    incr r
}
set top_row [expr {$r - 1}]

# Put each trunk near the middle of its net's risers, clear of every riser in the
# rows that it spans and of the other trunks
set trunk_x [dict create]
set trunks_taken {}
foreach net $trunk_nets {
    set rows_of_net [dict keys [dict get $tracks $net]]
    set low [tcl::mathfunc::min {*}$rows_of_net]
    set high [tcl::mathfunc::max {*}$rows_of_net]
    set own {}
    set blocked $trunks_taken
    foreach riser $risers {
        lassign $riser name row rx ry
        if {$name eq $net} { lappend own $rx }
        if {$row >= $low && $row <= $high} { lappend blocked $rx }
    }
    set own [lsort -real $own]
    set middle [lindex $own [expr {[llength $own] / 2}]]
    for {set step 0} {1} {incr step} {
        set candidate [expr {$middle + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
        if {$candidate < $x_start} continue
        set clear 1
        foreach other $blocked {
            if {abs($other - $candidate) < 0.9} { set clear 0; break }
        }
        if {$clear} break
    }
    dict set trunk_x $net $candidate
    lappend trunks_taken $candidate
}

# Place the MIMs in a line above the top channel, each on its own pair of risers
# Their drops come down from above into the channel that the top row's risers reach
# from below, so each drop takes an x that no riser of that row uses.
set taken $trunks_taken
foreach riser $risers {
    if {[lindex $riser 1] == $top_row} { lappend taken [lindex $riser 2] }
}
proc free_x {from} {
    global taken
    set x $from
    while 1 {
        set clear 1
        foreach other $taken {
            if {abs($other - $x) < 0.7} { set clear 0; break }
        }
        if {$clear} { lappend taken $x; return $x }
        set x [expr {$x + 0.05}]
    }
}
set mx $x_start
dict for {key names} $mims {
    lassign $key top bottom width length
    set cell [mim_cell $width $length]
    set info $cells($cell)
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    foreach name $names {
        set ox [expr {$mx - $bx0}]
        set oy [expr {$y + 4.0 - $by0}]
        load tokap_cmul
        box [u $ox] [u $oy] [u $ox] [u $oy]
        getcell $cell child 0 0

        # Run the bottom plate straight down on metal3
        lassign [dict get $info plate] p0 py0 p1 py1
        set xp [free_x [expr {$ox + $p0 + 0.5}]]
        set yb [dict get $tracks $bottom $top_row]
        rect m3 [expr {$xp - $wire / 2.0}] $yb [expr {$xp + $wire / 2.0}] [expr {$oy + $py0 + 0.5}]
        lappend risers [list $bottom $top_row $xp $yb]

        # Take the top plate out on metal4 below the plate, then down on metal3
        # The drop stands 2 um off the plate, past the MIM's 1.34 um to unrelated metal3.
        lassign [dict get $info top] t0 ty0 t1 ty1
        set xt [free_x [expr {$ox + $t0 + 1.5}]]
        set yt [expr {$oy + $py0 - 2.0}]
        set ya [dict get $tracks $top $top_row]
        rect m4 [expr {$xt - $wire / 2.0}] $yt [expr {$xt + $wire / 2.0}] [expr {$oy + $ty0 + 1.0}]
        via via3 m3 m4 $xt $yt
        rect m3 [expr {$xt - $wire / 2.0}] $ya [expr {$xt + $wire / 2.0}] $yt
        lappend risers [list $top $top_row $xt $ya]

        set mx [expr {$ox + $bx1 + 3.0}]
    }
}

# Run the risers up to their tracks, and the tracks along each channel
load tokap_cmul
dict for {net rows_of_net} $tracks {
    dict for {r yt} $rows_of_net {
        set xs {}
        foreach riser $risers {
            lassign $riser name row rx ry
            if {$name ne $net || $row != $r} continue
            lappend xs $rx
            if {$ry < $yt} {
                rect m3 [expr {$rx - $wire / 2.0}] $ry [expr {$rx + $wire / 2.0}] $yt
            }
            via via2 m2 m3 $rx $yt
        }
        if {[dict exists $trunk_x $net]} {
            set xk [dict get $trunk_x $net]
            lappend xs $xk
            via via2 m2 m3 $xk $yt
            via via3 m3 m4 $xk $yt
        }
        # A port that no device uses still gets a short labelled track
        if {[llength $xs] == 0} { set xs [list $x_start [expr {$x_start + 2.0}]] }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect m2 $x0 [expr {$yt - $wire / 2.0}] $x1 [expr {$yt + $wire / 2.0}]
        puts [format "track %s row %d: %d risers over %.1f um" $net $r [llength $xs] [expr {$x1 - $x0}]]
        dict set track_ends $net $r [list $x0 $x1]
    }
}

# Join the tracks of each net that spans rows
foreach net $trunk_nets {
    set ys [dict values [dict get $tracks $net]]
    set xk [dict get $trunk_x $net]
    rect m4 [expr {$xk - $wire / 2.0}] [tcl::mathfunc::min {*}$ys] \
        [expr {$xk + $wire / 2.0}] [tcl::mathfunc::max {*}$ys]
}

# Label the ports on their tracks
foreach port $ports {
    set r [lindex [dict keys [dict get $tracks $port]] 0]
    set yt [dict get $tracks $port $r]
    set x1 [lindex [dict get $track_ends $port $r] 1]
    box [u [expr {$x1 - 0.5}]] [u [expr {$yt - $wire / 2.0}]] [u $x1] [u [expr {$yt + $wire / 2.0}]]
    label $port c metal2
    port make
}

select top cell
set size [box size]
puts [format "tokap_cmul: %d fingers in %d rows, %d nets, %d trunks, %.1f x %.1f um" \
    [llength $widths] [llength $row_units] [dict size $tracks] [llength $trunk_nets] \
    [um [lindex $size 0]] [um [lindex $size 1]]]
save tokap_cmul
gds write tokap_cmul.gds
quit -noprompt
