* ----------------------------------------------------------------------------
* junctions.sp : source and drain junction geometry of one fin
* ----------------------------------------------------------------------------
* The kit's model cards leave the junction section empty, so the model's
* default junction parameters apply to these areas and perimeters. Every
* device scales them by its fin count.

* fin pitch and diffusion length of one fin
.param finpitch=27n
.param diffusion=34n

* area and perimeter of one fin
* The perimeter is the diffusion's outer edge alone. The gate edge is left
* out, and the sides are shared with the neighbouring fins.
.param jarea={finpitch*diffusion}
.param jperim={finpitch}
