# Divider locking range fitted in radians of the output

The model bench fitted Adler's relation to divider I's lag measured in radians of its own 2 GHz output, while the relation for a divide-by-2 holds for the lag of the output's second harmonic against the injection, in radians of the injection. The slope of the lag against the injection frequency came out half as steep, so the fitted locking range was twice the circuit's (114.5 MHz at tt and 56.0 MHz at ss in the CI run of the previous landing), and the logic bench's acquire kept both dividers locked through excursions that lose them on transistors.

The bench now converts each lag at one VCO cycle per 2 pi radians, and nqc_divider_pair_model takes theta in radians of the injection, so the output lags by theta / 2 of its own radians. The fit gives 57.3 MHz at tt, 32.7 MHz at ss and 58.8 MHz at ff (model bench, build/runs/model_fit_tt, model_fit_ss and model_fit_ff, schematic blocks with the extracted pair). The trim's slope in degrees of output per fine code is unchanged, because the halved range and the halved conversion cancel for small detuning.
