# Divider pair layout: cells read back from an earlier run

The layout script builds nqc_ilfd, nqc_divider_bias and nqc_divider_pair in build/layout and writes build/gds/nqc_divider_pair.gds. Each run must start from empty cells.

## Cause

Magic's `load` reads a cell from disk when a .mag of that name exists in the working folder. The script loaded each of its own cells by name and then painted and placed into it, so a second run added its geometry on top of the first. After the MIM row moved up by 1 um, every MIM appeared twice, 1 um apart, and LVS read each capacitor as 1 um longer than drawn (XCc 10 x 11 um against 10 x 10 um in the schematic). A first version also saved the device cells with a folder in their name, which left the last generated device painted into the cell that was open at the time.

## Fix

The script deletes build/layout before it draws, saves every cell by its bare name inside that folder, and reloads the cell under construction after each device is generated. LVS then matched with every MIM at its schematic size.
