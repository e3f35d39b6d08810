# Preset released for one cycle by a second band change

## Cause

S_SETTLE always went on to S_FAST once the preset had been held long enough. A second request outside the new band, or a re-selection written while the preset settled, was therefore only seen in S_FAST, one cycle after the release, and took the sequencer on to S_CHOOSE or S_SEARCH from there (design review, R43). For that cycle the detector and the fast gear ran on a free filter with the new band in place, and the next preset started its hold from zero. In the model at tt, locked at N = 12 with 15 and then 12 requested inside the preset's settle, vctrl rose to 0.552 V and the ring to 4.09 GHz before the preset closed again (second_request_in_settle case, logic bench, signoff/naiad_step.toml). The re-selection case showed the same release and the same vctrl.

## Fix

S_SETTLE tests a re-selection and a pending change that the new band does not keep on every cycle, and goes straight to S_SEARCH or S_CHOOSE with the preset held. A change that the band keeps still waits for the preset's hold and goes out in S_FAST. With the fix both cases of the logic bench see one preset pulse and one release in the model, vctrl peaks at 0.355 V up to the release (the ring at 3.72 GHz in the second-request case), clk_en stays low until the new lock, and the re-selection counts its table at N = 15.

The random event runs of the logic bench (seeds 201 to 205, 60 events each, div_clk from a loop that settles at once on the tt band table) check that a release shorter than the fast hold ends only on a request, re-selection or loss of lock that reached the sequencer after the release. On the sequencer before the fix this failed 23 times, at 6, 2, 6, 4 and 5 events of the five seeds. With the fix it holds at every release.
