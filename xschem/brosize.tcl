# ------------------------------------------------------------------------------
# brosize.tcl    device sizes of the parameter file for xschem
# ------------------------------------------------------------------------------

package require json

set brosize_errors {}

# The file is read on the first lookup, so a schematic that is only opened and
# never netlisted needs no parameter file.
proc brosize_lookup {cell device key} {
    global brosize_parameters brosize_cells
    if {![info exists brosize_cells]} {
        if {![info exists brosize_parameters]} {
            error "brosize: brosize_parameters is not set"
        }
        if {[catch {open $brosize_parameters r} channel]} {
            error "brosize: cannot read $brosize_parameters: $channel"
        }
        set text [read $channel]
        close $channel
        if {[catch {dict get [json::json2dict $text] cells} cells]} {
            error "brosize: $brosize_parameters is not a parameter file"
        }
        set brosize_cells $cells
    }

    foreach {what path} [list cell [list $cell] device [list $cell $device] key [list $cell $device $key]] {
        if {[catch {dict exists $brosize_cells {*}$path} found] || !$found} {
            error "brosize: $brosize_parameters has no $what [join $path { }]"
        }
    }
    return [dict get $brosize_cells $cell $device $key]
}

# xschem writes ? for a failed tcleval and goes on, so every error is printed
# and kept in brosize_errors, where the netlist rule of the Makefile looks.
proc brosize {cell device key} {
    global brosize_errors
    if {[catch {brosize_lookup $cell $device $key} value]} {
        lappend brosize_errors $value
        puts stderr $value
        error $value
    }
    return $value
}
