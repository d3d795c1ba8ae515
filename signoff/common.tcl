# Ixthal sign-off: procedures shared by the gate wrappers (drc.tcl, lvs.tcl, lefcheck.tcl).
#
# Every gate prints one line per verdict, `GATE <gate> <subject> PASS|FAIL <figure>`, and exits 0 only
# when every verdict it printed is PASS. Anything that cannot run (missing tool, file, report section,
# unparsed line, crash) is a FAIL with the reason as the figure.
package require json
source [file join [file dirname [file normalize [info script]]] stage.tcl]

namespace eval ::ixthal::signoff {
    variable verdicts {}
    # Repository root: the folder above signoff/.
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable here [file dirname [file normalize [info script]]]
}

# The kit is reached through PDK_ROOT only; the environment may name another kit in PDK.
proc ::ixthal::signoff::setup_env {} {
    set ::env(PDK) ihp-sg13g2
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "kit folder $kit not found under PDK_ROOT"
    }
    return $kit
}

proc ::ixthal::signoff::kit_path {args} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args]
}

# Python used for the kit's run_drc.py / run_lvs.py and for the KLayout helpers: $PYTHON_EXE, else python3.
proc ::ixthal::signoff::python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set py $::env(PYTHON_EXE)
    } else {
        set py python3
    }
    set found [auto_execok $py]
    if {$found eq ""} {
        error "python interpreter '$py' not found (PYTHON_EXE / PATH)"
    }
    return [lindex $found 0]
}

# A tool that must be on PATH; returns its full path or raises an error naming it.
proc ::ixthal::signoff::need_tool {name} {
    set found [auto_execok $name]
    if {$found eq ""} {
        error "$name not found on PATH"
    }
    return [lindex $found 0]
}

# The numbers every check compares against: spec/numbers.json.
proc ::ixthal::signoff::numbers {} {
    variable root
    set path [file join $root spec numbers.json]
    if {![file readable $path]} {
        error "numbers file $path not readable"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[catch {::json::json2dict $text} d]} {
        error "numbers file $path is not valid JSON ($d)"
    }
    return $d
}

# Read one value from the numbers dict; a missing key stops the check.
proc ::ixthal::signoff::number {d args} {
    if {![dict exists $d {*}$args]} {
        error "numbers file has no value at [join $args .]"
    }
    return [dict get $d {*}$args]
}

# Record and print one verdict line.
proc ::ixthal::signoff::gate {gate subject verdict figure} {
    variable verdicts
    if {$verdict ni {PASS FAIL}} {
        set figure "internal: verdict '$verdict' ($figure)"
        set verdict FAIL
    }
    # One line per verdict: newlines in a figure would break the line format.
    set figure [string map {"\n" " | " "\r" ""} $figure]
    puts "GATE $gate $subject $verdict $figure"
    flush stdout
    lappend verdicts $verdict
    return $verdict
}

# Exit code for the whole gate: 0 only when at least one verdict was printed and all were PASS.
proc ::ixthal::signoff::exit_code {} {
    variable verdicts
    if {[llength $verdicts] == 0} { return 1 }
    foreach v $verdicts {
        if {$v ne "PASS"} { return 1 }
    }
    return 0
}

proc ::ixthal::signoff::reset {} {
    variable verdicts
    set verdicts {}
}

proc ::ixthal::signoff::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc ::ixthal::signoff::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Run a command; stdout and stderr go to logfile. Returns the exit code (or raises when it cannot start).
proc ::ixthal::signoff::run_logged {logfile cmd} {
    file mkdir [file dirname $logfile]
    set rc 0
    if {[catch {exec -ignorestderr {*}$cmd >& $logfile} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set rc [lindex $ec 2]
        } elseif {[lindex $ec 0] eq "CHILDKILLED"} {
            set rc "killed:[lindex $ec 2]"
        } else {
            error "cannot run [lindex $cmd 0]: $msg"
        }
    }
    return $rc
}

# A fresh run folder: the previous run's reports must never be read as this run's.
proc ::ixthal::signoff::safe_dir {dir} {
    variable root
    set n [file normalize $dir]
    # Never a folder that holds the repository (or is it), nor one with a .git of its own.
    if {$dir eq "" || $n eq "/" || [string first "$n/" "$root/"] == 0 || [file exists [file join $n .git]]} {
        error "refusing run folder '$dir'"
    }
    return $n
}

proc ::ixthal::signoff::fresh_dir {dir} {
    safe_dir $dir
    file delete -force $dir
    file mkdir $dir
    return [file normalize $dir]
}

# Option parsing shared by the gates: -name value pairs, all names known, none repeated.
proc ::ixthal::signoff::parse_opts {argv allowed} {
    set opts {}
    if {[llength $argv] % 2 != 0} {
        error "options come in -name value pairs: $argv"
    }
    foreach {k v} $argv {
        if {[string index $k 0] ne "-" || [string range $k 1 end] ni $allowed} {
            error "unknown option '$k' (known: -[join $allowed { -}])"
        }
        set k [string range $k 1 end]
        if {[dict exists $opts $k]} {
            error "option -$k given twice"
        }
        dict set opts $k $v
    }
    return $opts
}

proc ::ixthal::signoff::opt {opts name} {
    if {![dict exists $opts $name] || [dict get $opts $name] eq ""} {
        error "option -$name is required"
    }
    return [dict get $opts $name]
}

# Values of the cell template (template/<name>.tcl), read with the synthesiser's own loader
# (synth/template.tcl), which needs the kit's rule table (rules/rules.tcl). Returns the template dict.
proc ::ixthal::signoff::template_values {path} {
    variable root
    if {![file readable $path]} { error "template $path missing" }
    foreach f {rules/rules.tcl synth/template.tcl} {
        set p [file join $root $f]
        if {![file readable $p]} { error "template reader $p missing" }
        uplevel #0 [list source $p]
    }
    if {[catch {::ixthal::rules::load} msg]} { error "rule table: $msg" }
    return [::ixthal::template::load $path]
}

# Text for a report: the kit path written as $PDK_ROOT, the repository root dropped, so that a report copied
# into the repository names no machine path.
proc ::ixthal::signoff::portable {text} {
    variable root
    set map [list "$root/" ""]
    if {![catch {python_exe} py]} { lappend map $py {$PYTHON_EXE} }
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        lappend map [file normalize $::env(PDK_ROOT)] {$PDK_ROOT} $::env(PDK_ROOT) {$PDK_ROOT}
    }
    return [string map $map $text]
}
