This is not a netlist.
It has no cards at all.
