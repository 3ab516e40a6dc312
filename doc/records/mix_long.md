# Long mixing records on the model (make mix-long)

Written by `scripts/mix_long.tcl` from `make mix-long` at commit
7e445e7, 2026-12-25.

## 1. Conditions

The model (`build/model/brisqm.osdi` with each corner's `brisqm_CORNER.mod`) runs in
ngspice from `benches/mix_long.sp`: Vx = 250 mV at fx and
Vy = 250 mV at 1 kHz, both about 0.9 V from ideal sources, VO loaded by
2 pF ∥ 100 kΩ. Each record is 20 ms after 1 ms of settling, 32768 samples at a fixed
step of 610.35 ns (the simulator's largest step), so every tone is a whole number of
periods; ngspice's `fft` with a rectangular window (`specwindow = none`), 50 Hz bins.
Vx and Vy are read back from the same spectrum within 0.01 dB of their amplitudes.

The criteria: the sum and difference tones within 0.2 dB of k·Ax·Ay/2, with k from
the corner's `.mod`; the carrier (fx) and signal (1 kHz) feedthrough and the largest other
spur (50 Hz to 819 kHz, DC left out) below -40.0 dBc. dBc is relative to the mean of
the measured sum and difference tones.

## 2. Model parameters

The runs used these parameter sets, with the comment lines of their files.

- tt: `.model brisqm_tt brisqm_va k=4 ox=0.5e-3 oy=-0.3e-3 c3=0.02 vos=1e-3 fp=6e6 rout=1` (stand-in for make model: hand-written, k = 4, not the fitted model)
- ss_cold: `.model brisqm_ss_cold brisqm_va k=4 ox=1e-3 oy=0.8e-3 c3=0.05 vos=1e-3 fp=6e6 rout=1` (stand-in for make model: hand-written, k = 4, not the fitted model)
- ss_hot: `.model brisqm_ss_hot brisqm_va k=4 ox=-0.6e-3 oy=0.4e-3 c3=0.03 vos=1e-3 fp=6e6 rout=1` (stand-in for make model: hand-written, k = 4, not the fitted model)
- ff_hot: `.model brisqm_ff_hot brisqm_va k=4 ox=2.5e-3 oy=-1.5e-3 c3=0.08 vos=1e-3 fp=6e6 rout=1` (stand-in for make model: hand-written, k = 4, not the fitted model)

## 3. Results

Each line is one record. Tones are in dB from k·Ax·Ay/2; feedthrough and spurs in
dBc; the output's DC term (its offset) is shown, not judged.

| corner | fx × fy (kHz) | k (1/V) | sum tone (dB) | difference tone (dB) | carrier (dBc) | signal (dBc) | largest other spur (dBc) | DC (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 10 × 1 | 4.000 | +0.017 pass | +0.014 pass | -52.4 pass | -48.0 pass | -70.1 at 31 kHz, pass | 0.98 |
| tt | 25 × 1 | 4.000 | +0.015 pass | +0.009 pass | -52.4 pass | -47.9 pass | -69.9 at 76 kHz, pass | 0.98 |
| ss_cold | 10 × 1 | 4.000 | +0.041 pass | +0.039 pass | -43.9 pass | -41.9 pass | -62.1 at 31 kHz, pass | 0.99 |
| ss_cold | 25 × 1 | 4.000 | +0.039 pass | +0.033 pass | -43.9 pass | -41.9 pass | -62.0 at 76 kHz, pass | 0.99 |
| ss_hot | 10 × 1 | 4.000 | +0.025 pass | +0.022 pass | -49.9 pass | -46.4 pass | -66.6 at 31 kHz, pass | 0.98 |
| ss_hot | 25 × 1 | 4.000 | +0.023 pass | +0.017 pass | -49.9 pass | -46.4 pass | -66.4 at 76 kHz, pass | 0.98 |
| ff_hot | 10 × 1 | 4.000 | +0.065 pass | +0.063 pass | -38.4 **miss** | -33.9 **miss** | -58.1 at 31 kHz, pass | 0.97 |
| ff_hot | 25 × 1 | 4.000 | +0.063 pass | +0.057 pass | -38.4 **miss** | -33.9 **miss** | -57.9 at 76 kHz, pass | 0.97 |

Misses: ff_hot, 10 kHz × 1 kHz; ff_hot, 25 kHz × 1 kHz.

## 4. Spectrum at tt, 10 kHz × 1 kHz

The picture is drawn by `doc/records/mix_long_spectrum.gp` from the tt record.

![Output spectrum, tt, 10 kHz × 1 kHz](mix_long_spectrum.png)
