A study whose netlist calls a subcircuit that no file defines, which ngspice refuses

v1 in 0 1
xload in 0 no_such_load

.control
op
print v(in)
.endc

.end
