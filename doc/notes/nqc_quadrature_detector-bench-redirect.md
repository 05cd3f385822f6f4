# Detector testbench: comparison in a let statement

The first testbench printed qerr as 1.8 and wrote a stray file named half into the working folder. Inside an ngspice control block a bare > in a let statement is taken as output redirection, not as a comparison. The logic levels are now formed with the gt operator (let qerr_88 = q88 gt half), which yields 1 or 0.
