*------------------------------------------------------------------------------
* inputs.spice              input pin drivers for benches
*------------------------------------------------------------------------------
* XP/XN = cm +- vx/2, YP/YN = cm +- vy/2, each through rdrv
* driver: 10 ohm, the datasheet's (a run may set rdrv)
.param rdrv=10
* the same value for .control sections
.csparam rdrv_ohm = {rdrv}
.subckt brisqm_drive cm vx vy xp xn yp yn
BXP xps 0 V = v(cm) + 0.5*v(vx)
BXN xns 0 V = v(cm) - 0.5*v(vx)
BYP yps 0 V = v(cm) + 0.5*v(vy)
BYN yns 0 V = v(cm) - 0.5*v(vy)
RXP xps xp {rdrv}
RXN xns xn {rdrv}
RYP yps yp {rdrv}
RYN yns yn {rdrv}
.ends brisqm_drive
