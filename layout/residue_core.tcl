# residue_core layout, drawn with the kit's device generators
#
# Every device is a single-finger generator cell with its own guard ring, which is its body
# contact. Devices stand in rows. A row's sources, drains, bodies and lower resistor ends
# drop on metal1 into a channel of metal2 tracks below it, and its gates and upper resistor
# ends rise into a channel above it, one track a net. Nets that leave a channel run on
# vertical metal3 trunks to the right of the rows. The capacitor arrays stand beyond the
# trunks and join them on metal4.

set out $::env(LAYOUT_DIR)
cd $out
load residue_core
units microns
snap internal
drc off

set models {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8
            r sky130_fd_pr__res_high_po_0p35}

# geometry helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.2}] [expr {$x+0.13}] [expr {$y+0.2}]
    rect m2 [expr {$x-0.2}] [expr {$y-0.13}] [expr {$x+0.2}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.25}] [expr {$x+0.16}] [expr {$y+0.25}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.16}] [expr {$x+0.25}] [expr {$y+0.16}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

# metal1 pieces of a generated cell, merged where they touch, in the cell's own um
proc touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

proc metal1_pieces {def {layer metal1}} {
    writeall force $def
    set file [open $def.mag]
    set text [read $file]
    close $file
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set pieces {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend pieces [lmap v [lrange $line 1 4] {expr {$v * $scale}}]
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        set merged {}
        foreach piece $pieces {
            set hit -1
            for {set i 0} {$i < [llength $merged]} {incr i} {
                if {[touching $piece [lindex $merged $i]]} {set hit $i; break}
            }
            if {$hit < 0} {
                lappend merged $piece
            } else {
                lassign [lindex $merged $hit] x1 y1 x2 y2
                lassign $piece px1 py1 px2 py2
                lset merged $hit [list [expr {min($x1,$px1)}] [expr {min($y1,$py1)}] \
                                       [expr {max($x2,$px2)}] [expr {max($y2,$py2)}]]
                set changed 1
            }
        }
        set pieces $merged
    }
    return [lsort -real -index 0 $pieces]
}

# place a generated cell with its lower left corner at x y, return its bounding box
proc place {inst type x y parameters} {
    box values $x $y $x $y
    magic::gencell sky130::$type $inst {*}$parameters
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select cell $inst
    return [box values]
}

# terminals of a placed cell: stubs go down from sources, drains, bodies and lower resistor
# ends, and up from gates and upper resistor ends
proc terminals {inst x0 y0 x1 y1} {
    select cell $inst
    set def [instance list celldef]
    set pieces [metal1_pieces $def]
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    set ends {}
    foreach piece $pieces {
        lassign $piece px1 py1 px2 py2
        lappend ends [list [expr {$xc + ($px1 + $px2) / 2.0}] [expr {$yc + $py1}] [expr {$yc + $py2}]]
    }
    return $ends
}

set stubs [dict create]

# channels whose tracks come in a set order from the row outwards, so that a quiet track
# lies on each side of the amplifier's inputs, one empty track away to keep their load low;
# shields without stubs there run to their trunks, and names from _ are empty tracks
set track_order [dict create \
    amplifier_n:above {vss _1 cinp _2 vdd _3 cinn _4 vcm} \
    amplifier_p:above {vss _1 cinp _2 vdd _3 cinn _4 vcm} \
    comparator_n:below {vss pn _1 pp vdd ln _2 lp vcm lnb _3 lpb gbr boutn _4 boutp gbp tail} \
    comparator_n:above {vss btp _1 btn vdd ln _2 lp vcm lnb _3 lpb gbr bclk} \
    comparator_p:below {vss pn _1 pp vdd ln _2 lp vcm lnb _3 lpb gbr boutn _4 boutp gbp} \
    comparator_p:above {vss ln _1 lp vdd lnb _2 lpb vcm bclk}]
set row_top 0.0
set row_right 0.0

proc add_stub {channel net x y} {
    global stubs
    dict lappend stubs $channel [list $net $x $y]
}

# one transistor of a row at x y, its terminals added to the row's channels; returns its box
proc transistor {name device x y} {
    global models
    lassign $device inst kind w l gate source drain body
    set bounds [place $inst [dict get $models $kind] $x $y \
        [list w $w l $l nf 1 botc 0 viagl 100 viagr 0]]
    set ends [terminals $inst {*}$bounds]
    if {[llength $ends] != 4} {error "$inst: expected 4 metal1 pieces, found [llength $ends]"}
    lassign $ends ring left middle right
    # the gate contact is the piece that reaches highest
    set sorted [lsort -real -index 2 [list $left $middle $right]]
    set gend [lindex $sorted 2]
    set rest [lsort -real -index 0 [lrange $sorted 0 1]]
    add_stub $name:above $gate [lindex $gend 0] [lindex $gend 2]
    add_stub $name:below $source [lindex $rest 0 0] [lindex $rest 0 1]
    add_stub $name:below $drain [lindex $rest 1 0] [lindex $rest 1 1]
    add_stub $name:below $body [lindex $ring 0] [lindex $ring 1]
    return $bounds
}

# a row of devices: {inst kind w l gate source drain body} or {inst r l top bottom body}
# for a resistor of segments in series, or {gap um} for space
proc row {name devices} {
    global models row_top row_right track_order
    set below [row_nets $devices below]
    set above [row_nets $devices above]
    if {[dict exists $track_order $name:above]} {
        set above [lsort -unique [concat $above [dict get $track_order $name:above]]]
    }
    if {[dict exists $track_order $name:below]} {
        set below [lsort -unique [concat $below [dict get $track_order $name:below]]]
    }
    set y [expr {$row_top + 1.2 + 0.6 * [llength $below]}]
    set x 0.0
    set top $y
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            set x [expr {$x + [lindex $device 1]}]
            continue
        }
        if {[lindex $device 0] eq "island"} {
            set x [island $name $device $x $y]
            global island_top
            set top [expr {max($top, $island_top)}]
            continue
        }
        set inst [lindex $device 0]
        set kind [lindex $device 1]
        if {$kind eq "r"} {
            # segments in series, joined on metal2 alternately at their upper and lower ends
            lassign $device inst kind length upper lower body
            set segments [expr {int(ceil($length / 10.0 - 1e-9))}]
            set piece [expr {$length / $segments}]
            set ends {}
            for {set i 0} {$i < $segments} {incr i} {
                set bounds [place ${inst}_$i [dict get $models r] $x $y \
                    [list l $piece nx 1 viagl 100 viagr 0]]
                lassign [terminals ${inst}_$i {*}$bounds] ring end1 end2
                if {[lindex $end1 2] > [lindex $end2 2]} {lassign [list $end1 $end2] end2 end1}
                add_stub $name:below $body [lindex $ring 0] [lindex $ring 1]
                lappend ends [list $end1 $end2]
                set x [expr {[lindex $bounds 2] + 0.6}]
                set top [expr {max($top, [lindex $bounds 3])}]
            }
            add_stub $name:below $lower [lindex $ends 0 0 0] [lindex $ends 0 0 1]
            for {set i 0} {$i < $segments - 1} {incr i} {
                set side [expr {$i % 2 == 0 ? 1 : 0}]
                set a [lindex $ends $i $side]
                set b [lindex $ends [expr {$i + 1}] $side]
                set yb [expr {([lindex $a 1] + [lindex $a 2]) / 2.0}]
                via1 [lindex $a 0] $yb
                via1 [lindex $b 0] $yb
                rect m2 [lindex $a 0] [expr {$yb - 0.13}] [lindex $b 0] [expr {$yb + 0.13}]
            }
            set last [lindex $ends end]
            if {$segments % 2 == 1} {
                add_stub $name:above $upper [lindex $last 1 0] [lindex $last 1 2]
            } else {
                add_stub $name:below $upper [lindex $last 0 0] [lindex $last 0 1]
            }
            continue
        }
        set bounds [transistor $name $device $x $y]
        set gap [expr {$kind eq "p" ? 1.4 : 0.4}]
        set x [expr {[lindex $bounds 2] + $gap}]
        set top [expr {max($top, [lindex $bounds 3])}]
    }
    global channels
    dict set channels $name:below [list $y -1]
    dict set channels $name:above [list $top 1]
    set row_right [expr {max($row_right, $x)}]
    set row_top [expr {$top + 1.2 + 0.6 * [llength $above]}]
}

# nets in a row's channels, in order, known before the row is drawn
proc row_nets {devices side} {
    set nets {}
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} continue
        if {[lindex $device 0] eq "island"} {
            set list [row_nets [lindex $device 2] $side]
            if {$side eq "below"} {set list [linsert $list 0 [lindex $device 1]]}
        } elseif {[lindex $device 1] eq "r"} {
            lassign $device inst kind length upper lower body
            set segments [expr {int(ceil($length / 10.0 - 1e-9))}]
            set list [expr {$side eq "below" ? [list $lower $body] : {}}]
            if {($segments % 2 == 1) == ($side eq "above")} {lappend list $upper}
        } else {
            lassign $device inst kind w l gate source drain body
            set list [expr {$side eq "below" ? [list $source $drain $body] : [list $gate]}]
        }
        foreach net $list {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# nfets whose bodies are their own nets sit in a deep n-well with an n-well ring, which is
# tapped on its left side; the devices stand 2.6 um in from the ring's outer edge
set island_top 0.0

proc island {name device x y} {
    global models island_top
    lassign $device word tap devices
    set x0 $x
    set x [expr {$x + 2.6}]
    set top 0.0
    foreach inner $devices {
        set bounds [transistor $name $inner $x [expr {$y + 2.6}]]
        set x [expr {[lindex $bounds 2] + 0.4}]
        set top [expr {max($top, [lindex $bounds 3])}]
    }
    set x1 [expr {$x - 0.4 + 2.6}]
    set y1 [expr {$top + 2.6}]
    # deep n-well 2.1 um out from the devices, n-well 0.5 um beyond it and 1.1 um into it
    rect dnwell [expr {$x0 + 0.5}] [expr {$y + 0.5}] [expr {$x1 - 0.5}] [expr {$y1 - 0.5}]
    rect nwell $x0 $y [expr {$x0 + 1.6}] $y1
    rect nwell [expr {$x1 - 1.6}] $y $x1 $y1
    rect nwell $x0 $y $x1 [expr {$y + 1.6}]
    rect nwell $x0 [expr {$y1 - 1.6}] $x1 $y1
    rect nsubdiff [expr {$x0 + 0.5}] [expr {$y + 1.8}] [expr {$x0 + 1.1}] [expr {$y1 - 1.8}]
    rect nsubdiffcont [expr {$x0 + 0.715}] [expr {$y + 1.9}] [expr {$x0 + 0.885}] [expr {$y1 - 1.9}]
    rect li [expr {$x0 + 0.715}] [expr {$y + 1.8}] [expr {$x0 + 0.885}] [expr {$y1 - 1.8}]
    rect mcon [expr {$x0 + 0.715}] [expr {$y + 1.9}] [expr {$x0 + 0.885}] [expr {$y1 - 1.9}]
    rect m1 [expr {$x0 + 0.67}] [expr {$y + 1.8}] [expr {$x0 + 0.93}] [expr {$y1 - 1.8}]
    add_stub $name:below $tap [expr {$x0 + 0.8}] [expr {$y + 1.8}]
    set island_top $y1
    return [expr {$x1 + 0.4}]
}

# tracks in every channel, and trunks for nets that leave one
set trunks [dict create]
set trunk_y [dict create]

# The two nets of each pair get tracks of the same span in every channel and trunks of the
# same length, because a source node that carries more wiring than its partner turns the
# sources' common-mode travel into an input offset.
set pairs {{sna snb} {spa spb} {dna dnb} {dpa dpb} {cinp cinn} {btp btn} {pn pp} {ln lp}
           {lnb lpb} {boutp boutn}}

proc route {outside nearest local} {
    global stubs channels row_right trunks trunk_y
    set count [dict create]
    foreach net $nearest {dict set count $net 0}
    dict for {channel list} $stubs {
        foreach net [lsort -unique [lmap stub $list {lindex $stub 0}]] {dict incr count $net}
    }
    set x [expr {$row_right + 1.5}]
    dict for {net n} $count {
        if {[string index $net 0] eq "_"} {
            set x [expr {$x + 1.0}]
            continue
        }
        if {$net in $local} {
            # a short link between two facing channels, at the middle of its stubs
            set xs {}
            dict for {channel list} $stubs {
                foreach stub $list {
                    if {[lindex $stub 0] eq $net} {lappend xs [lindex $stub 1]}
                }
            }
            set xs [lsort -real $xs]
            dict set trunks $net [lindex $xs [expr {[llength $xs] / 2}]]
            dict set trunk_y $net {}
        } elseif {$n > 1 || $net in $outside} {
            dict set trunks $net $x
            dict set trunk_y $net {}
            set x [expr {$x + 1.0}]
        }
    }
    # the comparator's links stand in mirrored pairs about its tail device
    set axis {}
    foreach stub [dict get $stubs comparator_n:above] {
        if {[lindex $stub 0] eq "bclk"} {set axis [lindex $stub 1]}
    }
    if {$axis eq ""} {error "no tail gate in the comparator row"}
    global comparator_axis
    set comparator_axis $axis
    foreach {left right offset} {pn pp 1.2 ln lp 2.4} {
        dict set trunks $left [expr {$axis - $offset}]
        dict set trunks $right [expr {$axis + $offset}]
    }

    # the buffer nodes link beside their buffers at the ends of the rows
    set xs [lsort -real [lmap stub [dict get $stubs comparator_n:below] {
        if {[lindex $stub 0] ne "lnb"} continue
        lindex $stub 1
    }]]
    if {$xs eq ""} {error "no buffer stub in the comparator row"}
    set offset [expr {$axis - [lindex $xs 0]}]
    dict set trunks lnb [expr {$axis - $offset}]
    dict set trunks lpb [expr {$axis + $offset}]

    # links closer than 1 um to another are moved along
    set placed {}
    foreach net $local {
        if {![dict exists $trunks $net]} continue
        set lx [dict get $trunks $net]
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $placed {
                if {abs($lx - $other) < 1.0} {
                    set lx [expr {$other + 1.0}]
                    set moved 1
                }
            }
        }
        dict set trunks $net $lx
        lappend placed $lx
    }
    foreach net $outside {
        if {![dict exists $trunks $net]} {
            dict set trunks $net $x
            dict set trunk_y $net {}
            set x [expr {$x + 1.0}]
        }
    }
    global track_order
    dict for {channel list} $stubs {
        lassign [dict get $channels $channel] base direction
        set order {}
        if {[dict exists $track_order $channel]} {set order [dict get $track_order $channel]}
        foreach stub $list {
            if {[lindex $stub 0] ni $order} {lappend order [lindex $stub 0]}
        }
        set span [lmap stub $list {lindex $stub 1}]
        global pairs
        set extent [dict create]
        foreach net $order {
            set xs [lmap stub $list {expr {[lindex $stub 0] eq $net ? [lindex $stub 1] : [continue]}}]
            if {[llength $xs]} {dict set extent $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]}
        }
        # In the comparator's mirrored rows the two nets of a linked pair already run
        # about equal lengths, and joining their spans would run both over the whole row,
        # so the shorter one is only lengthened away from the axis.
        global comparator_axis
        foreach pair $pairs {
            lassign $pair a b
            if {[dict exists $extent $a] && [dict exists $extent $b]} {
                lassign [dict get $extent $a] a1 a2
                lassign [dict get $extent $b] b1 b2
                set mirrored [expr {[string match comparator* $channel] && $a in $local
                                    && ($a1 + $a2 < 2 * $comparator_axis) != ($b1 + $b2 < 2 * $comparator_axis)}]
                if {!$mirrored} {
                    dict set extent $a [list [expr {min($a1,$b1)}] [expr {max($a2,$b2)}]]
                    dict set extent $b [dict get $extent $a]
                    continue
                }
                set extra [expr {($a2 - $a1) - ($b2 - $b1)}]
                foreach net [list $b $a] sign {1 -1} {
                    set grow [expr {$sign * $extra}]
                    if {$grow <= 0} continue
                    lassign [dict get $extent $net] x1 x2
                    if {$x1 + $x2 < 2 * $comparator_axis} {
                        dict set extent $net [list [expr {$x1 - $grow}] $x2]
                    } else {
                        dict set extent $net [list $x1 [expr {$x2 + $grow}]]
                    }
                }
            }
        }
        set k 0
        foreach net $order {
            if {[string index $net 0] eq "_"} {
                incr k
                continue
            }
            set y [expr {$base + $direction * (0.6 + 0.6 * $k)}]
            if {[dict exists $extent $net]} {
                lassign [dict get $extent $net] x1 x2
                if {$net in $local} {
                    set x1 [expr {min($x1, [dict get $trunks $net])}]
                    set x2 [expr {max($x2, [dict get $trunks $net])}]
                }
            } else {
                set x1 [tcl::mathfunc::min {*}$span]
                set x2 [tcl::mathfunc::max {*}$span]
            }
            if {[dict exists $trunks $net] && $net ni $local} {
                set x2 [dict get $trunks $net]
                via2 $x2 $y
                dict lappend trunk_y $net $y
            } elseif {$net in $local} {
                via2 [dict get $trunks $net] $y
                dict lappend trunk_y $net $y
            }
            rect m2 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
            foreach stub $list {
                lassign $stub name sx sy
                if {$name ne $net} continue
                rect m1 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $y
                via1 $sx $y
            }
            incr k
        }
    }
}

# vertical metal3 for every trunk, once the capacitors have added their straps
proc trunks_draw {} {
    global trunks trunk_y pairs
    foreach pair $pairs {
        lassign $pair a b
        if {[dict exists $trunk_y $a] && [dict exists $trunk_y $b]} {
            set ys [concat [dict get $trunk_y $a] [dict get $trunk_y $b]]
            set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
            dict set trunk_y $a [concat [dict get $trunk_y $a] $span]
            dict set trunk_y $b [concat [dict get $trunk_y $b] $span]
        }
    }
    dict for {net x} $trunks {
        set ys [dict get $trunk_y $net]
        if {[llength $ys] == 0} {error "trunk $net connects nothing"}
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect m3 [expr {$x - 0.25}] [expr {$y1 - 0.3}] [expr {$x + 0.25}] [expr {$y2 + 0.3}]
    }
}

# a port label on the top end of its trunk
proc pin {net} {
    global trunks trunk_y
    set x [dict get $trunks $net]
    set y [expr {[tcl::mathfunc::max {*}[dict get $trunk_y $net]] + 0.2}]
    box values [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    label $net c metal3
    port make
}

# a MIM array in the capacitor column: its top plates join on a metal4 bar above it, its
# bottom plates on a metal3 sheet under it, and each plate reaches its trunk on metal4
set cap_x 0.0
set cap_y 0.0

proc capacitor {inst w l nx ny top bottom} {
    global cap_x cap_y trunk_y trunks
    set bounds [place $inst sky130_fd_pr__cap_mim_m3_1 [expr {$cap_x + 2.0}] [expr {$cap_y + 1.0}] \
        [list w $w l $l wmin 1 lmin 1 wmax 60 lmax 60 nx $nx ny $ny bconnect 0 tconnect 1]]
    lassign $bounds x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    select cell $inst
    set def [instance list celldef]
    set plates [metal1_pieces $def mimcap]
    # bottom plates: each row of cells joined into one metal3 strip, and the strips joined by
    # a spine on the left, so that no metal3 lies under the top plates' metal4 between rows
    set rows {}
    foreach piece [metal1_pieces $def metal3] {
        lassign $piece px1 py1 px2 py2
        set key [format %.3f $py1]
        if {[dict exists $rows $key]} {
            lassign [dict get $rows $key] ax1 ay1 ax2 ay2
            dict set rows $key [list [expr {min($ax1,$px1)}] $ay1 [expr {max($ax2,$px2)}] [expr {max($ay2,$py2)}]]
        } else {
            dict set rows $key $piece
        }
    }
    set spine_y1 $y2
    set spine_y2 $y1
    dict for {key piece} $rows {
        lassign $piece px1 py1 px2 py2
        rect m3 [expr {$x1 - 1.6}] [expr {$yc + $py1}] [expr {$xc + $px2}] [expr {$yc + $py2}]
        set spine_y1 [expr {min($spine_y1, $yc + $py1)}]
        set spine_y2 [expr {max($spine_y2, $yc + $py2)}]
    }
    rect m3 [expr {$x1 - 1.6}] $spine_y1 [expr {$x1 - 0.4}] $spine_y2
    set yb [expr {$spine_y1 + 0.3}]
    via3 [expr {$x1 - 1.0}] $yb
    rect m4 [dict get $trunks $bottom] [expr {$yb - 0.25}] [expr {$x1 - 1.0}] [expr {$yb + 0.25}]
    via3 [dict get $trunks $bottom] $yb
    dict lappend trunk_y $bottom $yb
    # each top plate's metal4 rises to a bar above the array
    set yt [expr {$y2 + 0.9}]
    foreach piece [metal1_pieces $def metal4] {
        lassign $piece px1 py1 px2 py2
        set over 0
        foreach plate $plates {
            if {[touching $piece $plate]} {set over 1; break}
        }
        if {!$over} continue
        set mx [expr {$xc + ($px1 + $px2) / 2.0}]
        rect m4 [expr {$mx - 0.2}] [expr {$yc + $py2 - 0.3}] [expr {$mx + 0.2}] $yt
    }
    rect m4 [dict get $trunks $top] [expr {$yt - 0.3}] $x2 [expr {$yt + 0.3}]
    via3 [dict get $trunks $top] $yt
    dict lappend trunk_y $top $yt
    set cap_y [expr {$yt + 2.0}]
}

# rows, from the bottom; each device is {inst kind w l gate source drain body}

# timeout resistor
row timeout {
    {XRto r 300 tor to vss}
}

# bias string
row bias {
    {XRb1 r 70 vdd gbn vss}
    {XRb2 r 30 gbn gbr vss}
    {XRb4 r 30 gbr gbp vss}
    {XRb3 r 50 gbp vss vss}
}

# done latch and control, nfets
row logic_n {
    {XMtor n 0.42 0.15 ampb vss to vss}
    {XMxa n 1 0.15 amp y x vss}
    {XMxt n 0.42 0.15 trd vss y vss}
    {XMxo n 0.42 0.15 to vss y vss}
    {XMxl n 0.42 0.15 done vss y vss}
    {XMdn n 0.84 0.15 x vss done vss}
    {XMa1n n 3 0.15 amp vss ampb vss}
    {XMa2n n 3 0.15 ampb vss ampd vss}
    {XMe1n n 2 0.15 ampb vss en vss}
    {XMe2n n 2 0.15 done vss en vss}
    {XMe3n n 2 0.15 en vss enb vss}
}

# the same, pfets
row logic_p {
    {XMtop p 0.84 0.15 ampb vdd tor vdd}
    {XMxp p 0.84 0.15 amp vdd x vdd}
    {XMxk p 0.42 1 done vdd x vdd}
    {XMdp p 1.68 0.15 x vdd done vdd}
    {XMa1p p 6 0.15 amp vdd ampb vdd}
    {XMa2p p 6 0.15 ampb vdd ampd vdd}
    {XMe1p p 4 0.15 ampb vdd en1 vdd}
    {XMe2p p 4 0.15 done en1 en vdd}
    {XMe3p p 4 0.15 en vdd enb vdd}
}

# idle clamps, pfets
row clamp_p {
    {XMclpt_1 p 10 0.15 ampd vdd pt vdd}
    {XMclpt_2 p 10 0.15 ampd vdd pt vdd}
    {XMclpt_3 p 10 0.15 ampd vdd pt vdd}
    {XMclpt_4 p 10 0.15 ampd vdd pt vdd}
    {XMclpa_1 p 10 0.15 ampd vdd spa vdd}
    {XMclpa_2 p 10 0.15 ampd vdd spa vdd}
    {XMclpb_1 p 10 0.15 ampd vdd spb vdd}
    {XMclpb_2 p 10 0.15 ampd vdd spb vdd}
}

# idle clamps and cascode gate switches, nfets
row switch_n {
    {XMgnn nl 4 0.15 en gbn gcn vss}
    {XMgno n 1 0.15 enb vss gcn vss}
    {XMgp nl 4 0.15 en gbp gcp vss}
    {XMclsa n 10 0.15 ampb vss sna vss}
    {XMclsb n 10 0.15 ampb vss snb vss}
    {XMclnb_1 n 10 0.15 ampb vss nb vss}
    {XMclnb_2 n 10 0.15 ampb vss nb vss}
}

# amplifier nfets: the input pair in common centroid, each device in its own deep n-well
# because its body is its source, so that both sources see the same wells, with a dummy
# at each end; then the done reference, which sits here to keep the sense node short, and
# the cascodes and output resets nearest the trunks, to keep the outputs short
row amplifier_n {
    {XMdna_1 nl 6.4 0.15 vss vss vss vss}
    {gap 1}
    {island vdd {{XMna_1 nl 6.4 0.15 cinp sna dna sna}}}
    {gap 5}
    {island vdd {{XMnb_1 nl 6.4 0.15 cinn snb dnb snb}}}
    {gap 5}
    {island vdd {{XMnb_2 nl 6.4 0.15 cinn snb dnb snb}}}
    {gap 5}
    {island vdd {{XMna_2 nl 6.4 0.15 cinp sna dna sna}}}
    {gap 1}
    {XMdna_2 nl 6.4 0.15 vss vss vss vss}
    {gap 2}
    {XMsr n 2.5 2.6 gbr srs sense vss}
    {XMse n 0.84 0.15 gcn vss srs vss}
    {XMs1n n 0.42 0.15 sense vss trd vss}
    {XMdcn_1 nl 4.8 0.15 vss vss vss vss}
    {XMcna_1 nl 4.8 0.15 gcn dna btn vss}
    {XMcnb_1 nl 4.8 0.15 gcn dnb btp vss}
    {XMcnb_2 nl 4.8 0.15 gcn dnb btp vss}
    {XMcna_2 nl 4.8 0.15 gcn dna btn vss}
    {XMdcn_2 nl 4.8 0.15 vss vss vss vss}
    {XMzpn nl 4 0.15 ampb vcm btp vss}
    {XMznn nl 4 0.15 ampb vcm btn vss}
    {XMzeq nl 4 0.15 ampb btn btp vss}
}

# amplifier pfets: the input pair in common centroid with dummies, each device in its own
# n-well on its source, the replicas, the cascode gate switches, and the cascodes and output
# resets nearest the trunks
row amplifier_p {
    {XMsp p 0.42 0.15 amp vdd sense vdd}
    {XMs1p p 0.84 0.15 sense vdd trd vdd}
    {XMra p 0.84 0.15 cinp spa sense spa}
    {XMrb p 0.84 0.15 cinn spb sense spb}
    {XMdpa_1 p 9.5 0.15 vdd vdd vdd vdd}
    {XMpa_1 p 9.5 0.15 cinp spa dpa spa}
    {XMpb_1 p 9.5 0.15 cinn spb dpb spb}
    {XMpb_2 p 9.5 0.15 cinn spb dpb spb}
    {XMpa_2 p 9.5 0.15 cinp spa dpa spa}
    {XMdpa_2 p 9.5 0.15 vdd vdd vdd vdd}
    {XMgn p 4 0.15 enb gbn gcn vdd}
    {XMgpo p 2 0.15 en vdd gcp vdd}
    {XMdcp_1 p 9.5 0.15 vdd vdd vdd vdd}
    {XMcpa_1 p 9.5 0.15 gcp dpa btn vdd}
    {XMcpb_1 p 9.5 0.15 gcp dpb btp vdd}
    {XMcpb_2 p 9.5 0.15 gcp dpb btp vdd}
    {XMcpa_2 p 9.5 0.15 gcp dpa btn vdd}
    {XMdcp_2 p 9.5 0.15 vdd vdd vdd vdd}
    {XMzpp p 4 0.15 ampd vcm btp vdd}
    {XMznp p 4 0.15 ampd vcm btn vdd}
}

# backend comparator nfets, mirrored about the tail, its input pair in common centroid with
# dummies; a latch is as unbalanced as the capacitance on its two halves
row comparator_n {
    {XMo2n n 2.52 0.15 lnb vss boutn vss}
    {XMo1n n 0.84 0.15 ln vss lnb vss}
    {XMc3 n 3 0.3 lp pn ln vss}
    {XMdc_1 n 5 0.35 vss vss vss vss}
    {XMc1_1 n 5 0.35 btp tail pn vss}
    {XMc2_1 n 5 0.35 btn tail pp vss}
    {XMct n 6 0.15 bclk vss tail vss}
    {XMc2_2 n 5 0.35 btn tail pp vss}
    {XMc1_2 n 5 0.35 btp tail pn vss}
    {XMdc_2 n 5 0.35 vss vss vss vss}
    {XMc4 n 3 0.3 ln pp lp vss}
    {XMo3n n 0.84 0.15 lp vss lpb vss}
    {XMo4n n 2.52 0.15 lpb vss boutp vss}
}

# the same, pfets, mirrored in the same way
row comparator_p {
    {XMo2p p 5.04 0.15 lnb vdd boutn vdd}
    {XMo1p p 1.68 0.15 ln vdd lnb vdd}
    {XMc9 p 1.5 0.15 bclk vdd pn vdd}
    {XMc7 p 1.5 0.15 bclk vdd ln vdd}
    {XMc5 p 3 0.3 lp vdd ln vdd}
    {XMc6 p 3 0.3 ln vdd lp vdd}
    {XMc8 p 1.5 0.15 bclk vdd lp vdd}
    {XMc10 p 1.5 0.15 bclk vdd pp vdd}
    {XMo3p p 1.68 0.15 lp vdd lpb vdd}
    {XMo4p p 5.04 0.15 lpb vdd boutp vdd}
}

set ports {cinp cinn btp btn amp done bclk boutp boutn vcm vdd vss}
# The trunks nearest the rows carry the amplifier's outputs and inputs, whose wiring
# capacitance lowers the gain and loads the coarse plates. A quiet trunk stands between the
# two of each pair, because their coupling counts twice for a differential signal.
# The comparator's latch nodes and the sense node join their two rows by short links in
# place, because the way to the trunks and back would load them tenfold.
route [concat $ports {sna snb spa spb nb pt gbn gbp gbr to}] \
    {btp vcm btn vss _1 cinp _2 vdd _3 cinn _4 gbr sna snb gbp spa spb gbn} \
    {ln lp lnb lpb pn pp sense}

# capacitor column: {inst w l nx ny top bottom}
set cap_x [expr {[tcl::mathfunc::max {*}[dict values $trunks]] + 2.0}]
foreach cap {
    {XCgbn 35 35 1 1 gbn vss}
    {XCgbp 35 35 1 1 gbp vss}
    {XCgbr 10 10 1 1 gbr vss}
    {XCto 10 10 1 1 to vss}
    {XCbna 2.3 2.3 1 1 sna vss}
    {XCbnb 2.3 2.3 1 1 snb vss}
    {XCres 50 50 1 1 nb pt}
    {XCdna 1 1 56 15 sna nb}
    {XCdnb 1 1 56 15 snb nb}
    {XCdpa 1 1 56 15 pt spa}
    {XCdpb 1 1 56 15 pt spb}
} {
    capacitor {*}$cap
}

trunks_draw
foreach net $ports {pin $net}
select top cell
if {[lsearch [cellname list allcells] "(UNNAMED)"] >= 0} {cellname delete "(UNNAMED)"}
writeall force
puts "residue_core drawn, [box values] um"
if {![info exists ::env(LAYOUT_KEEP_OPEN)]} {quit -noprompt}
