# run from build/row by make row
crashbackups stop
drc off
gds readonly true
gds read ../gds/match_row.gds
if {[cellname list exists match_row] eq 0} { puts "Error: match_row was not read"; quit -noprompt }
load match_row
select top cell
expand

# full rule deck
drc euclidean on
drc style drc(full)
drc on
drc check
drc catchup
puts "magic_drc_errors = [drc list count total]"
drc off

units microns
set bounds [box values]
set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
puts "row_width_um = $width"
puts "row_height_um = $height"
puts "row_area_um2 = [expr {$width * $height}]"

# devices and ports for LVS, then capacitance only
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o match_row_lvs.spice
ext2spice cthresh 0
ext2spice -o match_row_pex.spice
puts "row_check done"
quit -noprompt
