# model.test: the model bench's measures and figures

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model model_lib.tcl]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $tmp

# A deck of the bench's own form: an edge that crosses half the supply at 1.5 ns (or never, when top is 0.5)
proc edge_deck {name top} {
    set L [list "* model.test edge" "Vdd vdd 0 1.8" "Vx x 0 pwl(0 0 1n 0 2n $top)" "Rx x 0 1k"]
    lappend L {*}[model::control 3.0 [list "meas tran t_x when v(x)=half rise=1" \
                                              "let t_x_ns = t_x*1e9" {echo "t_x_ns = $&t_x_ns"}]]
    set deck [file join $::tmp $name.sp]
    set f [open $deck w]
    puts $f [join $L \n]
    close $f
    return $deck
}

test model-1 {an edge with a known crossing: 1.5 ns} -body {
    set log [spice::run [edge_deck known 1.8] $tmp {^\s*[a-z_][a-z_0-9]* = } "model.test" "no figure"]
    set t [dict get [model::need [model::figures $log] t_x_ns "the edge deck"] t_x_ns]
    expr {abs($t - 1.5) < 1e-3}
} -result 1

test model-2 {an edge that never crosses: the failed measure fails the run} -body {
    catch {spice::run [edge_deck never 0.5] $tmp {^\s*[a-z_][a-z_0-9]* = } "model.test" "no figure"} msg
    regexp {out of interval|no figure|failed} $msg
} -result 1

test model-3 {a figure not printed, or not a number, is refused} -body {
    set figs [model::figures "t_a_ns = 1.25\nt_b_ns = nan\n# t_c_ns = 3"]
    list [catch {model::need $figs {t_a_ns t_c_ns} deck} m1] [string match "*no t_c_ns*" $m1] \
        [catch {model::need $figs t_b_ns deck} m2] [string match "*not a number*" $m2] \
        [dict get [model::need $figs t_a_ns deck] t_a_ns]
} -result {1 1 1 1 1.25}

test model-4 {a figure printed twice is refused} -body {
    catch {model::figures "t_a_ns = 1\nt_a_ns = 2"} msg
    set msg
} -result {figure t_a_ns printed twice}

file delete -force $tmp
cleanupTests
