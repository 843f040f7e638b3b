# device sizes: kit device, width of one finger and length in um, fingers
set sizes {
    MP1 sg13_lv_pmos 4 0.13 4
    MN1 sg13_lv_nmos 5 0.13 4
    MP2 sg13_lv_pmos 4 0.2 8
    MN2 sg13_lv_nmos 4 0.13 4
}
foreach {name type w l nf} $sizes {
    dict set size $name [list $type $w $l $nf]
}

proc span {name} {
    lassign [dict get $::size $name] type w l nf
    expr {$nf * ($l + 0.38)}
}

# a metal2 column from the gate bar of one device to that of the other, widened over the pads on either
# side of the middle contact so that no notch is left between them
proc gates {lower upper} {
    set x $::centre($lower)
    column $x [expr {$::high($lower) + 0.075}] [expr {$::low($upper) - 0.075}]
    foreach {name y} [list $lower [expr {$::high($lower) + 0.075}] $upper [expr {$::low($upper) - 0.365}]] {
        set half [expr {([lindex [dict get $::size $name] 2] + 0.38) / 2 + 0.1}]
        rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 0.29}]
    }
}

# two inverters side by side, nmos row below with its tops level, pmos row above with its bottoms level,
# gates facing the gap between the rows
set first [expr {0.6 + max([span MN1], [span MP1]) / 2}]
set second [expr {$first + max([span MN1], [span MP1]) / 2 + 1.1 + max([span MN2], [span MP2]) / 2}]
set right [expr {$second + max([span MN2], [span MP2]) / 2 + 0.9}]
set ntop [expr {1.2 + max([lindex [dict get $size MN1] 1], [lindex [dict get $size MN2] 1])}]
set pbottom [expr {$ntop + 2.0}]
foreach {name x} [list MN1 $first MN2 $second] {
    lassign [dict get $size $name] type w l nf
    transistor $name $type $w $l $nf $x [expr {$ntop - $w / 2.0}] above
}
foreach {name x} [list MP1 $first MP2 $second] {
    lassign [dict get $size $name] type w l nf
    transistor $name $type $w $l $nf $x [expr {$pbottom + $w / 2.0}] below
}
set ptop [expr {$pbottom + max([lindex [dict get $size MP1] 1], [lindex [dict get $size MP2] 1])}]
set rail [expr {$ptop + 0.5}]

# substrate tap under the vss rail
rect psd 0.3 0.05 [expr {$right - 0.3}] 0.55
rect psc 0.4 0.15 [expr {$right - 0.4}] 0.45
rect via1 [expr {$right - 1.8}] 0.15 [expr {$right - 1.4}] 0.45
rect metal2 [expr {$right - 1.8}] 0.15 [expr {$right - 0.8}] 0.45
rect via2 [expr {$right - 1.2}] 0.15 [expr {$right - 0.8}] 0.45

# well and its tap under the vdd rail
rect nwell 0 [expr {$pbottom - 0.8}] $right [expr {$rail + 0.9}]
rect nsd 0.3 [expr {$rail + 0.05}] [expr {$right - 0.3}] [expr {$rail + 0.55}]
rect nsc 0.4 [expr {$rail + 0.15}] [expr {$right - 0.4}] [expr {$rail + 0.45}]
rect via1 1.0 [expr {$rail + 0.15}] 1.4 [expr {$rail + 0.45}]
rect metal2 1.0 [expr {$rail + 0.15}] 2.0 [expr {$rail + 0.45}]
rect via2 1.6 [expr {$rail + 0.15}] 2.0 [expr {$rail + 0.45}]

# sources to the rails at the left edge
strap [expr {$ntop - 1.8}] 0.15 0.15 [concat $sources(MN1) $sources(MN2)]
rect metal3 0.0 0.0 0.3 [expr {$ntop - 1.5}]
strap [expr {$pbottom + 1.5}] 0.15 0.15 [concat $sources(MP1) $sources(MP2)]
rect metal3 0.0 [expr {$pbottom + 1.5}] 0.3 [expr {$rail + 0.6}]

# in: first inverter's gates
gates MN1 MP1

# mid: first inverter's drains, up the gap to the second inverter's gates
set bend [expr {$first + max([span MN1], [span MP1]) / 2 + 0.35}]
strap [expr {$ntop - 1.0}] $bend $bend $drains(MN1)
strap [expr {$pbottom + 0.5}] $bend $bend $drains(MP1)
rect metal3 [expr {$bend - 0.15}] [expr {$ntop - 1.0}] [expr {$bend + 0.15}] [expr {$pbottom + 0.8}]
rect metal3 [expr {$bend - 0.15}] [expr {$ntop + 0.8}] [expr {$second + 0.1}] [expr {$ntop + 1.1}]
gates MN2 MP2
cut via2 $second [expr {$ntop + 0.8}]

# out: second inverter's drains joined at the right edge
set edge [expr {$right - 0.5}]
strap [expr {$ntop - 1.0}] $edge $edge $drains(MN2)
strap [expr {$pbottom + 0.5}] $edge $edge $drains(MP2)
rect metal3 [expr {$edge - 0.15}] [expr {$ntop - 1.0}] [expr {$edge + 0.15}] [expr {$pbottom + 0.8}]

pin vss metal3 0 0 $right 0.6
pin vdd metal3 0 $rail $right [expr {$rail + 0.6}]
pin in metal2 [expr {$first - 0.1}] [expr {$ntop + 0.8}] [expr {$first + 0.1}] [expr {$ntop + 1.0}]
pin out metal3 [expr {$edge - 0.15}] [expr {$ntop + 0.8}] [expr {$edge + 0.15}] [expr {$ntop + 1.2}]
