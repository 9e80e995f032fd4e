# VCO tuning margin: C-V centring and drift over temperature

With the varactor gates tied to VDD through a resistor, the C-V step sat at the top of the
VTUNE window. At ss the band chosen for 3.192 GHz reached only 25 MHz below its mid-window
frequency and 91 MHz above it, and `tune_margin_mhz` read −3.6 MHz. A divider that put the
gates at 0.83 VDD centred the step, and ss then read 52 MHz.

With the divider, the chosen band at ff moved 47 MHz down between −40 °C and 125 °C, against
the 9 MHz that the plan assumed, and `tune_margin_mhz` read −12.0 MHz at ff. Two causes add up.
The varactor threshold falls with temperature, which acts like a rising gate bias, and the bias
cell's current rises with temperature, which raises the swing and with it the mean varactor
capacitance. The gate bias now comes from a vgs multiplier in weak inversion, which falls by
about 1 mV/K. The drift of the band chosen at ff fell to 27 MHz at the top of the window, and
the bench now reads 6.0 MHz at ff, 17.1 MHz at tt and 50.7 MHz at ss. The ff margin is the
smallest, so a larger drift there (for example from a change in the bias cell's temperature
law) shows first in that row.
