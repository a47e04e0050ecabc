# figures printed by a bench, name = value at the start of a line, as signoff reads them;
# a dict from the lower-case name to the list of its values
proc figures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}
