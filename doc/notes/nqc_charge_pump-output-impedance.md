# NMOS sink output impedance too low for plain mirrors

A down sink of 240/2 um varies about 7% between 0.4 and 1.4 V at 400 uA in the typical models, and the up source about 2%, so mirrored up and down currents would miss the 2% matching figure. A cascode does not fit at vctrl = 0.4 V with a switch in series. A replica branch at 1/8 with its switches held on, and an amplifier that sets the down bias so that the replica node equals vctrl, matches the currents instead. The amplifier needs inputs from 0.4 to 1.4 V, so it has both an NMOS and a PMOS pair, and the NMOS pair is folded through PMOS mirrors because vbn (about 0.7 V) lies below that pair's sources at high vctrl.
