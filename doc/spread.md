# Spread and mismatch

This note gives the three figures of the study at the five corners: the inv_1 switching threshold, how far the tie
outputs sit from their rails under load, and the decap_4 capacitance. It also gives the threshold's spread under
mismatch and the hand calculations that the figures were compared with. The limits are the locked rows of the
specification (signoff/elkora.limits.toml), and every figure here was measured on the extracted layout netlists.

## Bench

benches/spread.sp measures all figures in one ngspice session a corner.

| figure | how | limit |
|---|---|---|
| inv_vm_frac | DC sweep of inv_1's input in 0.5 mV steps, Vm where V(Y) = V(A), over VDD | 0.40 to 0.58 |
| tie_hi_drop | VPWR less V(HI) with 1 uA drawn from HI | at most 50 mV |
| tie_lo_rise | V(LO) less VGND with 1 uA fed into LO | at most 50 mV |
| decap_c | AC at 1 MHz, 3.3 V bias at every corner, imaginary current over 2 pi f | at least 6 fF (stretch 9 fF) |
| inv_vm sigma | inv_vm over 30 mismatch samples at tt | 1 mV to 25 mV |
| tie offsets under mismatch | every one of 30 samples at tt | at most 50 mV |

The 1 uA load is far above the gate and junction leakage of any fanout that a tie drives at 100 C. The decap bias is
3.3 V at every corner, not the corner's supply, so that the figure is the one the specification names.

## Figures

From `signoff run signoff/elkora_corners.toml --only spec` (`make corners`) on the layout of commit ebeb578; the tt
and ss figures are the same in `signoff run signoff/elkora.toml`.

| figure | tt_025C_3v30 | ss_100C_3v00 | ff_n40C_3v60 | sf_025C_3v30 | fs_025C_3v30 |
|---|---|---|---|---|---|
| inv_vm_frac | 0.4611 | 0.4745 | 0.4546 | 0.4227 | 0.4996 |
| tie_hi_drop (mV) | 9.74 | 14.11 | 6.86 | 10.27 | 9.26 |
| tie_lo_rise (mV) | 2.96 | 4.43 | 2.10 | 2.82 | 3.11 |
| decap_c (fF) | 9.356 | 9.284 | 9.432 | 9.354 | 9.358 |

Under mismatch at tt, with signoff's 30 fixed seeds, the sigma of inv_vm is 11.23 mV (limit 1 to 25 mV). The tie
offsets over the same samples:

| figure | mean | sigma | worst sample |
|---|---|---|---|
| tie_hi_drop | 9.73 mV | 0.084 mV | 9.92 mV |
| tie_lo_rise | 2.96 mV | 0.014 mV | 2.98 mV |

Every row is met. The tightest is inv_vm_frac at sf (0.4227 against the floor of 0.40), where the slow p device
and fast n device pull the threshold down. inv_1 keeps Wp/Wn at 2 for this reason. The tie offsets stay below a
third of their limit at every corner, and their spread under mismatch is negligible, because each driving device
has its full gate swing and a threshold shift of a few mV moves its on-resistance by well under 1 percent.

## Hand calculations

tests/test_spread.py runs benches/spread.sp itself on the extracted netlists at tt (elkora/spread.py assembles the
deck), so a factor-2 error in the bench's own measurement would show against these figures.

| figure | hand | bench | band of the test |
|---|---|---|---|
| decap_c | 9.06 fF | 9.36 fF | 0.8 to 1.25 of hand |
| tie_hi_drop | 9.71 mV | 9.74 mV | 5 percent |
| tie_lo_rise | 2.96 mV | 2.96 mV | 5 percent |
| inv_vm sigma, seeds 1 to 30 | 9.85 mV | 11.23 mV | 0.67 to 1.34 of hand |

- decap_c. At 3.3 V both gates are in strong inversion (|Vgs| = 3.3 V), so each gives Cox W L. With toxe of 11.6 nm
  (n) and 11.75 nm (p) from the model cards, the drawn gates give 2.93 fF and 4.30 fF. The extracted capacitance
  between the rails adds 1.83 fF. Gate overlap (about +1.1 fF), the shorter electrical gate length (about -0.8 fF)
  and the channel charge offset (about -0.2 fF) account for the rest.
- Tie offsets. 1 uA times the on-resistance of the driving device in its linear region, 9.71 kOhm (p) and 2.96 kOhm
  (n), taken from a DC simulation of that device alone at 1 mV across it. A Ron from the model's mobility could not
  be used, because the p device's model bin at this size has a negative base mobility that only its width and
  length terms correct.
- inv_vm sigma. The threshold sigma of each device is the kit's Pelgrom constant over the root of W L (8.2 mV um for
  the n device, 12 mV um for the p device), 13.4 mV and 13.9 mV. The sensitivities of Vm to each threshold, 0.520
  and 0.503, come from stepping each device's delvto in a second simulation. The ratio of 1.14 is sampling: for
  seeds 1 to 30 the drawn thresholds spread 1.25 and 1.20 times the model sigma.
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
- No figure of this study misses, so none stands in signoff/pending.
