# Antenna check of a drawn cell

set cell [expr {[info exists env(ANTENNA_CELL)] ? $env(ANTENNA_CELL) : "jw_core"}]
set layout_dir [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
set out_dir [file normalize [expr {[info exists env(ANTENNA_DIR)] ? $env(ANTENNA_DIR) : "build/antenna"}]]
file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *.ext] { file delete $old }

# Load the drawn cell
# Magic makes an empty cell when it finds no view, so a missing view is an error here.
if {![file exists $layout_dir/$cell.mag]} { error "no $layout_dir/$cell.mag" }
cd $layout_dir
load $cell

# Check a flat copy, so that each marked gate lies in the top cell and getnode can name its net
select top cell
flatten -dotoplabels ${cell}_flat
load ${cell}_flat

# Extract connectivity only
cd $out_dir
extract do local
extract no all
extract all
set devices 0
set ext [open ${cell}_flat.ext]
foreach line [split [read $ext] "\n"] {
    if {[string match {device *} $line]} { incr devices }
}
close $ext
puts "antenna: extracted $devices devices"

# Run the check with a report of each violation
# The extraction's own warnings are feedback areas too, so they are cleared first.
feedback clear
antennacheck debug
antennacheck

# Name the net of every marked gate
set areas [feedback count]
for {set i 1} {$i <= $areas} {incr i} {
    feedback find $i
    select clear
    select area allfets
    if {[lindex [what -list] 0] eq {}} continue
    puts "antenna: gate [box values] [getnode]"
}
select clear
puts "antenna: checked $cell, $areas feedback areas"
quit -noprompt
