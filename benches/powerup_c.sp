* powerup_c: both supplies ramped over 200 us, EN high from t = 0
*------------------------------------------------------------------------------
* powerup_c.sp              both supplies in 200 us
*------------------------------------------------------------------------------
* the slowest linear ramp that the EN rule admits (design review K1): the search must
* not run while VDDA still climbs
.param vddd_on=0 ramp=200u
.include benches/powerup.spice
.end
