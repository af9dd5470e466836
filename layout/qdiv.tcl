# qdiv of ip/qdiv.sp on sky130A's device generators, run from the project root by make layout.
# Metal1 stays inside devices and rails, metal2 runs across, metal3 up and down, metal4 carries ib_div.

drc off
snap internal
set root [pwd]
file mkdir build/layout build/gds
foreach old [glob -nocomplain build/layout/*.mag] {file delete $old}
cd build/layout
load qdiv

# coordinates in um on magic's 5 nm grid
proc u {x} {expr {int(round($x * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
               [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# vias with their landing pads, stretched along x for the one-direction enclosures
proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# metal3 riser between two heights
proc riser {x y1 y2} {
    rect metal3 [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}]
}

# one generated device, centred on x y, mirrored when flip is 1
proc place {name device x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {[u $x] - $w/2}] [expr {[u $y] - $h/2}]
    if {$flip} {sideways}
    select clear
}

# The generator alternates the gate contacts of an l = 0.15 device between top and bottom.
# A poly bar over the finger ends on one side ties every finger, and a metal1 bar joins that
# side's contacts. Returns the height of the via stack that takes the gate to metal3.
proc gate {x y w nf side {pitch 0.48}} {
    set half [expr {($nf - 1) * $pitch / 2.0}]
    set edge [expr {$y + $side * $w / 2.0}]
    rect poly [expr {$x-$half-0.165}] [expr {$edge+$side*0.11}] [expr {$x+$half+0.165}] [expr {$edge+$side*0.44}]
    rect metal1 [expr {$x-$half-0.145}] [expr {$edge+$side*0.16}] [expr {$x+$half+0.145}] [expr {$edge+$side*0.39}]
    # the contacts of the other side get a bar too, or their pads stay under the metal1 area rule
    set far [expr {$y - $side * $w / 2.0}]
    rect metal1 [expr {$x-$half-0.145}] [expr {$far-$side*0.16}] [expr {$x+$half+0.145}] [expr {$far-$side*0.39}]
    set yv [expr {$edge + $side * 0.29}]
    via1 $x $yv
    return $yv
}

# metal2 strap at height ys over the even (source) or odd (drain) diffusion columns, from x1 to x2;
# 0.5 um carries a whole tail current split two ways. The finger pitch is 0.48 um at l = 0.15 and
# 0.5 um at l = 0.21.
proc strap {x nf ys parity x1 x2 {pitch 0.48}} {
    rect metal2 $x1 [expr {$ys-0.25}] $x2 [expr {$ys+0.25}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == $parity} {
            via1 [expr {$x + ($k - $nf/2.0) * $pitch}] $ys
        }
    }
}

# metal1 drop from a strap down to the vss rail, beside a device
proc drop {x ys} {
    rect metal1 [expr {$x-0.18}] 12.4 [expr {$x+0.18}] [expr {$ys+0.16}]
    via1 $x $ys
}

# substrate tap strip from -half to half, contacted up to metal1
proc taps {half y} {
    rect psd -$half [expr {$y-0.25}] $half [expr {$y+0.25}]
    rect locali [expr {0.1-$half}] [expr {$y-0.165}] [expr {$half-0.1}] [expr {$y+0.165}]
    rect metal1 [expr {0.1-$half}] [expr {$y-0.2}] [expr {$half-0.1}] [expr {$y+0.2}]
    for {set x [expr {0.3-$half}]} {$x < $half - 0.2} {set x [expr {$x + 0.6}]} {
        rect psc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
}

# dummy at a row end: gate, drain and source all on vss
proc dummy {name x y w l pitch side droppos} {
    place $name nfet_01v8 $x $y 0 w $w l $l nf 2 guard 0
    set yg [gate $x $y $w 2 $side $pitch]
    rect metal2 [expr {$x-0.185}] $yg [expr {$x+0.185}] $y
    strap $x 2 $y 0 [expr {min($x-0.68,$droppos-0.2)}] [expr {max($x+0.68,$droppos+0.2)}] $pitch
    via1 $x $y
    drop $droppos $y
}

# Rows from the bottom: caps, vss rail, clock buses, tails, pairs, output buses, loads, vdd rail.
# The master latch sits left of the centre line and the slave is its mirror image, so both see the
# same wiring and the clock and output buses can be laid out symmetrically between them.
set ytail 17.225
set ypair 20.65
set yload 37.29
set yres 24.55

# output buses: I and Q pairs between vss shields, so every output has vss on one side
# and its own complement on the other
array set track {shield0 25.75 ip 26.55 in 27.35 shield1 28.15 qp 28.95 qn 29.75 shield2 30.55}
set busfoot 26.35
set bustop 29.95

# Clock buses in two tracks, crossed at the centre line: cpg runs in the lower track on the
# master side and in the upper one on the slave side, cng the other way round, so that each
# is the mirror image of the other.
set clockfoot 13.0
set clocktop 14.2
proc clocky {net x} {
    if {($net eq "cpg") == ($x < 0)} {return 13.2}
    return 14.0
}

# One latch. side is -1 for the master (left) and 1 for the slave (right); a is the distance from
# the centre line. Nets: outputs op/on, track gates da/db, track and hold clocks, tail nodes.
proc latch {side prefix op on da db clktrack clkhold ntrack nhold} {
    global ytail ypair yload track busfoot bustop clockfoot
    set flip [expr {$side > 0}]

    # tails under their own pairs, gates facing the clock buses, sources down to the rail on both sides
    foreach {name a net clk} [list ${prefix}th 4.1 $nhold $clkhold ${prefix}tt 10.35 $ntrack $clktrack] {
        set x [expr {$side * $a}]
        place X$name nfet_01v8 $x $ytail $flip w 4.25 l 0.21 nf 4 guard 0
        set yg [gate $x $ytail 4.25 4 -1 0.5]
        via2 $x $yg
        # every tail riser reaches the lower clock track, so cpg and cng carry equal wire
        riser $x $yg $clockfoot
        via2 $x [clocky $clk $x]
        set inner [expr {$side * ($a - 1.52)}]
        set outer [expr {$side * ($a + 1.52)}]
        strap $x 4 [expr {$ytail - 1.4}] 0 [expr {min($inner,$outer)-0.2}] [expr {max($inner,$outer)+0.2}] 0.5
        drop $inner [expr {$ytail - 1.4}]
        drop $outer [expr {$ytail - 1.4}]
    }
    # tail drains reach out to their pair's source risers
    strap [expr {$side*4.1}] 4 [expr {$ytail + 1.4}] 1 [expr {$side*2.0}] [expr {$side*6.2}] 0.5
    strap [expr {$side*10.35}] 4 [expr {$ytail + 1.4}] 1 [expr {$side*8.8}] [expr {$side*11.9}] 0.5

    # Pairs share a bottom edge, hold pair nearer the centre. Each device has its gate riser at its
    # centre and its drain riser 0.7 um further out, which leaves room for the load risers between.
    # name, distance from the centre, finger width, fingers, gate, drain
    set pairs [list \
        ${prefix}hn 2.3 4 6 $on $op \
        ${prefix}hp 5.9 4 6 $op $on \
        ${prefix}dn 9.0 2.5 4 $db $op \
        ${prefix}dp 11.7 2.5 4 $da $on]
    foreach {name a w nf g d} $pairs {
        set x [expr {$side * $a}]
        set y [expr {$ypair + $w / 2.0}]
        place X$name nfet_01v8 $x $y $flip w $w l 0.15 nf $nf guard 0
        set yg [gate $x $y $w $nf 1]
        via2 $x $yg
        # every riser runs through all four output tracks, so each output sees the same wire
        riser $x $yg $bustop
        via2 $x $track($g)
        set xd [expr {$side * ($a + 0.7)}]
        set yd [expr {$ypair + $w - 0.65}]
        set span [expr {$nf * 0.24 + 0.2}]
        strap $x $nf $yd 1 [expr {min($x-$span,$xd-0.2)}] [expr {max($x+$span,$xd+0.2)}]
        via2 $xd $yd
        riser $xd $yd $bustop
        via2 $xd $track($d)
        # source strap at a common height, risers down to the tail drain strap
        strap $x $nf [expr {$ypair + 0.65}] 0 [expr {$x-$span}] [expr {$x+$span}]
        via2 $x [expr {$ypair + 0.65}]
        riser $x [expr {$ypair + 0.65}] [expr {$ytail + 1.4}]
        via2 $x [expr {$ytail + 1.4}]
    }
    # the two sources of each pair are one net
    rect metal2 [expr {$side*2.3}] [expr {$ypair+0.4}] [expr {$side*5.9}] [expr {$ypair+0.9}]
    rect metal2 [expr {$side*9.0}] [expr {$ypair+0.4}] [expr {$side*11.7}] [expr {$ypair+0.9}]

    # loads above the buses, their risers between the pair risers and through all four tracks
    # name, distance of the resistor from the centre, distance of its riser, output
    foreach {name a ar net} [list ${prefix}lp 3.4 4.45 $op ${prefix}ln 10.0 7.8 $on] {
        set x [expr {$side * $a}]
        set xr [expr {$side * $ar}]
        place X$name res_high_po_5p73 $x $yload $flip l 8.08 guard 0
        set yp [expr {$yload - 5.74}]
        via1 $xr $yp
        via2 $xr $yp
        riser $xr $yp $busfoot
        via2 $xr $track($net)
        # top contact straight up into the vdd rail
        rect metal1 [expr {$x-2.845}] [expr {$yload+4.04}] [expr {$x+2.845}] 43.83
    }

    # The matched rows end in dummies with every terminal on vss, so the outer devices see the
    # same poly and diffusion neighbourhood as the inner ones. LVS drops them as shorted devices.
    dummy X${prefix}dt [expr {$side*13.0}] $ytail 4.25 0.21 0.5 -1 [expr {$side*14.0}]
    dummy X${prefix}dd [expr {$side*13.8}] [expr {$ypair+1.25}] 2.5 0.15 0.48 1 [expr {$side*14.9}]
}

# master: tracks on cp, gives i; slave: tracks on cn, gives q
latch -1 m ip in qn qp cpg cng mtrack mhold
latch 1 s qp qn ip in cng cpg strack shold

# output buses, all of one length and width
foreach net {shield0 ip in shield1 qp qn shield2} {
    rect metal2 -13.2 [expr {$track($net)-0.2}] 13.2 [expr {$track($net)+0.2}]
}
# A second tap strip under the lowest shield keeps every transistor within about 6 um of a tap.
taps 14.3 $track(shield0)
for {set x -13.8} {$x < 13.9} {set x [expr {$x + 1.2}]} {
    rect via1 [expr {$x-0.13}] [expr {$track(shield0)-0.13}] [expr {$x+0.13}] [expr {$track(shield0)+0.13}]
}

# shields drop to the vss rail at both ends, clear of the outermost output risers
foreach x {-14.3 14.3} {
    foreach net {shield0 shield1 shield2} {
        rect metal2 [expr {-abs($x)-0.2}] [expr {$track($net)-0.2}] [expr {abs($x)+0.2}] [expr {$track($net)+0.2}]
        via2 $x $track($net)
    }
    riser $x $track(shield2) 11.8
    via2 $x 11.8
}

# clock buses from each bias resistor to the far tail; cpg crosses on metal3, cng on a metal2 jog
rect metal2 -16.8 13.0 -0.6 13.4
via2 -0.6 13.2
rect metal3 -0.77 13.03 -0.43 14.17
rect metal3 -0.77 13.83 0.77 14.17
via2 0.6 14.0
rect metal2 0.6 13.8 4.45 14.2
rect metal2 -4.45 13.8 0.2 14.2
rect metal2 -0.2 13.0 0.2 14.2
rect metal2 -0.2 13.0 16.8 13.4

# Coupling caps below their own latch side, bottom plate on the gate side, top plate the port.
# The ib_div decoupling cap takes the centre, so the two clock paths stay mirror images.
place Xccp cap_mim_m3_1 -12.3 0.9 0 w 8.5 l 17.5
place Xccn cap_mim_m3_1 12.3 0.9 1 w 8.5 l 17.5
place Xbiasdec cap_mim_m3_1 0 5.4 0 w 10 l 10
# bottom plates to their clock track; both risers run through the two tracks, like the tail risers
foreach {x net} {-8.0 cpg 8.0 cng} {
    riser $x 9.3 $clocktop
    via2 $x [clocky $net $x]
}
rect metal4 -13.5 4.4 -11.5 6.4
rect metal4 11.5 4.4 13.5 6.4

# Bias resistors stand at the outer edges, where their 23 um length fits beside the latch rows.
# Their bottom ends meet the clock buses and their top ends the ib_div line.
place Xrbp res_high_po_0p35 -16.5 $yres 0 l 19.2 guard 0
place Xrbn res_high_po_0p35 16.5 $yres 1 l 19.2 guard 0
via1 -16.5 [clocky cpg -16.5]
via1 16.5 [clocky cng 16.5]
foreach x {-16.5 16.5} {
    set yt [expr {$yres + 11.2}]
    via1 $x $yt
    via2 $x $yt
    via3 $x $yt
    rect metal4 [expr {$x-0.3}] $yt [expr {$x+0.3}] 44.93
}

# ib_div on metal4: down the centre line to the decoupling cap, across the top to both resistors
rect metal4 -0.3 5.0 0.3 44.93
rect metal4 -16.8 44.33 16.8 44.93

# bias diode on the centre line, under the ib_div line; drain tied to the top gate contact
place Xbias nfet_01v8 0 $ytail 0 w 2.27 l 0.21 nf 1 guard 0
rect metal1 0.135 [expr {$ytail+1.135}] 0.365 [expr {$ytail+1.525}]
via1 0 [expr {$ytail+1.41}]
via2 0 [expr {$ytail+1.41}]
via3 0 [expr {$ytail+1.41}]
rect metal1 -0.90 [expr {$ytail-0.3}] -0.135 [expr {$ytail+0.1}]
rect metal1 -0.2 [expr {$ytail-1.525}] 0.2 [expr {$ytail-1.295}]
rect metal1 -0.90 12.4 -0.60 [expr {$ytail+0.1}]

# vss rail on a substrate tap strip, tied to the decoupling cap's bottom plate. 2.2 um of metal1
# and metal2 carry the 1.7 mA of the tails and bias at under 0.4 mA/um.
rect metal1 -17.5 10.4 17.5 12.6
rect metal2 -17.5 10.4 17.5 12.6
for {set x -17.2} {$x < 17.3} {set x [expr {$x + 0.8}]} {
    rect via1 [expr {$x-0.13}] 10.77 [expr {$x+0.13}] 11.03
    rect via1 [expr {$x-0.13}] 12.07 [expr {$x+0.13}] 12.33
}
taps 17.4 11.8
foreach x {-3.0 -1.5 1.5 3.0} {
    riser $x 10.3 11.4
    via2 $x 11.4
}

# vdd rail over the load tops, as wide as the vss rail
rect metal1 -15.5 43.63 15.5 45.83
rect metal2 -15.5 43.63 15.5 45.83
for {set x -15.2} {$x < 15.3} {set x [expr {$x + 0.8}]} {
    rect via1 [expr {$x-0.13}] 44.0 [expr {$x+0.13}] 44.26
    rect via1 [expr {$x-0.13}] 45.2 [expr {$x+0.13}] 45.46
}

# ports in the schematic's order: clocks on the cap top plates, I on the left, Q on the right
set n 1
foreach {name layer x y} {
    cp metal4 -12.5 5.4
    cn metal4 12.5 5.4
    ip metal2 -13.0 26.55
    in metal2 -13.0 27.35
    qp metal2 13.0 28.95
    qn metal2 13.0 29.75
    ib_div metal4 0.0 44.63
    vdd metal2 -15.0 44.43
    vss metal2 -17.0 11.8
} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make $n
    incr n
}

select top cell
writeall force
gds write [file join $root build/gds/qdiv.gds]
quit -noprompt
