# one shape in latch A (I, x < 0) and its mirror image in latch B (Q, x > 0)
proc both {layer u1 y1 u2 y2} {
    rect $layer [expr {-$u2}] $y1 [expr {-$u1}] $y2
    rect $layer $u1 $y1 $u2 $y2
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

# tails, gates down to the clock tracks
device MA1 sg13_lv_nmos {w 3 l 0.13 nf 1 topc 0 botc 1} -2.4 3.4
device MA2 sg13_lv_nmos {w 3 l 0.13 nf 1 topc 0 botc 1} -1.0 3.4
device MB2 sg13_lv_nmos {w 3 l 0.13 nf 1 topc 0 botc 1} 1.0 3.4
device MB1 sg13_lv_nmos {w 3 l 0.13 nf 1 topc 0 botc 1} 2.4 3.4

# evaluate and regenerative pairs, drain ends aligned
device MA4 sg13_lv_nmos {w 2 l 0.13 nf 1 topc 0 botc 1} -1.0 8.6
device MA3 sg13_lv_nmos {w 2 l 0.13 nf 1 topc 0 botc 1} -2.4 8.6
device MA6 sg13_lv_nmos {w 1.2 l 0.13 nf 1 topc 0 botc 1} -3.8 8.5
device MA5 sg13_lv_nmos {w 1.2 l 0.13 nf 1 topc 0 botc 1} -5.2 8.5
device MB4 sg13_lv_nmos {w 2 l 0.13 nf 1 topc 0 botc 1} 1.0 8.6
device MB3 sg13_lv_nmos {w 2 l 0.13 nf 1 topc 0 botc 1} 2.4 8.6
device MB6 sg13_lv_nmos {w 1.2 l 0.13 nf 1 topc 0 botc 1} 3.8 8.5
device MB5 sg13_lv_nmos {w 1.2 l 0.13 nf 1 topc 0 botc 1} 5.2 8.5

# loads, drains in line with the evaluate drains
device MA7 sg13_lv_pmos {w 3 l 0.2 nf 1 topc 1 botc 0} -1.545 12.6
device MA8 sg13_lv_pmos {w 3 l 0.2 nf 1 topc 1 botc 0} -2.945 12.6
device MB7 sg13_lv_pmos {w 3 l 0.2 nf 1 topc 1 botc 0} 1.545 12.6
device MB8 sg13_lv_pmos {w 3 l 0.2 nf 1 topc 1 botc 0} 2.945 12.6

# a tap row across the core, up to its rail through a via pair at each end
proc tap {diffusion contact half bottom} {
    rect $diffusion -$half $bottom $half [expr {$bottom + 0.5}]
    rect $contact [expr {0.1 - $half}] [expr {$bottom + 0.1}] [expr {$half - 0.1}] [expr {$bottom + 0.4}]
    foreach u {-6.0 5.0} {
        rect via1 $u [expr {$bottom + 0.1}] [expr {$u + 0.4}] [expr {$bottom + 0.4}]
        rect metal2 $u [expr {$bottom + 0.1}] [expr {$u + 1.0}] [expr {$bottom + 0.4}]
        rect via2 [expr {$u + 0.6}] [expr {$bottom + 0.1}] [expr {$u + 1.0}] [expr {$bottom + 0.4}]
    }
}

# substrate tap under the core vss rail
tap psd psc 7.0 0.1
rect metal3 -7.4 0.0 7.4 0.55

# vss: tail sources
rect metal3 -3.3 2.2 3.3 2.5
both via2 0.645 2.2 0.845 2.5
both via2 2.555 2.2 2.755 2.5
both metal3 3.0 0.5 3.3 2.5

# clock tracks
rect metal3 -2.5 0.95 1.1 1.25
rect metal3 -1.1 1.5 2.5 1.8
rect metal2 -2.5 0.95 -2.3 1.825
rect via2 -2.5 0.95 -2.3 1.25
rect metal2 0.9 0.95 1.1 1.825
rect via2 0.9 0.95 1.1 1.25
rect metal2 -1.1 1.05 -0.9 1.825
rect via2 -1.1 1.5 -0.9 1.8
rect metal2 2.3 1.05 2.5 1.825
rect via2 2.3 1.5 2.5 1.8

# tail drains up to the pair sources
both metal3 0.5 4.0 1.355 4.3
both via2 1.155 4.0 1.355 4.3
both via3 0.5 4.0 0.7 4.3
both metal3 1.6 4.0 2.245 4.3
both via2 2.045 4.0 2.245 4.3
both via3 1.6 4.0 1.8 4.3
both metal4 0.5 4.0 0.7 8.7
both metal4 1.6 4.0 1.8 8.1

# pair sources
both metal3 0.645 7.8 2.245 8.1
both via2 0.645 7.8 0.845 8.1
both via2 2.045 7.8 2.245 8.1
both via3 1.6 7.8 1.8 8.1
both metal3 0.5 8.4 5.045 8.7
both via2 3.445 8.4 3.645 8.7
both via2 4.845 8.4 5.045 8.7
both via3 0.5 8.4 0.7 8.7

# gate tracks in, ip, qp, qn from the bottom
# The in and qp tracks run on past their last tap at the outer end, so each track is as long as its
# mirror partner (ip and qp, in and qn) while ip and qp overlap as little as possible.
rect metal3 -6.4 5.0 1.1 5.3
rect metal3 -5.3 5.55 2.5 5.85
rect metal3 -1.1 6.65 6.7 6.95
rect metal3 -2.5 7.2 5.0 7.5
foreach {x y} {-5.2 5.55 2.4 5.55 -3.8 5.0 1.0 5.0 -2.4 7.2 3.8 7.2 -1.0 6.65 5.2 6.65} {
    set bottom [expr {min($y, 6.8)}]
    set pad [expr {abs($x) > 3 ? 7.825 : 7.525}]
    rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $pad
    rect via2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {min($y + 0.3, 7.5)}]
}

# drains: evaluate and load drains in line, regenerative drains over the output tracks
both metal2 1.155 9.4 1.355 11.3
both metal2 2.555 9.4 2.755 11.3
both metal2 3.955 8.9 4.155 10
both metal2 5.355 8.9 5.555 10.55
both metal3 1.155 9.7 4.155 10
both metal3 2.555 10.25 5.555 10.55
both via2 1.155 9.7 1.355 10
both via2 3.955 9.7 4.155 10
both via2 2.555 10.25 2.755 10.55
both via2 5.355 10.25 5.555 10.55

# outputs ip, in, qp, qn, each line starting as low as its mirror partner
foreach {x y start} {-3.7 5.55 5.55 -5.0 5.0 5.0 3.5 6.65 5.55 4.8 7.2 5.0} {
    rect metal4 $x $start [expr {$x + 0.2}] 37.0
    rect via3 $x $y [expr {$x + 0.2}] [expr {$y + 0.3}]
}
both via3 3.5 9.7 3.7 10
both via3 4.8 10.25 5.0 10.55

# vdd: load sources
rect metal3 -6.4 12.05 6.4 12.35
both via2 1.735 12.05 1.935 12.35
both via2 3.135 12.05 3.335 12.35
both via2 6.19 12.05 6.39 12.35
both metal4 2.2 12.05 2.4 15.8
both via3 2.2 12.05 2.4 12.35
both via3 2.2 15.2 2.4 15.5

# bias diode and tail bias source at the row ends, gates on load
device M1 sg13_lv_pmos {w 1.5 l 0.2 nf 1 topc 1 botc 0} -5.9 12.6
device M2 sg13_lv_pmos {w 1.5 l 0.2 nf 1 topc 1 botc 0} 5.9 12.6
rect metal3 -7.0 12.65 -5.51 12.95
rect via2 -5.71 12.65 -5.51 12.95
rect metal3 -7.0 12.65 -6.7 14.5
rect metal3 5.51 12.65 7.9 12.95
rect via2 5.51 12.65 5.71 12.95
rect via3 7.6 12.65 7.9 12.95

# load gates
foreach x {-5.9 -2.945 -1.545 1.545 2.945 5.9} {
    rect metal2 [expr {$x - 0.1}] [expr {abs($x) > 5 ? 13.5 : 14.2}] [expr {$x + 0.1}] 14.9
    rect via2 [expr {$x - 0.1}] 14.2 [expr {$x + 0.1}] 14.5
}

# well and its tap under the vdd rail
rect nwell -7.0 10.6 7.0 16.1
tap nsd nsc 6.7 15.2

# clock coupling capacitors under the core, fed at the middle of each clock track
place C1 cap_cmim {w 3.5 l 3.5} -3.2 -3.6
place C2 cap_cmim {w 3.5 l 3.5} 3.2 -3.6
rect metal4 -0.8 -1.7 -0.6 1.8
rect metal4 -1.3 -1.7 -0.6 -1.4
rect via4 -1.3 -1.7 -1.1 -1.4
rect via3 -0.8 0.95 -0.6 1.25
rect metal4 0.6 -1.7 0.8 1.8
rect metal4 0.6 -1.7 1.3 -1.4
rect via4 1.1 -1.7 1.3 -1.4
rect via3 0.6 1.5 0.8 1.8

# bias resistors below their capacitors
# guard 0 because the generator's guard ring puts contacts within 0.2 um of the SalBlock (Rppd.c)
place R1 rppd {w 0.5 l 38 bar 0 guard 0} -3.2 -26.28
place R2 rppd {w 0.5 l 38 bar 0 guard 0} 3.2 -26.28
both metal2 3.02 -7.4 3.38 -6.85
both via2 3.1 -7.15 3.3 -6.85
both metal3 3.1 -7.15 3.3 -6.1
both via3 3.1 -6.5 3.3 -6.2
both metal4 3.1 -6.5 3.3 -5.6
both via4 3.1 -5.9 3.3 -5.6

# tail bias: resistor ends, the source M2 and the diode M3
device M3 sg13_lv_nmos {w 1.5 l 0.13 nf 1 topc 1 botc 0} 5.2 -8.0
both metal2 3.02 -45.9 3.38 -45.33
both via2 3.1 -45.85 3.3 -45.55
rect metal3 -3.3 -45.85 6.75 -45.55
rect metal4 6.45 -45.85 6.75 1.2
rect metal4 6.45 0.9 7.9 1.2
rect metal4 7.6 0.9 7.9 12.95
rect via3 6.45 -45.85 6.75 -45.55
rect metal2 5.1 -7.175 5.3 -6.4
rect via2 5.1 -6.85 5.3 -6.55
rect via2 5.355 -7.7 5.555 -7.4
rect metal3 5.1 -6.85 6.75 -6.55
rect metal3 5.355 -7.7 6.75 -7.4
rect metal3 6.45 -7.7 6.75 -6.55
rect via3 6.45 -7.7 6.75 -7.4

# vss: diode source, side straps to the bottom rail
rect metal2 4.845 -9.75 5.045 -8.5
rect via2 4.845 -9.75 5.045 -9.45
rect metal3 4.845 -9.75 7.4 -9.45
rect metal3 -7.4 -48.5 -7.0 0.55
rect metal3 7.0 -48.5 7.4 0.55

# clock inputs on the top plates
pin ckp metal6 -4.75 -5.15 -1.65 -2.05
pin ckn metal6 1.65 -5.15 4.75 -2.05

# trim mirror, rows on one strip grid beside the core
# viagate 0 keeps each gate on Metal1, because the kit's Metal2 gate pad on a 0.5 um device sits
# 0.105 um from the strips (M2.b). Rows of five units leave no unit more than 20 um from a tap
# column (LU.b). The top row at y = 35.8 puts a row gap at y = 14.35, where the load track crosses.
set pitch 6.88
set left 9.5
set width 5
set right [expr {$left + $width * $pitch}]
set switches 49.0
set strap 50.0
set edge 51.0
set lanes {M13 45.6 M11 46.2 M9 46.8 M7 47.4 M5 48.0}

# segments interleaved, each row at the middle of its share of the column
set rows {}
foreach {segment count} {M4 80 M13 112 M11 56 M9 28 M7 14 M5 7} {
    set total [expr {($count + $width - 1) / $width}]
    for {set index 0} {$index < $total} {incr index} {
        set nf [expr {min($count - $index * $width, $width)}]
        lappend rows [list [expr {($index + 0.5) / $total}] $segment $nf]
    }
}
set top 35.8
set y $top
foreach row [lsort -real -index 0 $rows] {
    lassign $row position segment nf
    dict lappend rowsof $segment $y
    device ${segment}_[llength [dict get $rowsof $segment]] sg13_lv_nmos \
        "w 0.5 l 6.5 nf $nf topc 1 botc 0 conn_gates 1 viagate 0" [expr {$left + $nf * $pitch / 2.0}] $y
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
set bottom [expr {$y + 0.8}]

# tap columns at both ends of the rows
foreach x [list [expr {$left - 1.7}] [expr {$right + 0.9}]] {
    rect psd [expr {$x - 0.25}] -48.4 [expr {$x + 0.25}] [expr {$top + 0.5}]
    rect psc [expr {$x - 0.15}] -48.3 [expr {$x + 0.15}] [expr {$top + 0.4}]
    rect metal1 [expr {$x - 0.18}] -48.32 [expr {$x + 0.18}] [expr {$top + 0.42}]
    rect via1 [expr {$x - 0.15}] -48.3 [expr {$x + 0.15}] -47.9
    rect metal2 [expr {$x - 0.15}] -48.3 [expr {$x + 0.75}] -47.9
    rect via2 [expr {$x + 0.35}] -48.3 [expr {$x + 0.75}] -47.9
}

# vbn on the gates, load on the drains
rect metal1 [expr {$left - 1.3}] $bottom [expr {$left - 1.0}] [expr {$top + 0.575}]
rect metal3 -7.0 14.2 [expr {$left + 4 * $pitch + 0.1}] 14.5
for {set k 0} {$k <= $width} {incr k 2} {
    set x [expr {$left + $k * $pitch}]
    rect metal2 [expr {$x - 0.1}] [expr {$bottom + 0.5}] [expr {$x + 0.1}] [expr {$top + 0.22}]
    rect via2 [expr {$x - 0.1}] 14.2 [expr {$x + 0.1}] 14.5
}

# segment straps and their switches, each switch on a row of its segment and clear of the others
set taken {}
foreach {segment switch trim} {M13 M14 trim4 M11 M12 trim3 M9 M10 trim2 M7 M8 trim1 M5 M6 trim0} {
    set ys [dict get $rowsof $segment]
    set lane [dict get $lanes $segment]
    rect metal4 $lane [expr {$bottom + 0.5}] [expr {$lane + 0.3}] [expr {$top + 0.15}]
    set middle [expr {([llength $ys] - 1) / 2}]
    foreach y [concat [lrange $ys $middle end] [lrange $ys 0 [expr {$middle - 1}]]] {
        set clear 1
        foreach other $taken {
            if {abs($y - $other) < 2.5} {set clear 0}
        }
        if {$clear} break
    }
    lappend taken $y
    device $switch sg13_lv_nmos {w 1 l 0.13 nf 1 topc 1 botc 0} $switches $y
    rect via2 [expr {$switches - 0.355}] [expr {$y - 0.15}] [expr {$switches - 0.155}] [expr {$y + 0.15}]
    rect metal3 $lane [expr {$y - 0.15}] [expr {$switches - 0.155}] [expr {$y + 0.15}]
    rect via2 [expr {$switches + 0.155}] [expr {$y - 0.15}] [expr {$switches + 0.355}] [expr {$y + 0.15}]
    rect metal3 [expr {$switches + 0.155}] [expr {$y - 0.15}] [expr {$strap + 0.4}] [expr {$y + 0.15}]
    rect metal2 [expr {$switches - 0.1}] [expr {$y + 0.575}] $edge [expr {$y + 0.865}]
    pin $trim metal2 [expr {$edge - 0.4}] [expr {$y + 0.575}] $edge [expr {$y + 0.865}]
}

# mirror diode fed from vbp, so the units' 8 pF of gates stay off vbn
device M15 sg13_lv_pmos {w 5 l 0.5 nf 1 topc 1 botc 0} 0.5 20.0
device M16 sg13_lv_nmos {w 2 l 0.5 nf 1 topc 1 botc 0} 6.0 30.0
rect nwell -1.0 16.0 2.0 23.3
rect metal2 0.84 15.3 1.04 17.7
rect via2 0.84 15.3 1.04 15.6
rect via2 -0.04 21.5 0.16 21.8
rect metal3 -0.04 21.5 5.66 21.8
rect metal3 5.46 21.5 5.66 29.6
rect via2 5.46 29.3 5.66 29.6
rect metal2 5.46 30.8 5.66 31.365
rect metal2 5.46 31.075 6.14 31.85
rect metal2 5.9 31.55 8.5 31.85
rect via1 8.2 31.55 8.5 31.85
rect metal1 6.36 29.5 7.7 29.8
rect metal2 0.4 22.575 0.6 23.4
rect via2 0.4 22.575 0.6 22.865
rect metal3 0.4 22.575 0.6 35.6
rect metal3 -7.0 35.3 0.6 35.6
rect metal3 -7.0 35.3 -6.4 36.4

# rails and the remaining ports
rect metal3 $strap -48.5 [expr {$strap + 0.4}] [expr {$top + 0.15}]
pin vss metal3 -7.4 -48.5 [expr {$strap + 0.4}] -47.8
pin vdd metal3 -7.4 15.1 7.0 15.8
# vbn reaches no device, because the mirror takes its gates from its own diode
set x [expr {$left - 1.3}]
rect metal2 $x 36.0 [expr {$x + 0.3}] 37.0
rect via2 $x 36.6 [expr {$x + 0.3}] 36.9
pin vbn metal3 $x 36.5 [expr {$x + 0.3}] 37.0
pin vbp metal3 -7.0 36.4 -6.4 37.0
foreach {name x} {ip -3.7 in -5.0 qp 3.5 qn 4.8} {
    pin $name metal4 $x 36.6 [expr {$x + 0.2}] 37.0
}
