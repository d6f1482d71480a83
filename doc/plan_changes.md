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
