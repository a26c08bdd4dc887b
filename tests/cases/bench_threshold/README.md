# Threshold bench test logs

Hand-written excerpts of ngspice logs in the form lonknob.bench_threshold's decks
print (`rec thr TAG trip=V`, `bracket=0`, `value=A`, `rusage totiter`), read by
tests/test_bench_threshold.py. The numbers are chosen for known answers, not
simulated.

| file | what it is |
|---|---|
| trim.log | a trim run at two conditions (c0, c1): codes 23 and 37 read, code 50 not bracketed at c1, one supply current, 1234 Newton iterations |
| no_done.log | trim.log cut before its last record |
| no_count.log | trim.log without its iteration count |
| fatal.log | trim.log with an ngspice error that no search recovers from |
| garbled.log | a trip point that is not a number |
| neither.log | a thr record with neither a trip point nor bracket=0 |
