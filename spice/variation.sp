* ----------------------------------------------------------------------------
* variation.sp : threshold mismatch switch and one-fin sigma
* ----------------------------------------------------------------------------
* mismatch off
.param mm=0
* one-fin threshold sigma
.param mmsig1=0.02
