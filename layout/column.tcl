# nyq_col drawn in Magic with the kit's device generators (sky130 Tcl procedures of sky130A.magicrc).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl
# Writes build/layout/*.mag and build/layout/nyq_col.gds. All sizes in um.

set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
drc off
units microns
snap internal

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc label_at {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# one device from the kit's generator, origin at the centre of its channel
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

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# poly contact with li and first metal above it
proc pcon {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y h
}

# mcon, via1 and via2 stacked: a diffusion contact up to third metal
proc stack3 {x y} {
    mcon $x $y
    via1 $x $y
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

# The 8T-SER cell (architecture, section 3). Rails on the cell's edges, shared with the mirrored neighbour:
# vss and its substrate tap at y = 0, vdd and its well tap at y = H. bl and blb on third metal, the row line
# on first metal above the vss rail. Storage nodes on four first-metal tracks between the nfet and pfet rows,
# reached by second-metal stubs from the drains and by poly contacts on the gate columns.
# Gate columns (x): Gb = q (MN2, MP3), Ga = qb (MN1, MP4), Gd = q2 (MN3, MP2), Gc = q2b (MN4, MP1).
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
    # nfet row, tops at 1.95; pfet row, bottoms at 3.77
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
    # no notch between the q2 contact and MP2's gate
    rect poly [expr {$gd - 0.165}] 3.43 [expr {$gd + 0.165}] 3.77
    # storage node tracks: q2, qb, q, q2b from the top
    set t(q2) 3.43
    set t(qb) 3.03
    set t(q) 2.63
    set t(q2b) 2.23
    # track: node, drain stubs (x, pad y), gate column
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
    # row line wl: MN1 and MN3 sources
    rect m1 -$hw 0.40 $hw 0.66
    foreach x [list [expr {$ga + 0.22}] [expr {$gd - 0.22}]] {
        rect li [expr {$x - 0.085}] 0.40 [expr {$x + 0.085}] 1.6
        mcon $x 0.53
    }
    # bitlines: MN2 and MN4 sources up to third metal
    foreach x [list [expr {$gb - 0.22}] [expr {$gc + 0.22}]] {
        stack3 $x 1.0
        rect m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] $h
    }
    # pfet sources to the well-tap strip
    foreach {x y} [list [expr {$gb + 0.295}] 5.35 [expr {$ga + 0.395}] 4.05 \
                         [expr {$gd - 0.395}] 4.05 [expr {$gc - 0.295}] 5.35] {
        rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] $h
    }
    # substrate tap and vss rail (y = 0), well tap and vdd rail (y = h)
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
    # vertical straps that join the rails of all rows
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

# The 16-cell array: odd rows mirrored so that neighbours share the vss and vdd rails and their taps; bl and
# blb run the whole height on third metal. Row r's line wl<r> on its own first-metal line.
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

set drawing {}
cell8t
array16
load nyq_cell8t
gds write nyq_cell8t.gds
load nyq_array
gds write nyq_array.gds
quit -noprompt
