proc near {name got expected tolerance} {
    if {abs($got - $expected) > $tolerance} {
        error "$name = $got, expected $expected within $tolerance"
    }
}

# a file under build/tests/FOLDER with the given text
proc scratch_in {folder name text} {
    set folder [file join build tests $folder]
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
