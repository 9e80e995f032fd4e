# Pump bench operating point

The first pump bench took ten minutes at tt and failed its static-current sweep. The
filter copy driven by an AC current source, and VT behind the pump's high-impedance output,
had no DC path, so every operating point went through failed gmin and source stepping
before the transient fallback, and a DC sweep then stopped with a step too small at the
PFD's input node.

The bench now ties both filter nodes to a DC level through 1 GOhm (0.6 nA, a charge of
0.005 fC a cycle), gives `.nodeset` values to the PFD latches and the bias cores, and takes
the static currents from six operating points with `alter` in place of DC sweeps. A
corner now takes about 90 CPU seconds.
