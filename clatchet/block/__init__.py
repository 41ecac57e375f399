"""The routed block: its netlist, its OpenROAD platform and its figures."""
