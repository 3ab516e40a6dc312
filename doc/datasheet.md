# brisqm — four-quadrant quarter-square multiplier, SKY130

Datasheet of the hard macro. Every figure names the run that made it; the tables of
section 5 are written by `scripts/results_table.tcl` from the run named under them.

## 1. Description

brisqm multiplies two differential voltages: V(VO) − V(VREF) = k·Vx·Vy with
k = 4 /V (Vo = Vx·Vy / 0.25 V) at typical and 27 °C, for Vx = XP − XN and Vy = YP − YN
over ±250 mV at a 0.9 V input common mode, on one 1.8 V supply (1.62 to 1.98 V, −40 to
85 °C). It serves synchronous demodulation, mixing, frequency doubling and phase
detection. At every wake-up it calibrates its output offset with a 7-bit trim, then sets
RDY; EN low powers it down.

Features:

- Quarter-square core: four long-channel lvt squarers at ±(Vx+Vy)/4 and ±(Vx−Vy)/4,
  subtracted by a regulated PMOS mirror, so the standing currents cancel.
- Transimpedance output stage, two-stage Miller, RF ≈ 36 kΩ into 2 pF ∥ 100 kΩ.
- Offset calibration at every wake-up: 7-bit current DAC, comparator, successive
  approximation in synthesisable logic; output offset after calibration ≤ 8 mV.
- Power-down: every analog block off, gates at VSSA, under 1 µA.
- Drawn and extracted multiplier core (Magic), 33,460 µm².

## 2. Block diagram

```
 XP XN YP YN ──► averagers ──► gate switches ──► squarers ──► cascodes ──► regulated ──SUM──► [tia] ──► VO
 (pins)          4 × res_high_po  series: midpoint→gate        at VCAS       PMOS mirror         RF ≈ 36 kΩ   │
                 pairs, swapped   ISO·¬PD: gate→GCM            (GCM + 0.3)   (OTA holds DN at    2-stage      ▼
                 legs             PD: gate→VSSA                              VDDA/2)             Miller   [comp] vs VREF
                 GCM = (XP+XN+YP+YN)/4                                                           ▲   3.6 pF    │ CMP
                └──────────────────── [core], drawn ─────────────────────────────┘               │  on VREF     ▼
                                            [dac] 7-bit, ±3.33 µA into SUM ──────────────────────┘          [ctrl] SAR
 IREF 20 µA ──► [bias] gated mirror tree, 4 × 10 µA; gated mid-rail divider ──► VREF
 EN, CLK 10 MHz ──► [ctrl] ──► PD, ISO, STROBE, TRIM[6:0], RDY
```

Sign chain: the (Vx−Vy)/4 squarer pair feeds the mirror's diode side, so the core sinks
β·Vx·Vy/4 from SUM; the inverting transimpedance stage gives V(VO) − V(VREF) = +k·Vx·Vy
with k = RF·β/4. DAC codes above 64 source current into SUM, so VO falls as the code
rises; the comparator's + input is VO, and the search keeps a trial bit iff CMP = 1.

## 3. Pins

The pins, with the conditions under which the benches measured them.

| pin | dir | level | note |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62–1.98 V | all analog blocks; the only supply in the power rows |
| VDDD, VSSD | supply | = VDDA | logic and bridges |
| XP XN YP YN | in | common mode 0.9 V, ±125 mV each leg | Vx = XP − XN, Vy = YP − YN; driven through 10 Ω each in every bench |
| VO | out | VREF ± 0.42 V at the largest k (6.7 /V, ss_cold) | drives 2 pF ∥ ≥ 100 kΩ |
| VREF | out | VDDA/2, 15 kΩ source, 3.6 pF inside | output zero and comparator reference; no DC load; 0 to 10 pF outside |
| IREF | in | 20 µA into the pin | reference current, from its own source |
| EN | in | digital | 1 = run; 0 = power-down and reset, asynchronous; hold low ≥ 3 clocks after power-up |
| CLK | in | 10 MHz | free-running |
| RDY | out | digital | 1 once calibrated with the final code inside 1…126 |

Figures for the pins, from the clean-clone `.ci/run` at commit 1fe3bc3 (the run of
section 5) unless a line names another run:

- Input common mode: k and nonlinearity are measured at 0.9 V and at VDDA/2 (`dc`); the
  output shift with the trim fixed is measured over 0.80–1.00 V at 1.8 V, 0.71–1.00 V at
  1.62 V and 0.80–1.09 V at 1.98 V (`cm`, at most 1.31 mV); the squarer and cascode
  margins only at 0.9 V (`coreop`). No other common mode is stated.
- Input resistance: 8.95 kΩ differential at X, seen through the two 10 Ω drivers (tt,
  `dc`; 7.90 to 10.49 kΩ over the corners), each pin loaded by the averagers and the
  common-mode resistors in every mode. A driver's resistance lowers k: 3.970 /V through 10
  Ω and 3.884 /V through 60 Ω on each pin at tt, −0.044 % of k per ohm (`signoff sim
  signoff/records.toml dc --corner tt --at rdrv=10,60` at commit 476927c).
- Supply sensitivity of the output with Vx = Vy = 0 and the trim fixed: -7.6 to -1.2 mV/V
  (`cm`).
- Calibration ends 9.25 µs after EN rises (RDY); the output is within 1 % of full scale
  9.41 µs after EN at the worst corner (`wakeup`).

## 4. Operating conditions

The specification's corners, at which every row of section 5 is simulated.

| corner | devices | VDDA | temperature |
|---|---|---|---|
| tt | typical | 1.80 V | 27 °C |
| ss_cold | slow | 1.62 V | −40 °C |
| ss_hot | slow | 1.62 V | 85 °C |
| ff_hot | fast | 1.98 V | 85 °C |

Loads in every bench: VO 2 pF ∥ 100 kΩ to VSSA, VREF 0 or 10 pF outside, each input pin
driven through 10 Ω about a 0.9 V common mode, CLK and EN from 50 Ω with 1 ns edges.
Mismatch rows take 20 fixed seeds at tt, ss_cold and ff_hot.

## 5. Electrical characteristics

### 5.1 The macro

The table gives every row of the specification and of the project at each corner: the
worst value over that corner's mismatch samples where the row takes them, the span for a
row with no limit or a band, and "—" where the row does not run at that corner. The
limits are the locked file's; a stretch row gates nothing. Every row runs on the drawn
core's extraction with the other four blocks' schematics.

<!-- corners brisqm begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| offset_after_cal | ≤ 8 | mV | 4.313 | 3.821 | — | 4.461 |
| cal_code_error | ≤ 1 | LSB | 0 | 0 | 1 | 0 |
| nonlinearity | ≤ 3 | %FS | 0.2666 | 0.2721 | 0.4336 | 0.352 |
| bandwidth | ≥ 2 | MHz | 6.04 | 4.426 | 4.36 | 8.944 |
| wakeup | ≤ 20 | us | 9.361 | 9.411 | 9.406 | 9.331 |
| pd_current | ≤ 1 | uA | — | — | — | 0.173 |
| active_power | ≤ 1.8 | mW | 0.9387 | — | — | — |
| function_tt | 3.8 … 4.2 | 1/V | 3.954 | — | — | — |
| function_corners | 2 … 8 | 1/V | 3.954 | 6.678 | 3.142 | 2.544 |
| tia_stability | ≥ 45 | deg | 73.41 | 88.06 | 79.58 | 61.23 |
| logic_bench | ≤ 0 | cases | 0 | — | — | — |
| flow_setup_slack | ≥ 0 | ns | 6.527 | — | — | — |
| flow_hold_slack | ≥ 0 | ns | 0.109 | — | — | — |
| flow_violations | ≤ 0 | count | 0 | — | — | — |
| model_k_error | ≤ 3 | % | 6.407e-08 | 1.225e-07 | 1.582e-06 | 1.099e-06 |
| vx_feedthrough | ≤ -40 (stretch) | dBFS | -41.16 | -41.74 | — | -40.57 |
| output_noise | ≤ 200 (stretch) | uV | 389.4 | — | — | — |
| k | reported | 1/V | 3.97 | 6.713 | 3.165 | 2.553 |
| offset_before_cal | reported | mV | -38.37 … 28.72 | -52.9 … 42.6 | — | -29.68 … 21.65 |
| doubler_h2 | reported | dB | -6.11 | -1.551 | -8.095 | -9.944 |
| cm_shift | ≤ 4 | mV | 0.5753 | 1.314 | 0.83 | 1.052 |
| core_headroom | ≥ 50 | mV | 105.5 | 102.5 | 71.18 | 108.7 |
| core_headroom_low_supply | ≥ 50 | mV | — | — | — | 60.4 |
| mirror_stability | ≥ 45 | deg | 64.35 | 74.64 | 65.01 | 55.88 |
| offset_nominal | ≤ 8 | mV | 2.005 | — | — | — |
| calibrated_ready | ≥ 1 | flag | 1 | 1 | 1 | 1 |
| model_k_tt | 3.8 … 4.2 | 1/V | 4.012 | — | — | — |

From `signoff run signoff/brisqm.toml` (a sign-off step of `make check`) at commit 1fe3bc3; written by scripts/results_table.tcl from its spec/values.csv.
<!-- corners brisqm end -->

logic_bench and the flow's three rows run once and are listed under tt (section 9);
core_area is the drawn core's bounding box: 27,995 µm² in the run of these tables,
33,460 µm² after the layout revision of section 10.

### 5.2 The drawn core alone

`signoff/core.toml` signs off the core by itself: Magic and KLayout DRC, LVS, extraction,
and the nonlinearity of its SUM current on the extraction at tt, ss_cold and ff_hot (the
corners of its locked limits).

<!-- corners core begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| core_nonlinearity | ≤ 3 | %FS | 0.265 | 0.2731 | — | 0.273 |

From `signoff run signoff/core.toml` (a sign-off step of `make check`) at commit 1fe3bc3; written by scripts/results_table.tcl from its spec/values.csv.
<!-- corners core end -->

## 6. Typical curves

The curves below are one run each of `make curves` at commit d713adb (typical
corner, 1.8 V, 27 °C), with the drawn core extracted and the other blocks schematic; each
plot's generator is the `.gp` file beside it, and `doc/records/curves.md` lists the
figures read off each waveform.

![Figure 1. DC transfer: V(VO) − V(VREF) against Vx at five Vy steps](curves/dc_family.png)

Figure 1. DC family, Vx over ±250 mV at Vy = −250, −125, 0, +125 and +250 mV, code 64.
k = 3.974 /V from a fit of all five curves; nonlinearity 0.27 %FS.

![Figure 2. Frequency response from Vx at Vy = 250 mV](curves/ac.png)

Figure 2. Gain and phase of V(VO) − V(VREF) from Vx at Vy = +250 mV: 0.9966 V/V at
1 kHz, −3 dB at 6.04 MHz, no peaking.

![Figure 3. The macro as a 100 kHz doubler](curves/doubler.png)

Figure 3. Doubler, Vx = Vy = 250 mV at 100 kHz after calibration: the output at 200 kHz,
k = 3.954 /V from its 2f term, h2 ratio −6.11 dB.

![Figure 4. Wake-up from EN rising](curves/wakeup.png)

Figure 4. Wake-up with Vx = 250 mV and Vy = 125 mV held on the pins: RDY 9.25 µs after
EN, the output within 2.5 mV (1 % of full scale) of its final 125.1 mV after 9.36 µs.

![Figure 5. Output noise density](curves/noise.png)

Figure 5. Output noise density at Vx = Vy = 0, calibration idle: 2.16 µV/√Hz at 1 kHz,
628 nV/√Hz at 10 kHz, 305 nV/√Hz at 100 kHz; 389 µV rms over 1 Hz to 1 MHz.

## 7. Calibration and power-down

### 7.1 Sequence

The logic runs from CLK at 10 MHz. With EN low every flop is reset and the analog blocks
are off (PD = 1), the squarer gates pulled to VSSA. When EN rises, the sequence below
runs; the output is valid once RDY is high.

| phase | clocks | PD | ISO | what happens |
|---|---|---|---|---|
| reset | while EN = 0 | 1 | 1 | bias, divider and mirror off; gates at VSSA |
| sync | 2 | 1 | 1 | EN through a two-flop synchroniser |
| wake | 20 | 0 | 1 | bias, VREF and the output stage settle |
| search | 7 × 10 | 0 | 1 | one trial bit a step, MSB first; STROBE on the 10th clock; the bit is kept iff CMP = 1 |
| release | — | 0 | 0 | gates reconnected to the pins; RDY = 1 iff the code is inside 1…126 |

During the search each squarer gate is isolated from its pin and held at the inputs' own
common mode GCM, so the trim nulls the offset at the operating point of Vx = Vy = 0.

### 7.2 Calibration over mismatch

`make cal-mc` (a clean clone of commit 4c3d7a9, `doc/records/cal_mc.md`) ran one whole-macro calibration
transient for each of the offset bench's 20 seeds at tt, ss_cold and ff_hot: RDY was high
in all 60; the final code equalled the nulling code in 38 and was one step off in 22;
the output after release lay between −1.16 and +2.07 mV. The trim range is ±64 steps of
about 1.8 mV at tt (the largest step 2.57 mV over the seeds); the offset before
calibration is in section 5 (`offset_before_cal`).

### 7.3 Power-down

EN = 0 is a level: it forces PD and ISO high and STROBE, TRIM and RDY low at once, with
or without a clock. The bias mirror tree, the VREF divider, the core's mirror and the
output stage are gated off, and the squarer gates go to VSSA; the pins stay loaded by the
averagers. The power-down current is in section 5 (`pd_current`, worst at ff_hot).

## 8. Behavioural model

`model/brisqm.va` is a continuous-time Verilog-A model of the whole macro, compiled by
OpenVAF; one parameter set a corner is fitted from the transistors (the drawn core
extracted, the other blocks schematic). Its equations:

    vx = V(XP, XN),  vy = V(YP, YN)
    vi = k·(vx + ox)·(vy + oy) + k·c3·vx·vy·(vx² + vy²) + vos
    V(p) + τ·dV(p)/dt = vi,  τ = 1/(2π·fp)          output pole
    I(VO → VREF) = (V(VO, VREF) − V(p)) / rout      output resistance
    I(XP → XN) = vx / rin,  I(YP → YN) = vy / rin   input loading

`make model` runs bench `model` at the four corners: the transistors on a grid of 21 Vx
points at five Vy steps over ±250 mV, the pole from `ac`, rin and rout from operating
points; a least-squares fit gives k, ox, oy, c3 and vos; the compiled model then runs on
the same grid. It leaves `build/model/brisqm.osdi` and `build/model/brisqm_CORNER.mod`;
a deck loads them with `pre_osdi build/model/brisqm.osdi` and instantiates
`Nmul xp xn yp yn vo vref brisqm_CORNER`.

The parameters below are from `make model` on a clean clone of commit 4c3d7a9. k_tran
and k_model are the k of the same five-term fit of the transistors' and the model's
outputs on the grid (the column k is the model's parameter, fitted to the output behind rout);
the model error is the largest difference of the two outputs over the grid.

| corner | k (1/V) | c3 (1/V²) | vos (mV) | fp (MHz) | rout (Ω) | rin (kΩ) | k_tran | k_model | model error (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.031 | −0.103 | 1.04 | 6.04 | 31.6 | 8.93 | 4.0117 | 4.0117 | 0.038 |
| ss_cold | 6.814 | −0.105 | 2.63 | 4.43 | 30.0 | 9.85 | 6.7848 | 6.7848 | 0.063 |
| ss_hot | 3.233 | −0.169 | 1.79 | 4.36 | 38.8 | 10.47 | 3.2196 | 3.2196 | 0.038 |
| ff_hot | 2.595 | −0.107 | 0.40 | 8.94 | 37.0 | 7.88 | 2.5806 | 2.5806 | 0.025 |

Without mismatch ox and oy fit to zero (under 10 pV). Bench `feedthrough` gives each
mismatch seed's ox and oy from the transistors (the feedthrough of Vx at Vy = 0 at the
trimmed code, and the Vy slope at Vx = 0) and runs the model with them, calibrated, at
Vx = 250 mV and 100 kHz, Vy = 0: the stretch row `vx_feedthrough` in section 5.

`make mix-long` (`doc/records/mix_long.md`) runs the fitted model through 20 ms records of
Vx = 250 mV at 10 kHz and at 25 kHz times Vy = 250 mV at 1 kHz at each corner: the sum and
difference tones lie within 0.15 dB of k·Ax·Ay/2 (the cubic term), the largest other
spur is at most −51.2 dBc (the third-order product at ss_hot), no record misses.

![Figure 7. Output spectrum of the model, tt, 10 kHz × 1 kHz](records/mix_long_spectrum.png)

Figure 7. Output spectrum of the tt model, Vx at 10 kHz times Vy at 1 kHz (`make
mix-long`, commit 4c3d7a9): the sum and difference tones at 11 and 9 kHz, and the
cubic term's products at 7, 13, 29 and 31 kHz, near −56 dBc.

## 9. Calibration logic

`rtl/brisqm_ctrl.sv` (SystemVerilog) holds the sequencer and the search. Its Icarus bench
(`rtl/tb/brisqm_ctrl_tb.sv`, row `logic_bench`) closes the loop around a plant that
stands in for the analog path and checks every final code against the ideal search, RDY,
the reset state with no clock (every output defined, no unknown) and EN falling in each
phase.

`make logic` runs that bench and the stock OpenROAD flow on sky130_fd_sc_hd
(`flow/config.mk`, constraint `flow/constraint.sdc` for the 10 MHz clock, driver
`flow/flow.tcl`). The flow repairs at the kit's slow and fast Liberty (CORNERS = slow
fast); the routed design is then timed with its parasitics in OpenSTA, one library at a
time, with a 5 % derate. `make logic` on a clean clone of commit 4c3d7a9 gave the table
below; bench `flow` in the run of section 5 gave the same worst slacks.

| library | setup slack | hold slack |
|---|---|---|
| ss_n40C_1v60 | 6.527 ns | 0.595 ns |
| ss_100C_1v60 | 6.619 ns | 0.580 ns |
| ff_n40C_1v95 | 8.204 ns | 0.109 ns |

with no routing DRC or antenna violations, in a 70 × 70 µm block. The tightest hold path
is the EN synchroniser's flop-to-flop path at the fast library.

## 10. Layout

The multiplier core is drawn by `layout/brisqm_core.tcl` (Magic, the kit's device
generators, every wire drawn by the script) and checked by `signoff/core.toml`: Magic and
KLayout DRC, netgen LVS against the xschem netlist, and extraction. Its area is 33,460 µm².
Every bench of the macro simulates the core's extraction (capacitance) with the other
four blocks' schematics. The matched groups are placed as follows.

| group | placement |
|---|---|
| squarers | one finger of each in each of two rows, A B C D over D C B A, dummy fingers at the row ends, a dummy row above and below, a substrate tap ring |
| averagers | stripes A B C D A B C D between dummies, so every divider's X and Y halves sit four pitches apart |
| cascodes | A1 B1 B2 A2 A2 B2 B1 A1 between dummies |
| mirror | D A B B A D (D: dummy) |

The midpoint, gate and squarer-drain tracks run as opposite-phase pairs between VSSA
shields. The layout script computes each group's centroid from the devices as placed and
wired and stops on a mismatch larger than 0.05 µm. The Vx-to-VO transfer at 1 MHz with
Vy = 0 (`vx_ft_1mhz` of bench `ac`, tt) is 4.35e-5 V/V, against 1.30e-3 before the revision.

![Figure 6. The drawn core](brisqm_core_layout.png)

Figure 6. brisqm_core (`make layout-png`): averager and GCM resistor rows at the top, the
squarer array with its dummy rows and tap ring below them, the control logic at the bottom
left, and the mirror, OTA, cascodes and VCAS generator on the right with the Miller
capacitor above.

## 11. Not met

One row of the specification is not met; it is a stretch row, which gates nothing.

| row | limit | figure | status |
|---|---|---|---|
| output_noise | ≤ 200 µV rms, 1 Hz–1 MHz, tt | 389 µV rms | out of reach at the specification's β and RF; three recorded attempts (`doc/attempts/output_noise.md`) |

The squarers' and mirror's channel noise and the averagers' thermal noise alone come to
about 250 µV at the specification's β ≈ 440 µA/V² and RF ≈ 36 kΩ: at a fixed k they
fall only as 1/√β. The attempts gave 312 µV (squarers at four times the area), 295 µV
(with the mirror at twice the length) and 252 µV (β ≈ 660 µA/V², RF ≈ 24 kΩ, outside the
specification's values); none was kept. The row stays in `signoff/pending` with its
figure.

Limits of the benches, stated: every macro row runs on the drawn core's extraction with
the other four blocks' schematics (signoff names such a row "schematic"); the input
common mode is characterised at 0.9 V and VDDA/2 only (section 3); the model is fitted
without mismatch, and the mismatch enters it only through bench `feedthrough`.
