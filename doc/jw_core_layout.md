# jw_core layout

The amplifier core is drawn by one Magic script, `layout/jw_core.tcl`. It places the kit's own
devices with Magic's sky130 generators, one generator cell for each row of fingers, and draws the
wiring as boxes. Every finger count and size is a variable at the top of the script, and the
placement, the straps and the dummies follow them, so the layout can be rebuilt as the schematic
is tuned. The drawn core measures 85.5 x 30.3 um (2592 um2).

![jw_core as drawn](jw_core_layout.png)

The picture is made by `make layout-png` (layout/render.py) from the layout of commit 9635e37.

## Floorplan

The core has three rows. Each device sits in its own guard ring, tied to its well's supply with
metal.

| row | left to right |
|---|---|
| bottom | RD1 standing upright, M1, the M2 and M3 row, then M4 at the right end |
| middle | MC and MQD over the M2 and M3 row, RF lying on its side, M5 over M4 |
| top | the MQ and MQC row, then M7 in its own row and n-well, over M5 |

Source and drain strips are joined by metal2 bands across each row, one band for each net, with a
via1 on every strip of that net. The X band of the M2 and M3 row rises in three metal2 risers to the
X band of MC. MC's Q band rises in three metal3 columns, and MQD's Q band in one, to the Q band of
the MQ and MQC row. The columns cross that row's lower gate tracks without contact. RF's left head
joins MQD's Q band in metal2, and its right head carries S2. OUTI runs in metal2 from M4 up to M5
and in metal3 from M5 up to M7.

VSS is a rail 3.7 um wide along the bottom, in metal3 and metal4, with drops from every nfet ring
and from the VSS bands. RF's ring drops to it through the gap between the M2 and M3 row and M4.
VDD is a metal3 and metal4 plate over the rings of the two pMOS rows. It stops above the upper GQ
track, and metal3 straps every 4 um take the VDD bands up to it, which keeps about 3 fF off GQ. At
the left it turns down in metal3 to the head of RD1, and M5's drains reach it in metal3. Both rails
are labelled at both ends, where the level above feeds them.

On M1, the M2 and M3 row, MC, MQD and both pMOS rows, metal1 covers only the middle half of each
source and drain strip, and the bands lie within it. This lowers the coupling between neighbouring
strips. The local interconnect under the strips carries the current the rest of the way, and its
resistance is not in the simulated netlist, since the extraction is capacitance only.

M4 and M7 have two dummies at each end, on VSS and on VDD.

## The MQ and MQC row

The row holds 144 pfet fingers of 5/0.15 um at a pitch of 0.48 um, in one diffusion and one n-well.
From left to right they are two dummies, then MQ and MQC in groups of two (MQ, MQC, MQC, MQ, and so
on, with one MQ finger at each end), and two dummies. The strips run VDD, Y, Q, Y, VDD, so every Y
strip is the drain of one MQ finger and the source of the MQC finger beside it, and the cascode
takes its source from MQ's drain by abutment. A metal2 band 0.3 um high joins the Y strips only so
that the layout has the schematic's single node Y, and it carries almost no current. The Q band
lies below the row's centre line and the VDD band above it, both 0.8 um high. Both ends of the row
are VDD strips, and LVS drops the dummies, whose gate, source and drain are all on VDD.

The pattern needs MQ and MQC with equal, even finger counts and one L, and the script stops with an
error otherwise.

At L = 0.15 um the generator contacts the gates on alternate sides, so GQ and VBP each have pads on
both sides, alternating along each side. VBP takes the outer metal1 tracks, closed round both ends
of the ring. Every GQ pad has a via1 to a metal2 track 0.28 um high over the pads, one on each side,
and the two tracks are joined beyond the row's right end, where GQ is labelled.

M7 has 18 fingers of 5/0.3 um with two dummies at each end, and its gates are strapped on the upper
side only.

## The M2 and M3 row

The row holds 59 unit fingers of 5/0.2 um at a pitch of 0.49 um, in one diffusion. From left to
right they are two dummies, 22 M2 fingers, the 12 M3 fingers, 21 M2 fingers and two dummies. M3 is
grouped about the row's centre and M2 is split as evenly as its count allows, so the two centroids
lie within 0.7 finger (0.3 um) of each other and a gradient along the row moves gm2 and gm3 nearly
alike. Drains and sources (VSS) alternate strip by strip. M2's drains are on X and M3's on X3, the
net that the gain-step switch outside the core joins to X in high gain. The left M2 group and M3
both have even counts, so the strips at both ends of M3 are VSS and no strip is shared between X
and X3. The script gives the left group the even count nearest half of M2, and a row that cannot
be drawn this way stops with an error. With an even number of active fingers both ends of the row
are VSS strips, so the dummies have gate, drain and source on VSS, and LVS drops them. With an odd
number, as now (55), the two dummies at the X end are on X, which LVS drops as well.

The X band (0.35 to 1.15 um above the row's centre line) runs the length of the row and joins the
X strips only. M3's six X3 strips are joined by a band of their own, 1.45 to 2.25 um above the
centre line, which spans M3 alone and meets no other metal2. Because metal1 covers only the middle
half of each strip, the X3 strips have metal1 extended up to that band.

The generator contacts the gates of a short finger on alternate sides. M2's pads on each side are
joined by metal1 bars, with a second metal1 track outside them that runs the length of the row and
closes round both ends of the ring. M3's pads have bars of their own, only as tall as the pads, on
the first track at the centre of each side. One metal3 column over the centre of the row joins the
upper and lower M3 bars, and it carries the G3 label. It crosses the X3, X and VSS bands at right
angles, and its upper via stack stays 0.4 um clear of the X3 band. MC is kept at least 1 um clear
of this column.

P stays on M1 and RD1. M1's drain band (metal2, 0.8 um high) runs about 4 um to the foot of RD1,
and the P label sits on it. The level above reaches P, G3, S2, X and X3 from above on metal3 or
metal4, at their labels, so none of these nets runs to the edge of the core.

## Ports

| port | layer | place |
|---|---|---|
| VDD | metal3, metal4 | plate over the pMOS rows, metal3 at its left end, metal4 at its right end |
| VSS | metal3, metal4 | rail along the bottom edge, at its left and right ends |
| IN | metal2 | M1's source band |
| P | metal2 | M1's drain band, beside RD1 |
| G1 | metal1 | M1's lower outer gate track |
| G2 | metal1 | lower outer gate track of the M2 and M3 row |
| G3 | metal3 | column over the centre of the M2 and M3 row |
| X | metal2 | X band of the M2 and M3 row, left part |
| X3 | metal2 | X3 band over M3, at its left end |
| G4 | metal1 | lower outer gate track of M4 |
| S2 | metal2 | RF's right head |
| Q | metal2 | between MQD's Q band and RF's left head |
| G5 | metal1 | M5's gate bar |
| OUTI | metal2 | M4's drain band |
| GQ | metal2 | join of the two GQ tracks, right of the MQ and MQC row |
| QG | metal1 | MQD's lower outer gate track |
| VBP | metal1 | lower outer gate track of the MQ and MQC row |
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
schematics. `signoff run signoff/jw_core.toml --only drc,lvs` runs only the layout checks, in a few
seconds, and `signoff extract signoff/jw_core.toml jw_core` writes the extracted netlist alone.
The planted fault tests/faults/core_m3_finger_on_g2.patch straps one M3 finger to G2, and LVS must
catch it (`signoff run signoff/jw_core.toml --only faults`).

Signoff does not check antennas. `make antenna` runs Magic's antenna check (layout/antenna.tcl) on
the drawn core and fails on any error. The core passes it with no diodes.

## Extracted capacitance

These are the wiring capacitances of each net to all others, summed over the coupling capacitors of
build/extracted/jw_core.spice, as printed by `make layout-caps` on commit 9635e37. The devices' own
junction and gate capacitances are in their models and are not counted here. S3 itself and the rg3
estimate lie outside the core, so G3 is the core's part of the S3 node. The extracted netlist names
Y in lower case.

| net | total (fF) | largest parts (fF) |
|---|---|---|
| P | 10.9 | IN 6.6, VSS 3.3, G1 1.1 |
| G3 | 6.4 | VSS 3.4, X3 1.6, G2 1.1 |
| S2 | 1.0 | VSS 1.0 |
| Q | 93.9 | Y 45.7, X 13.4, VSS 13.3 |
| X | 55.1 | VSS 32.0, Q 13.4, G2 5.7 |
| X3 | 10.1 | VSS 7.4, G3 1.6, X 1.0 |
| G5 | 7.0 | VDD 2.4, OUTI 2.3, VSS 2.1 |
| OUTI | 80.5 | VSS 48.6, VDD 19.4, G4 7.9 |
| G4 | 30.4 | VSS 22.2, OUTI 7.9, G5 0.1 |
| IN | 8.8 | P 6.6, VSS 1.1, G1 1.1 |
| G2 | 27.2 | VSS 18.8, X 5.7, G3 1.1 |
| GQ | 46.0 | VDD 19.6, VBP 14.3, Y 4.6 |
| QG | 10.8 | VSS 7.1, Q 2.3, G2 0.5 |
| Y | 107.2 | VDD 52.0, Q 45.7, VBP 4.9 |
| VBP | 51.1 | VDD 20.2, GQ 14.3, VSS 5.9 |

Most of Q and Y is the coupling between neighbouring strips of the MQ and MQC row, where every Y
strip lies between a Q strip and a VDD strip. Most of X and OUTI is the same coupling in the M2 and
M3 row and in M4.

Note that GQ's capacitance reaches S2 through C_Q (5.4 pF), so for the input it counts almost
wholly as S2's. Most of it is the fringe of the GQ tracks and gate heads to the n-well and the VBP
pads that alternate with GQ's, both set by the interleaved row. Because Q swings against S2 with the
core's gain, GQ's 3.1 fF to Q is Miller-multiplied at the input. The metal3 Q columns add about 1 fF
of it, and the rest lies inside the row.
