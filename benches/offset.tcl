# offset.tcl: SA offset on the column's own floating bitlines (command benches "offset" and "offset_b")
# usage: tclsh benches/offset.tcl [PATTERN ...]   patterns a and b, both when none is named

namespace eval offset {
    # bisection: 72 fC in 2^13 steps, 0.009 fC (about 0.1 mV on the bitlines at tt)
    variable steps 13
    # q range, fC: at tt about +-400 mV on the bitlines. At 1.62 V, -40 C the kicked bitlines are held near their
    # level in some mismatch samples, so that little of the charge reaches their difference (9 fC gave 8.9 mV at
    # sf_cold in one), hence the wide range
    variable range_fc 36.0
    # a: 15 qb nodes on bl (the slowest read's data); b: its mirror
    variable known {a b}
    variable patterns {a b}
    # cell 0's stored value; cells 1..15 store the other
    variable cell0 {a 0 b 1}
    # one trial, ns: 6 ns of sae before pre rises. A trial whose SA has not decided by then runs again with
    # 46 ns of sae (t_long later): the bisection puts its last trials within a fraction of a millivolt of the
    # threshold, where the balanced latch resolves slowly at 1.62 V, -40 C (a third to a half of the trials at
    # sf_cold and fs_cold take the long window).
    variable t_pre_fall 0.5
    variable t_kick 0.7
    variable t_pulse 1.3
    variable t_sae 2.0
    variable t_decided 8.0
    variable t_pre_rise 8.1
    variable t_kick_fall 8.3
    variable t_sae_fall 8.6
    variable t_held 9.0
    variable t_stop 9.1
    variable t_long 40.0
    variable edge 0.1
    # largest internal step, ps: 25 ps moved the offset of one sample by 0.1 mV against 10 ps (50 ps: 0.5 mV)
    variable tmax_ps 25
}

source [file join [file dirname [file normalize [info script]]] spice_run.tcl]

proc offset::require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: this bench is run by signoff (signoff sim signoff/nyaqore.toml offset)"
    }
    return $::env($name)
}

proc offset::number {what text} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$what is '$text', not a number"
    }
    return [expr {double($text)}]
}

# level of a node: 0, 1, or an error
proc offset::level {what v vsup} {
    if {$v > 0.9 * $vsup && $v < 1.1 * $vsup} {
        return 1
    } elseif {$v < 0.1 * $vsup && $v > -0.1 * $vsup} {
        return 0
    }
    error "$what = $v V is not at a rail (supply $vsup V)"
}

# the line that fell: 0 for sn (dout = 1), 1 for rn; from the lowest sn and rn in the next to last ns of sae, where
# one must be low and the other above half the supply
proc offset::decided {what snmin rnmin vsup} {
    set slow [expr {$snmin < 0.1 * $vsup}]
    set rlow [expr {$rnmin < 0.1 * $vsup}]
    if {$slow == $rlow || ($slow && $rnmin < 0.5 * $vsup) || ($rlow && $snmin < 0.5 * $vsup)} {
        error "$what: the SA did not decide (lowest sn $snmin V, lowest rn $rnmin V in the next to last ns of sae, supply $vsup V)"
    }
    return [expr {$slow ? 0 : 1}]
}

# q interval after the outcomes so far
proc offset::bisect {outcomes range} {
    set lo [expr {-$range}]
    set hi $range
    foreach out [lrange $outcomes 2 end] {
        set mid [expr {($lo + $hi) / 2.0}]
        if {$out} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [list $lo $hi]
}

# cells' .ic from the deck parameter cell0: one process runs both patterns (alterparam, reset)
proc offset::ic_lines {} {
    set lines {}
    for {set k 0} {$k < 16} {incr k} {
        set s [expr {$k == 0 ? "cell0" : "(1-cell0)"}]
        lappend lines ".ic v(xcol.xc$k.q)={vdd*$s} v(xcol.xc$k.qb)={vdd*(1-$s)} v(xcol.xc$k.q2)={vdd*$s} v(xcol.xc$k.q2b)={vdd*(1-$s)}"
    }
    return [join $lines \n]
}

proc offset::pwl {points} {
    set out {}
    foreach {t v} $points {
        lappend out "${t}n" $v
    }
    return "pwl([join $out { }])"
}

# pre, kick and sae as pwl point lists (ns, V; {vdd} or a number for the supply), their window ending t_end later
proc offset::window {vdd t_end} {
    foreach v {t_pre_fall t_kick t_sae t_pre_rise t_kick_fall t_sae_fall edge} {
        set $v [set offset::$v]
    }
    set e $edge
    set r [expr {$t_pre_rise + $t_end}]
    set k [expr {$t_kick_fall + $t_end}]
    set f [expr {$t_sae_fall + $t_end}]
    return [list \
        [list 0 $vdd $t_pre_fall $vdd [expr {$t_pre_fall + $e}] 0 $r 0 [expr {$r + $e}] $vdd] \
        [list 0 0 $t_kick 0 [expr {$t_kick + $e}] $vdd $k $vdd [expr {$k + $e}] 0] \
        [list 0 0 $t_sae 0 [expr {$t_sae + $e}] $vdd $f $vdd [expr {$f + $e}] 0]]
}

# ngspice's alter of the three sources to the window ending t_end later
proc offset::alter_window {t_end} {
    set lines {}
    foreach src {vpre vkick vsae} points [window {$&vsup} $t_end] {
        set out {}
        foreach {t v} $points {
            lappend out "[format %.4g $t]n" $v
        }
        lappend lines "alter @${src}\[pwl\] = \[ [join $out { }] \]"
    }
    return [join $lines "\n    "]
}

# one trial's run and measures with its window ending t_end later. The SA's state is read in the next to last
# ns of sae (the lowest sn and rn there), so that dout has had a ns to follow it when it is read; near its
# threshold the latch first lifts both a and b, so sn and rn may both dip before one of them wins.
proc offset::trial_run {t_end} {
    set t [expr {$offset::t_decided + $t_end}]
    return [string map [list @TFROM@ [expr {$t - 2.0}]n @TTO@ [expr {$t - 1.0}]n @TDEC@ ${t}n \
        @THELD@ [expr {$offset::t_held + $t_end}]n @TSTOP@ [expr {$offset::t_stop + $t_end}]n @STEP@ 10p \
        @TMAX@ ${offset::tmax_ps}p] {tran @STEP@ @TSTOP@ 0 @TMAX@
  let half = v(vdd)[0]/2
  let dbits = v(bl) - v(blb)
  let dsae = 99
  let ddec = -1
  let dheld = -1
  let snmin = -1
  let rnmin = -1
  let q0 = -1
  let q1 = -1
  meas tran dsae find dbits when v(sae)=half rise=1
  meas tran ddec find v(dout) at=@TDEC@
  meas tran dheld find v(dout) at=@THELD@
  meas tran snmin min v(xcol.xsa.sn) from=@TFROM@ to=@TTO@
  meas tran rnmin min v(xcol.xsa.rn) from=@TFROM@ to=@TTO@
  meas tran q0 find v(xcol.xc0.q) at=@THELD@
  meas tran q1 find v(xcol.xc1.q) at=@THELD@
  let vsup = v(vdd)[0]}]
}

# deck
proc offset::deck_text {header netlist} {
    variable steps
    variable range_fc
    variable patterns
    variable cell0
    variable t_pulse
    variable t_long
    set sources {}
    foreach points [window {{vdd}} 0] {
        lappend sources [pwl $points]
    }
    lassign $sources pre kick sae
    # unit pulse of 0.35 ns area: 0.05 ns edges, 0.3 ns flat
    set p0 $t_pulse
    set shape [pwl [list 0 0 $p0 0 [expr {$p0 + 0.05}] 1 [expr {$p0 + 0.35}] 1 [expr {$p0 + 0.4}] 0]]
    set loop {}
    set first 1
    foreach pattern $patterns {
        if {!$first} {
            append loop "alterparam cell0=[dict get $cell0 $pattern]\nreset\n"
        }
        set first 0
        # "decided" in the loop is offset::decided's rule (one of sn and rn low, the other above half the
        # supply); a trial that fails it runs again with the long window, and offset::judge checks it after
        append loop [string map [list @PAT@ $pattern @TRIALS@ [expr {$steps + 2}] @RANGE@ $range_fc \
            @RUN@ [trial_run 0] @RUNLONG@ [trial_run $t_long] @LONG@ [alter_window $t_long] @SHORT@ [alter_window 0]] {
let lo = -@RANGE@
let hi = @RANGE@
let k = 0
let qtry = 0
repeat @TRIALS@
  if k = 0
    let qtry = lo
  else
    if k = 1
      let qtry = hi
    else
      let qtry = (lo+hi)/2
    end
  end
  alter vq dc = $&qtry
  @RUN@
  let decided = 0
  if snmin < 0.1*vsup
    if rnmin > 0.5*vsup
      let decided = 1
    end
  end
  if rnmin < 0.1*vsup
    if snmin > 0.5*vsup
      let decided = 1
    end
  end
  if decided = 0
    echo @long @PAT@ $&k
    @LONG@
    destroy all
    @RUNLONG@
    @SHORT@
  end
  echo @off @PAT@ $&k $&qtry $&dsae $&ddec $&dheld $&snmin $&rnmin $&q0 $&q1 $&vsup
  if k > 1
    if dheld > vsup/2
      let lo = qtry
    else
      let hi = qtry
    end
  end
  let k = k + 1
  destroy all
end
}]
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @IC@ [ic_lines] @CELL0@ [dict get $cell0 [lindex $patterns 0]] \
        @PRE@ $pre @KICK@ $kick @SAE@ $sae @SHAPE@ $shape @LOOP@ $loop] {* offset of the column's SA on its floating bitlines (benches/offset.tcl)
.include "@HEADER@"
.include "@NETLIST@"
* noopiter: the direct operating point fails on the floating bitlines in every trial; gmin stepping first
.option num_threads=1 noopiter
.param cell0=@CELL0@
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
* row lines, we, din low: no cell is read or written
Vwl wl 0 0
Vwe we 0 0
Vdin din 0 0
* pre, kick and sae with the sequencer's order and real edges; sae is still high when pre rises
Vpre pre 0 @PRE@
Vkick kick 0 @KICK@
Vsae sae 0 @SAE@
* bench-only charge: q fC into bl and out of blb, zero before sae
Vshape shape 0 @SHAPE@
Vq qamp 0 0
Bqbl 0 bl i=v(qamp)*1e-15*v(shape)/0.35e-9
Bqblb blb 0 i=v(qamp)*1e-15*v(shape)/0.35e-9
* kick enables from the macro's detector
xkdet be bw vdd 0 nyq_kdet
xcol bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre kick be bw we din sae dout vdd vdda 0 nyq_col
* output load (architecture, section 6)
Cdout dout 0 10f
@IC@
* the SA's output latch set (dout low): left to the operating point, this bistable pair made every method of
* ngspice's operating-point search fail in some mismatch samples; each trial's sae sets it again
.ic v(xcol.xsa.qr)={vdd} v(dout)=0
.control
set num_threads=1
save v(vdd) v(bl) v(blb) v(sae) v(dout) v(xcol.xsa.sn) v(xcol.xsa.rn) v(xcol.xc0.q) v(xcol.xc1.q)
@LOOP@
echo @offdone
.endc
.end
}]
}

# trial lines by pattern
proc offset::parse {text} {
    variable patterns
    set trials [dict create]
    foreach p $patterns {
        dict set trials $p {}
    }
    foreach line [split $text \n] {
        if {[regexp {^@off\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 11} {
                error "unparsed trial line '$line'"
            }
            set p [lindex $rest 0]
            if {![dict exists $trials $p]} {
                error "trial line of unknown pattern '$p': '$line'"
            }
            dict lappend trials $p [lrange $rest 1 end]
        }
    }
    return $trials
}

# trials run again with the long window, as "pattern k" pairs
proc offset::long_trials {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^@long\s+(\S+)\s+(\S+)\s*$} $line -> p k]} {
            lappend out [list $p [expr {int($k)}]]
        }
    }
    return $out
}

# signed offset of one pattern, V: mean of d at the last dout = 1 and the last dout = 0
# trial: k q d dout held snmin rnmin q0 q1 vsup
proc offset::judge {pattern trials vdd} {
    variable steps
    variable range_fc
    variable cell0
    if {[llength $trials] != $steps + 2} {
        error "pattern $pattern: [llength $trials] trial lines, expected [expr {$steps + 2}]"
    }
    set stored0 [dict get $cell0 $pattern]
    set outcomes {}
    set d_lo {}
    set d_hi {}
    set n 0
    foreach trial $trials {
        lassign $trial k q d out held snmin rnmin q0 q1 vsup
        set tag "pattern $pattern, trial $n"
        foreach name {k q d out held snmin rnmin q0 q1 vsup} {
            set $name [number "$name of $tag" [set $name]]
        }
        if {$k != $n} {
            error "$tag printed as number $k"
        }
        if {abs($vsup - $vdd) > 1e-6} {
            error "$tag: the deck's supply is $vsup V, not $vdd V: the header's vdd did not reach the deck"
        }
        lassign [bisect $outcomes $range_fc] lo hi
        set want [expr {$n == 0 ? $lo : ($n == 1 ? $hi : ($lo + $hi) / 2.0)}]
        # ngspice's echo prints six digits
        if {abs($q - $want) > 1e-9 + 2e-5 * abs($want)} {
            error "$tag ran at q = $q fC, the bisection asks for $want fC"
        }
        if {abs($d) > 1.0} {
            error "$tag: no bitline difference measured at sae (d = $d V)"
        }
        if {[level "$tag: cell 0's q" $q0 $vsup] != $stored0 || [level "$tag: cell 1's q" $q1 $vsup] != 1 - $stored0} {
            error "$tag: the cells do not hold pattern $pattern (cell 0 q = $q0 V, cell 1 q = $q1 V)"
        }
        set o [level "$tag: dout before pre rose" $out $vsup]
        set h [level "$tag: dout after sae fell" $held $vsup]
        if {$o != $h} {
            error "$tag: dout changed after the decision (pre rising or sae falling): the output latch did not hold"
        }
        # decided, and dout follows it
        set s [decided $tag $snmin $rnmin $vsup]
        if {$o != (1 - $s)} {
            error "$tag: dout = $o, but the SA's [expr {$s ? {reset} : {set}}] line fell"
        }
        if {$n == 0 && $o != 1} {
            error "pattern $pattern: no change within the range: dout = 0 at q = $q fC (d = $d V, blb above bl)"
        }
        if {$n == 1 && $o != 0} {
            error "pattern $pattern: no change within the range: dout = 1 at q = $q fC (d = $d V, bl above blb)"
        }
        if {$o} {
            set d_lo $d
        } else {
            set d_hi $d
        }
        lappend outcomes $o
        incr n
    }
    if {$d_lo >= $d_hi} {
        error "pattern $pattern: d where dout = 1 ($d_lo V) is not below d where dout = 0 ($d_hi V): the bitlines did not follow q"
    }
    return [expr {($d_lo + $d_hi) / 2.0}]
}

# figures
proc offset::figures {vos} {
    variable patterns
    set lines {}
    set worst {}
    foreach p $patterns {
        if {![dict exists $vos $p]} {
            error "no offset for pattern $p"
        }
        set mv [expr {[dict get $vos $p] * 1e3}]
        lappend lines "vos_${p}_mv = [format %.4f $mv]"
        lappend lines "scaled_vos_${p}_mv = [format %.4f [expr {$mv * 4.0 / 3.0}]]"
        lappend lines "scaled_negative_vos_${p}_mv = [format %.4f [expr {-$mv * 4.0 / 3.0}]]"
        if {$worst eq "" || abs($mv) > $worst} {
            set worst [expr {abs($mv)}]
        }
    }
    if {"a" in $patterns} {
        lappend lines "vos_mv = [format %.4f [expr {[dict get $vos a] * 1e3}]]"
    }
    lappend lines "vos_worst_abs_mv = [format %.4f $worst]"
    return $lines
}

proc offset::main {{argv {}}} {
    variable patterns
    variable known
    if {[llength $argv] > 0} {
        foreach p $argv {
            if {$p ni $known || [llength [lsearch -all -exact $argv $p]] > 1} {
                error "usage: tclsh benches/offset.tcl \[PATTERN ...\], each of '$known' at most once, not '$argv'"
            }
        }
        set patterns $argv
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        set v($name) [require $name]
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $v($name)]} {
            error "$name names $v($name), which cannot be read"
        }
    }
    set vdd [number SIGNOFF_VDD $v(SIGNOFF_VDD)]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none (no mismatch)"}]
    set dir [file normalize $v(SIGNOFF_DIR)]
    file mkdir $dir
    set deck [file join $dir offset.sp]
    set f [open $deck w]
    set text [deck_text [file normalize $v(SIGNOFF_HEADER)] [file normalize $v(SIGNOFF_NETLIST)]]
    if {[spice::flat_col $v(SIGNOFF_NETLIST)]} {
        set text [spice::col_names $text xcol]
    }
    puts -nonewline $f $text
    close $f
    puts "# offset of nyq_col's SA on floating bitlines at corner $corner, seed $seed: q in +-$offset::range_fc fC,\
          $offset::steps bisection steps, patterns $patterns"
    flush stdout
    set text [spice::run $deck $dir {^@offdone} "the offset search" "ngspice did not finish the search"]
    set trials [parse $text]
    set long [long_trials $text]
    set vos [dict create]
    foreach p $patterns {
        dict set vos $p [judge $p [dict get $trials $p] $vdd]
        foreach t [dict get $trials $p] {
            lassign $t k q d out
            set note [expr {[list $p [expr {int($k)}]] in $long ? " (undecided after [expr {$offset::t_decided - $offset::t_sae}] ns of sae, run again with [expr {$offset::t_decided + $offset::t_long - $offset::t_sae}] ns)" : ""}]
            puts "# $p trial $k: q = [format %+.4f $q] fC, d = [format %+.3f [expr {$d * 1e3}]] mV, dout [expr {$out > $vdd / 2}]$note"
        }
    }
    foreach line [figures $vos] {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {offset::main $::argv} msg]} {
        puts stderr "offset.tcl: $msg"
        puts "# offset.tcl failed: $msg"
        exit 1
    }
}
