# A shared-measurement test that raced its own header

## Failure

In the clean-clone CI run of 7775ba8, `make test` failed once in
`tests/test_shared.py::test_a_bench_that_arrives_during_the_measurement_waits_for_it`: of three
threads asking for one measurement at the same corner, two made it and the third read it back.
Run 300 times on its own, the test failed once; run 1000 times with the threads as they were,
it failed 3 times.

## Cause

The test's threads each built their corner inside the thread, and building a corner writes the
shared header file when it is missing. `Path.write_text` empties the file before it writes, so
a thread that read the header for its key in between read it empty and got a key of its own,
and made the measurement again. In all three failures of the 1000 runs a thread read the header
empty. The store's lock was not at fault: sign-off writes a bench's header before the bench
starts, and no bench writes the header while another reads it.

## Fix

The test builds the three corners, and so the header, before it starts the threads, and its
assertions are unchanged. It then passed 1300 runs of 1300 on its own.
