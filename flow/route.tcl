# ============================================================================
# route.tcl   OpenROAD rails, global and detailed routing of a placed block
# ============================================================================

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ROUTE error: $name is not set"
        exit 1
    }
    return $::env($name)
}

set design      [setting DESIGN]
set placed      [setting PLACED_DEF]
set tech_lef    [setting TECH_LEF]
set cell_lefs   [setting CELL_LEFS]
set out         [setting OUT]

# Iterations are a count, so that a run is the same on every machine.
set end_iteration 64
set seed          7

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

read_lef $tech_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_def $placed

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

# The placement draws one Metal2 strap of each supply in the strap column,
# with a Via1 on every rail. pdngen is not used: its channel repair fails
# beside the drawn node routes, and the platform's grid has TopMetal1
# stripes that would short the node strips.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# ----------------------------------------------------------------------------
# Route
# ----------------------------------------------------------------------------

# Metal1 is left to the cells, and TopMetal1 holds the node strips.
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50
detailed_route -droute_end_iter $end_iteration -or_seed $seed -verbose 0 \
    -output_drc $out/${design}_route_drc.rpt

set violations [detailed_route_num_drvs]
puts "ROUTE violations $violations"

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

write_def $out/${design}.def
write_db $out/${design}.odb
write_abstract_lef -bloat_occupied_layers $out/${design}.lef
write_verilog $out/${design}_routed.v
puts "ROUTE done"
