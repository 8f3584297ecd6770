* stand-in netlist, the fake ngspice does not read it
