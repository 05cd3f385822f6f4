# Crossing search over every pump pulse

The window and rail crossings were first searched 1 ms ahead. Every pump pulse, taken as lasting, crosses every level within that time, so each pulse ran four bisections of about 45 steps, and a 30 us closed-loop run took 5.0 s of CPU in Icarus. The search now reaches only about 0.1 V of travel at the segment's starting rate (at most 64 ns) and is repeated there if the segment still lasts, and a level beyond the segment's travel is skipped without evaluating the segment. The divider pair also holds back spacing changes below 1e-4 degree, which every pump pulse caused and which woke the detector and any bench watching the spacing. The same run now takes about 2 s, and the logic bench's normal calibration (29.7 us) 1.7 to 1.9 s.
