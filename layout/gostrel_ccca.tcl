# Gostrel CCCA layout

# Sizes (um)
set finger_max 10.0

set bias_w 6.4
set bias_l 1
set ref_p_w 9.4
set ref_p_l 1
set ncas_ref_w 8
set ncas_ref_l 0.5
set nsink_ref_w 7
set nsink_ref_l 4
set pcas_ref_w 48
set pcas_ref_l 0.7
set psrc_ref_w 15
set psrc_ref_l 3

set pair_w 60
set pair_l 0.25
set pair_nf 6
set dummy_nf 2
set tail_w 336
set tail_l 1

set source_w 308
set source_l 1
set source_nf 32
set pcas_w 240
set pcas_l 0.7
set ncas_w 40
set ncas_l 0.5
set sink_w 15
set sink_l 4
set cmfb_sink_w 38.4
set cmfb_sink_l 2

set sense_res_w 0.35
set sense_res_l 2200
set sense_res_segments 40
set sense_cap_w 7

set cm_pair_w 10
set cm_pair_sense_w 16
set cm_pair_l 0.5
set cm_tail_w 19.2
set cm_tail_l 1
set cm_load_w 6.25
set cm_load_l 1
set cm_out_w 12.5
set cm_out_l 1
set cm_sink_w 12.8
set cm_sink_l 2
set cm_split_w 11.5
set cm_split_l 1

set pseudo_w 0.42
set pseudo_l 2

set reset_n_w 2
set reset_n_l 0.15
set reset_p_w 2
set reset_p_l 0.35
set reset_inv_n_w 1
set reset_inv_p_w 2

set chop_in_n_w 6
set chop_in_p_w 12
set taper_n_w 6
set taper_p_w 12
set phase_n_w 10
set phase_p_w 30
set logic_l 0.15

set chop_w 70
set chop_n_l 0.15
set chop_p_l 0.35
set feedback_w 20
set hold_inv_n_w 8
set hold_inv_p_w 16
set hold_w 70

set hold_cap_w 31
set reservoir_cap_w 38
set gain_unit_w 5.93
set gain_unit_contact 20
set gain_columns 16
set gain_rows 8

# Grid and wiring (um)
set out_dir build/layout
set top gostrel_ccca
set device_gap 2.4
set ring_gap 6.0
set track_pitch 0.8
set spine_pitch 2.0
set ports {sump sumn outp outn chop hold reset ibias vcm vdd vss}
file mkdir $out_dir/mag

# Microns to internal units
proc u {x} {return [expr {int(round($x * 200.0))}]}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Magic wants metal1 past a via1 on two opposite sides, so paint it first.
proc via {layer x y hx hy} {
    if {$layer eq "via1"} {rect metal1 [expr {$x - $hx}] [expr {$y - $hy - 6}] [expr {$x + $hx}] [expr {$y + $hy + 6}]}
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Kit generator cells

# Rectangles of a generated cell by layer, in internal units
proc read_mag {path} {
    set shapes [dict create]
    set layer ""
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list $a $b $c $d]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set shapes bbox [list $a $b $c $d]
        }
    }
    close $handle
    return $shapes
}

proc generate {device params} {
    global out_dir cells
    set name $device
    foreach {key value} $params {append name _$key[string map {. p} $value]}
    if {[info exists cells($name)]} {return $name}
    set editing [cellname list self]
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    set here [pwd]
    cd $out_dir/mag
    save $name
    set cells($name) [read_mag $name.mag]
    cd $here
    if {$editing ne "" && $editing ne "(UNNAMED)"} {load $editing -silent}
    return $name
}

# Devices and their pins, in cell coordinates

set models {
    n sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
    ph sky130_fd_pr__pfet_01v8_hvt
}

# A device is {cell pins wires}: pins are {net x y}, wires are {layer x0 y0 x1 y1}.
proc mos {model w l nf nets} {
    global models cells finger_max
    if {$nf == 0} {set nf [expr {int(ceil($w / $finger_max - 1e-9))}]}
    set finger [expr {round(double($w) / $nf * 1000.0) / 1000.0}]
    set cell [generate [dict get $models $model] [list w $finger l $l nf $nf viagb 100 botc 0]]
    set shapes $cells($cell)
    lassign $nets d g s b
    lassign [dict get $shapes bbox] bx0 by0 bx1 by1
    set pins {}
    set wires {}

    # Source and drain strips
    set strips {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $shapes $layer]} {set strips [dict get $shapes $layer]}
    }
    set strips [lsort -integer -index 0 $strips]
    set index 0
    foreach strip $strips {
        lassign $strip x0 y0 x1 y1
        set net [expr {$index % 2 ? $d : $s}]
        lappend pins [list $net [expr {($x0 + $x1) / 2}] [expr {$y1 - 30}]]
        incr index
    }

    # Gate straps across the contacts, out past the guard ring
    # Short gates get their contacts alternately at the top and the bottom,
    # so a bottom strap joins the top one on metal2 outside the ring.
    set gx [expr {$bx0 - 140}]
    set straps {}
    foreach half {top bottom} {
        set found 0; set px1 -1e9; set py0 1e9; set py1 -1e9
        foreach contact [dict get $shapes polycont] {
            lassign $contact x0 y0 x1 y1
            if {($y0 < 0) != ($half eq "bottom")} {continue}
            set found 1
            set px1 [expr {max($px1, $x1)}]
            set py0 [expr {min($py0, $y0)}]; set py1 [expr {max($py1, $y1)}]
        }
        if {!$found} {continue}
        set gy [expr {($py0 + $py1) / 2}]
        lappend wires [list metal1 [expr {$gx - 56}] [expr {min($py0 - 6, $gy - 26)}] [expr {$px1 + 6}] [expr {max($py1 + 6, $gy + 26)}]]
        lappend straps $gy
    }
    lappend pins [list $g $gx [lindex $straps 0]]
    if {[llength $straps] > 1} {
        lassign $straps top bottom
        lappend wires [list metal1 [expr {$gx - 26}] [expr {$bottom - 32}] [expr {$gx + 26}] [expr {$bottom + 32}]]
        lappend wires [list via1 [expr {$gx - 26}] [expr {$bottom - 26}] [expr {$gx + 26}] [expr {$bottom + 26}]]
        lappend wires [list metal2 [expr {$gx - 28}] [expr {$bottom - 32}] [expr {$gx + 28}] [expr {$top + 32}]]
    }

    # Bulk from the bottom of the guard ring, out on the right
    lappend pins [guard_pin $shapes $b wires]
    return [list $cell $pins $wires]
}

proc guard_pin {shapes net wiresVar} {
    upvar $wiresVar wires
    lassign [dict get $shapes bbox] bx0 by0 bx1 by1
    set low {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {![dict exists $shapes $layer]} {continue}
        foreach r [dict get $shapes $layer] {
            if {$low eq "" || [lindex $r 1] < [lindex $low 1]} {set low $r}
        }
    }
    lassign $low x0 y0 x1 y1
    set by [expr {($y0 + $y1) / 2}]
    set bx [expr {$bx1 + 140}]
    lappend wires [list metal1 [expr {$x1 - 66}] [expr {$by - 26}] [expr {$bx + 56}] [expr {$by + 26}]]
    return [list $net $bx $by]
}

proc resistor {w l segments nets} {
    global cells
    set cell [generate sky130_fd_pr__res_high_po_0p35 [list w $w l [expr {double($l) / $segments}] nx $segments snake 1 viagb 100]]
    set shapes $cells($cell)
    lassign $nets a b bulk
    set pins {}
    set wires {}
    set ends [lsort -integer -index 0 [dict get $shapes xpolycontact]]
    foreach end $ends net [list $a $b] {
        lassign $end x0 y0 x1 y1
        lappend wires [list viali $x0 [expr {$y0 + 20}] $x1 [expr {$y0 + 120}]]
        lappend pins [list $net [expr {($x0 + $x1) / 2}] [expr {$y0 + 70}]]
    }
    lappend pins [guard_pin $shapes $bulk wires]
    return [list $cell $pins $wires]
}

# Netlist
# Each device: drawn cell, pins, wires, and the ring it sits in or "-"
set devices [dict create]
proc mosdev {name model w l nf nets {ring -}} {
    global devices
    dict set devices $name [concat [mos $model $w $l $nf $nets] [list $ring]]
}

# Bias
mosdev XMB0 n $bias_w $bias_l 0 {ibias ibias vss vss}
mosdev XMB1 n $bias_w $bias_l 0 {vbp ibias vss vss}
mosdev XMB2 pl $ref_p_w $ref_p_l 0 {vbp vbp vdd vdd}
mosdev XMB3 pl $ref_p_w $ref_p_l 0 {vcn vbp vdd vdd}
mosdev XMB4 nl $ncas_ref_w $ncas_ref_l 0 {vcn vcn vcnx vss}
mosdev XMB5 n $nsink_ref_w $nsink_ref_l 0 {vcnx vcn vss vss}
mosdev XMB6 n $bias_w $bias_l 0 {vcp ibias vss vss}
mosdev XMB7 pl $pcas_ref_w $pcas_ref_l 0 {vcp vcp vcpx vdd}
mosdev XMB8 pl $psrc_ref_w $psrc_ref_l 0 {vcpx vcp vdd vdd}

# Input pair, a common-centroid quad with dummies at the ends
foreach side {A B} net {folda foldb} gate {sump sumn} {
    foreach i {0 1 2 3} {
        mosdev XMI$side$i nl $pair_w $pair_l $pair_nf [list $net $gate tail vss] pair
    }
}
foreach i {0 1 2 3} {
    mosdev DUMMY$i nl [expr {$pair_w / $pair_nf * $dummy_nf}] $pair_l $dummy_nf {vss vss vss vss} pair
}
mosdev XMT n $tail_w $tail_l 0 {tail ibias vss vss}

# Folding branch
mosdev XMSA pl $source_w $source_l $source_nf {folda vbp vdd vdd} source
mosdev XMSB pl $source_w $source_l $source_nf {foldb vbp vdd vdd} source
mosdev XMPA pl $pcas_w $pcas_l 0 {rawp vcp folda vdd}
mosdev XMPB pl $pcas_w $pcas_l 0 {rawn vcp foldb vdd}
mosdev XMNA nl $ncas_w $ncas_l 0 {rawp vcn sinka vss}
mosdev XMNB nl $ncas_w $ncas_l 0 {rawn vcn sinkb vss}
mosdev XMKA n $sink_w $sink_l 0 {sinka ibias vss vss}
mosdev XMKB n $sink_w $sink_l 0 {sinkb ibias vss vss}
mosdev XMCA n $cmfb_sink_w $cmfb_sink_l 0 {sinka vcmfb vss vss}
mosdev XMCB n $cmfb_sink_w $cmfb_sink_l 0 {sinkb vcmfb vss vss}

# Common-mode sense and amplifier
dict set devices XRSA [concat [resistor $sense_res_w $sense_res_l $sense_res_segments {rawp cms vss}] -]
dict set devices XRSB [concat [resistor $sense_res_w $sense_res_l $sense_res_segments {rawn cms vss}] -]
mosdev XMFA nl $cm_pair_sense_w $cm_pair_l 0 {cma cms cmtail vss}
mosdev XMFB nl $cm_pair_w $cm_pair_l 0 {cmb vcm cmtail vss}
mosdev XMFT n $cm_tail_w $cm_tail_l 0 {cmtail ibias vss vss}
mosdev XMFC pl $cm_load_w $cm_load_l 0 {cma cma vdd vdd}
mosdev XMFD pl $cm_load_w $cm_load_l 0 {cmb cmb vdd vdd}
mosdev XMFE pl $cm_out_w $cm_out_l 0 {vcmfb cma vdd vdd}
mosdev XMFG n $cm_split_w $cm_split_l 0 {vcmfb ibias vss vss}
mosdev XMFF n $cm_sink_w $cm_sink_l 0 {vcmfb vcmfb vss vss}

# Summing-node bias
set element_wells {}
foreach side {A B} sum {sump sumn} gain {gainp gainn} inner {biasa biasb} {
    set nodes [list $sum ${inner}1 ${inner}2 ${inner}3 $gain]
    foreach stage {1 2 3 4} {
        set left [lindex $nodes [expr {$stage - 1}]]
        set right [lindex $nodes $stage]
        mosdev XMR$side[expr {2 * $stage - 1}] pl $pseudo_w $pseudo_l 0 [list $left $right $right $right]
        mosdev XMR$side[expr {2 * $stage}] pl $pseudo_w $pseudo_l 0 [list $right $left $left $left]
        lappend element_wells [list XMR$side[expr {2 * $stage - 1}] $right] [list XMR$side[expr {2 * $stage}] $left]
    }
}

# List the element wells with their drawn size
# Magic extracts no n-well diode, so the benches that judge leakage take each
# well's junction to the substrate from this list (scripts/ccca_extracted.tcl).
set handle [open $out_dir/element_wells.txt w]
puts $handle "# Generated by layout/gostrel_ccca.tcl: device, well net, n-well area (um2) and perimeter (um)"
foreach well $element_wells {
    lassign $well name net
    set rects [dict get $cells([lindex [dict get $devices $name] 0]) nwell]
    if {[llength $rects] != 1} {error "layout: $name has [llength $rects] n-well rectangles"}
    lassign [lindex $rects 0] x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    puts $handle [format "%s %s %.4f %.4f" $name $net [expr {$width * $height}] [expr {2 * ($width + $height)}]]
}
close $handle

# Reset
mosdev XMZAn n $reset_n_w $reset_n_l 0 {sump resetd rawp vss}
mosdev XMZAp ph $reset_p_w $reset_p_l 0 {sump resetb rawp vdd}
mosdev XMZBn n $reset_n_w $reset_n_l 0 {sumn resetd rawn vss}
mosdev XMZBp ph $reset_p_w $reset_p_l 0 {sumn resetb rawn vdd}
mosdev XMZI1n n $reset_inv_n_w $logic_l 0 {resetb reset vss vss}
mosdev XMZI1p p $reset_inv_p_w $logic_l 0 {resetb reset vdd vdd}
mosdev XMZI2n n $reset_inv_n_w $logic_l 0 {resetd resetb vss vss}
mosdev XMZI2p p $reset_inv_p_w $logic_l 0 {resetd resetb vdd vdd}

# Chop buffer
mosdev XMDTn n $chop_in_n_w $logic_l 0 {chopmid chop vss vss}
mosdev XMDTp p $chop_in_p_w $logic_l 0 {chopmid chop vdd vdd}
mosdev XMD1n n $phase_n_w $logic_l 0 {phase1 chopmid vss vss}
mosdev XMD1p p $phase_p_w $logic_l 0 {phase1 chopmid vdd vdd}
mosdev XMD2n n $taper_n_w $logic_l 0 {chopbuf chopmid vss vss}
mosdev XMD2p p $taper_p_w $logic_l 0 {chopbuf chopmid vdd vdd}
mosdev XMD3n n $phase_n_w $logic_l 0 {phase0 chopbuf vss vss}
mosdev XMD3p p $phase_p_w $logic_l 0 {phase0 chopbuf vdd vdd}

# Output chopper
mosdev XMOAn nl $chop_w $chop_n_l 0 {rawn phase0 demp vss}
mosdev XMOAp pl $chop_w $chop_p_l 0 {rawn phase1 demp vdd}
mosdev XMOBn nl $chop_w $chop_n_l 0 {rawp phase0 demn vss}
mosdev XMOBp pl $chop_w $chop_p_l 0 {rawp phase1 demn vdd}
mosdev XMOCn nl $chop_w $chop_n_l 0 {rawp phase1 demp vss}
mosdev XMOCp pl $chop_w $chop_p_l 0 {rawp phase0 demp vdd}
mosdev XMODn nl $chop_w $chop_n_l 0 {rawn phase1 demn vss}
mosdev XMODp pl $chop_w $chop_p_l 0 {rawn phase0 demn vdd}

# Feedback chopper
mosdev XMGAn nl $feedback_w $chop_n_l 0 {gainp phase0 demn vss}
mosdev XMGAp pl $feedback_w $chop_p_l 0 {gainp phase1 demn vdd}
mosdev XMGBn nl $feedback_w $chop_n_l 0 {gainn phase0 demp vss}
mosdev XMGBp pl $feedback_w $chop_p_l 0 {gainn phase1 demp vdd}
mosdev XMGCn nl $feedback_w $chop_n_l 0 {gainp phase1 demp vss}
mosdev XMGCp pl $feedback_w $chop_p_l 0 {gainp phase0 demp vdd}
mosdev XMGDn nl $feedback_w $chop_n_l 0 {gainn phase1 demn vss}
mosdev XMGDp pl $feedback_w $chop_p_l 0 {gainn phase0 demn vdd}

# Hold
mosdev XMHI1n n $hold_inv_n_w $logic_l 0 {holdb hold vss vss}
mosdev XMHI1p p $hold_inv_p_w $logic_l 0 {holdb hold vdd vdd}
mosdev XMHI2n n $hold_inv_n_w $logic_l 0 {holdd holdb vss vss}
mosdev XMHI2p p $hold_inv_p_w $logic_l 0 {holdd holdb vdd vdd}
mosdev XMHAn nl $hold_w $chop_n_l 0 {demp holdb outp vss}
mosdev XMHAp pl $hold_w $chop_p_l 0 {demp holdd outp vdd}
mosdev XMHBn nl $hold_w $chop_n_l 0 {demn holdb outn vss}
mosdev XMHBp pl $hold_w $chop_p_l 0 {demn holdd outn vdd}

# Rows: pairs of rows around one routing channel, the lower facing up, the upper flipped.
# Where a row holds both halves of the circuit, they mirror each other.
set bands {
    {{DUMMY0 XMIA0 XMIB0 XMIB1 XMIA1 DUMMY1}
     {DUMMY2 XMIB2 XMIA2 XMIA3 XMIB3 DUMMY3}}
    {{XMT XMKA XMCA XMNA XMNB XMCB XMKB XMB0 XMB1 XMB6}
     {XMB4 XMB5 XMFA XMFB XMFT XMFG XMFF}}
    {{XMSA XMSB | XMPA XMPB XMB2 XMB3 XMB7 XMB8 XMFC XMFD XMFE}
     {XMOAn XMOAp XMOCn XMOCp XMHAn XMHAp XMHBp XMHBn XMODp XMODn XMOBp XMOBn}}
    {{XMGAn XMGAp XMGCn XMGCp XMZAn XMZAp XMRA1 XMRA2 XMRA3 XMRA4 XMRA5 XMRA6 XMRA7 XMRA8 XMRB8 XMRB7 XMRB6 XMRB5 XMRB4 XMRB3 XMRB2 XMRB1 XMZBp XMZBn XMGDp XMGDn XMGBp XMGBn}
     {XMZI1n XMZI1p XMZI2n XMZI2p XMHI1n XMHI1p XMHI2n XMHI2p XMDTn XMDTp XMD1n XMD1p XMD2n XMD2p XMD3n XMD3p XRSA XRSB}}
}

# Guard rings by band, each tied to vss from its left side into the band's channel
set ring_bands {pair 0 source 2}

# Placement and channels

puts "layout: placing rows"
load $top -silent
box values 0 0 0 0
set tracks [dict create]
set right_edge 0
set ring_boxes [dict create]

proc place {name ox oy flip} {
    global cells devices top
    lassign [dict get $devices $name] cell pins wires ring
    lassign [dict get $cells($cell) bbox] bx0 by0 bx1 by1
    if {$flip} {
        box values [expr {$ox + $bx0}] [expr {$oy - $by1}] [expr {$ox + $bx0}] [expr {$oy - $by1}]
        getcell $cell v
    } else {
        box values [expr {$ox + $bx0}] [expr {$oy + $by0}] [expr {$ox + $bx0}] [expr {$oy + $by0}]
        getcell $cell
    }
    set sign [expr {$flip ? -1 : 1}]
    foreach wire $wires {
        lassign $wire layer x0 y0 x1 y1
        rect $layer [expr {$ox + $x0}] [expr {$oy + $sign * $y0}] [expr {$ox + $x1}] [expr {$oy + $sign * $y1}]
    }
    set placed {}
    foreach pin $pins {
        lassign $pin net x y
        lappend placed [list $net [expr {$ox + $x}] [expr {$oy + $sign * $y}]]
    }
    return $placed
}

# Lay out one row, returning its pins
proc lay_row {names flip edge} {
    global devices cells device_gap ring_gap ring_boxes right_edge
    set x 0
    set pins {}
    set last_ring -
    foreach name $names {
        if {$name eq "|"} {set x [expr {$x + [u $ring_gap]}]; continue}
        lassign [dict get $devices $name] cell - - ring
        lassign [dict get $cells($cell) bbox] bx0 by0 bx1 by1
        if {$ring ne $last_ring && $x > 0} {set x [expr {$x + [u $ring_gap] - [u $device_gap]}]}
        set last_ring $ring
        set ox [expr {$x - $bx0 + [u 1.0]}]
        set oy [expr {$flip ? $edge + $by1 : $edge - $by1}]
        set pins [concat $pins [place $name $ox $oy $flip]]
        set gx0 [expr {$ox + $bx0 - [u 1.0]}]
        set gx1 [expr {$ox + $bx1 + [u 1.0]}]
        set gy0 [expr {$flip ? $edge : $edge - ($by1 - $by0)}]
        set gy1 [expr {$flip ? $edge + ($by1 - $by0) : $edge}]
        if {$ring ne "-"} {
            if {[dict exists $ring_boxes $ring]} {
                lassign [dict get $ring_boxes $ring] rx0 ry0 rx1 ry1
                dict set ring_boxes $ring [list [expr {min($rx0, $gx0)}] [expr {min($ry0, $gy0)}] [expr {max($rx1, $gx1)}] [expr {max($ry1, $gy1)}]]
            } else {
                dict set ring_boxes $ring [list $gx0 $gy0 $gx1 $gy1]
            }
        }
        set x [expr {$gx1 + [u $device_gap] - [u 1.0]}]
        set right_edge [expr {max($right_edge, $x)}]
    }
    return $pins
}

proc row_height {names} {
    global devices cells
    set h 0
    foreach name $names {
        if {$name eq "|"} {continue}
        lassign [dict get $cells([lindex [dict get $devices $name] 0]) bbox] bx0 by0 bx1 by1
        set h [expr {max($h, $by1 - $by0)}]
    }
    return $h
}

# Nets of some pins; summing nodes go first, each between vss shield tracks
proc nets_of {pins} {
    set nets {}
    foreach pin $pins {
        if {[lsearch $nets [lindex $pin 0]] < 0} {lappend nets [lindex $pin 0]}
    }
    if {"sump" ni $nets} {return $nets}
    return [concat {vss sump vss sumn vss} [lmap net $nets {expr {$net in {vss sump sumn} ? [continue] : $net}}]]
}

# Substrate tap ring around a box
proc guard_ring {box margin} {
    lassign $box x0 y0 x1 y1
    set x0 [expr {$x0 - $margin}]; set y0 [expr {$y0 - $margin}]
    set x1 [expr {$x1 + $margin}]; set y1 [expr {$y1 + $margin}]
    set t [u 0.41]
    set l0 [u 0.04]; set l1 [u 0.37]
    rect locali [expr {$x0 + $l0}] [expr {$y0 + $l0}] [expr {$x1 - $l0}] [expr {$y0 + $l1}]
    rect locali [expr {$x0 + $l0}] [expr {$y1 - $l1}] [expr {$x1 - $l0}] [expr {$y1 - $l0}]
    rect locali [expr {$x0 + $l0}] [expr {$y0 + $l0}] [expr {$x0 + $l1}] [expr {$y1 - $l0}]
    rect locali [expr {$x1 - $l1}] [expr {$y0 + $l0}] [expr {$x1 - $l0}] [expr {$y1 - $l0}]
    rect psubdiff $x0 $y0 $x1 [expr {$y0 + $t}]
    rect psubdiff $x0 [expr {$y1 - $t}] $x1 $y1
    rect psubdiff $x0 $y0 [expr {$x0 + $t}] $y1
    rect psubdiff [expr {$x1 - $t}] $y0 $x1 $y1
    set c0 [u 0.12]; set c1 [u 0.29]
    rect psc [expr {$x0 + $c0}] [expr {$y0 + $c0}] [expr {$x1 - $c0}] [expr {$y0 + $c1}]
    rect psc [expr {$x0 + $c0}] [expr {$y1 - $c1}] [expr {$x1 - $c0}] [expr {$y1 - $c0}]
    rect psc [expr {$x0 + $c0}] [expr {$y0 + $c0}] [expr {$x0 + $c1}] [expr {$y1 - $c0}]
    rect psc [expr {$x1 - $c1}] [expr {$y0 + $c0}] [expr {$x1 - $c0}] [expr {$y1 - $c0}]
    return [list $x0 $y0 $x1 $y1]
}

# Tie a ring to vss from its left side
proc ring_tie {ring y} {
    lassign $ring x0
    set px [expr {$x0 - [u 1.0]}]
    rect locali [expr {$px - 40}] [expr {$y - 40}] [expr {$x0 + [u 0.29]}] [expr {$y + 40}]
    via viali $px $y 17 17
    rect metal1 [expr {$px - 30}] [expr {$y - 40}] [expr {$px + 30}] [expr {$y + 40}]
    return [list vss $px $y]
}

# Drop a pin to its track on metal2
proc drop {pin ty} {
    lassign $pin net x y
    via via1 $x $y 26 26
    set dir [expr {$ty > $y ? 1 : -1}]
    rect metal2 [expr {$x - 28}] [expr {$y - $dir * 32}] [expr {$x + 28}] [expr {$ty + $dir * 37}]
    via via2 $x $ty 28 28
}

set y 0
set band_index 0
foreach band $bands {
    puts "layout: band $band_index"
    lassign $band lower upper
    set rings [lmap {ring index} $ring_bands {expr {$index == $band_index ? $ring : [continue]}}]
    set lower_top [expr {$y + [row_height $lower]}]
    set lower_pins [lay_row $lower 0 $lower_top]
    set lower_nets [nets_of $lower_pins]
    if {[llength $rings] && [lsearch $lower_nets vss] < 0} {lappend lower_nets vss}

    # Nets of the upper row, from its cells' pins
    set upper_cell_pins {}
    foreach name $upper {
        if {$name ne "|"} {set upper_cell_pins [concat $upper_cell_pins [lindex [dict get $devices $name] 1]]}
    }
    set upper_nets [nets_of $upper_cell_pins]

    # Channel between the rows: the lower row's tracks, then the upper row's
    set channel0 [expr {$lower_top + [u 2.0]}]
    set count [expr {[llength $lower_nets] + [llength $upper_nets]}]
    set upper_bottom [expr {$channel0 + ($count - 1) * [u $track_pitch] + [u 2.0]}]
    set upper_pins [lay_row $upper 1 $upper_bottom]
    foreach ring $rings {
        lappend lower_pins [ring_tie [guard_ring [dict get $ring_boxes $ring] [u 1.2]] [expr {$lower_top - [u 0.6]}]]
    }

    # Drops from the pins to their tracks
    # A net's second and later tracks in one side are shields across the side's width.
    set index 0
    foreach side {lower upper} {
        set side_pins [set ${side}_pins]
        set done {}
        foreach net [set ${side}_nets] {
            set ty [expr {$channel0 + $index * [u $track_pitch]}]
            set xs {}
            foreach pin $side_pins {
                if {$net in $done} {
                    lappend xs [lindex $pin 1]
                } elseif {[lindex $pin 0] eq $net} {
                    drop $pin $ty
                    lappend xs [lindex $pin 1]
                }
            }
            if {[llength $xs]} {
                dict lappend tracks $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty]
            }
            lappend done $net
            incr index
        }
    }
    set y [expr {$upper_bottom + [row_height $upper] + [u 4.0]}]
    incr band_index
}

# Gain capacitor arrays, columns in ABBA order so both sides share one centre
# Each side's buses sit on opposite edges, so the array is the same turned half a turn.
puts "layout: gain capacitor arrays"

# A small top-plate contact keeps metal4 off the bottom plate, which Magic would count as wiring.
set unit [generate sky130_fd_pr__cap_mim_m3_1 [list w $gain_unit_w l $gain_unit_w bconnect 0 ccov $gain_unit_contact]]
lassign [dict get $cells($unit) bbox] cx0 cy0 cx1 cy1
set plate [lindex [dict get $cells($unit) mimcapcontact] 0]
set m3x0 [tcl::mathfunc::min {*}[lmap r [dict get $cells($unit) metal3] {lindex $r 0}]]
set m3x1 [tcl::mathfunc::max {*}[lmap r [dict get $cells($unit) metal3] {lindex $r 2}]]
set pitch_x [u 9.4]
set pitch_y [u 7.0]
set array_x0 [u 2.0]
set array_y0 [expr {$y + [u 6.0]}]
set array_y1 [expr {$array_y0 + ($gain_rows - 1) * $pitch_y + $cy1 - $cy0}]
set unit_first [expr {$array_y0 + ($cy1 - $cy0) / 2}]
set unit_last [expr {$array_y1 - ($cy1 - $cy0) / 2}]
set bus_gain [list gainp [expr {$array_y0 - [u 1.5]}] gainn [expr {$array_y1 + [u 1.5]}]]
set bus_sum [list sump [expr {$array_y1 + [u 3.6]}] sumn [expr {$array_y0 - [u 3.6]}]]
for {set column 0} {$column < $gain_columns} {incr column} {
    set side [expr {(($column + 1) / 2) % 2 ? "n" : "p"}]
    set ox [expr {$array_x0 + $column * $pitch_x - $cx0}]
    for {set row 0} {$row < $gain_rows} {incr row} {
        set oy [expr {$array_y0 + $row * $pitch_y - $cy0}]
        box values [expr {$ox + $cx0}] [expr {$oy + $cy0}] [expr {$ox + $cx0}] [expr {$oy + $cy0}]
        getcell $unit
    }

    # Bottom plates joined along the column, out to the gain bus
    set mx [expr {$ox + ([lindex $plate 0] + [lindex $plate 2]) / 2}]
    set by [dict get $bus_gain gain$side]
    rect metal3 [expr {$ox + $m3x0}] [expr {min($by - 40, $array_y0)}] [expr {$ox + $m3x1}] [expr {max($by + 40, $array_y1)}]
    via via2 $mx $by 28 28

    # Top plates joined on metal4, out to the summing bus
    # Keep the strap narrow over the bottom plates, where it couples to them.
    set ty [dict get $bus_sum sum$side]
    set from [expr {$side eq "p" ? $unit_first : $unit_last}]
    rect metal4 [expr {$mx - [u 0.2]}] $from [expr {$mx + [u 0.2]}] $ty
    rect metal4 [expr {$mx - [u 0.7]}] [expr {$ty - [u 0.7]}] [expr {$mx + [u 0.7]}] [expr {$ty + [u 0.7]}]
    via via4 $mx $ty 118 118
}
set array_right [expr {$array_x0 + $gain_columns * $pitch_x}]

# Single capacitors above the array, in rows that share one bottom-plate net
puts "layout: single capacitors"
set cap_rows {
    {cms {XCSA rawp sense_cap_w XCSB rawn sense_cap_w}}
    {vss {XCHA outp hold_cap_w XCDA demp reservoir_cap_w XCDB demn reservoir_cap_w XCHB outn hold_cap_w}}
}
set cap_y [expr {[dict get $bus_sum sump] + [u 4.0]}]
set cap_links {}
foreach cap_row $cap_rows {
    lassign $cap_row bottom_net caps
    set base [expr {$cap_y + [u 1.5]}]
    set row_top $base
    foreach {name net size} $caps {
        set size [set $size]
        set row_top [expr {max($row_top, $base + [u $size] + [u 0.4])}]
    }

    # Bottom plates down to one shared line under the row
    lappend cap_links [list $bottom_net metal3 $array_x0 $cap_y]
    set x $array_x0
    set rise [u 1.6]
    foreach {name net size} $caps {
        set size [set $size]
        set cell [generate sky130_fd_pr__cap_mim_m3_1 [list w $size l $size bconnect 0]]
        set metal3 [dict get $cells($cell) metal3]
        set m3x0 [tcl::mathfunc::min {*}[lmap r $metal3 {lindex $r 0}]]
        set m3y0 [tcl::mathfunc::min {*}[lmap r $metal3 {lindex $r 1}]]
        set m3x1 [tcl::mathfunc::max {*}[lmap r $metal3 {lindex $r 2}]]
        set m3y1 [tcl::mathfunc::max {*}[lmap r $metal3 {lindex $r 3}]]
        lassign [dict get $cells($cell) bbox] bx0 by0 bx1 by1
        lassign [lindex [dict get $cells($cell) mimcapcontact] 0] px0 py0 px1 py1
        set ox [expr {$x - $m3x0}]
        set oy [expr {$base - $m3y0}]
        box values [expr {$ox + $bx0}] [expr {$oy + $by0}] [expr {$ox + $bx0}] [expr {$oy + $by0}]
        getcell $cell
        set cx [expr {$ox + ($m3x0 + $m3x1) / 2}]
        rect metal3 [expr {$cx - [u 1.0]}] [expr {$cap_y - 60}] [expr {$cx + [u 1.0]}] [expr {$base + [u 0.5]}]

        # Top plate up past the bottom plate to its via, since a via4 may not sit on the plate contact
        set tx [expr {$ox + ($px0 + $px1) / 2}]
        set ty [expr {$row_top + $rise}]
        rect metal4 [expr {$tx - 140}] [expr {$oy + $py1 - 100}] [expr {$tx + 140}] [expr {$ty + 140}]
        via via4 $tx $ty 118 118
        lappend cap_links [list $net metal5 $tx $ty]
        set rise [expr {$rise + [u 3.4]}]
        set x [expr {$x + $m3x1 - $m3x0 + [u 6.0]}]
    }
    set cap_y [expr {$ty + [u 2.4]}]
}

# Spines: one metal4 column a net, joining its tracks, buses and plates
puts "layout: spines"

set spine_x0 [expr {max($right_edge, $array_right) + [u 4.0]}]
# Summing nodes first, between supplies and a spare column, far from the gain plates
set spine_nets {vdd sump vss sumn -}
foreach net [dict keys $tracks] {
    if {[lsearch $spine_nets $net] >= 0} {continue}
    if {[llength [dict get $tracks $net]] > 1 || [lsearch $ports $net] >= 0} {lappend spine_nets $net}
}
foreach net {sump sumn gainp gainn} {if {[lsearch $spine_nets $net] < 0} {lappend spine_nets $net}}
foreach link $cap_links {
    set net [lindex $link 0]
    if {[lsearch $spine_nets $net] < 0} {lappend spine_nets $net}
}

set spine_x [dict create]
set index 0
foreach net $spine_nets {
    if {$net ne "-"} {dict set spine_x $net [expr {$spine_x0 + $index * [u $spine_pitch]}]}
    incr index
}

proc spine_reach {net y} {
    global spine_span
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] y0 y1
        dict set spine_span $net [list [expr {min($y0, $y)}] [expr {max($y1, $y)}]]
    } else {
        dict set spine_span $net [list $y $y]
    }
}
set spine_span [dict create]

# Tracks on metal3
dict for {net list} $tracks {
    foreach track $list {
        lassign $track x0 x1 ty
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set x1 [expr {max($x1, $sx)}]
            via via3 $sx $ty 32 32
            spine_reach $net $ty
        }
        rect metal3 [expr {$x0 - 60}] [expr {$ty - 40}] [expr {$x1 + 60}] [expr {$ty + 40}]
    }
}

# Gain buses on metal2, summing buses on metal5
foreach {net by} $bus_gain {
    set sx [dict get $spine_x $net]
    rect metal2 [expr {$array_x0}] [expr {$by - 60}] [expr {$sx + 60}] [expr {$by + 60}]
    via via2 $sx $by 28 28
    rect metal3 [expr {$sx - 40}] [expr {$by - 40}] [expr {$sx + 40}] [expr {$by + [u 0.8] + 40}]
    via via3 $sx [expr {$by + [u 0.8]}] 32 32
    spine_reach $net [expr {$by + [u 0.8]}]
}
foreach {net by} $bus_sum {
    set sx [dict get $spine_x $net]
    rect metal5 [expr {$array_x0}] [expr {$by - 160}] [expr {$sx + 160}] [expr {$by + 160}]
    via via4 $sx $by 118 118
    rect metal4 [expr {$sx - 130}] [expr {$by - 130}] [expr {$sx + 130}] [expr {$by + 130}]
    spine_reach $net $by
}
foreach link $cap_links {
    lassign $link net layer x y
    set sx [dict get $spine_x $net]
    if {$layer eq "metal5"} {
        rect metal5 [expr {$x - 160}] [expr {$y - 160}] [expr {$sx + 160}] [expr {$y + 160}]
        via via4 $sx $y 118 118
        rect metal4 [expr {$sx - 130}] [expr {$y - 130}] [expr {$sx + 130}] [expr {$y + 130}]
    } else {
        rect metal3 [expr {$x - 60}] [expr {$y - 60}] [expr {$sx + 60}] [expr {$y + 60}]
        via via3 $sx $y 32 32
    }
    spine_reach $net $y
}

dict for {net span} $spine_span {
    lassign $span y0 y1
    set sx [dict get $spine_x $net]
    rect metal4 [expr {$sx - 50}] [expr {$y0 - 50}] [expr {$sx + 50}] [expr {max($y1 + 50, $y0 + 400)}]
}

# Port labels on the spines
foreach net $ports {
    lassign [dict get $spine_span $net] y0 y1
    set sx [dict get $spine_x $net]
    box values [expr {$sx - 50}] [expr {$y0 + 60}] [expr {$sx + 50}] [expr {$y0 + 100}]
    label $net c metal4
    port make
}

# Write the layout
select top cell
set width [expr {[box width] / 200.0}]
set height [expr {[box height] / 200.0}]
cd $out_dir
gds write $top.gds
puts "layout done: $top.gds, $width x $height um"
quit -noprompt
