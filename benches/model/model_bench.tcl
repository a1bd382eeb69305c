# model_bench.tcl: the model command bench at one corner: block runs, the model in Icarus, the macro's read

set here [file dirname [file normalize [info script]]]
source [file join $here model_lib.tcl]
source [file join [file dirname $here] qcrit qcrit_lib.tcl]

# The qcrit bench's search, coarser: 5 % steps in place of 1 %, and an 8T floor at the 6T's lowest Qcrit in
# place of 1 % of it (an 8T case that flips there is printed at that floor, so the ratio row still fails): eight
# 8T decks in place of twelve. The bound stays at 12 x the 6T's lowest.
set qcrit::tol 0.05
set qcrit::floor_factor 1.0

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: this bench is run by signoff (make model)"
    }
    return $::env($name)
}

proc say {text} {
    puts "# $text"
    flush stdout
}

proc figure {name value} {
    puts "$name = [model::fmt $value]"
    flush stdout
}

proc main {} {
    set root [pwd]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
        set v($name) [require $name]
    }
    set vdd [qcrit::check_number SIGNOFF_VDD $v(SIGNOFF_VDD) 0.5 3.0]
    set header [file normalize $v(SIGNOFF_HEADER)]
    set netlist [file normalize $v(SIGNOFF_NETLIST)]
    set dir [file normalize $v(SIGNOFF_DIR)]
    file mkdir $dir
    if {![file readable [file join $root build nyq_seq.spice]]} {
        error "build/nyq_seq.spice is missing: make seq"
    }
    set t0 [clock seconds]
    say "model bench at corner $v(SIGNOFF_CORNER): process $v(SIGNOFF_PROCESS), $vdd V, $v(SIGNOFF_TEMP) C"

    # 1. block runs
    set blk [dict create]
    set f [model::run $dir seq [model::deck_seq $header $netlist $root] $netlist]
    set seq [model::need $f {t_seq_ns t_pref_ns t_kick_ns t_end_ns t_wseq_ns t_wr_ns t_pre_ns t_kick_rel_ns
                             t_sae_clk_ns t_wclk_ns d_gon_ns d_start_ns d_wgo_ns
                             t_flip0_ns t_flip1_ns t_latch0_ns t_latch1_ns fin0_v fin1_v} "the sequencer deck"]
    foreach k {t_seq_ns t_pref_ns t_kick_ns t_end_ns t_wseq_ns t_wr_ns t_pre_ns t_kick_rel_ns t_flip0_ns t_flip1_ns} {
        if {[dict get $seq $k] <= 0} {
            error "the sequencer deck gave $k = [dict get $seq $k]: an edge out of order"
        }
    }
    # the read's row pulse ends at sae and the write's by its own timer, not at clk fall (6 ns)
    if {[dict get $seq t_sae_clk_ns] + [dict get $seq t_end_ns] > 5.5} {
        error "the sequencer deck's read ended at clk fall, not at sae"
    }
    if {[dict get $seq t_wclk_ns] < 0.5} {
        error "the sequencer deck's write row pulse ended at clk fall, not by its timer"
    }
    foreach k {0 1} {
        if {[dict get $seq fin${k}_v] < $vdd / 2} {
            error "the sequencer deck's write of [expr {1 - $k}] did not complete"
        }
    }
    set blk [dict merge $blk $seq]
    # the slower of the two writes; a cell already latched when its row line falls settles in no time
    dict set blk t_flip_ns [expr {max([dict get $seq t_flip0_ns], [dict get $seq t_flip1_ns])}]
    dict set blk t_settle_ns [expr {max(0.0, [dict get $seq t_latch0_ns], [dict get $seq t_latch1_ns])}]
    say "sequencer and write done ([expr {[clock seconds] - $t0}] s)"

    set f [model::run $dir row [model::deck_row $header $netlist $root $seq] $netlist]
    set row [model::need $f {t_dec_ns t_bl_ns sae_rise_ns v_bl_sae_v v_blb_sae_v dv_sae_mv wl_other_v
                             d_pre_ns d_kick_ns d_wle_ns} "the row deck"]
    if {[dict get $row dv_sae_mv] <= 0} {
        error "the row deck read the wrong way: bl - blb = [dict get $row dv_sae_mv] mV at sae"
    }
    if {[dict get $row wl_other_v] > $vdd / 2} {
        error "the row deck raised row line 0 too"
    }
    foreach k {t_dec_ns t_bl_ns dv_sae_mv} {
        dict set blk $k [dict get $row $k]
    }
    say "decoder, bitlines and replica done: bl - blb at sae [model::fmt [dict get $row dv_sae_mv]] mV; the\
         driven pre, kick and wle [model::fmt [dict get $row d_pre_ns]], [model::fmt [dict get $row d_kick_ns]]\
         and [model::fmt [dict get $row d_wle_ns]] ns from the sequencer deck's ([expr {[clock seconds] - $t0}] s)"

    set f [model::run $dir sa [model::deck_sa $header $netlist $root $row] $netlist]
    set sa [model::need $f {t_sa_ns dout_first dout_end} "the SA deck"]
    if {[dict get $sa dout_first] < 0.5 || [dict get $sa dout_end] > 0.5} {
        error "the SA deck read wrong: dout [dict get $sa dout_first] x vdd after the 1,\
               [dict get $sa dout_end] x vdd after the 0"
    }
    dict set blk t_sa_ns [dict get $sa t_sa_ns]
    say "SA done ([expr {[clock seconds] - $t0}] s)"

    # Qcrit: the configured column only, and the 6T reference
    set qdir [file join $dir qcrit]
    set ctx [qcrit::context $qdir $header $netlist $vdd $v(SIGNOFF_PROCESS)]
    dict set ctx why [file join $qdir judgements.txt]
    set result [qcrit::run_corner $ctx "" {apply {{kind text} {puts "# Qcrit $kind $text"; flush stdout}}}]
    set qc [dict create]
    foreach line [qcrit::report $result 1.0] {
        if {[regexp {^qcrit_8t_(q|qb|q2|q2b)_([01])_fc = (\S+)$} $line -> node bit x]} {
            dict set qc qcrit_${node}_${bit}_fc $x
        } elseif {[regexp {^(qcrit_6t_(?:q|qb)_[01]_fc|qcrit_6t_min_fc) = (\S+)$} $line -> name x]} {
            dict set qc $name $x
        } elseif {[string match "# 8t*" $line]} {
            puts $line
        }
    }
    set qc [model::need $qc [concat [lmap c [qcrit::all_cases 8t] {
        string cat qcrit_[lindex [qcrit::case_parse $c] 1]_[lindex [qcrit::case_parse $c] 2]_fc
    }] qcrit_6t_min_fc [lmap c [qcrit::all_cases 6t] {string cat qcrit_${c}_fc}]] "the Qcrit search"]
    say "Qcrit done ($qcrit::decks decks, [expr {[clock seconds] - $t0}] s)"

    # 2. the model in Icarus
    set params [model::params $blk $qc]
    set mdir [file join $dir icarus]
    file mkdir $mdir
    set vvp [model::compile $root $mdir $params]
    set out [model::simulate $vvp]
    set mf [model::figures $out]
    set mnames [list t_access_model_ns t_access_sum_ns model_qcrit_min_fc]
    foreach node {q qb q2 q2b} {
        foreach bit {0 1} {
            lappend mnames model_qcrit_${node}_${bit}_fc
        }
    }
    set m [model::need $mf $mnames "the model's bench"]
    set f [open [file join $dir model_params.txt] w]
    dict for {k x} $params {
        puts $f "$k = $x"
    }
    close $f

    # 3. the whole macro's read at the same corner
    set adir [file join $dir access]
    file mkdir $adir
    set env_dir $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $adir
    set failed [catch {exec tclsh [file join $root benches deck.tcl] [file join $root benches access.sp] 2>@1} aout]
    set ::env(SIGNOFF_DIR) $env_dir
    if {$failed} {
        error "the access deck failed: $aout"
    }
    set af [model::need [model::figures $aout] {t_access_ns t_clk_wle_ns t_wle_wl_ns t_wl_sae_ns t_sae_dout_ns
                                                  bits_correct} "the access deck"]
    if {[dict get $af bits_correct] != 16} {
        error "the access deck read [dict get $af bits_correct] of 16 bits right"
    }
    say "access deck done ([expr {[clock seconds] - $t0}] s)"

    # 4. figures
    set tm [dict get $m t_access_model_ns]
    set tx [dict get $af t_access_ns]
    figure access_error_pct [expr {abs($tm - $tx) / $tx * 100.0}]
    figure t_access_model_ns $tm
    figure t_access_ns $tx
    foreach {part tpart} {t_seq_ns t_clk_wle_ns t_dec_ns t_wle_wl_ns t_bl_ns t_wl_sae_ns t_sa_ns t_sae_dout_ns} {
        figure $part [dict get $blk $part]
        figure macro_$tpart [dict get $af $tpart]
    }
    foreach part {t_pref_ns t_kick_ns t_end_ns t_wseq_ns t_wr_ns t_pre_ns t_flip_ns t_settle_ns dv_sae_mv} {
        figure $part [dict get $blk $part]
    }
    foreach node {q qb q2 q2b} {
        foreach bit {1 0} {
            set x [dict get $qc qcrit_${node}_${bit}_fc]
            figure qcrit_${node}_${bit}_fc $x
            figure let_${node}_${bit} [qcrit::let_of $x 1.0]
            figure model_qcrit_${node}_${bit}_fc [dict get $m model_qcrit_${node}_${bit}_fc]
        }
    }
    foreach c [qcrit::all_cases 6t] {
        figure qcrit_${c}_fc [dict get $qc qcrit_${c}_fc]
    }
    set six [dict get $qc qcrit_6t_min_fc]
    figure qcrit_6t_min_fc $six
    figure let_6t_min [qcrit::let_of $six 1.0]
    figure model_qcrit_min_fc [dict get $m model_qcrit_min_fc]
    figure qcrit_ratio_model [expr {[dict get $m model_qcrit_min_fc] / $six}]
    say "wall time at corner $v(SIGNOFF_CORNER): [expr {[clock seconds] - $t0}] s"
}

if {[catch main msg]} {
    puts stderr "model_bench: $msg"
    exit 1
}
