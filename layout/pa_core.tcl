# pa_core layout: pa_cell, pa_ref and the 2 x 2 block
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pa_core.tcl

# Device sizes (as in cells/pa_cell.sch and cells/pa_ref.sch), um
set rb_w 0.5      ;# base ballast Rb, rppd
set rb_l 145      ;# length of each of its b+1 legs
set rb_b 2
set rd_w 2        ;# damping Rd, rsil
set rd_l 1
set cb_w 11.5     ;# base capacitor Cb, cap_cmim, square
set cdcb_w 18.3   ;# CB rail decoupling, cap_cmim
set cdcr_w 8      ;# replica CB rail decoupling, cap_cmim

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
    -rd rb_w=${rb_w}u -rd rb_l=${rb_l}u -rd rb_b=$rb_b -rd rd_w=${rd_w}u -rd rd_l=${rd_l}u \
    -rd cb_w=${cb_w}u -rd cdcb_w=${cdcb_w}u -rd cdcr_w=${cdcr_w}u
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
proc rm {layers x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    foreach layer $layers { erase $layer }
}
# stack a via box from metal $a up to metal $b
proc stack {a b x1 y1 x2 y2} {
    for {set m $a} {$m < $b} {incr m} { r via$m $x1 $y1 $x2 $y2 }
}
proc put {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
# lengths of a strap, printed for pa_core's inductances
proc strap {tree name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    puts [format "strap %-5s %-14s %-7s width %6.2f um length %7.2f um" $tree $name $layer [expr {min($dx,$dy)}] [expr {max($dx,$dy)}]]
}
proc pinbox {dev n} { lindex $::dev($dev,pins) $n }

# ---- one finger's transistors at x = c (CE at y = 0, CB at ycb) ----
# kind: power, replica or dummy
proc transistors {c kind} {
    global ycb
    put npn13G2 $c 0
    put npn13G2 $c $ycb
    # emitter on the ground plane through its own via stack
    r metal2 [expr {$c-0.925}] -6.8 [expr {$c+0.925}] -0.785
    r via1 [expr {$c-0.825}] -6.7 [expr {$c+0.825}] -4.2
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

# ---- one finger's Cb and Rd at x = c; row 0 (upper) or 1 (lower) ----
# The lower row is the upper one mirrored about the manifold line (centre ym).
# Returns the y span of Rd's via stack onto the manifold line.
proc ballast {c row} {
    global cb_w rd_l ym ya_mim_bot dev
    set s [expr {$row == 0 ? 1 : -1}]
    interp alias {} yy {} apply {{ym s y} {expr {$ym + $s * ($y - $ym)}}} $ym $s
    set mbot $ya_mim_bot
    set mtop [expr {$mbot + $cb_w}]
    put pa_cb [expr {$c - $cb_w/2}] [expr {$row == 0 ? $mbot : [yy $mtop]}]
    # the base lane onto Cb's bottom plate (metal5)
    stack 2 5 [expr {$c-2.55}] [yy [expr {$mtop-2.2}]] [expr {$c-1.95}] [yy [expr {$mtop-1.6}]]
    # Cb's top plate (TopMetal1) out to a via stack and down to Rd
    set p1 [expr {$mbot - 1.6}]
    set p2 [expr {$mbot - 3.6}]
    r metal6 [expr {$c-0.9}] [yy [expr {$mbot+0.5}]] [expr {$c+0.9}] [yy $p2]
    stack 1 6 [expr {$c-0.9}] [yy $p1] [expr {$c+0.9}] [yy $p2]
    set pins $dev(pa_rd,pins)
    set rx [expr {$c - ([lindex $pins 0 0] + [lindex $pins 0 2])/2}]
    set rtop [expr {$p2 - 0.3}]
    set rbot [expr {$rtop - $rd_l - 0.66}]
    put pa_rd $rx [expr {($row == 0 ? $rbot : [yy $rtop]) - [lindex $pins 0 1]}]
    r metal1 [expr {$c-0.9}] [yy $p2] [expr {$c+0.9}] [yy [expr {$rtop-0.26}]]
    # Rd's other end down onto the manifold line (metal3)
    r metal1 [expr {$c-0.9}] [yy [expr {$rbot+0.26}]] [expr {$c+0.9}] [yy [expr {$rbot-0.9}]]
    set a [yy [expr {$rbot-0.2}]]
    set b [yy [expr {$rbot-0.9}]]
    return [list [expr {min($a,$b)}] [expr {max($a,$b)}]]
}

# ---- Rb at x = c: near pin on the base lane, far pin down to the DC line ----
# Returns the far pin's x and the near pin's bottom.
proc rb {c} {
    global yrb0 yd_top dev
    set near [pinbox pa_rb 1]
    set far [pinbox pa_rb 0]
    set x0 [expr {$c - 2.25 - ([lindex $near 0] + [lindex $near 2])/2}]
    put pa_rb $x0 $yrb0
    set t1 [expr {$yrb0 + [lindex $near 1]}]
    set t2 [expr {$yrb0 + [lindex $near 3]}]
    r metal1 [expr {$c-2.55}] [expr {$t1-0.15}] [expr {$c-1.95}] [expr {$t2+0.15}]
    r via1 [expr {$c-2.5}] [expr {$t1-0.1}] [expr {$c-2.0}] [expr {$t2+0.1}]
    set fx [expr {$x0 + ([lindex $far 0] + [lindex $far 2])/2}]
    r metal1 [expr {$fx-0.3}] [expr {$yrb0 + [lindex $far 3]}] [expr {$fx+0.3}] [expr {$yd_top-1.0}]
    return [list $fx $t1]
}

# ---- the vertical plan below the CE row (um) ----
set ya_mim_top -8.8
set ya_mim_bot [expr {$ya_mim_top - $cb_w}]
# manifold line: Rd stack to line, line 2.4 high
set rd_rbot [expr {$ya_mim_bot - 3.6 - 0.3 - $rd_l - 0.66}]
set yl_top [expr {$rd_rbot - 0.6}]
set yl_bot [expr {$yl_top - 2.4}]
set ym [expr {($yl_top + $yl_bot) / 2}]
set yb_m5_bot [expr {2*$ym - $ya_mim_bot + $cb_w + 0.6}]
set yrb0 [expr {$yb_m5_bot - 1.0 - [lindex [pinbox pa_rb 1] 3]}]
# DC line under Rb
set yd_top [expr {$yrb0 + [lindex [pinbox pa_rb 0] 1] - 2.5}]
set yd_bot [expr {$yd_top - 2.0}]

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
# ground plane (Metal1) with substrate ties under the row
r metal1 [expr {$dx1 - 1.0}] -7.0 $xr -4.0
r psc [expr {$dx1 - 0.5}] -6.5 [expr {$xr - 0.5}] -4.5
set rep_x {}
for {set col 0} {$col < $ncol} {incr col} {
    set c [expr {$col * $pitch}]
    set f [expr {$col - 1}]
    if {$col == 0 || $col == $ncol - 1} {
        transistors $c dummy
        continue
    }
    set kind [expr {$f in $replica ? "replica" : "power"}]
    transistors $c $kind
    # Cb rows alternate; Rd lands on the manifold line (brf, or brep through a notch)
    lassign [ballast $c [expr {$f % 2}]] a b
    lassign [rb $c] fx t1
    r metal2 [expr {$c-2.55}] -1.3 [expr {$c-1.95}] [expr {$t1-0.1}]
    if {$kind eq "power"} {
        stack 1 3 [expr {$c-0.6}] $a [expr {$c+0.6}] $b
        stack 1 3 [expr {$fx-0.3}] [expr {$yd_top-0.9}] [expr {$fx+0.3}] [expr {$yd_top-0.3}]
    } else {
        lappend rep_x $c $fx $a $b
    }
}
# manifold line brf (metal3 and metal4), brep over it (metal5)
set x1 -1.0
set x2 [expr {$xr + 2.5}]
r metal3 $x1 $yl_bot $x2 $yl_top
r metal4 $x1 $yl_bot $x2 $yl_top
r via3 [expr {$x1+0.3}] [expr {$ym-0.3}] [expr {$x2-3.5}] [expr {$ym+0.3}]
r metal5 [expr {$x1+2.0}] [expr {$yl_bot-0.5}] $x2 [expr {$yl_top+0.5}]
# DC lines under Rb: brf (metal3), brep (metal4)
r metal3 $x1 $yd_bot [expr {$x2-3.0}] $yd_top
r metal4 [expr {$x1+2.0}] $yd_bot $x2 $yd_top
# replicas: islands in notches of brf, up to brep
foreach {c fx a b} $rep_x {
    if {$a > $ym} {
        rm {metal3 metal4 via3} [expr {$c-1.2}] [expr {$a-0.45}] [expr {$c+1.2}] [expr {$b+0.1}]
    } else {
        rm {metal3 metal4 via3} [expr {$c-1.2}] [expr {$a-0.1}] [expr {$c+1.2}] [expr {$b+0.45}]
    }
    stack 1 5 [expr {$c-0.5}] $a [expr {$c+0.5}] $b
    rm {metal3} [expr {$fx-1.0}] [expr {$yd_top-1.3}] [expr {$fx+1.0}] [expr {$yd_top+0.1}]
    stack 1 4 [expr {$fx-0.3}] [expr {$yd_top-0.9}] [expr {$fx+0.3}] [expr {$yd_top-0.3}]
}
# join the manifold and DC lines: brf at the left end, brep at the right end
r metal3 $x1 $yd_bot [expr {$x1+2.0}] $yl_top
r metal5 [expr {$x2-2.0}] $yd_bot $x2 $yl_bot
r via4 [expr {$x2-2.0}] [expr {$yd_bot+0.2}] $x2 [expr {$yd_top-0.2}]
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
set sx [expr {$bx1 - 2.25}]
put pa_cdcr $dx1 -6.0
r metal6 [expr {$dx2 - 3.0}] 1.0 [expr {$dx2 - 1.0}] 6.1
r metal6 [expr {$dx2 - 3.0}] 4.2 [expr {$sx + 0.9}] 6.1
stack 3 6 [expr {$sx - 0.9}] 4.2 [expr {$sx + 0.9}] 6.1
stack 1 5 [expr {$dx1 + 0.5}] -6.5 [expr {$dx2 - 0.5}] -4.2
# ports, labelled on metal
set mid [expr {($ncol - 1) * $pitch / 2.0}]
pin brf metal3 $mid [expr {$yl_bot + 0.4}]
pin brep metal5 [expr {$x2 - 1.0}] $ym
pin vcb metal3 $mid 3.1
pin vcbr metal3 [expr {$dx2 + 1.5}] 5.0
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
r metal1 -7.0 -7.0 7.0 -4.0
r psc -6.5 -6.5 6.5 -4.5
r metal2 -0.925 -6.8 0.925 -0.785
r via1 -0.825 -6.7 0.825 -4.2
# collector up to qc (metal2)
r metal1 -0.45 1.01 0.45 1.6
r via1 -0.45 1.2 0.45 1.55
r metal2 -0.45 1.2 0.45 5.0
# base out to its lane; Cb, Rd and Rb as a finger's
r metal1 -2.6 -1.26 -0.975 -1.02
r metal1 -2.6 -1.35 -1.9 -0.93
r via1 -2.55 -1.3 -1.95 -0.98
lassign [ballast 0 0] a b
lassign [rb 0] fx t1
r metal2 -2.55 -1.3 -1.95 [expr {$t1-0.1}]
stack 1 3 -0.6 $a 0.6 $b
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
