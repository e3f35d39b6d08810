* ----------------------------------------------------------------------------
* wires_x2.sp : doubled wire load on every local net
* ----------------------------------------------------------------------------
.param cwire=0.30f
