*------------------------------------------------------------------------------
* code.spice                trim code from one source, as seven bits
*------------------------------------------------------------------------------
* bit i of round(V(code)) at the level of node high
.subckt brisqm_code code high d0 d1 d2 d3 d4 d5 d6
BD0 d0 0 V = v(high) * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
BD1 d1 0 V = v(high) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BD2 d2 0 V = v(high) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BD3 d3 0 V = v(high) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BD4 d4 0 V = v(high) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BD5 d5 0 V = v(high) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BD6 d6 0 V = v(high) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
.ends
