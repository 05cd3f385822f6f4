# nqc_control: bus access in the first cycles after reset

The register check read the control register on the first clock after rst_n rose and got 0 instead of 1. The register block runs on the synchronised reset, which is released on the second rising edge of clk, so a read or write in the first two cycles is lost. This is the intended reset behaviour and is now stated in doc/control.rst, and the bench starts its bus accesses on the third cycle. A new count window applies from the next count, since each count keeps the window it started with, so a window written in the first 20 cycles after reset serves the whole calibration.
