# Pump current applied before the filter was brought up to date

The charge-pump model updates the filter only when the pump current changes. In its first form it set the new current and then advanced the filter from the last update, so the whole interval since then was integrated at the new current. At the release of hold, after 2 us without an update, vctrl jumped to 34 V and the VCO's range assertion fired. The filter is now advanced with the old current before the new one is set.
