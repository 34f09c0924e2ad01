# grest_comparator: input swap, preamplifier, StrongARM and SR latch, drawn with the kit's generators

# Device sizes: width a finger, length and fingers in um
array set size {
    M1 {1 0.15}  M2 {0.5 0.15}  M3 {1 0.15}  M4 {0.5 0.15}  M5 {4 0.15}  M6 {2 0.15}
    M15 {2 0.15}  M16 {8 1}  unit {8 1 2}  cascode {4 1 2}
    tail {1 0.15}  input {4 1 2}  cross_p {2 0.15}  cross_n {1 0.15}  reset {0.5 0.15}
    buffer_p {1 0.15}  buffer_n {0.5 0.15}
    M34 {1 0.15}  M35 {1 0.15}  M38 {1 0.15}  M39 {1 0.15}  M40 {1 0.15}  M44 {2 0.15}
    M36 {1 0.15}  M37 {1 0.15}  M41 {1.5 0.15}  M42 {1.5 0.15}  M43 {1.5 0.15}  M45 {1 0.15}
}
# Load resistors: length in um, drawn as a 10-turn snake
set load_l 100
set load_turns 10
# Capacitors: side in um
set filter_w 16
set integrate_w 6

# Drawing rules
set pitch 0.8
set gap 2.0

drc off
units internal
snap internal
load grest_comparator
box values 0 0 0 0

source [file join [file dirname [info script]] procs.tcl]

# Magic extracts each turn of a snake of this segment length 0.332 um short, so the straight parts
# make up for it
set size(R1) [format %.2f [expr {($load_l + 0.332 * ($load_turns - 1)) / double($load_turns)}]]
set size(R2) $size(R1)
foreach n {M7 M9 M11 M13} { set size($n) {1 0.15} }
foreach n {M8 M10 M12 M14} { set size($n) {1 0.35} }
foreach n {M17a M17b M18a M18b dummy1 dummy2 dummy3 dummy4} { set size($n) $size(unit) }
foreach {n kind} {M46 cascode M47 cascode M19a tail M19b tail M20 input M21 input M22 cross_p M23 cross_p
        M24 cross_n M25 cross_n M26 reset M27 reset M28 reset M29 reset M30 buffer_p M32 buffer_p M31 buffer_n M33 buffer_n} {
    set size($n) $size($kind)
}

# Nets of the right half of every mirrored row
array set partner {cp cn swap swapb pa pb da db x1 x2 la lb sb rb}
foreach {a b} [array get partner] { set partner($b) $a }

proc image {net} {
    global partner
    if {[info exists partner($net)]} { return $partner($net) }
    return $net
}

# A row mirrored about x = axis. Devices are listed from the axis outward for the left half, each
# with the name of its image on the right, which is flipped sideways and takes the partner nets.
# Two track names joined by a slash share one height, the first on the left and the second on the right.
proc mirror_row {name axis ytop gnets snets devices} {
    global size pitch track dev gap
    set top [expr {$ytop - $pitch * [llength $gnets] - 0.6}]
    set k 0
    foreach entry $gnets {
        incr k
        foreach net [split $entry /] { set track(${name}g,$net) [expr {$ytop - $pitch * $k + 0.4}] }
    }
    set x $axis
    set bottom $top
    set placed {}
    foreach spec $devices {
        lassign $spec device mirrored type nets space
        if {$space ne ""} { set x [expr {$x - $space}] }
        lassign [concat $size($device) 1] w l nf
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $device w $w l $l nf $nf botc 0 viagl 100
        set fixed [lmap v [cellname list property [instance list celldef $device] FIXED_BBOX] {expr {$v / 200.0}}]
        set width [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
        set height [expr {[lindex $fixed 3] - [lindex $fixed 1]}]
        if {$space eq "" && [info exists last] && $last != $height} { set x [expr {$x - $gap}] }
        set last $height
        set left [expr {$x - $width}]
        foreach cell [list $device $mirrored] xl [list $left [expr {2 * $axis - $x}]] {
            if {$cell eq $mirrored} {
                box values 0 0 0 0
                magic::gencell sky130::sky130_fd_pr__$type $cell w $w l $l nf $nf botc 0 viagl 100
            }
            select cell $cell
            move [expr {$xl < 0 ? "w" : "e"}] [internal [expr {abs($xl)}]]
            move [expr {$top < $height ? "s" : "n"}] [internal [expr {abs($top - $height)}]]
            if {$cell eq $mirrored} { sideways }
            select clear
        }
        set cx [expr {$left + $width / 2}]
        set cy [expr {$top - $height / 2}]
        set dev($device) [list $cx $cy $width $height]
        set dev($mirrored) [list [expr {2 * $axis - $cx}] $cy $width $height]
        lappend placed [list $nets $cx $cy $width $height $l $nf]
        set bottom [expr {min($bottom, $top - $height)}]
        set x $left
    }
    set k 0
    foreach entry $snets {
        incr k
        foreach net [split $entry /] { set track(${name}s,$net) [expr {$bottom - $pitch * $k - 0.2}] }
    }
    foreach item $placed {
        lassign $item nets cx cy width height l nf
        lassign $nets g s d b
        set ytop [expr {$cy + $height / 2}]
        foreach side {1 -1} {
            for {set f 0} {$f < $nf} {incr f} {
                set xt [expr {$cx + ($f - ($nf - 1) / 2.0) * ($l + 0.29)}]
                tap ${name}g [side_net $side $g] [mirror_x $axis $xt $side] [expr {$ytop - 0.51}]
            }
            for {set f 0} {$f <= $nf} {incr f} {
                set xt [expr {$cx + ($f - $nf / 2.0) * ($l + 0.29)}]
                tap ${name}s [side_net $side [expr {$f % 2 ? $d : $s}]] [mirror_x $axis $xt $side] $cy
            }
            tap ${name}s [side_net $side $b] [mirror_x $axis [expr {$cx - $width / 2}] $side] $cy
        }
    }
    return [expr {$bottom - $pitch * [llength $snets] - 0.6}]
}

# A riser whose vias lie closer than a pad apart gets a pad-wide strip between them, so no notch is left
proc riser_filled {net x rows {ends {}}} {
    global track
    riser $net $x $rows $ends
    set ys {}
    foreach row $rows {
        foreach side {g s} {
            if {[info exists track($row$side,$net)]} { lappend ys $track($row$side,$net) }
        }
    }
    set ys [lsort -real $ys]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.9} { vwire m3 $x $a $b 0.5 }
    }
}

proc mirror_x {axis x side} { expr {$side > 0 ? $x : 2 * $axis - $x} }
proc side_net {side net} { if {$side > 0} { return $net } { return [image $net] } }

set axis 16.0

# Ports and rails along the top, supplies down the left edge
set top_y 3.4
set vdd_y 2.7
set enable_y 1.5
set vdd_left -0.6
set vss_left -2.8

# Control inverters. The strobe inverter sits outermost with strobeb on its first track, because a
# kick on enb reaches the preamplifier's tail and from there vin and vout.
set y [row CP 0.6 0 {strobe enable swap} {strobeb vdd swapb enb} {
    {M5 pfet_01v8 {strobe vdd strobeb vdd}}
    {M3 pfet_01v8 {enable vdd enb vdd}}
    {M1 pfet_01v8 {swap vdd swapb vdd}}
}]
set y_logic [row CN 0.6 $y {strobe enable swap} {strobeb vss swapb enb} {
    {M6 nfet_01v8 {strobe vss strobeb vss}}
    {M4 nfet_01v8 {enable vss enb vss}}
    {M2 nfet_01v8 {swap vss swapb vss}}
}]
set y [mirror_row TGP $axis 0 {swap swapb} {inp inn cp/cn vdd} {
    {M12 M10 pfet_01v8_lvt {swapb cp inn vdd}}
    {M8 M14 pfet_01v8_lvt {swap inp cp vdd}}
}]
set y_swap [mirror_row TGN $axis $y {swap swapb} {inp inn cp/cn vss} {
    {M11 M9 nfet_01v8 {swap cp inn vss}}
    {M7 M13 nfet_01v8 {swapb inp cp vss}}
}]

# Input pair in a 2x2 common centroid with dummies and its own n-well, tail on the left
set unit_width [expr {[lindex $size(unit) 2] * ([lindex $size(unit) 1] + 0.29) + 1.14}]
set pair_x [expr {$axis - 2 * $unit_width}]
set y [expr {min($y_logic, $y_swap)}]
row PS 0.6 $y {enb vbp} {vdd ptop ps} {
    {M15 pfet_01v8 {enb vdd ptop vdd}}
    {M16 pfet_01v8 {vbp ptop ps vdd}}
}
set y [row PA $pair_x $y {cp cn vdd} {ps da db vdd} {
    {dummy1 pfet_01v8_lvt {vdd vdd vdd vdd}}
    {M17a pfet_01v8_lvt {cp ps da vdd}}
    {M18a pfet_01v8_lvt {cn ps db vdd}}
    {dummy2 pfet_01v8_lvt {vdd vdd vdd vdd}}
}]
set y [row PB $pair_x $y {cp cn vdd} {ps da db vdd} {
    {dummy3 pfet_01v8_lvt {vdd vdd vdd vdd}}
    {M18b pfet_01v8_lvt {cn ps db vdd}}
    {M17b pfet_01v8_lvt {cp ps da vdd}}
    {dummy4 pfet_01v8_lvt {vdd vdd vdd vdd}}
}]
lassign $dev(dummy1) x1 y1 width height
lassign $dev(dummy4) x2 y2
rect nwell [expr {$x1 - $width / 2 - 0.2}] [expr {$y2 - $height / 2 - 0.2}] [expr {$x2 + $width / 2 + 0.2}] [expr {$y1 + $height / 2 + 0.2}]

# Cascodes and StrongARM, mirrored about the same axis. A vdd track parts the cascodes' sources
# from their drains to keep the latch's kick off da and db. strobeb runs between la and lb in both
# latch rows, and vdd lies above la and below lb in the PMOS row, so both outputs have the same
# neighbours.
set y [mirror_row CC $axis $y {vss} {da/db vdd pa/pb} {
    {M46 M47 pfet_01v8_lvt {vss da pa vdd}}
}]
set y [mirror_row SP $axis $y {pa/pb vdd la strobeb lb} {vdd st x1/x2 la/lb sb/rb} {
    {M19a M19b pfet_01v8 {strobeb vdd st vdd}}
    {M20 M21 pfet_01v8 {pa st x1 vdd}}
    {M22 M23 pfet_01v8 {lb la x1 vdd}}
    {M30 M32 pfet_01v8 {la sb vdd vdd}}
}]
set y_bottom [mirror_row SN $axis $y {lb strobeb la} {vss la/lb x1/x2 sb/rb} {
    {M24 M25 nfet_01v8 {lb la vss vss}}
    {M28 M29 nfet_01v8 {strobeb vss la vss}}
    {M26 M27 nfet_01v8 {strobeb x1 vss vss}}
    {M31 M33 nfet_01v8 {la sb vss vss}}
}]

lappend span(SPg,vdd) [lindex $dev(M30) 0] [lindex $dev(M32) 0]
set shield_y [expr {[track_y SPg lb] - $pitch}]
hwire m2 $shield_y [expr {$vdd_left - 0.3}] [expr {[lindex $dev(M32) 0] + 0.3}]
via $vdd_left $shield_y 2 3

# Integrating capacitors beside the latch's NMOS row, the second flipped sideways
lassign $dev(M31) x_outer cy_n width
set cap_x [expr {$x_outer - $width / 2 - 1.5 - $integrate_w / 2 - 0.5}]
set cap_y [expr {[track_y SNg la] - 1.0 - $integrate_w / 2}]
place C11 cap_mim_m3_1 $cap_x $cap_y w $integrate_w l $integrate_w
place C12 cap_mim_m3_1 [expr {2 * $axis - $cap_x}] $cap_y w $integrate_w l $integrate_w
select cell C12
sideways
select clear

# Loads of the preamplifier: resistors, then filter capacitors, right of the pair
set right_x [expr {$axis + 2 * $unit_width + 1.5}]
set y [row RR $right_x 0 {} {vss pa pb} {
    {R1 res_high_po_0p35:10 {pa vss vss}}
    {R2 res_high_po_0p35:10 {pb vss vss}}
}]
lassign [mim_half $filter_w 1] hx hy
set filter_x [expr {$right_x + $hx}]
set filter1 [mim C1 $filter_x [expr {$y - 1.0 - $hy}] $filter_w 1]
set filter2 [mim C2 $filter_x [expr {[lindex $filter1 1] - 1.5 - $hy - 1.8}] $filter_w 1]

# SR latch and output inverter right of the StrongARM
lassign $dev(M32) x_outer cy width
set sr_x [expr {$x_outer + $width / 2 + 1.5}]
set y [row RP $sr_x [expr {[lindex $filter2 1] - 0.8}] {sb qb rb q enable} {vdd q qb out} {
    {M34 pfet_01v8 {sb vdd q vdd}}
    {M35 pfet_01v8 {qb vdd q vdd}}
    {M38 pfet_01v8 {rb vdd qb vdd}}
    {M39 pfet_01v8 {q vdd qb vdd}}
    {M40 pfet_01v8 {enable vdd qb vdd}}
    {M44 pfet_01v8 {qb vdd out vdd}}
}]
row RN $sr_x $y {sb qb rb q enable} {vss q n1 qb n2 n3 out} {
    {M45 nfet_01v8 {qb vss out vss}}
    {M36 nfet_01v8 {sb n1 q vss}}
    {M37 nfet_01v8 {qb vss n1 vss}}
    {M41 nfet_01v8 {rb n2 qb vss}}
    {M42 nfet_01v8 {q n3 n2 vss}}
    {M43 nfet_01v8 {enable vss n3 vss}}
}

# Right edge for the supplies and enable, bottom edge for the latch outputs, strobeb and out
set sr_right [expr {[lindex $dev(M43) 0] + [lindex $dev(M43) 2] / 2}]
set vss_right [expr {$sr_right + 1.16}]
set enable_right [expr {$vss_right + 1.2}]
set vdd_right [expr {$enable_right + 1.2}]
set sb_y [expr {$cap_y - $integrate_w / 2 - 1.0}]
set rb_y [expr {$sb_y - 1.2}]
set bottom_y [expr {$rb_y - 1.2}]

# Control inverters
set strobe_x [lindex $dev(M5) 0]
set enb_x [expr {[lindex $dev(M3) 0] - 1.2}]
set enable_x [expr {[lindex $dev(M1) 0] + 1.4}]
riser_filled strobe $strobe_x {CP CN} $top_y
riser_filled enb $enb_x {CP CN PS}
riser_filled enable $enable_x {CP CN} $top_y
riser_filled swapb 10.4 {CP CN TGP TGN}
riser_filled swap 11.6 {CP CN TGP TGN} $top_y

# Input swap. inp comes down the axis and inn is forked to either side of it, so both swap states
# see the same paths.
riser_filled inp $axis {TGP TGN} $top_y
foreach side {-1 1} {
    riser_filled inn [expr {$axis + $side * 1.2}] {TGP TGN} 0.3
    via [expr {$axis + $side * 1.2}] 0.3 3 4
}
hwire m4 0.3 [expr {$axis - 1.45}] [expr {$axis + 1.45}] 0.6
riser_filled cp [expr {$axis - 2.4}] {TGP TGN PA PB}
riser_filled cn [expr {$axis + 2.4}] {TGP TGN PA PB}

# vdd beside cp and cn, between them and the pa and pb risers
foreach side {-1 1} {
    riser_filled vdd [expr {$axis + $side * 4.4}] {PA PB} [expr {[track_y TGNs inp] - 1.2}]
}

# Preamplifier
riser_filled ps [expr {[lindex $dev(M16) 0] + ([lindex $size(M16) 1] + 0.29) / 2}] {PS PA PB}
riser_filled da [expr {$axis - 0.8}] {PA PB CC}
riser_filled db [expr {$axis + 0.8}] {PA PB CC}

# Loads. pa and pb come down between the pair and the filter capacitors, away from ps and vbp,
# because a kick on either reaches vin and vout. Their risers keep 1.34 um from the MIM's metal3.
set pa_x [expr {$right_x - 1.7}]
set pb_x [expr {$right_x - 2.5}]
set cross_y [track_y CCs vdd]
set tap_x [expr {[lindex $filter1 4 0] - 0.74}]
lappend span(RRs,pa) $tap_x
rect m4 [expr {$tap_x - 0.25}] [expr {[lindex $filter1 5] - 0.3}] [expr {[lindex $filter1 4 0] + 0.5}] [expr {[track_y RRs pa] + 0.25}]
via $tap_x [track_y RRs pa] 2 4
riser_filled pa $pa_x {RR} $cross_y
via $pa_x $cross_y 3 4
hwire m4 $cross_y [expr {$axis - 4.25}] [expr {$pa_x + 0.25}] 0.6
riser_filled pa [expr {$axis - 4.0}] {CC SP} $cross_y
via [expr {$axis - 4.0}] $cross_y 3 4
riser_filled pb $pb_x {RR CC}
hwire m4 [lindex $filter2 5] $pb_x [lindex $filter2 4 0] 0.6
via $pb_x [lindex $filter2 5] 3 4
riser_filled pb [expr {$axis + 4.0}] {CC SP}

# strobeb swings rail to rail at every strobe, so it keeps away from the preamplifier. It runs
# down the left edge and under the block on metal4, as far right of the axis as left of it so that
# x1 and x2 see it alike, and up the axis into the StrongARM.
set strobeb_x [expr {$vss_left - 1.2}]
foreach row {CPs CNs} {
    lappend span($row,strobeb) $strobeb_x
    via $strobeb_x [track_y $row strobeb] 2 4
}
vwire m4 $strobeb_x $bottom_y [expr {[track_y CPs strobeb] + 0.25}] 0.6
hwire m4 $bottom_y [expr {$strobeb_x - 0.3}] [expr {2 * $axis - $strobeb_x + 0.3}] 0.6
via $axis $bottom_y 3 4

# StrongARM
riser_filled strobeb $axis {SP SN} $bottom_y
riser_filled la [expr {$axis - 2.8}] {SP SN}
riser_filled lb [expr {$axis + 2.8}] {SP SN}
set link_y [expr {$cap_y + $integrate_w / 2 + 1.0}]
foreach net {x1 x2} side {-1 1} {
    set x [expr {$axis + $side * 8.6}]
    set plate [expr {$axis + $side * ($axis - $cap_x + 0.73)}]
    riser_filled $net $x {SP SN} $link_y
    via $x $link_y 3 4
    rect m4 [expr {$plate - 0.5}] [expr {$cap_y + 2.5}] [expr {$plate + 0.5}] [expr {$link_y + 0.3}]
    hwire m4 $link_y [expr {min($plate, $x) - 0.25}] [expr {max($plate, $x) + 0.25}] 0.6
}

# Latch outputs to the SR latch, under the block on metal4
set sb_lane [expr {$sr_x + 4.0}]
set rb_lane [expr {$sr_x + 5.2}]
foreach net {sb rb} x [list [expr {$axis - 7.75}] [expr {$axis + 7.75}]] y [list $sb_y $rb_y] lane [list $sb_lane $rb_lane] {
    riser_filled $net $x {SP SN} $y
    via $x $y 3 4
    hwire m4 $y [expr {$x - 0.25}] [expr {$lane + 0.25}] 0.6
    via $lane $y 3 4
    riser_filled $net $lane {RP RN} $y
}

# SR latch
riser_filled q [expr {$sr_x + 0.4}] {RP RN}
riser_filled qb [expr {$sr_x + 1.6}] {RP RN}
riser_filled out [expr {$sr_x + 10.0}] {RP RN} $bottom_y

# Supplies
riser_filled vdd $vdd_left {CP TGP PS PA PB CC SP} $vdd_y
riser_filled vdd $vdd_right {RP} $vdd_y
hwire m4 $vdd_y $vdd_left $vdd_right 0.6
via $vdd_left $vdd_y 3 4
via $vdd_right $vdd_y 3 4
riser_filled vss $vss_left {CN TGN CC SN}
riser_filled vss $vss_right {RR RN SN}
foreach filter [list $filter1 $filter2] {
    rect m3 [lindex $filter 2] [expr {[lindex $filter 6] - 0.5}] [expr {$vss_right + 0.2}] [expr {[lindex $filter 6] + 0.5}]
}

# The integrating capacitors' bottom plates drop onto the vss track beside their contact strips,
# because metal3 brought up to them would come within 1.34 um of the MIM
foreach x [list [expr {$cap_x + 3.2}] [expr {2 * $axis - $cap_x - 3.2}]] {
    via $x [track_y SNs vss] 2 3
}

# enable to the SR latch over the top
riser_filled enable $enable_right {RP RN} $enable_y
hwire m4 $enable_y $enable_x $enable_right 0.6
via $enable_x $enable_y 3 4
via $enable_right $enable_y 3 4

tracks

# Ports, and the inner nets that the testbenches probe
foreach {name layer x y} [list \
    inp m3 $axis $top_y \
    inn m4 $axis 0.3 \
    swap m3 11.6 $top_y \
    strobe m3 $strobe_x $top_y \
    enable m3 $enable_x $top_y \
    out m3 [expr {$sr_x + 10.0}] $bottom_y \
    vbp m2 [lindex $dev(M16) 0] [track_y PSg vbp] \
    vdd m3 $vdd_left [track_y SPs vdd] \
    vss m3 $vss_left [track_y SNs vss] \
    cp m3 [expr {$axis - 2.4}] [track_y PAg cp] \
    cn m3 [expr {$axis + 2.4}] [track_y PAg cn] \
    pa m3 [expr {$axis - 4.0}] [track_y SPg pa] \
    pb m3 [expr {$axis + 4.0}] [track_y SPg pb] \
    la m3 [expr {$axis - 2.8}] [track_y SNs la] \
    lb m3 [expr {$axis + 2.8}] [track_y SNs lb] \
] {
    port $name $layer $x $y
}

select top cell
gds write grest_comparator.gds
quit -noprompt
