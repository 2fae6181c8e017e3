# layout/sizes.tcl: the devices of one subcircuit, read from its netlist in
# spice/, so that a layout script takes every size from the schematic and
# never types one twice.
#
#   spice_devices FILE CELL
#
# returns a dict from instance name (upper case, as XM1A1) to a dict with the
# instance's parameters in lower case (w, l, m, ...), its model (model) and its
# nets in port order (nets). Only X instances (the kit's devices) are read;
# continuation lines are joined and a trailing "$ comment" is dropped.
proc spice_devices {file cell} {
    set f [open $file]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text { } text
    set inside 0
    set devs [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s+\$.*$} $line {} line
        set toks [regexp -all -inline {\S+} $line]
        set inst [string toupper [lindex $toks 0]]
        if {[string index $inst 0] ne "X"} continue
        set d [dict create]
        set pos {}
        foreach t [lrange $toks 1 end] {
            if {[regexp {^([A-Za-z_]+)=(\S+)$} $t -> k v]} {
                dict set d [string tolower $k] $v
            } else {
                lappend pos $t
            }
        }
        dict set d model [lindex $pos end]
        dict set d nets [lrange $pos 0 end-1]
        dict set devs $inst $d
    }
    if {[dict size $devs] == 0} {
        error "spice_devices: no devices of $cell in $file"
    }
    return $devs
}
