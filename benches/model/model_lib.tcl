# model_lib.tcl: the model bench's block decks, their figures and the model's Icarus run

source [file join [file dirname [file dirname [file normalize [info script]]]] spice_run.tcl]

namespace eval model {
    variable cols 8             ;# columns on the shared lines: the deck's own and seven mirrored
    variable wire_wl_ff 6       ;# row line wire across eight columns (nyq_macro's estimate)
    variable dout_ff 10         ;# dout load (architecture, section 6; the access bench's)
    variable edge_ns 0.05       ;# ideal edges into the kit driver cells
    variable tmax_ps 50         ;# step cap: the access deck's
    variable t0_ns 3.0          ;# the cycle's clk rise in the driven decks
}

# ---------------------------------------------------------------------------------------------------------
# Figures

# "name = number" lines of an ngspice log or a run's output, as a dict. A name printed twice is an error.
proc model::figures {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_][a-z_0-9]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $out $name]} {
                error "figure $name printed twice"
            }
            dict set out $name $value
        }
    }
    return $out
}

# The named figures as finite numbers; a missing or non-numeric one is an error naming what printed it.
proc model::need {figs names what} {
    set out [dict create]
    foreach n $names {
        if {![dict exists $figs $n]} {
            error "$what printed no $n"
        }
        set v [dict get $figs $n]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "$what printed $n = '$v', not a number"
        }
        dict set out $n [expr {double($v)}]
    }
    return $out
}

proc model::fmt {x} {
    return [format %.5g $x]
}

proc model::ns {x} {
    return [format %.4fn $x]
}

# ---------------------------------------------------------------------------------------------------------
# Deck pieces

proc model::top {title header netlist root} {
    set L {}
    lappend L "* $title"
    lappend L ".include \"$header\""
    lappend L ".include \"$netlist\""
    lappend L ".include \"[file join $root build nyq_seq.spice]\""
    lappend L ".option num_threads=1"
    lappend L "Vdd vdd 0 {vdd}" "Vdda vdda 0 {vdd}"
    lappend L "xkdet be bw vdd 0 nyq_kdet"
    return $L
}

proc model::wls {{suffix ""}} {
    set out {}
    for {set i 0} {$i < 16} {incr i} {
        lappend out wl$i$suffix
    }
    return $out
}

# The column xcol; each shared line in mirrored (wl, pre, kick, wen, sae) reaches it through a 0 V sense source,
# and an F source draws the other seven columns' current, seven times the column's own, from the line.
proc model::column {mirrored {din din} {dout dout}} {
    variable cols
    variable wire_wl_ff
    variable dout_ff
    set L {}
    lappend L "* the column, and the other seven columns mirrored on its shared lines"
    set pins {}
    foreach n [concat [wls] {pre kick wen sae}] {
        if {$n in $mirrored} {
            lappend L "Vm_$n $n ${n}_c 0" "Fm_$n $n 0 Vm_$n [expr {$cols - 1}]"
            lappend pins ${n}_c
        } else {
            lappend pins $n
        }
    }
    set wl [lrange $pins 0 15]
    lassign [lrange $pins 16 end] pre kick wen sae
    lappend L "xcol bl blb [join $wl] $pre $kick be bw $wen $din $sae $dout vdd vdda 0 nyq_col"
    lappend L "Cdout $dout 0 ${dout_ff}f"
    if {[lsearch -glob $mirrored wl*] >= 0} {
        lappend L "* row line wire across eight columns"
        foreach w [wls] {
            lappend L "Cw$w $w 0 ${wire_wl_ff}f"
        }
    }
    return $L
}

# Cells of the column: row r stores bit, the others its complement (the access bench's slowest read).
proc model::cells {r bit} {
    set L {}
    for {set i 0} {$i < 16} {incr i} {
        set b [expr {$i == $r ? $bit : 1 - $bit}]
        set hi "{vdd}"
        lappend L ".ic v(xcol.xc$i.q)=[expr {$b ? $hi : 0}] v(xcol.xc$i.qb)=[expr {$b ? 0 : $hi}]\
v(xcol.xc$i.q2)=[expr {$b ? $hi : 0}] v(xcol.xc$i.q2b)=[expr {$b ? 0 : $hi}]"
    }
    return $L
}

# Address pins of row r
proc model::address {r} {
    set L {}
    foreach k {0 1 2 3} {
        lappend L "Va$k a$k 0 [expr {($r >> $k) & 1 ? "{vdd}" : "0"}]"
    }
    return $L
}

# A PWL of levels: start level, then {time level} steps, ideal edges centred on their times (ns).
proc model::pwl {name node v0 steps} {
    variable edge_ns
    set s "V$name $node 0 pwl(0 [Lv $v0]"
    foreach {t v} $steps {
        set prev [expr {$v ? 0 : 1}]
        append s " [ns [expr {$t - $edge_ns / 2}]] [Lv $prev] [ns [expr {$t + $edge_ns / 2}]] [Lv $v]"
    }
    return "$s)"
}

proc model::Lv {b} {
    return [expr {$b ? "{vdd}" : "0"}]
}

# The sequencer's own output cells as drivers of pre, kick, wen and wle, each fed an ideal edge on its input.
proc model::drivers {} {
    return [list \
        "* the sequencer's output cells (rtl/nyq_seq.sv) drive the lines, each from an ideal edge" \
        "Xdpre pre_i vdd 0 0 vdd vdd pre sky130_fd_sc_hd__and2_4" \
        "Xdkick kick_i 0 vdd 0 0 vdd vdd kick sky130_fd_sc_hd__o21a_4" \
        "Xdwen wen_i 0 vdd vdd vdd 0 0 vdd vdd wen sky130_fd_sc_hd__o2111a_4" \
        "Xdwle 0 0 vdd wle_i 0 0 vdd vdd wle sky130_fd_sc_hd__and4bb_4"]
}

# sae's other load: the sequencer's sae flop (sdone)
proc model::sae_flop {} {
    return [list "* sae's other load: the sequencer's sae flop" \
                 "Xsdone sae vdd vdd 0 0 vdd vdd sdone sky130_fd_sc_hd__dfrtp_1"]
}

proc model::control {stop measures} {
    variable tmax_ps
    set L [list ".control" "set num_threads=1"]
    lappend L "tran 10p [ns $stop] 0 ${tmax_ps}p"
    lappend L "meas tran vddm find v(vdd) at=0.5n" "let half = vddm/2"
    lappend L {*}$measures
    lappend L ".endc" ".end"
    return $L
}

# ---------------------------------------------------------------------------------------------------------
# The block decks

# Sequencer: writes of 1 and 0 into row 1, then a read of it (the access bench's slowest read: a 0 among 15
# cells storing 1), on its real loads (decoder, replica, the column and seven mirrored), clocked as the access
# bench clocks the macro. The writes give the column's T_FLIP and T_SETTLE; the read's inner edges (go_n, start,
# wgo, the inputs of the output cells) time the driven decks.
proc model::deck_seq {header netlist root} {
    set L [top "Nyaqore model bench: sequencer to its lines, and a column write (T_SEQ ... T_PRE, T_FLIP, T_SETTLE)" \
               $header $netlist $root]
    lappend L "* writes at 4 and 12 ns, a read at 20 ns, 6 ns high"
    lappend L "Vclk clk 0 pwl(0 0 4.000n 0 4.100n {vdd} 10.000n {vdd} 10.100n 0 12.000n 0 12.100n {vdd}\
18.000n {vdd} 18.100n 0 20.000n 0 20.100n {vdd} 26.000n {vdd} 26.100n 0)"
    lappend L "Vrst rst 0 pwl(0 {vdd} 2.000n {vdd} 2.100n 0)"
    lappend L "Vcs cs 0 pwl(0 0 1.000n 0 1.100n {vdd})"
    lappend L "Vwe we 0 pwl(0 0 1.000n 0 1.100n {vdd} 19.000n {vdd} 19.100n 0)"
    lappend L "Vdin din 0 pwl(0 0 1.000n 0 1.100n {vdd} 11.000n {vdd} 11.100n 0)"
    lappend L {*}[address 1]
    lappend L "xseq clk rst cs we sae pre kick wle wen vdd 0 nyq_seq"
    lappend L "xdec a0 a1 a2 a3 wle [join [wls]] vdd 0 nyq_dec"
    lappend L "xrep wle pre kick be wen sae vdd 0 nyq_rep"
    lappend L {*}[column [concat [wls] {pre kick wen sae}]]
    lappend L {*}[cells 1 0]
    set M {}
    foreach {name how} {
        wc "v(clk)=half rise=1 from=11n"      wwle "v(wle)=half rise=1 from=11n"
        wwlef "v(wle)=half fall=1 from=11n"   wpre "v(pre)=half rise=1 from=11n"
        wclkf "v(clk)=half fall=1 from=11n"
        rc "v(clk)=half rise=1 from=19n"      pf "v(pre)=half fall=1 from=19n"
        kr "v(kick)=half rise=1 from=19n"     rwle "v(wle)=half rise=1 from=19n"
        sae "v(sae)=half rise=1 from=19n"     rwlef "v(wle)=half fall=1 from=19n"
        kf "v(kick)=half fall=1 from=19n"     pr "v(pre)=half rise=1 from=19n"
        gon "v(xseq.go_n)=half fall=1 from=19n" start "v(xseq.start)=half rise=1 from=19n"
        wgo "v(xseq.wgo)=half rise=1 from=19n"
    } {
        lappend M "meas tran t_$name when $how"
    }
    foreach {fig expr} {
        t_seq_ns "(t_rwle - t_rc)*1e9"   t_pref_ns "(t_pf - t_rc)*1e9"    t_kick_ns "(t_kr - t_pf)*1e9"
        t_end_ns "(t_rwlef - t_sae)*1e9" t_wseq_ns "(t_wwle - t_wc)*1e9"  t_wr_ns "(t_wwlef - t_wwle)*1e9"
        t_pre_ns "(t_wpre - t_wwlef)*1e9" t_kick_rel_ns "(t_kf - t_pr)*1e9" t_sae_clk_ns "(t_sae - t_rc)*1e9"
        t_wclk_ns "(t_wclkf - t_wwlef)*1e9"
        d_gon_ns "(t_gon - t_rc)*1e9"    d_start_ns "(t_start - t_rc)*1e9" d_wgo_ns "(t_wgo - t_rc)*1e9"
    } {
        lappend M "let $fig = $expr" "echo \"$fig = \$&$fig\""
    }
    # the writes: k = 0 writes 1 over 0 at 4 ns, k = 1 writes 0 over 1 at 12 ns
    foreach k {0 1} t {4 12} {
        set from [ns [expr {$t - 1.0}]]
        set end [ns [expr {$t + 7.5}]]
        set sep [expr {$k ? "v(xcol.xc1.qb) - v(xcol.xc1.q2)" : "v(xcol.xc1.q2) - v(xcol.xc1.qb)"}]
        lappend M "let sep$k = $sep"
        lappend M "meas tran wr$k when v(wl1)=half rise=1 from=$from"
        lappend M "meas tran wf$k when v(wl1)=half fall=1 from=$from"
        lappend M "meas tran x$k when sep$k=0 rise=1 from=$from"
        foreach n {q qb q2 q2b} {
            # k = 0 (writing 1): q and q2 rise
            set dir [expr {(($n in {q q2}) == ($k == 0)) ? "rise" : "fall"}]
            lappend M "meas tran c${k}_$n when v(xcol.xc1.$n)=half $dir=1 from=$from"
            if {$n eq "q"} {
                lappend M "let c${k}_last = c${k}_q"
            } else {
                lappend M "let c${k}_last = (c${k}_last + c${k}_$n + abs(c${k}_last - c${k}_$n))/2"
            }
        }
        lappend M "meas tran fin$k find sep$k at=$end"
        lappend M "let t_flip${k}_ns = (x$k - wr$k)*1e9" "echo \"t_flip${k}_ns = \$&t_flip${k}_ns\""
        lappend M "let t_latch${k}_ns = (c${k}_last - wf$k)*1e9" "echo \"t_latch${k}_ns = \$&t_latch${k}_ns\""
        lappend M "let fin${k}_v = fin$k" "echo \"fin${k}_v = \$&fin${k}_v\""
    }
    lappend L {*}[control 28.0 $M]
    return [join $L \n]\n
}

# Decoder, bitlines and replica to sae (T_DEC, T_BL), one deck: the replica's row and the decoder share wle,
# and the row line's real load is the column itself. The sequencer's output cells drive pre, kick, wen and wle,
# each fed an ideal edge when its input crossed in the sequencer deck's read; the decoder drives the row lines
# of the column and seven mirrored, with their wire; the replica fires sae into eight columns' SAs and the
# sequencer's flop.
proc model::deck_row {header netlist root seq} {
    variable t0_ns
    set L [top "Nyaqore model bench: decoder to the row line (T_DEC), bitlines and replica to sae (T_BL)" \
               $header $netlist $root]
    lappend L {*}[drivers]
    set t $t0_ns
    lappend L [pwl pre_i pre_i 1 [list [expr {$t + [dict get $seq d_gon_ns]}] 0]]
    lappend L [pwl kick_i kick_i 0 [list [expr {$t + [dict get $seq d_start_ns]}] 1]]
    lappend L [pwl wen_i wen_i 0 {}]
    lappend L [pwl wle_i wle_i 0 [list [expr {$t + [dict get $seq d_wgo_ns]}] 1]]
    lappend L "Vdin din 0 0"
    lappend L {*}[address 1]
    lappend L "xdec a0 a1 a2 a3 wle [join [wls]] vdd 0 nyq_dec"
    lappend L "xrep wle pre kick be wen sae vdd 0 nyq_rep"
    lappend L {*}[column [concat [wls] {pre kick wen sae}]]
    lappend L {*}[sae_flop]
    lappend L {*}[cells 1 0]
    set from [ns [expr {$t - 0.5}]]
    set stop [expr {$t + [dict get $seq t_sae_clk_ns] + 1.5}]
    set M {}
    lappend M "meas tran t_pre when v(pre)=half fall=1 from=$from"
    lappend M "meas tran t_kick when v(kick)=half rise=1 from=$from"
    lappend M "meas tran t_wle when v(wle)=half rise=1 from=$from"
    lappend M "meas tran t_wl when v(wl1)=half rise=1 from=$from"
    lappend M "meas tran t_sae when v(sae)=half rise=1 from=$from"
    lappend M "meas tran t_sae10 when v(sae)='0.1*vddm' rise=1 from=$from"
    lappend M "meas tran t_sae90 when v(sae)='0.9*vddm' rise=1 from=$from"
    lappend M "meas tran v_bl find v(bl) when v(sae)=half rise=1 from=$from"
    lappend M "meas tran v_blb find v(blb) when v(sae)=half rise=1 from=$from"
    lappend M "meas tran wl_other max v(wl0) from=$from to=[ns $stop]"
    foreach {fig expr} [list \
        t_dec_ns "(t_wl - t_wle)*1e9" t_bl_ns "(t_sae - t_wl)*1e9" sae_rise_ns "(t_sae90 - t_sae10)*1e9" \
        v_bl_sae_v "v_bl" v_blb_sae_v "v_blb" dv_sae_mv "(v_bl - v_blb)*1e3" wl_other_v "wl_other" \
        d_pre_ns "t_pre*1e9 - [expr {$t + [dict get $seq t_pref_ns]}]" \
        d_kick_ns "t_kick*1e9 - [expr {$t + [dict get $seq t_pref_ns] + [dict get $seq t_kick_ns]}]" \
        d_wle_ns "t_wle*1e9 - [expr {$t + [dict get $seq t_seq_ns]}]"] {
        lappend M "let $fig = $expr" "echo \"$fig = \$&$fig\""
    }
    lappend L {*}[control $stop $M]
    return [join $L \n]\n
}

# SA: the column's SA reads 1 (blb held above bl, sae high 2 ns), then the bitline levels of the row deck at sae,
# released just before sae; sae comes from the replica's output stage into eight columns' SAs and the sequencer's flop.
proc model::deck_sa {header netlist root bl} {
    set v_bl [dict get $bl v_bl_sae_v]
    set v_blb [dict get $bl v_blb_sae_v]
    set L [top "Nyaqore model bench: SA to dout (T_SA)" $header $netlist $root]
    lappend L "* row lines held low by the decoder, precharge off and kick on as in a read"
    foreach w [wls] {
        lappend L "V$w $w 0 0"
    }
    lappend L "Vpre pre 0 0" "Vkick kick 0 {vdd}" "Vwen wen 0 0" "Vdin din 0 0"
    lappend L "* the bitlines held at their levels, released 0.1 ns before each sae"
    lappend L ".model hold_sw sw vt=0.5 vh=0.1 ron=1 roff=1e16"
    lappend L "Vhold hold 0 pwl(0 1 0.9n 1 0.91n 0 3.2n 0 3.21n 1 5.9n 1 5.91n 0)"
    lappend L "Sbl bl bl_s hold 0 hold_sw" "Sblb blb blb_s hold 0 hold_sw"
    # first read: blb above bl by the same difference (a 1); then the bl deck's levels (a 0)
    lappend L "Vbl_s bl_s 0 pwl(0 $v_blb 3.5n $v_blb 3.6n $v_bl)"
    lappend L "Vblb_s blb_s 0 pwl(0 $v_bl 3.5n $v_bl 3.6n $v_blb)"
    lappend L "* sae from the replica's output inverter (nyq_rep Xo2p/Xo2n)"
    lappend L "Vfb fb 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 3.0n 0 3.05n {vdd} 6.0n {vdd} 6.05n 0)"
    lappend L "Xo2p sae fb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    lappend L "Xo2n sae fb 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    lappend L {*}[column {sae}]
    lappend L {*}[sae_flop]
    lappend L {*}[cells 1 0]
    set M {}
    lappend M "meas tran d_first find v(dout) at=5.8n"
    lappend M "meas tran t_sae when v(sae)=half rise=1 from=5.9n"
    lappend M "meas tran t_dout when v(dout)=half fall=1 from=5.9n"
    lappend M "meas tran d_end find v(dout) at=9.9n"
    lappend M "let dout_first = d_first/vddm" {echo "dout_first = $&dout_first"}
    lappend M "let dout_end = d_end/vddm" {echo "dout_end = $&dout_end"}
    lappend M "let t_sa_ns = (t_dout - t_sae)*1e9" {echo "t_sa_ns = $&t_sa_ns"}
    lappend L {*}[control 10.0 $M]
    return [join $L \n]\n
}

# Writes a deck (the drawn column's inner-net names mended where the netlist is extracted) and runs it in dir.
# Returns the figures that it printed.
proc model::run {dir name text netlist} {
    if {[spice::flat_col $netlist]} {
        set text [spice::col_names $text xcol]
    }
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    set log [spice::run $deck $dir {^\s*[a-z_][a-z_0-9]* = } "the $name deck" "no figure printed"]
    return [figures $log]
}

# ---------------------------------------------------------------------------------------------------------
# The model in Icarus

# Compiles the model and its bench with the parameters (dict NAME value) into dir; returns the vvp file.
proc model::compile {root dir params} {
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "iverilog and vvp are not on PATH: the model cannot run"
    }
    set args {}
    dict for {k v} $params {
        lappend args -Pnyq_model_tb.$k=$v
    }
    set vvp [file join $dir nyq_model_tb.vvp]
    exec iverilog -g2012 -o $vvp -s nyq_model_tb {*}$args \
        [file join $root model nyq_macro.sv] [file join $root model nyq_array.sv] \
        [file join $root benches model nyq_model_tb.sv] 2>@1
    return $vvp
}

# Runs the compiled bench (extra plusargs given); returns its output. A $fatal or a missing error count fails.
proc model::simulate {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} out]} {
        error "the model's bench failed: $out"
    }
    if {![regexp -line {^model_errors = 0$} $out]} {
        error "the model's bench ended without a clean error count: $out"
    }
    return $out
}

# Model parameters from the block figures (dict of figure -> value) and the Qcrit figures.
proc model::params {blocks qc} {
    set p [dict create]
    foreach {name fig} {
        T_SEQ t_seq_ns T_DEC t_dec_ns T_BL t_bl_ns T_SA t_sa_ns T_PREF t_pref_ns T_KICK t_kick_ns T_END t_end_ns
        T_WSEQ t_wseq_ns T_WR t_wr_ns T_PRE t_pre_ns T_FLIP t_flip_ns T_SETTLE t_settle_ns
    } {
        dict set p $name [fmt [dict get $blocks $fig]]
    }
    foreach node {q qb q2 q2b} {
        foreach bit {0 1} {
            dict set p QCRIT_[string toupper $node]_$bit [fmt [dict get $qc qcrit_${node}_${bit}_fc]]
        }
    }
    dict set p L_UM 1.0
    return $p
}
