# Measurement scripts included in the control section

The vco and divider benches keep their measurements in control-language files under benches/ (vco_frequency.ctl, vco_swing.ctl, vco_bands.ctl, divider_frequency.ctl, divider_lock.ctl, divider_coarse.ctl, divider_span.ctl), which the deck pulls in with .include inside its .control block. ngspice reads such an .include when it loads the deck, relative to the deck's own folder, so it works from any working directory. signoff copies the included lines into the run's deck, so its own checks of failed and truncated measures still see every meas. The `source` command was not used, because signoff runs each deck in a folder of its own and only the project root on the source path would find the file. The test decks in tests/cases/ include the same files on behavioural sources.

Two ngspice behaviours matter in these scripts. A `let` whose expression fails (a missing vector, for example) prints an error and keeps the vector's old value, so the scripts test inputs by presetting a flag and assigning it from an expression that names every input. `quit 1` inside a loop ends ngspice at once with that exit code.
