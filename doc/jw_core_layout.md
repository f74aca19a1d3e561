# jw_core layout

The amplifier core is drawn by one Magic script, `layout/jw_core.tcl`. It places the kit's own
devices with Magic's sky130 generators, one generator cell for each row of fingers, and draws the
wiring as boxes. Every finger count and size is a variable at the top of the script, and the
placement, the straps and the dummies follow them, so the layout can be rebuilt as the schematic
is tuned. The drawn core measures 95.8 x 30.3 um (2903 um2).

![jw_core as drawn](jw_core_layout.png)

The picture is made by `make layout-png` (layout/render.py) from the layout of commit cd34c6b.

## Floorplan

The core has three rows. Each device sits in its own guard ring, tied to its well's supply with
metal.

| row | left to right |
|---|---|
| bottom | RD1 standing upright, M1, the M2 and M3 row, M4 |
| middle | MC over the right half of the M2 and M3 row, MQD, M5 over M4 |
| top | RF lying on its side, then MQ and M7 in one row and one n-well |

Source and drain strips are joined by metal2 bands across each row, one band for each net, with a
via1 on every strip of that net. The X band of the M2 and M3 row rises in three metal2 risers to the
X band of MC, and MC's Q band rises in the same three places to the Q band of the MQ fingers. MQD
joins the Q band directly above it, and its gate bar takes Q from the same riser. OUTI runs in
metal2 from M4 up to M5 and in metal3 from M5 up to M7. VDD is a metal3 plate over the upper half
of the MQ and M7 row and past its ring, 5.6 um wide, doubled in metal4 over the ring; it turns down
at the left to the head of RD1 and takes M5's drains in metal3. VSS is a rail 3.7 um wide along the
bottom, in metal3 and metal4, with drops from every nfet ring and from the VSS bands. Both rails are
labelled at both ends, where the level above feeds them; fed so, the core's 12 mA drop less than
1 mV along them on average.

On M1, the M2 and M3 row, MC, MQD and the MQ and M7 row, metal1 covers only the middle half of each
source and drain strip, and the bands (0.8 um high) lie within it. Against full strips under
1.9 um bands, this takes 32 fF off Q and 45 fF off X. The local interconnect under the strips
carries the current the rest of the way, and its resistance is not in the simulated netlist, since
the extraction is capacitance only.

M4 and the MQ and M7 row also have two dummies at each end, on VSS and on VDD.

## The M2 and M3 row

The row holds 96 unit fingers of 5/0.2 um at a pitch of 0.49 um, in one diffusion. From left to
right they are two dummies, 40 M2 fingers, the 12 M3 fingers, 40 M2 fingers and two dummies. M3 is
grouped about the row's centre finger and M2 is split evenly on both sides, so both centroids lie
on that finger and a gradient along the row moves gm2 and gm3 alike. Drains (X) and sources (VSS)
alternate strip by strip. With an even number of active fingers both ends of the row are VSS
strips, so the dummies have gate, drain and source on VSS, and LVS drops them. With an odd number
the script puts the two dummies at the X end on X, which LVS drops as well.

The generator contacts the gates of a short finger on alternate sides. M2's pads on each side are
joined by metal1 bars, with a second metal1 track outside them that runs the length of the row and
closes round both ends of the ring. M3's pads have bars of their own, only as tall as the pads, on
the first track at the centre of each side. One metal3 column over the centre of the row joins the
upper and lower M3 bars, and it carries the G3 label. It crosses the X and VSS bands at right
angles.

P stays on M1 and RD1. M1's drain band (metal2, 0.8 um high) runs about 4 um to the foot of RD1,
and the P label sits on it. The level above reaches P and G3 from above on metal3 or metal4, at
their labels, so neither net runs to the edge of the core.

## Ports

| port | layer | place |
|---|---|---|
| VDD | metal3, metal4 | plate over the MQ and M7 row, at its left and right ends |
| VSS | metal3, metal4 | rail along the bottom edge, at its left and right ends |
| IN | metal2 | M1's source band |
| P | metal2 | M1's drain band, beside RD1 |
| G1 | metal1 | M1's lower outer gate track |
| G2 | metal1 | lower outer gate track of the M2 and M3 row |
| G3 | metal3 | column over the centre of the M2 and M3 row |
| G4 | metal1 | lower outer gate track of M4 |
| S2 | metal2 | RF's left head |
| Q | metal2 | between RF's right head and the MQ row |
| G5 | metal1 | M5's gate bar |
| OUTI | metal2 | M4's drain band |
| VBQ | metal1 | MQ's gate bar |
| VBC | metal1 | MC's upper outer gate track |
| G7 | metal1 | M7's gate bar |

## Building and checking

`make layout` runs Magic in batch and writes build/layout/jw_core.mag (with the generator cells
beside it) and build/layout/jw_core.gds. It takes about a second. `make layout-png` redraws the
picture above from the GDS, and `make layout-caps` extracts the core and prints the table below.
`make all` builds the layout too.

The core is signed off as kind analog with `signoff run signoff/jw_core.toml`, which runs the
kit's KLayout deck and Magic's full rules on the GDS, matches it against
build/netlist/jw_core.spice, and simulates the extracted netlist with the other leaves as
schematics. `signoff extract signoff/jw_core.toml jw_core` writes the extracted netlist alone, in a
few seconds.

## Extracted capacitance

These are the wiring capacitances of each net to all others, summed over the coupling capacitors of
build/extracted/jw_core.spice, as printed by `make layout-caps` (that is, `signoff extract
signoff/jw_core.toml jw_core` and then `python3 layout/net_caps.py build/extracted/jw_core.spice P G3
S2 Q X G5 OUTI G4 IN G2`, on commit e97ea37). The devices' own junction and gate capacitances are in their models and are
not counted here. S3 itself and the rg3 estimate lie outside the core, so G3 is the core's part of
the S3 node.

| net | total (fF) | largest parts (fF) |
|---|---|---|
| P | 10.9 | IN 6.6, VSS 3.3, G1 1.1 |
| G3 | 6.1 | VSS 3.4, x 1.5, G2 1.2 |
| S2 | 1.3 | VSS 1.2, VDD 0.1 |
| Q | 78.0 | VDD 35.2, x 22.5, VSS 8.7 |
| X | 99.0 | VSS 61.9, Q 22.5, G2 9.1 |
| G5 | 7.0 | VDD 2.4, OUTI 2.3, VSS 2.1 |
| OUTI | 76.4 | VSS 44.8, VDD 19.5, G4 7.4 |
| G4 | 28.4 | VSS 20.5, OUTI 7.4, G2 0.3 |
| IN | 8.8 | P 6.6, VSS 1.1, G1 1.1 |
| G2 | 44.1 | VSS 32.1, x 9.1, G3 1.2 |

Most of Q, X and OUTI is the coupling between neighbouring source and drain strips of the large
rows (MQ on Q, the M2 and M3 row on X, M4 on OUTI), about 0.5 fF a strip. The P to IN part is the
same coupling inside M1. The extracted netlist names X in lower case.

## Noise figure on the extracted core

Both sign-off configurations simulate the extracted core with the other leaves as schematics and
with the macro's labelled estimates, and the README gives the figures at every corner. At ss_hot the
extracted core reads 4.16 dB (signoff sim on e97ea37). On the first drawn version, taking all of the
drawn wiring out of the extracted netlist lowered the noise figure at ss_hot by 0.22 dB, of which Q
took 0.11 dB and X 0.06 dB.
