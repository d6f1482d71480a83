# History

Figures that describe one past run rather than the library as it stands are kept here, each with the run that made
it.

## Antenna repair at tight ratios

In the run of the body-pin change (commit cd23408), tests/test_platform.py routed the comparator with antenna ratios a
hundredth of the kit's. Five of its nets broke the rule after global routing, and repair_antennas inserted 14 diodes.
check_antennas then found no net broken after detailed routing.
