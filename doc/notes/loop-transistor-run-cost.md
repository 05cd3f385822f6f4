# Loop and lock benches: CPU cost of a transistor time point

The whole transistor top (nqc_top, 568 MOSFETs) costs about 22 ms of CPU per time point in ngspice at tt. Each point needs 3.9 Newton iterations on average. About 70% of an iteration is device evaluation (4.0 ms), and a factorisation with the default Sparse solver adds about 1 ms. The 5 ps maximum step sets the number of points. No point was rejected and no timestep-cut message appeared, so neither tolerance nor step control adds points. Apart from the step itself, the options studied act only on the iteration count and the linear solver, and none of them cuts the cost by 20% while keeping the edges. Switching the solver to KLU saves 10 to 20% and leaves every edge within 0.01 ps, so that is the only change proposed.

The lock bench's 3,023 s covers four transistor runs (two 48 ns frequency runs, the 34 ns start run and the 323 ns loop run). Together these make about 91,000 points and four operating points, so the bench costs about 33 ms a point. Dividing by the 65,066 points of the loop run alone gives 46 ms, which overstates the cost of a point. The loop run's own iteration count was not measured here.

## Deck and method

The deck is the loop bench's transistor pre-run at tt, built by `loopdeck.deck()` as committed at 863a1d8. It has band 8, vctrl held at 0.9 V through 1 ohm, the reference held low and the start kick of `start_kick(1.8)`. It runs for 10 ns with trapezoidal integration and a 5 ps maximum step, in one ngspice-45 thread with the loop decks' `.spiceinit`. The header is that of the tspc bench at tt. The netlist is the library's cells with comments stripped, taken from one copy of spice/ for all variants. Each variant changes one line, and `rusage all` is printed after the run. The scripts and runs are in build/cpu_study (study.py, compare.py).

Edges are compared against the default deck. The fb edges are the rising crossings of v(fb) at 0.9 V, two in 10 ns (2.02 ns and 9.95 ns). The tank edges are the rising zero crossings of v(tank_p) - v(tank_n) after 6 ns, 16 of them. The VCO period is the least-squares fit to those tank crossings, 250.29 ps at tt. The ck_i edges were compared as well and show the same shifts as fb. All figures come from schematic simulation.

The machine was shared during the study (load average 5 to 7 on 8 cores). Eight runs of the unchanged deck gave identical waveforms and iteration counts, but their CPU ranged from 62 s to 82 s. A single CPU figure therefore resolves differences of about 20% at best. The iteration counts and the split of each iteration are exact, and they are the basis of the conclusions below.

## Where the time goes

Split of one run of the default deck (65.2 s, run `repeat`):

| Part | CPU s | Count |
|---|---|---|
| Parse and subcircuit expansion | 1.7 | 108,307 expanded lines |
| Operating point | 18.4 | 2,611 iterations (dynamic gmin stepping) |
| Transient device load | 31.7 | 7,844 iterations, 4.0 ms each |
| Transient factor and solve (Sparse) | 7.8 | 3,481 equations, 1.0 ms an iteration |
| Transient truncation and other | 5.7 | 2,010 points |

The kit's BSIM4 cards carry internal nodes (the body resistor network, rbodymod=1), so the 568 devices give a matrix of 3,481 equations. The deck instantiates 47 distinct model bins:

| Device | Bins | Instances |
|---|---|---|
| nfet_01v8 | 16 | 292 |
| pfet_01v8 | 17 | 232 |
| nfet_01v8_lvt | 7 | 23 |
| pfet_01v8_lvt | 7 | 21 |

ngspice copies a `.model` inside the kit's device subcircuit once per instance, after choosing the instance's bin. The expanded deck holds 568 MOSFET model cards whatever the number of distinct bins. Bin choice therefore costs only parse and setup time (1.7 s of a run) and nothing per point.

## Variants

Run at tt with 10 ns. The CPU is that of one run, except the default (eight runs) and KLU (four runs). Shifts are the largest over the compared edges. "Out" means that an edge left the 10 ns window.

| Variant | CPU s | Points | Rejected | Iterations | Per point | OP iterations | fb shift ps | Tank shift ps | Period change % |
|---|---|---|---|---|---|---|---|---|---|
| default (Sparse, trap, 5 ps) | 62 to 82 | 2,010 | 0 | 7,844 | 3.90 | 2,611 | 0 | 0 | 0 |
| `.options klu` | 54 to 77 | 2,014 | 1 | 7,971 | 3.96 | 2,082 | 0.010 | 0.012 | -0.00002 |
| max step 8 ps | 47.5 | 1,261 | 0 | 5,264 | 4.17 | 2,611 | out | 17.0 | +0.173 |
| max step 2.5 ps | 94.4 | 4,009 | 0 | 13,340 | 3.33 | 2,611 | 7.0 | 8.3 | -0.083 |
| `reltol=2e-3` | 57.6 | 2,010 | 0 | 7,622 | 3.79 | 2,019 | 0.098 | 0.164 | +0.0025 |
| `chgtol=1e-13 abstol=1e-11` | 59.5 | 2,010 | 0 | 7,789 | 3.88 | 2,611 | 0.030 | 0.042 | +0.0004 |
| `method=gear` | 61.3 | 2,011 | 0 | 7,903 | 3.93 | 2,611 | out | 29.7 | +0.299 |
| `.options nomod` | 65.1 | 2,010 | 0 | 7,844 | 3.90 | 2,611 | 0 | 0 | 0 |
| `rshunt=1e12` | 77.4 | 2,010 | 0 | 7,861 | 3.91 | 2,963 | 37.0 | 6.6 | -0.068 |
| `bypass=1` | 58.0 | 2,010 | 0 | 6,178 | 3.07 | 2,747 | 2,812 | out | -3.47 |
| `.save` of the probes only | 75.1 | 2,010 | 0 | 7,844 | 3.90 | 2,611 | 0 | 0 | 0 |

Notes on the variants:

- KLU leaves the device load unchanged. It cuts factor and solve from about 1.0 ms to 0.4 to 0.6 ms an iteration, and the operating point needs 20% fewer iterations. The edges move by round-off only. Paired runs started together gave savings of 29%, 27% and 20% (the last on the working tree's deck with switched start pins). Runs started at different times scattered more widely. From the iteration split, the saving is about 15% on a 10 ns run, where the operating point weighs most, and about 10% on runs of 100 ns and longer.
- An 8 ps step cuts the points by 37%, but the trapezoidal rule lengthens the oscillator period as the square of the step. The three steps fit P(h) = P0 (1 + c h²) with c = 4.43e-5 per ps² from either pair. At 8 ps the period is 0.17% long, the tank is 17 ps late after 10 ns, and the second fb edge leaves the window.
- The looser tolerances save at most 3% of the transient iterations. `reltol=2e-3` also shortens the operating point. Both keep the edges within the limits below, but neither saves 20%.
- Gear and bypass change the oscillator itself. Device bypass is off by default in this build. With bypass on, the operating point falls back to true gmin stepping and the VCO runs 3.5% fast.
- `nomod` and `.save` change nothing. The remaining spread of their CPU figures comes from the machine.
- `rshunt` gives the feedback divider's dynamic nodes a dc path. The operating point then finds a different divider state (q4 moves by 0.58 V), and the fb edge moves by 37 ps.

An option is worth proposing only if the edges move by less than 0.2 ps and the VCO period by less than 0.05%. Of the variants that save more than 20% in some run, only KLU meets both limits. The 8 ps step, gear and bypass fail them.

At ss (1.71 V, 105 C, run folder runs_ss), KLU against Sparse moved the one fb edge by less than 0.001 ps and the period by 2e-6%, and the paired runs differed by 15% in CPU.

## Step error at 5 ps

The fit above also gives the step error that every 5 ps transistor run carries. At 5 ps the tank period is 0.111% longer than the zero-step limit (250.29 ps against 250.01 ps), so the VCO reads about 4.4 MHz low at 4 GHz. The vco bench also runs with a 5 ps step, so the loop decks and the band measurements share this bias. Absolute frequencies from either bench are low by that amount.

## Setting

The proposed setting is KLU for every deck that `loopdeck.deck()` writes. In `deck()`:

```python
    lines.append(".options method=trap klu")
```

This replaces `lines.append(".options method=trap")`. A one-line `.options method=trap klu` was checked to select KLU ("Using KLU as Direct Linear Solver"). `SPICEINIT` stays as it is. With the step held at 5 ps, the cost of a point stays near 4 iterations of 568 device evaluations. A larger cut would need fewer points (a shorter run) or a cheaper device model, not a simulator option. At 33 ms a point the lock bench needs about 50 CPU-minutes at tt, or about 46 with KLU.

## KLU not adopted

With `.options method=trap klu` in every loop deck, the ff transistor pre-run (the whole top at -40 C, which solves only by ngspice's transient op) stopped with "Transient op failed, timestep too small", and so did the lock bench's open-loop run at tt at 0.85 V, at 0.2 ps into the run. The same decks with Sparse solve (build/attempt3/ffop and build/attempt3/flow_test). The decks therefore keep the default solver, and the loop and lock benches stay over their share of the CPU table (listed in signoff/pending as cpu_budget).
