units microns
drc off
set gds_out build/layout/lna_core_raw.gds

# BUFFER SIZES
# Finger widths are the schematic's w over ng.
set buf_w 10.0       ;# follower
set buf_nf 20
set cs_w 4.0         ;# current source
set cs_l 0.5
set cs_nf 33
set cc_side 30       ;# coupling MIM
set cout_side 57     ;# output MIM, one of two
set damp_w 12        ;# damping rppd
set damp_l 0.5
set rbg_l 8          ;# gate bias rhigh

# BIAS SIZES
set ref_w 4.0        ;# reference diode and master NMOS, one-finger units
set ref_l 2.0
set bd_w 4.0         ;# buffer reference diode
set bd_l 0.5
set pc_w 4.0         ;# PMOS array units: master diode and copy legs
set pc_l 1.0
set psw_w 5.5        ;# band rail switches
set psw_nf 8
set pswm_w 4.0       ;# always-on rail switch of the master leg
set pswm_nf 1
set pswb_w 4.0       ;# always-on rail switch of the buffer leg
set pswb_nf 2
set rc_lb_w 7.2     ;# replica cascodes
set rc_hb_w 6.5
set off_w 2.0
set pull_w 2.0       ;# turn-off pull-downs
set rcas_w 0.6       ;# cascode gate stack: replica, wide diode and band switch
set wcas_w 4.0
set wcas_nf 3
set scas_w 2.0
set lift_w 4.0       ;# turn-off pull-up of pgate
set inv_nw 1.0       ;# mode logic
set inv_pw 2.0
set cd_side 20
set cnb_side 30
set rnb_l 8

# BYPASS SIZES
set byp_w 5.0        ;# pad switches, one finger
set byp_nf 8
set osw_w 10.0       ;# output switch
set osw_nf 24
set sh_w 2.6         ;# shunt rppd
set sh_l 0.6

# FLOORPLAN
set yc 105.0         ;# centre line between the two paths
set xr 110.0         ;# left end of the RF cell rows
set x_blk 50.0       ;# block capacitors
set blk_side 58
set core_w 300.0
set core_h 176.0

# PRIMITIVES

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Metal below and above each contact, and the margin painted around it
array set cutinfo {
    via1 {metal1 metal2 0.1 0.1}
    via2 {metal2 metal3 0.1 0.1}
    via3 {metal3 metal4 0.1 0.1}
    via4 {metal4 metal5 0.1 0.1}
    via5 {metal5 metal6 0.15 0.45}
    via6 {metal6 metal7 0.55 0.55}
}
set stackorder {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cutorder {via1 via2 via3 via4 via5 via6}

proc via {cut x1 y1 x2 y2} {
    global cutinfo
    lassign $cutinfo($cut) below above mb ma
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    rect $below [expr {$xa-$mb}] [expr {$ya-$mb}] [expr {$xb+$mb}] [expr {$yb+$mb}]
    rect $above [expr {$xa-$ma}] [expr {$ya-$ma}] [expr {$xb+$ma}] [expr {$yb+$ma}]
    rect $cut $xa $ya $xb $yb
}

# Contacts from one metal up to another over the same area
proc stack {from to x1 y1 x2 y2} {
    global stackorder cutorder
    set a [lsearch $stackorder $from]
    set b [lsearch $stackorder $to]
    for {set i $a} {$i < $b} {incr i} {
        via [lindex $cutorder $i] $x1 $y1 $x2 $y2
    }
}

proc place {name device params x y} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$x - ($x1+$x2)/2.0}]
    set dy [expr {$y - ($y1+$y2)/2.0}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# Long devices get shorter drain and source vias, because their full-length Metal2 stripes
# end 0.1 um from the gate bar's via pads and fail M2.b.
proc fetparams {w l nf} {
    set p [list w $w l $l nf $nf guard 1 conn_gates 1]
    if {$l >= 0.2} { lappend p viasrc 80 viadrn 80 }
    return $p
}

# Both gate bars get a Metal2 cover that hides the via pads' notches on the outer side
# and meets the Metal2 area rule on a single finger.
proc gatecover {w l nf x y} {
    set hx [expr {max($nf * ($l + 0.38) / 2.0, 0.4)}]
    foreach side {1 -1} {
        set a [expr {$y + $side * ($w/2.0 + 0.12)}]
        set b [expr {$y + $side * ($w/2.0 + 0.42)}]
        rect metal2 [expr {$x-$hx}] $a [expr {$x+$hx}] $b
    }
}

proc nmos {name w l nf x y {extra {}}} {
    place $name sg13_lv_nmos [concat [fetparams $w $l $nf] $extra] $x $y
    gatecover $w $l $nf $x $y
}

proc pmos {name w l nf x y} {
    place $name sg13_lv_pmos [fetparams $w $l $nf] $x $y
    gatecover $w $l $nf $x $y
}

proc mim {name w l x y} {
    place $name cap_cmim [list w $w l $l wmax 75 lmax 75] $x $y
}

proc rppd {name w l x y} {
    place $name rppd [list w $w l $l bar 0 guard 0] $x $y
}

# The generator's rhigh pads fall short of the Metal2 area rule, so both are grown
proc rhigh {name w l x y} {
    place $name rhigh [list w $w l $l bar 0 guard 0] $x $y
    foreach side {1 -1} {
        set yp [expr {$y + $side * ($l/2.0 + 0.24)}]
        rect metal2 [expr {$x-0.3}] [expr {$yp-0.185}] [expr {$x+0.3}] [expr {$yp+0.185}]
    }
}

# FET GEOMETRY
# Generator cells are centred on their origin. Stripe i of nf+1 carries a drain for even i.

proc pitch {l} { return [expr {$l + 0.38}] }
proc stripe_x {xc l nf i} { return [expr {$xc + ($i - $nf/2.0) * [pitch $l]}] }
proc stripe_half {w l} { return [expr {$l < 0.2 ? $w/2.0 - 0.135 : 0.4*$w - 0.02}] }
proc ring_half_x {l nf} { return [expr {$nf * [pitch $l] / 2.0 + 0.59}] }
proc ring_half_y {w} { return [expr {$w/2.0 + 0.67}] }

# Drain and source straps on Metal3 over the two halves of the fingers.
# side is +1 when the drains take the upper half. Returns both straps' y ranges.
proc straps {xc y0 w l nf side} {
    set h [stripe_half $w $l]
    set gap [expr {$w < 3 ? 0.2 : 0.3}]
    set inset [expr {$w < 3 ? 0.05 : 0.1}]
    set upper [list [expr {$y0 + $gap}] [expr {$y0 + $h - 0.2}]]
    set lower [list [expr {$y0 - $h + 0.2}] [expr {$y0 - $gap}]]
    if {$side > 0} { set dr $upper; set sr $lower } else { set dr $lower; set sr $upper }
    set xa [expr {[stripe_x $xc $l $nf 0] - 0.2}]
    set xb [expr {[stripe_x $xc $l $nf $nf] + 0.2}]
    rect metal3 $xa [lindex $dr 0] $xb [lindex $dr 1]
    rect metal3 $xa [lindex $sr 0] $xb [lindex $sr 1]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [stripe_x $xc $l $nf $i]
        set r [expr {$i % 2 == 0 ? $dr : $sr}]
        box [expr {$x-0.1}] [expr {[lindex $r 0]+$inset}] [expr {$x+0.1}] [expr {[lindex $r 1]-$inset}]
        paint via2
    }
    return [list $dr $sr $xa $xb]
}

# Single-finger device too short for straps: Metal3 stubs, drain up and source down
proc stubs {xc y0 w l} {
    set hy [expr {[ring_half_y $w] + 0.6}]
    foreach i {0 1} dir {1 -1} {
        set x [stripe_x $xc $l 1 $i]
        box [expr {$x-0.1}] [expr {$y0-0.1}] [expr {$x+0.1}] [expr {$y0+0.1}]
        paint via2
        rect metal3 [expr {$x-0.1}] [expr {$y0 - $dir*0.15}] [expr {$x+0.1}] [expr {$y0 + $dir*$hy}]
    }
}

# Gate bar on Metal2: y range of the bar on side +1 (top) or -1 (bottom)
proc gatebar {y0 w side} {
    set a [expr {$y0 + $side * ($w/2.0 + 0.12)}]
    set b [expr {$y0 + $side * ($w/2.0 + 0.32)}]
    return [list [expr {min($a,$b)}] [expr {max($a,$b)}]]
}

# Via1 only under each stripe's own strap, and Metal1 only contact-wide elsewhere.
# Drain and source stripes alternate, so the generator's full-length Via1 stripes and 0.26 um
# Metal1 couple the two over the whole finger (64 fF across the open low-band switch).
# Both contact ends keep 0.26 um for the Metal1 endcap.
set lean {viadrn 0 viasrc 0 metal_surround 0}
proc own_stripes {xc y0 w nf dr sr} {
    set e [expr {$w/2.0 - 0.07}]    ;# contact column end
    for {set i 0} {$i <= $nf} {incr i} {
        set x [stripe_x $xc 0.13 $nf $i]
        lassign [expr {$i % 2 == 0 ? $dr : $sr}] ya yb
        rect metal1 [expr {$x-0.105}] $ya [expr {$x+0.105}] $yb
        rect metal2 [expr {$x-0.1}] $ya [expr {$x+0.1}] $yb
        box [expr {$x-0.1}] [expr {$ya+0.05}] [expr {$x+0.1}] [expr {$yb-0.05}]
        paint via1
        foreach end {-1 1} {
            rect metal1 [expr {$x-0.13}] [expr {$y0 + $end*($e-0.3)}] [expr {$x+0.13}] [expr {$y0 + $end*$e}]
        }
    }
}

# PORTS
# Labels take their index from the schematic's port order
set port_order {rfin rfout band en byp iref sw_lb gate_lb src_lb sw_hb gate_hb src_hb drain load buf_in vdd vss}

proc label_port {name layer x1 y1 x2 y2} {
    global port_order
    rect $layer $x1 $y1 $x2 $y2
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    label $name c $layer
    select area label
    port make [expr {[lsearch $port_order $name] + 1}]
    select clear
}

load lna_core

# INPUT PATH
# Drawn for the low band below the centre line (s = -1) and mirrored for the high band (s = +1).
# Local distance d runs away from the centre line, so y = yc + s * d.

proc gy {d} { global yc s; return [expr {$yc + $s * $d}] }
proc edge_d {} { global yc s core_h; return [expr {$s < 0 ? $yc : $core_h - $yc}] }
proc grect {layer x1 d1 x2 d2} { rect $layer $x1 [gy $d1] $x2 [gy $d2] }
proc gvia {cut x1 d1 x2 d2} { via $cut $x1 [gy $d1] $x2 [gy $d2] }
proc gstack {from to x1 d1 x2 d2} { stack $from $to $x1 [gy $d1] $x2 [gy $d2] }
proc srt {a b} { return [list [expr {min($a,$b)}] [expr {max($a,$b)}]] }

# Control lines on Metal3 along the centre line, offset from yc
array set chan {sel_lb -4.0 dl_lb -3.0 vb_lb -2.0 clamp_lb -1.0 byp_on 0.0 clamp_hb 1.0 vb_hb 2.0 dl_hb 3.0 sel_hb 4.0}
set chan_x1 19.25
set chan_x2 106.0
proc chan_y {net} { global yc chan; return [expr {$yc + $chan($net)}] }

# Metal2 riser from y to a control line, with its Via2
proc to_chan {net x y} {
    set yl [chan_y $net]
    rect metal2 [expr {$x-0.25}] $y [expr {$x+0.25}] $yl
    via via2 [expr {$x-0.15}] [expr {$yl-0.15}] [expr {$x+0.15}] [expr {$yl+0.15}]
}

proc input_path {tag w cex_side clamp} {
    global xr s yc lean x_blk blk_side
    set ncell 10
    set cpitch 3.06      ;# guard rings of neighbouring cells coincide
    set d_row [expr {$w/2.0 + 4.0}]
    set y_row [gy $d_row]
    set x0 [expr {$xr + 1.71}]
    set x9 [expr {$x0 + ($ncell-1)*$cpitch}]
    set xmid [expr {($x0 + $x9)/2.0}]
    set d_edge [edge_d]

    # RF cells
    for {set i 0} {$i < $ncell} {incr i} {
        nmos in${tag}$i $w 0.13 4 [expr {$x0 + $i*$cpitch}] $y_row $lean
        lassign [straps [expr {$x0 + $i*$cpitch}] $y_row $w 0.13 4 [expr {-$s}]] dr sr
        own_stripes [expr {$x0 + $i*$cpitch}] $y_row $w 4 $dr $sr
    }
    rect metal3 [expr {$x0-1.22}] [lindex $dr 0] [expr {$x9+1.22}] [lindex $dr 1]
    rect metal3 [expr {$x0-1.22}] [lindex $sr 0] [expr {$x9+1.22}] [lindex $sr 1]
    via via3 [expr {$x0-1.1}] [expr {[lindex $dr 0]+0.1}] [expr {$x9+1.1}] [expr {[lindex $dr 1]-0.1}]
    via via3 [expr {$x0-1.1}] [expr {[lindex $sr 0]+0.1}] [expr {$x9+1.1}] [expr {[lindex $sr 1]-0.1}]

    # casc plate up to the centre line, source plate out to the edge
    grect metal4 [expr {$x0-1.3}] 0 [expr {$x9+1.3}] [expr {$d_row - 0.5}]
    grect metal4 [expr {$x0-1.3}] [expr {$d_row + 0.5}] [expr {$xmid-0.5}] $d_edge
    grect metal4 [expr {$xmid+0.5}] [expr {$d_row + 0.5}] [expr {$x9+1.3}] $d_edge
    grect metal4 [expr {$xmid-0.5}] [expr {$d_row + 0.5}] [expr {$xmid+0.5}] [expr {$d_row + 4.0}]

    # Gate comb from the bars on the far side
    set gb [gatebar $y_row $w $s]
    set d_c1 [expr {$d_row + $w/2.0 + 1.2}]
    set d_c2 [expr {$d_row + $w/2.0 + 2.0}]
    for {set i 0} {$i < $ncell} {incr i} {
        set x [expr {$x0 + $i*$cpitch}]
        rect metal2 [expr {$x-0.4}] [lindex $gb [expr {$s > 0 ? 0 : 1}]] [expr {$x+0.4}] [gy $d_c2]
    }
    grect metal2 [expr {$x0-0.4}] $d_c1 [expr {$x9+0.4}] $d_c2

    # g trunk on Metal3, fed at the comb's middle
    set d_t1 [expr {$d_row + $w/2.0 + 2.6}]
    set d_t2 [expr {$d_t1 + 1.0}]
    set d_tm [expr {$d_t1 + 0.5}]
    set x_g 100.0
    grect metal2 [expr {$xmid-0.4}] $d_c1 [expr {$xmid+0.4}] $d_t2
    gvia via2 [expr {$xmid-0.3}] [expr {$d_t1+0.2}] [expr {$xmid+0.3}] [expr {$d_t2-0.2}]
    grect metal3 $x_g $d_t1 [expr {$xmid+0.4}] $d_t2

    # g up to Metal5 and across to the block capacitor's bottom plate
    gstack metal3 metal5 [expr {$x_g+0.2}] [expr {$d_t1+0.2}] [expr {$x_g+1.2}] [expr {$d_t2-0.2}]
    grect metal5 79.0 $d_t1 [expr {$x_g+1.3}] $d_t2

    # Path diode: one more cell of the row at its pitch, drains towards the centre as in the row
    set x_md [expr {$x0 - $cpitch}]
    nmos d${tag} $w 0.13 4 $x_md $y_row $lean
    lassign [straps $x_md $y_row $w 0.13 4 [expr {-$s}]] mdr msr xl xd
    own_stripes $x_md $y_row $w 4 $mdr $msr
    rect metal3 105.4 [lindex $msr 0] $xl [lindex $msr 1]
    rect metal1 105.4 [lindex $msr 0] [expr {$x_md - [ring_half_x 0.13 4] + 0.16}] [lindex $msr 1]
    stack metal1 metal3 105.6 [expr {[lindex $msr 0]+0.2}] 106.4 [expr {[lindex $msr 1]-0.2}]

    # Source up beside the drain strap to a Metal3 plate on the vss band. The guard ring's
    # 0.16 um Metal1 alone carries 0.32 mA, less than the copy leg.
    rect metal3 105.5 [gy 4.0] 107.1 [expr {$s > 0 ? [lindex $msr 1] : [lindex $msr 0]}]
    grect metal3 106.3 0.4 110.0 4.0
    gstack metal1 metal3 106.5 0.7 109.8 2.1

    # Drain over the source on Metal4 to the riser of dl, which runs to the replica cascode
    set dl dl_$tag
    set ydl [chan_y $dl]
    lassign $mdr ya yb
    rect metal3 102.5 $ya 103.1 $yb
    rect metal4 102.4 $ya $xd $yb
    via via3 102.6 [expr {$ya+0.1}] 103.0 [expr {$yb-0.1}]
    via via3 [expr {$xl+0.1}] [expr {$ya+0.1}] [expr {$xd-0.1}] [expr {$yb-0.1}]
    lassign [srt [lindex $mdr 0] $ydl] ya yb
    rect metal3 102.5 $ya 103.1 $yb

    # Gate of the path diode, from the bar nearer the centre
    set vb vb_$tag
    set gbm [gatebar $y_row $w [expr {-$s}]]
    set yg [lindex $gbm [expr {$s > 0 ? 1 : 0}]]
    rect metal2 [expr {$x_md-0.4}] $yg [expr {$x_md+0.4}] [gy 2.6]
    grect metal2 104.75 2.6 [expr {$x_md+0.4}] 3.0
    to_chan $vb 105.0 [gy 2.8]

    # Bias feed between vb and the trunk
    set d_rf [expr {$d_tm - 0.84}]
    rhigh rf${tag} 0.5 1.2 105.0 [gy $d_rf]
    grect metal2 104.75 2.6 105.25 [expr {$d_rf - 0.84}]
    gvia via2 104.9 [expr {$d_tm-0.1}] 105.1 [expr {$d_tm+0.1}]

    # Gate clamp below the trunk
    set d_cl [expr {$d_t2 + 2.6}]
    set x_cl 102.5
    nmos cl${tag} 2 0.13 1 $x_cl [gy $d_cl]
    lassign [straps $x_cl [gy $d_cl] 2 0.13 1 [expr {-$s}]] cdr csr
    set xs [stripe_x $x_cl 0.13 1 1]
    rect metal1 [expr {$xs-0.13}] [gy [expr {$d_cl-0.6}]] [expr {$x_cl + [ring_half_x 0.13 1]}] [gy [expr {$d_cl+0.6}]]
    lassign [srt [lindex $cdr 0] [gy $d_t2]] ya yb
    rect metal3 [expr {$x_cl-0.5}] $ya [expr {$x_cl+0.1}] $yb
    set rcl [ring_half_y 2]
    grect metal1 [expr {$x_cl+0.5}] 9.5 [expr {$x_cl+1.0}] [expr {$d_cl - $rcl + 0.16}]
    grect metal1 [expr {$x_cl+0.5}] 9.5 105.6 10.0
    set gcl [gatebar [gy $d_cl] 2 $s]
    lassign [gatebar [gy $d_cl] 2 [expr {-$s}]] ya yb
    rect metal2 [expr {$x_cl-0.4}] [expr {$ya - ($s > 0 ? 0.1 : 0)}] [expr {$x_cl+0.4}] [expr {$yb + ($s > 0 ? 0 : 0.1)}]
    set ygc [lindex $gcl [expr {$s > 0 ? 1 : 0}]]
    rect metal2 [expr {$x_cl-0.255}] $ygc [expr {$x_cl+0.255}] [gy [expr {$d_cl + 2.6}]]
    grect metal2 101.0 [expr {$d_cl + 2.2}] [expr {$x_cl+0.255}] [expr {$d_cl + 2.6}]
    grect metal2 101.0 [expr {$d_cl + 2.6}] 101.5 3.2
    to_chan $clamp 101.25 [gy 3.2]

    # Gate-source capacitor, bottom plate to the source plate. It keeps 2.4 um off the block
    # capacitor and sits beside the trunk, clear of the clamp. One too large for that drops below
    # the clamp's gate feed and grows to the right instead.
    set cp [expr {$cex_side + 1.2}]
    set x_left [expr {$x_blk + ($blk_side + 1.2)/2.0 + 2.4}]
    if {$x_left + $cp <= 100.2} {
        set xce 100.2
        set d_x1 [expr {$d_t2 + 1.5}]
    } else {
        set xce [expr {$x_left + $cp}]
        set d_x1 [expr {$d_cl + 3.2}]
    }
    set xcm [expr {$xce - $cp/2.0}]
    set dcm [expr {$d_x1 + $cp/2.0}]
    mim cx${tag} $cex_side $cex_side $xcm [gy $dcm]
    grect metal6 [expr {$xcm-1.5}] [expr {$d_tm-1.0}] [expr {$xcm+1.5}] [expr {$d_x1+1.5}]
    gvia via5 [expr {$xcm-0.6}] [expr {$d_tm-0.4}] [expr {$xcm+0.6}] [expr {$d_tm+0.4}]
    grect metal5 [expr {$xce-0.5}] [expr {$dcm-1.0}] [expr {$xce+2.6}] [expr {$dcm+1.0}]
    gvia via4 [expr {$xce+1.2}] [expr {$dcm-0.7}] [expr {$xce+2.2}] [expr {$dcm+0.7}]
    grect metal4 [expr {$xce+1.0}] [expr {$dcm-1.0}] [expr {$x0-1.3}] [expr {$dcm+1.0}]

    return [list $d_row $x0 $x9 $d_t1]
}

# Series switch, its gate feed and the rfin plate
proc series_switch {tag wsw sel} {
    global s yc lean
    set nsw 20
    set x_sw 12.0
    set d_sw [expr {3.33 + [ring_half_y $wsw]}]
    set y_sw [gy $d_sw]
    nmos sw${tag} $wsw 0.13 $nsw $x_sw $y_sw $lean
    lassign [straps $x_sw $y_sw $wsw 0.13 $nsw [expr {-$s}]] dr sr xa xb
    own_stripes $x_sw $y_sw $wsw $nsw $dr $sr
    via via3 [expr {$xa+0.1}] [expr {[lindex $dr 0]+0.1}] [expr {$xb-0.1}] [expr {[lindex $dr 1]-0.1}]
    via via3 [expr {$xa+0.1}] [expr {[lindex $sr 0]+0.1}] [expr {$xb-0.1}] [expr {[lindex $sr 1]-0.1}]
    grect metal4 [expr {$xa-0.1}] 4.0 [expr {$xb+0.1}] [expr {$d_sw - 0.5}]
    grect metal4 [expr {$xa-0.1}] [expr {$d_sw + 0.5}] [expr {$xb+0.1}] [edge_d]

    # Gate bar nearer the centre to the feed resistor
    set gb [gatebar $y_sw $wsw [expr {-$s}]]
    set d_r [expr {4.1 + 4.24}]
    rhigh rs${tag} 0.5 8 18.5 [gy $d_r]
    rect metal2 [expr {$xa + 0.2}] [lindex $gb 0] 18.68 [lindex $gb 1]
    rect metal2 18.0 [lindex $gb [expr {$s > 0 ? 1 : 0}]] 18.68 [gy 4.2]

    # Far end of the feed resistor to its select line
    set d_far [expr {$d_r + 4.24}]
    set xsel [expr {$s > 0 ? 20.5 : 19.5}]
    grect metal2 18.32 [expr {$d_far - 0.18}] [expr {$xsel+0.25}] [expr {$d_far + 0.18}]
    to_chan $sel $xsel [gy [expr {$d_far + 0.18}]]
}

set s -1
set lb [input_path lb 8 20 clamp_lb]
series_switch lb 7.5 sel_lb
set s 1
set hb [input_path hb 9 6 clamp_hb]
series_switch hb 10 sel_hb

# Block capacitors, top plate out to the edge as the gate port
foreach {tag s} {lb -1 hb 1} {
    set d1 5.0
    mim cb${tag} $blk_side $blk_side $x_blk [gy [expr {$d1 + ($blk_side + 1.2)/2.0}]]
    grect metal6 40.0 [expr {$d1 + 20.0}] 60.0 [edge_d]
}

# CASCODE
set s 1
set cas_w 2.5
set cas_nf 48
set x_cas [expr {143.0 + [ring_half_x 0.13 $cas_nf] + 0.1}]
nmos cas $cas_w 0.13 $cas_nf $x_cas $yc
lassign [straps $x_cas $yc $cas_w 0.13 $cas_nf 1] cdr csr cxa cxb

# Source to the casc plate
via via3 [expr {$cxa+0.1}] [expr {[lindex $csr 0]+0.1}] [expr {$cxb-0.1}] [expr {[lindex $csr 1]-0.1}]
rect metal4 140.0 [expr {$yc-5.0}] [expr {$cxb+0.1}] [expr {$yc-0.2}]

# Drain up to TopMetal1 along the whole strap, then out to the drain line.
# The drain stays off the gate side, since 10 fF from drain to gate cost 0.4 dB at 5 GHz.
set x_drain 173.0
lassign $cdr d0 d1
set xt [expr {$cxa + 3.0}]   ;# the gate feed rises at the left end
via via3 [expr {$cxa+0.1}] [expr {$d0+0.1}] [expr {$cxb-0.1}] [expr {$d1-0.1}]
via via4 [expr {$cxa+0.1}] [expr {$d0+0.1}] [expr {$cxb-0.1}] [expr {$d1-0.1}]
rect metal5 $xt $d0 [expr {$x_drain+1.6}] [expr {$yc+1.5}]
via via5 [expr {$xt+0.2}] [expr {$yc+0.35}] [expr {$x_drain+1.2}] [expr {$yc+1.35}]
rect metal6 [expr {$x_drain-2.5}] 0 [expr {$x_drain+2.5}] [expr {$yc+1.8}]

# Gate down from the lower bar to its capacitor. The capacitor is large, since the gate
# impedance at 5 GHz sets the cascode's loss there.
set ccg_w 25
set ccg_l 60
set x_ccg [expr {142.9 + ($ccg_w+1.2)/2.0}]
set y_ccg_top 82.0
mim ccg $ccg_w $ccg_l $x_ccg [expr {$y_ccg_top - ($ccg_l+1.2)/2.0}]
set gb [gatebar $yc $cas_w -1]
rect metal2 [expr {$x_cas-3.0}] 83.0 [expr {$x_cas+3.0}] [lindex $gb 1]
stack metal2 metal6 [expr {$x_cas-2.5}] 83.1 [expr {$x_cas+2.5}] 84.6
rect metal6 [expr {$x_cas-2.95}] 78.0 [expr {$x_cas+2.95}] 85.0

# Capacitor's bottom plate down to the edge ring
rect metal5 [expr {$x_ccg-5.0}] 0.5 [expr {$x_ccg+5.0}] [expr {$y_ccg_top - $ccg_l - 0.6}]
stack metal2 metal5 [expr {$x_ccg-4.8}] 0.6 [expr {$x_ccg+4.8}] 1.6

# Gate feed from vcas, on the upper bar's free end
set gt [gatebar $yc $cas_w 1]
set x_rcg [expr {$cxa+1.0}]
set y_rcg [expr {$yc + 4.6}]
rhigh rcg 0.5 4 $x_rcg $y_rcg
rect metal2 [expr {$x_rcg-0.4}] [lindex $gt 0] [expr {$x_rcg+0.4}] [expr {$y_rcg - 2.0}]
set yrcg [expr {$y_rcg + 2.24}]
rect metal1 140.0 [expr {$yc-1.9}] [expr {$x_cas - [ring_half_x 0.13 $cas_nf] + 0.16}] [expr {$yc+1.9}]

# De-Q resistor between the drain and load lines, wide enough for the cascode current
# in its body and its one row of contacts at each end
set r_deq_w 9.0
set r_deq_l 1.34
set x_load 181.0
set x_rd 171.0
set y_rd 94.0
rppd rdeq $r_deq_w $r_deq_l $x_rd $y_rd
set rdh [expr {$r_deq_l/2.0 + 0.24}]
set hx [expr {$r_deq_w/2.0 - 0.4}]
via via2 [expr {$x_rd-$hx}] [expr {$y_rd+$rdh-0.1}] [expr {$x_rd+$hx}] [expr {$y_rd+$rdh+0.1}]
rect metal3 [expr {$x_rd-$hx-0.2}] [expr {$y_rd+$rdh-0.18}] [expr {$x_drain+2.2}] [expr {$y_rd+$rdh+4.2}]
stack metal3 metal6 [expr {$x_drain-2.0}] [expr {$y_rd+$rdh+0.6}] [expr {$x_drain+2.0}] [expr {$y_rd+$rdh+4.0}]
via via2 [expr {$x_rd-$hx}] [expr {$y_rd-$rdh-0.1}] [expr {$x_rd+$hx}] [expr {$y_rd-$rdh+0.1}]
rect metal3 [expr {$x_rd-$hx-0.2}] [expr {$y_rd-$rdh+0.18}] [expr {$x_load+2.4}] [expr {$y_rd-$rdh-4.2}]
stack metal3 metal6 [expr {$x_load-1.6}] [expr {$y_rd-$rdh-0.6}] [expr {$x_load+2.2}] [expr {$y_rd-$rdh-4.0}]
rect metal6 [expr {$x_load-1.6}] 0 [expr {$x_load+3.4}] [expr {$y_rd-$rdh-0.2}]

# VSS
# Substrate ring along the core's edge, joined to the Metal1 band between the paths.
# Its left side leaves a gap from ya to yb for the input pad switch, whose own ring closes it.
proc tie_ring {x1 y1 x2 y2 w ya yb} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$w}] $ya  $x1 $yb [expr {$x1+$w}] $y2 \
                            [expr {$x2-$w}] $y1 $x2 $y2] {
        rect ptap $a $b $c $d
        rect ptapc [expr {$a+0.3}] [expr {$b+0.3}] [expr {$c-0.3}] [expr {$d-0.3}]
        rect metal1 $a $b $c $d
        rect metal2 $a $b $c $d
        via via1 [expr {$a+0.2}] [expr {$b+0.2}] [expr {$c-0.2}] [expr {$d-0.2}]
    }
}
set hy_pin [ring_half_y $byp_w]
tie_ring 0.5 0.5 [expr {$core_w-0.5}] [expr {$core_h-0.5}] 1.2 [expr {$yc-$hy_pin}] [expr {$yc+$hy_pin}]
# The band keeps clear of the guard rings and meets them only at spokes away from the gate bars,
# because a widened ring breaks the wide-line spacing to the bars inside it.
set x_pin [expr {0.4 + [ring_half_x 0.13 $byp_nf]}]  ;# its pSD stays 0.45 um off the band switches'
rect metal1 [expr {$x_pin + [ring_half_x 0.13 $byp_nf] - 0.16}] [expr {$yc-3.0}] 141.0 [expr {$yc+3.0}]
proc spoke {x} {
    global yc
    rect metal1 [expr {$x-0.3}] [expr {$yc-3.45}] [expr {$x+0.3}] [expr {$yc+3.45}]
}
for {set i 0} {$i <= 10} {incr i} { spoke [expr {$xr + 0.18 + $i*3.06}] }
spoke [expr {$xr + 1.71 - 3.06 - [ring_half_x 0.13 4] + 0.08}]
spoke [expr {12.0 - [ring_half_x 0.13 20] + 0.08}]
spoke [expr {12.0 + [ring_half_x 0.13 20] - 0.08}]

# BYPASS INPUT
# The input pad switch fills the gap in the edge ring at the rfin port. rfin takes its four inner
# stripes under the rfin plate, and mid leaves downwards to TopMetal2 below the plate.
nmos bypin $byp_w 0.13 $byp_nf $x_pin $yc $lean
lassign [straps $x_pin $yc $byp_w 0.13 $byp_nf -1] dr sr xa xb
own_stripes $x_pin $yc $byp_w $byp_nf $dr $sr
via via3 [expr {$xa+0.1}] [expr {[lindex $sr 0]+0.1}] [expr {$xb-0.1}] [expr {[lindex $sr 1]-0.1}]

# rfin plate over the upper half only, joined to the band switches' plates by a narrow bridge.
# The gap between the switches stays open, since a plate there put 4 fF more on rfin, most of it
# to byp_on, mid and the vss band.
rect metal4 0 [expr {$yc+0.2}] 6.7 [expr {$yc+8.5}]
rect metal4 6.6 [expr {$yc-4.0}] 7.6 [expr {$yc+4.0}]
set y_mid [expr {$yc - 12.0}]
rect metal3 4.0 $y_mid 5.0 [lindex $dr 1]
stack metal3 metal7 3.5 [expr {$y_mid-1.0}] 5.5 [expr {$y_mid+1.0}]
rect metal7 2.95 0.6 6.05 $y_mid

# Gate feed below the switch, from byp_on on the centre line
set y_rpin [expr {$yc - 8.6}]
rhigh rbypin 0.5 8 3.2 $y_rpin
rect metal2 2.9 [expr {$y_rpin+4.24}] 3.5 [expr {$yc - $byp_w/2.0 - 0.12}]
set yf [expr {$y_rpin-4.24}]
rect metal2 2.9 [expr {$yf-0.185}] 6.15 [expr {$yf+0.185}]
rect metal2 5.85 [expr {$yf-0.185}] 6.15 $yc
via via2 5.9 [expr {$yc-0.1}] 6.1 [expr {$yc+0.1}]

# Input pull-down on rfin, above the switch
set y_rin [expr {$yc + 8.6}]
rhigh rin 0.5 8 3.2 $y_rin
stack metal2 metal4 2.9 [expr {$y_rin-4.49}] 3.5 [expr {$y_rin-3.99}]
rect metal1 1.0 [expr {$y_rin+4.095}] 3.43 [expr {$y_rin+4.385}]

# BUFFER
set x_b 204.0
set xv_buf 227.0     ;# vdd riser on Metal4
set x_rbg 232.0
set x_lna 230.0      ;# lna and byp_on down from the bias block on Metal4
set x_bon 234.0
set xs_buf 181.0     ;# vss rail on Metal1 and Metal2, under the load port

# Damping resistor, buf_in below it and in_d above
set y_rd 6.5
set rdp [expr {$damp_l/2.0 + 0.24}]
rppd rdamp $damp_w $damp_l $x_b $y_rd
set hx [expr {$damp_w/2.0 - 0.6}]
foreach side {-1 1} {
    set yp [expr {$y_rd + $side*$rdp}]
    via via2 [expr {$x_b-$hx}] [expr {$yp-0.1}] [expr {$x_b+$hx}] [expr {$yp+0.1}]
}
rect metal3 [expr {$x_b-$hx-0.1}] 3.0 [expr {$x_b+$hx+0.1}] [expr {$y_rd-$rdp+0.2}]
stack metal3 metal4 [expr {$x_b-$hx}] 3.2 [expr {$x_b+$hx}] [expr {$y_rd-$rdp-0.5}]
label_port buf_in metal4 [expr {$x_b-$hx-0.1}] 0 [expr {$x_b+$hx+0.1}] 3.5
set yt [expr {$y_rd+$rdp}]
rect metal3 [expr {$x_b-$hx-0.1}] [expr {$yt-0.2}] [expr {$x_b+$hx+0.1}] [expr {$yt+2.6}]
stack metal3 metal6 [expr {$x_b-4.0}] [expr {$yt+0.8}] [expr {$x_b+4.0}] [expr {$yt+2.4}]

# Coupling capacitor, top plate from in_d
set ccp [expr {$cc_side + 1.2}]
set y_cc [expr {$yt + 4.5 + $ccp/2.0}]
mim cc $cc_side $cc_side $x_b $y_cc
rect metal6 [expr {$x_b-4.5}] [expr {$yt+0.3}] [expr {$x_b+4.5}] [expr {$y_cc - $ccp/2.0 + 2.0}]

# Follower, gate from the capacitor's bottom plate
set y_mb [expr {$y_cc + $ccp/2.0 + 3.5 + [ring_half_y $buf_w]}]
nmos buf $buf_w 0.13 $buf_nf $x_b $y_mb
lassign [straps $x_b $y_mb $buf_w 0.13 $buf_nf -1] bdr bsr bxa bxb
set gb [gatebar $y_mb $buf_w -1]
set gx [expr {$buf_nf * 0.51 / 2.0}]
set yg1 [expr {$y_cc + $ccp/2.0 + 1.4}]
rect metal2 [expr {$x_b-$gx}] $yg1 [expr {$x_b+$gx}] [lindex $gb 1]
rect metal5 [expr {$x_b-$gx}] [expr {$y_cc + $ccp/2.0 - 0.6}] [expr {$x_b+$gx}] [expr {$yg1+1.2}]
stack metal2 metal5 [expr {$x_b-$gx+0.3}] [expr {$yg1+0.2}] [expr {$x_b+$gx-0.3}] [expr {$yg1+1.0}]

# Gate bias resistor from lna
set y_rbg [expr {$yg1 - 2.0 - $rbg_l/2.0 - 0.24}]
rhigh rbg 0.5 $rbg_l $x_rbg $y_rbg
set ytop [expr {$y_rbg + $rbg_l/2.0 + 0.24}]
set ybot [expr {$y_rbg - $rbg_l/2.0 - 0.24}]
stack metal2 metal5 [expr {$x_rbg-0.3}] [expr {$ytop-0.3}] [expr {$x_rbg+0.3}] [expr {$ytop+0.3}]
rect metal5 [expr {$x_b+$gx-1.0}] $yg1 [expr {$x_rbg+0.4}] [expr {$yg1+1.2}]
rect metal5 [expr {$x_rbg-0.4}] [expr {$ytop-0.4}] [expr {$x_rbg+0.4}] [expr {$yg1+1.2}]
rect metal2 [expr {$x_rbg-0.3}] [expr {$ybot-0.185}] [expr {$x_lna+0.3}] [expr {$ybot+0.185}]
stack metal2 metal4 [expr {$x_lna-0.3}] [expr {$ybot-0.3}] [expr {$x_lna+0.3}] [expr {$ybot+0.3}]

# Drain to the vdd riser, on the strap's full width
lassign [lsort -real $bdr] ydr1 ydr2
rect metal3 $bxb $ydr1 [expr {$xv_buf+1.0}] $ydr2
via via3 [expr {$xv_buf-0.8}] [expr {$ydr1+0.1}] [expr {$xv_buf+0.8}] [expr {$ydr2-0.1}]
rect metal4 [expr {$xv_buf-1.5}] [expr {$ydr1-0.5}] [expr {$xv_buf+1.5}] 145.0

# Current source, drain facing the follower's source
set y_cs [expr {$y_mb + [ring_half_y $buf_w] + 2.2 + [ring_half_y $cs_w]}]
nmos cs $cs_w $cs_l $cs_nf $x_b $y_cs
lassign [straps $x_b $y_cs $cs_w $cs_l $cs_nf -1] cdr csr cxa cxb

# bs plate over both, out to the output capacitors
set bs1 [lindex [lsort -real $bsr] 0]
set bs2 [lindex [lsort -real $cdr] 1]
via via3 [expr {$bxa+0.1}] [expr {$bs1+0.1}] [expr {$bxb-0.1}] [expr {[lindex [lsort -real $bsr] 1]-0.1}]
via via3 [expr {$cxa+0.1}] [expr {[lindex [lsort -real $cdr] 0]+0.1}] [expr {$cxb-0.1}] [expr {$bs2-0.1}]
rect metal4 [expr {min($bxa,$cxa)}] $bs1 [expr {$xv_buf-2.2}] $bs2
stack metal4 metal6 [expr {$cxb+0.8}] [expr {$bs1+0.6}] [expr {$xv_buf-2.8}] [expr {$bs2-0.6}]

# Output capacitors, top plates joined on TopMetal1, bottom plates on Metal5 as out_lna
set cop [expr {$cout_side + 1.2}]
set x_co [expr {$core_w - 2.7 - $cop/2.0}]
set y_co1 [expr {3.0 + $cop/2.0}]
set y_co2 [expr {$y_co1 + $cop + 3.0}]
mim cout1 $cout_side $cout_side $x_co $y_co1
mim cout2 $cout_side $cout_side $x_co $y_co2
set xco1 [expr {$x_co - $cop/2.0}]
rect metal6 [expr {$cxb+0.3}] [expr {$bs1}] [expr {$xco1+3.0}] [expr {$bs2}]
rect metal6 [expr {$xco1-3.0}] [expr {$bs1}] [expr {$xco1+3.0}] [expr {$y_co2 - $cop/2.0 + 3.0}]
rect metal5 [expr {$x_co-8.0}] [expr {$y_co1 + $cop/2.0 - 0.5}] [expr {$x_co+8.0}] [expr {$y_co2 - $cop/2.0 + 0.5}]

# OUTPUT SWITCH AND BYPASS OUTPUT
# Ring spokes down to the edge ring at both lower corners, clear of the gate bar
proc ring_spokes {x y w nf} {
    set hx [ring_half_x 0.13 $nf]
    set yr [expr {$y - [ring_half_y $w] + 0.16}]
    rect metal1 [expr {$x-$hx}] 1.6 [expr {$x-$hx+0.3}] $yr
    rect metal1 [expr {$x+$hx-0.3}] 1.6 [expr {$x+$hx}] $yr
}

# The output switch sits left of the capacitors, out_lna on its even stripes up to their Metal5
# plates and rfout on its odd stripes down to the port. The output pad switch abuts it on the left.
set x_osw 231.5
set y_osw 7.7
nmos osw $osw_w 0.13 $osw_nf $x_osw $y_osw $lean
lassign [straps $x_osw $y_osw $osw_w 0.13 $osw_nf 1] odr osr oxa oxb
own_stripes $x_osw $y_osw $osw_w $osw_nf $odr $osr
stack metal3 metal5 [expr {$oxa+0.1}] [expr {[lindex $odr 0]+0.1}] [expr {$oxb-0.1}] [expr {[lindex $odr 1]-0.1}]
rect metal5 $oxa [lindex $odr 0] [expr {$xco1+0.5}] [lindex $odr 1]
via via3 229.6 [expr {[lindex $osr 0]+0.1}] 233.4 [expr {[lindex $osr 1]-0.1}]
rect metal4 229.5 0 233.5 [lindex $osr 1]
label_port rfout metal4 229.5 0 233.5 3.0
ring_spokes $x_osw $y_osw $osw_w $osw_nf

set x_pout 221.5
set y_pout 5.4
nmos bypout $byp_w 0.13 $byp_nf $x_pout $y_pout $lean
lassign [straps $x_pout $y_pout $byp_w 0.13 $byp_nf -1] mdr msr mxa mxb
own_stripes $x_pout $y_pout $byp_w $byp_nf $mdr $msr
rect metal3 [expr {$mxb-0.2}] [lindex $msr 0] [expr {$oxa+0.2}] [lindex $osr 1]
ring_spokes $x_pout $y_pout $byp_w $byp_nf

# mid on TopMetal2 along the bottom edge from the input pad switch, for its low resistance
stack metal3 metal7 215.5 2.5 217.5 4.5
rect metal3 217.4 [lindex $mdr 0] [expr {$mxa+0.3}] 4.6
rect metal7 2.95 0.6 218.05 3.6

# Shunt rppd, mid below and vss above to the switch's ring
set x_sh 212.5
set y_sh 5.5
rppd rbypsh $sh_w $sh_l $x_sh $y_sh
set hsh [expr {$sh_l/2.0 + 0.24}]
via via2 [expr {$x_sh-0.7}] [expr {$y_sh-$hsh-0.1}] [expr {$x_sh+0.7}] [expr {$y_sh-$hsh+0.1}]
rect metal3 [expr {$x_sh-1.0}] 4.2 215.6 [expr {$y_sh-$hsh+0.2}]
rect metal1 [expr {$x_sh-0.5}] [expr {$y_sh+$hsh-0.15}] [expr {$x_pout-2.5}] [expr {$y_sh+$hsh+0.15}]

# Gate feeds above the switches: byp_on to the pad switch, lna to the output switch, and the
# out_lna pull-down from the capacitors' plates to the output switch's ring
set y_rf 14.0
rhigh rbypout 0.5 8 $x_pout $y_rf
rect metal2 [expr {$x_pout-0.3}] [expr {$y_pout + $byp_w/2.0 + 0.12}] [expr {$x_pout+0.3}] [expr {$y_rf-4.24}]
rect metal2 [expr {$x_pout-0.3}] [expr {$y_rf+4.24}] [expr {$x_pout+0.3}] 25.685
rect metal2 [expr {$x_pout-0.3}] 25.315 [expr {$x_bon+0.3}] 25.685
stack metal2 metal4 [expr {$x_bon-0.3}] 25.2 [expr {$x_bon+0.3}] 25.8
set y_rf 19.0
rhigh rog 0.5 8 226.5 $y_rf
rect metal2 226.2 [expr {$y_osw + $osw_w/2.0 + 0.12}] 226.8 [expr {$y_rf-4.24}]
rect metal2 226.2 [expr {$y_rf+4.055}] [expr {$x_lna+0.3}] [expr {$y_rf+4.425}]
stack metal2 metal4 [expr {$x_lna-0.3}] [expr {$y_rf+3.94}] [expr {$x_lna+0.3}] [expr {$y_rf+4.54}]
rhigh rodc 0.5 8 237.0 $y_rf
rect metal1 236.77 [expr {$y_osw + [ring_half_y $osw_w] - 0.16}] 237.23 [expr {$y_rf-4.24}]
stack metal2 metal5 236.7 [expr {$y_rf+3.94}] 237.3 [expr {$y_rf+4.54}]
rect metal5 236.6 [expr {$y_rf+3.84}] [expr {$xco1+0.5}] [expr {$y_rf+4.64}]

# Current source's source to the vss rail, gate up to nbias.
# The strap is doubled on Metal4 and Metal5 and meets the rail in a taller pad, because
# one strap of Metal3 carries only 2 mA.
lassign [lsort -real $csr] ys1 ys2
via via3 [expr {$cxa+0.1}] [expr {$ys1+0.2}] [expr {$cxb-0.1}] [expr {$ys2-0.1}]
via via4 [expr {$cxa+0.1}] [expr {$ys1+0.2}] [expr {$cxb-0.1}] [expr {$ys2-0.1}]
set yp1 [expr {$ys1-1.5}]
set yp2 [expr {$ys2+1.5}]
rect metal3 [expr {$xs_buf-0.75}] $yp1 [expr {$cxa-0.6}] $yp2
rect metal3 [expr {$cxa-0.6}] $ys1 $cxa $ys2
foreach layer {metal4 metal5} {
    rect $layer [expr {$xs_buf+1.0}] [expr {$ys1+0.1}] [expr {$cxa+0.1}] $ys2  ;# 0.7 um off the wide bs plate
}
stack metal3 metal5 [expr {$xs_buf+1.1}] [expr {$ys1+0.2}] [expr {$xs_buf+3.0}] [expr {$ys2-0.1}]
stack metal1 metal3 [expr {$xs_buf-0.65}] [expr {$yp1+0.1}] [expr {$xs_buf+0.65}] [expr {$yp2-0.1}]
rect metal1 [expr {$xs_buf-0.7}] $ys1 [expr {$x_b - [ring_half_x $cs_l $cs_nf] + 0.16}] $ys2
rect metal1 [expr {$xs_buf-1.1}] 1.0 [expr {$xs_buf+1.1}] 100.0
rect metal2 [expr {$xs_buf-1.1}] 1.0 [expr {$xs_buf+1.1}] 100.0
# The rail's foot is widened along the edge ring to the vss port. The ring's left side gives way
# to the input pad switch, so the ring no longer carries current round to the port's far end.
foreach layer {metal1 metal2} { rect $layer [expr {$xs_buf-1.1}] 0.5 186.5 3.0 }
via via1 [expr {$xs_buf-0.9}] 1.8 186.3 2.8
set ymb [expr {$y_mb + 0.2}]
rect metal1 [expr {$xs_buf}] [expr {$ymb-0.4}] [expr {$x_b - [ring_half_x 0.13 $buf_nf] + 0.16}] [expr {$ymb+0.4}]

# nbias filter capacitor and its resistor from bref
set gcs [gatebar $y_cs $cs_w 1]
set gxc [expr {$cs_nf * ($cs_l + 0.38) / 2.0}]
set yn1 [expr {$y_cs + [ring_half_y $cs_w] + 0.5}]
rect metal2 [expr {$x_b-$gxc}] [lindex $gcs 0] [expr {$x_b+$gxc}] [expr {$yn1+1.4}]
stack metal2 metal6 [expr {$x_b-4.0}] [expr {$yn1+0.1}] [expr {$x_b+4.0}] [expr {$yn1+1.2}]
set cnp [expr {$cnb_side + 1.2}]
set y_nb [expr {$yn1 + 4.0 + $cnp/2.0}]
mim cnb $cnb_side $cnb_side $x_b $y_nb
rect metal6 [expr {$x_b-4.5}] [expr {$yn1-0.4}] [expr {$x_b+4.5}] [expr {$y_nb - $cnp/2.0 + 2.0}]
rect metal5 [expr {$xs_buf-0.75}] [expr {$y_nb-2.0}] [expr {$x_b - $cnp/2.0 + 0.5}] [expr {$y_nb+2.0}]
stack metal2 metal5 [expr {$xs_buf-0.55}] [expr {$y_nb-1.5}] [expr {$xs_buf+0.55}] [expr {$y_nb+1.5}]
set x_rnb 222.0
set y_rnb [expr {$yn1 + 2.0 + $rnb_l/2.0 + 0.24}]
rhigh rnb 0.5 $rnb_l $x_rnb $y_rnb
set yrb [expr {$y_rnb - $rnb_l/2.0 - 0.24}]
set yrt [expr {$y_rnb + $rnb_l/2.0 + 0.24}]
rect metal2 [expr {$x_b+$gxc-0.5}] [expr {$yn1+0.5}] [expr {$x_rnb+0.3}] [expr {$yn1+1.4}]
rect metal2 [expr {$x_rnb-0.3}] [expr {$yn1+0.5}] [expr {$x_rnb+0.3}] $yrb
stack metal2 metal4 [expr {$x_rnb-0.3}] [expr {$yrt-0.3}] [expr {$x_rnb+0.3}] [expr {$yrt+0.3}]
rect metal4 [expr {$x_rnb-0.5}] [expr {$yrt-0.4}] [expr {$x_rnb+0.5}] 136.0
via via3 [expr {$x_rnb-0.3}] 135.4 [expr {$x_rnb+0.3}] 135.6

# BIAS
# Rows from the bottom: NMOS mirror, logic and turn-off pull-downs (r1), the PMOS array of master
# and copy legs in two rows from r2 up, then the PMOS rail switches and the pgate pull-up (r3).
# Channel A between r1 and the array carries Metal3 tracks, which run on to the centre line for
# the nine control nets. Channel D, right of the array, carries the inputs of the mode logic and
# their complements. Metal4 jumpers cross the rows where no other Metal4 runs.
set y_r1 131.0
set y_r2 149.35
set y_r3 165.4
set x_vdd 227.0      ;# main vdd riser, 3 um wide, from the top edge to the buffer
set x_feed 175.65     ;# cascode gate feed, between the reference array and the iref pull-down
set bias_x1 146.8

set tracks {bref iref pgate lna_b lna vdd vb_lb vb_hb dl_lb dl_hb sel_lb sel_hb clamp_lb clamp_hb byp_on}
set logic_tracks {band band_b en en_b byp byp_b}
set k 0
foreach net $tracks { set tk($net) [expr {135.5 + 0.75*$k}]; incr k }
set k 0
foreach net $logic_tracks { set tk($net) [expr {148.0 + 0.9*$k}]; incr k }
set tk(vcas) [expr {$tk(bref) - 0.75}]   ;# below channel A, from the cascode's gate feed to its source unit
proc track {net x1 x2} {
    global tk
    rect metal3 $x1 [expr {$tk($net)-0.225}] $x2 [expr {$tk($net)+0.225}]
}
# Metal4 jumper from a strap at y to a track, with both Via3s; half 0.35 makes each a pair of cuts
proc jump {net x y {half 0.15}} {
    global tk
    set yt $tk($net)
    rect metal4 [expr {$x-0.3}] [expr {min($y,$yt)-0.2}] [expr {$x+0.3}] [expr {max($y,$yt)+0.2}]
    via via3 [expr {$x-$half}] [expr {$yt-0.1}] [expr {$x+$half}] [expr {$yt+0.1}]
    via via3 [expr {$x-$half}] [expr {$y-0.1}] [expr {$x+$half}] [expr {$y+0.1}]
}
# Metal2 stub from a gate bar to a track, with its Via2
proc gstub {net x y} {
    global tk
    set yt $tk($net)
    if {$y < $yt} { set ya $y; set yb [expr {$yt+0.2}] } else { set ya [expr {$yt-0.2}]; set yb $y }
    rect metal2 [expr {$x-0.25}] $ya [expr {$x+0.25}] $yb
    via via2 [expr {$x-0.1}] [expr {$yt-0.1}] [expr {$x+0.1}] [expr {$yt+0.1}]
}
proc mid {range} { return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}] }

set centre_nets {dl_lb vb_lb vb_hb dl_hb sel_lb sel_hb clamp_lb clamp_hb byp_on}
foreach net $tracks { track $net $bias_x1 292.6 }
foreach net $centre_nets { track $net 80.25 $bias_x1 }
foreach net $logic_tracks { track $net 246.5 292.6 }
track en 292.6 294.4
track band 292.6 295.9
track byp 292.6 297.4
track iref 228.5 232.4

# Control lines up from the centre line to their tracks. Along the centre line each runs only to
# where it is used: the band selects out to their switches' feeds at the left, the clamps to the
# clamps, and byp_on on between the band switches to the input pad switch's feed.
set xv 80.5
foreach net $centre_nets {
    set y1 [chan_y $net]
    rect metal2 [expr {$xv-0.25}] [expr {$y1-0.25}] [expr {$xv+0.25}] [expr {$tk($net)+0.25}]
    via via2 [expr {$xv-0.35}] [expr {$y1-0.1}] [expr {$xv+0.35}] [expr {$y1+0.1}]
    via via2 [expr {$xv-0.35}] [expr {$tk($net)-0.1}] [expr {$xv+0.35}] [expr {$tk($net)+0.1}]
    switch -glob $net {
        sel_* { set xa $chan_x1; set xb [expr {$xv+0.25}] }
        clamp_* { set xa [expr {$xv-0.25}]; set xb 101.5 }
        byp_on { set xa 5.8; set xb [expr {$xv+0.25}] }
        default { set xa [expr {$xv-0.25}]; set xb $chan_x2 }
    }
    rect metal3 $xa [expr {$y1-0.25}] $xb [expr {$y1+0.25}]
    set xvl($net) $xv
    set xv [expr {$xv + 1.0}]
}

# vss rails below r1, joined to the edge ring
set y_vs 126.0
rect metal1 $bias_x1 [expr {$y_vs-0.4}] [expr {$core_w-0.5}] [expr {$y_vs+0.4}]
rect metal3 $bias_x1 [expr {$y_vs-0.4}] [expr {$core_w-0.5}] [expr {$y_vs+0.4}]
via via2 [expr {$core_w-1.5}] [expr {$y_vs-0.25}] [expr {$core_w-0.9}] [expr {$y_vs+0.25}]
foreach x [list [expr {$bias_x1 + 0.5 + [ring_half_x $ref_l 1]}] 200.0 250.0 296.0] {
    stack metal1 metal3 [expr {$x-0.5}] [expr {$y_vs-0.2}] [expr {$x+0.5}] [expr {$y_vs+0.2}]
}

# The path diodes' vss plates reach the rail on a Metal3 strap along the centre line and up
# between the high-band row and the cascode, because the band meets the edge ring only through
# 0.16 um guard rings.
rect metal3 106.3 [expr {$yc-0.5}] 142.0 [expr {$yc+0.5}]
rect metal3 141.0 [expr {$yc-0.5}] 142.0 [expr {$y_vs+0.4}]
rect metal3 141.0 [expr {$y_vs-0.4}] $bias_x1 [expr {$y_vs+0.4}]

# NMOS in r1: the device, its ring spoke to the rail, and its source to the rail
proc r1dev {name w l nf x} {
    global y_r1 y_vs
    nmos $name $w $l $nf $x $y_r1
    set hx [ring_half_x $l $nf]
    set hy [ring_half_y $w]
    rect metal1 [expr {$x-$hx}] [expr {$y_vs}] [expr {$x-$hx+0.3}] [expr {$y_r1-$hy+0.16}]
}
proc r1src {x sr} {
    global y_vs
    rect metal3 [expr {$x-0.3}] [expr {$y_vs}] [expr {$x+0.3}] [lindex $sr 1]
}

# Reference and master units about one centre, a dummy at each end, rings abutted.
# Every gate is iref, so one Metal2 bar joins the upper gate bars of the six live units.
set ref_pitch [expr {2*[ring_half_x $ref_l 1] - 0.16}]
set ref_x0 [expr {$bias_x1 + 0.5 + [ring_half_x $ref_l 1]}]
set k 0
foreach unit {dummy ref m ref ref m ref dummy} {
    set x [expr {$ref_x0 + $k*$ref_pitch}]
    lappend ref_xs $x
    r1dev ${unit}$k $ref_w $ref_l 1 $x
    lassign [straps $x $y_r1 $ref_w $ref_l 1 1] dr sr
    if {$unit eq "dummy"} {
        # Dummy: drain, source and gate on vss
        rect metal3 [expr {$x-1.0}] $y_vs [expr {$x+1.0}] [lindex $dr 1]
        set gb [gatebar $y_r1 $ref_w -1]
        rect metal2 [expr {$x-0.25}] [expr {$y_vs-0.2}] [expr {$x+0.25}] [lindex $gb 1]
        via via2 [expr {$x-0.1}] [expr {$y_vs-0.1}] [expr {$x+0.1}] [expr {$y_vs+0.1}]
    } else {
        r1src [expr {$x+0.6}] $sr
        jump [expr {$unit eq "ref" ? "iref" : "pgate"}] [expr {$x-0.6}] [mid $dr]
    }
    incr k
}
set gb [gatebar $y_r1 $ref_w 1]
set xa [expr {[lindex $ref_xs 1] - ($ref_l+0.38)/2.0}]
set xb [expr {[lindex $ref_xs 6] + ($ref_l+0.38)/2.0}]
rect metal2 $xa [lindex $gb 0] $xb [expr {[lindex $gb 1] + 0.1}]
gstub iref [lindex $ref_xs 1] [lindex $gb 0]

set x_off 177.5
r1dev off $off_w 0.13 1 $x_off
lassign [straps $x_off $y_r1 $off_w 0.13 1 1] dr sr
r1src $x_off $sr
jump iref $x_off [mid $dr]
gstub lna_b [expr {$x_off+1.1}] [lindex [gatebar $y_r1 $off_w 1] 0]
rect metal2 [expr {$x_off-0.2}] [lindex [gatebar $y_r1 $off_w 1] 0] [expr {$x_off+1.35}] [lindex [gatebar $y_r1 $off_w 1] 1]

set x_bd 182.0
r1dev bd $bd_w $bd_l 1 $x_bd
lassign [straps $x_bd $y_r1 $bd_w $bd_l 1 1] dr sr
r1src $x_bd $sr
jump bref $x_bd [mid $dr]
gstub bref [expr {$x_bd+1.3}] [lindex [gatebar $y_r1 $bd_w 1] 0]
rect metal2 [expr {$x_bd-0.4}] [lindex [gatebar $y_r1 $bd_w 1] 0] [expr {$x_bd+1.55}] [lindex [gatebar $y_r1 $bd_w 1] 1]

# Both jumpers of the low-band replica cascode fall between the PMOS array's drain jumpers.
# The low-band one takes its gate from vcas, the high-band one from vdd.
foreach tag {lb hb} x {200.7 250.0} rc_w [list $rc_lb_w $rc_hb_w] gate {vcas vdd} {
    r1dev rc$tag $rc_w 0.13 1 $x
    lassign [straps $x $y_r1 $rc_w 0.13 1 1] dr sr
    rect metal3 $x [lindex $sr 0] [expr {$x+2.6}] [lindex $sr 1]
    jump dl_$tag [expr {$x+2.1}] [mid $sr] 0.35
    jump vb_$tag $x [mid $dr] 0.35
    gstub $gate [expr {$x+1.3}] [lindex [gatebar $y_r1 $rc_w 1] 0]
    rect metal2 [expr {$x-0.2}] [lindex [gatebar $y_r1 $rc_w 1] 0] [expr {$x+1.55}] [lindex [gatebar $y_r1 $rc_w 1] 1]
}

# Turn-off pull-downs, gates on lna_b
foreach tag {lb hb cas} x {205.0 255.0 185.5} net {vb_lb vb_hb vcas} {
    r1dev off_$tag $pull_w 0.13 1 $x
    lassign [straps $x $y_r1 $pull_w 0.13 1 1] dr sr
    r1src $x $sr
    jump $net $x [mid $dr]
    gstub lna_b [expr {$x+1.1}] [lindex [gatebar $y_r1 $pull_w 1] 0]
    rect metal2 [expr {$x-0.2}] [lindex [gatebar $y_r1 $pull_w 1] 0] [expr {$x+1.35}] [lindex [gatebar $y_r1 $pull_w 1] 1]
}

# The nbias pull-down sits in r1 too, and its drain runs down on Metal4 to the filter's
# Metal2 plate. It keeps 10 um from the bref riser, because coupling between the two
# lines would bypass the 26k filter resistor.
set x_offnb 212.0
r1dev off_nbias $pull_w 0.13 1 $x_offnb
lassign [straps $x_offnb $y_r1 $pull_w 0.13 1 1] dr sr
r1src $x_offnb $sr
gstub lna_b [expr {$x_offnb+1.1}] [lindex [gatebar $y_r1 $pull_w 1] 0]
rect metal2 [expr {$x_offnb-0.2}] [lindex [gatebar $y_r1 $pull_w 1] 0] [expr {$x_offnb+1.35}] [lindex [gatebar $y_r1 $pull_w 1] 1]
via via3 [expr {$x_offnb-0.15}] [expr {[mid $dr]-0.1}] [expr {$x_offnb+0.15}] [expr {[mid $dr]+0.1}]
rect metal4 [expr {$x_offnb-0.3}] [expr {$yn1+0.5}] [expr {$x_offnb+0.3}] [expr {[mid $dr]+0.2}]
stack metal2 metal4 [expr {$x_offnb-0.15}] [expr {$yn1+0.7}] [expr {$x_offnb+0.15}] [expr {$yn1+1.0}]

# CASCODE GATE
# The stack sits in r1 between the buffer reference diode and the low-band replica cascode, with
# its turn-off pull-down on the left. The replica's drain rises straight into the vcas track.
set x_rcas 188.5
r1dev rcas $rcas_w 0.13 1 $x_rcas
stubs $x_rcas $y_r1 $rcas_w 0.13
set xd [stripe_x $x_rcas 0.13 1 0]
set xs [stripe_x $x_rcas 0.13 1 1]
rect metal3 [expr {$xd-0.1}] $y_r1 [expr {$xd+0.1}] $tk(vcas)
# The stripes of a 0.6 um finger fall short of the Metal2 area rule, so each grows outwards
rect metal2 [expr {$xd-0.4}] [expr {$y_r1-0.16}] [expr {$xd+0.1}] [expr {$y_r1+0.16}]
rect metal2 [expr {$xs-0.1}] [expr {$y_r1-0.16}] [expr {$xs+0.4}] [expr {$y_r1+0.16}]
set gb [gatebar $y_r1 $rcas_w 1]
rect metal2 [expr {$x_rcas-0.2}] [lindex $gb 0] [expr {$x_rcas+1.35}] [lindex $gb 1]
gstub vcas [expr {$x_rcas+1.1}] [lindex $gb 0]

# Wide diode, drain from the replica's source and gate from its lower bar
set x_wcas 192.5
r1dev wcas $wcas_w 0.13 $wcas_nf $x_wcas
lassign [straps $x_wcas $y_r1 $wcas_w 0.13 $wcas_nf -1] wdr wsr wxa wxb
rect metal3 [expr {$xs-0.1}] [lindex $wdr 0] $wxa [expr {[lindex $wdr 0]+0.4}]
set gb [gatebar $y_r1 $wcas_w -1]
set xg [expr {$x_wcas - [ring_half_x 0.13 $wcas_nf] - 0.55}]
rect metal2 [expr {$xg-0.2}] [lindex $gb 0] $x_wcas [lindex $gb 1]
via via2 [expr {$xg-0.1}] [lindex $gb 0] [expr {$xg+0.1}] [lindex $gb 1]
rect metal3 [expr {$xg-0.2}] [lindex $gb 0] [expr {$xg+0.2}] [expr {[lindex $wdr 0]+0.4}]

# Band switch, drain bridged to the diode's sources and gate on sel_lb
set x_scas 196.0
r1dev scas $scas_w 0.13 1 $x_scas
lassign [straps $x_scas $y_r1 $scas_w 0.13 1 1] dr sr xa
r1src $x_scas $sr
rect metal3 $wxb [lindex $wsr 0] $xa [lindex $dr 1]
set gb [gatebar $y_r1 $scas_w 1]
rect metal2 [expr {$x_scas-0.2}] [lindex $gb 0] [expr {$x_scas+1.35}] [lindex $gb 1]
gstub sel_lb [expr {$x_scas+1.1}] [lindex $gb 0]

# PMOS ARRAY
# The master diode and the three copy legs are one-finger units in two rows (p1 below, p2 above),
# rings abutted. Each unit in p1 pairs with the unit of the same device at the mirrored column of
# p2, so every device has its centroid at the array's centre. A dummy column closes each end.
# Every unit and the band rail switches change layer through pairs of cuts, as a band's copy leg
# carries more than one Via3 cut's 0.4 mA.
# p1 drains go down to channel A and p2 drains up to channel B, and the sources reach their
# rail switches over Metal5 buses between the rows.
set pu_pitch [expr {2*[ring_half_x $pc_l 1] - 0.16}]
set pu_pitch_y [expr {2*[ring_half_y $pc_w] - 0.16}]
set y_p1 $y_r2
set y_p2 [expr {$y_r2 + $pu_pitch_y}]
set pu_cols 25
set pu_x0 159.0      ;# dummy column on the left; the array ends short of the vdd riser
set p1_order {lb hb lb hb lb hb b lb hb lb hb lb pd hb lb hb lb hb b lb hb lb hb lb hb}
array set pu_drain {pd pgate b bref lb vb_lb hb vb_hb}
array set pu_source {pd pm b pb lb pl hb ph}
array set bus_y {pm 151.1 pb 151.85 pl 152.6 ph 153.35}
set bus_x2 256.0
set x_nw1 [expr {$pu_x0 - [ring_half_x $pc_l 1] - 0.5}]
rect nwell $x_nw1 [expr {$y_p1-3.05}] 293.0 [expr {$y_r3+3.8}]

# Channel B above p2 and channel C above r3
array set tb {pgate 157.75 bref 158.65 vb_lb 159.55 vb_hb 160.45}
set yb_vdd 161.35
set yc_vdd 169.6
set yc_vss 170.75
set tb_x1 147.4
set tb_x2 [expr {$pu_x0 + ($pu_cols+1)*$pu_pitch}]
foreach net [array names tb] {
    rect metal3 $tb_x1 [expr {$tb($net)-0.225}] $tb_x2 [expr {$tb($net)+0.225}]
}
rect metal3 $bias_x1 [expr {$yb_vdd-0.25}] 292.5 [expr {$yb_vdd+0.25}]
rect metal3 $bias_x1 [expr {$yc_vdd-0.3}] 292.5 [expr {$yc_vdd+0.3}]
rect metal3 $bias_x1 [expr {$yc_vss-0.25}] [expr {$core_w-0.5}] [expr {$yc_vss+0.25}]
via via2 [expr {$core_w-1.5}] [expr {$yc_vss-0.15}] [expr {$core_w-0.9}] [expr {$yc_vss+0.15}]

# Channel B tracks down to their channel A twins at the array's left end
foreach net {bref pgate vb_lb vb_hb} x {148.0 149.2 150.4 153.4} {
    rect metal4 [expr {$x-0.3}] [expr {$tk($net)-0.2}] [expr {$x+0.3}] [expr {$tb($net)+0.2}]
    foreach y [list $tk($net) $tb($net)] {
        via via3 [expr {$x-0.35}] [expr {$y-0.1}] [expr {$x+0.35}] [expr {$y+0.1}]
    }
}

# Source buses
foreach net [array names bus_y] {
    rect metal5 [expr {$pu_x0 + 0.3}] [expr {$bus_y($net)-0.25}] $bus_x2 [expr {$bus_y($net)+0.25}]
}

# Metal4 riser from a strap at y to a bus, with a pair of cuts in Via3 and in Via4
proc to_bus {net x y} {
    global bus_y
    set yb $bus_y($net)
    rect metal4 [expr {$x-0.3}] [expr {min($y,$yb)-0.25}] [expr {$x+0.3}] [expr {max($y,$yb)+0.25}]
    via via3 [expr {$x-0.35}] [expr {$y-0.1}] [expr {$x+0.35}] [expr {$y+0.1}]
    via via4 [expr {$x-0.35}] [expr {$yb-0.1}] [expr {$x+0.35}] [expr {$yb+0.1}]
}

# PMOS ring spoke to the channel B vdd track
proc pspoke {x y_dev w side} {
    global yb_vdd
    set yr [expr {$y_dev + $side*([ring_half_y $w] - 0.08)}]
    rect metal1 [expr {$x-0.3}] [expr {min($yr,$yb_vdd)}] [expr {$x+0.3}] [expr {max($yr,$yb_vdd)}]
    stack metal1 metal3 [expr {$x-0.3}] [expr {$yb_vdd-0.15}] [expr {$x+0.3}] [expr {$yb_vdd+0.15}]
}

for {set c 0} {$c <= $pu_cols + 1} {incr c} {
    set x [expr {$pu_x0 + $c*$pu_pitch}]
    foreach row {p1 p2} y [list $y_p1 $y_p2] side {-1 1} {
        if {$c == 0 || $c == $pu_cols + 1} {
            set dev dummy
        } elseif {$row eq "p1"} {
            set dev [lindex $p1_order [expr {$c-1}]]
        } else {
            set dev [lindex $p1_order [expr {$pu_cols-$c}]]
        }
        pmos ${dev}_${row}_$c $pc_w $pc_l 1 $x $y
        lassign [straps $x $y $pc_w $pc_l 1 $side] dr sr
        if {$dev eq "dummy"} { continue }
        if {$row eq "p1"} {
            jump $pu_drain($dev) [expr {$x-0.6}] [mid $dr] 0.35
            to_bus $pu_source($dev) [expr {$x+0.6}] [mid $sr]
        } else {
            set yt $tb($pu_drain($dev))
            rect metal4 [expr {$x+0.3}] [expr {[mid $dr]-0.2}] [expr {$x+0.9}] [expr {$yt+0.2}]
            foreach yv [list [mid $dr] $yt] {
                via via3 [expr {$x+0.25}] [expr {$yv-0.1}] [expr {$x+0.95}] [expr {$yv+0.1}]
            }
            to_bus $pu_source($dev) [expr {$x-0.6}] [mid $sr]
        }
    }
}

# Cascode gate source, one unit beyond the right dummy column and out of the pairing, since no
# ratio rests on it. Drain down to vcas, source across to the vdd riser.
set x_pcas [expr {$pu_x0 + ($pu_cols+2)*$pu_pitch}]
pmos pc_cas $pc_w $pc_l 1 $x_pcas $y_p1
lassign [straps $x_pcas $y_p1 $pc_w $pc_l 1 -1] dr sr xa xb
jump vcas [expr {$x_pcas-0.6}] [mid $dr]
gstub pgate $x_pcas [lindex [gatebar $y_p1 $pc_w -1] 0]
rect metal3 $xb [lindex $sr 0] [expr {$x_vdd-0.6}] [lindex $sr 1]
via via3 [expr {$x_vdd-1.2}] [expr {[lindex $sr 0]+0.1}] [expr {$x_vdd-0.8}] [expr {[lindex $sr 1]-0.1}]
track vcas [expr {$x_feed-0.25}] [expr {$x_pcas-0.3}]

# Dummy columns: drains, sources and gates on vdd
foreach c [list 0 [expr {$pu_cols+1}]] {
    set x [expr {$pu_x0 + $c*$pu_pitch}]
    set ya [lindex [lindex [straps $x $y_p1 $pc_w $pc_l 1 -1] 0] 0]
    set yz [lindex [lindex [straps $x $y_p2 $pc_w $pc_l 1 1] 0] 1]
    rect metal3 [expr {$x-0.89}] $ya [expr {$x+0.89}] $yz
    rect metal4 [expr {$x-0.3}] [expr {$yz-0.5}] [expr {$x+0.3}] [expr {$yb_vdd+0.25}]
    foreach yv [list [expr {$yz-0.3}] $yb_vdd] {
        via via3 [expr {$x-0.15}] [expr {$yv-0.1}] [expr {$x+0.15}] [expr {$yv+0.1}]
    }
    rect metal2 [expr {$x-0.25}] [lindex [gatebar $y_p1 $pc_w -1] 0] [expr {$x+0.25}] [expr {$yb_vdd+0.25}]
    via via2 [expr {$x-0.1}] [expr {$yb_vdd-0.1}] [expr {$x+0.1}] [expr {$yb_vdd+0.1}]
}

# Gate bars of the live units, p1's to channel A and p2's to channel B
set gx1 [expr {$pu_x0 + $pu_pitch - ($pc_l+0.38)/2.0}]
set gx2 [expr {$pu_x0 + $pu_cols*$pu_pitch + ($pc_l+0.38)/2.0}]
set g1 [gatebar $y_p1 $pc_w -1]
set g2 [gatebar $y_p2 $pc_w 1]
rect metal2 $gx1 [expr {[lindex $g1 0]-0.1}] $gx2 [lindex $g1 1]
rect metal2 $gx1 [lindex $g2 0] $gx2 [expr {[lindex $g2 1]+0.1}]
set xg [expr {$pu_x0 + 13*$pu_pitch}]
gstub pgate $xg [lindex $g1 0]
rect metal2 [expr {$xg-0.25}] [lindex $g2 1] [expr {$xg+0.25}] [expr {$tb(pgate)+0.2}]
via via2 [expr {$xg-0.1}] [expr {$tb(pgate)-0.1}] [expr {$xg+0.1}] [expr {$tb(pgate)+0.1}]

# Ring spokes from p2 to the vdd track
foreach c {0 6 13 20 26} {
    pspoke [expr {$pu_x0 + $c*$pu_pitch + $pu_pitch/2.0}] $y_p2 $pc_w 1
}

# Metal4 jumper between two straps
proc link {x y1 y2 {half 0.15}} {
    rect metal4 [expr {$x-0.3}] [expr {min($y1,$y2)-0.2}] [expr {$x+0.3}] [expr {max($y1,$y2)+0.2}]
    foreach y [list $y1 $y2] { via via3 [expr {$x-$half}] [expr {$y-0.1}] [expr {$x+$half}] [expr {$y+0.1}] }
}

# r3: rail switches and the pgate pull-up, right of the vdd riser, drains down to the buses
proc r3switch {name w nf x gnet} {
    global y_r3 yc_vdd yc_vss
    pmos $name $w 0.13 $nf $x $y_r3
    lassign [straps $x $y_r3 $w 0.13 $nf -1] dr sr
    link $x [mid $sr] $yc_vdd 0.35
    pspoke [expr {$x - [ring_half_x 0.13 $nf] + 0.3}] $y_r3 $w -1
    return [list $dr [gatebar $y_r3 $w 1] [gatebar $y_r3 $w -1]]
}

# Gate from the lower bar down past channel B, then on Metal4 to a channel A track
proc r3gate {x gbt xg net {dx 0}} {
    global tk
    rect metal2 [expr {$x+$dx-0.3}] 155.6 [expr {$x+$dx+0.3}] [lindex $gbt 1]
    rect metal2 [expr {min($x,$xg)-0.3}] 155.6 [expr {max($x,$xg)+0.3}] 156.0
    stack metal2 metal4 [expr {$xg-0.25}] 155.55 [expr {$xg+0.25}] 156.05
    rect metal4 [expr {$xg-0.35}] [expr {$tk($net)-0.2}] [expr {$xg+0.35}] 156.1
    via via3 [expr {$xg-0.15}] [expr {$tk($net)-0.1}] [expr {$xg+0.15}] [expr {$tk($net)+0.1}]
}

foreach {name w nf x bus} [list pswm $pswm_w $pswm_nf 235.5 pm pswb $pswb_w $pswb_nf 238.5 pb] {
    lassign [r3switch $name $w $nf $x vss] dr gt gbt
    to_bus $bus $x [mid $dr]
    rect metal2 [expr {$x-0.3}] [lindex $gt 0] [expr {$x+0.3}] [expr {$yc_vss+0.25}]
    via via2 [expr {$x-0.1}] [expr {$yc_vss-0.1}] [expr {$x+0.1}] [expr {$yc_vss+0.1}]
}
foreach {name x bus sel xg} {pswlb 243.5 pl band 246.9 pswhb 250.0 ph band_b 253.1} {
    lassign [r3switch $name $psw_w $psw_nf $x $sel] dr gt gbt
    to_bus $bus $x [mid $dr]
    r3gate $x $gbt $xg $sel
}
set x_lift 256.5
lassign [r3switch lift $lift_w 1 $x_lift lna] dr gt gbt
jump pgate $x_lift [mid $dr]
# Its gate runs down beside its ring spoke, off the centre
r3gate $x_lift $gbt 258.6 lna 0.4

# MODE LOGIC
# One column per device pair, NMOS in r1 and PMOS in r3, gates and outputs on the tracks.
# A NOR's series PMOS pair takes two columns: the upper device (top) feeds the node between
# them to the lower one (bottom), whose drain is the output.
set x 260.5
foreach {name in out kind} {
    yi byp byp_b inv  lna1 en_b lna top  lna2 byp lna bottom  lnai lna lna_b inv
    slb1 lna_b sel_lb top  slb2 band sel_lb bottom  clb sel_lb clamp_lb inv
    shb1 lna_b sel_hb top  shb2 band_b sel_hb bottom  chb sel_hb clamp_hb inv
    byp1 en_b byp_on top  byp2 byp_b byp_on bottom  bi band band_b inv  ei en en_b inv
} {
    r1dev ${name}_n $inv_nw 0.13 1 $x
    stubs $x $y_r1 $inv_nw 0.13
    set xd [stripe_x $x 0.13 1 0]
    set xs [stripe_x $x 0.13 1 1]
    set ytop [expr {$y_r1 + [ring_half_y $inv_nw] + 0.6}]
    rect metal3 [expr {$xd-0.1}] [expr {$ytop-0.5}] [expr {$xd+0.6}] $ytop
    jump $out [expr {$xd+0.3}] [expr {$ytop-0.25}]
    rect metal3 [expr {$xs-0.1}] $y_vs [expr {$xs+0.1}] $y_r1
    set gb [gatebar $y_r1 $inv_nw 1]
    rect metal2 [expr {$x-1.05}] [lindex $gb 0] [expr {$x+0.4}] [expr {[lindex $gb 1]+0.1}]
    gstub $in [expr {$x-0.8}] [lindex $gb 0]

    pmos ${name}_p $inv_pw 0.13 1 $x $y_r3
    lassign [straps $x $y_r3 $inv_pw 0.13 1 -1] dr sr
    rect metal3 $x [lindex $dr 0] [expr {$x+1.2}] [lindex $dr 1]
    if {$kind ne "bottom"} { link $x [mid $sr] $yc_vdd }
    if {$kind eq "top"} {
        rect metal3 [expr {$x+0.95}] [lindex $dr 0] [expr {$x+1.2}] [lindex $sr 1]
        rect metal3 [expr {$x+0.95}] [lindex $sr 0] [expr {$x+2.1}] [lindex $sr 1]
    } else {
        jump $out [expr {$x+1.0}] [mid $dr]
    }
    set gb [gatebar $y_r3 $inv_pw -1]
    rect metal2 [expr {$x-1.05}] [expr {[lindex $gb 0]-0.1}] [expr {$x+0.4}] [lindex $gb 1]
    gstub $in [expr {$x-0.8}] [lindex $gb 1]
    set x [expr {$x + 2.1}]
}

# vdd: main riser and tracks, and the cascode gate feed from vcas
rect metal4 [expr {$x_vdd-1.5}] 100.0 [expr {$x_vdd+1.5}] [expr {$core_h-0.5}]
foreach y [list $tk(vdd) $yb_vdd $yc_vdd] {
    via via3 [expr {$x_vdd-1.3}] [expr {$y-0.1}] [expr {$x_vdd+1.3}] [expr {$y+0.1}]
}
rect metal2 [expr {$x_rcg-0.3}] [expr {$yrcg-0.185}] [expr {$x_feed+0.25}] [expr {$yrcg+0.185}]
rect metal2 [expr {$x_feed-0.25}] [expr {$yrcg-0.185}] [expr {$x_feed+0.25}] [expr {$tk(vcas)+0.25}]
via via2 [expr {$x_feed-0.1}] [expr {$tk(vcas)-0.1}] [expr {$x_feed+0.1}] [expr {$tk(vcas)+0.1}]

# lna and byp_on down to the buffer's feeds and the output switches
foreach {net x y} [list lna $x_lna $ybot byp_on $x_bon 25.5] {
    rect metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$tk($net)+0.2}]
    via via3 [expr {$x-0.15}] [expr {$tk($net)-0.1}] [expr {$x+0.15}] [expr {$tk($net)+0.1}]
}
rect metal4 [expr {$x_lna-0.3}] 22.94 [expr {$x_lna+0.3}] $ybot

# Ports on the top edge
label_port vdd metal4 [expr {$x_vdd-1.5}] [expr {$core_h-3.0}] [expr {$x_vdd+1.5}] $core_h
foreach {net x} {iref 232.0 en 294.0 band 295.5 byp 297.0} {
    rect metal4 [expr {$x-0.3}] $tk($net) [expr {$x+0.3}] $core_h
    via via3 [expr {$x-0.15}] [expr {$tk($net)-0.1}] [expr {$x+0.15}] [expr {$tk($net)+0.1}]
    label_port $net metal4 [expr {$x-0.5}] [expr {$core_h-3.0}] [expr {$x+0.5}] $core_h
}

# Copy-leg capacitors beside the path diodes, on the vb lines
foreach tag {lb hb} s {-1 1} {
    set cdp [expr {$cd_side + 1.2}]
    set dcd 45.0
    mim cd$tag $cd_side $cd_side [expr {88.0 + $cdp/2.0}] [gy [expr {$dcd + $cdp/2.0}]]
    set xl $xvl(vb_$tag)
    grect metal2 [expr {$xl-0.25}] 2.0 [expr {$xl+0.25}] [expr {$dcd + 3.0}]
    grect metal2 [expr {$xl-0.25}] [expr {$dcd + 2.2}] 86.5 [expr {$dcd + 3.0}]
    gstack metal2 metal6 85.3 [expr {$dcd + 1.8}] 86.7 [expr {$dcd + 3.4}]
    grect metal6 84.8 [expr {$dcd + 1.0}] [expr {88.0 + $cdp/2.0}] [expr {$dcd + 4.0}]
    grect metal5 [expr {88.0 + $cdp/2.0 - 3.0}] [expr {$dcd + $cdp - 0.5}] [expr {88.0 + $cdp/2.0 + 3.0}] [expr {[edge_d] - 0.5}]
    gstack metal2 metal5 [expr {88.0 + $cdp/2.0 - 2.0}] [expr {[edge_d] - 1.6}] [expr {88.0 + $cdp/2.0 + 2.0}] [expr {[edge_d] - 0.8}]
}

# LOAD TUNING
# The low-band switch and its MIM sit in the free corner left of the copy-leg capacitor.
# The MIM's top plate reaches the load line on TopMetal2 along the bottom edge, over the drain line.
set x_t 30.0
set y_t 14.0
nmos tune 4.0 0.13 8 $x_t $y_t $lean
lassign [straps $x_t $y_t 4.0 0.13 8 1] tdr tsr txa txb
own_stripes $x_t $y_t 4.0 8 $tdr $tsr
ring_spokes $x_t $y_t 4.0 8

# Sources down to the edge ring
rect metal3 $txa 0.6 $txb [lindex $tsr 1]
via via2 [expr {$txa+0.1}] 0.8 [expr {$txb-0.1}] 1.4

# Drains across to the series rppd under the low-band gate line, and on to the MIM's bottom plate
via via3 [expr {$txa+0.1}] [expr {[lindex $tdr 0]+0.1}] [expr {$txb-0.1}] [expr {[lindex $tdr 1]-0.1}]
rect metal4 $txa [lindex $tdr 0] 51.0 [lindex $tdr 1]
set rt_w 7.0
set rt_l 0.6
set x_rt 50.0
set y_rt 20.0
rppd rtune $rt_w $rt_l $x_rt $y_rt
set rth [expr {$rt_l/2.0 + 0.24}]
set hx [expr {$rt_w/2.0 - 0.3}]
stack metal2 metal4 [expr {$x_rt-$hx}] [expr {$y_rt-$rth-0.1}] [expr {$x_rt+$hx}] [expr {$y_rt-$rth+0.1}]
rect metal4 [expr {$x_rt-1.0}] [lindex $tdr 0] [expr {$x_rt+1.0}] [expr {$y_rt-$rth+0.1}]
stack metal2 metal5 [expr {$x_rt-$hx}] [expr {$y_rt+$rth-0.1}] [expr {$x_rt+$hx}] [expr {$y_rt+$rth+0.1}]
set ct_w 22
set ct_l 31
mim tunec $ct_w $ct_l 75.5 21.6
rect metal5 [expr {$x_rt-$hx-0.1}] [expr {$y_rt+$rth-0.2}] 65.0 [expr {$y_rt+$rth+1.2}]

# Top plate to the load line
rect metal6 84.0 8.7 92.0 11.9
stack metal6 metal7 89.0 9.2 91.4 11.4
rect metal7 88.4 8.7 184.0 11.9
stack metal6 metal7 180.0 9.2 183.8 11.4

# Gate feed from sel_lb, and the rhigh that holds the open channel at 0 V
rhigh rtg 0.5 8 35.5 22.0
rect metal2 31.8 16.12 35.8 16.42
rect metal2 35.2 16.12 35.8 17.76
to_chan sel_lb 35.5 26.24
rhigh rhold 0.5 8 24.5 9.5
rect metal2 24.2 1.5 24.8 5.26
rect metal2 24.2 13.74 24.8 14.7
rect metal2 24.2 14.3 28.06 14.7

# COIL AND SIGNAL PORTS
set yt [expr {$core_h - 3.0}]
label_port rfin metal4 0 [expr {$yc+0.5}] 3.0 [expr {$yc+6.5}]
foreach tag {lb hb} y1 [list 0 $yt] y2 [list 3.0 $core_h] {
    set xa [expr {[stripe_x 12.0 0.13 20 0] - 0.1}]
    set xb [expr {[stripe_x 12.0 0.13 20 20] + 0.1}]
    label_port sw_$tag metal4 $xa $y1 $xb $y2
    label_port gate_$tag metal6 40.0 $y1 60.0 $y2
    label_port src_$tag metal4 [expr {$xr + 0.41}] $y1 [expr {$xr + 15.0}] $y2
}
label_port drain metal6 [expr {$x_drain-2.5}] 0 [expr {$x_drain+2.5}] 3.0
label_port load metal6 [expr {$x_load-1.6}] 0 [expr {$x_load+3.4}] 3.0
label_port vss metal2 186.0 0.5 210.0 1.7  ;# beside the buffer, whose current is the only large one to vss

# OUTPUT
# A contact area too small for one cut is written without it, and Magic only leaves feedback
select top cell
gds write $gds_out
set problems [feedback count]
if {$problems > 0} {
    for {set i 1} {$i <= $problems} {incr i} {
        feedback find $i
        puts stderr "lna_core: no contact cut in [box values]"
    }
    file delete $gds_out
}
quit -noprompt
