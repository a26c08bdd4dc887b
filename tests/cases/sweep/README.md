Hand-written ngspice logs in the shape that lonknob/deck.py makes ngspice print,
for tests/test_sweep.py. good.log has one of each record, an unresolved rising
edge (k0_cold) and currents whose worse state is high (k18) and low (k5).
recovered.log holds a singular-matrix warning that ngspice recovers from.
