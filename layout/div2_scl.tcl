# device sizes: kit device, width of one finger and length in um, fingers
# MA4, MA6 and MA8 take the sizes of MA3, MA5 and MA7, and each MB device those of its MA partner
set sizes {
    MA1 sg13_lv_nmos 6 0.16 4
    MA2 sg13_lv_nmos 6 0.16 4
    MA3 sg13_lv_nmos 2.5 0.13 4
    MA5 sg13_lv_nmos 1.65 0.13 4
    MA7 sg13_lv_pmos 4.5 0.25 4
    M1 sg13_lv_pmos 1.5 0.25 1
    M2 sg13_lv_pmos 1.5 0.25 1
    M3 sg13_lv_nmos 1 0.16 1
    M15 sg13_lv_pmos 5 0.5 1
    M16 sg13_lv_nmos 2 0.5 1
}
set capacitor {10 10}
set resistor {0.5 4}
set unit {0.5 6.5}
set switch {1 0.13}
set segments {M4 20 M13 128 M11 64 M9 32 M7 16 M5 8}
set columns 5

foreach {name type w l nf} $sizes {
    dict set size $name [list $type $w $l $nf]
}

proc sized {name} {
    set key [string map {MA4 MA3 MA6 MA5 MA8 MA7} [string map {MB MA} $name]]
    return [dict get $::size $key]
}

proc span {name} {
    lassign [sized $name] type w l nf
    expr {$nf * ($l + 0.38)}
}

proc width {name} {
    lindex [sized $name] 1
}

# a device of the table, its gates below an nmos and above a pmos unless turned
proc mos {name x y {flip 0} {turn 0}} {
    lassign [sized $name] type w l nf
    transistor $name $type $w $l $nf $x $y [expr {($type eq "sg13_lv_pmos") != $turn ? "above" : "below"}] $flip
}

# a metal2 column from a device's gate bar to y, widened over the pads beside the middle contact so that
# no notch is left between them
proc gate {name y} {
    lassign [sized $name] type w l nf
    set x $::centre($name)
    set below [expr {$y < $::low($name)}]
    set pad [expr {$below ? $::low($name) - 0.365 : $::high($name) + 0.075}]
    column $x $y [expr {$below ? $pad + 0.29 : $pad}]
    set half [expr {$nf > 1 ? ($l + 0.38) / 2 + 0.1 : 0.1}]
    rect metal2 [expr {$x - $half}] $pad [expr {$x + $half}] [expr {$pad + 0.29}]
}

# floating poly stripes beyond the outer contacts of a row, so that the end fingers are etched as the
# inner ones; 0.22 um from the last contact keeps them 0.07 um off the diffusion (Gat.c)
proc dummies {first last} {
    foreach name [list $first $last] side {-1 1} {
        lassign [sized $name] type w l nf
        set contacts [concat $::drains($name) $::sources($name)]
        set edge [expr {$side < 0 ? [tcl::mathfunc::min {*}$contacts] : [tcl::mathfunc::max {*}$contacts]}]
        set x [expr {$edge + $side * (0.22 + $l / 2)}]
        rect poly [expr {$x - $l / 2}] [expr {$::low($name) - 0.18}] [expr {$x + $l / 2}] [expr {$::high($name) + 0.18}]
    }
}

# a kit cell centred on (x, y)
proc place {name type parameters x y} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# horizontal plan: latch A centred on xa, latch B its mirror image, each symmetric about its own centre
set gap 0.9
set eval [expr {[span MA3] / 2 + $gap / 2}]
set regen [expr {$eval + [span MA3] / 2 + $gap + [span MA5] / 2}]
set loadx [expr {[span MA7] / 2 + $gap / 2}]
set tails [expr {[span MA1] + $gap + [span MA2]}]
set half [expr {max($regen + [span MA5] / 2, $loadx + [span MA7] / 2, $tails / 2)}]
set xb [expr {1.0 + $half}]
set xa [expr {-$xb}]
lassign $capacitor cw cl
set xc [expr {$cw / 2 + 1.45}]
set track [expr {$xb + $regen + 0.6}]
set ends [expr {2 * $xb + 1.0 + [span M1] / 2}]
set outer [expr {$ends + [span M1] / 2 + 0.7}]
set spine [expr {max($track + 0.6, $xb + $half + 0.4, $outer + 0.6, $xc + $cw / 2 + 1.95)}]

# tails, bottoms level
set bottom 3.55
if {min([width MA1], [width MA2]) < 1.75} {
    error "tails narrower than the three straps across them"
}
foreach {a x} [list MA1 [expr {$xa - ($gap + [span MA2]) / 2}] MA2 [expr {$xa + ($gap + [span MA1]) / 2}]] {
    set y [expr {$bottom + [width $a] / 2.0}]
    mos $a $x $y
    mos [string map {MA MB} $a] [expr {-$x}] $y 1
}

dummies MA1 MA2
dummies MB2 MB1

# clock tracks below the tails, each between two vss shields at the same spacing, because with one
# track nearer the tails clock_n carried 0.7 fF more than clock_p
set reach [expr {$xb + $tails / 2 + 0.3}]
rect metal3 -$reach 0.9 $reach 1.2
rect metal3 -$reach 2.2 $reach 2.5
rect metal3 -$spine 1.55 $spine 1.85
rect metal3 -$spine 2.85 $spine 3.15
foreach {name y} {MA1 0.9 MB2 0.9 MA2 2.2 MB1 2.2} {
    gate $name 0.9
    cut via2 $centre($name) $y
}

# tail straps: sources to vss, hold and evaluate drains each to its own
strap [expr {$bottom + 0.2}] -$spine $spine [concat $sources(MA1) $sources(MA2) $sources(MB1) $sources(MB2)]
foreach {latch side} [list A $xa B $xb] {
    strap [expr {$bottom + 0.75}] [expr {$side - $regen}] [expr {$side + $regen}] $drains(M${latch}2)
    strap [expr {$bottom + 1.3}] $side $side $drains(M${latch}1)
}

# gate tracks between vss shields, two shields between the I and Q tracks so that only the
# complementary tracks see each other past a shield
set band [expr {$bottom + max([width MA1], [width MA2]) + 0.5}]
set y $band
foreach net {- in - ip - - qp - qn -} {
    if {$net eq "-"} {
        rect metal3 -$spine $y $spine [expr {$y + 0.3}]
    } else {
        rect metal3 -$track $y $track [expr {$y + 0.3}]
        dict set tracks $net $y
    }
    set y [expr {$y + 0.6}]
}
set bandtop [expr {$y - 0.3}]

# evaluate pairs inside, regenerative pairs outside, bottoms level so the gate bars line up
set pairs [expr {$bandtop + 0.6}]
if {min([width MA3], [width MA5]) < 1.15} {
    error "pairs narrower than the two source straps across them"
}
foreach {a b x flip} [list MA3 MA4 $eval 0 MA5 MA6 $regen 1] {
    set y [expr {$pairs + [width $a] / 2.0}]
    mos $a [expr {$xa - $x}] $y $flip
    mos $b [expr {$xa + $x}] $y [expr {!$flip}]
    mos [string map {MA MB} $a] [expr {$xb + $x}] $y [expr {!$flip}]
    mos [string map {MA MB} $b] [expr {$xb - $x}] $y $flip
}
set pairtop [expr {$pairs + max([width MA3], [width MA5])}]
dummies MA5 MA6
dummies MB6 MB5

# pair sources, and the tail drains up to them across the band
foreach {latch side} [list A $xa B $xb] {
    strap [expr {$pairs + 0.15}] $side $side [concat $sources(M${latch}3) $sources(M${latch}4)]
    strap [expr {$pairs + 0.7}] [expr {$side - $regen}] [expr {$side + $regen}] \
        [concat $sources(M${latch}5) $sources(M${latch}6)]
    riser $side [expr {$bottom + 1.3}] [expr {$pairs + 0.45}] [list [expr {$bottom + 1.3}] [expr {$pairs + 0.15}]]
    foreach x [list [expr {$side - $regen}] [expr {$side + $regen}]] {
        riser $x [expr {$bottom + 0.75}] [expr {$pairs + 1.0}] [list [expr {$bottom + 0.75}] [expr {$pairs + 0.7}]]
    }
}

# pair gates down through the whole band, so that each gate net crosses every other track once a gate
foreach {name net} {MA3 qn MA4 qp MA5 ip MA6 in MB3 ip MB4 in MB5 qp MB6 qn} {
    gate $name $band
    cut via2 $centre($name) [dict get $tracks $net]
}

# metal2 shields between the latches and at their outer edges, so that each latch sees the same on both
# sides and neither couples across to the other
foreach x [list [expr {2 * $xa}] 0 [expr {2 * $xb}]] {
    set y [expr {$pairtop + 1.0 + 0.5 + max([width MA7], [width M1], [width M2]) + 0.3}]
    column $x $band $y
    rect metal1 [expr {$x - 0.15}] [expr {$band - 0.1}] [expr {$x + 0.15}] $y
    cut via1 $x $band
    cut via2 $x $band
    rect metal3 [expr {$x - 0.15}] [expr {$pairtop}] [expr {$x + 0.15}] [expr {$pairtop + 1.3}]
    cut via2 $x [expr {$pairtop + 1.0}]
}

# loads in one well above the pairs, the bias diode M1 and the tail bias source M2 at the row ends
set well [expr {$pairtop + 1.0}]
set loads [expr {$well + 0.5}]
set y [expr {$loads + [width MA7] / 2.0}]
mos MA8 [expr {$xa - $loadx}] $y
mos MA7 [expr {$xa + $loadx}] $y 1
mos MB7 [expr {$xb - $loadx}] $y
mos MB8 [expr {$xb + $loadx}] $y 1
dummies MA8 MA7
dummies MB7 MB8
mos M1 -$ends [expr {$loads + [width M1] / 2.0}]
mos M2 $ends [expr {$loads + [width M2] / 2.0}] 1
set loadtop [expr {$loads + max([width MA7], [width M1], [width M2])}]

# outputs: pair drains up and load drains down to a strap each, and a line from the band to the pins
# through both straps
set drainstrap [expr {$pairtop + 0.4}]
set loadstrap [expr {$drainstrap + 0.6}]
set well [expr {max($well, $loadstrap + 0.3)}]
set vddstrap [expr {$loads + 0.9}]
set loadtrack [expr {$loadtop + 0.6}]
set rail [expr {$loadtrack + 0.9}]
set top [expr {$loadtrack + 0.15 + 1.3 * (round((max(35.8, $rail + 11.5) - $loadtrack - 0.15) / 1.3 - 0.5) + 0.5)}]
set pin [expr {$rail + 2.0}]
foreach {net devices line} [list in {MA3 MA5 MA8} [expr {$xa - $eval}] ip {MA4 MA6 MA7} [expr {$xa + $eval}] \
        qp {MB4 MB6 MB7} [expr {$xb - $eval}] qn {MB3 MB5 MB8} [expr {$xb + $eval}]] {
    set xs {}
    foreach name [lrange $devices 0 1] {
        foreach x $drains($name) {
            column $x [expr {$high($name) - 0.3}] [expr {$drainstrap + 0.3}]
            lappend xs $x
        }
    }
    strap $drainstrap $line $line $xs
    set name [lindex $devices 2]
    foreach x $drains($name) {
        column $x $loadstrap [expr {$low($name) + 0.3}]
    }
    strap $loadstrap $line $line $drains($name)
    riser $line $band $pin [list [dict get $tracks $net] $drainstrap $loadstrap]
    pin $net metal4 [expr {$line - 0.1}] [expr {$pin - 0.4}] [expr {$line + 0.1}] $pin
}

# shields beside the output lines above the drains, on the vdd rail
foreach side [list $xa $xb] {
    foreach x [list [expr {$side - 2 * $eval}] $side [expr {$side + 2 * $eval}]] {
        riser $x [expr {$drainstrap + 0.7}] [expr {$pin - 0.5}] [list [expr {$rail + 0.2}]]
    }
}

# vdd: load sources
strap $vddstrap -$outer $outer [concat $sources(MA7) $sources(MA8) $sources(MB7) $sources(MB8) $sources(M1) $sources(M2)]

# load gates and the diode's drain up to the load track
foreach name {M1 MA8 MA7 MB7 MB8 M2} {
    gate $name [expr {$loadtrack + 0.3}]
    cut via2 $centre($name) $loadtrack
}
foreach x $drains(M1) {
    column $x [expr {$high(M1) - 0.3}] [expr {$loadtrack + 0.3}]
    rect metal2 [expr {min($x, $centre(M1)) - 0.1}] [expr {$high(M1) + 0.075}] [expr {max($x, $centre(M1)) + 0.1}] \
        [expr {$loadtrack + 0.3}]
}

# vdd rail over the well tap, joined to the source strap at both ends
rect nwell [expr {-$spine - 0.4}] $well [expr {$spine + 0.4}] [expr {$rail + 1.0}]
rect nsd -$spine [expr {$rail + 0.1}] $spine [expr {$rail + 0.6}]
rect nsc [expr {0.1 - $spine}] [expr {$rail + 0.2}] [expr {$spine - 0.1}] [expr {$rail + 0.5}]
foreach u [list [expr {0.2 - $spine}] [expr {$spine - 1.2}]] {
    rect via1 $u [expr {$rail + 0.2}] [expr {$u + 0.4}] [expr {$rail + 0.5}]
    rect metal2 $u [expr {$rail + 0.2}] [expr {$u + 1.0}] [expr {$rail + 0.5}]
    rect via2 [expr {$u + 0.6}] [expr {$rail + 0.2}] [expr {$u + 1.0}] [expr {$rail + 0.5}]
}
foreach x [list -$outer $outer] {
    riser $x $vddstrap [expr {$rail + 0.7}] [list $vddstrap [expr {$rail + 0.2}]]
}

# tail bias from the drain of M2 round the core on metal4, with a vss copy on the other side
set bias [expr {$spine + 0.9}]
strap [expr {$loads + 0.2}] $bias $bias $drains(M2)
set inside [expr {$xc + $cw / 2 + 1.2}]
riser $bias 0.9 [expr {$loads + 0.5}] [list [expr {$loads + 0.2}]]
rect metal4 [expr {$inside - 0.15}] 0.9 [expr {$bias + 0.1}] 1.2
riser -$bias 0.0 [expr {$loads + 0.5}] [list 0.1]
rect metal3 [expr {-$bias - 0.1}] 0.0 [expr {-$spine}] 0.55

# substrate tap under the vss rail, and the rail down both sides to the bottom
rect psd -$spine 0.1 $spine 0.6
rect psc [expr {0.1 - $spine}] 0.2 [expr {$spine - 0.1}] 0.5
foreach u [list [expr {0.2 - $spine}] [expr {$spine - 1.2}]] {
    rect via1 $u 0.2 [expr {$u + 0.4}] 0.5
    rect metal2 $u 0.2 [expr {$u + 1.0}] 0.5
    rect via2 [expr {$u + 0.6}] 0.2 [expr {$u + 1.0}] 0.5
}
rect metal3 [expr {-$spine - 0.4}] 0.0 [expr {$spine + 0.4}] 0.55

# clock coupling capacitors under the core, fed near the middle of each clock track
set capbottom [expr {-1.85 - $cl}]
place C1 cap_cmim "w $cw l $cl" -$xc [expr {-1.85 - $cl / 2}]
place C2 cap_cmim "w $cw l $cl" $xc [expr {-1.85 - $cl / 2}]
rect metal4 -0.8 -1.7 -0.6 2.5
rect metal4 -1.3 -1.7 -0.6 -1.4
rect via4 -1.3 -1.7 -1.1 -1.4
rect via3 -0.8 0.9 -0.6 1.2
rect metal4 0.6 -1.7 0.8 2.5
rect metal4 0.6 -1.7 1.3 -1.4
rect via4 1.1 -1.7 1.3 -1.4
rect via3 0.6 2.2 0.8 2.5
pin ckp metal6 [expr {0.2 - $xc - $cw / 2}] [expr {$capbottom + 0.2}] [expr {-$xc + $cw / 2 - 0.2}] -2.05
pin ckn metal6 [expr {$xc - $cw / 2 + 0.2}] [expr {$capbottom + 0.2}] [expr {$xc + $cw / 2 - 0.2}] -2.05

# bias resistors below their capacitors
# guard 0 because the generator's guard ring puts contacts within 0.2 um of the SalBlock (Rppd.c)
lassign $resistor rw rl
set resistors [expr {$capbottom - 1.93 - $rl / 2}]
set resistorbottom [expr {$resistors - $rl / 2}]
place R1 rppd "w $rw l $rl bar 0 guard 0" -$xc $resistors
place R2 rppd "w $rw l $rl bar 0 guard 0" $xc $resistors
foreach x [list -$xc $xc] {
    rect metal2 [expr {$x - 0.18}] [expr {$capbottom - 2.05}] [expr {$x + 0.18}] [expr {$capbottom - 1.5}]
    cut via2 $x [expr {$capbottom - 1.8}]
    rect metal3 [expr {$x - 0.1}] [expr {$capbottom - 1.8}] [expr {$x + 0.1}] [expr {$capbottom - 0.75}]
    cut via3 $x [expr {$capbottom - 1.15}]
    rect metal4 [expr {$x - 0.1}] [expr {$capbottom - 1.15}] [expr {$x + 0.1}] [expr {$capbottom - 0.25}]
    cut via4 $x [expr {$capbottom - 0.55}]
    rect metal2 [expr {$x - 0.18}] [expr {$resistorbottom - 0.62}] [expr {$x + 0.18}] [expr {$resistorbottom - 0.05}]
    cut via2 $x [expr {$resistorbottom - 0.57}]
}

# tail bias: the diode M3 between the resistors, their lower ends, and the metal4 up to M2
set rows 0
foreach {segment count} $segments {
    incr rows [expr {($count + $columns - 1) / $columns}]
}
set floor [expr {min($resistorbottom - 3.22, $top - 1.3 * $rows - 1.0)}]
mos M3 0 [expr {$capbottom - 2.65}]
set x [lindex $drains(M3) 0]
column $x [expr {$low(M3) - 0.6}] [expr {$low(M3) + 0.3}]
rect metal2 [expr {$x - 0.1}] [expr {$low(M3) - 0.6}] [expr {$centre(M3) + 0.1}] [expr {$low(M3) - 0.075}]
cut via2 $x [expr {$low(M3) - 0.6}]
rect metal3 [expr {$x - 0.15}] [expr {$low(M3) - 0.6}] [expr {$x + 0.15}] [expr {$low(M3) - 0.1}]
riser $x [expr {$resistorbottom - 0.57}] [expr {$low(M3) - 0.3}] [list [expr {$resistorbottom - 0.57}] [expr {$low(M3) - 0.6}]]
rect metal3 [expr {-$inside - 0.15}] [expr {$resistorbottom - 0.57}] [expr {$inside + 0.15}] [expr {$resistorbottom - 0.27}]
riser $inside [expr {$resistorbottom - 0.57}] 1.2 [list [expr {$resistorbottom - 0.57}]]
riser -$inside [expr {$resistorbottom - 0.57}] 1.2 {}
rect metal4 [expr {-$bias - 0.1}] 0.9 [expr {0.15 - $inside}] 1.2

# vss: diode source down between the resistors, side straps to the bottom rail
set x [expr {$sources(M3) + 0.6}]
cut via2 $sources(M3) [expr {$low(M3) + 0.35}]
rect metal3 [expr {$sources(M3) - 0.1}] [expr {$low(M3) + 0.35}] [expr {$x + 0.1}] [expr {$low(M3) + 0.65}]
cut via2 $x [expr {$low(M3) + 0.35}]
column $x [expr {$floor + 0.1}] [expr {$low(M3) + 0.65}]
cut via2 $x [expr {$floor + 0.2}]
rect metal3 [expr {-$spine - 0.4}] $floor -$spine [expr {$bandtop}]
rect metal3 $spine $floor [expr {$spine + 0.4}] $bandtop

# trim mirror, rows on one strip grid beside the core
# viagate 0 keeps each gate on Metal1, because the kit's Metal2 gate pad on a 0.5 um device sits
# 0.105 um from the strips (M2.b). Rows of five units leave no unit more than 20 um from a tap
# column (LU.b). The top row is set so that a row gap falls where the load track crosses.
lassign $unit uw ul
set pitch [expr {$ul + 0.38}]
set left [expr {$spine + 5.0}]
set right [expr {$left + $columns * $pitch}]
set switches [expr {$right + 5.1}]
set strap [expr {$right + 6.1}]
set edge [expr {$right + 7.1}]
set lanes {}
foreach segment {M13 M11 M9 M7 M5} offset {1.7 2.3 2.9 3.5 4.1} {
    lappend lanes $segment [expr {$right + $offset}]
}

# segments interleaved, each row at the middle of its share of the column
set rows {}
foreach {segment count} $segments {
    set total [expr {($count + $columns - 1) / $columns}]
    for {set index 0} {$index < $total} {incr index} {
        set nf [expr {min($count - $index * $columns, $columns)}]
        lappend rows [list [expr {($index + 0.5) / $total}] $segment $nf]
    }
}
set y $top
foreach row [lsort -real -index 0 $rows] {
    lassign $row position segment nf
    dict lappend rowsof $segment $y
    device ${segment}_[llength [dict get $rowsof $segment]] sg13_lv_nmos \
        "w $uw l $ul nf $nf topc 1 botc 0 conn_gates 1 viagate 0" [expr {$left + $nf * $pitch / 2.0}] $y
    rect metal1 [expr {$left - 1.3}] [expr {$y + 0.365}] $left [expr {$y + 0.575}]

    # sources lengthened to the Metal2 minimum area
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [expr {$left + $k * $pitch}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.55}] [expr {$x + 0.1}] [expr {$y + 0.22}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    if {$segment eq "M4"} {
        rect metal3 [expr {$left + $pitch - 0.1}] [expr {$y - 0.15}] [expr {$strap + 0.4}] [expr {$y + 0.15}]
    } else {
        set lane [dict get $lanes $segment]
        rect metal3 [expr {$left + $pitch - 0.1}] [expr {$y - 0.15}] [expr {$lane + 0.3}] [expr {$y + 0.15}]
        rect via3 $lane [expr {$y - 0.15}] [expr {$lane + 0.3}] [expr {$y + 0.15}]
    }
    set y [expr {$y - 1.3}]
}
set rowbottom [expr {$y + 0.8}]

# tap columns at both ends of the rows
foreach x [list [expr {$left - 1.7}] [expr {$right + 0.9}]] {
    rect psd [expr {$x - 0.25}] [expr {$floor + 0.1}] [expr {$x + 0.25}] [expr {$top + 0.5}]
    rect psc [expr {$x - 0.15}] [expr {$floor + 0.2}] [expr {$x + 0.15}] [expr {$top + 0.4}]
    rect metal1 [expr {$x - 0.18}] [expr {$floor + 0.18}] [expr {$x + 0.18}] [expr {$top + 0.42}]
    rect via1 [expr {$x - 0.15}] [expr {$floor + 0.2}] [expr {$x + 0.15}] [expr {$floor + 0.6}]
    rect metal2 [expr {$x - 0.15}] [expr {$floor + 0.2}] [expr {$x + 0.75}] [expr {$floor + 0.6}]
    rect via2 [expr {$x + 0.35}] [expr {$floor + 0.2}] [expr {$x + 0.75}] [expr {$floor + 0.6}]
}

# mirror gates on their own spine, load track on the drains
rect metal1 [expr {$left - 1.3}] $rowbottom [expr {$left - 1.0}] [expr {$top + 0.575}]
rect metal3 [expr {-$outer}] $loadtrack [expr {$left + 4 * $pitch + 0.1}] [expr {$loadtrack + 0.3}]
for {set k 0} {$k <= $columns} {incr k 2} {
    set x [expr {$left + $k * $pitch}]
    rect metal2 [expr {$x - 0.1}] [expr {$rowbottom + 0.5}] [expr {$x + 0.1}] [expr {$top + 0.22}]
    rect via2 [expr {$x - 0.1}] $loadtrack [expr {$x + 0.1}] [expr {$loadtrack + 0.3}]
}

# segment straps and their switches, each switch on a row of its segment and clear of the others
set taken {}
foreach {segment name trim} {M13 M14 trim4 M11 M12 trim3 M9 M10 trim2 M7 M8 trim1 M5 M6 trim0} {
    set ys [dict get $rowsof $segment]
    set lane [dict get $lanes $segment]
    rect metal4 $lane [expr {$rowbottom + 0.5}] [expr {$lane + 0.3}] [expr {$top + 0.15}]
    set middle [expr {([llength $ys] - 1) / 2}]
    foreach y [concat [lrange $ys $middle end] [lrange $ys 0 [expr {$middle - 1}]]] {
        set clear 1
        foreach other $taken {
            if {abs($y - $other) < 2.5} {set clear 0}
        }
        if {$clear} break
    }
    lappend taken $y
    lassign $switch sw sl
    device $name sg13_lv_nmos "w $sw l $sl nf 1 topc 1 botc 0" $switches $y
    rect via2 [expr {$switches - 0.355}] [expr {$y - 0.15}] [expr {$switches - 0.155}] [expr {$y + 0.15}]
    rect metal3 $lane [expr {$y - 0.15}] [expr {$switches - 0.155}] [expr {$y + 0.15}]
    rect via2 [expr {$switches + 0.155}] [expr {$y - 0.15}] [expr {$switches + 0.355}] [expr {$y + 0.15}]
    rect metal3 [expr {$switches + 0.155}] [expr {$y - 0.15}] [expr {$strap + 0.4}] [expr {$y + 0.15}]
    rect metal2 [expr {$switches - 0.1}] [expr {$y + 0.575}] $edge [expr {$y + 0.865}]
    pin $trim metal2 [expr {$edge - 0.4}] [expr {$y + 0.575}] $edge [expr {$y + 0.865}]
}

# mirror diode M16 fed by M15 from vbp, so the units' gates stay off vbn
set x [expr {$spine + 1.6}]
set y [expr {$rail + 1.5 + [width M15] / 2.0}]
mos M15 $x $y
rect nwell $spine $rail [expr {$x + 1.0}] [expr {$high(M15) + 0.5}]
rect metal3 $spine $rail [expr {$sources(M15) + 0.2}] [expr {$rail + 0.7}]
column $sources(M15) [expr {$rail + 0.2}] [expr {$low(M15) + 0.3}]
cut via2 $sources(M15) [expr {$rail + 0.2}]
column $x [expr {$high(M15) + 0.075}] [expr {$high(M15) + 0.9}]
cut via2 $x [expr {$high(M15) + 0.3}]
pin vbp metal3 [expr {$x - 0.1}] [expr {$high(M15) + 0.3}] [expr {$x + 0.9}] [expr {$high(M15) + 0.6}]
mos M16 $x [expr {$high(M15) + 1.7 + [width M16] / 2.0}]
cut via2 $drains(M15) [expr {$high(M15) - 0.6}]
cut via2 $drains(M16) [expr {$low(M16) + 0.2}]
rect metal3 [expr {$drains(M15) - 0.1}] [expr {$high(M15) - 0.6}] [expr {$drains(M15) + 0.1}] [expr {$low(M16) + 0.5}]
rect metal2 [expr {$drains(M16) - 0.1}] [expr {$low(M16) - 0.365}] [expr {$x + 0.1}] [expr {$low(M16) + 0.3}]
column $drains(M16) [expr {$high(M16) - 0.3}] [expr {$high(M16) + 0.4}]
cut via2 $drains(M16) [expr {$high(M16) + 0.1}]
rect metal3 [expr {$drains(M16) - 0.1}] [expr {$high(M16) + 0.1}] [expr {$left - 1.0}] [expr {$high(M16) + 0.4}]
rect via2 [expr {$left - 1.3}] [expr {$high(M16) + 0.1}] [expr {$left - 1.0}] [expr {$high(M16) + 0.4}]
rect metal2 [expr {$left - 1.3}] [expr {$high(M16) - 0.1}] [expr {$left - 1.0}] [expr {$high(M16) + 0.4}]
rect via1 [expr {$left - 1.3}] [expr {$high(M16) + 0.1}] [expr {$left - 1.0}] [expr {$high(M16) + 0.4}]
rect metal1 $sources(M16) [expr {$high(M16) - 1.0}] [expr {$left - 1.7}] [expr {$high(M16) - 0.7}]

# rails and the remaining ports
rect metal3 $strap $floor [expr {$strap + 0.4}] [expr {$top + 0.15}]
pin vss metal3 [expr {-$spine - 0.4}] $floor [expr {$strap + 0.4}] [expr {$floor + 0.7}]
pin vdd metal3 [expr {-$spine - 0.4}] $rail [expr {$spine + 0.4}] [expr {$rail + 0.7}]
# vbn reaches no device, because the mirror takes its gates from its own diode
set x [expr {$left - 1.3}]
rect metal2 $x [expr {$top + 0.2}] [expr {$x + 0.3}] [expr {$top + 1.2}]
rect via2 $x [expr {$top + 0.8}] [expr {$x + 0.3}] [expr {$top + 1.1}]
pin vbn metal3 $x [expr {$top + 0.7}] [expr {$x + 0.3}] [expr {$top + 1.2}]
