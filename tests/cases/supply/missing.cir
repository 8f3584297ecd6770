* no subcircuit, so the deck's instance has nothing to call
