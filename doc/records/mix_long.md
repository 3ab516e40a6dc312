# Long mixing records on the model (make mix-long)

Written by `scripts/mix_long.tcl` from `make mix-long` at commit
df99ac8, 2026-12-25.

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

The runs used these parameter sets, with the comment lines of their files. `make model`
fits them without mismatch, so ox and oy are zero to the fit's precision and the carrier
and signal feedthrough below sit at the simulator's floor; the feedthrough that mismatch
brings is bench `feedthrough`'s (each seed's offsets in the model, stretch row vx_feedthrough).

- tt: `.model brisqm_tt brisqm_va k=4.0309864 ox=-4.1173048e-12 oy=1.2774687e-12 c3=-0.10322191 vos=0.0010393695 fn=8420372.2 q=0.52926631 tz=5.7539029e-09 rout=31.6471 rin=8927.26`
- ss_cold: `.model brisqm_ss_cold brisqm_va k=6.8143867 ox=1.5962004e-12 oy=6.1554907e-13 c3=-0.10539069 vos=0.0026266909 fn=7369776.3 q=0.47227472 tz=4.2355295e-09 rout=30.0428 rin=9850.09`
- ss_hot: `.model brisqm_ss_hot brisqm_va k=3.233206 ox=-1.0428981e-12 oy=-1.6664043e-12 c3=-0.16861659 vos=0.0017855493 fn=6578046.2 q=0.50407515 tz=6.6592089e-09 rout=38.7601 rin=10471.9`
- ff_hot: `.model brisqm_ff_hot brisqm_va k=2.594626 ox=-1.6484216e-12 oy=5.2823085e-12 c3=-0.10729424 vos=0.00039770559 fn=9649553.3 q=0.61184416 tz=7.0546071e-09 rout=37.0107 rin=7883.72`

## 3. Results

Each line is one record. Tones are in dB from k·Ax·Ay/2; feedthrough and spurs in
dBc; the output's DC term (its offset) is shown, not judged.

| corner | fx × fy (kHz) | k (1/V) | sum tone (dB) | difference tone (dB) | carrier (dBc) | signal (dBc) | largest other spur (dBc) | DC (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 10 × 1 | 4.031 | -0.087 pass | -0.089 pass | -166.8 pass | -166.8 pass | -55.7 at 31 kHz, pass | 0.75 |
| tt | 25 × 1 | 4.031 | -0.091 pass | -0.096 pass | -145.0 pass | -145.0 pass | -55.6 at 76 kHz, pass | 0.75 |
| ss_cold | 10 × 1 | 6.814 | -0.089 pass | -0.091 pass | -159.5 pass | -159.5 pass | -55.6 at 31 kHz, pass | 2.36 |
| ss_cold | 25 × 1 | 6.814 | -0.089 pass | -0.095 pass | -164.1 pass | -164.1 pass | -55.4 at 76 kHz, pass | 2.36 |
| ss_hot | 10 × 1 | 3.233 | -0.141 pass | -0.143 pass | -189.3 pass | -189.1 pass | -51.4 at 31 kHz, pass | 1.44 |
| ss_hot | 25 × 1 | 3.233 | -0.145 pass | -0.150 pass | -157.8 pass | -157.8 pass | -51.3 at 76 kHz, pass | 1.44 |
| ff_hot | 10 × 1 | 2.595 | -0.092 pass | -0.094 pass | -158.1 pass | -158.1 pass | -55.4 at 31 kHz, pass | 0.06 |
| ff_hot | 25 × 1 | 2.595 | -0.091 pass | -0.097 pass | -166.3 pass | -166.3 pass | -55.2 at 76 kHz, pass | 0.06 |

Misses: none.

## 4. Spectrum at tt, 10 kHz × 1 kHz

The picture is drawn by `doc/records/mix_long_spectrum.gp` from the tt record.

![Output spectrum, tt, 10 kHz × 1 kHz](mix_long_spectrum.png)
