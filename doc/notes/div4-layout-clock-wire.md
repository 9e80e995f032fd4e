# Divide-by-four layout: clock wiring

The four transmission gates of the drawn divide-by-four sit together in the middle of the row, with
INV5, INV1 and INV2 to their left and INV4, INV3 and the output stage to their right. CLK and CLKB
are poly bars in the channel between the gates' nmos and pmos, and each gate's poly runs straight
onto its bar without a contact. XMT1 and XMT3, which take CLK on their nmos, sit left of a crossing
and XMT4 and XMT2 right of it. The bar over the nmos on one side therefore carries the same clock as
the bar under the pmos on the other. At the crossing CLKB steps down in poly and CLK bridges it in
Metal1, and both ports are labelled there. The gates' nmos hang lower than the ring's so that the
bars are 0.8 um apart.

Each gate's strips run straight across the channel. Inverter outputs reach them on three Metal2
tracks over the pmos row and storage nodes on two Metal2 tracks under the nmos row, where the
inverters driven by a storage node have their gate contacted. Tracks that run side by side are
0.9 um apart. A load's drain is contacted only up to its own output track and its sources only
above every track, so the drain strip no longer runs beside VDD for the whole finger. The silicided
diffusion carries the load current between them.

## Wiring

Extracted with `signoff extract signoff/div4.toml div4`, summing the Cw lines of each net.

| net | first layout, committed sizes | clustered, committed sizes | first layout, resized list | clustered, resized list |
|---|---|---|---|---|
| CLK | 5.42 fF | 1.07 fF | 5.54 fF | 1.07 fF |
| CLKB | 4.14 fF | 0.97 fF | 4.19 fF | 0.98 fF |
| CLK to CLKB | 1.77 fF | 0.19 fF | 1.76 fF | 0.19 fF |
| P0 | 1.14 fF | 1.40 fF | 1.31 fF | 1.57 fF |
| P45 | 0.62 fF | 1.69 fF | 0.70 fF | 1.85 fF |
| P90 | 1.19 fF | 0.63 fF | 1.33 fF | 0.79 fF |
| P90B | 1.58 fF | 1.04 fF | 1.83 fF | 1.27 fF |
| P135 | 1.17 fF | 1.67 fF | 1.34 fF | 1.90 fF |
| P180 | 2.43 fF | 1.56 fF | 2.40 fF | 1.84 fF |
| P225 | 1.15 fF | 1.32 fF | 1.32 fF | 1.52 fF |
| P270 | 0.62 fF | 1.65 fF | 0.70 fF | 1.75 fF |
| P315 | 0.62 fF | 1.26 fF | 0.71 fF | 1.42 fF |
| Q | 1.01 fF | 0.90 fF | 1.00 fF | 0.90 fF |
| all wiring | 22.6 fF | 17.9 fF | 23.8 fF | 19.3 fF |
| area (signoff) | 163.7 um² | 180.0 um² | 172.3 um² | 192.6 um² |

The resized list has 1.4 um pull-downs (2 um in INV1) and gates of 0.4 and 0.8 um. The clocks meet
1.3 fF with CLK to CLKB under 0.2 fF, but the ring nodes do not all meet 1.5 fF. The storage nodes
P45, P270 and P180 reach 1.6 to 1.9 fF, largely to VSS. Their strips run from the gates' pmos down
to the tracks under the nmos row. P45 rides on the lower of the two tracks, 0.9 um further down,
and P270 and P180 run 5 to 7 um to INV5 and to INV3 and the output stage. P135 and P0 cross the
cluster to reach their gates. Trading track assignments moves the excess from one node to another,
and a rough estimate over the orders and orientations of this floorplan found none much below
1.8 fF for the resized list.

Two earlier forms of the cluster were dropped. With Metal1 clock tracks and the data strips joined
in Metal2 across the channel, CLK had 1.6 fF, because every crossing of a clock track with a data
strip cost about 0.065 fF. With Metal2 clock tracks over the gates' devices, CLK had 2.2 fF from the
Metal1 under each via, which ran beside the data strips at M1.b.

## Check failures

Runs were `python3 layout/div4.py cells/div4.sp build/layout/div4.gds` and
`signoff run signoff/div4.toml --only drc,lvs,pex`, with both device lists and with lists of
two-finger pull-downs, one- and four-finger loads and two-finger gates and buffers.

| check | cause | fix |
|---|---|---|
| M1.d | the Metal1 under a lone via on a short strip, or under a gate pad and its via, held less than 0.09 um² | a strip that carries a via is at least 0.475 um long, a pad's stub at least 0.43 um |
| M1.d | that length was first worked out for a 0.21 um wide landing, but strips are 0.16 um wide | the strip length uses the strip's own width |
| Gat.b | a 0.04 um notch between a gate pad under the nmos and the finger above it | the pad's poly bar spans the pad's height and every finger runs down to it |
| M1.b | the via on a gate pad under the nmos stood 0.015 um above the pad, toward the drain strip | the pad drops by the via's length |
| M2.b, V1.a, V1.b | the lowered gates' nmos sat on the storage tracks, so the Metal2 joins and their vias met the tracks | the gates hang no lower than the storage tracks allow |
| M2.b, V1.b, M1.b | the output tracks ran over the vias at the pmos end of the joins, and two vias on one strip left 0.165 um notches | the first output track clears the joins' vias, and vias on a strip keep a via length plus M1.b apart |
| M3.c1, V2.c1 | the Metal3 bridge of the second form began at the via's far edge | it covered the via, before the form was dropped |
| LVS (VBP shorted to P90) | with the shorter channel, the poly pad of INV1's gate touched the load's fingers | the pmos row starts at least Gat.b and the end cap above the channel pads |
| LVS (CLK open) | the ends of all four track halves came from one expression, which left CLK's half over the right pmos short of the crossing | each half is drawn from its own ends |
| Gat.c, Cnt.b, Cnt.e, Cnt.f | the CLKB port pad, placed past the last gate, sat on that gate's nmos | the port pad is in the crossing, on the CLKB bar |
| M1.b | the CLKB port pad came 0.16 um from the strip beside the crossing | the crossing is as wide as the bridge and pad need |
| LVS (VDD shorted to VBP) | the VBP contact sat over the last column, whose outer strip in a two-finger output pmos runs to VDD | VBP is contacted over the load drain that ends lowest, between its source strips |
| LVS (QA, QB open) | a buffer with one nmos and two pmos fingers left the second pmos finger unjoined | one poly bar in the channel joins every finger of both devices |
| Gat.d | that pmos finger was first drawn down to the nmos | each finger runs to the channel bar only |
| M1.b | the join under a four-finger load met the channel links | the pmos row also clears the join |

The final script is clean with all these lists, and LVS matches 24 devices and 6 ports.
