# grest_trimdac: unit array, replica, steering and splitters, drawn with the kit's generators

# Unit array, top row first: 0 to 5 are the bits, R the reference, C the quarter-step pair and
# D a dummy. Each bit is placed point-symmetric about the centre unit.
set plan {
    D D D D D D D D D D D D D D D D D D D D D D D D D D D D D D D
    D 5 4 3 5 2 R 4 5 5 4 5 5 4 3 R 5 4 5 R 2 5 4 5 R 3 5 4 R 5 D
    D R 5 R 4 5 5 R 3 1 R D R 5 C 0 C 5 R D R 1 3 R 5 5 4 R 5 R D
    D 5 R 4 5 3 R 5 4 5 2 R 5 4 5 R 3 4 5 5 4 5 5 4 R 2 5 3 4 5 D
    D D D D D D D D D D D D D D D D D D D D D D D D D D D D D D D
}

# Device sizes: width, length and fingers in um
array set size {
    inv_p {0.84 0.15}  inv_n {0.42 0.15}
    MSWA3 {2 0.35}  MSWB3 {2 0.35}  MSWA4 {2 0.35 2}  MSWB4 {2 0.35 2}  MSWA5 {2 0.35 4}  MSWB5 {2 0.35 4}
    split {2 4}  MDUMPLOAD {3 1.5 4}
    MDROP {2.08 1}  MRTAIL {4 1}  pair {5 2 2}  pair_dummy {5 2}  load {6 3 2}  load_dummy {6 3}
    MLEVEL {4 2 3}  MRX {4 1.5 2}  MRXC {2 1}  MCOPY {4 1.5 4}  MCASC {4 1}
}
set unit_w 0.84
set unit_l 20
set rdelta_l 0.6
set rdelta_n 12

# Drawing rules
set pitch 0.5
set gap 2.0
set unit_pitch 1.8
set channel_pitch 0.6
set row_gap 0.5

drc off
units internal
snap internal
load grest_trimdac
box values 0 0 0 0

source [file join [file dirname [info script]] procs.tcl]

foreach n {0 1 2 C} {
    set size(MINVP$n) $size(inv_p)
    set size(MINVN$n) $size(inv_n)
    foreach side {A B} { set size(MSW$side$n) {1 0.35} }
}
foreach n {3 4 5} {
    set size(MINVP$n) $size(inv_p)
    set size(MINVN$n) $size(inv_n)
}
set size(MCALB) {1 0.35}
set size(MCALD) {1 0.35}
foreach name {MSPLITA MSPLITB MDUMPA1 MDUMPA2 MDUMPA3 MDUMPB1 MDUMPB2 MDUMPB3} { set size($name) $size(split) }
foreach name {MRA1 MRA2 MRB1 MRB2} { set size($name) $size(pair) }
foreach name {MRLOADA1 MRLOADA2 MRLOADB1 MRLOADB2} { set size($name) $size(load) }
foreach n {1 2 3 4} {
    set size(pdummy$n) $size(pair_dummy)
    set size(ndummy$n) $size(load_dummy)
}

# A unit turned upright, centred at (x, y): contacts at both ends, gate strip on its right
proc unit {name x y} {
    global unit_w unit_l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $unit_w l $unit_l guard 0 botc 0
    select cell $name
    rotate 90
    set dx [expr {$x - 0.91}]
    set dy [expr {$y - 10.47}]
    move [expr {$dx < 0 ? "w" : "e"}] [internal [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [internal [expr {abs($dy)}]]
    select clear
}

# n-tap strip from (x1, y1) to (x2, y2), contacted to local interconnect, and to metal1 unless told not
proc ntap {x1 y1 x2 y2 {metal 1}} {
    rect nsubdiff $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.18}]
    set cy1 [expr {$y1 + 0.18}]
    set cx2 [expr {$x2 - 0.18}]
    set cy2 [expr {$y2 - 0.18}]
    rect nsc $cx1 $cy1 $cx2 $cy2
    rect li [expr {$cx1 - 0.08}] [expr {$cy1 - 0.08}] [expr {$cx2 + 0.08}] [expr {$cy2 + 0.08}]
    if {!$metal} return
    rect mcon $cx1 $cy1 $cx2 $cy2
    rect m1 [expr {$cx1 - 0.1}] [expr {$cy1 - 0.1}] [expr {$cx2 + 0.1}] [expr {$cy2 + 0.1}]
}

# Lowest and highest point of a riser
proc reach {net} {
    global riser_rows track ends
    set ys {}
    foreach row $riser_rows($net) {
        foreach side {g s} { if {[info exists track($row$side,$net)]} { lappend ys $track($row$side,$net) } }
    }
    if {[info exists ends($net)]} { lappend ys $ends($net) }
    list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Unit rows, bottom to top: dummies, three active rows, dummies. Channels of drain tracks lie
# below and above the middle row, and the sources meet on n-tap strips between rows. Every
# row has a tap at both ends, because no p-diffusion may lie 15 um from one.
set columns [expr {[llength $plan] / 5}]
set row_y [list 0 21.65 46.87 68.52 91.82]
set channel(1) [expr {[lindex $row_y 1] + 10.81}]
set channel(3) [expr {[lindex $row_y 3] + 10.81}]
set slots(1) {bit0 bit1 bit2 bit3 bit4 bit5 calmid}
set slots(3) {bit2 bit3 bit4 bit5}
foreach k {1 3} {
    set n 0
    foreach net $slots($k) { set track(C${k}g,$net) [expr {$channel($k) + $channel_pitch * $n}]; incr n }
    set track(V${k}g,vunit) [lindex $row_y $k]
}
set track(V2g,vunit) [lindex $row_y 2]
set array_right [expr {($columns - 1) * $unit_pitch}]

# Names and drains of the units, in plan order
set index 0
foreach label $plan {
    set r [expr {4 - $index / $columns}]
    set c [expr {$index % $columns}]
    incr index
    if {![info exists count($label)]} { set count($label) 0 }
    set k $count($label)
    incr count($label)
    switch $label {
        D { set name DUMMY$k; set drain($name) vdd }
        R { set name MREF$k; set drain($name) vunit }
        C { set name MCAL$k; set drain($name) calmid }
        default { set name MU${label}_$k; set drain($name) bit$label }
    }
    set at($r,$c) $name
    set kind($name) $label
}
set calbit_unit MCAL0

foreach key [array names at] {
    lassign [split $key ,] r c
    set name $at($key)
    set x [expr {$c * $unit_pitch}]
    set y [lindex $row_y $r]
    unit $name $x $y
    set gate_x [expr {$x + 0.56}]
    # Drain ends face the channels: rows 1 and 3 up, row 2 down
    set s [expr {$r == 2 ? -1 : 1}]
    set pad_out [expr {$y + $s * 10.26}]
    set tie_in [expr {$y + $s * 9.98}]
    switch $kind($name) {
        D {
            rect m1 [expr {$x - 0.6}] [expr {$y - 10.26}] [expr {$x + 0.675}] [expr {$y - 9.98}]
            rect m1 [expr {$x - 0.6}] [expr {$y + 9.98}] [expr {$x + 0.675}] [expr {$y + 10.26}]
        }
        R {
            rect m1 [expr {$x - 0.6}] $tie_in [expr {$x + 0.675}] $pad_out
            via $gate_x $y 1 2
            lappend span(V${r}g,vunit) $gate_x
        }
        default {
            # Rows 1 and 2 share a channel, so their drain stubs take opposite halves of the
            # contact to pass each other
            set stub_x [expr {$x + ($r == 2 ? 0.125 : -0.485)}]
            tap C[expr {$r == 2 ? 1 : $r}]g $drain($name) $stub_x $pad_out
            via $gate_x $y 1 2
            lappend span(V${r}g,vunit) $gate_x
        }
    }
    # Source ends reach the tap strip between rows on stubs
    if {($r == 0 || $r == 2) && $name ne $calbit_unit} {
        rect m1 [expr {$x - 0.6}] [expr {$y + 10.03}] [expr {$x + 0.24}] [expr {$y + 10.7}]
    }
    if {$r == 1 || $r == 3} {
        rect m1 [expr {$x - 0.6}] [expr {$y - 11.0}] [expr {$x + 0.24}] [expr {$y - 10.03}]
    }
}

# Quarter-step pair: its source end in the middle row is calbit, on metal2 beside the tap strip
foreach key [array names at] { if {$at($key) eq $calbit_unit} { lassign [split $key ,] r c } }
set calbit_x [expr {$c * $unit_pitch - 0.18}]
set calbit_y [expr {[lindex $row_y 2] + 10.145}]
via $calbit_x $calbit_y 1 2
set track(Bg,calbit) $calbit_y
set span(Bg,calbit) $calbit_x

# Tap ring and strips, all on vdd; the strips in the channels stay on local interconnect
set left -1.66
set right [expr {$array_right + 1.655}]
set bottom [expr {[lindex $row_y 0] - 11.22}]
set top [expr {[lindex $row_y 4] + 11.22}]
ntap $left $bottom [expr {$left + 0.53}] $top
ntap [expr {$right - 0.53}] $bottom $right $top
ntap $left $bottom $right [expr {$bottom + 0.53}]
ntap $left [expr {$top - 0.53}] $right $top
foreach r {0 1 2 3} {
    set y [expr {[lindex $row_y $r] + 10.56}]
    ntap $left $y $right [expr {$y + 0.53}] [expr {$r % 2 == 0}]
}
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $unit_pitch}]
    rect m1 [expr {$x - 0.6}] [expr {$bottom + 0.4}] [expr {$x + 0.24}] [expr {[lindex $row_y 0] - 10.03}]
    rect m1 [expr {$x - 0.6}] [expr {[lindex $row_y 4] + 10.03}] [expr {$x + 0.24}] [expr {$top - 0.4}]
}
rect nwell [expr {$left - 0.2}] [expr {$bottom - 0.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]

# Steering, splitters, replica, bias and the drop resistor in one column beside the array,
# with the array's nets rising in a band between them
set band_x [expr {$right + 1.2}]
set k 0
foreach net {vunit calbit bit5 bit4 bit3 bit2 bit1 bit0} {
    set riser_x($net) [expr {$band_x + $k}]
    incr k
}
set xa [expr {$band_x + $k + 0.6}]
set y [row IPN $xa $top {d5 d4 d3 d2 d1 d0 cal} {vdd vss d5n d4n d3n d2n d1n d0n caln} {
    {MINVP5 pfet_01v8 {d5 vdd d5n vdd}}
    {MINVP4 pfet_01v8 {d4 vdd d4n vdd}}
    {MINVP3 pfet_01v8 {d3 vdd d3n vdd}}
    {MINVP2 pfet_01v8 {d2 vdd d2n vdd}}
    {MINVP1 pfet_01v8 {d1 vdd d1n vdd}}
    {MINVP0 pfet_01v8 {d0 vdd d0n vdd}}
    {MINVPC pfet_01v8 {cal vdd caln vdd}}
    {MINVN5 nfet_01v8 {d5 vss d5n vss}}
    {MINVN4 nfet_01v8 {d4 vss d4n vss}}
    {MINVN3 nfet_01v8 {d3 vss d3n vss}}
    {MINVN2 nfet_01v8 {d2 vss d2n vss}}
    {MINVN1 nfet_01v8 {d1 vss d1n vss}}
    {MINVN0 nfet_01v8 {d0 vss d0n vss}}
    {MINVNC nfet_01v8 {cal vss caln vss}}
}]
set y [row SWA $xa [expr {$y - $row_gap}] {d0 d0n d1 d1n d2 d2n cal caln} {bit0 bit1 bit2 calbit suma sumb dump} {
    {MSWA0 pfet_01v8_lvt {d0n bit0 suma bit0}}
    {MSWB0 pfet_01v8_lvt {d0 bit0 sumb bit0}}
    {MSWA1 pfet_01v8_lvt {d1n bit1 suma bit1} 2.0}
    {MSWB1 pfet_01v8_lvt {d1 bit1 sumb bit1}}
    {MSWA2 pfet_01v8_lvt {d2n bit2 suma bit2} 2.0}
    {MSWB2 pfet_01v8_lvt {d2 bit2 sumb bit2}}
    {MCALB pfet_01v8_lvt {caln calbit sumb calbit} 2.0}
    {MCALD pfet_01v8_lvt {cal calbit dump calbit}}
}]
set y [row SWB $xa [expr {$y - $row_gap}] {d3 d3n d4 d4n d5 d5n} {bit3 bit4 bit5 suma sumb} {
    {MSWA3 pfet_01v8_lvt {d3n bit3 suma bit3}}
    {MSWB3 pfet_01v8_lvt {d3 bit3 sumb bit3}}
    {MSWA4 pfet_01v8_lvt {d4n bit4 suma bit4} 2.0}
    {MSWB4 pfet_01v8_lvt {d4 bit4 sumb bit4}}
    {MSWA5 pfet_01v8_lvt {d5n bit5 suma bit5} 2.0}
    {MSWB5 pfet_01v8_lvt {d5 bit5 sumb bit5}}
}]
set y [row SPA $xa [expr {$y - $row_gap}] {vss} {suma trima dump} {
    {MDUMPA1 pfet_01v8_lvt {vss suma dump suma}}
    {MSPLITA pfet_01v8_lvt {vss suma trima suma}}
    {MDUMPA2 pfet_01v8_lvt {vss suma dump suma}}
    {MDUMPA3 pfet_01v8_lvt {vss suma dump suma}}
}]
set y [row SPB $xa [expr {$y - $row_gap}] {vss dump} {sumb trimb dump vss} {
    {MDUMPB1 pfet_01v8_lvt {vss sumb dump sumb}}
    {MSPLITB pfet_01v8_lvt {vss sumb trimb sumb}}
    {MDUMPB2 pfet_01v8_lvt {vss sumb dump sumb}}
    {MDUMPB3 pfet_01v8_lvt {vss sumb dump sumb}}
    {MDUMPLOAD nfet_01v8_lvt {dump vss dump vss}}
}]
set y [row PA $xa [expr {$y - $row_gap}] {ghigh glow vdd vbp} {rtail rdiode rx vdd ghigh} {
    {pdummy1 pfet_01v8_lvt {vdd vdd vdd vdd}}
    {MRA1 pfet_01v8_lvt {ghigh rtail rdiode vdd}}
    {MRB1 pfet_01v8_lvt {glow rtail rx vdd}}
    {pdummy2 pfet_01v8_lvt {vdd vdd vdd vdd}}
    {MDROP pfet_01v8 {vbp vdd ghigh vdd}}
    {MRTAIL pfet_01v8 {vbp vdd rtail vdd}}
}]
set y [row PB $xa [expr {$y - $row_gap}] {ghigh glow vdd} {rtail rdiode rx vdd} {
    {pdummy3 pfet_01v8_lvt {vdd vdd vdd vdd}}
    {MRB2 pfet_01v8_lvt {glow rtail rx vdd}}
    {MRA2 pfet_01v8_lvt {ghigh rtail rdiode vdd}}
    {pdummy4 pfet_01v8_lvt {vdd vdd vdd vdd}}
}]
set y [row LA $xa [expr {$y - $row_gap}] {rdiode vss} {vss rdiode rx} {
    {ndummy1 nfet_01v8_lvt {vss vss vss vss}}
    {MRLOADA1 nfet_01v8_lvt {rdiode vss rdiode vss}}
    {MRLOADB1 nfet_01v8_lvt {rdiode vss rx vss}}
    {ndummy2 nfet_01v8_lvt {vss vss vss vss}}
}]
set y [row LB $xa [expr {$y - $row_gap}] {rdiode vss} {vss rdiode rx} {
    {ndummy3 nfet_01v8_lvt {vss vss vss vss}}
    {MRLOADB2 nfet_01v8_lvt {rdiode vss rx vss}}
    {MRLOADA2 nfet_01v8_lvt {rdiode vss rdiode vss}}
    {ndummy4 nfet_01v8_lvt {vss vss vss vss}}
}]
set y [row BN $xa [expr {$y - $row_gap}] {glow rx vbn} {vss glow rx rxd copyd vunit} {
    {MLEVEL nfet_01v8_lvt {glow vss glow vss}}
    {MRX nfet_01v8_lvt {rx vss rxd vss}}
    {MCOPY nfet_01v8_lvt {rx vss copyd vss}}
    {MRXC nfet_01v8_lvt {vbn rxd rx vss}}
    {MCASC nfet_01v8_lvt {vbn copyd vunit vss}}
}]

# Drop resistor: segments in series by metal1 links, alternately at the bottom and top ends,
# with a shorted dummy segment at each end of the block
set track(RDg,ghigh) [expr {$y - $row_gap - 0.1}]
set track(RDg,glow) [expr {$y - $row_gap - 0.1 - $pitch}]
set fixed [place RDELTA res_high_po_0p69 0 0 l $rdelta_l nx [expr {$rdelta_n + 2}] viagl 100 viagr 100]
lassign $fixed fx1 fy1 fx2 fy2
set rd_x [expr {$xa - $fx1 + 0.5}]
set rd_y [expr {$track(RDg,glow) - 1.0 + $fy1}]
select cell RDELTA
move e [internal $rd_x]
move s [internal [expr {-$rd_y}]]
select clear
set track(RDs,vss) [expr {$rd_y + $fy1 - 0.7}]
set segment_pitch 1.17
for {set k 0} {$k < $rdelta_n + 2} {incr k} {
    set segment_x($k) [expr {$rd_x + ($k - ($rdelta_n + 1) / 2.0) * $segment_pitch}]
}
for {set k 1} {$k < $rdelta_n} {incr k} {
    set y1 [expr {$rd_y + ($k % 2 ? -2.35 : 1.75)}]
    rect m1 [expr {$segment_x($k) - 0.295}] $y1 [expr {$segment_x([expr {$k + 1}]) + 0.295}] [expr {$y1 + 0.6}]
}
foreach k [list 0 [expr {$rdelta_n + 1}]] side {-1 1} {
    rect m1 [expr {$segment_x($k) - 0.295}] [expr {$rd_y - 2.35}] [expr {$segment_x($k) + 0.295}] [expr {$rd_y + 2.35}]
    set ring_x [expr {$rd_x + $side * $fx2}]
    rect m1 [expr {min($ring_x, $segment_x($k))}] [expr {$rd_y - 0.3}] [expr {max($ring_x, $segment_x($k))}] [expr {$rd_y + 0.3}]
}
tap RDg ghigh $segment_x(1) [expr {$rd_y + 2.0}]
tap RDg glow $segment_x($rdelta_n) [expr {$rd_y + 2.0}]
tap RDs vss [expr {$rd_x + $fx1}] $rd_y

# Risers: the array's nets in the band, the column's own over its rows. Risers whose rows do
# not overlap share a place.
set riser_rows(vunit) {V1 V2 V3 BN}
set riser_rows(calbit) {B SWA}
foreach net {bit0 bit1} { set riser_rows($net) {C1 SWA} }
set riser_rows(bit2) {C1 C3 SWA}
foreach net {bit3 bit4 bit5} { set riser_rows($net) {C1 C3 SWB} }
foreach net {d0 d1 d2 cal d0n d1n d2n caln} { set riser_rows($net) {IPN SWA} }
foreach net {d3 d4 d5 d3n d4n d5n} { set riser_rows($net) {IPN SWB} }
set riser_rows(suma) {SWA SWB SPA}
set riser_rows(sumb) {SWA SWB SPB}
set riser_rows(dump) {SWA SPA SPB}
set riser_rows(trima) {SPA}
set riser_rows(trimb) {SPB}
set riser_rows(vdd) {IPN PA PB}
set riser_rows(vss) {IPN SPA SPB LA LB BN RD}
set riser_rows(vbp) {PA}
set riser_rows(ghigh) {PA PB RD}
set riser_rows(glow) {PA PB BN RD}
set riser_rows(rtail) {PA PB}
set riser_rows(rdiode) {PA PB LA LB}
set riser_rows(rx) {PA PB LA LB BN}
set riser_rows(vbn) {BN}
set vdd_y [expr {$top - 0.265}]
set ends(vdd) $vdd_y
foreach {net row} {trima SPAs trimb SPBs vbp PAg vbn BNg} { set ends($net) [expr {$track($row,$net) - 1.0}] }
set places {}
foreach net {d5 d4 d3 d2 d1 d0 cal d5n d4n d3n d2n d1n d0n caln vdd vss suma sumb dump trima trimb
        vbp ghigh glow rtail rdiode rx vbn} {
    lassign [reach $net] low high
    for {set k 0} {1} {incr k} {
        if {$k == [llength $places]} { lappend places {} }
        set free 1
        foreach span_y [lindex $places $k] {
            lassign $span_y a b
            if {$low < $b + 1.0 && $high > $a - 1.0} { set free 0 }
        }
        if {$free} break
    }
    lset places $k [concat [lindex $places $k] [list [list $low $high]]]
    set riser_x($net) [expr {$xa + 0.6 + $k}]
}
foreach net [array names riser_rows] {
    riser $net $riser_x($net) $riser_rows($net) [expr {[info exists ends($net)] ? $ends($net) : {}}]
}

# vdd joins the array's ring on metal4 along the top
via $riser_x(vdd) $vdd_y 3 4
hwire m4 $vdd_y $left [expr {$riser_x(vdd) + 0.5}] 1.0
for {set c 2} {$c < $columns - 1} {incr c 5} {
    via [expr {$c * $unit_pitch + 0.72}] $vdd_y 1 4
}
tracks

# Ports on the risers, clear of their vias
foreach {name row} {d5 IPNg d4 IPNg d3 IPNg d2 IPNg d1 IPNg d0 IPNg cal IPNg trima SPAs trimb SPBs vbn BNg vbp PAg} {
    port $name m3 $riser_x($name) [expr {[track_y $row $name] - 0.7}]
}
port vss m3 $riser_x(vss) [expr {[track_y RDs vss] + 0.7}]
port vdd m4 10.0 $vdd_y

select top cell
gds write grest_trimdac.gds
quit -noprompt
