# Sense network cell fc_ota_sense

fc_ota_sense holds the common-mode sense network of fc_ota_core: two xhigh_po lines from OUTP and OUTN to VCMS, each bridged by a MIM capacitor. The schematic keeps each line as one device of the whole length, and the layout draws it as a chain of equal segments that the kit's netgen setup merges back into one device.

## Ports

| Port | Description |
|---|---|
| OUTP, OUTN | the outputs, each at one end of its line and on its capacitor's bottom plate |
| VCMS | the sense node, the other ends of both lines and both top plates |
| VSS | the p+ ring around the lines, the lines' bulk, and the dummy segments |

## Layout

Each line is 1000 um of 0.35 um xhigh_po in 20 segments of 50 um (sense_res in build/fc_ota/sizes.toml; the sizer keeps the count even so that both ends of a line sit by the capacitors). The segments come from the kit's resistor generator at a spacing of 0.21 um instead of its 0.48 um, a pitch of 0.56 um, which the script checks. The two lines are interleaved segment by segment, A B A B, with a dummy segment at each end tied to VSS, inside a closed p+ tap ring on VSS.

The head pads of neighbouring segments are 0.31 um apart, so not every joint fits on metal 1. The joints of line A run on metal 1 left of the axis and on metal 2 right of it, and those of line B the other way round, so the two lines are mirror images except for the one pair of joints on the axis. With all of one line's joints on metal 2, as first drawn, the joints read 8.19 fF against 6.00 fF to the substrate. The capacitors sit side by side above the array with their bottom plates (metal 3) wired to the outputs, so the plates' own capacitance loads OUTP and OUTN and not VCMS.

| Pin | Layer | Edge |
|---|---|---|
| OUTP | metal 3 | left |
| OUTN | metal 3 | right |
| VCMS | metal 2 | bottom |
| VSS | metal 1 | top, on the ring |

## Figures

From the signoff run on the schematic and layout of commit 31cc311, and Magic's flattened extraction of the same build (build/layout/fc_ota_sense/flat/fc_ota_sense.ext).

| Figure | Value |
|---|---|
| Bounding box | 45.72 x 79.275 um, 3624.5 um2 (the sizer's estimate 3624 um2) |
| DRC, LVS, extraction | pass, pass, pass (11 s of DRC and 3 s of LVS for the three drawn cells) |
| Drawn line at tt, segments and heads | 7.3354 MOhm against 7.3394 MOhm of the schematic device (-0.055 %) |
| OUTP and OUTN to the substrate | 10.578 fF each |
| OUTP and OUTN in all | 48.851 fF each, of which 37.6 fF is metal 4 over metal 3 to VCMS inside the capacitor |
| Joints of line A and line B in all | 46.991 fF and 46.885 fF |

The 37.6 fF of plate coupling is counted by Magic on top of the MIM device itself and is most likely an artefact of the extraction. tests/test_sense.py builds the cell with the default sizes and the hand sizes (3500 um in 70 segments), and holds the pitch, the drawn resistance within 1 % of the schematic's, and the two sides' capacitances within 1 % of each other. The layout rule checks that every segment lies inside the closed ring on VSS.
