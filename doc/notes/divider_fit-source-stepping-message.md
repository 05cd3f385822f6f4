# Divider fit: source stepping's singular matrix voided the first lock run

The first run of the divider_fit bench at tt stopped on its first lock run (50 mV, low side) with "ngspice reported 'singular matrix'". The log shows the message inside source stepping ("check node xpair.x49.p2"), followed by "Source stepping completed" and a full transient with a lock decision.

## Cause

The bench read its logs with the block runs' check, which fails on any singular matrix. The lock deck starts its operating point with source stepping, as the divider bench does, because a Newton step can hand the kit's cap_var_lvt an argument out of range for cosh (doc/notes/nqc_divider_pair-extracted-cosh.md). One step of that homotopy can meet a singular matrix and still complete.

## Fix

The bench reads its logs as the loop and pump benches read theirs (loopdeck.log_problem): a singular matrix counts only after the initial transient solution, and "Error on line" still fails a run.
