# Input pair cell fc_ota_pair

fc_ota_pair holds the PMOS input pair of the folded-cascode OTA (M1 and M2) with its dummies. The pair has its own n-well tied to the tail node, so the devices see no body effect and the well is a floating-potential island that needs a substrate ring of its own.

## Ports

| Port | Description |
|---|---|
| INP, INN | gates of M1 and M2 |
| FOLDN | drain of M1, to the folding node on the OUTN side |
| FOLDP | drain of M2, to the folding node on the OUTP side |
| TAIL | sources, the n-well and every dummy terminal |
| VSS | p+ substrate ring around the well |

## Schematic

Each side is two units of W/L = 27.6/0.8 with four fingers (m = 2, so 55.2/0.8 a side), from the [pair] group of build/fc_ota/sizes.toml, which the sizer writes (doc/sizer.md). Four dummy units of the same size have drain, gate, source and bulk on TAIL. The netlist is written by hdl/fc_ota_pair.py with sky130-hdl21's primitives and again by templates/fc_ota_pair.spice.j2, and `make netlist` stops unless both agree on every device, net, w, l, nf and m. Every device sets m and mult alike, because the kit's models scale mismatch with mult.

## Layout

The units come from the kit's Magic generator and are placed as a cross-coupled quad. The top row reads D A B D and the bottom row D B A D, where A is a unit of M1, B a unit of M2 and D a dummy. The bottom row is the top row mirrored, so the gate contacts of both rows face the channel between them where the gates are wired. Neighbouring units share their outer source contact, so each row is one continuous diffusion with an even finger pitch.

An unbroken n+ tap ring on TAIL closes the well, and an unbroken p+ ring on VSS surrounds it. The wiring is a mirror image about the vertical centre line with A and B exchanged. The only exceptions are the two crossings on the centre line (INP on metal 2 and INN on metal 1, FOLDN above and FOLDP below the centre on metal 4), because a crossing on the axis cannot be its own mirror image.

| Pin | Layer | Edge |
|---|---|---|
| INP | metal 2 | left |
| INN | metal 2 | right |
| FOLDN, FOLDP | metal 3 | bottom, right and left of the centre |
| TAIL | metal 2 | top |
| VSS | metal 1 | on the ring, left |

`make rules` runs our layout rule (layout/rules/check_layout.py). It fails unless every transistor lies inside a closed tap ring of the right type and net, the centroids of the A and B units agree within 0.1 um, and each matched row ends in dummies.

## Figures

These come from the signoff run on commit be805ad, with the sizer's pair.

| Figure | Value | Source |
|---|---|---|
| Area | 396.98 um2 | signoff lvs, fc_ota_pair.area_um2 |
| Wiring capacitance | 67.8 fF | signoff pex, fc_ota_pair.wiring_fF |
| Centroid error of A against B | 0.000 um | layout rule |
| DRC, LVS, extraction | pass, pass, pass | signoff drc, lvs, pex |

About half of the wiring capacitance (33 fF) is TAIL to VSS, mostly the pair's own n-well over the substrate, and it shrinks only with the well. The matched nets come out alike in the extraction (FOLDN to INP 3.66 fF against FOLDP to INN 3.65 fF, INP and INN to TAIL 6.14 fF each).

The layout takes any even finger count. At short lengths the innermost drain columns lie closer to the centre line than the metal 3 strap of the outer folding node, so the drain track runs over both. tests/test_layout_rule.py builds the cell at 40/1, 29.4/0.5 and 44.1/0.75 um per unit and checks in Magic's extraction that every terminal lands on a named net.
