# Divide-by-four layout: extracted speed at ss

The drawn cell was extracted with `signoff extract` on a scratch configuration of the cell alone and run in the
div4 bench at ss through a private copy of the project configuration that gives div4 its
layout. Both device lists below failed the bench at its 3.2 GHz centre.

| sizes | area | wiring | div4 bench at ss |
|---|---|---|---|
| cells/div4.sp as committed (loads of two 3 um fingers) | 163.7 um² | 22.6 fF | fails at 3.2 GHz (schematic: 2.8 to 3.6 GHz) |
| preliminary list of 19:40, later withdrawn (1.4 um nmos, loads of four 3 um fingers) | 236.0 um² | 34.5 fF | fails at 3.2 GHz |

A transient of the second cell at ss, run from the bench's own deck, showed that Q's period
was 8.3 input periods at 3.2 GHz, 4.1 at 2.8 GHz and 4.0 at 2.4 GHz. The ring skips a count,
so its upper edge lies between 2.8 and 3.2 GHz. The extracted wiring on the ring nodes is as follows.

| node | committed sizes (fF) | preliminary sizes (fF) | largest part |
|---|---|---|---|
| p180 | 2.4 | 3.1 | 0.7 to CLKB, 0.65 to VSS |
| p90b | 1.6 | 3.1 | 1.7 to VDD |
| p0, p135, p225, p90 | 1.1 to 1.2 | 2.1 to 2.2 | 1.0 to VDD |
| p45, p270, p315 | 0.6 | 0.8 | |

An inverter output takes most of its wiring from its own load. The drain strips lie between
the source strips at VDD for the whole finger, so four fingers put four 3 um flanks of the node
beside VDD and double the output's wiring. The sizing estimate put 1.5 fF on each inverter
output and 1.0 fF on each storage node. With the committed sizes the drawn outputs are close to
it and the storage nodes below it, except P180.

P180 carries the row's one long route, the 11 um return in Metal2 from the last gate to the
third inverter and the output stage. It was chosen because only one inverter lies between
P180 and the next gate. The sizing runs show P180 itself stalling, though, so the return would
do less harm on an inverter output ahead of a gate (P0, P135 or P225), where the gate's
resistance does not add to it. That needs the row to start at the third gate, with a short
Metal2 jumper from P180 to the output stage. The rest of the fix is in the sizing. The extracted
cell must be run again in the div4 bench once the device list is final.
