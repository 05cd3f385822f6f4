# nqc_vco: no headroom for the tail with standard-Vt pairs

With standard-Vt cross-coupled devices (NMOS 20 um, PMOS 48 um), the PMOS tail kept only 35 mV of drain-source voltage and the core drew 1.1 mA instead of the intended 5 mA. At 2.5 mA a side, the gate-source voltages of a standard NMOS and PMOS add to more than the 1.8 V supply leaves. The pairs were changed to low-Vt devices (NMOS 60 um at 0.15 um, PMOS 120 um at 0.35 um) with a 1:300 tail, which gives 4.3 mA at tt. The tail still works close to the edge of saturation (about 0.2 V across it), so its current follows the mirror gate and the supply more than the ratio suggests (3.9 mA at ss, 4.4 mA at ff).
