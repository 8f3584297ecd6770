* stand-in header, the fake ngspice does not read it
