* a deck whose include is missing, so ngspice stops with an error
.include "char_no_such_netlist.spice"
v1 a 0 1
.control
op
echo "char_end = 1"
.endc
.end
