# bpa_1g9_core layout, drawn from nothing with the kit's device generators into build/mag

set top bpa_1g9_core
file mkdir build/mag
cd build/mag
load $top -silent
snap internal

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc bx {x1 y1 x2 y2} { box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um }
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }

# vias centred on (x, y); via1h widens metal1 east-west, via1v north-south
proc via1h {x y {h 0.26}} {
    bx [expr {$x - 0.13}] [expr {$y - $h / 2.0}] [expr {$x + 0.13}] [expr {$y + $h / 2.0}]
    sky130::via1_draw
}
proc via1v {x y {h 0.26}} {
    set y1 [expr {$y - $h / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    rect m2 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
}
proc via2 {x y {h 0.28}} {
    bx [expr {$x - 0.14}] [expr {$y - $h / 2.0}] [expr {$x + 0.14}] [expr {$y + $h / 2.0}]
    sky130::via2_draw
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    bx [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}
proc m3v {x y1 y2} { rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] }
proc m4v {x y1 y2} { rect m4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] }
proc m4h {y x1 x2} { rect m4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}] }
proc m2h {y x1 x2} { rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}] }
proc m2v {x y1 y2} { rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}] }

# one generated device in a cell of its own, placed with its origin at (x, y)
proc device {cell gen params x y} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $cell
    load $::top -silent
    getcell $cell child 0 0 parent [q $x]um [q $y]um
}

# A multi-finger nfet of 4 um fingers at (x, y). Odd strips (inner) go to the upper
# metal2 bus, even strips (outer) to the lower one. At l = 0.15 the generator contacts
# the gates alternately at top and bottom, so both rows get a strap and a bus.
proc fingers {cell nf x y} {
    set w 4.0
    set hw [expr {$w / 2.0}]
    device $cell sky130_fd_pr__nfet_01v8 [list w $w l 0.15 nf $nf viagb 100] $x $y
    set pitch 0.48
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2} {
            via1h $sx [expr {$y + $hw / 2.0}] [expr {$hw - 1.0}]
        } else {
            via1h $sx [expr {$y - $hw / 2.0}] [expr {$hw - 1.0}]
        }
    }
    set first [expr {$x - ($nf / 2.0) * $pitch}]
    set last [expr {$x + ($nf / 2.0) * $pitch}]
    rect m2 [expr {$first + $pitch - 0.25}] [expr {$y + 0.3}] [expr {$last - $pitch + 0.25}] [expr {$y + $hw - 0.3}]
    rect m2 [expr {$first - 0.25}] [expr {$y - $hw + 0.3}] [expr {$last + 0.25}] [expr {$y - 0.3}]
    foreach side {1 -1} parity {1 0} {
        set g1 [expr {$x + ($parity - ($nf - 1) / 2.0) * $pitch}]
        set g2 [expr {$x + ($nf - 2 + $parity - ($nf - 1) / 2.0) * $pitch}]
        set yc [expr {$y + $side * ($hw + 0.325)}]
        rect m1 [expr {$g1 - 0.145}] [expr {$yc - 0.165}] [expr {$g2 + 0.145}] [expr {$yc + 0.165}]
        for {set g $g1} {$g <= $g2 + 0.001} {set g [expr {$g + 2 * $pitch}]} {
            via1h $g $yc
        }
        rect m2 [expr {$g1 - 0.2}] [expr {$yc - 0.18}] [expr {$g2 + 0.2}] [expr {$yc + 0.18}]
    }
}

# bus heights of a finger array at y
proc upper {y} { return [expr {$y + 1.0}] }
proc lower {y} { return [expr {$y - 1.0}] }
proc gtop {y} { return [expr {$y + 2.325}] }
proc gbot {y} { return [expr {$y - 2.325}] }

# m3 drop from one metal2 bus to another, with via2 at both ends
proc link {x ya yb} {
    via2 $x $ya
    via2 $x $yb
    m3v $x $ya $yb
}

# single-finger nfet source to its guard ring, by a jog that clears the bottom gate contact,
# and the unused bottom gate contact grown to metal1's minimum area
proc source_to_guard {x y sy gy} {
    rect m1 [expr {$x + 0.105}] [expr {$y - $sy}] [expr {$x + 0.63}] [expr {$y - $sy + 0.23}]
    rect m1 [expr {$x + 0.40}] [expr {$y - $gy}] [expr {$x + 0.63}] [expr {$y - $sy + 0.23}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 1.2}] [expr {$x + 0.145}] [expr {$y - 0.835}]
}

# rows of the stage
set y0 0.0
set y1 7.5
fingers bpa_m1 34 0.0 $y0
fingers bpa_m5 26 21.0 $y0
fingers bpa_m2 34 0.0 $y1
fingers bpa_m3 20 15.5 $y1
fingers bpa_m4 20 27.5 $y1

# n1 from M1 drains to M2 sources
foreach x {-6.0 -3.0 0.0 3.0 6.0} { link $x [upper $y0] [lower $y1] }

# s from M5 drains to M3 sources and M4 sources
foreach x {15.5 17.0 18.5} { link $x [upper $y0] [upper $y1] }
rect m2 26.7 [expr {$y0 + 0.3}] 27.25 [expr {$y0 + 1.7}]
foreach x {24.0 25.5 27.0} { link $x [upper $y0] [lower $y1] }

# gate joiners, top bus to bottom bus
link -7.2 [gtop $y0] [gbot $y0]
link -7.2 [gtop $y1] [gbot $y1]
link 21.0 [gtop $y0] [gbot $y0]
link 11.6 [gtop $y1] [gbot $y1]
rect m2 22.7 [expr {[gtop $y1] - 0.18}] 23.3 [expr {[gtop $y1] + 0.18}]
link 23.0 [gtop $y1] [gbot $y1]

# tank track on metal4 over row 1
set ytank [upper $y1]
m4h $ytank -5.0 32.0
foreach x {-4.5 -1.5 1.5 4.5 28.5 30.0 31.5} {
    via2 $x $ytank
    via3 $x $ytank
}
via3 11.6 $ytank

# vss rail on metal3 under row 0, with drops from M1 and M5 sources
set yvss -4.2
rect m3 -22.6 [expr {$yvss - 0.5}] 38.1 [expr {$yvss + 0.5}]
foreach x {-4.5 -1.5 1.5 4.5 7.5 16.2 19.7 22.3 25.9} {
    via2 $x [lower $y0]
    m3v $x [lower $y0] $yvss
}

# vdd rail on metal3 over row 1, with drops from M3 drains and the M4 gates
set yvdd 11.5
rect m3 -18.2 [expr {$yvdd - 0.5}] 34.0 [expr {$yvdd + 0.5}]
foreach x {12.9 14.2 19.8} {
    via2 $x [lower $y1]
    m3v $x [lower $y1] $yvdd
}
m3v 23.0 [gtop $y1] $yvdd

# guard rings of both rows and the vss spine on metal1
set xspine -10.55
rect m1 [expr {$xspine - 0.25}] -7.26 [expr {$xspine + 0.25}] 5.12
rect m1 $xspine [expr {$y0 - 2.9}] 27.8 [expr {$y0 - 2.67}]
rect m1 $xspine [expr {$y1 - 2.9}] 32.85 [expr {$y1 - 2.67}]
via1h $xspine $yvss
via2 $xspine $yvss

# gate feed: rfin from the M1 bottom gate bus to R1, vb2 from the M2 bottom gate bus
set xr1 -12.2
set yr1 -1.0
device bpa_r1 sky130_fd_pr__res_xhigh_po_0p35 {l 7 viagb 100} $xr1 $yr1
rect m2 $xr1 [expr {[gbot $y0] - 0.18}] -7.6 [expr {[gbot $y0] + 0.18}]
m2v $xr1 [gbot $y0] [expr {$yr1 - 4.5}]
via1v $xr1 [expr {$yr1 - 4.5}] 1.0
rect m1 $xspine [expr {$yr1 - 6.26}] [expr {$xr1 + 0.7}] [expr {$yr1 - 6.03}]
set yb2 [gbot $y1]
rect m2 -20.2 [expr {$yb2 - 0.18}] -7.6 [expr {$yb2 + 0.18}]

# reference diode and its mirror leg
set yref 2.0
set xmr -14.4
set xmn -16.9
device bpa_mr sky130_fd_pr__nfet_01v8 {w 1.35 l 0.15 nf 1 viagb 100} $xmr $yref
device bpa_mn sky130_fd_pr__nfet_01v8 {w 1.35 l 0.15 nf 1 viagb 100} $xmn $yref
source_to_guard $xmr $yref 0.675 1.46
source_to_guard $xmn $yref 0.675 1.46
rect m1 [expr {$xmr - 0.335}] [expr {$yref + 0.675}] [expr {$xmr - 0.105}] [expr {$yref + 1.065}]
rect m1 [expr {$xmn - 0.145}] [expr {$yref + 0.835}] [expr {$xr1 + 0.125}] [expr {$yref + 1.065}]
rect m1 -17.7 [expr {$yref - 1.575}] $xspine [expr {$yref - 1.345}]

# iref from R1 to the metal4 track under the rows, and on to R5
set yiref -6.1
via1v $xr1 [expr {$yr1 + 4.5}] 1.0
via2 $xr1 [expr {$yr1 + 4.5}]
via3 $xr1 [expr {$yr1 + 4.5}]
m4v $xr1 [expr {$yr1 + 4.5}] $yiref
m4h $yiref $xr1 36.5

# pfet mirror for the cascode bias
set yp 10.0
set xmp -16.6
set xmp2 -19.06
device bpa_mp sky130_fd_pr__pfet_01v8 {w 2 l 0.5 nf 1 viagb 100} $xmp $yp
device bpa_mp2 sky130_fd_pr__pfet_01v8 {w 2 l 0.5 nf 1 viagb 100} $xmp2 $yp
foreach x [list $xmp $xmp2] {
    rect m1 [expr {$x + 0.28}] [expr {$yp - 1.0}] [expr {$x + 0.75}] [expr {$yp - 0.77}]
    rect m1 [expr {$x + 0.52}] [expr {$yp - 1.83}] [expr {$x + 0.75}] [expr {$yp - 0.77}]
}
rect m1 [expr {$xmp - 0.51}] [expr {$yp - 1.535}] [expr {$xmp + 0.23}] [expr {$yp - 1.205}]
rect m1 [expr {$xmp - 0.51}] [expr {$yp - 1.535}] [expr {$xmp - 0.28}] [expr {$yp - 1.0}]
rect m1 [expr {$xmp2 - 0.23}] [expr {$yp + 1.205}] [expr {$xmp + 0.23}] [expr {$yp + 1.435}]
rect m1 -18.55 [expr {$yp - 2.0}] -17.45 [expr {$yp - 1.6}]
via1h -18.0 [expr {$yp - 1.8}]
via2 -18.0 [expr {$yp - 1.8}]
m3v -18.0 [expr {$yp - 1.8}] $yvdd

# vp from the mirror leg to the pfet diode
set xvp [expr {$xmn - 0.22}]
via1v $xvp $yref 0.9
via2 $xvp $yref
via1h $xvp [expr {$yp - 1.37}]
via2 $xvp [expr {$yp - 1.37}]
m3v $xvp $yref [expr {$yp - 1.37}]

# cascode bias diode
set xmb2 -19.5
set ymb2 6.0
device bpa_mb2 sky130_fd_pr__nfet_01v8 {w 0.42 l 3 nf 1 viagb 100} $xmb2 $ymb2
rect m1 [expr {$xmb2 - 1.76}] [expr {$ymb2 - 0.21}] [expr {$xmb2 - 1.53}] [expr {$ymb2 + 0.6}]
rect m1 [expr {$xmb2 - 1.76}] [expr {$ymb2 + 0.37}] [expr {$xmb2 - 1.3}] [expr {$ymb2 + 0.6}]
rect m1 [expr {$xmb2 + 1.53}] [expr {$ymb2 - 0.21}] [expr {$xmb2 + 2.0}] [expr {$ymb2 + 0.0}]
rect m1 [expr {$xmb2 + 1.77}] [expr {$ymb2 - 0.95}] [expr {$xmb2 + 2.0}] [expr {$ymb2 + 0.0}]
rect m1 [expr {$xmb2 - 1.48}] [expr {$ymb2 - 0.7}] [expr {$xmb2 + 1.0}] [expr {$ymb2 - 0.37}]
via1h [expr {$xmb2 - 0.5}] [expr {$ymb2 - 0.535}]
rect m2 [expr {$xmb2 - 0.7}] $yb2 [expr {$xmb2 - 0.3}] [expr {$ymb2 - 0.4}]
rect m1 [expr {$xmb2 + 2.19}] [expr {$ymb2 - 1.11}] $xspine [expr {$ymb2 - 0.88}]

# vb2 from the pfet leg down to the bias line and out to C2
set xvb2 [expr {$xmp2 - 0.395}]
via1v $xvb2 $yp 1.4
via2 $xvb2 $yp
link $xvb2 $yp $yb2
via3 $xvb2 $yp
m4v $xvb2 $yp 13.0
m4h 13.0 $xvb2 -30.0
m4v -30.0 13.0 11.4
device bpa_c2 sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} -33.5 2.0

# tail gate filter on the right
set xr5 36.5
set yr5 1.0
device bpa_r5 sky130_fd_pr__res_xhigh_po_0p35 {l 7 viagb 100} $xr5 $yr5
device bpa_c5 sky130_fd_pr__cap_mim_m3_1 {w 10 l 10} 44.0 $yr5
rect m2 26.0 [expr {[gbot $y0] - 0.18}] 35.45 [expr {[gbot $y0] + 0.18}]
m2v 35.3 [gbot $y0] [expr {$yr5 + 4.5}]
m2h [expr {$yr5 + 4.5}] 35.3 $xr5
via1v $xr5 [expr {$yr5 + 4.5}] 1.0
via2 $xr5 [expr {$yr5 + 4.5}]
via3 $xr5 [expr {$yr5 + 4.5}]
m4h [expr {$yr5 + 4.5}] $xr5 38.8
via1v $xr5 [expr {$yr5 - 3.9}] 0.8
via2 $xr5 [expr {$yr5 - 3.9}]
via3 $xr5 [expr {$yr5 - 3.9}]
m4v $xr5 [expr {$yr5 - 3.9}] $yiref
rect m1 [expr {$xr5 - 0.2}] [expr {$yr5 - 6.35}] [expr {$xr5 + 0.2}] [expr {$yr5 - 5.95}]
via1h $xr5 [expr {$yr5 - 6.15}]
via2 $xr5 [expr {$yr5 - 6.15}]
m3v $xr5 [expr {$yr5 - 6.15}] $yvss

# pins
proc pin {name layer x y index} {
    bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}
pin vdd m3 0.0 $yvdd 1
pin vss m3 0.0 $yvss 2
pin rfin m2 -9.5 [gbot $y0] 3
pin tank m4 8.0 $ytank 4
pin iref m4 0.0 $yiref 5

select top cell
save $top
puts "bbox [box values]"
quit -noprompt
