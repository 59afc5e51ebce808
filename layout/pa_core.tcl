# pa_core layout: pa_cell, pa_ref and the 2 x 2 block

# Run from the project root (make -f layout/core.mk core-draw):
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pa_core.tcl

# Device sizes (as in cells/pa_cell.sch and cells/pa_ref.sch), um
set rb_w 0.5      ;# base ballast Rb, rhigh, one straight leg
set rb_l 68
set rb_b 0
set cb_w 11.5     ;# base capacitor Cb, cap_cmim, square
set cdcb_w 18.3   ;# CB rail decoupling, cap_cmim
set cdcr_w 8      ;# replica CB rail decoupling, cap_cmim
set rdv_w 4       ;# CB rail damping RDV, rsil
set rdv_l 0.6
set cdv_w 25.8    ;# its capacitor CDV, cap_cmim, square

# Floor plan, um: finger pitch (two rows of Cb share it), rows, replica positions
set nfing 12
set replica {3 8}
set pitch [expr {max(7.2, ($cb_w + 2.0) / 2.0)}]
set ycb 8.0       ;# CB row above the CE row (CE at y = 0)
set out build/layout
set kit $env(PDK_ROOT)/ihp-sg13g2

# Make the ballast and decoupling devices with the kit's PCells
file mkdir $out
set env(KLAYOUT_PATH) $kit/libs.tech/klayout
exec klayout -zz -r layout/pa_devices.py -rd out=$out/pa_devices.gds \
    -rd rb_w=${rb_w}u -rd rb_l=${rb_l}u -rd rb_b=$rb_b -rd cb_w=${cb_w}u \
    -rd cdcb_w=${cdcb_w}u -rd cdcr_w=${cdcr_w}u -rd rdv_w=${rdv_w}u -rd rdv_l=${rdv_l}u -rd cdv_w=${cdv_w}u
source $out/pa_devices.tcl

# Read the kit's npn13G2 and the PCells as they are
drc off
gds readonly true
gds rescale false
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out/pa_devices.gds

# ---- drawing helpers (um) ----
proc r {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
# stack a via box from metal $a up to metal $b
proc stack {a b x1 y1 x2 y2} {
    lassign [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] x1 y1 x2 y2
    for {set m $a} {$m < $b} {incr m} { r via$m $x1 $y1 $x2 $y2 }
    # TopMetal1 encloses TopVia1 by 0.42 (TV1.d)
    if {$b == 6} { r metal6 [expr {$x1-0.42}] [expr {$y1-0.42}] [expr {$x2+0.42}] [expr {$y2+0.42}] }
}
# substrate ties: pSD-Activ encloses the contacts (Cnt.c, Cnt.g2)
proc ties {x1 y1 x2 y2} {
    r psd [expr {$x1-0.2}] [expr {$y1-0.2}] [expr {$x2+0.2}] [expr {$y2+0.2}]
    r psc $x1 $y1 $x2 $y2
}
# clear a box of one layer
proc clear {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    erase $layer
}
proc put {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
# a strap of the H-tree along x or y from (x, y), its centre line len long;
# printed once with its inductance: a microstrip over the Metal1 ground plane,
# L' = Z0/c0 with Z0 of air (Pozar, Microwave Engineering, section 3.8, microstrip
# line), h from Metal1's top to the strap's bottom.
array set height {metal5 5.48 metal6 7.31 metal7 14.11}
proc strap {tree name layer w x y dir len} {
    global height printed
    set e [expr {$len < 0 ? -$w/2 : $w/2}]
    if {$dir eq "x"} {
        r $layer $x [expr {$y - $w/2}] [expr {$x + $len + $e}] [expr {$y + $w/2}]
    } else {
        r $layer [expr {$x - $w/2}] $y [expr {$x + $w/2}] [expr {$y + $len + $e}]
    }
    if {[info exists printed($tree,$name)]} return
    set printed($tree,$name) 1
    set u [expr {$w / $height($layer)}]
    set z [expr {$u <= 1 ? 60*log(8/$u + $u/4) : 376.73/($u + 1.393 + 0.667*log($u + 1.444))}]
    set l [expr {abs($len) * $z / 299.792458}]
    puts [format "strap %-4s %-12s %-6s width %5.2f um length %6.2f um height %5.2f um: Z0 %5.1f ohm, L %5.1f pH" \
        $tree $name $layer $w [expr {abs($len)}] $height($layer) $z $l]
}
proc pinbox {dev n} { lindex $::dev($dev,pins) $n }

# ---- one finger's transistors at x = c (CE at y = 0, CB at ycb) ----
# kind: power, replica or dummy
proc transistors {c kind} {
    global ycb
    put npn13G2 $c 0
    put npn13G2 $c $ycb
    # emitter into the ground plane through its own strap and via1, just
    # below the CE row's opening in the plane
    r metal2 [expr {$c-0.925}] -4.3 [expr {$c+0.925}] -0.785
    r via1 [expr {$c-0.825}] -4.2 [expr {$c+0.825}] -1.75
    # CE collector to CB emitter
    r metal1 [expr {$c-0.45}] 1.01 [expr {$c+0.45}] 1.6
    r via1 [expr {$c-0.45}] 1.2 [expr {$c+0.45}] 1.55
    r metal2 [expr {$c-0.45}] 1.2 [expr {$c+0.45}] [expr {$ycb-0.785}]
    if {$kind eq "dummy"} {
        # every terminal on vss: base, emitter and collector strips joined
        r metal1 [expr {$c-0.35}] -1.26 [expr {$c+0.35}] 1.25
        r metal1 [expr {$c-0.35}] [expr {$ycb-1.26}] [expr {$c+0.35}] [expr {$ycb+1.25}]
        return
    }
    # CE base out to the left, onto its lane (metal2) down to Cb and Rb
    r metal1 [expr {$c-2.6}] -1.26 [expr {$c-0.975}] -1.02
    r metal1 [expr {$c-2.6}] -1.35 [expr {$c-1.9}] -0.93
    r via1 [expr {$c-2.55}] -1.3 [expr {$c-1.95}] -0.98
    # CB base out to the right, down to vcb (3.1) or vcbr (5.0) on metal3
    r metal1 [expr {$c+0.975}] [expr {$ycb-1.26}] [expr {$c+2.6}] [expr {$ycb-1.02}]
    r metal1 [expr {$c+1.9}] [expr {$ycb-1.35}] [expr {$c+2.6}] [expr {$ycb-0.93}]
    r via1 [expr {$c+1.95}] [expr {$ycb-1.3}] [expr {$c+2.55}] [expr {$ycb-0.98}]
    set rail [expr {$kind eq "power" ? 2.5 : 4.7}]
    r metal2 [expr {$c+1.95}] [expr {$ycb-0.98}] [expr {$c+2.55}] $rail
    r via2 [expr {$c+1.95}] $rail [expr {$c+2.55}] [expr {$rail+0.6}]
    # CB collector up: to the cout stack (TopMetal1) or to crep (metal3)
    r metal1 [expr {$c-0.45}] [expr {$ycb+1.01}] [expr {$c+0.45}] [expr {$ycb+1.6}]
    r via1 [expr {$c-0.45}] [expr {$ycb+1.2}] [expr {$c+0.45}] [expr {$ycb+1.55}]
    if {$kind eq "power"} {
        r metal2 [expr {$c-0.9}] [expr {$ycb+1.2}] [expr {$c+0.9}] [expr {$ycb+5.6}]
        stack 2 6 [expr {$c-0.9}] [expr {$ycb+3.8}] [expr {$c+0.9}] [expr {$ycb+5.6}]
    } else {
        r metal2 [expr {$c-0.45}] [expr {$ycb+1.2}] [expr {$c+0.45}] [expr {$ycb+3.2}]
        r via2 [expr {$c-0.45}] [expr {$ycb+2.4}] [expr {$c+0.45}] [expr {$ycb+3.2}]
    }
}

# ---- one finger's Cb at x = c; row 0 (upper) or 1 (lower) ----
# The lower row is the upper one mirrored about the manifold line (centre ym).
# Cb's top plate (TopMetal1) joins brf through a via stack on the manifold
# line, or a replica's brep through TopVia1 on the brep line above it.
# Returns the bottom of the base lane's stack.
proc ballast {c row kind} {
    global cb_w ym ya_mim_bot yl_top ye1 ye2
    set s [expr {$row == 0 ? 1 : -1}]
    interp alias {} yy {} apply {{ym s y} {expr {$ym + $s * ($y - $ym)}}} $ym $s
    set mbot $ya_mim_bot
    set mtop [expr {$mbot + $cb_w}]
    put pa_cb [expr {$c - $cb_w/2}] [expr {$row == 0 ? $mbot : [yy $mtop]}]
    # the base lane onto Cb's bottom plate (metal5), under the MIM edge that
    # faces the CE row in either row, so that the lane ends there
    set near [expr {$row == 0 ? $mtop : [yy $mbot]}]
    stack 2 5 [expr {$c-2.55}] [expr {$near-2.2}] [expr {$c-1.95}] [expr {$near-1.6}]
    if {$kind eq "replica"} {
        # a replica's top plate over the manifold line to TopVia1 on brep (metal5)
        stack 5 6 [expr {$c-0.5}] [expr {$ye2-1.0}] [expr {$c+0.5}] $ye2
        set end [expr {$row == 0 ? $ye2 - 1.42 : $ye2 + 0.42}]
        r metal6 [expr {$c-0.92}] [yy [expr {$mbot+0.5}]] [expr {$c+0.92}] $end
        return [expr {$near-2.2}]
    }
    # a power finger's top plate down onto the manifold line (metal3)
    r metal6 [expr {$c-0.92}] [yy [expr {$mbot+0.5}]] [expr {$c+0.92}] [yy [expr {$yl_top-1.62}]]
    stack 3 6 [expr {$c-0.5}] [yy [expr {$yl_top-1.2}]] [expr {$c+0.5}] [yy [expr {$yl_top-0.2}]]
    return [expr {$near-2.2}]
}

# ---- Rb at x = c: near pin on the base lane, far pin down to the DC line ----
# Rb hangs under the lane, through both Cb rows. Returns the far pin's x and
# the near pin's bottom.
proc rb {c} {
    global yrb0 yd_top dev
    set near [pinbox pa_rb 1]
    set far [pinbox pa_rb 0]
    set x0 [expr {$c - 2.25 - ([lindex $near 0] + [lindex $near 2])/2}]
    put pa_rb $x0 $yrb0
    set t1 [expr {$yrb0 + [lindex $near 1]}]
    set t2 [expr {$yrb0 + [lindex $near 3]}]
    r metal1 [expr {$c-2.55}] [expr {$t1-0.15}] [expr {$c-1.95}] [expr {$t2+0.05}]
    r via1 [expr {$c-2.5}] [expr {$t1-0.1}] [expr {$c-2.0}] $t2
    set fx [expr {$x0 + ([lindex $far 0] + [lindex $far 2])/2}]
    r metal1 [expr {$fx-0.3}] [expr {$yrb0 + [lindex $far 3]}] [expr {$fx+0.3}] [expr {$yd_top-1.0}]
    return [list $fx $t1]
}

# ---- the ground plane (Metal1) ----
# Metal1 is the plane: above it the fingers need Metal1 only for their own
# strips, and every strap's height is counted from it. It is solid except for
# an opening round each finger's base, emitter and collector strips in the CE
# and CB rows and under its collector's Metal2 and cout stack, and a slot 1.2
# wide under each base lane and its Rb. These hold down the capacitance that
# the plane adds to cout (4.4 fF a segment, against 5.5 fF with the plane
# closed round the stacks; the output match is tuned to the extracted core)
# and to the bases, and leave no plate wider than 35 um (Slt.i). The slots
# break under the manifold lines, so that the return under brf and brep runs
# along the segment. Dummies sit on the plane.
proc openings {c} {
    global ycb ybot ybr1 ybr2
    clear metal1 [expr {$c-2.85}] -1.6 [expr {$c+1.225}] 1.85
    clear metal1 [expr {$c-1.225}] [expr {$ycb-1.6}] [expr {$c+2.85}] [expr {$ycb+1.85}]
    clear metal1 [expr {$c-1.6}] [expr {$ycb+1.85}] [expr {$c+1.6}] [expr {$ycb+5.85}]
    clear metal1 [expr {$c-2.85}] $ybr2 [expr {$c-1.65}] -1.6
    clear metal1 [expr {$c-2.85}] $ybot [expr {$c-1.65}] $ybr1
}
# substrate ties in one row under the plane from x1 to x2, between the slots
# of the fingers at cols
proc tie_row {x1 x2 cols} {
    foreach c $cols {
        ties $x1 -6.3 [expr {$c-3.25}] -4.7
        set x1 [expr {$c-1.25}]
    }
    ties $x1 -6.3 $x2 -4.7
}

# ---- the vertical plan below the CE row (um) ----
# CDV lies over the CE and CB rows down to 16.8 below the CE row; the upper
# Cb row starts under it, TopMetal1 1.64 apart (TM1.b).
set ya_mim_top -18.0
set ya_mim_bot [expr {$ya_mim_top - $cb_w}]
# brep line (metal5, 0.6 with 1.0 pads at the replicas' TopVia1) under the
# upper row, far enough that a lower replica's TopVia1 keeps TM1.b to the
# upper row's top plates; then the manifold line 1.0 below it (less brf-brep)
set ye2 [expr {$ya_mim_bot - 2.1}]
set ye1 [expr {$ye2 - 0.6}]
set yl_top [expr {$ye2 - 1.6}]
set yl_bot [expr {$yl_top - 2.4}]
set ym [expr {($yl_top + $yl_bot) / 2}]
# Rb's base end just under the substrate ties, its pad (0.05 over the pin)
# at -7.18, in its slot of the plane
set yrb0 [expr {-7.0 - 0.18 - 0.05 - [lindex [pinbox pa_rb 1] 3]}]
# DC lines under Rb
set yd_top [expr {$yrb0 + [lindex [pinbox pa_rb 0] 1] - 2.5}]
set yd_bot [expr {$yd_top - 2.0}]
# the plane: from just above Rb's far pins to the top of the cout manifold;
# its slots break from 2 below brf to 2 above brep
set ybot [expr {$yrb0 + [lindex [pinbox pa_rb 0] 3] + 0.25}]
set ybr1 [expr {$yl_bot - 2.0}]
set ybr2 [expr {$ye2 + 2.0}]

# ============================ pa_cell ============================
load pa_cell
set ncol [expr {$nfing + 2}]
set xl -3.6
set xr [expr {($ncol-1)*$pitch + 3.6}]
# CDCB and CDCR at the left end (x of their MIM)
set bx2 [expr {$xl - 1.6}]
set bx1 [expr {$bx2 - $cdcb_w}]
set dx2 [expr {$bx1 - 5.1}]
set dx1 [expr {$dx2 - $cdcr_w}]
# ground plane: the ends' decoupling down to y = -10, the fingers' columns down
# to Rb's far pins, as far as the brep join on the right
set x2 [expr {$xr + 2.5}]
r metal1 [expr {$dx1 - 1.0}] -10.0 $x2 [expr {$ycb + 11.8}]
r metal1 $xl $ybot $x2 -10.0
set cols {}
for {set col 1} {$col < $ncol - 1} {incr col} {
    lappend cols [expr {$col * $pitch}]
}
foreach c $cols { openings $c }
tie_row [expr {$dx1 - 0.5}] [expr {$xr - 0.5}] $cols
set rep_x {}
set pow_c {}
set pow_x {}
for {set col 0} {$col < $ncol} {incr col} {
    set c [expr {$col * $pitch}]
    set f [expr {$col - 1}]
    if {$col == 0 || $col == $ncol - 1} {
        transistors $c dummy
        continue
    }
    set kind [expr {$f in $replica ? "replica" : "power"}]
    transistors $c $kind
    # Cb rows alternate; each top plate lands on brf, or a replica's on brep
    set ys [ballast $c [expr {$f % 2}] $kind]
    lassign [rb $c] fx t1
    # the base lane, 0.3 wide, from the CE base past Rb's pad to Cb's stack
    r metal2 [expr {$c-2.4}] -1.3 [expr {$c-2.1}] [expr {min($ys, $t1-0.1)}]
    if {$kind eq "power"} {
        stack 1 3 [expr {$fx-0.3}] [expr {$yd_top-0.9}] [expr {$fx+0.3}] [expr {$yd_top-0.3}]
        lappend pow_x $fx
        lappend pow_c $c
    } else {
        lappend rep_x $fx
    }
}
# manifold line brf (metal3 and metal4) to the last finger's stack; brep
# (metal5) above it from the first replica's TopVia1 to its pin
set x1 -1.0
set xm2 [expr {$nfing * $pitch + 1.5}]
r metal3 $x1 $yl_bot $xm2 $yl_top
r metal4 $x1 $yl_bot $xm2 $yl_top
r via3 [expr {$x1+0.3}] [expr {$ym-0.3}] [expr {$xm2-0.3}] [expr {$ym+0.3}]
r metal5 [expr {([lindex $replica 0] + 1) * $pitch - 1.0}] $ye1 $x2 $ye2
# DC lines under Rb, thin, only as far as their Rb: brf (metal3) above brep (metal4)
r metal3 $x1 [expr {$yd_top-0.6}] [expr {[lindex $pow_x end] + 0.3}] $yd_top
r metal4 [expr {[lindex $rep_x 0] - 0.3}] $yd_bot $x2 [expr {$yd_bot+0.6}]
# replicas' Rb past the brf DC line down to brep's
foreach fx $rep_x {
    r metal1 [expr {$fx-0.3}] [expr {$yd_top-1.0}] [expr {$fx+0.3}] [expr {$yd_bot-0.1}]
    stack 1 4 [expr {$fx-0.3}] $yd_bot [expr {$fx+0.3}] [expr {$yd_bot+0.6}]
}
# join the manifold and DC lines: brf at the left end, brep at the right end
r metal3 $x1 [expr {$yd_top-0.6}] [expr {$x1+0.6}] $yl_top
r metal5 [expr {$x2-0.6}] $yd_bot $x2 $ye2
r via4 [expr {$x2-0.6}] $yd_bot $x2 [expr {$yd_bot+0.6}]
# CB rails (metal3): vcb 2.4-3.8, vcbr 4.6-5.4; replica collectors crep (metal3)
set last [expr {$nfing * $pitch}]
set rlast [expr {([lindex $replica end] + 1) * $pitch}]
r metal3 -3.4 2.4 [expr {$last + 2.6}] 3.8
r metal3 [expr {$dx2 + 1.0}] 4.6 [expr {$rlast + 2.6}] 5.4
r metal3 [expr {([lindex $replica 0] + 1)*$pitch - 0.6}] [expr {$ycb+2.4}] [expr {$rlast + 0.6}] [expr {$ycb+3.2}]
# collector manifold cout (TopMetal1)
r metal6 $xl [expr {$ycb+3.8}] $xr [expr {$ycb+11.8}]
# CDCB: top plate to vcb at its right, bottom plate onto the ground plane
put pa_cdcb $bx1 -8.5
r metal6 [expr {$bx2 - 1.0}] 2.2 -1.6 4.0
stack 3 6 -3.4 2.2 -1.6 4.0
stack 1 5 [expr {$bx1 + 1.0}] -6.8 [expr {$bx2 - 1.0}] -4.2
# CDCR: top plate to vcbr between CDCR and CDCB
set sx [expr {$bx1 - 2.75}]
put pa_cdcr $dx1 -6.0
r metal6 [expr {$dx2 - 3.0}] 1.0 [expr {$dx2 - 1.0}] 6.1
r metal6 [expr {$dx2 - 3.0}] 4.2 [expr {$sx + 0.9}] 6.1
stack 3 6 [expr {$sx - 0.9}] 4.2 [expr {$sx + 0.9}] 6.1
stack 1 5 [expr {$dx1 + 0.5}] -6.5 [expr {$dx2 - 0.5}] -4.2
# CDV over the CE and CB rows at the vcb tap (between fingers 5 and 6), its
# bottom plate on the ground plane through stacks beside the emitters and on
# their vias;
# TopMetal1 keeps TM1.b to the cout stacks above
set xmid [expr {6.5 * $pitch}]
set vx1 [expr {$xmid - $cdv_w/2}]
set vx2 [expr {$xmid + $cdv_w/2}]
set vy2 9.6
set vy1 [expr {$vy2 - $cdv_w}]
put pa_cdv $vx1 $vy1
for {set col 1} {$col < $ncol - 1} {incr col} {
    set c [expr {$col * $pitch}]
    if {$c - 0.825 > $vx1 && $c + 0.825 < $vx2} {
        stack 2 5 [expr {$c-0.825}] -4.2 [expr {$c+0.825}] -1.75
    }
    # not between fingers 5 and 6, where vcb comes down; clear of the slots
    if {$c + 1.4 > $vx1 && $c + 4.1 < $vx2 && abs($c + 3.6 - $xmid) > 1.0} {
        stack 1 5 [expr {$c+1.4}] -6.7 [expr {$c+4.1}] -4.2
    }
}
# RDV under CDV below the ground plane, centred between the Rb of fingers
# 5 and 6; vcb comes down to it on metal4
set pins $dev(pa_rdv,pins)
set rx [expr {$xmid - 2.25 - ([lindex $dev(pa_rdv,bbox) 0] + [lindex $dev(pa_rdv,bbox) 2])/2}]
set ry [expr {-7.9 - [lindex $pins 1 3]}]
put pa_rdv $rx $ry
set qtop [expr {$ry + [lindex $pins 1 3]}]
set qbot [expr {$ry + [lindex $pins 0 1]}]
set qx1 [expr {$xmid - 2.4}]
set qx2 $xmid
# open the plane round RDV's pins and stacks
clear metal1 [expr {$rx + [lindex $pins 0 0] - 0.25}] [expr {$qbot - 0.7}] [expr {$qx2 + 0.25}] [expr {$qtop + 0.7}]
stack 1 4 $qx1 [expr {$qtop-0.05}] $qx2 [expr {$qtop+0.45}]
r metal4 $qx1 [expr {$qtop-0.05}] $qx2 3.6
r via3 [expr {$xmid-0.9}] 2.6 [expr {$xmid-0.3}] 3.6
# dv: metal4 under CDV to a stack beyond its bottom plate, TopMetal1 back onto its top plate
stack 1 4 $qx1 [expr {$qbot-0.45}] $qx2 [expr {$qbot+0.05}]
set dvx [expr {$vx1 - 2.8}]
r metal4 $dvx [expr {$qbot-0.85}] $qx2 [expr {$qbot+0.05}]
stack 4 6 $dvx [expr {$qbot-1.05}] [expr {$dvx+1.6}] [expr {$qbot+0.35}]
r metal6 [expr {$dvx+1.6}] [expr {$qbot-1.47}] [expr {$vx1+0.7}] [expr {$qbot+0.77}]
# ports, labelled on metal
set mid [expr {($ncol - 1) * $pitch / 2.0}]
pin brf metal3 $mid [expr {$yl_bot + 0.4}]
pin brep metal5 [expr {$x2 - 0.3}] [expr {($ye1 + $ye2)/2}]
pin vcb metal3 $mid 3.1
pin vcbr metal3 [expr {([lindex $replica 0] + 1)*$pitch - 3.0}] 5.0
pin cout metal6 $mid [expr {$ycb+8.0}]
pin crep metal3 [expr {$mid + $pitch/2}] [expr {$ycb+2.8}]
pin vss metal1 $mid -6.8
select top cell
set seg_box [box values]
gds write $out/pa_cell.gds
puts [format "pa_cell: %.1f x %.1f um, finger pitch %.2f um" [expr {[lindex $seg_box 2]-[lindex $seg_box 0]}] [expr {[lindex $seg_box 3]-[lindex $seg_box 1]}] $pitch]

# ============================ pa_ref ============================
load pa_ref
put npn13G2 0 0
# ground plane as a finger's, up to the collector's end
r metal1 -7.0 $ybot 7.0 5.0
openings 0
tie_row -6.3 6.3 0
r metal2 -0.925 -4.3 0.925 -0.785
r via1 -0.825 -4.2 0.825 -1.75
# collector up to qc (metal2)
r metal1 -0.45 1.01 0.45 1.6
r via1 -0.45 1.2 0.45 1.55
r metal2 -0.45 1.2 0.45 5.0
# base out to its lane; Cb and Rb as a finger's
r metal1 -2.6 -1.26 -0.975 -1.02
r metal1 -2.6 -1.35 -1.9 -0.93
r via1 -2.55 -1.3 -1.95 -0.98
set ys [ballast 0 0 power]
lassign [rb 0] fx t1
r metal2 -2.4 -1.3 -2.1 [expr {min($ys, $t1-0.1)}]
stack 1 3 [expr {$fx-0.3}] [expr {$yd_top-0.9}] [expr {$fx+0.3}] [expr {$yd_top-0.3}]
# qb: manifold line, DC line and their join (metal3)
r metal3 -1.0 $yl_bot 4.5 $yl_top
r metal3 [expr {$fx-0.6}] $yd_bot 4.5 $yd_top
r metal3 2.5 $yd_bot 4.5 $yl_top
pin qb metal3 3.5 $ym
pin qc metal2 0 4.5
pin vss metal1 4.0 -6.8
select top cell
set ref_box [box values]
gds write $out/pa_ref.gds
puts [format "pa_ref: %.1f x %.1f um" [expr {[lindex $ref_box 2]-[lindex $ref_box 0]}] [expr {[lindex $ref_box 3]-[lindex $ref_box 1]}]]

# ============================ pa_core ============================
# Four segments in 2 x 2: the bottom pair as drawn, the top pair mirrored
# up-down, so that the CE rows face the centre line; the right pair mirrored
# left-right, so that the dummy ends face the centre column, where Qref sits
# in line with the lower CE row. H-trees: cout on TopMetal1 and vcb on Metal5
# along the centre line, then to each segment's tap (between fingers 5 and 6);
# brf on TopMetal2 up and down the centre column, then along each pair's
# manifold line. This block is the straps' floor plan; it is not checked.
load pa_core
set gap_x 20.0
set gap_y 10.0
set sx2 [lindex $seg_box 2]
set top_y [lindex $seg_box 3]
set xmid [expr {6.5 * $pitch}]
set txl [expr {-$gap_x/2 - $sx2}]
set tyb [expr {-$gap_y/2 - $top_y}]
foreach {tx ty orient} [list $txl $tyb 0 [expr {-$txl}] $tyb h $txl [expr {-$tyb}] v [expr {-$txl}] [expr {-$tyb}] 180] {
    box 0 0 0 0
    getcell pa_cell $orient child 0 0 parent ${tx}um ${ty}um
}
box 0 0 0 0
getcell pa_ref child 0 0 parent 0um ${tyb}um
# the block's ground plane (Metal1) in the gaps: along the centre line, where
# it meets each segment's plane over the segment's whole width (the cout
# side), and up and down the centre column, where it meets the dummy ends and
# Qref's plane; the straps of the three trees run over it
set bx [expr {-$txl - [lindex $seg_box 0]}]
set by [expr {-$tyb - [lindex $seg_box 1]}]
r metal1 -$bx [expr {-$gap_y/2}] $bx [expr {$gap_y/2}]
r metal1 [expr {-$gap_x/2}] -$by [lindex $ref_box 0] $by
r metal1 [lindex $ref_box 2] -$by [expr {$gap_x/2}] $by
r metal1 [lindex $ref_box 0] [expr {$tyb + [lindex $ref_box 3]}] [lindex $ref_box 2] $by
r metal1 [lindex $ref_box 0] -$by [lindex $ref_box 2] [expr {$tyb + [lindex $ref_box 1]}]
# tap positions: x of a pair's taps, y of each tree's line in the lower pair
set xt [expr {-($txl + $xmid)}]
set y_cout [expr {$tyb + $ycb + 7.8}]
set y_vcb [expr {$tyb + 3.1}]
set y_brf [expr {$tyb + $ym}]
set w_cout 10.0
set w_brf 10.0
set w_vcb 6.0
foreach s {-1 1} {
    # cout: centre to pair along the centre line, pair to each segment
    strap cout centre-pair metal6 $w_cout 0 0 x [expr {$s*$xt}]
    strap vcb centre-pair metal5 $w_vcb 0 0 x [expr {$s*$xt}]
    strap brf centre-pair metal7 $w_brf 0 0 y [expr {$s*$y_brf}]
    foreach t {-1 1} {
        strap cout pair-segment metal6 $w_cout [expr {$s*$xt}] 0 y [expr {$t*$y_cout}]
        strap vcb pair-segment metal5 $w_vcb [expr {$s*$xt}] 0 y [expr {$t*$y_vcb}]
        # brf: along each pair's manifold line
        strap brf pair-segment metal7 $w_brf 0 [expr {$s*$y_brf}] x [expr {$t*$xt}]
    }
}
# odd-mode strap between the base tree's pair nodes, beside the centre
# column: from the lower pair's line to 12 um short of the upper one,
# where its resistor (rsil) sits. In the even mode both ends move
# together and it carries nothing.
set x_odd [expr {$w_brf/2 + 2.0 + 2.0}]
strap brf odd-pairs metal7 4.0 $x_odd $y_brf y [expr {-2*$y_brf - 12.0}]
# ---- the emitter return, L_emit a segment ----
# Mutual inductance of two equal parallel filaments l long, d apart:
# M = 0.2 l (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l) pH, l and
# d in um (Grover, Inductance Calculations, mutual inductance of equal
# parallel filaments). A bar's self-inductance is the same with d the
# geometric mean distance of its cross section from itself, 0.2235 (w + t)
# for a rectangle (Grover, Inductance Calculations, geometric mean distance
# of a rectangle); unlike the long-bar formula it holds for short bars.
proc mutual {l d} {
    expr {0.2 * $l * (log($l/$d + sqrt(1 + ($l/$d)**2)) - sqrt(1 + ($d/$l)**2) + $d/$l)}
}
proc self {l w t} {
    mutual $l [expr {0.2235 * ($w + $t)}]
}
# Each power finger's Metal2 strap runs from its emitter's centre to the far
# edge of its via1 array (counting the array's own spread), then Via1 (0.54
# high, the array's 1.65 x 2.45 section) down into the plane
set l_strap 4.2
set l_f [expr {[self $l_strap 1.85 0.49] + [self 0.54 1.65 2.45]}]
puts [format "emitter strap metal2 width 1.85 um length %.2f um, via1 1.65 x 2.45 um: L %.2f pH a finger" $l_strap $l_f]
# The ten power fingers' straps in parallel, with equal currents (the even
# mode): L = (1/N^2) sum over i, j of L_ij, M between straps pitch apart
set n [llength $pow_c]
set sum 0.0
foreach ci $pow_c {
    foreach cj $pow_c {
        set sum [expr {$sum + ($ci == $cj ? $l_f : [mutual $l_strap [expr {abs($ci - $cj)}]])}]
    }
}
set l_emit [expr {$sum / $n**2}]
# The plane adds nothing common: the base current returns in it under the
# lanes, Cb and brf, the collector current round the CE and CB openings and
# under cout, so the two part at each finger's vias; those paths belong to the
# base and collector loops. The segment meets the block's plane over its
# whole width, so no common path to a ground pin exists either.
puts [format "emitter return: L_emit %.3f pH a segment, %d power fingers' straps and via1 in parallel with their mutual inductance; from the plane none (the returns part at the vias, and the segment meets the block's plane over its width); left out: the kit cell's own emitter stack, the plane's image" $l_emit $n]
select top cell
set core_box [box values]
gds write $out/pa_core.gds
puts [format "pa_core: %.1f x %.1f um" [expr {[lindex $core_box 2]-[lindex $core_box 0]}] [expr {[lindex $core_box 3]-[lindex $core_box 1]}]]
puts "LAYOUT DONE"
quit -noprompt
