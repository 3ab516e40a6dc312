* powerup_b: VDDA ramped first, VDDD 10 us later, EN high from t = 0
*------------------------------------------------------------------------------
* powerup_b.sp              VDDD from 10 to 15 us
*------------------------------------------------------------------------------
.param vddd_on=10u ramp=5u
.include benches/powerup.spice
.end
