# Attempts on the stretch row output_noise

The row: output noise at most 200 µV rms from 1 Hz to 1 MHz at tt, from `.noise` with the
calibration idle (bench `noise`). Design review R12 expected 260–280 µV at the
specification's β ≈ 440 µA/V² and RF ≈ 36 kΩ; the four squarers' flicker noise dominates.

## 1. Baseline of the revised core

The regulated-mirror core at commit 474bc71, schematics:
`signoff sim signoff/brisqm.toml noise --corner tt --schematic` gave 389.8 µV rms
(the first cut gave 393 µV).

## 2. Attempt 1: squarers four times the area at the same W/L

Each squarer 29.6/14.2 in place of 14.8/7.1 (same W/L, so the same β to first order, and
half the flicker noise voltage). Run on a scratch copy of commit 1ff3a90 with only the four
squarers changed: `signoff sim signoff/brisqm.toml noise dc ac --corner tt --schematic`.

| figure | 14.8/7.1 | 29.6/14.2 |
|---|---|---|
| noise.vn_uvrms | 389.8 | 312.1 |
| dc.k_per_v | 4.009 | 4.111 |
| dc.nonlin_pct | 0.188 | 0.196 |
| ac.bw_mhz | 5.86 | 5.43 |

Result: 312 µV, still 56 % over the row. Not kept: it does not meet the row, k moves
2.5 % up at tt, and the drawn squarer array would have to be redrawn at four times its
area. The row stays in `signoff/pending` with 390 µV.

## 3. After the VCAS change

With VCAS 35 mV lower (MV4 9/1, commit 476927c), the clean-clone `.ci/run` gave 389.4 µV
rms at tt.

## 4. Attempt 2: squarers and mirror together

The contributors at tt were read off the noise plot of the baseline run (below, the
core's schematic); the squarers' flicker noise and the mirror's channel noise lead.
Attempt 2 takes the squarers to four times the area (29.6/14.2, as attempt 1) and the
mirror pair MP1, MP2 to twice the length (40/6: a larger overdrive, so less gm and less
channel noise for the same current). Run on a scratch copy of commit 3fc2a74 with only
those six devices changed:
`signoff sim signoff/brisqm.toml noise dc coreop --corner tt --schematic`; the baseline
is the same command on the unchanged copy.

| figure | baseline | attempt 2 | attempt 3 |
|---|---|---|---|
| noise.vn_uvrms | 389.2 | 295.4 | 252.1 |
| squarers, flicker | 275 | 142 | 117 |
| squarers, channel | 184 | 186 | 154 |
| mirror, flicker | 83 | 44 | 36 |
| mirror, channel | 130 | 112 | 93 |
| averager resistors | 106 | 108 | 110 |
| RF | 24 | 24 | 20 |
| dc.k_per_v | 3.958 | 4.057 | 4.070 |
| dc.nonlin_pct | 0.27 | 0.30 | 0.39 |
| coreop.margin_min_mv | 105.4 | 104.6 | 86.5 |

Contributors are µV rms at VO over 1 Hz to 1 MHz, each group summed in power from the
per-device lines that the bench prints (`print all` of the noise plot).

Result: 295 µV, 48 % over the row. Not kept.

## 5. Attempt 3: the low-noise point of design review R12

Attempt 2 with β one and a half times larger (squarers 44.4/14.2, mirror 60/6 for the
larger current) and RF two thirds (each of the four segments 25.58 µm long in place of
38.37), so k stays near 4 /V: design review R12's β ≈ 660 µA/V² with RF ≈ 24 kΩ, outside
the specification's "near 440 µA/V²" and "near 36 kΩ". Same command, scratch copy.

Result: 252 µV, 26 % over the row. Not kept: it misses the row and leaves the
specification's β and RF.

## 6. Why the row is out of reach

The channel noise alone, with every flicker term removed, is the power sum of the
squarers, the mirror, the averager resistors and RF: 250 µV at the baseline, 244 µV in
attempt 2 and 212 µV in attempt 3, each above 200 µV. At a fixed k = RF·β/4 the squarers'
and mirror's channel noise at VO falls only as 1/√β, and the averagers' share does not
fall at all (their noise reaches VO through gm·RF, which is fixed by k); their
resistance is set by the input resistance and the gate pole (R7, C3). So no sizing at the
specification's β and RF reaches 200 µV, and the three attempts confirm it. The row
stays in `signoff/pending` with the figure of the drawn core (389 µV).
