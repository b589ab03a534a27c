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
set req 3.25                  ;# Q1's Re units, wider for 58 ohm a unit
set rel 0.5
set kinds [list \
    q1      [list 5 1 40 2 2 $req] \
    sense   [list 1 5 40 5 1 $rew] \
    replica [list 1 5 20 1 3 $rew]]
set q1count 8
set sense {Q2 q}              ;# sense devices and their collectors, in the middle of the Q1 row
set replicas 1                ;# Qd2 units left of the sense devices, collectors on m; as many dummies right of them
set m1width 96                ;# um of gate in each M1 unit, one unit over each Q1 unit
set finger 6                  ;# um a finger
set rg {8 0.5}                ;# gate resistor of each M1 unit, w and l
set rst {2 6.9}
set rd {6 2}
set cd 12
set cunit 25                  ;# Q1's coupling caps, square, um a side
set csense 11.2
set cst 36

set ng [expr {int(round($m1width / $finger))}]
dict set kinds dummy [dict get $kinds replica]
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
    pa_rf_m1:nmosHV:w=${m1width}u:l=0.45u:ng=$ng pa_rf_rg:rppd:w=[lindex $rg 0]u:l=[lindex $rg 1]u:b=0 \
    {*}[lmap l $lengths {string cat pa_rf_rb[tag $l]:rppd:w=${rbw}u:l=${l}u:b=0}] \
    {*}[lmap w $widths {string cat pa_rf_re[tag $w]:rppd:w=${w}u:l=${rel}u:b=0}] \
    pa_rf_rst:rppd:w=[lindex $rst 0]u:l=[lindex $rst 1]u:b=0 pa_rf_rd:rppd:w=[lindex $rd 0]u:l=[lindex $rd 1]u:b=0 \
    pa_rf_c:cmim:w=${cunit}u:l=${cunit}u pa_rf_cs:cmim:w=${csense}u:l=${csense}u pa_rf_cst:cmim:w=${cst}u:l=${cst}u \
    pa_rf_cd:cmim:w=${cd}u:l=${cd}u
gds readonly true
gds read $build/pa_rf_devices.gds
load pa_rf -silent

# COLUMNS
# From the left: half of Q1, the replicas, the sense devices, as many dummy replicas, the other half of Q1, so
# that the sense devices sit at Q1's centroid. Each column holds an npn13G2 with its Rb units on the left,
# between dummies, and its Re units stacked under the emitter with dummies below, so every ballast unit sees
# the same neighbours.
set columns {}
for {set i 0} {$i < $q1count / 2} {incr i} { lappend columns [list Q1[format %c [expr {97 + $i}]] q1 x] }
set names {}
for {set i 0} {$i < $replicas} {incr i} { lappend names Qd2[format %c [expr {97 + $i}]] }
foreach name $names { lappend columns [list $name replica m] }
foreach {name collector} $sense { lappend columns [list $name sense $collector] }
for {set i 0} {$i < $replicas} {incr i} { lappend columns [list Qdummy[format %c [expr {97 + $i}]] dummy vss] }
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
    if {$kind eq "q1"} { set xr [expr {max($xr, $ng * 0.83 + 0.3 + 1.45 + $xl)}] }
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
    # Q1's collector leaves on Metal2 for M1's sources, so that the substrate ring's Metal1 can pass under it.
    # The dummy has every terminal on vss.
    place [expr {$nx > 1 ? "pa_rf_q1" : "pa_rf_q2"}] $e0 0
    if {$kind eq "q1"} {
        rect m1 [expr {$e0 - 0.925}] 1.02 $er 2.6
        cuts via1 [expr {$e0 - 0.8}] 1.15 [expr {$er - 0.125}] 2.45
    } elseif {$kind eq "dummy"} {
        rect m1 [expr {$e0 - 0.925}] 1.01 [expr {$e0 + 0.925}] 3.3
        rect m1 [expr {$e0 - 0.35}] -1.1 [expr {$e0 + 0.35}] -0.7
        rect m1 [expr {$e0 - 0.85}] -2.9 [expr {$e0 - 0.55}] -1.02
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

    # SUBSTRATE RING
    # Contacts and Metal1 on the npn cell's own ring. The top side meets the vss plate under M1's x bus; the
    # bottom side leaves a gap where the base crosses on Metal1.
    set rr [expr {$e0 + 1.85 * ($nx - 1) + 3.15}]
    set rl [expr {$e0 - 3.15}]
    foreach {x1 y1 x2 y2} [list $rl -3.13 [expr {$rl + 0.5}] 3.58 [expr {$rr - 0.5}] -3.13 $rr 3.58 \
            $rl 3.08 $rr 3.58 $rl -3.13 [expr {$e0 - 1.1}] -2.63 [expr {$e0 - 1.1}] -3.13 $rr -2.63] {
        if {$x1 == $e0 - 1.1 && $kind ne "dummy"} { set x1 [expr {$e0 - 0.3}] }
        rect m1 $x1 $y1 $x2 $y2
        cuts psc [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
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
        if {$k == 0 || $k == $rbn + 1 || $kind eq "dummy"} {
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
    } elseif {$kind ne "dummy"} {
        rect m1 [expr {$xfar - 0.15}] $yvb [expr {$xfar + 0.15}] $ybottom
        cut via1 $xfar $yvb
        lappend vbtaps $xfar
        stack $xb $ytop 4
        lappend sites [list $name $xb]
    }

    # EMITTER BALLAST
    # The emitter's Metal2 comes down over the base bar onto the first row of units. The dummies' lower ends
    # sit on the vss plate; the last row's ties to vss are drawn with the band.
    # Each head's Metal1 is raised above the unit for two rows of Via1 cuts.
    if {$kind ne "dummy"} {
        rect m2 [expr {$e0 - 0.925}] -2.6 $er -0.785
        lappend nets [list [emitter $name] m2 [expr {$e0 - 0.925}] -2.6 $er -0.785]
        rect m2 [expr {$e0 - 0.3}] [expr {$ytop - 0.15}] [expr {max($er, $xe + $width)}] -2.6
    }
    set xs [expr {$xe + $width + 0.3}]
    for {set j 0} {$j <= $ren} {incr j} {
        set y [expr {$yre - $j * $pitch}]
        for {set i 0} {$i < $rep} {incr i} {
            set x0 [expr {$xe + $i * ($unitw + 1.0)}]
            place pa_rf_re[tag $unitw] $x0 $y
            if {$kind eq "dummy"} {
                rect m1 [expr {$x0 + 0.02}] [expr {$y - 0.43}] [expr {$x0 + $unitw - 0.02}] [expr {$y + 0.93}]
            } elseif {$j == 0} {
                rect m1 [expr {$x0 + 0.02}] [expr {$ytop - 0.15}] [expr {$x0 + $unitw - 0.02}] [expr {$ytop + 0.55}]
                cuts via1 [expr {$x0 + 0.05}] [expr {$ytop - 0.1}] [expr {$x0 + $unitw - 0.05}] [expr {$ytop + 0.5}]
            }
        }
        set link [list [expr {$xe + 0.02}] [expr {$y - $pitch + 0.63}] [expr {$xe + $width - 0.02}] [expr {$y - 0.13}]]
        if {$kind eq "dummy" && $j < $ren} {
        } elseif {$j < $ren - 1} {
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
# One M1 unit stands over each Q1 unit, so x carries no current sideways. Q1's collector rises on a Metal2
# plate over the substrate rings to a Metal1 bar that takes the unit's source strips. Sources stay on Metal1
# alone. Drains rise on Metal2 strips that meet the device's Metal1 only at a few Via1 islands, so drain and
# source run side by side only where the kit's device draws them. Each unit's gates meet on a poly bar and
# reach cg through their own rppd, whose far heads sit under a Metal3 to Metal5 bus fed at its middle.
set yring0 4.2                                       ;# M1's p-tap ring, lower side
set ysb0 5.4                                         ;# source bar
set ysb1 6.0
set yn 6.4                                           ;# M1's active
set yg [expr {$yn + $finger + 0.45}]                 ;# gate poly bar
set yrg [expr {$yg + 1.2}]                           ;# gate resistors
set yring1 [expr {$yrg + [lindex $rg 1] + 1.33}]     ;# p-tap ring, upper side
set ycg0 [expr {$yrg + 0.4}]                         ;# cg bus
set ycg1 [expr {$ycg0 + 5}]
set yd0 [expr {$ycg1 + 0.5}]                         ;# drain landing and the rfout bus
set yd1 [expr {$yd0 + 2.4}]
set yout1 [expr {$yd0 + 5}]
set unit [expr {$ng * 0.83 + 0.3}]

set units {}
foreach column $columns {
    lassign [dict get $plan [lindex $column 0]] kind collector e0
    if {$kind eq "q1"} { lappend units [expr {$e0 + 1.85 * 2 - $unit / 2.0}] }
}
set groups [list [lrange $units 0 [expr {$q1count / 2 - 1}]] [lrange $units [expr {$q1count / 2}] end]]
foreach group $groups {
    rect m2 [lindex $group 0] 1.02 [expr {[lindex $group end] + $unit}] $ysb1
}
rect m2 [expr {[lindex $groups 0 end] + $unit - 1}] 3.3 [expr {[lindex $groups 1 0] + 1}] 4.5
rect m1 $left 3.08 $right [expr {$yring0 + 0.78}]

foreach x0 $units {
    place pa_rf_m1 $x0 $yn
    rect m1 [expr {$x0 - 0.05}] $ysb0 [expr {$x0 + $unit + 0.05}] $ysb1
    cuts via1 [expr {$x0 + 0.1}] [expr {$ysb0 + 0.1}] [expr {$x0 + $unit - 0.1}] [expr {$ysb1 - 0.1}]
    rect poly [expr {$x0 + 0.34}] [expr {$yg - 0.25}] [expr {$x0 + 0.34 + ($ng - 1) * 0.83 + 0.45}] [expr {$yg + 0.25}]
    for {set k 0} {$k <= $ng} {incr k} {
        set xs [expr {$x0 + 0.15 + $k * 0.83}]
        if {$k < $ng} {
            rect poly [expr {$xs + 0.19}] [expr {$yn + $finger}] [expr {$xs + 0.64}] $yg
            cut pc [expr {$xs + 0.415}] $yg
        }
        if {$k % 2 == 0} {
            rect m1 [expr {$xs - 0.2}] [expr {$ysb1 - 0.1}] [expr {$xs + 0.2}] [expr {$yn + $finger}]
        } else {
            rect m2 [expr {$xs - 0.15}] $yn [expr {$xs + 0.15}] $yd1
            for {set y [expr {$yn + 0.6}]} {$y < $yn + $finger} {set y [expr {$y + 1.7}]} { cut via1 $xs $y }
        }
    }

    # Gate bar, the unit's gate resistor and its taps to the cg bus
    set xr0 [expr {$x0 + ($unit - [lindex $rg 0]) / 2.0}]
    rect m1 [expr {$x0 + 0.2}] [expr {$yg - 0.15}] [expr {$x0 + $unit - 0.2}] [expr {$yg + 0.15}]
    rect m1 [expr {$xr0 + 0.02}] [expr {$yg - 0.15}] [expr {$xr0 + [lindex $rg 0] - 0.02}] [expr {$yrg - 0.13}]
    place pa_rf_rg $xr0 $yrg
    for {set k 2} {$k < $ng} {incr k 4} { stack [expr {$x0 + 0.15 + $k * 0.83}] [expr {$yrg + [lindex $rg 1] + 0.28}] 5 }

    # Drain landing, up to the rfout bus on TopMetal1
    rect m2 [expr {$x0 - 0.05}] $yd0 [expr {$x0 + $unit + 0.05}] $yd1
    foreach layer {m3 m4 m5} { rect $layer [expr {$x0 - 0.05}] $yd0 [expr {$x0 + $unit + 0.05}] $yd1 }
    foreach layer {via2 via3 via4} { cuts $layer [expr {$x0 + 0.1}] [expr {$yd0 + 0.1}] [expr {$x0 + $unit - 0.1}] [expr {$yd1 - 0.1}] }
    cuts via5 [expr {$x0 + 0.5}] [expr {$yd0 + 0.5}] [expr {$x0 + $unit - 0.5}] [expr {$yd1 - 0.3}]
}
set xm0 [lindex $units 0]
set xm1 [expr {[lindex $units end] + $unit}]
set xmid [expr {($left + $right) / 2.0}]
foreach layer {m3 m4 m5} { rect $layer $xm0 $ycg0 $xm1 $ycg1 }
lappend ports [list cg m5 [expr {$xmid - 1}] $ycg0 [expr {$xmid + 1}] $ycg1]

# STABILISER
# Rst and Rd hang from the rfout bus at the right end. Each foot rises to TopMetal1, which runs down onto the
# top plate of its cap. Cst sits over the end of the vss band and reaches it through a tab of its bottom
# plate; Cd sits above Cst, and its bottom plate reaches Cst's on Metal5.
proc hang {cell x w l yhead ybus} {
    set y [expr {$yhead - $l - 0.28}]
    place $cell $x $y
    set xc [expr {$x + $w / 2.0}]
    set foot [expr {$y - 0.28}]
    foreach yv [list $yhead $foot] {
        for {set i 2} {$i <= 5} {incr i} { rect m$i [expr {$x + 0.02}] [expr {$yv - 0.4}] [expr {$x + $w - 0.02}] [expr {$yv + 0.4}] }
        foreach layer {via1 via2 via3 via4} { cuts $layer [expr {$x + 0.1}] [expr {$yv - 0.15}] [expr {$x + $w - 0.1}] [expr {$yv + 0.15}] }
    }
    rect m5 [expr {$x + 0.02}] $yhead [expr {$x + $w - 0.02}] [expr {$ybus + 0.75}]
    foreach yv [list $ybus $foot] {
        cuts via5 [expr {$x + 0.5}] [expr {$yv - 0.65}] [expr {$x + $w - 0.5}] [expr {$yv + 0.65}]
    }
    rect m5 [expr {$x + 0.02}] [expr {$foot - 0.75}] [expr {$x + $w - 0.02}] [expr {$foot + 0.75}]
    rect m6 [expr {$x + 0.08}] [expr {$foot - 1.07}] [expr {$x + $w - 0.08}] [expr {$foot + 1.07}]
    return [list $xc $foot]
}
set xrst [expr {$right + 4.0}]
lassign [hang pa_rf_rst $xrst {*}$rst [expr {$yd0 - 2.0}] [expr {$yd0 + 1.5}]] xst yst
set xc [expr {$xrst + 2.5}]
set yc0 [expr {$yband1 + 2.5}]
place pa_rf_cst $xc $yc0
rect m6 [expr {$xst - 1.0}] [expr {$yc0 + $cst - 3}] [expr {$xc + 3}] [expr {$yst + 1.07}]
rect m5 [expr {$xc - 0.6}] [expr {$yband1 + 0.2}] [expr {$xc + $cst + 0.6}] [expr {$yc0 - 0.6}]
rect m4 [expr {$xc - 0.6}] $yband1 [expr {$xc + $cst + 0.6}] [expr {$yc0 - 0.8}]
cuts via4 [expr {$xc - 0.3}] [expr {$yband1 + 0.5}] [expr {$xc + $cst + 0.3}] [expr {$yc0 - 1.0}]
cuts via3 [expr {$xc - 0.3}] [expr {$yband1 + 0.3}] [expr {$xc + $cst + 0.3}] [expr {$yc0 - 1.0}]

set xcd [expr {$xc + $cst - $cd - 2}]
set ycd [expr {$yc0 + $cst + 2.5}]
place pa_rf_cd $xcd $ycd
rect m5 [expr {$xcd + 2}] [expr {$yc0 + $cst - 1}] [expr {$xcd + $cd - 2}] [expr {$ycd + 1}]
set xrd [expr {$xcd + ($cd - [lindex $rd 0]) / 2.0}]
lassign [hang pa_rf_rd $xrd {*}$rd [expr {$yd0 - 2.0}] [expr {$yd0 + 1.5}]] xdd ydd
rect m6 [expr {$xdd - 1.0}] [expr {$ycd + $cd - 3}] [expr {$xdd + 1.0}] [expr {$ydd + 1.07}]

# RFOUT BUS
set xo1 [expr {$xrd + [lindex $rd 0] + 2}]
rect m6 [expr {$xm0 - 0.1}] $yd0 $xo1 $yout1
lappend ports [list rfout m6 [expr {$xo1 - 2}] $yd0 $xo1 $yout1]

# VSS
# Each column's last row of Re units and the dummies under it meet vss on a side strap to the band. The band
# runs under the Re stacks on Metal2 and Metal3, across the Rb units, and climbs both edges on Metal1 to
# Metal3 to the p-tap ring around M1, whose lower side lies on the vss plate over the npn rings.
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
set xv1 [expr {$right + 3}]
foreach layer {m2 m3} { rect $layer $xv0 $yband1 [expr {$xc + $cst + 0.6}] $yband0 }
cuts via2 [expr {$xv0 + 0.2}] [expr {$yband1 + 0.2}] [expr {$xc + $cst + 0.4}] [expr {$yband0 - 0.2}]
foreach xs [list $xv0 [expr {$xv1 - 2}]] {
    foreach layer {m1 m2 m3} { rect $layer $xs $yband1 [expr {$xs + 2}] [expr {$yring1 + 0.78}] }
    cuts via1 [expr {$xs + 0.2}] [expr {$yband1 + 0.2}] [expr {$xs + 1.8}] [expr {$yring1 + 0.58}]
    cuts via2 [expr {$xs + 0.2}] [expr {$yband1 + 0.2}] [expr {$xs + 1.8}] [expr {$yring1 + 0.58}]
}
lappend ports [list vss m3 $xv0 $yband1 [expr {$xv0 + 2}] $yband0]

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
        # The base's TopMetal1 strip must lie wholly inside the cap's, or the two leave a notch
        set x0 [expr {$xb - 1.55}]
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
lappend specs pa_rf_ringh:ptap1:w=[format %.2f [expr {$xv1 - $xv0}]]u:l=0.78u \
    pa_rf_ringv:ptap1:w=2u:l=[format %.2f [expr {$yring1 - $yring0 - 0.78}]]u
exec env TMPDIR=$tmp PYTHONDONTWRITEBYTECODE=1 $python layout/devices.py $build/pa_rf_ties.gds {*}$specs
gds read $build/pa_rf_ties.gds
load pa_rf -silent
foreach item $placed { place {*}$item }
foreach y [list $yring0 $yring1] {
    place pa_rf_ringh $xv0 $y
    rect m1 $xv0 $y $xv1 [expr {$y + 0.78}]
}
foreach x [list $xv0 [expr {$xv1 - 2}]] { place pa_rf_ringv $x [expr {$yring0 + 0.78}] }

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
