# Model bench: the VCO start for the lock time

The first end-to-end run of the model bench at tt printed the loop, spur, jitter and spread
figures and then stopped in its last stage. It ran `benches/vco_start.sp` through
`model/spice.py` for the start time that the lock run needs. That deck searches for a running
clock with measures that fail until the VCO starts, and ngspice logs each of them as an
"Error:" line. Signoff accepts these through the bench's `may_fail` list, but `spice.run`
raises on any error line, so the bench exited with 1 after the deck had spent its whole run.

The start deck was also the dearest part of the bench, about 6 CPU-minutes a corner, and it
repeats the vco_start bench that sign-off runs at every corner anyway. The lock run no longer
simulates the start. The sequencer holds the band search for 267 reference cycles (2.0 µs)
after EN whatever the start, and the vco_start row holds the bias and VCO start under
2000 ns at every corner, so the plant now starts the VCO 2000 ns after EN. That is the latest
start that sign-off admits, and a later start fails its own row.

On the plant with the fixture's bands and the logic bench's filter, the lock time does not
grow with the start below the wait:

| corner | start 30 ns | start 1000 ns | start 1990 ns |
|---|---|---|---|
| tt | 15.20 µs | 13.27 µs | 15.20 µs |
| ss | 15.20 µs | 15.20 µs | 15.20 µs |

The shorter time at 1000 ns at tt comes from where the lock detector's gate falls against
the first reference edges after the search, not from the start itself.
