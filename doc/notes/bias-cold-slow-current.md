# Constant-gm current at the slow and cold crossing

At ss with -40 C the bias cell's VCO sink gives 30 uA instead of 50 uA, and at ff with
125 C about 82 uA. At ss and -40 C the core pair falls
into weak inversion, where the constant-gm current follows the thermal voltage over R
rather than 1/(beta R^2). The three signoff corners stay within 47 to 54 uA. The pump
current is not affected in the same way, because it is set by a PMOS source-gate voltage
over rppd, and ICP*R1 moves by -12 % at ss and -40 C and by +12 % at ff and 125 C,
against -5 % and 0 % at ss and ff.

This was seen on the bias start bench at ss and -40 C (`bias_start_ns` 25 ns there) and
in scratch operating-point runs at both crossings. It is left for the VCO owner to judge against the tail
current that the tank needs, and a core with a higher overdrive or a stronger PTAT
correction would narrow it.
