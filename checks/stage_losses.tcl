# bypass loss of each stage at each tag, extracted and in the tool, from the figures of make stage-extracted
if {$argc != 2} {
    puts stderr "usage: stage_losses.tcl STAGE_EXTRACTED_FIGURES OUT.tsv"
    exit 2
}
lassign $argv figures_file out_file
if {[catch {
    set file [open $figures_file]
    set figures [read $file]
    close $file
    foreach key {tags tool simulated} {
        if {[catch {dict exists $figures $key} found] || !$found} { error "$figures_file has no '$key'" }
    }
    set lines [list "# from $figures_file" [join {tag bit extracted_db tool_db} \t]]
    foreach tag [dict get $figures tags] {
        foreach {bit simulated} [dict get $figures simulated $tag] {
            lappend lines [join [list $tag $bit [dict get $simulated bypass_loss] [dict get $figures tool $tag $bit bypass_loss]] \t]
        }
    }
    set partial $out_file.partial
    set out [open $partial w]
    puts $out [join $lines \n]
    close $out
    file rename -force $partial $out_file
} message]} {
    puts stderr "stage_losses: $message"
    exit 1
}
