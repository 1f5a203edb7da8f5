set output build/layout/cdac_pair.gds
drc off
crashbackups stop

set pitch 8.4
set columns 21
set rows 10
set height [expr {$pitch * $rows}]
set width [expr {$pitch * $columns}]
set unit_side 6.4
set termination_side 3.4
set termination_inset [expr {4.2 - $termination_side / 2.0}]

proc um {value} {return [format %.3fum $value]}

proc rect {type x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $type
}

proc square {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# blocks of four columns, A outside and B inside, grounded dummy columns between them
set blocks {A 1 4 B 6 9 B 11 14 A 16 19}
proc owner {i j} {
    global blocks
    if {$j < 1 || $j > 8} {return D}
    foreach {name first last} $blocks {
        if {$i >= $first && $i <= $last} {return $name}
    }
    return D
}

# bits of a block by column, outside in, rows 1 to 8. Each bit has on average as many
# neighbours of its own array as the block has, so the top plates' fringe onto the bottom
# plates adds the same fraction to every bit. X is bit 0 in the first block of an array
# and the termination in its 180 degree image.
set pattern {
    {5 4 5 3 4 5 3 4}
    {5 4 5 5 1 5 4 5}
    {5 2 5 3 5 5 4 5}
    {X 3 5 4 2 5 4 5}
}

proc bit {i j} {
    global blocks pattern
    foreach {name first last} $blocks {
        if {$i < $first || $i > $last} continue
        if {$first < 10} {
            set b [lindex $pattern [expr {$i - $first}] [expr {$j - 1}]]
            return [string map {X 0} $b]
        }
        set b [lindex $pattern [expr {$last - $i}] [expr {8 - $j}]]
        return [string map {X T} $b]
    }
}

proc termination {i j} {
    return [expr {[owner $i $j] ne "D" && [bit $i $j] eq "T"}]
}

# track offset in the column for each bit; bits 1, 0 and the termination never share a column
proc track {i b} {
    global pitch
    switch $b {5 {set offset 1.2} 4 {set offset 2.5} 3 {set offset 3.8} 2 {set offset 5.1} default {set offset 6.4}}
    return [expr {$pitch * $i + $offset}]
}

# bus rows below array A (mirrored above array B)
array set bus {5 0 4 1 3 2 2 3 1 4 0 5 T 6 LO 7 HI 8}
proc bus_y {name} {global bus; return [expr {-6.0 - 1.2 * $bus($name)}]}

# device geometry: drain and source strip x, strip y, gate pad half width and y
proc terminals {model w} {
    if {[string match *hv* $model]} {
        return [list 0.49 [expr {-$w / 2 - 0.025}] [expr {$w / 2 - 0.165}] 0.28 [expr {$w / 2 + 0.045}] [expr {$w / 2 + 0.205}]]
    }
    if {$w < 0.2} {return {0.47 -0.18 -0.02 0.23 0.125 0.285}}
    return [list 0.44 [expr {-$w / 2 - 0.025}] [expr {$w / 2 - 0.165}] 0.23 [expr {$w / 2 + 0.045}] [expr {$w / 2 + 0.205}]]
}

set made [dict create]
set labels {}

proc device {model w l x y {cell cdac_pair_switches}} {
    global made
    set key $model/$w/$l
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 botc 0 viagate 0 viasrc 0 viadrn 0]
    }
    load $cell
    box values 0 0 0 0
    getcell [dict get $made $key] child 0 0 parent [um $x] [um $y]
}

# via1 on a drain or source strip; returns the bottom of the via
proc strip_via {model w x y side} {
    lassign [terminals $model $w] offset low high
    set xs [expr {$x + $side * $offset}]
    if {$high - $low < 0.4} {
        set low [expr {$high - 0.4}]
        rect m1 [expr {$xs - 0.13}] [expr {$y + $low}] [expr {$xs + 0.13}] [expr {$y + $high}]
    }
    rect via1 [expr {$xs - 0.1}] [expr {$y + $low + 0.05}] [expr {$xs + 0.1}] [expr {$y + $high - 0.05}]
    return [expr {$y + $low}]
}

proc drop {x bottom busname} {
    set top [bus_y $busname]
    rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$top + 0.25}]
    square via2 $x $top 0.26
}

proc gate {model w x y net} {
    global labels
    lassign [terminals $model $w] offset low high half bottom top
    rect m1 [expr {$x - $half}] [expr {$y + $bottom}] [expr {$x + $half}] [expr {$y + $top + 0.3}]
    if {$net ne ""} {lappend labels $net m1 $x [expr {$y + $top + 0.15}]}
    return [expr {$y + $top}]
}

# switches below array A, drawn once and mirrored above array B
load cdac_pair_switches
set nrow -31.0
set prow -23.0

# buses and top-plate strap, out to the switches at the right of the array
foreach name {5 4 3 2 1 0 T} {rect m3 9.6 [expr {[bus_y $name] - 0.25}] [expr {$width - 9.5}] [expr {[bus_y $name] + 0.25}]}
rect m3 37.0 [expr {[bus_y LO] - 0.25}] [expr {$width + 20.0}] [expr {[bus_y LO] + 0.25}]
rect m3 37.0 [expr {[bus_y HI] - 0.25}] 92.0 [expr {[bus_y HI] + 0.25}]
lappend labels LO_%s m3 100.0 [bus_y LO] HI_%s m3 60.0 [bus_y HI]
rect m7 20.0 -4.0 [expr {$width + 4.5}] -2.0

# wells and ties
rect nwell 36.5 -27.0 91.5 -17.2
rect nsd 37.0 -18.6 91.0 -18.0
rect m1 -3.35 -18.65 91.1 -17.95
rect nsc 37.1 -18.5 90.9 -18.1
rect psd -1.5 -36.6 [expr {$width - 2.0}] -36.0
rect m1 -1.6 -36.65 [expr {$width - 1.9}] -35.95
rect psc -1.4 -36.5 [expr {$width - 2.1}] -36.1

# supply risers
rect m2 -3.25 -18.55 -2.75 -18.05
rect m3 -3.25 -18.65 -2.75 -17.95
square via1 -3.0 -18.3 0.26
square via2 -3.0 -18.3 0.26
rect m2 -1.13 -36.45 -0.87 1.5
square via1 -1.0 -36.3 0.26
rect m5 -1.6 0.4 1.0 2.0
rect m4 -1.3 0.9 -0.7 1.5
rect m3 -1.3 0.9 -0.7 1.5
square via2 -1.0 1.2 0.26
square via3 -1.0 1.2 0.3
square via4 -1.0 1.2 0.3

# bottom-plate transmission gates: termination, then lo and hi of each bit
set gates {{T 0.15 LO "" ""}}
for {set b 0} {$b < 6} {incr b} {
    set w [expr {0.15 * (1 << $b)}]
    lappend gates [list $b $w LO BL_%s$b BLN_%s$b] [list $b $w HI BH_%s$b BHN_%s$b]
}
set x 40.0
foreach entry $gates {
    lassign $entry b w side ngate pgate
    device sg13_lv_nmos $w 0.5 $x $nrow
    device sg13_lv_pmos $w 0.5 $x $prow
    lassign [terminals sg13_lv_nmos $w] offset
    foreach side_sign {-1 1} {
        set bottom [strip_via sg13_lv_nmos $w $x $nrow $side_sign]
        strip_via sg13_lv_pmos $w $x $prow $side_sign
        drop [expr {$x + $side_sign * $offset}] $bottom [expr {$side_sign < 0 ? $b : $side}]
    }
    set ntop [gate sg13_lv_nmos $w $x $nrow $ngate]
    set ptop [gate sg13_lv_pmos $w $x $prow $pgate]
    if {$b eq "T"} {
        # termination held on: n gate to VDD, p gate to VSS
        rect m1 [expr {$x - 0.23}] [expr {$ntop + 0.05}] [expr {$x + 1.45}] [expr {$ntop + 0.3}]
        rect m1 [expr {$x + 1.15}] [expr {$ntop + 0.05}] [expr {$x + 1.45}] -17.95
        rect m1 [expr {$x - 1.45}] [expr {$ptop + 0.05}] [expr {$x + 0.23}] [expr {$ptop + 0.3}]
        rect m1 [expr {$x - 1.45}] -35.95 [expr {$x - 1.15}] [expr {$ptop + 0.3}]
    }
    set x [expr {$x + 4.0}]
}

# hv switches of A beside the array, below its middle, mirrored above it for B, so that
# VIN stays short; the straps come up from the buses in TopMetal2 and Metal3
load cdac_pair_handover
set middle [expr {$height / 2}]
set hvrow -4.0
rect m7 2.5 [expr {-2.0 - $middle}] 4.5 -7.5
rect m6 2.5 -9.5 4.5 -7.5
rect m5 3.0 -9.0 4.0 -8.0
rect m4 3.35 -8.8 3.65 -8.2
square via6 3.5 -8.5 1.9
square via5 3.5 -8.5 0.62
square via4 3.5 -8.5 0.3
square via3 3.5 -8.5 0.3
rect m3 3.2 -8.75 15.0 -8.25
rect m3 15.2 -10.25 20.0 -9.75
rect m3 19.5 [expr {[bus_y LO] - 0.25 - $middle}] 20.0 -9.75
rect m3 5.2 -0.25 9.8 0.25
rect psd 4.0 -13.3 20.0 -12.7
rect m1 -0.2 -13.35 20.1 -12.65
rect psc 4.1 -13.2 19.9 -12.8
rect m5 -1.0 -13.5 0.8 -12.5
rect m4 -0.2 -13.3 0.4 -12.7
rect m3 -0.2 -13.3 0.4 -12.7
rect m2 -0.2 -13.3 0.4 -12.7
foreach via {via1 via2 via3 via4} {square $via 0.1 -13.0 [expr {$via eq "via4" || $via eq "via3" ? 0.3 : 0.26}]}
set hv {
    {0.6 6 VIN TOP HO_%s}
    {0.3 9 VIN VIN HON_%s}
    {0.3 12 TOP TOP ""}
    {0.6 15 TOP LO RST_%s}
    {0.3 18 LO LO RSTN_%s}
}
set side_labels {}
foreach entry $hv {
    lassign $entry w x drain source net
    device sg13_hv_nmos $w 0.6 $x $hvrow cdac_pair_handover
    lassign [terminals sg13_hv_nmos $w] offset low high half bottom top
    foreach side_sign {-1 1} net_side [list $drain $source] {
        set xs [expr {$x + $side_sign * $offset}]
        set via_bottom [strip_via sg13_hv_nmos $w $x $hvrow $side_sign]
        switch $net_side {
            VIN {rect m2 [expr {$xs - 0.13}] $via_bottom [expr {$xs + 0.13}] 0.25; square via2 $xs 0.0 0.26}
            TOP {rect m2 [expr {$xs - 0.13}] -8.75 [expr {$xs + 0.13}] [expr {$hvrow + $high}]; square via2 $xs -8.5 0.26}
            LO {rect m2 [expr {$xs - 0.13}] -10.25 [expr {$xs + 0.13}] [expr {$hvrow + $high}]; square via2 $xs -10.0 0.26}
        }
    }
    rect m1 [expr {$x - $half}] [expr {$hvrow + $bottom}] [expr {$x + $half}] [expr {$hvrow + $top + 0.3}]
    if {$net ne ""} {lappend side_labels $net $x [expr {$hvrow + $top + 0.15}]}
}
lassign [terminals sg13_hv_nmos 0.3] offset low high half bottom top
rect m1 8.72 [expr {$hvrow + $bottom}] 12.28 [expr {$hvrow + $top}]

# the array
load cdac_pair
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x0 [expr {$pitch * $i}]
        set y0 [expr {$pitch * $j}]
        set cx [expr {$x0 + 4.2}]
        set cy [expr {$y0 + 4.2}]
        set who [owner $i $j]
        if {$who eq "D"} {
            # dummy plate, joined to the dummies beside it
            set x1 [expr {[owner [expr {$i - 1}] $j] eq "D" && $i > 0 ? $x0 : $x0 + 0.4}]
            set x2 [expr {[owner [expr {$i + 1}] $j] eq "D" && $i < $columns - 1 ? $x0 + 8.4 : $x0 + 8.0}]
            set y1 [expr {[owner $i [expr {$j - 1}]] eq "D" && $j > 0 ? $y0 : $y0 + 0.4}]
            set y2 [expr {[owner $i [expr {$j + 1}]] eq "D" && $j < $rows - 1 ? $y0 + 8.4 : $y0 + 8.0}]
            rect m5 $x1 $y1 $x2 $y2
            rect mimcap [expr {$x0 + 1.0}] [expr {$y0 + 1.0}] [expr {$x0 + 7.4}] [expr {$y0 + 7.4}]
            continue
        }
        set size [expr {[termination $i $j] ? $termination_side : $unit_side}]
        set half [expr {$size / 2.0}]
        rect m5 [expr {$cx - $half - 0.6}] [expr {$cy - $half - 0.6}] [expr {$cx + $half + 0.6}] [expr {$cy + $half + 0.6}]
        rect mimcap [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    }
}

# grounded ring and shields in TopMetal1, one strip through each dummy
set strips [list \
    [list 1.4 1.4 [expr {$pitch * $columns - 1.4}] 3.04] \
    [list 1.4 [expr {$height - 3.04}] [expr {$pitch * $columns - 1.4}] [expr {$height - 1.4}]] \
    [list 1.4 1.4 3.04 [expr {$height - 1.4}]] \
    [list [expr {$pitch * $columns - 3.04}] 1.4 [expr {$pitch * $columns - 1.4}] [expr {$height - 1.4}]]]
foreach i {5 10 15} {
    lappend strips [list [expr {$pitch * $i + 3.38}] 1.4 [expr {$pitch * $i + 5.02}] [expr {$height - 1.4}]]
}
foreach strip $strips {rect m6 {*}$strip}

# top plates joined across each block
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set who [owner $i $j]
        set x0 [expr {$pitch * $i}]
        set y0 [expr {$pitch * $j}]
        if {$who eq "D"} continue
        set reach_right [expr {[termination [expr {$i + 1}] $j] ? $termination_inset + 0.33 : 1.2}]
        set reach_up [expr {[termination $i [expr {$j + 1}]] ? $termination_inset + 0.33 : 1.2}]
        set start [expr {[termination $i $j] ? 8.07 - $termination_inset : 7.2}]
        if {[owner [expr {$i + 1}] $j] eq $who} {
            rect m6 [expr {$x0 + $start}] [expr {$y0 + 3.2}] [expr {$x0 + 8.4 + $reach_right}] [expr {$y0 + 5.2}]
        }
        if {[owner $i [expr {$j + 1}]] eq $who} {
            rect m6 [expr {$x0 + 3.2}] [expr {$y0 + $start}] [expr {$x0 + 5.2}] [expr {$y0 + 8.4 + $reach_up}]
        }
    }
}

# straps to the switches over the ring, in TopMetal2
set drops {2 1 18 1 7 8 13 8}
foreach {i j} $drops {
    set x [expr {$pitch * $i + 4.2}]
    if {$j == 1} {
        rect m7 [expr {$x - 1.0}] -3.0 [expr {$x + 1.0}] [expr {$pitch + 5.2}]
    } else {
        rect m7 [expr {$x - 1.0}] [expr {$pitch * $j + 3.2}] [expr {$x + 1.0}] [expr {$height + 3.0}]
    }
}

# bottom-plate tracks in Metal4, down to the buses of A and up to those of B
for {set i 0} {$i < $columns} {incr i} {
    set found [dict create]
    for {set j 1} {$j <= 8} {incr j} {
        set who [owner $i $j]
        if {$who eq "D"} continue
        dict lappend found [bit $i $j] $j
    }
    dict for {b js} $found {
        set x [track $i $b]
        if {$who eq "A"} {
            set y1 [bus_y $b]
            set y2 [expr {$pitch * [tcl::mathfunc::max {*}$js] + 4.7}]
        } else {
            set y1 [expr {$pitch * [tcl::mathfunc::min {*}$js] + 3.7}]
            set y2 [expr {$height - [bus_y $b]}]
        }
        rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        square via3 $x [expr {$who eq "A" ? $y1 : $y2}] 0.3
        foreach j $js {
            rect via4 [expr {$x - 0.15}] [expr {$pitch * $j + 3.85}] [expr {$x + 0.15}] [expr {$pitch * $j + 4.55}]
        }
    }
}

# contacts last so that no later paint splits them
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x0 [expr {$pitch * $i}]
        set y0 [expr {$pitch * $j}]
        if {[owner $i $j] ne "D"} {
            set inset [expr {[termination $i $j] ? $termination_inset + 0.2 : 1.2}]
            rect mimcc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + 8.4 - $inset}] [expr {$y0 + 8.4 - $inset}]
            continue
        }
        foreach strip $strips {
            lassign $strip sx1 sy1 sx2 sy2
            set x1 [expr {max($sx1, $x0 + 1.2)}]
            set y1 [expr {max($sy1, $y0 + 1.2)}]
            set x2 [expr {min($sx2, $x0 + 7.2)}]
            set y2 [expr {min($sy2, $y0 + 7.2)}]
            if {$x2 - $x1 >= 1.64 - 1e-6 && $y2 - $y1 >= 1.64 - 1e-6} {rect mimcc $x1 $y1 $x2 $y2}
        }
        # strip down to the dummy plates in the gaps between dummies
        foreach strip $strips {
            lassign $strip sx1 sy1 sx2 sy2
            set sx [expr {($sx1 + $sx2) / 2}]
            set sy [expr {($sy1 + $sy2) / 2}]
            if {$i < $columns - 1 && [owner [expr {$i + 1}] $j] eq "D" && $sy > $y0 && $sy < $y0 + 8.4 && $sx2 - $sx1 > 10} {
                square via5 [expr {$x0 + 8.4}] $sy 0.62
            }
            if {$j < $rows - 1 && [owner $i [expr {$j + 1}]] eq "D" && $sx > $x0 && $sx < $x0 + 8.4 && $sy2 - $sy1 > 10} {
                square via5 $sx [expr {$y0 + 8.4}] 0.62
            }
        }
    }
}
foreach {i j} $drops {square via6 [expr {$pitch * $i + 4.2}] [expr {$pitch * $j + 4.2}] 1.9}

# switches of A below, of B above, mirrored
box values 0 0 0 0
getcell cdac_pair_switches child 0 0 parent 0 0
getcell cdac_pair_switches v child 0 0 parent 0 [um $height]
getcell cdac_pair_handover child 0 0 parent [um $width] [um $middle]
getcell cdac_pair_handover v child 0 0 parent [um $width] [um $middle]

# supply riser joining the two sides
rect m3 -3.25 -18.65 -2.75 [expr {$height + 18.65}]

# ports
foreach {net layer x y} $labels {
    foreach name {A B} {
        set ny [expr {$name eq "A" ? $y : $height - $y}]
        # a label in this cell needs paint of its own under it
        square $layer $x $ny 0.1
        box values [um $x] [um $ny] [um $x] [um $ny]
        label [format $net $name] c $layer
    }
}
foreach {net x y} $side_labels {
    foreach name {A B} {
        set ny [expr {$name eq "A" ? $middle + $y : $middle - $y}]
        square m1 [expr {$width + $x}] $ny 0.1
        box values [um [expr {$width + $x}]] [um $ny] [um [expr {$width + $x}]] [um $ny]
        label [format $net $name] c m1
    }
}
foreach {net layer x y} [list VIN m3 [expr {$width + 7.5}] $middle VDD m3 -3.0 $middle VSS m5 0.7 0.7] {
    square $layer $x $y 0.1
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

select top cell
expand
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
