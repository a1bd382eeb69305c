# qcrit_lib.tcl: the critical-charge search
# Strike time constants ta = 200 ps, tb = 50 ps: "Comparing the SEU Robustness of 6T and 8T-SER SRAM cells at
# 16nm", section II, equation (1), after Uznanski et al., "Single event upset and multiple cell upset modeling
# in commercial bulk 65 nm CMOS SRAMs and flip-flops", RADECS 2009.

namespace eval qcrit {
    variable ta_s 200e-12             ;# fall constant ta of the double exponential
    variable tb_s 50e-12              ;# rise constant tb
    variable source_text {ta = 200 ps, tb = 50 ps: "Comparing the SEU Robustness of 6T and 8T-SER SRAM cells\
at 16nm", section II, equation (1), after Uznanski et al., "Single event upset and multiple cell upset\
modeling in commercial bulk 65 nm CMOS SRAMs and flip-flops", RADECS 2009}
    variable fc_per_let_um 10.4       ;# fC of collected charge per um of depth per MeV cm2/mg
    variable processes {tt ss ff sf fs}
    variable nodes {8t {q qb q2 q2b} 6t {q qb}}
    variable rows 16                  ;# cells in the column of nyq_col
    variable tol 0.01                 ;# search resolution: hi/lo <= 1 + tol
    variable bound_factor 12.0        ;# 8T bound: 12 x the 6T's lowest Qcrit at the corner
    variable floor_factor 0.01        ;# 8T floor: 1 % of the 6T's lowest Qcrit
    variable floor6_fc 0.2            ;# 6T search range in fC (tt gave 24.5 and 118 fC); a 6T case
    variable bound6_fc 200.0          ;# outside it stops the bench
    # Timeline (ns). Strike at t_strike, judged 2.5 ns later; 8T read: pre falls, kick 0.2 ns later, wle
    # 0.3 ns after the kick for 1.5 ns, pre back 0.3 ns after wle falls, kick back 0.2 ns after pre; judged
    # 1.5 ns after wle falls.
    variable t {
        init 0.1 strike 0.2 check1 2.7 edge 0.05
        pre_fall 2.8 kick_rise 3.0 wle_rise 3.3 wle_fall 4.8 pre_rise 5.1 kick_fall 5.3
        check2 6.3 stop8 6.4 stop6 2.8
    }
    variable tstep_ps 5               ;# print step of tran
    variable tmax_ps 25               ;# largest internal step: the 50 ps rise is resolved by ngspice's own step
                                      ;# control (6T at tt: 2 and 10 ps gave the same Qcrit, 40 ps moved one case
                                      ;# by 0.2 %, under the 1 % search resolution); 25 ps takes a third of 10 ps's time
    variable decks 0                  ;# count of decks written in this process (names the files)
}

# ---------------------------------------------------------------------------------------------------------
# Arguments

proc qcrit::check_kind {kind} {
    variable nodes
    set k [string tolower $kind]
    if {![dict exists $nodes $k]} {
        error "unknown cell kind '$kind': use 8t or 6t"
    }
    return $k
}

proc qcrit::check_node {kind node} {
    variable nodes
    set kind [check_kind $kind]
    set n [string tolower [string trim $node]]
    if {$n ni [dict get $nodes $kind]} {
        set known [lmap x [dict get $nodes $kind] {string map {q Q b b} $x}]
        error "unknown node '$node' of the [string toupper $kind] cell: use one of [join $known {, }]"
    }
    return $n
}

proc qcrit::check_bit {bit} {
    set b [string trim $bit]
    if {$b ne "0" && $b ne "1"} {
        error "stored bit must be 0 or 1, not '$bit'"
    }
    return $b
}

proc qcrit::check_number {what value {min ""} {max ""}} {
    if {![string is double -strict $value]} {
        error "$what must be a number, not '$value'"
    }
    if {$min ne "" && $max ne "" && ($value < $min || $value > $max)} {
        error "$what must lie within $min .. $max, not $value"
    }
    if {$min ne "" && $max eq "" && $value < $min} {
        error "$what must be at least $min, not $value"
    }
    return $value
}

proc qcrit::check_row {row} {
    variable rows
    if {![string is integer -strict $row] || $row < 0 || $row >= $rows} {
        error "row must be an integer 0 .. [expr {$rows - 1}], not '$row'"
    }
    return $row
}

# Case names: 8t_q2b_1 is node Q2b of the 8T cell storing 1.
proc qcrit::case_id {kind node bit} {
    set kind [check_kind $kind]
    return ${kind}_[check_node $kind $node]_[check_bit $bit]
}

proc qcrit::case_parse {id} {
    set parts [split $id _]
    if {[llength $parts] != 3} {
        error "bad case name '$id': expected KIND_NODE_BIT such as 8t_q2b_1"
    }
    lassign $parts kind node bit
    return [list [check_kind $kind] [check_node $kind $node] [check_bit $bit]]
}

proc qcrit::all_cases {kind} {
    variable nodes
    set kind [check_kind $kind]
    set out {}
    foreach node [dict get $nodes $kind] {
        foreach bit {1 0} {
            lappend out [case_id $kind $node $bit]
        }
    }
    return $out
}

# Stored level (0/1) of a node of a cell storing bit: q and q2 hold the bit, qb and q2b its complement.
proc qcrit::stored {node bit} {
    return [expr {$node in {q q2} ? $bit : 1 - $bit}]
}

# Signed I2 in A for a charge in fC on a node that stores level: positive injects into the node (source
# written "I 0 node"), so a node at 1 is pulled down with -I2.
proc qcrit::strike_amp {q_fc level} {
    variable ta_s
    variable tb_s
    set i2 [expr {$q_fc * 1e-15 / ($ta_s - $tb_s)}]
    return [expr {$level ? -$i2 : $i2}]
}

proc qcrit::let_of {q_fc {l_um 1.0}} {
    variable fc_per_let_um
    check_number "collection depth L (um)" $l_um 1e-3 1e3
    return [expr {$q_fc / ($fc_per_let_um * $l_um)}]
}

# ---------------------------------------------------------------------------------------------------------
# Search

# Fixed count of log-bisection steps that takes hi/lo from bound/floor to at most 1 + tol.
proc qcrit::steps_needed {floor bound tol} {
    check_number "search floor" $floor 1e-300
    check_number "search bound" $bound $floor
    check_number "search tolerance" $tol 1e-6 1.0
    if {$bound <= $floor} {
        error "search bound $bound must lie above its floor $floor"
    }
    set n 0
    # the margin keeps rounding of the last midpoint from leaving hi/lo a hair above 1 + tol
    while {pow($bound / double($floor), pow(0.5, $n)) > (1.0 + $tol) * (1.0 - 1e-9)} {
        incr n
    }
    return $n
}

# One call of the callback: flips is a command prefix, called with a list of {case charge_fC} pairs; it
# returns a dict case -> 0 (survived) or 1 (flipped) with exactly those cases.
proc qcrit::ask {flips pairs} {
    if {![llength $pairs]} {
        return {}
    }
    set answer [uplevel #0 [list {*}$flips $pairs]]
    if {[catch {dict size $answer}]} {
        error "the flip callback returned '$answer', not a dict of case -> 0/1"
    }
    foreach pair $pairs {
        set c [lindex $pair 0]
        if {![dict exists $answer $c]} {
            error "the flip callback gave no answer for case $c at [lindex $pair 1] fC"
        }
        set v [dict get $answer $c]
        if {$v ne "0" && $v ne "1"} {
            error "the flip callback answered '$v' for case $c, not 0 or 1"
        }
    }
    if {[dict size $answer] != [llength $pairs]} {
        error "the flip callback answered [dict size $answer] cases for [llength $pairs] strikes"
    }
    return $answer
}

# Lockstep search. Returns a dict case -> {lo LO hi HI status S steps N}, charges in fC:
#   ok     flipped at hi, survived lo, hi/lo <= 1 + tol
#   never  survived the bound: lo = bound, hi = "" (printed as the bound, flagged)
#   below  flipped at the floor: lo = 0, hi = floor (flagged)
# progress, when given, is a command prefix called with one line of text per step.
proc qcrit::search {cases flips floor bound tol {progress ""}} {
    if {![llength $cases]} {
        error "search: no cases"
    }
    if {[llength [lsort -unique $cases]] != [llength $cases]} {
        error "search: a case is listed twice in '$cases'"
    }
    set n [steps_needed $floor $bound $tol]
    set st [dict create]
    foreach c $cases {
        dict set st $c [dict create lo "" hi "" status "" steps $n]
    }
    set total [expr {$n + 2}]
    # 1: the bound
    set ans [ask $flips [lmap c $cases {list $c $bound}]]
    set active {}
    foreach c $cases {
        if {[dict get $ans $c]} {
            dict set st $c hi $bound
            lappend active $c
        } else {
            dict set st $c lo $bound
            dict set st $c status never
        }
    }
    Note $progress "step 1/$total: bound [format %.5g $bound] fC, [llength $active] of [llength $cases] flipped"
    # 2: the floor
    set ans [ask $flips [lmap c $active {list $c $floor}]]
    set still {}
    foreach c $active {
        if {[dict get $ans $c]} {
            dict set st $c lo 0.0
            dict set st $c hi $floor
            dict set st $c status below
        } else {
            dict set st $c lo $floor
            lappend still $c
        }
    }
    set active $still
    Note $progress "step 2/$total: floor [format %.5g $floor] fC, [llength $active] survived"
    # 3: n log-bisection steps
    for {set i 1} {$i <= $n} {incr i} {
        set pairs {}
        foreach c $active {
            set mid [expr {sqrt([dict get $st $c lo] * [dict get $st $c hi])}]
            lappend pairs [list $c $mid]
        }
        set ans [ask $flips $pairs]
        foreach pair $pairs {
            lassign $pair c mid
            dict set st $c [expr {[dict get $ans $c] ? "hi" : "lo"}] $mid
        }
        Note $progress "step [expr {$i + 2}]/$total: [llength $active] cases bisected"
    }
    foreach c $active {
        set lo [dict get $st $c lo]
        set hi [dict get $st $c hi]
        if {$hi / $lo > 1.0 + $tol} {
            error "search: case $c ended with hi/lo = [expr {$hi / $lo}] above 1 + $tol"
        }
        dict set st $c status ok
    }
    return $st
}

proc qcrit::Note {progress text} {
    if {$progress ne ""} {
        uplevel #0 [list {*}$progress $text]
    }
}

# ---------------------------------------------------------------------------------------------------------
# ngspice runs and their output

# Runs ngspice -b on a deck in dir (benches/spice_run.tcl); returns the log text. Fails on a missing tool, a
# non-zero exit, any error line in the log or its stderr, or a log with no "@qc" result line.
source [file join [file dirname [file dirname [file normalize [info script]]]] spice_run.tcl]
proc qcrit::run_ngspice {deck dir} {
    return [spice::run $deck $dir {^@qc } "the Qcrit search" "ngspice printed no result line"]
}

proc qcrit::Slurp {path} {
    return [spice::slurp $path]
}

# Result lines are "@qc CASE KEY VALUE". Returns a dict {CASE KEY} -> VALUE as printed ("" where the measure
# found nothing). A key printed twice for one case is an error.
proc qcrit::parse_values {text} {
    set vals [dict create]
    foreach line [split $text \n] {
        if {![regexp {^@qc\s+(\S+)\s+(\S+)\s*(.*)$} $line -> c key value]} {
            continue
        }
        set k [list $c $key]
        if {[dict exists $vals $k]} {
            error "result $key of case $c printed twice"
        }
        dict set vals $k [string trim $value]
    }
    return $vals
}

# One measured value as a double, or a clear error: a missing line is a missing waveform or measure, an empty
# or non-numeric value a measure that found no event.
proc qcrit::value {vals c key {where ""}} {
    set at [expr {$where eq "" ? "" : " in $where"}]
    if {![dict exists $vals [list $c $key]]} {
        error "missing waveform: no value of $key for case $c$at"
    }
    set v [dict get $vals [list $c $key]]
    if {![string is double -strict $v]} {
        error "measure $key of case $c found no value$at (printed '$v')"
    }
    if {[string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        error "measure $key of case $c is not finite$at (printed '$v')"
    }
    return [expr {double($v)}]
}

# ---------------------------------------------------------------------------------------------------------
# Corners

# [[corner]] entries of a signoff limits file: a list of dicts name process vdd temp.
proc qcrit::read_corners {path} {
    set corners {}
    set inside 0
    foreach line [split [Slurp $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend corners [dict create]
            }
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> k v]} {
            lset corners end [dict replace [lindex $corners end] $k [string trim $v]]
        }
    }
    foreach c $corners {
        foreach k {name process vdd temp} {
            if {![dict exists $c $k]} {
                error "a \[\[corner\]\] of $path has no $k"
            }
        }
    }
    return $corners
}

# A corner by its name (tt, ss_hot, ...) or by its process (tt ss ff sf fs: the table's corner of that
# process). Returns a dict name process vdd temp. Without a table, tt 27 C 1.8 V (and the processes at it).
proc qcrit::resolve_corner {corners name} {
    variable processes
    set n [string tolower [string trim $name]]
    foreach c $corners {
        if {[dict get $c name] eq $n} {
            return $c
        }
    }
    foreach c $corners {
        if {[dict get $c process] eq $n} {
            return $c
        }
    }
    if {$n in $processes} {
        return [dict create name $n process $n vdd 1.8 temp 27]
    }
    set names [lmap c $corners {dict get $c name}]
    error "unknown corner or process '$name': use a corner ([join $names { }]) or a process ([join $processes { }])"
}

# ---------------------------------------------------------------------------------------------------------
# Decks

# Outside signoff: writes dir/header.spice (the kit's combined models at the process, .temp, .param vdd),
# dir/netlist.spice (.include of each cell file given) and dir/.spiceinit (ngspice start-up as signoff sets
# it for sky130: the kit's BSIM compatibility mode, one thread), and points SPICE_USERINIT_DIR at dir.
# Returns {header netlist}.
proc qcrit::standalone_setup {dir process temp vdd cellfiles} {
    variable processes
    if {[string tolower $process] ni $processes} {
        error "unknown process '$process': use one of [join $processes { }]"
    }
    check_number "temperature (C)" $temp -273 300
    check_number "supply (V)" $vdd 0.5 3.0
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: the kit's models cannot be found"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "the kit's models are missing: $lib"
    }
    foreach path $cellfiles {
        if {![file readable $path]} {
            error "the cell file $path is missing"
        }
    }
    file mkdir $dir
    set header [file join $dir header.spice]
    set f [open $header w]
    puts $f "* qcrit header: process $process, $temp C, $vdd V"
    puts $f ".lib \"$lib\" [string tolower $process]"
    puts $f ".temp $temp"
    puts $f ".param vdd=$vdd"
    close $f
    set netlist [file join $dir netlist.spice]
    set f [open $netlist w]
    foreach path $cellfiles {
        puts $f ".include \"[file normalize $path]\""
    }
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set ::env(SPICE_USERINIT_DIR) [file normalize $dir]
    return [list $header $netlist]
}


# ctx: a dict with dir, header, netlist, vdd (the supply that the header sets, V), row (struck row of the
# column), process. The header sets the models, .temp and .param vdd; the netlist holds the cells.
proc qcrit::context {dir header netlist vdd process {row 0}} {
    variable processes
    foreach {what path} [list header $header netlist $netlist] {
        if {![file readable $path]} {
            error "the $what file '$path' is missing"
        }
    }
    if {[string tolower $process] ni $processes} {
        error "unknown process '$process': use one of [join $processes { }]"
    }
    check_number "supply (V)" $vdd 0.5 3.0
    file mkdir $dir
    return [dict create dir [file normalize $dir] header [file normalize $header] \
                netlist [file normalize $netlist] vdd $vdd row [check_row $row] process $process \
                flat [expr {[catch {spice::flat_col $netlist} flat] ? 0 : $flat}]]
}

proc qcrit::ns {x} {
    return [format %.4gn $x]
}

# Struck-node names in the deck.
proc qcrit::node_path {kind node {cell 0}} {
    if {$kind eq "6t"} {
        return x6.$node
    }
    return xcol.xc$cell.$node
}

# Stored bit of cell i of the column when the struck row r stores bit: a checkerboard around it.
proc qcrit::cell_bit {i r bit} {
    return [expr {(($i - $r) % 2) == 0 ? $bit : 1 - $bit}]
}

# Deck text for one lockstep step: pairs is a list of {case charge_fC}, all of one kind.
proc qcrit::deck {ctx kind pairs} {
    variable t
    variable nodes
    variable rows
    variable tstep_ps
    variable tmax_ps
    variable ta_s
    variable tb_s
    set r [dict get $ctx row]
    set L {}
    lappend L "* Nyaqore qcrit: [string toupper $kind] strikes, written by benches/qcrit/qcrit_lib.tcl"
    lappend L ".include \"[dict get $ctx header]\""
    lappend L ".include \"[dict get $ctx netlist]\""
    lappend L ".option num_threads=1"
    set pl ".param qc_s=1"
    foreach n [dict get $nodes $kind] {
        append pl " qc_i_$n=0"
    }
    lappend L $pl
    lappend L "Vdd vdd 0 {vdd}"
    set td [ns [dict get $t strike]]
    set tau "[format %gp [expr {$tb_s * 1e12}]] $td [format %gp [expr {$ta_s * 1e12}]]"
    if {$kind eq "6t"} {
        # the 6T's fixed reference setup (architecture, section 4): bitlines held at vdd, wordline at 0
        lappend L "Vbl bl6 0 {vdd}" "Vblb blb6 0 {vdd}" "Vwl wl6 0 0"
        lappend L "X6 bl6 blb6 wl6 vdd 0 ref_6t"
        foreach n {q qb} {
            lappend L "Is_$n 0 x6.$n EXP(0 {qc_i_$n} $td $tau)"
        }
        lappend L ".ic v(x6.q)={qc_s*vdd} v(x6.qb)={(1-qc_s)*vdd}"
        set stop [dict get $t stop6]
        set watch {x6.q x6.qb}
    } else {
        # the column held by its own drivers (design review R13): row lines by nyq_dec with wle = 0, bitlines
        # by the column's precharge with pre = 1; the struck row is then read once through the decoder.
        set e [dict get $t edge]
        lappend L "Vdda vdda 0 {vdd}"
        lappend L "Vpre pre 0 pwl(0 {vdd} [ns [dict get $t pre_fall]] {vdd} [ns [expr {[dict get $t pre_fall] + $e}]] 0\
[ns [dict get $t pre_rise]] 0 [ns [expr {[dict get $t pre_rise] + $e}]] {vdd})"
        lappend L "Vkick kick 0 pwl(0 0 [ns [dict get $t kick_rise]] 0 [ns [expr {[dict get $t kick_rise] + $e}]] {vdd}\
[ns [dict get $t kick_fall]] {vdd} [ns [expr {[dict get $t kick_fall] + $e}]] 0)"
        lappend L "Vwle wle 0 pwl(0 0 [ns [dict get $t wle_rise]] 0 [ns [expr {[dict get $t wle_rise] + $e}]] {vdd}\
[ns [dict get $t wle_fall]] {vdd} [ns [expr {[dict get $t wle_fall] + $e}]] 0)"
        foreach k {0 1 2 3} {
            lappend L "Va$k a$k 0 [expr {($r >> $k) & 1 ? "{vdd}" : "0"}]"
        }
        lappend L "Vwe we 0 0" "Vdin din 0 0" "Vsae sae 0 0"
        set wls [lmap i [Range $rows] {string cat wl $i}]
        lappend L "Xkdet be bw vdd 0 nyq_kdet"
        lappend L "Xcol bl blb [join $wls] pre kick be bw we din sae dout vdd vdda 0 nyq_col"
        lappend L "Xdec a0 a1 a2 a3 wle [join $wls] vdd 0 nyq_dec"
        foreach n {q qb q2 q2b} {
            lappend L "Is_$n 0 xcol.xc$r.$n EXP(0 {qc_i_$n} $td $tau)"
        }
        set ic ".ic"
        set watch {}
        for {set i 0} {$i < $rows} {incr i} {
            set same [expr {(($i - $r) % 2) == 0}]
            foreach n {q qb q2 q2b} {
                # level of node n: the cell's bit (qc_s or its complement) for q, q2; the complement for qb, q2b
                set hi [expr {($n in {q q2}) == $same}]
                append ic " v(xcol.xc$i.$n)={[expr {$hi ? "qc_s" : "(1-qc_s)"}]*vdd}"
                lappend watch xcol.xc$i.$n
            }
        }
        lappend L $ic
        lappend watch wl$r
        set stop [dict get $t stop8]
    }
    lappend L ".control" "set num_threads=1"
    lappend L "save v(vdd) [join [lmap w $watch {string cat v( $w )}]]"
    foreach pair $pairs {
        lassign $pair c q
        lassign [case_parse $c] k node bit
        if {$k ne $kind} {
            error "case $c is not a [string toupper $kind] case"
        }
        lappend L "* case $c at $q fC"
        lappend L "alterparam qc_s=$bit"
        foreach n [dict get $nodes $kind] {
            set amp [expr {$n eq $node ? [strike_amp $q [stored $n $bit]] : 0.0}]
            lappend L "alterparam qc_i_$n=[format %.6e $amp]"
        }
        lappend L "reset"
        lappend L "tran ${tstep_ps}p [ns $stop] 0 ${tmax_ps}p"
        set m 0
        set meas {}
        lappend meas [list vdd "find v(vdd) at=[ns [dict get $t init]]"]
        foreach w $watch {
            if {[string match wl* $w]} {
                continue
            }
            lappend meas [list init:$w "find v($w) at=[ns [dict get $t init]]"]
        }
        set struck [expr {$kind eq "6t" ? {x6.q x6.qb} : [lmap n {q qb q2 q2b} {string cat xcol.xc$r. $n}]}]
        foreach w $struck {
            lappend meas [list check1:$w "find v($w) at=[ns [dict get $t check1]]"]
        }
        if {$kind eq "8t"} {
            lappend meas [list wlmax "max v(wl$r) from=[ns [dict get $t wle_rise]] to=[ns [dict get $t pre_rise]]"]
            lappend meas [list wlhold "max v(wl$r) from=[ns [dict get $t init]] to=[ns [dict get $t check1]]"]
            foreach w $watch {
                if {![string match wl* $w]} {
                    lappend meas [list check2:$w "find v($w) at=[ns [dict get $t check2]]"]
                }
            }
        }
        foreach mm $meas {
            lassign $mm key how
            lappend L "meas tran m$m $how"
            lappend L "echo @qc $c $key \$&m$m"
            incr m
        }
        lappend L "destroy all"
    }
    lappend L ".endc" ".end"
    set text [join $L \n]\n
    if {$kind ne "6t" && [dict get $ctx flat]} {
        set text [spice::col_names $text xcol]
    }
    return $text
}

proc qcrit::Range {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out $i
    }
    return $out
}

# Judges the strikes of one step from the parsed values. Returns a dict case -> 0/1; writes one line a case
# to the step's judgement list (ctx key "why", a variable name) when given.
proc qcrit::judge {ctx kind pairs vals where} {
    variable rows
    set vdd [dict get $ctx vdd]
    set r [dict get $ctx row]
    set out [dict create]
    set why {}
    foreach pair $pairs {
        lassign $pair c q
        lassign [case_parse $c] k node bit
        set vm [value $vals $c vdd $where]
        if {abs($vm - $vdd) > 1e-3} {
            error "case $c: the supply is $vm V in the deck and $vdd V in the corner$where: the header disagrees"
        }
        set half [expr {$vm / 2.0}]
        # expected level of every watched node
        set expect [dict create]
        if {$kind eq "6t"} {
            foreach n {q qb} {
                dict set expect x6.$n [stored $n $bit]
            }
            set struck {x6.q x6.qb}
        } else {
            for {set i 0} {$i < $rows} {incr i} {
                foreach n {q qb q2 q2b} {
                    dict set expect xcol.xc$i.$n [stored $n [cell_bit $i $r $bit]]
                }
            }
            set struck [lmap n {q qb q2 q2b} {string cat xcol.xc$r. $n}]
        }
        dict for {w lv} $expect {
            set v [value $vals $c init:$w $where]
            if {($lv && $v < $half) || (!$lv && $v > $half)} {
                error "case $c: the state at t=0+ is wrong ($w = $v V, stored $lv)$where: the .ic state did not hold"
            }
        }
        set flip 0
        set reason "held"
        foreach w $struck {
            set v [value $vals $c check1:$w $where]
            if {([dict get $expect $w] && $v < $half) || (![dict get $expect $w] && $v > $half)} {
                set flip 1
                set reason "$w wrong 5 ns after the strike ($v V)"
                break
            }
        }
        if {$kind eq "8t"} {
            set wlhold [value $vals $c wlhold $where]
            if {$wlhold > $half} {
                error "case $c: row line wl$r rose to $wlhold V in hold$where"
            }
            set wlmax [value $vals $c wlmax $where]
            if {$wlmax < $half} {
                error "case $c: the read never raised row line wl$r (max $wlmax V)$where"
            }
            if {!$flip} {
                dict for {w lv} $expect {
                    set v [value $vals $c check2:$w $where]
                    if {($lv && $v < $half) || (!$lv && $v > $half)} {
                        set flip 1
                        set reason "$w wrong after the following read ($v V)"
                        if {$w in $struck} {
                            break
                        }
                    }
                }
            }
        }
        dict set out $c $flip
        lappend why "$c [format %.5g $q] fC: [expr {$flip ? "flipped" : "survived"}], $reason"
    }
    if {[dict exists $ctx why]} {
        set f [open [dict get $ctx why] a]
        puts $f [join $why \n]
        close $f
    }
    return $out
}

# The flip callback: one ngspice batch for all the strikes of one step.
proc qcrit::flips {ctx kind pairs} {
    variable decks
    set kind [check_kind $kind]
    incr decks
    set deck [file join [dict get $ctx dir] [format "%s_step%02d.sp" $kind $decks]]
    set f [open $deck w]
    puts -nonewline $f [deck $ctx $kind $pairs]
    close $f
    set text [run_ngspice $deck [dict get $ctx dir]]
    return [judge $ctx $kind $pairs [parse_values $text] " ($deck)"]
}

# ---------------------------------------------------------------------------------------------------------
# The whole search at one corner

# Runs the 6T cases, then the 8T cases (all eight, or the ones given) with the bound set from the 6T.
# Returns a dict: six (case results), eight (case results), six_min (lowest 6T Qcrit, fC), bound, floor.
proc qcrit::run_corner {ctx {cases8 ""} {progress ""} {six ""}} {
    variable tol
    variable floor6_fc
    variable bound6_fc
    variable bound_factor
    variable floor_factor
    if {$cases8 eq ""} {
        set cases8 [all_cases 8t]
    }
    # the 6T reference's results of an earlier run at the same corner may be passed in
    if {$six eq ""} {
        set six [search [all_cases 6t] [list qcrit::flips $ctx 6t] $floor6_fc $bound6_fc $tol \
                     [expr {$progress eq "" ? "" : [list {*}$progress 6T]}]]
    }
    set six_min ""
    dict for {c res} $six {
        if {[dict get $res status] ne "ok"} {
            error "6T case $c: [dict get $res status] within $floor6_fc .. $bound6_fc fC: the reference is out of range"
        }
        set h [dict get $res hi]
        if {$six_min eq "" || $h < $six_min} {
            set six_min $h
        }
    }
    set bound [expr {$bound_factor * $six_min}]
    set floor [expr {$floor_factor * $six_min}]
    set eight [search $cases8 [list qcrit::flips $ctx 8t] $floor $bound $tol \
                   [expr {$progress eq "" ? "" : [list {*}$progress 8T]}]]
    return [dict create six $six eight $eight six_min $six_min bound $bound floor $floor]
}

# Lowest highest-surviving charge over some 8T cases (lo; the bound where none flipped). Returns {q flipped}
# with flipped the count of those cases that flipped.
proc qcrit::lowest_survived {eight cases} {
    set low ""
    set flipped 0
    foreach c $cases {
        set res [dict get $eight $c]
        set lo [dict get $res lo]
        if {[dict get $res status] ne "never"} {
            incr flipped
        }
        if {$low eq "" || $lo < $low} {
            set low $lo
        }
    }
    return [list $low $flipped]
}

# Figure lines ("name = number") and comment lines ("# ...") for a result of run_corner.
proc qcrit::report {result {l_um 1.0}} {
    variable source_text
    set six_min [dict get $result six_min]
    set bound [dict get $result bound]
    set lines {}
    lappend lines "# strike: I(t) = Qinj/(ta - tb)(exp(-t/ta) - exp(-t/tb)), $source_text"
    lappend lines "# LET in MeV cm2/mg from Qinj = 10.4 fC/um x L x LET, collection depth L of $l_um um"
    lappend lines "# qcrit_* is the lowest charge that flipped, qsurv_* the highest that survived (fC)"
    lappend lines "let_depth_um = $l_um"
    dict for {c res} [dict get $result six] {
        lappend lines "qcrit_${c}_fc = [format %.5g [dict get $res hi]]"
        lappend lines "qsurv_${c}_fc = [format %.5g [dict get $res lo]]"
        lappend lines "let_$c = [format %.5g [let_of [dict get $res hi] $l_um]]"
    }
    lappend lines "qcrit_6t_min_fc = [format %.5g $six_min]"
    lappend lines "bound_fc = [format %.5g $bound]"
    set eight [dict get $result eight]
    dict for {c res} $eight {
        switch [dict get $res status] {
            never {
                lappend lines "# $c never flipped up to the bound [format %.5g $bound] fC: its figures are the bound"
                set q $bound
            }
            below {
                lappend lines "# $c flipped already at the floor [format %.5g [dict get $res hi]] fC: its Qcrit is lower still"
                set q [dict get $res hi]
            }
            default {
                set q [dict get $res hi]
            }
        }
        lappend lines "qcrit_${c}_fc = [format %.5g $q]"
        lappend lines "qsurv_${c}_fc = [format %.5g [dict get $res lo]]"
        lappend lines "let_$c = [format %.5g [let_of $q $l_um]]"
    }
    set cases [dict keys $eight]
    if {[llength $cases] == 8} {
        lassign [lowest_survived $eight $cases] low nf
        lappend lines "# ratio: lowest surviving 8T charge over the lowest flipping 6T charge"
        lappend lines "ratio = [format %.4g [expr {$low / $six_min}]]"
        set q2 [lsearch -all -inline -regexp $cases {^8t_q2b?_}]
        lassign [lowest_survived $eight $q2] low2 nf2
        if {$nf2 == 0} {
            lappend lines "# q2_ratio: no Q2 or Q2b strike flipped up to the bound: the bound's ratio is printed"
        }
        lappend lines "q2_ratio = [format %.4g [expr {$low2 / $six_min}]]"
    }
    return $lines
}
