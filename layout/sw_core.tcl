# ----------------------------------------------------------------------------
# sw_core.tcl    Drawn SP4T switch core, Magic batch script
# ----------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/sw_core.tcl
#
# Coordinates are in um. Each throw is drawn once in its own frame (series arm
# from y = ANT_GAP upward, its shunt arm above it) and the frame is turned by
# 0, 90, 180 and 270 degrees around the ANT star at the origin.

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out
cd $out

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Arm sizes as in xschem/sw_series_arm.sch and xschem/sw_shunt_arm.sch
set arm(series) {fets 4 width 520 finger 5 rgate 40 rds 40 rwell 50 clamp 5 mim 4.0 top 5 band 3.0}
set arm(shunt)  {fets 6 width 80  finger 5 rgate 60 rds 40 rwell 50 clamp 5 mim 3.5 top 5 band 3.0}

set PITCH     0.48    ;# finger pitch of the kit's nfet_01v8 with interleaved gate contacts
set WELL_GAP  1.0     ;# n-well strip between two isolated p-wells
set DNW_IN    1.03    ;# deep n-well beyond a p-well hole (nwell.6)
set NW_OUT    0.4     ;# n-well beyond the deep n-well (nwell.5)
set DNW_SPACE 7.0     ;# series to shunt deep n-well, at least 6.3 (dnwell.3)
set RES_PITCH 2.2     ;# resistor columns, two m2 tracks each
set ANT_GAP   36.0    ;# ANT star centre to each series arm, clear of the turned arms
set STAR      12.0    ;# ANT and RF strap width on metal 5

# ----------------------------------------------------------------------------
# Frame and painting
# ----------------------------------------------------------------------------

set rot 0
set unit_x 0.0
set unit_y 0.0

proc internal {value} { return [expr {int(round($value * 200.0))}] }

proc frame {x y} {
    set x [expr {$x + $::unit_x}]
    set y [expr {$y + $::unit_y}]
    switch $::rot {
        0   { return [list $x $y] }
        90  { return [list [expr {-$y}] $x] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list $y [expr {-$x}]] }
    }
}

proc place {x1 y1 x2 y2} {
    lassign [frame $x1 $y1] ax ay
    lassign [frame $x2 $y2] bx by
    box values [internal [expr {min($ax, $bx)}]] [internal [expr {min($ay, $by)}]] \
               [internal [expr {max($ax, $bx)}]] [internal [expr {max($ay, $by)}]]
}

proc rect {layers x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    foreach layer $layers { paint $layer }
}

# A rectangle centred on (x, y)
proc patch {layers x y w h} {
    rect $layers [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc pin {layer x y w h name} {
    patch $layer $x $y $w $h
    label $name c $layer
    port make
}

# Via stack from metal lo to metal hi at (x, y), cuts over a w x h area
proc stack {lo hi x y w h} {
    set metals {li m1 m2 m3 m4 m5}
    set cuts   {mcon via1 via2 via3 via4}
    set grow   {0.06 0.06 0.06 0.06 0.12}
    for {set m $lo} {$m < $hi} {incr m} {
        set g [lindex $grow $m]
        patch [lindex $metals $m] $x $y [expr {$w + 2*$g}] [expr {$h + 2*$g}]
        patch [lindex $metals $m+1] $x $y [expr {$w + 2*$g}] [expr {$h + 2*$g}]
        patch [lindex $cuts $m] $x $y $w $h
    }
}

# Tap strip: contact row with its li and diffusion (kind p or n)
proc tap {kind x1 y1 x2 y2} {
    set w [expr {abs($x2 - $x1)}]
    set h [expr {abs($y2 - $y1)}]
    set x [expr {($x1 + $x2)/2.0}]
    set y [expr {($y1 + $y2)/2.0}]
    if {$kind eq "p"} { set cont psc ; set diff psd } else { set cont nsc ; set diff nsd }
    patch $diff $x $y [expr {$w + 0.24}] [expr {$h + 0.24}]
    patch li    $x $y [expr {$w + 0.16}] [expr {$h + 0.16}]
    patch $cont $x $y $w $h
}

# Kit device, centred on (x, y) in the frame
proc device {cell x y} {
    lassign $::size($cell) w h
    if {$::rot % 180} { lassign [list $h $w] w h }
    lassign [frame $x $y] cx cy
    box values [internal [expr {$cx - $w/2.0}]] [internal [expr {$cy - $h/2.0}]] \
               [internal [expr {$cx - $w/2.0}]] [internal [expr {$cy - $h/2.0}]]
    # the frame turns counter-clockwise, getcell clockwise
    switch $::rot {
        0   { getcell $cell }
        90  { getcell $cell 270 }
        180 { getcell $cell 180 }
        270 { getcell $cell 90 }
    }

    # getcell aligns a fixed bounding box where the kit sets one, so centre
    # the drawn extent of the new instance on (x, y)
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[internal $cx] - ($x1 + $x2)/2}]
    set dy [expr {[internal $cy] - ($y1 + $y2)/2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# Kit device cell from its generator; returns the cell name
proc generate {type args} {
    box values 0 0 0 0
    magic::gencell sky130::$type scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    lassign [box values] x1 y1 x2 y2
    set ::size($cell) [list [expr {($x2 - $x1)/200.0}] [expr {($y2 - $y1)/200.0}]]
    delete
    select clear
    return $cell
}

# ----------------------------------------------------------------------------
# One switch FET in its own p-well
# ----------------------------------------------------------------------------

# Finger block centred on (0, yc). Even diffusion columns rise to the net
# above, odd ones fall to the net below, so the arm current flows straight up
# through the stack and the buses between FETs carry no current sideways.
# Returns the x of the p-well's left and right edges.
proc fet {cell diode nf finger yc above below gate_y body} {
    global PITCH
    set hw [expr {$finger/2.0}]
    set xl [expr {-$nf*$PITCH/2.0}]
    set xr [expr {$nf*$PITCH/2.0}]
    device $cell 0 $yc

    # gate rows over the kit's interleaved poly contacts, and a spine
    foreach s {1 -1} {
        rect li [expr {$xl - 0.6}] [expr {$yc + $s*($hw + 0.19)}] $xr [expr {$yc + $s*($hw + 0.53)}]
    }
    rect li [expr {$xl - 0.6}] [expr {$yc - $hw - 0.53}] [expr {$xl - 0.35}] [expr {$yc + $hw + 0.53}]

    # diffusion columns
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xl + $k*$PITCH}]
        rect mcon [expr {$x - 0.085}] [expr {$yc - $hw + 0.1}] [expr {$x + 0.085}] [expr {$yc + $hw - 0.1}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.115}] [expr {$yc - $hw + 0.04}] [expr {$x + 0.115}] $above
        } else {
            rect m1 [expr {$x - 0.115}] $below [expr {$x + 0.115}] [expr {$yc + $hw - 0.04}]
        }
    }

    # body diode: gate and one side to the ring, the other side to the spine
    set xd [expr {$xl - 1.8}]
    set yd [expr {$yc + $hw/2.0}]
    device $diode $xd $yd
    rect li [expr {$xd + 0.31}] [expr {$yd - 0.085}] [expr {$xl - 0.5}] [expr {$yd + 0.085}]
    rect li [expr {$xd - 0.48}] [expr {$yd - 0.86}] [expr {$xd - 0.31}] [expr {$yd + 0.86}]
    foreach s {1 -1} {
        rect li [expr {$xd - 0.48}] [expr {$yd + $s*0.69}] [expr {$xd - 0.2}] [expr {$yd + $s*0.86}]
    }

    # p-tap ring, body pad on its right side
    set xt [expr {$xd - 1.2}]
    set xu [expr {$xr + 0.7}]
    set yt [expr {$hw + 0.87}]
    rect li $xt [expr {$yd - 0.085}] [expr {$xd - 0.4}] [expr {$yd + 0.085}]
    tap p [expr {$xt - 0.085}] [expr {$yc - $yt - 0.085}] [expr {$xt + 0.085}] [expr {$yc + $yt + 0.085}]
    tap p [expr {$xu - 0.085}] [expr {$yc - $yt - 0.085}] [expr {$xu + 0.085}] [expr {$yc + $yt + 0.085}]
    foreach s {1 -1} {
        tap p $xt [expr {$yc + $s*$yt - 0.085}] $xu [expr {$yc + $s*$yt + 0.085}]
    }
    rect pwell [expr {$xt - 0.5}] [expr {$yc - $hw - 1.25}] [expr {$xu + 0.5}] [expr {$yc + $hw + 1.25}]
    stack 0 1 $xu $yc 0.17 0.6
    pin m1 $xu $yc 0.3 0.8 $body

    # gate node out on metal 3 from the spine
    stack 0 1 [expr {$xl - 0.475}] $gate_y 0.17 0.17
    rect m1 [expr {$xl - 0.95}] [expr {$gate_y - 0.25}] [expr {$xl - 0.3}] [expr {$gate_y + 0.25}]
    stack 1 3 [expr {$xl - 0.7}] $gate_y 0.28 0.28
    return [list [expr {$xt - 0.5}] [expr {$xu + 0.5}]]
}

# ----------------------------------------------------------------------------
# Resistor column
# ----------------------------------------------------------------------------

# Vertical res_high_po with its bottom head at y0, over the VSS substrate.
# Track a (over the body) takes the bottom head to net y_low, track b beside
# it takes the top head to net y_high, so any two nets can be reached.
proc resistor {cell x y0 y_low y_high} {
    lassign $::size($cell) w h
    set yc [expr {$y0 + $h/2.0}]
    device $cell $x $yc
    set bottom [expr {$y0 + 1.08}]
    set top    [expr {$y0 + $h - 1.08}]
    patch m1 $x $bottom 0.4 1.2
    stack 1 2 $x $bottom 0.26 0.26
    rect m2 [expr {$x - 0.2}] [expr {min($bottom, $y_low) - 0.2}] [expr {$x + 0.2}] [expr {max($bottom, $y_low) + 0.2}]
    stack 2 3 $x $y_low 0.28 0.28
    set xb [expr {$x - 0.8}]
    patch m1 $x $top 0.4 1.2
    rect m1 $xb [expr {$top - 0.2}] $x [expr {$top + 0.2}]
    stack 1 2 $xb $top 0.26 0.26
    rect m2 [expr {$xb - 0.2}] [expr {min($top, $y_high) - 0.2}] [expr {$xb + 0.2}] [expr {max($top, $y_high) + 0.2}]
    stack 2 3 $xb $y_high 0.28 0.28
}

# ----------------------------------------------------------------------------
# One arm: FET stack from A (bottom band at y0) to B (top band)
# ----------------------------------------------------------------------------

# names: G W VDD B1 ... (labels); returns {x_left x_right y_top} of the arm
proc draw_arm {kind y0 names} {
    global PITCH WELL_GAP DNW_IN NW_OUT RES_PITCH
    dict with ::arm($kind) {}
    set nf     [expr {int(round($width/$finger))}]
    set hw     [expr {$finger/2.0}]
    set step   [expr {$finger + 2.5 + $WELL_GAP}]
    set fet    [generate sky130_fd_pr__nfet_01v8 w $finger l 0.15 nf $nf guard 0 \
                    viasrc 0 viadrn 0 viagate 0]
    set diode  [generate sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 0 \
                    viasrc 0 viadrn 0 viagate 0]
    set xl [expr {-$nf*$PITCH/2.0}]
    set xr [expr {$nf*$PITCH/2.0}]
    set metal_top [expr {$top}]

    # FET centres and the nets between them
    set first [expr {$y0 + $band + 0.9 + $hw}]
    for {set i 0} {$i < $fets} {incr i} { lappend centre [expr {$first + $i*$step}] }
    set last [lindex $centre end]
    lappend net [expr {$y0 + $band/2.0}]
    for {set i 1} {$i < $fets} {incr i} { lappend net [expr {$first + ($i - 0.5)*$step}] }
    set y_top [expr {$last + $hw + 0.9 + $band}]
    lappend net [expr {$y_top - $band/2.0}]

    # end bands, A and B, from metal 1 to the strap metal
    foreach y [list [lindex $net 0] [lindex $net end]] {
        rect m1 [expr {$xl - 0.3}] [expr {$y - $band/2.0}] [expr {$xr + 0.3}] [expr {$y + $band/2.0}]
        for {set m 1} {$m < $metal_top} {incr m} {
            set inset [expr {$m == 4 ? 0.35 : 0.2}]
            stack $m [expr {$m + 1}] 0 $y [expr {$xr - $xl}] [expr {$band - 2*$inset}]
        }
    }

    # buses between FETs
    for {set i 1} {$i < $fets} {incr i} {
        set y [lindex $net $i]
        set half [expr {$step/2.0 - $hw - 0.9}]
        rect m1 [expr {$xl - 2.6}] [expr {$y - $half}] [expr {$xr + 0.3}] [expr {$y + $half}]
        stack 1 3 [expr {$xl - 2.2}] $y 0.28 0.28
    }

    # FETs
    for {set i 0} {$i < $fets} {incr i} {
        set y [lindex $centre $i]
        set edges [fet $fet $diode $nf $finger $y \
            [expr {[lindex $net $i+1] - 0.3}] [expr {[lindex $net $i] + 0.3}] \
            [expr {$y - $hw/2.0}] [lindex $names [expr {3 + $i}]]]
    }
    lassign $edges well_left well_right

    # deep n-well, n-well walls and strips, n-tap ring (net W)
    set dl [expr {$well_left - $DNW_IN}]
    set dr [expr {$well_right + $DNW_IN}]
    set db [expr {[lindex $centre 0] - $hw - 1.25 - $DNW_IN}]
    set dt [expr {$last + $hw + 1.25 + $DNW_IN}]
    rect dnwell $dl $db $dr $dt
    rect nwell [expr {$dl - $NW_OUT}] [expr {$db - $NW_OUT}] [expr {$dr + $NW_OUT}] [expr {$dt + $NW_OUT}]
    foreach y $centre {
        rect pwell $well_left [expr {$y - $hw - 1.25}] $well_right [expr {$y + $hw + 1.25}]
    }
    foreach x [list $dl $dr] {
        tap n [expr {$x - 0.085}] [expr {$db - 0.085}] [expr {$x + 0.085}] [expr {$dt + 0.085}]
    }
    foreach y [list $db $dt] {
        tap n [expr {$dl - 0.085}] [expr {$y - 0.085}] [expr {$dr + 0.085}] [expr {$y + 0.085}]
    }
    set pw [expr {$well_right - $well_left}]
    set ph [expr {$finger + 2.5}]
    set dw [expr {$dr - $dl}]
    set dh [expr {$dt - $db}]
    set ::wells($kind) [format "%-7s %9.2f %8.2f %9.2f %8.2f" $kind \
        [expr {$pw*$ph}] [expr {2*($pw + $ph)}] [expr {$dw*$dh}] [expr {2*($dw + $dh)}]]

    set y_well [expr {[lindex $centre 0] + $hw/2.0}]
    stack 0 1 $dl $y_well 0.17 0.6
    pin m1 $dl $y_well 0.3 0.8 [lindex $names 1]
    stack 1 3 $dl $y_well 0.28 0.28

    # resistor columns, left of the deep n-well: RD1 RG1 ... RDn RGn RW
    set rd [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $rds guard 0]
    set rg [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $rgate guard 0]
    set rw [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $rwell guard 0]
    set x [expr {$dl - $NW_OUT - 3.0}]
    set y_gate [expr {[lindex $centre 1] + $hw/2.0}]
    set y_vdd  [expr {[lindex $centre 2] + $hw/2.0}]
    set y_bank [expr {$y0 + 0.6}]
    for {set i 0} {$i < $fets} {incr i} {
        set lo [lindex $net $i]
        set hi [lindex $net $i+1]
        resistor $rd $x $y_bank $lo $hi
        rect m3 [expr {$x - 0.3}] [expr {$lo - 0.25}] $xl [expr {$lo + 0.25}]
        set x [expr {$x - $RES_PITCH}]
        set g [expr {[lindex $centre $i] - $hw/2.0}]
        resistor $rg $x $y_bank $y_gate $g
        rect m3 [expr {$x - 1.1}] [expr {$g - 0.25}] [expr {$xl - 0.5}] [expr {$g + 0.25}]
        lappend gate_x $x
        set x [expr {$x - $RES_PITCH}]
    }
    set y_hi [lindex $net end]
    rect m3 [expr {$x + 2*$RES_PITCH - 1.1}] [expr {$y_hi - 0.25}] $xl [expr {$y_hi + 0.25}]
    rect m3 [expr {[lindex $gate_x end] - 0.3}] [expr {$y_gate - 0.25}] [expr {[lindex $gate_x 0] + 0.3}] [expr {$y_gate + 0.25}]
    pin m3 [lindex $gate_x 0] $y_gate 0.5 0.5 [lindex $names 0]
    resistor $rw $x $y_bank $y_well $y_vdd
    rect m3 $x [expr {$y_well - 0.25}] $dl [expr {$y_well + 0.25}]
    rect m3 [expr {$x - 3.0}] [expr {$y_vdd - 0.25}] [expr {$x - 0.6}] [expr {$y_vdd + 0.25}]
    pin m3 [expr {$x - 2.5}] $y_vdd 0.5 0.5 [lindex $names 2]

    # well clamp left of RW: drain and gate on VDD, source on W, body on the
    # substrate, with its own p-tap for LU.2
    set mw [generate sky130_fd_pr__nfet_g5v0d10v5 w $clamp l 0.5 nf 1 guard 0 \
                viasrc 0 viadrn 0 viagate 0]
    set xc [expr {$x - 5.0}]
    set yc [expr {($y_well + $y_vdd)/2.0}]
    set hc [expr {$clamp/2.0}]
    device $mw $xc $yc
    tap p [expr {$xc - 0.6}] [expr {$yc - $hc - 1.3}] [expr {$xc + 0.6}] [expr {$yc - $hc - 1.13}]
    rect li [expr {$xc - 0.48}] [expr {$yc - $hc - 0.36}] [expr {$xc - 0.31}] [expr {$yc + $hc + 0.36}]
    foreach s {1 -1} {
        rect li [expr {$xc - 0.48}] [expr {$yc + $s*($hc + 0.19)}] [expr {$xc - 0.2}] [expr {$yc + $s*($hc + 0.36)}]
    }
    rect li [expr {$xc - 1.45}] [expr {$yc - 0.085}] [expr {$xc - 0.31}] [expr {$yc + 0.085}]
    stack 0 1 [expr {$xc - 1.3}] $yc 0.17 0.17
    stack 1 3 [expr {$xc - 1.3}] $yc 0.28 0.28
    rect m3 [expr {$xc - 1.55}] [expr {$yc - 0.25}] [expr {$xc - 1.05}] [expr {$y_vdd + 0.25}]
    rect m3 [expr {$xc - 1.55}] [expr {$y_vdd - 0.25}] [expr {$x - 2.9}] [expr {$y_vdd + 0.25}]
    rect li [expr {$xc + 0.31}] [expr {$yc - 0.085}] [expr {$xc + 1.45}] [expr {$yc + 0.085}]
    stack 0 1 [expr {$xc + 1.3}] $yc 0.17 0.17
    stack 1 3 [expr {$xc + 1.3}] $yc 0.28 0.28
    rect m3 [expr {$xc + 1.05}] [expr {$y_well - 0.25}] [expr {$xc + 1.55}] [expr {$yc + 0.25}]
    rect m3 [expr {$xc + 1.05}] [expr {$y_well - 0.25}] [expr {$x + 0.2}] [expr {$y_well + 0.25}]

    # drain-gate MIM of FET 1, bottom plate on the A band, top plate to g1
    if {$mim > 0} {
        set cap [generate sky130_fd_pr__cap_mim_m3_1 w $mim l $mim]
        set cw  [lindex $::size($cap) 0]
        set ym  [lindex $net 0]
        set xm  [expr {$xl - 1.0 - $cw/2.0}]
        set g1  [expr {[lindex $centre 0] - $hw/2.0}]
        device $cap $xm $ym
        rect m3 [expr {$xm + $cw/2.0 - 0.3}] [expr {$ym - 0.5}] [expr {$xl + 0.3}] [expr {$ym + 0.5}]
        rect m4 [expr {$xm - 0.75}] $ym [expr {$xm - 0.25}] [expr {$g1 + 0.25}]
        stack 3 4 [expr {$xm - 0.5}] $g1 0.32 0.32
    }

    set bank_top [expr {$y_bank + max([lindex $::size($rd) 1], [lindex $::size($rg) 1], [lindex $::size($rw) 1])}]
    return [list $xl $xr $y_top $dt $bank_top]
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

cellname rename (UNNAMED) sw_core
load sw_core
snap internal

for {set n 1} {$n <= 4} {incr n} {
    set rot [expr {($n - 1)*90}]

    # series arm, ANT at its bottom band
    set names [list GS$n WS$n VDD]
    dict with arm(series) {}
    for {set i 1} {$i <= $fets} {incr i} { lappend names BS${n}_$i }
    lassign [draw_arm series $ANT_GAP $names] xl xr y_rf dnw_top bank_top

    # shunt arm above, RF at its bottom band, VSS at its top band
    set names [list GH$n WH$n VDD]
    dict with arm(shunt) {}
    for {set i 1} {$i <= $fets} {incr i} { lappend names BH${n}_$i }
    set y_shunt [expr {max($dnw_top + $DNW_SPACE - 1.0, $bank_top + 1.0)}]
    lassign [draw_arm shunt $y_shunt $names] sl sr y_vss
    set band [dict get $arm(shunt) band]

    # RF strap between the arms; ANT strap to the star
    rect {m4 m5} [expr {-$STAR/2.0}] [expr {$y_rf - $band}] [expr {$STAR/2.0}] [expr {$y_shunt + $band}]
    pin m5 0 [expr {($y_rf + $y_shunt)/2.0}] 1.0 1.0 RF$n
    rect m5 [expr {-$STAR/2.0}] 0 [expr {$STAR/2.0}] [expr {$ANT_GAP + 1.0}]

    # substrate tie under the VSS band
    set y_tie [expr {$y_vss - 0.8}]
    tap p $sl [expr {$y_tie - 0.085}] $sr [expr {$y_tie + 0.085}]
    rect mcon [expr {$sl + 0.2}] [expr {$y_tie - 0.085}] [expr {$sr - 0.2}] [expr {$y_tie + 0.085}]
    pin m3 0 [expr {$y_vss - $band/2.0}] 1.0 1.0 VSS
}
set rot 0
patch m5 0 0 $STAR $STAR

# ----------------------------------------------------------------------------
# Strap resistance along the RF path
# ----------------------------------------------------------------------------

# Whole-circuit benches use the capacitance-only extraction, which has no
# resistance, so the path resistance is written here from the drawn sizes and
# Magic's own sheet and contact values. Magic splits a contact row shared by
# two fingers between them, so each finger terminal sees half the row's cuts.
# tests/test_core_straps.py holds this file to the RC extraction.
proc arm_ohm {kind} {
    dict with ::arm($kind) {}
    set nf   [expr {int(round($width/$finger))}]
    set hw   [expr {$finger/2.0}]
    set step [expr {$finger + 2.5 + $::WELL_GAP}]
    set cuts [expr {floor(($finger - 0.12 + 0.17)/0.34)}]
    set term [expr {185.0/($cuts/2.0) + 12.8*0.7}]
    set col  [expr {0.125*($step/2.0 - $hw + $finger/3.0)/0.23}]
    return [expr {$fets*2.0*($term/$nf + $col/($nf/2.0))}]
}
set band    [dict get $arm(series) band]
set nf      [expr {int(round([dict get $arm(series) width]/[dict get $arm(series) finger]))}]
set sheet   [expr {1.0/(2/0.125 + 2/0.047 + 1/0.029)}]
set r_band  [expr {$sheet*($nf*$PITCH/2.0)/$band/6.0}]
set r_star  [expr {0.029*($ANT_GAP + $band/2.0)/$STAR}]
set r_strap [expr {1.0/(1/0.047 + 1/0.029)*(($y_shunt - $y_rf)/2.0 + $band/2.0)/$STAR}]
set r_arm   [arm_ohm series]
set r_ant   [expr {$r_star + $r_band + $r_arm/2.0}]
set r_rf    [expr {$r_arm/2.0 + $r_band + $r_strap}]

set straps [open sw_core_straps.spice w]
puts $straps "* generated by layout/sw_core.tcl: RF path resistance of the drawn sw_core"
puts $straps [format "* series arm fingers and contacts %.3f ohm, star %.3f, band %.3f, RF strap %.3f" \
    $r_arm $r_star $r_band $r_strap]
puts $straps [format "* shunt arm fingers and contacts %.3f ohm, not in the pins below" [arm_ohm shunt]]
puts $straps ".subckt sw_core_straps ANT RF1 RF2 RF3 RF4 ANT_CORE RF1_CORE RF2_CORE RF3_CORE RF4_CORE"
puts $straps [format "rant ANT ANT_CORE %.4f" $r_ant]
for {set n 1} {$n <= 4} {incr n} {
    puts $straps [format "rrf$n RF${n}_CORE RF$n %.4f" $r_rf]
}
puts $straps ".ends sw_core_straps"
close $straps
pin m5 0 0 1.0 1.0 ANT

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Drawn well sizes for spice/sw_wells.spice, one p-well and one deep n-well
set report [open sw_core_wells.txt w]
puts $report "# generated by layout/sw_core.tcl: drawn areas (um2) and perimeters (um)"
puts $report "# arm     pw_area  pw_perim  dnw_area dnw_perim"
puts $report $wells(series)
puts $report $wells(shunt)
close $report

select top cell
port renumber
save sw_core
writeall force
gds write sw_core.gds
quit -noprompt
