set build build/layout
set python $env(PYTHON_EXE)
# The kit's PCell library writes scratch modules into TMPDIR; each cell has its own, so that both can be drawn at once.
set tmp $build/pa_rf.tmp
file mkdir $tmp

# UNITS AND SIZES
# Each kind of column: npn13G2 Nx, Rb units in series and their length, Re units in series, side by side and
# their width. Every Rb unit is rbw wide and every Re unit rel long, with one orientation for each. Rb chains
# are odd, so that they end at the base on top.
set rbw 0.5
set rew 2.7
set rel 0.5
set kinds [list \
    q1      [list 5 1 40 1 1 $rew] \
    sense   [list 1 5 40 5 1 $rew] \
    replica [list 1 5 20 2 3 $rew]]
set q1count 8
set sense {Q2 q}              ;# sense devices and their collectors, in the middle of the Q1 row
set replicas 1                ;# Qd2 units, collectors on m
set m1count 5                 ;# M1 units, of even ng so that every drain is shared
set m1width 300               ;# um of gate a unit
set finger 30                 ;# um a finger
set rst {1 3.3}
set cunit 25                  ;# Q1's coupling caps, square, um a side
set csense 11.2
set cst 36

set ng [expr {int(round($m1width / $finger))}]
set lengths [lsort -unique -real [lmap {kind spec} $kinds {lindex $spec 2}]]
set widths [lsort -unique -real [lmap {kind spec} $kinds {lindex $spec 5}]]
proc tag {value} { return [string map {. p} $value] }

# DRAWING
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Contacts and vias are painted last, so that no later paint can break them. A 0.3 um square holds one cut
# with its enclosure; a larger area holds an array.
set cuts {}
proc cut {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    cuts $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc cuts {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

# Via stack from Metal1 at (x, y) up to the given metal, with pads of the least area between, upright or
# across
proc stack {x y top {across 0}} {
    set w [expr {$across ? 0.25 : 0.15}]
    set h [expr {$across ? 0.15 : 0.25}]
    for {set i 1} {$i < $top} {incr i} {
        cut via$i $x $y
        if {$i > 1} { rect m$i [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}] }
    }
}

# TopVia1 on a Metal5 pad at (x, y), with TopMetal1 from it to yplate
proc topvia {x y yplate} {
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    cut via5 $x $y 0.62
    rect m6 [expr {$x - 0.82}] [expr {min($y, $yplate) - 0.82}] [expr {$x + 0.82}] [expr {max($y, $yplate) + 0.82}]
}

# Metal from a to b, w wide, on each layer given
proc wire {layers x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    foreach layer $layers {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc place {name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0 parent [um $x] [um $y]
}

# KIT DEVICES
exec env TMPDIR=$tmp PYTHONDONTWRITEBYTECODE=1 $python layout/devices.py $build/pa_rf_devices.gds \
    pa_rf_q1:npn13G2:Nx=[lindex [dict get $kinds q1] 0] pa_rf_q2:npn13G2:Nx=1 \
    pa_rf_m1:nmosHV:w=${m1width}u:l=0.45u:ng=$ng \
    {*}[lmap l $lengths {string cat pa_rf_rb[tag $l]:rppd:w=${rbw}u:l=${l}u:b=0}] \
    {*}[lmap w $widths {string cat pa_rf_re[tag $w]:rppd:w=${w}u:l=${rel}u:b=0}] \
    pa_rf_rst:rppd:w=[lindex $rst 0]u:l=[lindex $rst 1]u:b=0 \
    pa_rf_c:cmim:w=${cunit}u:l=${cunit}u pa_rf_cs:cmim:w=${csense}u:l=${csense}u pa_rf_cst:cmim:w=${cst}u:l=${cst}u
gds readonly true
gds read $build/pa_rf_devices.gds
load pa_rf -silent

# COLUMNS
# From the left: half of Q1, half of the replicas, the sense devices, the other replicas, the other half of Q1.
# Each column holds an npn13G2 with its Rb units on the left, between dummies, and its Re units stacked
# under the emitter with dummies below, so every ballast unit sees the same neighbours.
set columns {}
for {set i 0} {$i < $q1count / 2} {incr i} { lappend columns [list Q1[format %c [expr {97 + $i}]] q1 x] }
set names {}
for {set i 0} {$i < $replicas} {incr i} { lappend names Qd2[format %c [expr {97 + $i}]] }
foreach name [lrange $names 0 [expr {$replicas / 2 - 1}]] { lappend columns [list $name replica m] }
foreach {name collector} $sense { lappend columns [list $name sense $collector] }
foreach name [lrange $names [expr {$replicas / 2}] end] { lappend columns [list $name replica m] }
for {set i [expr {$q1count / 2}]} {$i < $q1count} {incr i} { lappend columns [list Q1[format %c [expr {97 + $i}]] q1 x] }

# Vertical plan, with y = 0 on the emitters. The vss band runs from under the Re stacks and the replicas'
# shorter Rb chains, whose far ends rise to m, down to the far ends of the longest Rb units. The vb bus lies
# under those.
set ytop -4.16                            ;# Rb and Re top terminals, 0.5 um under the npn cells
set yre [expr {$ytop - 0.78}]             ;# first Re slot
set pitch 2.2                             ;# Re slots
set low 0
set long 0
set short 0
foreach {kind spec} $kinds {
    lassign $spec nx rbn rbl ren rep unitw
    set low [expr {max($low, $ren)}]
    if {$kind eq "replica"} {
        set short [expr {max($short, $rbl)}]
    } else {
        set long [expr {max($long, $rbl)}]
    }
}
set yband0 [expr {min($yre - $low * $pitch - 1.4, $ytop - 0.56 - $short - 1.0)}]
set yband1 [expr {$ytop - 0.56 - $long + 1.0}]
set yvb [expr {$ytop - 0.56 - $long - 1.3}]
set ym [expr {$yvb - 1.6}]

# The Q1 units are interchangeable, so LVS cannot name their emitters; labels keep the schematic's names for
# the device probes.
proc emitter {name} {
    if {[string match Q1? $name]} { return e[expr {[scan [string index $name 2] %c] - 96}] }
    if {[string match Qd2? $name]} { return ed2[string index $name 3] }
    return es
}
set nets {}

set x 0.0
set left 0.0
foreach column $columns {
    lassign $column name kind collector
    lassign [dict get $kinds $kind] nx rbn rbl ren rep unitw
    set width [expr {$rep * $unitw + ($rep - 1) * 1.0}]
    set xl [expr {min(-3.35, -0.7 - $rbn * 1.3 - 0.45)}]
    set xr [expr {max(1.85 * ($nx - 1) + 3.35, 2.2 + $width + 2.8)}]
    set e0 [expr {$x - $xl}]
    dict set plan $name [list $kind $collector $e0 $x [expr {$e0 + $xr}]]
    set x [expr {$e0 + $xr}]
}
set right $x

foreach column $columns {
    set name [lindex $column 0]
    lassign [dict get $plan $name] kind collector e0 xl xr
    lassign [dict get $kinds $kind] nx rbn rbl ren rep unitw
    set er [expr {$e0 + 1.85 * ($nx - 1) + 0.925}]
    set xe [expr {$e0 + 2.2}]
    set width [expr {$rep * $unitw + ($rep - 1) * 1.0}]

    # NPN
    place [expr {$nx > 1 ? "pa_rf_q1" : "pa_rf_q2"}] $e0 0
    if {$kind eq "q1"} {
        rect m1 [expr {$e0 - 0.925}] 1.02 $er 4.3
    } else {
        set yc 1.2
        stack $e0 $yc 4 1
        if {$kind eq "replica"} {
            wire m4 $e0 $yc $e0 $ym 0.6
        } else {
            rect m4 [expr {$e0 - 0.4}] [expr {$yc - 0.4}] [expr {$e0 + 0.4}] [expr {$yc + 0.4}]
            lappend ports [list $collector m4 [expr {$e0 - 0.4}] [expr {$yc - 0.4}] [expr {$e0 + 0.4}] [expr {$yc + 0.4}]]
        }
    }

    # BASE BALLAST
    # Units run from the base end at -0.7 um leftwards, joined alternately at the bottom and the top. Dummies
    # carry their own Metal1 strap, so each is shorted.
    set yrb [expr {$ytop - 0.28 - $rbl}]
    set ybottom [expr {$yrb - 0.28}]
    set xb [expr {$e0 - 0.7}]
    rect m1 [expr {$xb - 0.15}] [expr {$ytop - 0.15}] [expr {$xb + 0.15}] -1.02
    for {set k 0} {$k <= $rbn + 1} {incr k} {
        set xk [expr {$xb - ($k - 1) * 1.3}]
        if {$k == 0} { set xk [expr {$xb + 1.3}] }
        place pa_rf_rb[tag $rbl] [expr {$xk - $rbw / 2.0}] $yrb
        if {$k == 0 || $k == $rbn + 1} {
            rect m1 [expr {$xk - 0.15}] [expr {$ybottom - 0.15}] [expr {$xk + 0.15}] [expr {$ytop + 0.15}]
        } elseif {$k < $rbn} {
            set y [expr {$k % 2 ? $ybottom : $ytop}]
            rect m1 [expr {$xk - 1.53}] [expr {$y - 0.15}] [expr {$xk + 0.23}] [expr {$y + 0.15}]
        }
    }
    set xfar [expr {$xb - ($rbn - 1) * 1.3}]
    if {$kind eq "replica"} {
        stack $xfar $ybottom 4
        wire m4 $xfar $ybottom $e0 $ybottom 0.6
        lappend mtaps $e0
    } else {
        rect m1 [expr {$xfar - 0.15}] $yvb [expr {$xfar + 0.15}] $ybottom
        cut via1 $xfar $yvb
        lappend vbtaps $xfar
        stack $xb $ytop 4
        lappend sites [list $name $xb]
    }

    # EMITTER BALLAST
    # The emitter's Metal2 comes down over the base bar onto the first row of units. The dummies' lower ends
    # sit on the vss plate; the last row's ties to vss are drawn with the band.
    rect m2 [expr {$e0 - 0.925}] -2.6 $er -0.785
    lappend nets [list [emitter $name] m2 [expr {$e0 - 0.925}] -2.6 $er -0.785]
    rect m2 [expr {$e0 - 0.3}] [expr {$ytop - 0.15}] [expr {max($er, $xe + $width)}] -2.6
    set xs [expr {$xe + $width + 0.3}]
    for {set j 0} {$j <= $ren} {incr j} {
        set y [expr {$yre - $j * $pitch}]
        for {set i 0} {$i < $rep} {incr i} {
            set x0 [expr {$xe + $i * ($unitw + 1.0)}]
            place pa_rf_re[tag $unitw] $x0 $y
            if {$j == 0} { cuts via1 [expr {$x0 + 0.05}] [expr {$ytop - 0.15}] [expr {$x0 + $unitw - 0.05}] [expr {$ytop + 0.15}] }
        }
        set link [list [expr {$xe + 0.02}] [expr {$y - $pitch + 0.63}] [expr {$xe + $width - 0.02}] [expr {$y - 0.13}]]
        if {$j < $ren - 1} {
            rect m1 {*}$link
        } elseif {$j == $ren - 1} {
            lappend ties [concat $link $xs]
        } else {
            set yp [expr {$y - 0.43}]
            foreach layer {m1 m2 m3} { rect $layer [expr {$xe - 0.2}] $yband1 [expr {$xs + 2}] [expr {$yp + 0.3}] }
            foreach layer {via1 via2} { cuts $layer [expr {$xe + 0.2}] [expr {$yband1 + 0.2}] [expr {$xs + 1.8}] [expr {$yp - 0.2}] }
            lappend ptaps [list [expr {$xe + 0.2}] [expr {$yband1 + 0.5}] [expr {$xs + 1.8}] [expr {min($yband0, $yp) - 0.5}]]
        }
    }
}

# X, CASCODE AND RFOUT
# M1's units sit over the npn row on a Metal1 and Metal2 bus on x. Sources go down to it and drains up on
# Metal2 to the rfout bus; the gates meet on a poly bar under a Metal1 bar to cg. Sources stay on Metal1
# alone, which halves their coupling to the drains and so the capacitance on x.
set yx0 4.3
set yx1 6.1
set yn [expr {$yx1 + 0.4}]
set yg [expr {$yn + $finger + 0.45}]
set ytap [expr {$yn + $finger + 1.2}]
set yout [expr {$ytap + 1.3}]
set unit [expr {$ng * 0.83 + 1.8}]
set xn0 [expr {($left + $right - $m1count * $unit) / 2.0 + 0.6}]
foreach layer {m1 m2} { rect $layer $left $yx0 $right $yx1 }
cuts via1 [expr {$left + 0.2}] [expr {$yx0 + 0.2}] [expr {$right - 0.2}] [expr {$yx1 - 0.2}]
for {set u 0} {$u < $m1count} {incr u} {
    set x0 [expr {$xn0 + $u * $unit}]
    place pa_rf_m1 $x0 $yn
    rect poly [expr {$x0 + 0.34}] [expr {$yg - 0.25}] [expr {$x0 + 0.34 + ($ng - 1) * 0.83 + 0.45}] [expr {$yg + 0.25}]
    for {set k 0} {$k <= $ng} {incr k} {
        set xs [expr {$x0 + 0.15 + $k * 0.83}]
        if {$k < $ng} {
            rect poly [expr {$xs + 0.19}] [expr {$yn + $finger}] [expr {$xs + 0.64}] $yg
            cut pc [expr {$xs + 0.415}] $yg
        }
        if {$k % 2 == 0} {
            rect m1 [expr {$xs - 0.15}] [expr {$yx1 - 0.1}] [expr {$xs + 0.15}] [expr {$yn + $finger}]
        } else {
            rect m1 [expr {$xs - 0.15}] $yn [expr {$xs + 0.15}] [expr {$yn + $finger}]
            rect m2 [expr {$xs - 0.15}] $yn [expr {$xs + 0.15}] [expr {$yout + 1}]
            cuts via1 [expr {$xs - 0.15}] [expr {$yn + 0.2}] [expr {$xs + 0.15}] [expr {$yn + $finger - 0.2}]
        }
    }
}
set xn1 [expr {$xn0 + $m1count * $unit - 1.8}]
rect m1 [expr {$xn0 - 2}] [expr {$yg - 0.15}] $xn1 [expr {$yg + 0.15}]
lappend ports [list cg m1 [expr {$xn0 - 2}] [expr {$yg - 0.15}] [expr {$xn0 - 1}] [expr {$yg + 0.15}]]

# STABILISER
# Rst hangs from the rfout bus at the right end, and its foot rises to TopMetal1, which runs down onto Cst's
# top plate. Cst sits over the end of the vss band and reaches it through a tab of its bottom plate.
set xrst [expr {$right + 4.0}]
set yrst [expr {$yout + 0.5 - [lindex $rst 1] - 0.28}]
place pa_rf_rst $xrst $yrst
set xst [expr {$xrst + [lindex $rst 0] / 2.0}]
set yst [expr {$yrst - 0.28}]
stack $xst $yst 5
rect m5 [expr {$xst - 0.6}] [expr {$yst - 1.0}] [expr {$xst + 0.6}] [expr {$yst + 0.3}]
cut via5 $xst [expr {$yst - 0.5}] 0.62
set xc [expr {$xrst + 2.5}]
set yc0 [expr {$yband1 + 2.5}]
place pa_rf_cst $xc $yc0
rect m6 [expr {$xst - 1.0}] [expr {$yc0 + $cst - 3}] [expr {$xc + 3}] [expr {$yst + 0.5}]
rect m5 [expr {$xc - 0.6}] [expr {$yband1 + 0.2}] [expr {$xc + $cst + 0.6}] [expr {$yc0 - 0.6}]
rect m4 [expr {$xc - 0.6}] $yband1 [expr {$xc + $cst + 0.6}] [expr {$yc0 - 0.8}]
cuts via4 [expr {$xc - 0.3}] [expr {$yband1 + 0.5}] [expr {$xc + $cst + 0.3}] [expr {$yc0 - 1.0}]
cuts via3 [expr {$xc - 0.3}] [expr {$yband1 + 0.3}] [expr {$xc + $cst + 0.3}] [expr {$yc0 - 1.0}]

# RFOUT BUS
set xo1 [expr {$xrst + 1.5}]
# The bus is only 3 um wide, because its area over the substrate loads rfout against vss.
foreach layer {m2 m3 m4} { rect $layer [expr {$xn0 - 0.6}] $yout $xo1 [expr {$yout + 3}] }
cuts via2 [expr {$xn0 - 0.4}] [expr {$yout + 0.2}] [expr {$xo1 - 0.2}] [expr {$yout + 2.8}]
cuts via3 [expr {$xn0 - 0.4}] [expr {$yout + 0.2}] [expr {$xo1 - 0.2}] [expr {$yout + 2.8}]
cut via1 $xst [expr {$yrst + [lindex $rst 1] + 0.28}]
lappend ports [list rfout m4 [expr {$xo1 - 2}] [expr {$yout + 0.2}] $xo1 [expr {$yout + 2.8}]]

# VSS
# Each column's last row of Re units and the dummies under it meet vss on a side strap to the band. The band
# runs under the Re stacks on Metal2 and Metal3, across the Rb units, and climbs both edges on Metal1 to
# Metal3 to the substrate ties over M1's row, which must lie within 20 um of its drains.
foreach tie $ties {
    lassign $tie x1 y1 x2 y2 xs
    foreach layer {m1 m2 m3} {
        rect $layer $x1 $y1 [expr {$xs + 2}] $y2
        rect $layer $xs $y2 [expr {$xs + 2}] $yband0
    }
    foreach layer {via1 via2} {
        cuts $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        cuts $layer [expr {$xs + 0.2}] [expr {$yband0 + 0.2}] [expr {$xs + 1.8}] [expr {$y2 - 0.2}]
    }
}

set xv0 [expr {$left - 3}]
set xv1 [expr {$xrst - 1.0}]
foreach layer {m2 m3} { rect $layer $xv0 $yband1 [expr {$xc + $cst + 0.6}] $yband0 }
cuts via2 [expr {$xv0 + 0.2}] [expr {$yband1 + 0.2}] [expr {$xc + $cst + 0.4}] [expr {$yband0 - 0.2}]
foreach xs [list $xv0 [expr {$xv1 - 2}]] {
    foreach layer {m1 m2 m3} { rect $layer $xs $yband1 [expr {$xs + 2}] [expr {$ytap + 0.78}] }
    cuts via1 [expr {$xs + 0.2}] [expr {$yband1 + 0.2}] [expr {$xs + 1.8}] [expr {$ytap + 0.58}]
    cuts via2 [expr {$xs + 0.2}] [expr {$yband1 + 0.2}] [expr {$xs + 1.8}] [expr {$ytap + 0.58}]
}
lappend ports [list vss m2 $xv0 $yband1 [expr {$xv0 + 2}] [expr {$yband1 + 2}]]

# BIAS
rect m2 [expr {$left - 0.5}] [expr {$yvb - 0.3}] [expr {[lindex [lsort -real $vbtaps] end] + 0.15}] [expr {$yvb + 0.3}]
lappend ports [list vb m2 [expr {$left - 0.5}] [expr {$yvb - 0.3}] [expr {$left + 0.5}] [expr {$yvb + 0.3}]]
if {[info exists mtaps]} {
    set mtaps [lsort -real $mtaps]
    wire m4 [lindex $mtaps 0] $ym [lindex $mtaps end] $ym 0.6
    lappend ports [list m m4 [expr {[lindex $mtaps 0] - 0.3}] [expr {$ym - 0.3}] [expr {[lindex $mtaps 0] + 0.3}] [expr {$ym + 0.3}]]
}

# COUPLING CAPS
# Two rows under the Q1 row: each pair of Q1 units has one cap in each row, spanning the pair, and each sense
# device has its cap under it in the first row. The top plates are on the bases, so that the bottom plates'
# substrate capacitance loads rfin and not the bases. A base of the first row rises to TopMetal1 over its cap's
# top edge. One of the second row comes down on Metal4, under the first row's bottom plate, to TopVia1 in the
# gap between the rows. The bottom plates meet on Metal5 for rfin.
set yc1 [expr {$ytop - 1.04 - $cunit}]
set yc2 [expr {$yc1 - 3.6 - $cunit}]
set ylink [expr {$yc1 - 2.1}]
set row 0
foreach site $sites {
    lassign $site name xb
    lassign [dict get $plan $name] kind collector e0 xl xr
    if {$kind eq "sense"} {
        set size $csense
        set x0 [expr {$e0 + 1.0 - $size / 2.0}]
        set y0 [expr {$ytop - 1.04 - $size}]
        place pa_rf_cs $x0 $y0
        rect m4 [expr {$xb - 0.15}] [expr {$ytop - 0.25}] [expr {$xb + 0.15}] [expr {$ytop + 0.25}]
        rect m5 [expr {$xb - 0.15}] [expr {$ytop - 0.15}] [expr {$xb + 0.15}] [expr {$ytop + 0.5}]
        cut via4 $xb $ytop
        topvia $xb [expr {$ytop + 0.5}] [expr {$y0 + $size - 1}]
        lappend plates [list $x0 $y0 $size]
        continue
    }
    if {$row == 0} {
        set pair [expr {$xr - $xl}]
        set x0 [expr {$xl + $pair - $cunit / 2.0}]
        place pa_rf_c $x0 $yc1
        rect m4 [expr {$xb - 0.15}] [expr {$ytop - 0.25}] [expr {$xb + 0.15}] [expr {$ytop + 0.25}]
        rect m5 [expr {$xb - 0.15}] [expr {$ytop - 0.15}] [expr {$xb + 0.15}] [expr {$ytop + 0.5}]
        cut via4 $xb $ytop
        topvia $xb [expr {$ytop + 0.5}] [expr {$yc1 + $cunit - 1}]
        lappend plates [list $x0 $yc1 $cunit]
    } else {
        place pa_rf_c $x0 $yc2
        wire m4 $xb $ytop $xb [expr {$ylink + 0.55}] 0.6
        rect m5 [expr {$xb - 0.31}] $ylink [expr {$xb + 0.31}] [expr {$ylink + 0.7}]
        cut via4 $xb [expr {$ylink + 0.55}]
        topvia $xb $ylink [expr {$yc2 + $cunit - 1}]
        lappend plates [list $x0 $yc2 $cunit]
        rect m5 [expr {$x0 + 1}] [expr {$yc2 + $cunit}] [expr {$x0 + 12}] $yc1
    }
    set row [expr {1 - $row}]
}
set ri [expr {$ytop - 1.04 - $csense / 2.0}]
set xi0 [lindex $plates 0 0]
set xi1 [expr {[lindex $plates end 0] + [lindex $plates end 2]}]
rect m5 [expr {$xi0 - 4}] [expr {$ri - 1.5}] $xi1 [expr {$ri + 1.5}]
lappend ports [list rfin m5 [expr {$xi0 - 4}] [expr {$ri - 1.5}] [expr {$xi0 - 1}] [expr {$ri + 1.5}]]

# SUBSTRATE TIES
set specs {}
foreach tie $ptaps {
    lassign $tie x1 y1 x2 y2
    set size [format %.2fu:l=%.2fu [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    if {![info exists tiecell($size)]} {
        set tiecell($size) pa_rf_tie[array size tiecell]
        lappend specs $tiecell($size):ptap1:w=$size
    }
    lappend placed [list $tiecell($size) $x1 $y1]
}
lappend specs pa_rf_tierow:ptap1:w=[format %.2f [expr {$xv1 - $xv0}]]u:l=0.78u
exec env TMPDIR=$tmp PYTHONDONTWRITEBYTECODE=1 $python layout/devices.py $build/pa_rf_ties.gds {*}$specs
gds read $build/pa_rf_ties.gds
load pa_rf -silent
foreach item $placed { place {*}$item }
place pa_rf_tierow $xv0 $ytap
rect m1 $xv0 $ytap $xv1 [expr {$ytap + 0.78}]

foreach item $cuts {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# NET LABELS AND PORTS
foreach item $nets {
    lassign $item name layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
foreach item $ports {
    lassign $item name layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

select top cell
gds write $build/pa_rf.gds
quit -noprompt
