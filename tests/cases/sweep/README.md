ngspice logs in the shape that lonknob/deck.py makes ngspice print, for
tests/test_sweep.py.

Recorded (ngspice 45, the nominal ss die of the first circuit, schematic, with
the header and cells of `signoff sim signoff/lonknob.toml sweep --schematic
--samples 0 --corner ss`, decks built by lonknob/deck.py):

- window_88ns.log: the four signatures, the currents of codes (4,2) and (1,1),
  and the trip search and delays of codes (4,2) and (0,0) at 125 C, 2.5 V,
  vcm 0.3 V, with edge_window set to 88 ns, so that code (0,0)'s rising edge
  (about 90 ns) does not resolve while its falling edge (about 83 ns) does.
- no_bracket.log: code (0,0) at 125 C with the trip search narrowed to
  +-0.2 mV, below its trip point of +0.55 mV: OUT is low at both ends.
- trip_outside.log: code (3,2) at -40 C from the first full run of the search,
  whose fine sweep started at exactly 0 V: ngspice measured the trip point as
  8.8e9 V (and the input crossings failed). The fine sweep now starts one fine
  step lower; the log stays, and the trip point must lie within the search.

Hand-written, from the records above: no_trip_bracketed.log (bracketed, trip
not measured), out_first_bracketed.log (OUT before the input),
bracket_garbled.log, and the logs of the earlier search, whose delay records
carry no bracket field: good.log (one of each record, an unresolved rising
edge at k0_cold, currents whose worse state is high (k18) and low (k5)),
no_trip.log, out_first.log. no_done.log, timestep.log, garbled.log and
twice.log hold no delay record; recovered.log holds a singular-matrix warning
that ngspice recovers from.
- guess_failed.log: good.log with bracket records and the lines of a guess sweep whose operating point failed (copied from the sf seed 1 sweep log, `make train-reduced`), followed by the coarse sweep's 33 rows; parses.
- dc_failed.log: the same failure followed by a transient's rows, so no coarse sweep took over; must fail.
- retried.log: guess_failed.log up to code (0,0)'s trip point, then the lines of a delay transient whose operating point failed (copied from the sf seed 5 sweep log of `make train`, the node list cut to two lines), the deck's "rec retry" line, the lines of the transient run again with gminfactor 3 and its record; parses.
- retry_failed.log: the same failure three times, after each retry, and the empty record that follows; must fail.
- collapsed.log: lines of the code-stepped transient run of the nominal tt die
  (lonknob/tester.py, with the delay transients at the trapezoidal rule's
  default trtol 7, ngspice 45 by hand on the header and cells of `signoff sim
  signoff/lonknob.toml sweep --schematic --samples 0 --corner tt`): the
  currents' end record, the cold transient's collapse at 11.14 us with its
  "rec retry ... rest=1" line, its 32 delay records (the last eleven in Gray
  order empty), the hot transient's end and first three records, the count.
