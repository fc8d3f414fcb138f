# GDS of every stage that a sizing names, one a line
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require gomatt

if {$argc != 2} {
    puts stderr "usage: stage_gds.tcl PARAMS GDS_FOLDER"
    exit 2
}
lassign $argv params_file folder
if {[catch {
    foreach stage [dict get [gomatt::bench::read_params $params_file] stages] {
        puts [file join $folder [gomatt::write::subckt_name [dict get $stage bit]].gds]
    }
} message]} {
    puts stderr "stage_gds: $message"
    exit 1
}
