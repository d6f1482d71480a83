# Spread and mismatch

This note gives the three figures of the study at nine corners, five at 3.3 V and four at 5 V: the inv_1 switching
threshold, how far the tie outputs sit from their rails under load, and the decap_4 capacitance. It also gives the
threshold's spread under mismatch and the hand calculations that the figures were compared with. The limits are the
locked rows of the specification (signoff/elkora.limits.toml), the 5 V corners those of
signoff/elkora_5v.limits.toml, and every figure here was measured on the extracted layout netlists.

## Bench

benches/spread.sp measures all figures in one ngspice session a corner.

| figure | how | limit |
|---|---|---|
| inv_vm_frac | DC sweep of inv_1's input in 0.5 mV steps, Vm where V(Y) = V(A), over VDD | 0.40 to 0.58 |
| tie_hi_drop | VPWR less V(HI) with 1 uA drawn from HI | at most 50 mV |
| tie_lo_rise | V(LO) less VGND with 1 uA fed into LO | at most 50 mV |
| decap_c | AC at 1 MHz, biased at the corner's supply, imaginary current over 2 pi f | at least 6 fF (stretch 9 fF) |
| inv_vm sigma | inv_vm over 30 mismatch samples at tt_025C_3v30 and at tt_025C_5v00 | 1 mV to 25 mV |
| tie offsets under mismatch | every one of 30 samples at tt_025C_3v30 and at tt_025C_5v00 | at most 50 mV |

The 1 uA load is far above the gate and junction leakage of any fanout that a tie drives at 100 C. The decap is
biased at the corner's supply, because in a row its gate oxide sees the full supply. signoff draws the mismatch
samples of the locked rows at tt_025C_3v30 only, so signoff/elkora.toml holds the same three rows at tt_025C_5v00
as rows of our own (inv_vm_sigma_5v, tie_hi_drop_mismatch_5v and tie_lo_rise_mismatch_5v).

## Figures

From `signoff run signoff/elkora_corners.toml --only spec` (`make corners`) on the layouts of commit 6b159e7. The
figures at the corners of signoff/elkora.toml are the same in `signoff run signoff/elkora.toml --only spec`.

| figure | tt_025C_3v30 | ss_100C_3v00 | ff_n40C_3v60 | sf_025C_3v30 | fs_025C_3v30 |
|---|---|---|---|---|---|
| inv_vm_frac | 0.4611 | 0.4745 | 0.4546 | 0.4227 | 0.4996 |
| tie_hi_drop (mV) | 9.74 | 14.11 | 6.86 | 10.27 | 9.26 |
| tie_lo_rise (mV) | 2.96 | 4.43 | 2.10 | 2.82 | 3.11 |
| decap_c (fF) | 9.356 | 9.266 | 9.444 | 9.354 | 9.358 |

| figure | tt_025C_5v00 | ss_100C_4v50 | ff_100C_5v50 | ff_n40C_5v50 |
|---|---|---|---|---|
| inv_vm_frac | 0.4727 | 0.4790 | 0.4811 | 0.4752 |
| tie_hi_drop (mV) | 7.14 | 9.87 | 7.25 | 5.33 |
| tie_lo_rise (mV) | 2.35 | 3.34 | 2.64 | 1.76 |
| decap_c (fF) | 9.413 | 9.332 | 9.469 | 9.492 |

Under mismatch, with signoff's 30 fixed seeds, the sigma of inv_vm is 11.23 mV at tt_025C_3v30 and 11.92 mV at
tt_025C_5v00 (limit 1 to 25 mV). The tie offsets over the same samples:

| figure | corner | mean | sigma | worst sample |
|---|---|---|---|---|
| tie_hi_drop | tt_025C_3v30 | 9.73 mV | 0.084 mV | 9.92 mV |
| tie_lo_rise | tt_025C_3v30 | 2.96 mV | 0.014 mV | 2.98 mV |
| tie_hi_drop | tt_025C_5v00 | 7.13 mV | 0.037 mV | 7.22 mV |
| tie_lo_rise | tt_025C_5v00 | 2.35 mV | 0.007 mV | 2.36 mV |

Every row is met. The tightest is inv_vm_frac at sf (0.4227 against the floor of 0.40), where the slow p device
and fast n device pull the threshold down. inv_1 keeps Wp/Wn at 2 for this reason. At 5 V the threshold sits
between 0.47 and 0.49 of the supply at every corner. The tie offsets stay below a third of their limit at every
corner, and their spread under mismatch is negligible, because each driving device has its full gate swing and a
threshold shift of a few mV moves its on-resistance by well under 1 percent.

With the decap held at 3.3 V instead, the same layouts give 9.284 and 9.432 fF at ss_100C_3v00 and ff_n40C_3v60,
and 9.356, 9.284, 9.398 and 9.432 fF at the four 5 V corners (`signoff sim signoff/elkora.toml spread` with the
bench's bias set back to 3.3 V). Biasing at the supply therefore moves the figure by 0.2 percent at 3.0 and 3.6 V
and raises it by 0.5 to 0.8 percent at 5 V.

## Hand calculations

tests/test_spread.py runs benches/spread.sp itself on the extracted netlists at tt_025C_3v30 and tt_025C_5v00
(elkora/spread.py assembles the deck), so a factor-2 error in the bench's own measurement would show against these
figures. The bands are the same at both corners.

| figure | hand at 3.3 V | bench at 3.3 V | hand at 5 V | bench at 5 V | band of the test |
|---|---|---|---|---|---|
| decap_c | 9.06 fF | 9.36 fF | 9.06 fF | 9.41 fF | 0.8 to 1.25 of hand |
| tie_hi_drop | 9.71 mV | 9.74 mV | 7.13 mV | 7.14 mV | 5 percent |
| tie_lo_rise | 2.96 mV | 2.96 mV | 2.35 mV | 2.35 mV | 5 percent |
| inv_vm sigma, seeds 1 to 30 | 9.85 mV | 11.23 mV | 10.48 mV | 11.92 mV | 0.67 to 1.34 of hand |

- decap_c. At either supply both gates are in strong inversion (|Vgs| of 3.3 or 5 V), so each gives Cox W L. With
  toxe of 11.6 nm (n) and 11.75 nm (p) from the model cards, the drawn gates give 2.93 fF and 4.30 fF. The
  extracted capacitance between the two sides of the bench (VPWR and VPB on the bias source, VGND and VNB on
  ground) adds 1.83 fF, most of it the n-well junction between VPB and VNB. Gate overlap (about +1.1 fF), the shorter
  electrical gate length (about -0.8 fF) and the channel charge offset (about -0.2 fF) account for the rest at
  3.3 V.
- Tie offsets. 1 uA times the on-resistance of the driving device in its linear region, 9.71 kOhm (p) and 2.96 kOhm
  (n) at 3.3 V and 7.13 kOhm and 2.35 kOhm at 5 V, taken from a DC simulation of that device alone at 1 mV across
  it. A Ron from the model's mobility could not
  be used, because the p device's model bin at this size has a negative base mobility that only its width and
  length terms correct.
- inv_vm sigma. The threshold sigma of each device is the kit's Pelgrom constant over the root of W L (8.2 mV um for
  the n device, 12 mV um for the p device), 13.4 mV and 13.9 mV. The sensitivities of Vm to each threshold, 0.520
  and 0.503 at 3.3 V and 0.498 and 0.584 at 5 V, come from stepping each device's delvto in a second simulation.
  The ratio of 1.14 at both supplies is sampling: for seeds 1 to 30 the drawn thresholds spread 1.25 and 1.20 times
  the model sigma.
- diode_2's junction capacitance, which the Liberty uses for the DIODE pin, is compared in tests/test_characterise.py
  with the model's area and sidewall terms plus the extracted wiring: 0.658 fF at 0 V and 0.511 fF at 3.3 V at tt,
  against 0.658 fF and 0.512 fF by hand.

## Mismatch terms of the models

`python3 -m elkora.models check` reads the installed model library and fails when a transistor of the device map
has no term that MC_MM_SWITCH turns on. Both thick-oxide devices carry one on delvto, in the tt and ss sections.
The kit gives no diode a mismatch term, so ndio_hv is named in the check's output and not required to have one; a
diode has no threshold, and diode_2 takes part in no spread figure. tests/test_models.py runs the check on the kit
and on a small model file without the terms (tests/cases/models_without_mismatch.spice), which must fail.

## Notes

- The p device's Pelgrom constant is marked in the kit as an estimate, so about half of the inv_vm sigma rests on
  an estimated figure.
- decap_c counts all capacitance between the cell's rails, as the specification's row does. About 1.1 fF of it
  (mostly the n-well to substrate junction) is carried by any four sites of a row whose well is tied, so decap_4
  adds about 8.3 fF over fill_4. The 9 fF stretch is met by the row's definition, not by the gates alone.
- The locked rows decap_c and decap_c_stretch still describe the bias as 3.3 V. At tt_025C_3v30 and the other
  3.3 V corners of the study the supply is that bias, and the rows hold at every corner either way.
- No figure of this study misses, so none stands in signoff/pending.
