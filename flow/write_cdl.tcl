# ----------------------------------------------------------------------
# write_cdl.tcl    Final controller netlist in the kit's cell netlists
# ----------------------------------------------------------------------

# The kit's own SPICE library is the master file, so the port order of
# every instance is that of the cells that the benches simulate.
read_db $::env(FLOW_DATABASE)
write_cdl -masters $::env(CELL_SPICE) $::env(CONTROLLER_SPICE)
