Deck bodies for the benches. Each is an ngspice deck without its header, cells or .end, which benches/sim.py adds.
