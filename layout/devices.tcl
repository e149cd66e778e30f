# ==========================================================================
# devices.tcl  draws the core's devices with Magic's generators
# ==========================================================================

# Each line of the list is: cell name, generator, then key and value pairs
# that override the generator's defaults.
set folder [lindex $argv end]
set list [open $folder/devices.txt]

while {[gets $list line] >= 0} {
    if {[string trim $line] eq ""} continue
    set name      [lindex $line 0]
    set generator [lindex $line 1]
    load $name -silent
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__${generator}_defaults]
    foreach {key value} [lrange $line 2 end] {
        dict set params $key $value
    }
    sky130::sky130_fd_pr__${generator}_draw $params
    select top cell
    gds write $folder/$name.gds
}

close $list
quit -noprompt
