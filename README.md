# brisqm

brisqm is a SKY130 hard macro: a four-quadrant quarter-square voltage multiplier,
Vo = Vx·Vy / 0.25 V (k = 4 /V at typical), for ±250 mV differential inputs at mid-rail
common mode, on a 1.8 V supply (1.62 to 1.98 V, −40 to 85 °C). It calibrates its output
offset with a 7-bit trim at every wake-up and has a power-down. It serves synchronous
demodulation, mixing, frequency doubling and phase detection. This is the first cut of the
whole circuit at transistor level; the core is not drawn yet.

```
 XP XN YP YN ──► averagers ──► gate switches ──► squarers ──► PMOS mirror ──SUM──► [tia] ──► VO
 (pins)          4 × res_high_po  series: midpoint→gate      (Vx−Vy) branch on      RF ≈ 36 kΩ   │
                 pairs, swapped   ISO·¬PD: gate→GCM          the diode, (Vx+Vy)     2-stage      ▼
                 legs             PD: gate→VSSA              branch sinks at SUM    Miller   [comp] vs VREF
                 GCM = (XP+XN+YP+YN)/4                                              ▲             │ CMP
                └──────────────────── [core] ──────────────────────────┘            │             ▼
                                            [dac] 7-bit, ±3.33 µA into SUM ─────────┘          [ctrl] SAR
 IREF 20 µA ──► [bias] gated mirror tree, 3 × 10 µA; gated mid-rail divider ──► VREF
 EN, CLK 10 MHz ──► [ctrl] ──► PD, ISO, STROBE, TRIM[6:0], RDY
```

Sign chain: the (Vx−Vy)/4 squarer pair feeds the mirror's diode, so the core sinks
β·Vx·Vy/4 from SUM; the inverting transimpedance stage gives V(VO) − V(VREF) = +k·Vx·Vy with
k = RF·β/4. DAC codes above 64 source current into SUM, so VO falls as the code rises; the
comparator's + input is VO, and the search keeps a trial bit iff CMP = 1.

## Results

Worst value of each row over its corners (and mismatch samples), and the typical value
(for mismatch rows, the worst typical sample; for rows with no limit, the span).
"schematic" means the leaf cells' schematics were simulated: nothing is drawn or extracted
yet, so no row is signed off on the extracted core, and the verdict of that run was
SIGNOFF OPEN. Rows below the specification's own (logic_failures, offset_at_cm_0v9,
calibrated_ready) are the project's. At tt, the doubler bench (what `make tt` runs)
gave k_doubler = 4.014 and h2_ratio_db = −5.98 dB in the same run.

<!-- results begin -->
| row | limit | worst | where | tt | netlist |
|---|---|---|---|---|---|
| offset_after_cal | ≤ 8 mV | 4.325 | ff_hot sample 19 | 3.899 | schematic |
| cal_code_error | ≤ 1 LSB | 1 | ss_cold | 0 | schematic |
| nonlinearity | ≤ 3 %FS | 0.3602 | ss_hot | 0.3036 | schematic |
| bandwidth | ≥ 2 MHz | 4.716 | ss_hot | 6.781 | schematic |
| wakeup | ≤ 20 us | 9.421 | ss_cold | 9.371 | schematic |
| pd_current | ≤ 1 uA | 0.1731 | ff_hot | — | schematic |
| active_power | ≤ 1.8 mW | 0.8527 | tt | 0.8527 | schematic |
| model_k_error | ≤ 3 % | not measured | | | |
| vx_feedthrough | ≤ -40 (stretch) dBFS | not measured | | | |
| output_noise | ≤ 200 (stretch) uV | 393.1 | tt | 393.1 | schematic |
| k | reported, 1/V | 2.496 … 7 | all | 4.015 | schematic |
| offset_before_cal | reported, mV | -48.15 … 61.7 | all | -33.37 … 41.41 | schematic |
| doubler_h2 | reported, dB | -10.12 … -1.137 | all | -5.98 | schematic |
| core_area | reported, um2 | not measured | | | |
| logic_failures | ≤ 0 cases | 0 | tt | 0 | configured |
| offset_at_cm_0v9 | ≤ 8 mV | 0.9572 | ss_cold sample 17 | 0.9357 | schematic |
| calibrated_ready | ≥ 1 flag | 1 | tt | 1 | schematic |

From `signoff run signoff/brisqm.toml` (the sign-off step of `make check`) at commit 8432199; written by scripts/results_table.tcl from its spec/values.csv.
<!-- results end -->

Rows not met or not built yet are listed, with their best figure, in `signoff/pending`.

## Set-up

```
make tt       # the whole macro in ngspice at typical, as a 100 kHz doubler
make check    # netlists, the measurements' tests, the logic's bench, signoff, the pending list
```

`.ci/run` installs what these use on a clean machine of this project's kind and runs
`make check`. They need:

- `signoff`, the project's sign-off tool (on PATH). Its last line is the verdict; only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item is on the pending
  list, and is not a sign-off.
- ngspice 45 with d_cosim and Icarus Verilog's `ivlng` bridge, Icarus Verilog 13, xschem,
  Tcl 8.6, and the sky130A kit under `$PDK_ROOT`.

Other targets: `make corners` (the doubler at every corner and the offset bench over its
seeds), `make test` (the measurements' tests), `make logic-bench` (the Icarus bench of the
calibration logic), `make netlist`. `make cal-mc layout pex model mix-long logic` are not
built yet and say so.

## Pins

| pin | dir | level | note |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62–1.98 V | all analog blocks; the only supply in the power rows |
| VDDD, VSSD | supply | = VDDA | logic and bridges |
| XP XN YP YN | in | common mode 0.81–0.99 V, ±125 mV each leg | Vx = XP − XN, Vy = YP − YN; each pin sees the averagers (two 5 kΩ to other pins) and 39 kΩ to the inputs' common mode |
| VO | out | VREF ± 0.46 V at the largest k (7.0 /V, ss_cold) | drives 2 pF ∥ ≥ 100 kΩ |
| VREF | out | VDDA/2, 15 kΩ source | output zero and comparator reference; no DC load; at most 10 pF outside |
| IREF | in | 20 µA into the pin | bench reference, from its own source |
| EN | in | digital | 1 = run; 0 = power-down and reset, asynchronous; hold low ≥ 3 clocks after power-up |
| CLK | in | 10 MHz | free-running |
| RDY | out | digital | 1 once calibrated with the final code inside 1…126 |

The trim is searched with the squarer gates held at the inputs' own common mode
(GCM), so the inputs may sit at any common mode in the range above, fixed or mid-rail, as
long as it is the same during calibration and use. Calibration ends about 9.3 µs after EN
rises.

## Files

`xschem/` leaf cells (core, tia, dac, comp, bias) · `netlist/` upper levels
(`brisqm_analog.spice`, `brisqm.spice`) · `rtl/` calibration logic and its bench ·
`benches/` sign-off decks, and `benches/cells/` one deck per leaf cell · `scripts/`
measurements (Tcl) and post scripts · `tests/` their tests and planted faults ·
`signoff/` configuration, locked limits and the pending list · `docs/` review table and
design notes.
