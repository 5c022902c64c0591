# Detector core layout from the kit's Magic device generators (run by make layout)

if {![info exists out]} {set out build/gds/det_core_magic.gds}
if {![info exists top]} {set top det_core}

# Drawing primitives

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

set widths {m1 0.2 m2 0.3 m3 0.3 m4 0.3 m5 0.3 m6 2.0}

# A manhattan path, horizontal first where a step turns
proc wire {layer args} {
    global widths
    set width [dict get $widths $layer]
    if {[llength $args] % 2} {set width [lindex $args 0]; set args [lrange $args 1 end]}
    set h [expr {$width / 2.0}]
    lassign $args x y
    foreach {nx ny} [lrange $args 2 end] {
        foreach {x1 y1 x2 y2} [list $x $y $nx $y $nx $y $nx $ny] {
            if {$x1 == $x2 && $y1 == $y2 && ($nx != $x || $ny != $y)} continue
            rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
        }
        set x $nx
        set y $ny
    }
}

# Stacked vias from metal $from up to metal $to. The pads meet the area rules unless a narrower one is asked
# for where a wire of the same net continues the pad.
proc via {x y from to {pad 0.42}} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$level < 5} {
            square via$level $x $y 0.3
            if {$level > 1} {square m$level $x $y $pad}
            if {$upper < $to || $upper > 2} {square m$upper $x $y $pad}
        } else {
            square m5 $x $y 1.2
            square via5 $x $y 0.9
            square m6 $x $y 1.8
        }
    }
}

# A via1 on a gate contact, kept short in y to hold the gate's spacing to the diffusion contacts
proc gate_via {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
}

# A substrate (psd) or n-well (nsd) tap ring on the given outline, with metal1 over its contacts
proc tapring {kind x1 y1 x2 y2} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect $kind [expr {$a - 0.07}] [expr {$b - 0.07}] [expr {$c + 0.07}] [expr {$d + 0.07}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect $contact $a $b $c $d
    }
}

proc label_at {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# Devices

array set made {}

proc device {name kind x y params {flip ""}} {
    global made
    set key [list $kind {*}$params]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$kind {*}$params]
    }
    box values 0 0 0 0
    if {$flip eq ""} {
        getcell $made($key) child 0 0 parent $x $y
    } else {
        getcell $made($key) child 0 0 parent $x $y $flip
    }
    identify $name
}

# Where a generated cell's label lies in the top cell
proc at {name label} {
    findlabel $name/$label
    lrange [box values] 0 1
}

# A transistor from the kit's generator with its own guard ring. Drains are strapped on metal2 on the gate's
# side of the centre line and sources on the other, and each terminal runs out on metal2 to the side given in
# $sides. A device under 1 um wide has room for one via a stripe, so its drain and source must leave on
# opposite sides. Gates are joined on the generator's gate bar. An nMOS ring reaches VSS through the
# substrate unless B is listed.
set strap_gap 0.3
array set ends {}

proc mos {name kind w l nf x y {sides {D left S left G left}} {flip ""}} {
    global strap_gap ends
    set params [list w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    if {$nf == 1} {lappend params set_y_to_guard 1.2}
    if {$w < 0.4} {lappend params set_x_to_guard 1.0}
    device $name $kind $x $y $params $flip
    lassign [at $name [expr {$nf == 1 ? "D" : "D0"}]] x0 yc
    lassign [at $name [expr {$nf == 1 ? "S" : "S1"}]] x1
    lassign [at $name B] bx by
    set pitch [expr {$x1 - $x0}]
    set d [expr {$w < 1.0 ? 0.0 : ($flip eq "v" ? -$strap_gap : $strap_gap)}]
    set lo [expr {min($x0, $x0 + $nf * $pitch)}]
    set hi [expr {max($x0, $x0 + $nf * $pitch)}]
    set half [expr {abs($by - $yc)}]
    if {$kind eq "sg13_lv_pmos" && ![dict exists $sides B]} {dict set sides B [dict get $sides G]}
    foreach terminal {D S} parity {0 1} offset [list $d [expr {-$d}]] {
        if {![dict exists $sides $terminal]} continue
        set ys [expr {$yc + $offset}]
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set sx [expr {$x0 + $i * $pitch}]
            if {$w < 0.4} {
                # A channel narrower than a contact leaves small contact pads between the gate's two
                # contact bars, so the via is kept flat and its pad grows outwards.
                set out [expr {($i ? 1 : -1) * ($pitch > 0 ? 1 : -1)}]
                rect m1 [expr {$sx - 0.15 * $out}] [expr {$ys - 0.11}] [expr {$sx + 0.5 * $out}] [expr {$ys + 0.11}]
                rect m1 [expr {$sx + 0.2 * $out}] [expr {$ys - 0.25}] [expr {$sx + 0.5 * $out}] [expr {$ys + 0.25}]
                gate_via $sx $ys
            } else {
                via $sx $ys 1 2
            }
        }
        if {$d != 0} {wire m2 $lo $ys $hi $ys}
        set side [dict get $sides $terminal]
        if {$side eq "in"} {
            # strap only, reached from above
            set ends($name,$terminal) [list $lo $ys]
            continue
        }
        set reach [expr {$side eq "left" ? $lo - $half - 0.8 : $hi + $half + 0.8}]
        set start [expr {$side eq "left" ? $lo : $hi}]
        if {$d == 0} {set start [expr {$x0 + $parity * $pitch}]}
        wire m2 $start $ys $reach $ys
        set ends($name,$terminal) [list $reach $ys]
    }
    foreach terminal {G B} point [list [at $name G] [list $bx $by]] {
        if {![dict exists $sides $terminal]} continue
        lassign $point px py
        set side [dict get $sides $terminal]
        set reach [expr {$side eq "left" ? $lo - $half - 0.8 : $hi + $half + 0.8}]
        if {$terminal eq "G" && $nf == 1} {
            # A single gate's contact is too small alone; both are lengthened outwards and the via sits on
            # the extension, clear of the drain and source vias.
            foreach gy [list $py [expr {2 * $yc - $py}]] {
                set sign [expr {$gy > $yc ? 1 : -1}]
                rect m1 [expr {$px - 0.15}] [expr {$gy - 0.08 * $sign}] [expr {$px + 0.15}] [expr {$gy + 0.45 * $sign}]
            }
            set py [expr {$py + ($py > $yc ? 0.3 : -0.3)}]
            gate_via $px $py
        } elseif {$terminal eq "G"} {
            gate_via $px $py
        } else {
            # The ring is tapped just outside itself, clear of the stripes' ends.
            set out [expr {$py > $yc ? 1 : -1}]
            rect m1 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$py + 0.5 * $out}]
            set py [expr {$py + 0.35 * $out}]
            via $px $py 1 2
        }
        wire m2 $px $py $reach $py
        set ends($name,$terminal) [list $reach $py]
    }
}

# A row of fingers from one generated device, for matched sets, placed by its first stripe at x. Each
# stripe's net rises on metal2 to its metal3 track above the row; gates are contacted below, on a metal2 or
# metal3 bus each, and a dummy's gate at either end is tied to the net of its outer stripe. A track or bus
# named in $left runs out to the x given there and steps down to a metal2 branch point.
proc fingers {name w l stripes gates x y tracks buses left} {
    global ends
    set nf [llength $gates]
    set params [list w $w l $l nf $nf guard 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0]
    device $name sg13_lv_nmos $x $y $params v
    lassign [at $name D0] x0 yc
    if {abs($x0 - $x) > 0.001} {
        # The row is placed by its first stripe.
        select cell $name
        delete
        device $name sg13_lv_nmos [expr {2 * $x - $x0}] $y $params v
        lassign [at $name D0] x0 yc
    }
    set pitch [expr {[lindex [at $name S1] 0] - $x0}]
    set last [expr {$x0 + $nf * $pitch}]
    lassign [at $name G0] gx gy
    tapring psd [expr {$x0 - 1.5}] [expr {$gy - 1.2}] [expr {$last + 1.5}] [expr {2 * $yc - $gy + 1.2}]
    set i 0
    foreach net $stripes {
        set sx [expr {$x0 + $i * $pitch}]
        set ty [expr {$yc + [dict get $tracks $net]}]
        via $sx $yc 1 2
        wire m2 $sx $yc $sx $ty
        via $sx $ty 2 3 0.3
        incr i
    }
    set i 0
    foreach net $gates {
        lassign [at $name G$i] gx gy
        gate_via $gx $gy
        rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.32}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
        rect m1 [expr {$gx - 0.15}] [expr {2 * $yc - $gy - 0.08}] [expr {$gx + 0.15}] [expr {2 * $yc - $gy + 0.32}]
        if {[dict exists $buses $net]} {
            lassign [dict get $buses $net] layer dy
            set by [expr {$yc - $dy}]
            if {$layer eq "m2"} {
                wire m2 $gx $gy $gx $by
            } else {
                rect m2 [expr {$gx - 0.15}] [expr {$gy - 0.35}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
                square via2 $gx $gy 0.3
                wire m3 $gx $gy $gx $by
            }
            dict lappend reached $net $gx
        } else {
            set side [expr {$i == 0 ? $x0 - 0.8 : $last + 0.8}]
            set ty [expr {$yc + [dict get $tracks $net]}]
            wire m2 $gx $gy $side $gy $side $ty
            via $side $ty 2 3
        }
        incr i
    }
    dict for {net dy} $tracks {
        set ty [expr {$yc + $dy}]
        set from [expr {[dict exists $left $net] ? [dict get $left $net] : $x0 - 0.8}]
        wire m3 $from $ty [expr {$last + 0.8}] $ty
        if {[dict exists $left $net]} {
            via $from $ty 2 3
            set ends($name,$net) [list $from $ty]
        }
    }
    dict for {net bus} $buses {
        lassign $bus layer dy
        set by [expr {$yc - $dy}]
        set gates_x [dict get $reached $net]
        set from [expr {[dict exists $left $net] ? [dict get $left $net] : [tcl::mathfunc::min {*}$gates_x]}]
        wire $layer $from $by [tcl::mathfunc::max {*}$gates_x] $by
        if {[dict exists $left $net]} {
            if {$layer eq "m3"} {via $from $by 2 3}
            set ends($name,$net) [list $from $by]
        }
    }
    return [list $x0 $last $yc]
}

proc end {name terminal} {
    global ends
    return $ends($name,$terminal)
}

# A vertical trunk on metal $level+1 at x, joining branches on metal $level that end at the given points.
# Each column of devices has its trunks on one side, so no branch crosses another of the same metal.
proc trunk {x level args} {
    set ys {}
    foreach point $args {
        lassign $point px py
        if {$px != $x} {wire m$level $px $py $x $py}
        via $x $py $level [expr {$level + 1}]
        lappend ys $py
    }
    wire m[expr {$level + 1}] $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# An rppd cell's terminal taken out on metal2 to the given height, past its guard ring
proc rise {name label y} {
    lassign [at $name $label] px py
    wire m2 $px $py $px $y
    return [list $px $y]
}

# Tie both ends of each dummy in a resistor cell to its guard ring, so that it drops out of the netlist
proc dummies {name args} {
    foreach k $args {
        set up [expr {[lindex [at $name R1_$k] 1] > [lindex [at $name R2_$k] 1] ? 0.8 : -0.8}]
        foreach end {R1 R2} step [list $up [expr {-$up}]] {
            lassign [at $name ${end}_$k] px py
            rect m1 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$py + $step}]
            square m2 $px $py 0.42
        }
    }
}

# Filter: 7.8 kOhm a side, 2 x 2.5 pF across the outputs, 1 pF a side to ground
#
# The across-the-outputs capacitors are four 29 um units in one column (two make one 41 um capacitor), top
# plates to OUTP, OUTN, OUTN, OUTP from the bottom, so both outputs see the same bottom-plate load. OUTN runs
# on the left of the column and OUTP on the right, each on Metal5 and TopMetal1 together.
set lpf_sizes {
    r      {w 1 l 30 nx 4 bar 0}
    across {w 29 l 29}
    ground {w 26 l 26}
}

proc lpf {x y} {
    global lpf_sizes
    set cx [expr {$x + 40}]
    set rx [expr {$x + 6}]
    set ry [expr {$y + 95}]

    # resistors, with a dummy on each side
    device lpf_r rppd $rx $ry [dict get $lpf_sizes r]
    dummies lpf_r 0 3
    set top [expr {$ry + 17.5}]
    foreach k {1 2} net {p n} rise {0 1.1} {
        lassign [at lpf_r R1_$k] px py
        wire m2 $px $py $px [expr {$top + $rise}]
        via $px [expr {$top + $rise}] 2 4
        set out($net) [list $px [expr {$top + $rise}]]
        lassign [at lpf_r R2_$k] px py
        wire m2 $px $py $px [expr {$ry - 18.5 - $rise}]
        dict set pins in$net [list $px [expr {$ry - 18.5 - $rise}]]
    }

    # capacitor column
    set ys {}
    set cy [expr {$y + 14}]
    device lpf_ccn cap_cmim $cx $cy [dict get $lpf_sizes ground]
    set bottom $cy
    set cy [expr {$cy + 13.6 + 2.8 + 15.1}]
    foreach name {lpf_c1a lpf_c2a lpf_c2b lpf_c1b} {
        device $name cap_cmim $cx $cy [dict get $lpf_sizes across]
        lappend ys $cy
        set cy [expr {$cy + 33}]
    }
    set cy [expr {$cy - 33 + 15.1 + 2.8 + 13.6}]
    device lpf_ccp cap_cmim $cx $cy [dict get $lpf_sizes ground]
    set topcap $cy
    set left [expr {$cx - 19.1}]
    set right [expr {$cx + 19.1}]
    foreach bus [list $left $right] from [list $bottom [lindex $ys 0]] to [list [lindex $ys 3] $topcap] {
        wire m5 3.0 $bus $from $bus $to
        wire m6 3.0 $bus $from $bus $to
        via $bus $from 5 6
        via $bus $to 5 6
    }
    foreach cy [list $bottom {*}$ys $topcap] plate {left right left left right right} {
        set edge [expr {$plate eq "left" ? $cx - 12.0 : $cx + 12.0}]
        set bus [expr {$plate eq "left" ? $left : $right}]
        set other [expr {$plate eq "left" ? $right : $left}]
        wire m6 3.0 $edge $cy $bus $cy
        if {$cy != $bottom && $cy != $topcap} {
            rect m5 [expr {$plate eq "left" ? $cx + 14.8 : $cx - 14.8}] [expr {$cy - 1.5}] $other [expr {$cy + 1.5}]
        }
    }
    wire m5 3.0 $cx [expr {$bottom - 12}] $cx [expr {$bottom - 16}]
    wire m5 3.0 $cx [expr {$topcap + 12}] $cx [expr {$topcap + 16}]
    via $cx [expr {$bottom - 16}] 1 5
    via $cx [expr {$topcap + 16}] 1 5
    dict set pins vss_low [list $cx [expr {$bottom - 16}] m1]
    dict set pins vss_high [list $cx [expr {$topcap + 16}] m1]

    # resistor tops to the output buses on Metal4, under the column
    foreach net {p n} bus [list $right $left] {
        lassign $out($net) px py
        wire m4 $px $py $bus $py
        via $bus $py 4 5
    }
    dict set pins outp [list $right [lindex $ys 1] m5]
    dict set pins outn [list $left [lindex $ys 1] m5]
    return $pins
}

# Mixer: four switches in a ring, the RF- divider and bypass, and the RF+ ladder
#
# The switches are halves of one ten-finger device, ordered M1 M3 M2 M4 M4 M2 M3 M1 between two dummies, so
# every switch has its centroid in the middle. Neighbouring switches share their diffusions. The ladder's
# resistors stand in a column right of the quad with its two capacitors beside them, and its last node joins
# the RF+ track at the quad's right end.
set mixer_sizes {
    quad    {w 1 l 0.13}
    bypass  {w 30 l 30}
    divider {w 0.5 l 19.2 nx 4 bar 0}
    ladder  {{w 2 l 0.5} {w 2 l 0.88} {w 2 l 1.46}}
    steps   {{w 11.5 l 11.5} {w 9.4 l 9.4}}
    shunt   {w 1 l 10.235 nx 3}
    last    {w 7.7 l 7.7}
}
set quad_stripes {ifp ifp rfp ifn rfm ifp rfm ifn rfp ifp ifp}
set quad_gates   {ifp lon lop lon lop lop lon lop lon ifp}

proc mixer {x y} {
    global mixer_sizes quad_stripes quad_gates
    set qx [expr {$x + 27}]
    set qy [expr {$y + 42}]
    set trunks [dict create rfp [expr {$x + 16.5}] rfm [expr {$x + 18}]]
    set right [expr {$x + 40}]

    # switch quad
    set tracks {ifp 2.3 ifn 3.1 rfp 3.9 rfm 4.7}
    set left [dict create]
    foreach net {ifp ifn rfp rfm lon lop} {dict set left $net [expr {$qx - 4.5}]}
    lassign [fingers mix_quad {*}[dict values [dict get $mixer_sizes quad]] $quad_stripes $quad_gates \
        [expr {$qx - 2.55}] $qy $tracks {lon {m2 2.6} lop {m3 3.4}} $left] x0 last yc
    foreach net {ifp ifn} {
        set ty [expr {$yc + [dict get $tracks $net]}]
        wire m3 $last $ty $right $ty
        dict set pins $net [list $right $ty m3]
    }
    foreach net {rfp rfm} {
        lassign [end mix_quad $net] px py
        set tx [dict get $trunks $net]
        wire m2 $px $py $tx $py
        via $tx $py 2 4
        dict set level $net $py
    }

    # LO taken up to metal5 beside the quad, one stack a bus
    foreach net {lon lop} tx [list [expr {$qx - 7.5}] [expr {$qx - 6.0}]] {
        lassign [end mix_quad $net] px py
        wire m2 $px $py $tx $py
        via $tx $py 2 5
        dict set pins $net [list $tx $py m5]
    }

    # RF+ capacitor over the quad, its top plate dropped onto the RF+ track, its bottom plate down to the
    # bypass's grounded plate
    set lx [expr {$x + 26}]
    set ly [expr {$y + 53.5}]
    device mix_cl cap_cmim $lx $ly [dict get $mixer_sizes last]
    set plate [expr {[dict get $mixer_sizes last w] / 2.0 + 0.6}]
    set rfp_y [expr {$yc + [dict get $tracks rfp]}]
    wire m6 1.8 [expr {$x + 24}] $ly [expr {$x + 24}] $rfp_y
    via [expr {$x + 24}] $rfp_y 3 6
    rect m5 [expr {$x + 28.75}] [expr {$ly - $plate + 0.3}] [expr {$x + 29.05}] [expr {$y + 31.3}]

    # RF- bypass, top plate out to the north past the bottom plate
    set cy [expr {$y + 16}]
    set cx [expr {$x + 18}]
    device mix_cm cap_cmim $cx $cy [dict get $mixer_sizes bypass]
    wire m6 3.0 $cx [expr {$cy + 10}] $cx [expr {$cy + 18}]
    via $cx [expr {$cy + 18}] 4 6
    wire m4 $cx [expr {$cy + 18}] $cx [dict get $level rfm]
    rect m5 [expr {$cx - 15.3}] [expr {$cy - 1.5}] [expr {$x + 1}] [expr {$cy + 1.5}]
    via [expr {$x + 1}] $cy 1 5
    dict set pins vss_cap [list [expr {$x + 1}] $cy m1]

    # RF- divider from the references, a dummy each side
    set dx [expr {$x + 6}]
    set dy [expr {$y + 50}]
    device mix_div rppd $dx $dy [dict get $mixer_sizes divider]
    dummies mix_div 0 3
    set low [expr {$dy - 12}]
    lassign [rise mix_div R2_1 $low] ax
    lassign [rise mix_div R2_2 $low] bx
    wire m2 $ax $low $bx $low
    via $bx $low 2 3
    wire m3 $bx $low [dict get $trunks rfm] $low
    via [dict get $trunks rfm] $low 3 4
    foreach k {1 2} net {vrefp vrefn} height {13 12.2} {
        lassign [rise mix_div R1_$k [expr {$dy + $height}]] px py
        via $px $py 2 3
        wire m3 $px $py $x $py
        dict set pins $net [list $x $py m3]
    }
    lassign [rise mix_div R2_0 [expr {$low - 1}]] px py
    dict set pins vss [list $px $py m2]

    # RF+ ladder: three resistors from RF down to the track's end, a grounded capacitor at each inner node
    set rx [expr {$x + 32.5}]
    set ry [expr {$y + 61.5}]
    set k 0
    foreach size [dict get $mixer_sizes ladder] {
        device mix_ra$k rppd $rx $ry [concat $size {bar 0}]
        lappend ends_at [at mix_ra$k R1] [at mix_ra$k R2]
        set ry [expr {$ry - 5.5}]
        incr k
    }
    lassign [lindex $ends_at 0] px py
    wire m2 $px $py $px [expr {$y + 65}]
    via $px [expr {$y + 65}] 2 3
    wire m3 $px [expr {$y + 65}] $x [expr {$y + 65}]
    dict set pins rf [list $x [expr {$y + 65}] m3]
    set cx [expr {$x + 44}]
    foreach size [dict get $mixer_sizes steps] k {1 2} cy [list [expr {$y + 62.85}] [expr {$y + 50}]] {
        lassign [lindex $ends_at [expr {2 * $k - 1}]] ax ay
        lassign [lindex $ends_at [expr {2 * $k}]] bx by
        wire m2 $ax $ay $bx $by
        set node [expr {($ay + $by) / 2}]
        mim mix_ca$k $cx $cy $size [list -1 [expr {$node - $cy}]] {1 0}
        lassign [end mix_ca$k top] tx ty
        wire m2 $rx $node $tx $ty
    }
    rect m5 [expr {$cx - 0.15}] [expr {$y + 50}] [expr {$cx + 0.15}] [expr {$y + 62.85}]
    set edge [expr {$cx - [dict get [lindex [dict get $mixer_sizes steps] 1] w] / 2.0 - 0.3}]
    rect m5 [expr {$x + 30.2}] [expr {$y + 49.35}] $edge [expr {$y + 49.65}]
    lassign [lindex $ends_at end] px py
    set track_end [expr {$last + 0.8}]
    wire m2 $px $py $px $rfp_y $track_end $rfp_y
    via $track_end $rfp_y 2 3

    # shunt from RF+ to RF-, folded beside the divider
    lassign [folded mix_rs [expr {$x + 12.5}] [expr {$y + 40}] [dict get $mixer_sizes shunt]] near far
    lassign $far px py
    wire m2 $px $py $px [expr {$py + 1.2}]
    set py [expr {$py + 1.2}]
    via $px $py 2 3
    wire m3 $px $py [dict get $trunks rfp] $py
    via [dict get $trunks rfp] $py 3 4
    wire m4 [dict get $trunks rfp] $py [dict get $trunks rfp] [dict get $level rfp]
    lassign $near px py
    set py [expr {$y + 34}]
    wire m2 {*}$near $px $py
    via $px $py 2 3
    wire m3 $px $py [dict get $trunks rfm] $py
    via [dict get $trunks rfm] $py 3 4
    return $pins
}

# RF switch: arm A above the centre line and arm B mirrored below it, the RFIN divider on the line
#
# The coupling capacitors and the VMID bypass share one column at the left edge, TAP and TEST on their top
# plates. Magic's MIM generator stops at 30 um a side, so each 36 um capacitor is two 25.45 um units. Each
# arm's gate control sits in a column of its own with its trunks on the left.
set switch_sizes {
    coupling {w 25.45 l 25.45}
    series   {w 6 l 0.13 nf 8}
    shunt    {w 2.5 l 0.13 nf 1}
    feed     {w 0.5 l 58 bar 0}
    divider  {w 0.5 l 19.2 nx 4 bar 0}
    tap      {w 0.5 l 9.6 bar 0}
}
set switch_logic {
    A {
        nf    sg13_lv_nmos 0.5 {D off G on S vss}
        pf    sg13_lv_pmos 1   {D off G on S vdd}
        nn2   sg13_lv_nmos 0.5 {D on G sel S vss}
        nn1   sg13_lv_nmos 0.5 {D on G en_n S vss}
        pn2   sg13_lv_pmos 2   {D on G sel S mid}
        pn1   sg13_lv_pmos 2   {D mid G en_n S vdd}
        ninv  sg13_lv_nmos 0.5 {D en_n G en S vss}
        pinv  sg13_lv_pmos 1   {D en_n G en S vdd}
    }
    B {
        nf    sg13_lv_nmos 0.5 {D off G on S vss}
        pf    sg13_lv_pmos 1   {D off G on S vdd}
        nn2   sg13_lv_nmos 0.5 {D on G sel_n S vss}
        nn1   sg13_lv_nmos 0.5 {D on G en_n S vss}
        pn2   sg13_lv_pmos 2   {D on G sel_n S mid}
        pn1   sg13_lv_pmos 2   {D mid G en_n S vdd}
        ninv  sg13_lv_nmos 0.5 {D sel_n G sel S vss}
        pinv  sg13_lv_pmos 1   {D sel_n G sel S vdd}
    }
}

proc switch_arm {arm x yc s} {
    global switch_sizes switch_logic branches
    set flip [expr {$s > 0 ? "" : "v"}]
    set my [list apply {{yc s d} {expr {$yc + $s * $d}}} $yc $s]
    set trunk_x [dict create en [expr {$x + 48.5}] sel_n [expr {$x + 48.5}] en_n [expr {$x + 49.3}] \
        sel [expr {$x + 50.1}] mid [expr {$x + 50.9}] on [expr {$x + 51.7}] off [expr {$x + 52.5}] vdd [expr {$x + 53.3}]]

    # coupling capacitor, two units; top plates to the pin on the left, bottom plates to the arm
    foreach unit {1 2} d {42 70} {
        set cy [{*}$my $d]
        device sw_cc$arm$unit cap_cmim [expr {$x + 15}] $cy [dict get $switch_sizes coupling]
        wire m6 3.0 [expr {$x + 4}] $cy [expr {$x - 1}] $cy
        rect m5 [expr {$x + 27.9}] [expr {$cy - 1.5}] [expr {$x + 33}] [expr {$cy + 1.5}]
    }
    wire m6 3.0 [expr {$x - 1}] [{*}$my 42] [expr {$x - 1}] [{*}$my 70]
    wire m5 3.0 [expr {$x + 31.5}] [{*}$my 42] [expr {$x + 31.5}] [{*}$my 70]
    via [expr {$x + 31.5}] [{*}$my 42] 3 5

    # series and shunt switches, and the gate feed resistor
    mos sw_s$arm sg13_lv_nmos {*}[dict values [dict get $switch_sizes series]] [expr {$x + 37}] [{*}$my 6] \
        {D left S right G right} $flip
    mos sw_h$arm sg13_lv_nmos {*}[dict values [dict get $switch_sizes shunt]] [expr {$x + 37}] [{*}$my 16] \
        {D left S right G right} $flip
    trunk [expr {$x + 31.5}] 2 [end sw_s$arm D] [end sw_h$arm D] [list [expr {$x + 31.5}] [{*}$my 42]]
    lappend branches(rfin) [end sw_s$arm S]
    lappend branches(vmid) [end sw_h$arm S]
    device sw_r$arm rppd [expr {$x + 45.5}] [{*}$my 34] [dict get $switch_sizes feed] $flip
    lassign [at sw_r$arm R2] rx ry
    lassign [end sw_s$arm G] gx gy
    wire m2 $gx $gy $rx $gy $rx $ry
    lassign [at sw_r$arm R1] rx ry
    set logic($arm,on) [list [list [lindex [dict get $trunk_x on] 0] $ry]]
    wire m2 $rx $ry [dict get $trunk_x on] $ry
    set logic($arm,off) [list [end sw_h$arm G]]

    # gate control: an inverter for EN or SEL, the arm's NOR and the shunt's inverter
    set d 6
    foreach {name kind w nets} [dict get $switch_logic $arm] {
        set sides [expr {$w < 1 ? {D left S right G left B right} : {D left S left G left}}]
        mos sw_$name$arm $kind $w 0.13 1 [expr {$x + 58}] [{*}$my $d] $sides $flip
        foreach terminal {D G S} {
            set net [dict get $nets $terminal]
            if {$net eq "vss"} {
                lappend branches(vss) [end sw_$name$arm $terminal]
            } else {
                lappend logic($arm,$net) [end sw_$name$arm $terminal]
            }
        }
        if {$kind eq "sg13_lv_pmos"} {
            lappend logic($arm,vdd) [end sw_$name$arm B]
        } else {
            lappend branches(vss) [end sw_$name$arm B]
        }
        incr d 7
    }
    foreach key [array names logic $arm,*] {
        set net [lindex [split $key ,] 1]
        if {$net in {en_n sel vdd}} {
            lappend branches($net) {*}$logic($key)
        } else {
            trunk [dict get $trunk_x $net] 2 {*}$logic($key)
        }
    }
    return $trunk_x
}

proc rf_switch {x y} {
    global switch_sizes branches
    array unset branches
    set yc [expr {$y + 75}]
    set trunk_x [switch_arm A $x $yc 1]
    switch_arm B $x $yc -1

    # RF-off bypass, the two middle units of the left column
    foreach unit {1 2} d {14 -14} {
        set cy [expr {$yc + $d}]
        device sw_cm$unit cap_cmim [expr {$x + 15}] $cy [dict get $switch_sizes coupling]
        wire m6 3.0 [expr {$x + 26}] $cy [expr {$x + 31}] $cy
        rect m5 [expr {$x + 1.9}] [expr {$cy - 1.5}] [expr {$x - 0.5}] [expr {$cy + 1.5}]
    }
    wire m6 3.0 [expr {$x + 31}] [expr {$yc - 14}] [expr {$x + 31}] [expr {$yc + 14}]
    via [expr {$x + 31}] $yc 2 6
    wire m5 3.0 [expr {$x + 1}] [expr {$yc - 14}] [expr {$x + 1}] [expr {$yc + 14}]
    set ground [expr {$yc - 2}]
    via [expr {$x + 1}] $ground 4 5
    wire m4 [expr {$x + 1}] $ground [expr {$x + 63}] $ground
    via [expr {$x + 63}] $ground 3 4

    # RFIN divider: VREFP and VREFN to VMID as a matched pair, VMID to RFIN
    device sw_div rppd [expr {$x + 72}] $yc [dict get $switch_sizes divider]
    dummies sw_div 0 3
    set low [expr {$yc - 12}]
    lassign [rise sw_div R2_1 $low] ax
    lassign [rise sw_div R2_2 $low] bx
    wire m2 $ax $low [expr {$x + 77}] $low [expr {$x + 77}] $yc
    wire m2 [expr {$x + 31}] $yc [expr {$x + 80}] $yc
    foreach k {1 2} net {vrefp vrefn} column {84 85.5} height {12.6 13.4} {
        lassign [rise sw_div R1_$k [expr {$yc + $height}]] px py
        set cx [expr {$x + $column}]
        via $px $py 2 3
        wire m3 $px $py $cx $py
        via $cx $py 3 4
        wire m4 $cx $py $cx [expr {$y + 150}]
        dict set pins $net [list $cx [expr {$y + 150}] m4]
    }
    device sw_tap rppd [expr {$x + 80}] $yc [dict get $switch_sizes tap]
    lassign [rise sw_tap R2 $yc] px py
    lassign [rise sw_tap R1 [expr {$yc + 0.8}]] px py
    set right [expr {$x + 88}]
    wire m2 [expr {$x + 42}] $py $right $py
    dict set pins rfin [list $right $py m2]
    lappend branches(rfin) [list [expr {$x + 42}] [expr {$yc + 0.8}]]
    lappend branches(vmid) [list [expr {$x + 43.5}] $yc]

    # trunks shared by the arms
    trunk [expr {$x + 42}] 2 {*}$branches(rfin)
    trunk [expr {$x + 43.5}] 2 {*}$branches(vmid)
    foreach net {en_n sel vdd} {
        trunk [dict get $trunk_x $net] 2 {*}$branches($net)
    }
    trunk [expr {$x + 63}] 2 {*}$branches(vss)
    foreach net {vdd vss} column [list [dict get $trunk_x vdd] [expr {$x + 63}]] {
        wire m3 $column [expr {$yc - 64}] $column [expr {$yc + 64}]
        dict set pins $net [list $column [expr {$yc + 64}] m3]
    }
    set en [dict get $trunk_x en]
    wire m3 $en [expr {$yc + 40}] $en [expr {$y + 150}]
    dict set pins en [list $en [expr {$y + 150}] m3]
    set sel [dict get $trunk_x sel]
    wire m3 $sel [expr {$yc - 40}] $sel $y
    dict set pins sel [list $sel $y m3]
    dict set pins tap [list [expr {$x - 1}] [expr {$yc + 56}] m6]
    dict set pins test [list [expr {$x - 1}] [expr {$yc - 56}] m6]
    return $pins
}

# Limiter: three npn13G2 CML stages and the LO drivers in one row, the bias, reference and tone detector in
# columns above it
#
# The row is mirrored about its centre line. The half above carries g1p, o1n, g2n, o2p, g3p and o3n, the half
# below the other side, and each half ends in the driver that its last collector feeds. A stage is one
# transistor a half, its load over the collector and the coupling capacitor to the next base beside it, with
# the next base resistor folded over that capacitor, so every RF net is a few microns of metal2. The tails are
# a band under the row, each under its own pair. The DC nets leave the row through a channel of metal3 lines
# at either end and rise to the columns' rails; the tone detector's column stands right of the driver channel
# so that kp and kn step straight across.
set limiter_columns {
    bias {
        mb0  n {w 4 l 0.5 nf 2}    {D ib G ib S vss}
        mpw  p {w 4 l 0.5 nf 2}    {D nr G pd S vdd}
        qr   q {nx 1}              {C nr B nr E vss}
        qwa  q {nx 4}              {C pt B nr E ew}
        qwb  q {nx 4}              {C pt B nr E ew}
        re   r {w 1 l 27.6}        {R1 ew R2 vss}
        mpt  p {w 4 l 0.5 nf 1}    {D pt G pt S vdd}
        mpt2 p {w 4 l 0.5 nf 1}    {D tb G pt S vdd}
        mtb  n {w 4 l 0.5 nf 1}    {D tb G tb S vss}
        mpb  p {w 4 l 0.5 nf 3}    {D vb G pt S vdd}
        qb   q {nx 1}              {C vb B vb E vbs}
        rbs  r {w 1 l 30}          {R1 vbs R2 vss}
        cb   c {w 20 l 20}         {top vb bottom vss}
    }
    sleep {
        ms   n {w 4 l 0.5 nf 1}    {D sleep G ib S vss}
        mps  p {w 0.3 l 4 nf 1}    {D sleep G vss S vdd}
        mwn  n {w 0.5 l 0.13 nf 1} {D wake G sleep S vss}
        mwp  p {w 1 l 0.13 nf 1}   {D wake G sleep S vdd}
        mzd  p {w 0.5 l 0.13 nf 1} {D pd G wake S vdd}
    }
    tone {
        mkp  n {w 1 l 1 nf 1}      {D kd G kp S vss}
        mkn  n {w 1 l 1 nf 1}      {D kd G kn S vss}
        rk   r2 {w 0.5 l 100}      {R2_1 kp R1_1 kb R2_2 kn R1_2 kb}
        mkb  n {w 1 l 1 nf 1}      {D kb G kb S vss}
        mks  p {w 1 l 2 nf 1}      {D kb G pd S vdd}
        mkm  p {w 3 l 2 nf 1}      {D kd G pd S vdd}
        mqn  n {w 1 l 0.13 nf 1}   {D tone G kd S vss}
        mqp  p {w 2 l 0.13 nf 1}   {D tone G kd S vdd}
        msn  n {w 2 l 0.13 nf 1}   {D quiet G tone S vss}
        msp  p {w 4 l 0.13 nf 1}   {D quiet G tone S vdd}
    }
    reference {
        rstn r {w 0.5 l 20}        {R1 vtn R2 vt}
        rstp r {w 0.5 l 29}        {R1 vt R2 vtp}
        mnr  n {w 0.5 l 0.13 nf 1} {D vt G vt S fr}
        mpr  p {w 1 l 0.13 nf 1}   {D vt G vt S vdd}
        mfr  n {w 4 l 0.13 nf 1}   {D fr G wake S vss}
        ct   c {w 10 l 10}         {top vt bottom vss}
        mod  n {w 4 l 0.5 nf 1}    {D pd G ib S vss}
        mpd  p {w 4 l 0.5 nf 1}    {D pd G pd S vdd}
        mspt p {w 4 l 0.5 nf 1}    {D vtn G pd S vdd}
        msnt n {w 4 l 0.5 nf 1}    {D vtp G ib S vss}
    }
}
set far_columns {tone reference}

# The row's devices. The base resistors are five stripes in series (78 um), the driver bias resistors five
# of 8 um (40 um), and each tail is 44 units in three rows. upper_lo names the LO line that the upper half's
# driver makes (o3n drives LON in the schematic).
set limiter_sizes {
    load     {w 1 l 3.6}
    coupling {w 10 l 10}
    base     {w 0.5 l 15.6 nx 5}
    tail     {w 4 l 0.5}
    rows     {15 15 14}
    gates    {tb tb ib}
    drive    {w 8 l 8}
    tone     {w 5 l 5}
    split    {w 0.5 l 8 nx 5}
    mn       {w 4 l 0.13}
    mp       {w 8 l 0.13}
}
set upper_lo lon
set stage_pitch 22
set pair_height 6.5

# The kit's npn13G2 cell, turned so that the base faces -x and the collector +x. Base and collector leave on
# metal1 away from the centre line ($s), past the emitter's metal2 plate, and drop to metal2 there.
proc npn {name x y s} {
    global ends
    box values 0 0 0 0
    getcell npn13G2 child 0 0 parent $x $y [expr {$s > 0 ? "90" : "90v"}]
    identify $name
    tapring psd [expr {$x - 3.03}] [expr {$y - 3.05}] [expr {$x + 3.48}] [expr {$y + 3.05}]
    foreach terminal {B C} bx {-1.14 1.13} {
        set px [expr {$x + $bx}]
        set py [expr {$y + 1.75 * $s}]
        rect m1 [expr {$px - 0.12}] [expr {$y + 0.9 * $s}] [expr {$px + 0.12}] [expr {$y + 1.54 * $s}]
        square m1 $px $py 0.42
        via $px $py 1 2
        square m2 $px $py 0.42
        set ends($name,$terminal) [list $px $py]
    }
    set ends($name,E) [list $x $y]
}

# A MIM capacitor with each plate taken down to metal2 beside it, on the side given (-1 or 1) and at the
# height given above the centre. A side of 0 leaves the top plate to a TopMetal1 strap.
proc mim {name x y size top bottom} {
    global ends
    device $name cap_cmim $x $y $size
    set w [dict get $size w]
    set plate [expr {$w / 2.0 + 0.6}]
    lassign $top side dy
    if {$side != 0} {
        set sx [expr {$x + $side * ($plate + 2.1)}]
        rect m6 [expr {$x + $side * ($w / 2.0 - 0.4)}] [expr {$y + $dy - 0.9}] $sx [expr {$y + $dy + 0.9}]
        via $sx [expr {$y + $dy}] 2 6
        set ends($name,top) [list $sx [expr {$y + $dy}]]
    }
    lassign $bottom side dy
    set sx [expr {$x + $side * ($plate + 0.9)}]
    rect m5 [expr {$x + $side * ($plate - 0.3)}] [expr {$y + $dy - 0.15}] $sx [expr {$y + $dy + 0.15}]
    via $sx [expr {$y + $dy}] 2 5
    set ends($name,bottom) [list $sx [expr {$y + $dy}]]
}

# An rppd cell of nx stripes joined in series at alternate ends; returns the end of stripe 0 (R2) and the far
# end of the last stripe (R1)
proc folded {name x y size {flip ""}} {
    set nx [dict get $size nx]
    device $name rppd $x $y [concat $size {bar 0}] $flip
    for {set k 0} {$k < $nx - 1} {incr k} {
        set end [expr {$k % 2 ? "R2" : "R1"}]
        lassign [at $name ${end}_$k] ax ay
        lassign [at $name ${end}_[expr {$k + 1}]] bx
        rect m2 $ax [expr {$ay - 0.15}] $bx [expr {$ay + 0.15}]
    }
    return [list [at $name R2_0] [at $name R1_[expr {$nx - 1}]]]
}

# The end of an rppd cell nearer to y, and the other
proc near_far {name y} {
    lassign [at $name R1] ax ay
    lassign [at $name R2] bx by
    if {abs($ay - $y) < abs($by - $y)} {return [list [list $ax $ay] [list $bx $by]]}
    return [list [list $bx $by] [list $ax $ay]]
}

# One half of the row from x (the input capacitor's stage), mirrored by s about yc. Returns its rail and
# channel points by net.
proc limiter_half {x yc s} {
    global limiter_sizes stage_pitch pair_height ends upper_lo
    set h [expr {$s > 0 ? "a" : "b"}]
    set yq [expr {$yc + $s * $pair_height}]
    set dy [expr {1.75 * $s}]
    set vdd_rail [expr {$yc + $s * 16.5}]
    set vb_rail [expr {$yc + $s * 31.5}]

    # input capacitor, coupling capacitors and base resistors
    for {set k 0} {$k < 3} {incr k} {
        set xq [expr {$x + $k * $stage_pitch}]
        set xc [expr {$xq + 11.7}]
        if {$k == 0 && $s < 0} {
            # the reference side's input is grounded, so its top plate is the base
            mim row_c$k$h $xc $yq [dict get $limiter_sizes coupling] [list 1 $dy] [list -1 $dy]
            set base [end row_c$k$h top]
            lappend points(vss) [end row_c$k$h bottom]
        } else {
            mim row_c$k$h $xc $yq [dict get $limiter_sizes coupling] [list -1 $dy] [list 1 $dy]
            set base [end row_c$k$h bottom]
            if {$k == 0} {set points(in) [end row_c$k$h top]}
        }
        lassign [folded row_rg$k$h [expr {$xq + 16.24}] [expr {$yc + $s * 21.75}] \
            [dict get $limiter_sizes base] [expr {$s > 0 ? "h" : "180"}]] near far
        lassign $base gx gy
        lassign $near nx ny
        wire m2 $gx $gy $nx $gy $nx $ny
        lassign $far fx fy
        wire m2 $fx $fy $fx $vb_rail
        via $fx $vb_rail 2 4
        lappend points(vb) [list $fx $vb_rail]

        # the next stage's transistor, load and emitter
        set xq [expr {$xq + $stage_pitch}]
        npn row_q$k$h $xq $yq $s
        lassign [end row_q$k$h B] bx by
        wire m2 $gx $gy $bx $by
        set load row_r$k$h
        device $load rppd [expr {$xq + 1.13}] [expr {$yc + $s * 13.8}] [concat [dict get $limiter_sizes load] {bar 0}]
        lassign [near_far $load $yc] near far
        lassign [end row_q$k$h C] cx cy
        wire m2 $cx $cy {*}$near
        lassign $far fx fy
        wire m2 $fx $fy $fx $vdd_rail
        via $fx $vdd_rail 2 4
        lappend points(vdd) [list $fx $vdd_rail]
        set collector($k) [list $cx $cy]
        set emitter($k) [end row_q$k$h E]
        if {$k < 2} {
            wire m2 $cx $cy [expr {$xq + 4.0}] $cy
        }
    }
    foreach net {vdd vb} rail [list $vdd_rail $vb_rail] {
        set xs [lmap point $points($net) {lindex $point 0}]
        wire m4 $x $rail [tcl::mathfunc::max {*}$xs] $rail
        lappend points($net) [list $x $rail]
    }

    # driver: two capacitors from the last collector, the tone detector's capacitor above them, one inverter
    set xq [expr {$x + 3 * $stage_pitch}]
    set xc [expr {$xq + 10.7}]
    set drive [dict get $limiter_sizes drive]
    mim row_cdn$h $xc $yq $drive [list -1 $dy] [list 1 $dy]
    mim row_cdp$h $xc [expr {$yc + $s * 18.5}] $drive {0 0} [list 1 $dy]
    mim row_ck$h $xc [expr {$yc + $s * 27.4}] [dict get $limiter_sizes tone] {0 0} {1 0}
    rect m6 [expr {$xc - 1.5}] $yq [expr {$xc + 1.5}] [expr {$yc + $s * 27.4}]
    lassign $collector(2) cx cy
    wire m2 $cx $cy {*}[end row_cdn$h top]

    set flip [expr {$s > 0 ? "" : "v"}]
    set xm [expr {$xq + 20.8}]
    mos row_mn$h sg13_lv_nmos {*}[dict values [dict get $limiter_sizes mn]] 1 $xm [expr {$yc + $s * 5.73}] \
        {G left D right S right} $flip
    mos row_mp$h sg13_lv_pmos {*}[dict values [dict get $limiter_sizes mp]] 1 $xm [expr {$yc + $s * 17.5}] \
        {G left D right S right B right} $flip
    lassign [end row_cdn$h bottom] ax ay
    lassign [end row_mn$h G] gx gy
    wire m2 $ax $ay $gx $ay $gx $gy
    lassign [end row_cdp$h bottom] px py
    lassign [end row_mp$h G] gx gy
    wire m2 $px $py $px $gy $gx $gy

    # output on metal3 between the drains, down to its metal5 stub near the centre line
    set lo [expr {$xm + 6.625}]
    set out [expr {$yc + $s * 3.0}]
    foreach device {mn mp} {
        lassign [end row_$device$h D] px py
        wire m2 $px $py $lo $py
        via $lo $py 2 3
        lappend drains $py
    }
    wire m3 $lo $out $lo [lindex $drains 1]
    via $lo $out 3 5
    set points(lo) [list $lo $out]

    # channel of DC lines beside the driver
    set channel [expr {$xm + 8.0}]
    set k 0
    foreach net {vss vdd vtn vtp quiet tone kn kp} {
        dict set column $net [expr {$channel + 0.8 * $k}]
        incr k
    }
    set points(right) $column
    set line [expr {($s > 0) == ($upper_lo eq "lon") ? "lon" : "lop"}]
    lassign [end row_mn$h S] px py
    if {$line eq "lop"} {
        set points(fn) [list $px $py]
    } else {
        wire m2 $px $py [dict get $column vss] $py
        via [dict get $column vss] $py 2 3
        lappend points(right_vss) [list [dict get $column vss] $py]
    }
    foreach terminal {S B} {
        lassign [end row_mp$h $terminal] px py
        if {$line eq "lon" && $terminal eq "S"} {
            set points(hp) [list $px $py]
            continue
        }
        wire m2 $px $py [dict get $column vdd] $py
        via [dict get $column vdd] $py 2 3
        lappend points(right_vdd) [list [dict get $column vdd] $py]
    }
    lassign [end row_ck$h bottom] px py
    set net [expr {$s > 0 ? "kn" : "kp"}]
    wire m4 $px $py [dict get $column $net] $py
    via [dict get $column $net] $py 3 4
    lappend points(right_$net) [list [dict get $column $net] $py]

    # bias resistors of the inverter's gates, past the channel
    set rx [expr {$channel + 0.8 * $k + 4.5}]
    set split [dict get $limiter_sizes split]
    foreach cap {cdn cdp} net {vtn vtp} {
        lassign [end row_$cap$h bottom] px py
        set name row_rd$cap$h
        lassign [folded $name $rx [expr {$py + $s * 4.28}] $split $flip] near far
        lassign $near nx ny
        wire m4 $px $py $nx $py
        via $nx $ny 2 4
        lassign $far fx fy
        lassign [extent_of $name] x1 y1 x2 y2
        set over [expr {$s > 0 ? $y2 + 0.6 : $y1 - 0.6}]
        wire m2 $fx $fy $fx $over [dict get $column $net] $over
        via [dict get $column $net] $over 2 3
        lappend points(right_$net) [list [dict get $column $net] $over]
    }
    set points(emitters) [list $emitter(0) $emitter(1) $emitter(2)]
    return [array get points]
}

# The drivers' footer and header with their ties, in the band that the centre line leaves between the bias
# resistors. Each stands just past the channel at its driver's side of the line, its drain strap reached on
# metal3 at the channel's edge and carried on to its tie. Metal2 takes their other terminals back to the
# channel, and metal4 the ties'. Returns the landings by net.
set rest_sizes {
    footer {w 2 l 0.13 nf 16}
    header {w 4 l 0.13 nf 16}
    tie    {w 0.5 l 0.13 nf 1}
}

proc rest_band {yc column fn hp s} {
    global rest_sizes
    set edge [expr {[tcl::mathfunc::max {*}[dict values $column]] + 0.8}]
    set landings {}

    # footer under LOP's nMOS, its gate towards the centre line to keep clear of fn
    set flip [expr {$s < 0 ? "" : "v"}]
    mos row_mfn sg13_lv_nmos {*}[dict values [dict get $rest_sizes footer]] [expr {$edge + 6.47}] \
        [expr {$yc + $s * 3.9}] {D left S left G left} $flip
    # header over LON's pMOS, on the other side of the line
    set flip_h [expr {$s < 0 ? "" : "v"}]
    mos row_mhp sg13_lv_pmos {*}[dict values [dict get $rest_sizes header]] [expr {$edge + 7.47}] \
        [expr {$yc - $s * 3.6}] {D left S left G left B left} $flip_h

    # drains to the drivers' sources
    foreach device {mfn mhp} source [list $fn $hp] {
        lassign [end row_$device D] dx dy
        lassign $source px py
        via $dx $dy 2 3
        wire m3 $dx $dy $dx $py
        via $dx $py 2 3
        wire m2 $dx $py $px $py
    }
    foreach device {mfn mfn mhp mhp mhp} terminal {S G S G B} net {vss tone vdd quiet vdd} {
        lassign [end row_$device $terminal] px py
        set tx [dict get $column $net]
        wire m2 $px $py $tx $py
        via $tx $py 2 3
        lappend landings $net [list $tx $py]
    }

    # ties beside them on the drain straps
    foreach device {mfn mhp} tie {mtf mth} kind {sg13_lv_pmos sg13_lv_nmos} gate {tone quiet} \
            supply {vdd vss} step {13.35 14.35} {
        lassign [end row_$device D] dx dy
        set flip [expr {$s < 0 ? "" : "v"}]
        set sides {D left G left S right}
        if {$kind eq "sg13_lv_pmos"} {lappend sides B right}
        mos row_$tie $kind {*}[dict values [dict get $rest_sizes tie]] [expr {$edge + $step}] $dy $sides $flip
        foreach terminal {G S} net [list $gate $supply] {
            lassign [end row_$tie $terminal] px py
            via $px $py 2 4
            set tx [dict get $column $net]
            wire m4 $px $py $tx $py
            via $tx $py 3 4
            lappend landings $net [list $tx $py]
        }
        if {$kind eq "sg13_lv_pmos"} {
            lassign [end row_$tie S] sx sy
            lassign [end row_$tie B] bx by
            wire m2 $sx $sy $bx $by
        }
    }
    return $landings
}

# The tails: three rows under each pair, drains reached from the emitters above, gates and sources on rails
# below. Returns the drains' lowest points and the rails by net.
proc limiter_tails {x y} {
    global limiter_sizes stage_pitch
    set size [dict get $limiter_sizes tail]
    set gate_nets [dict get $limiter_sizes gates]
    set rail [expr {$y - 3 * 7 - 1.5}]
    foreach net [lsort -unique $gate_nets] {
        dict set rails $net $rail
        set rail [expr {$rail - 0.8}]
    }
    dict set rails vss $rail
    foreach net $gate_nets k {1 2 3} {
        set xq [expr {$x + $k * $stage_pitch}]
        set row 0
        set reach {}
        set gates {}
        set drains {}
        foreach nf [dict get $limiter_sizes rows] {
            set ty [expr {$y - 3.6 - 7 * $row}]
            mos row_mt$k$row sg13_lv_nmos [dict get $size w] [dict get $size l] $nf $xq $ty {D in S in G right}
            lassign [end row_mt$k$row D] dx dy
            via $xq $dy 2 3
            lassign [end row_mt$k$row S] sx sy
            via [expr {$xq + 4}] $sy 2 3
            lappend gates [end row_mt$k$row G]
            lappend reach [lindex [end row_mt$k$row G] 0]
            lappend drains $dy
            incr row
        }
        set gx [tcl::mathfunc::min {*}$reach]
        foreach point $gates {
            lassign $point px py
            wire m2 $px $py $gx $py
            via $gx $py 2 3
        }
        set gate_rail [dict get $rails $net]
        wire m3 $gx [lindex $gates 0 1] $gx $gate_rail
        via $gx $gate_rail 3 4
        dict set ends_x $net $gx
        wire m3 [expr {$xq + 4}] [expr {$y - 3.9}] [expr {$xq + 4}] $rail
        via [expr {$xq + 4}] $rail 3 4
        dict set ends_x vss [expr {$xq + 4}]
        lappend tops [list $xq [tcl::mathfunc::min {*}$drains]]
    }
    dict for {net ry} $rails {
        wire m4 $x $ry [dict get $ends_x $net] $ry
        dict set rails $net [list $x $ry]
    }
    return [list $tops $rails]
}

# Branch ends by net, for the trunks
array set net_points {}

# Size of a generated cell, for stacking: {left right bottom top} about its origin
proc extent {kind params} {
    global made top
    set key [list $kind {*}$params]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$kind {*}$params]
    }
    load $made($key)
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $top
    return [list $x1 $x2 $y1 $y2]
}

# Where an item sits in its column, and how far it reaches left and up and down
proc item_extent {kind size} {
    switch $kind {
        n - p {
            set params [list w [dict get $size w] l [dict get $size l] nf [dict get $size nf] guard 1 conn_gates 1 \
                viasrc 0 viadrn 0 viagate 0]
            if {[dict get $size nf] == 1} {lappend params set_y_to_guard 1.2}
            if {[dict get $size w] < 0.4} {lappend params set_x_to_guard 1.0}
            lassign [extent sg13_lv_[expr {$kind eq "n" ? "nmos" : "pmos"}] $params] x1 x2 y1 y2
            return [list [expr {$x1 - 1}] $x2 [expr {$y1 - 1}] [expr {$y2 + 1}]]
        }
        r - r2 {
            set params [concat $size {bar 0}]
            if {$kind eq "r2"} {lappend params nx 4}
            lassign [extent rppd $params] x1 x2 y1 y2
            return [list $x1 $x2 [expr {$y1 - 1.8}] [expr {$y2 + 1.8}]]
        }
        c {
            set half [expr {[dict get $size w] / 2 + 0.6}]
            return [list [expr {-$half - 4.8}] $half [expr {-$half - 0.5}] [expr {$half + 0.5}]]
        }
        q {
            return [list -5.2 [expr {6.7 * ([dict get $size nx] - 1) + 3.8}] -3.6 4.4]
        }
    }
}

# Place one item centred at (cx, cy) and collect its branch ends
proc place_item {name kind size nets cx cy} {
    global net_points
    switch $kind {
        n - p {
            set model sg13_lv_[expr {$kind eq "n" ? "nmos" : "pmos"}]
            set narrow [expr {[dict get $size w] < 1}]
            set sides [expr {$narrow ? {D left S right G left B left} : {D left S left G left B left}}]
            mos $name $model [dict get $size w] [dict get $size l] [dict get $size nf] $cx $cy $sides
            if {$narrow} {
                # A narrow device has one via a stripe, so its source goes round over the guard ring.
                lassign [end $name S] rx ry
                lassign [end $name D] lx
                lassign [extent_of $name] x1 y1 x2 y2
                set over [expr {$y2 + 0.6}]
                wire m2 $rx $ry $rx $over $lx $over
                lappend net_points([dict get $nets S]) [list $lx $over]
                dict unset nets S
            }
            dict set nets B [expr {$kind eq "n" ? "vss" : "vdd"}]
            dict for {terminal net} $nets {lappend net_points($net) [end $name $terminal]}
        }
        r - r2 {
            set params [concat $size {bar 0}]
            if {$kind eq "r2"} {lappend params nx 4}
            device $name rppd $cx $cy $params
            lassign [extent_of $name] x1 y1 x2 y2
            if {$kind eq "r2"} {dummies $name 0 3}
            dict for {terminal net} $nets {
                set up [string match R1* $terminal]
                set k [expr {[string match *_2 $terminal] ? 1 : 0}]
                set y [expr {$up ? $y2 + 0.6 + 0.8 * $k : $y1 - 0.6 - 0.8 * $k}]
                lappend net_points($net) [rise $name $terminal $y]
            }
        }
        c {
            device $name cap_cmim $cx $cy $size
            set w [dict get $size w]
            set plate [expr {$w / 2 + 0.6}]
            set ts [expr {$cx - $plate - 2.1}]
            set bs [expr {$ts - 1.8}]
            rect m6 [expr {$cx - $w / 2 + 0.4}] [expr {$cy - 0.9}] $ts [expr {$cy + 0.9}]
            via $ts $cy 2 6
            rect m5 [expr {$cx - $plate + 0.3}] [expr {$cy - 1.35}] $bs [expr {$cy - 1.05}]
            via $bs [expr {$cy - 1.2}] 2 5
            lappend net_points([dict get $nets top]) [list $ts $cy]
            lappend net_points([dict get $nets bottom]) [list $bs [expr {$cy - 1.2}]]
        }
        q {
            # npn13G2 cells side by side, emitters and bases joined on metal3, collectors on metal2 above
            set last [expr {$cx + 6.7 * ([dict get $size nx] - 1)}]
            set left [expr {$cx - 2.2}]
            for {set i 0} {$i < [dict get $size nx]} {incr i} {
                set qx [expr {$cx + 6.7 * $i}]
                npn $name$i $qx $cy 1
                via $qx $cy 2 3
                via {*}[end $name$i B] 2 3
                lassign [end $name$i C] px py
                wire m2 $px $py $px [expr {$cy + 3.8}]
            }
            foreach terminal {E B C} dy {0 1.75 3.8} layer {m3 m3 m2} {
                set py [expr {$cy + $dy}]
                wire $layer $left $py [expr {$last + ($terminal eq "C" ? 1.13 : 0)}] $py
                if {$layer eq "m3"} {via $left $py 2 3}
                lappend net_points([dict get $nets $terminal]) [list $left $py]
            }
        }
    }
}

proc extent_of {name} {
    select cell $name
    return [select bbox]
}

# A column of items from x with its trunks on the left, bottom up from y; returns its trunks and top
proc column {prefix x y items} {
    global net_points
    set nets {}
    foreach {name kind size terminals} $items {
        foreach net [concat [dict values $terminals] [expr {$kind in {n p} ? ($kind eq "n" ? "vss" : "vdd") : {}}]] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set trunks [dict create]
    set k 0
    foreach net $nets {
        dict set trunks $net [expr {$x + 0.8 * $k}]
        incr k
    }
    set edge [expr {$x + 0.8 * $k}]
    set reach 0
    foreach {name kind size terminals} $items {
        lassign [item_extent $kind $size] x1
        set reach [expr {max($reach, -$x1)}]
    }
    set cx [expr {$edge + 6 + $reach}]
    set cy $y
    foreach {name kind size terminals} $items {
        lassign [item_extent $kind $size] x1 x2 y1 y2
        set cy [expr {$cy - $y1}]
        place_item $prefix$name $kind $size $terminals $cx $cy
        set cy [expr {$cy + $y2 + 1}]
    }
    dict for {net tx} $trunks {
        if {[info exists net_points($net)]} {
            trunk $tx 2 {*}$net_points($net)
            set ys [lmap point $net_points($net) {lindex $point 1}]
            dict set trunks $net [list $tx [tcl::mathfunc::min {*}$ys]]
            unset net_points($net)
        }
    }
    set right 0
    foreach {name kind size terminals} $items {
        lassign [item_extent $kind $size] x1 x2
        set right [expr {max($right, $cx + $x2)}]
    }
    return [list $trunks $cy $right]
}

# The row from x (its channel lies left of x), its centre line at yc, and the columns above it
proc limiter {x yc} {
    global limiter_columns far_columns net_points stage_pitch upper_lo
    array unset net_points
    array set above [limiter_half $x $yc 1]
    array set below [limiter_half $x $yc -1]
    lassign [limiter_tails $x [expr {$yc - 33}]] tails tail_rails
    set lop_side [expr {$upper_lo eq "lon" ? -1 : 1}]
    foreach {net point} [rest_band $yc $above(right) \
            [expr {$lop_side < 0 ? $below(fn) : $above(fn)}] [expr {$lop_side < 0 ? $above(hp) : $below(hp)}] \
            $lop_side] {
        lappend above(right_$net) $point
    }

    # tails to the emitters
    foreach top $above(emitters) bottom $below(emitters) tail $tails {
        lassign $top ex ey
        via $ex $ey 2 3
        via {*}$bottom 2 3
        wire m3 $ex $ey {*}$tail
    }

    # left channel: rails of both halves and of the tails, and the reference input's ground
    set starts [dict create vdd [list [lindex $above(vdd) end] [lindex $below(vdd) end]] \
        vb [list [lindex $above(vb) end] [lindex $below(vb) end]]]
    dict for {net point} $tail_rails {dict set starts $net [list $point]}
    if {![dict exists $starts ib]} {dict set starts ib {}}
    set k 0
    dict for {net points} $starts {
        set tx [expr {$x - 8 + 0.8 * $k}]
        set ys {}
        foreach point $points {
            lassign $point px py
            wire m4 $px $py $tx $py
            via $tx $py 3 4
            lappend ys $py
        }
        if {$net eq "vss"} {
            lassign [lindex $below(vss) 0] px py
            wire m2 $px $py $tx $py
            via $tx $py 2 3
            lappend ys $py
        }
        set low [tcl::mathfunc::min {*}$ys]
        wire m3 $tx $low $tx [tcl::mathfunc::max {*}$ys]
        dict set channel $net [list $tx $low]
        incr k
    }

    # right channel
    dict for {net tx} $above(right) {
        set ys {}
        foreach half {above below} {
            foreach point [lindex [array get $half right_$net] 1] {lappend ys [lindex $point 1]}
        }
        set low [tcl::mathfunc::min {*}$ys]
        wire m3 $tx $low $tx [tcl::mathfunc::max {*}$ys]
        dict set right $net [list $tx $low]
        set edge $tx
    }

    # columns above the row, past the right channel where they would reach it
    set y [expr {$yc + 37}]
    set columns {}
    set cx [expr {$x + 2}]
    set top $y
    dict for {name items} $limiter_columns {
        if {$name eq [lindex $far_columns 0]} {set cx [expr {max($cx, $edge + 3)}]}
        lassign [column lim_ $cx $y $items] trunks height right_edge
        if {$name eq "tone"} {
            # The detector's inputs step straight across from the channel to the column's own trunks.
            foreach net {kn kp} step {1.0 1.8} {
                lassign [dict get $right $net] lx low
                lassign [dict get $trunks $net] tx
                set jy [expr {$y - $step}]
                wire m3 $lx $low $lx $jy
                via $lx $jy 3 4
                wire m4 $lx $jy $tx $jy
                via $tx $jy 3 4
                wire m3 $tx $jy $tx [lindex [dict get $trunks $net] 1]
                dict unset right $net
                dict unset trunks $net
            }
        }
        lappend columns $trunks
        set top [expr {max($top, $height)}]
        set cx [expr {$right_edge + 5}]
    }

    # nets shared by columns and channels on metal4 rails above them
    set rail [expr {$top + 2}]
    set shared {}
    foreach trunks [concat $columns [list $channel $right]] {
        dict for {net trunk} $trunks {dict lappend shared $net $trunk}
    }
    dict for {net trunks} $shared {
        if {[llength $trunks] > 1} {
            set xs {}
            foreach trunk $trunks {
                lassign $trunk tx low
                wire m3 $tx $low $tx $rail
                via $tx $rail 3 4
                lappend xs $tx
            }
            wire m4 [tcl::mathfunc::min {*}$xs] $rail [tcl::mathfunc::max {*}$xs] $rail
            set rail [expr {$rail + 0.8}]
        }
    }
    foreach net {ib vdd vss} {
        dict set pins $net [concat [dict get $channel $net] m3]
    }
    dict set pins in [concat $above(in) m2]
    set lower [expr {$upper_lo eq "lon" ? "lop" : "lon"}]
    dict set pins $upper_lo [concat $above(lo) m5]
    dict set pins $lower [concat $below(lo) m5]
    return $pins
}


# Core: the switch on the left, the limiter's row beside it at the height of RFIN, the mixer at the row's
# driver end and the filter on the right, all inside one substrate ring. RFIN and the references reach the
# mixer on metal5 between the row and the limiter's columns.
if {[info exists block]} return

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname rename (UNNAMED) $top
load $top

proc pin {pins name} {lrange [dict get $pins $name] 0 1}

set switch [rf_switch 0 0]
lassign [pin $switch rfin] sx sy
set yc [expr {$sy - $pair_height - 1.75}]
set lim [limiter 98 $yc]
lassign [pin $lim lop] lx
set mx [expr {$lx + 29}]
set mix [mixer $mx [expr {$yc - 41.6}]]
select top cell
lassign [select bbox] x1 y1 x2 y2
set filter [lpf [expr {max($mx + 47.4, $x2 + 1)}] 0]

# RFIN to the limiter input, and with the references over the row to the mixer
lassign [pin $lim in] lx ly
wire m2 $sx $sy $lx $ly
set band [expr {$yc + 33.5}]
foreach net {rf vrefp vrefn} from [list [list 88.5 $sy] [pin $switch vrefp] [pin $switch vrefn]] \
        height {0 0.8 1.6} column {2.6 1.8 1.0} {
    lassign $from px py
    lassign [pin $mix $net] fx fy
    set by [expr {$band + $height}]
    set cx [expr {$mx - $column}]
    if {$net eq "rf"} {
        via $px $py 2 5
        wire m5 $px $py $px $by
    } else {
        via $px $by 4 5
    }
    wire m5 $px $by $cx $by $cx $fy
    via $cx $fy 3 5
    wire m3 $cx $fy $fx $fy
}

# LO from the drivers on metal5 into the mixer's gate buses
foreach net {lop lon} {
    lassign [pin $lim $net] lx ly
    lassign [pin $mix $net] fx fy
    wire m5 $lx $ly $fx $ly $fx $fy
}

# IF to the filter, up each resistor's own metal2
foreach net {ifp ifn} input {inp inn} {
    lassign [pin $mix $net] fx fy
    lassign [pin $filter $input] gx gy
    wire m3 $fx $fy $gx $fy
    via $gx $fy 2 3
    wire m2 $gx $fy $gx $gy
}

# supply between the switch's gate control and the limiter's channel, above the switch
lassign [pin $switch vdd] px py
lassign [pin $lim vdd] lx ly
wire m3 $px $py $px 162
via $px 162 3 4
wire m4 $px 162 $lx 162
via $lx 162 3 4

# substrate ring and ground
select top cell
lassign [select bbox] x1 y1 x2 y2
set ring [list [expr {$x1 - 4}] [expr {$y1 - 4}] [expr {$x2 + 4}] [expr {$y2 + 4}]]
tapring psd {*}$ring
lassign $ring rx1 ry1 rx2 ry2
foreach pins [list $switch $lim] {
    lassign [pin $pins vss] px py
    wire m3 $px $py $px [expr {$ry2 - 0.15}]
    via $px [expr {$ry2 - 0.15}] 1 3
}
lassign [pin $mix vss_cap] px py
lassign [pin $mix vss] dx dy
wire m1 $px $dy $px [expr {$ry1 + 0.15}]
wire m2 $dx $dy $px $dy
via $px $dy 1 2
foreach name {vss_low vss_high} edge [list [expr {$ry1 + 0.15}] [expr {$ry2 - 0.15}]] {
    lassign [pin $filter $name] px py
    wire m1 $px $py $px $edge
}

# ports
foreach {name pins key} [list TAP $switch tap TEST $switch test SEL $switch sel EN $switch en IB $lim ib \
        VREFP $switch vrefp VREFN $switch vrefn VDD $switch vdd OUTP $filter outp OUTN $filter outn] {
    lassign [dict get $pins $key] px py layer
    label_at $name $layer $px $py
}
label_at VSS m1 [expr {$rx1 + 0.15}] [expr {($ry1 + $ry2) / 2.0}]

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
