Design review
=============

The plan was reviewed before layout started. Each finding below names the failing case, what we changed, and the
test or run that covers it now. A finding whose part is not built yet names the part that will bring its test.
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
     - not built yet: the platform brings the tests of the distance function and signoff's routed DRC
   * - R2
     - diode_2 in 2 sites puts two abutted diodes 0.67 um apart, under Magic's MV N-diode spacing of 1.07 um; a
       diode drawn edge to edge sits 0.15 um from inv_1's diffusion (diff/tap.15a).
     - high
     - diode_2 takes 3 sites, one diode at most 0.37 um wide, 0.535 um from each side edge
     - not built yet: diode_2 brings signoff's drc and abutment with every cell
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
     - set_dont_touch on the spares before floorplan; decap_4 and diode_2 placed by our own step before the fillers
     - not built yet: the comparator block brings signoff's routed check
   * - R9
     - The reference device map has no diode and renames w, l and nf, which the kit's subcircuits do not take.
     - medium
     - ndio_hv maps onto sky130_fd_pr__diode_pw2nd_11v0 with area and perim; the property map keeps w, l and nf
     - tests/test_netlist.py (rendering); signoff's lvs of every cell; diode_2 brings its lvs and the
       hand-calculation test of its capacitance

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
     - not built yet: the platform's pdn.tcl brings it, and signoff's routed check on the comparator; listed in
       signoff/pending
   * - S2
     - spare_1 has output pins only and all five gate inputs on its tie's LO net, so a metal change cannot free
       and drive one input.
     - each gate input of spare_1 gets its own li1 pad on a track crossing, tied to LO by its own met1 link that a
       metal change can cut; the datasheet names the links
     - not built yet: spare_1 brings it; listed in signoff/pending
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
     - not built yet: the spread bench brings it; listed in signoff/pending
