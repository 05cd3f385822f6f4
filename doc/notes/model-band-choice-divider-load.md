# Model bench: the VCO alone chose the wrong band at tt

The first version picked the lock band from two short runs of the VCO alone, with each tank node loaded by 40 fF as in the vco bench. At tt those runs put band 8 at 3.986 GHz at 0.9 V and the mean step at 26.4 MHz, so the nearest band to 4.0 GHz came out as band 7 with its lock point near 0.65 V. The divider pair loads the tank less than the estimate, and with it in place band 8 runs 6 to 8 MHz faster and locks near 1.0 V. The bench now runs band 8 with the divider pair on the tank first and chooses the band from that frequency and the step of the VCO alone, so the pair's load enters the choice. A second run with the pair follows only at another band or where band 8's lock point lies more than 50 mV outside its vctrl span.
