# Trim DAC cell fc_ota_dac

fc_ota_dac is the offset-trim DAC of fc_ota (doc/fc_ota.md, section Trim DAC). Its 126 unit halves and the 63 units of its bias diode are 1/8 um pfets in one array, so that the bits' weights follow the units' matching and a gradient across the array moves no bit's weight.

## Ports

| Port | Description |
|---|---|
| VDD, VSS | supply; VDD is the n-well and its ring, VSS the p+ ring around the nfets |
| VBN | gate of the bias feed MBN, from IBIAS |
| FOLDN, FOLDP | the folding nodes |
| TRIM6 to TRIM0 | trim code, TRIM6 the sign |

## Layout

The weights come from one place, the list units in the [dac] table of sizes.toml, which gives each bit's unit halves a side, LSB first ([1, 2, 4, 8, 16, 32] from the sizer). Both netlists take each half's m from it, and the layout script reads it from design.tcl. The array holds 9 columns of 21 units with a ring of dummy units around it (11 x 23 positions, 64 dummies with every terminal on VDD). Every unit has a partner on the same net mirrored through the array's centre, except that a bit with an odd count has one unit of HNb facing one of HPb (bit 0 here), and the centre unit belongs to the bias diode. Each bit's centroid therefore sits on the centre, and each half of bits 1 to 5 on its own. The pairs of positions are dealt to the nets in order of their distance from the centre, so that every net spreads evenly over the array. The script builds the map from build/fc_ota/design.tcl, and stops if a bit's centroid is more than 0.01 um off the centre. The layout rule counts each bit's units in the layout against the m of its halves in fc_ota_dac.spice. For the sized design the map reads (Nb a unit of HNb, Pb of HPb, B of the bias diode, D a dummy):

```
      D  D  D  D  D  D  D  D  D  D  D
      D P5 P2 P5 N4  B P4  B  B  B  D
      D  B  B N0 N3 P2 P3 N5 N2 N5  D
      D N4 N5 N1  B P5 N5 P1 P5 P4  D
      D P5 P4 P5  B P4 N2  B  B  B  D
      D  B  B  B  B  B N5 N5 N4 N5  D
      D N3 N5 P5  B N5 N4  B P5 P3  D
      D P5 P3  B N5  B P5 N5  B  B  D
      D  B  B N5 N3 P5 P3 P5 N3 N5  D
      D N4 N5 P4 P5 N5  B  B P5 P4  D
      D P5 P4  B P4  B  B N4  B  B  D
      D N5 N4 P5 N4  B N4 P5 N4 N5  D
      D  B  B N4  B  B P4  B P4 P5  D
      D P4 P5  B  B N5 P5 P4 N5 N4  D
      D N5 N3 P5 P3 P5 N3 N5  B  B  D
      D  B  B N5 P5  B N5  B P3 P5  D
      D P3 P5  B N4 N5  B P5 N5 N3  D
      D N5 N4 N5 N5  B  B  B  B  B  D
      D  B  B  B N2 P4  B P5 P4 P5  D
      D P4 P5 P1 N5 P5  B N1 N5 N4  D
      D N5 N2 N5 P3 P2 N3 P0  B  B  D
      D  B  B  B P4  B N4 P5 P2 P5  D
      D  D  D  D  D  D  D  D  D  D  D
```

All rows face the same way. Each row has a VDD strap on metal 1 and a VBD gate bar, and the drains go through metal 2 to metal 3 tracks over their column, one track a net. An n+ tap strip on VDD runs between every two columns, because with taps only in the ring Magic's rule that every p-diffusion lies within 15 um of an n-tap failed. The switches sit beside the array, bit b's switches to the folding nodes b + 1 rows above the centre and its switches to COMMON as far below. The HN switches and FOLDN are on the right and the HP switches and FOLDP on the left, drawn as mirror images. The pfets are in one n-well on VDD inside its n+ ring, and MBN with the inverters' nfets in a p+ ring on VSS. Plain labels name the internal nets (HN0 to HN5, HP0 to HP5, VBD, COMMON, TRIM0B to TRIM6B), so the extraction and the layout rule find each bit's units by name.

| Pin | Layer | Edge |
|---|---|---|
| VDD | metal 1 | top, off the n+ ring |
| FOLDN, FOLDP | metal 3 | top, right and left |
| VSS | metal 1 | bottom, off the p+ ring |
| VBN, TRIM0 to TRIM6 | metal 3 | bottom |

## Figures

From the signoff run on the schematic and layout of commit 31cc311, and Magic's flattened extraction of the same build.

| Figure | Value |
|---|---|
| Bounding box | 134.59 x 69.055 um, 9294 um2 (the sizer's estimate 9293 um2) |
| Array with its dummy ring | 102.68 x 45.00 um |
| DRC, LVS, extraction | pass, pass (54 devices and 12 ports match), pass |
| Wiring capacitance | 2498 fF in all, most of it the array's nets over the n-well |
| FOLDN and FOLDP | 5.81 fF and 5.82 fF |
| Each bit's centroid against the array's centre | 0.000 um (layout rule) |

The array with its dummy ring takes 4621 um2, about the plan's 4700 um2 for the units alone. The switches, their routing, the rings and the inverters take the rest, which is why the sizer's footprint for the DAC is 2.64 times its devices' boxes.
