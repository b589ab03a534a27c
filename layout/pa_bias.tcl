set build build/layout
set python $env(PYTHON_EXE)
# The kit's PCell library writes scratch modules into TMPDIR; each cell has its own, so that both can be drawn at once.
set tmp $build/pa_bias.tmp
file mkdir $tmp

# UNIT COUNTS
array set count {Mr 2 Mt 2 Mb 2 Pd 2 Pz 4 Pa 6 Pe4 6 Qd1 2 Q4 2 Q3d 6 Q3 1 R5 5 R4 1}

# DRAWING
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Contacts and vias are painted last, so that no later paint can break them. A 0.3 um square holds one cut
# with its enclosure.
set cuts {}
proc cut {layer x y {size 0.3}} {
    global cuts
    set h [expr {$size / 2.0}]
    lappend cuts [list $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc pad {layer x y} { rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

proc place {name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0 parent [um $x] [um $y]
}

# Units of several groups in one row, mirrored about the row's centre; odd units meet in the middle
proc centroid {groups} {
    set half {}
    set total 0
    foreach {name n} $groups {
        set want($name) [expr {$n / 2}]
        set got($name) 0
        incr total $want($name)
    }
    for {set i 1} {$i <= $total} {incr i} {
        set best ""
        set lag -1e9
        foreach {name n} $groups {
            if {$got($name) >= $want($name)} continue
            set d [expr {$want($name) * double($i) / $total - $got($name)}]
            if {$d > $lag} { set lag $d; set best $name }
        }
        lappend half $best
        incr got($best)
    }
    set middle {}
    foreach {name n} $groups { if {$n % 2} { lappend middle $name } }
    return [concat $half $middle [lreverse $half]]
}

# TRACKS AND SPINE
# Horizontal tracks are Metal2, pins reach them on Metal1 (or Metal3 from an emitter), and a net with tracks
# in several channels joins them on its own Metal3 spine at the left edge.
# vb and m carry the follower's and the stack's current to pa_rf, where a drop would shift Q1's bias, so their
# tracks are wide. A channel returns the height where the next row may start.
set pitch 0.7
array set wide {vb 1.5 m 1.5}
proc channel {y names} {
    global track net lo hi pitch wide width
    foreach name $names {
        set width($name) [expr {[info exists wide($name)] ? $wide($name) : 0.3}]
        set y [expr {$y + ($width($name) - 0.3) / 2.0}]
        set track($name) $y
        set net($name) [lindex [split $name .] 0]
        set lo($name) 1e9
        set hi($name) -1e9
        set y [expr {$y + $pitch + ($width($name) - 0.3) / 2.0}]
    }
    return $y
}

proc reach {name x} {
    global lo hi
    if {$x < $lo($name)} { set lo($name) $x }
    if {$x > $hi($name)} { set hi($name) $x }
}

# Metal1 from a pin at (x, y) to a track, w wide
proc tap {name x y {w 0.3}} {
    global track
    set ty $track($name)
    rect m1 [expr {$x - $w / 2.0}] [expr {min($y, $ty - 0.15)}] [expr {$x + $w / 2.0}] [expr {max($y, $ty + 0.15)}]
    cut via1 $x $ty
    reach $name $x
}

# Metal3 from an emitter's Metal2 at (x, y) to a track
proc drop {name x y} {
    global track
    set ty $track($name)
    cut via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
    cut via2 $x $ty
    reach $name $x
}

# Metal1 from a pin to a rail
proc rail {y1 x y2 {w 0.16}} {
    rect m1 [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

set spine {pdb iref pg z q c3 vb c4}
set x 0.6
foreach name $spine {
    set spinex($name) $x
    set x [expr {$x + 0.8}]
}

# FLOORPLAN
# Rows from the bottom: vss rail, nmos gate channel, nmos row with the resistors, channel b, npn row,
# channel a, pmos row, pmos gate channel, vdd rail. The caps lie over all of it on Metal5 and TopMetal1.
set left 8.0
set ygate 2.7
channel $ygate {pd cg pdb.n iref.n}
set yn 6.0
set ylow 11.2
set yq [expr {[channel $ylow {c3.b z.n pg.b nt iref.b c4.b vb e3 e3d m q.b z.b}] + 0.7}]
set ya [expr {$yq + 1.4}]
set yp [channel $ya {c3.a q.a c4.a z.a q.p z.p c4.p n4.p pg.p}]
set ypg [expr {$yp + 11.3}]
set yvdd [channel $ypg {pg.g pdb.p}]

# MOS units: s and d strips and gate pad, with the gate contact on the outer side of the row
proc strip {x l k} { return [expr {$x + $k * ($l + 0.38) + 0.15}] }
proc gate {x l y side} {
    set xg [expr {$x + 0.34}]
    set yg [expr {$side > 0 ? $y + 0.45 : $y - 0.45}]
    rect poly $xg [expr {$yg - 0.25}] [expr {$xg + $l}] [expr {$yg + 0.25}]
    rect poly $xg [expr {min($y, $yg)}] [expr {$xg + $l}] [expr {max($y, $yg)}]
    set xc [expr {$xg + $l / 2.0}]
    cut pc $xc $yg
    return [list $xc $yg]
}

# KIT DEVICES
exec env TMPDIR=$tmp PYTHONDONTWRITEBYTECODE=1 $python layout/devices.py $build/pa_bias_devices.gds \
    pa_bias_nmirror:nmosHV:w=4u:l=2u:ng=1 pa_bias_n4:nmosHV:w=4u:l=0.45u:ng=1 \
    pa_bias_n2:nmosHV:w=2u:l=0.45u:ng=1 pa_bias_nbleed:nmosHV:w=0.4u:l=2u:ng=1 \
    pa_bias_pmirror:pmosHV:w=6u:l=1u:ng=1 pa_bias_p2:pmosHV:w=2u:l=0.45u:ng=1 pa_bias_pe4:pmosHV:w=10u:l=0.45u:ng=1 \
    pa_bias_pc4:pmosHV:w=20u:l=0.45u:ng=2 pa_bias_r:rppd:w=0.5u:l=4u:b=0 \
    pa_bias_cvb:cmim:w=58u:l=58u pa_bias_cq:cmim:w=36u:l=36u pa_bias_cc4:cmim:w=26u:l=26u
gds readonly true
gds read $build/pa_bias_devices.gds
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load pa_bias -silent
set yrail 1.0

# NMOS ROW
# The mirror on iref sits between two dummies, then the switches and Mbl, in falling width so that the
# thick-oxide marker has no notch. Gates go down to the gate channel and sources on vss to the rail.
set x $left
array set drainof {Mr iref.b Mt nt Mb vb}
foreach unit [concat dummy [centroid [list Mr $count(Mr) Mt $count(Mt) Mb $count(Mb)]] dummy] {
    set x0 [expr {$x + 0.27}]
    place pa_bias_nmirror $x0 $yn
    lassign [gate $x0 2 $yn -1] xg yg
    rail [expr {$yn + 4}] [strip $x0 2 0] $yrail
    if {$unit eq "dummy"} {
        rail [expr {$yn + 4}] [strip $x0 2 1] $yrail
        rail $yg $xg $yrail 0.3
    } else {
        tap $drainof($unit) [strip $x0 2 1] $yn 0.16
        tap iref.n $xg $yg
    }
    set x [expr {$x + 3.22}]
}

foreach {name source drain gate w} {
    pa_bias_n4 nt pg.b pdb.n 4
    pa_bias_n4 c3.b z.n cg 4
    pa_bias_n2 vss z.n pd 2
    pa_bias_n2 vss vb pd 2
    pa_bias_n2 vss c4.b pd 2
} {
    set x0 [expr {$x + 0.27}]
    place $name $x0 $yn
    lassign [gate $x0 0.45 $yn -1] xg yg
    if {$source eq "vss"} {
        rail [expr {$yn + $w}] [strip $x0 0.45 0] $yrail
    } else {
        tap $source [strip $x0 0.45 0] $yn 0.16
    }
    tap $drain [strip $x0 0.45 1] $yn 0.16
    tap $gate $xg $yg
    set x [expr {$x + 1.67}]
}

set x0 [expr {$x + 0.27}]
place pa_bias_nbleed $x0 $yn
lassign [gate $x0 2 $yn -1] xg yg
rail [expr {$yn + 0.4}] [strip $x0 2 0] $yrail
tap c3.b [strip $x0 2 1] $yn 0.16
tap iref.n $xg $yg
set x [expr {$x + 3.22}]

# RESISTORS
# R4 among the R5 units between dummies. R5's units are joined on Metal2, alternately at the bottom and the
# top, so a link can pass over R4's own Metal1.
set x [expr {$x + 1.0}]
set ybottom [expr {$yn - 0.28}]
set ytop [expr {$yn + 4.28}]
set chain {}
foreach unit [concat dummy [centroid [list R5 $count(R5) R4 $count(R4)]] dummy] {
    place pa_bias_r $x $yn
    set xc [expr {$x + 0.25}]
    switch $unit {
        dummy { rail [expr {$yn + 4.43}] $xc $yrail 0.46 }
        R4 {
            tap e3d $xc $ytop
            rail $ybottom $xc $yrail 0.3
        }
        R5 { lappend chain $xc }
    }
    set x [expr {$x + 1.3}]
}
set right $x
tap e3 [lindex $chain 0] $ytop
set end bottom
for {set i 1} {$i < [llength $chain]} {incr i} {
    set y [expr {$i % 2 ? $ybottom : $ytop}]
    set end [expr {$i % 2 ? "top" : "bottom"}]
    cut via1 [lindex $chain $i-1] $y
    cut via1 [lindex $chain $i] $y
    rect m2 [expr {[lindex $chain $i-1] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $chain $i] + 0.15}] [expr {$y + 0.15}]
}
if {$end eq "bottom"} {
    rail $ybottom [lindex $chain end] $yrail 0.3
} else {
    cut via1 [lindex $chain end] $ytop
    cut via1 $right $ytop
    rect m2 [expr {[lindex $chain end] - 0.15}] [expr {$ytop - 0.15}] [expr {$right + 0.15}] [expr {$ytop + 0.15}]
    rail $ytop $right $yrail 0.3
}

# NPN ROW
# Qd1 with Q4, and Q3d with Q3, each group about its own centre between dummies. Collectors go up to channel a,
# bases down to channel b, emitters down on Metal3. A dummy's pins are tied to its ring.
array set pins {Qd1 {z.a z.b m} Q4 {c4.a z.b vb} Q3d {q.a q.b e3d} Q3 {c3.a q.b e3}}
set x $left
foreach unit [concat dummy [centroid [list Qd1 $count(Qd1) Q4 $count(Q4)]] dummy \
        [centroid [list Q3d $count(Q3d) Q3 $count(Q3)]] dummy] {
    set xc [expr {$x + 3.35}]
    place npn13G2 $xc $yq
    if {$unit eq "dummy"} {
        foreach {y1 y2} {1.01 1.25 -0.1 0.1 -1.26 -1.02} {
            rect m1 [expr {$xc + 0.3}] [expr {$yq + $y1}] [expr {$xc + 2.8}] [expr {$yq + $y2}]
        }
    } else {
        lassign $pins($unit) collector base emitter
        tap $collector $xc [expr {$yq + 1.13}]
        tap $base $xc [expr {$yq - 1.14}]
        drop $emitter $xc $yq
    }
    set x [expr {$x + 6.7}]
}
set right [expr {max($right, $x)}]

# Each ring is contacted along both sides. Neighbouring sides share one Metal1 strip, which drops on Metal3 to
# the vss bar over the rail.
set ybar 1.0
for {set xb $left} {$xb < $x + 0.1} {set xb [expr {$xb + 6.7}]} {
    set sides {}
    if {$xb > $left + 0.1} { lappend sides [expr {$xb - 0.45}] }
    if {$xb < $x - 0.1} { lappend sides [expr {$xb + 0.45}] }
    set x1 [expr {[lindex $sides 0] - 0.18}]
    set x2 [expr {[lindex $sides end] + 0.18}]
    set xm [expr {($x1 + $x2) / 2.0}]
    rect m1 $x1 [expr {$yq - 3.06}] $x2 [expr {$yq + 3.51}]
    foreach xs $sides {
        lappend cuts [list psc [expr {$xs - 0.15}] [expr {$yq - 2.98}] [expr {$xs + 0.15}] [expr {$yq + 3.43}]]
    }
    pad m2 $xm $yq
    cut via1 $xm $yq
    cut via2 $xm $yq
    rect m3 [expr {$xm - 0.15}] $ybar [expr {$xm + 0.15}] [expr {$yq + 0.15}]
}

# PMOS ROW
# The mirror from pg sits between two dummies, then Poff and the diode Pc4. Gates go up to the gate channel,
# sources up to the rail and drains down to channel a.
set x $left
set ytop [expr {$yp + 6}]
set yrail [expr {$yvdd + 1.0}]
array set drainof {Pd pg.p Pz z.p Pa q.p}
foreach unit [concat dummy [centroid [list Pd $count(Pd) Pz $count(Pz) Pa $count(Pa)]] dummy] {
    set x0 [expr {$x + 0.62}]
    place pa_bias_pmirror $x0 $yp
    lassign [gate $x0 1 $ytop 1] xg yg
    rail $yp [strip $x0 1 0] $yrail
    if {$unit eq "dummy"} {
        rail $yp [strip $x0 1 1] $yrail
        rail $yg $xg $yrail 0.3
    } else {
        tap $drainof($unit) [strip $x0 1 1] $ytop 0.16
        tap pg.g $xg $yg
    }
    set x [expr {$x + 2.92}]
}

set x0 [expr {$x + 0.62}]
place pa_bias_p2 $x0 $yp
lassign [gate $x0 0.45 [expr {$yp + 2}] 1] xg yg
rail $yp [strip $x0 0.45 0] $yrail
tap pg.p [strip $x0 0.45 1] [expr {$yp + 2}] 0.16
tap pdb.p $xg $yg
set x [expr {$x + 2.37}]

# Pe4 feeds Pc4's sources on n4
for {set i 0} {$i < $count(Pe4)} {incr i} {
    set x0 [expr {$x + 0.62}]
    place pa_bias_pe4 $x0 $yp
    lassign [gate $x0 0.45 [expr {$yp + 10}] 1] xg yg
    rail $yp [strip $x0 0.45 0] $yrail
    tap n4.p [strip $x0 0.45 1] [expr {$yp + 10}] 0.16
    tap pg.g $xg $yg
    set x [expr {$x + 2.37}]
}

# Pc4's two gates meet on a poly bar above the channel, contacted over the drain
set x0 [expr {$x + 0.62}]
set ytop [expr {$yp + 10}]
place pa_bias_pc4 $x0 $yp
rect poly [expr {$x0 + 0.34}] [expr {$ytop + 0.18}] [expr {$x0 + 1.62}] [expr {$ytop + 0.78}]
cut pc [strip $x0 0.45 1] [expr {$ytop + 0.48}]
tap c4.p [strip $x0 0.45 1] [expr {$ytop + 0.48}] 0.16
tap n4.p [strip $x0 0.45 0] [expr {$yp + 10}] 0.16
tap n4.p [strip $x0 0.45 2] [expr {$yp + 10}] 0.16
set x [expr {$x + 1.96 + 1.24}]
set right [expr {max($right, $x)}]
rect nwell $left [expr {$yp - 0.62}] $x [expr {$yvdd + 2.0}]

# RAILS AND TAPS
exec env TMPDIR=$tmp PYTHONDONTWRITEBYTECODE=1 $python layout/devices.py $build/pa_bias_taps.gds \
    pa_bias_ptap:ptap1:w=[format %.2f [expr {$right - $left}]]u:l=0.78u \
    pa_bias_ntap:ntap1:w=[format %.2f [expr {$x - $left - 0.8}]]u:l=1u
gds read $build/pa_bias_taps.gds
load pa_bias -silent
place pa_bias_ptap $left 0.61
rect m1 $left 0 $right 2.0
place pa_bias_ntap [expr {$left + 0.4}] [expr {$yvdd + 0.5}]
rect m1 $left $yvdd $x [expr {$yvdd + 2.0}]

# CAPS
# The bottom plates of Cvb and Cq are vss and reach the rail through via stacks. Each top plate leaves on
# TopMetal1 beside its cap and comes down to Metal4: Cvb to the vb spine, Cq to the q track of channel a, and Cc4,
# left of the spines, to the c4 spine. Cc4's bottom plate meets vb's Metal5 beside it.
set xcap 3.5
set ycap 2.6
set xq [expr {max($xcap + 58 + 1.5, $right - 36)}]
set xc4 -28.5
place pa_bias_cvb $xcap $ycap
place pa_bias_cq $xq $ycap
place pa_bias_cc4 $xc4 $ycap
rect m5 [expr {$xcap - 0.6}] 0.2 [expr {$xq + 36.6}] [expr {$ycap - 0.4}]
for {set xs [expr {$left + 2}]} {$xs < $right - 1} {set xs [expr {$xs + 6}]} {
    foreach layer {m2 m3 m4} { pad $layer $xs 1.0 }
    foreach layer {via1 via2 via3 via4} { cut $layer $xs 1.0 }
}
rect m3 $left [expr {$ybar - 0.4}] $right [expr {$ybar + 0.4}]

set y $track(vb)
rect m6 -0.6 [expr {$y - 1.0}] [expr {$xcap + 1.0}] [expr {$y + 1.0}]
rect m5 [expr {$xc4 + 26}] [expr {$y - 0.6}] 2.2 [expr {$y + 0.6}]
cut via5 0.2 $y 0.62
cut via4 1.6 $y
rect m4 1.4 [expr {$y - 0.3}] [expr {$spinex(vb) + 0.2}] [expr {$y + 0.3}]
cut via3 $spinex(vb) $y

set y $track(c4.a)
rect m6 [expr {$xc4 + 25}] [expr {$y - 1.0}] 1.2 [expr {$y + 1.0}]
rect m5 -0.6 [expr {$y - 0.6}] 2.2 [expr {$y + 0.6}]
cut via5 0.2 $y 0.62
cut via4 1.6 $y
rect m4 1.4 [expr {$y - 0.3}] [expr {$spinex(c4) + 0.2}] [expr {$y + 0.3}]
cut via3 $spinex(c4) $y

set y $track(q.p)
set xe [expr {$xq + 36}]
set xr [expr {$right + 1.0}]
rect m6 [expr {$xe - 1.0}] [expr {$y - 1.0}] [expr {$xe + 3.8}] [expr {$y + 1.0}]
rect m5 [expr {$xe + 1.0}] [expr {$y - 0.6}] [expr {$xe + 3.8}] [expr {$y + 0.6}]
cut via5 [expr {$xe + 3.0}] $y 0.62
cut via4 [expr {$xe + 1.6}] $y
rect m4 [expr {$xr - 0.2}] [expr {$y - 1.0}] [expr {$xe + 1.8}] [expr {$y + 1.0}]
pad m3 $xr $y
cut via3 $xr $y
cut via2 $xr $y
reach q.p $xr

# TRACKS AND SPINE
foreach name {pd cg m vb} { reach $name 0.3 }
foreach name [array names track] {
    if {[info exists spinex($net($name))]} { reach $name $spinex($net($name)) }
    set h [expr {$width($name) / 2.0}]
    rect m2 [expr {$lo($name) - 0.15}] [expr {$track($name) - $h}] [expr {$hi($name) + 0.15}] [expr {$track($name) + $h}]
}
foreach name $spine {
    set ys {}
    foreach t [array names track] { if {$net($t) eq $name} { lappend ys $track($t) } }
    set ys [lsort -real $ys]
    set xs $spinex($name)
    rect m3 [expr {$xs - 0.15}] [expr {[lindex $ys 0] - 0.25}] [expr {$xs + 0.15}] [expr {[lindex $ys end] + 0.25}]
    foreach y $ys { cut via2 $xs $y }
}

foreach item $cuts {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin vdd m1 $left $yvdd [expr {$left + 2}] [expr {$yvdd + 2}]
pin vss m1 $left 0 [expr {$left + 2}] 2.0
foreach name {pd cg m vb} {
    pin $name m2 0.3 [expr {$track($name) - 0.15}] 1.0 [expr {$track($name) + 0.15}]
}
pin iref m3 [expr {$spinex(iref) - 0.15}] $track(iref.n) [expr {$spinex(iref) + 0.15}] [expr {$track(iref.n) + 1}]
pin pdb m3 [expr {$spinex(pdb) - 0.15}] $track(pdb.n) [expr {$spinex(pdb) + 0.15}] [expr {$track(pdb.n) + 1}]
pin q m3 [expr {$spinex(q) - 0.15}] $track(q.b) [expr {$spinex(q) + 0.15}] [expr {$track(q.b) + 1}]

select top cell
gds write $build/pa_bias.gds
quit -noprompt
