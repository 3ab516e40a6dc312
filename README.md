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

Worst value of each row of the specification over its corners (and mismatch samples), and
the typical value. "schematic" means the leaf cells' schematics were simulated: nothing is
drawn or extracted yet, so no row is signed off on the extracted core.

<!-- results begin -->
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
| VO | out | VREF ± 0.45 V | drives 2 pF ∥ ≥ 100 kΩ |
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
