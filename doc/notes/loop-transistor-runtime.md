# Loop bench: transistor runs over their CPU budget

The whole PLL on transistors (about 330 PSP devices with the corrector) runs at about 3.5 s
of CPU for each nanosecond at the 3.125 ps step that the VCO needs. A run of 40 reference
cycles with its start-up and pre-roll is 340 ns, so each of the three closed runs costs about
20 CPU-minutes, and the loop bench with its fit and behavioural settle comes to about 90
CPU-minutes a corner against the plan's 15.

KLU instead of the default solver gained 7 % on an 8 ns run and was not adopted. The three
closed runs, the two settle runs and the fit's block benches each run side by side, so a
corner takes about 30 minutes of wall time on a quiet machine. Under the load of a whole
sign-off run the first attempt passed its 40-minute limit at every corner and lost every
figure; the limit is now 90 minutes. Reducing the device count of the corrector and the
detector is the way to the budget.

The whole loop's operating point also failed gmin and source stepping. A 1 Gohm shunt on
every node (`rshunt`) lets it converge in under 3 s and loads no node measurably.
