# Changes to the plan

These are the places where Elkora departs from the plan it started from, or fills in what the plan left open. The
first two were built before they were reviewed. All of them were then given to one reviewer with no part in
them, together with the plan and the locked limits only. That reviewer ran Magic, netgen and ngspice on five of
the findings and reasoned about the rest, and the findings are in the Design review, section Review of the changes
to the plan.

## Row-edge implant bands (built)

Every cell carries psdm from y = -0.21 to 0.21 um and nsdm from 3.86 to 4.28 um, edge to edge, besides the n band
(0.21 to 1.885 um) and the p band (1.885 to 3.86 um) of the plan. These are the extents of the tap's own strip
implants as Magic grows them, so two taps a site apart, or in the two rows that share a rail, no longer leave a
0.23 um gap between their implants (nsdm.1, psdm.1). Magic derives no implant there in a cell without a tap, and the
bands are written as MASKHINTS so that the GDS Magic writes carries them.

## Rows against the kit (built)

benches/anchors.sp measures the rise and fall delay and the internal energy of each logic cell at 0.2 ns input
slew and 10 fF load, on the extracted netlists, and signoff/elkora.anchors.toml bounds them by the kit's
thick-oxide figures at the same corner. Area goals there are strictly below the kit's areas. A miss is a row of
signoff/pending.

## Power straps of a block

Every block of more than one row gets at least one VPWR and one VGND met4 strap, with vias to every met1 rail of
its net, whatever its width. Wider blocks get more straps at a pitch. This joins the VPWR rails, which lie 8.14 um
apart with no well between them, by metal.

## Corners in CI

`make test` runs `make corners`, the spread rows over ff_n40C_3v60, sf_025C_3v30 and fs_025C_3v30, and fails
with it. signoff/elkora_corners.toml includes both locked limits files, so the rows are the main file's.

## decap_4

Four sites. One thick-oxide nfet in the n band with its gate on VPWR and its diffusion on VGND, and one
thick-oxide pfet in the p band with its gate on VGND and its diffusion on VPWR. Each gate runs off its diffusion at
one end, past it by the poly overhang, so each device has diffusion and contacts on one side of its gate only. The
other gate's contact pad then sits beyond the diffusion, and both gates are 0.975 um long over the full band width
(1.01 um n, 1.5 um p). The n gate's contact is strapped in li1 up to VPWR across the p device's VPWR strap, and the
p gate's down to VGND, so no li1 crosses a net of its own. The first layout, with both sides of each gate
contacted and 0.86 um gates, gave 6.8 fF at tt and 3.3 V. The drawn cell gives 9.36 fF, so the 9 fF stretch is met
(Spread and mismatch, section Figures).

## diode_2

Three sites. One sky130_fd_pr__diode_pw2nd_11v0, an n diffusion 0.37 um wide in the n band and 0.535 um from each
side edge, so two abutted diodes are 1.07 um apart. Its cathode is the DIODE pin on li1 at a track crossing; its
anode is the substrate, tied to VGND by the row's taps.

## spare_1

At most 16 sites. One inverter, one nand2, one nor2 and one tie (7 n and 7 p devices) on one n and one p diffusion
row with seven gate columns: inv, nand2 A and B, nor2 A and B, then the tie's two columns. The rows break where two
neighbours share no net (the n row twice, the p row once), which makes the row about 7.2 um, 16 sites.

Every gate input and output and the tie's HI and LO are li1 pins on track crossings. The block's netlist ties each
input to LO of the same instance, so the outputs sit at a constant 1 until a metal change reroutes the block: an
input is freed by cutting its route to LO and driven from the new net, and HI lets a nand2 input be tied high so
that the nand2 serves as an inverter.

## Body pins (built)

Our cells have no taps, so inside a cell the n-well and the substrate are nets of their own until the row's taps
join them to VPWR and VGND. Every cell with devices (decap_4, diode_2, tiehilo_1, inv_1, buf_2, nand2_1, nor2_1,
spare_1) therefore gets the kit's body pins VPB (n-well) and VNB (substrate).

- Schematics put every p body on VPB and every n body on VNB, and diode_2's anode on VNB. The ports follow the
  signal pins as VGND VNB VPB VPWR.
- Each layout carries a VPB port label on its n-well band and a VNB port label on a small pwell marker in the
  substrate below the n diffusion, as diode_2's substrate label does today. tap_1 and the fills keep VGND and VPWR
  only, because tap_1 contacts the well and substrate to the rails itself and the fills have no device.
- The LEF gives VPB on nwell (USE POWER) and VNB on pwell (USE GROUND), with the cell's well and marker rectangles
  and no SHAPE ABUTMENT.
- The Liberty gives VPB and VNB as pg_pins of pg_type nwell and pwell with physical_connection device_layer, the
  rails as related_bias_pin, and voltage maps at vdd and 0.
- The Verilog models carry VPWR, VGND, VPB and VNB under USE_POWER_PINS, as the kit's do.
- The characteriser, the benches and signoff's cell entries tie VPB to VPWR and VNB to VGND.
- The platform's supplies.tcl joins VPB to VPWR and VNB to VGND in global_connect.

## Antenna views (built)

- tech/sky130A.json gains a rules group ANTENNA holding the kit's antenna model, ratios and metal thicknesses, as
  the kit's sky130_fd_sc_hd technology LEF gives them, for every layer of our stack (li1 to met4 and mcon to
  via3). The technology LEF writes them on each layer. A test compares the written rules with the kit's
  technology LEF under PDK_ROOT, and a copy with one ratio changed must fail it.
- The cell LEF gives ANTENNAGATEAREA on every input pin, the area of poly over diffusion of the pin's net, and
  ANTENNADIFFAREA on every output pin and on diode_2's DIODE, the area of the diffusion pieces between gates that a
  licon of the pin's net contacts. Both come from the drawn shapes. inv_1's A is 0.5 x (0.75 + 1.5) = 1.125 um2.
- The platform runs repair_antennas with elkora__diode_2 (CLASS CORE ANTENNACELL) after global and detailed
  routing. repair_antennas takes only a cell that may be used, so diode_2 is no longer dont_use. The diode
  on every input port stays, because the wire that reaches a port from outside the block is not seen, and the
  routed check wants at least one diode_2 and one decap_4 in the block. Neither stops the flow when no free run
  fits: a port diode goes in the nearest run that fits, and the flow names the ports that got none.
- A block-kind configuration of the comparator (kit sky130hd, a [platform] of our technology and cell LEF, GDS
  and CDL, our Liberty under [[corner]]) checks lvs, antenna, placement, routing and grid on build/block/eq4, and
  on two dense runs of the comparator in `make dense`.

## Row template (built)

The study of the row's n/p split (the note Row template) kept the plan's bands: a lowered n-well edge, a tap drawn
inside its row and both together met no more of the rows against the kit, because the kit's energy rows stop every
p device near 1.5 to 1.6 um. What changed with it is below the template: a diffusion row ends 0.265 um past its last
gate (licon.5a along the row), an uncontacted series node is 0.25 um with the poly bridging gates that no longer line
up, nor2_1 is 0.75 and 1.49 um, and every signal pin of a cell of three or more sites holds two access points.
