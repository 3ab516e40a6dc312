* powerup_a: VDDA and VDDD ramped together, EN high from t = 0
*------------------------------------------------------------------------------
* powerup_a.sp              both supplies in 5 us
*------------------------------------------------------------------------------
.param vddd_on=0 ramp=5u
.include benches/powerup.spice
.end
