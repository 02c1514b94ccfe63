set cell $::env(CELL)
if {![file exists $cell.mag]} {
    puts "antenna: no $cell.mag in [pwd]"
    exit 1
}
load $cell
select top cell
extract do local
extract all

# Magic prints the violations only in debug mode. Their feedback areas are counted too, so that a
# Magic that prints nothing still fails the check.
feedback clear
antennacheck debug
antennacheck
puts "antenna feedback areas: [feedback count]"
quit -noprompt
