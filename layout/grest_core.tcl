# grest_core: bootstrapped switch, hold capacitor and buffer, drawn with the kit's generators

# Device sizes: width, length and fingers in um
array set size {
    Mmain {2 0.15}  Mbottom {1 0.15}  Mcharge {1 0.15}  Mchargefast {1 0.15}
    Mtop {1 0.15}  Mgate {2 0.35}  Mpullup {1 0.35}  Mpulldown {1 0.15}
    Mcascode {1 0.15}  Mrelease {1 0.15}  Mreleasefast {1 0.15}
    inv_n {0.42 0.15}  inv_p {0.84 0.35}  Minv5n {1 0.15}  Minv5p {0.42 1}
    MBN {4 2}  MBPN {4 2}  MBP {8 1}  MTAIL {8 1}  MSOURCE {8 1}
    pair {13 1 2}  load {6 1.5}  MDRIVE {11 1.5 10}
}
# Resistors: length in um, width by generator
set rbn_l 13.48
set rzero_l 3.83
set res_w 0p69
set rwell_l 110
set rwell_turns 10
# Capacitor units: side in um and units a side
set boost_w 10
set hold_w 15.7
set hold_n 2
set cwell_w 30
set cwell_n 2
set miller_w 27.5

# Drawing rules
set pitch 0.8
set gap 2.0

drc off
units internal
snap internal
load grest_core
box values 0 0 0 0

source [file join [file dirname [info script]] procs.tcl]

set size(RBN) $rbn_l
set size(RZERO) $rzero_l
# Magic extracts each turn of the snake 0.248 um short, so the straight parts make up for it
set size(RWELL) [format %.2f [expr {($rwell_l + 0.248 * ($rwell_turns - 1)) / double($rwell_turns)}]]
foreach n {1 2 3 4} {
    set size(Minv${n}n) $size(inv_n)
    set size(Minv${n}p) $size(inv_p)
}
foreach n {1 2 3} { set size(MSOURCE$n) $size(MSOURCE) }
foreach n {MINA1 MINA2 MINB1 MINB2 dummy1 dummy2 dummy3 dummy4} { set size($n) $size(pair) }
foreach n {MLOADA1 MLOADA2 MLOADB1 MLOADB2} { set size($n) $size(load) }

# Switch: pfets, then nfets with Mmain at the right end next to the hold capacitor
set y [row SP 0 0 {sample sampleb sampled release released pgate gate} {vdd sampleb sampled release released charge pgate ctop gate} {
    {Minv1p pfet_01v8 {sample vdd sampleb vdd}}
    {Minv2p pfet_01v8 {sampleb vdd sampled vdd}}
    {Minv3p pfet_01v8 {sampled vdd release vdd}}
    {Minv4p pfet_01v8 {release vdd released vdd}}
    {Minv5p pfet_01v8 {released vdd charge vdd}}
    {Mpullup pfet_01v8 {sample vdd pgate vdd}}
    {Mtop pfet_01v8 {gate vdd ctop ctop} 2.0}
    {Mgate pfet_01v8 {pgate ctop gate ctop}}
}]
set y [row SN 0 $y {sample sampleb sampled release released charge gate vdd vss} {vss sampleb sampled release released charge chargefoot cbot pgate releasefoot cascode gate vin} {
    {Minv1n nfet_01v8 {sample vss sampleb vss}}
    {Minv2n nfet_01v8 {sampleb vss sampled vss}}
    {Minv3n nfet_01v8 {sampled vss release vss}}
    {Minv4n nfet_01v8 {release vss released vss}}
    {Minv5n nfet_01v8 {released vss charge vss}}
    {Mchargefast nfet_01v8 {sampleb vss chargefoot vss}}
    {Mcharge nfet_01v8 {charge chargefoot cbot vss}}
    {Mpulldown nfet_01v8 {sample cbot pgate vss}}
    {Mreleasefast nfet_01v8 {sampleb vss releasefoot vss}}
    {Mrelease nfet_01v8 {release releasefoot cascode vss}}
    {Mcascode nfet_01v8 {vdd cascode gate vss}}
    {Mbottom nfet_01v8 {gate vin cbot vss}}
    {Mmain nfet_01v8 {gate - - vss} {} {viasrc 0 viadrn 0}}
}]

# Boost capacitor above the switch, and the switch risers
set boost [mim Cboost 6.5 [expr {$boost_w / 2 + 1.5}] $boost_w 1]
set boost_bar [lindex $boost 5]
foreach {net x} {sample 0.6 sampleb 1.8 sampled 3.0 release 4.2 released 5.4 charge 6.6 pgate 7.8 gate 9.0} {
    riser $net $x {SP SN}
}
riser cbot 11.4 {SP SN} [lindex $boost 6]
riser ctop 13.4 {SP} $boost_bar
via 13.4 $boost_bar 3 4
hwire m4 $boost_bar [lindex $boost 4] 13.4 0.6

# Mmain: source and drain strips stay on local interconnect, contacted at opposite ends,
# so that vin and vhold face each other over as little metal as possible
lassign $dev(Mmain) main_cx main_cy
set main_half [expr {([lindex $size(Mmain) 1] + 0.29) / 2}]
set main_x [expr {$main_cx + $main_half}]
set main_y [expr {$main_cy + 0.5}]
foreach x [list [expr {$main_cx - $main_half}] $main_x] y [list [expr {$main_cy - 0.85}] $main_y] {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
tap SNs vin [expr {$main_cx - $main_half}] [expr {$main_cy - 0.85}]
set shield_x [expr {$main_x + 3.0}]
lassign [mim_half $hold_w $hold_n] hx hy
set hold_x [expr {$shield_x + 2.2 + $hx}]
# Hold capacitor flipped onto its vhold bar, beside the switch
set hold [mim Chold $hold_x [expr {$main_y + $hy + 1.5}] $hold_w $hold_n 1]
set vhold_y [lindex $hold 5]
hwire m1 $main_y [expr {$main_x - 0.145}] [expr {$main_x + 1.6}] 0.23
via [expr {$main_x + 1.6}] $main_y 1 4
hwire m4 $vhold_y [expr {$main_x + 1.6}] [lindex $hold 4 0] 0.6
set link_y [expr {[track_y SNs vin] - 1.7}]
vwire m3 $shield_x [lindex $hold 6] $link_y 1.0
hwire m3 [lindex $hold 6] $shield_x [lindex $hold 0] 1.0
set vdd_y [expr {[lindex $hold 6] + 2.0}]

# Buffer: bias and output pfets, the pair with its dummies, nfets and resistors
set bx [expr {[lindex $hold 2] + $gap + 1.0}]
set y [row BP $bx [expr {$vdd_y - 1.0}] {vbp} {vdd vbp tail vout} {
    {MBP pfet_01v8 {vbp vdd vbp vdd}}
    {MTAIL pfet_01v8 {vbp vdd tail vdd}}
    {MSOURCE1 pfet_01v8 {vbp vdd vout vdd}}
    {MSOURCE2 pfet_01v8 {vbp vdd vout vdd}}
    {MSOURCE3 pfet_01v8 {vbp vdd vout vdd}}
}]
set y [row PA $bx [expr {$y - $gap}] {vout vhold well} {tail trima trimb well} {
    {dummy1 pfet_01v8_lvt {well well well well}}
    {MINA1 pfet_01v8_lvt {vout tail trima well}}
    {MINB1 pfet_01v8_lvt {vhold tail trimb well}}
    {dummy2 pfet_01v8_lvt {well well well well}}
}]
set y [row PB $bx $y {vout vhold well} {tail trima trimb well} {
    {dummy3 pfet_01v8_lvt {well well well well}}
    {MINB2 pfet_01v8_lvt {vhold tail trimb well}}
    {MINA2 pfet_01v8_lvt {vout tail trima well}}
    {dummy4 pfet_01v8_lvt {well well well well}}
}]
set y [row BN $bx [expr {$y - $gap}] {vbn trima trimb} {vss ibias vbp trima trimb vout} {
    {MBN nfet_01v8 {vbn vss ibias vss}}
    {MBPN nfet_01v8 {vbn vss vbp vss}}
    {MLOADA1 nfet_01v8_lvt {trima vss trima vss}}
    {MLOADB1 nfet_01v8_lvt {trima vss trimb vss}}
    {MLOADA2 nfet_01v8_lvt {trima vss trima vss}}
    {MLOADB2 nfet_01v8_lvt {trima vss trimb vss}}
    {MDRIVE nfet_01v8_lvt {trimb vss vout vss}}
}]
set y [row BR $bx $y {vbn zero} {ibias trimb trima well vdd vss} [list \
    [list RBN res_high_po_$res_w {vbn ibias vss}] \
    [list RZERO res_high_po_$res_w {zero trimb vss} 1.0] \
    [list RWELL res_high_po_0p35:$rwell_turns {well vdd vss} 1.0] \
]]

# One n-well around the pair and its dummies
lassign $dev(dummy1) x1 y1 width height
lassign $dev(dummy4) x2 y2
rect nwell [expr {$x1 - $width / 2 - 0.2}] [expr {$y2 - $height / 2 - 0.2}] [expr {$x2 + $width / 2 + 0.2}] [expr {$y1 + $height / 2 + 0.2}]

set k 0
foreach {net rows} {vout {BP PA PB BN} vhold {PA PB} tail {BP PA PB} vbp {BP BN} well {PA PB BR}
        trima {PA PB BN BR} trimb {PA PB BN BR} vbn {BN BR} ibias {BN BR} zero {BR} vdd {BP BR} vss {BN BR}} {
    set riser_x($net) [expr {$bx + 0.8 + 1.2 * $k}]
    set rows_of($net) $rows
    incr k
}

# Well filter and Miller capacitors
lassign [mim_half $cwell_w $cwell_n] hx hy
set cwell [mim Cwell [expr {-1.3 + $hx}] [expr {$link_y - 2.6 - $hy}] $cwell_w $cwell_n]
lassign [mim_half $miller_w 1] hx hy
set miller [mim Cmiller [expr {$riser_x(vss) + 2.0 + $hx}] [expr {[track_y BNs vout] - 2.6 - $hy}] $miller_w 1]

set zero_y [lindex $miller 5]
set well_y [lindex $cwell 5]
set vout_y [lindex $miller 6]
set bottom [lindex $cwell 6]
set ends(vhold) $main_y
set ends(zero) $zero_y
set ends(well) $well_y
set ends(vout) $vout_y
set ends(vdd) $vdd_y
set ends(vss) $bottom
foreach net [array names riser_x] {
    riser $net $riser_x($net) $rows_of($net) [expr {[info exists ends($net)] ? $ends($net) : {}}]
}
hwire m4 $vhold_y [lindex $hold 4 end] $riser_x(vhold) 0.6
via $riser_x(vhold) $vhold_y 3 4
hwire m4 $zero_y [lindex $miller 4 0] $riser_x(zero) 0.6
via $riser_x(zero) $zero_y 3 4
hwire m4 $well_y $riser_x(well) [lindex $cwell 4 end] 0.6
via $riser_x(well) $well_y 3 4
# vout crosses the other risers on metal4
set miller_left [expr {[lindex $miller 0] + 0.5}]
via $miller_left $vout_y 3 4
hwire m4 $vout_y $riser_x(vout) $miller_left 0.6
via $riser_x(vout) $vout_y 3 4

# Supplies: vdd along the top, vss below the switch and along the bottom
set link_x [expr {$bx - 2.5}]
riser vdd 15.0 {SP SN} $vdd_y
hwire m3 $vdd_y 14.5 [expr {$riser_x(vdd) + 0.5}] 1.0
riser vss 16.6 {SN} $link_y
hwire m3 $link_y 16.1 [expr {$link_x + 0.5}] 1.0
vwire m3 $link_x $link_y $bottom 1.0
hwire m3 $bottom [lindex $cwell 0] [expr {$riser_x(vss) + 0.5}] 1.0
lappend span(SNs,vin) -1.0
tracks

foreach {name layer x y} [list \
    vin m2 -0.8 [track_y SNs vin] \
    sample m3 0.6 [track_y SPg sample] \
    vhold m4 [lindex $hold 4 0] $vhold_y \
    vout m3 $riser_x(vout) $vout_y \
    ibias m3 $riser_x(ibias) [track_y BRs ibias] \
    vbn m3 $riser_x(vbn) [track_y BRg vbn] \
    vbp m3 $riser_x(vbp) [track_y BPg vbp] \
    trima m3 $riser_x(trima) [track_y PAs trima] \
    trimb m3 $riser_x(trimb) [track_y PAs trimb] \
    vdd m3 20.0 $vdd_y \
    vss m3 20.0 $bottom \
] {
    port $name $layer $x $y
}

select top cell
gds write grest_core.gds
quit -noprompt
