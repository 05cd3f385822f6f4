# Loop bench: at ff the operating point lost the start-up kick and the dividers never started

The loop decks (scripts/nqc/loopdeck.py) start the whole transistor top from a fixed state: vctrl and the filter's C1 node at the lock point, a 0.2 V differential kick on the VCO tank, 5 mV a side on each divider, and the pfd's dynamic nodes high. This state used to be set by .ic. At ff (1.89 V, -40 C) the whole top's operating point fails gmin and source stepping, and ngspice then finds the point by its transient op, which drops every .ic entry. The run began with tank_p and tank_n both at 0.743 V and i_p and i_n both at 1.883 V, the symmetric divider pair never started, ck_i never switched and the pre-run saw no feedback edge.

## Cause

The cause is numerical and lies in the kit's nfet_01v8 model at low temperature, not in the VCO circuit. A single nfet_01v8 (w=1, l=0.15) with its gate at 1.89 V and its drain returned to either rail through 20 kOhm, so that it conducts with Vds near zero, needs gmin stepping at -30 and -40 C with both the ff and the tt models, and its plain Newton iteration solves at -20 C and above. Raising itl1 to 1000 or relaxing abstol, reltol, vntol or gmin does not change this, and a .nodeset of the drain does.

In nqc_vco the conducting band switches are exactly this case twice over. The switch (XMS) conducts with both plates at 0 V through their 20 kOhm returns, and the return node band_b is pulled low by the band inverter's nfet, also at Vds near zero. The VCO block bench's deck was reduced to one operating point at ff, band 9 and vctrl 0.921 V, and run with ngspice 45 (build/ff_op/op, about 1 s of CPU each).

| Variant of the VCO deck at ff | Operating point |
|---|---|
| band pins driven directly | dynamic and true gmin stepping fail, source stepping solves |
| same at 27 C | dynamic gmin stepping solves |
| band pins through 1 kOhm | dynamic gmin stepping solves |
| all 26 varactors replaced by linear 10 fF capacitors | gmin stepping fails, source stepping solves |
| no varactors | gmin stepping fails, source stepping solves |
| the two conducting switches (XMS3, XMS0) removed | solves with no homotopy |
| XMS3 removed | dynamic gmin stepping solves |
| the plates' 20 kOhm returns removed | solves with no homotopy |
| one switch, its inverter and its two returns alone | gmin stepping fails, source stepping solves |

In the whole top, source stepping fails as well, and the transient op is the only method that solves. The singular matrices at a varactor's internal node p2 and the cosh range errors are symptoms of the failed homotopy. The varactor subcircuit (sky130_fd_pr__cap_var_lvt) has a single temperature term, a gate resistance factor of 1 + 3e-3 per degree from 30 C, which is 0.79 at -40 C. Its log(cosh()) charge terms overflow only beyond about 155 V across the varactor, a voltage that only failed Newton iterates reach (a transient op of the VCO deck with the .ic kick printed a cosh argument of -900 with vctrl at -16 V). The node p2 is tied to the well only through that gate resistance, so it is the first pivot to vanish when the iterate runs away.

Every node of nqc_vco has a DC path at -40 C: the switch plates through 20 kOhm to the band inverter's output, the varactor wells on vctrl, the varactor gates through 15 kOhm to their taps, and the band switch gates on the band pins. The largest voltage on any device is the 1.89 V supply, so nothing in nqc_vco was changed and the VCO bench was rerun only as the reference (build/ff_op/vco_ff_before, vco_fmin 3.852 GHz, vco_fmax 4.299 GHz, vco_overlap 215.4% at ff, model schematic).

## Fix

The start state is now held by switches instead of .ic. For each entry the deck places a voltage source at the entry's value and an ngspice switch (ron 1 mOhm, roff 1e15 Ohm) to the node, controlled by a source that falls from 1 V to 0 V over the first picosecond. The switches are part of the circuit during every operating point method, including the transient op, and open within the first time step as .ic would release. After the run, the deck compares every held node at the first time point with its value and prints "start state held" only where all lie within 1 mV, and "start state lost" otherwise. The log check (log_problem) fails a run that printed "start state lost", and still fails a run that fell back to the transient op without printing "start state held".

## Open problem at ff

The transient op solves the top from a ramp of the supplies, so the feedback divider's four stages end at a count that depends on the deck. In the loop bench run with the held kick (build/ff_op/loop_ff), the pre-run and the ten-cycle run came up at different counts. The first feedback edge fell at 7.743 ns in the pre-run and at 3.309 ns in the ten-cycle run, so the first edge error was 3567 ps, the loop ran 31.62 VCO cycles per reference cycle and hold_correction was 0. Holding the stage outputs (q1 to q4) at high, low, low and high as part of the start state was tried and withdrawn. It moved the first feedback edge to 0.30 ns at tt and 0.85 ns at ff, and the loop bench at ff (build/ff_op/loop_ff2) then stopped because the first reference edge left too little time before it for the vctrl step measurement. A held count has to match the count that the operating point gives at tt, with every dynamic node of the divider held consistently, before the ten-cycle run at ff can pass its count and correction rows.

## Runs

The pre-run decks are the loop bench's hold_pre deck at the lock point, written with loopdeck.deck() by build/ff_op/predeck.py with ref held low for 24 ns, on the schematic.

| Pre-run | Operating point | Start state at the first point | First three fb edges (ns) | ck_i rising edges | VCO offset | CPU |
|---|---|---|---|---|---|---|
| ff, band 9, 0.921 V, .ic (pre_ff_before) | transient op | lost (tank and dividers symmetric) | stopped once the op was seen | | | |
| ff, held kick (pre_ff_pinned2) | transient op | held, tank 0.200 V, dividers 10.0 mV | 7.743, 15.729, 23.725 | 48 | +2.39 MHz | 212 s |
| tt, band 8, 1.008 V, .ic (pre_tt_before) | dynamic gmin stepping | set by .ic | 2.034, 9.972, 17.956 | 47 | +3.52 MHz | 162 s |
| tt, held kick (pre_tt_pinned) | dynamic gmin stepping | held, read from the data | 2.035, 9.972, 17.956 | 47 | +3.51 MHz | |

With the kick held, tt starts as with .ic, within 0.4 ps at each feedback edge. The tt run with the held kick was made before the deck's check used vecmax (the kit defines its own two-argument max), so its log printed "start state lost" and its start state was read from its data instead.

The loop bench at ff (`signoff sim signoff/nilquadclock.toml loop --corner ff`, schematic) with the held kick (build/ff_op/loop_ff, 1507 s of CPU) completed every run and printed its figures, with hold_cycles_per_ref 31.62 and hold_correction 0 because of the count mismatch above. The settling run gave a wander of 0.395 ps and an offset of 28.7 ps, and model_error_pct was 33.45%. The divider pair's netlist gained a 30 fF MIM load on each output while these runs were made, and the runs were not repeated with it.

## Count shared by the pre-run and the free run

The pre-run holds vctrl at the lock point through 1 ohm, and the ten-cycle run did not, so the two decks were different circuits at the operating point and the transient op left the feedback divider at different counts. Both decks now carry the same force path, a current source of v(vctrl_force, vctrl) times a control level (1 ohm while the level is 1), with the control held at 1 in a forced run and falling to 0 within the first picosecond in a free one. At the operating point the two decks are then the same circuit. At ff both solved by the transient op to the same first data row, to every printed digit (build/attempt3/ffop, bforce and bfree). An ngspice switch in that path (ron 1 ohm) made the ff transient op run for over eight CPU-minutes without finishing, and with KLU the transient op failed, so neither is used.

## The pfd's arm nodes

With the count shared, the ff ten-cycle run still started 41 ps late at its first pair and then ran away (build/attempt3/loop_ff2, errors from +33 to +261 ps, hold_correction 0). Released at 1 ps, vctrl fell from 0.918 to 0.03 V within 7 ns while the C1 node stayed near 0.9 V, a steady down current. The transient op had left the pfd's fb flop with fb high and its arm node high, the state of a flop whose clock has just risen, so dn fired as soon as the held dynamic node was let go. The pre-run did not show it, because the forced vctrl took the current. The start state now also holds both arm nodes low, the state after a reset. Where a flop's clock input is low at the start, its arm node charges back within picoseconds. In 3 ns free runs from the start state (build/attempt3/arm_test) vctrl then stayed within 4 mV of the lock point at ff and tt until the first feedback edge.

With the arm nodes held, the ff settling run moved to an offset of 20.7 ps and a model gap of 8.99% (build/attempt3/loop_ff3), and the transistor pre-run found only two feedback edges in its 24 ns, because the count that the transient op leaves puts the first edge near 8 ns. The pre-runs now last 32 ns, which holds three edges wherever the count starts.
