*------------------------------------------------------------------------------
* brisqm_analog.spice       the five analog cells, controls as ports
*------------------------------------------------------------------------------
* leaves from xschem (make netlist) or layout, supplied by signoff
* dc, ac, noise and offset benches: ideal controls (R8)
* sign chain (R3): VO - VREF = +k*Vx*Vy; code above 64 lowers VO
.subckt brisqm_analog VDDA VSSA XP XN YP YN VO VREF IREF PD ISO STROBE CMP D0 D1 D2 D3 D4 D5 D6
* bias: 10 uA to each IBN, VREF = VDDA/2
xbias VDDA VSSA IREF PD ib_tia ib_dac ib_comp VREF ib_core brisqm_bias
* multiplier core; gates at the inputs' CM in the search (second review, 3)
xcore VDDA VSSA XP XN YP YN sum ISO PD ib_core brisqm_core
* transimpedance stage: VO - VREF = -RF * I(into SUM)
xtia VDDA VSSA sum VREF VO fb ib_tia PD brisqm_tia
* feedback wire VO -> FB: Tian probe, AC 0 unless bench stability sets it
vfbprobe fb VO DC 0 AC 0
ifbprobe 0 VO DC 0 AC 0
* offset trim: (code - 64) * I_LSB sourced into SUM
xdac VDDA VSSA sum D0 D1 D2 D3 D4 D5 D6 ib_dac PD brisqm_dac
* comparator: CMP = 1 while VO is above VREF, decided on STROBE
xcomp VDDA VSSA VO VREF STROBE CMP ib_comp PD brisqm_comp
.ends brisqm_analog
