# Matching loop oscillated after the first pump pulse

The first cut drove the down-source gate (vbn) straight from the matching amplifier output. The replica node is a high-impedance node between two current sources, and vbn carries about 4 pF of gate, so the loop had two slow poles and a loop gain in the thousands. It passed every DC check but broke into a growing 40 MHz oscillation after one pulse pair, with the idle node swinging 150 mV. A diode-connected NMOS carrying the 1/8 reference current now sets vbn, which makes vbn a low-impedance node and leaves the amplifier only a trim. Two MIM capacitors (3.6 pF) on the replica node make that node the dominant pole, and the loop settles without ringing.
