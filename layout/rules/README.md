# Layout rule

check_layout.py reads a cell's GDS and Magic's flattened extraction and checks what DRC and LVS do not: tap rings around every transistor and resistor, common centroids of matched devices, the unit count of each group of an array against the netlist, and dummies at the ends of matched rows. Each cell has its settings in layout/rules/CELL.toml, and `make rules` writes DESIGN/rules/CELL.txt (build/fc_ota/rules/CELL.txt for the default design). `make rules` gives it the design's fc_ota_dac.spice with `--netlist`, which only an array with a `netlist_cell` reads. The last line of the report is LAYOUT RULE PASS only when every check ran and passed. An input that is missing, garbled or that does not match the other inputs stops the run with exit status 2 and leaves no report.

| Module | Contents |
|---|---|
| check_layout.py | the command and the report |
| settings.py | reading and checking CELL.toml |
| extraction.py | reading the .ext file, device kinds, net aliases |
| geometry.py | reading the GDS: gates, resistor bodies, tap rings and their labels |
| rings.py | ring checks for transistors, resistors and other devices |
| centroids.py | pair and array centroids |
| netlist.py | reading the transistors of a SPICE subcircuit, and the array's unit counts against them |
| dummies.py | dummies at row and column ends, and the [[row]] check |

## Settings

Top-level keys:

| Key | Meaning |
|---|---|
| cell | top cell in the GDS |
| substrate | substrate net, which must be one of the supplies |
| supplies | nets that count as supplies (a PMOS whose bulk is on any other net also needs a p+ ring on the substrate net around its n-well) |
| no_ring | device models that need no ring (for example the MIM capacitor) |

A `[[group]]` gives the rings for transistors (`type` pmos or nmos, with optional `gates` and `bulk` filters). The first group that matches a transistor applies. Each entry of `rings` has a `tap` (n or p) and a `net`, where the net `bulk` stands for the transistor's own bulk net.

A `[[resistor]]` gives the rings for resistors of one `kind`. Only xhigh_po is known. Its body is found as the kit's KLayout LVS deck finds it: poly (66/20) under poly.res (66/13), psdm (94/20) and urpm (79/20), and not under rpm (86/20). The whole poly segment, heads included, must lie inside every ring listed. Each body in the GDS must be exactly one device of the extraction.

A `[[pair]]` names the two gate nets of a matched pair (`gates`), the net that every terminal of a dummy sits on (`dummy`) and the `tolerance` in um. The area-weighted gate centroids of the two sides must agree within the tolerance on each axis, and every row that holds pair devices must start and end with a dummy.

An `[[array]]` describes a unit array such as the trim DAC:

| Key | Meaning |
|---|---|
| name | name used in the report |
| gate | gate net of the array's units |
| dummy | net that every terminal of a dummy unit sits on |
| reach | how far beyond the units' gate centres a dummy may lie, in um |
| tolerance | largest centroid error on each axis, in um |
| groups | list of `{ name, nets }`, and a unit joins the group that holds its drain or source net |
| netlist_cell | optional, the subcircuit of the `--netlist` file whose devices the array draws |
| netlist_prefix | optional, what the layout's net names carry in front of the netlist cell's own names (`""` in fc_ota_dac, `"dac."` in the core, `"core.dac."` in fc_ota) |

The array's centre is the area-weighted mean of the gate centroids of all its units, dummies included. A dummy must also have the units' gate area within 1 %, which keeps out the switches' own dummies. Each group's centroid, taken the same way, must lie within the tolerance of the centre, and every row and column that holds active units must end in dummies. A unit whose diffusions are on no group's net, a group without units and an array without dummies all fail. Every net that a pair, an array or a row names must exist in the extraction.

With `netlist_cell`, each group's units in the layout must equal the sum of m over the netlist cell's transistors whose gate is the array's gate net and whose drain or source is on one of the group's nets, with the prefix taken off the layout's names. This is what ties the drawn weights of the trim DAC to dac.units in sizes.toml. A netlist transistor gated by the array's gate with its diffusions on no group's net fails, as does a group with no units on either side. An array with `netlist_cell` but no `--netlist`, a missing netlist file, a netlist without that subcircuit and a netlist line that cannot be read (a transistor whose m and mult differ among them) all stop the run with exit status 2.

A `[[row]]` covers rows of single units such as the core's sinks, where each row must start and end with a dummy:

| Key | Meaning |
|---|---|
| name | name used in the report |
| gates | gate nets of the units (optional when a region is given) |
| drains | optional, keeps only the rows in which some unit has a diffusion on one of these nets |
| region | optional `[x0, y0, x1, y1]` in um, and only transistors whose gate centre lies inside count |
| dummy | net that every terminal of a dummy sits on |
| count | optional number of rows the entry must find |

A unit is any transistor that passes the gate and region filters and is not a dummy. The units are grouped into rows by overlapping gate spans in y, and every transistor inside the region whose gate overlaps a row's span belongs to that row. The leftmost and rightmost of them must be dummies with the units' gate area (the row's median) within 1 %. The report shows each row as a string such as DUUUUD, where U is a unit, D a dummy, d a transistor on the dummy net of another size and x any other transistor. An entry that finds no unit, and one that finds another number of rows than `count`, fails.

The core labels its inner nets (VBP, VCASN, VCASP, CDUMP, SRCN, SRCP, VCMS, TAIL, CTAIL), so its rows are named by their nets and follow any unit count that the sizes give. Neither config sets a `count` or a `region`.

Any other device of the extraction fails unless its model is listed in `no_ring`.
