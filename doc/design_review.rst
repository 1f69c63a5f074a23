Design review
=============

The plan of lemur-steer was reviewed before any design work by three reviewers, who saw only the requirements, the plan, the locked specification and the thesis. The table keeps each finding with the case that failed, the fix made in the plan and what covers it in the project. Where the covering test belongs to later work, the row says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the bottom plates of C_in floating in common mode, the summing nodes fell to about -0.06 V at tt, 27 C and +50 mV, and the gain ratio was 0.34 with PHI2 open.
     - high
     - PHI2 ties each bottom plate to VCM (1.65 V, a decoupled divider tap) from transfer until 99 us.
     - The plan now refers the bottom plates to VSS and the summing nodes to VDD (second plan review, finding 12). The closedloop bench prints the output and summing-node common modes at PHIA and at the read-out, and ``analysis/size_stage.tcl`` prints the summing-node level at the read-out.
   * - 2
     - At full scale the first stage slewed and the freeze captured the ringing, so inputs of 0.05 to 0.25 V held 0.099 to 0.479 V, not monotonic, with an INL of 5 to 8 %.
     - high
     - Keep the first stage linear over the full-scale step (lower W/L at the same W*L, or R_S), size the damping with the loaded C_L, and freeze five loop time constants after slewing ends. The sizing is accepted by full-scale transients at all nine conditions before any csamp layout.
     - ``analysis/closedloop_ideal.tcl`` and tests/test_closedloop.tcl run csamp at 11 inputs over the 1 Vpp output at all nine conditions with ideal switches, at schematic level. The linearity bench repeats the acceptance with the front end's own switches and phase drivers at the end of the hold, at all nine conditions. The full-scale point of the freeze study is not built yet.
   * - 3
     - A slope-based gain missed one open C_f unit (ratio 1.15 to 1.16).
     - high
     - The gain figure is the worse single-point ratio at +0.25 V and -0.25 V.
     - The cf_unit_open fault of ``signoff/frontend.toml``, on which the gain row failed at all nine conditions (1.2326 to 1.4416 in ``signoff run signoff/frontend.toml --only faults`` at commit 28f82f9).
   * - 4
     - An open M7 source kept the gain slope at 1.00 and the output signs.
     - medium
     - The reset fault opens M5 instead, which leaves the loop open.
     - The reset_source_open_lvs fault, which lvs must fail (see finding 29), and the reset_source_open_gain fault, on which the gain row failed at all nine conditions (2.5191 to 2.9901 in ``signoff run signoff/frontend.toml --only faults`` at commit 28f82f9).
   * - 5
     - Noise sources sized at the first instant of PHIA are zero for M1 to M4.
     - medium
     - S/I_D is taken from .noise at the reset operating point with the tails released, each pair source follows its device's drain current, switches use 4kT/R_on, the step is 20 ns or less, and a zero pair amplitude fails the command.
     - ``benches/noise.tcl`` sizes each pair source from ``.noise`` at the reset operating point with the tails released and fails on a zero pair amplitude. ``tests/test_noise.tcl`` holds the source writer to kT/C (63.7 against 64.4 uV), to integrated ``.noise`` for a biased device with a capacitive load (231.7 against 234.5 uV) and to (4.26) for an integrating stage (219.2 against 217.8 uV), and has the zero-amplitude case.
   * - 6
     - The noise budget used the open-loop integration of (4.40), which missed the 7 MHz closed-loop bandwidth.
     - medium
     - The budget uses the closed-loop bandwidth with the R_Z and R_S terms and prints (4.37) and (4.40) as the thesis's reference.
     - ``analysis/noise.tcl`` budgets M1, M2 and R_Z with the closed-loop noise bandwidth w_n(1 + 4 zeta^2)/(8 zeta), 1.1 to 3.6 MHz for the sized stage, and prints (4.37) and (4.40) beside it. The budget is 0.236 to 0.315 mV and the noise bench 0.108 to 0.221 mV over the nine conditions.
   * - 7
     - About 235 to 275 ngspice runs did not fit CI's 60 minutes on 2 cores.
     - high
     - Compressed bench periods except supply, offset from initial conditions, bounded conversions, and one whole sign-off run timed on 2 CPUs before release 0.2.
     - The recorded 2-CPU timing run. Not built yet.
   * - 8
     - The ring and shield check passed a cell with no ring or a missing sense label, and its four-connected fill took a corner touch as closed.
     - medium
     - Expected lists per cell, failures on a missing ring or net, an empty ring or a device outside every ring, and an eight-connected fill.
     - tests/test_ringcheck.tcl on the cases in tests/cases (a deleted ring, a one-step gap, a ring closed only at a corner, an empty ring, a device outside every ring, a missing SUMP label, an unshielded neighbour, a sense net off its plane, a missing and a garbled file), each of which fails, and the guard_ring_gap fault in signoff/primitives.toml.
   * - 9
     - The held output common mode sat at 2.24 to 2.82 V at tt over the planned R_CM range.
     - medium
     - The R_CM range is set by transient so that 1.65 V can be reached at every corner.
     - The trim range (R_CM of L 76 to 104 um) was set from transient sweeps of the front end at transistor level. The trim bench prints the held common mode of all eight codes at the nine conditions in ``tests/test_benches.tcl``, which also requires 1.65 V inside the range at each corner.
   * - 10
     - The output froze 1.8 to 2.4 us after PHIA, missing the 1 us stretch row.
     - low
     - None, because the row is stretch. It is measured and printed.
     - The timing bench (``benches/timing.sp``), whose reset_to_hold figure is printed as a stretch row.
   * - 11
     - The first conversion starts from the DC operating point and differs from the steady state.
     - low
     - Benches read the second or a later conversion.
     - The closedloop, linearity, trim and supply benches, which read the second conversion or average after one settling period.

Second review
-------------

A second review read the plan and the specification without simulating. Each case was then checked here with the shortest run that shows it, and its status is kept below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 38 28

   * - #
     - Case
     - What was run and found
     - Status
   * - 1
     - The noise bench adds sources only across transistor channels, so the thermal noise of R_Z, R_S, R_T1 and R_CM and the 1/f noise of M1, M2 are never measured. An R_S of 500 kOhm a side alone gives 4kT x 1 MOhm x 7 MHz, 0.34 mV, or 0.55 mV at the input.
     - Held. The arithmetic needs no simulation. The sizing uses no R_S, and R_Z is about 660 kOhm each side at tt, 27 C (``tclsh analysis/size_stage.tcl``), so its thermal noise is a real term of the budget.
     - Built. ``benches/noise.tcl`` gives every resistor of the netlist a 4kT/R source and every pair source a 1/f term fitted to ``.noise``, and fails when a transistor or resistor lacks its source. R_Z adds 86 to 133 uV to the hand budget.
   * - 2
     - The binding rows run at one fixed trim code, not at the code a user picks for a 1.65 V output common mode, where the gates of M1, M2 sit lower.
     - Held in part. ``tclsh analysis/closedloop_ideal.tcl -code N`` for codes 5, 6 and 7 (ideal switches, 11 inputs, nine conditions) put the output common mode at the read-out, with code 6, at 1.75 to 1.84 V at tt, 2.00 to 2.08 V at ss and 1.48 to 1.56 V at ff, because R_CM follows the resistor corner. The code nearest 1.65 V is therefore 6 at tt and ff and 7 at ss. At those codes the gain ratio was 0.991 to 1.006 and the INL at most 0.062 %, with the summing nodes at 1.28 to 1.40 V, below the plan's 1.4 V as the case expected, and the loop still settled.
     - Built for the closedloop, linearity and supply benches, which include ``benches/trim_search.inc``. It finds the code whose held common mode at the read-out is nearest 1.65 V at 27 C for the run's corner and measures there. With the moved R_CM range the codes are 4 at tt, 5 at ss and 3 at ff, and ``tests/test_benches.tcl`` holds the search to the trim table at each corner. The noise bench is not built yet.
   * - 3
     - The CI budget undercounts the offset runs (40 samples x 3 temperatures x 3 corners, 360 runs) and leaves no time for simulation after model loading.
     - Wrong in its count. signoff draws a row's mismatch samples at the typical corner only, so the offset row takes 40 x 3 = 120 runs and offset_peak 40 at tt, 27 C. The loading cost is real. ``tclsh benchmarks/model_load.tcl`` measured 6.8 to 8.6 s for one operating point with the PDK's whole library section, which signoff loads, against 0.1 to 0.2 s with the continuous models alone.
     - Wrong. The whole sign-off run timed on 2 CPUs before release 0.2 stays in the plan. If signoff's loading of the whole library section keeps the run over budget, that becomes a 'tool:' row.

Review of the front-end plan after stage sizing
-----------------------------------------------

The front-end part of the plan was reviewed again after the stage sizing. The reviewer ran csamp in the closed loop with ideal switches and the divider-fed references of the earlier plan, in the real period. The plan was then changed to rail references and a read-out at the end of the hold. Each finding is covered as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The VCM tap of the divider fell by about 0.24 V during amplification and dragged the summing nodes down. The gain ratio was 0.78 at ss, 125 C, and the output collapsed to VSS after the read-out.
     - high
     - Both references are rails: the bottom plates go to VSS on PHI2 and the summing nodes are precharged to VDD on PHI1E.
     - ``xschem/frontend.sch`` has no divider. The closedloop bench prints the hold at the nine conditions (at most 0.97 mV, ff, 125 C), and ``tests/test_benches.tcl`` holds the hold under 1 % of full scale at input common modes of 1.45 V and 1.85 V, and the held common mode of each production code above 1 V with a drift of at most 50 mV at -40, 27 and 125 C.
   * - 13
     - The compressed periods could not represent the divider's 20 us time constant. The compressed bench read a gain ratio of 0.40 against 0.99 in the real period.
     - high
     - Removed with the divider. The compressed benches keep the real hold and are compared once with the real period.
     - ``tests/test_benches.tcl``: the compressed closedloop bench against a real 100 us period at tt, 27 C, gain ratios within 1 % (0.99915 against 0.99918).
   * - 14
     - The output was still falling 5 us after PHIA, so the trim rule read a snapshot, and at ss it chose a code at which the output later collapsed.
     - medium
     - The read-out moves to the end of the hold, 55 us after PHIA, and the R_CM range is moved so that 1.65 V lies inside it at every corner.
     - Every bench reads 55 us after PHIA. The trim bench prints each code's drift from 10 us after PHIA to the read-out, and ``tests/test_benches.tcl`` requires 1.65 V inside the range at tt, ss and ff and the search to pick the nearest code of the trim table.
   * - 15
     - The gain-error budget assumed a loop gain above 100, while (4.4) gives 58 to 64 at 125 C, a static error of about 1.8 %.
     - low
     - Budget restated; the 0.8 to 1.2 row keeps a wide margin.
     - ``analysis/size_stage.tcl`` prints the loop gain at each condition and marks the 100 bound unmet (48 at ff, 125 C, with the pair biased at the rail-referenced 2.2 V). ``tests/test_benches.tcl`` holds the gain ratio at tt, 27 C within the 1.8 % budget, and the closedloop bench gave 0.9954 to 0.9997 over the nine conditions.

Review of the shield rule at via stacks
---------------------------------------

The plan says that a sense net is shielded when every shape of it has a ground or driven-plate shape below it. Read that way, no sense net that reaches a gate can pass, because each pad of the via stack from a C_M top plate down to the gate of M1 or M2 stands over the net's own pad below it. csamp failed the check at exactly these stacks. A reading that let the net's own shapes count as cover anywhere below was written down as an amendment and given to two reviewers together with the requirements and the plan, and with nothing else. Both drew small Magic layouts of their cases and extracted them, and both found that the amendment changed the plan and opened holes. The couplings below are from their extractions and were not rerun here. The check was run here after the fix on the drawn cases of one reviewer. It failed X between INN and its plane, X under the stack's pad, X over the INN gate bus, INN on metal5 over X and X under the C_M exit, each with another net below or above the sense net, and INP over its own li beside PHI1 for want of cover under the metal4. Four of these cells carry no VSS label, which the check reported as well. It passed the plain C_M unit, X one layer down beside INN and X on metal4 0.95 um away, and each case below now has a layout of its own in ``tests/cases`` drawn by ``make_ring_cases.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Every via stack from a C_M top plate down to the gate of M1 or M2 failed, because its pads stand over their own net.
     - high
     - The net's own shapes count as cover only within 0.5 um of one of its cuts (mcon, via1 to via4), and csamp lands each stack on a local-interconnect patch of the gate bus as large as the stack's metal3 pad.
     - ``sense_stack`` must pass, ``sense_stack_overhang`` and ``sense_stack_chain`` must fail (tests/test_ringcheck.tcl). ``tests/test_csamp_layout.tcl`` runs ``make layout-checks``, in which csamp passes.
   * - 17
     - Ground on any lower layer counted as cover, so X on metal3 between INN on metal4 and a VSS metal2 plane passed (0.68 and 1.68 fF in the two reviewers' geometries), and so did X on metal2 under the stack's metal3 pad (1.08 fF).
     - high
     - Going down from each point of a sense shape, the first conductor met decides. Other shapes of the net itself are looked through.
     - ``sense_between`` and ``sense_under_pad`` must fail.
   * - 18
     - With its own cover counted anywhere, INP on metal4 over its own li run passed beside a PHI1 li and poly run (3.69 fF, about 3.8 mV of systematic offset at the input).
     - high
     - Own cover holds only within the reach of a cut, so the metal4 run is looked through to the li and fails.
     - ``sense_stack_chain``. The li run itself is not checked, so a li run beside another net passes, and ``sense_li_run`` is a listed miss.
   * - 19
     - Nothing above a sense shape was checked, so X on metal2 over an INN metal1 gate bus passed (1.34 to 1.61 fF).
     - high
     - Going up from each point, the first conductor met, if any, must be ground or the net's own.
     - ``sense_over`` must fail.
   * - 20
     - Metal5 and the MiM top plate were not checked, so INN bridged on metal5 across the X top plate of C1 passed (5.05 fF).
     - high
     - Metal5 (4.8 um side distance) and the MiM top plate (2.52 um) are checked like metal1 to metal4.
     - ``sense_metal5`` must fail.
   * - 21
     - A C_M unit could pass only with X and Y listed as driven plates, because its metal4 exit crosses the 0.14 um metal3 surround of its bottom plate. With that listing, X carried on under the exit passed as well (0.92 against 1.37 fF).
     - medium
     - Under the net's own top plate and its 0.14 um surround, the metal3 bottom plate counts as the capacitor's own. The manifest of csamp (``build/mag/csamp.manifest``, written from ``csamp::manifest`` in ``layout/csamp.tcl``) lists no driven plate.
     - ``sense_capacitor`` must pass and ``sense_capacitor_exit`` must fail.
   * - 22
     - The side test looks only at the shape's own layer, so X on metal3 0.05 to 0.2 um outside the edge of INN on metal4 passes (0.91 to 1.12 fF).
     - medium
     - Not fixed. A side test on the layers above and below would also see the part of C_M's own bottom plate outside its surround (the tab where the drain bus joins it), and the check has no list of each top plate's bottom-plate net.
     - ``sense_beside_below`` is a listed miss.
   * - 23
     - A fixed side distance bounds no length. X on metal4 0.95 um from INN for 100 um passes (6.2 fF, 31 % of C_M).
     - medium
     - Not fixed. The reviewers proposed a limit on the extracted coupling into INP and INN, which would be a new number in the plan.
     - ``tests/test_csamp_layout.tcl`` prints the extracted X to INN and Y to INP coupling beside C_M (2.31 and 1.72 fF in its last run), with no limit.
   * - 24
     - In the front end, the front end's INP port and csamp's INP (joined to the summing node) are different nodes with the same label.
     - medium
     - The check takes a net as the shapes connected to its label, so the front end's expected list must name its summing nodes, not INP.
     - The front end's manifest names SUMP and SUMN as its sense nets, and ``tests/test_frontend_layout.tcl`` runs the ring and shield check on the laid-out front end.
   * - 25
     - Magic reports about 0.8 fF of metal4 to metal3 coupling beside a 3 um C_M unit, although the MiM top plate lies between.
     - low
     - None. The printed X to INN coupling can read a few percent of C_M high.
     - Not rerun here.

The reviewers also asked that the side distances be written once and that the layout rule of the li landing be stated with the layout. Both are in the README, under the ring and shield check and under the layout of csamp.

Review of the front-end layout plan
-----------------------------------

The layout part of the plan was reviewed by one reviewer, who ran the schematic front end with each fault edited into its netlist, and with csamp's extracted netlist in place of its schematic. Finding 26 was rerun at tt, 125 C with the trim search (one of four CFP units open gave 1.170, and one of two units of 20 um gave 1.467 against 0.9965 without the fault). The other findings were not rerun. Where a row is covered only by work that has not landed, it says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - With C_f of 4 units a side, one open CFP unit gave a worse single-point gain ratio of 1.089 to 1.170 over the nine conditions, inside the window of 0.8 to 1.2, so cf_unit_open could not be caught.
     - high
     - C_in of 4 and C_f of 2 units a side of 20 um, 12 active units in a 4 by 3 grid about one centroid (``mimarray_frontend``). One open C_f unit then gives 1.36 to 1.47.
     - The schematic rows pass with the 20 um units (gain 0.9953 to 0.9997). The cf_unit_open fault, planted in the laid-out array, leaves the gain row outside the window at all nine conditions after extraction (1.2326 to 1.4416 in ``signoff run signoff/frontend.toml --only faults`` at commit 28f82f9, least past the window at tt, -40 C).
   * - 27
     - On the schematic front end with csamp's extracted netlist, the noise command took 25 devices as pair devices instead of 4, drove CM0 against its port source and found no operating point.
     - high
     - Device roles come from the schematic names that LVS matches, capacitors do not count when a net is tested for reaching only gates, and a device whose drain is its source gets no source.
     - ``benches/noise.tcl`` takes the roles from the schematic and matches the devices of the given netlist to it by their nets. ``tests/test_noise.tcl`` requires exactly M1 to M4 as pair devices on the schematic, on a mixed netlist (``tests/cases/noise_mixed.spice``) and on the extracted front end. The noise row gives a figure on the extracted front end.
   * - 28
     - Unequal capacitance on SUMP and SUMN is a systematic offset that the sigma row cannot see. 10 fF more from SUMP to VSS moved the offset by -5.09 mV (5.2 mV from 1.65 V times 10 fF over 3.2 pF). csamp alone had 23.2 fF on INP and 26.3 fF on INN in the reviewer's extraction, worth 1.4 mV.
     - medium
     - SUMP and SUMN stay within 4 fF of each other, to fixed and to switched nets together, csamp's inputs are balanced as X and Y were, and the array's straps and runs are mirrored. The extracted difference and the offset without mismatch are printed.
     - ``tests/test_csamp_layout.tcl`` fails when the extracted wiring of csamp's INP and INN differs by more than 2 fF (37.77 against 37.85 fF in its last run, 35.0 against 37.9 fF before the INP plate). ``tests/test_frontratio.tcl`` holds the two halves of the extracted array within 4 fF. ``extracted::frontend_table`` in ``analysis/extracted.tcl`` prints the capacitance table of the front end and fails when SUMP and SUMN lie more than 4 fF apart, and ``tests/test_extracted.tcl`` runs it on small netlists. ``tests/test_frontend_layout.tcl`` extracts the laid-out front end and runs that table on it (SUMP 368.46 fF, SUMN 368.33 fF, +0.14 fF apart, in its run at the merge of the front-end layout). The offset without mismatch is printed when the benches on the extracted front end land. Not built yet.
   * - 29
     - M5 and M6 share one VDD strip in csamp, so leaving out M5's source contact would also float M6's source. X and Y are then joined in reset, and the gain ratio of 0.48 to 1.04 stays inside the window at ff, 125 C.
     - medium
     - The patch also splits the shared strip, so that only M5's source floats, and lvs and the gain row are checked to fail on it.
     - The reset_source_open_lvs fault of ``signoff/frontend.toml`` (``tests/faults/reset_source_open_lvs.patch``), which lvs must fail and failed in ``signoff run signoff/frontend.toml --only faults``. ``tests/test_csamp_layout.tcl`` applies the patch to a copy, extracts it in Magic and fails unless the source of M5 is a net with no other device terminal and the source of M6 is on VDD. The reset_source_open_gain fault uses the same patch, and the gain row failed on it in the same run (2.5191 to 2.9901).
   * - 30
     - A closedloop run took 10.5 s on the schematic and 24.6 s with csamp extracted, so the 160 offset runs, about 16 of the 21 minutes on 2 CPUs, would take about 37 minutes.
     - medium
     - The offset bench reads the production code of its corner from the trim table, parasitics stay "c", and the frontend run is timed on 2 CPUs before it lands.
     - The offset bench reads its code from ``benches/trim_codes.inc``, which ``tests/test_benches.tcl`` holds to the trim search at the three corners, and ``tests/test_offset.tcl`` compares the table's code with each sample's own search on five samples. The whole .ci/run on 2 CPUs is not timed yet.

Review of the front-end array as built
--------------------------------------

The MiM array of the front end was built as a grid of 3 columns and 4 rows, with CFP and CFN in the centre column, CINP and CINN in the outer ones, every capacitor point-symmetric about the grid centre, and the top-plate ports of SUMP on one edge and those of SUMN on the opposite edge. It came out at 126.5 um by 159.3 um (20,146 um2), against about 13,000 um2 in the plan. Because this departs from the plan's layout, the array was reviewed by one reviewer who saw only the requirements, the plan, the locked specification and a description of the array as built, before the front-end layout was merged. The reviewer extracted small test cells in Magic and ran short ngspice decks with the kit's units, ideal switches and an ideal amplifier. The reviewer's figures were not rerun here. The columns "Fix" and "Covered by" say what the project did.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - With the plan's floorplan (csamp beside the array, its inputs facing it) SUMN would run about 239 um round the array against about 65 um for SUMP. At 0.164 fF/um of shielded metal4 that is 28 fF apart, and the reviewer's deck gave +13.9 mV of systematic offset, past offset_peak.
     - high
     - The reviewer proposed an array whose SUMP and SUMN ports leave the edge facing csamp as mirror images, or a matching stub on SUMP. The front end was laid out instead with the array turned on its diagonal, so that the two spines run up opposite edges, and csamp upside down above it. SUMN's run along the gap to csamp is exactly as long as the 22.3 um by which its spine ends lower, so the two runs are equally long.
     - ``tests/test_frontend_layout.tcl`` extracts the front end and fails past 4 fF. In its run at the merge of the front-end layout SUMP carried 368.46 fF and SUMN 368.33 fF (+0.14 fF).
   * - 32
     - Floorplan proposal: both summing-node ports on the edge facing csamp, mirror images about the axis, which is always routable on metal4 and costs about 24 fF a node.
     - medium
     - Not adopted, because the built floorplan meets the 4 fF budget with the array's ports as they are (finding 31).
     - The same test.
   * - 33
     - The halves of the array are not 180-degree images of each other. Only the ports are, while CFP's units face the dummy ring on two more edges than CFN's, which the reviewer found worth about 0.6 fF, the whole of the array's measured 0.62 fF difference.
     - medium
     - The README describes the array as point-symmetric with its two halves balanced by extraction, not as rotated images. The difference stays in the budget of 4 fF.
     - ``tests/test_frontratio.tcl`` fails when the two halves of the extracted array lie more than 4 fF apart. A test that fails when the count of ring-facing edges changes is not built.
   * - 34
     - The 4 fF rule adds together nets whose effect on the offset differs by a factor of 3 or more. A phase line that rises at amplification gives about 1.5 mV per fF of imbalance, a fixed net about 0.5 mV per fF.
     - medium
     - The reviewer proposed printing the predicted offset weighted by each aggressor's step, limited to 2 mV, and keeping phase lines away from the summing-node runs. The summing-node pfets are placed as mirror images about csamp's axis. The weighted print is not built.
     - The offset without mismatch on the extracted front end, printed when the benches on the extracted front end land. In the whole sign-off run at the merge of the front-end layout the mean of the 40 offset samples moved from -0.09 mV on the schematic to the figure given in the README.
   * - 35
     - With the array at 20,146 um2 the cells alone need about 36,500 um2, so the area row holds only with a compact floorplan.
     - low
     - The plan's area figures are out of date. The front end as laid out is 174.84 um by 239.81 um.
     - frontend.area_um2 of ``signoff run signoff/frontend.toml``, 41,930 um2 against 50,000 um2.
   * - 36
     - One open CFP unit still fails the gain row (1.39 in the reviewer's deck), but the floating top plate makes ngspice's operating point singular, so the fault could be caught by a simulator error instead of a gain figure.
     - low
     - The cf_unit_open patch must pick the unit by capacitor name, and its entry must show a measured gain ratio.
     - The cf_unit_open fault (``tests/faults/cf_unit_open.patch``) opens the first unit of CFP by name. In ``signoff run signoff/frontend.toml --only faults`` at commit 28f82f9 ngspice reported the singular matrix and fell back to its transient op, every run finished, and the gain row failed by its figure (1.2326 to 1.4416). ``tests/test_frontratio.tcl`` extracts the patched array and fails unless CFP alone is halved.
   * - 37
     - With the ports point-symmetric, OUTP and OUTN leave the array at different heights, and their runs to csamp can differ by up to about 20 fF, about 1 % of C_L.
     - low
     - The extracted outputs are printed. In the run at the merge of the front-end layout OUTP carried 300.78 fF and OUTN 321.86 fF.
     - The gain, linearity and hold rows after extraction. Their figures are in the README.
   * - 38
     - The plan says that the top plates join inside the array and that the halves are mirror images, while the array gives each capacitor its own top-plate port.
     - low
     - The top plates join in the front end's top cell, and the README says so.
     - The lvs of frontend in ``signoff run signoff/frontend.toml``.
