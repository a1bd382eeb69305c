# offset.tcl: the command bench "offset" of signoff/nyaqore.toml (cell nyq_col), run as `tclsh benches/offset.tcl`
# in the project root once a corner and mismatch sample (architecture, section 7: offset; row sa_offset).
#
# It simulates nyq_col from $SIGNOFF_NETLIST under $SIGNOFF_HEADER (models with the sample's mismatch seed,
# .temp, .param vdd) in $SIGNOFF_DIR. The column's cells are in hold (all wl = 0, pre = kick = we = din = 0);
# bl and blb are driven by ideal sources at common mode -0.1 V and difference d = v(bl) - v(blb); nyq_pre's
# equaliser is on at kick = 0 and only passes current between the two ideal sources.
# Each trial is one transient: a first sae pulse with bl 100 mV above blb sets dout to 0 (checked), then a second
# sae pulse at d; dout is read just before sae falls and again after it (the latch must hold it). dout = 1 when
# blb > bl, so dout(-80 mV) must be 1 and dout(+80 mV) 0 (checked first); then a bisection of a fixed count of
# steps (BISECT_STEPS: 160 mV / 2^14 = 10 uV) keeps dout(lo) = 1 and dout(hi) = 0. The search runs inside one
# ngspice process (alter of the source, no re-parse, so the sample's mismatch stays the same) and prints one
# line a trial; this script checks every trial and replays the bisection from the printed outcomes.
# It prints "vos_mv = X": the signed d at which dout changes, (lo + hi) / 2, in mV. Other lines start with "#".
# It exits non-zero on a missing variable or file, an ngspice failure or error line, a failed measure, a missing
# or unparsed trial line, a dout not at a rail, a latch that did not hold, or no transition within the range.

set BISECT_STEPS 14
set RANGE_V 0.08
set VCM -0.1

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: this bench is run by signoff (signoff sim signoff/nyaqore.toml offset)"
    }
    return $::env($name)
}

proc slurp {path} {
    return [spice::slurp $path]
}

# The deck: one transient a trial, the bisection in ngspice's control language.
proc deck_text {header netlist steps range vcm} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @TRIALS@ [expr {$steps + 2}] @RANGE@ $range @VCM@ $vcm] {* offset of the column's sense amplifier: fixed-count bisection on d = v(bl) - v(blb) (benches/offset.tcl)
.include "@HEADER@"
.include "@NETLIST@"
.option num_threads=1
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
* column in hold: every row line, pre, kick, we and din at 0
Vwl wl 0 0
Vpre pre 0 0
Vkick kick 0 0
Vwe we 0 0
Vdin din 0 0
* bl = vcm + (d + f)/2, blb = vcm - (d + f)/2; f = +0.1 V through the first sae pulse sets dout to 0
Vf f 0 pwl(0 0.1 2.3n 0.1 2.5n 0)
Vd d 0 0
Bbl bl 0 v=@VCM@+(v(d)+v(f))/2
Bblb blb 0 v=@VCM@-(v(d)+v(f))/2
* sae: first pulse 0.25-2.2 ns (preset), second 3.05-7 ns (the trial: 4 ns leaves room for a slow decision
* near the threshold)
Vsae sae 0 pwl(0 0 0.2n 0 0.25n {vdd} 2.2n {vdd} 2.25n 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0)
xcol bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre kick we din sae dout vdd vdda 0 nyq_col
* output load (architecture, section 6)
Cdout dout 0 10f
.control
set num_threads=1
let lo = -@RANGE@
let hi = @RANGE@
let k = 0
let dtry = 0
* the two ends first, then the bisection: one trial each
repeat @TRIALS@
  if k = 0
    let dtry = lo
  else
    if k = 1
      let dtry = hi
    else
      let dtry = (lo+hi)/2
    end
  end
  alter vd dc = $&dtry
  tran 5p 7.45n
  let dpre = -1
  let dhigh = -1
  let dheld = -1
  meas tran dpre find v(dout) at=2.9n
  meas tran dhigh find v(dout) at=6.95n
  meas tran dheld find v(dout) at=7.4n
  let vsup = v(vdd)[0]
  echo @off $&k $&dtry $&dpre $&dhigh $&dheld $&vsup
  if k > 1
    if dheld > vsup/2
      let lo = dtry
    else
      let hi = dtry
    end
  end
  let k = k + 1
  destroy all
end
echo @offdone
.endc
.end
}]
}

source [file join [file dirname [file normalize [info script]]] spice_run.tcl]
proc run_ngspice {deck dir} {
    return [spice::run $deck $dir {^@offdone} "the offset search" "ngspice did not finish the search"]
}

proc number {what text} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$what is '$text', not a number"
    }
    return [expr {double($text)}]
}

# A dout level as 0 or 1; anything between 10 % and 90 % of the supply is an error.
proc level {what v vsup} {
    if {$v > 0.9 * $vsup} {
        return 1
    } elseif {$v < 0.1 * $vsup && $v > -0.1 * $vsup} {
        return 0
    }
    error "$what = $v V is not at a rail (supply $vsup V)"
}

proc main {} {
    global BISECT_STEPS RANGE_V VCM
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        set v($name) [require $name]
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $v($name)]} {
            error "$name names $v($name), which cannot be read"
        }
    }
    set vdd_env [number SIGNOFF_VDD $v(SIGNOFF_VDD)]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none (no mismatch)"}]
    set dir [file normalize $v(SIGNOFF_DIR)]
    file mkdir $dir
    set deck [file join $dir offset.sp]
    set f [open $deck w]
    puts -nonewline $f [deck_text [file normalize $v(SIGNOFF_HEADER)] [file normalize $v(SIGNOFF_NETLIST)] $BISECT_STEPS $RANGE_V $VCM]
    close $f
    puts "# offset of nyq_col's SA at corner $corner, seed $seed: common mode $VCM V, d in +-[expr {$RANGE_V * 1e3}] mV,\
          $BISECT_STEPS bisection steps ([format %.4f [expr {2e3 * $RANGE_V / (1 << $BISECT_STEPS)}]] mV)"
    flush stdout
    set text [run_ngspice $deck $dir]

    set trials {}
    foreach line [split $text \n] {
        if {[regexp {^@off\s+(.*)$} $line -> rest]} {
            if {[llength $rest] != 6} {
                error "unparsed trial line '$line'; see [file rootname $deck].log"
            }
            lappend trials $rest
        }
    }
    if {[llength $trials] != $BISECT_STEPS + 2} {
        error "[llength $trials] trial lines, expected [expr {$BISECT_STEPS + 2}]; see [file rootname $deck].log"
    }
    # Replay: the ends, then the bisection, from the printed outcomes.
    set lo [expr {-$RANGE_V}]
    set hi $RANGE_V
    set n 0
    foreach trial $trials {
        lassign $trial k d pre high held vsup
        set k [number "trial number" $k]
        set d [number "d of trial $n" $d]
        set vsup [number "supply of trial $n" $vsup]
        if {$k != $n} {
            error "trial $n printed as number $k"
        }
        if {abs($vsup - $vdd_env) > 1e-6} {
            error "the deck's supply is $vsup V, SIGNOFF_VDD is $vdd_env V: the header's vdd did not reach the deck"
        }
        set want [expr {$n == 0 ? $lo : ($n == 1 ? $hi : ($lo + $hi) / 2.0)}]
        # ngspice's echo prints six digits: compare to that, and go on with the exact value
        if {abs($d - $want) > 1e-9 + 2e-5 * abs($want)} {
            error "trial $n ran at d = $d V, the bisection asks for $want V"
        }
        set d $want
        if {[level "dout after the preset pulse (trial $n)" [number "dout after the preset (trial $n)" $pre] $vsup] != 0} {
            error "the preset pulse (bl 100 mV above blb) did not set dout to 0 in trial $n"
        }
        set out [level "dout before sae fell (trial $n, d = $d V)" [number "dout before sae fell (trial $n)" $high] $vsup]
        set kept [level "dout after sae fell (trial $n, d = $d V)" [number "dout after sae fell (trial $n)" $held] $vsup]
        if {$out != $kept} {
            error "dout changed when sae fell in trial $n (d = $d V): the output latch did not hold"
        }
        if {$n == 0 && $out != 1} {
            error "no transition within the range: dout = 0 at d = $d V (blb above bl), expected 1"
        }
        if {$n == 1 && $out != 0} {
            error "no transition within the range: dout = 1 at d = $d V (bl above blb), expected 0"
        }
        if {$n > 1} {
            if {$out} {
                set lo $d
            } else {
                set hi $d
            }
        }
        puts "# trial $n: d = [format %+.4f [expr {$d * 1e3}]] mV, dout $out"
        incr n
    }
    set vos [expr {($lo + $hi) / 2.0 * 1e3}]
    puts "vos_mv = [format %.4f $vos]"
}

if {[catch main msg]} {
    puts stderr "offset.tcl: $msg"
    puts "# offset.tcl failed: $msg"
    exit 1
}
