# Row template

We studied where the row's n/p split should lie, built four whole libraries to compare, and kept today's bands.
Each candidate met the kit's rows no better than today's, and the one that matched it lowers the n-well edge and
shrinks the antenna diode. This note gives the candidates, how their cells were sized, the figures of each, and
why no candidate is 5 percent faster than the kit's own layout on rise.

## Candidates

| candidate | n band (um) | n-well edge (um) | p band (um) | tap | diode_2 diffusion (um2) |
|---|---|---|---|---|---|
| today | 0.535 to 1.545 | 1.885 | 2.215 to 3.715 (1.5) | n strip across the VPWR edge | 0.37 x 1.01 = 0.3737 |
| A | 0.535 to 1.285 | 1.625 | 1.955 to 3.715 (1.76) | as today | 0.37 x 0.75 = 0.2775 |
| B | 0.535 to 1.545 | 1.885 | 2.215 to 3.835 (1.62) | n tap inside the row | 0.3737 |
| A and B | 0.535 to 1.335 | 1.675 | 2.005 to 3.835 (1.83) | n tap inside the row | 0.37 x 0.80 = 0.296 |

Each candidate is a patch in study/row_template (today.patch, A.patch, B.patch, AB.patch) on top of the library as
it stands, with the band values, decap_4 and diode_2 filling their bands, and the logic cells' sizes below.
`python -m elkora.study today A B AB` copies the project for each into build/study/NAME, applies the patch, builds
every cell and runs `signoff run signoff/elkora.toml --only drc,abutment,lvs,pex,lef,original,spec` (tt, ss and
ff) and `signoff run signoff/elkora_corners.toml --only spec` (all five corners). It counts the kit rows met and
names every row that today's library meets and the candidate does not.

What B needs and what binds it:
- The n tap is 0.21 by 0.41 um (x = 0.135 to 0.345 um, y = 3.325 to 3.735 um) in one site, with its nsdm from
  3.20 to 3.86 um and the full site wide, and every cell carries psdm from 3.86 to 4.28 um across the VPWR edge
  in place of today's nsdm band. A 0.23 um tap topped at 3.945 um under psdm that stopped at the edge left
  abutted and mirrored taps 0.25 um apart (diff/tap, 0.27 um) and nsdm and psdm meeting at a corner.
- The p band's top is held to 3.835 um by poly, not by the tap: a gate's 0.13 um endcap must keep half of the
  0.21 um poly space from the VPWR edge against the mirrored row's gates. 3.84 um failed abutment on poly
  spacing. The other limits lie higher (p diffusion to the mirrored p diffusion 3.92 um, to the mirrored n tap
  4.135 um).
- tapcell's distance stays 14.4 um; the worst diffusion lies 14.687 um from a contact of its well (today
  14.608 um), a row start served by the mirrored row's tap.

## Sizing

Each logic cell was sized per candidate at the kit's point (0.2 ns, 10 fF), with benches/anchors.sp on the
extracted layout at tt and ss (`signoff sim signoff/elkora.toml anchors`, each size built and extracted), for its
slower edge while keeping every row that today's library meets. The rows that bind are the energies, against
both the kit's published Liberty and its layout, and the fall delays against its layout:

| step at tt (today's rows) | rise | fall | energy |
|---|---|---|---|
| inv_1, p 1.5 to 1.6 um | -5.4 ps | +0.9 ps | +1.0 fJ |
| inv_1, n 0.75 to 0.77 um | +0.2 ps | -2.5 ps | +0.3 fJ |
| nand2_1, p 1.5 to 1.6 um | -6.0 ps | +1.4 ps | +1.2 fJ |
| nor2_1, p 1.5 to 1.55 um | -5.4 ps | +1.0 ps | +1.2 fJ |
| nor2_1, n 0.74 to 0.75 um | +0.2 ps | -1.3 ps | +0.1 fJ |

| cell | today | A | B, A and B |
|---|---|---|---|
| inv_1 | n 0.75, p 1.5 | n 0.75, p 1.6 | n 0.76, p 1.6 |
| nand2_1 | n 0.75, p 1.5 | n 0.75, p 1.55 | n 0.76, p 1.56 |
| nor2_1 | n 0.75, p 1.49 | n 0.75, p 1.49 | n 0.75, p 1.49 |
| buf_2 | n 0.75, p 1.2 | n 0.75, p 1.2 | n 0.75, p 1.2 |

- inv_1 fills today's p band. In A its fall against the kit's layout (145.60 ps) stops p at 1.6 um (145.5 ps);
  1.62 um gives 145.7 ps. A can give it no more n, because A's n band ends at 1.285 um. With n 0.77 and p 1.64 um
  in B the rise reaches 164.2 ps, but the energy, 34.90 fJ, passes the kit layout's 34.61 fJ.
- nand2_1's inputs are symmetric in the bench's worst-pin figures: the pin at the VGND end of the n stack gives the
  slower rise and the larger energy, the other the slower fall, whichever is named A, so the order stays. Its
  series node is now 0.25 um, the least diffusion past a gate, with the poly bridging gates that no longer line
  up (it was 0.28 um, the contacted width). Its fall against the kit's layout (200.20 ps) and energy (50.50 fJ)
  stop p near 1.55 um.
- nor2_1 at 0.73 and 1.48 um missed all four of its rise and fall rows against the kit's layout. At 0.75 and
  1.49 um it meets them at tt and ss (264.3 against 264.67 ps, 164.5 against 165.41 ps) and keeps the kit's
  published energy row (55.44 against 55.69 fJ); at p 1.5 um that row is left with 0.01 fJ, and at 1.52 um it is
  lost. A wider p band cannot help it.
- buf_2's slower edge is fall, which moves by 1 percent from n 0.75 to 0.85 um while its energy rises 6.6 fJ
  toward the kit's 166.07 fJ, so it keeps its sizes.

## Figures

From `python -m elkora.study today A B AB` on commit 506c137 with the patches of commit b3b35c6. Rise, fall and
energy are benches/anchors.sp at 0.2 ns and 10 fF, the worse of two pins; the percentage is how much faster than
the kit's layout in the same bench.

| figure | today | A | B | A and B |
|---|---|---|---|---|
| inv_1 rise, tt / ss (ps) | 171.3 (0.6%) / 207.5 (0.6%) | 165.9 (3.7%) / 200.2 (4.2%) | 166.2 (3.5%) / 200.5 (4.0%) | 166.2 (3.5%) / 200.5 (4.0%) |
| inv_1 fall, tt / ss (ps) | 144.6 / 185.8 | 145.5 / 186.8 | 144.4 / 185.4 | 144.4 / 185.4 |
| inv_1 energy, tt / ss (fJ) | 33.04 / 25.96 | 34.01 / 26.66 | 34.37 / 26.95 | 34.37 / 26.95 |
| nand2_1 rise, tt / ss (ps) | 185.3 (0.5%) / 227.0 (0.6%) | 182.2 (2.2%) / 222.7 (2.5%) | 182.0 (2.3%) / 222.4 (2.6%) | 182.0 (2.3%) / 222.4 (2.6%) |
| nand2_1 fall, tt / ss (ps) | 199.0 / 273.8 | 199.7 / 274.8 | 198.2 / 272.3 | 198.2 / 272.3 |
| nand2_1 energy, tt / ss (fJ) | 48.92 / 39.93 | 49.49 / 40.39 | 50.08 / 40.86 | 50.08 / 40.86 |
| nor2_1 rise, tt / ss (ps) | 264.3 (0.1%) / 352.6 (0.1%) | 264.3 (0.1%) / 352.6 (0.1%) | 264.8 (0.0%) / 353.3 (-0.1%) | 264.8 (0.0%) / 353.3 (-0.1%) |
| nor2_1 fall, tt / ss (ps) | 164.5 / 211.2 | 164.5 / 211.2 | 164.7 / 211.5 | 164.7 / 211.5 |
| nor2_1 energy, tt / ss (fJ) | 55.44 / 45.91 | 55.44 / 45.91 | 55.71 / 46.14 | 55.71 / 46.14 |
| buf_2 rise, tt / ss (ps) | 220.0 / 292.0 | 220.0 / 292.0 | 221.3 / 293.7 | 221.3 / 293.7 |
| buf_2 fall, tt / ss (ps) | 252.4 / 324.4 | 252.4 / 324.4 | 253.7 / 326.2 | 253.7 / 326.2 |
| buf_2 energy, tt / ss (fJ) | 159.34 / 128.11 | 159.34 / 128.11 | 160.75 / 129.31 | 160.75 / 129.31 |
| decap_c at tt, ss, ff, sf, fs (fF) | 9.36 9.28 9.43 9.35 9.36 | 9.41 9.34 9.48 9.40 9.41 | 9.73 9.65 9.81 9.72 9.73 | 9.77 9.69 9.84 9.76 9.77 |
| inv_vm_frac at sf | 0.4227 | 0.4273 | 0.4264 | 0.4264 |
| diode_2 diffusion (um2) | 0.3737 | 0.2775 | 0.3737 | 0.296 |
| drc, abutment, lvs, pex, lef, original | pass | pass | pass | pass |
| kit rows met, of 48 | 41 | 41 | 38 | 38 |
| rows that today's library meets, lost | none | none | nor2_1's rise against the kit's layout at tt and ss, its published energy at tt | as B |

B draws the p devices 0.12 um higher, so the li1 from each n drain to its p drain is longer by as much. That adds
0.3 fJ and 0.5 ps to nor2_1, which then misses the kit layout's rise (264.8 against 264.67 ps) and the published
energy (55.71 against 55.69 fJ); no size of nor2_1 meets both with its fall row (0.74 um of n saves the energy and
loses the fall at 166.1 ps). Every spread row holds at all five corners in all four.

Things that no longer fit when the cells fill the wider bands: inv_1's input has no met1 track between the rows at
p 1.76 um in A, and the li1 bars of buf_2, nand2_1 and nor2_1 short or come under 0.17 um when the p devices fill
1.71 or 1.76 um. The energy rows stop every cell well short of those widths, so none of the four libraries needed
them.

## Choice

today and A meet the most kit rows, 41 of 48, and lose none; B and A and B lose three. Between today and A the
larger diode_2 decides: today's 0.3737 um2 against A's 0.2775 um2. We therefore keep today's bands, with nor2_1 at
0.75 and 1.49 um, the 0.265 um diffusion ends and the 0.25 um series nodes. A would make inv_1 3.7 to 4.2 percent
and nand2_1 2.2 to 2.5 percent faster than the kit's layout on rise, at 1.0 and 0.6 fJ more energy, but wins no
row.

## The 5 percent rise

No candidate is 5 percent faster than the kit's own layout on rise for inv_1, nand2_1 and nor2_1 at tt and ss
without losing a row that today's library meets:
- inv_1 needs 163.7 ps at tt. p 1.64 um gives 163.8 ps but a fall of 145.8 ps against the kit layout's 145.6 ps;
  adding n for the fall (0.77 um) raises the energy to 34.90 fJ against the kit layout's 34.61 fJ.
- nand2_1 needs 177.0 ps at tt, about p 1.65 um, where the fall passes the kit layout's 200.20 ps (p 1.6 um
  already gives 200.4 ps) and the energy comes to its 50.50 fJ.
- nor2_1 needs 251.4 ps at tt, about p 1.61 um, where its energy was 58.1 to 58.4 fJ (n 0.73 and 0.75 um, in the
  first sweep, before the 0.265 um ends) against the kit's published 55.69 fJ and its layout's 56.89 fJ.

Each of our cells spends 1.0 to 2.4 fJ for every 0.1 um of p, and today's cells are within 0.25 to 1.6 fJ of the
kit's energy rows, so the energy rows, not the bands, bound the rise.

This bound holds for a p device of one finger. In the review of commit 5950020, a fingered p device of 2 x 0.88 um
gave inv_1 a rise of 153 ps at no more fall or energy, but the cell then takes five sites in place of three.
