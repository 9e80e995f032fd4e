# VCO varactor: loss of the rf model and the gate bias

The first varactor had its gates on the tank and its channel on VTUNE. The tank sits near
0.5 V, so the channel stayed depleted above VTUNE = 0.6 V and the band moved by only 25 MHz
over the whole window. The gates are now coupled through 2 pF of cap_cmim and biased above the
window, which brings the C-V step into it.

A single large `sg13_lv_nmos` with `rfmode=1` (800 µm, 80 fingers) then showed a Q of about 1
at 3.2 GHz in an AC run, and the oscillator barely tuned. The rf model gives every instance a
fixed gate resistance (`rgo` of 40 Ω) and a bulk resistance that grows with the finger count,
so the loss does not fall as fingers are added. Instances of 50 µm by 0.35 µm in 5 fingers
have a Q of 5 to 10 at 3.2 GHz. The varactor is two such instances on each side, which is the
fewest that gives the band span, because each `rfmode=1` instance is also the costliest device
in the bench.
