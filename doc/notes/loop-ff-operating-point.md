# Loop bench: at ff the operating point lost the start-up kick and the dividers never started

At ff (band 9, vctrl 0.921 V from the corner's own VCO measurement) the whole transistor top's operating point failed gmin stepping and source stepping, the latter with a singular matrix inside a varactor of divider I (xtop.xdividers.xi.xv3n.p2), and ngspice then found it with its transient op. That method drops the .ic start state, so the run began with tank_p and tank_n both at 0.743 V and i_p and i_n both at 1.883 V. The VCO started on its own, but the divider pair is symmetric, so without the kick its differential output stayed below 0.5 mV for the whole 24 ns while its common mode followed the 4 GHz injection. ck_i never switched and the pre-run saw no feedback edge. The bench first stopped on the singular matrix message and, once that was accepted, on the missing edges. The run's log check now fails with its own message when ngspice falls back to the transient op, and a singular matrix counts only where no homotopy step solves the point. Why the homotopy fails at ff is not found yet.

## Cause narrowed to the cold corner

The hold_pre deck of the failed ff run was solved again with ngspice 45 in batch mode, stopped after the first time point so that only the operating point with the .ic constraints was computed. Every variant below was run at ff (1.89 V, band 9, vctrl 0.921 V) and each took 75 to 90 s of CPU, nearly all of it in the failing homotopies.

| Variant | Result |
|---|---|
| deck as built | gmin and source stepping fail, transient op |
| gminsteps=50, srcsteps=50, itl1=400, itl6=400 | spice3 gmin and source stepping fail |
| gmin=1e-10 | fails, singular matrix in a varactor of divider Q |
| gminfactor=3, itl1=300 | fails |
| abstol=1e-10, vntol=1e-5 | fails |
| pivtol=1e-18, pivrel=1e-5 | fails, singular matrix in a VCO varactor |
| klu solver | fails, singular matrix in a VCO varactor |
| rshunt=1e12 | no singular matrix, source stepping still fails |
| rshunt=1e12, gminsteps=100, srcsteps=100, itl1=300 | fails |
| i_p and q_p started 5 mV below vdd, i_n and q_n 15 mV below | fails |
| no tank_p and tank_n entries in the .ic | fails |
| no .ic at all | fails, singular matrix in a VCO varactor |
| .nodeset of the divider bias, gate, tail and source nodes | fails, cosh range error in the varactor model |
| .nodeset of every node at its transient-op value | fails |
| .temp 0 | fails |
| .temp 27 | dynamic gmin stepping completes, 22 s of CPU |
| tt deck with .temp -40 | fails |

The failure therefore depends on the temperature and not on the ff process corner, the start state or the .ic set. The tt and ss decks (27 C and 105 C) complete dynamic gmin stepping as they are. The varactor named in the singular matrix message changes from run to run between divider I, divider Q and the VCO, and it appears only during source stepping, where the supplies are near zero and the varactor's internal node p2 is tied to the circuit only through the voltage-dependent gate resistor. It is a symptom of the failed homotopy and not its cause.

To find the block, the top was copied into scratch netlists with blocks removed and their open outputs returned to vss through 1 kOhm. The operating point at -40 C still failed without the dividers, without the feedback divider, dummies, prescalers and detector, and without the pfd, pump and vctrl window.
It also failed with only the bias, VCO, tank coil and phase loop left (dividers, output buffers and all logic removed). With the VCO removed as well (tank_p returned to vss through 1 kOhm) dynamic gmin stepping completed, and the bias alone solved without any homotopy. The fault therefore lies in the VCO as it is biased inside the top at -40 C. The VCO block bench at ff (build/model/ff/spec/model/ff/vco_band9), which also includes the bias and also runs at -40 C, completes dynamic gmin stepping, so the difference between that deck and the top has still to be found. The 1 kOhm ties of the scratch netlists are SPICE resistors used for this diagnosis only and are not part of any project deck.

The VCO block bench drives en and the band pins through 1 kOhm. When that deck was run at vctrl 0.921 V with the band pins driven through 1 mOhm instead, dynamic gmin stepping failed at -40 C, while en alone through 1 mOhm still solved. The whole top with its band pins driven through 1 kOhm still failed, so the band pin drive is one trigger and not the whole cause.

No setting of the loop deck was changed, because none of the simulator options, nodesets or .ic sets above gives an operating point at -40 C. The loop bench was not run again at ff, and the tt and ss decks were not run with any of the options because none was adopted.
