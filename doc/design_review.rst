==============================================================================
brisqm design review table
==============================================================================

Every finding of every review of brisqm, the test or run that answers it, and its
result. Runs are named once here and by letter below.

- **Run A**: ``.ci/run`` on a clean clone at commit 8432199, schematics only (first cut):
  SIGNOFF OPEN, 116 passed, 0 failed, 23 minutes.
- **Run B**: ``.ci/run`` on a clean clone at commit 476927c, with the drawn core
  extracted in every bench of the macro: brisqm SIGNOFF OPEN (open only on the flow and
  model rows, not built yet), core SIGNOFF PASS, closing line 116 passed, 0 failed,
  23 minutes.
- **Run C**: ``.ci/run`` on a clean clone at commit 1fe3bc3, with the model, the logic's
  flow and their benches: brisqm SIGNOFF PASS (spec 22 of 22, faults 7 of 7), core
  SIGNOFF PASS, closing line 123 passed, 0 failed, 17 minutes 36 seconds. Every figure
  of run B's rows is the same, line for line, in its ``spec/values.csv``.
- **Run D**: ``.ci/run`` on a clean clone at commit 6dca7fd, with the supply monitor, the
  checked code, the model's second-order section, the revised core and every leaf's own
  configuration: brisqm SIGNOFF PASS (spec 26 of 26, faults 9 of 9), core SIGNOFF PASS
  (faults 2 of 2), tia, dac, comp, bias, por and macro SIGNOFF OPEN (each only on its
  pending row), closing line 185 passed, 0 failed, 32 minutes 40 seconds. The same at
  commit 69b8f47 (the logic bench's cases as tasks, and documents): the same verdicts and
  figures, 31 minutes 46 seconds; and at a8d1b77 (the Makefile's configurations named one
  by one), 29 minutes 48 seconds.
- **Run E**: ``.ci/run`` on a clean clone at commit 13be7f4 with an empty HOME, with the
  revised DAC and supply monitor, the third power-up and the checks of G6–G8: brisqm
  SIGNOFF PASS (spec 30 of 30, faults 11 of 11), core SIGNOFF PASS (faults 3 of 3), tia,
  dac, comp, bias, por and macro SIGNOFF OPEN (each only on its pending rows), closing line
  201 passed, 0 failed, 62 minutes 59 seconds.
- **Run F**: ``signoff run signoff/por.toml -j 8`` on a clean clone at commit 5d1ac9d (run
  E's monitor, with the project row ``por_release_corners`` and the RC and brown-out rows
  at every corner, and the brown-out read as a figure where PORB stays high): 20 samples
  at each of the five corners. Two runs before it ended SIGNOFF FAIL: at fbdb1c5 ss_hot
  sample 1 stopped on the brown-out and gave no figure (P6); at 15204ab, with the same
  figures as run F, the RC rise's miss and signoff's schematic items were not yet on the
  pending list.
- **Run G**: ``.ci/run`` on a clean clone at commit fff1c23 with an empty HOME, with
  ``make check`` running a bounded number of runs at once and ``powerup`` three decks at a
  time: brisqm SIGNOFF PASS (spec 30 of 30, faults 11 of 11), core SIGNOFF PASS, tia, dac,
  comp, bias, por and macro SIGNOFF OPEN (each only on its pending rows), closing line
  201 passed, 0 failed, 111 minutes. Every figure of the README's tables is run E's, and
  the supply monitor's run F's.
- **Run H**: ``.ci/run`` on a clean clone at commit d117920 with an empty HOME, with the
  cuts of design notes section 17 (bypass in the monitor's deck, noopiter in the
  operating-point decks, two decks read once a run, power-ups that end 10 µs after RDY,
  KLU in the power-ups): brisqm SIGNOFF PASS (spec 30 of 30, faults 11 of 11), core
  SIGNOFF PASS, tia, dac, comp, bias, por and macro SIGNOFF OPEN (each only on its pending
  rows), closing line 206 passed, 0 failed, 77 minutes 45 seconds (533 CPU-minutes
  against run G's 785). Every figure of the macro's, the core's and the leaves' tables is
  run E's; bypass alone moved the monitor's release after the brown-out up to 2.4 µs.
- **Run I**: the same at commit 8cb4030, the monitor's deck with reltol 1e-4 beside bypass:
  the same verdicts, closing line 206 passed, 0 failed, 74 minutes 29 seconds (511
  CPU-minutes). The README's tables are written from this run; the monitor's figures
  read as run F's, and as the profile's runs without bypass within 1.04 mV and 0.6 µs.
- **Run M**: ``make model`` and ``signoff sim signoff/brisqm.toml feedthrough --corner C
  --samples 20`` (C = tt, ss_cold, ff_hot) at commit 04a8658.
- **Records**: ``make crossings`` and ``make ideal-switch`` at commit 476927c, written to
  ``doc/records/``; their pages say "with uncommitted changes": those were documents,
  ``signoff/pending``, the results-table script and the banner comment of
  ``signoff/records.toml``, none of which the records' simulations read. ``make model``,
  ``make mix-long``, ``make cal-mc``, ``make logic`` and ``make layout pex`` on a clean clone
  of commit 4c3d7a9; the cal-mc page says "with uncommitted changes": the mixing page and
  its plot, written by ``make mix-long`` in the same clone before it.

1. Design review of the plan (R1-R12)
==============================================================================

The plan's review, held before any circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - R1 DAC current dumped into VREF
     - brisqm_dac steers each unused unit to VSSA and has no VREF port. Bench ``offset`` prints vref_shift_mv (VREF over the simulated codes, ISO = 1) and the smallest and largest step; ``dac_tb`` gives DNL without mismatch.
     - Run B: vref_shift_mv 0 mV at every sample of tt, ss_cold, ff_hot. dac_tb at tt: DNL 0.017 LSB (0.009 to 0.034 LSB over the eight corners of the crossings record).
   * - R2 series switches off at ss_cold
     - The switches sit between each averager midpoint and its gate. ``make ideal-switch``: bench ``dc`` at ss_cold on the schematics against a copy with the four series switches shorted (k and nonlinearity within 0.2).
     - Met: the largest difference is 0.013. (``doc/records/ideal_switch.md``)
   * - R3 sign chain
     - ``dc`` prints k_per_v with its sign; the Icarus bench's plant falls as the code rises; faults ``flip_k_sign`` and ``keep_bit_inverted`` (the SAR keeps a bit on CMP = 0; row logic_bench); the doubler's signed k_doubler (rows function_tt, function_corners).
     - Run B: k_per_v +3.97 at tt (+2.55 to +6.71 over the corners); k_doubler +3.95 at tt (+2.54 to +6.68); logic bench 84 passed, 0 failed; flip_k_sign caught. keep_bit_inverted: caught, 16 cases failed (``signoff run --only faults`` on a scratch copy whose brisqm.toml held that fault alone, commit 9e39d11's files).
   * - R4 doubler figure
     - ``scripts/measure.tcl`` doubler over two periods from 2 µs after RDY; tests with k = 4, 8, −4; fault ``halve_doubler``.
     - Tests pass (make test, run B); run B at tt: h2_ratio_db -6.11 dB, k_doubler 3.95; halve_doubler caught.
   * - R5 comparator offset and ss_cold step
     - Bench ``offset`` prints vos_comp_mv and dac_max_step_mv apart, 20 seeds at tt, ss_cold, ff_hot.
     - Run B: offset_after_cal at most 4.46 mV, limit 8 (comparator offsets -1.05 to 2.55 mV, largest DAC step 2.57 mV).
   * - R6 trim range at ff_hot; silent saturation
     - Bench ``offset`` prints offset_before_cal_ua and code_null per seed; RDY only for codes 1…126; rows calibrated_ready and offset_nominal; faults ``swap_comp_inputs`` (calibrated_ready) and ``mirror_drain_slip`` (offset_nominal), slips in place of the earlier added 4 µA source (C6).
     - Run B: offset before calibration -1.42 to 1.18 µA (nulling codes 37 to 87), against a budget of ±2.8 µA; both faults caught. ``make cal-mc`` (``doc/records/cal_mc.md``): 60 seeds at tt, ss_cold and ff_hot, RDY high in all, the final code equal to the nulling code in 38 and one step off in 22, output after release −1.16 to +2.07 mV; no miss.
   * - R7 feedthrough beyond calibration
     - Squarers 105 µm², averager resistors 501 µm²; bench ``offset`` prints each seed's vx_ft_dbfs at the trimmed code (Vy = 0, Vx = ±250 mV DC, over the corner's full scale). Bench ``feedthrough``: each seed's oy (from that feedthrough), ox (Vy slope at Vx = 0) and k in ``model/brisqm.va``, output offset nulled, Vx = 250 mV at 100 kHz, Vy = 0; stretch row vx_feedthrough.
     - Run B: vx_ft_dbfs median -49.4 dBFS, worst -40.6 dBFS over the 60 seeds (transistors). Run M: vx_feedthrough on the model worst -40.57 dBFS (ff_hot seed 1), medians -49.2 to -50.0 dBFS, within 0.002 dB of the transistors' figure on every seed of the 60. Run C: the same, worst -40.57 dBFS (stretch limit -40, met).
   * - R8 logic in reset during .op, .ac, .noise
     - ``dc``, ``ac``, ``noise``, ``stability``, ``coreop``, ``mirror``, ``cm`` and ``offset_main`` are on brisqm_analog with ideal controls and print pd_v, iso_v, idd_ma.
     - Run B at tt: pd_v 0, iso_v 0, idd_ma 0.525 mA.
   * - R9 logic undefined at time zero
     - Icarus bench (EN low with no clock, a 30 ns EN pulse mid-search, EN dropped at every third cycle); transient decks hold EN low for 3 clocks; CLK and EN now from 50 Ω sources.
     - Run B: logic bench 84 passed, 0 failed (row logic_bench).
   * - R10 power-down shorted VREF and the divider
     - Core shunts enabled by ISO·¬PD with break-before-make; divider gated at its VDDA end; bench ``supply`` prints ipd_ua, vref_pd_mv and ipin_peak_ua.
     - Run B at ff_hot: ipd_ua 0.173 µA (limit 1); peak XP current across EN falling 36.6 µA.
   * - R11 full scale moves with k
     - ``dc`` prints vo_pp_mv and vo_np_mv; nonlinearity against each corner's own full scale.
     - Run B at ss_cold: k 6.71, VO − VREF +421 / -416 mV at ±250 mV.
   * - R12 noise budget
     - Bench ``noise`` prints vn_uvrms and each device's share; three recorded attempts on scratch copies of the core (``doc/attempts/output_noise.md``), each run as ``signoff sim signoff/brisqm.toml noise dc coreop --corner tt --schematic``.
     - Run B: 389 µV rms at tt (stretch limit 200). Attempts: squarers at four times the area 312 µV; with the mirror at twice the length 295 µV; at R12's β ≈ 660 µA/V² and RF ≈ 24 kΩ 252 µV; none kept. The channel noise alone (squarers, mirror, averagers, RF) stays above 200 µV at the specification's β and RF (250 µV at the baseline). Out of reach; pending ``noise_stretch``.

2. Second review of the plan
==============================================================================

Three cases, held on the plan with the first cut in view.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - case
     - test or run
     - result
   * - 1 Rows signed off without the extracted core
     - The core is drawn (``layout/brisqm_core.tcl``) and listed by its layout key in ``signoff/brisqm.toml``, so every bench of the macro simulates its extraction; ``signoff/core.toml`` signs off the core alone.
     - Run B: both configurations ran on the drawn core; core.toml SIGNOFF PASS (DRC in both decks, LVS, extraction, core_nonlinearity at most 0.27 %FS, fault swap_switch_gates caught).
   * - 2 A capacitor on VREF lets calibration finish at the wrong bias
     - At most 10 pF on VREF outside (README, pins); every transient bench loads VREF with 10 pF; ``wakeup`` prints vref_in_us and vref_strobe_mv.
     - Run B: vref_strobe_mv at most 0.114 mV; cal_code_error at most 1 LSB.
   * - 3 Trimmed offset valid only at input common mode = VREF
     - The gates are held at GCM during the search; every bench drives the inputs at 0.9 V; row cm_shift (C2) bounds the output over the common mode with the trim fixed. The project row offset_at_cm_0v9 was dropped: at 0.9 V it is the specification's offset row.
     - Run B: cm_shift at most 1.31 mV (limit 4).

3. Review of the first circuit (C1-C13)
==============================================================================

Held on the landed first cut (run A); each case has its failing case in the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - case
     - test or run
     - result
   * - C1 squarers leave saturation at 0.9 V common mode
     - Every bench at 0.9 V through 10 Ω; ``dc`` also at VDDA/2, the worse nonlinearity printed; VCAS from GCM (two level-shift steps).
     - Run B: nonlinearity at most 0.434 %FS over corners and both common modes.
   * - C2 mirror drain follows the standing current
     - Regulated mirror (OTA holds DN at VDDA/2); project row ``cm_shift`` (≤ 4 mV, every corner, trim fixed, common mode 0.1 V beyond 0.9 V and VDDA/2 each side); supply_mv_per_v printed.
     - Run B: cm_shift at most 1.31 mV; supply sensitivity -7.58 to -1.23 mV/V.
   * - C3 benches drive the pins with no source impedance
     - ``benches/inputs.spice``: every input through rdrv = 10 Ω, every bench; CLK and EN from 50 Ω with 1 ns edges; README gives the input resistance and k per ohm.
     - Run B: function_tt 3.95 (3.8–4.2). k per ohm of driver: k falls 0.044 % per ohm of driver (3.970 /V at 10 Ω, 3.884 /V at 60 Ω, tt).
   * - C4 no estimated wire loads
     - 54 wire-load capacitors with ``lvs_ignore=open`` in tia, dac, comp and bias; the drawn core has its extraction instead.
     - Present in every netlist of run B; an xschem netlist with lvs_ignore set drops all 54 (checked by hand, not a gate).
   * - C5 stability not shown
     - TIA port FB; bench ``stability`` (Tian probe on the FB wire, every load in place, comparator on the real VREF, VREF with 0 and 10 pF outside, the worse printed); locked row tia_stability.
     - Run B: pm_deg at least 61.2° (limit 45).
   * - C6 planted fault no slip, aimed at the longest bench
     - ``sum_4ua`` removed; slips ``swap_comp_inputs`` (calibrated_ready, 4 runs) and ``mirror_drain_slip`` (offset_nominal, 1 run); layout slip ``swap_switch_gates`` in core.toml (LVS).
     - Run B: faults 5 of 5 caught in brisqm.toml, 1 of 1 in core.toml. Run C: 7 of 7 (with ``keep_bit_inverted`` and ``rf_segment_short``), 1 of 1.
   * - C7 block figures from scratch copies
     - Block decks run by ``signoff sim signoff/records.toml NAME_tb --corner C``; ``make crossings`` records them at the specification's four corners and four crossings; design notes name no scratch path.
     - ``doc/records/crossings.md`` at 476927c: no miss. The same record on the circuit before found core_headroom at 29 mV at ff, 85 °C, 1.62 V; mended (VCAS 35 mV lower, MV4 9/1) and kept as the project row core_headroom_low_supply (run B: 60.4 mV).
   * - C8 review table's place
     - ``docs/`` became ``doc/``; this table is ``doc/design_review.rst``.
     - Done.
   * - C9 mirror diode side has no headroom at 1.62 V
     - Regulated mirror; bench ``coreop`` prints VDS − vdsat of every squarer and cascode (vdsat from replica devices) at (±250, ∓250) and (+250, +250) mV, CM 0.9 V; project rows core_headroom (≥ 50 mV) and mirror_stability (≥ 45°).
     - Run B: margin_min_mv at least 60.4 mV (ss_hot the tightest); mirror loop_pm_deg at least 55.9°.
   * - C10 output-side cascode out of saturation at SUM = 0.81 V
     - Cascodes 100/0.5; VCAS from GCM; ``coreop``.
     - Run B: cascode margins included in margin_min_mv above.
   * - C11 VREF couples VO back into the TIA
     - 3.6 pF MIM on VREF in brisqm_tia; Cc 2.6 pF; ``stability`` prints |V(VREF)/V(VO)| at 5 and 20 MHz; ``ac`` reads V(VO) − V(VREF); wake-up rechecked with 10 pF outside.
     - Run B: vref_vo_20m at most 0.0773; bandwidth at least 4.36 MHz; wakeup at most 9.41 µs.
   * - C12 wire loads in a drawn leaf's schematic break its LVS
     - The drawn core's schematic has none; the undrawn leaves' loads carry lvs_ignore.
     - Run B: core LVS passes (core.toml and brisqm.toml).
   * - C13 the stock flow times only the typical Liberty
     - ``flow/config.mk``: CORNERS = slow fast (ss_n40C_1v60, ff_n40C_1v95), HOLD_SLACK_MARGIN 0.1. ``flow/flow.tcl`` (bench ``flow``, ``make logic``): OpenSTA on the routed netlist and its SPEF at ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95, one library a session, derate 0.95/1.05, setup and hold at each, library names printed.
     - Run C: setup 6.527 ns, hold 0.109 ns, 0 violations; ``make logic`` on a clean clone of 4c3d7a9: the same, per library in the datasheet, section 9. ``signoff sim signoff/brisqm.toml flow`` at commit 9e39d11: setup 6.527 ns (ss_n40C_1v60), hold 0.109 ns (ff_n40C_1v95), 0 DRC and antenna violations, 85 s. The same routed design at tt_025C_1v80 alone: setup 7.751 ns, hold 0.233 ns.

4. Findings while building the model and the flow
==============================================================================

Found in issue 7's work on the model, its benches and the logic's flow; each with its
test or run.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - M1 the locked row model_k_error compares the model on the grid it was fitted on
     - Bench ``model`` prints, beside k_error_pct, the largest difference of the model's and the transistors' outputs over the grid (model_err_mv) and the model's own pole (fp_model_mhz) against the transistors' (fp_mhz); the project row ``model_k_tt`` (3.8 to 4.2 /V at tt) with the slip ``rf_segment_short`` (RF one segment short) catches a model that follows a wrong circuit.
     - Run C: k_error_pct at most 1.6e-6 %; the clean-clone ``make model`` of 4c3d7a9: model error at most 0.063 mV (ss_cold), pole within 0.25 %; model_k_tt 4.012; rf_segment_short caught (k 3.008 on a scratch copy, run M).
   * - M2 every DC sweep point of brisqm_analog falls back to gmin stepping
     - Seen in the logs of ``model`` and ``dc`` (464 and 406 fallbacks); ``itl2`` and ``rshunt`` did not remove it (design notes, the model). The grid of ``model`` is 105 points, enough for five coefficients.
     - Open as a simulator cost: every sweep converges (bench ``model`` checks its grid's length and swept values, and fails on a missing point). Bench ``model`` takes 62 to 77 s a corner.
   * - M3 hold margin of the logic at the fast library
     - Bench ``flow``: hold timed at all three libraries (stricter than the fast one alone), HOLD_SLACK_MARGIN 0.1 in the flow.
     - Run C: hold 0.109 ns at ff_n40C_1v95 on the EN synchroniser's flop-to-flop path (limit 0).
   * - M4 the mixing record's spectrum needs coherent sampling
     - ``make mix-long``: 2^15 samples over 20 ms at an exact fixed step, rectangular window; Vx and Vy read back from the same spectrum within 0.01 dB (design notes, records).
     - Clean clone of 4c3d7a9: 8 records, no miss; tones within 0.15 dB of k·Ax·Ay/2, largest spur -51.2 dBc.

5. Review of the signed-off macro: the core layout (H6-H8)
==============================================================================

The findings of the signed-off macro's review that concern the drawn core; each with
its test or run. Commits 85eee36 (the ``ac`` bench's new figure on the layout as it was),
da79f9d (the revised layout) and 28d34e2 (its centroid check made to stop on a group with
no device drawn, the same geometry).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - H6 averager stripes A B C D D C B A put each divider's X and Y halves 1 to 7 pitches apart
     - Stripes A B C D A B C D. The layout script's centroid check ``halves averager`` requires every divider's Y half to sit at the same offset from its X half, and stops ``make layout`` otherwise.
     - Every offset is four pitches (24.8 µm). A scratch copy with the old order stopped with "centroid check: averager MA off by 18.630 um in x".
   * - H7 alternating-phase midpoint and gate tracks make a Vx feedthrough
     - Midpoint, gate and squarer-drain tracks as opposite-phase pairs between VSSA shields, on m3 and on the m4 risers. Bench ``ac`` prints ``vx_ft_1mhz``, \|V(VO) − V(VREF)\| / Vx at 1 MHz with Vy = 0 on the extracted core.
     - ``signoff sim signoff/brisqm.toml ac --corner tt``: 1.30e-3 V/V at 85eee36, 4.35e-5 V/V at da79f9d (design notes, the layout revision).
   * - H8 nothing checks placement; cascodes not interdigitated; no dummy rows or tap ring at the squarers; VM floating in PD
     - Centroid checks of the squarers, the averager halves, the mirror and the cascodes, from the devices as placed and wired (tolerance 0.05 µm). Cascodes A1 B1 B2 A2 A2 B2 B1 A1 between dummies; a dummy row above and below the squarers, a tap ring and a tap bar; MVM (1/0.5, gate PD) from VM to VSSA in the schematic and the layout. Planted slip ``squarer_finger_swap`` (the lower row typed C D B A) as a command fault of ``signoff/core.toml``.
     - ``signoff run signoff/core.toml`` at da79f9d and at 28d34e2: SIGNOFF PASS, DRC and LVS clean, faults 2 of 2, the slip caught with "centroid check: squarers GC/SB1 off by -4.200 um in x"; with the squarer check commented out the slip passes DRC and LVS. Area 33,460 µm² (27,995 before).
   * - H6-H8 the macro's rows on the revised core
     - ``signoff sim signoff/brisqm.toml BENCH --corner C`` at da79f9d, the core extracted: ``dc``, ``ac``, ``coreop``, ``mirror``, ``cm``, ``supply`` and ``offset --samples 0`` at tt; ``coreop`` at ss_hot, ff_hot and ff_hot with VDDA at 1.62 V; ``dc`` and ``ac`` at ss_hot; ``mirror``, ``ac`` and ``supply`` at ff_hot.
     - Against run C: nonlinearity 0.2665 % at tt (0.2666) and 0.4330 % at ss_hot (0.4336); bandwidth 6.04 MHz at tt (6.04) and 4.358 MHz at ss_hot (4.36); cm_shift 0.575 mV (0.575); core_headroom 105.6 mV at tt (105.5), 71.28 mV at ss_hot (71.18), 108.7 mV at ff_hot, 60.42 mV at ff_hot and 1.62 V (60.4); mirror_stability 63.4° at tt (64.35) and 54.8° at ff_hot (55.88); offset_nominal 2.005 mV (2.005); pd_current 0.173 µA at ff_hot (0.173); active_power 0.939 mW at tt (0.9387). In power-down VM sits at 2 µV (a copy of the ff_hot ``supply`` deck run by plain ngspice).

6. Review of the signed-off macro: power-up, model and logic bench (H1-H5, H9)
==============================================================================

The findings of the signed-off macro's review outside the drawn core; each with its test
or run. Commits 37bdd4c (the checked code and the logic bench), 2c9065c and 576a4ae (the
model's output section, its rows and its planted slip), 617a2a2 (the supply monitor in the
macro, the power-up bench, the leaves' rows) and 95959e3 (bench ``kcm``).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - H1 a search during a supply ramp ends with RDY high and a wrong code
     - Supply monitor ``brisqm_por``: PORB low until VDDA and VDDD are above their thresholds and its delay has passed; the logic's reset is ¬EN ∨ ¬PORB; RDY only on a checked code (F1). Bench ``powerup`` with EN high from t = 0, VDDA and VDDD ramped together in 5 µs, and VDDD 10 µs after VDDA; project rows ``powerup_code`` (≤ 1 LSB from the nulling code) and ``powerup_ready``, every corner.
     - ``signoff sim signoff/brisqm.toml powerup --corner C`` at 617a2a2: final code against null 64/64 tt, 65/66 ss_cold, 65/65 ss_hot, 64/64 ff_hot in both power-ups; RDY high in all eight, 11.2 to 11.3 µs after PORB; PORB at 37 µs (ff_hot) to 86 µs (ss_hot). Run D: the same figures; powerup_code 1 LSB at ss_cold, 0 elsewhere.
   * - H2 no reset without an EN edge
     - As H1: both power-ups hold EN high from t = 0. The logic bench's reset test (no unknown output) covers PORB as well as EN.
     - As H1. ``make logic-bench`` at 37bdd4c: 128 directed cases pass, reset cases included.
   * - H3 ``model_k_error`` could not fail
     - The row compares the model's doubler with the transistors' (the same 100 kHz stimulus as ``make tt``, k from each one's 2f term) at the bench's corner. Planted slip ``model_pole_low`` (the output section's fn ten times low).
     - ``signoff sim signoff/brisqm.toml model --corner C`` at 2c9065c: 0.0050 % tt, 0.0159 % ss_cold, 0.0147 % ss_hot, 0.0016 % ff_hot; the slip gives 13.72 % (phase −87.5°) and fails the row (576a4ae). Run D: 0.0076, 0.0169, 0.0183, 0.0010 %; the slip caught by model_k_error, 23.8 % at ss_hot.
   * - H4 the model's phase is wrong above 1 MHz
     - Output section of second order with a zero, fitted to the transistors' complex response from 100 kHz to 10 MHz; project row ``model_phase`` (≤ 2° at 1 MHz, every corner), the 3 MHz figure printed.
     - Same runs: −0.0009°, −0.101°, −0.111°, +0.056° at 1 MHz and −0.177°, −0.002°, −0.191°, −0.192° at 3 MHz (tt, ss_cold, ss_hot, ff_hot). An all-pole section left 1.63° at 1 MHz (design notes, the model's output section). Run D: +0.0005°, −0.100°, −0.111°, +0.058° at 1 MHz.
   * - H5 the logic bench sees CMP valid at every instant
     - The bench's comparator gives CMP unknown from STROBE's rise until its decision time. Planted slip ``cmp_read_early`` (CMP read one clock early).
     - ``make logic-bench`` at 37bdd4c: 128 cases pass; with the slip 48 of 129 cases fail. Run D: the slip caught by logic_bench (48 cases).
   * - H9 k moves with the input common mode
     - Bench ``kcm`` (``signoff/records.toml``): k and nonlinearity at input common modes 0.8, 0.9 and 1.0 V, code 64; the datasheet prints its table.
     - ``signoff sim signoff/records.toml kcm --corner tt,ss_cold,ss_hot,ff_hot`` at 95959e3: tt 4.128, 3.970, 3.732 /V; ss_cold 7.002, 6.714, 6.244; ss_hot 3.324, 3.166, 2.951; ff_hot 2.650, 2.553, 2.413.

7. Review of the revision (F1-F5)
==============================================================================

The findings of the revised plan's review; each with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - F1 a check at the final code and the code above fails on noise
     - The check strobes at c − 1 (CMP = 1) and c + 2 (CMP = 0), a guard band of one code; three searches at most, RDY low after three failures. The logic bench's noisy comparator (1000 wake-ups, nulls spread over one step, 0.3 LSB rms, fixed seeds) counts repeats and lock-outs.
     - ``make logic-bench`` at 37bdd4c and run D: 0 repeats, 0 lock-outs; copies of the bench at 0.6 and 1.0 LSB rms (not kept) gave 86 and 327 repeats and 1 and 18 lock-outs. Wake-up row at 11.41 µs at ss_cold in run D (≤ 12 µs budget for the normal path).
   * - F2 a monitor delay that waits for VREF deadlocks
     - The monitor's delay covers the monitor alone (its timer from its own reference); VREF settles in the logic's wake phase after PORB.
     - The eight power-ups of H1 release and calibrate, RDY 11.2 to 11.3 µs after PORB.
   * - F3 slow ramps calibrated below the supply range
     - Locked row ``por_release`` on the monitor alone: the lowest VDDA at which PORB is high over ramps of 1, 20 and 200 µs, no figure if PORB never rises. The datasheet asks slower ramps to raise EN once VDDA is in range.
     - ``signoff sim signoff/por.toml por --corner tt,ss_cold,ff_hot`` at 617a2a2 and run D: 1.719, 1.620, 1.668 V (≥ 1.58 V), PORB high at the end of every ramp.
   * - F4 a monitor on VDDA alone misses the logic's supply
     - The monitor watches VDDD too; the analog blocks take PDA = PD ∨ ¬PORB formed on VDDA; the logic's outputs go through buffers on VDDD. VDDD a real node in ``powerup``, ramped in either order; project row ``powerup_vddd_off`` (VDDA current with VDDD at 0 V and EN high, ≤ 1 µA at ff_hot), and the deck fails if PORB rises or PDA falls.
     - ``powerup`` at 617a2a2 and run D: 0.143 µA tt, 0.104 ss_cold, 0.078 ss_hot, 0.350 ff_hot; pd_current 0.355 µA at ff_hot with the monitor (run D); the power-up with VDDD 10 µs late ends at the null (H1).
   * - F5 block rows looser than the budget, or blind to their loads
     - Leaf configurations with their locked rows on the schematic: ``dac_dnl`` ≤ 0.5 LSB (20 samples); ``tia_alone_pm`` with VREF through a replica of the divider and the comparator's preamp pair in place, SUM loaded by the core's and the DAC's capacitance; ``comp_offset`` at VDDA/2; ``por_release`` as in F3.
     - Run D: dac_dnl 0.327 LSB worst (ss_cold sample 10; 0.159 LSB at 26de820 before the diode became one instance, design notes, the DAC's row); tia_alone_pm 59.3° worst (ff_hot); comp_offset 2.05 mV worst (ff_hot sample 1); bias_current 4.93 % worst (ss_cold); por_release as in F3. Each configuration ends SIGNOFF OPEN only on its row, which stands in ``signoff/pending`` until its leaf is drawn.

8. Findings while building the revision
==============================================================================

Found in this revision's own runs; each with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - B1 with the monitor in the macro, the operating point misses PORB high at ss_cold, ss_hot and ff_hot
     - The decks that hold the supplies (``cal_macro``, ``doubler``, ``supply``, ``wakeup``) give ngspice's transient op 300 µs, longer than the monitor's delay, and stop with an error if PORB is low at t = 0 (design notes, the supply monitor).
     - ``signoff sim signoff/brisqm.toml cal`` at 617a2a2: RDY at 11.253 µs at every corner. Run D: bench notes say which operating points came from the transient op; every row met.
   * - B2 ``.ci/run`` took over 60 minutes
     - The DAC's 256-unit diode as one instance of mult 256 (the kit's mismatch scales with √mult); the configurations run side by side; the power-up's four decks at once.
     - Run D: 32 minutes 40 seconds.
   * - B3 the output's supply sensitivity at the slow corners grew to −33.5 mV/V
     - Printed by bench ``cm`` (no row bounds it); a copy of its ss_hot deck stepped VDDA from 1.52 to 1.72 V.
     - Open: −30.1 mV/V at ss_cold and −33.5 mV/V at ss_hot in run D (−7.6 at 1fe3bc3), −45 mV/V below 1.62 V and −11 mV/V above 1.67 V at ss_hot; cause not established (design notes, the DAC). Stated in the datasheet's pins section.
   * - B4 the stretch row vx_feedthrough is missed
     - Bench ``feedthrough``, 20 samples at tt, ss_cold and ff_hot.
     - Open, in ``signoff/pending``: −35.9 dBFS at worst in run D (samples 4, 11, 13 and 20 over −40 at every corner), −40.57 at 1fe3bc3; cause not investigated. A stretch row gates nothing.

9. Review of the power-up revision (G1-G10)
==============================================================================

Held on the macro with the supply monitor, the checked code and the blocks' own rows (run
D); each finding with its test or run. The work is on the branches merged at 2bc303f to
5f8685f (DAC), 1d68cab to d001b31 (checks) and c0cbab6 to 483fb46 (monitor), and in the
commits that follow them on main.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - G1 the DAC's sink leaves saturation at the slow corners
     - Each leg of the DAC's nfet mirror (MN0, MN1, MNS) is a 12/2 nfet under a 60/0.5 lvt cascode, so the three sit level and saturated; IBN comes from a cascoded 10 µA leg of the bias block of its own. Project rows ``supply_shift`` (≤ 2 mV, codes 32, 64, 96, both supplies 1.62 and 1.98 V, every corner, bench ``supply_shift``) and ``dac_headroom`` (VDS − vdsat ≥ 50 mV over the sink and reference path, ss_cold and ss_hot on 1.58 V, bench ``dacop``).
     - Run E: supply_shift 0.904 mV at worst (ss_cold; 0.675 tt), against 6.19 mV at ss_hot on the cells of 24c4634 (design notes, the DAC's sink); dac_headroom 74.3 mV (ss_cold) and 69.2 mV (ss_hot, MN1); the ``cm`` supply sensitivity −0.93, −2.05, −1.88 and −0.63 mV/V at tt, ss_cold, ss_hot and ff_hot, against −30.1 and −33.5 mV/V at the slow corners in run D.
   * - G2 the monitor never releases on the lowest supply in a quarter of fast-cold parts
     - New VDDA detector: two long nfet diodes (three 0.5/20 each) fed from the monitor's reference I0, against I0/5 from large lvt copies. Locked ``por_release`` with 20 samples at five corners (ss_hot and ff_cold on 1.62 V).
     - Run F: por_release_corners 1.62 V at every 1.62 V corner in all 100 samples (each part releases only after its ramp ends; 1.8 V at tt, 1.98 V at ff_hot); rising thresholds 1.195 to 1.554 V over the corners (G3), delays 56 to 239 µs. The locked row reads 1.8 V in its 20 tt samples (run E).
   * - G3 the monitor reads a good supply at 0.75 V when hot
     - The decision node is pulled towards good only through the stack that I0 feeds, so it reads bad while I0 is absent, and a MIM to VDDA starts it bad on a fast ramp. Project row ``por_threshold`` (static rising threshold on a 2 ms ramp, 1.1 to 1.6 V, five corners, bench ``por_levels``).
     - Run E: por_threshold 1.374 V (tt), 1.554 (ss_cold), 1.304 (ss_hot), 1.476 (ff_cold), 1.195 (ff_hot), inside 1.1 to 1.6 V (0.81 V at ss_hot on the previous monitor, design notes).
   * - G4 a slow ramp with EN tied high calibrates at 1.2–1.4 V and sets RDY
     - One EN rule in the datasheet's pins table and power-up section and in the README, in the form that ``por`` and ``powerup`` prove (K3); the 1 ms ramp is named as outside it.
     - The datasheet's pins table and its section on the monitor and power-up, and the README, state the rule: EN tied high only for a linear rise within 200 µs, an RC rise with τ ≤ 40 µs, or a linear recovery from a brown-out within 200 µs; otherwise EN rises once both supplies are in range. The 1 ms ramp and τ = 87 µs are named as outside it.
   * - G5 a VDDD dip that can upset the logic goes unseen
     - VDDD compared with 0.75·VDDA (four equal pfet diodes with four equal MIMs) in a two-stage comparator. Project rows ``por_vddd_fall`` (≥ 1.1 V) and ``por_vddd_rise`` (≤ 1.55 V), VDDA held at the corner's supply and VDDD ramped, five corners.
     - Run E: por_vddd_fall 1.189 V at the lowest (ff_cold; 1.324 tt), por_vddd_rise 1.484 V at the highest (ff_hot; 1.343 tt); VDDD trips at 0.73–0.74 of VDDA at every corner. por_idle 0.187 µA (ff_hot) and 0.153 µA (ff_cold), pd_current 0.368 µA at ff_hot with the monitor.
   * - G6 the logic bench does not see the guard band, nor RDY during a retry
     - The Icarus bench follows each search, fails a case unless the check strobes find TRIM at c − 1 and c + 2, and checks at every clock that RDY high comes with ISO and STROBE low, TRIM still and a checked code. Planted slip ``upper_check_c1`` (upper check at c + 1) with ``fails = "spec:logic_bench"``.
     - Run E: logic_bench 0 failed cases (144 passed, 2038 check strobes, none off, no clock with RDY out of line); ``upper_check_c1`` fails it in 11 cases, ``cmp_read_early`` in 64 and ``keep_bit_inverted`` in 55.
   * - G7 nothing checks the dummies
     - The core's layout script checks that every matched row begins and ends with a dummy, and that the members of a group have equal counts of fingers at the row ends; the OTA pair MR1/MR2 is redrawn as four 2.5/1 fingers a side, 1 2 2 1 2 1 1 2 between dummies, and joins the centroid check. Planted slip ``squarer_dummies_inside`` (the squarer rows' end dummies moved inside) in ``signoff/core.toml``.
     - Run E: core SIGNOFF PASS, ``squarer_dummies_inside`` stopped by "dummy check: squarers". The OTA pair meets the row-end rule; the squarers, averager, mirror and cascodes miss it (P1). The core is 37,933 µm² (33,460 before); mirror_stability 53.8° at worst (ff_hot).
   * - G8 the model's output offset is checked by nothing
     - Bench ``model`` fits the model at the code that the doubler's calibration found and prints the two doublers' DC terms; project row ``model_offset`` (≤ 0.5 mV, every corner). Planted slip ``model_no_offset`` (the output offset term dropped).
     - Run E: model_offset 0.010 mV at worst (tt), every corner calibrating at code 64; ``model_no_offset`` fails it at three corners (1.23 mV at ss_cold) but reads 0.41 mV at the fourth, where the transistors' own output offset is about 0.4 mV, so the 0.5 mV bound saw a dropped offset only where it is larger than that. The row's bound is now 0.1 mV (P5).
   * - G9 the Vx feedthrough stretch row moved with the random draws
     - Deck ``core_oy`` (the drawn core alone, SUM at VDDA/2) and the records' row ``core_oy_sigma``, 200 samples at tt; the pending row ``feedthrough_stretch`` states the cause.
     - ``signoff sim signoff/records.toml core_oy --corner tt`` at 2491fd5: σ(oy) = 1.55 mV, σ(ox) = 1.45 mV, against about 0.83 mV that −40 dBFS in all 20 draws needs. Open: no design change; the remedy is the Y-path trim of a planned mode.
   * - G10 the typical curves and the calibration records predate the design
     - ``make curves`` and ``make cal-mc`` rerun once every leaf is drawn (the next issue).
     - Open: Figure 4 and ``doc/records/cal_mc.md`` still predate the check phase and the DAC change; the datasheet says so under each.

10. Review of the revision (K1-K5)
==============================================================================

The findings between the parts of the revised plan; each with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - K1 a calibration can run on a supply that is still rising
     - ``powerup`` gains a third power-up, both supplies over 200 µs with EN tied high (``benches/powerup_c.sp``), judged by ``powerup_code`` and ``powerup_ready`` at every corner.
     - Run E: PORB on the 200 µs ramp at 252.4 µs (tt), 330.5 µs (ss_cold), 360.3 µs (ss_hot) and 214.6 µs (ff_hot), after both supplies are up at every corner; final codes at the null (63 for 64 at ss_hot, as in the 5 µs power-ups), RDY high; powerup_code 1 LSB at worst (ss_hot), powerup_ready met.
   * - K2 a VDDD threshold raised alone can hold parts in reset
     - VDDD's thresholds as a ratio of VDDA (G5), read with VDDD ramped down and up and VDDA held: two rows, five corners.
     - Run E: both sides met at every corner (G5); the widest hysteresis is 30 mV (ss_hot).
   * - K3 the EN rule's wording admits ramps that the benches do not prove
     - Bench ``por`` adds an RC rise (VDDA = supply·(1 − e^(−t/τ)), τ = 40 µs at every corner, 1.62 V at 92 µs on 1.8 V) and a brown-out (to 0.9 V, held 100 µs, back in 200 µs), each over 20 samples at five corners: project rows ``por_release_rc`` and ``por_release_brownout`` (≥ 1.58 V). The rule is stated in that form. τ = 87 µs (1.62 V at 200 µs on 1.8 V) was tried and missed (design notes, the monitor's revision).
     - Run F: the brown-out releases at 1.58 V or more in 99 of 100 samples (1.644 V at worst, ff_hot); ss_hot sample 1 keeps PORB high through the dip (P6). The RC rise releases at 1.58 V or more in 98 of 100 samples; two at ff_cold read 1.5772 and 1.5799 V, in ``signoff/pending``. The datasheet's rule states both.
   * - K4 the DAC's sink has little headroom for a cascode
     - The cascode's lower Vgs holds each leg's drain at 0.14 to 0.18 V, so MN0, MN1 and MNS keep Vdsat near 0.06–0.09 V under PG (0.25 V at ss_cold on 1.58 V); row ``dac_headroom``; ``dac_dnl`` and the wake-up row rerun.
     - Run E: dac_headroom 69.2 mV at worst (MN1, ss_hot on 1.58 V); dac_dnl 0.289 LSB at worst (ss_cold sample 10; 0.327 in run D); wake-up 11.41 µs at ss_cold, as in run D.
   * - K5 the budget closes on measured margins, not on the rows
     - Project row ``offset_over_supply``: the offset bench's 60 samples, each calibrated at one end of the supply range (the search of brisqm_ctrl with the comparator's offset read at that end) and read at the other, both ways, ≤ 8 mV.
     - Run E: offset_over_supply 3.68 mV at worst (ff_hot sample 12), offset_after_cal 4.43 mV (ff_hot sample 19).

11. Findings while building the power-up revision
==============================================================================

Found in this revision's own runs; each with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - P1 the row-end rule fails every matched group of the core drawn before it
     - The layout script's row-end check runs on every group; the squarers, averager, mirror and cascodes are printed as listed misses and stand in ``signoff/pending`` as ``core_row_ends``; a miss in any other group stops the script.
     - Open: squarers A 2, B 0, C 0, D 2 fingers at the row ends; averager 1 of 8 at each end; mirror diode side 2, output 0; cascodes A1 2. Equal shares need the squarers as four rows of two (design notes, the dummies and the OTA pair).
   * - P2 the model fitted at code 64 misses the calibrated doubler's offset by one DAC step
     - The model bench runs the doubler first and fits the grid and the ac response at the code that its calibration found.
     - Run E: every corner now calibrates at code 64 with the revised DAC; model_offset 0.010 mV at worst, model_k_error 0.017 % (ss_hot), model_phase within 0.11°.
   * - P3 the old monitor's timer was not emptied by a brown-out to 0.9 V
     - The timer capacitor hangs from VSSA and an nfet empties it while either supply is bad; PORB = NOR(either supply bad, timer not done) falls at once. The brown-out case of ``por`` fails the run if PORB is not pulled low.
     - Run F: PORB falls on the dip and rises again at 1.58 V or more in 99 of 100 samples; not in ss_hot sample 1 (P6).
   * - P4 the bias block's and the TIA's own benches lagged the DAC's change
     - The bias bench loads IB_DAC with a copy of the DAC's cascoded input, and the TIA bench's SUM takes the DAC's 143 fF.
     - ``signoff sim signoff/bias.toml bias`` and ``signoff sim signoff/tia.toml tia`` at 2a4045c: bias_current 5.46 % worst (ff_hot), tia_alone_pm 58.8° worst (ff_hot).
   * - P5 the model's offset row at 0.5 mV misses a dropped offset at ff_hot
     - ``model_offset`` bounded at 0.1 mV in place of the review's 0.5 mV; the real model reads 0.010 mV at every corner in run E.
     - From run E's figures, not rerun with the new bound: the slip ``model_no_offset`` gives 0.41 to 1.23 mV at the four corners, all over 0.1 mV. The next clean-clone run checks it.
   * - P6 a brown-out to 0.9 V leaves PORB high in one ss_hot sample
     - Bench ``por``'s brown-out case at every corner over 20 samples (project row ``por_release_brownout``); a part that keeps PORB high through the dip now reads the dip's bottom as its figure instead of stopping the deck.
     - Open: run F, ss_hot sample 1 reads 0.9 V against 1.58 V; its falling VDDA threshold lies under 0.9 V. In ``signoff/pending`` as attempt 1; the hysteresis (I0/5 rising, I0/10 falling) is to be narrowed and the falling threshold given a row.

12. Findings on the documents
==============================================================================

Found on reading the datasheet against the held code; its test or run.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - finding
     - test or run
     - result
   * - D1 no temperature qualifier on the calibrated offset
     - None; every bench calibrates and reads at one corner.
     - Datasheet section 7.1 and the README: the offset holds at the wake-up's temperature; EN low then high recalibrates.
