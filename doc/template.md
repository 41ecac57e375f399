# Row template

Every clatchet row cell is 5.04 um high, twelve Metal1 pitches of 0.42 um, and a whole number of 0.48 um sites wide (`clatchet_site`, class CORE, symmetry Y). VSS runs on track 0 and VDD on track 12, each centred on the cell edge. A ptap ring surrounds the NMOS half and an ntap ring surrounds the PMOS half. The outer strip of each ring lies under its rail, and the two inner strips meet across the middle of the cell. Every number below is held once in `clatchet/template.py`, and each rule is named as in the SG13G2 Layout Rules (section 5 for layers, section 7 for latch-up, section 8 for the digital boundary).

## Cross-section

The heights are measured from the VSS edge of the cell. The fixed layers take 2.66 um of the height, which leaves 2.38 um for the NMOS and PMOS finger widths together.

| Feature | y (um) | Rules that set it |
|---|---|---|
| VSS rail, Metal1 | -0.13 to 0.13 | width covers Cont (M1.c), track 1 pins keep M1.b |
| Outer ptap strip, Activ | -0.15 to 0.15 | Cnt.a plus Cnt.c on both sides |
| Outer ptap pSD | -0.18 to 0.18 | pSD.c1 |
| NMOS Activ band | up to 0.48 to 1.46 | pSD.j from the outer pSD, largest finger 0.98 um |
| NMOS gate head contact | 1.60 to 1.76 (track 4) | Cnt.e above the NMOS Activ |
| Head bar, GatPoly | 1.53 to 1.83 | Cnt.d, Gat.d |
| Inner ptap pSD | 1.76 to 2.08 | pSD.j from the NMOS gate, pSD.a |
| Inner ptap strip, Activ | 1.90 to 2.05 | Gat.d from the head bar, Act.a |
| NWell edge | 2.29 | NW.f from the inner ptap |
| Inner ntap strip, Activ | 2.53 to 2.68 | NW.e, Act.a |
| PMOS gate head contact | 2.86 to 3.02 (track 7) | Cnt.e below the PMOS Activ |
| PMOS Activ band | 3.16 up to 4.56 | pSD.i and pSD.d1 from the outer ntap, largest finger 1.40 um |
| Outer ntap strip, Activ | 4.89 to 5.19 | Cnt.a plus Cnt.c |
| VDD rail, Metal1 | 4.91 to 5.17 | as VSS |
| NWell top | 5.43 | NW.e above the outer ntap |

The four numbers that the block and the mirrored rows depend on are these.

| Number | Value | Reason |
|---|---|---|
| Rail width | 0.26 um | Covers the 0.16 um contacts of the outer strip (M1.c) and stays under 0.3 um, so M1.e never applies. A Via1 landing on track 1 or 11 is 0.21 um high (V1.a, V1.c) and keeps 0.185 um from the rail (M1.b). Tracks 1 and 11 are therefore pin tracks. |
| NWell edge | y = 2.29 um | NW.f (0.24 um) above the inner ptap strip and NW.e (0.24 um) below the inner ntap strip. |
| pSD edges | y = 0.18 um and 1.76 to 2.08 um | pSD.c1 around the ptap strips, pSD.j (0.30 um) from every NMOS gate, and pSD.a (0.31 um) for the inner bar. |
| Ring strip widths | 0.30 um outer, 0.15 um inner and closures | The outer strips carry a contact under the rail at every site centre (Cnt.a, Cnt.c). The inner strips and the closures are Act.a wide and uncontacted, except at the inner contacts below. |

The outer strips straddle the cell edge, so a mirrored row above or below merges its strip and its rail with this cell's. The ring closures at the left and right edges are 0.15 um of Activ that touches the cell edge, so abutting cells merge their closures into one 0.30 um strip. The ptap closure's pSD reaches 0.13 um past the edge, and the NWell reaches 0.24 um past it (NW.e), exactly as the kit's own cells draw their wells beyond the outline. A cell of one site has no room for a ring with a hole (Act.b), so the tap and the one-site fill fill each ring with tie Activ.

## Devices in a slice

An NMOS source or drain column needs 0.36 um from the cell edge (the closure's pSD plus pSD.d) and an NMOS gate needs 0.48 um (pSD.j). The PMOS half gives the same 0.36 um and 0.48 um from pSD.d1 and pSD.i, so both halves share one set of columns. A contacted column sits 0.255 um from the gate centre (Cnt.f), so contacted fingers repeat every 0.51 um. A finger narrower than 0.30 um keeps a 0.30 um contact pad of Activ at each column, which starts a poly spacing from the gate (Gat.d), and those fingers repeat every 0.57 um.

Each half joins its gates with one GatPoly head bar between the device and the inner strip, contacted above source column 0 on track 4 (NMOS) or track 7 (PMOS). A 0.26 um Metal1 strap joins the two head contacts across the middle. Source columns strap to their rails, and drain columns strap across the middle between the two halves. Contacts fill each column from the edge next to the head bar, which keeps every strap end 0.21 um from the head contact's metal (M1.b).

The inverter primitive fixes the PMOS width at 1.5 times the NMOS width, so its largest NMOS finger is 0.93 um. Its first column sits on a site centre, so that input A lands on a Metal2 track at track 5 and output Y lands on the next site centre at track 6.

## Pass capacity

A horizontal Metal1 wire can pass a slice only where no strap crosses its track, and a GatPoly run can pass only in the gap between the inner strips (2.12 to 2.46 um, Gat.d from both). `clatchet.capacity` measures both on a drawn cell.

| Slice | Metal1 tracks that pass | GatPoly runs in the middle | Ties butted to the ring |
|---|---|---|---|
| inverter | none | 1 | none |
| empty ring (fill) | 1 to 11 | 1 | none |

The inverter's column 0 carries the VSS strap, the input strap and the VDD strap one above the other, so it closes every track. The other primitives and the DNU latch's slice order are not drawn yet. Until they are checked against these capacities, the template is not frozen, and `signoff/pending` lists it.

## Latch-up ties

Every tie Activ must lie within 6 um of a contact (LU.d and LU.d1), measured along the Activ. The closures join the inner strips to the contacted outer strips at both edges of every cell, so the inner strips need no contact of their own in cells up to about 7 um wide. A cell of 5 um or more carries ceil(width / 5 um) - 1 inner contacts, spread over its width at site centres. Each contact sits in a 0.30 um pad of tie Activ on the device side of its strip and is strapped to its rail with 0.30 um of Metal1. `clatchet_fill_x16` (7.68 um) carries one pair at x = 4.08 um and shows this on a cell with nothing else in it. The tap cell contacts both of its solid ties and straps them to the rails.

## Digital boundary marker

The cells do not draw the kit's DigiBnd layer. Inside it, the kit changes Cnt.c from 0.07 um to 0.05 um and relaxes NW.c1, NW.d1, NW.e1 and NW.f1, which apply to thick-oxide devices only. The smaller contact enclosure would shorten every column end by 0.02 um but does not save a site on the inverter, whose packed span stays above three sites. The marker is left out, so the cells pass the analog rule set as drawn.

## Least-area build

A cell generator accepts its width in sites. Below the natural width it packs every slice to the rule minimum, with column 0 at the closure clearance and the Metal2 pin landings dropped, then closes both rings at the narrower width. The kit's DRC then decides, and `tests/cases/least_area.toml` names the rule that fails for each cell.
