# drawing helpers shared by the cell scripts, in um

snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a kit device whose diffusion is centred on (x, y), found from its drain label because the
# cell's bounds take in the well and the gate contacts
proc device {name type parameters x y} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$parameters
    set drain [expr {[dict exists $parameters nf] && [dict get $parameters nf] > 1 ? "D0" : "D"}]
    findlabel $name/$drain
    set middle [lindex [box values] 1]
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    move to [expr {$x - $width / 2.0}]um [expr {[lindex $bounds 1] + $y - $middle}]um
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
