# VCO frequency drift after start-up

The open pre-roll of the loop deck needs the VCO to hold its frequency to about 0.1 MHz over
two reference cycles once the first 10 ns have passed. In the first cell the frequency of
band 7 at tt kept falling long after the tank had reached its amplitude. A scratch deck of
vco, coil, s2c and bias with the loop deck's kick (`.options rshunt=1e9`,
`.ic v(outp)=0.8 v(outn)=0.4`, VTUNE 0.40 V, tmax 3.125 ps) read 3.2038 GHz over 5 to 10 ns,
3.2016 over 10 to 15 ns, 3.2000 over 15 to 20 ns and 3.1977 at 55 to 60 ns.

## Cause

The kick holds the tank common mode at 0.6 V for the operating point, and the running tank
settles near 0.49 V. Every node that is coupled to the tank through a capacitor and biased
through a resistor takes a step at start-up and then relaxes with its own time constant.
Three of them were slow enough to matter:

| node | start-up error | time constant | share of the drift |
|---|---|---|---|
| VB and the varactor gates | VB 32 mV low | about 7 ns (1.5 kΩ per gate and 0.8 kΩ out of the VB generator, against 4.6 pF) | most of it, about 4 MHz |
| closed-bit switch nodes | −50 mV | about 14 ns (40 kΩ) | a few hundred kHz |
| open-bit switch nodes (bit 3) | −60 mV common mode | about 25 ns (40 kΩ plus the inverter) | a few hundred kHz |

Replacing VB with an ideal source in the scratch deck removed most of the drift, which
identified it. Once these were fast, two more nodes showed at the other corners. At ff the
tail mirror gate (IBIAS) took about 3 ns to recover from the tail node's step, and the tank
amplitude, and with it the varactor's mean capacitance, followed it. At ss in band 15 the
tank had little gain to spare, so its amplitude settled slowly.

## Fix

| change | reason |
|---|---|
| VB generator at eight times the current (250 Ω feed, about 0.6 mA at tt) | VB source resistance near 0.1 kΩ |
| varactor gate resistors 500 Ω, was 1.5 kΩ | gate time constant about 1.5 ns, at about a quarter of the coil loss |
| NMOS pull-down on every switch node, gated by its bit | a closed bit settles within about 2 ns without loading an open one |
| open-bit resistors 40, 20, 10 and 5 kΩ for bits 0 to 3, stronger inverter pull-ups | every open bit settles in about 3 ns |
| tail mirror at L 0.13 µm and a ratio of 70 | less gate load on IBIAS, and the tank amplitude at ss in band 15 returns |

The open-bit resistors trade the open bank's Q for speed. In an AC run at 3.2 GHz, open bit 3
(25 fF differential) has a Q of 51 with 40 kΩ and 6.3 with 5 kΩ. An open bit is a small part
of a tank of 1.2 pF, so in band 0 the open bank adds about 4 % to the coil's loss, against
under 1 % before. The VCO bench reads 4.25 mW at tt, against 3.20 mW before.

## Result

The same scratch deck, 60 ns long, gives the error of the 10 to 15 ns window against the
frequency at 55 to 60 ns. Every window from 15 ns on lies within 0.03 MHz.

| corner | band 0 | band 7 | band 15 |
|---|---|---|---|
| tt | −0.023 MHz | +0.005 MHz | +0.028 MHz |
| ss | +0.074 MHz | +0.073 MHz | +0.047 MHz |
| ff | −0.136 MHz | −0.090 MHz | −0.058 MHz |

Band 0 at ff still misses 0.1 MHz in that window. There every open bit, the gates and the
amplitude settle together in about 3 ns, and halving every open-bit resistor again moved the
window by only a quarter, so it was left.

