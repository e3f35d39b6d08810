# Band check at the edge of the reserve

## Cause

The logic bench checks each chosen band against the best band by the reserve rule, from the model's ideal counts. In the ss start-up at N = 8, band 4 reads 63.3 of 64 in the model and 64 in the logic's own count, so the logic did not charge it the reserve while the check did, and the check failed by 0.2 counts.

## Fix

A band whose ideal count lies within the count's quantisation of 64 may have been read on either side of it, so the check charges it no reserve.
