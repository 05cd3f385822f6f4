# VCO: band codes after the divider pair was redrawn

## Cause

The VCO's fixed MIM had been set for the drawn pair's injection input, about 95 fF a tank node at 4 GHz. The redrawn pair brings inj in from its top edge and drops the gate node straight to the lower devices, so its injection input fell to about 69 fF (AC run at tt). The VCO then ran high at every corner and the model bench found the lock at band 9 and 0.84 V at tt and band 10 at ff, against band 8 and 0.92 V and band 9 before. At those codes the dividers' coarse trim sat further from the VCO's half frequency, and at ss the lock-time bench lost both dividers during the band search.

## Fix

The fixed MIM went from 14.43 to 14.86 um a side, and the VCO benches' stand-in for the injection input from 7.13 to 6.19 um, so that the vco bench's tank holds the same total capacitance and its rows are unchanged. Two steps were run on the model bench (schematic blocks with the extracted pair).

| Fixed MIM | tt | ss | ff |
|---|---|---|---|
| 14.43 um (before) | band 9, 0.840 V | band 8, 0.809 V | band 10, 0.859 V |
| 14.65 um | band 9, 1.023 V | band 7, 0.700 V | not run to the end |
| 15.00 um | band 8, 1.033 V | band 6, 0.678 V | band 9, 1.066 V |
| 14.86 um, with the scaled divider bank | band 8, 0.910 V | band 7, 0.999 V | band 9, 0.962 V |

The last row is from build/runs/bank1_model_tt, _ss and _ff. The vco bench with the 6.19 um stand-in gives 3.789 to 4.281 GHz at tt, 3.725 to 4.251 GHz at ss and 3.852 to 4.300 GHz at ff, with 172.9%, 108.6% and 215.3% least overlap (build/runs/bank1_vco_*, schematic).
