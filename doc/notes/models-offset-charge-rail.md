# Offset charge taking vctrl below the rail

The pump model adds the switches' net charge onto C2 as both pulses of a comparison end, and it did so without looking at the rails. In the logic bench's low set (C2 of 1.2 pF, -12 fC a comparison) this stepped vctrl from a few mV to -0.099 V. The rail search of the next segment starts from below the rail and finds no crossing, so vctrl then ran on to -10.6 V. The charge is now added with the same rail handling as a pump current, and a rail reached either way while the pump and the VCO run is an assertion error (nqc_charge_pump_model, logic bench run build/runs/logic_3).
