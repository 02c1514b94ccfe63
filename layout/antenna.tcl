# Magic's antenna check on a drawn cell, run in the cell's build folder after the cell is drawn.
# The violations are printed only in debug mode. Their feedback areas are counted as well, so a
# Magic that prints nothing still fails the check.
set cell $::env(CELL)
if {![file exists $cell.mag]} {
    puts "antenna: no $cell.mag in [pwd]"
    exit 1
}
load $cell
select top cell
extract do local
extract all

feedback clear
antennacheck debug
antennacheck
puts "antenna feedback areas: [feedback count]"
quit -noprompt
