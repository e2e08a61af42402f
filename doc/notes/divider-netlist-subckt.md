# Leaf netlists came out as comments

xschem wrote `**.subckt` and `**.ends` for every leaf cell, so a bench that instantiates a cell would
find no subcircuit. The Makefile set the Tcl variable `top_subckt`, which xschem does not know; the
variable is `top_is_subckt`. With that one word changed the netlists open with `.subckt CELL` and the
ports in pin order.

Run: `make build/netlist/divider_cml_cell.spice`, checked by reading the first lines of the netlist.
