# nqc_divider_pair: coarse codes away from 8 leave the dividers detuned at the slow crossings

The VCO band and the dividers' coarse trim share one code, and the plan keeps each divider within 2% of the VCO's half frequency at that code. The divider bench and the vco bench at the crossings show that this holds near code 8 only. Over the sixteen codes the divider's free-running frequency (fine 32) moves about 1.4% a code at ss and -40 C, while the VCO's band centre moves about 0.8% a code. At the crossings where the VCO's band 8 sits well away from 4.0 GHz, the loop needs a code far from 8, and there the dividers are detuned by more than the budget.

| Crossing | Code nearest 4.0 GHz | VCO band centre there | Divider offset from half the VCO there |
|---|---|---|---|
| ss_cold | 11 | 3.998 GHz | -3.2% |
| ff_hot | 9 | 4.004 GHz | +0.7% |
| ss_rc_low | 15 | 4.002 GHz | -3.5% |
| ff_rc_high | 7 | 4.006 GHz | -0.6% |

The band centre is the mean of the band's frequencies at vctrl 0.4 and 1.4 V (vco bench), and the divider figure is its free-running frequency at the same coarse code (divider bench), both at the same crossing with nqc_bias's current there. The offset runs from +4.3% at code 0 to -4.8% at code 15 at ss_cold.

The loop bench at ss_cold shows the result on transistors. Its VCO runs put band 8 at 4.10 GHz, the band search picks band 12, and in the run of the VCO with the divider pair at band 12 divider I does not lock. Its differential swing is 0.15 V peak to peak at 16 ns and 0.05 V at the end of the run, against 1.15 V in the band-8 run, and its frequency stays 2 to 4% below half the VCO's, so the bench stops with "divider I is not locked to the VCO at 37 ns".

The coarse bank's step must be scaled down to the VCO's fractional step at every corner (its capacitance a code against the divider tank's total), so that the offset stays within 2% at the code the loop needs, not only at code 8. nqc_divider_pair is not changed yet. The failure stands as the locked loop rows at the corner ss_cold of crossings/nilquadclock_crossings.toml, which the loop bench leaves unmeasured there.
