# Divider span reported around a 4.0 GHz point that did not lock

The lock span is meant to be gap-free from 4.0 GHz, but the divider bench's search treated a failed first point like the end of the sweep up. It turned to the sweep down at 3.97 GHz, so a pair that failed at 4.0 GHz and locked below it printed a real lock_low_ghz next to a lock_high_ghz of 4.0, and the low row could pass with no span around the VCO's own frequency. A failed 4.0 GHz point now ends the search, so both ends stay at 4.0 GHz and both rows fail. The search moved into benches/divider_span.ctl, and the known-answer tests in tests/test_deck_measurements.py cover this case, the retry with the next nearest coarse code, a gap inside the range and the sweep's end at 4.30 and 3.70 GHz.
