# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/merged_mixer.tcl

# device sizes in um: kind, w, l, series segments (even; the loads take two)
set sizes {
    cc3    {cmim 14 14}
    re3    {rsil 8 20.6 1}
    ce3    {cmim 26 26}
    cp     {cmim 10 10}
    rb     {rppd 0.5 1.9 1}
    rl     {rsil 2 75.4 2}
    cf     {cmim 26 26}
    rref   {rsil 1 75 2}
    rshunt {rsil 1 400 10}
    re     {rsil 2 20.6 1}
    rrb    {rppd 0.5 7.7 1}
    rb3    {rppd 0.5 3.58 1}
    cb     {cmim 10 10}
}

# shared substrate rings of the kit's npn13G2
set px 5.8
set py 6.21
set gap 1.0
set out build/layout

proc size {name field} {
    lindex [dict get $::sizes $name] [lsearch {kind w l n} $field]
}
# segment length on the 5 nm grid
proc seg {name} {
    set n [expr {[llength [dict get $::sizes $name]] > 3 ? [size $name n] : 1}]
    format %.3f [expr {round([size $name l] / ($n * 0.005)) * 0.005}]
}
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc place {inst cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
}

# via stack between two metal levels (6 is TopMetal1)
proc stack {x y from to {half 0.3}} {
    set pad [expr {$half + 0.1}]
    for {set level $from} {$level <= $to} {incr level} {
        set p [expr {$level == 6 ? 0.9 : $level == 5 ? 0.6 : $pad}]
        rect metal$level [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set h [expr {$level == 5 ? 0.45 : $half}]
        rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# port on a capacitor's top plate, drawn inside the plate's own inset
proc plate {name x y side} {
    rect metal6 [expr {$x + 1.0}] [expr {$y + 1.0}] [expr {$x + $side - 1.0}] [expr {$y + $side - 1.0}]
    pin $name metal6 [expr {$x + 1.0}] [expr {$y + 1.0}] [expr {$x + $side - 1.0}] [expr {$y + $side - 1.0}]
}

# resistor terminals: bottom and top metal1 of a segment at x, y
proc rterm {name x y end} {
    set w [size $name w]
    set o [expr {[size $name kind] eq "rppd" ? 0.13 : 0.07}]
    if {$end eq "bottom"} {
        return [list [expr {$x + 0.02}] [expr {$y - $o - 0.26}] [expr {$x + $w - 0.02}] [expr {$y - $o}]]
    }
    set top [expr {$y + [seg $name]}]
    list [expr {$x + 0.02}] [expr {$top + $o}] [expr {$x + $w - 0.02}] [expr {$top + $o + 0.26}]
}

# device cells
file mkdir $out
set specs {}
dict for {name spec} $sizes {
    lappend specs "mm_$name=[size $name kind]:[size $name w]:[seg $name]"
}
exec $env(PYTHON_EXE) [file join [file dirname [info script]] devices.py] $out/devices.gds {*}$specs
gds readonly true
gds read $out/devices.gds
load merged_mixer

# hbt rows
# Pair above Q3, both with the shared ring pitch, so each pair emitter drops
# straight onto the Q3 collector below it.
set yp 0.0
set yq [expr {-$py}]
for {set i 0} {$i < 6} {incr i} { lappend xs [expr {($i - 2.5) * $px}] }
lassign $xs x0 x1 x2 x3 x4 x5
foreach i {0 1 2 3 4 5} inst {xqd1 xq4a xq5a xq5b xq4b xqd2} { place $inst npn13G2 [lindex $xs $i] $yp }
foreach i {0 1 2 3 4 5} inst {xqra xq3a xq3b xq3c xq3d xqrb} { place $inst npn13G2 [lindex $xs $i] $yq }

# node x
# Narrow drops, no wider than the collector strips where they join, and ended
# well above the q3 emitter pads: most of the wiring on x is sidewall coupling.
rect metal1 [expr {$x1 - 0.925}] [expr {$yq + 1.01}] [expr {$x4 + 0.925}] [expr {$yq + 1.25}]
foreach x [list $x1 $x2 $x3 $x4] {
    rect metal1 [expr {$x - 0.3}] [expr {$yq + 1.01}] [expr {$x + 0.3}] [expr {$yq + 1.95}]
    rect metal2 [expr {$x - 0.2}] [expr {$yq + 1.15}] [expr {$x + 0.2}] [expr {$yp - 0.7}]
    rect via1 [expr {$x - 0.2}] [expr {$yq + 1.2}] [expr {$x + 0.2}] [expr {$yq + 1.9}]
}

# pair bases straight up to metal3, away from the x drops
set ybp -2.8
set ybn -1.8
foreach x [list $x1 $x2 $x3 $x4] ybus [list $ybp $ybn $ybn $ybp] {
    rect metal2 [expr {$x + 0.55}] [expr {$yp - 1.24}] [expr {$x + 1.4}] [expr {$yp - 1.04}]
    rect via1 [expr {$x + 0.55}] [expr {$yp - 1.24}] [expr {$x + 0.95}] [expr {$yp - 1.04}]
    rect via2 [expr {$x + 0.55}] [expr {$yp - 1.24}] [expr {$x + 0.95}] [expr {$yp - 1.04}]
    rect metal3 [expr {$x + 0.55}] [expr {$ybus - 0.2}] [expr {$x + 0.95}] [expr {$yp - 1.04}]
}

# pair collectors
rect metal1 [expr {$x2 - 0.925}] [expr {$yp + 1.01}] [expr {$x3 + 0.925}] [expr {$yp + 1.6}]
set yifp 4.7
foreach x [list $x1 $x4] {
    rect metal1 [expr {$x - 0.925}] [expr {$yp + 1.01}] [expr {$x + 0.925}] [expr {$yp + 1.6}]
    rect metal1 [expr {$x - 0.3}] [expr {$yp + 1.01}] [expr {$x + 0.3}] [expr {$yifp + 0.3}]
    rect via1 [expr {$x - 0.3}] [expr {$yifp - 0.25}] [expr {$x + 0.3}] [expr {$yifp + 0.25}]
}
rect metal2 [expr {$x1 - 0.3}] [expr {$yifp - 0.3}] [expr {$x4 + 0.3}] [expr {$yifp + 0.3}]

# pair dummies, shorted to the substrate rails
foreach x [list $x0 $x5] side {-1 1} {
    set xa [expr {$x + $side * 0.58}]
    set xb [expr {$x + $side * 0.975}]
    rect metal1 [expr {min($xa, $xb)}] [expr {$yp - 1.26}] [expr {max($xa, $xb)}] [expr {$yp + 1.25}]
    set xa [expr {$x + $side * 0.62}]
    set xb [expr {$x + $side * 0.9}]
    rect via1 [expr {min($xa, $xb)}] [expr {$yp - 0.4}] [expr {max($xa, $xb)}] [expr {$yp + 0.4}]
}

# q3 bases and emitters
rect metal1 [expr {$x1 - 0.975}] [expr {$yq - 1.6}] [expr {$x4 + 0.975}] [expr {$yq - 1.02}]
set ye3d [expr {$yq - 4.0}]
foreach x [list $x1 $x2 $x3 $x4] {
    rect metal2 [expr {$x - 0.3}] [expr {$ye3d - 0.3}] [expr {$x + 0.3}] [expr {$yq - 0.7}]
}
rect metal2 [expr {$x1 - 0.3}] [expr {$ye3d - 0.3}] [expr {$x4 + 0.3}] [expr {$ye3d + 0.3}]

# reference collectors up to the nref line, bases to the nrb line
set ynref [expr {$yq + 2.25}]
set ynrb [expr {$yq - 2.2}]
foreach x [list $x0 $x5] side {1 -1} {
    rect metal1 [expr {$x - 0.925}] [expr {$yq + 1.01}] [expr {$x + 0.925}] [expr {$yq + 1.6}]
    rect metal1 [expr {$x - 0.4}] [expr {$yq + 1.01}] [expr {$x + 0.4}] [expr {$ynref + 0.4}]
    stack $x $ynref 1 4
    set xa [expr {$x + $side * 0.55}]
    set xb [expr {$x + $side * 0.95}]
    rect via1 [expr {min($xa, $xb)}] [expr {$yq - 1.24}] [expr {max($xa, $xb)}] [expr {$yq - 1.04}]
    rect metal2 [expr {min($xa, $xb)}] [expr {$ynrb - 0.2}] [expr {max($xa, $xb)}] [expr {$yq - 1.04}]
    rect via2 [expr {min($xa, $xb)}] [expr {$ynrb - 0.2}] [expr {max($xa, $xb)}] [expr {$ynrb + 0.2}]
    rect metal2 [expr {$x - 0.3}] [expr {$ye3d - 0.3}] [expr {$x + 0.3}] [expr {$yq - 0.7}]
    rect via1 [expr {$x - 0.3}] [expr {$ye3d - 0.23}] [expr {$x + 0.3}] [expr {$ye3d - 0.03}]
}
rect metal3 [expr {$x0 + 0.55}] [expr {$ynrb - 0.2}] [expr {$x5 - 0.55}] [expr {$ynrb + 0.2}]

# emitter resistors, tops on the e3d line
set yet [expr {$ye3d - 0.25 - 0.07}]
set yeb [expr {$yet - [seg re3]}]
place xre3 mm_re3 [expr {-[size re3 w] / 2}] $yeb
place xrea mm_re [expr {$x0 - [size re w] / 2}] $yeb
place xreb mm_re [expr {$x5 - [size re w] / 2}] $yeb
set w3 [expr {[size re3 w] / 2 - 0.1}]
rect via1 [expr {-$w3}] [expr {$ye3d - 0.23}] $w3 [expr {$ye3d - 0.03}]

# q3 base resistors, one each from nref to b3 and nrb
set xrb3 [expr {$x1 + $px / 2 - 0.25}]
set xrrb [expr {$x0 + $px / 2 + 0.35}]
set yrt [expr {$yq - 4.8}]
place xrb3 mm_rb3 $xrb3 [expr {$yrt - [seg rb3]}]
place xrrb mm_rrb $xrrb [expr {$yrt - [seg rrb]}]
rect metal1 $xrb3 [expr {$yrt + 0.13}] [expr {$xrb3 + 0.5}] [expr {$yq - 1.3}]
stack [expr {$xrrb + 0.25}] $ynrb 1 3 0.2
rect metal1 $xrrb [expr {$yrt + 0.13}] [expr {$xrrb + 0.5}] $ynrb
set yrb [expr {$yrt - [seg rrb] - 0.43}]
rect metal1 $xrb3 [expr {$yrt - [seg rb3] - 0.3}] [expr {$xrb3 + 0.5}] $yrb
rect metal1 $xrrb $yrb [expr {$xrb3 + 0.5}] [expr {$yrb + 0.3}]
stack [expr {($xrrb + $xrb3) / 2 + 0.25}] [expr {$yrb + 0.15}] 1 3 0.2

# resistor row: shunt, reference, then the loads across the centre
# Loads are split in two series segments, cross-coupled (P N N P) between
# dummies, so both ends of each load sit on the bottom edge.
set yl 6.0
set pitch [expr {[size rl w] + $gap}]
for {set k 0} {$k < 6} {incr k} { lappend xl [expr {($k - 2.5) * $pitch - [size rl w] / 2}] }
foreach k {0 1 2 3 4 5} inst {xrld1 xrlp1 xrln1 xrln2 xrlp2 xrld2} { place $inst mm_rl [lindex $xl $k] $yl }
set x [lindex $xl 0]
set xr {}
foreach name {rref rshunt} {
    for {set k 0} {$k < [size $name n]} {incr k} {
        set x [expr {$x - $gap - [size $name w]}]
        lappend xr $name $x
        place x$name[expr {$k + 1}] mm_$name $x $yl
    }
}

# series links of the segments, alternately top and bottom
foreach {name start} [list rref 0 rshunt [size rref n]] {
    set n [size $name n]
    for {set k 0} {$k < $n - 1} {incr k} {
        set a [lindex $xr [expr {2 * ($start + $k) + 1}]]
        set b [lindex $xr [expr {2 * ($start + $k + 1) + 1}]]
        set end [expr {$k % 2 ? "bottom" : "top"}]
        lassign [rterm $name $a $yl $end] ax1 ay1 ax2 ay2
        lassign [rterm $name $b $yl $end] bx1
        rect metal1 [expr {min($ax1, $bx1)}] $ay1 [expr {max($ax2, $bx1 + [size $name w])}] $ay2
    }
}
lassign $xl xd1 xp1 xn1 xn2 xp2 xd2
lassign [rterm rl $xn1 $yl top] ax1 ay1
lassign [rterm rl $xn2 $yl top] bx1 by1 bx2 by2
rect metal1 $ax1 $ay1 $bx2 $by2
foreach x [list $xp1 $xp2] {
    lassign [rterm rl $x $yl top] tx1 ty1 tx2 ty2
    rect via1 [expr {$tx1 + 0.2}] [expr {$ty1 + 0.03}] [expr {$tx2 - 0.2}] [expr {$ty2 - 0.03}]
}
lassign [rterm rl $xp1 $yl top] ax1 ay1
lassign [rterm rl $xp2 $yl top] bx1 by1 bx2 by2
rect metal2 $ax1 $ay1 $bx2 $by2

# load dummies shorted over their length
foreach x [list $xd1 $xd2] {
    lassign [rterm rl $x $yl bottom] bx1 by1 bx2 by2
    lassign [rterm rl $x $yl top] tx1 ty1 tx2 ty2
    rect metal2 [expr {$bx1 + 0.2}] $by1 [expr {$bx2 - 0.2}] $ty2
    rect via1 [expr {$bx1 + 0.2}] [expr {$by1 + 0.03}] [expr {$bx2 - 0.2}] [expr {$by2 - 0.03}]
    rect via1 [expr {$tx1 + 0.2}] [expr {$ty1 + 0.03}] [expr {$tx2 - 0.2}] [expr {$ty2 - 0.03}]
}

# chain ends: vcc next to the loads, nref between reference and shunt, gnd outside
set xvcc [lindex $xr 1]
set xnref [lindex $xr [expr {2 * [size rref n] - 1}]]
set xgnd [lindex $xr end]
lassign [rterm rref $xvcc $yl bottom] vx1 vy1
lassign [rterm rl $xn1 $yl bottom] nx1 ny1 nx2 ny2
rect metal1 $vx1 $vy1 $nx2 $ny2
pin vcc metal1 $vx1 $vy1 [expr {$vx1 + 0.9}] $ny2
lassign [rterm rref $xnref $yl bottom] ax1 ay1 ax2 ay2
lassign [rterm rshunt [lindex $xr [expr {2 * [size rref n] + 1}]] $yl bottom] bx1
rect metal1 $bx1 $ay1 $ax2 $ay2
set xnrefc [expr {($ax1 + $ax2) / 2}]
set ynreftop [expr {$ay1 - 0.5}]
rect metal1 $ax1 [expr {$ynreftop - 0.3}] $ax2 $ay2
stack $xnrefc $ynreftop 1 3 0.2

# if outputs: ifn from the pair collectors, ifp from the bus
lassign [rterm rl $xn2 $yl bottom] nx1 ny1 nx2 ny2
set xifn [expr {($nx1 + $nx2) / 2}]
rect metal1 [expr {$xifn - 0.5}] [expr {$yp + 1.3}] [expr {$xifn + 0.5}] $ny2
rect via1 [expr {$xifn - 0.3}] 3.65 [expr {$xifn + 0.3}] 4.05
rect via2 [expr {$xifn - 0.3}] 3.65 [expr {$xifn + 0.3}] 4.05
rect metal3 [expr {$xifn - 0.6}] 3.65 [expr {$xifn + 0.6}] [expr {$yl + 1.6}]
stack $xifn [expr {$yl + 1.0}] 3 6
lassign [rterm rl $xp2 $yl bottom] px1 py1 px2 py2
rect metal1 [expr {$px1 + 0.3}] [expr {$yifp - 0.3}] [expr {$px2 - 0.3}] $py2
rect via1 [expr {$px1 + 0.3}] [expr {$yifp - 0.25}] [expr {$px2 - 0.3}] [expr {$yifp + 0.25}]
set xifp [expr {max(($px1 + $px2) / 2, $xifn + 5.2)}]
stack $xifp $yifp 2 6

# substrate rails
set xleft [expr {min($x0 - 3.35, $xgnd - 0.18, $x0 - [size re w] / 2 - 0.18) - 0.6}]
set xright [expr {max($x5 + 3.35, $xd2 + [size rl w] + 0.18) + 0.6}]
set ybottom [expr {$yeb - 2.0}]
set ylow [expr {$yq - 3.0}]
set yhigh [expr {$yp + 3.5}]
foreach x [list [expr {$xleft - 1.0}] $xright] {
    rect metal1 $x $ybottom [expr {$x + 1.0}] [expr {$yl + max([seg rl], [seg rshunt], [seg rref]) + 2.0}]
    rect psd $x $ylow [expr {$x + 1.0}] $yhigh
    rect psc [expr {$x + 0.2}] [expr {$ylow + 0.2}] [expr {$x + 0.8}] [expr {$yhigh - 0.2}]
}
rect metal1 [expr {$xleft - 1.0}] $ybottom [expr {$xright + 1.0}] [expr {$ybottom + 0.4}]
pin gnd metal1 [expr {$xleft - 1.0}] $ybottom $xleft [expr {$ybottom + 1.0}]
rect metal1 [expr {$xleft - 1.0}] [expr {$yp - 0.2}] [expr {$x0 - 0.58}] [expr {$yp + 0.2}]
rect metal1 [expr {$x5 + 0.58}] [expr {$yp - 0.2}] [expr {$xright + 1.0}] [expr {$yp + 0.2}]
foreach x [list $x0 $x5] side {-1 1} rail [list [expr {$xleft - 0.5}] [expr {$xright + 0.5}]] {
    lassign [rterm re [expr {$x - [size re w] / 2}] $yeb bottom] gx1 gy1 gx2 gy2
    rect metal1 [expr {min($gx1, $rail)}] $gy1 [expr {max($gx2, $rail)}] $gy2
}
lassign [rterm rshunt $xgnd $yl bottom] gx1 gy1 gx2 gy2
rect metal1 [expr {$xleft - 0.5}] $gy1 $gx2 $gy2
lassign [rterm rl $xd2 $yl bottom] gx1 gy1 gx2 gy2
rect metal1 $gx1 $gy1 [expr {$xright + 0.5}] $gy2

# b3 to the input capacitor on metal4
set xtrunk [expr {$xleft - 2.0}]
set yb3 [expr {$yq - 1.31}]
stack 0 $yb3 1 4 0.2
set cc3 [size cc3 w]
set xcc3 [expr {$xtrunk - 3.0 - $cc3}]
set ycc3 [expr {$yb3 - $cc3 / 2}]
place xcc3 mm_cc3 $xcc3 $ycc3
rect metal4 [expr {$xcc3 + $cc3 + 0.6}] [expr {$yb3 - 0.3}] 0 [expr {$yb3 + 0.3}]
stack [expr {$xcc3 + $cc3 + 1.0}] $yb3 4 5
rect metal5 [expr {$xcc3 + $cc3}] [expr {$yb3 - 0.6}] [expr {$xcc3 + $cc3 + 1.0}] [expr {$yb3 + 0.6}]
plate rf1 $xcc3 $ycc3 $cc3

# nref decoupling, top plate on the trunk
set cb [size cb w]
set xcb [expr {$xtrunk - 3.0 - $cb}]
set ycb [expr {$ycc3 + $cc3 + 3.0}]
set ycbt [expr {$ycb + $cb / 2}]
place xcb mm_cb $xcb $ycb
stack $xtrunk $ycbt 3 6
rect metal6 [expr {$xcb + $cb - 2.0}] [expr {$ycbt - 0.9}] $xtrunk [expr {$ycbt + 0.9}]
stack [expr {$xcb + $cb + 1.2}] [expr {$ycb + 1.0}] 1 5
rect metal5 [expr {$xcb + $cb}] [expr {$ycb + 0.4}] [expr {$xcb + $cb + 1.2}] [expr {$ycb + 1.6}]
rect metal1 [expr {$xcb + $cb + 1.2}] [expr {$ycb + 0.6}] [expr {$xleft - 0.5}] [expr {$ycb + 1.4}]

# nref trunk on metal3, left of the rail
set ytrunk [expr {max($ycbt, $ynreftop) + 0.4}]
rect metal3 [expr {$xtrunk - 0.3}] [expr {$yrb - 0.2}] [expr {$xtrunk + 0.3}] $ytrunk
rect metal3 [expr {$xtrunk - 0.3}] [expr {$yrb - 0.05}] [expr {($xrrb + $xrb3) / 2 + 0.45}] [expr {$yrb + 0.35}]
rect metal3 [expr {$xtrunk - 0.3}] [expr {$ynreftop - 0.2}] $xnrefc [expr {$ynreftop + 0.2}]
rect metal4 [expr {$xtrunk - 0.4}] [expr {$ynref - 0.2}] [expr {$x5 + 0.4}] [expr {$ynref + 0.2}]
stack $xtrunk $ynref 3 4

# emitter capacitor under the emitter resistors
set ce3 [size ce3 w]
set yce3 [expr {$yeb - 2.0 - $ce3}]
place xce3 mm_ce3 [expr {-$ce3 / 2}] $yce3
lassign [rterm re3 [expr {-[size re3 w] / 2}] $yeb bottom] ex1 ey1 ex2 ey2
rect metal1 $ex1 [expr {$ey1 - 0.9}] $ex2 $ey2
for {set level 1} {$level < 5} {incr level} {
    rect metal[expr {$level + 1}] [expr {$ex1 + 0.1}] [expr {$ey1 - 0.9}] [expr {$ex2 - 0.1}] [expr {$ey1 + 0.1}]
    rect via$level [expr {$ex1 + 0.2}] [expr {$ey1 - 0.8}] [expr {$ex2 - 0.2}] [expr {$ey1}]
}
rect metal5 [expr {$ex1 + 0.1}] [expr {$yce3 + $ce3}] [expr {$ex2 - 0.1}] [expr {$ey1 + 0.1}]
pin e3 metal5 [expr {$ex1 + 0.1}] [expr {$yce3 + $ce3}] [expr {$ex2 - 0.1}] [expr {$ey1 - 0.9}]
stack 0 $ye3d 2 6
rect metal6 -0.9 [expr {$yce3 + $ce3 - 2.0}] 0.9 $ye3d

# lo side: base resistors, coupling capacitors
set xrbp [expr {$xright + 2.0}]
set xrbn [expr {$xrbp + 1.5}]
set yrbt [expr {$yp - 3.6}]
foreach x [list $xrbp $xrbn] ybus [list $ybp $ybn] top {3 4} {
    place [expr {$x == $xrbp ? "xrbp" : "xrbn"}] mm_rb $x [expr {$yrbt - [seg rb]}]
    stack [expr {$x + 0.25}] $ybus 1 $top 0.2
    rect metal1 $x [expr {$yrbt + 0.13}] [expr {$x + 0.5}] $ybus
}
set yvb [expr {$yrbt - [seg rb] - 0.43}]
rect metal1 $xrbp $yvb [expr {$xrbn + 2.0}] [expr {$yvb + 0.3}]
pin vbsw metal1 [expr {$xrbn + 1.0}] $yvb [expr {$xrbn + 2.0}] [expr {$yvb + 0.3}]
set cp [size cp w]
set xcp [expr {$xrbn + 3.5}]
set xcn [expr {$xcp + $cp + 3.5}]
set ycp [expr {-2.3 - $cp / 2}]
place xcp mm_cp $xcp $ycp
place xcn mm_cp $xcn $ycp
# bn leaves on metal4 over the bp riser of the outer pair device
rect metal3 [expr {$x1 + 0.55}] [expr {$ybp - 0.2}] [expr {$xcp - 1.2}] [expr {$ybp + 0.2}]
rect metal3 [expr {$x2 + 0.55}] [expr {$ybn - 0.2}] [expr {$x3 + 0.95}] [expr {$ybn + 0.2}]
rect via3 [expr {$x3 + 0.55}] [expr {$ybn - 0.2}] [expr {$x3 + 0.95}] [expr {$ybn + 0.2}]
rect metal4 [expr {$x3 + 0.55}] [expr {$ybn - 0.2}] [expr {$xcn - 1.2}] [expr {$ybn + 0.2}]
foreach x [list $xcp $xcn] y [list $ybp $ybn] from {3 4} {
    stack [expr {$x - 1.2}] $y $from 5 0.2
    rect metal5 [expr {$x - 1.2}] [expr {$y - 0.6}] $x [expr {$y + 0.6}]
}
plate lop $xcp $ycp $cp
plate lon $xcn $ycp $cp

# if filter capacitors above the resistor row, top plates on the output straps
set cf [size cf w]
set ycf [expr {$yl + max([seg rl], [seg rshunt], [seg rref]) + 2.0}]
# their metal5 plates are wide, so they stand 0.66 um apart (Mn.f asks 0.6 um)
place xcfn mm_cf [expr {$xifn + 1.67 - $cf}] $ycf
place xcfp mm_cf [expr {$xifp - 1.67}] $ycf
rect metal6 [expr {$xifn - 0.82}] [expr {$yl + 1.0}] [expr {$xifn + 0.82}] [expr {$ycf + 2.0}]
rect metal6 [expr {$xifp - 0.82}] $yifp [expr {$xifp + 0.82}] [expr {$ycf + 2.0}]
pin ifn metal6 [expr {$xifn - 0.82}] [expr {$ycf - 3.0}] [expr {$xifn + 0.82}] [expr {$ycf - 1.0}]
pin ifp metal6 [expr {$xifp - 0.82}] [expr {$ycf - 3.0}] [expr {$xifp + 0.82}] [expr {$ycf - 1.0}]
set ytail $ycf
foreach x [list [expr {$xleft - 0.5}] [expr {$xright + 0.5}]] {
    stack $x [expr {$ytail - 0.5}] 1 5
}
rect metal5 [expr {$xleft - 1.1}] [expr {$ytail - 1.1}] [expr {$xright + 1.1}] [expr {$ycf + 1.0}]

# node names for the extracted netlist
foreach {name layer x y} [list x metal1 0 [expr {$yq + 1.3}] b3 metal1 0 [expr {$yq - 1.31}] \
        e3d metal2 0 $ye3d bp metal3 0 $ybp bn metal3 0 $ybn \
        era metal2 $x0 [expr {$yq - 2.0}] erb metal2 $x5 [expr {$yq - 2.0}] \
        nref metal3 $xtrunk 0 nrb metal3 0 $ynrb] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

select top cell
gds write $out/merged_mixer.gds
quit -noprompt
