# Pump bench: the loaded VCO's Kvco read off the centre of its runs

The pump bench takes its Kvco from the loops' own deck (benches/model_vco.sp, the VCO with the extracted divider pair and the output buffers on its tank) through blocks.locked_vco_lock, the local slope of a quadratic fitted to four runs 100 mV apart. Its first version centred those runs on the lock point of its own ripple deck, whose VCO carries the MIM stand-in load and locks at 1.036 V at tt. The loaded VCO locks at 0.900 V there, 36 mV below its lowest run, and the slope read at that extrapolated point was 85.93 MHz/V against 76.04 MHz/V from the model bench's runs centred at 0.9 V (build/runs/pump1_tt). The tuning curve is not quadratic over 0.3 V, so the local slope depends on where the runs lie.

The bench now centres the loaded runs at mid-supply, as the model bench does for band 8, and runs them again centred on the lock point where it lies more than 25 mV from the centre (at most three runs). At tt it gives 76.04 MHz/V at 0.9089 V, the model bench's figure, and a spur of -89.00 dBc against -87.94 dBc with the off-centre slope (build/runs/pump2_tt).

## Band

At ss the bench's own VCO, with the stand-in load, picks band 6 and locks at 0.819 V, while the loops pick band 7 at 0.906 V. A version that took the loaded runs at band 6 gave 67.89 MHz/V at 0.493 V (build/runs/pump2_ss), the slope at another band and vctrl than the loops'. A version that ran the ripple at the loops' band 7 put the stand-in VCO at 1.294 V, where its varactor saturates (secant 49.1 MHz/V), and the ripple at 125 MHz fell from 68.0 to 11.8 uV (build/runs/pump3_ss). The bench now takes Kvco from the loaded runs at the loops' band and runs the ripple at its own VCO's band, whose lock point lies nearer the loops'. The two bands are printed (loaded_band and band).
