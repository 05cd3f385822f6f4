# nilquadclock

nilquadclock is a 2.0 GHz quadrature clock generator IP in SKY130 at 1.8 V. It is the sampling-clock source for a four-way time-interleaved ADC that samples on the rising edges of I, Q and their complements. A 125 MHz integer-N charge-pump PLL locks a 4.0 GHz LC VCO, and the VCO's two tank nodes drive a pair of superharmonic injection-locked dividers in antiphase, so that the dividers' 2.0 GHz outputs fall in quadrature. Each divider is a differential cascode Colpitts oscillator that takes the incident signal at the gates of its lower devices and locks at half its frequency (H. R. Rategh and T. H. Lee, "Superharmonic Injection Locked Oscillators as Low Power Frequency Dividers", sections III and IV). Because sin(phi) follows the detuning over the locking range, a capacitor trim on a divider moves its output phase, and that is the quadrature trim.

```
 ref 125M --+--------------> PFD --> pump --> filter -- vctrl --+--> VCO 4.0G ==+== tank_p --> divider I ==> buffers ck_i, ck_ib
            |                 ^                                 |      ^ band    +== tank_n --> divider Q ==> buffers ck_q, ck_qb
            |                 | fb 125M               vctrl window     |               ^ trim_i    ^ trim_q     | (sel = iq_swap)
            |                 +------- TSPC /16 <-- ck_i -------+------|---------------|-----------|------------+
            +--> prescaler /4 --> clk 31.25M --> control <------+ vc_low, vc_high, fb4 <-- prescaler /4 <-- fb
                                                 logic   <-- qerr, order <-- quadrature detector <-------------+
```

## Results

The divider pair is drawn (layout/nqc_divider_pair.tcl), and every bench that holds it simulates its extracted netlist, both in its own configuration, signoff/nqc_divider_pair.toml, and in the models configuration. Every other block comes from its schematic, simulated in ngspice 45 with the kit's models. Bandwidth, phase margin and calibration time come from the model, fitted at the same corner. The Run column names the run that gave each figure: the CI run of the earlier landing where a block did not change, and the named runs of this landing's work (build/runs/NAME) where it did. The From column says schematic, extracted (the drawn pair with schematic blocks around it) or model. doc/datasheet.md has the block figures at every corner.

| Figure | Value | Limit | From | Run |
|---|---|---|---|---|
| Phase error at the first edge pair | 68.17 ps | at least 50 ps | extracted | lock bench at tt, build/runs/lock2_tt |
| Reference cycles simulated, whole transistor loop | 41 | at least 40 | extracted | lock bench at tt, build/runs/lock2_tt |
| REF-to-FB error, peak to peak over the last 8 cycles | 2.86 ps | at most 10 ps | extracted | lock bench's loop run at tt, build/runs/lock2_tt |
| REF-to-FB error, mean magnitude over the last 8 cycles | 11.94 ps, still settling at +0.40 ps a cycle, because the loop now starts from the whole top's own frequency at the preset vctrl (1.08 MHz high) | at most 50 ps | extracted | lock bench's loop run at tt, build/runs/lock2_tt |
| Model against the whole transistor loop on the phase step | 9.55% | at most 20% | model and extracted | lock bench at tt, build/runs/lock2_tt |
| Supply power in lock | 36.85 mW | at most 40 mW | extracted | lock bench's loop run at tt, build/runs/lock2_tt |
| VCO range, lowest and highest over all bands | 3.725 to 4.251 GHz (ss), 3.789 to 4.281 GHz (tt), 3.852 to 4.300 GHz (ff) | at most 3.90 and at least 4.10 GHz | schematic | vco bench at each corner |
| Least overlap of adjacent bands, share of a step | 108.6% (ss), 172.9% (tt), 215.3% (ff) | at least 30% | schematic | vco bench at each corner |
| Divider pair input span locked, gap-free from 4.0 GHz, every run at 5 ps | at least 3.85 to 4.15 GHz at tt and ss (the sweep stops one step past each limit), 3.88 to 4.15 GHz at ff (missed) | 3.86 to 4.14 GHz | extracted | divider bench at each corner, both configurations, build/runs/div5_C and pair5_C |
| Divider free-running at the VCO's band code, against 2.000 GHz | +0.486% (tt), -0.322% (ss), +1.470% (ff) | 1.5% (plan) | extracted | divider bench at each corner, build/runs/div5_C |
| Divider sustained range at the band code at the VCO's own swing, below and above its free-running frequency | 2.5% and 3.5% (tt), 2.5% and 1.5% (ss), 0.5% and at least 4.5% (ff) (missed) | at least 4.2% each side (plan) | extracted | divider bench at each corner, build/runs/div5_C |
| Divider fit: largest gap between the locking range that a third-order fit predicts and the transient runs', 50 to 500 mV | 220.0% at 500 mV, 60.1% at 50 mV (missed) | at most 25% (stretch) | extracted | divider_fit bench at tt, build/runs/fit_tt4 |
| Bandwidth, open-loop unity gain | 1.85 MHz (tt), 1.71 MHz (ss), 1.65 MHz (ff) | 1.4 to 2.6 MHz | model | model bench at each corner |
| Phase margin | 59.7 deg (tt), 59.9 deg (ss), 57.8 deg (ff) | at least 55 deg | model | model bench at each corner |
| Reset to lock with every trim done | 22.75 us (tt), 22.72 us (ss); at ff the calibration ends in cal_fail with the divider range per side (missed) | at most 25 us (stretch) | model | model bench at each corner, build/runs/mod6_tt, mod6_ss and mod7_ff |
| Integrated random jitter, 10 kHz to 62.5 MHz, estimate | 0.988 ps rms (VCO 0.886 ps, pump and PFD 0.413 ps) | at most 1.5 ps, stretch 1.2 ps | model, from .noise and the VCO's impulse sensitivity function | model bench at tt, build/runs/noise2_model_tt |
| Settling run from a lagging reference, peak to peak over the last 8 of 128 cycles | 0.694 ps (tt), 0.527 ps (ss), 0.075 ps (ff), drifting -0.114, -0.086 and -0.011 ps a cycle | at most 10 ps | schematic, phase-domain oscillator and dividers with the feedback divider's last stage on transistors | loop bench at each corner, build/runs/loop1_tt, loop1_ss and loop2_ff |
| Ten cycles on transistors, VCO cycles per reference cycle | 31.993 (tt), 31.988 (ss), 31.986 (ff) | 31.9 to 32.1 | extracted | loop bench at each corner |
| Ten cycles on transistors, correction of the right sign | 1 at each corner | 1 | extracted | loop bench at each corner |
| Model against the settling run | 17.56% (tt), 30.37% (ss, missed), 10.90% (ff) | at most 20% | model and schematic | loop bench at each corner, build/runs/loop1_tt, loop1_ss and loop2_ff |
| Quadrature error after trim, worst of I to Q and Ibar to Qbar | 0.14 deg at tt and 0.24 deg at ss without mismatch; 1.17, 1.04, 1.60, 1.80 and 1.48 deg in tt samples 1 to 5; 0.78, 1.02, 1.65, 4.21 and 1.42 deg in ss samples 1 to 5; 0.83 and 1.31 deg in ff samples 1 and 2; ff samples 3 to 5 and ff without mismatch stopped on readings that do not fall with the code (missed) | at most 1.5 deg | extracted | outputs bench, each corner and 5 mismatch samples |
| Duty cycle into 150 fF, untrimmed, lowest and highest of the four | 48.38 to 50.33% in the 14 runs that measured it | 48 to 52% | extracted | outputs bench, each corner and 5 mismatch samples |
| Reference spur at the VCO, worst harmonic of 125 MHz | -89.00 dBc (tt), -93.77 dBc (ss), -92.75 dBc (ff), 6 dB lower at the 2 GHz outputs | at most -42 dBc | schematic | pump bench at each corner, build/runs/pump2_tt, pump4_ss and pump4_ff |
| Release retimer, ref to hold and fb_rst, worst edge | 0.161 ns (tt), 0.205 ns (ss), 0.126 ns (ff) | at most 0.4 ns (plan) | schematic | retimer bench at each corner |
| vctrl after the release of hold and fb_rst from clk through the retimer, over ten phases of ck_i | 0.718 to 0.980 V (tt), 0.813 to 1.034 V (ss), 0.637 to 0.957 V (ff), inside the window | vc_low to vc_high | extracted | acquire bench at each corner, outside CI (`make acquire`) |
| Control logic, cases and failed checks | 40 cases, 0 failures, 0 unknown outputs after reset; three known misses outside the count: normal_ff and divider_off_centre_ff, where the dividers sit beyond the ff fit's 0.5% low side (181 failures between them), and fb4_phase_28ns | at least 6 cases, 0, 0 | model | logic bench, build/runs/logic_end |
| Control logic through the stock OpenROAD flow: violations, worst setup and hold slack, derate | 0 violations, 0.596 ns setup (hold into the retimer at the slow library), 0.120 ns hold, 5% derate | 0, at least 0, at least 0, at least 5% | routed layout (OpenRCX) | flow bench, build/runs/flow_end |

The whole transistor loop's netlist holds 835 devices with the extracted pair and the release retimer. Its run at tt takes 327.3 ns of simulated time in 65,964 time points (trap integration, 5 ps maximum step). The jitter of this noiseless run is not random jitter. The random jitter above is an estimate from .noise and the VCO's impulse sensitivity function (doc/datasheet.md, Random jitter (estimate)).

The rows still open, with their reasons and best figures, are listed in signoff/pending, and `.ci/run` prints that list. Among them are the divider span's low end at ff, the logic cases at the ff fit and the lock time there, which the divider bench at 50 steps a cycle and the divider model's range per side brought out (the dividers at ff free-run 1.5% above the VCO's half frequency and hold 0.5% below it), the divider fit's gap, the loop bench's model row at ss, after three recorded attempts, quadrature and duty at their fifth attempt (no outputs run quenches and 14 of 18 are judged, while the error after trim misses 1.5 deg in 4 samples, from the output buffers' complement skew, the dividers' range at ff and the readings' settling, doc/notes/outputs-quadrature-after-trim-misses.md), the dividers' sustained range (divider_lock_per_code), CI's CPU (cpu_budget), and the failures found at the crossings of the specification's ranges (doc/crossings.md), which were not run again on the drawn pair.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines (`signoff help`). It judges what the project builds against the locked limits: signoff/nilquadclock.toml, of kind models, includes signoff/nilquadclock.limits.toml and runs every bench, and signoff/nqc_divider_pair.toml, of kind analog, includes signoff/nqc_divider_pair.limits.toml and checks the drawn divider pair (DRC, LVS, extraction and the divider bench on the extracted netlist). Only a last line of SIGNOFF PASS is signed off. The CI run of commit bcdf81e (a clean clone with an empty HOME) took 87 minutes and 555 CPU-minutes on 8 cores, against 70 minutes and 462 CPU-minutes in the run of the earlier landing and the plan's table of 310 CPU-minutes (cpu_budget in signoff/pending). Both configurations ended SIGNOFF OPEN, with every failure on the pending list, and every planted fault was caught. The layout also needs Magic, Netgen and KLayout with the kit's set-up under $PDK_ROOT.

## Use

Two commands do all the set-up on a fresh machine with signoff, ngspice and the kit under $PDK_ROOT:

| Command | What it does |
|---|---|
| `make lock` | the typical-corner lock of the whole transistor loop (bench lock, 20 to 60 minutes of CPU), and its plot in doc/plots/lock_tt.png |
| `make test` | the measurement tests, the divider pair's GDS, then `signoff run` on both configurations side by side; `.ci/run` calls this |

`make layout` writes the divider pair's GDS under build/gds from layout/nqc_divider_pair.tcl (Magic in batch), and `make layout-plot` draws doc/plots/nqc_divider_pair_layout.png from it. `make layout-checks`, which `make test` runs before signoff, runs the layout checks that signoff does not make: `layout-caps` (p and n of every balanced net within 2 fF in the extraction), `antenna` (Magic's antenna check), `varactor-taps` (every varactor's well tap contacted, the stand-in for the licon.16 row) and `varactor-alone` (Magic's licon.16 report on the kit's lone varactor). Two recorded sweeps run outside CI: `make detector-mismatch` runs the detector bench over 10 fixed mismatch samples at tt and 5 at ss and ff, and `make acquire CORNER=ss` runs the whole top at one corner from the release of hold and fb_rst, driven from clk by the kit's flops through nqc_release_retimer over ten phases of ck_i. `make flow` takes nqc_control through OpenROAD-flow-scripts' stock sky130hd flow under $FLOW_HOME (flow/run.sh, work in build/flow), as the flow bench does in CI. The flow's own `make lvs` fails as installed, so it is left out, and signoff makes no check of the flow's GDS. `make noise-plot` runs the model bench at tt and draws doc/plots/phase_noise_tt.png from its noise budget, and `make divider-fit` runs the divider_fit bench and draws doc/plots/divider_fit.png. `make sim BENCH=vco CORNER=ss` runs one bench at one corner while designing, and `make crossings` runs each block's bench at the four crossings of the specification's ranges, outside CI (doc/crossings.md). The flow bench needs yosys with read_slang, OpenROAD and KLayout. The logic bench and the models need Icarus Verilog 13 (iverilog and vvp), which `.ci/run` installs from Debian's packages where the machine lacks it. `make setup` installs the Python packages of requirements.txt (pytest, matplotlib, numpy and KLayout's Python module), and both commands above run it first.

## Contents

| Folder | Contents |
|---|---|
| layout/ | the Magic Tcl script that draws nqc_divider_pair from the kit's device generators |
| spice/ | one hand-written subcircuit per block, the coil pi models (Q of 10) and the top netlist nqc_top |
| benches/ | ngspice decks for each block, the measurement scripts they share, the model, loop and lock benches, and the logic bench (benches/logic/) |
| rtl/ | the control logic nqc_control in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration, the logic's timing constraints and the flow's timing report script |
| model/ | the real-number SystemVerilog models of the blocks, the Python loop analysis and the model's agreement measure, and the behavioural oscillator and dividers of the loop's settling run |
| scripts/ | the loop deck builder, edge measurements and block measurements used by the command benches, and the lock plot |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and the planted faults (tests/faults/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of the crossings of the specification's ranges, run by `make crossings` |
| doc/ | datasheet, design review table, control logic and models reference, crossings, block pages, and notes on each design failure (doc/notes/) |
