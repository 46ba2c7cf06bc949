# ROUTED NETLIST
# Instances take their pin order from the kit's cell SPICE, which the decks simulate.
read_db $::env(FLOW_RESULTS)/6_final.odb
write_cdl -masters $::env(CELL_NETLIST) $::env(ROUTED_NETLIST)
