# ============================================================================
# magic_drc.tcl   Magic full DRC of one GDS cell
# ============================================================================

# GDS and CELL come from the environment, because Magic takes extra
# command-line words as cells to load.
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "MAGIC_DRC error: $name is not set"
        exit 1
    }
    return $::env($name)
}

set gds_path  [setting GDS]
set cell_name [setting CELL]

# ----------------------------------------------------------------------------
# Read and load
# ----------------------------------------------------------------------------

# Read-only keeps the layers as drawn, and the rows keep their tile
# instances, so that markers across tile joints are found too.
gds readonly true
gds rescale false
if {[catch {gds read $gds_path} message]} {
    puts "MAGIC_DRC error: $message"
    exit 1
}
if {[lsearch -exact [cellname list allcells] $cell_name] < 0} {
    puts "MAGIC_DRC error: no cell $cell_name in $gds_path"
    exit 1
}
load $cell_name
select top cell
expand

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

# The start-up file selects drc(fast), which leaves out the rules of the
# full variant (MIM.e among them), so the style is set before the check.
# In batch mode the check only runs at drc catchup.
drc style drc(full)
drc euclidean on
drc on
select top cell
drc check
drc catchup

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# drc listall why covers the area of the box, in microns only while the
# units are set to microns.
units microns
puts "MAGIC_DRC cell $cell_name style [drc list style]"
select top cell
set total 0
foreach {why boxes} [drc listall why] {
    set count [llength $boxes]
    incr total $count
    puts "MAGIC_DRC rule \"$why\" count $count"
    foreach box $boxes {
        puts "MAGIC_DRC   box $box"
    }
}
puts "MAGIC_DRC total $total"
quit -noprompt
