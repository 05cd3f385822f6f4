# Pump bench: the loaded VCO's Kvco read off the centre of its runs

The pump bench takes its Kvco from the loops' own deck (benches/model_vco.sp, the VCO with the extracted divider pair and the output buffers on its tank) through blocks.locked_vco_lock, the local slope of a quadratic fitted to four runs 100 mV apart. Its first version centred those runs on the lock point of its own ripple deck, whose VCO carries the MIM stand-in load and locks at 1.036 V at tt. The loaded VCO locks at 0.900 V there, 36 mV below its lowest run, and the slope read at that extrapolated point was 85.93 MHz/V against 76.04 MHz/V from the model bench's runs centred at 0.9 V (build/runs/pump1_tt). The tuning curve is not quadratic over 0.3 V, so the local slope depends on where the runs lie.

The bench now centres the loaded runs at mid-supply, as the model bench does for band 8, and runs them again centred on the lock point where it lies more than 25 mV from the centre (at most three runs). At tt it gives 76.04 MHz/V at 0.9089 V, the model bench's figure, and a spur of -89.00 dBc against -87.94 dBc with the off-centre slope (build/runs/pump2_tt).
