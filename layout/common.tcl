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

# a kit transistor centred on (x, y), fingers of width w, drains on the even contacts counted from the left
# (from the right when flipped), gates joined on one bar above or below
proc transistor {name type w l nf x y side {flip 0}} {
    set parameters "w $w l $l nf $nf [expr {$side eq "above" ? "topc 1 botc 0" : "topc 0 botc 1"}]"
    if {$nf > 1} {
        append parameters " conn_gates 1"
    }
    device $name $type $parameters $x $y
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set ::drains($name) {}
    set ::sources($name) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set offset [expr {($k - $nf / 2.0) * ($l + 0.38)}]
        lappend ::[expr {$k % 2 ? "sources" : "drains"}]($name) [format %.3f [expr {$flip ? $x - $offset : $x + $offset}]]
    }
    set ::centre($name) $x
    set ::low($name) [expr {$y - $w / 2.0}]
    set ::high($name) [expr {$y + $w / 2.0}]
}

# a cut 0.2 wide and 0.3 tall centred on x
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.3}]
}

# a metal2 column at x, as a contact column is lengthened
proc column {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# a metal3 strap at y over x1 to x2, dropping through via2 onto the columns at xs
proc strap {y x1 x2 xs} {
    set all [concat $x1 $x2 $xs]
    rect metal3 [expr {[tcl::mathfunc::min {*}$all] - 0.1}] $y [expr {[tcl::mathfunc::max {*}$all] + 0.1}] [expr {$y + 0.3}]
    foreach x $xs {
        cut via2 $x $y
    }
}

# a metal4 line at x from y1 to y2, with via3 down at each of ys
proc riser {x y1 y2 ys} {
    rect metal4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    foreach y $ys {
        cut via3 $x $y
    }
}
