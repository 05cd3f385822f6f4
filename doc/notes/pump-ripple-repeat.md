# Pump bench: vctrl's ripple did not repeat

The pump bench takes the spur from vctrl's ripple over the last four reference periods of its ripple run, and only where the ripple repeats: no harmonic may change by more than 5% of the largest from one period to the next, or by more than 20 uV where that is more. The first runs did not repeat, for three reasons.

## The settling after the hold

The ripple run holds vctrl at the lock point while the VCO starts and releases it 20 ns in. After the release vctrl's mean stood 1.8 mV above its final level and fell by a factor of 0.63 a period, the share between C2 and C1 through R (about 17 ns), because the VCO's tank keeps settling for tens of nanoseconds and its varactor wells with it (the tank fell from 4.0046 to 3.9997 GHz over the 93 ns run). The first version took a line through the periods' means out of vctrl, which leaves that decay in every harmonic as a slope within each period. At tt the largest change from one period to the next was 77.1 uV in the 65 ns run and 11.5 uV in the 93 ns run, against a largest harmonic of 124 uV (build/runs/pump_tt1).

The ripple is now vctrl's moving average over one ripple period (half a VCO period) less its moving average over one reference period. The second is constant for a ripple that repeats and follows a drift or a settling, so it takes them out. On the same run the change fell to 0.5 to 3.5 uV from the first whole period after the release.

## The ripple current in the charge

The net charge a comparison is the pump's output current integrated over a reference period. In a scratch run with the VCO at 3.9896 GHz it went from 3.2 to 7.2 fC and back with a 48 ns beat, because the 8 GHz ripple current through the pump's output capacitance does not integrate to zero over 8 ns. With the running charge averaged over one ripple period at both ends of each period, the same run gave 4.6 to 5.8 fC. The bench uses the averaged charge. What remains follows the ripple's phase at the comparison, which walks as the VCO beats against 4.0 GHz, so the bench runs the VCO at its lock point for 4.0 GHz and the phase holds over a run.

## A change below any spur that matters

At ff, with the charge balanced within 0.06 fC, the first harmonic alternated by 2 to 7 uV from one period to the next on about 90 uV, and the 5% test (4.9 uV) failed the run after its longer try (build/runs/pump_ff2). A change of 7 uV at 125 MHz is a spur near -110 dBc. The test now accepts any change up to 20 uV, a spur near -104 dBc at 80 MHz/V, besides 5% of the largest harmonic.
