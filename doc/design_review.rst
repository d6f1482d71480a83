Design review
=============

Findings R1 to R9 are those of the Design review of the plan, which three reviewers with no part in the plan made
before layout started, working their cases through with Magic, OpenROAD and ngspice. We read each finding and
took it into the design. Each row below names the failing case, what we changed, and the test or run that covers
it now. A finding whose part is not built yet names the part that will bring its test.
"signoff run" is ``signoff run signoff/elkora.toml`` as ``make test`` calls it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - OpenROAD's tapcell places inner-row taps every 2d, at offsets d and 2d. Passing d = 28.8 um leaves row starts
       28.8 to 57.6 um from a tap, and LU.2 and LU.3 fail on the routed block.
     - high
     - pass ``-distance 14.4``, derived by a function that models tapcell's pattern (worst row start 14.49 um)
     - tests/test_taps.py (the pattern with its row starts, and d just past the limit); signoff run: routed DRC of
       the comparator
   * - R2
     - diode_2 in 2 sites puts two abutted diodes 0.67 um apart, under Magic's MV N-diode spacing of 1.07 um; a
       diode drawn edge to edge sits 0.15 um from inv_1's diffusion (diff/tap.15a).
     - high
     - diode_2 takes 3 sites, one diode at most 0.37 um wide, 0.535 um from each side edge
     - signoff run: drc of elkora__diode_2 and abutment with every cell in every flip
   * - R3
     - A 0.17 um tap strip that keeps the 0.15 um side keep-out is 0.18 um long, under the tap area (psd.10b,
       nsd.10b) and the contact overlap (licon.7).
     - high
     - both tap strips run the full site width and are exempt from the keep-out
     - signoff run: drc and abutment of elkora__tap_1
   * - R4
     - With n diffusion from y = 0.455 um, the HVNTM that Magic regenerates in two flipped rows leaves a 0.54 um gap
       at each tap (hvntm.2).
     - high
     - n diffusion starts at y = 0.535 um in the template
     - signoff run: abutment (rows sharing rails); routed DRC once the block is built
   * - R5
     - Magic grows hvi round the tap strips to 0.84 um and grows the tap's implants past its side edges, so a tap
       drawn with the hvi band at -0.265 um fails the XOR on 75/20.
     - high
     - hvi band from y = -0.42 to 4.49 um in every cell; the tap's implants drawn as Magic derives them
     - tests/test_xor.py on every cell; signoff run: drc and abutment
   * - R6
     - An hvntm band 0.035 um past the side edges is 0.55 um wide in a one-site cell, under hvntm.1 (0.70 um).
     - medium
     - the band runs 0.11 um past each side edge
     - signoff run: drc of elkora__tap_1 and elkora__fill_1
   * - R7
     - The li1 spacing fault cannot fail DRC if the generators compare the technology file with the kit (the build
       stops) or if no li1 gap depends on rules.M1.space.
     - medium
     - generators load the file without the comparison; the input pad of inv_1 (and the n1 bar of buf_2) is drawn
       one rules.M1.space from its neighbour
     - tests/test_cells.py (smallest li1 gap equals the rule, and moves with it); the fault li_space_narrow fails drc
   * - R8
     - The routed block lacks spare_1 and decap_4: eliminate_dead_logic removes the spares, and filler_placement
       never picks decap_4.
     - high
     - set_dont_touch on the spares before floorplan (platform/elkora_hv/keep_spares.tcl, which joins their rails
       first, because global_connect leaves dont_touch cells alone); diode_2 on every input port and decap_4 in
       every free run of four sites, placed by platform/elkora_hv/rowcells.tcl before global routing
     - signoff run: routed, whose uses items find every one of the twelve cells in the comparator
   * - R9
     - The reference device map has no diode and renames w, l and nf, which the kit's subcircuits do not take.
     - medium
     - ndio_hv maps onto sky130_fd_pr__diode_pw2nd_11v0 with area and perim; the property map keeps w, l and nf
     - tests/test_netlist.py (rendering); signoff run: lvs of every cell, elkora__diode_2 included;
       tests/test_characterise.py compares the DIODE pin's capacitance at 0 V and vdd with the model's junction
       terms

Findings from our own runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - Two taps a few sites apart (tap_1, fill_1, tap_1 in one row, or taps in the two rows that share a rail) leave
       0.23 um between their strip implants, under nsdm.1 and psdm.1 (0.38 um). Found by signoff's abutment check
       on the first build; a lone cell is clean.
     - high
     - every cell carries psdm from y = -0.21 to 0.21 um and nsdm from 3.86 to 4.28 um along its row edges, the
       extent of the tap's strip implants, so the taps' implants merge into the bands
     - signoff run: abutment; tests/test_xor.py (the bands are mask hints that Magic writes back)
   * - R11
     - The routed comparator failed LVS on the two spares' VPWR and VGND: set_dont_touch before floorplan keeps
       global_connect in pdn.tcl from joining a dont_touch cell's rails, so each spare's rails were nets of their
       own. Found by signoff's routed check on the first block with spares.
     - high
     - keep_spares.tcl adds the rail connections and runs global_connect before set_dont_touch
     - signoff run: routed LVS of the comparator
   * - R12
     - signoff's logic check wants every output of a cell with inputs to take two levels, so spare_1's HI and LO,
       constants of its own tie, can never pass it (tiehilo_1, with no inputs, passes).
     - medium
     - none possible in the cell; listed in signoff/pending as a tool row. The characteriser holds every constant
       output within 1 percent of its rail in every input state (32 for spare_1) and fails otherwise
     - tests/test_characterise.py (a level just past 1 percent either side, and the 32 states of spare_1)
   * - R13
     - decap_c counts all capacitance between the rails. About 1.1 fF of the 9.36 fF is the n-well junction and
       rail wiring that any four sites of a tied row carry, so decap_4 adds about 8.3 fF over fill_4. Found while
       comparing decap_c with Cox times the drawn gate area.
     - low
     - none: the row is the specification's, and the stretch is met as it is defined. Spread and mismatch, section Notes, says so
     - tests/test_spread.py (decap_c against the hand calculation)

Cases from a second review
--------------------------

A second review read the plan and the specification and simulated nothing. Each case that held for the plan is
below, with what we did about it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 27 33

   * - #
     - case
     - fix
     - status
   * - S1
     - A block narrower than 60 um gets no met4 strap, so its VPWR rails, 8.14 um apart with no well between them,
       are joined by nothing. LVS can still match by the common label.
     - every block of more than one row gets at least one VPWR and one VGND met4 strap with vias to every rail,
       whatever its width; 60 um stays the pitch for more straps
     - fixed: platform/elkora_hv/pdn.tcl sets at least one pair; signoff run: routed LVS and DRC of the
       comparator, whose core of 38.4 um gets one pair
   * - S2
     - spare_1 has output pins only and all five gate inputs on its tie's LO net, so a metal change cannot free
       and drive one input.
     - every gate input and output of spare_1 and its tie's HI and LO are pins; the block's netlist ties the inputs
       to the instance's own LO, so a metal change reroutes the block (first planned as met1 links inside the cell,
       changed after finding C6 below)
     - fixed: spare_1 has the twelve pins, and blocks/eq4 ties each spare's inputs to its own LO; signoff run:
       lvs of elkora__spare_1 and routed LVS of the comparator with two spares
   * - S3
     - Nothing compares delay or energy with the kit's cells, and an area equal to the kit's passes the locked
       goals, so a cell no better than the kit's ships signed off.
     - benches/anchors.sp measures each logic cell's rise and fall delay and internal energy at the kit's point
       (0.2 ns, 10 fF), and signoff/elkora.anchors.toml bounds them by the kit's figures at tt and ss; area goals
       there are strictly below the kit's
     - fixed; every figure that does not beat the kit is a row of signoff/pending with its value
   * - S4
     - The ff, sf and fs corners run only in ``make corners``, which neither ``make test`` nor a release calls,
       so inv_vm_frac can miss at sf while CI passes.
     - ``make test`` runs ``make corners`` and fails with it; the corners configuration takes its rows unchanged
       from the locked main limits
     - fixed: ``make test`` runs ``make corners``, whose configuration includes the main configuration and both
       locked limits files

Review of the changes to the plan
---------------------------------

The note Changes to the plan was given to a reviewer who had no part in it, with the plan and the locked limits only. The
reviewer ran Magic, netgen and ngspice on small layouts and decks of its own for findings C1, C2, C4, C5 and C8
(C3 and C8 in part), and reasoned about C6 and C7 without a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 52

   * - #
     - failing case
     - severity
     - what we did
   * - C1
     - The strict area goals cannot be met: inv_1, buf_2, nand2_1, nor2_1 and tiehilo_1 each need their target
       sites (buf_2 needs 2.89 um against 2.88 um for six sites), so five rows stay open and block every release.
     - high
     - kept. The second review asked that every figure that does not beat the kit be listed, and these five do not;
       the rows say why no site can be saved. Whether a release may stand on equal areas is the specification's
       call, not ours.
   * - C2
     - The kit's Liberty splits the load's CV^2 between rise and fall, so comparing edge by edge passes the rise and
       fails the fall whatever the design.
     - high in the review, none here
     - no change: benches/anchors.sp compares the energy of one rise plus one fall less CV^2, the same sum as the
       kit's rise plus fall figure, which the reviewer found to agree per cycle
   * - C3
     - inv_1 has the kit's device sizes, so a bound of "no slower than the kit" is decided by a few fF of wiring.
     - medium
     - not taken: the rows bound by the kit's figure without a tolerance, because a band would pass a cell no
       better than the kit's. The misses are listed with the sizing study's reasons.
   * - C4
     - decap_4 cannot have two gates 1.05 um long: both gate contacts must sit in the 0.41 um between the endcaps,
       0.21 um from the other gate, which takes 0.48 um of each device's far side. L = 0.875 um gives 6.8 fF at tt
       (6.74 to 6.87 fF over five corners); the 9 fF stretch is out of reach even at L = 1.105 um (8.46 fF).
     - medium
     - taken in another form: each gate runs off its diffusion at one end, so only one side of each device needs
       contacts and the other gate's contact pad sits beyond the diffusion. Both gates are 0.975 um long, and
       decap_c is 9.28 to 9.43 fF over the five corners (``make corners``), so the stretch row is met
   * - C5
     - decap_4's drains are not contacted, so Magic extracts each on a floating net of its own.
     - low
     - taken: each device has diffusion on one side of its gate only, contacted to its rail; signoff run: lvs of
       elkora__decap_4
   * - C6
     - spare_1's stubs are inside the cell, so cutting one in one instance needs a new master with its own views,
       and without a LEF pin OpenROAD cannot route to the freed pad.
     - high
     - taken: spare_1 brings every gate input and output and its tie's HI and LO out as li1 pins; the block's
       netlist ties the inputs to the same instance's LO, and a metal change reroutes the block
   * - C7
     - With one nand2 input freed and the other tied low, NAND(A, 0) = 1, so nand2 cannot serve as an inverter.
     - low
     - taken with C6: HI is a pin, so a metal change can tie the other input high
   * - C8
     - ``make corners`` has no line in the CI budget.
     - low
     - taken: ``make corners`` is a step of ``make test``, and its time is reported with the CI steps (20 s on
       8 cores)

Review of the first release
---------------------------

A review of the landed library (commit 4561b62) ran .ci/run on a clean clone, simulated the kit's own thick-oxide
layouts beside ours, routed three combinational blocks that the library was not tuned to, fed every entry point bad
input and drew 12 seeded mutants. Each item below names the failing case, what we changed and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - failing case
     - fix
     - covered by
   * - F1
     - The lock had gained signoff/elkora_5v.limits.toml and signoff/eq4.limits.toml, so every sign-off run failed
       its lock check.
     - the lock copied again into signoff/
     - signoff run: lock (``signoff lock`` passes)
   * - F2
     - signoff/pending did not name what the next release adds, so an empty list could be read as a finished
       release.
     - own-key rows for the three 5 V corners, the buffer drives and the clock-tree tie cell
     - signoff/pending, which CI prints
   * - F3
     - The rows against the kit used its published Liberty figures only, which its own layout does not reach in
       our bench (inv_1 rise 153.3 ps published, 172.3 ps simulated), so a cell no better than the kit's drawing
       could not be told from one that is.
     - 24 more rows in signoff/elkora.anchors.toml bound each logic cell's rise, fall and energy by the kit
       layout's figures at tt and ss, the worse of its two pins; every earlier bound is kept. nor2_1 misses four
       of them by 0.2 to 1.0 percent, listed in signoff/pending
     - signoff run: spec; tests/test_anchors.py holds each new bound to the kit layout's figure
   * - F4
     - Pending reasons blamed the rules for the 1.5 um p band, gave buf_2 2.93 um, and named only the published
       figures.
     - reasons rewritten: the p band as a template choice (n-well edge and tap strip across the VPWR edge), buf_2
       at 2.89 um with licon.5a, and every rise and energy row with the kit layout's own figure in the same bench
     - signoff/pending
   * - F5
     - With the system's Python 3.13 first on PATH, .ci/run stopped at pip install (externally-managed-environment).
     - ``make install`` makes build/venv over the first Python 3.11 that imports klayout ($PYTHON_EXE, python3.11,
       python3), installs into it and puts it first on PATH for every step; with no such Python it stops in one
       line
     - .ci/run on a clean clone with /usr/bin first on PATH
   * - F6
     - ``elkora.build --views views`` rewrote committed views before failing at a later cell; a zero rails pitch
       hung the build and the tap derivation; missing or garbled inputs ended in tracebacks; techlib nokit, a
       negative cell height, zero grids, a negative keep-out, an ignored tap distance and mismatch seeds on models
       without mismatch were accepted silently.
     - the build stages every view and moves it in only when all are built; the template, technology file,
       limits, bench and command lines are bounded on load, and each entry point reports a refusal in one line
       with a non-zero exit
     - tests/test_build.py, test_geometry.py, test_tech.py, test_taps.py, test_spread.py, test_characterise.py,
       test_models.py and test_datasheet.py, each limit with a value just past it
   * - F7
     - Mutant 04 of the draw measured the inverter threshold where V(Y) = 1.65 V in place of V(Y) = V(A), and
       nothing saw it (inv_vm_frac 0.4611 against 0.4588 at tt).
     - a second simulation of inv_1's threshold, the operating point of the inverter with its input tied to its
       output, compared with the bench at tt and ss within 2 mV; the mutant is the fault midrail_threshold, which
       moves the bench by 7.5 mV at tt and 13.0 mV at ss. Mutants 01, 05 and 10 (track pitch, PP.PTAPenclosure,
       M2.VIA1encOpposite) are each caught by one pytest case, which is kept
     - tests/test_threshold.py; signoff run: faults (midrail_threshold)
   * - F8
     - keep_spares.tcl stopped every block without spare_1; the block target and [routed] named blocks/eq4 and
       build/block only; the platform read the tt Liberty only; the README did not say how to start a block or
       size its core.
     - spares kept only where there are any; ``make block BLOCK=NAME`` into build/block/NAME and a [vars] block in
       signoff/elkora.toml for ``-D block=NAME``; a CORNER setting in the platform; README section A new block
     - tests/test_platform.py (a 4-bit parity block without spares routed, eq4 floorplanned at ss, an unknown
       corner refused)

Findings of the second round's review
-------------------------------------

The review of the second round's plan (Design review of the plan, section Second round) is taken as it stands.
Each finding names the part of the work that brings its test.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - finding
     - part that brings its test
   * - T1
     - Antenna repair alone leaves the comparator without a diode_2, so the routed check's uses item fails.
     - antenna views: the port diodes stay beside repair_antennas; signoff run: routed (uses) and the block's
       antenna check
   * - T2
     - An [[allow]] for the spares' unloaded outputs matches no finding and fails its own item.
     - the comparator as a block: signoff/eq4.toml lists only id[0] and id[1]; signoff run signoff/eq4.toml:
       structure
   * - T3
     - tap_1's n strip crosses the shared VPWR edge and holds every p diffusion to 3.715 um, so a raised p band
       needs a tap drawn inside its row.
     - the row template study: the candidate with a raised band carries such a tap, with its tap distance, XOR and
       latch-up redone; signoff run: drc and abutment of every candidate
   * - T4
     - nand2_1's energy row and a 5 percent rise gain can exclude each other.
     - the row template study: sizes per cell, and the note shows the trade with figures where they conflict
   * - T5
     - Three corners of characterisation on 2 cores take about 15 minutes, set by spare_1.
     - Liberty at ff_n40C_3v60: spare_1's arcs take only their own gate's side states; the CI step times in the
       closing note

Body pins and antenna views
---------------------------

Running the routed comparator through signoff's block kind on a platform of our views showed two defects that the
cells-kind checks could not see. The configuration signoff/eq4.toml, run on the views of commit 313cf7a with
``--only lvs,antenna,placement,routing,grid``, failed these two and passed the rest.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - failing case
     - fix
     - covered by
   * - B1
     - lvs inside every cell with devices: the n-well and substrate of a tapless cell were nets of their own, while
       the schematics tied the bodies to VPWR and VGND.
     - body pins VPB and VNB on every cell with devices, in the schematic, layout, LEF, Liberty and Verilog; the
       platform's global_connect joins them to VPWR and VGND
     - signoff run signoff/eq4.toml: lvs (16 of 16); signoff run: lvs, lef, liberty, logic, arcs, routed
   * - B2
     - antenna: the technology LEF had lost the kit's antenna rules and no pin had an antenna area, so the platform
       skipped repair and put a diode on every input port, which stopped dense blocks ("no free run ... for the
       diode of N60").
     - the kit's antenna model, ratios and thicknesses in tech/sky130A.json and the technology LEF; ANTENNAGATEAREA
       and ANTENNADIFFAREA traced from the drawn shapes; repair_antennas with diode_2; a port that finds no free
       run gets no diode and is named
     - signoff run signoff/eq4.toml: antenna; tests/test_lef.py (the rules against the kit's technology LEF, the
       areas by hand); tests/test_platform.py (repair under tightened rules); ``make dense``

The plan for this change (Changes to the plan, sections Body pins and Antenna views) was given to one reviewer with
no part in it, with the requirement only. The reviewer built the plan as a prototype in a scratch folder and ran
Magic, netgen, OpenROAD, the flow and signoff on it, and found no fault in the pins. Its findings and what we did:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - failing case
     - severity
     - what we did
   * - G1
     - An ANTENNAGATEAREA of 0 on an input makes check_antennas drop the pin in silence, and the plan asked for a
       gate area on diode_2's DIODE, which has no gate.
     - medium
     - the LEF writer writes a gate or diffusion area only where it is above zero, refuses an output with no
       diffusion and a pin with neither; DIODE gets ANTENNADIFFAREA only (tests/test_lef.py)
   * - G2
     - Only inv_1's A was checked by hand, while shared and split diffusion is where tracing goes wrong.
     - medium
     - hand values for nand2_1's Y, buf_2's X and n1 and spare_1's LO, the series node on no pin, and every
       net's gate area against its schematic (tests/test_lef.py)
   * - G3
     - No block makes repair_antennas insert a diode, so the diode's selection, legalisation and connection never
       run.
     - medium
     - tests/test_platform.py routes the comparator with side-area ratios a hundredth of the kit's; repair
       inserts 14 diodes and check_antennas finds no violation after detailed routing. The reviewer's long-route
       case at the kit's own ratios was not built.
   * - G4
     - A missing THICKNESS only warns (ANT-0013) and weakens the check.
     - low
     - the technology LEF writer refuses a missing or non-positive thickness, and the comparison with the kit
       covers thickness (tests/test_lef.py)
   * - G5
     - The technology file could not hold ratios and tables, and NW had no pin layer for the VPB label.
     - low
     - the ANTENNA group is read in um with no gamma and compared with the kit's technology LEF, not Magic's
       rules; NW_pin at 64/16, the kit's WELLPIN layer
   * - G6
     - The technology file's fault patches applied only with fuzz.
     - low
     - every patch in tests/faults made again, each applying with no fuzz
   * - G7
     - The requirement names met5, and our stack ends at met4.
     - low
     - rules on li1 to met4 and mcon to via3; the tests and README say why met5 and via4 carry none
   * - G8
     - repair_antennas skips a net that already has a diode, so a port net cannot be repaired.
     - low
     - stated in the README; the port diode raises the net's met1 limit to about 2750 times its gate area
   * - G9
     - The dense runs' utilisation was ambiguous (the flow's and signoff's differ) and a dense core holds no decap.
     - low
     - the README gives signoff's utilisation_pct for each committed run, and says a core that full cannot be
       the library's routed block

The comparator as a block
-------------------------

A trial run of the landed comparator through signoff's block kind, before this work, passed size, equiv, rtl,
parasitics, slack, electrical, constrained, placement, routing, grid and drc. Each check that failed there, or in our
own first whole run of signoff/eq4.toml, is below with what fixed it. All are covered by ``signoff run
signoff/eq4.toml``, which ``make test`` runs whole.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - failing case
     - fix
   * - E1
     - lvs and antenna, inside each cell and on the routed wires.
     - body pins and antenna views, rows B1 and B2 above
   * - E2
     - corners: "0 fast ones with min RC", because the library had no fast Liberty.
     - Liberty at ff_n40C_3v60, characterised like tt and ss and simulated again by the cells-kind arcs check;
       signoff/eq4.toml gives our Liberty at all three corners, and the platform's flow repairs and times the block
       at all three (CORNERS)
   * - E3
     - sdc: no derate, no uncertainty, and input and output delays of 6 ns for both -min and -max against the
       budgets [0.1, 6.0] and [0.0, 6.0].
     - the SDC sets derates of 5 percent early and late, uncertainties of 0.05 ns (hold) and 0.2 ns (setup), and
       -min and -max delays at the budgets' ends
   * - E4
     - structure: id[0] and id[1] are constant outputs and were not listed.
     - both are listed under [[allow]] with their reason, and nothing else is (finding T2)
   * - E5
     - design: the platform was named elkora_hv, where signoff wants the kit (sky130hd) of the variant.
     - design.json names sky130hd; the variant lies in [platform] and [[corner]]
   * - E6
     - coverage: the RTL has no procedure, so toggles count, and the spares' LO ties never toggle.
     - spare_lo is excluded with its reason; the constant bits of id are not counted by the check
   * - E7
     - crossings: the check stops with "no clock of the SDC reaches a register", as the comparator holds none.
     - none possible in the design; a 'tool:' row of signoff/pending, with tests/test_block.py holding every cell
       of the Liberty free of state in its place
   * - E8
     - record: runs/signoff.csv had no row for the comparator.
     - the figures recorded once with ``--record`` and committed

The row template
----------------

The study of the row's n/p split (the note Row template) kept today's bands, with nor2_1 resized and the diffusion
ends and series nodes cut to their least. Before the adopted library was built into the views, one reviewer with no
part in it, given its statement and the kit's rules only, worked a built copy through Magic (drc full), KLayout and
netgen: every ordered pair of cells side by side in both mirrors, 288 three-row stacks with every cell above and
below every other across both rails, random arrays with fixed seeds, the same arrays as Magic writes them from the
.mag views, the pins' access points, tapcell's pattern at 14.4 um and the routed comparator at three densities.
None of these found a DRC or LVS fault in the cells. Its findings and what we did:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - failing case
     - severity
     - what we did
   * - V1
     - The dense comparator in a core of 47 sites routed with no diode on input b[3], silently; the same core with
       the first release's nor2_1 placed all eight.
     - medium
     - the copy reviewed had nor2_1's new layout with its old Liberty; with the views made again all eight are
       placed. The committed dense case keeps a site of room (48 sites, 91.2 percent) and ``make dense`` now fails
       when a port gets no diode
   * - V2
     - The reviewed copy's Liberty, Verilog, README and pending rows still gave nor2_1 at 0.73 and 1.48 um, and
       four pending rows no longer failed.
     - medium
     - the views made again with ``make views`` at all three corners, the README and signoff/pending rewritten,
       and the whole sign-off run on the adopted library
   * - V3
     - Where Magic writes GDS from the .mag views, hvi at the outer edge of an array beside a tap differs from the
       core's GDS by pieces 0.045 to 0.13 um past the array; single cells match, and neither DRC deck flags it.
     - low
     - left as it is: the flow streams the core's GDS, the XOR test holds each cell, and the difference lies
       outside the block's rows
   * - V4
     - Magic warns that a mask-hint property is not divisible by four, though every hint holds a multiple of four
       values and the GDS it writes is right.
     - low
     - left as it is; the XOR test compares the GDS Magic writes with the core's on every layer
   * - V5
     - spare_1 keeps 0.285 um diffusion ends, so the 0.265 um rule holds only for the cells built with the shared
       row primitive.
     - note
     - stated in the README; spare_1's gates are not compared with the kit

Review of the second release
----------------------------

A review of main at commit 5950020 ran .ci/run on a clean clone (green), simulated the pending figures a second
way, routed three combinational blocks the library was not tuned to, tried ``make`` as a new user would, fed 79 bad
inputs to the entry points and drew 12 seeded mutants. Each item below names the failing case, what we changed and
what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - failing case
     - fix
     - covered by
   * - S1
     - The lock had gained signoff/eq4_5v.limits.toml, signoff/pwm8.limits.toml and the corner ff_n40C_5v50, so
       every sign-off run failed its lock check.
     - the lock copied again into signoff/
     - signoff run: lock
   * - S2
     - A decap_4 whose VPWR sat on a node of its own in benches/rowcells.sp drew 0 pA, as a sound decap does, and
       every row passed.
     - benches/rowcells.sp measures the capacitance that decap_4 shows its own supply at 1 MHz; our row
       decap_supply_c needs 6 fF (9.27 to 9.44 fF sound, 3.30 to 3.51 fF with the supply cut off)
     - signoff run: spec; the fault decap_vpwr_open
   * - S3
     - The platform's GDS layer map could write a met3 pin on met2's number, and every flow, drc, lvs and routed
       check still passed.
     - tests/test_layer_map.py holds every line of elkora_hv.map to tech/sky130A.json (and its text lines to the
       kit's text datatype)
     - that test; the fault map_met3_pin_on_met2
   * - S4
     - A tie current source wired the wrong way round gave a negative drop, which the locked rows (a maximum only)
       let pass. We also found that signoff does not fail such a figure, though its manual says that a figure
       meeting a lone maximum only by being negative fails: ``signoff run --only spec`` on the planted bench
       printed "pass tie_hi_drop: -0.00685 V (at most 0.05)".
     - our own rows tie_hi_drop_floor, tie_lo_rise_floor and their mismatch rows hold both offsets at 0 or above
     - signoff run: spec; the fault tie_hi_source_reversed
   * - S5
     - fastroute.tcl's layer range was seen only by the antenna-repair test.
     - a reader of fastroute.tcl holds its layers and adjustment to config.mk's routing layers
     - tests/test_platform.py, test_fastroute_*
   * - S6
     - ``make cells`` and ``python -m elkora.build`` accepted via1 on 69/44, an NDIFF contact enclosure of 0 and a
       techlib naming the kit nokit, which ``python -m elkora.tech check`` refuses.
     - the build runs the same check first and draws nothing from a refused file. The fault li_space_narrow,
       whose patched file the check refuses, is drawn by tests/faults/build_unchecked.py through the build
       function, and drc still catches it
     - tests/test_build.py, test_build_refuses_what_the_tech_check_refuses; signoff run: faults
   * - S7
     - ``python -m elkora.netlist`` wrote the views of the cells before one it then failed on.
     - every cell is rendered before any file is written
     - tests/test_netlist.py, test_run_failing_on_a_later_cell_writes_nothing
   * - S8
     - ``make views`` replaced views/mag before extraction, so a failing extraction left views/ half new.
     - extraction reads the freshly built CDL (``-D cdl=build/views/cdl``) and views/ is written only after every
       step has passed
     - tests/test_build.py, test_failing_step_of_make_views_leaves_views_as_they_were
   * - S9
     - A template band that inverts a rectangle was refused without naming its key or the cell; ``tech check``
       with PDK_ROOT unset gave a traceback; ``make block BLOCK=nosuch`` and a missing PDK_ROOT failed deep in the
       flow; xor printed its errors on stdout.
     - each is refused in one line on stderr, naming what is wrong
     - tests/test_build.py, test_tech.py, test_platform.py (test_block_refuses_before_anything_is_built) and
       test_xor.py
   * - S10
     - No library folder could be handed to another flow: the platform found its views only through the
       repository.
     - ``make library`` writes build/library/elkora_hv with every view and the platform, which finds its views
       inside the folder; Verilog views have include guards and ``default_nettype none``
     - tests/test_library.py routes the comparator from a copy of the folder with only FLOW_HOME and PDK_ROOT
       set; tests/test_verilog.py
   * - S11
     - CORE_UTILIZATION stopped global placement at 125 and 134 percent (GPL-0301), and the flow's parasitics put
       the comparator's worst path at ss 14 percent above signoff's extracted one (12 percent on its dense run).
     - the platform sizes the core for port buffers, input diodes and taps on the track grid; setRC.tcl is fitted
       to signoff's extraction of both runs, which puts the ratio at 1.011 and 0.996
     - tests/test_platform.py (test_block_floorplanned_from_utilization_is_routed); ``python -m
       elkora.correlation``, which make test runs on the comparator, with tests/test_correlation.py
   * - S12
     - The datasheet showed nand2_1's fall energy as -7.843 fJ with no word on it; Liberty could write ``-0``;
       decap_4.v claimed specify delays it lacks; benches/anchors.sp did not say how it runs; the note Row template
       did not say that its 5 percent bound holds for one p finger.
     - the datasheet gives the energy a cycle (rise plus fall) and says why an edge can read negative; number()
       writes 0; the header of a model without arcs says so; the bench names ``signoff sim``; the note says it
     - tests/test_datasheet.py, test_liberty.py and test_verilog.py

The findings N1 to N5 of the third round's review (Design review of the plan, section Third round) bring their
tests with the issues that build their parts.

.. list-table::
   :header-rows: 1
   :widths: 5 55 40

   * - #
     - finding
     - test, and the issue that brings it
   * - N1
     - The routed check needs every cell, and nothing places the drives and registers in the comparator.
     - the registered block pwm8 with a spare bank of each drive and flip-flop, and a test comparing the routed
       block's masters with the [[cell]] list (issues Drives and Registers)
   * - N2
     - This ORFS reads CTS_BUF_LIST, CTS_CLUSTER_SIZE and CTS_CLUSTER_DIAMETER and takes the clock slew limit from
       the buffer's max_transition, so a default tree misses signoff's 150 ps.
     - a flow test of the worst clock-pin slew at tt (issue Clock tree)
   * - N3
     - Characterisation as it was would pass CI's budget once the corners and cells are added.
     - build/char/budget.csv, printed by every characterisation, and the budget table in the README (the
       characteriser made three times cheaper: 380 against 1974 core-seconds for three corners; issue
       Characterisation three times cheaper)
   * - N4
     - ff_100C_5v50 is barely faster than typical, so hold at 5 V is timed at ff_n40C_5v50.
     - signoff/eq4_5v.toml's fast corner (issue 5 V characterisation)
   * - N5
     - A buffer's rise and fall pull apart with its first stage's threshold at slow input ramps.
     - the rise-fall match of clkbuf_4 bounded up to 0.3 ns, and the duty-cycle check at pwm8's register pins
       (issue Clock tree)

Faults found after the third round's landing
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 60 35

   * - #
     - fault
     - test
   * - D1
     - Register table steps of up to 375 ps missed the latch's flip inside a 5 ns clock ramp; dfrtp_1's CLK to Q
       rise at ff_n40C_5v50 was 7.6 percent short. Steps now stop at 25 ps.
     - tests/test_register.py, 5 ps steps
   * - D2
     - The README said both flops come up with Q at 1; that was the level benches/powerup.sp forces with its
       mid-rail ``.ic``. Q's power-up level is not defined; the README says to clear a register that needs one.
     - none: a document change
