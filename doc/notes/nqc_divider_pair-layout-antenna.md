# Divider pair layout: antenna violations on the coarse trim inputs

Magic's antenna check on the drawn pair (`antennacheck` on the flattened GDS, the kit's sky130A rules) reported 8 violations, with antenna ratios of 472 to 997 against the limit of 400. They sat on the 0.5 x 0.15 um gates of the coarse bits' inverters and on the gates of the bit 6 and bit 7 switches, in both dividers. signoff runs no antenna rule, so nothing had checked it. tests/cases/antenna_violations.log is that report.

## Cause

Each coarse trim input (trim_i9 to trim_i6, trim_q9 to trim_q6) runs on metal4 across the whole pair, up to 304 um, and on that net there was nothing but small gates, with no diffusion to drain the charge of the metal while it is etched.

## Fix

Each coarse trim input now carries the kit's sky130_fd_pr__diode_pw2nd_05v5 (0.45 x 0.45 um, area 0.2025 um2, pj 1.8 um) beside its inverter, in the layout and in spice/nqc_divider_pair.spice (Dt9 to Dt6), so LVS matches. The first layout with the diodes still gave 3 violations (ratios 613 to 1259 on plane metal3), because the diode and the inverter's gates each rose alone on metal3 to the trim track on metal4, so the gates' metal3 was etched with no diode on it. The diode and both inverter gates are now joined on metal2 just over the row.

`make antenna` runs Magic's check on build/gds/nqc_divider_pair.gds (layout/antenna.tcl) and scripts/antenna_check.py reads its report. It fails on any violation, and also when the report is missing, ends early or holds a line it cannot read. On the pair as now drawn it reports 0 violations, and `make test` runs it with the other layout checks (`make layout-checks`).

The trim inputs are gates at the pair's ports, so the top level must still give the logic's outputs the same protection where it routes them.
