# deck.test: the deck runner's names for the extracted column, and its refusals

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches spice_run.tcl]

proc write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

set tmp [file join [::tcltest::temporaryDirectory] deck_test]
file mkdir $tmp
set sch [write [file join $tmp sch.spice] ".subckt nyq_col bl blb vss\nxc0 bl blb vss nyq_cell8t\n.ends nyq_col\n"]
set ext [write [file join $tmp ext.spice] ".subckt nyq_col bl blb vss\nX0 xc0_q bl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends nyq_col\n"]
set none [write [file join $tmp none.spice] ".subckt nyq_dec a y vss\n.ends nyq_dec\n"]

test deck-1 {the schematic column is hierarchical, the extracted one flat} -body {
    list [spice::flat_col $sch] [spice::flat_col $ext]
} -result {0 1}

test deck-2 {a netlist with no nyq_col is refused, not taken for either view} -body {
    catch {spice::flat_col $none} msg
    regexp {holds no nyq_col} $msg
} -result 1

test deck-3 {inner nets below a column instance take the extracted names; ports and keys do not} -body {
    spice::col_names ".ic v(xmac.xcol3.xc12.q2b)=0 v(xmac.xcol3.eq)=0\nIs_q 0 xmac.xcol3.xc1.q EXP(0 1)\necho check:xmac.xcol3.xc1.q\nsave v(xmac.xcol30.xsa.a)" xmac.xcol3
} -result ".ic v(xmac.xcol3.xc12_q2b)=0 v(xmac.xcol3.eq)=0\nIs_q 0 xmac.xcol3.xc1_q EXP(0 1)\necho check:xmac.xcol3.xc1.q\nsave v(xmac.xcol30.xsa.a)"

test deck-3b {a switch that sets a cell reaches its inner net on the drawn column} -body {
    spice::col_names "Sq_0_3 xmac.xcol3.xc0.q vdd cset 0 cset_sw\nSq2_1_3 xmac.xcol3.xc1.q2 0 cset 0 cset_sw\nSx xmac.xcol30.xc0.q 0 c 0 m" xmac.xcol3
} -result "Sq_0_3 xmac.xcol3.xc0_q vdd cset 0 cset_sw\nSq2_1_3 xmac.xcol3.xc1_q2 0 cset 0 cset_sw\nSx xmac.xcol30.xc0.q 0 c 0 m"

test deck-4 {the runner refuses to run outside signoff} -body {
    set code [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR tclsh [file join $root benches deck.tcl] \
        [file join $root benches access.sp] 2>@1} out]
    list $code [regexp {SIGNOFF_HEADER is not set} $out]
} -result {1 1}

cleanupTests
