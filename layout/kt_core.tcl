units internal
snap internal
cellname create kt_core
load kt_core

# lengths in um (200 internal units); x = 0 is the centre line, the P side (DP, LP, XTRIMP)
# left and the N side right
proc i {v} { return [expr {round($v * 200.0)}] }
proc r {layer x1 y1 x2 y2} {
    box [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}
# a via of the kit's minimum size centred at (x, y): 1 m1-m2, 2 m2-m3, 3 m3-m4
proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    box [i [expr {$x - $h}]] [i [expr {$y - $h}]] [i [expr {$x + $h}]] [i [expr {$y + $h}]]
    sky130::via${n}_draw
}
# a via 1 with its m1 0.26 wide in x and 0.32 high
proc vianarrow {x y} {
    box [i [expr {$x - 0.13}]] [i [expr {$y - 0.13}]] [i [expr {$x + 0.13}]] [i [expr {$y + 0.13}]]
    paint via1
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc lab {name layer x y {port 1}} {
    box [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    if {$port} { port make }
}

# --- devices ------------------------------------------------------------------------------
# The kit's own generators (sky130::*, as its PCell dialogs call them) draw every device and
# MIM. One generated cell per size, probed once in its own frame for its gate contacts and its
# diffusion contact columns. Gates are contacted on one side only (botc 0), so that the
# source and drain strips leave the device on the other side.
proc probe {layer} {
    box [i -30] [i -30] [i 30] [i 30]
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}
proc devcell {model w l nf} {
    global devs
    set key $model/$w/$l/$nf
    if {[info exists devs($key)]} { return $key }
    box 0 0 0 0
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$model \
               w $w l $l nf $nf guard 0 botc 0 m 1]
    load $c
    set dtype [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}]
    lassign [probe $dtype] cx1 cy1 cx2 cy2
    lassign [probe polycont] gx1 gy1 gx2 gy2
    load kt_core
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$cx1 + 0.085 + $k * $pitch}] }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {$cx1 + 0.085 + ($k + 0.5) * $pitch}] }
    # contact columns span the diffusion less 0.06 at each end
    set devs($key) [dict create cell $c cols $cols gates $gates \
        dy1 [expr {$cy1 - 0.06}] dy2 [expr {$cy2 + 0.06}] gy [expr {($gy1 + $gy2) / 2.0}]]
    return $key
}
# place a device; orient "" (gate up), v (gate down), h (drain right), 180 (both)
proc mos {name model w l x y {orient ""} {nf 1}} {
    global devs T
    set key [devcell $model $w $l $nf]
    set d $devs($key)
    box [i $x] [i $y] [i $x] [i $y]
    if {$orient eq ""} {
        getcell [dict get $d cell] child 0 0 parent [i $x] [i $y]
    } else {
        getcell [dict get $d cell] $orient child 0 0 parent [i $x] [i $y]
    }
    identify $name
    set sx [expr {$orient in {h 180} ? -1 : 1}]
    set sy [expr {$orient in {v 180} ? -1 : 1}]
    set T($name,cols) [lmap c [dict get $d cols] {expr {$x + $sx * $c}}]
    set T($name,gates) [lmap c [dict get $d gates] {expr {$x + $sx * $c}}]
    set T($name,gy) [expr {$y + $sy * [dict get $d gy]}]
    set y1 [expr {$y + $sy * [dict get $d dy1]}]
    set y2 [expr {$y + $sy * [dict get $d dy2]}]
    set T($name,dy) [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    set T($name,sy) $sy
}
proc col {name k} { global T; return [lindex $T($name,cols) $k] }
proc gx {name {k 0}} { global T; return [lindex $T($name,gates) $k] }
proc gy {name} { global T; return $T($name,gy) }
# m1 strip from a contact column (0 drain, 1 source for one finger) out to y
proc sd {name k y} {
    global T
    set x [col $name $k]
    lassign $T($name,dy) y1 y2
    set ye [expr {abs($y - $y1) < abs($y - $y2) ? $y2 : $y1}]
    r metal1 [expr {$x - 0.115}] $ye [expr {$x + 0.115}] $y
}
# m1 strip from a gate contact out to y
proc gt {name y {k 0}} {
    set x [gx $name $k]
    r metal1 [expr {$x - 0.115}] [gy $name] [expr {$x + 0.115}] $y
}

# --- tap strips, n-well ---------------------------------------------------------------------
# a horizontal tap strip centred on y from x1 to x2 with its m1 rail: p to VSSA, n to VDDA
proc tap {kind x1 x2 y} {
    set a [expr {min($x1, $x2)}]
    set b [expr {max($x1, $x2)}]
    r ${kind}subdiff [expr {$a - 0.12}] [expr {$y - 0.145}] [expr {$b + 0.12}] [expr {$y + 0.145}]
    r ${kind}subdiffcont $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
    r locali [expr {$a - 0.08}] [expr {$y - 0.085}] [expr {$b + 0.08}] [expr {$y + 0.085}]
    r mcon $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
    r metal1 [expr {$a - 0.08}] [expr {$y - 0.15}] [expr {$b + 0.08}] [expr {$y + 0.15}]
}

# --- trim unit ----------------------------------------------------------------------------
# One column, 1.4 wide, beside the row's X rail (m2 at y0): varactor MC (0.42/0.42, gate on X),
# its plate P switched by MN (0.42/0.22, to VSSA) and MP (0.42/0.15, to VDDA) on EN.
# s = 1 draws the P side's unit, s = -1 its mirror image for the N side; t = 1 hangs the unit
# below the rail, t = -1 mirrors it above, where its varactor's gate contact is the one of the
# unit below (one contact stack on X for two units). A dummy (en "") has the same devices with
# every terminal on VSSA or VDDA (shorted, so LVS drops it): it gives the end units of each
# row the same neighbours as the inner ones; a dummy above a unit (en "-") has no varactor,
# which would share that unit's gate.
proc flipv {t o} { return [expr {$t > 0 ? $o : [dict get {"" v v "" h 180 180 h} $o]}] }
proc unit {name xc y0 s en t} {
    set o [flipv $t [expr {$s > 0 ? "" : "h"}]]
    set ov [flipv $t [expr {$s > 0 ? "v" : "180"}]]
    if {$en ne "-"} { mos ${name}c nfet_01v8 0.42 0.42 $xc [expr {$y0 - $t * 0.33}] $o }
    mos ${name}n nfet_01v8 0.42 0.22 $xc [expr {$y0 - $t * 1.55}] $ov
    mos ${name}p pfet_01v8 0.42 0.15 $xc [expr {$y0 - $t * 2.8}] $o
    via 1 [col ${name}n 1] [expr {$y0 - $t * 1.395}]
    if {$en in {"" -}} {
        if {$en eq ""} { r metal1 [expr {$xc - 0.47}] [expr {$y0 - $t * 0.93}] [expr {$xc + 0.47}] $y0 }
        r metal1 [expr {$xc - 0.37}] [expr {$y0 - $t * 2.0}] [expr {$xc + 0.37}] [expr {$y0 - $t * 0.93}]
        r metal1 [expr {$xc - 0.335}] [expr {$y0 - $t * 3.55}] [expr {$xc + 0.335}] [expr {$y0 - $t * 2.335}]
        return
    }
    if {$t > 0} { via 1 $xc $y0 }
    # plate P: both varactor columns, MN's drain, and MP's drain round the gate contacts; the
    # bridge between the varactor's columns lies below its gate's end, not over it
    r metal1 [expr {$xc - 0.47}] [expr {$y0 - $t * 1.045}] [expr {$xc + 0.47}] [expr {$y0 - $t * 0.815}]
    sd ${name}c 0 [expr {$y0 - $t * 0.9}]
    sd ${name}c 1 [expr {$y0 - $t * 0.9}]
    sd ${name}n 0 [expr {$y0 - $t * 0.9}]
    set xo [expr {$xc - $s * 0.75}]
    r metal1 $xo [expr {$y0 - $t * 3.1}] [expr {$xc - $s * 0.105}] [expr {$y0 - $t * 2.86}]
    r metal1 $xo [expr {$y0 - $t * 3.1}] [expr {$xc - $s * 0.52}] [expr {$y0 - $t * 1.3}]
    r metal1 $xo [expr {$y0 - $t * 1.5}] [expr {$xc - $s * 0.14}] [expr {$y0 - $t * 1.3}]
    sd ${name}p 1 [expr {$y0 - $t * 3.55}]
    r metal1 [expr {$xc - 0.115}] [gy ${name}n] [expr {$xc + 0.115}] [gy ${name}p]
    lab $en metal1 $xc [expr {$y0 - $t * 2.16}]
}

# A pair of rows of n + 2 columns from xi outward (s = 1 to the left) on one X rail (m2 at
# y0), the lower row's units below it and the upper row's mirrored above: ens lists the
# lower row's enables, then the upper row's. The two end columns are dummies, and so is any
# column past the last unit. Each row has its VSSA rail (m2) on MN's sources and its n tap
# and n-well under the MP row on the far side from X; the p tap strips lie between pairs.
# xv is the outer edge where the VSSA and VDDA spines run.
proc unitrow {tag xi y0 s ens n xv} {
    set pitch 1.4
    set x0 [expr {$xi - $s * 1.2}]
    set xl [expr {$x0 - $s * $n * $pitch}]
    foreach t {1 -1} h {0 1} {
        set he [lrange $ens [expr {$h * $n}] [expr {$h * $n + $n - 1}]]
        for {set k 0} {$k < $n + 2} {incr k} {
            set xc [expr {$x0 - $s * $k * $pitch}]
            set en [expr {($k == 0 || $k > [llength $he]) ? "" : [lindex $he [expr {$k - 1}]]}]
            if {$en eq "" && $t < 0 && $k > 0 && $k <= $n} { set en - }
            unit $tag$h.$k $xc $y0 $s $en $t
        }
        r metal2 [expr {$x0 + $s * 0.5}] [expr {$y0 - $t * 1.545}] [xv_in $xv $s] [expr {$y0 - $t * 1.245}]
        tap n [expr {$x0 + $s * 0.3}] $xv [expr {$y0 - $t * 3.7}]
        r nwell [expr {$x0 + $s * 0.9}] [expr {$y0 - $t * 4.05}] [expr {$xv - $s * 0.3}] [expr {$y0 - $t * 2.27}]
        via 1 $xv [expr {$y0 - $t * 3.7}]
    }
    # the rail ends at the last unit column: over the outer dummy it would only add load
    r metal2 $xi [expr {$y0 - 0.15}] [expr {$xl - $s * 0.3}] [expr {$y0 + 0.15}]
    via 2 $xi $y0
}

# --- coarse element -----------------------------------------------------------------------
# Two rows above the units. Row A: MC_C0 (nf 6, 0.42/1.26 fingers, gates on the X rail) with
# the plate BC on an m2 bar; under it the plate's pull-down MN_GND (four 2/0.15 fingers),
# the off-state short MN_SH/MP_SH (X to BC) and the EN_C inverter. Row B: MC_C1 and the
# 3.1 x 3.1 MIM, where no other m3 runs. u is the distance from the inner edge xi.
proc coarseA {tag xi y0 s en xv} {
    set o [expr {$s > 0 ? "" : "h"}]
    set ::XI $xi
    set ::S $s
    mosc ${tag}mc0 $xi $y0 $o
    r metal2 $xi [expr {$y0 - 0.2}] [xu 12.7] [expr {$y0 + 0.2}]
    # the plate BC 0.52 below the X bar, except where it takes the m3 jogs at the outer end
    r metal2 [xu 0.72] [expr {$y0 - 1.0}] [xu 10.6] [expr {$y0 - 0.72}]
    r metal2 [xu 9.85] [expr {$y0 - 0.72}] [xu 11.85] [expr {$y0 - 0.34}]
    # BC up to row B's MIM plate
    via 2 [xu 11.65] [expr {$y0 - 0.53}]
    r metal3 [xu 11.5] [expr {$y0 - 0.53}] [xu 11.8] [expr {$y0 + 2.5}]
    # plate pull-down: drains up to the BC bar in m2, sources down to the tap strip
    for {set k 0} {$k < 4} {incr k} {
        set n ${tag}g$k
        mos $n nfet_01v8 2 0.15 [xu [expr {1.3 + 1.1 * $k}]] [expr {$y0 - 2.42}] $o
        via 1 [col $n 0] [expr {$y0 - 2.0}]
        r metal2 [expr {[col $n 0] - 0.13}] [expr {$y0 - 2.13}] [expr {[col $n 0] + 0.13}] [expr {$y0 - 0.72}]
        sd $n 1 [expr {$y0 - 3.85}]
    }
    r metal1 [xu 1.1] [expr {$y0 - 1.415}] [xu 9.5] [expr {$y0 - 1.185}]
    lab $en metal1 [xu 5.0] [expr {$y0 - 1.3}]
    # EN_C inverter, its output ENB_C on an m2 line at y0 - 2.9
    mos ${tag}ni nfet_01v8 0.42 0.15 [xu 5.8] [expr {$y0 - 1.63}] $o
    sd ${tag}ni 1 [expr {$y0 - 3.85}]
    sd ${tag}ni 0 [expr {$y0 - 3.03}]
    via 1 [col ${tag}ni 0] [expr {$y0 - 2.9}]
    mos ${tag}pi pfet_01v8 0.42 0.15 [xu 7.8] [expr {$y0 - 1.65}] $o
    sd ${tag}pi 1 [expr {$y0 - 3.85}]
    sd ${tag}pi 0 [expr {$y0 - 3.03}]
    via 1 [col ${tag}pi 0] [expr {$y0 - 2.9}]
    r metal2 [xu 5.9] [expr {$y0 - 3.05}] [xu 11.73] [expr {$y0 - 2.75}]
    # MP_SH: drain BC and source X leave in m3, each by an m2 jog; its gate contact on the EN_C
    # bar, its 1 um diffusion hanging below it in the n-well island
    set k [devcell pfet_01v8 1.0 0.15 1]
    mos ${tag}ps pfet_01v8 1.0 0.15 [xu 9.3] [expr {$y0 - 1.3 - [dict get $::devs($k) gy]}] $o
    via 1 [col ${tag}ps 0] [expr {$y0 - 1.83}]
    r metal2 [col ${tag}ps 0] [expr {$y0 - 2.02}] [xu 10.14] [expr {$y0 - 1.64}]
    via 2 [xu 10.0] [expr {$y0 - 1.83}]
    r metal3 [xu 9.85] [expr {$y0 - 1.83}] [xu 10.15] [expr {$y0 - 0.53}]
    via 2 [xu 10.0] [expr {$y0 - 0.53}]
    sd ${tag}ps 1 [expr {$y0 - 2.43}]
    via 1 [col ${tag}ps 1] [expr {$y0 - 2.3}]
    r metal2 [xu 8.26] [expr {$y0 - 2.49}] [col ${tag}ps 1] [expr {$y0 - 2.11}]
    via 2 [xu 8.4] [expr {$y0 - 2.3}]
    r metal3 [xu 8.25] [expr {$y0 - 2.3}] [xu 8.55] $y0
    via 2 [xu 8.4] $y0
    # MN_SH: gate ENB_C from the m2 line, drain X and source BC by m1 jogs to m3
    mos ${tag}ns nfet_01v8_lvt 0.42 0.15 [xu 11.6] [expr {$y0 - 1.63}] $o
    via 1 [gx ${tag}ns] [expr {$y0 - 1.3}]
    r metal2 [expr {[gx ${tag}ns] - 0.13}] [expr {$y0 - 3.05}] [expr {[gx ${tag}ns] + 0.13}] [expr {$y0 - 1.3}]
    sd ${tag}ns 0 [expr {$y0 - 2.46}]
    r metal1 [col ${tag}ns 0] [expr {$y0 - 2.46}] [xu 12.53] [expr {$y0 - 2.2}]
    via 1 [xu 12.4] [expr {$y0 - 2.33}]
    via 2 [xu 12.4] [expr {$y0 - 2.33}]
    r metal3 [xu 12.25] [expr {$y0 - 2.33}] [xu 12.55] $y0
    via 2 [xu 12.4] $y0
    sd ${tag}ns 1 [expr {$y0 - 2.46}]
    r metal1 [col ${tag}ns 1] [expr {$y0 - 2.46}] [xu 10.77] [expr {$y0 - 2.2}]
    via 1 [xu 10.9] [expr {$y0 - 2.33}]
    via 2 [xu 10.9] [expr {$y0 - 2.33}]
    r metal3 [xu 10.75] [expr {$y0 - 2.33}] [xu 11.05] [expr {$y0 - 0.53}]
    via 2 [xu 10.9] [expr {$y0 - 0.53}]
    # taps: the row's top strip, a strip under the nMOS joined to it at the inner edge,
    # and an n-well island for the two pMOS with its strip run out to the VDDA spine
    tap p [xu 0.3] [xv_in $xv $s] [expr {$y0 + 0.6}]
    tap p [xu 0.3] [xu 6.3] [expr {$y0 - 4.0}]
    r metal1 [xu 0.185] [expr {$y0 - 4.0}] [xu 0.415] [expr {$y0 + 0.6}]
    tap n [xu 7.3] [xu 9.9] [expr {$y0 - 4.0}]
    r metal1 [xu 9.9] [expr {$y0 - 4.15}] $xv [expr {$y0 - 3.85}]
    r nwell [xu 7.0] [expr {$y0 - 4.38}] [xu 10.2] [expr {$y0 - 1.1}]
    via 1 [xv_in $xv $s] [expr {$y0 + 0.6}]
    via 1 $xv [expr {$y0 - 4.0}]
    via 2 $xi $y0
}
proc mosc {name xi y0 o} {
    mos $name nfet_01v8 0.42 1.26 [xu 5.5] [expr {$y0 - 0.33}] $o 6
    foreach g $::T($name,gates) { via 1 $g $y0 }
    set k 0
    foreach c $::T($name,cols) { sd $name $k [expr {$y0 - 0.86}]; via 1 $c [expr {$y0 - 0.86}]; incr k }
}
proc coarseB {tag xi y0 s xv} {
    set o [expr {$s > 0 ? "" : "h"}]
    set ::XI $xi
    set ::S $s
    mosc ${tag}mc1 $xi $y0 $o
    r metal2 $xi [expr {$y0 - 0.2}] [xu 10.4] [expr {$y0 + 0.2}]
    r metal2 [xu 0.72] [expr {$y0 - 1.0}] [xu 15.05] [expr {$y0 - 0.72}]
    r metal2 [xu 14.6] [expr {$y0 - 0.72}] [xu 15.05] [expr {$y0 - 0.34}]
    tap p [xu 0.3] [xv_in $xv $s] [expr {$y0 + 0.6}]
    via 1 [xv_in $xv $s] [expr {$y0 + 0.6}]
    via 2 $xi $y0
    # the MIM: bottom plate on the BC bar beside the capacitor (no via under it: capm.8),
    # top plate by m4 from the outer end of the X bar (other m3 keeps 1.34 from the
    # capacitor: capm.11)
    set mo [expr {$s > 0 ? "h" : ""}]
    box 0 0 0 0
    set m [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.1 l 3.1]
    load kt_core
    set xm [xu 13.5]
    set ym [expr {$y0 - 1.6}]
    box [i $xm] [i $ym] [i $xm] [i $ym]
    if {$mo eq ""} {
        getcell $m child 0 0 parent [i $xm] [i $ym]
    } else {
        getcell $m $mo child 0 0 parent [i $xm] [i $ym]
    }
    identify ${tag}mim
    via 2 [xu 14.9] [expr {$y0 - 0.53}]
    via 2 [xu 9.3] $y0
    via 3 [xu 9.3] $y0
    r metal3 [xu 9.05] [expr {$y0 - 0.25}] [xu 9.55] [expr {$y0 + 0.25}]
    r metal4 [xu 9.15] [expr {$ym - 0.3}] [xu 9.45] [expr {$y0 + 0.16}]
    r metal4 [xu 9.15] [expr {$ym - 0.3}] [xu 11.8] [expr {$ym + 0.3}]
}
proc xu {u} { return [expr {$::XI - $::S * $u}] }
proc xv_in {xv s} { return [expr {$xv + $s * 0.8}] }

# Both arrays: four pairs of rows of eight units (the last column of the top row a dummy)
# under the two coarse rows, X on an m3 spine at the inner edge, VSSA and VDDA on m2 spines
# at the outer edge. Between pairs, a p tap strip with 1.27 of n-well spacing on each side.
proc rowy {r} { return [expr {4.3 + 9.4 * $r}] }
proc trimarray {side xi s} {
    set xv [expr {$xi - $s * 16.8}]
    for {set r 0} {$r < 4} {incr r} {
        set ens {}
        for {set k [expr {16 * $r}]} {$k < min(16 * $r + 16, 63)} {incr k} { lappend ens EN${side}_F$k }
        unitrow $side$r $xi [rowy $r] $s $ens 8 $xv
        if {$r < 3} {
            tap p [expr {$xi - $s * 0.9}] [xv_in $xv $s] [expr {[rowy $r] + 4.7}]
            via 1 [xv_in $xv $s] [expr {[rowy $r] + 4.7}]
        }
    }
    set ya [expr {[rowy 3] + 10.0}]
    set yb [expr {$ya + 5.5}]
    coarseA ${side}a $xi $ya $s EN${side}_C $xv
    coarseB ${side}b $xi $yb $s $xv
    r metal3 [expr {$xi - 0.19}] 1.1 [expr {$xi + 0.19}] [expr {$yb + 0.19}]
    r metal2 [expr {[xv_in $xv $s] - 0.3}] [expr {[rowy 0] - 1.545}] [expr {[xv_in $xv $s] + 0.3}] [expr {$yb + 0.75}]
    r metal2 [expr {$xv - 0.3}] [expr {[rowy 0] - 3.85}] [expr {$xv + 0.3}] [expr {$ya - 3.85}]
}

# --- bus helpers ----------------------------------------------------------------------------
# an m2 bus at y from x1 to x2; a device terminal dropped onto it by an m1 strip and via 1
proc bus {y x1 x2} { r metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc tie {name k y} { sd $name $k $y; via 1 [col $name $k] $y }
proc tieg {name y} { gt $name $y; via 1 [gx $name] $y }
# place so that the diffusion starts at yb (upright) or ends at yb (flipped)
proc mosb {name model w l x yb {orient ""}} {
    global devs
    set d $devs([devcell $model $w $l 1])
    if {$orient in {v 180}} {
        mos $name $model $w $l $x [expr {$yb + [dict get $d dy2]}] $orient
    } else {
        mos $name $model $w $l $x [expr {$yb - [dict get $d dy1]}] $orient
    }
}

# --- latch ----------------------------------------------------------------------------------
# Mirrored about x = 0: the P side (LP, SP, DP) left, the N side right. pMOS row upright on
# the VDDA tap (y 0.6), nMOS row flipped above it, the tail in two halves on the centre
# line. Between the rows the gate channel, where each cross-coupled pair's gates meet on one
# vertical (XP over XMN_XP); its buses from the bottom: CKL, LP's gates, DP|DN, LN's gates,
# CKL again, so that each of DP, DN and CKL sees LP and LN alike (0.3 fF more CKL on one latch
# node than the other moved the trip point by more than 2 mV). The 8 um cross pMOS and the
# 6 um resets are drawn as 2.67 um thirds and 3 um halves, so that the pMOS row stays 3 um
# high. The VDDA tap lines up with the arrays' lowest n tap strip (0.6), and the VSSA tap
# (20.2) joins a VSSA rail of the arrays by m2.
proc latch {} {
    tap n [expr {-$::XS - 0.9}] [expr {$::XS + 0.9}] 0.6
    r nwell [expr {-$::XS - 0.7}] 0.15 [expr {$::XS + 0.7}] 1.05
    r nwell -6.7 0.15 6.7 5.5
    tap p -9.5 9.5 20.2
    # VSSA from the tap to the VSSA rail of the third pair's lower row
    set yv [expr {[rowy 2] - 1.395}]
    foreach x {-9.3 9.3} {
        via 1 $x 20.2
        r metal2 [expr {$x - 0.13}] 20.07 [expr {$x + 0.13}] [expr {$yv + 0.15}]
        r metal2 $x [expr {$yv - 0.15}] [expr {$x < 0 ? -$::XS - 0.8 : $::XS + 0.8}] [expr {$yv + 0.15}]
    }
    lassign {5.8 6.4 7.0 7.6 8.2} g1 g2 g3 g4 g5
    bus $g1 -5.75 5.75
    bus $g5 -5.75 5.75
    bus $g2 [expr {-$::XS - 0.15}] [expr {$::XS + 0.15}]
    bus $g4 [expr {-$::XS - 0.15}] [expr {$::XS + 0.15}]
    bus 18.5 -2.4 2.4
    foreach {s p n} {1 P N -1 N P} {
        set o [expr {$s > 0 ? "" : "h"}]
        set ov [expr {$s > 0 ? "v" : "180"}]
        set x [expr {-$s}]
        # pMOS: cross pair (lvt, three thirds), reset of the latch node (two halves), reset of
        # the inner node
        mosb l${p}xp pfet_01v8_lvt 2.67 0.35 [expr {$x * 3.6}] 1.85 $o
        mosb l${p}xq pfet_01v8_lvt 2.67 0.35 [expr {$x * 4.8}] 1.85 $o
        mosb l${p}xr pfet_01v8_lvt 2.67 0.35 [expr {$x * 6.0}] 1.85 $o
        mosb l${p}rst pfet_01v8 3 0.15 [expr {$x * 2.5}] 1.85 $o
        mosb l${p}rsu pfet_01v8 3 0.15 [expr {$x * 1.5}] 1.85 $o
        mosb l${p}rsts pfet_01v8 1.5 0.15 [expr {$x * 0.5}] 1.85 $o
        foreach d {xp xq xr rst rsu rsts} { sd l$p$d 1 0.75 }
        foreach d {xp xq xr rst rsu} { tie l$p$d 0 1.3 }
        # the outer thirds of the cross pMOS take their gate from the first's contact
        set xa [gx l${p}xp]
        set xb [gx l${p}xr]
        r metal1 [expr {min($xa, $xb) - 0.115}] [expr {[gy l${p}xp] - 0.115}] [expr {max($xa, $xb) + 0.115}] [expr {[gy l${p}xp] + 0.115}]
        bus 1.3 [expr {$x * $::XS}] [expr {$x * 1.6}]
        foreach d {rst rsu rsts} { tieg l$p$d $g1 }
        # nMOS, diffusion from 9.4: cross pair, input (lvt, two halves), tail half (drain
        # inward), and the kick cancel device (gate on DP, source and drain on CKL) outside the
        # cross pair
        mosb l${p}xn nfet_01v8_lvt 8 0.15 [expr {$x * 3.5}] 9.4 $ov
        mosb l${p}in nfet_01v8_lvt 8 0.15 [expr {$x * 1.5}] 9.4 $ov
        mosb l${p}io nfet_01v8_lvt 8 0.15 [expr {$x * 2.5}] 9.4 $ov
        mosb l${p}tl nfet_01v8 8 0.15 [expr {$x * 0.5}] 9.4 [expr {$s > 0 ? "180" : "v"}]
        mosb l${p}k nfet_01v8 1 0.5 [expr {$x * 4.7}] 9.4 $ov
        tieg l${p}k $g3
        foreach k {0 1} { sd l${p}k $k 10.85 }
        r metal1 [expr {$x * 5.715}] 10.55 [expr {$x * 4.19}] 10.85
        r metal1 [expr {$x * 5.715}] $g5 [expr {$x * 5.485}] 10.85
        via 1 [expr {$x * 5.6}] $g5
        gt l${p}xp [gy l${p}xn]
        via 1 [gx l${p}xp] [expr {$s > 0 ? $g4 : $g2}]
        tieg l${p}in $g3
        tieg l${p}io $g3
        tieg l${p}tl $g5
        bus $g3 [expr {$x * 6.95}] [expr {$x * 1.3}]
        via 2 [expr {$x * 6.8}] $g3
        tie l${p}xn 1 17.9
        tie l${p}in 0 17.9
        tie l${p}in 1 18.5
        tie l${p}io 0 17.9
        tie l${p}io 1 18.5
        tie l${p}tl 0 18.5
        sd l${p}tl 1 20.05
        tie l${p}xn 0 19.1
        bus 17.9 [expr {$x * 3.4}] [expr {$x * 0.55}]
        bus 19.1 [expr {$x * $::XS}] [expr {$x * 3.6}]
        # the inner node's reset drain joins the nMOS side by m3
        tie l${p}rsts 0 1.3
        via 2 [col l${p}rsts 0] 1.3
        r metal3 [expr {[col l${p}rsts 0] - 0.15}] 1.3 [expr {[col l${p}rsts 0] + 0.15}] 17.9
        via 2 [col l${p}rsts 0] 17.9
    }
    # both CKL buses joined on the centre line
    r metal1 -0.115 $g1 0.115 $g5
    via 1 0 $g1
    via 1 0 $g5
    via 2 -$::XS $g2
    via 2 $::XS $g4
    foreach y {1.3 19.1} { via 2 -$::XS $y; via 2 $::XS $y }
    lab CKL metal2 1.0 $g5
    lab LP metal2 -7.0 1.3
    lab LN metal2 7.0 1.3
    lab VDDA metal1 0 0.6
    lab VSSA metal1 0 20.2
}

# --- preamplifier ---------------------------------------------------------------------------
# From the VSSA tap at 20.2 up: N2, the small nMOS (reset, equaliser, plate replicas, the
# plate reference), with their drains on the channel below; N1, the nMOS input row, flipped;
# the channel that both input rows share; P1, the pMOS input row; P2, the small pMOS,
# flipped, with its channel and the VDDA tap on top. Each input row is common-centroid (INP,
# INN, INN, INP: the halves of each pair) between dummies, with the tail split in halves at
# the ends. The reservoir MIM lies over the shared channel, turned so that its plate is
# symmetric about x = 0.
# DP and DN see the same neighbours wherever they run: in each channel their buses are mirror
# images or, in the shared channel, equal and side by side between a VSSA and a VDDA shield
# (so PS and NS, which move apart while the pairs conduct, reach neither); every drain
# column of the pairs crosses every bus of that channel once. Channels are joined by m3
# columns outside the MIM, in mirrored pairs: CRT +-5.4, VMID +-6.1 (static: it keeps the
# devices at the row ends, which differ left and right, off DP and DN), DP -6.8 and DN 6.8
# (in m4, over an empty m3 track), INP -7.5 and INN 7.5, FT +-8.2 and FB +-8.9 (the arrays'
# X spines at 10.0). A tenth of a
# femtofarad more on DN than on DP, or on one of them from a clock, moved the trip point by
# 2 mV at ss_cold: the asymmetric pieces are kept off them.
proc fia {} {
    lassign {20.9 21.5 22.1 22.7 23.3} a1 a2 a3 a4 a5
    lassign {26.5 27.1 27.7 28.3} b1 b2 b3 b4
    lassign {33.5 34.1 34.7 35.3 35.9 36.5 37.1 37.7} c1 c2 c3 c4 c5 c6 c7 c8
    # d2 (INP) beside d4 (CK) and d3 (INN) beside d1 (CKEB): each input then lies beside one clock
    # of each complementary pair over the same length (INP: CKB on b1, CK on d4; INN: CKE on b4,
    # CKEB on d1), so that their edges kick both inputs alike
    lassign {45.0 46.2 45.6 46.75} d1 d2 d3 d4
    lassign {49.0 49.6 50.2 50.8 51.4} e1 e2 e3 e4 e5
    foreach {s side} {1 0 -1 1} {
        set o [lindex {"" h} $side]
        set ov [lindex {v 180} $side]
        set oi [lindex {h ""} $side]
        set ovi [lindex {180 v} $side]
        set x [expr {-$s}]
        # N2 (upright, diffusion from 23.8)
        mosb f${side}fb nfet_01v8_lvt 2 0.5 [expr {$x * 3.2}] 23.8 $o
        mosb f${side}rn nfet_01v8_lvt 0.84 0.15 [expr {$x * 1.2}] 23.8 $o
        tie f${side}fb 0 $a4
        tie f${side}fb 1 $a5
        tie f${side}rn 0 $a1
        tie f${side}rn 1 $a2
        tieg f${side}rn $b1
        tieg f${side}fb [expr {$s > 0 ? $b2 : $b3}]
        # N1 (flipped, diffusion from 29.0): INP half outside, INN half inside, dummy, tail.
        # The INP half's drain (DN) faces the INN half's (DP), so that each drain column has
        # one source column and the other drain beside it.
        mosb f${side}ni nfet_01v8_lvt 4 0.5 [expr {$x * 2.4}] 29.0 $ovi
        mosb f${side}nn nfet_01v8_lvt 4 0.5 [expr {$x * 0.8}] 29.0 $ov
        mosb f${side}nd nfet_01v8_lvt 4 0.5 [expr {$x * 4.0}] 29.0 $ov
        mosb f${side}nt nfet_01v8_lvt 1 0.15 [expr {$x * 5.4}] 29.0 $ov
        # DN on c4 and DP on c5 at the left, the other way round at the right (see below)
        tie f${side}ni 0 [expr {$s > 0 ? $c4 : $c5}]
        tie f${side}nn 0 [expr {$s > 0 ? $c5 : $c4}]
        tie f${side}ni 1 $c2
        tie f${side}nn 1 $c2
        tie f${side}nt 0 $c2
        tie f${side}nt 1 $c1
        tieg f${side}ni $b2
        tieg f${side}nn $b3
        tieg f${side}nt $b4
        # P1 (upright, diffusion from 38.2)
        mosb f${side}pi pfet_01v8_lvt 6 0.5 [expr {$x * 2.4}] 38.2 $oi
        mosb f${side}pn pfet_01v8_lvt 6 0.5 [expr {$x * 0.8}] 38.2 $o
        mosb f${side}pd pfet_01v8_lvt 6 0.5 [expr {$x * 4.0}] 38.2 $o
        mosb f${side}pt pfet_01v8_lvt 2 0.35 [expr {$x * 5.4}] 38.2 $o
        tie f${side}pi 0 [expr {$s > 0 ? $c4 : $c5}]
        tie f${side}pn 0 [expr {$s > 0 ? $c5 : $c4}]
        tie f${side}pi 1 $c7
        tie f${side}pn 1 $c7
        tie f${side}pt 0 $c7
        tie f${side}pt 1 $c8
        tieg f${side}pi $d2
        tieg f${side}pn $d3
        tieg f${side}pt $d1
        # the INP half's drain (DN) and the INN half's (DP) face each other: an m1 shield
        # between them, to the VSSA shield (N1) or the VDDA shield (P1), by a via whose m1
        # is narrow across the gap
        set xs [expr {([col f${side}ni 0] + [col f${side}nn 0]) / 2.0}]
        r metal1 [expr {$xs - 0.07}] 29.0 [expr {$xs + 0.07}] $c3
        vianarrow $xs $c3
        set xs [expr {([col f${side}pi 0] + [col f${side}pn 0]) / 2.0}]
        r metal1 [expr {$xs - 0.07}] $c6 [expr {$xs + 0.07}] 44.2
        vianarrow $xs $c6
        # dummies: every terminal on one m1 piece, run to a rail (N1's to VSSA, P1's to
        # VDDA) and to the shield beside the DP/DN buses
        set xd [expr {$x * 4.0}]
        r metal1 [expr {$xd - 0.51}] [expr {[gy f${side}nd] - 0.12}] [expr {$xd + 0.51}] 33.0
        r metal1 [expr {$xd - 0.115}] 33.0 [expr {$xd + 0.115}] $c3
        via 1 $xd $c3
        r metal1 [expr {$x * 4.2 - 0.115}] 20.35 [expr {$x * 4.2 + 0.115}] 29.0
        r metal1 [expr {$xd - 0.51}] 38.2 [expr {$xd + 0.51}] [expr {[gy f${side}pd] + 0.12}]
        r metal1 [expr {$xd - 0.115}] $c6 [expr {$xd + 0.115}] 38.2
        via 1 $xd $c6
        r metal1 [expr {$xd - 0.115}] 44.2 [expr {$xd + 0.115}] 51.95
        # P2 (flipped, diffusion from 47.5): reset and plate replica
        mosb f${side}rp pfet_01v8_lvt 0.84 0.35 [expr {$x * 1.2}] 47.5 $ov
        mosb f${side}ft pfet_01v8_lvt 0.42 1 [expr {$x * 2.9}] 47.5 $ov
        tie f${side}rp 0 $e5
        tie f${side}rp 1 $e4
        tie f${side}ft 0 $e2
        tie f${side}ft 1 $e1
        tieg f${side}rp $d4
        tieg f${side}ft [expr {$s > 0 ? $d2 : $d3}]
        if {$s > 0} {
            # FT1's gate and INP1's meet on d2: one pad for both
            r metal1 [expr {[gx f${side}ft] - 0.18}] [expr {$d2 - 0.13}] [expr {[gx f${side}pi] + 0.18}] [expr {$d2 + 0.13}]
        }
    }
    # centre: the equalisers, drain on the DP side
    mosb feqn nfet_01v8_lvt 1 0.15 0 23.8
    foreach k {0 1} x {-1 1} {
        sd feqn $k $a1
        r metal1 [expr {$x * 0.105}] [expr {$a1 - 0.13}] [expr {$x * 0.73}] [expr {$a1 + 0.13}]
        via 1 [expr {$x * 0.55}] $a1
    }
    tieg feqn $b1
    mosb feqp pfet_01v8_lvt 1 0.35 0 47.5 v
    tie feqp 0 $e5
    tie feqp 1 $e5
    tieg feqp $d4
    # ends, mirrored in place: FTS and REFB (nMOS), REFT and FBS (pMOS)
    mosb ffts nfet_01v8 0.42 0.15 -5.0 23.8
    tie ffts 0 $a3
    sd ffts 1 20.35
    tieg ffts $b1
    mosb frefb nfet_01v8_lvt 1 0.15 5.0 23.8 h
    tie frefb 0 $a5
    sd frefb 1 20.35
    tieg frefb $b1
    mosb freft pfet_01v8_lvt 1 0.35 -5.0 47.5 v
    tie freft 0 $e1
    sd freft 1 51.95
    tieg freft $d4
    mosb ffbs pfet_01v8 0.42 0.15 5.0 47.5 180
    tie ffbs 0 $e3
    sd ffbs 1 51.95
    tieg ffbs $d4
    # buses; FT and FB each run the whole width, so that DP and DN see both alike
    bus $a1 -2.35 -0.37
    bus $a1 0.37 2.35
    bus $a2 -6.25 6.25
    bus $a3 -8.35 8.35
    bus $a4 -9.05 9.05
    bus $a5 -2.99 5.4
    bus $b1 -5.2 1.4
    bus $b1 4.8 5.2
    bus $b2 -7.65 2.6
    bus $b3 -0.95 7.65
    bus $b4 -5.6 5.6
    bus $c1 -5.36 5.36
    bus $c2 -5.8 5.8
    # DP and DN change tracks at x = 0, so that each spends half its length beside the VSSA
    # shield (c3) and half beside the VDDA shield (c6): DN climbs in m2, DP passes under in m1
    bus $c3 -6.95 6.95
    bus $c6 -6.95 6.95
    # On c4 each runs only out to the outer drains (xr), on c5 out to its m4 column: DP and
    # DN lie side by side over 2 xr, not over the channel's width, and stay mirror images
    set xr 0
    foreach d {f0ni f0pi} { foreach k {0 1} { set xr [expr {max($xr, abs([col $d $k]) + 0.15)}] } }
    bus $c4 -$xr 0.15
    bus $c5 -0.15 6.95
    r metal2 -0.15 $c4 0.15 $c5
    bus $c5 -6.95 -0.45
    bus $c4 0.45 $xr
    via 1 -0.45 $c5
    via 1 0.45 $c4
    r metal1 -0.565 $c4 -0.335 $c5
    r metal1 -0.565 [expr {$c4 - 0.13}] 0.565 [expr {$c4 + 0.13}]
    bus $c7 -5.9 5.9
    bus $c8 -5.55 5.55
    bus $d1 -5.6 5.6
    bus $d2 -7.65 2.6
    bus $d3 -0.95 7.65
    bus $d4 -5.2 -4.8
    bus $d4 -4.0 5.2
    bus $e1 -5.55 5.55
    bus $e2 -8.35 8.35
    bus $e3 -9.05 9.05
    bus $e4 -6.25 6.25
    bus $e5 -2.35 -0.14
    bus $e5 0.14 2.35
    # m3 columns between channels
    foreach {x ys} [list -5.4 [list 37.4 $c8 $e1] 5.4 [list 37.4 $c8 $e1] \
                        -6.1 [list $a2 $e4] 6.1 [list $a2 $e4] \
                        -7.5 [list $b2 $d2] 7.5 [list $b3 $d3] -8.2 [list $a3 $e2] 8.2 [list $a3 $e2] \
                        -8.9 [list $a4 $e3] 8.9 [list $a4 $e3]] {
        r metal3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
        foreach y $ys { if {$y != 37.4} { via 2 $x $y } }
    }
    # DP and DN go up in m4 over an empty m3 track, 0.7 from VMID and INP/INN below, and
    # reach N2's and P2's channels in m4 too, down at 2.2 from the centre: their m2 buses on
    # a1 and e5 span only the resets and equalisers, not the run beside VMID on a2 and e4
    foreach x {-6.8 6.8} {
        set xc [expr {$x > 0 ? 2.2 : -2.2}]
        set xo [expr {$x > 0 ? $x + 0.15 : $x - 0.15}]
        r metal4 [expr {$x - 0.15}] 7.0 [expr {$x + 0.15}] [expr {$e5 + 0.15}]
        r metal4 $xo [expr {$a1 - 0.15}] $xc [expr {$a1 + 0.15}]
        r metal4 $xo [expr {$e5 - 0.15}] $xc [expr {$e5 + 0.15}]
        foreach {xv y} [list $x 7.0 $xc $a1 $x $c5 $xc $e5] {
            via 2 $xv $y
            via 3 $xv $y
            r metal3 [expr {$xv - 0.15}] [expr {$y - 0.45}] [expr {$xv + 0.15}] [expr {$y + 0.45}]
        }
    }
    # reservoir MIM 7 x 7, turned: its capacitor over y 33.9-40.9, x -3.5..3.5; bottom plate
    # CRB by the column at x = 0 from a5 to c1, which ends in the plate below the capacitor;
    # top plate CRT by m4 from both CRT columns
    box 0 0 0 0
    set m [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7 l 7]
    load kt_core
    box 0 [i 36.67] 0 [i 36.67]
    getcell $m 90 child 0 0 parent 0 [i 36.67]
    identify fcres
    r metal3 -0.15 $a5 0.15 $c1
    foreach y [list $a5 $c1] { via 2 0 $y }
    foreach x {-5.4 5.4} { via 3 $x 37.4 }
    r metal4 -5.6 37.1 -3.0 37.7
    r metal4 3.0 37.1 5.6 37.7
    foreach x {-1 1} {
        r metal2 [expr {$x * 5.59}] [expr {$c8 - 0.19}] [expr {$x * 4.95}] [expr {$c8 + 0.19}]
    }
    # taps: VSSA below (the latch's), VDDA on top, n-well over both pMOS rows
    tap n -6.0 6.0 52.1
    r nwell -6.3 37.7 6.3 52.5
    foreach {n l x y} [list INP metal2 -7.2 $b2 INN metal2 7.2 $b3 CK metal2 3.0 $d4 \
                           CKB metal2 -3.0 $b1 CKE metal2 -3.0 $b4 CKEB metal2 -3.0 $d1 \
                           CKP metal2 5.0 $b1 CKPB metal2 -5.0 $d4 VMID metal2 5.0 $a2] {
        lab $n $l $x $y
    }
    lab DP metal2 -3.0 $c5 0
    lab DN metal2 3.0 $c5 0
}

# --- the core -------------------------------------------------------------------------------
# the X spines 1.1 from the FB columns
set XS 10.0
trimarray P -$XS 1
trimarray N $XS -1
latch
fia
# VDDA along the top edge: the preamplifier's tap rail out to both arrays' VDDA spines
r metal1 -27.1 51.95 27.1 52.25
foreach x {-26.8 26.8} {
    via 1 $x 52.1
    r metal2 [expr {$x - 0.3}] 36.0 [expr {$x + 0.3}] 52.25
}
select top cell
file mkdir build/layout
gds write build/layout/kt_core.gds
quit -noprompt
