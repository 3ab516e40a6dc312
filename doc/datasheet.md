# brisqm — four-quadrant quarter-square multiplier, SKY130

Datasheet of the hard macro. Every figure names the run that made it; the tables of
section 5 are written by `scripts/results_table.tcl` from the run named under them.

## 1. Description

brisqm multiplies two differential voltages: V(VO) − V(VREF) = k·Vx·Vy with
k = 4 /V (Vo = Vx·Vy / 0.25 V) at typical and 27 °C, for Vx = XP − XN and Vy = YP − YN
over ±250 mV at a 0.9 V input common mode, on one 1.8 V supply (1.62 to 1.98 V, −40 to
85 °C). It serves synchronous demodulation, mixing, frequency doubling and phase
detection. At every wake-up it calibrates its output offset with a 7-bit trim, checks the
code it found, then sets RDY; EN low powers it down. A supply monitor holds the logic in
reset and the analog blocks powered down until VDDA and VDDD are both up. EN may be tied
high where both supplies reach their final level within 200 µs (section 7.4); otherwise EN
rises once both supplies are in range.

Features:

- Quarter-square core: four long-channel lvt squarers at ±(Vx+Vy)/4 and ±(Vx−Vy)/4,
  subtracted by a regulated PMOS mirror, so the standing currents cancel.
- Transimpedance output stage, two-stage Miller, RF ≈ 36 kΩ into 2 pF ∥ 100 kΩ.
- Offset calibration at every wake-up: 7-bit current DAC, comparator, successive
  approximation in synthesisable logic; output offset after calibration ≤ 8 mV at
  the temperature of the wake-up (section 7.1).
- A checked code: RDY rises only once strobes one code below and two codes above the
  found code confirm it, with up to three searches.
- Trim DAC of long-channel units (two 0.5/20 pfets in series each), DNL 0.29 LSB
  worst over mismatch on its own, with a cascoded sink and reference that hold the
  calibrated offset when the supply moves.
- Supply monitor on VDDA, always on, watching VDDA and VDDD (against 0.75·VDDA): reset
  and power-down until both supplies are good, with no EN edge needed on the ramps of
  section 7.4.
- Power-down: every analog block off, gates at VSSA, under 1 µA with the monitor.
- Drawn and extracted multiplier core (Magic), 37,933 µm². The other leaves are
  schematics, each with its own row, pending their layouts.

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
 VDDA, VDDD, PD ──► [por] supply monitor on VDDA, always on ──► PORB to [ctrl]
                    thresholds with hysteresis, then a timer ──► PDA = PD ∨ ¬PORB (on VDDA) to every analog PD pin
 EN, CLK 10 MHz, PORB ──► [ctrl] reset = ¬EN ∨ ¬PORB ──► buffers on VDDD ──► PD, ISO, STROBE, TRIM[6:0], RDY
```

Sign chain: the (Vx−Vy)/4 squarer pair feeds the mirror's diode side, so the core sinks
β·Vx·Vy/4 from SUM; the inverting transimpedance stage gives V(VO) − V(VREF) = +k·Vx·Vy
with k = RF·β/4. DAC codes above 64 source current into SUM, so VO falls as the code
rises; the comparator's + input is VO, and the search keeps a trial bit iff CMP = 1.

The logic's outputs reach the analog blocks through inverter buffers on VDDD, so a VDDD
at 0 V gives 0 V at every control input. The monitor forms PDA in the VDDA domain, which
keeps the analog blocks off while VDDD is missing.

## 3. Pins

The pins, with the conditions under which the benches measured them.

| pin | dir | level | note |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62–1.98 V | all analog blocks and the supply monitor; the only supply in the power rows |
| VDDD, VSSD | supply | = VDDA | logic and its output buffers; watched by the supply monitor |
| XP XN YP YN | in | common mode 0.9 V, ±125 mV each leg | Vx = XP − XN, Vy = YP − YN; driven through 10 Ω each in every bench |
| VO | out | VREF ± 0.42 V at the largest k (6.7 /V, ss_cold) | drives 2 pF ∥ ≥ 100 kΩ |
| VREF | out | VDDA/2, 15 kΩ source, 3.6 pF inside | output zero and comparator reference; no DC load; 0 to 10 pF outside |
| IREF | in | 20 µA into the pin | reference current, from its own source |
| EN | in | digital | 1 = run; 0 = power-down and reset, asynchronous; may be tied high only where both supplies rise to their final level within 200 µs, from 0 V or from a brown-out below the monitor's threshold (section 7.4); otherwise EN rises once both supplies are in range |
| CLK | in | 10 MHz | free-running |
| RDY | out | digital | 1 only on a checked code (section 7.1); stays low after three failed searches |

Figures for the pins, from the clean-clone `.ci/run` at commit 13be7f4 (the run of
section 5) unless a line names another run:

- Input common mode: k and nonlinearity are measured at 0.9 V and at VDDA/2 (`dc`); the
  output shift with the trim fixed is measured over 0.80–1.00 V at 1.8 V, 0.71–1.00 V at
  1.62 V and 0.80–1.09 V at 1.98 V (`cm`, at most 1.31 mV); the squarer and cascode
  margins only at 0.9 V (`coreop`). k and nonlinearity at 0.8, 0.9 and 1.0 V are given
  in section 3.1.
- Input resistance: 8.95 kΩ differential at X, seen through the two 10 Ω drivers (tt,
  `dc`; 7.90 to 10.49 kΩ over the corners), each pin loaded by the averagers and the
  common-mode resistors in every mode. A driver's resistance lowers k: 3.970 /V through 10
  Ω and 3.884 /V through 60 Ω on each pin at tt, −0.044 % of k per ohm (`signoff sim
  signoff/records.toml dc --corner tt --at rdrv=10,60` at commit 476927c).
- Supply sensitivity of the output with Vx = Vy = 0 and the trim fixed, over ±50 mV about
  the corner's supply (`cm`): −0.93 mV/V at tt, −2.05 mV/V at ss_cold, −1.88 mV/V at
  ss_hot and −0.63 mV/V at ff_hot. Over the whole supply range, with the code held
  at 32, 64 and 96 and both supplies moved between 1.62 and 1.98 V, the output moves by
  0.90 mV at most (ss_cold) (project row supply_shift, ≤ 2 mV), and a part calibrated at one
  end of the range and read at the other keeps its offset within 3.68 mV (ff_hot sample 12)
  (project row offset_over_supply, 60 samples, ≤ 8 mV). Before the DAC's sink was
  cascoded (section 7.2) the slow corners gave −30.1 and −33.5 mV/V.
- Calibration ends 11.25 µs after EN rises at every corner (RDY); the output is within
  1 % of full scale 11.41 µs after EN at the worst corner, ss_cold (`wakeup`).

### 3.1 Input common mode

k falls about 5 % per 100 mV of input common mode, so the inputs' common mode should be
held at 0.9 V, or k calibrated at the common mode in use. The table gives k (1/V) and
the nonlinearity (%FS) at three common modes, calibrated at code 64 (bench `kcm`,
`benches/kcm.sp`, from `signoff sim signoff/records.toml kcm --corner
tt,ss_cold,ss_hot,ff_hot` at commit 95959e3).

| corner | k at 0.8 V | k at 0.9 V | k at 1.0 V | nonlinearity at 0.8 V | nonlinearity at 0.9 V | nonlinearity at 1.0 V |
|---|---|---|---|---|---|---|
| tt | 4.128 | 3.970 | 3.732 | 0.176 | 0.267 | 0.349 |
| ss_cold | 7.002 | 6.714 | 6.244 | 0.176 | 0.272 | 0.373 |
| ss_hot | 3.324 | 3.166 | 2.951 | 0.268 | 0.433 | 0.592 |
| ff_hot | 2.650 | 2.553 | 2.413 | 0.183 | 0.277 | 0.361 |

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
core's extraction with the other blocks' schematics.

<!-- corners brisqm begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| offset_after_cal | ≤ 8 | mV | 4.288 | 3.771 | — | 4.431 |
| cal_code_error | ≤ 1 | LSB | 0 | 0 | 0 | 0 |
| nonlinearity | ≤ 3 | %FS | 0.2671 | 0.2723 | 0.4336 | 0.3531 |
| bandwidth | ≥ 2 | MHz | 6.119 | 4.468 | 4.409 | 9.062 |
| wakeup | ≤ 20 | us | 11.36 | 11.41 | 11.4 | 11.32 |
| pd_current | ≤ 1 | uA | — | — | — | 0.3675 |
| active_power | ≤ 1.8 | mW | 0.9764 | — | — | — |
| function_tt | 3.8 … 4.2 | 1/V | 3.954 | — | — | — |
| function_corners | 2 … 8 | 1/V | 3.954 | 6.678 | 3.143 | 2.544 |
| tia_stability | ≥ 45 | deg | 72.9 | 87.47 | 79.05 | 60.74 |
| logic_bench | ≤ 0 | cases | 0 | — | — | — |
| flow_setup_slack | ≥ 0 | ns | 6.483 | — | — | — |
| flow_hold_slack | ≥ 0 | ns | 0.109 | — | — | — |
| flow_violations | ≤ 0 | count | 0 | — | — | — |
| model_k_error | ≤ 3 | % | 0.006989 | 0.01598 | 0.01702 | 0.0009234 |
| vx_feedthrough | ≤ -40 (stretch) | dBFS | -35.95 | -36.7 | — | -35.24 |
| output_noise | ≤ 200 (stretch) | uV | 395.8 | — | — | — |
| k | reported | 1/V | 3.97 | 6.713 | 3.166 | 2.553 |
| offset_before_cal | reported | mV | -29.85 … 39.67 | -41.86 … 54.78 | — | -22.79 … 30.62 |
| doubler_h2 | reported | dB | -6.109 | -1.551 | -8.094 | -9.944 |
| cm_shift | ≤ 4 | mV | 0.6758 | 1.396 | 0.9319 | 1.229 |
| core_headroom | ≥ 50 | mV | 105.5 | 102.6 | 71.27 | 108.6 |
| core_headroom_low_supply | ≥ 50 | mV | — | — | — | 59.98 |
| mirror_stability | ≥ 45 | deg | 62.37 | 72.68 | 63.2 | 53.81 |
| offset_nominal | ≤ 8 | mV | 2.059 | — | — | — |
| calibrated_ready | ≥ 1 | flag | 1 | 1 | 1 | 1 |
| model_k_tt | 3.8 … 4.2 | 1/V | 4.012 | — | — | — |
| model_phase | -2 … 2 | deg | 0.01232 | -0.08754 | -0.1061 | 0.06943 |
| model_offset | ≤ 0.5 | mV | 0.01029 | 0.009912 | 0.00854 | 0.009891 |
| powerup_code | ≤ 1 | LSB | 0 | 0 | 1 | 0 |
| powerup_ready | ≥ 1 | flag | 1 | 1 | 1 | 1 |
| powerup_vddd_off | ≤ 1 | uA | — | — | — | 0.3651 |
| supply_shift | ≤ 2 | mV | 0.6745 | 0.9036 | 0.9002 | 0.6048 |
| dac_headroom | ≥ 50 | mV | — | 74.31 | 69.21 | — |
| offset_over_supply | ≤ 8 | mV | 3.128 | 3.537 | — | 3.682 |

From `signoff run signoff/brisqm.toml` (a sign-off step of `make check`) at commit 13be7f4; written by scripts/results_table.tcl from its spec/values.csv.
<!-- corners brisqm end -->

logic_bench and the flow's three rows run once and are listed under tt (section 9);
core_area is the drawn core's bounding box, 37,933 µm².

### 5.2 The drawn core alone

`signoff/core.toml` signs off the core by itself: Magic and KLayout DRC, LVS, extraction,
and the nonlinearity of its SUM current on the extraction at tt, ss_cold and ff_hot (the
corners of its locked limits).

<!-- corners core begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| core_nonlinearity | ≤ 3 | %FS | 0.2655 | 0.2732 | — | 0.2737 |

From `signoff run signoff/core.toml` (a sign-off step of `make check`) at commit 13be7f4; written by scripts/results_table.tcl from its spec/values.csv.
<!-- corners core end -->

### 5.3 The blocks alone

Each analog leaf has its own configuration (`signoff/CELL.toml`) with one locked row on
the block by itself, listed below.

| block | configuration | row | measured |
|---|---|---|---|
| brisqm_tia | `signoff/tia.toml` | tia_alone_pm | phase margin with the loop broken at FB, SUM loaded by the core's and the DAC's capacitance, VO by 2 pF, VREF through the bias divider's Thevenin resistance with the comparator's input pair in place |
| brisqm_dac | `signoff/dac.toml` | dac_dnl | worst DNL over the 127 steps into SUM held at VDDA/2, 20 samples at tt, ss_cold and ff_hot |
| brisqm_comp | `signoff/comp.toml` | comp_offset | input-referred offset at a reference of VDDA/2, strobed at 10 MHz, 20 samples at tt, ss_cold and ff_hot |
| brisqm_bias | `signoff/bias.toml` | bias_current | worst deviation of the four outputs from 10 µA, each at its load's voltage |
| brisqm_por | `signoff/por.toml` | por_release | lowest VDDA at which PORB is high over VDDA ramps of 1, 20 and 200 µs; the project's rows add the same at every corner over 20 samples, the RC rise and the brown-out, the static thresholds and the idle current (section 7.4) |

Until a leaf is drawn its row runs on the schematic (section 10); the tables below give
each row at its corners.

<!-- corners tia begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| tia_alone_pm | ≥ 45 | deg | 70.72 | 84.94 | — | 58.75 |

From `signoff run signoff/tia.toml` (a sign-off step of `make check`) at commit 13be7f4; written by scripts/results_table.tcl from its spec/values.csv.
<!-- corners tia end -->

<!-- corners dac begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dac_dnl | ≤ 0.5 | LSB | 0.2654 | 0.2889 | — | 0.2476 |

From `signoff run signoff/dac.toml` (a sign-off step of `make check`) at commit 13be7f4; written by scripts/results_table.tcl from its spec/values.csv.
<!-- corners dac end -->

<!-- corners comp begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| comp_offset | ≤ 4.8 | mV | 1.264 | 0.884 | — | 2.054 |

From `signoff run signoff/comp.toml` (a sign-off step of `make check`) at commit 13be7f4; written by scripts/results_table.tcl from its spec/values.csv.
<!-- corners comp end -->

<!-- corners bias begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| bias_current | ≤ 10 | % | 1.032 | 5.074 | — | 5.458 |

From `signoff run signoff/bias.toml` (a sign-off step of `make check`) at commit 13be7f4; written by scripts/results_table.tcl from its spec/values.csv.
<!-- corners bias end -->

<!-- corners por begin -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| por_release | ≥ 1.58 | V | 1.8 | — | — | — |
| por_threshold | 1.1 … 1.6 | V | 1.374 … 1.374 | 1.554 … 1.554 | 1.304 … 1.304 | 1.195 |
| por_vddd_fall | ≥ 1.1 | V | 1.324 | 1.192 | 1.19 | 1.46 |
| por_vddd_rise | ≤ 1.55 | V | 1.343 | 1.205 | 1.22 | 1.484 |
| por_idle | ≤ 0.3 | uA | — | — | — | 0.1867 |
| por_release_rc | ≥ 1.58 | V | 1.753 | 1.615 | 1.615 | 1.875 |
| por_release_brownout | ≥ 1.58 | V | 1.8 | 1.62 | 0.9 | 1.644 |
| por_release_corners | ≥ 1.58 | V | 1.8 | 1.62 | 1.62 | 1.98 |

From `signoff run signoff/por.toml -j 8` on a clean clone at commit 5d1ac9d (run F, outside `make check`); written by scripts/results_table.tcl from its spec/values.csv.
<!-- corners por end -->

## 6. Typical curves

The curves below are one run each of `make curves` at commit d713adb (typical
corner, 1.8 V, 27 °C), with the drawn core extracted and the other blocks schematic; each
plot's generator is the `.gp` file beside it, and `doc/records/curves.md` lists the
figures read off each waveform. They predate the check phase, the revised DAC and the
revised supply monitor (design review G10), and are rerun once every leaf is drawn.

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
This run predates the check phase of section 7.1, which adds 2 µs before RDY.

![Figure 5. Output noise density](curves/noise.png)

Figure 5. Output noise density at Vx = Vy = 0, calibration idle: 2.16 µV/√Hz at 1 kHz,
628 nV/√Hz at 10 kHz, 305 nV/√Hz at 100 kHz; 389 µV rms over 1 Hz to 1 MHz.

## 7. Calibration and power-down

### 7.1 Sequence

The logic runs from CLK at 10 MHz. Its reset is EN low or PORB low, asynchronous: every
flop is reset and the analog blocks are off (PD = 1), the squarer gates pulled to VSSA.
Once EN and PORB are both high, the sequence below runs; the output is valid once RDY is
high.

| phase | clocks | PD | ISO | what happens |
|---|---|---|---|---|
| reset | while EN = 0 or PORB = 0 | 1 | 1 | bias, divider and mirror off; gates at VSSA |
| sync | 2 | 1 | 1 | EN through a two-flop synchroniser |
| wake | 20 | 0 | 1 | bias, VREF and the output stage settle |
| search | 7 × 10 | 0 | 1 | one trial bit a step, MSB first; STROBE on the 10th clock; the bit is kept iff CMP = 1 |
| check | 2 × 10 | 0 | 1 | the found code c checked: a strobe at c − 1 must give CMP = 1, then one at c + 2 must give CMP = 0 |
| release | — | 0 | 0 | gates reconnected to the pins at the last code; RDY = 1 only on a checked code |

During the search and the check each squarer gate is isolated from its pin and held at
the inputs' own common mode GCM, so the trim nulls the offset at the operating point of
Vx = Vy = 0.

The check leaves a guard band of one code about the null, because a strobe next to the
null would fail on the comparator's noise alone. A code outside 1…125 fails the check. A
failed check starts a new search from the MSB, three searches at most; after the third
failure the gates are released at the last code and RDY stays low. On the normal path
RDY rises 113 clocks after EN, 11.25 µs at tt (rdy_us 11.253, `signoff sim
signoff/brisqm.toml cal --corner tt` at commit 37bdd4c).

The code is held from RDY until the next wake-up. It keeps the offset within its limit
over the supply range (section 3) but does not follow temperature, so the offset after
calibration holds at the temperature of the wake-up. After a change of temperature, EN
is taken low and high again to recalibrate.

### 7.2 Calibration over mismatch

The trim DAC's units are each two pfet_01v8 0.5/20 in series, fed from a 256-unit diode
at 13.3 µA (before commit 26de820, single units from a 64-unit diode at 3.33 µA). The
longer units narrow the spread of the largest step, and the larger diode current keeps
the wake-up short against the doubled gate load. On its own (`signoff sim
signoff/dac.toml dac` at commit 26de820) the DAC met dac_dnl (≤ 0.5 LSB over 20
samples at tt, ss_cold and ff_hot) at 0.159 LSB worst. In the run of section 5, with the
diode drawn as one instance of 256 units (which changes every sample's draws), the worst
was 0.327 LSB (ss_cold sample 10, section 5.3). At tt (`signoff sim
signoff/records.toml dac_tb --corner tt`, same commit) its current at code 64 is within
0.5 LSB of its final value 2.60 µs after wake-up (2.10 µs before), and it draws 19.8 µA,
10 µA more than before.

The DAC's nfet mirror (the diode MN0, PG's sink MN1 and the offset sink MNS at SUM) runs
each leg as a 12/2 nfet under a 60/0.5 lvt cascode, so the three sit level and
saturated whatever PG and SUM do, and its 10 µA reference comes from a cascoded leg of
the bias block of its own. Before this (commit 24c4634) MN1 fell into triode under PG at
the slow corners on the lowest supply and the reference moved 4 % over the supply range,
so a part calibrated at 1.62 V and run at 1.98 V was up to 9.7 mV off at code 127. The
project row dac_headroom bounds VDS − vdsat of every device in the sink and reference
path at ss_cold and ss_hot on 1.58 V (≥ 50 mV): 74.3 mV at ss_cold and 69.2 mV at
ss_hot, the least of them on MN1. With the cascodes the DAC
alone gave dac_dnl 0.289 LSB worst (section 5.3), and the wake-up row is unchanged
(section 5).

`make cal-mc` (a clean clone of commit 4c3d7a9, `doc/records/cal_mc.md`) ran one
whole-macro calibration transient for each of the offset bench's 20 seeds at tt, ss_cold
and ff_hot, before the DAC changes above and before the check phase: RDY was high
in all 60; the final code equalled the nulling code in 38 and was one step off in 22;
the output after release lay between −1.16 and +2.07 mV. The trim range is ±64 steps of
about 1.8 mV at tt (the largest step 2.57 mV over the seeds); the offset before
calibration is in section 5 (`offset_before_cal`).

### 7.3 Power-down

EN = 0 is a level, and so is PORB = 0: either forces PD and ISO high and STROBE, TRIM
and RDY low at once, with or without a clock. The bias mirror tree, the VREF divider, the
core's mirror and the output stage are gated off, and the squarer gates go to VSSA; the
pins stay loaded by the averagers. The power-down current is in section 5 (`pd_current`,
worst at ff_hot). It includes the supply monitor, which stays on and draws about
0.19 µA at ff_hot (section 7.4).

### 7.4 Supply monitor and power-up

brisqm_por is always on (not gated by EN) and supplied from VDDA. PORB is low while VDDA
or VDDD is under its threshold, and for a timer's delay after both are above it; it falls
at once when either supply goes bad. The analog blocks take PDA = PD ∨ ¬PORB, formed on
VDDA, so a VDDD that is off keeps them off. A brown-out powers the macro down, and a
recovered supply recalibrates.

VDDA's threshold is set by two long nfet diodes in series, fed from the monitor's own
reference current I0, against a share of I0 (I0/5 rising, I0/10 falling). Its decision
node is pulled towards "good" only through that stack, so it reads "not good" while I0 is
absent at a low supply. VDDD is compared with 0.75·VDDA, a ratio, so its thresholds follow
the analog supply. The timer charges a MIM capacitor with I0/8 while both supplies are good
and is emptied while either is bad. The static thresholds and the idle current, from bench
`por_levels` (no mismatch) in `signoff run signoff/por.toml` on a clean clone of commit
5d1ac9d (run F of the review table; run E gave the same figures), are given below.

| corner | VDDA rising threshold | VDDD falls at | VDDD rises at | idle current |
|---|---|---|---|---|
| tt, 1.8 V | 1.374 V | 1.324 V | 1.343 V | — |
| ss_cold, 1.62 V | 1.554 V | 1.192 V | 1.205 V | — |
| ss_hot, 1.62 V | 1.304 V | 1.190 V | 1.220 V | — |
| ff_cold, 1.62 V | 1.476 V | 1.189 V | 1.198 V | 0.153 µA |
| ff_hot, 1.98 V | 1.195 V | 1.460 V | 1.484 V | 0.187 µA |

The rows are por_threshold (1.1 to 1.6 V, on a 2 ms ramp), por_vddd_fall (≥ 1.1 V),
por_vddd_rise (≤ 1.55 V) and por_idle (≤ 0.3 µA, from a transient, at the two fast
corners where it is largest).

The release over VDDA rises, each in 20 mismatch samples at each corner, is given below
(bench `por` in the same run F). Each figure is the lowest VDDA at which PORB is high; the
delay is PORB's rise after a 1 µs ramp.

| corner | linear ramps | RC rise, τ = 40 µs | brown-out | delay after a 1 µs ramp |
|---|---|---|---|---|
| tt, 1.8 V | 1.800 V | 1.753 V | 1.800 V | 80 to 114 µs |
| ss_cold, 1.62 V | 1.620 V | 1.615 V | 1.620 V | 125 to 197 µs |
| ss_hot, 1.62 V | 1.620 V | 1.615 V | 0.9 V (sample 1; 1.620 V in the other 19) | 160 to 239 µs |
| ff_cold, 1.62 V | 1.620 V | 1.577 V (sample 18; 1.5799 V in sample 11) | 1.620 V | 56 to 78 µs |
| ff_hot, 1.98 V | 1.980 V | 1.875 V | 1.644 V | 60 to 78 µs |

Every linear ramp ends before PORB rises, so the release reads the corner's supply. The
rows are por_release_corners and the locked por_release (≥ 1.58 V; signoff draws the
locked row's samples at tt alone), por_release_rc and por_release_brownout (≥ 1.58 V).
The RC rise misses in two samples at ff_cold by up to 3 mV, and the brown-out in one at
ss_hot (section 11).

**The rule for EN.** EN may be tied high only where each supply rises from 0 V, or
recovers from a dip below the monitor's threshold, to its final level (1.62 to 1.98 V) in
one of the forms that the benches prove:

- a linear ramp of 200 µs or less (bench `por`: VDDA in 1, 20 and 200 µs; bench `powerup`:
  both supplies together in 5 µs and in 200 µs, and VDDD 10 µs after VDDA);
- an RC charge with a time constant of 40 µs or less, which reaches 1.62 V within 92 µs on
  a 1.8 V supply (bench `por`; 98 of 100 samples release at 1.58 V or more, two at ff_cold
  at 1.577 and 1.5799 V);
- after a brown-out below the threshold, a linear recovery to the final level within
  200 µs (bench `por`: to 0.9 V, held 100 µs, back in 200 µs).

Under these the monitor releases with VDDA at 1.58 V or more, and the whole macro
calibrates on its final supply. The monitor's falling VDDA threshold has no bound yet: in
one of the 100 samples (ss_hot) PORB stayed high through the dip to 0.9 V, so a brown-out
that stays above about 0.9 V may leave the macro running on the calibration it made
before (section 11). For any other rise, EN must be held low until both
supplies are at 1.62 V or more, and after a brown-out that recovers more slowly EN must be
taken low for at least two clock periods and raised again once both supplies are in
range. A 1 ms ramp with EN tied high is outside the rule: the monitor then releases while
VDDA is still rising through about 1.3 V (the threshold of 1.20 V at ff_hot plus its
shortest delay, estimated, not simulated), and on the previous monitor such a power-up
ended 30 to 107 mV off at full supply with RDY high. An RC rise with τ = 87 µs (1.62 V at
200 µs on 1.8 V) was tried and releases at 1.548 V at ff_cold, so it is outside the rule
as well.

The whole macro was powered up with EN high from t = 0 (bench `powerup`, in the run of
section 5):
in run A, VDDA and VDDD rise together in 5 µs; in run B, VDDA rises in 5 µs and VDDD from
10 to 15 µs; in run C, both rise together in 200 µs. The rows powerup_code (≤ 1 LSB) and
powerup_ready hold over the three, and powerup_vddd_off (≤ 1 µA, ff_hot) gives VDDA's
current with VDDD at 0 V and EN high.

RDY rose 11.2 to 11.3 µs after PORB in every case. The table gives PORB's rise (from the
start of the ramp), the final codes against the nulling code of the same corner, and
VDDA's current with VDDD at 0 V.

| corner | PORB rise, A / B / C | final code A / B / C, nulling code | VDDA current, VDDD at 0 V, EN high |
|---|---|---|---|
| tt | 104.7 / 104.8 / 252.4 µs | 64 / 64 / 64, 64 | 0.149 µA |
| ss_cold | 171.1 / 171.2 / 330.5 µs | 64 / 64 / 64, 64 | 0.101 µA |
| ss_hot | 211.7 / 211.8 / 360.3 µs | 63 / 63 / 63, 64 | 0.079 µA |
| ff_hot | 75.3 / 75.3 / 214.6 µs | 64 / 64 / 64, 64 | 0.365 µA |

On the 200 µs ramp (C) PORB rises only after both supplies have reached their final
level at every corner, so the search runs on a settled supply.

## 8. Behavioural model

`model/brisqm.va` is a continuous-time Verilog-A model of the whole macro, compiled by
OpenVAF; one parameter set a corner is fitted from the transistors (the drawn core
extracted, the other blocks schematic). Its equations:

    vx = V(XP, XN),  vy = V(YP, YN)
    vi = k·(vx + ox)·(vy + oy) + k·c3·vx·vy·(vx² + vy²) + vos
    V(p) = vi·(1 − s·tz) / (1 + s/(q·ωn) + s²/ωn²),  ωn = 2π·fn      output section
    I(VO → VREF) = (V(VO, VREF) − V(p)) / rout      output resistance
    I(XP → XN) = vx / rin,  I(YP → YN) = vy / rin   input loading

The output section is second order with a zero, fitted to the transistors' complex
response from Vx to VO between 100 kHz and 10 MHz; the zero takes up the excess delay of
the poles above that band. At tt it has tz = 5.75 ns, fn = 8.42 MHz and q = 0.529
(`signoff sim signoff/brisqm.toml model --corner tt` at commit 2c9065c).

`make model` runs bench `model` at the four corners. The transistors first run the
100 kHz doubler of `make tt`, whose calibration gives the code; at that code come a grid of
21 Vx points at five Vy steps over ±250 mV, the complex response for the output section,
and rin and rout from operating points, and a least-squares fit gives k, ox, oy, c3 and
vos. The compiled model then runs the same doubler. model_k_error compares the k of the two
doublers' 2f terms, and the project row model_offset (≤ 0.1 mV) their DC terms, so the
model's output offset is that of the calibrated part. `make
model` leaves `build/model/brisqm.osdi` and `build/model/brisqm_CORNER.mod`; a deck loads
them with `pre_osdi build/model/brisqm.osdi` and instantiates
`Nmul xp xn yp yn vo vref brisqm_CORNER`.

The model's rows, from bench `model` in the run of section 5, are given below. The phase
error is the model's phase against the transistors' from Vx to VO at Vy = 250 mV and the
calibrated code, and model_phase is the project's row on it (|phase error at 1 MHz| ≤ 2°).

| corner | calibrated code | model_k_error | model_offset | phase error at 1 MHz | phase error at 3 MHz |
|---|---|---|---|---|---|
| tt | 64 | 0.0070 % | 0.010 mV | +0.012° | −0.205° |
| ss_cold | 64 | 0.0160 % | 0.010 mV | −0.088° | −0.034° |
| ss_hot | 64 | 0.0170 % | 0.009 mV | −0.106° | −0.238° |
| ff_hot | 64 | 0.0009 % | 0.010 mV | +0.069° | −0.210° |

The planted fault model_pole_low of `signoff/brisqm.toml` (the section's fn ten times
low) fails model_k_error, and model_no_offset (the output offset term dropped) fails
model_offset at every corner: 0.41 to 1.23 mV (run of section 5, judged there against
0.5 mV, which passed it at ff_hot; the row's bound is now 0.1 mV).

The parameters below are from `make model` on a clean clone of commit 4c3d7a9, when the
output section was a single pole; fp is that run's pole, taken from bench `ac`. k_tran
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

`make mix-long` (`doc/records/mix_long.md`, commit df99ac8, with the second-order output
section) runs the fitted model through 20 ms records of Vx = 250 mV at 10 kHz and at
25 kHz times Vy = 250 mV at 1 kHz at each corner: the sum and difference tones lie within
0.15 dB of k·Ax·Ay/2 (the cubic term), the largest other spur is at most −51.3 dBc (the
third-order product at ss_hot), no record misses.

![Figure 7. Output spectrum of the model, tt, 10 kHz × 1 kHz](records/mix_long_spectrum.png)

Figure 7. Output spectrum of the tt model, Vx at 10 kHz times Vy at 1 kHz (`make
mix-long`, commit df99ac8): the sum and difference tones at 11 and 9 kHz, and the
cubic term's products at 7, 13, 29 and 31 kHz, near −56 dBc.

## 9. Calibration logic

`rtl/brisqm_ctrl.sv` (SystemVerilog) holds the sequencer, the search and the check. Its
Icarus bench (`rtl/tb/brisqm_ctrl_tb.sv`, row `logic_bench`) closes the loop around a
plant that stands in for the analog path and checks every final code against the ideal
search, RDY, the reset state with no clock (every output defined, no unknown), and EN
and PORB falling in each phase. The plant's comparator gives an unknown CMP from
STROBE's rise until its decision time, so a search that reads CMP early fails.

The bench also follows each search from the strobes and the decisions read: a check
strobe must find TRIM at c − 1, then at c + 2 (c the searched code), and at every clock
RDY high must come with ISO and STROBE low, TRIM unchanged and a checked code. Bench
`logic` in the run of section 5 passed all 144 cases with 2038 check
strobes, none off their code. Its seeded noisy cases (1000 wake-ups, nulls spread over one
step, 0.3 LSB rms of decision noise, seeds 1000 to 1999) gave no repeated search and no
lock-out (RDY low). Copies of the bench at 0.6 and 1.0 LSB rms, not kept, gave 86 and 327
repeats and 1 and 18 lock-outs. The planted slips cmp_read_early (CMP read one clock
early), keep_bit_inverted and upper_check_c1 (the upper check at c + 1, which the earlier
bench passed) fail the bench in 64, 55 and 11 cases (run of section 5).

`make logic` runs that bench and the stock OpenROAD flow on sky130_fd_sc_hd
(`flow/config.mk`, constraint `flow/constraint.sdc` for the 10 MHz clock, driver
`flow/flow.tcl`). The flow repairs at the kit's slow and fast Liberty (CORNERS = slow
fast); the routed design is then timed with its parasitics in OpenSTA, one library at a
time, with a 5 % derate. `make logic` on a clean clone of commit 4c3d7a9, before the
check and PORB were added, gave the table below.

| library | setup slack | hold slack |
|---|---|---|
| ss_n40C_1v60 | 6.527 ns | 0.595 ns |
| ss_100C_1v60 | 6.619 ns | 0.580 ns |
| ff_n40C_1v95 | 8.204 ns | 0.109 ns |

with no routing DRC or antenna violations, in a 70 × 70 µm block. The tightest hold path
is the EN synchroniser's flop-to-flop path at the fast library.

PORB is constrained as EN is, an asynchronous level with a false path. With the check and
PORB in the logic, `tclsh flow/flow.tcl` at commit 576a4ae gave a worst setup slack of
6.48 ns and a worst hold slack of 0.109 ns, with no violations, and bench `flow` in the
run of section 5 gave the same (6.483 ns, 0.109 ns, 0 violations).

## 10. Layout

The multiplier core is drawn by `layout/brisqm_core.tcl` (Magic, the kit's device
generators, every wire drawn by the script) and checked by `signoff/core.toml`: Magic and
KLayout DRC, netgen LVS against the xschem netlist, and extraction. Its area is 37,933 µm².
Every bench of the macro simulates the core's extraction (capacitance) with the other
five blocks' schematics. The matched groups are placed as follows.

| group | placement |
|---|---|
| squarers | one finger of each in each of two rows, A B C D over D C B A, dummy fingers at the row ends, a dummy row above and below, a substrate tap ring |
| averagers | stripes A B C D A B C D between dummies, so every divider's X and Y halves sit four pitches apart |
| cascodes | A1 B1 B2 A2 A2 B2 B1 A1 between dummies |
| mirror | D A B B A D (D: dummy) |
| OTA pair MR1, MR2 | four 2.5/1 fingers a side, 1 2 2 1 2 1 1 2 between dummies |

The midpoint, gate and squarer-drain tracks run as opposite-phase pairs between VSSA
shields. The layout script computes each group's centroid from the devices as placed and
wired and stops on a mismatch larger than 0.05 µm. It also stops unless every matched row
begins and ends with a dummy and, for the OTA pair, unless both members have the same
count of fingers beside the row ends. The squarers, averagers, mirror and cascodes, drawn
before that last rule, do not share their row ends alike (the squarers' A and D fingers
take all four); the script reports them as listed misses, and they stand in
`signoff/pending` (section 11). The Vx-to-VO transfer at 1 MHz with
Vy = 0 (`vx_ft_1mhz` of bench `ac`, tt) is 4.35e-5 V/V, against 1.30e-3 before the revision.

![Figure 6. The drawn core](brisqm_core_layout.png)

Figure 6. brisqm_core (`make layout-png`): averager and GCM resistor rows at the top, the
squarer array with its dummy rows and tap ring below them, the control logic at the bottom
left, and the mirror, OTA, cascodes and VCAS generator on the right with the Miller
capacitor above. The OTA pair, redrawn as eight fingers between dummies, widened the
nmos row by about 22 µm.

The other leaves (TIA, DAC, comparator, bias and supply monitor) are still schematics.
Each has its own configuration, `signoff/CELL.toml`, with its row on the schematic
(section 5.3), and waits for its layout. `signoff/macro.toml` holds the analog macro
brisqm_analog as one schematic of its leaves; its row macro_nonlinearity is not built
yet.

## 11. Not met

Two rows of the specification are not met; both are stretch rows, which gate nothing.

| row | limit | figure | status |
|---|---|---|---|
| output_noise | ≤ 200 µV rms, 1 Hz–1 MHz, tt | 396 µV rms | out of reach at the specification's β and RF; three recorded attempts (`doc/attempts/output_noise.md`) |
| vx_feedthrough | ≤ −40 dBFS, 100 kHz | −35.2 dBFS (ff_hot sample 7), 9 of 60 samples over | set by the draws of the Y-path offset; waits for a Y-path trim |

The squarers' and mirror's channel noise and the averagers' thermal noise alone come to
about 250 µV at the specification's β ≈ 440 µA/V² and RF ≈ 36 kΩ: at a fixed k they
fall only as 1/√β. The attempts gave 312 µV (squarers at four times the area), 295 µV
(with the mirror at twice the length) and 252 µV (β ≈ 660 µA/V², RF ≈ 24 kΩ, outside the
specification's values); none was kept. The row stays in `signoff/pending` with its
figure.

The Vx feedthrough after calibration is k·oy·Vx, where oy is the Y path's input offset,
which the output trim cannot see. −40 dBFS needs |oy| ≤ 2.5 mV, so 20 draws all pass with
95 % only if σ(oy) ≤ 0.83 mV. Over 200 draws of the drawn core alone at tt σ(oy) is
1.55 mV (`signoff sim signoff/records.toml core_oy --corner tt` at commit 2491fd5), so the
row passes or fails with the draws. About 3.5 times the squarer area and wider averagers,
or a trim of the Y path, would close it.

The supply monitor's project row por_release_rc is missed in two of its 100 samples, at
ff_cold (1.577 and 1.5799 V against 1.58 V), where the timer is fastest while VDDA climbs
slowly near the end of its rise. τ = 87, 60, 55 and 50 µs missed by more before τ = 40 µs
was chosen.

The supply monitor's project row por_release_brownout is missed in one of its 100
samples: at ss_hot sample 1 PORB stays high through a brown-out to 0.9 V, because that
part's falling VDDA threshold lies below 0.9 V. Every other sample resets on the dip and
releases at 1.58 V or more after it. The hysteresis (trip at I0/5 rising, I0/10 falling)
is to be narrowed and the falling threshold given a row of its own.

The core's layout check of equal row ends (section 10) is missed by the squarers,
averagers, mirror and cascodes, which are reported as listed misses and stand in
`signoff/pending` until they are redrawn.

The five leaves' rows (section 5.3) are met on their schematics but stand in
`signoff/pending` until the leaves are drawn, because signoff fails a row on a cell with
no layout. The assembled macro's row macro_nonlinearity is not built.

Limits of the benches, stated: every macro row runs on the drawn core's extraction with
the other blocks' schematics (signoff names such a row "schematic"); the input common
mode is characterised at 0.8, 0.9 and 1.0 V and at VDDA/2 (sections 3 and 3.1); the
model is fitted without mismatch, and the mismatch enters it only through bench
`feedthrough`.
