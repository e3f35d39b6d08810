# Random up/down mismatch far above the mismatch-run limit

## Cause

With mm set to 1, six seeds of the pump bench at tt gave 8 to 41% mismatch, against the specification's limit of 5% for the mismatch run. Almost all of it is threshold mismatch of the replica and branch current devices. These run near weak inversion (gm/Id about 20 /V) because of the 115 mV headroom, and with 16 to 24 fins each has a sigma of 4 to 5 mV, so every device adds about 10%. The servo amplifier's offset adds only 0.4 to 2.5%.

## Fix

Not fixed. Reaching 5% on every seed needs a sigma near 1 mV for each current device (about 400 fin-equivalents per unit, some 20 times the present area and gate load) or a trim of the replica source. This is open.

Shown by the pump bench at tt with mm set to 1, seeds 1 to 6, run outside signoff.
