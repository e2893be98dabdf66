# SG13G2 OTRA Quadrature Oscillator and Layout Primitives

## 1 Design

The project is a Magic Tcl library of analog layout primitives for the IHP SG13G2 process, proven on a CMOS operational transresistance amplifier (OTRA) and on the two-OTRA quadrature sinusoidal oscillator of the paper "Realization of sinusoidal oscillators using operational Transresistance Amplifier (OTRA)" (section 2.3, Fig. 5). The oscillator runs at 1 MHz from 2.7 V to 3.6 V and from -40 C to 125 C. Every block uses only the 3.3 V devices of the kit (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cap_cmim capacitors, and every layout is drawn from the primitives.

The state of each part is given in the table below.

| Part | Sign-off configuration | State |
|---|---|---|
| hv mirror, substrate ring, n-well ring | signoff/primitives.toml | built, signed off as test cells |
| common-centroid pair, rppd array, cap_cmim array | signoff/primitives.toml | pending |
| OTRA and bias generator | signoff/otra.toml | pending |
| quadrature oscillator | signoff/quadrature_oscillator.toml | pending |
| relaxation oscillator | none | next release |

Every item that is not met or not built yet is a row of `signoff/pending`, which `make test` prints.

## 2 Sign-off

The project needs the `signoff` command of the machine image, which judges every layout, netlist and bench against the locked specification in `signoff/*.limits.toml`. The last line of `signoff run` is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

## 3 Primitives

The package `primitives` (in `primitives/`, one file per primitive) draws each primitive as one cell from its parameters. The kit's device generators draw single MOS fingers, and the primitives add the arrangement, the routing and the taps. The primitives built so far are listed below.

| Primitive | Procedure | Parameters | Features |
|---|---|---|---|
| hv mirror | `primitives::hv_mirror::draw NAME` | `-type` nmos or pmos, `-w`, `-l` (um a finger), `-fingers` (reference), `-ratio` (list, one a output), `-dummies`, `-pattern`, `-diode` | one kit device a finger, every finger in the same orientation, dummies at both ends, shared source rail |
| substrate ring | `primitives::substrate_ring::draw NAME` | `-box` (inner edge), `-width`, `-pitch`, `-hv`, `-net` | closed p+ loop of diffusion and Metal1, contacts on every side |
| n-well ring | `primitives::nwell_ring::draw NAME` | `-box` (inner edge), `-width`, `-pitch`, `-hv`, `-net`, `-fill` | closed n+ loop in n-well, contacts on every side, well over the box with `-fill 1` |
| cap_cmim array | `primitives::cmim_array::draw NAME` | `-w`, `-l` (unit sides, 2 to 30 um), `-units` (list, units of A, B and on), `-pattern` | one kit cap_cmim a slot, common centroid, ring of dummy units, the same plate straps on every unit |

A pattern string places the fingers. It holds rows of letters separated by `/`, with A for the reference, B and on for the outputs and D for a dummy, for example `DABBAD/DBAABD`. Without a pattern the mirror builds one row from `-fingers`, `-ratio` and `-dummies`, mirrored about its centre so that every letter has the same centroid (`-fingers 2 -ratio 2 -dummies 1` gives `DBABBABD`). Each row has a Metal2 source rail and one Metal2 drain rail for each letter below it and a Metal2 gate rail above it. Rows are joined by Metal3 straps at both ends. With `-diode 1` the reference drain is tied to the gate rail at both ends of each row. A dummy has its drain, gate and source on the source rail.

The cap_cmim array places one kit unit (`guard 0`) in each slot of its pattern, with A, B and on for the capacitors and D for a dummy unit. The pattern must have dummies all around its outer ring, every letter must have as many units as `-units` gives, and all letters must share one centroid, else the array is refused. Without a pattern the array is one row mirrored about its centre inside a dummy ring (`-units {1 4}` gives `DDDDDDD/DBBABBD/DDDDDDD`). Every unit, dummies included, has the same two straps. Its top plate runs north on TopMetal1 to a TopMetal2 trunk in the channel above its row, and its bottom plate runs south on Metal5 to a Metal4 trunk in the channel below. Each capacitor has its own trunk slot in every channel, and the top trunks end on TopMetal1 spines west of the array, the bottom trunks on Metal5 spines east of it. The top wiring of a capacitor therefore never runs over its own bottom wiring, and the coupling between its plates grows with its unit count alone. The dummies' top and bottom spines are joined by a Metal5 bar under the array, with a via stack to Metal1 (port D) for the level above to tie to the substrate, so LVS drops them as shorted devices.
| rppd array | `primitives::rppd_array::draw NAME` | `-w`, `-l` (um a unit), `-units` (letter and count pairs, such as `{A 2 B 8}`), `-dummies`, `-pattern` | one row of kit rppd units, interdigitated, dummies at both ends, every head of a resistor unit alike |

A pattern string places the fingers. It holds rows of letters separated by `/`, with A for the reference, B and on for the outputs and D for a dummy, for example `DABBAD/DBAABD`. Without a pattern the mirror builds one row from `-fingers`, `-ratio` and `-dummies`, mirrored about its centre so that every letter has the same centroid (`-fingers 2 -ratio 2 -dummies 1` gives `DBABBABD`). Each row has a Metal2 source rail and one Metal2 drain rail for each letter below it and a Metal2 gate rail above it. Rows are joined by Metal3 straps at both ends. With `-diode 1` the reference drain is tied to the gate rail at both ends of each row. A dummy has its drain, gate and source on the source rail.

The rppd array places one kit rppd unit (`bar 0`, no guard ring and no vias of its own) in each slot of a one-row pattern, with A, B and on for the resistors and D for a dummy. Without a pattern the units of each letter are spread and mirrored about the centre, with `-dummies` at both ends (`-units {A 2 B 8} -dummies 1` gives `DBBABBBBABBD`). The units of one letter are joined in series from left to right, alternately below and above the row, and resistor A runs from port A1 to port A2 (B from B1 to B2, and on). Every head of a resistor unit has the same Metal1 stub, via pad and Metal2 pad, and each letter has one Metal2 track 1 um wide below the row and one above it. The track order is reversed below the row, so the two stubs of every unit add up to the same length whatever its letter. The ports sit on the pads of the end heads, so each resistor is its unit count times one unit and one link. A dummy has both heads shorted on Metal1 and is tied to a Metal2 rail below the tracks (port D), which the test cells join to the substrate ring. Unit W and L must be at least 0.5 um and on the 5 nm grid.

A link is two heads (poly contacts, via cuts and stubs) and a stretch of track. The heads are equal for every unit and scale with the unit count, so only the track, 0.088 ohm a um of span, is left unequal. The ratio error that the tracks cause is (T_B - N T_A) / R_B, with T the track resistance of each resistor and N the unit ratio. The budget of the test cells is given below, with the link as extracted by `signoff extract` and the unit at the nominal 260 ohm/sq.

| Cell | Unit | Link | Link / unit | Tracks A / B | Track error |
|---|---|---|---|---|---|
| resistor_array | 1233 ohm | 15 ohm | 1.2 % | 0.70 / 1.27 ohm | -0.016 % |
| resistor_array_narrow | 8361 ohm | 40 ohm | 0.5 % | 1.45 / 1.84 ohm | -0.003 % |
| resistor_array_wide | 3275 ohm | 7 ohm | 0.2 % | 1.83 / 3.20 ohm | -0.010 % |

Magic writes the rppd body without its EXTBlock (111/0), and without it neither the kit's decks nor Magic's GDS reader find a resistor. The Makefile therefore runs `blocks/primitives/extblock.rb` in KLayout on every GDS after Magic has written it. The script draws the block over the poly of each body, grown by 0.18 um, in the cell that holds the body, because Magic reads a GDS cell by cell. It closes gaps under 0.31 um between neighbouring blocks in the top cell and leaves a GDS without rppd as it was.

The rings take the inner edge of the loop as the box. Contacts are 0.16 um cuts at the given pitch or more, spread evenly over each side, and the pitch must be at least 0.36 um and the width at least 0.3 um. The n-well ring encloses its n+ loop by 0.62 um of well. The primitives return a dictionary with the bounding box, the pattern and the port of each net (layer and point), which the level above uses for its labels.
| common-centroid pair | `primitives::cc_pair::draw NAME` | `-type` nmos or pmos, `-w`, `-l` (um a finger), `-fingers` (a side), `-dummies`, `-pattern` | A and B in equal numbers with one centroid, shared source rail, drains and gates of A and B with the same rails, straps and vias |

A pattern string places the fingers. It holds rows of letters separated by `/`, with A for the reference, B and on for the outputs and D for a dummy, for example `DABBAD/DBAABD`. Without a pattern the mirror builds one row from `-fingers`, `-ratio` and `-dummies`, mirrored about its centre so that every letter has the same centroid (`-fingers 2 -ratio 2 -dummies 1` gives `DBABBABD`). Each row has a Metal2 source rail and one Metal2 drain rail for each letter below it and a Metal2 gate rail above it. Rows are joined by Metal3 straps at both ends. With `-diode 1` the reference drain is tied to the gate rail at both ends of each row. A dummy has its drain, gate and source on the source rail.

The pair places A and B from a pattern string in the same way. Without a pattern it builds one mirrored row from `-fingers` and `-dummies` (`-fingers 2 -dummies 1` gives `DABBAD`). A pattern that holds a letter other than A, B and D, unequal numbers of A and B, or different centroids for A and B is refused before anything is drawn, so the centroid error of a drawn pair is zero. Each row has its Metal2 source rail and two drain rails below it and two gate rails above it, and every finger reaches its rails by Metal1 strips. The nearer drain rail belongs to A in the first row, to B in the second and so on, and the nearer gate rail to the other letter, so that over each two rows the strips of A and B have the same lengths. The rows are joined by Metal3 straps at both ends, in the order S, DA, DB, GA, GB outwards on the west side and with A and B exchanged on the east side, and the straps of both drains span the same rails, as do those of both gates. A dummy has its drain, gate and source on the source rail.

The rings take the inner edge of the loop as the box. Contacts are 0.16 um cuts at the given pitch or more, spread evenly over each side, and the pitch must be at least 0.36 um and the width at least 0.3 um. The n-well ring encloses its n+ loop by 0.62 um of well. On an hv loop narrower than 0.32 um, a mask hint widens the thick oxide that Magic writes to the 0.86 um of TGO.f. The primitives return a dictionary with the bounding box, the pattern and the port of each net (layer and point), which the level above uses for its labels.

## 4 Test Cells

The test cells are drawn by `blocks/primitives/layout.tcl` from the size file `blocks/primitives/sizes.tcl`, which the xschem schematics read as well, so a change of size reaches the layout and the schematic together. Their sizes are given below.

| Cell | Device | Finger W / L | Fingers A : B | Dummies | Pattern | Rings |
|---|---|---|---|---|---|---|
| mirror_nmos | sg13_hv_nmos | 2 um / 4 um | 2 : 4 | 2 | DBABBABD | substrate |
| mirror_pmos | sg13_hv_pmos | 2 um / 4 um | 4 : 4 | 4 | DABBAD/DBAABD | n-well inside substrate |
| mirror_nmos_short | sg13_hv_nmos | 4 um / 1 um | 2 : 8 | 4 | DDBBABBBBABBDD | substrate |
| mirror_pmos_wide | sg13_hv_pmos | 8 um / 2 um | 2 : 2 : 4 (B, C) | 2 | DCABCCBACD | n-well inside substrate |

The capacitor arrays cover the unit sides that the OTRA and the oscillator use, from 5 um for filters and trims to 30 um, the kit's largest, for C1 and C4 (about 4.3 pF each). Each holds two capacitors in a 1:4 ratio and sits in a substrate ring. Their sizes are given below.
The resistor arrays cover the resistors of the OTRA and the oscillator at 260 ohm/sq, with unit widths from 0.5 um to 2 um. resistor_array holds R1 (about 2.4 kohm) as A, resistor_array_narrow holds R2 and R3 (about 33 kohm) as A and R5a + R5b (about 132 kohm) as B, and resistor_array_wide covers the bias and mid-rail dividers of tens of kohm. Every array is 1:4 in a substrate ring, and its sizes are given below with the nominal values.

| Cell | Unit W / L | Units A : B | Dummies | Pattern | A | B |
|---|---|---|---|---|---|---|
| resistor_array | 1 um / 4.5 um | 2 : 8 | 2 | DBBABBBBABBD | 2.47 kohm | 9.87 kohm |
| resistor_array_narrow | 0.5 um / 16 um | 4 : 16 | 2 | DBBABBBBABBBBABBBBABBD | 33.4 kohm | 134 kohm |
| resistor_array_wide | 2 um / 25 um | 3 : 12 | 2 | DBBBABBBABBBABBBD | 9.8 kohm | 39.3 kohm |

The schematic of each array holds one kit rppd instance a unit, in series order, and its dummies shorted to SUB. Their W and L come from the size file, but the unit counts are drawn, so a change of `units` in the size file needs the schematic changed as well, and LVS fails until it is.
| pair_nmos | sg13_hv_nmos | 4 um / 2 um | 4 : 4 | 4 | DABBAD/DBAABD | substrate |
| pair_nmos_small | sg13_hv_nmos | 1 um / 0.5 um | 2 : 2 | 2 | DABBAD | substrate |
| pair_pmos | sg13_hv_pmos | 10 um / 4 um | 8 : 8 | 4 | DABBAABBAD/DBAABBAABD | n-well inside substrate |

The pairs span the devices that the OTRA and the amplitude-control amplifier will use, with fingers of 1 to 10 um by 0.5 to 4 um and 2 to 8 fingers a side. pair_nmos_small is the least of them and pair_pmos the largest, and pair_nmos is sized for the pair_mismatch row. The rings are 0.5 um wide with a 0.5 um contact pitch, 0.8 um clear of the cell they enclose. Around pair_pmos they are 0.3 um wide with a 0.36 um pitch, the least that the ring primitives accept. The ports of the test cells are listed below.

| Cell | Device | Unit W / L | Units A : B | Dummies | Pattern | Rings |
|---|---|---|---|---|---|---|
| capacitor_array | cap_cmim | 5 um / 5 um | 1 : 4 | 20 | DDDDD/DDBDD/DBABD/DDBDD/DDDDD | substrate |
| capacitor_array_12 | cap_cmim | 12 um / 12 um | 2 : 8 | 18 | DDDDDDD/DBBABBD/DBBABBD/DDDDDDD | substrate |
| capacitor_array_30 | cap_cmim | 30 um / 30 um | 1 : 4 | 16 | DDDDDDD/DBBABBD/DDDDDDD | substrate |

The mirror sizes span the OTRA's bias and output-stage mirrors: short 1 um channels at a 1:4 ratio, long 4 um channels for matching, and wide 8 um fingers with two outputs. The rings are 0.5 um wide with a 0.5 um contact pitch, 0.8 um clear of the cell they enclose, except those of mirror_pmos_wide, which are 1 um wide with a 0.8 um pitch and 1 um clear. The ports of the mirror test cells are listed below.

| Port | mirror_nmos, mirror_nmos_short | mirror_pmos, mirror_pmos_wide |
|---|---|---|
| IN | reference drain and gate | reference drain and gate |
| OUT | output drain (B) | output drain (B) |
| OUT2 | | second output drain (C), mirror_pmos_wide only |
| S | source rail | source rail |
| WELL | | n-well ring, PMOS bulk |
| SUB | substrate ring, NMOS bulk | substrate ring |

The ports of the capacitor arrays are listed below. The dummy units are tied to SUB by a Metal1 strap from the array's port D to the ring.

| Port | capacitor_array, capacitor_array_12, capacitor_array_30 |
|---|---|
| TOPA | top plate of A (TopMetal1 spine) |
| BOTA | bottom plate of A (Metal5 spine) |
| TOPB | top plate of B (TopMetal1 spine) |
| BOTB | bottom plate of B (Metal5 spine) |
| SUB | substrate ring, both plates of every dummy unit |
The ports of the resistor arrays are listed below.

| Port | resistor_array, resistor_array_narrow, resistor_array_wide |
|---|---|
| A1, A2 | ends of resistor A |
| B1, B2 | ends of resistor B |
| SUB | substrate ring, rppd bodies and dummies |
The ports of the pair test cells are listed below.

| Port | pair_nmos, pair_nmos_small | pair_pmos |
|---|---|---|
| DA | A drain | A drain |
| DB | B drain | B drain |
| GA | A gate | A gate |
| GB | B gate | B gate |
| S | source rail, dummies | source rail, dummies |
| WELL | | n-well ring, PMOS bulk |
| SUB | substrate ring, NMOS bulk | substrate ring |

## 5 Characterisation

The mirror testbench (`blocks/primitives/primitives_tb_mirror.sch`) drives 20 uA into IN of each mirror and holds each output at the voltage of IN with a unity VCVS, so the drain voltages are equal. It prints the figures below in the order mirror_nmos, mirror_pmos, mirror_nmos_short, then OUT and OUT2 of mirror_pmos_wide. The signed figures are printed for the first two cells only.

| Figure | Definition |
|---|---|
| ratio_error_percent | abs(I(OUT) / (N I(IN)) - 1) x 100, with N the finger ratio B / A |
| ratio_percent | (I(OUT) / (N I(IN)) - 1) x 100 for the NMOS mirror, the signed error that the mismatch row takes |
| ratio_pmos_percent | the same for the PMOS mirror, for the project's own PMOS mismatch row |

The results below come from `signoff run signoff/primitives.toml` on the netlists extracted with wire resistance, over the nine locked corners (build/signoff/primitives/spec/values.csv).

| Row | Limit | mirror_nmos | mirror_pmos | mirror_nmos_short | mirror_pmos_wide |
|---|---|---|---|---|---|
| mirror_ratio (systematic) | at most 1 % | 0.0019 to 0.0028 % | 0.0040 to 0.0056 % | 0.0050 to 0.0069 % | 0.011 to 0.015 % (both outputs) |
| mirror_mismatch (sigma of 40 samples, stretch) | at most 1.5 % | 0.62 % | | | |
| mirror_pmos_mismatch (own row, sigma of 40 samples, stretch) | at most 1.5 % | | 0.32 % | | |

The capacitor testbench (`blocks/primitives/primitives_tb_capacitor.sch`) places each array twice and measures one capacitor in each, at 1 MHz, far below the corner of any wiring resistance with its capacitance. The top plate of the measured capacitor is driven at DC `{vdd}` with 1 V AC, and its bottom plate is held at AC ground by a 0 V source whose current is read. The other capacitor's plates and the substrate are grounded, so the plate-to-substrate wiring of the driven plate is fed by the source and that of the sensed plate carries no current, and neither counts. Each capacitance is the imaginary part of the sensed current over 2 pi f. The bench prints the figures below for each array, capacitor_array first.

| Figure | Definition |
|---|---|
| ratio_error_percent | abs(CB / (N CA) - 1) x 100, with N the unit ratio B / A (4) |
| ratio_signed_percent | (CB / (N CA) - 1) x 100 for capacitor_array, the signed error that the mismatch row takes |
| ratio_signed_12_percent, ratio_signed_30_percent | the same for capacitor_array_12 and capacitor_array_30 |

The kit's mismatch library varies the area capacitance of each cap_cmim with a sigma of 1 % over the square root of its area in um2, so the project adds its own stretch row on the 5 um array, whose sigma is the largest. The results are given below.

| Row | Limit | capacitor_array | capacitor_array_12 | capacitor_array_30 |
|---|---|---|---|---|
| capacitor_ratio (systematic) | at most 0.5 % | 0.041 to 0.050 % | 0.028 to 0.034 % | 0.012 to 0.014 % |
| capacitor_mismatch (own row, sigma of 40 samples, stretch) | at most 0.5 % | 0.23 % | | |

A planted fault (`tests/faults/open_capacitor.patch`) cuts the top-plate strap of one B unit of capacitor_array in the layout script, and the faults check of `signoff run` requires lvs to fail on that cell.

The resistor testbench (`blocks/primitives/primitives_tb_resistor.sch`) drives A and B of each array with the same ideal current from vdd at DC, with A2, B2 and SUB grounded. The current puts 10 mV across each unit at the nominal 260 ohm/sq (8.5 uA, 1.2 uA and 3.1 uA), so every unit of A and B sees the same small voltage and B stays under 0.17 V. It prints the figures below for each array, in the order resistor_array, resistor_array_narrow, resistor_array_wide.

| Figure | Definition |
|---|---|
| ratio_error_percent | abs(RB / (N RA) - 1) x 100, read as abs(V(B1) / (N V(A1)) - 1) x 100, with N the unit ratio B / A (4) |
| ratio_signed_percent | (RB / (N RA) - 1) x 100 for resistor_array |
| ratio_narrow_percent | the same for resistor_array_narrow |
| ratio_wide_percent | the same for resistor_array_wide |

The kit's mismatch sections vary every rppd (1.5 % of sheet resistance and 0.01 um of W and L, one sigma a device), so each array has an own stretch row on its signed figure. The results below come from the same run. B reads low in every array, by about the track error of section 3.

| Row | Limit | resistor_array | resistor_array_narrow | resistor_array_wide |
|---|---|---|---|---|
| resistor_ratio (systematic) | at most 0.2 % | 0.0142 to 0.0174 % | 0.0027 to 0.0033 % | 0.0094 to 0.0117 % |
| resistor_mismatch, resistor_narrow_mismatch, resistor_wide_mismatch (own rows, sigma of 40 samples, stretch) | at most 1.5 % | 0.71 % | 0.40 % | 0.16 % |

The pair testbench (`blocks/primitives/primitives_tb_pair.sch`) feeds S of each pair from a 20 uA tail source and holds both drains at one voltage through 0 V ammeters, VDD for the NMOS pairs and ground for the PMOS pair. Gate A is held at 1.5 V for NMOS and 1.2 V for PMOS. A behavioural source between the gates sets V(GB) - V(GA) to 1e7 Ohm times the difference of the drain currents, limited to 1 V, and so moves gate B until the two drain currents are equal. At every corner each device keeps at least 2 V between drain and source and stays in saturation. A pair whose B side carries no current reads 1000 mV. The testbench prints the figures below for each pair, in the order pair_nmos, pair_nmos_small, pair_pmos.

| Figure | Definition |
|---|---|
| offset_mv | abs(V(GB) - V(GA)) in mV, for each pair |
| offset_signed_mv | V(GB) - V(GA) in mV for pair_nmos, the signed offset that the mismatch row takes |
| offset_small_signed_mv | the same for pair_nmos_small, for the project's own row |
| offset_pmos_signed_mv | the same for pair_pmos, for the project's own row |

The pair results below come from `signoff run signoff/primitives.toml` on the netlists extracted with wire resistance, over the nine locked corners.

| Row | Limit | pair_nmos | pair_nmos_small | pair_pmos |
|---|---|---|---|---|
| pair_offset (systematic) | at most 0.5 mV | 0.0042 to 0.0043 mV, worst at slow_hot | 0.0020 to 0.0022 mV | 0.0000035 to 0.0000051 mV |
| pair_mismatch (sigma of 40 samples, stretch) | at most 2 mV | 1.75 mV | | |
| pair_small_mismatch (own row, sigma of 40 samples, stretch) | at most 2 mV | | 8.14 mV, missed | |
| pair_pmos_mismatch (own row, sigma of 40 samples, stretch) | at most 2 mV | | | 0.35 mV |

The systematic offsets are a few microvolts, which signoff would otherwise take for a figure printed without its unit prefix, so the bench lists `offset_mv` in `as_printed`. pair_nmos_small, with 1 um2 of gate a side, misses its own mismatch row.

## 6 Planned Blocks

The rules below are fixed now for the blocks that are not built yet, and each is a row of `signoff/pending`.

| Block | Rule |
|---|---|
| OTRA bias | A start-up bench ramps the supply from zero over 10 ms at the locked slow_cold and fast_cold corners, with no initial conditions or node sets, on the bias cell with a model load. Its figure is the bias current 50 us after the ramp ends over the DC operating-point value at the same corner, which must lie within 0.95 to 1.05. A planted fault removes the start-up device and must fail it. Where that fault cannot be made to fail, the bench is a DC broken-loop sweep from 1 fA to the normal current, whose return ratio must stay above 1.2 below the normal point at -40 C and 125 C. |
| Oscillator | Each output drives an external load of 10 pF to ground. The sizing script models the OTRA's output stage (gm2, Co, Go) with it, every oscillation, loop, yield, stability and impedance bench carries it, and the OTRA's second pole and Cp are measured with it. Output buffers are added if the core cannot drive it, measured at the loaded pins, with rows of their own. |
| OTRA stability | The loop gain T at each probe is defined so that the closed loop goes as 1 / (1 + T), and is swept to 2 GHz at least. phase_margin_deg is the least of 180 - abs(arg T), with arg T wrapped to (-180, 180] degrees, over every 0 dB crossing above 2 f0 at both probes, because the loop gain of a sustained oscillator is -1 at f0. The measure fails where abs(T) is still above 0 dB at the end of the sweep, and the bench states the shunt value that it holds. |

## 7 Build and Test

On a fresh machine of the project's kind, two commands set up and run everything.

| Command | Action |
|---|---|
| `make` | builds every netlist (xschem) and layout (Magic), then runs `signoff run` on each configuration |
| `make test` | runs the own tests, then the same sign-off |

`make help` lists the other targets. `.ci/run` installs the Debian packages that the build uses (tcl, make), checks for the tools of the machine image (Magic, xschem, ngspice, Netgen, KLayout, signoff) and the IHP kit under `$PDK_ROOT`, and calls `make test`. It runs with an empty HOME, in which it creates `.xschem`. Every rule that runs a kit tool exports `PDK=ihp-sg13g2`. The own tests are tcltest suites in `tests/`, run by `tests/all.tcl`, whose last line is `N passed, N failed`. A test that is known to fail is listed in `tests/misses` with its reason, and is printed but does not fail the run.

## 8 Repository

The repository is laid out by block, as listed below. Build output goes to `build/` and is never committed.

| Path | Content |
|---|---|
| primitives/ | the Magic Tcl package, one file per primitive |
| blocks/primitives/ | test-cell schematics, symbols, size file, layout script and testbench |
| signoff/ | configurations, locked copies of the specification, pending list |
| tests/ | tcltest suites and their helpers, tests/cases (own inputs), tests/misses |
| doc/ | design review table |
