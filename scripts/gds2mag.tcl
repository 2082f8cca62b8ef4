# =============================================================================
# gds2mag.tcl                Read a cell's GDS into Magic and save its .mag
# =============================================================================

# Run as: magic -dnull -noconsole -rcfile sky130A.magicrc gds2mag.tcl
# with GDS, CELL, FOLDER and PORTS (the schematic's port order) in the environment.

# Mask hints keep the drawn implant, hvtp and npc stripes, which Magic would
# otherwise regrow around each device and leave unclean at abutment.
gds maskhints yes
gds read $::env(GDS)
load $::env(CELL)
cellname writeable $::env(CELL) true
select top cell
edit

# The first save fixes the timestamp that Magic takes from the GDS.
set path [file join $::env(FOLDER) $::env(CELL).mag]
save $path
set handle [open $path r]
regexp -line {^timestamp (\d+)$} [read $handle] line stamp
close $handle

property GENERATOR "jorel retarget, through scripts/gds2mag.tcl"

# port order of the schematic
set index 0
foreach name $::env(PORTS) {
    incr index
    if {[catch {port $name index $index} message]} {
        puts stderr "gds2mag: port $name: $message"
        exit 1
    }
}
save $path

# Setting the port order marks the cell edited, which would stamp it with the
# wall-clock time; the GDS time is put back so that every rebuild is equal.
set handle [open $path r]
set text [read $handle]
close $handle
regsub -line {^timestamp \d+$} $text "timestamp $stamp" text
set handle [open $path w]
puts -nonewline $handle $text
close $handle
quit -noprompt
