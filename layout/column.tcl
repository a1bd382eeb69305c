# nyq_col in Magic from the kit's device generators (make layout); sizes in um

set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
drc off
units microns
snap internal

# helpers

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# port label on its own metal
proc label_at {name layer x y {hw 0.13} {hh 0.13}} {
    if {$layer eq "m3"} {set hw 0.19; set hh 0.35}
    if {$layer eq "m4"} {set hw 0.15; set hh 0.4}
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    box values $x $y $x $y
    label $name c $layer
    port make
}

# kit device, channel centre at (x, y)
proc dev {kind x y args} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    set parent [lindex $::drawing end]
    load $parent
    getcell $name child 0 0 parent $x $y
}

proc mcon {x y {dir v}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

proc via1 {x y {dir h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.4}] [expr {$x + 0.165}] [expr {$y + 0.4}]
}

# poly contact up to metal1
proc pcon {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y h
}

# contact up to metal3
proc stack3 {x y {dir h}} {
    mcon $x $y
    via1 $x $y $dir
    via2 $x $y
}

proc begin {cell} {
    cellname create $cell
    lappend ::drawing $cell
    load $cell
}

proc finish {} {
    set cell [lindex $::drawing end]
    load $cell
    writeall force
    set ::drawing [lrange $::drawing 0 end-1]
}

# 8T-SER cell (architecture, section 3)
# gate columns: gb q (MN2 MP3), ga qb (MN1 MP4), gd q2 (MN3 MP2), gc q2b (MN4 MP1)
set cell(w) 5.2
set cell(h) 6.0
proc cell8t {} {
    global cell
    begin nyq_cell8t
    set hw [expr {$cell(w) / 2}]
    set h $cell(h)
    set gb -2.0
    set ga -0.7
    set gd 0.7
    set gc 2.0
    set nop {guard 0 topc 0 botc 0}
    # nfet row, pfet row
    dev nfet_01v8 $gb 1.35 w 1.2 l 0.15 {*}$nop
    dev nfet_01v8 $ga 1.74 w 0.42 l 0.15 {*}$nop
    dev nfet_01v8 $gd 1.74 w 0.42 l 0.15 {*}$nop
    dev nfet_01v8 $gc 1.35 w 1.2 l 0.15 {*}$nop
    dev pfet_01v8 $gb 4.61 w 1.68 l 0.3 {*}$nop
    dev pfet_01v8 $ga 3.98 w 0.42 l 0.5 {*}$nop
    dev pfet_01v8 $gd 3.98 w 0.42 l 0.5 {*}$nop
    dev pfet_01v8 $gc 4.61 w 1.68 l 0.3 {*}$nop
    # gate columns
    foreach {g lp} [list $gb 0.3 $ga 0.5 $gd 0.5 $gc 0.3] {
        rect poly [expr {$g - 0.075}] 2.0 [expr {$g + 0.075}] 3.7
        rect poly [expr {$g - $lp / 2}] 3.64 [expr {$g + $lp / 2}] 3.77
    }
    # q2 contact to MP2 gate
    rect poly [expr {$gd - 0.165}] 3.43 [expr {$gd + 0.165}] 3.77
    # storage node tracks
    set t(q2) 3.43
    set t(qb) 3.03
    set t(q) 2.63
    set t(q2b) 2.23
    # node, drain stubs, gate column
    foreach {node stubs gate} [list \
        q2  [list [expr {$ga - 0.395}] 3.98 [expr {$gc - 0.22}] 1.805] $gd \
        qb  [list [expr {$gb + 0.22}] 1.805 [expr {$gd + 0.395}] 3.98] $ga \
        q   [list [expr {$ga - 0.22}] 1.74 [expr {$gc + 0.295}] 3.915] $gb \
        q2b [list [expr {$gb - 0.295}] 3.915 [expr {$gd + 0.22}] 1.74] $gc] {
        set y $t($node)
        set xs [list $gate]
        foreach {x yp} $stubs {
            lappend xs $x
            mcon $x $yp
            via1 $x $yp
            via1 $x $y
            rect m2 [expr {$x - 0.13}] [expr {min($y, $yp)}] [expr {$x + 0.13}] [expr {max($y, $yp)}]
        }
        pcon $gate $y
        set xs [lsort -real $xs]
        rect m1 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.13}]
    }
    # row line
    rect m1 -$hw 0.40 $hw 0.66
    foreach x [list [expr {$ga + 0.22}] [expr {$gd - 0.22}]] {
        rect li [expr {$x - 0.085}] 0.40 [expr {$x + 0.085}] 1.6
        mcon $x 0.53
    }
    # bitlines
    foreach x [list [expr {$gb - 0.22}] [expr {$gc + 0.22}]] {
        stack3 $x 1.0
        rect m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] $h
    }
    # pfet sources
    foreach {x y} [list [expr {$gb + 0.295}] 5.35 [expr {$ga + 0.395}] 4.05 \
                         [expr {$gd - 0.395}] 4.05 [expr {$gc - 0.295}] 5.35] {
        rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] $h
    }
    # rails and taps
    rect psd -$hw -0.165 $hw 0.165
    rect psc -2.4 -0.085 2.4 0.085
    rect li -2.48 -0.085 2.48 0.085
    rect mcon -2.3 -0.085 2.3 0.085
    rect m1 -$hw -0.17 $hw 0.17
    rect nwell -2.8 3.59 2.8 [expr {$h + 0.35}]
    rect nsd -$hw [expr {$h - 0.165}] $hw [expr {$h + 0.165}]
    rect nsc -2.4 [expr {$h - 0.085}] 2.4 [expr {$h + 0.085}]
    rect li -2.48 [expr {$h - 0.085}] 2.48 [expr {$h + 0.085}]
    rect mcon -2.3 [expr {$h - 0.085}] 2.3 [expr {$h + 0.085}]
    rect m1 -$hw [expr {$h - 0.17}] $hw [expr {$h + 0.17}]
    # rail straps
    rect m2 -0.53 0 -0.27 $h
    via1 -0.4 0
    rect m2 0.27 0 0.53 $h
    via1 0.4 $h
    label_at bl m3 [expr {$gb - 0.22}] 3.0
    label_at blb m3 [expr {$gc + 0.22}] 3.0
    label_at wl m1 0 0.53
    label_at vdd m1 2.45 $h
    label_at vss m1 2.45 0
    finish
}

# 16-cell array, odd rows mirrored
proc array16 {} {
    global cell
    begin nyq_array
    set h $cell(h)
    for {set r 0} {$r < 16} {incr r} {
        if {$r % 2 == 0} {
            getcell nyq_cell8t child 0 0 parent 0 [expr {$r * $h}]
            set ywl [expr {$r * $h + 0.53}]
        } else {
            getcell nyq_cell8t v child 0 0 parent 0 [expr {($r + 1) * $h}]
            set ywl [expr {($r + 1) * $h - 0.53}]
        }
        rect m1 -0.2 [expr {$ywl - 0.13}] 0.2 [expr {$ywl + 0.13}]
        label_at wl$r m1 0 $ywl
    }
    foreach {name x} {bl -2.22 blb 2.22} {
        rect m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] [expr {16 * $h}]
        label_at $name m3 $x [expr {8 * $h}]
    }
    rect m1 2.3 -0.17 2.6 0.17
    label_at vss m1 2.45 0
    rect m1 2.3 [expr {$h - 0.17}] 2.6 [expr {$h + 0.17}]
    label_at vdda m1 2.45 $h
    finish
}

# periphery strip: vss rail, nfets, k tracks, pfets, vdd rail
proc strip {name wn k wp body} {
    global S
    begin $name
    set S(yn) [expr {0.45 + $wn}]
    for {set i 0} {$i < $k} {incr i} {set S(t,$i) [expr {$S(yn) + 0.28 + 0.4 * $i}]}
    set S(k) $k
    set S(yp) [expr {$S(t,[expr {$k - 1}]) + 0.34}]
    set S(h) [expr {$S(yp) + $wp + 0.435}]
    set h $S(h)
    rect psd -2.6 -0.165 2.6 0.165
    rect psc -2.4 -0.085 2.4 0.085
    rect li -2.48 -0.085 2.48 0.085
    rect mcon -2.3 -0.085 2.3 0.085
    rect m1 -2.6 -0.17 2.6 0.17
    rect nwell -2.8 [expr {$S(yp) - 0.18}] 2.8 [expr {$h + 0.35}]
    rect nsd -2.6 [expr {$h - 0.165}] 2.6 [expr {$h + 0.165}]
    rect nsc -2.4 [expr {$h - 0.085}] 2.4 [expr {$h + 0.085}]
    rect li -2.48 [expr {$h - 0.085}] 2.48 [expr {$h + 0.085}]
    rect mcon -2.3 [expr {$h - 0.085}] 2.3 [expr {$h + 0.085}]
    rect m1 -2.6 [expr {$h - 0.17}] 2.6 [expr {$h + 0.17}]
    # strap landings
    foreach {x y} [list 0.32 0 -0.32 $h] {
        via1 $x $y
        via2 $x $y
        via3 $x $y
    }
    uplevel 1 $body
    finish
    return $h
}

# strip devices
proc nfet {x w l} {
    global S
    dev nfet_01v8 $x [expr {$S(yn) - $w / 2.0}] w $w l $l guard 0 topc 0 botc 0
}
proc pfet {x w l} {
    global S
    dev pfet_01v8 $x [expr {$S(yp) + $w / 2.0}] w $w l $l guard 0 topc 0 botc 0
}
# pad heights
proc npad {w} {
    global S
    expr {$w < 0.6 ? $S(yn) - $w / 2.0 : $S(yn) - 0.145}
}
proc ppad {w} {
    global S
    expr {$w < 0.6 ? $S(yp) + $w / 2.0 : $S(yp) + 0.145}
}
# contact to track
proc stub {x y i {dir h}} {
    global S
    set yt $S(t,$i)
    mcon $x $y
    via1 $x $y $dir
    via1 $x $yt
    rect m2 [expr {$x - 0.13}] [expr {min($y, $yt)}] [expr {$x + 0.13}] [expr {max($y, $yt)}]
}
# nfet drain to pfet drain
proc nprail {x wn wp {dir h}} {
    set yn [npad $wn]
    set yp [ppad $wp]
    mcon $x $yn
    via1 $x $yn $dir
    mcon $x $yp
    via1 $x $yp $dir
    rect m2 [expr {$x - 0.13}] $yn [expr {$x + 0.13}] $yp
}
# gate to track
proc gate {x i which {lp 0.15}} {
    global S
    set yt $S(t,$i)
    set y1 [expr {[string match *n* $which] ? $S(yn) + 0.05 : $yt}]
    set y2 [expr {[string match *p* $which] ? $S(yp) - 0.05 : $yt}]
    rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
    if {[string match *p* $which] && $lp > 0.15} {
        rect poly [expr {$x - $lp / 2}] [expr {$S(yp) - 0.13}] [expr {$x + $lp / 2}] $S(yp)
    }
    if {$i == $S(k) - 1} {
        rect poly [expr {$x - 0.165}] $yt [expr {$x + 0.165}] [expr {$S(yp) - 0.13}]
    }
    pcon $x $yt
}
# track segment
proc track {i x1 x2} {
    global S
    rect m1 [expr {$x1 - 0.18}] [expr {$S(t,$i) - 0.13}] [expr {$x2 + 0.18}] [expr {$S(t,$i) + 0.13}]
}
# sources to rails
proc tovss {x w} {
    global S
    rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$S(yn) - $w + 0.1}]
}
proc tovdd {x w} {
    global S
    rect li [expr {$x - 0.085}] [expr {$S(yp) + $w - 0.1}] [expr {$x + 0.085}] $S(h)
}
# inverter, sources on side s
proc inverter {x wn wp i {s -1}} {
    nfet $x $wn 0.15
    pfet $x $wp 0.15
    gate $x $i np
    tovss [expr {$x + 0.22 * $s}] $wn
    tovdd [expr {$x + 0.22 * $s}] $wp
    nprail [expr {$x - 0.22 * $s}] $wn $wp
}

# MIM, bottom plate to bitline xb
# Beside a MIM the bitlines run on metal2: unrelated metal3 keeps 1.34 um from it (capm.11).
proc mim {x y w o xb} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    load [lindex $::drawing end]
    getcell $name $o child 0 0 parent $x $y
    set ye [expr {$o == 270 ? $y + $w / 2 + 0.395 : $y - $w / 2 - 0.395}]
    set xv [expr {$xb < $x ? $x - $w / 2 + 0.1 : $x + $w / 2 - 0.1}]
    via2 $xv $ye
    rect m2 [expr {min($xb, $xv) - 0.14}] [expr {$ye - 0.19}] [expr {max($xb, $xv) + 0.14}] [expr {$ye + 0.19}]
}

# bitline on metal2
proc bitline2 {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

# nyq_pre, strips from the write driver up, then the kick MIMs
# Vertical second-metal lanes: pre -2.22 and 2.22, kick -0.75, eq 0.75 (from the equaliser's gate down to the
# write driver), be 1.78 (static beside blb) and up to the sink's switch at -1.78, e4 -0.78 from the chain to the
# clamp gate; kb on fourth metal at -2.09 and 2.09.
proc pre {} {
    global S P
    # kick NAND
    set h0 [strip nyq_pre_kick 2.0 2 0.5 {
        # T0 kick, T1 be
        track 0 -2.6 2.6
        track 1 -2.6 2.6
        set xo [nand4 {0 -1.0} {1 0} 2.0 0.5]
        # kb to the capacitors
        via2 $xo $S(t,0)
        via3 $xo $S(t,0)
        rect m4 -2.24 [expr {$S(t,0) - 0.4}] [expr {$xo + 0.165}] [expr {$S(t,0) + 0.4}]
        rect m4 -2.24 [expr {$S(t,0) - 0.4}] -1.94 $S(h)
        rect m4 1.94 [expr {$S(t,0) - 0.4}] 2.24 $S(h)
        via1 -0.75 $S(t,0)
        via1 1.78 $S(t,1)
        vline 1.78 $S(t,1) $S(h)
        foreach x {-2.22 -0.75 0.75 2.22} {vline $x 0 $S(h)}
    }]
    set t0kick $S(t,0)
    set t0be $S(t,1)
    # precharge, dummies, equaliser
    set h1 [strip nyq_pre_core 1.5 3 0.42 {
        # T0 pre, T1 e4, T2 eq
        set ym [expr {$S(yn) - 0.5}]
        track 0 -2.6 2.6
        foreach {x xd xs} {-2.0 -2.22 -1.78 2.0 2.22 1.78} {
            nfet $x 1.0 0.15
            gate $x 0 n
            tovss $xs 1.0
            stack3 $xd $ym
            via1 $xd $S(t,0)
            vline $xd $S(t,0) $S(h)
        }
        foreach x {-1.0 1.0} {
            nfet $x 1.2 0.15
            gate $x 1 n
        }
        nfet 0 1.5 0.15
        gate 0 2 n
        foreach x {-1.22 -0.78 -0.22 0.22 0.78 1.22} {mcon $x $ym}
        rect m1 -2.35 [expr {$ym - 0.13}] -0.09 [expr {$ym + 0.13}]
        rect m1 0.09 [expr {$ym - 0.13}] 2.35 [expr {$ym + 0.13}]
        # e4 and eq from the chain
        via1 -1.22 $S(t,1)
        vline -1.22 0 $S(t,1)
        track 1 -1.22 1.0
        via1 1.22 $S(t,2)
        vline 1.22 0 $S(t,2)
        track 2 0 1.22
        via1 0.75 $S(t,2)
        vline 0.75 $S(t,2) $S(h)
        foreach x {-0.75 1.78} {vline $x 0 $S(h)}
    }]
    set t1pre $S(t,0)
    # equaliser delay e1 to e5
    set h2 [strip nyq_pre_chain 0.42 5 0.84 {
        # T0 kick, T1 e1, T2 e2, T3 e3, T4 e4
        inverter -2.0 0.42 0.42 0
        via1 -0.75 $S(t,0)
        vline -0.75 0 $S(t,0)
        track 0 -2.0 -0.75
        via1 -1.78 $S(t,1)
        track 1 -1.78 0
        inverter 0 0.42 0.42 1
        via1 0.22 $S(t,2)
        track 2 0.22 2.0
        inverter 2.0 0.42 0.42 2
        via1 2.22 $S(t,3)
        track 3 -1.0 2.22
        inverter -1.0 0.42 0.42 3 1
        via1 -1.22 $S(t,4)
        track 4 -1.22 1.0
        vline -1.22 0 [npad 0.42]
        inverter 1.0 0.42 0.84 4
        # e4 up to the clamp enable
        via1 -0.78 $S(t,4)
        vline -0.78 $S(t,4) $S(h)
        vline 1.22 0 [npad 0.42]
        vline 1.78 0 $S(h)
    }]
    # be inverter, e7 (ce, up to the clamp gate only)
    set h3 [strip nyq_pre_ctrl 0.42 2 0.84 {
        # T0 be, T1 e4
        inverter -2.0 0.42 0.42 0
        vline -1.78 0 [npad 0.42]
        via1 1.78 $S(t,0)
        track 0 -2.0 1.78
        vline 1.78 0 $S(h)
        # e4 on through to cz1
        via1 -0.78 $S(t,1)
        vline -0.78 0 $S(h)
        track 1 -0.78 1.0
        inverter 1.0 0.42 0.84 1 1
        vline 0.78 0 [npad 0.42]
    }]
    # clamp gate: cz2, cz1 to vss, cg1 and cg2 to vb
    set h4 [strip nyq_pre_gate 0.84 5 0.42 {
        # T0 e4, T1 beb, T2 ce, T3 be, T4 vb
        set yc [expr {$S(yn) - 0.21}]
        foreach {x i xd xs} {-2.0 1 -1.78 -2.22 -1.0 0 -1.22 -0.78} {
            nfet $x 0.42 0.15
            gate $x $i n
            tovss $xs 0.42
            mcon $xd $yc
        }
        foreach {x i} {1.0 2 2.0 3} {
            nfet $x 0.84 0.15
            gate $x $i n
        }
        mcon 0.78 $yc
        rect li 1.135 [expr {$S(yn) - 0.505}] 1.865 [expr {$S(yn) - 0.335}]
        rect m1 -1.96 [expr {$yc - 0.13}] 0.91 [expr {$yc + 0.13}]
        # cg up to the clamps
        via1 -1.22 $yc
        vline -1.22 $yc $S(h)
        foreach {x i x2} {-0.78 0 -1.0 -1.78 1 -2.0 0.75 2 1.0 1.78 3 2.0} {
            via1 $x $S(t,$i)
            vline $x 0 $S(t,$i)
            track $i [expr {min($x, $x2)}] [expr {max($x, $x2)}]
        }
        # be up to the sink's switch
        track 3 -1.78 1.78
        via1 -1.78 $S(t,3)
        vline -1.78 $S(t,3) $S(h)
        # vb
        stub 2.22 [npad 0.84] 4
        track 4 1.28 2.22
        via1 1.28 $S(t,4)
        vline 1.28 $S(t,4) $S(h)
    }]
    # kick clamps, two 4 um fingers each
    set h5 [strip nyq_pre_clamp 4.0 1 0.42 {
        # T0 cg
        set ym [expr {$S(yn) - 2.0}]
        track 0 -1.78 1.78
        foreach s {-1 1} {
            foreach g {2.0 1.56} {
                set x [expr {$s * $g}]
                nfet $x 4.0 0.15
                rect poly [expr {$x - 0.075}] [expr {$S(yn) + 0.05}] [expr {$x + 0.075}] $S(t,0)
            }
            set xc [expr {$s * 1.78}]
            rect poly [expr {$xc - 0.295}] [expr {$S(t,0) - 0.165}] [expr {$xc + 0.295}] [expr {$S(t,0) + 0.165}]
            pcon $xc $S(t,0)
            tovss $xc 4.0
            mcon [expr {$s * 1.34}] $ym
            stack3 [expr {$s * 2.22}] $ym
            rect m1 [expr {min($s * 2.35, $s * 1.21)}] [expr {$ym - 0.13}] [expr {max($s * 2.35, $s * 1.21)}] [expr {$ym + 0.13}]
        }
        via1 -1.22 $S(t,0)
        vline -1.22 $S(t,0) $S(h)
        foreach x {-1.78 1.28} {vline $x 0 $S(h)}
    }]
    # clamp bias: decoupling nfet, pfet diode
    set h6 [strip nyq_pre_bias 4.0 1 1.0 {
        # T0 vb
        nfet 0 4.0 4.0
        rect poly -0.075 [expr {$S(yn) + 0.05}] 0.075 $S(t,0)
        pcon 0 $S(t,0)
        foreach x {-2.145 2.145} {tovss $x 4.0}
        pfet -1.0 1.0 0.5
        gate -1.0 0 p 0.5
        tovdd -1.395 1.0
        stub -0.605 [ppad 1.0] 0
        track 0 -1.0 1.875
        via1 1.28 $S(t,0)
        vline 1.28 0 $S(t,0)
        via1 1.875 $S(t,0)
        vline 1.875 $S(t,0) $S(h)
        vline -1.78 0 $S(h)
    }]
    # clamp bias: six series 0.42/8 nfets, one diffusion folded under one poly
    set h7 [strip nyq_pre_bias2 9.44 1 0.42 {
        set c {-1.875 -1.125 -0.375 0.375 1.125 1.875}
        foreach x $c {rect ndiff [expr {$x - 0.21}] 0.45 [expr {$x + 0.21}] 9.89}
        foreach {a b} {1 2 3 4} {
            rect ndiff [expr {[lindex $c $a] - 0.21}] 0.45 [expr {[lindex $c $b] + 0.21}] 0.87
        }
        foreach {a b} {0 1 2 3 4 5} {
            rect ndiff [expr {[lindex $c $a] - 0.21}] 9.47 [expr {[lindex $c $b] + 0.21}] 9.89
        }
        rect poly -2.215 1.17 2.215 9.17
        # gate to vdd
        rect poly 2.215 5.0 2.545 5.33
        rect pc 2.295 5.08 2.465 5.25
        rect li 2.295 5.0 2.465 $S(h)
        # ends: vss, vb
        foreach x {-1.875 1.875} {
            rect ndc [expr {$x - 0.085}] 0.575 [expr {$x + 0.085}] 0.745
            rect li [expr {$x - 0.085}] 0.495 [expr {$x + 0.085}] 0.825
        }
        rect li -1.96 0 -1.79 0.825
        # sink switch Xbsw at the vss end, gate be
        rect poly -2.565 0.80 -1.535 0.95
        rect poly -2.565 0.465 -2.235 0.95
        rect pc -2.485 0.545 -2.315 0.715
        rect li -2.565 0.545 -2.235 0.715
        mcon -2.4 0.63 h
        rect m1 -2.545 0.5 -1.78 0.76
        via1 -1.78 0.63
        vline -1.78 0.63 $S(h)
        mcon 1.875 0.66
        via1 1.875 0.66 v
        vline 1.875 0.66 $S(h)
    }]
    begin nyq_pre
    set y 0
    foreach {name h o} [list nyq_pre_kick $h0 n nyq_pre_core $h1 f nyq_pre_chain $h2 n nyq_pre_ctrl $h3 f \
                             nyq_pre_gate $h4 n nyq_pre_clamp $h5 f nyq_pre_bias $h6 n nyq_pre_bias2 $h7 f] {
        if {$o eq "n"} {
            getcell $name child 0 0 parent 0 $y
        } else {
            getcell $name v child 0 0 parent 0 [expr {$y + $h}]
        }
        set y [expr {$y + $h}]
    }
    set y0 $y
    # kick capacitors, kb between
    # Their 3.4 um bottom plates are wide third metal: the bitlines keep 0.4 um from them (met3.3d).
    mim 0 [expr {$y0 + 3.86}] 3.0 90 2.22
    mim 0 [expr {$y0 + 8.42}] 3.0 270 -2.22
    # kb past both capacitors, so that it passes both bottom plates alike
    rect m4 -2.24 $h0 -1.94 [expr {$y0 + 11.55}]
    rect m4 1.94 $h0 2.24 [expr {$y0 + 11.55}]
    rect m4 -2.24 [expr {$y0 + 5.94}] 2.24 [expr {$y0 + 6.34}]
    rect m4 -0.3 [expr {$y0 + 3.86}] 0.3 [expr {$y0 + 8.42}]
    set P(pre) [expr {$y0 + 12.35}]
    foreach {name x} {bl -2.22 blb 2.22} {
        rect m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] [expr {$y0 + 0.13}]
        bitline2 $x [expr {$y0 + 0.13}] [expr {$y0 + 12.15}]
        rect m3 [expr {$x - 0.19}] [expr {$y0 + 12.15}] [expr {$x + 0.19}] $P(pre)
        label_at $name m3 $x 0.5
    }
    # array vss
    via1 -0.4 $y0
    rect m2 -0.53 $y0 -0.27 $P(pre)
    rect m4 0.17 0 0.47 $y0
    rect m4 -0.47 0 -0.17 $y0
    label_at vss m4 0.32 1.0
    label_at vdd m4 -0.32 1.0
    set P(y,pre) [expr {$h0 + $h1 - $t1pre}]
    set P(y,kick) $t0kick
    set P(y,be) $t0be
    label_at pre m1 -2.4 $P(y,pre)
    label_at kick m1 -2.4 $P(y,kick)
    label_at be m1 -2.4 $P(y,be)
    label_at eq m2 0.75 0.5
    finish
}

# NAND, slots from the vss end
proc nand4 {slots tracks wn {wp 0.42}} {
    global S
    set d [expr {[lindex $slots 1] > [lindex $slots 0] ? 1 : -1}]
    set ymid [expr {$S(yn) - $wn / 2}]
    foreach x $slots i $tracks {
        nfet $x $wn 0.15
        pfet $x $wp 0.15
        gate $x $i np
        tovdd [expr {$x - 0.22 * $d}] $wp
        mcon [expr {$x + 0.22 * $d}] [ppad $wp] h
    }
    tovss [expr {[lindex $slots 0] - 0.22 * $d}] $wn
    foreach a [lrange $slots 0 end-1] b [lrange $slots 1 end] {
        rect li [expr {min($a, $b) + 0.135}] [expr {$ymid - 0.085}] [expr {max($a, $b) - 0.135}] [expr {$ymid + 0.085}]
    }
    set xs [lmap x $slots {expr {$x + 0.22 * $d}}]
    set yb [ppad $wp]
    rect m1 [expr {min([lindex $xs 0], [lindex $xs end]) - 0.145}] [expr {$yb - 0.115}] \
            [expr {max([lindex $xs 0], [lindex $xs end]) + 0.145}] [expr {$yb + 0.115}]
    set xo [expr {[lindex $slots end] + 0.22 * $d}]
    nprail $xo $wn $wp
    return $xo
}

# metal2 line
proc vline {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# nyq_wdrv without its MIMs
proc wdrv {} {
    global S W
    set h1 [strip nyq_wdrv_kick 0.84 4 0.42 {
        # T0 bw, T1 dbl, T2 dblb, T3 eq
        track 0 -2.6 2.6
        # wk2 = nand(dblb, bw) left, wk1 = nand(dbl, bw) right
        set xl [nand4 {-1.55 -0.55} {0 2} 0.84]
        set xr [nand4 {1.55 0.55} {0 1} 0.84]
        # dbl and dblb up from the followers on third metal
        foreach {x i x2} {-1.2 1 0.55 1.2 2 -0.55} {
            via1 $x $S(t,$i)
            via2 $x $S(t,$i)
            rect m3 [expr {$x - 0.15}] $S(t,$i) [expr {$x + 0.15}] $S(h)
            # over the gate strips at +-1.0, off the gbl and gblb lanes
            rect m3 [expr {min($x, $x / 1.2) - 0.15}] [expr {$S(h) - 0.3}] [expr {max($x, $x / 1.2) + 0.15}] $S(h)
            track $i [expr {min($x, $x2)}] [expr {max($x, $x2)}]
        }
        # each output down to its MIM on fourth metal, beside the bitline it kicks
        set yw [npad 0.84]
        foreach {x xm s} [list $xl -1.1 -1 $xr 1.1 1] {
            # narrow pads: the two outputs sit 0.66 um apart
            rect via2 [expr {$x - 0.14}] [expr {$yw - 0.14}] [expr {$x + 0.14}] [expr {$yw + 0.14}]
            rect m2 [expr {$x - 0.14}] [expr {$yw - 0.19}] [expr {$x + 0.14}] [expr {$yw + 0.19}]
            rect m3 [expr {$x - 0.165}] [expr {$yw - 0.185}] [expr {$x + 0.165}] [expr {$yw + 0.185}]
            via3 $xm $yw
            rect m3 [expr {min($x, $xm) - 0.165}] [expr {$yw - 0.165}] [expr {max($x, $xm) + 0.165}] [expr {$yw + 0.165}]
            rect m4 [expr {min($xm, $s * 1.8)}] [expr {$yw - 0.4}] [expr {max($xm, $s * 1.8)}] [expr {$yw + 0.4}]
        }
        # eq from nyq_pre
        via1 0.75 $S(t,3)
        vline 0.75 0 $S(t,3)
        track 3 0.75 1.78
        via1 1.78 $S(t,3)
        vline 1.78 $S(t,3) $S(h)
        foreach x {-2.22 2.22} {vline $x 0 $S(h)}
    }]
    set t1bw $S(t,0)
    set t1wk [npad 0.84]
    set h2 [strip nyq_wdrv_inv 0.42 2 0.42 {
        # T0 pre, T1 eq
        track 0 -2.6 2.6
        foreach x {-2.22 2.22} {
            via1 $x $S(t,0)
            vline $x $S(t,0) $S(h)
        }
        # ipre and kd
        inverter 1.0 0.42 0.42 0 1
        vline 0.78 0 [npad 0.42]
        inverter -1.0 0.42 0.42 1
        vline -0.78 0 [npad 0.42]
        via1 1.78 $S(t,1)
        track 1 -1.0 1.78
        vline 1.78 $S(t,1) $S(h)
    }]
    set t2pre $S(t,0)
    set h3 [strip nyq_wdrv_nandb 0.84 3 0.42 {
        # T0 kd and preb, T1 din, T2 we
        track 1 -2.6 2.6
        track 2 -2.6 2.6
        set xo [nand4 {-2.0 -1.0 0 1.0} {1 0 0 2} 0.84]
        vline $xo [ppad 0.42] $S(h)
        inverter 2.0 0.42 0.42 1 1
        vline 1.78 [ppad 0.42] $S(h)
        foreach x {-0.78 0.78} {
            via1 $x $S(t,0)
            vline $x 0 $S(h)
        }
        track 0 -1.0 -0.78
        track 0 0 0.78
        via1 -1.78 $S(t,2)
        vline -1.78 $S(t,2) $S(h)
    }]
    set t3din $S(t,1)
    set t3we $S(t,2)
    set h4 [strip nyq_wdrv_nand 0.84 3 0.42 {
        # T0 kd and dinb, T1 preb, T2 we
        track 2 -2.6 2.6
        set xo [nand4 {2.0 1.0 0 -1.0} {0 0 1 2} 0.84]
        vline $xo 0 [npad 0.84]
        via1 -1.78 $S(t,2)
        vline -1.78 $S(t,2) $S(h)
        via1 -0.78 $S(t,0)
        vline -0.78 $S(t,0) $S(h)
        track 0 -0.78 1.0
        via1 0.78 $S(t,1)
        vline 0.78 $S(t,1) $S(h)
        track 1 0 0.78
        via1 1.78 $S(t,0)
        vline 1.78 $S(t,0) $S(h)
        track 0 1.78 2.0
        vline 1.22 0 $S(h)
    }]
    set h5 [strip nyq_wdrv_drive 2.0 2 1.0 {
        # T0 dbl and dblb, T1 gbl and gblb
        set ym 1.0
        foreach {xn xs xd xi s xg} {-2.0 -2.22 -1.78 -1.0 -1 -1.22 2.0 2.22 1.78 1.0 1 1.22} {
            nfet $xn 2.0 0.15
            gate $xn 0 n
            stack3 $xs $ym
            mcon $xd [npad 2.0]
            via1 $xd [npad 2.0]
            vline $xd [npad 2.0] $S(h)
            via1 $xd $S(h)
            inverter $xi 0.5 1.0 1 $s
            set xo [expr {$xi - 0.22 * $s}]
            via1 $xo $S(t,0)
            track 0 [expr {min($xn, $xo)}] [expr {max($xn, $xo)}]
            via1 $xg $S(t,1)
            vline $xg 0 $S(t,1)
            track 1 [expr {min($xi, $xg)}] [expr {max($xi, $xg)}]
            # dbl and dblb up to the write-kick NANDs
            set yo [npad 0.5]
            via2 $xo $yo
            set xu [expr {1.0 * $s}]
            rect m3 [expr {min($xo, $xu) - 0.15}] [expr {$yo - 0.165}] [expr {max($xo, $xu) + 0.15}] [expr {$yo + 0.165}]
            rect m3 [expr {$xu - 0.15}] 0 [expr {$xu + 0.15}] $yo
        }
        foreach x {-2.22 2.22} {rect m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] $S(h)}
    }]
    begin nyq_wdrv
    # strips from the top
    set y [expr {$h1 + $h2 + $h3 + $h4 + $h5}]
    set W(h) $y
    getcell nyq_wdrv_kick v child 0 0 parent 0 $y
    set W(bw) [expr {$y - $t1bw}]
    set W(wk) [expr {$y - $t1wk}]
    set y [expr {$y - $h1 - $h2}]
    getcell nyq_wdrv_inv child 0 0 parent 0 $y
    set W(pre) [expr {$y + $t2pre}]
    set y [expr {$y - $h3}]
    getcell nyq_wdrv_nandb v child 0 0 parent 0 [expr {$y + $h3}]
    set W(din) [expr {$y + $h3 - $t3din}]
    set W(we) [expr {$y + $h3 - $t3we}]
    set y [expr {$y - $h4}]
    getcell nyq_wdrv_nand child 0 0 parent 0 $y
    getcell nyq_wdrv_drive v child 0 0 parent 0 $y
    set W(gnd) [expr {$y - $h5}]
    # dbl and dblb across the gate strips
    foreach x {-1.0 1.0} {rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$W(h) - $h1}]}
    foreach {name x} {bl -2.22 blb 2.22} {
        rect m3 [expr {$x - 0.19}] $W(gnd) [expr {$x + 0.19}] $W(h)
        label_at $name m3 $x [expr {$W(gnd) + 1.0}]
    }
    rect m4 0.17 $W(gnd) 0.47 $W(h)
    rect m4 -0.47 $W(gnd) -0.17 $W(h)
    label_at vss m4 0.32 [expr {$W(gnd) + 1.0}]
    label_at vdd m4 -0.32 [expr {$W(gnd) + 1.0}]
    label_at pre m1 -2.4 $W(pre)
    label_at din m1 -2.4 $W(din)
    label_at we m1 -2.4 $W(we)
    label_at bw m1 -2.4 $W(bw)
    label_at eq m2 0.75 [expr {$W(h) - 0.5}]
    # wk2 beside bl, wk1 beside blb, down to the write-kick MIMs
    foreach x {-1.65 1.65} {rect m4 [expr {$x - 0.15}] $W(gnd) [expr {$x + 0.15}] $W(wk)}
    finish
}

# matched unit, two fingers
proc punit {xc w l} {
    global S
    set p [expr {$l + 0.29}]
    foreach x [list [expr {$xc - $p / 2}] [expr {$xc + $p / 2}]] {
        dev pfet_01v8 $x [expr {$S(yp) + $w / 2.0}] w $w l $l guard 0 topc 0 botc 0
    }
}
# unit gates to track
proc ubar {xc l i which} {
    global S
    set p [expr {$l + 0.29}]
    set yt $S(t,$i)
    set y1 [expr {[string match *n* $which] ? $S(yn) + 0.05 : $yt}]
    set y2 [expr {[string match *p* $which] ? $S(yp) - 0.05 : $yt}]
    foreach g [list [expr {$xc - $p / 2}] [expr {$xc + $p / 2}]] {
        rect poly [expr {$g - $l / 2}] $y1 [expr {$g + $l / 2}] $y2
    }
    rect poly [expr {$xc - $p / 2 - $l / 2}] [expr {$yt - 0.165}] [expr {$xc + $p / 2 + $l / 2}] [expr {$yt + 0.165}]
    pcon $xc $yt
}
# dummy poly
proc dummy {x l w which} {
    global S
    if {$which eq "p"} {
        rect poly [expr {$x - $l / 2}] [expr {$S(yp) - 0.13}] [expr {$x + $l / 2}] [expr {$S(yp) + $w + 0.13}]
    } else {
        rect poly [expr {$x - $l / 2}] [expr {$S(yn) - $w - 0.13}] [expr {$x + $l / 2}] [expr {$S(yn) + 0.13}]
    }
}
# via up to a third-metal lane
proc tap3 {x y} {
    via1 $x $y
    via2 $x $y
}

# nyq_sa
# Lanes: a and b on second metal at -2.22 and 2.22 (under bl and blb) up to the switches, then at -1.78 and
# 1.78; tail at -1.0 from the pair to its pfet; s2 on two third-metal lines at -1.2 and 1.2, so that it couples
# equally into a and b (and bl and blb) as it enables the foot.
proc sa {} {
    global S A
    # latch, dout half
    set A(h,l1) [strip nyq_sa_latch1 3.0 2 2.5 {
        # T0 sn, T1 qr
        set xo [nand4 {-2.0 -1.0} {1 0} 3.0 2.5]
        vline $xo 0 [npad 3.0]
        via1 -1.22 $S(t,0)
        vline -1.22 0 $S(t,0)
        track 0 -1.22 -1.0
        via1 0.78 $S(t,1)
        vline 0.78 0 $S(t,1)
        track 1 -2.0 0.78
    }]
    set A(dout) [npad 3.0]
    # latch, qr half
    set A(h,l2) [strip nyq_sa_latch2 0.84 2 1.5 {
        # T0 dout, T1 rn
        set xo [nand4 {2.0 1.0} {0 1} 0.84 1.5]
        vline $xo 0 [npad 0.84]
        via1 -0.78 $S(t,0)
        vline -0.78 0 $S(t,0)
        track 0 -0.78 2.0
        via1 1.22 $S(t,1)
        vline 1.22 $S(t,1) $S(h)
        track 1 1.0 1.22
        vline -1.22 0 $S(h)
    }]
    # output buffers, sn = nand(b, s2) left, rn = nand(a, s2) right
    set A(h,b) [strip nyq_sa_buffer 0.84 3 0.84 {
        # T0 b, T1 s2, T2 a (s2 between a and b)
        track 1 -2.0 2.0
        tap3 1.2 $S(t,1)
        rect m3 1.05 0 1.35 $S(t,1)
        rect m3 -1.35 0 -1.05 [expr {$S(t,1) + 0.165}]
        set ymid [expr {$S(yn) - 0.42}]
        set yb [expr {$S(yp) + 0.21}]
        set yj [expr {$yb + 0.5}]
        foreach {s ti xl} {-1 0 1.78 1 2 -1.78} {
            set xs [expr {2.0 * $s}]
            set xi [expr {1.0 * $s}]
            nfet $xs 0.84 0.15
            pfet $xs 0.42 0.15
            gate $xs 1 np
            nfet $xi 0.84 0.15
            pfet $xi 0.84 0.15
            gate $xi $ti np
            tovss [expr {2.22 * $s}] 0.84
            tovdd [expr {2.22 * $s}] 0.42
            tovdd [expr {1.22 * $s}] 0.84
            rect li [expr {min(1.865 * $s, 1.135 * $s)}] [expr {$ymid - 0.085}] [expr {max(1.865 * $s, 1.135 * $s)}] [expr {$ymid + 0.085}]
            foreach x [list [expr {1.78 * $s}] [expr {0.78 * $s}]] {mcon $x $yb h}
            rect m1 [expr {min(1.925 * $s, 0.635 * $s)}] [expr {$yb - 0.115}] [expr {max(1.925 * $s, 0.635 * $s)}] [expr {$yb + 0.115}]
            # output up to the latch at 1.22
            set xo [expr {0.78 * $s}]
            set yn [npad 0.84]
            mcon $xo $yn
            via1 $xo $yn
            via1 $xo $yb
            vline $xo $yn $yj
            rect m2 [expr {min($xo, 1.22 * $s) - 0.13}] [expr {$yj - 0.13}] [expr {max($xo, 1.22 * $s) + 0.13}] [expr {$yj + 0.13}]
            vline [expr {1.22 * $s}] $yj $S(h)
            # input from the latch node of the other side
            track $ti [expr {min($xi, $xl)}] [expr {max($xi, $xl)}]
            via1 $xl $S(t,$ti)
            vline $xl 0 $S(t,$ti)
        }
    }]
    # input switches, s1 and s2
    set A(h,s) [strip nyq_sa_switch 1.0 3 2.0 {
        # T0 s1, T1 sae, T2 a and b
        track 0 -2.0 2.0
        track 1 -2.6 2.6
        foreach {x xb xa} {-2.0 -2.22 -1.78 2.0 2.22 1.78} {
            nfet $x 0.42 0.15
            gate $x 0 n
            stack3 $xb [npad 0.42] v
            mcon $xa [npad 0.42]
            via1 $xa [npad 0.42] v
            vline $xa 0 $S(t,2)
            via1 $xa $S(t,2)
            via1 $xb $S(t,2)
            track 2 [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]
            vline $xb $S(t,2) $S(h)
        }
        # s1 = not sae, s2 = not s1
        inverter -1.0 1.0 1.0 1 -1
        via1 -0.78 $S(t,0)
        inverter 1.0 1.0 2.0 0 1
        via2 0.78 $S(t,2)
        rect m3 -1.35 [expr {$S(t,2) - 0.165}] 1.35 [expr {$S(t,2) + 0.165}]
        foreach x {-1.2 1.2} {rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $S(h)}
    }]
    set tsae $S(t,1)
    # cross-coupled nfets on the foot: one 1/0.3 finger each, their sources shared at x = 0
    set A(h,n) [strip nyq_sa_latchn 2.0 4 0.42 {
        # T0 b, T1 s2, T2 a, T3 a and b
        track 1 -2.0 2.0
        # s2 taps on both sides, under the s2 lines, so that s2 couples equally into a and b as it enables the foot
        foreach x {-1.2 1.2} {
            tap3 $x $S(t,1)
            rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $S(h)
        }
        # foot, one 2 um finger at each end, drains joined under the pair
        set yf [expr {$S(yn) - 1.3}]
        foreach s {-1 1} {
            set x [expr {2.0 * $s}]
            nfet $x 2.0 0.15
            gate $x 1 n
            tovss [expr {2.22 * $s}] 2.0
            mcon [expr {1.78 * $s}] $yf h
        }
        rect m1 -1.925 [expr {$yf - 0.13}] 1.925 [expr {$yf + 0.13}]
        # the shared source down to the foot's line
        set ys [expr {$S(yn) - 0.5}]
        mcon 0 $ys
        rect m1 -0.115 $yf 0.115 $ys
        # Xna (drain a, gate b) left, Xnb (drain b, gate a) right
        foreach {xg tg xl xd} {-0.295 0 2.22 -0.59 0.295 2 -2.22 0.59} {
            nfet $xg 1.0 0.3
            gate $xg $tg n
            track $tg [expr {min($xg, $xl)}] [expr {max($xg, $xl)}]
            via1 $xl $S(t,$tg)
            stub $xd [expr {$S(yn) - 0.3}] 3 v
            set xo [expr {$xd < 0 ? -2.22 : 2.22}]
            track 3 [expr {min($xd, $xo)}] [expr {max($xd, $xo)}]
            via1 $xo $S(t,3)
        }
        foreach x {-2.22 2.22} {vline $x 0 $S(h)}
    }]
    # s3 and the tail
    set A(h,t) [strip nyq_sa_tail 2.0 3 2.5 {
        # T0 s2, T1 s3, T2 tail
        nfet 0 2.0 0.15
        pfet 0 2.0 0.15
        gate 0 0 np
        tovss -0.22 2.0
        tovdd -0.22 2.0
        nprail 0.22 2.0 2.0
        via1 0.22 $S(t,1)
        pfet 1.0 2.5 0.15
        gate 1.0 1 p
        track 1 0.22 1.0
        tovdd 1.22 2.5
        stub 0.78 [ppad 2.5] 2
        track 2 -1.0 0.78
        via1 -1.0 $S(t,2)
        vline -1.0 $S(t,2) $S(h)
        track 0 -1.2 1.2
        foreach x {-1.2 1.2} {
            tap3 $x $S(t,0)
            rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $S(t,0)
        }
        foreach x {-2.22 2.22} {vline $x 0 $S(h)}
    }]
    # cross-coupled pfets, A = (a, gate b) and B = (b, gate a), row A B over row B A
    set A(h,p1) [strip nyq_sa_pair1 0.0 4 2.0 {
        # T0 b to A, T1 tail, T2 a to B, T3 a and b (tail between the crossing gate tracks)
        foreach {xc tg xg xd} {-1.0 0 2.22 -2.22 1.0 2 -2.22 2.22} {
            punit $xc 2.0 0.3
            ubar $xc 0.3 $tg p
            track $tg [expr {min($xc, $xg)}] [expr {max($xc, $xg)}]
            via1 $xg $S(t,$tg)
            stub $xc [ppad 2.0] 1
            foreach x [list [expr {$xc - 0.59}] [expr {$xc + 0.59}]] {stub $x [ppad 2.0] 3}
            track 3 [expr {min($xc - 0.59, $xd)}] [expr {max($xc + 0.59, $xd)}]
            via1 $xd $S(t,3)
        }
        foreach x {-1.97 1.97} {dummy $x 0.3 2.0 p}
        track 1 -1.0 1.0
        foreach x {-2.22 -1.0 1.0 2.22} {vline $x 0 $S(h)}
    }]
    set A(h,p2) [strip nyq_sa_pair2 0.0 4 2.0 {
        # T0 a, T1 a to B and b to A, T2 tail, T3 b (the two drain tracks apart)
        foreach {xc xg td xd} {-1.0 -2.22 3 2.22 1.0 2.22 0 -2.22} {
            punit $xc 2.0 0.3
            ubar $xc 0.3 1 p
            track 1 [expr {min($xc, $xg)}] [expr {max($xc, $xg)}]
            via1 $xg $S(t,1)
            stub $xc [ppad 2.0] 2
            foreach x [list [expr {$xc - 0.59}] [expr {$xc + 0.59}]] {stub $x [ppad 2.0] $td}
            track $td [expr {min($xc - 0.59, $xd)}] [expr {max($xc + 0.59, $xd)}]
            via1 $xd $S(t,$td)
        }
        foreach x {-1.97 1.97} {dummy $x 0.3 2.0 p}
        track 2 -1.0 1.0
        foreach x {-1.0 1.0} {vline $x 0 $S(t,2)}
        foreach x {-2.22 2.22} {vline $x 0 $S(t,3)}
    }]
    begin nyq_sa
    # strips from the bottom
    set y 0
    foreach {cell key orient} {nyq_sa_pair2 p2 f nyq_sa_pair1 p1 n nyq_sa_tail t f nyq_sa_latchn n n
                               nyq_sa_switch s f nyq_sa_buffer b n nyq_sa_latch2 l2 f nyq_sa_latch1 l1 n} {
        set A(y,$key) $y
        if {$orient eq "n"} {
            getcell $cell child 0 0 parent 0 $y
        } else {
            getcell $cell v child 0 0 parent 0 [expr {$y + $A(h,$key)}]
        }
        set y [expr {$y + $A(h,$key)}]
    }
    set A(h) $y
    foreach {name x} {bl -2.22 blb 2.22} {
        rect m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] $A(h)
        label_at $name m3 $x 1.0
    }
    rect m4 0.17 0 0.47 $A(h)
    rect m4 -0.47 0 -0.17 $A(h)
    label_at vss m4 0.32 1.0
    label_at vdd m4 -0.32 1.0
    set A(y,sae) [expr {$A(y,s) + $A(h,s) - $tsae}]
    set A(y,dout) [expr {$A(y,l1) + $A(dout) - 0.3}]
    label_at sae m1 -2.4 $A(y,sae)
    label_at dout m2 -0.78 $A(y,dout)
    finish
}

# write-kick MIMs below nyq_sa
# wk1 (right line) onto blb above, wk2 (left line) onto bl below; both lines pass both capacitors.
proc wdrv_caps {} {
    global C
    begin nyq_wdrv_caps
    set yu -3.5
    set yl -7.4
    mim 0 $yu 2.3 270 2.22
    mim 0 $yl 2.3 90 -2.22
    # lines step out by 0.09 past the upper contact bar
    foreach {s y} [list 1 $yu -1 $yl] {
        rect m4 [expr {min($s * 1.5, $s * 1.89)}] -0.4 [expr {max($s * 1.5, $s * 1.89)}] 0
        rect m4 [expr {min($s * 1.59, $s * 1.89)}] [expr {$yl - 2.8}] [expr {max($s * 1.59, $s * 1.89)}] -0.4
        rect m4 [expr {min(0, $s * 1.89)}] [expr {$y - 0.2}] [expr {max(0, $s * 1.89)}] [expr {$y + 0.2}]
    }
    # bitlines, equal length
    foreach x {-2.22 2.22} {
        rect m3 [expr {$x - 0.19}] -0.2 [expr {$x + 0.19}] 0
        via2 $x -0.2
        rect m2 [expr {$x - 0.14}] -9.15 [expr {$x + 0.14}] -0.2
    }
    set C(h) 10.35
    finish
}

# nyq_col, from the bottom
proc column {} {
    global C A W P cell
    begin nyq_col
    set y $C(h)
    getcell nyq_wdrv_caps child 0 0 parent 0 $y
    set ysa $y
    getcell nyq_sa child 0 0 parent 0 $y
    set y [expr {$y + $A(h)}]
    set yw $y
    getcell nyq_wdrv child 0 0 parent 0 $y
    set y [expr {$y + $W(h)}]
    set yp $y
    getcell nyq_pre child 0 0 parent 0 $y
    set y [expr {$y + $P(pre)}]
    set ya $y
    getcell nyq_array child 0 0 parent 0 $y
    set top [expr {$ya + 16 * $cell(h)}]
        # wk
    foreach x {-1.65 1.65} {rect m4 [expr {$x - 0.15}] $ysa [expr {$x + 0.15}] [expr {$yw + 0.3}]}
    # ports
    foreach {name x} {bl -2.22 blb 2.22} {label_at $name m3 $x [expr {$ya + 8 * $cell(h)}]}
    for {set r 0} {$r < 16} {incr r} {
        set ywl [expr {$r % 2 == 0 ? $ya + $r * $cell(h) + 0.53 : $ya + ($r + 1) * $cell(h) - 0.53}]
        label_at wl$r m1 0 $ywl
    }
    label_at vdda m1 2.45 [expr {$ya + $cell(h)}]
    label_at vss m4 0.32 [expr {$ysa + 1.0}]
    label_at vdd m4 -0.32 [expr {$ysa + 1.0}]
    label_at pre m1 -2.4 [expr {$yp + $P(y,pre)}]
    label_at kick m1 -2.4 [expr {$yp + $P(y,kick)}]
    label_at be m1 -2.4 [expr {$yp + $P(y,be)}]
    label_at bw m1 -2.4 [expr {$yw + $W(bw)}]
    label_at we m1 -2.4 [expr {$yw + $W(we)}]
    label_at din m1 -2.4 [expr {$yw + $W(din)}]
    label_at sae m1 -2.4 [expr {$ysa + $A(y,sae)}]
    label_at dout m2 -0.78 [expr {$ysa + $A(y,dout)}]
    set C(top) $top
    finish
}

# ref_6t, for the area only
set ref(w) 4.4
set ref(h) 3.6
proc ref6t {} {
    global S ref
    begin ref_6t
    set hw [expr {$ref(w) / 2}]
    set h $ref(h)
    array set S [list yn 1.29 k 3 t,0 1.57 t,1 1.97 t,2 2.37 yp 2.71 h $h]
    set gb -1.6
    set ga -0.6
    set gd 0.6
    set gc 1.6
    foreach {g xb xn} [list $gb -1.82 -1.38 $gc 1.82 1.38] {
        nfet $g 0.42 0.15
        gate $g 0 n
        stack3 $xb [npad 0.42] v
        rect m3 [expr {$xb - 0.19}] 0 [expr {$xb + 0.19}] $h
        stub $xn [npad 0.42] [expr {$g < 0 ? 1 : 2}] v
    }
    foreach {g xd xs i} [list $ga -0.82 -0.38 2 $gd 0.82 0.38 1] {
        nfet $g 0.84 0.15
        pfet $g 0.42 0.15
        gate $g $i np
        tovss $xs 0.84
        tovdd $xs 0.42
        nprail $xd 0.84 0.42
        via1 $xd $S(t,[expr {3 - $i}])
    }
    track 0 -$hw $hw
    track 1 -1.38 $gd
    track 2 $ga 1.38
    rect psd -$hw -0.165 $hw 0.165
    rect psc [expr {0.2 - $hw}] -0.085 [expr {$hw - 0.2}] 0.085
    rect li [expr {0.12 - $hw}] -0.085 [expr {$hw - 0.12}] 0.085
    rect mcon [expr {0.3 - $hw}] -0.085 [expr {$hw - 0.3}] 0.085
    rect m1 -$hw -0.17 $hw 0.17
    rect nwell [expr {-0.2 - $hw}] [expr {$S(yp) - 0.18}] [expr {$hw + 0.2}] [expr {$h + 0.35}]
    rect nsd -$hw [expr {$h - 0.165}] $hw [expr {$h + 0.165}]
    rect nsc [expr {0.2 - $hw}] [expr {$h - 0.085}] [expr {$hw - 0.2}] [expr {$h + 0.085}]
    rect li [expr {0.12 - $hw}] [expr {$h - 0.085}] [expr {$hw - 0.12}] [expr {$h + 0.085}]
    rect mcon [expr {0.3 - $hw}] [expr {$h - 0.085}] [expr {$hw - 0.3}] [expr {$h + 0.085}]
    rect m1 -$hw [expr {$h - 0.17}] $hw [expr {$h + 0.17}]
    label_at bl m3 -1.82 2.0
    label_at blb m3 1.82 2.0
    label_at wl m1 0 $S(t,0)
    label_at vdd m1 [expr {$hw - 0.15}] $h
    label_at vss m1 [expr {$hw - 0.15}] 0
    finish
}

set drawing {}
cell8t
array16
pre
load nyq_pre
gds write nyq_pre.gds
wdrv
load nyq_wdrv
gds write nyq_wdrv.gds
sa
load nyq_sa
gds write nyq_sa.gds
wdrv_caps
column
load nyq_col
gds write nyq_col.gds
ref6t
load ref_6t
gds write ref_6t.gds
load nyq_cell8t
gds write nyq_cell8t.gds
load nyq_array
gds write nyq_array.gds
quit -noprompt
