# Model bench: band switched within one run did not settle

A single VCO run that switched the band code between segments, to read bands 7, 8 and 9 in one run, read 4.152, 4.031 and 4.012 GHz in the three 2 ns windows after the switch to band 7, and still 3.968 GHz 4 to 6 ns after the switch to band 9, where a run of band 9 alone gives 3.960 GHz. The bank's plates return through 20 kOhm resistors, and the tank had not settled within a segment that the CPU budget allows. Each band now has a run of its own, started from the tank's kick.
