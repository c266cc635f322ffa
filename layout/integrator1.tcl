# first integrator: OTA1, its switches and both capacitor arrays in one block of
# about 290 by 170 um, wired with straight metal from the kit's own devices
#
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator1.tcl
#
# floorplan, x to the right and y up:
#   OTA1 on the left, pair and tail low, sinks, cascodes and the top mirror above
#   a middle column with the right-plate and reset switches, cf1_g and vout1
#   the left-plate switches over mim_array1 on the right
#   the sum1 spine between its vss shields below all of them, mos_array1 at the bottom
# layers: m2 runs along device rows, m3 is vertical, m4 carries the spine and long joins,
# m5 gathers the MIM top plates

set ports {vdd vss vin vmid vrefp vrefn vg vcap vout1 cf1_g sum1 cin2_g cin2_ch
    phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb
    vbp vbpc vbn vbnc}

# start from nothing, because load would read an earlier run's cells
set root [pwd]
file delete -force build/layout
file mkdir build/layout
cd build/layout
snap internal

# geometry, all in um
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layers x y {wx 0.44} {wy {}}} {
    if {$wy eq ""} { set wy $wx }
    foreach layer $layers {
        rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
    }
}

proc hline {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# via1 with metal 0.03 um past its cut's enclosure on every side. Magic's own rule
# wants that only in one direction, but when it reads the GDS back under a fill block,
# it asks for it on every side that meets the block.
proc via1 {x y {wx 0.44} {wy {}}} {
    if {$wy eq ""} { set wy $wx }
    pad via1 $x $y $wx $wy
    pad {m1 m2} $x $y [expr {$wx + 0.06}] [expr {$wy + 0.06}]
}

# vias between two metal levels, 1 to 5
proc stack {x y from to} {
    set cuts {via1 via2 via3 via4}
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 4} {
            pad via4 $x $y 1.6
        } elseif {$level == 1} {
            via1 $x $y
        } else {
            pad [lindex $cuts [expr {$level - 1}]] $x $y
        }
        if {$level > $from} { pad [lindex $metals [expr {$level - 1}]] $x $y 0.56 }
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

proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# a cell's guard ring centre lines and diffusion, read once
proc outline {cell diffusion} {
    global outlines
    if {![info exists outlines($cell)]} {
        pushstack $cell
        select top cell
        set whole [box values]
        select clear
        box values {*}$whole
        select area $diffusion
        set found [select bbox]
        set fixed [property FIXED_BBOX]
        if {$fixed eq ""} { set fixed $whole }
        select clear
        popstack
        set outlines($cell) [list [lmap v $fixed {expr {$v / 200.0}}] [lmap v $found {expr {$v / 200.0}}]]
    }
    return $outlines($cell)
}

# a kit transistor with its cell origin at (x, y); strips are its source and drain
# contacts from left to right, fingers its gates
proc mos {name kind w l nf x y {options {}}} {
    global dev
    set cell [devcell $kind [dict merge [list w $w l $l nf $nf] $options]]
    place $cell $x $y
    lassign [outline $cell [string index $kind 0]diff] fixed diffusion
    set pitch [expr {$l + 0.29}]
    set first [expr {$x + [lindex $diffusion 0] + 0.145}]
    set strips {}
    set fingers {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$first + $i * $pitch}]
        if {$i < $nf} { lappend fingers [expr {$first + ($i + 0.5) * $pitch}] }
    }
    set bottom [expr {$y + [lindex $diffusion 1]}]
    set top [expr {$y + [lindex $diffusion 3]}]
    set dev($name) [dict create strips $strips fingers $fingers length $l \
        bottom $bottom top $top middle [expr {($bottom + $top) / 2.0}] \
        above [expr {$top + 0.275}] below [expr {$bottom - 0.275}] \
        ring [list [expr {$x + [lindex $fixed 0]}] [expr {$y + [lindex $fixed 1]}] \
                   [expr {$x + [lindex $fixed 2]}] [expr {$y + [lindex $fixed 3]}]]]
}

proc strip {name i} { return [lindex [dict get $::dev($name) strips] $i] }
proc finger {name i} { return [lindex [dict get $::dev($name) fingers] $i] }
proc geom {name key} { return [dict get $::dev($name) $key] }

# contacts on some strips at height y, joined by a metal2 line that may run on to x1 and x2
proc tie {name indices y {x1 {}} {x2 {}} {width 0.4}} {
    set xs {}
    foreach i $indices {
        set x [strip $name $i]
        via1 $x $y 0.26 0.4
        lappend xs $x
    }
    set left [expr {min([tcl::mathfunc::min {*}$xs] - 0.13, $x1 eq "" ? 1e9 : $x1)}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.13, $x2 eq "" ? -1e9 : $x2)}]
    hline m2 $y $left $right $width
}

# gate contacts of consecutive fingers joined on metal1, above or below the fingers
proc gates {name first last side} {
    set l [geom $name length]
    set y [geom $name $side]
    set x1 [expr {[finger $name $first] - $l / 2.0 + 0.02}]
    set x2 [expr {[finger $name $last] + $l / 2.0 - 0.02}]
    if {$l < 0.3} {
        set x1 [expr {[finger $name $first] - 0.145}]
        set x2 [expr {[finger $name $last] + 0.145}]
    }
    hline m1 $y $x1 $x2 0.23
}

load integrator1 -quiet
box 0 0 0 0

# mos_array1: Cf1 40 and Cin2 4 units of 14/10 in a ring of dummies, 13 columns by 6 rows.
# The dummies carry the kit's guard ring, which the active units share as their tap; the
# active rows pair up gate contact to gate contact (rows 1 and 2, 3 and 4), with one more
# tap row between the pairs, so that no gate contact runs beside a tap. Cin2 sits at
# (2,5) (2,7) (3,5) (3,7), a cross-quad about the centre of the active 11 by 4. Every unit
# carries the same channel and gate lines, and Cin2's own lines never run beside each
# other, so its gate-to-channel wiring per unit equals Cf1's.
set unit [devcell nfet_01v8_lvt {w 7 l 10 nf 2 topc 1 botc 0}]
lassign [outline $unit ndiff] fixed
set unitx [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
set unity [expr {[lindex $fixed 3] - [lindex $fixed 1]}]
set arrayx 3.0
set arrayy 3.0
set columns 13
set rows 6
proc ux {c} { return [expr {$::arrayx + ($c + 0.5) * $::unitx}] }
proc uy {r} { return [expr {$::arrayy + ($r + 0.5) * $::unity}] }
proc kind {r c} {
    if {$r == 0 || $r == $::rows - 1 || $c == 0 || $c == $::columns - 1} { return D }
    if {($r == 2 || $r == 3) && ($c == 5 || $c == 7)} { return C }
    return F
}

for {set r 0} {$r < $rows} {incr r} {
    set side [expr {$r == 2 || $r == 4 ? "below" : "above"}]
    for {set c 0} {$c < $columns} {incr c} {
        set k [kind $r $c]
        set x [ux $c]
        set y [uy $r]

        # tap contacts of the dummies along the lower and upper edges only, because the
        # kit's contacts clash at the corners where two sides meet or two units stack
        set options [expr {$side eq "above" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        if {$k ne "D"} {
            lappend options guard 0
        } elseif {$r == 0} {
            lappend options viagb 100
        } elseif {$r == $rows - 1} {
            lappend options viagt 100
        }
        set name u$r.$c
        mos $name nfet_01v8_lvt 7 10 2 $x $y $options
        dict set dev($name) pad [geom $name $side]

        # channel and gate lines, the same in every unit
        set yd [geom $name middle]
        set yp [geom $name pad]
        tie $name {0 1 2} $yd
        gates $name 0 1 $side

        # Cf1's lines run on to the next Cf1 unit
        if {$k eq "F" && $c + 1 < $columns && [kind $r [expr {$c + 1}]] eq "F"} {
            hline m2 $yd [expr {[strip $name 2] + 0.1}] [expr {[ux [expr {$c + 1}]] - 10.19}]
            hline m1 $yp [expr {$x + 10.1}] [expr {[ux [expr {$c + 1}]] - 10.1}] 0.23
        }

        # dummies: gates to the middle strip, and that to the outer ring
        if {$k eq "D"} {
            if {$side eq "above"} {
                rect m1 [expr {$x - 0.3}] [expr {[geom $name top] - 0.05}] [expr {$x + 0.3}] [expr {$yp + 0.115}]
            } else {
                rect m1 [expr {$x - 0.3}] [expr {$yp - 0.115}] [expr {$x + 0.3}] [expr {[geom $name bottom] + 0.05}]
            }
            if {$r == 0} {
                rect m1 [expr {$x - 0.115}] [expr {$y - 4.2}] [expr {$x + 0.115}] [expr {[geom $name bottom] + 0.05}]
            }
            if {$r == $rows - 1} {
                rect m1 [expr {$x - 0.3}] $yp [expr {$x + 0.3}] [expr {$y + 4.2}]
            }
            if {$c == 0} {
                rect m1 [expr {$x - 10.95}] [expr {$yd - 0.2}] [expr {[strip $name 0] + 0.1}] [expr {$yd + 0.2}]
            }
            if {$c == $columns - 1} {
                rect m1 [expr {[strip $name 2] - 0.1}] [expr {$yd - 0.2}] [expr {$x + 10.95}] [expr {$yd + 0.2}]
            }
        }
    }
}
set arraytop [expr {$arrayy + $rows * $unity}]
set arrayright [expr {$arrayx + $columns * $unitx}]

# the tap row between the two pairs of active rows, joined to the dummies' rings
set y [expr {$arrayy + 3 * $unity}]
rect psubdiffcont [expr {[ux 0] + 10.775}] [expr {$y - 0.085}] [expr {[ux [expr {$columns - 1}]] - 10.775}] [expr {$y + 0.085}]

# the outer ring on metal1, which joins the dummies' tap contacts
proc frame {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
    }
}
frame $arrayx $arrayy $arrayright $arraytop

# vertical joins on metal3: channels at x - 3, gates at x + 3
proc channel {c r1 r2 {y1 {}} {y2 {}}} {
    set x [expr {[ux $c] - 3.0}]
    set ys {}
    for {set r $r1} {$r <= $r2} {incr r} {
        set y [geom u$r.$c middle]
        pad via2 $x $y
        lappend ys $y
    }
    vline m3 $x [expr {$y1 eq "" ? [lindex $ys 0] - 0.22 : $y1}] [expr {$y2 eq "" ? [lindex $ys end] + 0.22 : $y2}]
    return $x
}
proc gate {c r1 r2 {y1 {}} {y2 {}}} {
    set x [expr {[ux $c] + 3.0}]
    set ys {}
    for {set r $r1} {$r <= $r2} {incr r} {
        set y [geom u$r.$c pad]
        via1 $x $y 0.4 0.26
        pad via2 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    vline m3 $x [expr {$y1 eq "" ? [lindex $ys 0] - 0.22 : $y1}] [expr {$y2 eq "" ? [lindex $ys end] + 0.22 : $y2}]
    return $x
}

# the spine: sum1 on metal4 between two vss lines
set spine [expr {$arraytop + 4.4}]
set shieldgap 2.1

# Cf1: rows 1 and 4 run the whole width, columns 2, 6 and 10 join the channels,
# 3, 6 and 9 the gates; column 6 takes both up, the channel to the spine
set sum1x(2) [channel 2 1 4 {} $spine]
set sum1x(6) [channel 6 1 4 {} $spine]
channel 10 1 4
gate 3 1 4
gate 9 1 4
set cf1x [gate 6 1 4]

# Cin2: columns 5 and 7 joined on metal4 where no line of the other net runs, both nets
# down to the array's lower edge
set cin2ch [channel 5 2 3 [expr {$arrayy - 2.0}]]
set x7 [channel 7 2 3 [expr {[geom u1.7 middle] - 0.22}]]
set y [geom u1.7 middle]
hline m4 $y $cin2ch $x7 0.4
pad via3 $cin2ch $y
pad via3 $x7 $y
set cin2g [gate 7 2 3 [expr {$arrayy - 2.0}]]
set x5 [gate 5 2 3]
set y [geom u3.5 pad]
hline m4 $y $x5 $cin2g 0.4
pad via3 $x5 $y
pad via3 $cin2g $y

# OTA1 input pair: two rows of 44 fingers of 19.5/1.5 in one diffusion each, ABBA over
# BAAB in segments of ten, two gate-shorted dummies at each end of each row. The gate
# contacts of both rows face the channel between them, where vg and sum1 run.
set pairx 54.0
set options {topc 1 botc 0 viagb 100}
lassign [outline [devcell pfet_01v8_lvt [dict merge {w 19.5 l 1.5 nf 44} $options]] pdiff] fixed
mos pb pfet_01v8_lvt 19.5 1.5 44 $pairx [expr {$spine + $shieldgap + 2.75 - [lindex $fixed 1]}] $options
set vgline [expr {[geom pb above] + 1.05}]
set sumline [expr {$vgline + 1.1}]
set options {topc 0 botc 1 viagt 100}
lassign [outline [devcell pfet_01v8_lvt [dict merge {w 19.5 l 1.5 nf 44} $options]] pdiff] - diffusion
mos pt pfet_01v8_lvt 19.5 1.5 44 $pairx [expr {$sumline + 1.05 + 0.275 - [lindex $diffusion 1]}] $options

# in the channel, metal1 stubs carry each segment's gates past the nearer line. The pair's
# gate lines leave to the right, where the area up to cf1_g (about 45 by 40 um) is kept
# for the input chopper.
set faoffset 6.0
set fboffset -6.0
set csx 11.5
set fax 97.0
set fbx 98.5
foreach {row pattern side stubshift} {pb {B A A B} above -2.5 pt {A B B A} below 2.5} {
    set m [geom $row middle]
    set cs {0 1 43 44}
    set fa {}
    set fb {}
    foreach k $pattern s {0 1 2 3} {
        set f1 [expr {2 + 10 * $s}]
        set f2 [expr {$f1 + 9}]
        for {set i $f1} {$i <= $f2 + 1} {incr i} {
            if {$i % 2 == 0} {
                lappend cs $i
            } elseif {$k eq "A"} {
                lappend fa $i
            } else {
                lappend fb $i
            }
        }
        gates $row $f1 $f2 $side
        set x [expr {([finger $row $f1] + [finger $row $f2]) / 2.0 + $stubshift}]
        set y [expr {$k eq "A" ? $vgline : $sumline}]
        vline m1 $x [geom $row $side] $y 0.3
        via1 $x $y 0.3 0.4
    }
    tie $row [lsort -integer -unique $cs] $m [expr {$csx - 0.3}] {} 0.6
    tie $row $fa [expr {$m + $faoffset}] {} [expr {$fax + 0.3}] 0.6
    tie $row $fb [expr {$m + $fboffset}] {} [expr {$fbx + 0.3}] 0.6
    foreach {x y} [list $csx $m $fax [expr {$m + $faoffset}] $fbx [expr {$m + $fboffset}]] {
        pad via2 $x $y
    }

    # dummies: gates to strips 1 and 43
    foreach {f1 f2 s} {0 1 1 42 43 43} {
        gates $row $f1 $f2 $side
        set x [strip $row $s]
        if {$side eq "above"} {
            rect m1 [expr {$x - 0.115}] [expr {[geom $row top] - 0.05}] [expr {$x + 0.115}] [geom $row above]
        } else {
            rect m1 [expr {$x - 0.115}] [geom $row below] [expr {$x + 0.115}] [expr {[geom $row bottom] + 0.05}]
        }
    }
}

# supplies and bias come down the left edge on metal3
set vssx 1.5
set vddx 3.5
set vbnx 6.0
set vbpx 8.0

# tail above the pair: odd strips to cs, even to vdd
# its guard ring's lower side lies on the pair's upper side, so the wells merge
set ringtop [lindex [geom pt ring] 3]
set options {topc 0 botc 1 viagt 100}
lassign [outline [devcell pfet_01v8_lvt [dict merge {w 4 l 2 nf 19} $options]] pdiff] fixed
mos tail pfet_01v8_lvt 4 2 19 $pairx [expr {$ringtop - [lindex $fixed 1]}] $options
set m [geom tail middle]
set odd {}
set even {}
for {set i 0} {$i <= 19} {incr i} { lappend [expr {$i % 2 ? "odd" : "even"}] $i }
tie tail $odd [expr {$m - 1.0}] [expr {$csx - 0.3}]
tie tail $even [expr {$m + 1.0}] [expr {$vddx - 0.3}]
pad via2 $csx [expr {$m - 1.0}]
pad via2 $vddx [expr {$m + 1.0}]
gates tail 0 18 below
foreach f {0 9 18} { via1 [finger tail $f] [geom tail below] 0.4 0.26 }
hline m2 [geom tail below] [expr {$vbpx - 0.3}] [finger tail 18] 0.3
pad via2 $vbpx [geom tail below]
vline m3 $csx [expr {[geom pb middle] - 0.3}] [expr {$m - 0.7}]

# sinks: six rows of 35 fingers of 2/2 with shared taps, A1 B1 B2 A2 A3 B3 from the
# bottom, so that both stacks share their centroid in x and lie 1/3 row apart in y
set sinkbase [expr {[lindex [geom tail ring] 3] + 1.2 + 1.63}]
set sinkrows {A1 {vss sa1} B1 {vss sb1} B2 {sb1 sb2} A2 {sa1 sa2} A3 {sa2 fa} B3 {sb2 fb}}
set k 0
foreach {row nets} $sinkrows {
    set options {topc 1 botc 0}
    if {$k == 0} { lappend options viagb 100 }
    if {$k == 5} { lappend options viagt 100 }
    mos $row nfet_01v8 2 2 35 $pairx [expr {$sinkbase + 3.26 * $k}] $options
    set m [geom $row middle]
    set odd {}
    set even {}
    for {set i 0} {$i <= 35} {incr i} { lappend [expr {$i % 2 ? "odd" : "even"}] $i }
    set low($row) [expr {$m - 0.5}]
    set high($row) [expr {$m + 0.5}]
    set x1 {}
    set x2 {}
    if {[lindex $nets 0] eq "vss"} { set x1 [expr {$vssx - 0.3}] }
    if {[lindex $nets 1] eq "fa"} { set x2 [expr {$fax + 0.3}] }
    if {[lindex $nets 1] eq "fb"} { set x2 [expr {$fbx + 0.3}] }
    tie $row $even $low($row) $x1
    tie $row $odd $high($row) {} $x2
    gates $row 0 34 above
    foreach f {0 7 14 21 28 34} { via1 [finger $row $f] [geom $row above] 0.4 0.26 }
    hline m2 [geom $row above] [expr {$vbnx - 0.3}] [finger $row 34] 0.3
    pad via2 $vbnx [geom $row above]
    incr k
}
lassign [geom A1 ring] sx1 sy1 sx2
lassign [geom B3 ring] - - - sy2
frame $sx1 $sy1 $sx2 $sy2
foreach row {A1 B1} {
    pad via2 $vssx $low($row)
    via1 $sx1 $low($row)
}
pad via2 $fax $high(A3)
pad via2 $fbx $high(B3)

# stack joins, in pairs about the centre, each over a finger's middle
foreach {net from to fingers} [list sa1 high(A1) low(A2) 4 sb1 high(B1) low(B2) 5 \
                                    sa2 high(A2) low(A3) 7 sb2 high(B2) low(B3) 8] {
    foreach side {-1 1} {
        set x [expr {$pairx + $side * $fingers * 2.29}]
        set y1 [set $from]
        set y2 [set $to]
        pad via2 $x $y1
        pad via2 $x $y2
        vline m3 $x [expr {$y1 - 0.22}] [expr {$y2 + 0.22}]
    }
}

# both stacks' finger centroids, which must agree within a finger pitch
proc centroid {names} {
    set n 0
    set sx 0.0
    set sy 0.0
    foreach name $names {
        foreach x [dict get $::dev($name) fingers] {
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + [geom $name middle]}]
            incr n
        }
    }
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}
set stacka [centroid {A1 A2 A3}]
set stackb [centroid {B1 B2 B3}]
puts "sink stack centroids: $stacka and $stackb"
foreach a $stacka b $stackb {
    if {abs($a - $b) > 2.29} { error "sink stack centroids $stacka and $stackb lie apart" }
}

# folding cascodes beside the sinks' upper end, sources on fa and fb. The room between
# the fa and fb lines and the cascodes (about 10 by 30 um) is kept for the chopper that
# will sit between the pair-and-sink junctions and the cascodes' sources.
set cascodex [expr {$fbx + 14.0}]
set cascodey [expr {$sinkbase + 3.26 * 5 + 1.63 + 6.5}]
mos cna nfet_01v8 10 1 2 $cascodex $cascodey {viagb 100}
mos cnb nfet_01v8 10 1 2 [expr {$cascodex + 3.72}] $cascodey {viagb 100}
set m [geom cna middle]
tie cna {0 2} [expr {$m - 3.0}] [expr {$fax - 0.3}]
tie cnb {0 2} [expr {$m - 1.5}] [expr {$fbx - 0.3}]
pad via2 $fax [expr {$m - 3.0}]
pad via2 $fbx [expr {$m - 1.5}]
vline m3 $fax [expr {[geom pb middle] + $faoffset - 0.3}] [expr {$m - 2.7}]
vline m3 $fbx [expr {[geom pb middle] + $fboffset - 0.3}] [expr {$m - 1.2}]
set mirx [strip cna 1]
set voutx [expr {$cascodex + 9.0}]
set vbncx [expr {$cascodex + 7.5}]
tie cna {1} [expr {$m + 2.0}]
tie cnb {1} [expr {$m + 3.5}] {} [expr {$voutx + 0.3}]
pad via2 $mirx [expr {$m + 2.0}]
pad via2 $voutx [expr {$m + 3.5}]
gates cna 0 1 below
gates cnb 0 1 below
hline m1 [geom cna below] [finger cna 1] [finger cnb 0] 0.23
via1 [finger cnb 1] [geom cnb below] 0.4 0.26
hline m2 [geom cnb below] [finger cnb 1] [expr {$vbncx + 0.3}] 0.3
pad via2 $vbncx [geom cnb below]

# casn taps to the sinks' frame
lassign [geom cna ring] x1 y1
lassign [geom cnb ring] - - x2
hline m1 $y1 [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] 0.29
set y [lindex [geom cna ring] 1]
via1 [finger cna 0] $y
via1 $sx2 $y
hline m2 $y $sx2 [finger cna 0]

# top mirror and its cascodes: mirror ABBA on the left, cascodes on the right, the
# gap between them kept for the pa and pb chopper
set topy [expr {[lindex [geom cna ring] 3] + 1.5 + 5.83}]
set x [expr {$sx1 + 0.7 + 4.005}]
foreach name {ta1 tb1 tb2 ta2} {
    mos $name pfet_01v8 10 2 3 $x $topy {viagt 100}
    set x [expr {$x + 8.01}]
}
set caspx [expr {$x - 4.005 + 16.0 + 7.02}]
mos cpa pfet_01v8_lvt 10 1 10 $caspx $topy {viagt 100}
mos cpb pfet_01v8_lvt 10 1 10 [expr {$caspx + 14.04}] $topy {viagt 100}
foreach {first last} {ta1 ta2 cpa cpb} {
    set y [lindex [geom $first ring] 3]
    hline m1 $y [expr {[lindex [geom $first ring] 0] - 0.145}] [expr {[lindex [geom $last ring] 2] + 0.145}] 0.29
}
set m [geom ta1 middle]
foreach name {ta1 tb1 tb2 ta2} {
    tie $name {0 2} [expr {$m + 3.0}] [expr {$vddx - 0.3}]
    set net [expr {[string index $name 1] eq "a" ? "pa" : "pb"}]
    tie $name {1 3} [expr {$m + ($net eq "pa" ? -1.0 : -3.0)}]
}
tie cpa {0 2 4 6 8 10} [expr {$m - 1.0}] [strip ta1 1]
tie cpb {0 2 4 6 8 10} [expr {$m - 3.0}] [strip tb1 3]
tie cpa {1 3 5 7 9} [expr {$m + 1.0}]
tie cpb {1 3 5 7 9} [expr {$m + 1.0}] {} [expr {$voutx + 0.3}]
pad via2 $vddx [expr {$m + 3.0}]
pad via2 $voutx [expr {$m + 1.0}]

# mirror gates on one metal1 line, cascode gates on another
gates ta1 0 2 above
gates ta2 0 2 above
hline m1 [geom ta1 above] [finger ta1 0] [finger ta2 2] 0.23
gates cpa 0 9 above
gates cpb 0 9 above
hline m1 [geom cpa above] [finger cpa 0] [finger cpb 9] 0.23

# mir: mirror gates, cpa's drains and cna's drain, joined on metal4 above the row
set mirline [expr {[lindex [geom ta1 ring] 3] + 2.0}]
foreach x [list [finger tb1 1] [finger tb2 1]] {
    via1 $x [geom ta1 above] 0.4 0.26
    pad via2 $x [geom ta1 above]
    vline m3 $x [geom ta1 above] $mirline
    pad via3 $x $mirline
}
set x [strip cpa 5]
pad via2 $x [expr {$m + 1.0}]
vline m3 $x [expr {$m + 1.0}] $mirline
pad via3 $x $mirline
vline m3 $mirx [expr {[geom cna middle] + 2.0}] $mirline
pad via3 $mirx $mirline
hline m4 $mirline [finger tb1 1] $mirx 0.6

# cascode gates up to vbpc
set vbpcx [finger cpb 4]
via1 $vbpcx [geom cpb above] 0.4 0.26
pad via2 $vbpcx [geom cpb above]

# OTA1 supplies: rings and the left-edge lines
set vddline [expr {$mirline + 3.0}]
foreach {name side} {pb 1 tail 3} {
    set y [lindex [geom $name ring] $side]
    set x [expr {[lindex [geom $name ring] 0] + 1.0}]
    via1 $x $y
    hline m2 $y [expr {$vddx - 0.3}] $x
    pad via2 $vddx $y
}
foreach name {ta1 cpb} {
    set y [lindex [geom $name ring] 3]
    set x [expr {[lindex [geom $name ring] 0] + 1.0}]
    via1 $x $y
    pad via2 $x $y
    vline m3 $x $y $vddline
    pad via3 $x $vddline
}
hline m4 $vddline $vddx [expr {[lindex [geom cpb ring] 0] + 1.0}] 0.8
pad via3 $vddx $vddline
vline m3 $vddx [lindex [geom pb ring] 1] $vddline 0.6
vline m3 $vssx 0 [expr {$low(B1) + 0.3}] 0.6

# transmission gate: nfet_01v8_lvt and pfet_01v8 at L=0.15, each with its half-size dummy
# on b; a leaves on the left on metal2 and b on the right (flip swaps the sides); the
# enable lines run on metal2 above the devices, the taps on metal2 below
array set widths {tg_s {0.84 1.68} tg_m {4 8} tg_l {10 20}}
proc tgate {name size x y a b en enb {flip 0}} {
    global widths tg
    lassign $widths($size) wn wp
    set order {MN MND MPD MP}
    set kinds {nfet_01v8_lvt nfet_01v8_lvt pfet_01v8 pfet_01v8}
    set ws [list $wn [expr {$wn / 2.0}] [expr {$wp / 2.0}] $wp]
    set gatesof [list $en $enb $en $enb]
    set steps {0 1.58 3.2 1.58}
    if {$flip} {
        set order [lreverse $order]
        set kinds [lreverse $kinds]
        set ws [lreverse $ws]
        set gatesof [lreverse $gatesof]
    }
    set cx $x
    set top -1e9
    set low 1e9
    foreach device $order kind $kinds w $ws step $steps {
        set cx [expr {$cx + $step}]
        set options {topc 1 botc 0}
        if {$device in {MN MP}} { lappend options viagb 100 }
        lassign [outline [devcell $kind [dict merge [list w $w l 0.15 nf 1] $options]] [string index $kind 0]diff] fixed diffusion
        set dy [expr {([lindex $diffusion 1] + [lindex $diffusion 3]) / 2.0}]
        mos $name.$device $kind $w 0.15 1 $cx [expr {$y - $dy}] $options
        set top [expr {max($top, [geom $name.$device above])}]
        set low [expr {min($low, [lindex [geom $name.$device ring] 1])}]
    }
    set yen [expr {$top + 0.9}]
    set yenb [expr {$yen + 0.7}]
    # strip vias as far apart as the narrowest device lets them be
    set reach [expr {min(0.32, $wn / 2.0 - 0.17)}]
    set ya [expr {$y + $reach}]
    set yb [expr {$y - $reach}]
    set yvss [expr {$low - 0.8}]
    set yvdd [expr {$yvss - 0.8}]

    # a and b: the outer strip of MN and MP is a, unless flipped
    set astrip [expr {$flip ? 1 : 0}]
    set bstrip [expr {1 - $astrip}]
    set xs {}
    foreach device $order {
        set d $name.$device
        if {$device in {MN MP}} {
            via1 [strip $d $astrip] $ya 0.26 0.32
            via1 [strip $d $bstrip] $yb 0.26 0.32
        } else {
            via1 [strip $d 0] $yb 0.26 0.32
            via1 [strip $d 1] $yb 0.26 0.32
            hline m1 $yb [strip $d 0] [strip $d 1] 0.38
            hline m2 $yb [strip $d 0] [strip $d 1] 0.38
        }
        lappend xs [strip $d 0] [strip $d 1]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    set outer [expr {$flip ? [strip $name.MN 1] : [strip $name.MN 0]}]
    set inner [expr {$flip ? [strip $name.MP 1] : [strip $name.MP 0]}]
    if {$flip} {
        hline m2 $ya $inner $right 0.26
        hline m2 $yb $left [strip $name.MN 0] 0.26
    } else {
        hline m2 $ya $left $inner 0.26
        hline m2 $yb [strip $name.MN 1] $right 0.26
    }

    # gates up to the enable lines on metal1
    set gx {}
    foreach device $order g $gatesof {
        set d $name.$device
        set xg [finger $d 0]
        set yg [expr {$g eq $en ? $yen : $yenb}]
        vline m1 $xg [geom $d above] [expr {$yg + 0.13}] 0.23
        via1 $xg $yg 0.26 0.4
        lappend gx $xg
    }
    hline m2 $yen [expr {[tcl::mathfunc::min {*}$gx] - 0.13}] [expr {[tcl::mathfunc::max {*}$gx] + 0.13}] 0.3
    hline m2 $yenb [expr {[tcl::mathfunc::min {*}$gx] - 0.13}] [expr {[tcl::mathfunc::max {*}$gx] + 0.13}] 0.3

    # taps: nfet rings to vss, pfet rings to vdd
    foreach device {MN MP} {
        set d $name.$device
        set xt [lindex [geom $d ring] 0]
        set xt [expr {$xt + 0.79}]
        set yt [lindex [geom $d ring] 1]
        set ys [expr {$device eq "MN" ? $yvss : $yvdd}]
        vline m1 $xt $yt [expr {$ys - 0.13}] 0.26
        via1 $xt $ys 0.26 0.4
    }
    set tg($name) [dict create left $left right $right a $ya b $yb en $yen enb $yenb vss $yvss vdd $yvdd \
        gates $gx ring [expr {$low - 0.1}]]
}
proc tg {name key} { return [dict get $::tg($name) $key] }

# right-plate and sum1 reset switches in one row above the spine, right of cf1_g:
# sum1 between the first two, rp1 between the last two, vg at both ends
set rowy [expr {$spine + $shieldgap + 6.5}]
set x [expr {$cf1x + 4.0}]
tgate srst_sum tg_s $x $rowy vg sum1 rst rstb
tgate srp_sum tg_s [expr {[lindex [geom srst_sum.MP ring] 2] + 0.79}] $rowy rp1 sum1 phi2 phi2b 1
tgate srp_vg tg_s [expr {[lindex [geom srp_sum.MN ring] 2] + 2.8}] $rowy vg rp1 phi1 phi1b 1
hline m1 [lindex [geom srp_sum.MP ring] 1] [lindex [geom srst_sum.MP ring] 0] [lindex [geom srp_sum.MP ring] 2] 0.29
hline m2 [tg srst_sum b] [tg srst_sum right] [tg srp_sum left] 0.26
set rp1x [expr {([tg srp_sum right] + [tg srp_vg left]) / 2.0}]
hline m2 [tg srp_sum a] [tg srp_sum right] [expr {$rp1x + 0.13}] 0.26
hline m2 [tg srp_vg b] [expr {$rp1x - 0.13}] [tg srp_vg left] 0.26
vline m2 $rp1x [tg srp_vg b] [tg srp_sum a] 0.26

# mim_array1: Cs 8 and Cr1 10 units of 7.2 um in a ring of dummies, 8 columns by 6 rows.
# The inner 6 by 4 reads, from the top, D D S S R D / R S R R S R / R S R R S R / D R S S D D,
# which is symmetric under a half turn, so Cs and Cr1 share their centroid. Top plates
# gather on metal5 rows (rp1), bottom plates on metal2 lines in the column gaps.
set mimx 11.0
set mimy 8.8
set mimleft 198.3
set mimbottom [expr {$spine + 5.0}]
set mim [devcell cap_mim_m3_1 {w 7.2 l 7.2}]
proc mx {c} { return [expr {$::mimleft + 4.53 + $c * $::mimx}] }
proc my {r} { return [expr {$::mimbottom + 3.8 + $r * $::mimy}] }
set inner {{D R S S D D} {R S R R S R} {R S R R S R} {D D S S R D}}
proc mimkind {r c} {
    if {$r == 0 || $r == 5 || $c == 0 || $c == 7} { return D }
    return [lindex $::inner [expr {$r - 1}] [expr {$c - 1}]]
}
set rp1west [expr {$mimleft - 3.0}]
set csbtop [expr {[my 5] + 3.8 + 1.9}]
set crbtop [expr {$csbtop + 1.5}]
set gaplines {}
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set x [mx $c]
        set y [my $r]
        place $mim $x $y
        set k [mimkind $r $c]
        switch -- $k {
            D {
                # plates joined, and joined to the neighbouring dummies on metal3
                rect m4 [expr {$x + 2.5}] [expr {$y - 0.5}] [expr {$x + 4.3}] [expr {$y + 0.5}]
                if {$c < 7 && [mimkind $r [expr {$c + 1}]] eq "D"} {
                    rect m3 [expr {$x + 4.4}] [expr {$y - 3.0}] [expr {[mx [expr {$c + 1}]] - 4.4}] [expr {$y + 3.0}]
                }
                if {$r < 5 && [mimkind [expr {$r + 1}] $c] eq "D"} {
                    rect m3 [expr {$x - 3.5}] [expr {$y + 3.7}] [expr {$x + 3.5}] [expr {[my [expr {$r + 1}]] - 3.7}]
                }
            }
            S - R {
                pad via4 [expr {$x - 0.73}] $y 1.6
                pad via2 [expr {$x + 3.6}] $y
                set gap [expr {$x + $mimx / 2.0}]
                if {$k eq "S"} {
                    hline m2 $y [expr {$x + 3.6}] [expr {$gap - 0.45}] 0.4
                    lappend gaplines [list csb [expr {$gap - 0.45}]]
                } else {
                    via1 [expr {$x + 3.6}] $y
                    hline m1 $y [expr {$x + 3.6}] [expr {$gap + 0.45}] 0.4
                    via1 [expr {$gap + 0.45}] $y
                    lappend gaplines [list crb [expr {$gap + 0.45}]]
                }
            }
        }
    }
}

# rp1 rows and their collector on the west side
for {set r 1} {$r <= 4} {incr r} {
    hline m5 [my $r] [expr {$rp1west - 0.8}] [expr {[mx 6] + 3.0}] 1.6
}
set rp1y [expr {$spine + $shieldgap + 1.5}]
vline m5 $rp1west [expr {$rp1y - 0.8}] [expr {[my 4] + 0.8}] 1.6
pad via4 $rp1west $rp1y 1.6
hline m4 $rp1y $rp1x [expr {$rp1west + 0.8}] 0.6
pad via3 $rp1x $rp1y
vline m3 $rp1x $rp1y [tg srp_sum a]
pad via2 $rp1x [tg srp_sum a]

# bottom-plate lines up to their collectors: csb on metal3, crb on metal4
set csbx {}
set crbx {}
foreach item [lsort -unique $gaplines] {
    lassign $item net x
    if {$net eq "csb"} {
        vline m2 $x [expr {[my 1] - 0.3}] $csbtop 0.4
        pad via2 $x $csbtop
        lappend csbx $x
    } else {
        vline m2 $x [expr {[my 1] - 0.3}] $crbtop 0.4
        stack $x $crbtop 1 4
        lappend crbx $x
    }
}

# left-plate switches above the array, a up to the references, b down to the collectors
set lefty [expr {$crbtop + 2.0 + 1.6 + 10.6}]
set x [expr {$mimleft + 2.0}]
set lefts {scs_in vin csb phi1d phi1db scs_mid vmid csb phi2d phi2db scr_mid vmid crb phi1d phi1db
           scr_p vrefp crb selp selpb scr_n vrefn crb seln selnb}
foreach {name a b en enb} $lefts {
    tgate $name tg_l $x $lefty $a $b $en $enb
    set ax($name) [expr {[tg $name left] - 0.9}]
    set bx($name) [expr {[tg $name right] + 0.9}]
    hline m2 [tg $name a] $ax($name) [tg $name left] 0.26
    hline m2 [tg $name b] [tg $name right] $bx($name) 0.26
    pad via2 $ax($name) [tg $name a]
    pad via2 $bx($name) [tg $name b]
    if {$b eq "csb"} {
        vline m3 $bx($name) $csbtop [tg $name b]
        lappend csbx $bx($name)
    } else {
        vline m3 $bx($name) $crbtop [tg $name b]
        pad via3 $bx($name) $crbtop
        lappend crbx $bx($name)
    }
    set x [expr {$bx($name) + 3.0}]
}
hline m3 $csbtop [expr {[tcl::mathfunc::min {*}$csbx] - 0.22}] [expr {[tcl::mathfunc::max {*}$csbx] + 0.22}] 0.44
hline m4 $crbtop [expr {[tcl::mathfunc::min {*}$crbx] - 0.22}] [expr {[tcl::mathfunc::max {*}$crbx] + 0.22}] 0.44

# reset of Cf1's gate at the top of the middle column, b onto cf1_g
set outy [expr {[geom ta1 middle] - 1.0}]
tgate srst_out tg_m [expr {$voutx + 4.0}] $outy vcap cf1_g rst rstb
hline m2 [tg srst_out b] [tg srst_out right] $cf1x 0.26
pad via2 $cf1x [tg srst_out b]
set vcapx [expr {[tg srst_out left] - 0.9}]
hline m2 [tg srst_out a] $vcapx [tg srst_out left] 0.26
pad via2 $vcapx [tg srst_out a]

# the sum1 spine between its vss shields, fed by the pair's gate line and by columns
# 2 and 6 of mos_array1; column 7 takes the right-plate switches' sum1 down to the array
set sumx [expr {$fbx + 2.0}]
set vgx [expr {[tg srst_sum left] - 1.2}]
set spineleft [expr {$sum1x(2) - 1.0}]
set spineright [expr {$sum1x(6) + 1.0}]
hline m4 $spine $spineleft $spineright 0.6
foreach x [list $sum1x(2) $sum1x(6) $sumx] { pad via3 $x $spine }
foreach y [list [expr {$spine - $shieldgap}] [expr {$spine + $shieldgap}]] {
    hline m4 $y [expr {$vssx - 0.3}] [expr {$spineright + 3.0}] 0.6
    pad via3 $vssx $y
}
hline m2 $sumline [expr {[finger pb 2] - 0.5}] [expr {$sumx + 0.2}]
pad via2 $sumx $sumline
vline m3 $sumx $spine $sumline
hline m2 $vgline [expr {[finger pt 2] - 0.5}] [expr {$vgx + 0.2}]
pad via2 $vgx $vgline
channel 7 4 4 {} [tg srp_sum b]
pad via2 [expr {[ux 7] - 3.0}] [tg srp_sum b]

# vg at both ends of the row
hline m2 [tg srst_sum a] $vgx [tg srst_sum left] 0.26
pad via2 $vgx [tg srst_sum a]
set vgrx [expr {[tg srp_vg right] + 0.9}]
hline m2 [tg srp_vg a] [tg srp_vg right] $vgrx 0.26
pad via2 $vgrx [tg srp_vg a]

# row supplies: vss down to the upper shield, vdd up the right side
set rowleft [tg srst_sum left]
set rowright [tg srp_vg right]
set rowvddx [expr {$vgrx + 1.5}]
set rowvssx [expr {$spineright + 2.0}]
hline m2 [tg srst_sum vss] $rowvssx $rowright 0.4
hline m2 [tg srst_sum vdd] $rowleft $rowvddx 0.4
stack $rowvssx [tg srst_sum vss] 2 3
vline m3 $rowvssx [expr {$spine + $shieldgap}] [tg srst_sum vss]
pad via3 $rowvssx [expr {$spine + $shieldgap}]

# vss shield on metal2 between rp1 and the row's enable lines; without it rp1 saw
# phi2's line three times as much as phi2b's, which left charge on it every cycle
set shieldy [expr {[tg srp_sum en] - 0.85}]
hline m2 $shieldy [expr {$rowvssx - 0.2}] [expr {$rowright + 0.3}] 0.3
vline m3 $rowvssx [tg srst_sum vss] $shieldy
pad via2 $rowvssx $shieldy
pad via2 $rowvddx [tg srst_sum vdd]

# left-plate row supplies, out to the right edge
set edgevss [expr {$arrayright + 1.6}]
set edgevdd [expr {$edgevss + 1.8}]
set first [lindex $lefts 0]
set last [lindex $lefts end-4]
hline m2 [tg $first vss] [tg $first left] [expr {$edgevss + 0.3}] 0.4
hline m2 [tg $first vdd] [tg $first left] [expr {$edgevdd + 0.3}] 0.4
pad via2 $edgevss [tg $first vss]
pad via2 $edgevdd [tg $first vdd]

# Cf1 reset switch supplies, beside it
set outvssx [expr {[tg srst_out right] + 2.0}]
set outvddx [expr {$outvssx + 1.5}]
hline m2 [tg srst_out vss] [tg srst_out left] [expr {$outvssx + 0.2}] 0.4
hline m2 [tg srst_out vdd] [tg srst_out left] [expr {$outvddx + 0.2}] 0.4
pad via2 $outvssx [tg srst_out vss]
pad via2 $outvddx [tg srst_out vdd]

# array and MIM dummies to the vss lines at both edges
via1 $arrayx [expr {$arrayy + 1.0}]
hline m2 [expr {$arrayy + 1.0}] [expr {$vssx - 0.3}] $arrayx
pad via2 $vssx [expr {$arrayy + 1.0}]
via1 $arrayright [expr {$arrayy + 1.0}]
hline m2 [expr {$arrayy + 1.0}] $arrayright [expr {$edgevss + 0.3}]
pad via2 $edgevss [expr {$arrayy + 1.0}]
rect m3 [expr {[mx 7] + 4.4}] [expr {[my 0] - 2.0}] [expr {$edgevss + 0.3}] [expr {[my 0] + 2.0}]

# everything that enters from outside comes down from the upper edge on metal3; nets
# with more than one drop are joined on metal4 just below that edge
set edge [expr {$vddline + 7.0}]
array set joins {}
proc drop {net x y} {
    global edge joins
    vline m3 $x $y $edge
    lappend joins($net) $x
}

# enables: each switch's en and enb lines take their clocks in its middle
foreach {name en enb} [list srst_sum rst rstb srp_sum phi2 phi2b srp_vg phi1 phi1b srst_out rst rstb \
        scs_in phi1d phi1db scs_mid phi2d phi2db scr_mid phi1d phi1db scr_p selp selpb scr_n seln selnb] {
    set gx [lsort -real [tg $name gates]]
    set x1 [expr {([lindex $gx 1] + [lindex $gx 2]) / 2.0 - 0.45}]
    set x2 [expr {$x1 + 0.9}]
    pad via2 $x1 [tg $name en]
    pad via2 $x2 [tg $name enb]
    drop $en $x1 [tg $name en]
    drop $enb $x2 [tg $name enb]
}

# references and supplies
foreach {name} {scs_in scs_mid scr_mid scr_p scr_n} {
    drop [lindex $lefts [expr {[lsearch $lefts $name] + 1}]] $ax($name) [tg $name a]
}
drop vcap $vcapx [tg srst_out a]
drop vg $vgx [tg srst_sum a]
drop vg $vgrx [tg srp_vg a]
drop vout1 $voutx [expr {[geom cna middle] + 3.3}]
drop cf1_g $cf1x [geom u4.6 pad]
drop vbnc $vbncx [geom cnb below]
drop vbpc $vbpcx [geom cpb above]
drop vbn $vbnx $low(A1)
drop vbp $vbpx [geom tail below]
drop vdd $vddx [lindex [geom pb ring] 1]
drop vdd $rowvddx [tg srst_sum vdd]
drop vdd $outvddx [tg srst_out vdd]
drop vdd $edgevdd [tg scs_in vdd]
drop vss $vssx 0
drop vss $outvssx [tg srst_out vss]
drop vss $edgevss [expr {$arrayy + 1.0}]

set level 1
foreach net [lsort [array names joins]] {
    set xs [lsort -real $joins($net)]
    if {[llength $xs] < 2} { continue }
    set y [expr {$edge - 1.0 * $level}]
    incr level
    hline m4 $y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.6
    foreach x $xs { pad via3 $x $y }
}

# port labels, in the order of cells/integrator1.spice
foreach net $ports {
    if {[info exists joins($net)]} {
        set at($net) [list metal3 [lindex $joins($net) 0] [expr {$edge - 0.3}]]
    }
}
set at(sum1) [list metal4 [expr {$spineleft + 1.0}] $spine]
set at(cin2_g) [list metal3 $cin2g [expr {$arrayy - 1.7}]]
set at(cin2_ch) [list metal3 $cin2ch [expr {$arrayy - 1.7}]]
set index 1
foreach net $ports {
    if {![info exists at($net)]} { error "no place for port $net" }
    lassign $at($net) layer x y
    box [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.25}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.25}]]um
    label $net FreeSans 0.4 0 0 0 c $layer
    port make $index
    incr index
}

# fill block over sum1, rp1 and both arrays, so that a chip's fill adds nothing there
# that this extraction lacks. Magic reads the block back as obstruction on every metal
# plane and then shields the planes from each other with it, which drops a fifth of the
# wiring and half of sum1's, so the copy without the block (integrator1_bare.gds) is the
# one that make merged extracts. The kit's tech file locks the layer.
select top cell
gds write $root/build/integrator1_bare.gds
tech unlock fillblock
rect fillblock [expr {$vssx - 1.0}] [expr {$arrayy - 2.5}] [expr {$edgevss + 0.5}] [expr {$spine + $shieldgap + 0.5}]
lassign [geom pb ring] x1 y1
lassign [geom pt ring] - - x2 y2
rect fillblock [expr {$x1 - 1.0}] [expr {$spine - $shieldgap}] [expr {$sumx + 1.0}] [expr {$y2 + 1.0}]
rect fillblock [expr {$rowleft - 1.0}] [expr {$spine - $shieldgap}] [expr {$rp1west + 1.0}] [expr {[tg srst_sum enb] + 0.5}]
rect fillblock [expr {$rp1west - 1.0}] [expr {$spine - $shieldgap}] [expr {[mx 7] + 5.0}] [expr {[my 5] + 4.5}]

select top cell
writeall force
gds write $root/build/integrator1.gds
quit -noprompt
