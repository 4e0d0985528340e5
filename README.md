# Staquo

Staquo is a four-phase 4.000 GHz sampling clock for the I/Q track-and-hold of a direct-sampling receiver ADC, on SKY130 at 1.8 V ±5 % over -40 to 125 °C. It is an integer-N charge-pump PLL that multiplies a 125 MHz reference by N = 32. The oscillator is a quadrature LC VCO of two complementary cores, coupled so that I leads Q by 90°, and every tuning path works on one differential control voltage, `vd = vtp - vtn`. Each of the four phases (I+, Q+, I-, Q-) drives the gate of one track-and-hold switch (nfet_01v8, W 20 µm, L 0.15 µm).

```
 ref ──► pfd ──up/dn──► cp ══vtp/vtn══► lpf ══► qvco: core I + core Q, couple, bank, coil ══► 4 × clk_buf ──► T/H gates
          ▲ win, lead     ▲ trim[5:0], hold ▲ pre_dm, pre_cm, cal_p, cal_n │ b[3:0]    │ I tank        │ Q tank
          │               │               │                                │           ▼               ▼
          └──── fb ◄── div16_tspc ◄── phase_sel ◄── 2 × cml2cmos ◄── div2_cml     replica div2_cml + 2 × cml2cmos
                        q[3:0], slip, preset  phase[2:0], ck_en  ck_i[3:0]            on the Q tank: ck_q[3:0]
 bias: beta multiplier, ib_cml, ib_cmlq, icp_ref = k·vdd/R_P, vcm, vcal_p, vcal_n, vgn, vgp, vpl
 preset: code[8:0], dac_en ──► vdac ══dac_p/dac_n══► lpf;  vcomp: vd against dac_p - dac_n ──► cmp_out
```

Raising `vd` lowers the frequency. UP (ref leads fb) sinks pump current from `vtp` and sources it into `vtn`, so `vd` falls and the frequency rises.

The cores use nfet_01v8_lvt and pfet_01v8_lvt cross-coupled pairs behind an LVT power switch that stays fully on, so that they start at the slow corner at -40 °C and 1.71 V. The nMOS pair is three times the pMOS pair's share of width, because it gives the most start-up gain for the least current and tank capacitance. The coupling pairs are driven through a res_high_po and cap_mim_m3_1 lag of 53° at tt and 46° at ff, which makes a start with Q leading I die out. The lag resistor is long and its capacitor small, so the lag costs the tank little loss. The 4-bit bank spans about 3.63 to 4.36 GHz at tt with no fixed capacitor, and its open plates sit at `vpl` (about 1.0 V), so an off switch never sees more than the supply. The coil is a 2.45 nH pi model whose Q is held across the band and follows temperature, 12 at -40 °C to 10 at 125 °C. The varactor gates are biased from `vgn` and `vgp`, replicas in the bias cell that sit about a threshold from `vcm`. Two-stage buffers drive `vgn`, `vgp` and `vpl` from the replicas and the ladder, so the tanks' start cannot pull the replicas or the `vcm` tap, and a kicked, sequenced start-up brings the beta multiplier up at once. Every reference of the bias cell settles within 1 mV (0.1 % for a current) in 0.06 to 0.08 µs of `en` at every corner and crossing, and the cell has one operating point. The buffers are AC-coupled and self-biased at each of their three stages before the driver.

The integrator must lay the two coils out as a mirrored pair. Their mismatch counts as much as the tanks' own, because the inductance and Q shares add when their signs match. The quadrature bench continues every mismatch sample with the Q coil at +0.2 % inductance and +2 % Q, and at -0.2 % and -2 %, and reports the worse case. At ss that case misses row 4's 2.5° (3.9 to 5.1° over samples 1 to 8, quad bench runs of commit 3c8e430), so row `quad_coil` stands in `signoff/pending`.

| coil mismatch at the nominal sample (quad bench, schematic, runs of commit 3c8e430) | tt | ss | ff |
|---|---|---|---|
| quadrature error per 0.1 % of inductance (°) | 0.51 | 1.03 | 0.18 |
| quadrature error per 1 % of Q (°) | 0.28 | 0.66 | 0.10 |


The feedback divider takes one of eight 2 GHz phases. A CML ÷2 on each tank brings out its master and slave outputs, a converter on each output pair gives the true and complement CMOS phases, and `phase_sel` passes the phase chosen by `phase[2:0]` to the ÷16 counter. The master and slave outputs of one ÷2 lie 125 ps apart and the Q tank's ÷2 lags the I tank's by 62.5 ps, so each step of +1 in `phase[2:0]` delays fb by 62.5 ps, and 7 to 0 wraps one step on. Each phase has its own select latch, which is open only while that phase is low, so a step never gives the counter a runt edge. `ck_en` passes through the same latches. The logic must change the three `phase` bits from one register, within about 20 ps of each other, because the decoder ahead of the latches is not clocked.

The pump keeps its current sources on. Each source sits behind a cascode, and each pulse steers the cascode's drain, a node of a few fF, between the output and a dummy node that a follower holds at the output's voltage. The cascode gates come from copies of the trimmed current, so they follow the code and the corner. Both sides are mirrored from one diode. The 6-bit trim gives (32 + trim[4:0]) units, doubled by `trim5`. Code 34 gives 51.5 µA a side at tt, and the codes reach 0.465 to 1.85 of that in steps of at most 3.3 %. The CMFB senses the average of `vtp` and `vtn` through capacitors. The detector is a tri-state NAND type. Both of its pulses end at their output gates from one buffered copy of the reset, and its state resets a stage later, so a pulse ends at the same time whichever side was set first. Its `lead` output comes from a NAND mutex on `ref` and `fb` with LVT request devices and a metastability filter, so that `lead` names the earlier input from a few picoseconds of skew.

On wake the filter is preset from `vdac`, a 9-bit DAC of two res_high_po R-2R ladders referred to `vcm` with a follower amplifier on each output. `pre_dm` connects `dac_p` and `dac_n` to both C1 nodes and both outputs, and `pre_cm` ties them to `vcm` for a cold start. `vcomp` is a clocked comparator that decides the sign of `vd - (dac_p - dac_n)` once a reference cycle while the loop stays closed. Its inputs are native nMOS followers, so a decision moves the held `vd` by about 0.1 mV. Its `swap` input exchanges its inputs, and the logic runs the search twice, once with `swap` high, and presets from the mean of the two codes, which cancels the comparator's offset of up to 6 mV. The logic must put each new code on the pins within 1.5 ns of the comparator's clock edge, which leaves the DAC 6.5 ns to settle, and must make the first decision no sooner than 0.1 µs after `dac_en` rises, while the comparator's bias settles. The vdac draws about 2 mA and the comparator about 0.13 mA while `dac_en` is high, and both draw nA with it low.

## Results

Every figure below comes from a schematic simulation in ngspice, because no block is drawn yet. The rows of the osc (tt and ss), pump, hold, quad and buf benches come from `.ci/run` on a clean clone of commit 25ba514 with an empty HOME, which runs `signoff run signoff/staquo.toml` whole as CI does. That run's loop, div, vdac, vcomp and bias figures and its osc figures at ff were not in when this README was written, so the rows they feed, and every line that names no run, still give the clean-clone run of commit ceb2088, on the bias cell and converters of that commit. The "from" column names the bench. Rows that are not met, and parts not built yet, are listed in `signoff/pending` with their reasons.

| row | limit | worst figure, corner | from | status |
|---|---|---|---|---|
| 1 range, lowest frequency | at most 3.90 GHz | 3.645 GHz at tt, 3.604 at ss (commit 25ba514); 3.749 at ff (commit ceb2088) | schematic, `osc` | met on the schematic, with 3.9 % to spare; the oscillator is not drawn yet |
| 1 range, highest frequency | at least 4.10 GHz | 4.362 GHz at tt, 4.454 at ss (commit 25ba514); 4.405 at ff (commit ceb2088) | schematic, `osc` | met on the schematic, with 6.4 % to spare at tt |
| 1 overlap of adjacent codes | at least 0 MHz | 86.8 MHz at tt, 108.5 at ss (commit 25ba514) | schematic, `osc` | met on the schematic |
| 2 random jitter at ss (estimate) | at most 1.5 ps rms | none | model, not built | open |
| 3 reference spur | at most -42 dBc | -75.7 dBc, tt (-76.6 at ss, -78.0 at ff) | schematic, `pump` | met |
| 4 quadrature error, 10 seeds | at most 2.5° | 1.54° at ss (sample 3); 1.24° at tt and 0.71° at ff | schematic, `quad` | met on the schematic |
| 4 I leads Q, 10 seeds | 1 | 1 in every sample at tt, ss and ff | schematic, `quad` | met on the schematic |
| 5 bandwidth after trim | 1.5 to 2.5 MHz | none | model, not built | open |
| 5 phase margin after trim | at least 55° | none | model, not built | open |
| 6 relock from standby | at most 2 µs | none | model, not built | open |
| 7 static phase error | at most 50 ps | 32.5 ps, ss (21.2 at tt, 11.6 at ff), fb early at every corner | schematic, `pump` | met |
| 8 power at tt, with switch loads | at most 40 mW | 28.3 mW | schematic, `loop` | met |
| lock at typical | 1 | 1 | schematic, `loop` | met |
| lock at every corner | 1 | 1 at tt, ss and ff | schematic, `loop` | met |
| model against transistors | at most 20 % | none | not built | open |
| logic bench, reset test, flow | 0 failures, 0 unknowns, no negative slack, 0 violations | none | logic not built | open |
| stretch: jitter at tt, cold start | 1.0 ps rms, 15 µs | none | model, not built | not built |

Row 4's error and the coil case's error (`quad_coil`, the worse of the two same-sign cases) by mismatch sample, in degrees (schematic, `quad` bench, clean-clone run of commit 25ba514):

| corner | figure | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | row 4 | 0.73 | 0.22 | 0.90 | 1.24 | 0.38 | 0.52 | 0.62 | 0.61 | 0.52 | 0.23 |
| tt | coil | 2.15 | 1.79 | 2.48 | **2.70** | 1.83 | 1.95 | 2.03 | 2.02 | 2.12 | 1.82 |
| ss | row 4 | 0.62 | 0.17 | 1.54 | 1.53 | 0.55 | 0.61 | 0.61 | 0.70 | 0.65 | 0.56 |
| ss | coil | **3.97** | **3.53** | **4.86** | **4.87** | **3.89** | **3.96** | **3.95** | **4.02** | **4.01** | **3.88** |
| ff | row 4 | 0.51 | 0.15 | 0.50 | 0.71 | 0.16 | 0.31 | 0.35 | 0.36 | 0.45 | 0.16 |
| ff | coil | 0.98 | 0.71 | 1.06 | 1.21 | 0.64 | 0.79 | 0.83 | 0.83 | 1.01 | 0.64 |

The project's own rows, from the design review, were met at every corner in the clean-clone run of commit ceb2088, except the buffer's σ at ss and the pump's charge a pulse at every corner. Where the run of commit 25ba514 gave a new figure before this README was written, the row says so. `quad_coil` misses at tt and ss in that run (table above), and `vdac_preset` missed in its second mismatch sample at ss (6.85 mV against 6 mV, the wrong first decision of both searches at mid-scale; `doc/failures.md`), and `bias_settle` is new: the bias settles in 0.061 µs at tt, 0.072 at ss and 0.061 at ff (bias bench runs of commit d817762).

| row | limit | worst figure, corner | from |
|---|---|---|---|
| `couple_lag` | at least 40° at the band code nearest 4 GHz | 46.4°, ff (53.2 at tt, 59.4 at ss) | `osc` |
| `div_ratio`, `div_counter_speed` | 32 input edges an fb period; ÷16 at 2.6 GHz | 32 and 16 at every corner | `div` |
| `div_preset_repeat`, `div_slip_step` | same first fb edge from any count state; 490 to 510 ps | 0; 499.97 to 500.01 ps | `div` |
| `div_sensitivity` | at most 150 mV peak differential at 4 GHz | 50 mV at every corner | `div` |
| `div_range_low`, `div_range_high` | divides from 3.3 to 4.6 GHz at 300 mV | 3.0 to 5.0 GHz at every corner | `div` |
| `pump_cm_hold` | common mode within 50 mV of `vcm` after 200 µs in hold at `vd` = ±0.6 V | 20.9 mV, ss (18.7 at tt, 11.4 at ff; commit 25ba514) | `hold` |
| `pump_side_mismatch` | at most 8 % | 5.4 %, ff (5.3 at tt, 3.2 at ss) | `pump` |
| `pump_trim_step` | at most 4 % over the 64 codes | 3.28 %, ff | `pump` |
| `pfd_overlap` | at most 110 ps | 102.7 ps, ss (78.2 at tt, 62.8 at ff) | `pump` |
| `pfd_lead_threshold` | `lead` names the earlier input beyond at most 10 ps either way | 3.0 ps, ss (2.6 at tt, 2.9 at ff; commit 25ba514) | `pump` |
| `pump_charge_low`, `pump_charge_high` | charge a pulse, as an incremental current, within 0.9 to 1.1 of the DC current at trim codes 0, 34 and 63 | **1.33 to 1.46**, tt (1.33 to 1.43 at ss, 1.23 to 1.38 at ff; commit 25ba514): the high row misses at every corner (open, five attempts recorded) | `pump` |
| `pump_dead_zone` | charge follows the sign of a 5 ps offset | 1 at every corner | `pump` |
| `buf_toggle` | all 16 buffers toggle at 0.15 V peak, 2 samples | 1 at every corner | `buf` |
| `buf_sigma` | at most 0.28 ps, 2 samples | 0.338 ps at ss (open), 0.276 ps at tt, 0.175 ps at ff | `buf` |
| `vdac_preset` | filter preset within 6 mV of the held `vd` 0.2 µs after `pre_dm` closes, from the far end, at -0.78 V, mid-scale and +0.78 V, nominal and 2 samples | 2.78 mV, ss nominal (2.45 at tt, 3.07 at ff; vdac bench runs of commit a06d029, nominal and 2 samples) | `vdac` |
| `vdac_range_low`, `vdac_range_high`, `vdac_mid` | reaches -0.8 and +0.8 V; code 256 within half a step of `vd` = 0 | -0.833 to +0.830 V at ss; 0.17 step | `vdac` |
| `vdac_off` | at most 5 µA with `dac_en` low | 2.46 µA, ss (0.15 at tt, 0.04 at ff) | `vdac` |
| `vcomp_offset` | at most 2 mV (3σ over 5 samples) after a search and its swapped repeat | 0.03 to 0.09 mV (0.088 at ss, vcomp bench run of commit a06d029) | `vcomp` |
| `vcomp_kick` | the held `vd` moves at most 0.2 mV at the decisions | 0.138 mV, ss (commit a06d029) | `vcomp` |

Other figures of the same run:

| figure | tt | ss | ff |
|---|---|---|---|
| band code of the loop, Kvco there (MHz/V) | 10, -125 | 13, -136 | 6, -103 |
| Kvco at `vd` = -0.4, 0 and +0.4 V, band code nearest 4 GHz (MHz/V) | 115, 135, 105 | 143, 151, 98 | 95, 115, 98 |
| varactor range, fewest band steps over the codes | 4.5 | 3.9 | 4.7 |
| smallest steady tank amplitude (V peak a node) | 0.57 | 0.38 | 0.70 |
| start-up gain at code 0 (row `osc_startup`, at least 2) | 3.06 (commit 25ba514) | 2.22 (commit 25ba514) | 3.42 (osc bench run of commit 8076337) |
| wake from standby at the band code nearest 4 GHz, `vd` = 0: error at 10 ns and at 100 ns (ppm), within 10 ppm from (ns), `osc` bench runs of commit 0a2f43e | -3190, +5.5, 86 | -1165, +28, 131 | -4470, +0.8, 71 |
| supply pushing (MHz/V) | -202 | -171 | -141 |
| largest drain-to-gate voltage on a bank switch (V) | 1.60 | 1.40 | 1.75 |
| QVCO power with the replica ÷2 (mW) | 13.0 | 9.5 | 17.7 |
| four buffers with their switch loads, in `quad`, seed 10 (mW) | 12.2 | 10.6 | 14.2 |
| buffer delay and σ of its falling edge, `buf`, 2 samples (ps) | 111.8, 0.249 and 0.276 | 137.9, 0.306 and 0.338 | 82.2, 0.174 and 0.175 |
| ÷2, converter and counter (mW) | 0.91, 0.45, 0.45 | 0.84, 0.35, 0.41 | 1.00, 0.62, 0.49 |
| pump current at code 34 and its range over the codes (µA a side) | 51.5 (23.9 to 95.1) | 42.0 (19.7 to 76.4) | 63.3 (29.2 to 118.2) |
| pump charge a pulse over DC current at codes 0, 34 and 63 | 1.38, 1.26, 1.26 | 1.37, 1.27, 1.28 | 1.32, 1.20, 1.17 |
| linear loop from the measured charge at codes 0, 34 and 63: bandwidth (MHz) | 1.84, 3.78, 7.33 | 1.85, 3.88, 6.73 | 1.72, 3.35, 6.59 |
| same: phase margin with the half-period delay (°) | 66.1, 64.8, 56.1 | 66.0, 60.7, 49.8 | 62.2, 65.2, 60.5 |
| detector's `lead` threshold (ps) | 2.6 | 3.0 | 2.9 |
| vdac current with `dac_en` high, comparator current (µA; vdac and vcomp bench runs of commit a06d029, comparator at tt and ff not rerun) | 2214, not rerun | 1700, 149 to 158 | 3038, not rerun |
| comparator: offset of one search alone, 5 samples (mV, vcomp bench runs of commit 45ca881); delay (ns) | 3σ of 11.7; 0.43 to 0.50 | 3σ of 12.8; 0.57 to 0.66 | 3σ of 11.7; 0.33 to 0.37 |
| filter droop in 100 µs of standby (mV) | 0.06 | 6.98 | 0.06 |
| closed loop: static skew over the last 16 cycles (fb minus ref), frequency error | -15.9 ps, -36.5 ppm | -27.8 ps, -67.9 ppm | -9.5 ps, +11.1 ppm |
| closed loop: `vd` at lock and its ripple (mV) | 55.8, 31.3 | 64.4, 11.9 | -114.6, 72.8 |
| closed-loop power with the switch loads (mW) | 28.3 | 22.8 | 35.6 |

The fault `cmfb_sign` (the CMFB's sense inputs swapped, `tests/faults/cmfb_sign.patch`) turned `pump_cm_hold` into a failure at every corner in the same run, through the `hold` bench. A patched copy run by hand at tt ended 917.9 mV from `vcm`.

The closed loop's step from a 200 ps error, against a linear loop with the pump bench's charge a pulse at code 34, its R, C1 and C2, the loop bench's Kvco and the half-period delay (arithmetic on schematic figures, not the model):

| corner | transistors: first zero crossing, overshoot | linear loop: first zero crossing, overshoot, bandwidth, margin |
|---|---|---|
| tt | 172.1 ns (21.5 cycles), 10.3 % | 132.1 ns, 11.5 %, 3.55 MHz, 65.2° |
| ss | 134.7 ns (16.8 cycles), 22.2 % | 125.3 ns, 12.2 %, 3.88 MHz, 60.7° |
| ff | 242.4 ns (30.3 cycles), 4.9 % | 151.9 ns, 15.4 %, 2.83 MHz, 65.3° |

The transistor loop is slower than the linear one because the pump's excess charge belongs to short pulses. At 200 ps of error the pulses are long enough for the charge to follow the DC current, so the loop starts below the small-signal gain and reaches it only near lock. The loop's static skew (-15.9, -27.8 and -9.5 ps) and row 7's signed figure at `vd` = 0 in the pump bench (-15.4, -23.3 and -9.0 ps) agree in sign and within 4.5 ps, since the pump bench drives fb from a copy of the divider's output stages and ref through the loop's source.

Since the previous sign-off run (commit 2f40146) these figures moved, each for a change recorded in `doc/failures.md`. The pump's sources sit behind cascodes, and the detector ends both pulses from one buffered reset, so the charge a pulse at code 34 fell from 98.2 to 64.7 µA at tt (1.26 of the DC current against 1.89), the linear loop's bandwidth at code 0 from 2.82 to 1.84 MHz, and the spur from -66.9 to -77.5 dBc at worst. Row 7 rose from 26.6 to 32.2 ps at ss. The detector's LVT request devices brought `lead`'s threshold from 7.9 to 3.0 ps at worst. The power at tt rose from 28.1 to 28.3 mW.

Random jitter and phase noise are not estimated yet. The closed-loop runs have no device noise, so their skew is not random jitter.

## Crossings

Each block's shortest bench and the closed loop run once at the crossings of the operating range (`benches/crossings.toml`), outside CI, with `make crossings` or the same `signoff sim` command, with two mismatch samples where a bench has them. ss_cold is ss at 1.71 V and -40 °C, ff_hot is ff at 1.71 V and 125 °C, ss_lowrc is ss at 1.71 V and 125 °C with low resistors and capacitors, and ff_highrc is ff at 1.89 V and -40 °C with high ones. Every figure is from the schematic. The osc, pump, hold, quad and buf figures come from `make crossings` on commit 126607f, before the bias cell and the converters changed. The closed loop ran at ss_cold, ff_hot and ss_lowrc on commit 302fedc, which carries both changes and starts the loop from the oscillator's settled state, and at ff_highrc on commit a3e65c3, whose first-cycle check reads `vd` over whole reference cycles. The bias bench ran on commit d817762 and the div bench on commit 17ac3b4.

| bench, figure | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| `loop` `locked`, worst skew of the last 16 edges (ps), frequency error (ppm) | 1, -61.7, +73.0 | 1, -29.0, -67.6 | 1, -36.0, -68.2 | 1, -32.9, +35.3 |
| `loop` step from +200 ps: first zero crossing (ns), overshoot (%), static skew (ps); start (ppm) | 191.1, 30.9, -59.1; -60.1 | 123.0, 20.4, -32.8; -20.6 | 116.7, 24.4, -39.9; -36.1 | 210.0, 16.6, -32.0; -3.1 |
| `loop` band code, `vd` at lock (mV), power (mW), run time (min) | 5, -276, 22.6, 46.9 | 9, -39, 31.5, 44.7 | 4, -162, 26.1, 44.4 | 12, +31, 35.0, 71.6 |
| `bias` settling (µs), `ib_cml` (µA) | 0.079, **64.7** | 0.060, 149.5 | 0.063, 154.3 | 0.069, **67.9** |
| `osc` f_low, f_high (GHz), margins below 3.90 and above 4.10 GHz (%) | 3.696, 4.584, 5.2, 11.8 | 3.674, 4.304, 5.8, 5.0 | 3.795, 4.480, 2.7, 9.3 | 3.482, 4.203, 10.7, 2.5 |
| `osc` smallest steady amplitude (V), start-up gain, coupling lag (°) | 0.64, 2.84, 53.8 | 0.57, 2.43, 49.9 | 0.55, 2.34, 47.7 | 0.78, 3.35, 57.4 |
| `div` sensitivity (mV peak differential), phase step (ps), commit 17ac3b4 | 50, 61.4 | 150, 62.3 | 150, 61.8 | not run |
| `pump` static phase (ps), spur (dBc), overlap (ps) | 33.3, -66.9, 98.8 | 23.8, -78.5, 74.9 | 31.5, -72.8, 102.6 | 10.1, -81.3, 63.5 |
| `pump` side mismatch (%), `lead` threshold (ps), largest charge a pulse over DC current | **11.0**, 5.7, **1.49** | 7.6, 4.5, **1.40** | 3.4, 3.0, **1.35** | 4.0, 2.9, **1.52** |
| `hold` common mode after 200 µs (mV) | 15.6 | 21.7 | 26.7 | 14.1 |
| `quad` error (°), I leads Q, 2 samples (single coil case of commit 126607f) | 0.91 and **refused**, 1 | 0.29 and 0.67, 1 | 0.75 and 1.12, 1 | 0.28 and 0.52, 1 |
| `buf` σ (ps), all toggle at 0.15 V, 2 samples | **0.69 and 0.88**, **0** | 0.19 and 0.19, 1 | **0.32 and 0.35**, 1 | 0.16 and 0.16, 1 |

The loop locks at all four crossings. Started from its operating point, as before, it had to chase the oscillator's wake transient (the design review, W10): at ss_cold the whole deck began 971 ppm fast, the loop spent its 0.45 µs integrating that error through C1 and ended 245 ppm fast, and at ff_highrc the start's step in `vd` was still moving when the first-cycle check read it. The bench now runs the whole deck held for 200 ns, presets every net that is still moving there to its settled mean, trims the presets that the tanks' own start disturbs in three 10 ns runs, and refuses a start more than 100 ppm from 4 GHz, so the loop closes on an oscillator in the state that band search and trim leave it in. At ff_highrc `vd` carries 95 mV peak to peak of the tanks' feedthrough, so the first-cycle check now compares `vd`'s means over the first and the tenth reference cycle instead of its values at two edges, which rose while the cycle means fell (+10.5 to -30.5 mV). ss_cold locks with the least margin: -61.7 ps and +73 ppm, with 30.9 % overshoot.

On commit 126607f the div bench failed at ss_cold, because the converters' second stages tripped off the first stages' swing after the dividers' preset and the phase select's latches kept their power-up selects, and its mismatch samples at ff_highrc read the replica ÷2 95.9 ps late. The converters now self-bias their first stages from their own outputs and have lvt second stages (commit 17ac3b4). In that run's pump bench, the second mismatch sample at ss_cold, ff_hot and ss_lowrc refused the trim law, because code 32 gave no more current than code 31 (`pump_trim_carry`). The quad bench refused its second sample at ss_cold, where the coil case's gate spacing moved by 0.050° across its window. Row 1 holds at every crossing, with 2.5 % to spare at worst (ff_highrc, above 4.10 GHz). The buffers' σ at ss_cold is 2.5 to 3 times the 0.28 ps budget, because the standard pMOS of their self-biased stages has little overdrive there, and they swing short of the 0.8 vdd that a toggle needs. The bias gives about 65 µA to the dividers at ss_cold and 68 µA at ff_highrc against 100 µA, and the divider still divides from 50 mV there. Each miss stands in `signoff/pending`.

## Sign-off

The project is judged by `signoff`, a tool this project needs but does not contain. `signoff run signoff/staquo.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/staquo.limits.toml`, a locked copy that is never edited here. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason, which is the state of this release. `signoff/qvco.limits.toml` holds the limits of the drawn oscillator cells, which no configuration uses until they are drawn.

## Running it

The machine needs ngspice 45, xschem, the sky130A PDK under `$PDK_ROOT`, `signoff` and Python 3 with the `venv` module. The Python packages in `requirements.txt` are installed into `.venv` in the clone, which every make target puts first on PATH.

| command | what it does |
|---|---|
| `make test` | builds everything from source (xschem netlists included), runs the unit tests, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending` |
| `make sim` | netlists the schematics and runs the closed loop on transistors at typical into `build/sim/`. It exits 0 when the loop bench ran and printed its figures, and 1 when it did not. The rows that the bench feeds are printed but judged by `make test`, because `signoff sim` exits 1 while `model_agreement`, which the model will feed, is not measured. |
| `make plots` | copies the tuning and lock plots of the last sign-off run into `doc/` |
| `make crossings` | runs the closed loop and the bias, osc, div, pump, hold, quad and buf benches once at each crossing corner (with two mismatch samples where a bench has them), four at a time, into `build/crossings/`. The loop takes about 45 minutes a corner there. |
| `signoff sim signoff/staquo.toml BENCH --corner tt` | one bench at one corner, while you work |

`.ci/run` checks for the EDA tools, makes the virtual environment and calls `make test`.

## Ports

The leaf cells are xschem schematics in `cells/`, and the levels above them are hand-written SPICE in `spice/`.

| cell | ports |
|---|---|
| osc_core | tp tn vtp vtn vgn vgp sw_b vddo vdd vss |
| osc_couple | tp tn gp gn vddo vss |
| cap_bank | tp tn b3 b2 b1 b0 vpl vdd vss |
| coil_pi (SPICE model, never drawn) | a b, parameters scale_l and scale_q for a mismatch case |
| qvco (SPICE) | ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 sw_b ib_cmlq ck_q3 ck_q2 ck_q1 ck_q0 vdd vss |
| bias | en ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd vss |
| pfd | ref fb up up_b dn dn_b win lead en vdd vss |
| cp | up up_b dn dn_b vtp vtn trim5 trim4 trim3 trim2 trim1 trim0 hold en icp_ref vcm vdd vss |
| lpf | vtp vtn pre_dm pre_cm cal_p cal_n dac_p dac_n vcal_p vcal_n vcm vdd vss |
| vdac | code8 code7 code6 code5 code4 code3 code2 code1 code0 dac_en vcm dac_p dac_n vdd vss |
| vcomp | clk inp inn refp refn swap out en vdd vss |
| div2_cml | ckp ckn qp qn mp mn ib en vdd vss |
| cml2cmos | qp qn outp outn vdd vss |
| phase_sel | ck_i3 ck_i2 ck_i1 ck_i0 ck_q3 ck_q2 ck_q1 ck_q0 phase2 phase1 phase0 ck_en out vdd vss |
| div16_tspc | ck fb q3 q2 q1 q0 preset slip vdd vss |
| clk_buf | in out en vdd vss |
| staquo_analog (SPICE) | vdd vss ref ck_ip ck_qp ck_in ck_qn b3 b2 b1 b0 trim5 trim4 trim3 trim2 trim1 trim0 sw_b en hold pre_dm pre_cm cal_p cal_n ck_en preset slip phase2 phase1 phase0 win lead fb q3 q2 q1 q0 code8 code7 code6 code5 code4 code3 code2 code1 code0 dac_en cmp_clk cmp_swap cmp_out |

The phase select's inputs are, in order of delay, ck_i0 (main ÷2 slave, true), ck_q0, ck_i1 (main master, complement), ck_q1, ck_i2 (main slave, complement), ck_q2, ck_i3 (main master, true) and ck_q3, where each ck_q is the same output of the Q tank's ÷2. Code 2k selects ck_i[k] and code 2k + 1 selects ck_q[k]. The ÷2 on the Q tank can settle in either state against the one on the I tank, so `phase_sel` samples ck_q0 one gate after ck_i1 rises and, in the other state, swaps the Q phases two slots apart (ck_q0 with ck_q2, ck_q1 with ck_q3). Either way each code lies 62.5 ps after the one before.

Wire loads are estimated as plain capacitors on every net that leaves a cell, equal on I and Q: 20 fF on each tank node and each switch gate, 10 fF on `vtp` and `vtn`, and 5 fF on each clock, logic, bias and control net. They sit in `spice/qvco.spice`, `spice/staquo.spice` and the bench decks, never in a leaf schematic.

## Benches

| bench | what it runs | figures |
|---|---|---|
| `osc` | QVCO with both ÷2 loads and their four converters, four buffers and their switch loads. Every band code at `vd` = -0.8 and +0.8 V, read over 6 to 12 ns and rerun to 36 ns and read over its last 12 ns if its frequency drifts by more than 100 ppm between the window's halves; row 1's two end codes again for 60 ns, five time constants of the varactor gate bias, read over their last 12 ns; the band code nearest 4 GHz for its Kvco and common-mode steps; supply steps of the core's supply alone, the bias cell's supply alone and both; the start-up gain at code 0 from the pairs' gm against the tank's loss in `.ac`; a wake from standby (power switch open at the operating point, then closed through 1 kΩ, with a 1 mA, 50 ps kick on the I tank) at the band code nearest 4 GHz and `vd` = 0 for 240 ns, its final frequency the mean over 180 to 240 ns, which must lie within 10 ppm (or 5 % of the 100 ns error) of the mean over 120 to 180 ns (rerun to 480 ns where it does not), and its time constant from the instants at which it last leaves 100 and 10 ppm. A code counts only when all four tank nodes are steady within 5 % and swing at least 0.3 V | `f_low_ghz`, `f_high_ghz`, `margin_low_pct`, `margin_high_pct` (from the 60 ns runs), `overlap_mhz`, `band_drift_ppm`, `range_steps_min`, `amp_min_v`, `startup_gain`, Kvco at `vd` = -0.4, 0 and +0.4 V, `kcm_mhz_v`, `pushing_mhz_v`, `pushing_core_mhz_v`, `pushing_ref_mhz_v`, `vgn_v`, `vgp_v`, `vgn_push_v_v`, `vgp_push_v_v`, `bank_vdg_max_v`, `coil_q`, `iq_diff_mhz`, `couple_lag_deg`, `qvco_mw`, `wake_ppm_10ns`, `wake_ppm_100ns`, `wake_tau_ns`, `wake_settle_ns`, `wake_final_ghz` |
| `quad` | QVCO with both ÷2 and converters, four buffers and their switch loads at the band code nearest 4 GHz, started at the running levels from kicks on I+, I-, Q+ and Q- (order only) and from an established oscillation with Q leading I by 80°, which is released at 2.5 ns; then the reverse run continued for 10 ns with the Q coil at +0.2 % inductance and +2 % Q and for 10 ns more at -0.2 % and -2 % (each refused unless every gate spacing moves by at most 0.05° between its window's halves), and at the nominal sample two more 10 ns segments with the inductance term and the Q term alone; 10 mismatch seeds a corner | `err_deg`, `i_leads_q`, `worst_lead_deg`, `tank_lead_deg`, `err_coil_deg` (the worse case), `err_coil_plus_deg`, `err_coil_minus_deg`, `i_leads_q_coil`, `tank_lead_coil_deg`, at the nominal sample `err_per_inductance_deg`, `turn_per_inductance_deg` (per 0.1 %), `err_per_q_deg`, `turn_per_q_deg` (per 1 %), `band_code`, `frequency_ghz`, `qvco_mw`, `buf_mw` |
| `bias` | the bias cell with the loads it has in the IP (both cores' varactor gate networks, the pump's `icp_ref` input, the dividers' tails, the filter and the `vdac` on `vcm`, wire estimates), `en` stepped through 1 kΩ with a 100 ps edge and run for 0.5 µs with gear integration; refused unless the run ends at the operating point with `en` high and every output is still at the end | `settle_us` (the worst output), `settle_*_ns` for each output, each output's value, `bias_ua`, `standby_ua` |
| `buf` | 16 buffers from one 4 GHz source through 270 Ω each into their switch loads, with mismatch | `buf_sigma_ps`, `buf_toggles` (at 0.15 V peak), `buf_small_swing_v`, `buf_sigma_small_ps`, `buf_delay_ps`, `buf_fall_ps`, `buf_mw` |
| `pump` | PFD, pump and filter loaded by both cores' varactors, with ref through the loop's 50 Ω source and 50 ps edges and fb from an exact copy of the ÷16's last two stages and fb driver, taken from the netlist under test: the trim sweep, equilibrium at `vd` = -0.8, 0 and +0.8 V, the charge a pulse at trim codes 0, 34 and 63 and the linear loop at each, a dead-zone case, a late fb, and a sweep of the skew from -20 to +20 ps and back in 2.5 ps steps for `lead`, with Kvco and Kcm from the oscillator | `static_phase_ps` (signed figures `static_phase_m08_ps`, `_p00_`, `_p08_`, fb minus ref), `spur_dbc`, `overlap_ps`, `trim_step_max_pct`, `side_mismatch_pct`, `charge_ratio_code0`, `_nominal`, `_code63`, `_min`, `_max`, `bw_*_mhz`, `pm_*_deg`, `fc_*_mhz`, `r_filter_kohm`, `lead_threshold_ps`, `lead_rise_ps`, `lead_fall_ps`, `lead_hysteresis_ps`, `sign_ok`, `deadzone_ok`, `window_ok`, `droop_mv_100us`, `c2_vtp_ff`, `c2_vtn_ff` |
| `hold` | the pump bench's circuit held for 200 µs with UP and DN off at `vd` = ±0.6 V, the common mode started 0.1 V off `vcm` | `cm_hold_mv`, `hold_drift_mv` |
| `div` | ÷2 and converters from a differential sine through resistors, its amplitude swept down to 50 mV peak differential and its frequency over 3.0 to 5.0 GHz at 300 mV; the whole chain from two quadrature sines (both ÷2s, four converters, the phase select and the counter) for preset and slip; every +1 step of `phase[2:0]` requested at eight instants 62.5 ps apart, and a second run with the replica ÷2 started in its other state, each refused on a runt or an fb period off by more than the step | `ratio`, `sens_min_mv`, `f_min_ghz`, `f_max_ghz`, `preset_edges_spread`, `slip_step_ps`, `ratio_2p6`, `phase_step_ps` (the step farthest from 62.5 ps), `phase_step_min_ps`, `phase_step_max_ps`, `phase_min_pulse_ps`, `power_*_mw`, `power_budget_mw`, `ib_ua` |
| `loop` | the whole analog IP with the phase select in the feedback path at phase 0 (the main ÷2's slave output); measures band codes 7 and 8 and the chosen code, runs the whole deck held (ref low, pump on hold) for 200 ns to find the nets that settle slowly once the tanks run and their settled means, trims those presets in three 10 ns held runs and a start run that also tunes the whole deck to 4 GHz, then runs it from the chosen band with fb 200 ps late for 0.45 µs, refusing a start more than 100 ppm from 4 GHz | `locked`, `power_mw`, `static_skew_ps`, `step_zero_cross_ns`, `step_zero_cross_cycle`, `step_overshoot_pct`, `skew_initial_ps`, `skew_final_ps`, `lock_ppm`, `band_code`, `vd_lock_mv`, `vd_pp_mv`, `kvco_mhz_per_v`, `start_ppm` |
| `vdac` | a 9-bit search on transistors against a held `vd` on the filter (loaded by both cores' varactors and the comparator), the comparator deciding each bit once a reference cycle and a register in Icarus (d_cosim) driving the code pins through 1 kΩ with 100 ps edges, twice (the second with `swap` high), at `vd` near -0.78 V, +2.1 mV and +0.78 V; then a second filter started at the far end of the range and 0.2 V above `vcm`, preset from the mean code and read 0.2 µs after `pre_dm` closes; then the DAC's static range, steps and currents | `preset_err_mv`, `sar_code_*`, `quant_err_mv`, `settle_err_mv`, `reach_low_v`, `range_high_v`, `mid_lsb`, `vdac_ua`, `vdac_off_na` |
| `vcomp` | the comparator with its inputs through the filter's and the DAC's source impedances, bisecting its flip point from both sides at `vd` = 0 and ±0.75 V in both `swap` states, a common-mode shift of 20 mV, an 8-bit search at each point for the kick on the held `vd`, and its current with `en` high and low; 5 mismatch samples a corner | `offset_mv` (left over a search and its swapped repeat), `kick_mv`, `delay_ns`, `vcomp_ua`, `vcomp_off_na` |

The closed loop starts 200 ps late, not 1 ns as planned, because from 1 ns the loop needs about 1.25 µs to come within 100 ppm, which is 60 to 70 minutes a corner on transistors. `locked` is 1 when each of the last 16 reference edges of the run has an fb edge within ±100 ps, their mean frequency is within 100 ppm of 4.000 GHz, and the first ten cycles correct the skew in the right direction, with `vd`'s mean over the tenth reference cycle on the correcting side of its mean over the first. The reverse start of `quad` holds Q 80° ahead of I rather than 90°, so that a wrong order that is only metastable leaves in a time that does not hang on how closely mismatch balances it. A stable wrong order would still pull the tanks back to it, and the bench checks that the forcing held Q leading I.

Run times of the clean-clone run of commit a3e65c3 on eight cores, with up to eight runs at a time and one crossing loop run beside them, from the run folders' file times:

| bench | tt | ss | ff |
|---|---|---|---|
| `loop` | 58.2 min | 56.7 min | 63.1 min |
| `quad`, each of 10 samples | 2.3 to 3.5 min | 2.4 to 3.6 min | 2.7 to 3.0 min |
| `vdac`, nominal and each of 2 samples | 4.4 to 6.3 min | 4.0 to 6.1 min | 3.8 to 7.0 min |
| `vcomp`, nominal and each of 5 samples | 1.0 to 1.4 min | 1.0 to 1.5 min | 1.2 to 1.8 min |
| `pump` | 10.7 min | 10.6 min | 13.4 min |
| `osc` | 19.0 min | 14.7 min | stopped at its 20-minute time-out (19 min in a `signoff sim` run beside six others) |
| `div` (stopped at its 15-minute time-out; times from a `signoff sim` run of commit 623db97 beside five others) | 10.8 min | 10.0 min | 12.4 min |
| `hold`, `bias`, each `buf` sample | under 0.5 min | under 0.5 min | under 0.5 min |

The clean-clone run of commit a3e65c3 (`.ci/run`, empty HOME, eight cores, with one crossing loop run beside it) took 85.7 minutes and about 352 core-minutes, far over the 30 minutes and 200 core-minutes that CI must meet. The closed loop's bench took 58.2, 56.6 and 63.1 minutes at tt, ss and ff, of which the held 200 ns start is about 12 to 20 minutes, and signoff starts it last. It locked at tt, ss and ff (-32.7, -33.3 and -42.1 ps worst skew, -56.2, -44.2 and +17.6 ppm, start -27.1, -2.4 and -25.4 ppm), and every row that was met before was met again, except that the osc bench at ff and the div bench at every corner gave no figures: their `minutes` of 20 and 15 had been meant to lengthen the default 30-minute time-out and shortened it instead. With 60 and 45 minutes (commit 623db97) `signoff sim` ran the div bench at tt, ss and ff in 10 to 12.5 minutes and the osc bench at ff in 19 minutes, both beside six other runs, with every row met; that configuration has not had a clean-clone run yet.

## Plots

- `doc/tuning.png`: frequency against `vd` for every band code (schematic, `osc` bench at typical, sign-off run of commit ceb2088).
- `doc/lock_transient.png`: ref-to-fb skew and `vd` of the closed loop on transistors (schematic, `loop` bench at typical, sign-off run of commit ceb2088).

## Repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, which you edit in xschem |
| `spice/` | the levels above the leaf cells (`qvco.spice`, `staquo.spice`), the coil model and the switch load |
| `benches/` | the command benches, the shared measurement code and the crossing corners |
| `model/` | the loop on behavioural blocks, used to bring the first transistor loop up |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design failures and plots |
| `tests/` | unit tests of the measurement code, and the planted faults in `tests/faults/` |
