# nqc_control: every case placed the quadrature null at the same code

The bench draws the null position of each case from `$random` with a seed taken from the case number. The first draw of Icarus's `$random` follows a small seed almost linearly, so seeds 1000 and 1001 gave nearly the same value and most normal calibrations trimmed onto a null at 34.4. Each seed is now multiplied by 2654435761 and its first draw is dropped, which spreads the nulls over the range of the fine code.
