# brisqm

brisqm is a SKY130 hard macro: a four-quadrant quarter-square voltage multiplier,
Vo = Vx·Vy / 0.25 V (k = 4 /V at typical), for ±250 mV differential inputs at the
specification's 0.9 V common mode, on a 1.8 V supply (1.62 to 1.98 V, −40 to 85 °C). It
calibrates its output offset with a 7-bit trim at every wake-up, checks the code before
it sets RDY, and has a power-down. The code is held until the next wake-up and does not
follow temperature, so after a change of temperature EN is taken low and high again to
recalibrate (datasheet, section 7.1). A supply monitor on VDDA, watching VDDA and VDDD,
holds the logic in reset and the analog blocks off until both supplies are good. EN may
be tied high only where each supply reaches its final level within 200 µs from 0 V or
from a brown-out below the monitor's threshold (a linear ramp, or an RC charge with
τ ≤ 40 µs); otherwise EN rises once both supplies are in range (datasheet, section 7.4,
which also gives the three mismatch samples in 100 that miss this rule). It
serves synchronous demodulation, mixing, frequency doubling and phase detection. The
multiplier core is drawn (Magic) and extracted. The other leaves (TIA, DAC, comparator,
bias and supply monitor) are still schematics, each with its own sign-off configuration
and row, pending their layouts. The datasheet is [doc/datasheet.md](doc/datasheet.md).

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
                    VDDA against an nfet stack fed from its own reference, VDDD against 0.75·VDDA,
                    then a timer ──► PDA = PD ∨ ¬PORB (on VDDA) to every analog PD pin
 EN, CLK 10 MHz, PORB ──► [ctrl] reset = ¬EN ∨ ¬PORB ──► buffers on VDDD ──► PD, ISO, STROBE, TRIM[6:0], RDY
```

Sign chain: the (Vx−Vy)/4 squarer pair feeds the mirror's diode side, so the core sinks
β·Vx·Vy/4 from SUM; the inverting transimpedance stage gives V(VO) − V(VREF) = +k·Vx·Vy
with k = RF·β/4. DAC codes above 64 source current into SUM, so VO falls as the code rises;
the comparator's + input is VO, and the search keeps a trial bit iff CMP = 1. The logic's
outputs reach the analog blocks through buffers on VDDD, and the analog blocks take PDA,
formed on VDDA, so a missing VDDD keeps them off.

## 1. Results

Worst value of each row over its corners (and mismatch samples), and the typical value
(for mismatch rows, the worst typical sample; for rows with no limit or a band, the span).
In the macro's run every bench simulates the drawn core's extraction (capacitance only)
with the other blocks' schematics, which signoff reports as "schematic": it names a row
"layout" only when every block of its netlist is drawn. Rows after `core_area` are the
project's own. brisqm and core end SIGNOFF PASS. Two stretch rows, which gate nothing,
are not met and stand in `signoff/pending` with their figures: output_noise, after three
recorded attempts, and vx_feedthrough, whose cause is the spread of the Y path's offset.
Each leaf's configuration ends SIGNOFF OPEN only on its rows, met on the schematic and
pending its layout, and `signoff/macro.toml` on its row not built yet. The core's layout
script reports four matched groups, drawn before its row-end rule, as listed misses
(`core_row_ends` in `signoff/pending`).

<!-- results begin -->
| row | limit | worst | where | tt | netlist |
|---|---|---|---|---|---|
| offset_after_cal | ≤ 8 mV | 4.431 | ff_hot sample 19 | 4.288 | schematic |
| cal_code_error | ≤ 1 LSB | 0 | tt | 0 | schematic |
| nonlinearity | ≤ 3 %FS | 0.4336 | ss_hot | 0.2671 | schematic |
| bandwidth | ≥ 2 MHz | 4.409 | ss_hot | 6.119 | schematic |
| wakeup | ≤ 20 us | 11.41 | ss_cold | 11.36 | schematic |
| pd_current | ≤ 1 uA | 0.3675 | ff_hot | — | schematic |
| active_power | ≤ 1.8 mW | 0.9764 | tt | 0.9764 | schematic |
| function_tt | 3.8 … 4.2 1/V | 3.954 | all | 3.954 | schematic |
| function_corners | 2 … 8 1/V | 2.544 … 6.678 | all | 3.954 | schematic |
| tia_stability | ≥ 45 deg | 60.74 | ff_hot | 72.9 | schematic |
| logic_bench | ≤ 0 cases | 0 | tt | 0 | configured |
| flow_setup_slack | ≥ 0 ns | 6.483 | tt | 6.483 | configured |
| flow_hold_slack | ≥ 0 ns | 0.109 | tt | 0.109 | configured |
| flow_violations | ≤ 0 count | 0 | tt | 0 | configured |
| model_k_error | ≤ 3 % | 0.01702 | ss_hot | 0.006989 | schematic |
| vx_feedthrough | ≤ -40 (stretch) dBFS | -35.24 | ff_hot sample 7 | -35.95 | schematic |
| output_noise | ≤ 200 (stretch) uV | 395.8 | tt | 395.8 | schematic |
| k | reported, 1/V | 2.553 … 6.713 | all | 3.97 | schematic |
| offset_before_cal | reported, mV | -41.86 … 54.78 | all | -29.85 … 39.67 | schematic |
| doubler_h2 | reported, dB | -9.944 … -1.551 | all | -6.109 | schematic |
| core_area | reported, um2 | 37933 | all | — | configured |
| powerup_code | ≤ 1 LSB | 1 | ss_hot | 0 | schematic |
| powerup_ready | ≥ 1 flag | 1 | tt | 1 | schematic |
| powerup_vddd_off | ≤ 1 uA | 0.3651 | ff_hot | — | schematic |
| cm_shift | ≤ 4 mV | 1.396 | ss_cold | 0.6758 | schematic |
| core_headroom | ≥ 50 mV | 71.27 | ss_hot | 105.5 | schematic |
| core_headroom_low_supply | ≥ 50 mV | 59.98 | ff_hot vdd=1.62 | — | schematic |
| mirror_stability | ≥ 45 deg | 53.81 | ff_hot | 62.37 | schematic |
| offset_nominal | ≤ 8 mV | 2.059 | tt | 2.059 | schematic |
| calibrated_ready | ≥ 1 flag | 1 | tt | 1 | schematic |
| model_k_tt | 3.8 … 4.2 1/V | 4.012 | all | 4.012 | schematic |
| model_phase | -2 … 2 deg | -0.1061 … 0.06943 | all | 0.01232 | schematic |
| model_offset | ≤ 0.1 mV | 0.01029 | tt | 0.01029 | schematic |
| supply_shift | ≤ 2 mV | 0.9036 | ss_cold | 0.6745 | schematic |
| dac_headroom | ≥ 50 mV | 69.21 | ss_hot vdd=1.58 | — | schematic |
| offset_over_supply | ≤ 8 mV | 3.682 | ff_hot sample 12 | 3.128 | schematic |

From `signoff run signoff/brisqm.toml` (a sign-off step of `make check`) at commit 8cb4030; written by scripts/results_table.tcl from its spec/values.csv.
<!-- results end -->

The drawn core alone (`signoff/core.toml`: DRC, LVS, extraction and one row):

<!-- results core begin -->
| row | limit | worst | where | tt | netlist |
|---|---|---|---|---|---|
| core_nonlinearity | ≤ 3 %FS | 0.2737 | ff_hot | 0.2655 | layout |

From `signoff run signoff/core.toml` (a sign-off step of `make check`) at commit 8cb4030; written by scripts/results_table.tcl from its spec/values.csv.
<!-- results core end -->

Each leaf alone (`signoff/tia.toml`, `dac.toml`, `comp.toml`, `bias.toml`, `por.toml`,
one locked row each, and the supply monitor's project rows, on the schematic until the
leaf is drawn) and the assembled analog macro (`signoff/macro.toml`, row
macro_nonlinearity, not built yet):

<!-- results tia begin -->
| row | limit | worst | where | tt | netlist |
|---|---|---|---|---|---|
| tia_alone_pm | ≥ 45 deg | 58.75 | ff_hot | 70.72 | schematic |

From `signoff run signoff/tia.toml` (a sign-off step of `make check`) at commit 8cb4030; written by scripts/results_table.tcl from its spec/values.csv.
<!-- results tia end -->

<!-- results dac begin -->
| row | limit | worst | where | tt | netlist |
|---|---|---|---|---|---|
| dac_dnl | ≤ 0.5 LSB | 0.2889 | ss_cold sample 10 | 0.2654 | schematic |

From `signoff run signoff/dac.toml` (a sign-off step of `make check`) at commit 8cb4030; written by scripts/results_table.tcl from its spec/values.csv.
<!-- results dac end -->

<!-- results comp begin -->
| row | limit | worst | where | tt | netlist |
|---|---|---|---|---|---|
| comp_offset | ≤ 4.8 mV | 2.054 | ff_hot sample 1 | 1.264 | schematic |

From `signoff run signoff/comp.toml` (a sign-off step of `make check`) at commit 8cb4030; written by scripts/results_table.tcl from its spec/values.csv.
<!-- results comp end -->

<!-- results bias begin -->
| row | limit | worst | where | tt | netlist |
|---|---|---|---|---|---|
| bias_current | ≤ 10 % | 5.458 | ff_hot | 1.032 | schematic |

From `signoff run signoff/bias.toml` (a sign-off step of `make check`) at commit 8cb4030; written by scripts/results_table.tcl from its spec/values.csv.
<!-- results bias end -->

<!-- results por begin -->
| row | limit | worst | where | tt | netlist |
|---|---|---|---|---|---|
| por_release | ≥ 1.58 V | 1.8 | tt sample 1 | 1.8 | schematic |
| por_threshold | 1.1 … 1.6 V | 1.195 … 1.554 | all | 1.374 … 1.374 | schematic |
| por_vddd_fall | ≥ 1.1 V | 1.189 | ff_cold | 1.324 | schematic |
| por_vddd_rise | ≤ 1.55 V | 1.484 | ff_hot | 1.343 | schematic |
| por_idle | ≤ 0.3 uA | 0.1867 | ff_hot | — | schematic |
| por_release_rc | ≥ 1.58 V | 1.577 | ff_cold sample 18 | 1.753 | schematic |
| por_release_brownout | ≥ 1.58 V | 0.9 | ss_hot sample 1 | 1.8 | schematic |
| por_release_corners | ≥ 1.58 V | 1.62 | ss_cold sample 1 | 1.8 | schematic |

From `signoff run signoff/por.toml` (a sign-off step of `make check`) at commit 8cb4030; written by scripts/results_table.tcl from its spec/values.csv.
<!-- results por end -->

<!-- results macro begin -->
| row | limit | worst | where | tt | netlist |
|---|---|---|---|---|---|
| macro_nonlinearity | ≤ 3 %FS | not measured | | | |

From `signoff run signoff/macro.toml` (a sign-off step of `make check`) at commit 8cb4030; written by scripts/results_table.tcl from its spec/values.csv.
<!-- results macro end -->

The tables come from `.ci/run` (that is `make check`) on a clean clone at commit 8cb4030
with an empty HOME (run I of the review table): brisqm SIGNOFF PASS (spec 30 of 30, faults
11 of 11), core SIGNOFF PASS (faults 3 of 3), tia, dac, comp, bias, por and macro SIGNOFF
OPEN, each only on its pending rows, closing line "206 passed, 0 failed". Each table was
written by `scripts/results_table.tcl` from that run's `spec/values.csv`. Every figure of
the macro's, the core's and the leaves' tables is run E's (commit 13be7f4), line for
line; only the order of the rows (the power-up rows now first of the project's) and
model_offset's bound (0.5 mV in run E, 0.1 mV since: datasheet, section 8) differ. The
supply monitor's table now comes from `make check` as well: the project row
por_release_corners takes the release over 20 samples at each of the five corners (the
locked row's samples are drawn at tt alone); the RC rise is missed in two samples
(ff_cold, by up to 3 mV) and the brown-out in one (ss_hot sample 1), as in run F
(datasheet, section 11). Run E gave, at tt, the doubler of `make tt`: k_doubler =
3.954 /V and h2_ratio_db = -6.11 dB.

Run I took 74 minutes 29 seconds (511 CPU-minutes on 8 cores), against run G's 111 minutes
(785) and the 30 aimed at. The work was cut, not spread: the supply monitor's deck runs
with bypass, the operating-point decks skip a plain Newton pass that fails on the macro,
two decks that two benches ran alike are read once a run, and the power-ups end 10 µs
after RDY (design notes, section 17). What is left: the macro's power-ups start 34 minutes
in, once the locked rows' runs have all started, and take 19 to 24 minutes; its planted
faults take 17 minutes, the model's two faults rerunning the model bench at the four
corners one after another; and the monitor's 100 samples take 63 minutes, three at once.

The drawn core (`make layout-png` from `layout/brisqm_core.tcl`, 37,933 µm²): the averager
and GCM resistor rows at the top, the squarer array with its dummy rows and tap ring below
them, the control logic at the bottom left, and the mirror, OTA (its input pair as eight
fingers between dummies), cascodes and VCAS generator on the right with the Miller
capacitor above.

![brisqm_core layout](doc/brisqm_core_layout.png)

## 2. Set-up

```
make tt       # the whole macro in ngspice at typical, as a 100 kHz doubler
make check    # netlists, layout, the measurements' tests, the logic's bench, signoff, pending
```

`.ci/run` installs what these use on a clean machine of this project's kind and runs
`make check`. They need:

- `signoff`, the project's sign-off tool (on PATH). Its last line is the verdict; only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item is on the pending
  list, and is not a sign-off.
- ngspice 45 with d_cosim and Icarus Verilog's `ivlng` bridge, Icarus Verilog 13, xschem,
  Magic, netgen, KLayout, Tcl 8.6, and the sky130A kit under `$PDK_ROOT`.

Other targets: `make netlist` (the leaves' netlists and the assembled analog macro's),
`make corners` (the doubler at every corner and the offset bench over its seeds),
`make layout`, `make pex` (DRC, LVS, extraction and the extracted core's bench: all of
`signoff/core.toml`),
`make layout-png`, `make test`, `make logic-bench`, and the records outside
CI: `make cal-mc`, `make crossings`, `make ideal-switch`, `make curves` (the typical curves
under `doc/curves/`), `make mix-long` (the model's mixing records; needs `make model`), with
pages under `doc/records/`. `make model` fits the Verilog-A model `model/brisqm.va` at the
four corners and leaves `build/model/brisqm.osdi` and one parameter set per corner,
`build/model/brisqm_CORNER.mod`. `make logic` runs the Icarus bench and the logic's
OpenROAD flow.

## 3. Pins and characteristics

The pins, input common mode, operating conditions, per-corner characteristics, typical
curves, calibration, the supply monitor, the model, the logic's flow and the layout are in
the datasheet,
[doc/datasheet.md](doc/datasheet.md).

## 4. Files

`xschem/` leaf cells (core, tia, dac, comp, bias, por) · `netlist/` upper levels
(`brisqm_analog.spice`, `brisqm.spice`) · `layout/` the core's Magic script and its
picture's generator · `rtl/` calibration logic and its bench · `flow/` the logic's
OpenROAD flow (configuration, constraints, driver script) · `model/` the Verilog-A model ·
`benches/` sign-off decks, their input drivers (`inputs.spice`) and code source (`code.spice`), with the supply
monitor's `por.sp` and `por_levels.sp`, the power-up decks `powerup_*.sp`, the DAC's
operating-point deck `dacop.sp`, the supply decks `supply_shift.sp` and `offset_supply.sp`,
and the core's offset deck `core_oy.sp` · `benches/cells/` each leaf's
row deck (`tia.sp`, `dac.sp`, `comp.sp`, `bias.sp`) beside its `_tb` deck · `scripts/`
measurements (Tcl), post scripts, command benches and record writers · `tests/` their
tests and planted faults · `signoff/` configurations (`brisqm.toml`, `core.toml`,
`tia.toml`, `dac.toml`, `comp.toml`, `bias.toml`, `por.toml`, `macro.toml`,
`records.toml`), the locked `*.limits.toml` and the pending list; `make check` runs every
configuration here that has a locked limits file · `doc/` the datasheet, review table
(`design_review.rst`), design notes, records, attempts, the typical curves
(`doc/curves/`, with their gnuplot scripts) and the layout picture.
