# brisqm design notes

One section per cell; each design failure in four lines: symptom, cause, fix, run.

Each block's deck is `benches/cells/NAME_tb.sp`, run at any corner of the specification or
of its crossings by `signoff sim signoff/records.toml NAME_tb --corner CORNER`. Notes of the
first cut whose run says "scratch copy" came from copies of those decks, edited by hand for
another corner or a changed device; the copies were not kept, and their figures have not
been rerun by the committed command unless a later note says so.

## 1. brisqm_tia

First cut, sized by hand, checked at tt with `ngspice -b benches/cells/tia_tb.sp` and in scratch
copies at ss_cold and ff_hot (not kept). NMOS lvt pair (SUM on the mirror-diode
side), pfet_01v8_lvt mirror and common-source second stage, Miller Cc with a nulling resistor,
RF (4 × res_high_po, W 1.41) ∥ CF from VO to SUM. 30 µA tail + 100 µA output stage = 137 µA.

- Symptom: pfet_01v8 (regular Vt) needs Vsg ≈ 1.1 V at 10 µA (W/L = 8/0.5, tt), so a regular PMOS mirror would put the pair's drains near 0.5 V at 1.62 V.
  Cause: the regular pfet threshold in this kit is high for the headroom of a 1.62 V supply with VREF = 0.81 V.
  Fix: pfet_01v8_lvt for the mirror and the second stage (ND, X ≈ 0.70 V at ss_cold, pair Vds ≈ 0.49 V, tail Vds 0.21 V against Vdsat 0.10 V).
  Run: scratch copy of the block deck (not kept).
- Symptom: PM 50.2° at tt, 48.7° at ff_hot (limit 55°), loop crossover 16 MHz.
  Cause: Cc 0.8 pF put the op-amp GBW too high for the 2 pF load pole, and RZ ≈ 1 kΩ was below 1/gm6 ≈ 1.6 kΩ, so the Miller zero stayed in the right half plane.
  Fix: Cc 28 × 28 µm (≈ 1.6 pF), RZ L = 12 µm (≈ 3 kΩ): PM 68.5° tt, 65.3° ff_hot, 73.5° ss_cold; a direct loop break at M1's gate gives 67.5° at tt.
  Run: scratch copy of the block deck (not kept).
- Symptom: op-amp noise at VO 17.6 nV/√Hz at 1 MHz (tt), 23.6 at ff_hot, against ≈ 15.
  Cause: gm1 ≈ 0.2 mS with a 20/0.5 pair at 10 µA per side; the pmos load adds about 30 %.
  Fix: pair 40/0.5 near weak inversion, tail 30 µA (3 units): 14.2 nV/√Hz tt, 11.4 ss_cold, 16.8 ff_hot (still above 15 at hot).
  Run: scratch copy of the block deck (not kept).

- Symptom: at ss_cold with nothing on VREF the loop gain's phase led by 257° above unity
  (|T| peaked near 160 kHz), so no margin could be read; a VREF capacitor did not change it.
  Cause: the comparator's preamp tail follows VO/2 and couples it into the 15 kΩ VREF, the
  TIA's + input; with FB open that inner loop's gain is about 1 at ss_cold. Fix: Cc 28 × 28
  → 36 × 36 µm (2.6 pF); the stability bench fails on phase lead and prints t_peak_db.
  Run: `signoff sim signoff/brisqm.toml stability --corner ss_cold` at b2cf71c: 90.4°.
- Symptom: with nothing on VREF the loop's margin was 42.2° (tt) and 34.2° (ff_hot), and
  |V(VREF)/V(VO)| 0.39 at 20 MHz (review C11). Cause: VREF is an undecoupled 15 kΩ node.
  Fix: CD, 2 × 30 × 30 µm MIM (3.6 pF) from VREF to VSSA in brisqm_tia: 0.07 at 20 MHz.
  Run: `signoff sim signoff/brisqm.toml stability --corner tt` (and ff_hot) at b2cf71c:
  75.7° and 63.3°; VREF within 0.2 mV 1.5–2.0 µs after PD falls with 10 pF outside.
- Symptom: `ac` reported 6.78 MHz at tt. Cause: it read V(VO) alone, which VREF partly
  follows, and drove the inputs at VDDA/2 with no source resistance. Fix: V(VO) − V(VREF),
  inputs at 0.9 V through 10 Ω. Run: `signoff sim signoff/brisqm.toml ac --corner tt` at
  b2cf71c: 5.40 MHz (3.96 MHz at ss_hot).

## 2. brisqm_bias

First cut, sized by hand; `ngspice -b benches/cells/bias_tb.sp` at tt and in copies at ss_cold
and ff_hot. NMOS diode at IREF (always on: its current is the bench reference's), a 1:1 nfet
mirror with a drain switch into a pfet diode of two 16/1 units, three 16/1 outputs of 10 µA,
and a res_high_po divider gated at its VDDA end.

- Symptom: VREF took 2.85 µs to come within 0.2 mV of its final value with 15 pF on it, at the
  plan's divider of 20 µA (22.5 kΩ at VREF); the first calibration decision comes 2.9 µs after
  PD falls. Cause: 0.2 mV out of 0.9 V takes 8.4 time constants, not the 3 to 5 first assumed.
  Fix: 30 kΩ each side (30 µA, 15 kΩ at VREF): 1.90 µs at tt, 1.81 at ss_cold, 2.00 at
  ff_hot. Run: the deck above and its corner copies.
- Symptom: 1.49 µA from VDDA in power-down at ff, 85 °C, 1.98 V (limit 1 µA for the whole
  macro). Cause: subthreshold leakage of the divider's 40/0.15 pfet switch into the divider.
  Fix: L = 0.5 µm (57 nA at ff_hot), and R1 made 1.1 µm shorter than R2 to take the switch's
  Ron (about 0.25 kΩ) back out of VREF: VREF − VDDA/2 = +0.06 mV tt, −0.97 ss_cold,
  +0.68 ff_hot. Run: the deck above and its corner copies.

## 3. brisqm_ctrl and the bridges

- Symptom: with EN held low from t = 0 and no clock, every output of brisqm_ctrl stayed X in
  Icarus (design review R9). Cause: an asynchronous reset written as `negedge en` acts only on
  an edge, and EN starts low with none. Fix: every output is its flop gated by the EN level
  (PD and ISO forced high, STROBE, TRIM and RDY low while EN = 0). Run: `make logic-bench`.
- Symptom: in ngspice with d_cosim, RDY rose 5.2 µs after EN instead of 9.3 µs, and strobes came
  every 500 ns. Cause: an adc_bridge with an undefined band between in_low and in_high hands
  Icarus an unknown level on every clock edge, and the return from unknown counted as a second
  rising edge. Fix: input bridges with one threshold at VDDD/2 (in_low = in_high). Run: a
  4-bit counter under d_cosim counted 3 and 9 edges where it had counted 5 and 17.
- Symptom: the flow script's OpenSTA step stopped at check_setup ("1 input port missing
  set_input_delay: en"). Cause: EN had only a false path, so its port stayed unconstrained.
  Fix: `set_input_delay 0` on EN beside the false path (flow/constraint.sdc). Run: `tclsh
  flow/flow.tcl` (check_setup empty at all three libraries).
- Symptom: the global placer warned GPL-0302 (target density 0.45 too low for the free
  area) and the floorplan snapped the core's lower left. Cause: 1,600 um^2 of cells placed in
  a 60 um core at 47% utilisation; a corner off the 0.46 x 2.72 um site grid. Fix: the
  platform's density (0.60) and CORE_AREA from 5.06, 5.44. Run: `make logic` (no placer or
  floorplan warning in build/flow/flow_make.log).

## 4. brisqm_core

First cut, sized by hand; `ngspice -b benches/cells/core_tb.sp` at tt and scratch copies at
ss_cold (1.62 V, −40 °C), ss_hot (1.62 V, 85 °C) and ff_hot (1.98 V, 85 °C) (not kept).
Four res_high_po averagers (5 kΩ, 5.73/87.5 each), lvt transmission gates to the gates with a
shunt to VREF and a pull-down, four 14.8/7.1 nfet_01v8_lvt squarers, each with a 30/0.5 lvt
drain cascode at VCAS ≈ 0.73·VDDA (gated divider), a 75/3 pfet_01v8_lvt mirror behind a PD
supply switch. β = 441 µA/V² at tt; 237 µA from VDDA at tt.

- Symptom: the plain PMOS mirror diode sat −170 mV (ss_cold) and +135…+160 mV (ff_hot) from VREF,
  against ±50 mV. Cause: pfet_01v8_lvt Vth spreads 0.25…0.67 V over the corners while the lvt
  squarer Vth spreads 0.36…0.50 V, so no W/L of the diode tracks VDDA/2. Fix: lvt cascodes on all
  four squarer drains (equal VDS to ±4 mV at every corner); the residue is the mirror's own VSD
  error, −0.45 µA ss_cold, +0.53 µA ff_hot at SUM (L = 6 would halve it but puts the mirror pole
  at 8–11 MHz). Run: scratch copy of the block deck (not kept).
- Symptom: 0.65 µA from VDDA in power-down at ff_hot. Cause: off-leakage of the L = 0.15 control
  gates (~100 nA per inverter) and of the 2/0.15 divider switch. Fix: all control logic and
  switches at L = 0.5, a 100/0.5 pfet_01v8 supply switch in front of the lvt mirror: 0.15 nA (.op),
  ≈ 0 within ±1 nA in the transient. Run: scratch copy of the block deck (not kept).
- Symptom: averager-to-gate pole 44 MHz at ss_cold (limit 50). Cause: 6 kΩ resistors (3 kΩ
  Thevenin) plus 1.2 kΩ switch into a 112 µm² squarer gate. Fix: 5 kΩ resistors (501 µm², the
  area floor), squarer area cut to 105 µm², series pfet 40/0.5: 56.7 MHz at the common mode,
  54.0 MHz with the gate at 0.81 + 0.125 V. Run: scratch copy of the block deck (not kept).
- Symptom: with the divider switch at L = 0.5, β fell to 432 and nonlinearity rose to 0.90 %
  at ss_hot. Cause: the switch's Ron lowered VCAS, and the squarer drains (0.59 V at tt) came
  near Vdsat at the top of the gate swing. Fix: switch 10/0.5 and the divider at 78:222 (VCAS
  0.73·VDDA, drains 0.50–0.80 V): 0.30 % tt, ≤ 0.37 % at the corners. Run: scratch copy of the block deck (not kept).

### 4.1 Revision at the specification's common mode (review C1, C2, C9, C10)

The mirror is regulated: an OTA (MR1–MR5, 10 µA from IB_CORE) holds the diode-side drain
DN at VMR, a gated VDDA/2 divider, and drives VG, the gate of both 40/3 pfet_01v8_lvt mirror
devices, so both drains sit at SUM's level. Cascodes 100/0.5 in two fingers; VCAS is GCM
raised by two steps (an lvt 16/4 follower and an nfet_01v8 5/1 diode at 10 µA each).

- Symptom: the diode node sat at VDDA − Vsg (≈ 0.54 V at ss_cold, 1.62 V), under what the
  (Vx−Vy) squarer stack needs at a 1.025 V gate, and moved with the standing current, so the
  output moved 18.7 mV (tt) to 79 mV (ss_cold) over the input common mode (C2, C9). Cause:
  a diode-connected mirror's drain is set by its own Vsg, the output's by the TIA. Fix: the
  regulated mirror above. Run: `signoff sim signoff/brisqm.toml cm coreop --corner C` at
  4310ace: shift_mv 0.59 (tt) to 1.41 (ss_cold); margin_min_mv 78 (ss_hot) to 141.
- Symptom: an all-lvt level shift for VCAS (follower 20/1, diode 1/4, 5 µA) grew from 0.36 V
  at ss_cold to 0.49 V at ss_hot, against a window of 0.28–0.36 V above GCM at ss_hot for
  both squarer and cascode margins ≥ 50 mV. Cause: the diode at high current density
  follows mobility, which falls with temperature, and no threshold term cancels it. Fix:
  two steps, each an lvt 16/4 follower and an nfet_01v8 5/1 diode at 10 µA: VCAS − GCM
  0.33–0.36 V at every corner. Run: `coreop` at 4310ace.
- Symptom: the regulated mirror's loop had 17–31° at a 20–26 MHz crossover (Cc 14 × 14,
  RZ 1.41/4, OTA loads 2/3). Cause: the OTA's load pole near 80 MHz, the single-finger
  100 µm cascode drains on DN, and RZ ≈ 0.9 kΩ under 1/gm of MP1 (≈ 1.7 kΩ). Fix: OTA loads
  1/1, cascodes in two fingers, Cc 20 × 20 µm (0.8 pF), RZ 1.41/16 (≈ 3.6 kΩ): 62–80° at
  13.5–18 MHz. Run: `signoff sim signoff/brisqm.toml mirror --corner C` at 4310ace.
- Symptom: DN sat 5.4–8.5 mV below SUM at every corner. Cause: the VMR divider's 10/0.5
  switch, about 1.1 kΩ in series with the top resistor. Fix: switch 40/0.5 and RCT 1 µm
  shorter: DN − SUM −1.1 to −2.1 mV. Run: `mirror` and `coreop` at 4310ace (dn_sum_mv).
- Symptom: bench `cm`'s trim search never moved the code ("&t: no such variable"), and the
  mid-rail `dc` sweep failed. Cause: a `let` vector belongs to the last analysis's plot and
  is out of reach after the next `op` or `dc`. Fix: values carried across analyses in `set`
  variables. Run: `signoff sim signoff/brisqm.toml cm dc --corner tt`.

- Symptom: `make crossings` found core_headroom at 29 mV (limit 50) at ff, 85 °C, 1.62 V,
  low R and C: the output cascodes had 29–44 mV, the squarers 121 mV; at ss_hot the
  squarers had 104 mV and the cascodes 78 mV. Cause: fast devices at the lowest supply lift
  the squarer drains (VCAS − Vgs of a fast cascode) towards SUM = VDDA/2, and the four
  corners of the specification hold no fast corner at 1.62 V. Fix: the second level-shift
  diode MV4 5/1 → 9/1, VCAS about 35 mV lower: 60.4 mV there, 71.2 mV at ss_hot; k at tt
  4.02 → 3.97 /V and nonlinearity at most 0.43 %FS (ss_hot) on a scratch copy; the case is
  kept as the project row core_headroom_low_supply (ff_hot at 1.62 V). Run: `signoff sim
  signoff/brisqm.toml coreop`, then `make crossings` (doc/records/crossings.md).

## 5. brisqm_dac

First cut, sized by hand, checked at tt with `ngspice -b benches/cells/dac_tb.sp` and in scratch copies at
ss_cold and ff_hot, plus 10 mismatch seeds at tt_mm (not kept). 127 pfet_01v8 units 0.5/20
(one instance each, 52 nA) steered per bit by pfet_01v8_lvt switches to SUMI (then SUM) or to DMP (then VSSA);
a 64-unit diode MD sets their gate PG from 3.33 uA of an nfet 3:1:1 mirror at IBN; the equal nfet MNS sinks
64 I_LSB from SUM. tt: 3.28 uA full scale, DNL 0.017 LSB, code 64 at -0.51 LSB, 9.9 uA from VDDA;
ss_cold DNL 0.034 LSB. Mismatch, 10 seeds at tt_mm: largest step 1.26 LSB, DNL up to 0.41 LSB (scratch copy, not kept).
Wake-up at code 64 dumps up to 51 uA (8 pC in 2 us) into SUM while PG rises; at code 0 it goes to VSSA (0.7 uA peak
into SUM), so TRIM should be 0 during power-down and the wake phase (scratch copy, not kept).

- Symptom: after PD falls, the current at code 64 reached 0.5 LSB of its final value only after 4.6 us (64-unit diode) or 7 us (32-unit diode), tt.
  Cause: PD held the unit gate line PG at VDDA; PG carries about 10 pF of long-channel gates and was pulled down only by MN1's 3.33 uA, then by a diode tau of (127 + N)/N x 0.13 us.
  Fix: PD holds PG at VSSA and opens the three drain paths instead (MSX in the diode, MSS at SUM, MSD at VSSA), so at wake-up the diode charges PG with a large current from below; 64 diode units (not 16) for tau about 0.4 us: 2.1 us at tt, 2.0 us at ss_cold, 2.2 us at ff_hot.
  Run: scratch copy of the block deck (not kept).
- Symptom: a pfet_01v8_lvt 2/0.35 switch with Vgs = 0 and 1.98 V across it leaks 0.73 uA at ff, 85 C; a pfet_01v8 4/0.15 leaks 0.15 uA.
  Cause: low Vt and short L. In PD the unit drains float up to VDDA, so the switches to SUM and to VSSA hold the whole supply.
  Fix: MSD and MSX are nfet_01v8 with L = 0.5 and the driver pfets 0.84/0.35. MSS was first a pfet_01v8 4/0.35 (pA off), but at ss_cold it needs Vsg = 1.26 V at 6.6 uA, which put the MSB units' drains at 1.29 V, at their compliance edge; it is now a pfet_01v8_lvt 4/2: SUMI 1.07 V at ss_cold, 2.3 nA off at ff_hot. PD current at ff_hot: 2.1 nA from VDDA, 1.9 nA into SUM (SUM held at 0.99 V).
  Run: scratch copy of the block deck (not kept).
- Symptom: in transients the current into SUM drifted by 30 to 270 nA for several microseconds after every node had settled, and its end value depended on the time step.
  Cause: numerical (trapezoidal integration and default tolerances on the large long-channel gate charge); the operating point and a gear run agree to 0.01 nA.
  Fix: the deck's transients use method=gear, reltol=1e-5, abstol=1e-14, chgtol=1e-17; static figures come from operating points.
  Run: scratch copy of the block deck (not kept).
- Symptom (not fixed): code 64 gives -0.51 LSB at tt and -1.37 LSB at ss_cold (sink above the sources); full scale is 1.5 % (tt) and 3.0 % (ss_cold) below 3.33 uA.
  Cause: lambda. MN1's drain sits at PG (0.64 V tt, about 0.38 V ss_cold) while MNS sees SUM at VDDA/2, and the diode MD runs at Vsd = Vsg while the units see about 0.85 V.
  Fix: none in this cut (a constant that calibration removes, about 3 % of the range); a cascode on MN1 and MNS, or MN1's drain held at VREF, would remove it.
  Run: scratch copy of the block deck (not kept).

- Symptom: under `signoff sim signoff/records.toml dac_tb` the deck's transient stopped at
  1.001 µs ("timestep too small", at a bit source's branch) at every corner, once the DAC
  carried its wire loads. Cause: the wake-up copy's PD and IBN steps of 1 ns into the
  wire-loaded nodes at the deck's tight tolerances (abstol 1e-14). Fix: 10 ns steps.
  Run: `signoff sim signoff/records.toml dac_tb --corner tt`: DNL 0.017 LSB, wake 2.10 µs.
- Symptom: `bias_tb` gave VREF − VDDA/2 = −90 mV at 1.62 V. Cause: the deck compared VREF
  with a fixed 0.9 V. Fix: against half the deck's own VDDA. Run: `make crossings`.

### 5.1 The block's own row dac_dnl (review F5)

`dac_dnl` (≤ 0.5 LSB, 20 samples at tt, ss_cold and ff_hot) runs on the DAC alone with SUM
held at VDDA/2 (`benches/cells/dac.sp`, `signoff sim signoff/dac.toml dac`). Four recorded
attempts; the first three ran on working copies before 26de820, not kept.

- Attempt 1. Symptom: units 0.5/20 (W = 1 in the sweep's terms): 0.498 LSB at tt sample 10,
  run at tt only. Cause: σ(ΔI/I) of one long unit with a 64-unit diode is about 10 %,
  and the largest step (code 63 → 64) sums 127 of them. Fix tried: wider units.
- Attempt 2. Symptom: W = 2 gave 0.542 LSB at ss_cold sample 10, a miss. Cause: the units
  run near weak inversion at 26 nA; a wider unit raises gm/I about as fast as σVth falls,
  so the current's spread barely moves. Fix tried: a longer channel instead.
- Attempt 3. Symptom: each unit as two 0.5/20 pfets in series (0.5/40) with the 64-unit
  diode met the row (0.339 LSB, ss_cold sample 10) but the DAC's wake-up grew to 5.44 µs
  and the calibration missed by 3 LSB at ss_cold and ss_hot: at the first strobe
  `vo_code64` stood at −14.5 mV. Cause: PG's gate load doubled while the diode still
  charged it at 3.33 µA. Fix: a 256-unit diode (MD, MDT: 256 series pairs) at 13.3 µA, so
  that PG's time constant is back near 0.4 µs.
- Attempt 4 (kept, 26de820). Run: `signoff sim signoff/dac.toml dac`: 0.159 LSB worst
  (ss_cold sample 13); `signoff sim signoff/records.toml dac_tb --corner tt`: wake 2.60 µs
  (2.10 before), 19.8 µA from VDDA (10 µA more, for the diode). The deck's tolerances are
  abstol 1e-13 and chgtol 1e-16 (at 1e-14 the transient stopped at the wake edge).
  A calibration at ss_cold on a working copy gave a code error of 1 LSB, as before the
  change, and `vo_code64` 3.00 mV against the reference's 3.23 mV.
- Symptom: `.ci/run` grew from about 18 to over 60 minutes with the supply monitor and this
  DAC. Cause, in part: the diode was 512 instances, in every transient of the macro.
  Fix: MD and MDT are one instance each with mult = 256; the kit's mismatch model divides
  σVth by √(L·W·mult), so the diode keeps the statistics of 256 units, and the units
  stay separate instances. Run: `signoff sim signoff/records.toml dac_tb --corner tt`:
  19.806 µA, wake 2.596 µs, the same as before. The diode's single instance draws fewer
  random numbers, so every sample's units change: in `.ci/run` at 6dca7fd dac_dnl is
  0.327 LSB worst (ss_cold sample 10), against 0.159 LSB at 26de820.
- Symptom (not fixed): with the trim fixed, the output's supply sensitivity (`cm`,
  ±50 mV about the corner's supply) is −30.1 mV/V at ss_cold and −33.5 mV/V at ss_hot in
  `.ci/run` at 6dca7fd, against −7.6 mV/V at worst at 1fe3bc3. At ss_hot the output moves
  −45 mV/V from 1.57 to 1.62 V and −11 mV/V from 1.67 to 1.72 V (a copy of that run's
  `cm` deck with VDDA stepped from 1.52 to 1.72 V), so the loss grows as the supply falls.
  Cause: not established. The stacked units need more headroom than the single ones, and
  they are the most likely source at the slow corners; no row bounds this figure. Run:
  the same.

### 5.2 The sink and the reference over the supply (review G1, K4, K5)

The sink and the reference now hold their currents when the supply moves. Each leg of the
nfet mirror (MN0 3 legs, MN1 4, MNS 1, 3.33 µA a leg) is a 12/2 nfet under a 60/0.5 lvt
cascode, both gates on IBN. The cascode's lower Vgs holds the 12/2's drain at 0.14 V
(ss, −40 °C) to 0.18 V (ff, 85 °C) in every leg, so MN0, MN1 and MNS sit level and
saturated, whatever PG and SUM do. The 10 µA into IBN comes from a leg of the bias block
of its own (MN3, MN3C, MS3, MP3D, MP3, MP3C, MPU3). MN3 (2.27/2, gate on IREF) keeps a
fixed drain near 0.3 V under a 120/1 lvt cascode with its gate on IREF too. The output
MP3 (lvt 16/2, mirrored from the diode MP3D) keeps a Vsd of Vsg(MP1) − Vsg(MP3C), about
0.4 V, under MP3C, whose gate sits on PGATE and so follows VDDA. The leg draws 10 µA more
from VDDA than the single 16/1 output it replaces. The unit sources, the diode and the
switches are unchanged.

The figures below were run at ce4bd3e; the column before gives the last recorded figure,
and for `supply_shift` the same bench on a copy with the cells of 24c4634.

| row | figure | worst corner | before | command |
|---|---|---|---|---|
| supply_shift (≤ 2 mV) | 0.892 mV (code 96) | ss_cold | 6.19 mV (ss_hot) | `signoff sim signoff/brisqm.toml supply_shift --corner C` |
| dac_headroom (≥ 50 mV) | 69.2 mV (MN1) | ss_hot | — | `signoff sim signoff/brisqm.toml dacop --corner C --at vdd=1.58` |
| offset_over_supply (≤ 8 mV) | 4.197 mV | ff_hot sample 19 | — | `signoff sim -j 3 signoff/brisqm.toml offset` |
| offset_after_cal (≤ 8 mV) | 4.390 mV | ff_hot sample 19 | 4.34 | the same |
| dac_dnl (≤ 0.5 LSB) | 0.289 LSB | ss_cold sample 10 | 0.327 | `signoff sim -j 3 signoff/dac.toml dac` |
| cal_code_error (≤ 1 LSB) | 0 LSB | ss_cold | 1 | `signoff sim signoff/brisqm.toml cal --corner ss_cold` |
| calibrated_ready (≥ 1) | 1 | ss_cold | 1 | the same |
| wakeup (≤ 20 µs) | 11.41 µs | ss_cold | 11.41 µs | `signoff sim signoff/brisqm.toml wakeup --corner ss_cold` |
| powerup_code (≤ 1 LSB) | 0 LSB | ss_cold | 1 | `signoff sim signoff/brisqm.toml powerup --corner ss_cold` |
| bias_current (≤ 10 %) | 5.43 % | ff_hot | — | `signoff sim signoff/bias.toml bias --corner C` |
| pd_current (≤ 1 µA) | 0.358 µA | ff_hot | 0.355 | `signoff sim signoff/brisqm.toml supply --corner ff_hot` |

The `cm` bench's supply sensitivity (±50 mV about the corner's supply, trim fixed) is
−0.87 mV/V at tt, −2.02 at ss_cold and −1.83 at ss_hot, against −30.1 and −33.5 mV/V at
the slow corners before (`signoff sim signoff/brisqm.toml cm --corner C`).

`supply_shift` reads the whole analog macro at 1.62 and 1.98 V at every corner: the deck
starts at the corner's supply, then sets VDDA and the control levels to both ends of the
range. `dac_headroom` reads replicas of the path's devices (as `coreop` does for the core)
at codes 0, 64 and 127. The unit sources and the diode are series pairs of 0.5/20 pfets,
one longer channel, so each pair is read at its drain end; its source end runs in its
linear region by design. `offset_over_supply` comes from the offset bench: the comparator
deck also reads its offset at 1.62 and 1.98 V (a 2 µs ramp about the offset at the corner's
supply), then `benches/offset_supply.sp` runs the search of brisqm_ctrl at each end with
that offset, holds the code, releases the inputs and reads VO − VREF at both ends. The
bench takes 29 s a sample at tt, against 24 s before.

- Symptom: the DAC and the bias block alone at ss, −40 °C, SUM held at VDDA/2: from 1.62
  to 1.98 V the current into SUM moved by 56 nA at code 64 (1.1 LSB) and by 151 nA at code
  96 (2.9 LSB), 220 nA from 1.58 V. Cause: MN1 (2/8 legs, Vdsat 0.24 V at ss, −40 °C and
  0.35 V at ss, 85 °C) in triode under PG (0.25 V on 1.58 V), and IB_DAC moving 4.0 %: 2.7 %
  from the shared mirror (MN2's drain follows PGATE) and 1.2 % from the 16/1 output's own
  Vsd. Fix: the cascoded legs and the DAC's own bias leg above. Run: a scratch deck of the
  two cells over 1.58 to 1.98 V at the four corners (not kept); with the fix the largest
  change from 1.62 to 1.98 V was 24 nA (code 96, ss, −40 °C).
- Symptom: a wider single sink was not enough: an nfet at 3.33 µA with W/L = 4 (32/8) has
  a Vdsat of 0.07 V at ss, −40 °C, but its current still moves 1.3 % per 0.2 V of drain
  voltage, and the same at L = 16 and 20 µm. Cause: in moderate inversion the kit's output
  conductance follows W/L, not L. Fix: the cascode. Run: scratch decks of one mirror pair
  (not kept).
- Symptom: the first bias leg, a wide-swing cascode on both sides of the lvt pfet mirror
  with the diode side's cascode gate also on PGATE, left that cascode at −126 mV of
  VDS − vdsat at ff, 85 °C (1.58 V); lvt pfets with their cascode gate on their own diode
  left the lower device at its Vdsat. Cause: PGATE is a regular pfet's Vsg below VDDA, and
  that Vsg falls at the fast corner more than the lvt diode's. Fix: a plain diode MP3D and
  the cascode on the output alone; its Vsd differs from the diode's by a constant that does
  not move with VDDA. Run: scratch decks (not kept).
- Symptom: MN3 under a 20/1 cascode had 31 mV of VDS − vdsat at ss, 85 °C on 1.58 V. Cause:
  any device gated by IREF runs at MN1's inversion (Vdsat 0.28 V there), and its drain was
  0.31 V. Fix: MN3C 120/1, drain near 0.38 V: 100 mV of margin. Run: scratch deck (not kept).
- Symptom: the DAC's capacitance at SUM rose from 108.6 to 143.3 fF (tt, code 64), above the
  106 fF that the TIA's own bench assumes. Cause: the drain and overlap of MNSC (60/0.5 lvt).
  Fix: none needed in the macro: `tia_stability` reads 60.8° at worst (ff_hot) and
  `bandwidth` 4.39 MHz (ss_hot), `signoff sim -j 2 signoff/brisqm.toml stability ac`. The
  TIA's own bench now loads SUM with 0.33 pF (190 + 143 fF): `tia_alone_pm` 58.8° at worst
  (ff_hot), `signoff sim signoff/tia.toml tia` at 2a4045c. Run: a scratch AC deck of the
  DAC alone (not kept).
- Symptom: the bias block's bench still loads IB_DAC with a copy of the old DAC input
  (three 2/8 nfets, 0.88 V, against 0.54 to 0.66 V at the new IBN). Cause: the deck was
  not changed with the DAC. Fix: the bench's load is now a copy of the DAC's cascoded input
  (three 60/0.5 lvt over 12/2 legs). The cascoded output reads about the same at both
  loads: 9.49 µA in `dacop` (ss, −40 °C, 1.58 V, IBN at 0.65 V), and 9.49 µA in the bias
  bench with IB_DAC at 0.66 V (ss_cold). Run: `signoff sim signoff/bias.toml bias` at
  2a4045c, bias_current 5.46 % at worst (ff_hot).

## 6. brisqm_comp

First cut, sized by hand; `ngspice -b benches/cells/comp_tb.sp` at tt and scratch copies at
ss_cold (1.62 V, −40 °C) and ff_hot (1.98 V, 85 °C) (not kept). The preamp is a pair of
nfet_01v8_lvt devices (40/3.5, 140 µm² each, as separate instances) with a 10 µA tail that
mirrors IBN 1:1. Its loads are res_high_po, 0.69 × 220 (104 kΩ, 152 µm²), for a gain of 9.8.
It feeds a StrongARM latch (8/1 inputs, 2/0.3 cross-coupled pairs, reset at STROBE = 0).
OA and OB go through equal inverters into a NOR SR latch, with PD on the Q side so that
CMP = 0 in power-down. The logic is L = 0.5.

- Symptom: CMP stayed 0 for 1 µs at +1 mV, and the ramp tripped at +1.46 mV going up and −1.44 mV going down.
  Cause: the NAND SR latch hung straight on OA/OB, and its input capacitance depends on the state it holds. The latch then favoured the decision it held.
  Fix: identical inverter buffers on OA and OB (a load that does not depend on the state), then a NOR SR latch. Trip points are now within ±0.04 mV (vos_hyst_mv 0.012).
  Run: scratch copy of the block deck (not kept).
- Symptom: after that fix, the ramp still gave −0.68 mV up and +0.70 mV down, yet a constant −0.3 mV gave 0 and +0.3 mV gave 1 on every strobe.
  Cause: ngspice's default reltol of 1e-3 on a 1.3 V preamp node (≈ 1.3 mV) blurred a 9 mV difference at the preamp output over long steps.
  Fix: the deck uses reltol = 1e-5, abstol = 1e-14, vntol = 1e-8 (about 2.4 min a run). The ramp gives vos ≈ 0 and no hysteresis.
  Run: scratch copy of the block deck (not kept).
- Symptom: 0.48 µA from VDDA in PD at ff_hot (transient; the whole-macro budget is 0.5 µA).
  Cause: off-state leakage of the L = 0.15 logic (PD inverter, the CLKI driver, buffers, the output inverter; 50–150 nA each).
  Fix: all logic at L = 0.5 with W of 0.5–3 µm. The leakage is now 0.4 nA (op, ff_hot), and the transient mean in PD is 0.02 µA.
  Run: scratch copy of the block deck (not kept).
- Symptom: σ(Vos) = 1.2 mV over 20 tt_mm seeds (mean 0.6 mV, worst 2.98 mV), at the R5 limit. The preamp alone gave σ = 0.53 mV.
  Cause: the latch dominated: 5/1 inputs and 1/0.15 and 2/0.15 cross-coupled devices, divided by a gain of 8.6.
  Fix: latch inputs 8/1, cross-coupled pairs 2/0.3, loads 104 kΩ (gain 9.8). Result: σ = 0.59 mV, mean 0.29 mV, worst 1.38 mV over 20 seeds.
  Run: scratch copy of the block deck (not kept).

## 7. The whole macro (brisqm_analog, brisqm, benches)

- Symptom: with all four inputs at 0.9 V on a 1.62 V supply, a trim searched at that common
  mode left 7.5 to 33.9 mV at the output once the gates were released (ss_cold, 20 seeds);
  at the inputs' mid-rail common mode it left at most 1.0 mV. Cause: during the search the
  gates were tied to VREF (0.81 V), so the trim nulled the squarers' mismatch at another
  overdrive than the one in use (second review of the plan, case 3). Fix: the shunts hold
  the gates at GCM = (XP + XN + YP + YN)/4, made by four 39 kΩ res_high_po from the pins;
  the core has no VREF port any more. Run: `signoff sim signoff/brisqm.toml offset --corner
  ss_cold`, on a copy with the earlier core schematic (7.5 to 33.9 mV) and at the commit of
  the fix (offset_cm09_abs_mv at most 0.96 mV over the three corners in the whole run).
- Symptom: bench `cal` gave no figure: "mismatched XSPICE/co-simulator input counts: 3/0" on
  the code sweep that followed the macro's transient in the same deck. Cause: d_cosim starts
  Icarus once per ngspice run; a second analysis finds no co-simulator. Fix: the bench is a
  command (`scripts/cal.tcl`) running two decks, the macro's transient and the reference
  instance's code sweep. Run: `signoff sim signoff/brisqm.toml cal --corner tt`.
- Symptom: bench `offset` took 6 minutes for 20 seeds at one corner, and the planted 4 µA
  fault, whose runs signoff makes one after another, took 30 minutes of a 36-minute whole
  run. Cause: a DC sweep of all 128 codes (42 s a run, each code a new operating point) and
  the second comparator's 8 µs ramp at reltol = 1e-5 beside the whole brisqm_analog (76 s).
  Fix: V(VO) at every code from eight operating points (the DAC's bits add into a virtual
  ground), with the best codes and the largest step simulated again; the comparator's ramp
  in a deck of its own, run side by side with the other (`scripts/offset.tcl`). On one tt
  seed the full sweep gave a largest step of 2.36 mV, the eight-point prediction 2.30 mV,
  and the simulated step at the predicted place 2.36 mV. Run: 51 s for 20 seeds at tt.


## 8. brisqm_core layout (layout/brisqm_core.tcl)

Drawn in Magic with the kit's device generators; wires on m2 (pins), m3 (channel tracks)
and m4 (risers and supply rails). Checked with `make layout` and `signoff extract
signoff/core.toml brisqm_core`, then `signoff run signoff/core.toml`; scratch copies of the
script and a DRC script for Magic alone were not kept.

- Symptom: Magic met3.2 (m3 spacing) at pairs of via2 on one track. Cause: the via2's m3
  pad is 0.33 µm high on a 0.30 µm track, leaving 0.015 µm notches between two pads closer
  than 0.3 µm. Fix: tracks 0.34 µm wide. Run: Magic DRC of build/layout/brisqm_core.gds.
- Symptom: LVS put the pmos bodies on a net `well@...` and the nmos bodies on
  `untied_substrate`. Cause: the VDDA and VSSA labels sat above the m4 rails, not on them.
  Fix: each label on its rail at a supply track. Run: `signoff extract signoff/core.toml
  brisqm_core`.
- Symptom: VCAS in the layout had one resistor end, the schematic two. Cause: divider
  stripes of 19.5 and 18.5 µm aligned at their tops left the bottom jumper between the two
  kinds 1 µm off the second head. Fix: stripes aligned at their bottoms, where every
  external end is. Run: `signoff extract signoff/core.toml brisqm_core`.
- Symptom: Magic LU.2 and LU.3 (diffusion over 15 µm from a tap) on the 15 µm cascode and
  18.75 µm mirror fingers. Cause: one tap strip per row. Fix: tap strips above and below
  each row of the mirror region, and mirror_region refuses fingers over 28 µm. Run: Magic
  DRC, and a scratch copy with 37.5 µm mirror fingers (LVS clean, 17 LU.3 errors).
- Symptom: Magic met3.2 at the mirror region's risers after its divider was shortened.
  Cause: the region's channel RA fell inside the band of the logic channel, whose tracks
  end at the same risers. Fix: `clear` moves the region's channels below the bands of
  channels A and L. Run: `signoff run signoff/core.toml` (DRC pass, 28049 µm²).

## 9. Records (make curves, make mix-long)

- Symptom: the first mixing record (20 ms, 1 µs step, 20 000 samples) showed skirts around
  every tone and bins 30.5 Hz apart. Cause: ngspice's `fft` interpolates its input to the
  next power of two, so the 50 Hz grid of the record was lost. Fix: 2^15 samples over the
  20 ms record (step 610.3515625 ns, tmax the same); tones then sit on single bins with a
  floor near −150 dB. Run: `ngspice -b benches/mix_long.sp` on the stand-in model.
- Symptom: with the step computed in `.control` (`let dt = 20m / 32768`, `tran $&dt ...`),
  Vx leaked about 1e-6 V into its neighbouring bins. Cause: `$&` prints the value with six
  digits, so 32768 steps missed 20 ms by about 15 ps. Fix: the step and stop time written
  as exact literals in the `tran` line. Run: the same deck, Vx read back within 0.01 dB
  and its neighbours at the floor.

## 10. The model (model/brisqm.va, benches model and feedthrough)

- Symptom: bench `model` took 4 to 5 minutes a corner with Vx in 10 mV steps at nine Vy
  steps (459 points). Cause: under signoff's start-up file (`ngbehavior=hsa`) every point
  of a DC sweep of brisqm_analog falls back to dynamic gmin stepping (464 of them in the
  log; bench `dc` does the same, 406); `itl2 = 200` and `rshunt` did not help, and the TIA
  alone or the core alone with the bias shows it. Fix: a grid of 21 Vx points at five Vy
  steps (105 points), enough for five coefficients. Run: `signoff sim signoff/brisqm.toml
  model --corner tt`, 62 s.
- Symptom: the rout op failed ("vector v0 is not available"). Cause: a vector made after
  one `op` belongs to its plot and is gone after the next. Fix: the value kept in a
  variable (`set v0 = "$&t"`), as offset_main does. Run: the same.
- Hazard, checked: offset_main.sp and feedthrough_tran.sp run in two ngspice processes and
  must draw the same mismatch. They do with the DUT's elements in the same order: the
  bench stops when their code-64 offsets differ by over 0.01 mV. Run: `signoff sim
  signoff/brisqm.toml feedthrough --corner C --samples 20` (tt, ss_cold, ff_hot) at
  04a8658: equal offsets on all 60 seeds, and oy at code 64 within 0.0001 mV of oy at the
  trimmed code.

## 11. The checked code (brisqm_ctrl and its bench)

- Hazard, checked: with the check, RDY rises 11.25 µs after EN instead of 9.25 µs, while
  `cal_macro` read the code and RDY at 10.9 µs and `supply` averaged the running power over
  11–13 µs with RDY required before 11 µs. Both decks now read 2 µs later (cal_macro at
  12.9 µs and 13.5–14 µs; supply with EN falling at 15 µs, power over 13–15 µs, power-down
  over 20–22 µs). Run: `signoff sim signoff/brisqm.toml cal --corner tt` (code 64 for a null
  at 64, RDY high, rdy_us 11.253) and `supply --corner tt` (0.939 mW, 0.0012 µA) at 37bdd4c.
- Symptom: `tclsh flow/flow.tcl` stopped at OpenSTA's check_setup ("1 input port missing
  set_input_delay: porb"). Cause: PORB had joined the ports with no constraint. Fix: PORB
  is constrained as EN is, an asynchronous level with a false path. Run: `tclsh
  flow/flow.tcl` at 576a4ae.
- Note: the noisy cases of the bench (1000 wake-ups, nulls spread over one step, 0.3 LSB
  rms at every decision, seeds 1000 to 1999) gave no repeated search and no lock-out; at
  0.6 and 1.0 LSB rms, 86 and 327 repeats and 1 and 18 lock-outs, which shows that the
  noise reaches the decisions. Run: `make logic-bench` at 37bdd4c, and copies of the bench
  with NOISE_LSB changed (not kept).

### 11.1 The check phase in the bench (review G6)

The bench follows each search from the strobes and the decisions that the logic reads.
The searched code c is the seventh strobe's code with bit 0 taken from CMP; a check
strobe must find TRIM at c − 1, then at c + 2. At every clock, RDY high must come with
ISO and STROBE low and TRIM unchanged, and RDY may rise only on a code whose two checks
passed. Each case is failed by a violation inside it, the noisy cases by one check over
all 1000, and the whole run (resets and restarts included) by a last check. The bench
prints the counts of check strobes, of strobes off their code and of clocks with RDY out
of line, and `logic_bench.tcl` stops when no check strobe was seen.

- On the logic as it is: 144 passed, 0 failed, 2038 check strobes, none off. Run:
  `signoff sim signoff/brisqm.toml logic --out build/sim/logic`.
- The planted slip `upper_check_c1` (upper strobe at c + 1): 133 passed, 11 failed, 1193
  check strobes off; the noisy cases repeat 176 searches and lock out 7 wake-ups, as in
  the review. A copy with RDY raised by the first failed check and cleared at a lock-out
  gave 135 passed, 9 failed (1062 clocks of RDY out of line), where the earlier bench gave
  128 passed. The slips `cmp_read_early` and `keep_bit_inverted` fail 64 and 55 cases.
  Run: each patch applied to a copy of the tree, `tclsh scripts/logic_bench.tcl`; signoff's
  own fault runs (`signoff run signoff/brisqm.toml --only faults -j 2` at 7130047) give
  the same 11, 64 and 55 failed cases.

## 12. The model's output section and its rows

- Symptom: an all-pole second-order section fitted from 100 kHz to 10 MHz put the model's
  phase 1.63° ahead of the transistors' at 1 MHz and 2.9° at 3 MHz at tt (rms error of the
  fit 5%), little margin on the 2° row. Cause: the transistors' response passes −180° near
  18 MHz, the excess delay of the poles above the band, which two poles cannot follow. Its
  phase slope at 100 kHz is 41.7 ns against the section's 36.7 ns. Fix: the section takes a
  zero, (1 − s·tz) / (1 + s/(q·ωn) + s²/ωn²), which is still a linear fit. At tt, tz is
  5.75 ns, fn 8.42 MHz and q 0.529, with the phase −0.001° off at 1 MHz and −0.18° at 3 MHz
  (rms 0.28%). Run: `signoff sim signoff/brisqm.toml model --corner tt` at 2c9065c; the
  all-pole fit ran on a working copy of 37bdd4c, not kept.

### 12.1 The model's output offset (review G8)

Bench `model` prints the DC term of each doubler, the mean of VO − VREF over the two
periods from which k_doubler is taken (`dc_tran_mv`, `dc_model_mv`), and their
difference as `offset_error_mv`. The project row model_offset holds it at 0.5 mV or less
at every corner.

- Symptom: with the model fitted at code 64, offset_error_mv was 0.010 mV at tt and
  ff_hot but 1.91 mV at ss_cold and 2.08 mV at ss_hot. Cause: the transistors' doubler is
  calibrated. At the slow corners the output offset at code 64 (vos 3.53 and 3.43 mV)
  exceeds one DAC step, so the search ends at code 65 and the doubler sits one step below
  the model. Fix: the bench runs the doubler first, reads its code at 33 µs and takes the
  grid and the ac response at that code, so the model is the part as calibrated at the
  bench's corner. The doubler now runs before the grid instead of beside it, about 60 s
  more a corner. Run: `signoff sim signoff/brisqm.toml model -j 2` on 24c4634 with the DC
  terms added (before) and at 7130047 (after, with the core of baa8075).
- After the fix the codes are 64, 65, 65 and 64 at tt, ss_cold, ss_hot and ff_hot, and
  offset_error_mv is 0.0103, 0.0101, 0.0087 and 0.0099 mV (vos 1.23, 1.67, 1.37 and
  0.60 mV). model_k_error reads 0.0089, 0.0179, 0.0191 and 0.0023 %, model_k_tt
  4.0117 /V, and the phase at 1 MHz −0.001°, −0.100°, −0.112° and +0.057°.
- The planted slip `model_no_offset` (vos left out of the transfer) gives 1.240 mV at tt,
  and the grid difference `model_err_mv` moves from 0.040 to 1.269 mV; k and the phase do
  not move. Run: `signoff sim signoff/brisqm.toml model --corner tt` on a copy with the
  patch. In `signoff run signoff/brisqm.toml --only faults -j 2` at 7130047 the slip
  fails model_offset at all four corners (0.613 to 1.676 mV), and model_pole_low still
  fails model_k_error (7.3 to 23.7 %).
- Symptom: with the revised DAC every corner calibrates at code 64, and in run E the slip
  read 0.407 mV at one corner, under the row's 0.5 mV (three corners caught it, 1.226 mV at
  ss_cold). Cause: the part's own output offset there is about 0.4 mV, so dropping it moves
  the doubler's DC term by no more than that. Fix: model_offset bounded at 0.1 mV; the real
  model reads 0.0085 to 0.0103 mV. Run: `.ci/run` at 13be7f4 (run E), signoff's fault run;
  the new bound is judged from those figures and was not rerun here.

## 13. brisqm_core layout revision (review H6, H7, H8)

The averager stripes run A B C D A B C D, the midpoint, gate and squarer-drain tracks run
as opposite-phase pairs between VSSA shields, the cascodes are interdigitated with
dummies, the squarer array has a dummy row above and below and a tap ring, and VM has a
pull-down in PD (MVM, schematic and layout). The script computes the centroid of every
matched group from the devices as placed and wired, and stops `make layout` on a
mismatch. Checked with `make layout`, `signoff run signoff/core.toml --only drc,lvs`, the
`ac` bench's `vx_ft_1mhz` and, at each commit, `signoff run signoff/core.toml`.

- Symptom: Magic met2.2 and via2.2 at the cascode row's dummies. Cause: the three pins of
  a 0.5 µm dummy finger drop to one track 0.395 µm apart. Fix: a dummy's strips and gate
  are strapped on m1 at the top and drop once. Run: `signoff run signoff/core.toml --only
  drc,lvs`.
- Symptom: Magic LU.2 (n-diffusion over 15 µm from a p-tap) on the two inner squarer rows.
  Cause: the dummy rows put the ring's top and bottom strips 18 µm from them. Fix: a tap
  bar under channel A, between the rows. Run: the same.
- Hazard, checked: the centroid check groups devices by the nets of their pins, and the
  planted slip `mirror_drain_slip` leaves the mirror's SUM group empty. A member with no
  device is left to LVS, so that slip still builds and still fails offset_nominal.
  Run: `make -s layout` on a copy with the patch (GDS written); with the planted
  `squarer_finger_swap` it stops with "centroid check: squarers GC/SB1 off by -4.200 um".
  The same copy with the squarer check commented out passes DRC and LVS.
- Symptom: with the midpoint and gate pairs shielded, `vx_ft_1mhz` fell from 1.30e-3 only
  to 1.94e-4. Cause: the squarer drains SA2 and SB1 sat side by side in channels A and N
  (11.8 fF extracted, against 0.4 fF for SA1 and SB2). Fix: a VSSA shield between the two
  drain pairs in both channels and between their risers: 6.94e-5.
- Symptom: feedthrough is a sum of small imbalances of either sign, so single changes
  moved it both ways. Runs of `signoff sim signoff/brisqm.toml ac --corner tt`: cascodes
  A1 B1 B2 A2 A2 B2 B1 A1 (SA1 meets SB1 as often as SA2 meets SB2) alone gave 9.21e-5;
  with the C pair on top of the midpoint channel, the pmos shunts of B and D mirrored (GB
  no longer faces GC) and a VSSA riser after each gate pair, 4.35e-5 (kept). The squarer
  rows B C A D over D A C B gave 1.08e-4 and the cascodes A1 A2 B1 B2 B2 B1 A2 A1 with the
  rest 1.18e-4; neither was kept. The extraction still shows MB–MC at 1.29 fF against
  MA–MD at 0.48 fF: in A B C D A B C D the B and C stripes are neighbours twice, D and A
  once.
- The core grew from 27,995 to 33,460 µm², mostly from the two dummy rows (9.4 µm each
  over the left column) and eight shield tracks.

### 13.1 Dummies and the OTA pair (review G7)

The script notes each matched row as drawn (squarers, averager, mirror, cascodes and the
OTA pair). A device whose drawn pins are all on one net is a dummy, and any other must
belong to the row's group. `dummies` stops `make layout` with the group's name unless
every row, in drawn order, begins and ends with a dummy. `ends` also stops unless every
member has the same count of fingers beside a row's end dummies.

The OTA pair MR1/MR2 of the regulated mirror was two single 10/1 devices side by side.
It is now four 2.5/1 fingers a side in the nmos row, in the order 1 2 2 1 2 1 1 2 between
dummies, and it joins the centroid check as group `ota`. With two members in one row,
this order is the shortest that gives one centroid and puts one finger of each side
beside a row end, whereas 1 2 2 1 would put MR1 at both ends.

- Finding, not fixed: `ends` fails every other matched group as drawn. The squarers put A
  and D beside both row ends (A B C D over D C B A gives 2, 0, 0, 2), the mirror its
  diode side (D A B B A D gives 2, 0), the cascodes A1 (2, 0, 0, 0), and the averager
  stripes A·X and D·Y (1 each of 8). A row of four members has two ends, so it cannot
  share them alike, and a common centroid in two rows of single fingers forces the second
  row to mirror the first. These groups are held to their end dummies only. Equal shares
  would need the squarers as four rows of two (A B, C D, D C, B A), the cascodes and the
  averager in two rows, and the mirror as 1 2 2 1 2 1 1 2. An edge residual on A and D
  alone gives a Vx term, because A feeds SUM and D feeds DN. Run: copies of the script
  with `ends` in place of `dummies`, `make layout`. The check now runs on every group: the
  four groups above are printed as listed misses ("row-end check: squarers GA/SA1 2 GB/SA2
  0 GC/SB1 0 GD/SB2 2 fingers at row ends (listed miss)") and stand in `signoff/pending`
  as `core_row_ends`, while a miss in any other group stops the script. Run: `make layout`
  at 1c8cfd2.
- The planted slip `squarer_dummies_inside` (rows A B − − C D over D C − − B A) passes the
  centroid check, DRC, LVS and core_nonlinearity with the squarers' dummy check left out,
  and `make layout` stops with "dummy check: squarers row Q10 begins with GA/SA1". The review's averager case (dummy stripes 4 and 5, members on 0–3 and 6–9)
  stops with "dummy check: averager row RAV 0 begins with MA/XP". Run: copies of the
  script, `make -s layout`, and `signoff run signoff/core.toml --only drc,lvs,spec` on the
  slip's copy.
- The nmos row grew by about 22 µm, and the core's box by 13 %, to 37,933 µm². The mirror
  loop at tt has a phase margin of 62.4° (63.4° before), loop gain 62.5 dB (61.1 dB),
  unity gain at 15.6 MHz (16.1 MHz) and DN − SUM at −2.12 mV (−1.71 mV); the worst phase
  margin over the four corners is 53.8° (ff_hot). Run: `signoff sim signoff/brisqm.toml
  mirror --corner tt` at baa8075 and at its parent, and `mirror -j 2` at baa8075.
- The macro at tt without mismatch, before and after: offset before calibration 0.890
  and 0.933 mV, offset_nominal 2.001 mV both, cm_shift 0.575 and 0.676 mV; core_headroom
  105.5 mV and core_headroom_low_supply 96.1 mV after. Run: `signoff sim
  signoff/brisqm.toml offset --corner tt --samples 0` (and `cm`, `coreop`) at baa8075 and
  at its parent.
- Run: `signoff run signoff/core.toml -j 2` at baa8075: DRC, LVS and extraction pass,
  core_nonlinearity 0.274 %FS at worst (ff_hot), and the faults squarer_finger_swap,
  swap_switch_gates and squarer_dummies_inside are caught.

## 14. The supply monitor and the power-up (review H1, H2, F2-F4)

brisqm_por is on VDDA and always on. A 48-transistor chain of nfets 0.5/20 with their
gates at VDDA sets a reference I0 (38 to 82 nA at full supply over the corners) into an lvt
pfet diode, and 0.5/4 copies of it feed the threshold, the Schmitt triggers' pull-ups and
the timer. The timer capacitor (MIM, 11 × 11 µm, to VDDA) rises with VDDA on a ramp, so
the monitor starts in reset, and it is emptied by I0/8 once both supplies are good. I0
grows with VDDA, so on a slow ramp little charge moves near the threshold and the delay
holds PORB low until VDDA is at least 1.58 V. PDA = PD or not PORB is formed on VDDA, and
the logic's outputs reach the analog blocks through two inverters on VDDD.

- Symptom: with EN high from t = 0 the logic was never reset (H2), and a search during a
  VDDA ramp ended with RDY high at a wrong code (H1). Cause: no reset but EN, and a fixed
  wake time that trusted the supply. Fix: reset = not EN or not PORB, and a checked code
  (section 11). Run: `signoff sim signoff/brisqm.toml powerup --corner C` at 617a2a2 (both
  supplies in 5 µs, and VDDD 10 µs after VDDA): the final code equals the nulling code at
  tt, ss_hot and ff_hot and is one step off at ss_cold (65 for 66), RDY high in all eight
  power-ups, 11.2 to 11.3 µs after PORB.
- Symptom: `por` stopped with "RHS invalid" at `pda_follows`. Cause: `>` and `<` in a `let`
  of the control language. Fix: `gt` and `lt`. Run: `signoff sim signoff/por.toml por`.
- Symptom: `pda_follows` read 0 at every corner. Cause: it read PDA at 0.5 µs on the 1 µs
  ramp, with VDDA at 0.9 V, where the monitor's gates are not yet on (PDA follows VDDA
  from about 1.1 V). Fix: PDA is read at 2 µs, with VDDA up and PORB still low. Below
  about 1 V no analog block can run. Run: the same.
- Symptom: `supply` at ff_hot found no RDY, and `cal` failed at ss_cold, ss_hot and ff_hot
  ("tstb out of interval"), while tt passed. Cause: with the monitor in the macro, the
  operating point is no longer found by Newton, gmin or source stepping at those corners
  (the macro alone converges by gmin stepping, the monitor alone directly), and ngspice's
  fallback, a transient op of 10 µs, ended with the timer still full, so PORB stayed low
  for about 40 µs of the run. Fix: the decks that hold the supplies (`cal_macro`,
  `doubler`, `supply`, `wakeup`) set the transient op to 300 µs, longer than the
  monitor's delay at any corner, and stop with an error if PORB is low at t = 0. Run: a
  copy of the ff_hot `supply` run with the longer transient op: RDY at 11.25 µs, 1.080 mW,
  0.360 µA in power-down (monitor included); then `signoff sim signoff/brisqm.toml cal
  --corner ss_cold,ss_hot,ff_hot` at 617a2a2: codes 65 for a null at 66, 65 for 65 and 64
  for 64, RDY high at 11.253 µs in each; `supply --corner ff_hot`: the same 0.360 µA and
  1.080 mW; `wakeup --corner ss_cold`: 11.41 µs.
- The monitor's delay is long: 34 to 61 µs after a 1 µs ramp and 37 to 86 µs after the
  5 µs ramps of `powerup`. It is set by the 200 µs ramp, on which the threshold (1.18 V
  at ff_hot) is crossed 40 µs before VDDA reaches 1.58 V. A wake-up from EN never waits
  for it.

### 14.1 Revision of the monitor (review G2, G3, G5, K2, K3)

The VDDA threshold is now a stack of two nfet diodes, each three 0.5/20 devices in series,
fed from I0 through a limiter of I0/2 (MPL). The decision node C is pulled towards good
only by a copy of the stack's lower diode, and towards bad by I0/5 from two lvt pfets
(I0/10 once good, the hysteresis). Without I0 the stack has no current, so C stays bad, and a
MIM from C to VDDA starts it bad on a fast ramp. Long nfets in moderate inversion move about
a third as much with temperature as the old pfet and nfet pair at 1.5/1, which is why the
rising threshold now spans 1.20 to 1.55 V over the corners instead of 0.81 to 1.59 V. The
copies are 40 to 120 um2, so mismatch moves the trip by millivolts, not by the old 2:1 ratio
of 0.5/4 devices in weak inversion.

VDDD is compared with X = 0.75 VDDA. X comes from four equal pfet diodes, each in its own
well, with four equal 10 x 10 um MIMs beside them: the diodes set the ratio at DC, and the
capacitors hold it while the diodes, at a few pA when cold, take milliseconds to settle. A
two-stage comparator with a tail of I0/8 gives DOK, and its output is pulled good only by
the copy of the VDDD side. The timer capacitor now hangs from VSSA and is charged by I0/8
while both supplies are good; an nfet empties it whenever one is bad, and PORB = NOR(NOK,
TLOW) falls at once with NOK, before the timer has emptied.

The rows are in `signoff/por.toml`; the static figures come from `benches/por_levels.sp`, the
release figures from `benches/por.sp`.

- Symptom: the supply-good node rose at 0.81 V at ss_hot on a 2 ms ramp (1.29 tt, 1.56
  ss_cold, 1.59 ff_cold, 1.19 ff_hot). Cause: the stack (pfet and nfet at 1.5/1) was strong
  enough to carry I0/8 at 0.8 V when hot, and I0 itself shrinks there. Fix: the long nfet
  stack above, fed only through I0. Run: `signoff sim signoff/por.toml por_levels --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot` on the old monitor, then on the new one (figures in the
  table below).
- Symptom: a first stack of three nfet diodes per element against I0/8 rose at 1.60 V at
  ss_cold. Cause: the trip current was too large for the cold corners. Fix: the bar made I0/10
  per pfet (2/20 in place of 2/16). Run: as above, 1.554 V at ss_cold.
- Symptom: VDDD's thresholds came out at 0.63 to 0.70 of VDDA, 1.08 V at ff_cold. Cause: the
  comparator's output only fell to the pair's common source (about 0.8 V), so the inverter
  read it late. Fix: a second stage (MDG into an I0/8 load). Run: as above.
- Symptom: after that, X sat at 0.70 of VDDA at ff_cold. Cause: X settles through diodes
  carrying a few pA cold, and the first MIMs (6 x 6 um) did not swamp the wells' capacitance
  to the substrate. Fix: 10 x 10 um MIMs and a 1/1 input pair; DOK now falls at 0.734 to
  0.737 of VDDA at every corner. Run: as above.
- Symptom: a brown-out to 0.9 V left PORB high at every corner. Cause: the pfet that refilled
  the timer had 0.9 V of gate drive and could not beat the nfet that held T once released.
  Fix: PORB is gated by NOK directly, the timer is charged from VSSA and emptied by an nfet.
  An lvt pfet reset tried first leaked as much as I0/8 at ff_hot and held T at 1.71 V, so PORB
  never rose. Run: `signoff sim signoff/por.toml por --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --samples 0`.
- Symptom: the brown-out released at 1.573 V at ff_hot with a 17 x 17 um timer capacitor.
  Cause: the lowest threshold (1.20 V) and the fastest timer are at ff_hot, and VDDA climbs
  only 5.4 mV/us after the dip. Fix: 21 x 21 um. Run: as above, 1.709 V.
- Symptom: the RC rise with tau = 87 us released at 1.548 V at ff_cold. Cause: the timer is
  fastest cold and fast (69 us), while VDDA needs about 110 us to climb from the threshold
  (1.48 V) to 1.58 V. Attempts at ff_cold without mismatch, on copies of the `por` run with
  tau changed: 60, 55 and 50 us gave 1.568, 1.572 and 1.577 V. The bench holds tau = 40 us,
  which meets the row in every sample (1.582 V at ff_cold sample 20, table below); values
  between 40 and 50 us were not tried. The EN rule therefore holds for an RC rise that
  reaches 1.62 V within 92 us at 1.8 V (2.3 tau). Meeting tau = 87 us would take a timer
  about twice as long at ff_cold, which every power-up would wait for.
- Symptom: the kit's ss model stops on a 0.42/20 nfet ("Pclm is not positive"). Fix: every
  long nfet is 0.5 um wide.
- Symptom (not fixed, attempt 1): in the monitor configuration's own run with the release
  rows at every corner, ss_hot sample 1 kept PORB high through the brown-out's dip to
  0.9 V, and the deck stopped, which voided that sample's other figures. Cause: that draw's
  falling VDDA threshold lies under 0.9 V; the hysteresis is wide (rising trip at I0/5,
  falling at I0/10) and the stack conducts I0/10 at low voltage when hot. The runs before
  drew other numbers for each sample (an unused inverter was still in the netlist), so they
  did not meet it. Fix so far: the deck reads such a part as the dip's bottom (0.9 V), so the
  row fails with a figure and the other shapes count. Next: narrow the hysteresis and give
  the falling threshold a row of its own. Run: `signoff run signoff/por.toml -j 3` on a clean
  clone of fbdb1c5, then `signoff sim signoff/por.toml por --corner ss_hot --samples 20` at
  15204ab: 0.9 V at sample 1, 1.62 V in the other 19.

The static figures below come from `signoff sim signoff/por.toml por_levels --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` at c0cbab6 (no mismatch). The rising VDDA threshold is the
supply-good node's rise on a 2 ms ramp, and the VDDD thresholds are DOK's with VDDA held.

| corner | VDDA rising (V) | VDDD falling (V) | VDDD rising (V) | idle (uA) |
|---|---|---|---|---|
| tt, 1.8 V | 1.374 | 1.324 | 1.343 | 0.147 |
| ss_cold, 1.62 V | 1.554 | 1.192 | 1.205 | 0.100 |
| ss_hot, 1.62 V | 1.304 | 1.190 | 1.220 | 0.075 |
| ff_cold, 1.62 V | 1.476 | 1.189 | 1.198 | 0.153 |
| ff_hot, 1.98 V | 1.195 | 1.460 | 1.484 | 0.187 |

The release figures come from `signoff sim signoff/por.toml por --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 3`, 20 mismatch samples at each corner, run
with the deck and rows of c0cbab6 on a netlist that still held an unused inverter (OK) of
the monitor, removed before that commit. The delay is PORB's rise after the 1 us ramp.

| corner | release, linear ramps (V) | RC, tau = 40 us (V) | brown-out (V) | delay (us) |
|---|---|---|---|---|
| tt | 1.800 | 1.768 | 1.772 | 87 to 114 |
| ss_cold | 1.620 | 1.617 | 1.620 | 137 to 198 |
| ss_hot | 1.620 | 1.618 | 1.620 | 176 to 239 |
| ff_cold | 1.620 | 1.582 | 1.620 | 60 to 78 |
| ff_hot | 1.980 | 1.896 | 1.613 | 64 to 78 |

Every linear ramp in the 100 samples ends before PORB rises, so `por_release` reads the
corner's supply. The RC rise at ff_cold (1.582 V at sample 20) and the brown-out at ff_hot
(1.613 V) are the narrowest margins.

The whole macro was rerun once on the new monitor, at 60cae0b's netlist without mismatch.
The decks that hold the supplies keep their transient operating point of 300 us, which
covers the longest delay seen (239 us, ss_hot with mismatch; 208 us without). `powerup`
now runs to 140 us at 1.7 V and above and to 260 us below, since its fixed 75 and 115 us
ended before the new delay.

| run | figure |
|---|---|
| `signoff sim signoff/brisqm.toml supply --corner ff_hot` | pd_current 0.364 uA, active power 1.080 mW, RDY at 11.25 us |
| `signoff sim signoff/brisqm.toml wakeup --corner ss_cold` | wake-up 11.41 us, so the deck starts with PORB high |
| `signoff sim signoff/brisqm.toml doubler --corner ss_hot` | starts with PORB high at the corner of the longest delay, RDY at 11.25 us, k 3.14 /V |
| `signoff sim signoff/brisqm.toml powerup --corner tt` | code 64 for a null at 64 in both power-ups, RDY high 11.2 and 11.3 us after PORB (104.7 us), 0.149 uA with VDDD off |

### 14.2 A power-up on the slowest ramp that the EN rule admits (review K1)

`powerup` runs a third power-up, `benches/powerup_c.sp`: both supplies from 0 V to the
corner's supply in 200 µs with EN tied high. The three power-ups share one body,
`benches/powerup.spice`, which takes the ramp time as a parameter, and each deck runs to the
end of its last supply's ramp plus the monitor's delay, the calibration and a margin
(255 µs below 1.7 V, 135 µs above). `powerup_code` and `powerup_ready` take the worst of the
three.

- Run: `signoff sim signoff/brisqm.toml powerup --corner ff_hot` at aa4e627, on the
  previous monitor and DAC: PORB rose at 168.6 µs on the 200 µs ramp, with VDDA near
  1.67 V, and the final code was 64 for a null at 64, RDY 11.3 µs after PORB. The bench took
  8 min 51 s at that corner, most of it in the 200 µs case.

### 14.3 The Y-path offset and the Vx feedthrough (review G9)

`benches/core_oy.sp` reads the core alone (SUM held at VDDA/2, CM 0.9 V) at the four
corners of (±250, ±250) mV and at (±250, 0) and (0, ±250) mV. The product's gain g comes
from the four corners, and the input offsets from the slopes through zero: oy = (I(+a, 0) −
I(−a, 0)) / (2a·g), ox likewise. The Vx feedthrough after calibration is k·oy·Vx, so
−40 dBFS needs |oy| ≤ 2.5 mV, and all of 20 draws pass with 95 % only if σ(oy) ≤ 0.83 mV.

- Run: `signoff sim signoff/records.toml core_oy --corner tt`, 200 samples on the drawn
  core's extraction at 2491fd5: σ(oy) = 1.55 mV, σ(ox) = 1.45 mV, g from −110.1 to
  −107.2 µA/V² (σ 0.49). The stretch row vx_feedthrough therefore passes or fails with the
  draws, and stays pending until a Y-path trim (a planned mode) or about 3.5 times the
  squarer area.

## 15. The blocks' own rows

Each leaf has its configuration (`signoff/CELL.toml`) and a deck under `benches/cells/`
for its row, run on the schematic until the leaf is drawn.

- `tia_alone_pm`: the loop is broken at FB by a Tian probe; SUM carries 0.30 pF (the
  extracted core's 190 fF and the DAC's 106 fF at tt) and 330 kΩ to VDDA/2 (the core's
  3 µS at 1 MHz); VREF comes from a replica of the bias divider through its own
  resistance with 0 and 10 pF outside (the worse is printed), and a replica of the
  comparator's preamp pair sits between VO and VREF. Run: `signoff sim signoff/tia.toml
  tia`: 71.3° tt, 85.6° ss_cold, 59.3° ff_hot.
- `comp_offset`: a ramp of ±9 mV about VDDA/2 at 0.3 mV a strobe, up and down; the offset
  is the mean of the two switching points and the hysteresis their difference. Symptom:
  signoff reported 1.17 mV as the worst of 60 samples while one sample read −2.05 mV.
  Cause: the deck printed the signed offset, and the row bounds its magnitude. Fix: the
  deck prints the magnitude as `vos_mv` and the sign beside it. Run: `signoff sim
  signoff/comp.toml comp` at 617a2a2: 2.05 mV worst (ff_hot sample 1), hysteresis 0.27 to
  0.58 mV.
- `bias_current`: each output into a copy of its block's diode. Run: `signoff sim
  signoff/bias.toml bias`: 1.55 % tt, 4.93 % ss_cold, 1.36 % ff_hot.
- `por_release`: three monitors on VDDA ramps of 1, 20 and 200 µs with VDDD up. Run:
  `signoff sim signoff/por.toml por --corner tt,ss_cold,ff_hot`: 1.719, 1.620 and 1.668 V,
  0.142, 0.104 and 0.177 µA.

## 16. The sign-off's run time (make check)

- Symptom: `.ci/run` on a clean clone of 2fd1f17 took 122 min 43 s and brisqm ended
  SIGNOFF FAIL: bench `powerup` had not finished after 30 minutes at any corner, nor `dc`
  at ss_cold. Alone on the idle machine afterwards, `signoff sim signoff/brisqm.toml dc
  --corner ss_cold` met its rows in 10 min 10 s and `... powerup --corner tt` in 14 min
  24 s.
- Cause: `make check` started all eight configurations at once, each with a run a core,
  and `powerup` ran its five decks side by side inside one run, which signoff counts as
  one core: the load stayed between 16 and 30 on 8 cores. Alone, `signoff run
  signoff/brisqm.toml -j 8` on a clean clone of 2fd1f17 took 76 min (426 CPU-minutes) and
  `powerup` still timed out at ss_cold and ss_hot, its four runs holding 12 to 20 decks.
  The 200 µs power-up is the long pole: 455 µs of the whole macro under the 10 MHz clock,
  at about 31 time points a clock period. On scratch copies of signoff's `powerup_a` deck
  at tt (140 µs), the points were 43,393 as committed, 40,535 with a largest step of
  50 ns and 42,210 with trtol 7 (`set xtrtol=7`): the clock's edges set the step, so
  neither was kept.
- Fix: `powerup` runs its decks three at a time, the 200 µs power-up first, with a
  60-minute limit (`scripts/decks.tcl` takes a number of lanes); `make check` runs brisqm
  with five of signoff's runs at once and the other configurations one after another
  beside it, four at once.
- Run: `signoff sim signoff/brisqm.toml powerup --corner ss_hot` with the scripts of
  fff1c23: 1328 s, the 200 µs power-up last to end, codes 63 for a null of 64, RDY high,
  0.079 µA with VDDD off. `.ci/run` on a clean clone at fff1c23 (run G): brisqm SIGNOFF
  PASS (spec 30 of 30 in 5567 s, faults 11 of 11 in 1091 s), core SIGNOFF PASS, the
  other six SIGNOFF OPEN on their pending rows only, "201 passed, 0 failed", 111 min
  (785 CPU-minutes). The power-ups started 48 minutes in, after every other row's runs,
  and the 200 µs one took 44 minutes at ss_cold and ss_hot with the machine's load near
  15; the other configurations ended after 97 minutes, the monitor's samples taking up to
  200 CPU-s each on the loaded machine.
- Left: the CI is far from the 30 minutes aimed at. The supply monitor's deck holds its
  five monitors in one matrix and costs about 80 s a sample on an idle machine and up to
  200 CPU-s on a loaded one; one monitor alone on the same shape took 5 s (scratch copies
  at ff_cold, sample 18). Mismatch is drawn in the order of the instances, so a deck for
  each shape changes which part each shape sees; a deck that keeps the earlier monitors
  unpowered keeps the draws (RC rise 1.57722 V against 1.57719 V) at about 7 s a monitor,
  a third less in all. Not done yet.

## 17. The sign-off's CPU time (make check)

- Symptom: run G's `.ci/run` took 111 minutes here, and its submission (09e7c88,
  documents on fff1c23) ran out of the CI's 120 minutes. Run G used 785 CPU-minutes on 8 cores: the time is the work, not its
  order.
- Profile: `make check` on a clean clone of 09e7c88 with ngspice wrapped to log each
  deck's CPU time, load 10 to 20, stopped once the macro's power-ups had run 30 minutes.
  The supply monitor's deck took 150 CPU-s a sample (12,153 s for 81 samples); the
  offset bench 4,861 s over its 60 samples (offset_main 2,595, offset_supply 1,720); the
  feedthrough bench 3,382 s, of which 2,506 s were offset_main again, the same deck on
  the same header and netlist; dc 2,181 s for four runs; cal 1,314 s (cal_ref 811); and
  the twelve power-up decks had used 528 to 542 CPU-s each when stopped, none half done.
- Cause 1, the monitor: its five monitors share one matrix, and a time point takes 8.6
  Newton iterations (58,210 for 6,774 points, ss_cold sample 1) where one monitor alone
  takes 2.7 to 4.6; 70% of the time is the devices' evaluation. Fix: `.option bypass=1
  reltol=1e-4` in `benches/por.sp`. Bypass keeps a device's last evaluation while its
  terminals do not move: the same deck side by side took 130 s without it and 52 s with
  it. Alone it moved the figures (run H against the profile's 90 samples without it): the
  release after the brown-out up to 2.4 µs early at ff_hot (12.9 mV on the ramp back),
  the RC rise's figure up to 2.7 mV (1.57649 against 1.57719 V at ff_cold sample 18), no
  sample across the limit. With reltol 1e-4 as well, which also narrows what bypass may
  skip, ff_cold sample 18 and ff_hot sample 3 read 1.57721 and 1.77913 V against 1.57719
  and 1.77901 V without bypass, the delays within 0.12 µs, in 64 and 96 s against 124 and
  156 s side by side; over run I's samples against the profile's 90 (20 at tt, ss_cold,
  ss_hot and ff_cold, 10 at ff_hot), the linear ramps read the same, the RC rise within
  0.29 mV, the brown-out within 1.04 mV and every time within 0.6 µs (ff_cold sample 18:
  1.57721 V, sample 11: 1.57994 V, run F's 1.5772 and 1.5799).
- Cause 2, the DC runs: signoff's start-up file sets ngspice's HSPICE mode
  (`ngbehavior=hsa`), under which every point of a `dc` sweep is solved as a new
  operating point. The bias block and the TIA alone, 11 points: 12 gmin steppings and
  4,368 iterations with the start-up file, 2 and 853 without its hsa line. Each fresh
  operating point of the macro first fails 100 plain Newton iterations. Fix:
  `.option noopiter` in `dc.sp`, `cal_ref.sp`, `offset_main.sp` and `offset_supply.sp`:
  the same figures, 18% fewer iterations on a sweep of `dc`, 12% less time for `cal_ref`
  at ss_cold, 13% for offset_main and 28% for offset_supply on one sample.
- Cause 3, decks run twice: the feedthrough bench runs the offset bench's offset_main at
  the same 60 points, and the power-up bench the cal bench's cal_ref at the same four
  corners. Fix: `decks::run` takes the decks that another bench of the same signoff run
  also runs; `decks::reuse` reads that bench's log where the deck's body, the header and
  the netlist agree card for card (comments aside) and the deck ended cleanly after the
  run began, else it runs the deck. `make test` holds five cases of it. One tt sample:
  the same figures, 12 s against 30 s.
- Cause 4, the power-ups: each ran to a fixed window, 255 µs after the ramp at 1.62 V.
  Fix: the run pauses where RDY rises and goes on for 10 µs (100 clocks), or ends at the
  window with RDY low; and KLU (`.option klu`), 19% less time on the first 15 µs of
  powerup_a at tt (57.3 against 46.4 s, the factor time 8.8 against 3.5 s). At tt the
  5 µs power-up ends at 125.95 µs instead of 140 µs, with the same release (104.725 µs),
  code 64 and RDY.
- Order: signoff starts the runs in the order of the rows, the locked rows first. The
  power-up rows now come first of the project's rows, and `make check` runs the macro six
  runs at once and the other configurations three at once beside it.
- Run: `.ci/run` on a clean clone at d117920 (run H, bypass alone in the monitor's
  deck): exit 0, 77 min 45 s, 533 CPU-minutes; brisqm SIGNOFF PASS (spec 30 of 30 in
  3474 s, faults 11 of 11 in 1184 s). At 8cb4030 (run I, reltol 1e-4 beside bypass):
  exit 0, 74 min 29 s, 511 CPU-minutes against run G's 785; brisqm SIGNOFF PASS (spec 30
  of 30 in 3423 s, faults 11 of 11 in 1041 s), core SIGNOFF PASS, the other six SIGNOFF
  OPEN on their pending rows only, "206 passed, 0 failed". Every figure of the macro's,
  the core's and the leaves' README tables is run E's; the monitor's table reads as run
  F's. The power-ups started 34 minutes in and took 19 to 24 minutes (44 in run G); they
  ended 96.6 to 233.1 µs (5 µs ramps) and 235.9 to 381.6 µs (200 µs ramp) in, against
  140 to 270 and 335 to 455 µs, with the same releases, codes and RDY. All four power-up
  runs read cal_ref from the cal bench, and all 60 feedthrough runs offset_main from the
  offset bench.
- Left: 74 minutes is well inside the 120 allowed but far from the 30 aimed at. The
  macro's faults (17 minutes) rerun the model bench at four corners one after another on
  one core each; the monitor's 100 samples take 63 minutes three at once; the power-ups
  cannot start before every locked row's run has.
- Tried and not kept: bypass in the offset decks, where each `op` after an `alter`
  starts from the devices' last evaluation, gave wrong answers (dac_max_step_mv 156.669
  against 2.17042, codes 55 and 48 against 62 and 61), so it stands only in the
  monitor's deck, a single transient; a largest step of 250 ns to 1 µs in the monitor's
  deck (2,708 to 4,035 points but 81,587 to 91,301 iterations against 58,480); gear,
  itl4 = 20, xmu = 0.4, trtol = 1, abstol = 1e-11 and vntol = 1e-5 there (53,666 to
  59,187 iterations, no less time); itl2 = 100 and 300 in `dc` (no point converged
  without gmin stepping); KLU in offset_main (44 s against 35 s) and in `wakeup` (4%
  less, kept out).
