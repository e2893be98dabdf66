# SG13G2 OTRA Quadrature Oscillator and Layout Primitives

## 1 Design

The project is a Magic Tcl library of analog layout primitives for the IHP SG13G2 process, proven on a CMOS operational transresistance amplifier (OTRA) and on the two-OTRA quadrature sinusoidal oscillator of the paper "Realization of sinusoidal oscillators using operational Transresistance Amplifier (OTRA)" (section 2.3, Fig. 5). The oscillator runs at 1 MHz from 2.7 V to 3.6 V and from -40 C to 125 C. Every block uses only the 3.3 V devices of the kit (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cap_cmim capacitors, and every layout is drawn from the primitives.

The state of each part is given in the table below.

| Part | Sign-off configuration | State |
|---|---|---|
| hv mirror, substrate ring, n-well ring | signoff/primitives.toml | built, signed off as test cells |
| common-centroid pair, rppd array, cap_cmim array | signoff/primitives.toml | built, signed off as test cells |
| OTRA and bias generator | signoff/otra.toml | schematics built and judged on the schematic at every corner in both oscillator positions; layouts pending |
| quadrature oscillator | signoff/quadrature_oscillator.toml | sized with the OTRA measured in its positions; schematic with the transistor-level amplitude control meets every oscillation row at every corner and both supplies; misses the damping row (a current kick at OTRA A's sourcing peak rings with a damping near 0.19 against 0.3, section 8.7); loop and yield benches, faults and layout pending |
| relaxation oscillator | none | next release |

`signoff run signoff/primitives.toml` ends in `SIGNOFF PASS`, with the own stretch row pair_small_mismatch printed as missed (section 5.2) and listed as unmet. `signoff run signoff/otra.toml` ends in `SIGNOFF OPEN`: the OTRA meets the binding swing row and, at the quiescent point, the stability row in both positions (about 36 degrees with 65 uA sourced, section 8.7), the bias generator meets the own start-up row on the schematic, and three stretch rows are missed (section 8.4). `signoff run signoff/quadrature_oscillator.toml` ends in `SIGNOFF OPEN`: every oscillation row is met on the schematic at every corner and both supplies, the supply row with 340.4 uA at most against 400 uA (section 7.3), and the damping row is missed (section 8.7). Both wait for their layouts. The own layout checks (section 5.5) pass on every test cell. Every item that is not met or not built yet is a row of `signoff/pending`, which `make test` prints, so no release is cut while the list holds a row.

## 2 Sign-off

The project needs the `signoff` command of the machine image, which judges every layout, netlist and bench against the locked specification in `signoff/*.limits.toml`. The last line of `signoff run` is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

A stretch row gates nothing, and signoff prints a stretch row that gets no value only as a note, so a figure name misspelt in a testbench would still end in `SIGNOFF PASS`. Each testbench's own test therefore runs the testbench on stand-in cells and fails when a figure that any row of its configuration reads (binding, stretch or own) is not printed (`row_figures` and `unprinted` in `tests/bench.tcl`, tested by `tests/rows.test`). These tests run no corner, so a measure that fails at one corner only would leave a stretch row without a value there, which signoff only notes. After each `signoff run`, `make signoff` and `make test` therefore read `build/signoff/NAME/report.json` with `blocks/check_report.tcl`, which judges no figure. It fails when any row (binding, stretch or own) has no value at a corner or sample where its bench ran, and names the row, the number of runs without a value and the first of them, as signoff gives it. Rows whose bench or layout is not built yet are listed in its pass line. Its lines follow the own layout checks (section 5.5): `check values NAME: pass (...)`, `check values NAME: fail (ROW: ...)` with exit 1, and `check values NAME: error, REASON` with exit 2 for a report that is missing, cut short, lacks a section, or holds a row text that it cannot read.

## 3 Primitives

The package `primitives` (in `primitives/`, one file per primitive) draws each primitive as one cell from its parameters. The kit's device generators draw the single MOS fingers, rppd units and cap_cmim units, and the primitives add the arrangement, the routing and the taps. The primitives are listed below.

| Primitive | Procedure | Parameters | Features |
|---|---|---|---|
| hv mirror | `primitives::hv_mirror::draw NAME` | `-type` nmos or pmos, `-w`, `-l` (um a finger), `-fingers` (reference), `-ratio` (list, one a output), `-dummies`, `-pattern`, `-diode` | one kit device a finger, every finger in the same orientation, dummies at both ends, shared source rail |
| common-centroid pair | `primitives::cc_pair::draw NAME` | `-type` nmos or pmos, `-w`, `-l` (um a finger), `-fingers` (a side), `-dummies`, `-pattern` | A and B in equal numbers with one centroid, shared source rail, the same rails, straps and vias for both drains and both gates |
| rppd array | `primitives::rppd_array::draw NAME` | `-w`, `-l` (um a unit), `-units` (letter and count pairs, such as `{A 2 B 8}`), `-dummies`, `-pattern` | one row of kit rppd units, interdigitated, dummies at both ends, the same heads on every unit |
| cap_cmim array | `primitives::cmim_array::draw NAME` | `-w`, `-l` (unit sides, 2 to 30 um), `-units` (list, units of A, B and on), `-pattern` | one kit cap_cmim a slot, common centroid, ring of dummy units, the same plate straps on every unit |
| substrate ring | `primitives::substrate_ring::draw NAME` | `-box` (inner edge), `-width`, `-pitch`, `-hv`, `-net` | closed p+ loop of diffusion and Metal1, contacts on every side |
| n-well ring | `primitives::nwell_ring::draw NAME` | `-box` (inner edge), `-width`, `-pitch`, `-hv`, `-net`, `-fill` | closed n+ loop in n-well, contacts on every side, well over the box with `-fill 1` |

Each primitive returns a dictionary with the bounding box, the pattern and the port of each net (layer and point), which the level above uses for its labels.

### 3.1 Pattern Strings

One pattern string places MOS fingers, rppd units and MIM units alike. It holds rows of letters separated by `/`, with A, B and on for the devices and D for a dummy, for example `DABBAD/DBAABD`. Without a pattern each primitive builds one row mirrored about its centre, so that every letter has the same centroid: the mirror from `-fingers`, `-ratio` and `-dummies` (`-fingers 2 -ratio 2 -dummies 1` gives `DBABBABD`), the pair from `-fingers` and `-dummies` (`DABBAD`) and the rppd array from `-units` and `-dummies` (`-units {A 2 B 8} -dummies 1` gives `DBBABBBBABBD`). A pattern that breaks a rule of its primitive is refused before anything is drawn.

### 3.2 Mirror and Pair

The mirror and the pair share their row code. Each row has a Metal2 source rail and one Metal2 drain rail for each letter below it and a Metal2 gate rail above it, and every finger reaches its rails by Metal1 strips. Rows are joined by Metal3 straps at both ends. A dummy has its drain, gate and source on the source rail. With `-diode 1` the mirror's reference drain is tied to the gate rail at both ends of each row.

The pair refuses a pattern with a letter other than A, B and D, with unequal numbers of A and B, or with different centroids for A and B, so the centroid error of a drawn pair is zero. Each of its rows has two drain rails and two gate rails. The nearer drain rail belongs to A in the first row, to B in the second and so on, and the nearer gate rail to the other letter, so over each two rows the strips of A and B have the same lengths. In a single row they differ by one rail pitch. The straps run in the order S, DA, DB, GA, GB outwards on the west side and with A and B exchanged on the east side.

### 3.3 rppd Array

The rppd array places one kit rppd unit (`bar 0`, no guard ring and no vias of its own) in each slot of a one-row pattern. The units of one letter are joined in series from left to right, alternately below and above the row, and resistor A runs from port A1 to port A2 (B from B1 to B2, and on). Every head has the same Metal1 stub, via pad and Metal2 pad, and each letter has one Metal2 track 1 um wide below the row and one above it. The track order is reversed below the row, so the two stubs of every unit add up to the same length whatever its letter. A dummy has both heads shorted on Metal1 and is tied to a Metal2 rail below the tracks (port D). Unit W and L must be at least 0.5 um and on the 5 nm grid.

A link between units is two heads and a stretch of track. The heads scale with the unit count, so only the track (0.088 ohm a um of span) is left unequal, and the ratio error that it causes is (T_B - N T_A) / R_B, with T the track resistance of each resistor and N the unit ratio. The budget of the test cells is given below, with the link as extracted by `signoff extract` and the unit at the nominal 260 ohm/sq.

| Cell | Unit | Link | Link / unit | Tracks A / B | Track error |
|---|---|---|---|---|---|
| resistor_array | 1233 ohm | 15 ohm | 1.2 % | 0.70 / 1.27 ohm | -0.016 % |
| resistor_array_narrow | 8361 ohm | 40 ohm | 0.5 % | 1.45 / 1.84 ohm | -0.003 % |
| resistor_array_wide | 3275 ohm | 7 ohm | 0.2 % | 1.83 / 3.20 ohm | -0.010 % |

Magic writes the rppd body without its EXTBlock (111/0), and without it neither the kit's decks nor Magic's GDS reader find a resistor. The Makefile therefore runs `blocks/primitives/extblock.rb` in KLayout on every GDS after Magic has written it. The script draws the block over the poly of each body, grown by 0.18 um, in the cell that holds the body, because Magic reads a GDS cell by cell. It closes gaps under 0.31 um between neighbouring blocks in the top cell and leaves a GDS without rppd as it was.

### 3.4 cap_cmim Array

The cap_cmim array places one kit unit (`guard 0`) in each slot of its pattern. The pattern must have dummies all around its outer ring, every letter must have as many units as `-units` gives, and all letters must share one centroid. Without a pattern the array is one row mirrored about its centre inside a dummy ring (`-units {1 4}` gives `DDDDDDD/DBBABBD/DDDDDDD`).

Every unit, dummies included, has the same two straps. Its top plate runs north on TopMetal1 to a TopMetal2 trunk in the channel above its row, and its bottom plate runs south on Metal5 to a Metal4 trunk in the channel below. Each capacitor has its own trunk slot in every channel. The top trunks end on TopMetal1 spines west of the array and the bottom trunks on Metal5 spines east of it, so the top wiring of a capacitor never runs over its own bottom wiring and the coupling between its plates grows with its unit count alone. The dummies' top and bottom spines are joined by a Metal5 bar under the array, with a via stack to Metal1 (port D). The channels take about 19 um of height a row whatever the unit size, which suits units of 20 to 30 um better than small ones.

### 3.5 Guard Rings

The rings take the inner edge of the loop as the box. Contacts are 0.16 um cuts at the given pitch or more, spread evenly over each side, and the pitch must be at least 0.36 um and the width at least 0.3 um. The n-well ring encloses its n+ loop by 0.62 um of well. On an hv loop narrower than 0.32 um a mask hint widens the thick oxide that Magic writes to the 0.86 um of TGO.f. Magic 8.3 keeps that hint in the GDS but not in a saved `.mag`, so such a ring must be signed off from its GDS.

## 4 Test Cells

The test cells are drawn by `blocks/primitives/layout.tcl` from the size file `blocks/primitives/sizes.tcl`, which the xschem schematics read as well, so a change of size reaches the layout and the schematic together. The unit counts of the rppd arrays are the exception: xschem cannot take an instance count from the size file, so the schematics repeat one rppd instance a unit, and a change of `units` needs the schematic changed as well (LVS fails until it is). Each primitive is signed off at three sizes or more, chosen over the range that the OTRA and the oscillator will use.

Every test cell sits in a substrate ring, and a PMOS cell in an n-well ring inside it. The ring sizes are given below. Together they sign off both rings at three widths.

| Ring | Width | Contact pitch | Clearance | Cells |
|---|---|---|---|---|
| default | 0.5 um | 0.5 um | 0.8 um | every cell not named below |
| wide | 1.0 um | 0.8 um | 1.0 um | mirror_pmos_wide |
| least | 0.3 um | 0.36 um | 0.8 um | pair_pmos |

The MOS test cells are listed below. The mirrors span the OTRA's bias and output-stage mirrors (short 1 um channels at 1:4, long 4 um channels, wide 8 um fingers with two outputs), and the pairs span fingers of 1 to 10 um by 0.5 to 4 um. pair_nmos is sized for the pair_mismatch row, pair_nmos_small is the least pair and pair_pmos the largest.

| Cell | Device | Finger W / L | Fingers A : B | Dummies | Pattern |
|---|---|---|---|---|---|
| mirror_nmos | sg13_hv_nmos | 2 um / 4 um | 2 : 4 | 2 | DBABBABD |
| mirror_pmos | sg13_hv_pmos | 2 um / 4 um | 4 : 4 | 4 | DABBAD/DBAABD |
| mirror_nmos_short | sg13_hv_nmos | 4 um / 1 um | 2 : 8 | 4 | DDBBABBBBABBDD |
| mirror_pmos_wide | sg13_hv_pmos | 8 um / 2 um | 2 : 2 : 4 (B, C) | 2 | DCABCCBACD |
| pair_nmos | sg13_hv_nmos | 4 um / 2 um | 4 : 4 | 4 | DABBAD/DBAABD |
| pair_nmos_small | sg13_hv_nmos | 1 um / 0.5 um | 2 : 2 | 2 | DABBAD |
| pair_pmos | sg13_hv_pmos | 10 um / 4 um | 8 : 8 | 4 | DABBAABBAD/DBAABBAABD |

The rppd arrays are listed below with their nominal values at 260 ohm/sq. resistor_array holds a resistor of R1's size as A (the committed sizing gives R1 2.90 kohm), resistor_array_narrow holds R2 and R3 (33.0 kohm) as A and R5a + R5b (131.5 kohm) as B, and resistor_array_wide covers the bias and mid-rail dividers of tens of kohm.

| Cell | Unit W / L | Units A : B | Dummies | Pattern | A | B |
|---|---|---|---|---|---|---|
| resistor_array | 1 um / 4.5 um | 2 : 8 | 2 | DBBABBBBABBD | 2.47 kohm | 9.87 kohm |
| resistor_array_narrow | 0.5 um / 16 um | 4 : 16 | 2 | DBBABBBBABBBBABBBBABBD | 33.4 kohm | 134 kohm |
| resistor_array_wide | 2 um / 25 um | 3 : 12 | 2 | DBBBABBBABBBABBBD | 9.8 kohm | 39.3 kohm |

The cap_cmim arrays are listed below. Their units run from 5 um for filters and trims through 12 um for the OTRA's Miller capacitor (four units are about 0.87 pF) to 30 um, the kit's largest, for C1 and C4 (4.0430 pF each in the committed sizing, four units of 25.905 um).

| Cell | Unit W / L | Units A : B | Dummies | Pattern |
|---|---|---|---|---|
| capacitor_array | 5 um / 5 um | 1 : 4 | 20 | DDDDD/DDBDD/DBABD/DDBDD/DDDDD |
| capacitor_array_12 | 12 um / 12 um | 2 : 8 | 18 | DDDDDDD/DBBABBD/DBBABBD/DDDDDDD |
| capacitor_array_30 | 30 um / 30 um | 1 : 4 | 16 | DDDDDDD/DBBABBD/DDDDDDD |

The ports of the test cells are listed below. The dummies of the rppd and cap_cmim arrays are tied to SUB by a strap from the array's port D to the ring.

| Port | Mirrors | Pairs | rppd arrays | cap_cmim arrays |
|---|---|---|---|---|
| IN | reference drain and gate | | | |
| OUT, OUT2 | output drains (B, and C of mirror_pmos_wide) | | | |
| DA, DB | | drains | | |
| GA, GB | | gates | | |
| S | source rail, dummies | source rail, dummies | | |
| A1, A2 | | | ends of resistor A | |
| B1, B2 | | | ends of resistor B | |
| TOPA, TOPB | | | | top plates (TopMetal1 spines) |
| BOTA, BOTB | | | | bottom plates (Metal5 spines) |
| WELL | n-well ring, PMOS bulk | n-well ring, PMOS bulk | | |
| SUB | substrate ring, NMOS bulk | substrate ring, NMOS bulk | substrate ring, dummies | substrate ring, dummies |

## 5 Characterisation

Each primitive has a testbench in `blocks/primitives/` that measures its systematic error on the netlists extracted with wire resistance (`parasitics = "rc"`). Each prints its figures for every test cell of its primitive, in the order of the tables of section 4.

### 5.1 Testbenches

The mirror testbench (`primitives_tb_mirror`) drives 20 uA into IN of each mirror and holds each output at the voltage of IN with a unity VCVS, so the drain voltages are equal.

The pair testbench (`primitives_tb_pair`) feeds S of each pair from a 20 uA tail source and holds both drains at one voltage through 0 V ammeters, VDD for the NMOS pairs and ground for the PMOS pair. Gate A is held at 1.5 V for NMOS and 1.2 V for PMOS. A behavioural source between the gates sets V(GB) - V(GA) to 1e7 ohm times the difference of the drain currents, limited to 1 V, and so moves gate B until the drain currents are equal. The limit keeps the loop away from a false solution with gate B at 1e5 V, seen in one mismatch sample, and a pair whose B side carries no current reads 1000 mV. Each device keeps at least 2 V between drain and source at every corner.

The resistor testbench (`primitives_tb_resistor`) drives A and B of each array with the same ideal current from VDD at DC, with A2, B2 and SUB grounded. The current puts 10 mV across each unit at the nominal 260 ohm/sq (8.5 uA, 1.2 uA and 3.1 uA), so B stays under 0.17 V.

The capacitor testbench (`primitives_tb_capacitor`) places each array twice and measures one capacitor in each at 1 MHz, far below the corner of any wiring resistance with its capacitance. The top plate of the measured capacitor is driven at DC VDD with 1 V AC, and its bottom plate is held at AC ground by a 0 V source whose current is read. The other capacitor's plates and the substrate are grounded, so the plate-to-substrate wiring of the driven plate is fed by the source, that of the sensed plate carries no current, and neither counts. Each capacitance is the imaginary part of the sensed current over 2 pi f.

The figures are defined below, with N the nominal ratio of B to A (the finger or unit ratio).

| Figure | Testbench | Definition |
|---|---|---|
| ratio_error_percent | mirror | abs(I(OUT) / (N I(IN)) - 1) x 100, for every output |
| ratio_percent, ratio_pmos_percent | mirror | the signed error of mirror_nmos and mirror_pmos |
| offset_mv | pair | abs(V(GB) - V(GA)) in mV |
| offset_signed_mv | pair | V(GB) - V(GA) in mV for pair_nmos |
| offset_small_signed_mv, offset_pmos_signed_mv | pair | the same for pair_nmos_small and pair_pmos |
| ratio_error_percent | resistor | abs(V(B1) / (N V(A1)) - 1) x 100, which is abs(RB / (N RA) - 1) x 100 |
| ratio_signed_percent, ratio_narrow_percent, ratio_wide_percent | resistor | the signed error of each array |
| ratio_error_percent | capacitor | abs(CB / (N CA) - 1) x 100 |
| ratio_signed_percent, ratio_signed_12_percent, ratio_signed_30_percent | capacitor | the signed error of each array |

signoff takes one value a sample for a sigma, so each signed figure has its own name.

### 5.2 Results

The results below come from `signoff run signoff/primitives.toml` on the merged tree of the Primitives II issue, over the nine locked corners (build/signoff/primitives/spec/values.csv). The systematic rows give the least and greatest figure over the corners, and every greatest is at fast_cold except the pairs', at slow_hot and slow_cold. The mismatch rows are the sigma of 40 samples at the typical corner.

| Row | Limit | Cell | Figure |
|---|---|---|---|
| mirror_ratio | at most 1 % | mirror_nmos | 0.0019 to 0.0028 % |
| | | mirror_pmos | 0.0040 to 0.0056 % |
| | | mirror_nmos_short | 0.0050 to 0.0069 % |
| | | mirror_pmos_wide, OUT and OUT2 | 0.011 to 0.015 % |
| pair_offset | at most 0.5 mV | pair_nmos | 0.0042 to 0.0044 mV |
| | | pair_nmos_small | 0.00205 to 0.00216 mV |
| | | pair_pmos | 0.0000035 to 0.0000051 mV |
| resistor_ratio | at most 0.2 % | resistor_array | 0.014 to 0.017 % |
| | | resistor_array_narrow | 0.0027 to 0.0033 % |
| | | resistor_array_wide | 0.0094 to 0.012 % |
| capacitor_ratio | at most 0.5 % | capacitor_array | 0.041 to 0.050 % |
| | | capacitor_array_12 | 0.028 to 0.034 % |
| | | capacitor_array_30 | 0.012 to 0.014 % |
| mirror_mismatch (stretch) | at most 1.5 % | mirror_nmos | 0.62 % |
| mirror_pmos_mismatch (own, stretch) | at most 1.5 % | mirror_pmos | 0.32 % |
| pair_mismatch (stretch) | at most 2 mV | pair_nmos | 1.75 mV |
| pair_small_mismatch (own, stretch) | at most 2 mV | pair_nmos_small | 8.14 mV, missed |
| pair_pmos_mismatch (own, stretch) | at most 2 mV | pair_pmos | 0.35 mV |
| resistor_mismatch (own, stretch) | at most 1.5 % | resistor_array | 0.71 % |
| resistor_narrow_mismatch (own, stretch) | at most 1.5 % | resistor_array_narrow | 0.40 % |
| resistor_wide_mismatch (own, stretch) | at most 1.5 % | resistor_array_wide | 0.16 % |
| capacitor_mismatch (own, stretch) | at most 0.5 % | capacitor_array | 0.23 % |

The own stretch rows take the limit of the nearest row of the specification (the mirror's 1.5 % for the resistors, the pair's 2 mV for the pairs), and the capacitor's 0.5 % is the project's own. The kit's mismatch sections vary every rppd (1.5 % of sheet resistance and 0.01 um of W and L, one sigma a device) and every cap_cmim (1 % over the square root of its area in um2). pair_nmos_small misses its row because of its area: it has 1 um2 of gate a side against 32 um2 in pair_nmos, and area scaling from pair_nmos gives 9.9 mV against the 8.14 mV measured, so 2 mV needs about 17 um2 a side. The row stays on the pending list as unmet. A designer who needs a matched pair takes the pair_nmos size or larger.

### 5.3 Planted Faults

The faults below are applied by `signoff run` to a copy of the project, and their checks must fail.

| Fault | Patch | Must fail |
|---|---|---|
| open capacitor | `tests/faults/open_capacitor.patch` cuts the top-plate strap of one B unit of capacitor_array in the layout script | lvs:capacitor_array |
| missing ring | `tests/faults/missing_ring.patch` deletes the substrate ring of pair_nmos in the layout script | the ring check on pair_nmos (`check ring pair_nmos: fail (0 rings): no closed substrate ring`) |

### 5.4 Kit LVS

The sign-off's lvs is Magic and Netgen. The kit's KLayout LVS (`run_lvs.py --run_mode=deep`) was run once outside CI on all 13 test cells, against xschem netlists written with `lvs_netlist 1`, and matched every cell with its dummies. For the rppd arrays the schematic lines had to be rewritten as `R name a b SUB rppd w= l= b= m=`, because the kit's xschem rppd symbol writes its LVS line with an `expr_eng(...)` value and `$SUB=`, which the deck's netlist reader takes for a model name or refuses. The flat mode of the deck is not used, because it merges the labels of subcells into the net names.

### 5.5 Own Layout Checks

The project's own layout checks are KLayout DRC scripts in `rules/`, which `make checks` runs on the GDS of every test cell (`make test` runs them too). Each prints exactly one line that starts `check NAME CELL:`, with its figures on a pass or a violation and the cause when it cannot run, and writes its markers to `build/checks/NAME.CELL.lyrdb`. One check on one cell is run as `make checks CHECKS=ring LAYOUTS=build/gds/pair_nmos.gds`. The kit's own decks run inside `signoff run` and are not repeated here. The checks are listed below.

| Check | Script | Rule | Figure printed |
|---|---|---|---|
| ring | `rules/ring.drc` | every tap loop is one polygon with one hole and Metal1 over all of it, with at least `-rd contacts=N` contacts on each side (2 unless given), and a closed substrate ring holds every MOS gate, rppd body and MIM plate | number of rings, least contacts on a side, and which side of which ring |
| latch-up | `rules/latch_up.drc` | every part of N+ outside an n-well lies within 20 um of a substrate tie (LU.b) | farthest N+ from a tie, in um |
| wide metal | `rules/wide_metal.drc` | wide-metal spacing on Metal1 to Metal5 and TopMetal2, section 5.6 | least space beside a wide line, in um |

The three checks share the line forms and exit codes below, and `make checks` fails on any code other than 0.

| Exit code | Line | Outcome |
|---|---|---|
| 0 | `check NAME CELL: pass (FIGURES)` | pass |
| 1 | `check NAME CELL: fail ...`, with the figures and the violations | rule violation |
| 2 | `check NAME CELL: error, REASON` | the check cannot run: input missing or unreadable, cell missing, several top cells and no `-rd cell=`, a bad option (a contact limit that is not a whole number of 1 or more, a report folder that does not exist), or a cell without a device |

Every check refuses a cell that holds no device, because a check that finds nothing to check must not read as a pass. A device is a MOS gate (Activ under GatPoly), an rppd body (PolyRes, 128/0) or a MIM plate (36/0). A cell with devices but nothing of the checked kind still passes, for example one without N+ outside an n-well or without a wide line.

A substrate tap is Activ with pSD outside NWell and an n-well tap is Activ without pSD inside NWell, neither under GatPoly. A tap polygon with a hole is a ring. One without a hole is an open ring when its extent reaches over a device, and a plain tie otherwise. Every edge of the hole is a side, so an L-shaped ring has six sides and each needs its contacts. A contact counts on the side nearest to it, and one as near to two sides (in an outer corner of the loop) counts on the south or north side, as the rings are drawn (section 3.5). Where a ring has more than one side facing the same way, the side is named with the position of its edge (`east at x 4.00 um`), and with its extent where two such edges lie on one line (`north at y 8.00 um from x 8.00 to 12.00 um`).

N+ is Activ without pSD, as in the kit's deck, because Magic writes no nSD. A substrate tie is p+ Activ outside NWell with a contact inside it, and a contact that only touches or overlaps its edge makes no tie. The farthest distance is found by halving, with the ties grown by a 256-sided polygon inside the circle, so a distance is never read short and at most 0.002 um long at 25 um. A cell without N+ outside an n-well passes with no distance.

The results on the test cells are given below (`make checks`).

| Cell | Rings | Least contacts on a side | Farthest N+ |
|---|---|---|---|
| mirror_nmos | 1 | 12, west of the substrate ring | 3.15 um |
| mirror_pmos | 2 | 25, west of the n-well ring | no N+ |
| mirror_nmos_short | 1 | 16, west of the substrate ring | 4.15 um |
| mirror_pmos_wide | 2 | 16, west of the n-well ring | no N+ |
| pair_nmos | 1 | 36, west of the substrate ring | 7.13 um |
| pair_nmos_small | 1 | 13, west of the substrate ring | 3.38 um |
| pair_pmos | 2 | 88, west of the n-well ring | no N+ |
| resistor_array | 1 | 26, west of the substrate ring | no N+ |
| resistor_array_narrow | 1 | 49, west of the substrate ring | no N+ |
| resistor_array_wide | 1 | 67, west of the substrate ring | no N+ |
| capacitor_array | 1 | 108, south of the substrate ring | no N+ |
| capacitor_array_12 | 1 | 233, south of the substrate ring | no N+ |
| capacitor_array_30 | 1 | 305, west of the substrate ring | no N+ |

In mirror_nmos, mirror_nmos_short and pair_nmos_small the N+ row crosses the middle of the ring's hole, so the farthest N+ lies half the height of the hole from the ring (mirror_nmos: 6.3 um, so 3.15 um). The two rows of pair_nmos leave the middle free, and its farthest N+ is the top edge of the lower row, 7.13 um above the bottom of the hole.

### 5.6 Wide-Metal Check

`rules/wide_metal.drc` checks the wide-metal spacing of the architecture, section 6, in KLayout on one GDS, and `make checks` runs it on every test cell. The rules are listed below, with the kit's GDS layers.

| Layer | GDS | Space at least | Beside a line wider than | Over a run above |
|---|---|---|---|---|
| Metal1 | 8/0 | 0.22 um | 0.3 um | 1 um |
| Metal2 to Metal5 | 10/0, 30/0, 50/0, 67/0 | 0.24 um | 0.39 um | 1 um |
| Metal2 to Metal5 | 10/0, 30/0, 50/0, 67/0 | 0.6 um | 10 um | 10 um |
| TopMetal2 | 134/0 | 5 um | 5 um | 50 um |

The wide part of a layer is its metal opened by half the width limit (shrunk and grown back), so a line of exactly the limit is not wide. The space is measured with projection metrics from the edges of the wide part to the facing edges of any metal of the same layer, notches included. A pair counts where its parallel run is above the run limit and its space is under the space limit, so a space of exactly the limit passes. Shielding is turned off, because one wide line would otherwise hide the wide part of its neighbour. A gap that is found from both sides, or by both rules of a layer, is one violation. The run is that of one pair of straight edges, so a neighbour drawn in steps is judged step by step.

The check prints one line, `check wide_metal CELL: pass (least space S um on LAYER beside a wide line)` or `check wide_metal CELL: fail N violations, least space S um on LAYER beside a wide line (limit L um)`, and writes the markers to the report given with `-rd report=`. It exits 1 on a violation, and 2 with an error line when it cannot run (section 5.5). The least space is taken over the metal within 20 um of a wide line, over runs above the layer's smaller run limit. The results on the test cells are listed below.

| Cells | Least space | Layer | Limit there |
|---|---|---|---|
| mirrors and pairs | 0.300 um | Metal2 | 0.24 um |
| rppd arrays | 0.400 um | Metal2 | 0.24 um |
| capacitor_array | 0.600 um | Metal5 | 0.24 um |
| capacitor_array_12, capacitor_array_30 | 0.600 um | Metal5 | 0.6 um |

The Metal5 bottom plates of neighbouring cap_cmim units lie 0.6 um apart (the array's column gap), which is exactly the limit once a plate is wider than 10 um (units above 8.8 um). The column gap must therefore not shrink. The own tests (`tests/wide_metal.test`) draw their layouts with `tests/cases/wide_metal.rb` in KLayout.

## 6 Oscillator Sizing

The oscillator's values come from `sizing/oscillator.py`, a sympy script and the project's only Python, which writes the size file `blocks/quadrature_oscillator/sizes.tcl` (read by the schematics and layouts) and the report `sizing/report.txt`. Both are generated and committed, and `make sizing` writes them again. The script reads the corners from the locked oscillator limits, the rppd and cap_cmim corner values and temperature coefficients from the kit's ngspice model files, and the measured OTRA from `sizing/otra_figures.txt` (section 6.2). The figures below are those of the committed report.

### 6.1 Derivations

The script solves each circuit by nodal analysis with the OTRA matrix of eq. (1) and checks every characteristic equation, oscillation condition and frequency against the paper symbolically. The figures of the paper are lost, so Figs. 3 and 4(a) are reconstructed as listed below. Fig. 5 is the netlist of the architecture, section 3.1.

| Circuit | Reconstruction | Checked |
|---|---|---|
| Fig. 3 | R1 output to Y, R3 Y to minus input, C2 Y to plus input, C4 output to minus input | eqs. (4), (5), (6) |
| Fig. 4(a) | R1 output to Y, R2 Y to Z, R4 output to plus input, C2 Z to minus input, R3 and C3 Y to ground | eqs. (7), (8), (9) |
| Fig. 5 | R1 V01 to X, C1 X to A minus, R3 V02 to A minus, R2 V01 to B plus, R5 V02 to B plus, C4 V02 to B minus | eqs. (12), (13), (14) |

The proof points from the component values of the paper's section 3 are given below. The script prints the paper's discrepancies as such. The paper gives 3.24 MHz for Fig. 4(a), 2.1 % below its own eq. (9). The values of Fig. 3 miss eq. (5), and those of Fig. 5 miss eq. (14) (G2 G3 exceeds G1 G5), so both decay in the ideal model. The printed eq. (23) adds terms in S F2 to terms in F2.

| Circuit | Computed | Paper |
|---|---|---|
| Fig. 3 | 159.15 kHz | 161.5 kHz simulated |
| Fig. 4(a) | 3.308 MHz | 3.24 MHz theoretical |
| Fig. 5 | 2.251 MHz | 2.4 MHz simulated |

With the single-pole transresistance of eq. (15), Rm(s) = 1 / (G0 + s Cp), the characteristic polynomial of Fig. 5 is of the third order, and an input resistance in series with C4 adds a fourth root far above f0. The steady state of the netlist is G5 = Y_B + G2 G3 / Y_A at s = j w, where Y_A = 1 / Rm_A + 1 / (R1 + 1 / (j w C1)) and Y_B = 1 / Rm_B + j w C4, with 1 / Rm read at f0 as g + j w c. The project's eq. (23) is the frequency at which the imaginary part of the right side vanishes, about sqrt(G2 G3 / ((C1 + c_A)(C4 + c_B))) / (2 pi) for a small R1. The project's eq. (24) is its real part, the steady-state G5 that the amplitude control must hold, about g_A + g_B + w^2 C1^2 R1 + w^2 C4^2 Rin. A second OTRA pole p2 makes g = G0 - w^2 Cp / p2.

The derivations and proof points above use the paper's netlist. The sizing uses the netlist of the architecture, section 3.1, in which R4 lies between C4 and B's minus input to damp B's own loop. The script checks symbolically that R4 turns B's branch into 1 / (R4 + 1 / (s C4)), whose real part adds w^2 C4^2 R4 / (1 + (w C4 R4)^2) to the steady-state G5, so eq. (24) gains w^2 C4^2 R4.

### 6.2 Sizing

The script sizes the network against the OTRA measured on its schematic with the bias generator (section 8). The impedance bench holds OTRA A with R2 and R1 + C1 from OUT to INN and OTRA B with R3 from OUT to INN, each with 10 pF on OUT, and measures B once more with C4 added (section 8.3). At each of the nine corners it gives G0, Cp and the second pole p2 of 1 / Rm(s) = (G0 + s Cp)(1 + s / p2), fitted to INN's own transresistance at 1 Hz and 1 MHz, and the real parts of the input impedances at 1 MHz. A's figures come from OTRA A with its 10 uA feeds and B's from OTRA B with its 32 uA feeds. The ranges below are those of the committed figures.

| OTRA figure | Measured over the nine corners |
|---|---|
| G0 of INN's transresistance, OTRA A | 0.0175 to 0.0230 uS (43 to 57 MOhm) |
| Cp, OTRA A | 857 to 1067 fF |
| second pole, OTRA A | 7.0 MHz (slow_hot) to 13.6 MHz (fast_cold) |
| second pole, OTRA B with C4 | 7.0 MHz (slow_hot) to 13.8 MHz (fast_cold) |
| real part of the input impedance at 1 MHz, largest input | 25 to 104 Ohm |
| 1 / Rm at f0, real part, OTRA A and OTRA B with C4 | -0.38 to -0.94 uS and -0.35 to -0.91 uS |

The figures are kept in `sizing/otra_figures.txt`, one line for each corner, with the columns listed below under the bench's own names. `make otra-figures` writes the file. It runs `signoff sim signoff/otra.toml impedance --schematic --out build/otra_figures/run` and reads the run's output and each corner's log with `sizing/otra_figures.tcl`. The log is read because the run's output gives a figure printed in both positions as a range, without their order. The reader fails on a corner of the locked limits without a line or a log, a figure that is missing, printed more or fewer times than the bench prints it, or not a number, and a run that was cut short, and the file is replaced only when the reader succeeds. The rule is not part of `make test`. `make sizing` reads the committed file and never reruns the bench. The sizing script fails on a missing file, a missing corner, a line with the wrong number of columns and a value that is not a number, naming the file and the line or corner (`--otra-figures` gives another file).

| Column | Bench figure |
|---|---|
| f0_mhz | the oscillation frequency of the size file's network at which the bench reads 1 / Rm |
| g0_us | G0, the reciprocal of INN's own transresistance at 1 Hz, of OTRA A |
| cp_ff | Cp at 1 MHz of OTRA A |
| p2_mhz, p2_b_mhz | second pole of OTRA A, and of OTRA B with C4 |
| input_real_ohm | the largest of the four inputs' real parts at 1 MHz, two in each position |
| rm_conductance_f0_us, rm_susceptance_f0_us | 1 / Rm at f0 of OTRA A |
| rm_conductance_f0_b_us, rm_susceptance_f0_b_us | 1 / Rm at f0 of OTRA B with C4 |

The bench reads its loads and f0 from the size file, so the figures belong to the sizing that was committed when they were taken. The committed figures were taken at 4680cc6, with R1 = R4 = 4.30 kOhm, R2 = R3 = 32.86 kOhm and C1 = C4 = 4.04 pF, and the present sizing was made from them.

C1 + Cp and C4 + Cp are 5 pF at the measured typical Cp, and R2 = R3, so both outputs have the same amplitude. R2 centres the corner frequencies on the geometric mean of the 0.75 to 1.25 MHz window. R1 is the least value on a 100 Ohm grid whose least steady-state G5 over every corner is at least 0.6 uS in the netlist without R4 (0.620 uS at slow_devices_fast_passives). R4 would raise that G5 and let R1 fall, but R1 also damps A's own loop (architecture, section 3.4), so R4's share is left out of the search. Against the assumed OTRA of the first sizing (R0 5 to 74 MOhm, Cp 0.8 pF, p2 16 MHz, Rin 50 to 400 Ohm), the measured negative conductances are larger, and A's lower feeds lower its second pole, so R1 rose from 1.90 kOhm to 4.50 kOhm. A resistor of 2.5 kOhm in series with A's minus input damps A's own loop as R1 does (section 8.7). It carries little signal, because the currents of R3 and C1 nearly cancel there, but it scales A's 1 / Rm by 1 + Rs (1 / R3 + s C1), a negative conductance of about w^2 Rs C1 Cp (0.36 uS at typical), which R1 makes up. The model holds it as input resistance of A's minus input. R4 is 3.6 kOhm, set with the stability bench for B's own loop. A larger R4 raises the greatest steady-state G5 at fast_cold, and R4 = R1 = 4.5 kOhm took the start-up margin below 2 (1.96).

R5a + R5b is sized with R4 in the netlist for a growth rate sigma / w of 0.1 at typical with the control off, which asks 107.55 kOhm. R5 is drawn as 11 equal rppd units, and R5b takes one of them (the rule is R5 / R5b near 10.6, rounded to whole units), so the ratio holds over the corners and node T, between R5a and R5b, swings little at the set point. The sizing takes the shunt from node T to mid-rail: there the shunt that holds the steady state is 196 uS at typical, where T swings 20.8 mV peak with V02 at 1.25 Vpp (23.0 mV at fast_devices_slow_passives). The built control returns its shunt to B's minus input instead, where T swings more (section 7.2). The values at the typical corner are listed below, with the units that realise them.

| Part | Value | Units |
|---|---|---|
| R1 | 4.500 kOhm | 1 rppd, 1 um by 17.14 um |
| R4 | 3.600 kOhm | 1 rppd, 1 um by 13.66 um |
| series resistor at A's minus input | 2.499 kOhm | 1 rppd, 1 um by 9.40 um |
| R2, R3 | 32.932 kOhm | 4 rppd in series, 0.5 um by 15.75 um |
| R5a | 97.770 kOhm | 10 rppd in series, 0.5 um by 18.755 um |
| R5b | 9.777 kOhm | 1 rppd, 0.5 um by 18.755 um |
| C1, C4 | 4.0430 pF | 4 cap_cmim in parallel, 25.905 um square |

The budget over the nine locked corners, at the steady state of the full model with the measured OTRA, is summarised below.

| Figure | Result | Where |
|---|---|---|
| least frequency | 0.7813 MHz, 4.2 % inside the window | slow_hot |
| greatest frequency | 1.1998 MHz, 4.0 % inside the window | fast_cold |
| least steady-state G5 | 2.815 uS, against 8.306 uS with the control off | slow_hot |
| greatest steady-state G5 | 3.862 uS | fast_cold |
| least G5 with the control off over the greatest steady-state G5 | 8.306 over 3.862 uS, 2.15 | slow_hot over fast_cold |
| worst quadrature error | 3.66 degrees | fast_devices_slow_passives |
| growth with the control off | sigma / w = 0.1000, a time constant of 1.65 us, and 0.0936 to 0.1116 over the corners | typical |
| slowest growth with the control off | sigma / w = 0.0936, a time constant of 2.11 us | fast_devices_slow_passives |
| least damping above 10 MHz | 0.445, with a resistive Rin (an upper bound, section 8.6) | fast_cold |
| node T at the set point | 20.8 mV peak at typical, 23.0 mV at most | fast_devices_slow_passives |
| peak output current at 1.25 Vpp | 67.6 uA (A), 68.7 uA (B), 10 pF load included | fast_cold |
| peak input current | 21.1 uA (B), 4.0 uA (A) | fast_cold |

The frequencies of the model at each corner are listed below.

| Corner | Frequency | Corner | Frequency |
|---|---|---|---|
| typical | 0.9648 MHz | slow_devices_fast_passives | 1.1633 MHz |
| slow_cold | 0.8065 MHz | fast_devices_slow_passives | 0.8071 MHz |
| slow_hot | 0.7813 MHz | skew_sf | 0.9644 MHz |
| fast_cold | 1.1998 MHz | skew_fs | 0.9638 MHz |
| fast_hot | 1.1637 MHz | | |

The script's own bounds are judged by `--judge` on rows of tests/cases/sizing, each just inside and just past its bound and with unequal rows in both orders. They are the least steady-state G5 (0.6 uS), the window, 5 degrees of quadrature error, growth from rest, and G5 with the control off, whose least value over the corners must be at least twice the greatest steady-state G5. A start-up margin of 2 keeps the growth rate near half its target or more where the corners' extremes meet. The approximation of eq. (24), with the series resistor's term, is compared with the full model at the typical corner (3.498 against 3.387 uS in the committed report), and node T with G5ss R5b V02 (20.70 against 20.76 mV).

The model gives both inputs of an OTRA the same transresistance. The measured plus input lags the minus input by 1.0 to 1.5 degrees at 1 MHz (`plus_lag_deg`, the mirror of the plus path), and B's plus input carries R2's current, so the quadrature error can be that much larger than the model's 3.66 degrees. The oscillation bench measures it (section 7.3).

### 6.3 High-frequency Damping

With a second OTRA pole the netlist has resonances above f0, and the damping row asks at least 0.3 for every one above 10 MHz. The script finds every root of the two-pole model, 1 / Rm(s) = (1 / R0 + s Cp)(1 + s / p2), where p2 = gm2 / (2 pi CL) is set by the output stage's transconductance and its load (10 pF in A, 10 pF and C4 in B). It maps the least damping, the worst quadrature error and the least steady-state G5 against Cp, gm2 and R1, with C + Cp held at 5 pF and the assumed R0 and Rin of the first sizing, and then takes an OTRA of Cp 0.8 pF and gm2 1.4 mS through every corner. The netlist holds R4, which the R1 column leaves at its sized value. The map runs at the sized R1 of 4.50 kOhm, and its comparison with A's own loop at half of it, where R1 C1 lies well under the loop's crossing, without the series resistor at A's minus input. The results below are those of the committed report.

| Figure | Result |
|---|---|
| least damping against Cp, at half the sized R1 | 0.26, 0.33, 0.39, 0.41, 0.46 and 0.55 at Cp of 0.3, 0.5, 0.7, 0.8, 1.0 and 1.5 pF, within 5 % of A's own loop, 1 / sqrt(1 + C1 / Cp) |
| design rule Cp of at least 0.7 pF | holds: damping 0.37 or more at every gm2 of the grid |
| upper bound on Cp | the negative conductance w^2 Cp / p2 takes G5ss below 0.6 uS above 1.0 pF at gm2 of 0.4 mS; at 0.7 to 2 mS the grid's 1.5 pF still meets it |
| OTRA target at Cp = 0.8 pF | gm2 of 0.4 mS, the grid's least, at R1 = 4.50 kOhm and R4 = 3.60 kOhm (second poles 6.4 MHz in A and 4.5 MHz in B) |
| Cp 0.8 pF, gm2 1.4 mS at every corner | least damping 0.42, worst quadrature error 4.94 degrees, least G5ss 4.02 uS |
| R1 | 2.25 kOhm keeps G5ss at 2.74 uS with 1.82 degrees; 6.75 kOhm raises the quadrature error to 7.19 degrees |

In this model no damping element beyond the cap_cmim Miller capacitor is needed. The model keeps the OTRA's inputs resistive, and the measured inputs are inductive above a few MHz, so its damping is an upper bound. Section 8.6 gives the OTRA's own loops with the measured inputs. The size file carries the study's choice (block `damping`).

## 7 Oscillator Measurements

The oscillator benches write V01 and V02 with `wrdata`, and `blocks/quadrature_oscillator/waveform.tcl` measures what the control language cannot. It reads time, V01 and V02, followed by one supply current for each name given with -currents. It takes the mid-rail level, the start time and an optional stop time as arguments, and measures over the last N + 1 rising crossings of V01 before the stop time (N is 10 unless given). Its figures are defined below. V02 lags V01 by 90 degrees in the netlist, because V02 / V01 = G2 / (j w C4 - G5).

| Figure | Definition |
|---|---|
| frequency_mhz | N over the time from the first to the last rising mid-rail crossing of V01 in the window, crossings interpolated |
| phase_error_deg | distance from 90 degrees of the lag of V02 behind V01, arg(F1) - arg(F2) of the two outputs' fundamentals, wrapped to (-180, 180], so swapped outputs read 180 |
| amplitude_vpp | the lesser peak-to-peak of the two outputs in the window |
| thd_percent | the greater of the two outputs' harmonics 2 to 10 over the fundamental, by a DFT of exactly N periods resampled at 128 points a period |
| startup_us | from the start time until the later output's envelope last enters and stays within 10 % of its final peak-to-peak |
| supply_current_ua | time-weighted mean of the first current column over the window, by trapezoids between the time steps |
| current_NAME_ua | the same mean of each further current column, NAME being its name in -currents |

The fundamentals F1 and F2 come from the same DFT as the THD. Zero crossings are not used for the phase, because harmonics move them. With 3 % second harmonic on each output the crossings read 0.63 degrees for a true error of 2.8 degrees (the case of waveform-48 in tests/waveform.test, run with the former crossing method). Each output is divided by its envelope's exponential trend over the window before the DFT, because a drifting envelope shifts the lag by sigma / w (0.09 degrees at the 10 % drift limit).

With `-currents NAMES` (a Tcl list) the file must hold 3 + N columns, the currents in ampere and positive when drawn from the supply. The first name is the total and prints as supply_current_ua. Every name must be lowercase letters, with words joined by underscores, and may be given once.

A run oscillates when both outputs cross mid-rail after the start time, the lesser peak-to-peak in the window is 0.5 Vpp or more, and neither envelope grows or decays by more than 10 % across the window. A run that does not oscillate prints no phase_error_deg, amplitude_vpp or startup_us, writes each failed condition to stderr on its own line and exits 1. The frequency, the THD and the currents are printed wherever the N periods of V01 exist. A missing, empty or garbled file, a wrong number of columns, too few periods, or a V01 that never crosses mid-rail prints no figure and exits 1, and no failure is ever printed as a number. A bad option, such as a current name that is not a lowercase word, prints the usage and exits 2. A decay slower than about 1 % a period reads as settled, so a slowly dying run above 0.5 Vpp would print a start-up time. That case is a listed miss in tests/misses.

The ideal-OTRA study bench (`quadrature_oscillator_tb_ideal.sch`) runs the paper's netlist, without R4, with behavioural OTRAs of 1 GOhm and a negligible Cp, the sized R1, R2, R3, C1 and C4, and R5 set for k = 1.05, started by 10 mV on C1. With the committed sizes it runs at 1.19534 MHz against 1.19538 MHz from eq. (13), grows at 0.0254 /us against 0.0257 /us from sigma = G5 (1 - 1/k) / (2 C4), and V02 lags V01 by 7.97 degrees more than 90, as the growing loop predicts (tests/ideal_bench.test, case `sized`, run in CI). The run stays under 0.5 Vpp, so the test takes the lag from the script's own procedures. It is a study, never signed off.

### 7.1 Amplitude-Control Study

The amplitude-control study bench (`quadrature_oscillator_tb_agc.sch`) runs the netlist of the architecture, section 3.1, with R1, R2, R3, R4, C1, C4, R5a and R5b from the size file and 10 pF on each output. R4 is an ideal resistor between C4 and B's minus input, as in the sizing. Each OTRA is the behavioural model `otra_model.spice`, with 1 / Rm(s) = (1 / R0 + s Cp)(1 + s / (2 pi p2)), R0 = r0_max, Cp and p2 from the size file, 200 Ohm from each input to mid-rail, an output that stops 0.35 V from either rail (a soft clamp 10 mV wide on the gain node), and an optional output current limit (ilim_b on OTRA B). The mid-rail is VDD / 2. The shunt from node T of the R5 T-network to mid-rail is a behavioural conductance set by `agc_model.spice`, a full-wave rectifier of V02 scaled by pi / 2 with one pole at the ripple frequency, and a PI control of gain kp and zero, clamped between 0 and gmax, whose integrator stops while the output is clamped. From tfreeze on, the proportional term and the integrator stop, so the shunt holds kp times the integrator. The bench has no supply ramp: it starts from 10 mV on C1 at t = 0, and cscale multiplies C1, C4 and Cp (1.235 gives the RC product of slow_hot). It is a study, never signed off.

The control's values were chosen with the bench at the first sizing (R1 1.90 kOhm, R2 = R3 32.911 kOhm, C1 = C4 4.2002 pF) and are listed below with the reasons of that choice. They have not been tuned again for the present sizing, which adds R4 and the resistor in series with A's minus input and splits R5 unequally.

| Parameter | Value | Reason at the first sizing |
|---|---|---|
| kp | 2 mS/V | start-up near 16 us, ripple share of THD under 0.5 % |
| zero | 15 kHz | no hunting, 2 % settling near 25 us |
| ripple | 400 kHz | the detector's lag sets the start-up overshoot (33 %), which must stay clear of the 2.7 V clip level; 200 kHz reached it |
| gmax | 1 mS | above the shunt's peak with ripple, so the upper clamp does not act in steady state |

`blocks/quadrature_oscillator/agc.tcl` reads the same file and, with -control, the control record (time, detected peak, shunt in mS). Its figures are defined below, over the window of waveform.tcl.

| Figure | Definition | Bound of the study |
|---|---|---|
| headroom_v | the clip level (-clip, from mid-rail) less the greatest excursion of either output from mid-rail over the whole run | 0.1 V or more |
| hunting_percent | the largest distance of either output's envelope from its final peak-to-peak, in percent of it, from the start-up budget (-after) to the window end | under 2 % |
| shunt_us | the time-weighted mean of the shunt conductance over the window | between 0 and gmax |
| g5_us | 1 / (R5a + R5b + R5a R5b g) at that mean | |
| thd_frozen_percent | THD of the last N periods after -freeze, each output divided by its envelope's exponential trend first | |
| ripple_thd_percent | THD of the live window less thd_frozen_percent | under 1 % |

tests/agc_bench.test runs the bench at 2.7 V at the typical RC product (about 1 s of ngspice) and at that of slow_hot (about 1 s), and checks the bounds above, start-up under 35 us and 50 us, amplitude within 3 % of the set point, quadrature error under 5 degrees and frequency within 1 % of the project's eq. (23). It also runs slow_hot with the control frozen from 50 us, the start from 1 mV and OTRA B's output current limited above and below its peak. The runs that chose the values are listed in section 6 of the sizing report.

The results at the chosen values and the sizes of 3227cb6 (R1 = R4 = 2.9 kOhm) are given below, at 2.7 V, from the cases `typical`, `slow_hot` and `slow_hot_frozen` of tests/agc_bench.test. Four of them missed a bound of the study, the frequency against eq. (23) and the ripple's share of THD at both RC products. All of the THD is the ripple's share, since the frozen control gives under 1e-4 %. With the present sizes (R1 4.5 kOhm, R4 3.6 kOhm, G5ss about 3.4 uS at typical) the same cases in CI read 2.50 % and 2.78 % above eq. (23), a ripple share of THD of 2.08 % and 2.28 %, and an amplitude of 1.207 Vpp at typical, 3.4 % under the set point against the study's 3 %. The start from 1 mV and the case with B limited to 100 uA settle at 1.201 and 1.198 Vpp. All seven are listed misses (tests/misses), and the control's values have not been tuned again.

| Figure | typical RC | slow_hot RC |
|---|---|---|
| frequency, against the project's eq. (23) | 0.9833 MHz (+1.01 %) | 0.8009 MHz (+1.61 %) |
| frequency with the control frozen | 0.9666 MHz (-0.70 %) | 0.7824 MHz (-0.74 %) |
| quadrature error | 2.95 deg | 3.07 deg |
| THD | 1.20 % | 1.65 % |
| start-up | 12.7 us | 15.9 us |
| amplitude | 1.249 Vpp | 1.235 Vpp |
| headroom to the clip level | 0.195 V | 0.223 V |
| mean shunt, G5 at it | 216 uS, 2.94 uS | 222 uS, 2.89 uS |

The ripple raises the frequency by 1.7 % (typical) and 2.4 % (slow_hot) against the frozen control, against 1.2 % and 1.7 % at the sizing without R4. The steady-state G5 is now about three times larger, so a given ripple of the shunt moves G5 about twice as much (dG5 / dg = R5a R5b G5^2), and the control has not been tuned again. The frozen runs decay by 24 % and 38 % over their last ten periods, and these differences include that. The detector of the transistor-level control must therefore keep the ripple small, or its shift is carried in the frequency budget. From a 1 mV disturbance the start-up is 17.1 us (typical RC, case `small_kick`) and 20.8 us (slow_hot RC, once outside CI), with every other figure unchanged. At 45 uA of output current limit on OTRA B (case `limit_below`, 3.3 V) the loop runs at 0.8651 MHz (11.1 % below eq. (23)) with 2.60 degrees of quadrature error and 9.5 % THD.

The figures in the rest of this section were run once outside CI at the sizing without R4 and have not been repeated. The cases at 3.6 V differed only in headroom (0.640 V and 0.668 V), because the clip level is the model's only dependence on the supply. OTRA B's output current, read once outside CI from the model's output source at 3.3 V, peaks at 62 uA in steady state and at 79 uA in the start-up overshoot at the typical RC product (57 and 70 uA at slow_hot's). With B's output current limited to 75 uA or more nothing changes (100 uA is the case `limit_above`, 75 and 80 uA were run once outside CI). At 57 and 65 uA the overshoot drives B into its limit and the loop stays there, out of the control's reach, at 1.52 and 1.64 Vpp, 5.6 % and 3.6 % below eq. (23), with 6.6 % and 5.3 % THD and the shunt near gmax. At 70 uA the envelope hunts by 73 % about 1.02 Vpp. B's output stage must therefore deliver about 1.27 times its steady peak, which the OTRA's planned current margin of 1.5 times covers.

The bench is idealised in these ways: the shunt is an ideal conductance with no NMOS threshold, the detector and the PI control are behavioural, there is no supply ramp, the OTRAs have no offset, and slow_hot is modelled by scaling C1, C4 and Cp by 1.235 only. At the fast RC product (0.802) and 2.7 V, run once outside CI, the headroom falls to 0.142 V, because the start-up overshoot grows with the growth rate (37 % of the final peak, against 30 % at typical). The hunting figure leaves out the start-up overshoot, which the headroom bound covers.

### 7.2 Oscillator Schematic

The cell `quadrature_oscillator` (`blocks/quadrature_oscillator/quadrature_oscillator.sch`) holds two `otra` cells (A drives V01, B drives V02), one `bias` cell that feeds both, the network of the architecture, section 3.1, and the amplitude control `amplitude_control`. Its pins are V01, V02, VDD and VSS. The network is the cell `oscillator_network` (R1, C1, R2, R3, R4, C4, R5a, R5b and the resistor in series with A's minus input), which the OTRA stability bench places as well. Each OTRA takes IBIAS from the bias generator's IBA or IBB and IFEED from its IFA or IFB, the output for its position (section 8). Each resistor of the network is a series chain of the rppd units of the size file, and C1 and C4 are cap_cmim units in parallel. The first unit of each resistor stops the netlist when the size file gives another unit count, so a change of units needs the schematic changed as well. The control's sizes are the block `control` of the size file, written by the sizing script from its table CONTROL_CELL.

The control regulates the oscillation by a shunt from node T of the R5 T-network. Its stages are listed below.

| Stage | Devices | Function |
|---|---|---|
| bias | MFEED, MBIAS | 1 uA into an NMOS diode for the control's sinks; every PMOS source is a 0.5 uA unit on OTRA B's IBIAS gate |
| trough detector | MFOLLOW1, MFOLLOW2, MBLEED, CHOLD | PMOS followers from V01 and V02 charge a 5.4 pF hold capacitor P to each output's trough plus a Vsg, and 2.5 uA lets P rise again at about 0.46 V/us |
| set point | MREPLICA, MSETSOURCE, RSET, MSETSINK | a replica follower at B's REF carries the same 2.5 uA, and 2.5 uA through RSET (177 kOhm) gives S = REF + Vsg - 0.44 V |
| PI amplifier | MPAIRP, MPAIRS, RDEGEN, MTAILP, MTAILS, MLOAD, MCOPY, MMIRROR | NMOS pair on P and S, degenerated by 360 kOhm with 1 uA a side, its output current into CONTROL |
| PI network | RZERO, CINTEGRAL, CRIPPLE | 700 kOhm in series with 14.9 pF (zero near 15 kHz), and 0.49 pF on CONTROL (ripple pole near 460 kHz) |
| anti-wind-up clamp | MCLAMPFEED, MSTACK, MSTACKBASE, MCLAMP | a follower holds the integrator node no lower than the drive transistor's threshold, which is the shunt-off point |
| shunt driver | MDRIVE, RDRIVE, MDRIVELOAD, MDRIVECOPY, MREPLICAG | the drive current, set by CONTROL across 200 kOhm, flows through a replica diode whose gate drives the shunt |
| shunt and return | MSHUNT, MBALANCE, RBALANCE | hv NMOS (10/1 um) from T to B's minus input, and a copy of the drive current drawn back out of that input |

The shunt returns to B's minus input, which B's input amplifier holds at REF and which carries 2.4 to 5.4 mV peak-to-peak of ripple (design review, finding 48 and the checks found sound there). The architecture, section 3.3, allows such a low-impedance node in place of a buffered mid-rail. The shunt current enters B's minus input and subtracts from R5b's current into B's plus input, so G5 = G5a (G5b - g) / (G5a + G5b + g), where g is the shunt's conductance, and G5 reaches zero at g = G5b (102 uS). With the sizing at which the control was built (R5b 10.26 kOhm) the shunt settled near 72 uS at typical, where a return to mid-rail would need about 0.58 mS for the same G5, and a buffer's current. In exchange node T swings more, 55 to 80 mV peak-to-peak over the corners at that sizing, and the shunt's nonlinearity makes about half of the THD (design review, finding 46). The replica diode sits between the same gate and source as the shunt, so the shunt's conductance grows more slowly than the drive current (about as its 0.75 power between 0.4 and 4 uA at typical) and follows the shunt's threshold over the corners. The clamp holds the drive at zero current while the amplitude is below the set point, but guards the low side only, so the control winds up in the first 5 us after the ramp, while the hold capacitor charges, and the shunt is briefly on. The set point follows the bias current, which is threshold-referenced, so the amplitude moves with the corners (section 7.3).

### 7.3 Oscillation Bench

`quadrature_oscillator_tb_oscillation.sch` ramps the supply from zero over 1 us, with no initial conditions, and loads each output with the stated 10 pF to ground. It runs 60 us with a 2 ns maximum step and writes V01 and V02 less half the supply, and the supply current, to `oscillation.txt`. waveform.tcl runs as the bench's post step with the start time at the end of the ramp, and startup_us, phase_error_deg and amplitude_vpp are in the bench's may_fail, because a run that does not oscillate prints none of them. `signoff/quadrature_oscillator.toml` judges the oscillation rows on the schematic at every corner at 2.7 V and 3.6 V, and the distortion row at each corner's own supply.

The results on the schematic are given below, worst over the nine corners at each supply, from `signoff sim signoff/quadrature_oscillator.toml oscillation --schematic` at b6de4fc, which `make test` repeats in CI.

| Row | Limit | 2.7 V | 3.6 V |
|---|---|---|---|
| frequency | 0.75 to 1.25 MHz | 0.7890 (slow_hot) to 1.2067 MHz (fast_cold) | 0.7898 (slow_hot) to 1.2077 MHz (fast_cold) |
| startup | 50 us or less | 8.2 us (fast_hot) | 13.9 us (fast_devices_slow_passives) |
| quadrature | 5 degrees or less | 3.47 deg (slow_cold) | 3.60 deg (slow_cold) |
| amplitude | 1.0 Vpp or more, at 2.7 V | 1.157 Vpp (fast_hot), up to 1.379 Vpp (slow_cold) | not judged |
| supply_current | 400 uA or less | 323.0 uA (slow_devices_fast_passives) | 340.4 uA (fast_cold); 294.2 uA at fast_hot |
| distortion (stretch, each corner's own supply) | 3 % or less | 2.23 % (slow_cold, 2.7 V) | |

Every row is met on the schematic, and the supply current stays under the 360 uA design target at fast_cold and fast_hot at 3.6 V. The bench runs 0.50 % to 1.09 % above the sizing model's frequency (sizing report, corner table), as listed below. The difference exceeds 1 % at slow_hot and 3.6 V only.

| Corner | Model, MHz | Bench at 2.7 V | Bench at 3.6 V |
|---|---|---|---|
| typical | 0.9648 | 0.9719 (+0.73 %) | 0.9728 (+0.83 %) |
| slow_cold | 0.8065 | 0.8130 (+0.80 %) | 0.8136 (+0.88 %) |
| slow_hot | 0.7813 | 0.7890 (+0.98 %) | 0.7898 (+1.09 %) |
| fast_cold | 1.1998 | 1.2067 (+0.58 %) | 1.2077 (+0.66 %) |
| fast_hot | 1.1637 | 1.1695 (+0.50 %) | 1.1711 (+0.64 %) |
| slow_devices_fast_passives | 1.1633 | 1.1711 (+0.67 %) | 1.1725 (+0.79 %) |
| fast_devices_slow_passives | 0.8071 | 0.8129 (+0.72 %) | 0.8136 (+0.80 %) |
| skew_sf | 0.9644 | 0.9721 (+0.80 %) | 0.9730 (+0.89 %) |
| skew_fs | 0.9638 | 0.9716 (+0.81 %) | 0.9726 (+0.91 %) |

The control's ripple is small. The figures of this paragraph were taken at the sizing at which the control was built (R1 = R4 = 2.9 kOhm). The two troughs are a quarter period apart, so the detector's ripple lies mostly at f0 (101 mV peak at f0 and 20 mV at 2 f0 on P at typical, design review, finding 48). At typical the shunt's gate carries 31.5 mV peak-to-peak, 1.036 V above B's minus input on average (run once outside CI). Once outside CI, the same decks were run with the shunt's gate held from 45 us at a 2 us average of its drive, and the frequency moved by +0.16 % at typical, +0.20 % at fast_cold (3.6 V) and +0.08 % at slow_hot (2.7 V). The held runs drift upward in amplitude (1.47 against 1.30 Vpp at typical), and the differences include that.

The supply current by cell comes from `make current`, which runs the same bench once at fast_cold and 3.6 V with an ammeter in each cell's supply (`blocks/quadrature_oscillator/current.tcl`). tests/oscillator_current.test runs it and checks that the bench's own supply current equals the sum of the cells' ammeters.

| Cell | Current at fast_cold, 3.6 V | Before the feeds by position |
|---|---|---|
| OTRA A | 128.7 uA | 194.7 uA |
| OTRA B | 182.0 uA | 195.7 uA |
| bias generator | 11.8 uA | 11.8 uA |
| amplitude control | 17.9 uA | 18.1 uA |
| shunt return (B's minus input) | none of its own | none of its own |
| whole oscillator | 340.4 uA, against the 400 uA row and the 360 uA design target | 420.3 uA |

The right column was taken at 3227cb6, when both OTRAs' input feeds carried 40 uA from the IBIAS leg (45 uA at fast_cold). With the feeds biased for their position (10 uA in A, 32 uA in B), A draws 66 uA less and B 14 uA less, the feed diodes' own 1.25 and 4 uA included. The Miller capacitors and the network changed between the two runs as well (sections 6.2 and 8.1).

## 8 OTRA and Bias Generator

The OTRA (`otra`) and its bias generator (`bias`) are xschem schematics in `blocks/otra/`, drawn from sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim only. Every size is in `blocks/otra/sizes.tcl`, which the layout script will read too. One bias generator feeds both OTRAs of the oscillator. The ports are listed below.

| Cell | Port | Function |
|---|---|---|
| otra | INP, INN | current inputs, held at REF; OUT = Rm (I(INP) - I(INN)), currents into the pins |
| otra | OUT | class AB output |
| otra | REF | mid-rail reference, 500 kOhm from a 2 pF bypass |
| otra | IBIAS | drain of a PMOS diode to VDD; the bias generator sinks 5 uA from it |
| otra | IFEED | drain of the input feeds' PMOS diode to VDD; each input feed carries 8 times its current |
| bias | IBA, IBB | each sinks the bias current through an NMOS mirror output, down to 0.5 V at the pin |
| bias | IFA, IFB | sink 0.25 and 0.8 times the bias current, for the input feeds of OTRA A (10 uA) and OTRA B (32 uA) |

### 8.1 OTRA

Every current of the OTRA but the input feeds is a multiple of the 5 uA that IBIAS carries, and the input feeds copy the current of IFEED, so the bias generator sets them all, and one cell serves both positions. The stages are listed below.

| Stage | Devices | Function |
|---|---|---|
| inputs | MGATEP, MGATEN; MSOURCEP, MSOURCEN; MFEED | each input is the source of a PMOS common-gate device, whose body is tied to its source, fed with 8 times the IFEED current from eight 16/8 um units |
| input amplifiers | MREF, MSENSE, MLOAD, MTAIL; RLEAD, CLEAD | a PMOS pair with a 10 uA tail holds each input at REF by driving the common-gate device; 20 kOhm and 0.4 pF at its output flatten its gain above about 20 MHz, which damps the input against C1 or C4 |
| subtraction | MDIODEP, MCOPYP, MCASCODEP | the plus input's current is mirrored into ZN and the minus input's current folds into ZN directly; MCASCODEP holds the mirror's input drain one class AB level below ABN, as ZN is, so the two mirror devices see the same drain voltage |
| class AB output | MOUTN, MOUTP; MFLOATN, MFLOATP; MSHIFT, MREPLICA, MSTACK | a floating pair between ZP and ZN, biased from replica stacks, sets the output's quiescent current to 12 times the stack current |
| compensation | CMILLERN, CMILLERP | two cap_cmim Miller capacitors of 17 um square from OUT to ZN and ZP set Cp to 857 to 1071 fF |
| reference | RTOP, RBOTTOM, CREF | 1 MOhm rppd a side, bypassed by 2 pF |

The output stage is class AB, chosen against a class A stage of the same gm2 by their current at fast_hot and 3.6 V, where the oscillator's 400 uA row is tightest. `make study` runs the comparison (`blocks/otra/otra_study_output_stage.spice`), with the class A variant typed out from the OTRA netlist: its output PMOS is a 105 uA source, about 1.5 times the peak output current of OTRA B at the set point (69.0 uA at fast_cold in the sizing report). The results at fast_hot and 3.6 V with an ideal 5 uA bias, in position B with its 4 uA feed, are given below.

| Output stage | OTRA supply | gm2 | output devices' current |
|---|---|---|---|
| class AB | 149.6 uA | 0.86 mS | 39.4 uA quiescent |
| class A | 207.8 uA | 1.12 mS | 105 uA |

In position A, with its 1.25 uA feed, the same deck run once outside `make study` gave 102.8 uA for class AB and 161.0 uA for class A, so two class A OTRAs would take 369 uA against the oscillator's 400 uA.

### 8.2 Bias Generator

The bias generator is a threshold-referenced self-biased loop. A follower places the gate voltage of the reference NMOS across an rppd chain of eight 42.5 um units (about 180 kOhm), and a 1:1 PMOS mirror returns that current to the reference device, which runs below its zero-temperature-coefficient point so that the current falls slightly when hot. A 1 pF cap_cmim on the reference drain keeps the loop from relaxation oscillation. The start-up branch is a long PMOS (0.3 um by 80 um) that holds a sense node high until current flows, and an NMOS that injects current into the reference drain while it is high. The loop has a second stable state at zero current, and the start-up bench ramps the supply from zero over 10 ms at slow_cold and fast_cold, with no initial conditions or node sets, and reads the bias current 50 us after the ramp over its DC value at the same corner. The figures below come from `signoff sim signoff/otra.toml startup --schematic`.

| Figure | Result |
|---|---|
| bias current (IBA) | 4.39 uA (slow_hot) to 5.65 uA (slow_devices_fast_passives), 5.08 uA at typical |
| own supply current, outputs excluded | 8.97 to 11.78 uA |
| start-up ratio at slow_cold and fast_cold | 1.0000 and 1.0000 |
| start-up ratio with the start-up device removed (fault no_startup) | 2.30e-8 at slow_cold, 2.32e-8 at fast_cold |

Without the start-up device the loop still starts by leakage: at fast_cold between 10 and 40 ms after the ramp, at slow_cold not within 2 s, and at the hot corners by itself. The fault is therefore caught only at the two cold corners that the row names, with a margin in time at fast_cold.

### 8.3 Benches

The OTRA benches hold one bias generator and two OTRAs, fed from `{vdd}`. The OTRA xa sits in position A and takes IBA and IFA, as OTRA A does in the oscillator, and xb sits in position B and takes IBB and IFB, so their input feeds carry 10 and 32 uA. Each OTRA has its own sources, ammeters, load and supply ammeter, so that its supply includes the currents of its IBIAS and IFEED diodes and excludes the bias generator's own current. Every figure is printed for A, then for B, under the same name, and each row judges both. The benches are defined below.

| Bench | Circuit | Figures |
|---|---|---|
| otra_tb_transfer | R2, and R1 + C1, from OUT to REF on A, R3 from OUT to REF on B, and 10 pF on each OUT; an ideal servo of 1 mS behind a 1e9 s low-pass feeds each INN and holds OUT at REF | transresistance_mohm, the real part of V(OUT) / (I(INP) - I(INN)) at 1 Hz; supply_current_ua; the servo's current into INN, B's as offset_current_ua, which the offset row judges (R3 turns it into V02's offset, and a statistic takes one value a sample), A's as offset_current_a_ua |
| otra_tb_impedance | R2, and R1 + C1, from OUT to INN on A, R3 from OUT to INN on B, and 10 pF on each OUT, with C4 added on B for the figures ending in _b; an AC current into INP, then into INN, of one OTRA at a time | input_ohm, abs(V / I) of each input at 1 MHz; cp_ff, Im(1 / Rn) / w at 1 MHz, where V(OUT) = Rp I(INP) - Rn I(INN) is solved from both analyses; also the real parts of the inputs, G0 at 1 Hz, p2, 1 / Rn at f0, the plus input's Cp and its lag behind the minus input, and p2 and 1 / Rn at f0 of B with C4 |
| otra_tb_swing | at 2.7 V, R3 from OUT to INN on B and four times R3 on A, whose input current then stays inside its 10 uA feeds (4.6 uA peak at 1.2 Vpp), 20 kOhm and 10 pF from OUT to an ideal mid-rail, and a 1 MHz sine current into INP; both OTRAs are searched in the same transients, each with its own drive | output_vpp, the largest output peak-to-peak within 2 % of the small-signal gain times the drive, found by six coarse steps and six bisections; its THD is printed too |
| bias_tb_startup | a 10 ms supply ramp from zero, then 50 us; each of the four outputs loaded by a PMOS diode | current_ratio and current_ua of IBA; supply_ua, the cell's own current |

cp_ff reads INN's own transresistance, because C1 and C4 feed the minus inputs. Taken from the difference I(INP) - I(INN) with R3 returning most of the drive, an earlier version of the OTRA read 794 fF against 665 fF for INN's own Cp and 648 fF from the step, since the two inputs' paths differ by a few percent. Cp is compared with a second simulation, a 1 uA current step into INN with 2 pF from OUT to INN, whose output slope gives Cp (tests/otra_bench.test, otra-step-4). The step holds its OTRA in position B and is set against B's cp_ff: 928 fF against 960 fF at typical, within the test's 10 %. The swing is measured against compression because the swing row asks for headroom. A first definition, the largest swing with THD under 1 %, read 0.95 Vpp at slow_hot, where the loop gain of about 5.6 that R3 and Cp leave at 1 MHz does not suppress the class AB output's crossover distortion. At the compression point the THD is 1.8 % to 3.7 %, and the oscillator's distortion row judges its own THD.

### 8.4 Results on the Schematic

The rows of `signoff run signoff/otra.toml` on the schematic at b6de4fc, over the nine corners and both positions, are given below. No layout exists yet, so every row is also open after extraction.

| Row | Limit | Worst figure | Corner | State |
|---|---|---|---|---|
| stability, 2.7 V and 3.6 V | 45 deg or more | 48.2 deg (A), 50.8 deg (B) | fast_hot 2.7 V (A), slow_devices_fast_passives 3.6 V (B) | met at the quiescent point (section 8.7); about 36 deg with 65 uA sourced at fast_hot 2.7 V (design review, finding 51) |
| output_swing at 2.7 V | 1.2 Vpp or more | 1.889 Vpp | fast_devices_slow_passives | met |
| transresistance (stretch) | 1 MOhm or more | 54.7 MOhm (B) | fast_hot | met; A 116 to 175 MOhm |
| input_impedance (stretch) | 200 Ohm or less | 562 Ohm (A) | slow_hot | missed by A at every corner but fast_cold, and by B at slow_hot (263 Ohm) |
| parasitic_capacitance (stretch) | 700 to 1500 fF | 857 to 1071 fF | fast_cold, slow_hot | met |
| supply_current (stretch) | 160 uA or less | 171.0 uA (B) | fast_cold | missed by B at fast_cold and slow_devices_fast_passives (160.3 uA); A 84 to 119 uA |
| offset_current (stretch) | within 0.5 uA, 3 sigma of 40 samples | -0.62 to 0.63 uA (B) | typical | missed |
| bias_startup (own) | 0.95 to 1.05 | 1.0000 | slow_cold, fast_cold | met |
| bias_current (own, stretch) | 4 to 6 uA | 4.39 to 5.65 uA | slow_hot, slow_devices_fast_passives | met |

B's 32 uA input feeds and the 10 uA input amplifiers of both positions cost the supply row, and A's 10 uA feeds raise its input impedance at 1 MHz, which its minus input adds to the series resistor. The measured figures go into the sizing script (section 6.2).

### 8.5 Planted Fault

The fault `no_startup` (tests/faults/no_startup.patch) removes the start-up device from the bias generator's schematic and must fail `spec:bias_startup`. It does: the ratio reads 2.30e-8 at slow_cold and 2.32e-8 at fast_cold (the faults check of `signoff run signoff/otra.toml`).

### 8.6 Own Loops in the Oscillator Positions

Each OTRA closes a loop of its own through its feedback capacitor: A through R1 and C1, B through C4 alone. Their gain at high frequency is set by C / Cp and by the input impedance, which the regulated inputs make inductive above a few MHz (the real part at 1 MHz is 13 to 52 Ohm of a magnitude of 63 to 233 Ohm). `make study` breaks each loop where its element meets OUT, drives the element from a test source and loads OUT with a copy (`blocks/otra/otra_study_positions.spice`). At typical the margins are those below.

| Loop | Crossing | Phase margin |
|---|---|---|
| A, R1 (4.5 kOhm), C1 and 2.5 kOhm in series into INN | 13.7 MHz | 53.3 deg |
| B, C4 alone into INN | 38.0 MHz | 6.1 deg |
| B with R4 (3.6 kOhm) in series with C4 | 20.0 MHz | 50.0 deg |

Each OTRA's IFEED sinks the feed current of its position (1.25 uA in A, 4 uA in B and in the series case), and the values are those of the committed size file. The same deck, run once outside `make study` before the input feeds took the current of their position and with R1 of 2.9 kOhm and no series resistor, at slow_hot, slow_cold, fast_cold, fast_hot and slow_devices_fast_passives with an ideal bias at the bias generator's current of each corner, gave 38.9 to 49.8 degrees for A (least at fast_hot) and 2.3 to 13.9 degrees for B. The OTRA's first schematic, without the lead networks, oscillated in position B. The stability row asks 45 degrees in both positions at every corner. B's loop meets it only with a resistor in series with C4 (R4), and A's with R1 and the series resistor at its minus input (design review, findings 30 and 36).

### 8.7 Stability Bench

`otra_tb_stability.sch` places both OTRAs, the bias generator and `oscillator_network` as in the oscillator, with 10 pF on V01 and on V02. The control's shunt transistor (10/1 um) sits from T to B's minus input with its gate held 1.04 V above B's REF, the mean gate-source voltage in oscillation at typical and 3.3 V (0.99 to 1.04 V at four corners, once outside CI), and the control's other loads are left out. Each OTRA output has a probe: a 0 V source in series from the OTRA's output to the network (+ at the output) and a current source into the output. Four AC runs from 10 kHz to 3 GHz, 50 points a decade, drive each source in turn, and with v the output's voltage and i the series source's current in the voltage run (1) and the current run (2), the return ratio is T = n / (1 - n), n = 2 (i1 v2 - v1 i2) + v1 + i2, so that the loop closes as 1 / (1 + T). Inductors of 1 GH from each output to its OTRA's minus input, open from 1 kHz up, and node sets at mid-rail hold the DC point at mid-rail, where the operating point otherwise settled with an output at a rail at several corners. The deck writes T of both probes to `stability.txt`.

`blocks/otra/stability.tcl` is the bench's post step. It takes every 0 dB crossing of abs(T) above 2 f0 at each probe, interpolated in log frequency, and its margin 180 - abs(arg T) with arg T wrapped to (-180, 180]. phase_margin_deg is the least over both probes, and margin_P_deg and crossing_P_mhz give each probe's least. The measure fails, printing nothing, where abs(T) is above 0 dB at the sweep's end, where a probe crosses 0 dB nowhere above 2 f0, and on a garbled table. With the shunt held, T passes -1 only at the corner whose steady state the hold matches, so f0 is given as 1.25 MHz, the top of the frequency row's window, and every crossing above 2.5 MHz counts. At every corner the crossings near f0 end at 1.55 MHz and each probe has one crossing above, at 9.2 MHz or higher. Without -f0 the script takes f0 where T lies nearest to -1, within a band given by -band. tests/stability.test checks the measure on known loops (a two-pole T against its closed form, crossings either side of 2 f0, margins either side of 45 degrees, unequal probes in both orders, a phase across the wrap, gain left at the sweep's end, bad tables), and runs a two-pole loop through the same probe in ngspice. tests/stability_bench.test runs the bench on behavioural OTRAs and an ideal network, and reads the same margin and crossing at each probe from a second simulation that breaks the loop at that output (the stand-ins' outputs are ideal, so the break loads nothing).

The margins on the schematic at b6de4fc, from `signoff run signoff/otra.toml`, are listed below.

| Corner | A at 2.7 V | A at 3.6 V | B at 2.7 V | B at 3.6 V |
|---|---|---|---|---|
| typical | 56.4 deg | 57.7 deg | 53.6 deg | 54.4 deg |
| slow_cold | 62.8 deg | 64.7 deg | 57.5 deg | 59.1 deg |
| slow_hot | 53.0 deg | 54.1 deg | 52.8 deg | 53.0 deg |
| fast_cold | 57.9 deg | 59.3 deg | 53.7 deg | 54.7 deg |
| fast_hot | 48.2 deg | 49.0 deg | 51.2 deg | 51.0 deg |
| slow_devices_fast_passives | 49.6 deg | 50.3 deg | 51.1 deg | 50.8 deg |
| fast_devices_slow_passives | 62.2 deg | 64.2 deg | 56.2 deg | 57.7 deg |
| skew_sf | 56.7 deg | 58.1 deg | 53.7 deg | 54.6 deg |
| skew_fs | 56.0 deg | 57.4 deg | 53.5 deg | 54.2 deg |

A crosses at 9.2 (slow_hot) to 17.0 MHz (fast_cold) and B at 12.9 to 25.2 MHz. At typical the bench reads 3 to 4 degrees more than the study deck of section 8.6 for both positions (A 56.4 and 57.7 against 53.3, B 53.6 and 54.4 against 50.0), which holds each loop alone with an ideal 5 uA bias at 3.3 V. The row is met at the quiescent point. With 65 uA sourced on both outputs at fast_hot and 2.7 V both margins fall to about 36 degrees, and a 20 uA, 5 ns current kick at A's sourcing peak in oscillation rings at 12.5 MHz with a damping near 0.19, which misses the damping row's 0.3 (design review, finding 51).

## 9 Planned Blocks

The rules below are fixed now for the blocks that are not built yet, and each is a row of `signoff/pending`.

| Block | Rule |
|---|---|
| Oscillator | Each output drives an external load of 10 pF to ground. The sizing script models the OTRA's output stage (gm2, Co, Go) with it, every oscillation, loop, yield, stability and impedance bench carries it, and the OTRA's second pole and Cp are measured with it. Output buffers are added if the core cannot drive it, measured at the loaded pins, with rows of their own. |

## 10 Build and Test

On a fresh machine of the project's kind, two commands set up and run everything.

| Command | Action |
|---|---|
| `make` | builds every netlist (xschem) and layout (Magic), runs the own layout checks and the OTRA studies, then runs `signoff run` on each configuration |
| `make test` | runs the own tests, the own layout checks and the OTRA studies, then the same sign-off |

`make help` lists the other targets, among them `make current`, which prints the oscillator's supply current by cell at fast_cold and 3.6 V. `.ci/run` installs the Debian packages that the build uses (tcl, tcllib, make) and the pinned Python packages of the sizing script (`sizing/requirements.txt`) in `.venv`, checks for the tools of the machine image (Magic, xschem, ngspice, Netgen, KLayout, signoff, Python 3) and the IHP kit under `$PDK_ROOT`, and calls `make test`. It runs with an empty HOME, in which it creates `.xschem`. Every rule that runs a kit tool exports `PDK=ihp-sg13g2`. A goal other than `help`, `pending` and `clean` stops before any tool runs on another `PDK` or on the first kit file missing under `$PDK_ROOT`, and each netlist rule reads the size files and the schematic's `tcleval` attributes in tclsh (`blocks/check_sizes.tcl`) before xschem, which hides their Tcl errors, so that a failure names the file, block and key at fault. The same script judges every size value, and each layout rule runs it before Magic draws from the size file. A dimension or setting must be a decimal number above zero, a count (fingers, ratio, units, output, sense, periods, steps) a whole number of 1 or more, a number of dummies a whole number of 0 or more, a type nmos or pmos and a pattern capital letters and `/`, and a refusal names the file, block, key and value. The own tests are tcltest suites in `tests/`, run by `tests/all.tcl`, whose last line is `N passed, N failed`. A test that is known to fail is listed in `tests/misses` with its reason, and is printed but does not fail the run.

## 11 Repository

The repository is laid out by block, as listed below. Build output goes to `build/` and is never committed.

| Path | Content |
|---|---|
| sizing/ | the sympy sizing script, its pinned packages and its generated report, the measured OTRA figures and their reader |
| primitives/ | the Magic Tcl package, one file per primitive |
| rules/ | the own layout checks (ring, latch-up, wide metal), KLayout DRC scripts |
| blocks/primitives/ | test-cell schematics, symbols, size file, layout script, EXTBlock script and testbenches |
| blocks/otra/ | OTRA and bias generator schematics, symbols, size file, testbenches and study decks |
| blocks/quadrature_oscillator/ | oscillator and amplitude-control schematics and symbols, the oscillation testbench, generated size file, waveform, amplitude-control and supply-current measurements, behavioural OTRA and control models, study benches |
| signoff/ | configurations, locked copies of the specification, pending list |
| tests/ | tcltest suites and their helpers, tests/cases (own inputs), tests/fixtures (a report written by signoff), tests/faults (planted faults), tests/misses |
| doc/ | design review table |
