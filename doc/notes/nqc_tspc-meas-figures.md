# Measurement results read as figures

`meas` in a `.control` block prints its own `name = value` line, so signoff listed every intermediate time and charge of the tspc testbench as a figure next to the real ones. The output of each `meas` is redirected to /dev/null, and only the echoed figures remain. Error messages of a failed `meas` still reach the log. Each measured vector is preset to 0 beforehand, so a failure cannot leave a stale value behind.
