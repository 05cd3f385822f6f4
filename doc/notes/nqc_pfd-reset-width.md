# PFD reset width after resizing the drivers

With 2/1 um output inverters, the 20 to 80% edges into 20 fF were about 90 ps, so a 200 ps reset pulse barely reached the rails at the pump switches. Doubling the drivers to 4/2 um brought the edges to about 50 ps, but the added gate load on the dynamic nodes stretched the reset pulse from 197 to 244 ps at tt. A 2 fF wire estimate on rst added another 9 ps. The reset time was recovered by widening the pull-up that restores up_dyn and dn_dyn (3.5 um) and the nor's pmos stack (3.0 um) rather than by removing delay stages. The pulse is now 193 ps at tt, 247 ps at ss and 152 ps at ff, which leaves little margin at the slow and fast corners.
