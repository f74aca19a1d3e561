# jw_core antenna check

# Extract the drawn core as the kit's check_antenna.py does
crashbackups stop
drc off
snap internal
load jw_core -dereference
select top cell
expand
extract do local
extract no all
extract all

# Run the check and list its errors, which Magic keeps only as feedback areas
antennacheck
set errors [feedback count]
for {set i 0} {$i < $errors} {incr i} {
    feedback find $i
    set place [lmap value [box values] { expr {$value / 200.0} }]
    puts "antenna: error at $place um"
}
puts "antenna: $errors errors"
quit -noprompt
