# Drawing procedures shared by the block scripts: rectangles, wires, vias, kit devices,
# rows of devices with their net tracks, risers and MIM arrays

proc internal {um} { expr {round($um * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire along x or y, centred on the given line
proc hwire {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vwire {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

# Via stack between two metal levels (1 = metal1 ... 4 = metal4); pads are lower and upper metal, width and height
proc via {x y from to} {
    set cut {{} via1 via2 via3}
    set side {{} 0.26 0.28 0.32}
    set pads {{} {m1 0.26 0.5 m2 0.5 0.3} {m2 0.5 0.3 m3 0.5 0.5} {m3 0.5 0.5 m4 0.5 0.5}}
    for {set n $from} {$n < $to} {incr n} {
        foreach {layer w h} [lindex $pads $n] {
            rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
        }
        set h [expr {[lindex $side $n] / 2}]
        rect [lindex $cut $n] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Generate a device and put its cell origin at (x, y); returns its fixed box in um about the origin
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set fixed [lmap v [cellname list property [instance list celldef $name] FIXED_BBOX] {expr {$v / 200.0}}]
    select cell $name
    set dx [expr {$x + [lindex $fixed 0]}]
    set dy [expr {$y + [lindex $fixed 1]}]
    move [expr {$dx < 0 ? "w" : "e"}] [internal [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [internal [expr {abs($dy)}]]
    select clear
    return $fixed
}

# Tap: a metal1 stub from a device terminal to the track of its net, with a via onto the track
proc tap {row net x yfrom {w 0.23}} {
    global track span
    if {$net eq "-"} return
    set y $track($row,$net)
    vwire m1 $x $yfrom $y $w
    via $x $y 1 2
    lappend span($row,$net) $x
}

# A row of devices: gate tracks above, source, drain and body tracks below
proc row {name x ytop gnets snets devices} {
    global size pitch track dev gap
    set top [expr {$ytop - $pitch * [llength $gnets] - 0.6}]
    set k 0
    foreach net $gnets { set track(${name}g,$net) [expr {$ytop - $pitch * [incr k] + 0.4}] }
    set bottom $top
    set placed {}
    foreach spec $devices {
        lassign $spec device type nets space extra
        if {$space ne ""} { set x [expr {$x + $space}] }
        if {[string match res* $type]} {
            lassign [split $type :] type turns
            set length [lindex $size($device) 0]
            set args [list l $length viagl 100]
            if {$turns ne ""} { lappend args nx $turns snake 1 }
        } else {
            lassign [concat $size($device) 1] w l nf
            set args [list w $w l $l nf $nf botc 0 viagl 100 {*}$extra]
        }
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $device {*}$args
        set fixed [lmap v [cellname list property [instance list celldef $device] FIXED_BBOX] {expr {$v / 200.0}}]
        set width [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
        set height [expr {[lindex $fixed 3] - [lindex $fixed 1]}]
        # Rings of unequal height cannot share a side, and separate wells need 1.27 um
        if {$space eq "" && [info exists last] && $last != $height} { set x [expr {$x + $gap}] }
        set last $height
        select cell $device
        move e [internal $x]
        move [expr {$top < $height ? "s" : "n"}] [internal [expr {abs($top - $height)}]]
        select clear
        set cx [expr {$x + $width / 2}]
        set cy [expr {$top - $height / 2}]
        set dev($device) [list $cx $cy $width $height]
        lappend placed [list $device $type $nets $cx $cy $width $height $args]
        set bottom [expr {min($bottom, $top - $height)}]
        set x [expr {$x + $width}]
    }
    set k 0
    foreach net $snets { set track(${name}s,$net) [expr {$bottom - $pitch * [incr k] - 0.2}] }
    foreach item $placed {
        lassign $item device type nets cx cy width height args
        set ytop [expr {$cy + $height / 2}]
        set ybot [expr {$cy - $height / 2}]
        set ring [expr {$cx - $width / 2}]
        if {[string match *fet* $type]} {
            lassign $nets g s d b
            lassign [concat $size($device) 1] w l nf
            for {set f 0} {$f < $nf} {incr f} {
                tap ${name}g $g [expr {$cx + ($f - ($nf - 1) / 2.0) * ($l + 0.29)}] [expr {$ytop - 0.51}]
            }
            for {set f 0} {$f <= $nf} {incr f} {
                tap ${name}s [expr {$f % 2 ? $d : $s}] [expr {$cx + ($f - $nf / 2.0) * ($l + 0.29)}] $cy
            }
            tap ${name}s $b $ring $cy
        } elseif {[dict exists $args snake]} {
            # Snake ends sit on local interconnect only, so each takes a contact to metal1
            lassign $nets first second body
            set turns [dict get $args nx]
            set y [expr {$ybot + 1.65}]
            foreach net [list $first $second] side {-1 1} {
                set xt [expr {$cx + $side * ($turns - 1) / 2.0 * 0.83}]
                rect mcon [expr {$xt - 0.085}] [expr {$y - 0.085}] [expr {$xt + 0.085}] [expr {$y + 0.085}]
                rect m1 [expr {$xt - 0.145}] [expr {$y - 0.3}] [expr {$xt + 0.145}] [expr {$y + 0.3}]
                tap ${name}s $net $xt $y
            }
            tap ${name}s $body $ring $cy
        } else {
            lassign $nets first second body
            tap ${name}g $first $cx [expr {$ytop - 0.8}]
            tap ${name}s $second $cx [expr {$ybot + 0.8}]
            tap ${name}s $body $ring $cy
        }
    }
    return [expr {$bottom - $pitch * [llength $snets] - 0.6}]
}

# Riser: a metal3 line joining the tracks of one net in the given rows
proc riser {net x rows {ends {}}} {
    global track span
    set ys $ends
    foreach row $rows {
        foreach side {g s} {
            if {![info exists track($row$side,$net)]} continue
            set y $track($row$side,$net)
            lappend ys $y
            via $x $y 2 3
            lappend span($row$side,$net) $x
        }
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}

# Tracks, drawn once every tap and riser is known
proc tracks {} {
    global track span
    foreach key [array names track] {
        if {![info exists span($key)]} continue
        hwire m2 $track($key) [expr {[tcl::mathfunc::min {*}$span($key)] - 0.3}] [expr {[tcl::mathfunc::max {*}$span($key)] + 0.3}]
    }
}

# Half width and half height of the bottom plates of an n by n capacitor array
proc mim_half {w n} {
    list [expr {($n * ($w + 1.86) + ($n - 1) * 1.2) / 2}] [expr {($n * ($w + 0.4) + ($n - 1) * 1.2) / 2}]
}

# Capacitor array centred at (x, y): top plates joined by a metal4 bar above, bottom plates by a metal3 bar below,
# or the other way round when flipped; returns the box, the top plate columns and the centre lines of both bars
proc mim {name x y w n {flip 0}} {
    place $name cap_mim_m3_1 $x $y w $w l $w nx $n ny $n
    set px [expr {$w + 3.06}]
    lassign [mim_half $w $n] hx hy
    set s [expr {$flip ? -1 : 1}]
    set tops {}
    for {set k 0} {$k < $n} {incr k} {
        set xt [expr {$x + ($k - ($n - 1) / 2.0) * $px - 0.73}]
        vwire m4 $xt [expr {$y + $s * ($hy - 1.0)}] [expr {$y + $s * ($hy + 1.8)}] 1.0
        lappend tops $xt
    }
    rect m4 [expr {[lindex $tops 0] - 0.5}] [expr {$y + $s * ($hy + 1.2)}] [expr {[lindex $tops end] + 0.5}] [expr {$y + $s * ($hy + 1.8)}]
    rect m3 [expr {$x - $hx}] [expr {$y - $s * ($hy + 1.0)}] [expr {$x + $hx}] [expr {$y - $s * $hy}]
    set below [expr {$flip ? 1.8 : 1.0}]
    list [expr {$x - $hx}] [expr {$y - $hy - $below}] [expr {$x + $hx}] [expr {$y + $hy + 2.8 - $below}] $tops \
        [expr {$y + $s * ($hy + 1.5)}] [expr {$y - $s * ($hy + 0.5)}]
}

proc track_y {row net} {
    global track
    return $track($row,$net)
}

proc port {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
}
