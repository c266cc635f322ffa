# first integrator: kit devices in one row under a bundle of metal4 tracks,
# each terminal taken up to its net's track on a metal3 riser
#
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator1.tcl

# finger width, length and fingers of every device (um)
array set size {
    pair  {pfet_01v8_lvt 20  1.5 39}
    tail  {pfet_01v8_lvt 4   2   21}
    sink  {nfet_01v8     2   2   39}
    casn  {nfet_01v8     10  1   2}
    top   {pfet_01v8     10  2   6}
    casp  {pfet_01v8_lvt 10  1   10}
    unit  {nfet_01v8_lvt 7   10  2}
    tg_l  {10 20}
    tg_m  {4 8}
    tg_s  {1 2}
}
set switch_length 0.15
set mim_side 7.2

set ports {vdd vss vin vmid vrefp vrefn vg vcap vout1 cf1_g sum1 cin2_g cin2_ch
    phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb
    vbp vbpc vbn vbnc}
set inner {rp1 csb crb cs fa fb sa1 sa2 sb1 sb2 mir pa pb}

# start from nothing, because load would read an earlier run's cells
set root [pwd]
file delete -force build/layout
file mkdir build/layout
cd build/layout
snap internal

# geometry helpers, all in um
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layers x y {half 0.22}} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# kit device cells, made once per parameter set
proc devcell {type params} {
    set type sky130_fd_pr__$type
    set p [dict merge [sky130::${type}_defaults] $params]
    catch {set p [sky130::${type}_check $p]}
    set name ${type}_[magic::get_gencell_hash $p]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $p
        property library sky130
        property gencell $type
        property parameters $p
        popstack
    }
    return $name
}

proc place {cell x y {transform {}}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$transform eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell child 0 0 $transform
    }
}

# risers: metal3 from a point up to the net's track
set risers {}
proc riser {net x y} {
    lappend ::risers [list $net $x $y]
}

# one transistor at the cursor, its bulk and source risers on the left and
# its drain and gate risers on the right
set cursor 0.0
set track_base 16.5
proc device {kind w l nf d g s b} {
    global cursor
    set pmos [string match p* $kind]
    set pitch [expr {$l + 0.29}]
    set hx [expr {$nf * $pitch / 2.0 + ($pmos ? 0.695 : 0.655)}]
    set hy [expr {$w / 2.0 + ($pmos ? 0.915 : 0.87)}]
    set xb [expr {$cursor + 0.5}]
    set xs [expr {$cursor + 1.5}]
    set cx [expr {$cursor + 2.7 + $hx}]
    set xd [expr {$cx + $hx + 1.2}]
    set xg [expr {$cx + $hx + 2.2}]
    set cursor [expr {$xg + 0.7}]

    place [devcell $kind [list w $w l $l nf $nf viagt 100]] $cx 0

    if {$nf == 1} {
        set ys 0.0
        set yd 0.0
    } else {
        set ys [expr {$w / 4.0}]
        set yd [expr {-$w / 4.0}]
    }
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set lastsource $x0
    set firstdrain {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * $pitch}]
        if {$i % 2 == 0} {
            rect via1 [expr {$xi - 0.13}] [expr {$ys - 0.2}] [expr {$xi + 0.13}] [expr {$ys + 0.2}]
            set lastsource $xi
        } else {
            rect via1 [expr {$xi - 0.13}] [expr {$yd - 0.2}] [expr {$xi + 0.13}] [expr {$yd + 0.2}]
            if {$firstdrain eq ""} { set firstdrain $xi }
        }
    }
    rect m2 [expr {$xs - 0.22}] [expr {$ys - 0.2}] [expr {$lastsource + 0.13}] [expr {$ys + 0.2}]
    pad via2 $xs $ys
    riser $s $xs $ys
    rect m2 [expr {$firstdrain - 0.13}] [expr {$yd - 0.2}] [expr {$xd + 0.22}] [expr {$yd + 0.2}]
    pad via2 $xd $yd
    riser $d $xd $yd

    # a lone finger's bottom gate contact is under metal1's minimum area
    if {$nf == 1} {
        rect m1 [expr {$cx - 0.25}] [expr {-$w / 2.0 - 0.39}] [expr {$cx + 0.25}] [expr {-$w / 2.0 - 0.16}]
    }

    # gate contacts on top joined and led out to the right
    set yg [expr {$w / 2.0 + 0.275}]
    rect m1 $x0 [expr {$yg - 0.115}] [expr {$xg + 0.22}] [expr {$yg + 0.115}]
    pad {via1 via2} $xg $yg
    riser $g $xg $yg

    # bulk from the guard ring's top side, led out to the left
    set yb [expr {$hy - 0.1}]
    rect m1 [expr {$xb - 0.22}] [expr {$yb - 0.1}] [expr {$cx - $hx + 0.5}] [expr {$yb + 0.1}]
    pad {via1 via2} $xb $yb
    riser $b $xb $yb
    return $cx
}

# a dummy with every terminal tied to its guard ring, which is on the substrate
proc tied {kind w l nf cx cy} {
    set pmos [string match p* $kind]
    set pitch [expr {$l + 0.29}]
    set hx [expr {$nf * $pitch / 2.0 + ($pmos ? 0.695 : 0.655)}]
    set hy [expr {$w / 2.0 + ($pmos ? 0.915 : 0.87)}]
    set xt [expr {$cx - $hx - 0.5}]
    place [devcell $kind [list w $w l $l nf $nf viagt 100]] $cx $cy

    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set ys [expr {$cy + $w / 4.0}]
    set yd [expr {$cy - $w / 4.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * $pitch}]
        set y [expr {$i % 2 == 0 ? $ys : $yd}]
        rect via1 [expr {$xi - 0.13}] [expr {$y - 0.2}] [expr {$xi + 0.13}] [expr {$y + 0.2}]
    }
    set xend [expr {$x0 + $nf * $pitch + 0.13}]
    foreach y [list $ys $yd] {
        rect m2 [expr {$xt - 0.2}] [expr {$y - 0.2}] $xend [expr {$y + 0.2}]
        pad via1 $xt $y 0.2
    }
    set yg [expr {$cy + $w / 2.0 + 0.275}]
    rect m1 [expr {$xt - 0.2}] [expr {$yg - 0.115}] [expr {$x0 + $nf * $pitch}] [expr {$yg + 0.115}]
    set yb [expr {$cy + $hy - 0.1}]
    rect m1 [expr {$xt - 0.2}] [expr {$yb - 0.1}] [expr {$cx - $hx + 0.5}] [expr {$yb + 0.1}]
    rect m1 [expr {$xt - 0.2}] [expr {$yd - 0.2}] [expr {$xt + 0.2}] [expr {$yb + 0.1}]
}

proc gap {width} {
    set ::cursor [expr {$::cursor + $width}]
}

# transmission gate with its half-size dummies
proc tgate {cell a b en enb} {
    global size switch_length
    lassign $size($cell) wn wp
    device nfet_01v8_lvt $wn $switch_length 1 $a $en $b vss
    device nfet_01v8_lvt [expr {$wn / 2.0}] $switch_length 1 $b $enb $b vss
    device pfet_01v8 $wp $switch_length 1 $a $enb $b vdd
    device pfet_01v8 [expr {$wp / 2.0}] $switch_length 1 $b $en $b vdd
    gap 4
}

proc sized {name d g s b {fingers {}}} {
    global size
    lassign $size($name) kind w l nf
    if {$fingers ne ""} { set nf $fingers }
    device $kind $w $l $nf $d $g $s $b
}

load integrator1 -quiet
box 0 0 0 0

# OTA1: input pair in a common-centroid row with end dummies, tail beside it
# 39 fingers split 20 and 19, so the last half is moved until both centroids agree
sized pair vdd vdd vdd vdd 2
set a1 [sized pair fa vg cs vdd 20]
set b1 [sized pair fb sum1 cs vdd 19]
set b2 [sized pair fb sum1 cs vdd 20]
set a2 [expr {(19.0 * $b1 + 20.0 * $b2 - 20.0 * $a1) / 19.0}]
lassign $size(pair) kind w l nf
set cursor [expr {$a2 - 2.7 - 19 * ($l + 0.29) / 2.0 - 0.695}]
sized pair fa vg cs vdd 19
sized pair vdd vdd vdd vdd 2
sized tail cs vbp vdd vdd
gap 4

# sinks interdigitated, then the folding cascodes
sized sink sa1 vbn vss vss
sized sink sb1 vbn vss vss
sized sink sa2 vbn sa1 vss
sized sink sb2 vbn sb1 vss
sized sink fa vbn sa2 vss
sized sink fb vbn sb2 vss
sized casn mir vbnc fa vss
sized casn vout1 vbnc fb vss
gap 4

# top mirror interdigitated, then its cascodes
sized top pa mir vdd vdd 3
sized top pb mir vdd vdd 3
sized top pb mir vdd vdd 3
sized top pa mir vdd vdd 3
sized casp mir vbpc pa vdd
sized casp vout1 vbpc pb vdd
gap 8

# mos_array1: Cin2 placed symmetrically in Cf1, a dummy pair at each end
set columns {}
set pattern {D D F10 C F10 C C F10 C F10 D D}
foreach item $pattern {
    set count 1
    regexp {^([A-Z])([0-9]*)$} $item -> kind count
    if {$count eq ""} { set count 1 }
    for {set i 0} {$i < $count} {incr i} {
        switch -- $kind {
            D { lappend columns [sized unit vss vss vss vss] }
            F { lappend columns [sized unit sum1 cf1_g sum1 vss] }
            C { lappend columns [sized unit cin2_ch cin2_g cin2_ch vss] }
        }
    }
}

# dummy rows above and below close the ring
lassign $size(unit) kind w l nf
set offset [expr {$w + 2 * 0.87 + 1.5}]
foreach cx $columns {
    tied $kind $w $l $nf $cx $offset
    tied $kind $w $l $nf $cx -$offset
}
gap 8

# reset switches
tgate tg_m vcap cf1_g rst rstb
tgate tg_s vg sum1 rst rstb

# left-plate switches
tgate tg_l vin csb phi1d phi1db
tgate tg_l vmid csb phi2d phi2db
tgate tg_l vmid crb phi1d phi1db
tgate tg_l vrefp crb selp selpb
tgate tg_l vrefn crb seln selnb
gap 4

# mim_array1: rows of Cr1 and Cs about the middle row, ringed by dummies
set pitch_x 13.0
set pitch_y 11.0
set rows {D R S R S R S R S R D}
set mim [devcell cap_mim_m3_1 [list w $mim_side l $mim_side]]
set trunk(crb) [expr {$cursor + 0.5}]
set trunk(csb) [expr {$cursor + 1.5}]
set x0 [expr {$cursor + 9.5}]
set ytop [expr {$track_base - 10.0}]
set last [expr {[llength $rows] - 1}]
set lowest $ytop
set vias {}
for {set r 0} {$r <= $last} {incr r} {
    set y [expr {$ytop - ($last - $r) * $pitch_y}]
    set row [lindex $rows $r]
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {$x0 + $c * $pitch_x}]
        set side [expr {$c < 2 ? -1 : 1}]
        place $mim $x $y [expr {$c < 2 ? "h" : ""}]
        if {$row eq "D" || $c == 0 || $c == 3} {
            # dummy: plates joined, taken to the metal5 ring
            set xs [expr {$x + $side * 4.51}]
            rect m4 [expr {min($xs, $x + $side * 2.5)}] [expr {$y - 1}] [expr {max($xs, $x + $side * 2.5)}] [expr {$y + 1}]
            set xv [expr {$x + $side * 5.3}]
            rect m4 [expr {$xv - 0.8}] [expr {$y - 0.8}] [expr {$xv + 0.8}] [expr {$y + 0.8}]
            pad via4 $xv $y 0.8
            lappend vias [list $xv $y]
        }
    }
    if {$row ne "D"} {
        set x1 [expr {$x0 + $pitch_x}]
        set x2 [expr {$x1 + $pitch_x}]
        set xc [expr {$x1 + $pitch_x / 2.0}]
        set net [expr {$row eq "S" ? "csb" : "crb"}]

        # top plates to the middle line
        rect m4 [expr {$x1 + 4.0}] [expr {$y - 1}] [expr {$x2 - 4.0}] [expr {$y + 1}]

        # bottom plates joined, then out to the left between the dummies
        rect m3 [expr {$x1 + 4.0}] [expr {$y - 1}] [expr {$x2 - 4.0}] [expr {$y + 1}]
        set yg [expr {$y - $pitch_y / 2.0}]
        rect m4 [expr {$x1 - 4.51}] [expr {$yg - 0.4}] [expr {$x1 - 4.03}] [expr {$y - 3.5}]
        rect m4 [expr {$trunk($net) - 0.22}] [expr {$yg - 0.4}] [expr {$x1 - 4.03}] [expr {$yg + 0.4}]
        pad via3 $trunk($net) $yg
        set lowest [expr {min($lowest, $yg)}]
    }
}
set ybottom [expr {$ytop - $last * $pitch_y}]

# right plate line up the middle, out between the top dummies
set ytopvia [expr {$ytop + 4.6}]
rect m4 [expr {$xc - 0.5}] [expr {$ybottom + $pitch_y - 1}] [expr {$xc + 0.5}] [expr {$ytopvia + 0.3}]
pad via3 $xc $ytopvia
riser rp1 $xc $ytopvia
foreach net {csb crb} {
    rect m3 [expr {$trunk($net) - 0.22}] [expr {$lowest - 0.22}] [expr {$trunk($net) + 0.22}] [expr {$ytop}]
    riser $net $trunk($net) $lowest
}

# dummy ring on metal5, tied to vss through the top right dummy's bottom plate
set xleft [expr {$x0 - 5.3}]
set xright [expr {$x0 + 3 * $pitch_x + 5.3}]
rect m5 [expr {$xleft - 0.8}] [expr {$ybottom - 0.8}] [expr {$xright + 0.8}] [expr {$ybottom + 0.8}]
rect m5 [expr {$xleft - 0.8}] [expr {$ytop - 0.8}] [expr {$xright + 0.8}] [expr {$ytop + 0.8}]
rect m5 [expr {$xleft - 0.8}] [expr {$ybottom - 0.8}] [expr {$xleft + 0.8}] [expr {$ytop + 0.8}]
rect m5 [expr {$xright - 0.8}] [expr {$ybottom - 0.8}] [expr {$xright + 0.8}] [expr {$ytop + 0.8}]
foreach via $vias {
    lassign $via xv yv
    if {$xv != $xleft && $xv != $xright && abs($yv - $ytop) > 0.1 && abs($yv - $ybottom) > 0.1} {
        error "dummy via off the ring at $xv $yv"
    }
}
set xvss [expr {$x0 + 3 * $pitch_x}]
riser vss $xvss [expr {$ytop + 3.0}]
set cursor [expr {$xright + 6.0}]

# right-plate switches
tgate tg_s vg rp1 phi1 phi1b
tgate tg_s rp1 sum1 phi2 phi2b

# tracks, one per net, each as long as its risers' span
# the summing node goes lowest, so that its risers cross no other track, and it
# and the Cf1 gate get wide clearances, which keep their wiring load low
set quiet {sum1 cf1_g}
set nets [concat $quiet [lsearch -all -inline -not -regexp [concat $ports $inner] "^([join $quiet |])$"]]
set y $track_base
foreach net $nets {
    set track($net) $y
    set y [expr {$y + ([lsearch $quiet $net] >= 0 ? 4.0 : 1.4)}]
}
foreach item $risers {
    lassign $item net x y
    if {![info exists track($net)]} { error "no track for $net" }
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$track($net) + 0.22}]
    pad via3 $x $track($net)
    if {![info exists left($net)]} {
        set left($net) $x
        set right($net) $x
    }
    set left($net) [expr {min($left($net), $x)}]
    set right($net) [expr {max($right($net), $x)}]
}
foreach net $nets {
    if {![info exists left($net)]} { error "nothing on $net" }
    rect m4 [expr {$left($net) - 2.5}] [expr {$track($net) - 0.3}] [expr {$right($net) + 0.5}] [expr {$track($net) + 0.3}]
}

# port labels on the tracks' left ends
set index 1
foreach net $ports {
    set x [expr {$left($net) - 2.5}]
    box [grid $x]um [grid [expr {$track($net) - 0.3}]]um [grid [expr {$x + 1.5}]]um [grid [expr {$track($net) + 0.3}]]um
    label $net FreeSans 0.4 0 0 0 c metal4
    port make $index
    incr index
}

select top cell
writeall force
gds write $root/build/integrator1.gds
quit -noprompt
