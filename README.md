# lemur-steer

lemur-steer is a library of analog layout primitives for the SkyWater SKY130 thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1), drawn by Magic Tcl procedures, and the charge-steering switched-capacitor front end built from them. The front end reads a capacitive MEMS sense pair at 3.3 V and 10 kS/s on less than 2 uA. Its amplifier is the two-stage charge-steering amplifier of Chapter 4 of "High-Speed, Low-Power Analog-to-Digital Converters" (Chiang, UCLA 2013).

Every primitive is a set of Tcl procedures that paint its layout from Magic's own layer types and write a SPICE netlist from the same parameters. No PCell of the PDK is called and no PDK cell is copied.

## Quick start

```
make
make test
```

`make` builds every layout and netlist from source into `build/` (`build/mag`, `build/gds` and `build/netlist`). `make test` runs the project's own tests, then `signoff run` on both sign-off configurations, and prints the unmet list in `signoff/pending`.

## Tools

You need these tools on your path:

| tool | used for |
|---|---|
| Magic | drawing, DRC and extraction |
| netgen | LVS |
| ngspice | benches and the hand-analysis decks |
| xschem | schematics and testbench schematics |
| tclsh | the own checks, analysis and tests |
| signoff | the project's sign-off |

The PDK is sky130A, read from `$PDK_ROOT` (default `/opt/pdk`).

## Sign-off

`signoff` is the sign-off of this project and must be installed. It is configured by `signoff/primitives.toml` and `signoff/frontend.toml`, each of which includes its locked limits file. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item listed in `signoff/pending`, which holds all that is not met or not built yet.

## Primitives

| primitive | kind | parameters | generated cells |
|---|---|---|---|
| tap guard ring | `guardring` | `width` and `height`, the inner size in um; `tap`, the tap type (`ptap`, or `ntap` in n-well) | `guardring_small`, `guardring_medium`, `guardring_large` (p-tap) and `guardring_n_small`, `guardring_n_medium`, `guardring_n_large` (n-tap) |
| common-centroid pair with dummies | `ccpair` | `type`, the device type; `w`, the finger W; `l`, the L; `fingers`, the fingers per device; `rows`, 1 or 2 | `ccpair_small`, `ccpair_medium`, `ccpair_large` |
| interdigitated mirror | `mirror` | `type`, the device type; `w`, the finger W; `l`, the L; `ratio`, the N of the ratio 1:N; `fingers`, the reference fingers | `mirror_ratio1`, `mirror_ratio2`, `mirror_ratio4` (nfet) and `mirror_p_ratio1`, `mirror_p_ratio2`, `mirror_p_ratio4` (pfet) |
| transmission-gate switch | `tgate` | `wn` and `wp`, the W of the nfet and of the pfet; `l`, the L of both | `tgate_w1`, `tgate_w2`, `tgate_w4` |
| MiM unit array with centroid placement and dummy ring | `mimarray` | `unit`, the unit size in um; `columns` and `rows`, the active grid; `caps`, the capacitors as a list of names and unit counts | `mimarray_2x2` (A 2, B 2), `mimarray_4x4` (A 12, B 4), `mimarray_6x6` (A 24, B 12), all with 14 um units, and `mimarray_frontend` (CFP 2, CFN 2, CINP 4, CINN 4 of 20 um, 3 columns by 4 rows), the front end's C_in and C_f |
| xhigh_po poly resistor, single or matched pair | `resistor` | `width`, the body width in um (0.35, 0.69, 1.41, 2.85 or 5.73); `length`, the total body length of one resistor; `bodies`, the straight bodies of one resistor, joined in series on metal; `pair`, 0 for one resistor or 1 for two matched resistors A and B whose bodies are interleaved on one centroid | `resistor_l20` (2 bodies), `resistor_l90` (3 bodies) and `resistor_pair_l90` (a pair of 3 bodies each), all 0.35 um wide and 20 or 90 um long |

Lengths are in um. The sizes of the generated cells are set in `primitives/sizes.tcl` as one dict a cell, whose key `kind` names the primitive and whose other keys are exactly the parameters of that kind, for example:

```
ccpair_large {kind ccpair type nfet_g5v0d10v5 w 0.8 l 20 fingers 4 rows 2}
mimarray_4x4 {kind mimarray unit 14 columns 4 rows 4 caps {A 12 B 4}}
```

Read a size by its name, as in `dict get [dict get $lemur::cells mimarray_4x4] caps`, and never by its place in the list. `ccpair_large` (4 fingers of W 0.8 um and L 20 um a device, in two rows) is the size of the amplifier's first-stage pair M1, M2.

| cell kind | ports | meaning |
|---|---|---|
| `guardring` | `B` | the ring's tap, strapped on metal1 |
| `ccpair` | `DA DB GA GB S B` | drains and gates of the devices A and B; the common source S, to which the dummies' gates, drains and sources are tied; B, the guard-ring net and the body of both devices |
| `mirror` | `D1 D2 S B` | D1, the reference drain, tied to both gates inside the cell; D2, the output drain; S, the source, with the dummies tied to it; B, the guard-ring net and the body of both devices |
| `tgate` | `A B GN GP VDD VSS` | A and B, the switched terminals; GN and GP, the gates of the nfet and of the pfet; VDD, the n-tap ring and the pfet's body; VSS, the p-tap ring and the nfet's body |
| `mimarray` | `TNAME ... BNAME ... VSS`, for example `TA TB BA BB VSS` | TNAME, the top plate (metal4) of capacitor NAME, a sense net; BNAME, its bottom plate (metal3), which is driven; the top plates come first and then the bottom plates, each in the order of `caps`; VSS, the dummy units, the ground lines and the metal2 plane |
| `resistor` | `P N B` (pair 0) or `PA NA PB NB B` (pair 1) | P and N, the two ends of the resistor (PA, NA and PB, NB of A and B), on metal2 pads past the join tracks; B, the p-tap ring and the body terminal of every body |

In a row of the pair, each device's fingers come in pairs around a shared drain, and the pairs are placed ABBA. An odd count of finger pairs per row needs two rows, and the second row then swaps A and B. Every row ends in one dummy finger on each side, tied to S.

The mirror's finger pairs are placed in a symmetric order (for example `O O R O O` at 1:4), so both devices share one centroid. The switch's nfet sits in a p-tap ring on VSS, and its pfet in an n-well with an n-tap ring on VDD.

In the array, the units of each capacitor are placed in point-symmetric pairs about the centre of the active grid, so every capacitor has its centroid there. The pairs nearest the centre are handed out first, each to the capacitor that is least filled so far. The list is read in couples (the first and second capacitor, the third and fourth, and so on). When the two of a couple have the same unit count, the second takes the mirror image about the vertical centre line of every pair that the first takes. A pair on that line, or on the horizontal one, is its own image, so it goes to the second of the couple and the first takes the next free pair of that kind. A ring of dummy units tied to VSS surrounds the active grid, and a metal2 plane on VSS lies under the whole array.

The first capacitor of each couple is routed on the low side and the second on the high side. Top plates of the low side run left on metal4 to a tooth in the gap beside their column, and the teeth run down to a spine below the array. Those of the high side run right and up to a spine above it. Every gap keeps a grounded metal4 line between its two teeth, and every tooth runs the whole height of the array over the metal2 plane and across the bottom-plate tracks. A column without a unit of one side still gets a tooth of that side's first capacitor, so an array of two capacitors is wired the same whatever the placement. Bottom plates of the low side run down on metal3 to tracks in the channel below their row and left to spines beside the array, those of the high side up and right. Where two capacitors of one side share a row, their tracks are stacked, and the channels grow by 0.8 um for each track past one a side. The spines of one edge are nested, the capacitor whose teeth or tracks lie outermost taking the outer spine, and a capacitor with a single tooth or track needs no spine. Each spine level outside the first adds 1.5 um below or above the array (top plates) or 1.3 um beside it (bottom plates). The ports lie on the spines, or at the end of a single tooth or track.

The routing needs each column to hold at most one capacitor of each side, and the capacitors of one side must not take turns along a row or along an edge. A list that breaks this stops with an error that names the column, the row or the two capacitors. `mimarray_2x2`, `mimarray_4x4` and `mimarray_6x6` have one capacitor a side and are laid out as before the list was generalised.

Each device line of a generated netlist carries its finger count both as `m` and as `mult`, because the kit's models scale a device's mismatch by its whole area through `mult`. With `m` alone, the threshold spread of a simulated `ccpair_large` was about twice that of its extracted layout.

The ratio bench `mimratio` drives both bottom plates of the extracted `mimarray_4x4` from one AC source and holds both top plates at 0 V. The post script `benches/mimratio.tcl` gives `error_pct`, the ratio of the two top-plate currents against the drawn unit ratio, in percent. The limit is 0.5 %.

| corner | error_pct | capacitor A | capacitor B |
|---|---|---|---|
| tt | -0.231 % | 5.018 pF | 1.676 pF |
| ss | -0.206 % | 5.643 pF | 1.885 pF |
| ff | -0.262 % | 4.432 pF | 1.481 pF |

The figures come from `signoff sim signoff/primitives.toml mimratio` on the extracted array, at 27 C.

`mimarray_frontend` holds the front end's capacitors: CINP and CINN of 4 units and CFP and CFN of 2 units of 20 um, with 12 active units in 4 rows of 3 columns inside a ring of 18 dummy units. CFP and CFN fill the centre column (CFP in the outer rows and CFN in the inner ones), and CINN is the mirror image of CINP in the outer columns. Every column then holds one capacitor of each side, so each gap holds exactly one tooth a side, as in the two-capacitor arrays. The top-plate ports of CINN and CFN stand where those of CINP and CFP land when the array is turned by 180 degrees, but the wiring of the two halves is not one image of the other. A point-symmetric capacitor is its own image under that turn, and it has units on both sides of each centre line, so two mirror-image wirings would meet on it. The two halves are therefore balanced by extraction and not by symmetry. CFP's units face the dummy ring on two more edges than CFN's, which is about the whole of the 0.62 fF between the halves (design review, finding 33). The top plates of CINP and CFP (SUMP in the front end) end at the bottom edge, where the tooth of CFP stops 1.0 um inside the spine of CINP, and those of CINN and CFN (SUMN) at the top edge. The bottom-plate spines of CINP (left) and CFN (right) lie inside those of CFP and CINN, so the front end reaches BCINP and BCFN across the outer spine. The array is 126.48 um by 159.28 um (20,146 um2, the area figure of `signoff run signoff/primitives.toml --only drc,lvs,pex`, in which it passed drc, lvs and pex).

The ratio bench `frontratio` (`benches/frontratio.sp`) drives every bottom plate of the extracted `mimarray_frontend` from one AC source and holds every top plate at 0 V. The post script `benches/frontratio.tcl` gives the errors of CINP/CFP and CINN/CFN against 2 and of CINP/CINN against 1, in percent, and each capacitance. No locked row uses the bench, so `tests/test_frontratio.tcl` runs it with `signoff sim signoff/primitives.toml frontratio` at tt, ss and ff and fails past 0.5 %. The table comes from that run, at 27 C.

| corner | CINP/CFP | CINN/CFN | CINP/CINN | CFP | CFN | CINP | CINN |
|---|---|---|---|---|---|---|---|
| tt | -0.0072 % | -0.0105 % | +0.0004 % | 1.6952 pF | 1.6953 pF | 3.3902 pF | 3.3901 pF |
| ss | -0.0065 % | -0.0094 % | +0.0004 % | 1.8991 pF | 1.8991 pF | 3.7979 pF | 3.7979 pF |
| ff | -0.0082 % | -0.0118 % | +0.0005 % | 1.5030 pF | 1.5030 pF | 3.0057 pF | 3.0057 pF |

The same test extracts the array with `signoff extract` and fails when the wiring capacitance of TCINP and TCFP together, to every other net, differs from that of TCINN and TCFN by more than 4 fF. In that run it read 315.73 fF against 315.11 fF (CINP and CINN 211.81 fF each, CFP 103.98 fF and CFN 103.35 fF). The wiring between the two halves (10.1 fF from TCINP to TCINN and 5.3 fF from TCFP to TCFN, across the channels between vertically adjacent units) is counted on both sides.

A generator stops with an error that starts with `lemur:` and writes nothing when the kind is unknown, when a parameter of the kind is missing or a parameter name is unknown to it, or when a parameter is out of range: a W under 0.42 um, an L under 0.5 um, a finger count that the pattern cannot place, a negative or non-numeric size, a mirror ratio that is zero or not a whole number, an odd unit count for a capacitor, a capacitor list that is not of names and counts, a capacitor name that is repeated (names that differ only in case are the same to SPICE), that is not a word of letters, digits and underscores starting with a letter, or that is DUMMY (the dummy units' instance), a MiM unit under 2 um, an array that the units do not fill exactly or that the routing cannot wire, an unknown device or tap type, a resistor width that the kit has no xhigh_po model for, a resistor body under 0.5 um, a body count that does not divide the length onto the 0.005 um grid, or a matched pair of one body.

Each body of the resistor primitive is a straight strip of xhigh_po (Magic's `xpolyres`) with a poly contact head of 2.16 um at each end, and the bodies stand side by side at a pitch of the width plus 0.48 um. The heads are joined in series on metal2 tracks past the body ends, so no body is bent. The drawn strip is 0.16 um shorter than the body length of the netlist, because Magic extracts a body as its drawn length plus that much. With `pair 1` the bodies of A and B are placed ABBA, and with an odd body count one empty slot keeps both centroids on one point (`resistor_pair_l90` is `ABB-AAB`). The pair is point-symmetric with A and B swapped, so both resistors are wired alike. The netlist has one device line a body, in series through inner nets. In `tests/test_resistor.tcl` the extracted `resistor_l90` came to 663.2 kOhm at tt, 27 C, the same as its netlist and as the kit's equations with their effective width and heads (the drawn width alone would give 514 kOhm).

## Adding a primitive

A kind of primitive is found by its name. `primitives/generate.tcl` sources every `primitives/*.tcl` file except the shared ones (`build`, `core`, `generate`, `netlist`, `rings`, `rows`, `sizes` and `vias`), takes each file's name as a kind, and calls the kind's procedures by name. To add a kind, touch exactly these three files:

1. `primitives/KIND.tcl`, with the namespace `lemur::KIND` (give it `namespace path ::lemur` to call the shared helpers) and the procedures below, each taking the cell's parameter dict. Loading stops with an error when one of the first four is missing. `dummies` is defined only by a kind whose device rows end in dummy devices (`ccpair` and `mirror`), and a kind without it has no rows for the dummy check.

   | procedure | does |
   |---|---|
   | `lemur::KIND::check PARAMS` | checks the parameter names with `lemur::parameters` and their values, and stops with a `lemur:` error |
   | `lemur::KIND::draw PARAMS` | paints the layout into Magic's current cell |
   | `lemur::KIND::netlist CELL PARAMS` | returns the netlist lines from the `* sense:`, `* ground:` and `* driven:` lines (if any) to the last device; the header comment and `.ends` are added around them |
   | `lemur::KIND::rings PARAMS` | returns the guard rings as `{net tap kind}`, kind `devices` or `bare`, for the ring and shield check |
   | `lemur::KIND::dummies PARAMS` | returns the device rows, bottom row first, each as a dict of `type`, `w`, `l`, `devices` (the count of devices in the row, dummies included) and `left` and `right` (the nets of its two end dummies), for the dummy check |

2. `primitives/sizes.tcl`, with one line `CELL {kind KIND NAME VALUE ...}` for each generated cell.
3. `signoff/primitives.toml`, with the same cell names in `cells = [...]`. `tests/test_library.tcl` fails when this list and the cells of `primitives/sizes.tcl` differ.

The shared helpers are found in these files, and every size they draw with is in the rule table `lemur::rule` of `primitives/core.tcl`:

| file | helpers |
|---|---|
| `primitives/core.tcl` | the rule table, `lemur::rect`, `pin`, `fingers`, `strap`, `gate_contact`, `mcon_at`, `cut_line` and `ground_pad` |
| `primitives/vias.tcl` | `lemur::via1` to `via4`, each a cut with square pads on the metals below and above it, and `lemur::via_stack X Y FROM TO`, the vias from one metal up to a higher one (metal1 to metal5) |
| `primitives/rows.tcl` | `lemur::device_row`, a row of single devices on one diffusion with their gate contacts on one side and their strips strapped out to a pad line on the other, and `row_strip_pins` and `row_gate_pins`, which lift the strips and the gates of a row to via2 pads |
| `primitives/guardring.tcl` | the guard-ring drawing, `lemur::ring` and `lemur::enclose` |
| `primitives/netlist.tcl` | `lemur::device_line` and `lemur::model` |

A via stack draws its inner metal3 and metal4 pads to the least area of those layers (0.5 um square). Its end pads are left at the size of their vias, so you must join them to your wiring (a metal5 pad alone is under the least metal5 area). A shared file that you add must be named in `lemur::shared` and in the list of parts that `generate.tcl` sources before the kinds.

## Charge-steering amplifier (csamp)

The amplifier is the two-stage charge-steering amplifier of Fig. 4.7 of the thesis, drawn in `xschem/csamp.sch` with the PDK's device symbols only. `make` netlists it to `build/netlist/csamp.spice`.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground |
| INP, INN | input | gates of M1 and M2 (the summing nodes of the front end) |
| OUTP, OUTN | output | drains of M3 and M4, held on C3 and C4 |
| RSTB | input | reset, active low: X, Y, OUTP, OUTN and both tails are held at VDD |
| EN | input | tail enable, asserted with PHIA |
| CM0, CM1, CM2 | input | R_CM trim code; a set bit shorts its segment, so a higher code gives a lower R_CM and a lower output common mode |

| device | size |
|---|---|
| M1, M2 | nfet_g5v0d10v5, 4 fingers of W 0.8 um, L 20 um (W*L 64 um2, W/L 0.16) |
| M3, M4 | nfet_g5v0d10v5, 4 fingers of W 2 um, L 1 um |
| M5 to M8, M9 and M10 | pfet_g5v0d10v5, W 2 um and W 1 um, L 0.5 um |
| M11, M12 and the trim switches | nfet_g5v0d10v5, W 2 um, L 0.5 um |
| C1, C2 and C3, C4 | cap_mim_m3_1, 22.2 um x 22.2 um (1.0 pF) |
| C_M | cap_mim_m3_1, 3 um x 3 um (20 fF) |
| R_Z, R_T1 | xhigh_po 0.35 um, L 90 um each (about 660 kOhm at tt, 27 C) |
| R_CM | xhigh_po 0.35 um, L 76 um plus segments of 4, 8 and 16 um (88 um at code 4) |

The first-stage pair runs at W/L 0.16 so that its linear range stays above the full-scale summing-node step (about 162 mV) at every condition. R_Z damps the closed loop, and C1 sets the amplification time. R_CM sets the charge that the second stage takes from C3 and C4 before X and Y cut off M3 and M4, and so the held output common mode. Its range puts 1.65 V near the middle of the eight codes at every process corner (see the trim table below).

## Layout of csamp

`layout/csamp.tcl` draws the amplifier as the cell csamp (see Layout cells below), and `make` writes `build/mag/csamp.mag`, `build/gds/csamp.gds` and `build/mag/csamp.manifest`. Every device size is read from the schematic's netlist `build/netlist/csamp.spice`, so the layout depends on it and no size is written twice. The finger count of a pair is the m of its devices, and the width of a resistor body comes from the model name. Devices that are drawn alike (M1 and M2, the pfets of one reset row, the five nfets of the tail row, the two R_Z, the four large capacitors) must be sized alike in the schematic, and the build stops when they are not. The test `tests/test_csamp_netlist.tcl` also holds `ccpair_large` of the primitives to the size of M1 and M2.

The two pairs and the resistors are drawn by their primitives' procedures (`ccpair` and `resistor`) and the MiM squares by the unit procedure of `mimarray`. The reset pfets and the tail and trim nfets have no primitive, so csamp draws them as device rows of its own (`csamp::reset_pfets` and `csamp::tail_nfets`) with the shared helpers of `primitives/rows.tcl`. Each block is drawn in a scratch cell, then placed and flattened, so csamp holds no subcell.

| part | drawn by | layout |
|---|---|---|
| M1, M2 | `ccpair` | the two-row common-centroid pair of `ccpair_large`, in its own p-tap ring, with C_M (INP over Y, INN over X) at its two ends |
| M3, M4 | `ccpair` | a common-centroid pair of 4 fingers of W 2 um, L 1 um, in one row, in its own p-tap ring |
| M5 to M10 | csamp's own rows | one n-well with an n-tap ring on VDD, inside a p-tap ring on VSS |
| M11, M12, MS0 to MS2 | csamp's own row | one diffusion of five fingers in a p-tap ring |
| R_Z, R_T1, R_CM | `resistor` | R_Z as the matched pair of 90 um, R_T1 of 90 um, R_CM of 76 um and its segments of 4, 8 and 16 um, each in its own ring |
| C1 to C4 | the `mimarray` unit | 22.2 um MiM squares placed C3 C1 and C2 C4 about the cell's axis, bottom plates on VSS |

Every net but INP and INN runs on a metal2 track in one of three channels, reached by a metal3 drop from each pin. Each of these nets is labelled on the bare metal2 at the left end of its track, just left of the track's first via2, because Magic files a label that lies on a via as a label of the via. The cell's origin lies on its axis at the bottom edge of the large capacitors, and its box runs from (-67.740, -1.140) to (67.745, 104.280) um.

| port | layer | place |
|---|---|---|
| VDD | metal1 | the top side of the reset pfets' n-tap ring |
| VSS | metal2 | the left end of the lowest VSS track, at the metal3 spine left of the capacitors |
| INP, INN | metal4 | the C_M straps at the left and right ends of M1/M2 |
| OUTP, OUTN, RSTB, EN, CM0, CM1, CM2 | metal2 | the left ends of their tracks |

In `signoff run signoff/frontend.toml --only drc,lvs,pex` csamp passes drc, lvs (28 devices, 11 ports) and pex (491 fF of wiring), and its area is 14,308 um2 (135.5 um by 105.4 um).

The two-row pair gives M1's drain X more metal than M2's drain Y, and a difference in the capacitance of X and Y turns their common-mode fall into a differential error. A metal3 strip on Y over the pair's tail bus balances them. The pair also leaves INN with about 2.9 fF more wiring than INP, most of it to VSS. INP and INN are the summing nodes of the front end, where each fF of difference is a systematic offset of about 0.5 mV at the input, so a metal4 plate on INP evens them out. It hangs from the INP strap down the gap between C_M and the ring and spreads out below C_M over a metal3 plate on VSS, inside the cell's box. The height of the VSS plate (`csamp::size(balance_plate)`, 6 um) sets the added capacitance.

`tests/test_csamp_layout.tcl` extracts csamp with `signoff extract`, fails when the wiring of INP and INN differs by more than 2 fF, and runs the open-loop check of the stage analysis on the extracted and on the schematic netlist at tt, 27 C. In its last run the extracted gain was 136.0 against 147.6 (ratio 0.922), and the amplification time 4.19 us against 3.84 us (1.091), both inside 10 %. The extracted wiring was 55.3 fF on X, 53.7 fF on Y, 37.77 fF on INP and 37.85 fF on INN (35.0 fF and 37.9 fF before the INP plate), and the coupling from X to INN 2.31 fF and from Y to INP 1.72 fF, beside C_M of 20 fF. The held open-loop output at zero input was -22 mV, about 0.16 mV at the input (-73 mV before the strip on Y).

The two C_M sit on their own straps over a metal1 VSS plane on the pair's ring. Each strap reaches its gate over a via stack (metal4 to metal1) that lands on a local-interconnect patch of the gate bus as large as the stack's metal3 pad, so every pad of the stack stands over the net's own wiring. csamp's manifest lists the VSS p-tap rings and the VDD n-tap ring, INP and INN as sense nets over VSS, no driven plate, and its two pairs in their ring boxes (M1/M2 with its dummies on T1, M3/M4 on T2). X and Y are not driven plates, because they shield INN and INP only as the bottom plates under their own C_M. `make layout-checks` holds csamp to the ring, shield and dummy checks of its manifest, and `tests/test_csamp_layout.tcl` runs these checks.

The fault `reset_source_open_lvs` (`tests/faults/reset_source_open_lvs.patch`) leaves the source of M5, the reset pfet of X, without its diffusion contact in `layout/csamp.tcl`, and lvs must fail on it. M5 and M6 share one VDD strip, so the patch also draws the two devices as separate rows. Only M5's source floats and M6 keeps its source on VDD, because a floating shared strip would join X and Y in reset, which is another fault. `tests/test_csamp_layout.tcl` applies the patch to a copy, builds and extracts csamp in Magic, and fails unless the source of M5 is a net with no other device terminal and the source of M6 is on VDD. The patched copy also passes drc. In `signoff run signoff/frontend.toml --only faults` lvs failed on the patched csamp with one unmatched pfet source/drain net. The same patch plants the fault reset_source_open_gain on the gain row of the laid-out front end (see Faults of the front end).

## Layout cells

Every layout is a cell that a block one level up can place as a subcell and route to. `layout/NAME.tcl` sources what it needs (for example `primitives/generate.tcl`) and defines the namespace NAME with the procedure `NAME::build`. Sourcing the file draws nothing and does not quit Magic, so a larger layout can source it and call `NAME::build` to make the cell before it places it. `NAME::build` loads or creates the cell NAME, erases it, draws it (it may place subcells), labels every port on metal in that cell, and returns a dict:

| key | value |
|---|---|
| `size` | `{WIDTH HEIGHT}` in um |
| `box` | `{X0 Y0 X1 Y1}`, the cell's bounding box in its own frame, in um |
| `ports` | a dict from each port to `{LAYER X0 Y0 X1 Y1}`, its labelled shape in um, on metal1 to metal5 |
| `manifest` | the dict of the cell's manifest (below) |

`layout/build.tcl` is the entry that Magic runs with the environment variable `CELL=NAME`, and `OUT` for the build folder (default `build`). It sources `layout/NAME.tcl`, calls `NAME::build`, checks the result, saves `OUT/mag/NAME.mag` with the `.mag` of every subcell, writes `OUT/gds/NAME.gds` and `OUT/mag/NAME.manifest`, prints `built NAME: W um x H um` and quits. A failure prints a message that starts with `build:` and exits non-zero, and so does a result that breaks the table above or a manifest that the checks would refuse. `tests/test_build.tcl` runs the entry on small layouts of its own, one with a subcell and several with a broken result. One pattern rule of the Makefile builds every `layout/NAME.tcl` but `build.tcl`, and `make layout` builds them all. Because a layout may source another one or read a netlist, each is rebuilt when a file of `layout/` or `primitives/` or a netlist of `build/netlist` changes. To build one layout alone, run:

```
CELL=csamp OUT=build magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl < /dev/null
```

The manifest tells the ring, shield and dummy checks what to prove. It has one line a key, each a key and one value in Tcl list syntax, and every key must be given:

| key | value |
|---|---|
| `rings` | the guard rings as `{NET TAP KIND}`, TAP `ptap` or `ntap`, KIND `devices` or `bare`; at least one |
| `sense` | the sense nets |
| `ground` | the ground nets |
| `driven` | the nets of driven plates |
| `lined` | the sense nets whose metal4 runs must have a ground line along both sides (see Ring and shield check); an empty list when the cell asks for none |
| `pairs` | the pairs and mirrors for the dummy check, each `{NAME ROWS WINDOW NETS}`: ROWS the generator parameter dict, WINDOW `{X0 Y0 X1 Y1}` in um around its ring, NETS the map of the rows' dummy net onto the layout's (for example `S=T1`); an empty list when the cell has none |

For example, the first lines of csamp's manifest read:

```
rings {{VSS ptap devices} {VDD ntap devices}}
sense {INP INN}
```

A manifest fails when it names a lined net that is not one of its sense nets. csamp and phase_driver line no net, and frontend lines SUMP and SUMN.

A layout that holds subcells is checked on a flattened copy. Magic names the labels of a subcell in that copy by the instance and the label (`INSTANCE.LABEL`, for example `csamp_0.T1`), so a manifest names a net of a subcell that way when no label of its own cell is on it.

## Layout of phase_driver

`xschem/phase_driver.sch` is the inverter pair that drives one phase of the front end (IN to B to T), with nfets of W 1 um and pfets of W 2 um, both L 0.5 um. `layout/phase_driver.tcl` draws it from the shared drawing helpers, and `make` builds it through the layout entry into `build/mag/phase_driver.mag`, `build/gds/phase_driver.gds` and the manifest `build/mag/phase_driver.manifest`. The cell is 4.40 um wide and 10.35 um high.

The two nfets share one diffusion around a VSS source and sit in a p-tap ring on VSS. The two pfets share a VDD source in the same way and sit above them in the n-well of an n-tap ring on VDD. Each row has its gate contacts and the metal1 run that joins B's drain to B's gate on the side that faces the other row, and IN, B and T cross the rings on metal2.

| port | layer | place |
|---|---|---|
| VDD | metal1 | the top side of the n-tap ring, carried out to both sides of the cell |
| VSS | metal1 | the bottom side of the p-tap ring, carried out to both sides of the cell |
| IN | metal2 | the top edge, 1.78 um from the left side |
| B | metal2 | the bottom edge, 2.20 um from the left side |
| T | metal2 | the bottom edge, 3.04 um from the left side |

Both rails reach the left and right edges, so cells placed side by side at a pitch of 4.40 um join their rails.

In `signoff run signoff/frontend.toml` phase_driver passes drc, lvs (4 devices, 5 ports) and pex (10.26 fF of wiring). Its area there is 46.35 um2, because signoff measures the GDS, in which the thick-oxide layer reaches 0.185 um below the VSS rail. The cell's box in Magic does not show that margin. The ring check (`make layout-checks`) passes with the rings and nets of the manifest (a p-tap ring on VSS and an n-tap ring on VDD, ground VSS).

`tests/test_phase_driver.tcl` builds the cell through `layout/build.tcl`, checks the size, ports and manifest that the build returns, runs Magic's full rules on a row of five cells placed edge to edge, and runs the ring check on the built cell. It then extracts the cell with `signoff extract` and steps IN from 0 V to 3.3 V and back (1 ns edges) with 1 pF on T in ngspice at tt, 27 C (`tests/cases/phase_driver_step.sp`). The test requires B to settle within 33 mV (1 % of VDD) of the rail opposite IN and T within 33 mV of the rail of IN, before the step, after it and after the return. In that run every settled level was within 1 mV of its rail, and the delays from IN to T at the 1.65 V crossings were:

| edge of T | delay after IN |
|---|---|
| rising | 5.86 ns |
| falling | 5.21 ns |

B follows IN by 0.13 ns (falling) and 0.22 ns (rising), because it carries only the gates of MP2 and MN2.

## Layout of frontend

`layout/frontend.tcl` places the front end as a hierarchy in the cell frontend, and `make` builds it through the layout entry into `build/mag/frontend.mag`, `build/gds/frontend.gds` and `build/mag/frontend.manifest`. The procedures of the file live in the namespace `frontend::layout`, so that they do not clash with the analysis procedures of `frontend` in `analysis/frontend.tcl`. The switch sizes come from the schematic's netlist `build/netlist/frontend.spice`, and the build stops when the input switches are not the size of `tgate_w2` or the capacitors not those of `mimarray_frontend`.

The array lies at the bottom, turned on its diagonal (Magic's orientation 90v, x and y swapped), so the spine of SUMP (CINP and CFP) runs up its left edge and that of SUMN (CINN and CFN) up its right edge. csamp is placed upside down 4 um above it, with its first-stage pair facing the array and its axis 67.24 um right of the SUMP run. The array gives each capacitor its own top-plate port, and the top plates of CINP and CFP join on SUMP, and those of CINN and CFN on SUMN, in the top cell. SUMP then runs straight up the array's left edge into the left C_M plate of csamp (INP). SUMN runs up the right edge, left along the gap between the array and csamp, and up into the right C_M plate (INN). Because the array's ports are point-symmetric, the SUMN spine ends 22.3 um lower than the SUMP spine, and the run of SUMN along the gap is that length, so both runs are equally long. Both run on metal4 over the array's metal2 plane or over metal2 planes of their own on VSS, with a grounded metal4 line 0.3 um away on each side. The two summing-node pfets sit where the runs enter csamp, as mirror images about csamp's axis, each on a metal4 stub through a cut in the outer ground line.

| part | cell | place |
|---|---|---|
| C_in and C_f | `mimarray_frontend` (generated, the cell that `signoff/primitives.toml` checks) | bottom, 159.28 um by 126.48 um |
| amplifier | `csamp` | above the array, upside down |
| input switches | `tgate_w2`, BP's above BN's | right of csamp, under the drivers |
| bottom-plate switches | `frontend_plate_switch` (nfet W 2 um, L 0.5 um, p-tap ring on VSS) | right of each input switch |
| summing-node switches | `frontend_summing_switch` (pfet W 1 um, L 0.5 um, n-tap ring on VDD) | left of SUMP and right of SUMN at the C_M plates |
| phase drivers | five `phase_driver` cells for PHI1, PHI1E, PHI2, PHIR and PHIA | one row at the top right |

The two switch cells are drawn with the device-row helpers of `primitives/rows.tcl`. The drain of `frontend_summing_switch` is a sense net, so it is lifted to metal4 on a via stack over a local-interconnect patch as large as the stack's pads. OUTP and BN leave the array's top edge into the gap, where the summing-node runs close it on both sides, so each crosses under a run on metal1 below the run's metal2 plane. BP and OUTN leave the array's bottom edge. csamp's ports are carried out to its edges on metal2 along their tracks (OUTP, OUTN, VSS and VDD to the left, RSTB, EN and CM0 to CM2 to the right), and PHI1E_B and VDD reach the left side on metal3 tracks over csamp's top edge.

| port | layer | place |
|---|---|---|
| PHIR, PHI1, PHI1E, PHI2, PHIA | metal2 | top edge, above the IN pins of the drivers |
| CM0, CM1, CM2, INP, INN | metal2 | right edge |
| OUTP, OUTN, VSS | metal3 | lines of the left channel |
| VDD | metal3 | left end of the VDD track at the top edge |

SUMP, SUMN, BP and BN are labelled in the top cell as well. The cell is 174.84 um by 239.81 um. In `signoff run signoff/frontend.toml --only drc,lvs,pex` frontend passed drc, lvs (60 devices, 14 ports) and pex (2199 fF of wiring), and its area was 41,930 um2 against the stretch row of 50,000 um2.

From `signoff extract signoff/frontend.toml frontend csamp`, which `tests/test_frontend_layout.tcl` runs and prints, the wiring capacitance of each summing node to every other net is:

| net | front end | csamp's own input alone | the rest |
|---|---|---|---|
| SUMP | 368.46 fF | 37.77 fF (INP) | 330.69 fF |
| SUMN | 368.33 fF | 37.85 fF (INN) | 330.48 fF |

SUMP carries 0.14 fF more than SUMN, about 0.07 mV of systematic offset at 0.5 mV per fF, inside the limit of 4 fF that the test holds the front end to. csamp's inputs account for -0.08 fF of it, and the array with the top-level runs for +0.22 fF. Before csamp's INP plate (see Layout of csamp) the front end read 365.67 fF against 368.33 fF. The largest parts are the bottom plate of C_in (140.0 fF on each side), VSS (124.4 fF and 127.1 fF) and the output on C_f's bottom plate (OUTN under SUMP and OUTP under SUMN, 70.0 fF and 70.3 fF). The 19.8 fF from SUMP to SUMN lies inside the array and counts on both sides.

The same test prints the table of `extracted::frontend_table` (`analysis/extracted.tcl`), which fails past the 4 fF budget. In that run:

| net or pair | wiring |
|---|---|
| OUTP | 300.78 fF |
| OUTN | 321.86 fF |
| BP | 445.88 fF |
| BN | 420.94 fF |
| SUMP to SUMN | 19.81 fF |
| OUTP to SUMP | 1.21 fF |

OUTN carries 21 fF more than OUTP, about 1 % of the loaded output, because the two outputs leave the array at different heights (design review, finding 37).

A whole `signoff run signoff/frontend.toml` on this layout, with csamp's balanced inputs, ended in SIGNOFF OPEN after 12 min 18 s on 8 cores. drc, lvs, pex, lock and both faults (pair_width_halved and reset_source_open_lvs) passed, and the rows measured on the extracted front end were:

| row | limit | worst | where |
|---|---|---|---|
| gain | 0.8 to 1.2 | 0.99528 | ff, 125 C (0.99528 to 0.99912) |
| offset (sigma of 40 samples at tt) | at most 4 mV | 3.148 mV | 125 C (2.491 mV at the least) |
| offset_peak (40 samples at tt) | within 12 mV | 6.65 mV | sample 16 (-4.74 to 6.65 mV) |
| linearity | at most 1 % | 0.0130 % | ff, -40 C |
| supply_current | at most 2 uA | 0.2086 uA | ss, 125 C |
| sign | 0 | 0 | |
| area (stretch) | under 50,000 um2 | 41,930 um2 | |
| reset_to_hold (stretch) | under 1 us | 8.76 us | ss, 125 C (missed) |

The mean of the 40 offset samples at tt, 27 C was +0.29 mV, against -0.09 mV on the schematic. An earlier whole run on the same front end before csamp's INP plate, with csamp's inputs 2.87 fF apart, had given a mean of +1.58 mV and a worst gain of 0.98934, so the balance of the summing nodes moved the mean offset by about 1.3 mV, close to the 0.5 mV per fF of design review finding 28.

Without mismatch the extracted front end has an input-referred offset of -0.037 mV at tt, 27 C (code 5), beside a SUMP - SUMN difference of +0.14 fF, which would give +0.07 mV at 0.5 mV per fF. Both figures come from one run of `tests/test_offset.tcl`, which prints the offset beside the table of `extracted::frontend_table` and fails when the offset is larger than the 2 mV that the 4 fF budget allows. The systematic offset is therefore small against the sigma of about 2.6 mV, and the mean of +0.29 mV over 40 samples lies within one standard error (2.57 mV over the square root of 40, 0.41 mV) of it.

In both runs the noise bench gave no value on the extracted netlist. It had taken 35 devices as pair devices instead of 4 (design review, finding 27), so its reset operating point held a shorted dummy's drain with a source and ngspice stopped. The bench now takes the roles from the schematic, and its figures on the extracted front end are given under Noise.

The manifest lists the rings on VSS and VDD (every ring of the subcells), SUMP and SUMN as sense nets and as lined nets, VSS as ground, BP, BN, OUTP and OUTN as the driven plates under the array's teeth, and csamp's two pairs in their windows in frontend's frame with their dummy nets `amp.T1` and `amp.T2` (csamp's instance is `amp`). `make layout-checks` passes frontend on the ring, shield and dummy checks. `tests/cases/make_frontend_cases.tcl` writes two copies of the built layout in which the ground line right of SUMP changes. The ring check fails the copy in which that line is left floating, because a non-ground line then lies 0.3 um from SUMP. It fails the copy without the line too, because SUMP is lined and its run up the array's edge then has no ground line on its right side.

### Faults of the front end

Two faults of `signoff/frontend.toml` are planted in the laid-out front end, and the gain row must fail on each. Both are built with `make layout`, and signoff simulates the gain row alone on the extracted front end at the nine conditions.

| fault | patch | what is planted |
|---|---|---|
| cf_unit_open | `tests/faults/cf_unit_open.patch` | In the array procedure (`primitives/mimarray.tcl`), the first unit of CFP that is drawn is left without its top-plate contact (mimcc), so its top plate floats and CFP, of two units, is halved. The unit is found by the capacitor's name, so the patch cannot open a unit of CINP or CINN whatever the placement order. |
| reset_source_open_gain | `tests/faults/reset_source_open_lvs.patch`, the patch of reset_source_open_lvs | The source of M5 is left without its diffusion contact (see Layout of csamp). X is never reset, M3 stays off and the loop is open. |

In the `signoff run signoff/frontend.toml --only faults` at commit 28f82f9, the gain row failed on both faults by its figure, at every one of the nine conditions:

| fault | gain ratio | worst | ratio at +0.25 V | ratio at -0.25 V |
|---|---|---|---|---|
| cf_unit_open | 1.2326 to 1.4416 | ff, 125 C | 0.686 to 0.989 | 1.2326 to 1.4416 |
| reset_source_open_gain | 2.5191 to 2.9901 | ss, 125 C | -0.412 to 0.004 | 2.5191 to 2.9901 |

The least figure of cf_unit_open (1.2326 at tt, -40 C) lies only 0.033 past the window. The design review expected 1.36 to 1.47 from the schematic with one unit removed, while the figure is the worse of the two single-point ratios, and with the open unit on the SUMP side alone the two points move in opposite directions. The plan's figure of about 0.3 for the open reset came from a first transient, while the worse single-point ratio here is set by the point at -0.25 V.

The floating top plate of cf_unit_open has no DC path, because in the extracted netlist it holds nothing but its MiM device to OUTN. ngspice therefore reports a singular matrix at each operating point, and gmin and source stepping fail because the last step removes their added conductance. It then finds the operating point by its transient op, so every run finishes and prints its figures (48 singular-matrix warnings and 8 transient ops in each run at tt). No run of either fault ended in an ngspice error. The plate carries no other capacitance, so it follows OUTN and takes nothing from CFP's remaining unit.

`tests/test_frontratio.tcl` applies the cf_unit_open patch to a copy, builds and extracts `mimarray_frontend` in Magic and sums the MiM area between each capacitor's top and bottom ports. It fails unless CFP has half of its drawn 800 um2, CINP, CINN and CFN keep all of theirs, and exactly one unit of 400 um2 hangs from BCFP with a floating top plate. The test of the reset patch is in `tests/test_csamp_layout.tcl` (see Layout of csamp).

## Stage analysis

`tclsh analysis/size_stage.tcl` reads the sizes from the csamp netlist, runs ngspice operating points of the devices at tt, ss and ff and at -40, 27 and 125 C, and prints the open-loop gain by (4.4) of the thesis (Section 4.3), the closed-loop w_n and damping with R_Z and the loaded C_L = C3 + C_f(1 - beta), the bound on C_M, the summing-node level at the read-out, and the first stage's linear range against the full-scale step. The pair is biased at the summing-node level of PHIA with the rail references (2.2 V, VDD less the input common mode times C_in/C_tot), and R_CM is taken at code 4, the production code of the typical corner. It ends with the design bounds, each marked met or unmet, and an open-loop transient of csamp at tt, 27 C, whose held output is compared with (4.4).

`tclsh analysis/closedloop_ideal.tcl [-code N]` runs csamp in the front end's capacitor network with ideal switches at the nine conditions and 11 inputs over the 1 Vpp output, and prints the gain ratio, the INL and the output and summing-node common modes at the read-out. The switches are ideal because only the amplifier is under test there. The network is referred to the rails and timed like the front-end benches below (default code 4).

`tclsh benchmarks/model_load.tcl` times one ngspice operating point with the PDK's whole library section and with the continuous models alone.

Every ngspice run that the project starts outside signoff goes through `analysis/spice.tcl`, which copies the kit's start-up file (`$PDK_ROOT/sky130A/libs.tech/ngspice/spinit`) into the run folder as `.spiceinit` and names that folder in `SPICE_USERINIT_DIR`. The file selects the compatibility mode `hsa` that signoff runs in, and the log then shows `Compatibility modes selected: hs a`. Without it a deck with mismatch or random sources draws other numbers for the same seed (the offset bench's sample 1 at tt, 125 C gave 0.779 mV with it and -2.38 mV without), while a deterministic deck gives the same figures. A missing start-up file stops the run with a message that names it. `spice::bench_deck` takes a seed and then switches the kit's mismatch on, and `tests/test_offset.tcl` runs the offset bench's sample 1 at tt, 125 C through this runner and through `signoff sim`. In that run both gave 0.778989 mV.

## Wiring capacitance

`analysis/extracted.tcl` reads the wiring capacitors of a flat extracted netlist, such as those that `signoff extract` writes to `build/extracted`. Nets are compared without regard to case, as in SPICE, and a value may carry a SPICE scale factor (`2.5f`). Device capacitors (the MiM units) are subcircuit instances and are not counted.

| procedure | gives |
|---|---|
| `extracted::read_netlist PATH` | the capacitors of the netlist, read once for the calls below |
| `extracted::total NETLIST GROUP` | the capacitance from a net, or from a group of nets, to every net outside it |
| `extracted::coupling NETLIST FIRST SECOND` | the capacitance between two nets |
| `extracted::balance NETLIST PLUS MINUS LIMIT` | the totals of two groups, or an error with both figures when they lie further apart than LIMIT |
| `extracted::frontend_table PATH` | the front end's table |

The reader stops with an error that starts with `extracted:` when the file is missing, when it holds more than one subcircuit (the wiring inside a subcircuit is not seen on the nets of the cell above), when it holds no capacitor or a capacitor line that is not a name, two nets and a value, and when a net that is asked for has no capacitor.

The front end's table gives the wiring of SUMP, SUMN, OUTP, OUTN, BP and BN to all other nets, the coupling from SUMP to SUMN and from OUTP to SUMP, and SUMP less SUMN against its budget of 4 fF, to fixed and switched nets together. Each fF of difference is a systematic offset of about 0.5 mV at the input (1.65 V over C_in of 3.2 pF), which the sigma of the offset row does not show. Print it from the extracted front end with

```
tclsh analysis/extracted.tcl build/extracted/frontend.spice
```

which exits with 1 when the difference is past the budget. `tests/test_frontend_layout.tcl` runs it on the extracted front end (see Layout of frontend). `tests/test_extracted.tcl` runs the table on small netlists of `tests/cases`, among them a case with hand-calculated totals and cases 4.01 fF past the budget on either side. `tests/test_frontratio.tcl` and `tests/test_csamp_layout.tcl` read their extracted netlists with the same procedures.

## Front end (frontend)

The front end is a closed-loop switched-capacitor amplifier around csamp, drawn in `xschem/frontend.sch` with the PDK's device symbols and two cells of its own (csamp and `phase_driver`). `make` netlists it to `build/netlist/frontend.spice`. The differential input is sampled on C_in (4 units of 20 um MiM a side, 3.25 pF) and moved onto C_f (2 units, 1.62 pF) by the amplifier, so the held output is -C_in/C_f = -2 times the input. The units are as large as this so that one open C_f unit halves the C_f of its side, which the gain row catches (design review, finding 26). They are the units of `mimarray_frontend`. A 1 Vpp differential output needs 0.5 Vpp at the input.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground |
| INP, INN | input | differential input, common mode 1.65 V (1.45 V to 1.85 V) |
| OUTP, OUTN | output | held differential output |
| PHIR, PHI1, PHI1E, PHI2, PHIA | input | phases, 3.3 V logic |
| CM0, CM1, CM2 | input | R_CM trim code of csamp |

Both references of the network are rails, so the block draws no static current. The summing nodes (SUMP, SUMN) are precharged to VDD by pfets (W 1 um) on PHI1E, the bottom plates of C_in follow the input through transmission gates (W 2 um) on PHI1, and nfets (W 2 um) on PHI2 tie the bottom plates to VSS from the transfer to the end of the hold. The top plate of every capacitor faces a summing node. Each phase pin drives an inverter pair (`phase_driver`, nfet W 1 um and pfet W 2 um, L 0.5 um) that gives the true and the complement phase. csamp's RSTB is the complement of PHIR and its EN is PHIA, both from the drivers, so the gate charge of every switch comes from the block's own VDD.

| phase | asserted in the 100 us period | what happens |
|---|---|---|
| PHI1, PHI1E | 0 to 36 us (PHI1 to 36.2 us) | the summing nodes are held at VDD, and the bottom plates of C_in follow the input |
| PHIR | 0 to 40 us | the amplifier is held in reset: X, Y, OUTP, OUTN and both tails at VDD |
| PHI2 | 36.4 to 99 us | the bottom plates go to VSS, which moves the differential charge to the summing nodes |
| PHIA | 40 to 99 us | PHIR is released and the tails are enabled; the output freezes when X and Y cut off M3 and M4 |

PHIR must stay asserted until PHIA rises: released with PHI1E, before PHI2 rises, the block fails, because its outputs discharge nearly to VSS and no trim code brings the held common mode to 1.65 V. The testbench `benches/frontend.inc` releases PHIR 20 ns before PHIA rises.

The output is read 55 us after PHIA rises (the read-out instant), where a following converter samples it. The summing nodes start at about 2.2 V at PHIA and fall to 1.55 to 1.65 V at the read-out as the output common mode falls.

### Trim

The held output common mode is set by the R_CM code. For each process corner the production code is the one whose held common mode at the read-out, at 0 V input and 27 C, is nearest 1.65 V, and that code is kept at -40 C and 125 C. Most benches find it in their own run: `benches/trim_search.inc` walks from code 4 towards 1.65 V at 27 C, one conversion pair a code, and then sets the code and returns to the run's temperature. The offset bench reads it from a table instead (see Production codes below).

The trim bench `benches/trim.sp` prints the held common mode and its drift from 10 us after PHIA to the read-out for all eight codes. It carries no limit, and signoff runs no bench that no row uses, so `tests/test_benches.tcl` runs it at the nine conditions and prints the whole table. From that run with the 20 um units, at 27 C:

| corner | code 0 | code 3 | code 4 | code 5 | code 7 | production code |
|---|---|---|---|---|---|---|
| tt | 1.987 V | 1.776 V | 1.677 V | 1.575 V | 1.309 V | 4 |
| ss | 2.058 V | 1.860 V | 1.769 V | 1.675 V | 1.430 V | 5 |
| ff | 1.924 V | 1.702 V | 1.597 V | 1.490 V | 1.206 V | 3 |

In the same run, on the schematic at its production codes, in the benches' compressed period and with the xhigh_po bodies at their 27 C value (see the note below), the held common mode stayed between 1.528 V (tt, 125 C) and 1.794 V (ff, -40 C) over -40 C to 125 C and drifted by at most 12.1 mV over the hold (ss, 125 C). The front end as laid out does not stay in that range. On the extracted front end at the codes of the table (see Production codes below), with the bodies at their 27 C value, the held common mode falls below it at 125 C: at ff in the benches' compressed period, and at ss as well in the real period of the phase table. With the bodies following the temperature coefficients of their model card it leaves the range at both ends, above it at -40 C and below it at 125 C, so a following converter sees a wider common mode than this range.

Note that every bench runs the xhigh_po resistors at their 27 C value at every temperature. The kit models the body of xhigh_po as a voltage-dependent resistor, and ngspice drops the temperature coefficients of its model card for such a resistor (in a plain operating point, 90 um of xhigh_po 0.35 measured 663.6, 663.6 and 663.6 kOhm at -40, 27 and 125 C). The card (tc1 of -1.47e-3 - 5e-7 times 2000 Ohm/sq, tc2 of 2.7e-6, at 25 C) puts the bodies at 1.172 times their value at -40 C and 0.780 times at 125 C. `tests/test_benches.tcl` therefore also runs the closedloop and trim benches at tt, -40 C and 125 C with every body scaled by the card and the code of 27 C held. In that run the held common mode at code 4 was 1.823 V at -40 C and 1.414 V at 125 C (against 1.766 V and 1.528 V without the scaling), the gain ratio 0.9996 and 0.9980, and the hold 0.10 mV and 0.52 mV. The gain and the hold therefore survive the resistors' real drift, while the held common mode leaves the range given above at both ends.

### Production codes

The search took most of the time of each mismatch sample of the offset bench (design review, finding 30), so that bench reads its code from `benches/trim_codes.inc`. The include holds one code for each process corner, recognises the run's corner and sets that code with `alterparam`. It prints the code as `trim_code`.

| corner | code in the table (extracted front end) | code of the schematic |
|---|---|---|
| tt | 5 | 4 |
| ss | 6 | 5 |
| ff | 5 | 3 |

A deck is not told its corner, so the include recognises it from the PDK's threshold shifts of the thick-oxide devices, `sw_vth0_sky130_fd_pr__nfet_g5v0d10v5` and `sw_vth0_sky130_fd_pr__pfet_g5v0d10v5`. These are 0 and 0 at tt, +20 and -40 mV at ss, and -20 and +40 mV at ff. At any other corner (sf or fs) the run stops with an error, so a corner that the table does not hold can never run at the code of another.

The table holds the codes of the extracted front end, because signoff measures every row after extraction. At the same code the extracted front end holds its common mode 0.09 to 0.13 V higher than the schematic, so its codes are one or two above those of the schematic. A run with `--schematic` therefore reads a code above the schematic's own. `tests/test_benches.tcl` runs the trim search at tt, ss and ff, 27 C, on the schematic and on the extracted front end, prints both and fails when the search on the extracted front end gives another code than the table. It also runs the include alone at tt, ss and ff, where it must set the table's code, and at sf and fs, where the run must stop, and refuses a table that is missing, garbled, holds a code outside 0 to 7 or lacks a corner. In that run the search on the extracted front end read:

| corner | code 4 | code 5 | code 6 | code 7 | searched code |
|---|---|---|---|---|---|
| tt | 1.787 V | 1.698 V | 1.588 V | | 5 |
| ss | 1.864 V | 1.780 V | 1.677 V | 1.565 V | 6 |
| ff | 1.727 V | 1.635 V | | | 5 |

The search stops at the first code past 1.65 V, so the other codes are not read. On the schematic it gave tt 4, ss 5 and ff 3, as the trim table above.

A die's own search can give another code than the table, because mismatch moves its held common mode. In the `signoff sim` run of 40 samples at tt, 27 C with the search (see below), 20 samples searched to code 6 and 20 to code 5. `tests/test_offset.tcl` runs seeds 1 to 5 on the extracted front end at tt, 27 C through `spice::bench_deck`, once at the table's code and once with the search in place of the table, and fails when the two offsets differ by more than 0.2 mV. In its run:

| seed | searched code | offset at the table's code 5 | offset at the searched code | difference |
|---|---|---|---|---|
| 1 | 6 | +2.109 mV | +2.143 mV | -0.034 mV |
| 2 | 5 | +2.455 mV | +2.455 mV | 0 |
| 3 | 6 | +3.321 mV | +3.258 mV | +0.063 mV |
| 4 | 5 | -3.317 mV | -3.317 mV | 0 |
| 5 | 6 | +2.835 mV | +2.861 mV | -0.027 mV |

Over the 40 samples of the two `signoff sim` runs below, the largest change of a sample's offset was 0.108 mV. On the schematic the bench now runs at code 5 at tt as well, and in the same run of `tests/test_offset.tcl` its sigma over 40 samples at tt, 27 C was 2.590 mV (2.60 mV at code 4 in the schematic sign-off run), against the hand budget of 2.268 mV.

With the table, a mismatch sample of the offset bench took 7.7 s of CPU time against 22.3 s with the search, so the search was about 65 % of a sample's time. The figures come from `signoff sim signoff/frontend.toml offset --samples 40 --corner tt --at temp=27` on the extracted front end under `/usr/bin/time`, once at commit fa99abb (search) and once at 16b6066 (table), on 8 cores shared with other runs (load average 9 to 23). The whole command took 6 min 13 s (890 s of CPU) with the search and 2 min 39 s (310 s) with the table, and a sample's run took 71.6 s and 29.8 s of wall time on average, eight at a time. The CPU time is the fairer figure, because the load of the machine differed between the two runs.

| figure | with the search (fa99abb) | with the table (16b6066) |
|---|---|---|
| offset sigma, tt, 27 C | 2.564 mV | 2.569 mV |
| largest sample, tt, 27 C | 6.650 mV (sample 16) | 6.675 mV (sample 16) |
| mean of 40 samples, tt, 27 C | +0.287 mV | +0.288 mV |
| offset sigma, tt, 125 C | 3.148 mV (the whole sign-off run under Layout of frontend) | 3.177 mV |

The 125 C figure with the table comes from the same command at `--at temp=125`, where the largest sample was 7.50 mV (sample 16) and the mean +0.32 mV.

### Benches

Every bench but supply compresses the sample and transfer into a 60 us period (PHI1E falls at 3 us, PHIA rises at 4 us) and keeps the real hold, so the read-out is 55 us after PHIA as in the real period. Each run starts from the DC operating point, and the second conversion is read. The deck `benches/frontend.inc` holds the testbench circuit, with the timing as parameters.

| bench | deck and post script | figures | method |
|---|---|---|---|
| closedloop | `benches/closedloop.sp`, `benches/readout.tcl closedloop` | `gain_ratio`, `sign_errors`, `hold_mv`, output and summing-node common modes at PHIA and at the read-out | conversions at +0.25 V, -0.25 V, +0.5 V and -0.5 V. The gain is the worse of -vout/(vin*C_in/C_f) at the two full-scale points. The hold is the change of the differential output from 10 us after PHIA to the read-out |
| linearity | `benches/linearity.sp`, `benches/readout.tcl linearity` | `inl_pct` | 11 inputs from -0.25 V to +0.25 V, largest deviation from the least-squares line in percent of the 1 V output span |
| supply | `benches/supply.sp` | `iavg_ua` | average VDD current over four real 100 us periods after one, at +0.25 V |
| offset | `benches/offset.sp`, `benches/readout.tcl offset` | `offset_mv` | conversions at 0 V and +-50 mV at the code of `benches/trim_codes.inc`, each started from the reset operating point with no settling period and read at the end of its hold. The offset is the output at 0 V over the gain between the two other points, referred to the input |
| noise | `benches/noise.tcl` (a command) | `noise_mv` | see Noise below |
| timing | `benches/timing.sp`, `benches/timing.tcl` | `reset_to_hold_us` | one conversion pair at +0.25 V, written out. The post script times from the last rise of PHIA before the read-out to the point after which the differential output stays within 0.1 % of its value at the read-out |
| trim | `benches/trim.sp` | `held_cm_codeN`, `drift_codeN` | one conversion pair a code at 0 V, no limit |

The schematic passes every row that these benches measure. From `signoff run signoff/frontend.toml` on the schematic with C_in of 4 and C_f of 2 units of 20 um:

| row | limit | worst | where | range over nine conditions |
|---|---|---|---|---|
| gain | 0.8 to 1.2 | 0.9953 | ff, 125 C | 0.9953 to 0.9997 |
| sign | 0 | 0 | | 0 |
| linearity | at most 1 % | 0.0031 % | ff, 125 C | 0.0007 to 0.0031 % |
| supply_current | at most 2 uA | 0.186 uA | ss, 125 C | 0.141 to 0.186 uA |
| offset (sigma of 40 samples at tt) | at most 4 mV | 3.17 mV | 125 C | 2.52 mV at -40 C, 2.60 mV at 27 C |
| offset_peak (40 samples at tt, 27 C) | within 12 mV | -7.10 mV | sample 38 | -7.10 to 5.08 mV |
| noise | at most 0.5 mV | 0.222 mV | ff, 125 C | 0.109 to 0.222 mV |

The worst hold was 0.95 mV (ff, 125 C). The mean offset of the 40 samples was -0.07 mV at -40 C, -0.09 mV at 27 C and -0.18 mV at 125 C, and the largest sample at 125 C was -10.02 mV. The rows after extraction are measured on the extracted layout (see Layout of frontend).

Since the front end is laid out, signoff measures every row on its extracted netlist. The table sets each row's worst figure on the schematic (the run above, before the layout) beside its worst after extraction, from `signoff run signoff/frontend.toml` in the clean-clone CI run of commit c1fcd36, which ended in SIGNOFF PASS for frontend:

| row | limit | schematic | after extraction |
|---|---|---|---|
| gain | 0.8 to 1.2 | 0.9953 (ff, 125 C) | 0.99528 (ff, 125 C) |
| sign | 0 | 0 | 0 |
| linearity | at most 1 % | 0.0031 % (ff, 125 C) | 0.0130 % (ff, -40 C) |
| supply_current | at most 2 uA | 0.186 uA (ss, 125 C) | 0.209 uA (ss, 125 C) |
| offset (sigma of 40 samples at tt) | at most 4 mV | 3.17 mV (125 C) | 3.18 mV (125 C) |
| offset_peak (40 samples at tt, 27 C) | within 12 mV | -7.10 mV (sample 38) | 6.68 mV (sample 16) |
| noise | at most 0.5 mV | 0.222 mV (ff, 125 C) | 0.260 mV (ff, 125 C) |
| area (stretch) | under 50,000 um2 | | 41,930 um2 |
| reset_to_hold (stretch) | under 1 us | 8.10 us (ss, 125 C), missed | 8.76 us (ss, 125 C), missed |

After extraction the offset rows run at the codes of the table (tt 5), and the mean of the 40 samples at tt, 27 C was +0.29 mV.

The offset rows draw the kit's mismatch in signoff with fixed seeds, at the typical corner. Every sample runs at the code of the table (see Production codes). Two tests in `tests/test_offset.tcl` check the spread against hand figures. The bench `pairvth` of `signoff/primitives.toml` puts the two devices of the extracted `ccpair_large` (M1's size) just under threshold and gives their threshold difference from the current difference over g_m. Over 200 samples its sigma was 1.450 mV, against 1.450 mV from the kit's coefficient for nfet_g5v0d10v5 (8.2 mV um a device, so 11.6 mV um for the difference) over sqrt(W*L) of 64 um2. The front end's sigma at tt, 27 C over 40 samples is compared with that pair sigma times C_tot/C_in, where C_tot holds C_in, C_f, C_M and the gate of M1.

The fault `pair_width_halved` (`tests/faults/pair_width_halved.patch`) leaves M1 with two of its four fingers in the csamp schematic and in `layout/csamp.tcl` (which draws the pair at the size of M2, and where the cut finger pair becomes two more dummies on the tail), which halves its W on both sides, and the offset_peak row must fail. In the sign-off run it read 139 to 156 mV over the 40 samples. A finger of W 0.4 um cannot stand in, because the kit's models have no bin under W 0.42 um.

`tests/test_benches.tcl` runs the benches outside signoff, with `spice::bench_deck` putting the models, the supply and the netlist in front of a deck as signoff does. In that run at tt, 27 C, with the 20 um units, the compressed closedloop bench gave a gain ratio of 0.99913 and the real 100 us period 0.99916. At input common modes of 1.45 V and 1.85 V the gain ratio was 0.9983 and 0.9998, and the hold 0.11 mV. The supply bench gave 0.161 uA against 0.138 uA from a charge count (C1, C2 and C_M recharged from VSS, C3 and C4 from 1.65 V, C_f charged through the output resets by the 1.1 V fall of the summing nodes at transfer, and the gates driven by the phase drivers).

### Reset to hold

The stretch row reset_to_hold asks for the output to freeze within 1 us of PHIA. The sized stage needs several microseconds, so the row is printed and gates nothing. From the stretch row of `signoff run signoff/frontend.toml` on the schematic with the 20 um units, at the production codes:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 4.00 us | 3.66 us | 6.85 us |
| ss | 5.14 us | 4.72 us | 8.10 us |
| ff | 3.03 us | 2.72 us | 7.70 us |

At 125 C the output keeps creeping after the loop has settled, and it enters the 0.1 % band only later. Meeting the row would need a faster first stage (less C1 or more tail current), which costs supply current and linear range. `tests/test_timing.tcl` checks the post script on an exponential settling (tau ln(1000)), on excursions just past and just inside the band, and on missing or garbled waveforms. At tt, 27 C it compares the bench's amplification time with C1 times the X swing over the first-stage current from the stage analysis. In that run, with the 20 um units, X and Y reached the threshold of M3 5.36 us after PHIA, against 5.35 us by that product, and the same waveforms timed from the fall of PHI1E instead of the rise of PHIA read 1.00 us longer.

### Freeze study

`tclsh analysis/freeze.tcl` sets the closed-loop model (4.43) beside the circuit's step. The model takes g_m1, the average g_m3, r_o, C1 + C_M and the loaded C_L from the stage analysis, is integrated with a fixed-step RK4 with and without r_o, and stops at the amplification time t_a, where the circuit freezes. The circuit is the front end at its production code, at 25 mV and 0.25 V input, at tt, 27 C and at the slowest condition (the longest t_a, ss, -40 C). The study prints the output as a fraction of the ideal -C_in/C_f times the input at a set of times after PHIA, and the freeze times, and it carries no pass mark. `tests/test_freeze.tcl` checks the integrator against G(1 - cos(w_n t)) for the undamped loop and against the exact matrix exponential with r_o, and runs the whole study in CI.

In that run, with the 20 um units, the model's t_a (5.35 us at tt, 27 C and 6.99 us at ss, -40 C) matched the time at which X and Y reached the threshold of M3 within 4 %. The held values did not agree. The circuit held 0.9991 to 0.9998 of the ideal gain, while the model held 1.55 (1.48 with r_o) at tt, 27 C and 1.58 (1.49) at ss, -40 C. The model has no R_Z, so its loop is still swinging between 0 and twice the ideal output when it freezes (w_n t_a is 16.7 and 21.0), and r_o damps it with time constants of about 17 us and 700 us, far longer than t_a. This is why the front end carries R_Z.

### Noise

The amplifier is dynamic, so its noise is measured in the time domain. ngspice makes transient noise only from its random sources, so the command bench `benches/noise.tcl` writes a noisy copy of the netlist it is given and simulates that copy. Each transistor gets a zero-volt source in its drain and a noise current from drain to source, and each resistor a white 4kT/R current across it. The command fails when a transistor other than a shorted dummy, or a resistor, is left without its source, when a pair source has zero amplitude, when it meets a device model or element it does not know, and when a simulation fails.

| device | noise current |
|---|---|
| pair devices (M1 to M4, every transistor of the schematic not gated by a control net) | white density S/I_D times the transient drain current, plus a 1/f term fitted to `.noise`. S/I_D comes from `.noise` at the reset operating point with the tails released, where g_m is not near zero. The source follows sqrt(\|I_D(t)\|), so it stops when its device stops at the freeze |
| switches (gated by a phase, an inverter output or a trim pin) | 4kT/R_on, with R_on from an `.op` of the device when on, gated smoothly by its gate drive. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so `.noise` is not used for switches |
| resistors (R_Z, R_T1, R_CM and its segments) | 4kT/R, with R from an `.op` at the run's corner and temperature |
| shorted dummies (drain on source) | none |

The roles are found on the schematic `build/netlist/frontend.spice`, whatever netlist the bench is given. A transistor is a switch when its gate is on a control net, that is an inverter output or a port that reaches nothing but gates. Capacitors are not counted in that test, because an extracted netlist hangs wiring capacitance on every gate net. Transistors of one model, L, gate and body between the same two nets are joined into one device, as LVS joins them, and a transistor whose drain is its source is a shorted dummy.

Magic numbers the devices of an extracted netlist anew (X0, X1 and so on), so the schematic's device names are not in it. LVS does carry the schematic's net names over (`xamp.x` becomes `xamp_x`), so each joined device of the given netlist is looked up in the schematic by its model, gate, body and channel nets. It takes the schematic device's name, role and drain side, and keeps its own finger lines, each of which then has its drain on the device's zero-volt source. The bench fails when a transistor of either netlist has no counterpart, or when W or L differs from the schematic's by more than 1 %. It prints the pair devices it found with their fingers. `tests/test_noise.tcl` holds the count on three netlists:

| netlist | pair devices | switches | shorted dummies |
|---|---|---|---|
| schematic | XAMP.XM1 to XAMP.XM4, one line each (m=4) | 39 | 0 |
| schematic with csamp extracted (`tests/cases/noise_mixed.spice`) | XAMP.XM1 to XAMP.XM4, four fingers each | 39 | 6 |
| extracted front end (`build/extracted/frontend.spice`) | XAMP.XM1 to XAMP.XM4, four fingers each | 39 | 6 |

Every white part is a Gaussian source held for one step of 20 ns or less (19.9937 ns, to keep source breakpoints off the phase edges), whose one-sided density is its variance times twice the step. The 1/f part of a pair source is a sum of first-order sections, one a decade from 1 kHz to 10 MHz, whose sum follows K/f within about 1 dB. All parts follow `.option seed`, so a run repeats exactly. The bench finds the production trim code with `benches/trim_search.inc` on the clean netlist, then runs 32 conversions of a 13.5 us period at 0 V input. Each conversion is read 10 us after PHIA instead of 55 us, because the closedloop bench shows the differential output frozen by then (at most 0.95 mV change from 10 us after PHIA to the read-out at every condition). The figure `noise_mv` is the rms of the held differential output over the conversions, less its mean, over the gain of 2. The record (32 conversions, their 13.5 us period, PHI1E falling at 2 us and PHIA rising at 3 us, and the read 10 us after PHIA) is kept in `frontend::noise_record` of `analysis/frontend.tcl`, which the bench and the noise study both read, so the budget's 1/f band starts at the inverse of the bench's record (0.432 ms).

One 32-conversion figure is itself a random draw, with a relative standard error of about 1/sqrt(2 x 31), 13 %. From `tclsh analysis/noise.tcl -pulse 1 -seeds 3` with the 20 um units, at tt, 27 C, with every source on:

| seed | noise_mv |
|---|---|
| 1 (the seed of the sign-off run) | 0.135 |
| 2 | 0.147 |
| 3 | 0.181 |
| pooled over the 96 conversions | 0.154 |

The sign-off figure is therefore good to about 15 % a condition. Its worst figure on the schematic, 0.222 mV at ff, 125 C, would still be about 0.31 mV three standard errors up, against the limit of 0.5 mV.

`tests/test_noise.tcl` checks the source writer on cases with a known answer, each within 10 %. The figures come from the clean-clone CI run of the commit that moved every own run into the kit's compatibility mode, which changed the random draws of the two transistor cases:

| case | transient | reference |
|---|---|---|
| xhigh_po resistor (663.6 kOhm) across 1 pF | 63.7 uV | sqrt(kT/C), 64.4 uV |
| nfet of M1's size, 1 MOhm and 1 pF on its drain | 231.7 uV | `.noise` integrated from 1 kHz, 234.5 uV |
| the same device integrating on 1 pF for 0.5 us | 219.2 uV | (4.26), 217.8 uV |

`tclsh analysis/noise.tcl` gives the hand budget at the nine conditions, referred to the differential input. The sampled charge on the summing nodes is 2kT C_tot/C_in^2. M1, M2 and R_Z reach the output through the damped closed loop, whose noise bandwidth is w_n(1 + 4 zeta^2)/(8 zeta). The tail resistors add only common-mode noise, and the reset kT/C of X, Y and the outputs decays over the at least seven loop time constants before the freeze. The thesis's (4.37) referred to the input and (4.40) are printed beside it, for the amplifier alone. Note that (4.40) is used with g_m3 to the first power in its first term, as (4.37) divided by the square of (4.2) gives. With `-measured build/signoff/frontend/spec/noise` it also prints the bench's figures of a sign-off run, which `make test` does after `signoff run`.

From `signoff run signoff/frontend.toml` on the schematic and `tclsh analysis/noise.tcl -measured build/signoff/frontend/spec/noise`, in mV rms at the input:

| condition | bench | hand budget | (4.37) referred to the input | (4.40) |
|---|---|---|---|---|
| tt, 27 C | 0.135 | 0.267 | 0.082 | 0.070 |
| ff, 125 C (worst) | 0.222 | 0.314 | 0.116 | 0.099 |

The bench gave 0.109 to 0.222 mV over the nine conditions against the limit of 0.5 mV. It reads about half the hand budget, whose closed-loop bandwidth assumes the loop runs with the average g_m3 until it is stationary, while the freeze ends the integration about 5 us after PHIA. The thesis's open-loop figures omit the loop's bandwidth, the sampled charge and the switches, and read lower.

On the extracted front end, `signoff sim signoff/frontend.toml noise` gave `noise_mv` at every condition, in mV rms at the input:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.154 | 0.175 | 0.220 |
| ss | 0.142 | 0.172 | 0.218 |
| ff | 0.150 | 0.194 | 0.260 |

The worst figure, 0.260 mV at ff, 125 C, is under the limit of 0.5 mV at every condition. It is 17 % above the schematic's 0.222 mV at the same condition, about one standard error of a 32-conversion figure. The trim code was 5, and 6 at ss. The run took 29 min 10 s on 8 cores that other jobs shared. Eight conditions ran at once and ff, 125 C after them.

### Second simulation of the first stage's noise

The hand budget's M1, M2 term assumes a stationary loop, so it cannot tell whether the bench is off by a factor of 2. `noise_budget::pulse_response` in `analysis/noise.tcl` measures that term without random sources. With the bench's own sizing at tt, 27 C, two transients of the bench's record inject a charge of +5 fC and -5 fC from M1's drain to its source (where the bench's noise source of M1 sits), one 20 ns pulse a conversion, at instants from PHIA to the read time in steps of 0.2 us. Half the difference of the two held outputs over the charge is the response h(t). The M1 term is the integral of S(t)/2 h(t)^2, with the bench's own white density S(t) = (S/I_D)|I_D(t)| and I_D(t) the mean of the two runs at each pulse, and M2 adds the same by symmetry at 0 V input. The response peaks about 4.6 us after PHIA, just before X and Y cut off M3 and M4, and is under 1 % of its peak from 7 us on, so the held output sees the first stage only in the last microseconds before the freeze.

`tclsh analysis/noise.tcl -pulse 1` prints it beside the bench run with the white sources of M1 and M2 alone (64 conversions) and the stationary budget, and `tests/test_noise_budget.tcl` fails when the pulse figure and that bench run differ by more than 25 %. From the same run of `tclsh analysis/noise.tcl -pulse 1 -seeds 3`, in mV rms at the input:

| M1, M2 term at tt, 27 C | mV |
|---|---|
| pulse response | 0.115 |
| noise bench, white sources of M1 and M2 alone, 64 conversions | 0.133 |
| stationary closed-loop budget, white | 0.233 |
| stationary closed-loop budget, 1/f | 0.022 |
| (4.37) over the (4.4) gain, whole amplifier | 0.082 |
| (4.40), whole amplifier | 0.070 |

The pulse response and the bench agree within 14 %, inside the bench's own spread, while the stationary budget is twice both. The same test integrates every other pulse (0.4 us apart) and fails when that moves the figure by 1 % or more.

## Ring and shield check

`checks/ringcheck.tcl` checks every built primitive and every layout (`make ringcheck`, and within `make test`). It proves two things for each cell, against the cell's expected rings and nets.

| item | passes when |
|---|---|
| guard ring | an eight-connected flood fill from outside the ring, over the grid cells that the ring's tap does not fully cover, reaches no device (diffusion or a poly resistor body) inside it. A bare ring (the guard-ring primitive alone) must keep the fill from its centre |
| device | its diffusion or poly resistor body lies inside at least one closed ring |
| sense net | going down from every point of each metal1 to metal5 and MiM top-plate shape of the net, the first conductor met is ground, a driven plate, a pad of the net's own via stack or the net's own MiM capacitor. Going up, the first conductor met, if any, is ground or the net's own. No shape of another net but ground lies within three times the layer's least spacing on its own layer |
| lined net | every metal4 run of the net has ground on metal4 within 0.9 um along both long sides, and the net has at least one run |

A via stack is the only place where a sense net may stand over itself. The net's own shapes count as cover within 0.5 um of one of its cuts (mcon, via1 to via4), so a stack that lands on a local-interconnect patch of a gate bus passes, while a run of the net over its own lower metal is looked through to whatever lies under it. Under the net's own MiM top plate, the metal3 bottom plate and its 0.14 um surround belong to the capacitor and count as cover, so C_M passes without its bottom plate being listed as a driven plate anywhere else. The side distances are 0.42 um on metal1 and metal2, 0.9 um on metal3 and metal4, 2.52 um on the MiM top plate and 4.8 um on metal5.

A run of a lined net is a straight stretch of metal4 of one width that is at least 4 um long and at least five times as long as it is wide, so via pads and short stubs are not runs. The run stops where the shape widens or where own metal leaves it sideways, and metal over a MiM capacitor is its top plate, not a run. Along each long side, ground must be found within the side distance except within 1.0 um of the run's ends, of own metal that leaves that side (a branch or a stub) and of the pads of the net's own via stacks (0.5 um around a via3 or via4 cut). Any other gap fails, however short. A ground line may therefore be cut for a stub of the net that leaves through it, as frontend's outer lines are cut 0.6 um clear of each pfet stub. The runs of a MiM array follow the array's own pattern and are treated apart. A tooth, a run with a MiM capacitor within 2.52 um on one side, is judged only on its other side, where the array keeps its ground line between the teeth. A spine stretch, a run that meets a tooth at each end, is not judged. In frontend the spines of SUMP and SUMN between the array's teeth have no ground line beside them, and only their runs past the last tooth are lined. A lined net lists a failing side as `lined net NET on MET4 at (X, Y) has no ground line on its SIDE side from (X, Y) to (X, Y)`, with SIDE `left`, `right`, `below` or `above` and the run's lower-left corner first.

Two kinds of coupling are not found, and each has a test case listed in `tests/misses`: a shape of another net one layer above or below, just outside the sense shape's edge, and a local-interconnect run of the sense net itself beside another net. Local interconnect and poly are not checked, because the gate contacts sit on them inside the pair's ring. A long parallel run of another net just beyond the side distance is not found either. For csamp, the extracted coupling from X to INN and from Y to INP is printed beside C_M, with no limit, so that such coupling shows in the figures.

The rings of a generated cell come from its generator parameters (`lemur::KIND::rings`, called through `primitives/rings.tcl`), and the sense, ground and driven-plate nets from the `* sense:`, `* ground:` and `* driven:` lines of its netlist. The rings and nets of a layout come from its manifest (see Layout cells). A cell fails when a listed ring or net has no shapes, when a ring that should hold devices encloses none, when a device lies outside every ring, and when its layout is missing or cannot be read. The taps of one net can form several rings, as the VSS and VDD rings of the front end's subcells do, so each group of tap boxes that touch or overlap, at a corner too, is flooded as a ring of its own. A device of another net's ring that lies between two rings of one net therefore does not read as an opening. A manifest that is missing or garbled, lacks a key or lists no ring fails too. Magic reads the layout, flattens a copy of it and writes each listed net of the copy as CIF, and tclsh does the geometry on a grid made of the edges of the shapes, so a gap of one grid step is found.

Each check prints one line for each cell, `ringcheck CELL: pass` or `ringcheck CELL: FAIL: ...`, and exits non-zero when a cell fails. `make ringcheck` runs two groups: `make primitive-checks` (the ring and the dummy check of every generated primitive, which the guard_ring_gap fault must fail) and `make layout-checks` (the ring and the dummy check of every layout in `layout/`, each from its manifest). To check a layout of your own, give its manifest:

```
tclsh checks/ringcheck.tcl -manifest build/mag/csamp.manifest build/mag/csamp.mag
```

The test cases of the check use an expected list instead (`-expect LIST`, see `tests/cases/sense.expect` and `tests/cases/lined.expect`). It has the lines of a manifest without `pairs`, any of them may be left out, and it may list no ring, so that a case can hold a sense net or a ring alone. A generated cell lines no net.

## Dummy check

`checks/dummycheck.tcl` proves for every pair and mirror that each row of devices ends in a dummy device on each side whose gate, source and drain are all on S. When a dummy loses its poly, its diffusion stays and joins the outer strip of the edge finger. That finger's source or drain area then grows about tenfold (3.36 um2 against 0.34 um2 in `ccpair_medium`), and the matching of the pair or mirror is lost. LVS does not see this, because it drops shorted dummies, and the ring check does not look at dummies.

The expected rows come from the generator parameters (`lemur::KIND::dummies`, called through `lemur::dummies` in `primitives/rings.tcl`). Magic extracts the layout, and the extracted devices are grouped into rows by their y position, bottom row first.

| item | passes when |
|---|---|
| rows | the extraction has as many rows of devices as expected |
| devices | each row has the expected count of devices, and each device has the row's type, W and L |
| dummies | the leftmost and the rightmost device of each row have gate, source and drain on the row's dummy net (S) |

The body terminal is not compared, because the pfet mirrors have their bodies on the n-well. A layout that holds subcells is extracted from a flattened copy. A cell fails when its layout is missing or cannot be read, when it has no expected rows, and when the extraction holds no device.

The check prints one line for each cell, `dummycheck CELL: pass` or `dummycheck CELL: FAIL: ...`, and exits non-zero when a cell fails. `make ringcheck` runs it on every built pair and mirror after the ring and shield check. Cells named on the command line (`tclsh checks/dummycheck.tcl ccpair_small`) are checked alone. To check your own layout against the rows of a generated cell, give that cell's name:

```
tclsh checks/dummycheck.tcl -cell ccpair_medium CELL.mag
```

A pair inside a larger layout is checked in a window. `-window {X0 Y0 X1 Y1}` (in um) keeps the devices inside the box, `-nets {S=T1}` maps the check's S onto the layout's net, and `-params DICT` gives the rows from a parameter dict in place of `-cell`. `-manifest MANIFEST LAYOUT.mag` checks every pair of a layout's manifest in its window with its net map, and extracts the layout once for all of them (`make layout-checks` runs it on every layout). A window with no device, a net map onto or from a net that is not there, and a device in the window that is not a transistor fail, and so does a manifest that the ring check refuses. A manifest that lists no pair prints `dummycheck CELL: no pair in the manifest, nothing to check` and passes.

## Folders

| folder | contents |
|---|---|
| `primitives/` | Magic Tcl procedures: the shared drawing core with its rule table, vias and device rows, one file for each kind of primitive, and the sizes of the generated cells |
| `layout/` | Magic Tcl layouts, one cell each (csamp, phase_driver and frontend), and the build entry `build.tcl` |
| `xschem/` | schematics and symbols, with the project's `xschemrc` |
| `benches/` | ngspice decks and post scripts run by signoff, with the front end's shared testbench (`frontend.inc`), trim search (`trim_search.inc`) and table of production codes (`trim_codes.inc`) |
| `analysis/` | hand analysis and studies in tclsh |
| `benchmarks/` | run-time measurements |
| `checks/` | the ring and shield check and the dummy check, the manifest reader and writer that they share with `layout/build.tcl`, and the Magic scripts that they run |
| `signoff/` | sign-off configurations, copies of the locked limits and the pending list |
| `tests/` | tclsh tests (`tests/all.tcl`), own inputs in `tests/cases`, planted faults in `tests/faults` (`guard_ring_gap.patch`, which drops one side of every ring's tap, `pair_width_halved.patch`, `reset_source_open_lvs.patch` and `cf_unit_open.patch`) |
| `doc/` | the design review table |

The tests end with a line `N passed, N failed`. A test listed in `tests/misses` is a known miss: it is printed and does not fail the run.
