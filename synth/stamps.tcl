# Fixed time stamps, so that two runs of the synthesiser write the same files.
# Magic writes the time of the run into a .mag file ("timestamp" line) and into the modification
# date of the GDS library and structure records (BGNLIB, BGNSTR); `gds datestamp no` fixes only the
# creation date. Both are set to the fixed value here.
namespace eval ::ixthal::stamps {}

proc ::ixthal::stamps::mag {path} {
    set f [open $path r]; set text [read $f]; close $f
    regsub -line {^timestamp [0-9]+$} $text "timestamp 0" text
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# GDSII records: 2-byte length, 1-byte record type, 1-byte data type. BGNLIB (1) and BGNSTR (5)
# carry twelve 2-byte integers: creation date, then modification date. The modification date is
# set equal to the creation date.
proc ::ixthal::stamps::gds {path} {
    set f [open $path rb]; set data [read $f]; close $f
    set pos 0
    set n [string length $data]
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Sucu len rtype
        if {$len < 4} { error "stamps: $path: bad GDS record length $len at byte $pos" }
        if {$rtype == 1 || $rtype == 5} {
            set created [string range $data [expr {$pos + 4}] [expr {$pos + 15}]]
            set data [string replace $data [expr {$pos + 16}] [expr {$pos + 27}] $created]
        }
        incr pos $len
    }
    set f [open $path wb]; puts -nonewline $f $data; close $f
}
