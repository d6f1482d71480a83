# History

Figures that describe one past run rather than the library as it stands are kept here, each with the run that made
it.

## Antenna repair at tight ratios

In the run of the body-pin change (commit cd23408), tests/test_platform.py routed the comparator with antenna ratios a
hundredth of the kit's. Five of its nets broke the rule after global routing, and repair_antennas inserted 14 diodes.
check_antennas then found no net broken after detailed routing.

## The densest comparator before the spare bank

Before the comparator carried its bank of spare drives, tests/cases/eq4_util91 was a core of five rows of 48 sites,
91.2 percent full by signoff's utilisation_pct. The highest measured with every port diode in place was 93.2
percent, five rows of 47 sites, in the run of the adopted row template (2026-12-20). In an earlier run of the same
core with nor2_1's old Liberty one port was left without a diode, which is why the committed case kept a site of
room. Cores of 46 and 45 sites (93.9 and 94.7 percent) routed clean but left one and two ports without a diode.
