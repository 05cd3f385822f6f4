# Model assertions that could not fire

nqc_charge_pump_model stopped vctrl at the rails before it asserted that vctrl lay between them, and nqc_vco_model accepted any frequency within half and one and a half times vco_f_band8, so an acquire that held vctrl beyond 0.4 to 1.4 V for 7 to 12 reference cycles raised nothing. The VCO now saturates where the varactor does, at the frequencies that the model bench measures at vctrl 0 and vdd, and reports vctrl beyond that point while it runs. The pump reports vctrl reaching a rail while it runs with a live feedback clock. tests/test_models.py shows each assertion firing once, at the expected time, and staying quiet in the matching case that must pass.
