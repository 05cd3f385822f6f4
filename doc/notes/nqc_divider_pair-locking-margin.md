# Divider pair: locking margin at the VCO's own swing

The plan's row Divider lock per code asks for a sustained range of at least 4.2% each side at the band code: the largest detuning at which both dividers stay phase locked with a swing above the output buffer's input limit that does not fall over two windows, at the VCO's lowest and highest injection swing. The divider bench now measures it (sustained_low_pct, sustained_high_pct), and the row is not met.

## Measurement

The VCO's tank swing at the band code, with the extracted pair as its load, comes from the bench divider_drive (benches/divider_drive.sp, vctrl held at 0.4 and 1.4 V, the wide window's ends). Its figures are typed into benches/divider.sp by corner.

| Corner, band | Least half swing | Greatest half swing | Run |
|---|---|---|---|
| tt, 8 | 0.797 V (3.965 GHz) | 0.820 V (4.039 GHz) | scratch copy of the drive deck, build/scratch/vs_tt |
| ss, 7 | 0.739 V (3.961 GHz) | 0.763 V (4.025 GHz) | scratch copy of the drive deck, build/scratch/vs_ss |
| ff, 9 | 0.815 V | 0.829 V | `signoff sim signoff/nqc_divider_pair.toml divider_drive --corner ff`, build/runs/drive_ff |

The tt and ss swings come from a copy of the drive deck with the same circuit, run with plain ngspice before the deck was added to the configuration. These figures are for the pair before the change below. With Rc at 4 um the drive bench gave 0.738 and 0.764 V at ss (build/runs/drive_ss), and an AC run of the extracted pair's injection input at 4 GHz gave 96.4 fF against 96.8 fF at tt (98.9 against 99.4 fF at ss, 93.6 against 93.9 fF at ff), so the VCO's fixed MIM and the 7.13 um stand-ins in benches/vco.sp and benches/model_vco_band.sp were left as they are. Neither was run again for Rc at 2 um with the 110 um tail.

Both dividers sit on the band code with fine code 32. Each injection port is driven through 250 ohm, half the parallel resistance of the VCO's 2 nH coil at 4 GHz with a Q of 10, by a source raised 1.17 times against the drop into the drawn injection input (about 96 fF). The bench prints the swing reached at inj_i (sustain_inj_low_v, sustain_inj_high_v). The source's frequency starts at twice each divider's own free-running frequency for 60 ns, while its amplitude rises over the first 15 ns, and then steps by 0.5% of it every 20 ns with its phase kept continuous, up to 4.5%. A step is held when the output's phase against the step's expected frequency moves by at most 0.03 cycle over the first 8 ns window and 0.01 cycle over the second, the differential swing in the last window is at least 1.0 V peak to peak (0.25 V peak a side, the smallest drive of the buffer bench), and it falls by at most 2% from one window to the next. The first run takes divider I down and Q up at the least swing, the second I up and Q down at the greatest, and each figure is the worst of I and Q on that side, as a share of the divider's own free-running frequency at the band code. A run stops once neither divider holds.

## Attempts at ss

The runs in the first table are at ss, on the extracted pair with the named device edited in the extracted netlist, in a copy of the divider deck that runs only the free-running run at the band code and the sustained-range runs (build/scratch/exp_*, 100 to 250 CPU-seconds each). The first two used a 40 ns first step and a phase limit of 0.01 cycle in both windows, which failed the step after the centre on the phase transient alone. Most runs were stopped, or limited to four steps, once their first steps up had been seen, so a low side marked as still held is where the run ended.

| Change | At the centre | First step up (+0.5%) | Low side |
|---|---|---|---|
| none | 0.25 V peak to peak, falling 13% in 8 ns | | |
| tail 120 um (attempt 1) | 0.36 V, falling 20% | | |
| coupling MIM 6 um (attempt 2) | 1.60 V, held | swing falls 16% | |
| gate-bias resistor Rc 9 um | 1.99 V, held | falls 8.7% | held to -3.5% (Q), still held at -3.0% (I) |
| Rc 9 um, tail bypass 31 um squares | 1.95 V, held | falls 11.4% | |
| Rc 9 um, coupling MIM 8 um | 2.08 V, held | falls 5.5% | |
| Rc 6 um | 2.28 V, held | falls 2.3% | |
| Rc 6 um, coupling MIM 8 um | 2.32 V, held | falls 2.0% | |
| Rc 6 um, coupling MIM 7 um | 2.33 V, held | held, then falls 5.9% at +1.0% | |
| Rc 4 um | 2.39 V, held | held, then falls 4.0% at +1.0% | still held at -2.0%, the run's end |
| Rc 2 um, tail 110 um | 2.78 V, held | held, and at +1.0%, then falls 2.8% (Q) and 4.3% (I) at +1.5% | still held at -2.0%, the run's end |

With 0.5 V of injection through 100 ohm the bench had locked the same netlist at 4.0 GHz, but at the VCO's own swing the pair quenched even at its free-running frequency. More tail current made the quench worse, and a weaker injection or a lower gate bias removed it at the centre. The lower devices' drain-source margin against saturation is set by the gate level alone (s - g + Vth, whatever their width), and the 0.47 V of 4 GHz swing at their gates pushed them into triode at each trough of their drain node, the Colpitts source node. Rc, the resistor that sets the lower gates above the tail diode, was therefore cut.

Attempt 3 took Rc from 13.5 to 4 um in the schematic and the layout, which moved the gates from 1.38 to 1.07 V at tt and the tail node from 0.49 to 0.23 V. The divider bench on the drawn pair (models configuration, `signoff sim signoff/nilquadclock.toml divider --corner C --out build/runs/rc4_divider_C`) gave:

| Corner | Sustained low | Sustained high | Tracking at the band code | Pair current | CPU |
|---|---|---|---|---|---|
| tt | 3.0% | 2.5% | -1.04% | 3.40 mA | 751 s |
| ss | 3.5% | 0.5% | -0.15% | 3.25 mA | 560 s |
| ff | 1.5% | 3.5% | +1.02% | 3.45 mA | 958 s |

The span rows held at 3.85 to 4.15 GHz at every corner, and the analog configuration's run at ss gave the same figures (build/runs/j_pair_signoff was started after it, and its ss record is kept in build/runs/rc4_pair_divider_ss_record). At ff the low side stopped at -2.0% on divider Q's phase, which moved 0.0051 cycle in the last window against the 0.005 limit while its swing held at 2.0 V, and held again at the next step. The gate bias had left the tail about 0.23 V, and the pair's current fell by about 4%.

Attempt 4 went on to Rc 2 um, with the tail widened from 90 to 110 um to hold the current, since at about 0.17 V the tail runs near the edge of saturation. The pair then draws 3.44, 3.07 and 3.79 mA at tt, ss and ff at rest (operating points of the extracted pair), 6.2 mW at tt. The figures of the divider bench on the drawn pair are in the table below.

| Corner | Sustained low | Sustained high | Tracking at the band code | Pair current at 4.0 GHz | CPU |
|---|---|---|---|---|---|
| tt | 3.0% | 2.5% | -0.82% | 3.85 mA | 634 s |
| ss | 4.0% | 1.0% | -0.08% | 3.52 mA | 525 s |
| ff | 3.0% | at least 4.5% | +1.30% | 4.02 mA | 926 s |

These are `signoff sim signoff/nilquadclock.toml divider --corner C --out build/runs/final_divider_C`, with the late-window phase limit at 0.01 cycle. The analog configuration's run (`signoff run signoff/nqc_divider_pair.toml -j 1 --out build/runs/j_pair_signoff`, 2,064 CPU-seconds) still had a limit of 0.005 cycle, and gave the same span, tracking and current figures, 3.5% in place of 4.0% low at ss, and 0.5% low at ff, where divider Q's phase moved 0.0056 cycle in the last window at -1.0% while its swing held at 2.7 V, and 0.0016 cycle at the next step. Just past the range's edge a divider slips tenths of a cycle in 8 ns, so the limit is now 0.01 cycle. The span rows hold at 3.85 to 4.15 GHz at every corner in both configurations, and LVS matches. The pair's current with 0.5 V of injection rose from 3.50 to 3.85 mA at tt, 6.9 mW against the plan's 6 mW, because the tail near 0.17 V holds the current against the injection less well.

## Why 4.2% is out of reach

Every change left the range lopsided: the high side quenches within 0.5 to 1.5% at ss while the low side holds beyond 3%, so the range is centred 1 to 2% below the free-running frequency there. For an LC divider the one-sided range is about 1/(2Q) times the ratio of the effective injected current to the oscillation current. With the coil's Q of 10 this is 5% times that ratio, and 4.2% each side would need a ratio of 0.84. In this topology the ratio comes from modulating the lower devices' current at 4 GHz, and a modulation deep enough for that ratio cuts them off, which is what quenches the divider. A lower tank Q (a shunt resistor) widens the range in proportion, but holding the swing above the buffer's limit then needs about twice the current, near 12 mW for the pair against the plan's 6 mW. The row therefore stays open, with its best figure in signoff/pending (divider_lock_per_code; divider_quench before the dividers were recentred, doc/notes/nqc_divider_pair-tracking-gate-cap.md).
