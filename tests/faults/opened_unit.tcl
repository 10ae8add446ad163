# Deliberate test bug: opens one unit of the R2 string from SUMP to OUTM.
# Used only by the opened_unit fault in signoff/chopamp.toml, on a copy of the
# project. It cuts the metal1 strap between rows 2 and 3 of the fifth column
# of that string, at the row and column that the link table names.

set folder build/layout
set table [open [file join $folder chopamp_rfb.links.tsv] r]
set cut {}
set seen 0
while {[gets $table line] >= 0} {
    if {[string match "#*" $line]} {
        continue
    }
    lassign [split $line \t] string column row x1 y1 x2 y2
    if {$string eq "R2P" && $row == 2} {
        incr seen
        if {$seen == 5} {
            set cut [list $x1 $y1 $x2 $y2]
            break
        }
    }
}
close $table
if {$cut eq ""} {
    puts stderr "opened_unit: no strap of R2P between rows 2 and 3 in the link table"
    exit 1
}

# cut the strap and write the GDS again
proc cut_strap {folder cut column} {
    cd $folder
    load chopamp_rfb
    lassign $cut x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase metal1
    puts "opened_unit: cut metal1 of R2P column $column between rows 2 and 3 at $cut um"
    gds write chopamp_rfb.gds
}

if {[catch {cut_strap $folder $cut $column} message]} {
    puts stderr "opened_unit: $message"
    exit 1
}
quit -noprompt
