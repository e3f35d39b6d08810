* ----------------------------------------------------------------------------
* naiad_outbuf.sp : behavioural stand-in of the output buffer
* ----------------------------------------------------------------------------
.subckt naiad_outbuf in out vdd vss
Bbuffer drive vss V = v(in)
Rbuffer drive out 100
.ends naiad_outbuf
