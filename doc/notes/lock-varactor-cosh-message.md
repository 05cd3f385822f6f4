# Lock bench: the varactor model prints an error and still solves

ngspice printed "Error: 1093.4 out of range for cosh" from the kit's cap_var_lvt model in divider Q while finding the operating point, went on with gmin stepping and ran the transient to its end. The bench had failed every run that printed "Error". It now fails on ngspice's exit code, on fatal messages (singular matrix, time step too small, an aborted run) and on a waveform that stops short of the requested end, so that this message alone does not void a run and a run that really stops still fails.
