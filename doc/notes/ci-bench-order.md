# CI's bench order follows the locked rows

In CI the lock bench, the longest single run, starts after every outputs run has started, about 40 minutes into an 87-minute run on 8 cores. The order was read off a scratch configuration that includes the locked limits and defines each bench as a two-second command that writes its name and start time, with the benches listed in the reverse of their order in signoff/nilquadclock.toml (`signoff run` with `-j 1`). The runs started in this order:

vco (3 corners), divider (3), divider_fit (1), outputs (18), pump (3), model (3), lock (1), loop (3), logic (1), flow (1)

That is the order in which the figures of the locked [[spec]] rows name their benches, whatever the order of the [[bench]] tables. A second run of the same configuration, with `minutes = 120` on the lock bench and 1 on the others and with an own row on a lock figure in a file included ahead of the locked limits, started the runs in the same order. `signoff help` does not document the order, and the locked file is not the project's to reorder.

## Consequence

The wall time cannot be cut by starting the lock bench first from the project's files. It follows from the CPU of the benches ahead of it: on 8 cores the lock bench starts once the vco, divider and outputs runs have drained to fewer than 8 at a time, so the cost of the 18 outputs runs sets its start. CI's wall time comes down with the CPU of the outputs, divider and loop benches (cpu_budget in signoff/pending), and a bench's own ngspice runs that do not depend on each other can run side by side within the bench to shorten its path.

## Fix

The locked rows now name the lock and loop benches first, then logic, flow, outputs and divider. In the CI run of this landing the first file of each run folder under build/signoff/nilquadclock/spec shows the order: flow and logic at the run's start, lock and the three loop corners 3 s later together with the first outputs samples, then the rest of the outputs runs, divider, model, pump, vco and retimer. The lock bench therefore runs beside the outputs runs from the start.
