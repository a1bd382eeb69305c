# spice_run.tcl: runs ngspice on one deck and refuses a worthless run

namespace eval spice {
    # Lines of a log that make its results worthless (signoff judges the same kinds of line).
    variable bad_line {(?i)^\s*(error|fatal)\b|\merror:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such (vector|command|variable)|is not a valid .* line|^\s*undefined parameter|unable to open|too (few|many) parameters|ic on non-existent node|could not find|unknown subckt|\mfailed!|singular matrix|gmin stepping failed|source stepping failed|warning: can't find|unknown (model|device)}
}

proc spice::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# spice::run DECK DIR MARKER WHAT MISSING: runs `ngspice -b DECK` in DIR, writing DECK's root .log and .log.err.
# MARKER is a regexp that some line must match; MISSING is the error text when none does; WHAT names the
# search for the message when ngspice is not on PATH.
proc spice::run {deck dir marker what missing} {
    variable bad_line
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH: $what cannot run"
    }
    set log [file rootname $deck].log
    set old [pwd]
    cd $dir
    set failed [catch {exec ngspice -b [file tail $deck] > [file tail $log] 2> [file tail $log].err} msg]
    cd $old
    set text [slurp $log]
    if {$failed} {
        error "ngspice failed on $deck ([string trim $msg]; its stderr is in $log.err); see $log"
    }
    set lines [split "[slurp $log.err]\n$text" \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {(?i)(dynamic|true) gmin stepping failed} $line]} {
            # accepted where a later method of the same operating-point search completes (ngspice tries
            # dynamic gmin, true gmin, then source stepping); a new search or the end first means it failed
            set found 0
            for {set j [expr {$i + 1}]} {$j < [llength $lines]} {incr j} {
                set next [lindex $lines $j]
                if {[regexp {(?i)stepping completed} $next]} {
                    set found 1
                    break
                }
                if {[regexp {(?i)starting dynamic gmin stepping|source stepping failed} $next]} {
                    break
                }
            }
            if {$found} {
                continue
            }
        }
        if {[regexp $bad_line $line]} {
            error "ngspice printed '[string trim $line]' on $deck; see $log"
        }
    }
    if {![regexp -line $marker $text]} {
        error "$missing on $deck; see $log"
    }
    return $text
}

# spice::flat_col NETLIST: 1 when the file's nyq_col is the flat extracted netlist (no cell instance xc0), where an
# inner net x1/n is named x1_n (signoff help drawn); 0 for the schematic.
proc spice::flat_col {netlist} {
    set text [netlist_text $netlist 4]
    if {![regexp -nocase -line {^\s*\.subckt\s+nyq_col\s} $text]} {
        error "$netlist holds no nyq_col"
    }
    return [expr {![regexp -nocase -line {^\s*xc0\s} $text]}]
}

# spice::col_names TEXT INST: in the deck text, v(INST.x.n) and the first node of a current source or a switch
# on INST.x.n become INST.x_n, the extracted column's names for the schematic's inner nets.
proc spice::col_names {text inst} {
    set i [string map {. \\.} $inst]
    regsub -all "v\\(${i}\\.(x\[a-z0-9\]+)\\.(\[a-z0-9_\]+)\\)" $text "v($inst.\\1_\\2)" text
    regsub -all -line "^(I\\S+ 0 )${i}\\.(x\[a-z0-9\]+)\\.(\[a-z0-9_\]+) " $text "\\1$inst.\\2_\\3 " text
    regsub -all -line "^(S\\S+ )${i}\\.(x\[a-z0-9\]+)\\.(\[a-z0-9_\]+) " $text "\\1$inst.\\2_\\3 " text
    return $text
}

# spice::netlist_text PATH DEPTH: the file's text with its .include files in place, DEPTH levels deep.
proc spice::netlist_text {path depth} {
    set out {}
    foreach line [split [slurp $path] \n] {
        if {$depth > 0 && [regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc]} {
            if {[file pathtype $inc] ne "absolute"} {
                set inc [file join [file dirname $path] $inc]
            }
            append out [netlist_text $inc [expr {$depth - 1}]] \n
        } else {
            append out $line \n
        }
    }
    return $out
}
