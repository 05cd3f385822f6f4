# Intermediate measures in the buffer testbench

The buffer testbench finds the duty from the crossing times of eight cycles, and ngspice prints every meas result as a name followed by a value. Those lines have the same form as the figures, so each crossing time would have been read as a result of the bench. Every meas in the control section is therefore redirected to /dev/null, and only the final figures are printed with echo.
