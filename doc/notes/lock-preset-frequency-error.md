# Lock bench: a preset vctrl left a frequency error to pull in

The first whole-loop run at tt preset vctrl and the filter's C1 to 0.9 V, the VCO bench's lock point with 40 fF on each tank node. With the real divider load the VCO sat about 6 MHz low there, so the loop spent its 40 reference cycles pulling vctrl towards 1.0 V, and the phase error was still 80 ps at the end (offset 86 ps, wander 11 ps). Because the filter zero's time constant is about 360 ns, a frequency error decays too slowly for a 320 ns run. The lock bench now finds the lock point first, as the band search and acquire would: two open-loop runs with vctrl held at 0.85 and 1.05 V measure the feedback frequency, and vctrl and C1 start at the interpolated voltage for exactly 125 MHz.
