# Typical curves (make curves)

Written by `scripts/curves.tcl` from `make curves` at commit
d713adb, 2026-12-25.

## 1. Conditions

Every curve is one `signoff sim signoff/records.toml BENCH --corner tt` run: 1.8 V,
27 °C, inputs at 0.9 V through 10 Ω drivers, VO loaded by 2 pF ∥ 100 kΩ. The core
is its drawn layout, extracted (capacitance only); schematic of brisqm_bias, brisqm_tia, brisqm_dac, brisqm_comp.
dc_family, ac and noise drive brisqm_analog's controls from ideal sources at code 64;
doubler and wakeup run the whole brisqm with its logic and calibrate first.

## 2. Plots and their figures

The table lists each plot under `doc/curves/` with the bench that made it and the
figures read off its waveform (the bench's own printout where it says so).

| plot | curve | bench, corner | figures |
|---|---|---|---|
| `dc_family.png` | DC family, Vo − VREF against Vx at five Vy | dc_family, tt | k = 3.974 /V, offset 0.75 mV (fit of Vo = k·Vx·Vy + c over the five curves); nonlinearity 0.27 % FS |
| `ac.png` | Gain and phase of V(VO) − V(VREF) from Vx, Vy = +250 mV | ac, tt | gain at 1 kHz 0.9966 V/V (k = 3.986 /V); −3 dB at 6.04 MHz, phase there -84°; peaking 0.00 dB |
| `doubler.png` | Doubler, Vx = Vy = 250 mV at 100 kHz, calibration first | doubler, tt | k = 3.954 /V and h2 ratio -6.11 dB (two periods from RDY + 2 µs; bench: 3.954, -6.11 dB); RDY 9.25 µs after EN |
| `wakeup.png` | Wake-up, Vx = 250 mV, Vy = 125 mV, EN rising at 0.3 µs | wakeup, tt | within 2.5 mV of the final 125.13 mV 9.36 µs after EN; RDY after 9.25 µs |
| `noise.png` | Output noise density, Vx = Vy = 0, code 64 | noise, tt | 2160 nV/√Hz at 1 kHz, 628 at 10 kHz, 305 at 100 kHz; 389 µV rms over 1 Hz to 1 MHz |

## 3. Pictures

![DC family, Vo − VREF against Vx at five Vy](../curves/dc_family.png)

![Gain and phase of V(VO) − V(VREF) from Vx, Vy = +250 mV](../curves/ac.png)

![Doubler, Vx = Vy = 250 mV at 100 kHz, calibration first](../curves/doubler.png)

![Wake-up, Vx = 250 mV, Vy = 125 mV, EN rising at 0.3 µs](../curves/wakeup.png)

![Output noise density, Vx = Vy = 0, code 64](../curves/noise.png)

