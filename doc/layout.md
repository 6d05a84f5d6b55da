# cromag_core layout

The core is drawn by one Magic Tcl script, layout/cromag_core.tcl. It places
the kit's own devices through Magic's SG13G2 generators and draws only the
wiring, the taps and the port labels. `make layout` runs it in build/layout/,
where Magic writes cromag_core_magic.gds, and layout/extblock.py then adds the
EXTBlock layer over every rppd (Magic leaves it out) to give
build/layout/cromag_core.gds. That GDS is what signoff/cromag_core.toml judges.
Nothing that is built is committed. The picture below is rendered with
`$PYTHON_EXE layout/render.py build/layout/cromag_core.gds doc/cromag_core_layout.png`.

![cromag_core as drawn](cromag_core_layout.png)

## Floorplan

The PMOS mirror with its degeneration resistors fills the top of the core. The
NMOS mirror sits below it on the left and the buffer section below it on the
right. Every device terminal comes out on a vertical m2 stub and drops onto a
horizontal m3 bus that runs along its row. The buses end on a spine of m4
trunks at the left edge, one trunk for each net that more than one row uses,
and the buffer section reaches the spine through m5 links that pass over the
NMOS array.

| layer | carries |
|---|---|
| Metal1 | device contacts, tap strips, gate jogs, dummy straps |
| Metal2 | vertical stubs from the device terminals |
| Metal3 | buses along the rows |
| Metal4 | spine trunks and the buffer section's risers |
| Metal5 | links to the buffer section, bottom plates of CCOMP1 and CCOMP2 |
| TopMetal1 | top plates of CCOMP1 and CCOMP2 |

## NMOS mirror

The reference (R, 4 units), feed (F, 5) and tail (T, 33) units share one array
of three rows. Each unit is a 7/7 device with its 1/0.5 cascode right above it,
shifted so that the unit's drain and the cascode's source share one stub. That
stub drops onto the group's mid bus (ref_mid, feed_mid or tail_mid), and the
cascode drains go up to vbn, vbp or tail. The rows read, top row first:

```
- T T T F T T R X R T T F T T T -
- X T T T T T T F T T T T T T T -
- T T T F T T R T R T T F T T X -
```

Every group has its centroid exactly at the centre of the array (middle row,
eighth column). Two of the groups have an odd number of units, and an odd group
can only be centred on an odd number of columns, so the array has 45 places:
the 42 units and three inner dummies (X), placed so that their own centroid is
the centre too. The script computes the centroids of both arrays and stops if
one is off. A dummy (X, and - at both ends of every row) has its gate, drain
and source strapped to vss in metal 1, and so has the cascode above it.

A p-tap ring runs round the array, with a tap bar under each row that takes
the sources of that row.

## PMOS mirror and degeneration

The diode (D, 5 units), Ibp (P, 15) and Ibn (N, 15) units share one array of
five rows. Each unit is a column of its rppd (117 kOhm), its 6/6 mirror device
and its 10/1 cascode, so the resistors form an array with the same pattern and
the same dummies as the transistors. The rows read, top row first:

```
- P N P N P N P -
- P N P D N N P -
- N D P D N D N -
- N P N D P N P -
- P N P N P N P -
```

The diode takes the centre and two point-symmetric pairs. Ibp and Ibn each
take one triplet whose centroid is the centre and point-symmetric pairs for
the rest, so all three groups are centred. Ibp's triplet, as (row, column)
from 0 at the bottom left unit, is (1, 1), (2, 2) and (3, 6). In every
column the resistor runs from vdd to the mirror source, the mirror drain and
the cascode source meet on a short m2 bridge, and the cascode drain goes to
vbp, d1 or d2.

Each resistor is the generator's snake of 11 fingers, 0.5 um wide, with 'bar 0'.
The generator's l counts a finger's two bends, so it is given 21 um, which
makes the straight runs 20 um long as the schematic's l. Its bends are at the
generator's 0.48 um spacing where the kit's model assumes 0.18 um, so the
drawn resistor is a little longer than the schematic's: signoff simulates the
extraction as l=20.4u with b=10. The snake is placed so that its top contact
sits under the mirror source. The snake generator needs two workarounds, which the script carries with comments.

Each resistor row has a p-tap ring (the resistors' body is vss). Each PMOS row
lies in its own n-well inside an n-tap ring, and no PMOS is more than about
8 um from it (LU.a allows 20 um). The dummy resistors have both ends on the
p-tap ring, and the dummy transistors are strapped to vdd on the n-tap ring.

## Buffer section

The two buffers, the two boosters with their loads, the two current-return
devices and the two compensation capacitors are mirrored about one centre
line. Side 1 (MBUF1, MBOOST1, MLOAD1, MRETURN[0], CCOMP1) is on the left and
side 2 on the right. MBUF1 and MBUF2 are drawn as four fingers of 10/2. RIN
sits at the left end of the NMOS row, outside the symmetry. The section's
sizes, rows, buses, risers and links are set at the start of its part of the
script, and the terminal places follow the sizes, so a change to the booster
section touches only that part. The NMOS row has a p-tap ring and the PMOS row
an n-well with an n-tap ring.

## Ports

Every port is labelled on metal in the top cell, with the schematic's name.

| port | layer | where |
|---|---|---|
| vdd, vss, vbn, vcn, vcp, tail, d1, d2 | Metal4 | foot of the net's spine trunk |
| ibias | Metal2 | stub below RIN |
| vbcg, vbs, sense1, sense2, outp, outn | Metal3 | their buses in the buffer section |

## Checks

`signoff run signoff/cromag_core.toml`, in the CI run of commit 759c7bd,
ended in SIGNOFF PASS:

| check | result |
|---|---|
| DRC, the kit's KLayout decks (density and antenna rules not run) | no violation |
| LVS, Magic and netgen | 200 devices and 15 ports match |
| area (cromag_core.area_um2) | 63369 um² |
| extracted wiring capacitance | 3907 fF |
| core_share, 10 samples at tt, ss_cold and ff_hot | worst 0.374 uA at tt sample 6 (limit 0.1 uA) |
| planted fault: an Ibn unit's cascode drain on d1 | caught by LVS |

The core bench (benches/core.sp) holds the extracted core with the schematics
of cromag_bias, cromag_load and cromag_cmfb, the sensor model and the 1 pF
output capacitors of benches/environment.inc. Its operating point is the end
of a 40 us transient (ngspice's optran), found at the bench's own corner and
sample. The worst samples at ss_cold and ff_hot gave 0.376 uA and 0.399 uA.

The PMOS rows use less than half of each 25 um column. The pitch was set by
the 25-finger resistors of the first layout and was kept when they shrank to
11 fingers. A denser arrangement would put the mirror devices of two
resistor rows into one shared n-well row.
