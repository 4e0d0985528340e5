# Staquo

Staquo is a four-phase 4.000 GHz sampling clock for the I/Q track-and-hold of a direct-sampling receiver ADC, on SKY130 at 1.8 V ±5 % over -40 to 125 °C. It is an integer-N charge-pump PLL that multiplies a 125 MHz reference by N = 32. The oscillator is a quadrature LC VCO of two complementary cores, coupled so that I leads Q by 90°, and every tuning path works on one differential control voltage, `vd = vtp - vtn`. Each of the four phases (I+, Q+, I-, Q-) drives the gate of one track-and-hold switch (nfet_01v8, W 20 µm, L 0.15 µm).

```
 ref ──► pfd ──up/dn──► cp ══vtp/vtn══► lpf ══► qvco: core I + core Q, couple, bank, coil ══► 4 × clk_buf ──► T/H gates
          ▲ win, lead     ▲ trim, hold    ▲ pre_dm, pre_cm, cal_p, cal_n   │ b[3:0]    │ I tank        │ Q tank
          │               │               │                                │           ▼               ▼
          └──── fb ◄── div16_tspc ◄── cml2cmos ◄── div2_cml            replica div2_cml + cml2cmos on the Q tank
                        q[3:0], slip, preset    ck_en
 bias: beta multiplier, ib_cml, ib_buf, icp_ref = k·vdd/R_P, vcm, vcal_p, vcal_n
```

Raising `vd` lowers the frequency. UP (ref leads fb) sinks pump current from `vtp` and sources it into `vtn`, so `vd` falls and the frequency rises.

## Results

Every figure below comes from a schematic simulation in ngspice, because no block is drawn yet. Unless a line says otherwise, the run is `make test` on a clean clone of commit 1b50739, which runs `signoff run signoff/staquo.toml` whole as CI does. The "from" column names the bench. Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

| row | limit | worst figure, corner | from | status |
|---|---|---|---|---|
| 1 range, lowest frequency | at most 3.90 GHz | 3.806 GHz, ff | schematic, `osc` | met on the schematic; the oscillator is not drawn yet |
| 1 range, highest frequency | at least 4.10 GHz | 4.163 GHz, ss | schematic, `osc` | met on the schematic |
| 1 overlap of adjacent codes | at least 0 MHz | 77.8 MHz, ss | schematic, `osc` | met on the schematic |
| 2 random jitter at ss (estimate) | at most 1.5 ps rms | none | model, not built | open |
| 3 reference spur | at most -42 dBc | -72.5 dBc, ss | schematic, `pump` | met |
| 4 quadrature error, 10 seeds | at most 2.5° | 7.4° at tt; no value at ss; 184.3° at ff | schematic, `quad` | open |
| 4 I leads Q, 10 seeds | 1 | 1 at tt; 0 at ff; no value at ss | schematic, `quad` | open |
| 5 bandwidth after trim | 1.5 to 2.5 MHz | none | model, not built | open |
| 5 phase margin after trim | at least 55° | none | model, not built | open |
| 6 relock from standby | at most 2 µs | none | model, not built | open |
| 7 static phase error | at most 50 ps | 20.8 ps, ss | schematic, `pump` | met |
| 8 power at tt, with switch loads | at most 40 mW | 22.4 mW | schematic, `loop` | met |
| lock at typical | 1 | 1 | schematic, `loop` | met |
| lock at every corner | 1 | 1 at tt and ff; no value at ss | schematic, `loop` | open |
| model against transistors | at most 20 % | none | not built | open |
| logic bench, reset test, flow | 0 failures, 0 unknowns, no negative slack, 0 violations | none | logic not built | open |
| stretch: jitter at tt, cold start | 1.0 ps rms, 15 µs | none | model, not built | not built |

Rows of the project's own, from the design review, were added after that run and met on the schematic at every corner in a `signoff sim signoff/staquo.toml div pump` run of the same netlists: the divider gives exactly 32 edges a reference period, its preset latency is the same from any count state (4.37 ns at tt), one slip moves fb by 499.9 to 500.1 ps, the counter still divides by 16 at 2.6 GHz (4.0 GHz is its highest at ss), and the pump's charge follows the sign of a 5 ps offset.

Other figures of the same run at tt: Kvco at `vd` = -0.4, 0 and +0.4 V is 98.6, 107.8 and 90.9 MHz/V at band code 9, Kcm is -2.4 MHz/V, the QVCO draws 12.1 mW and the four buffers 6.3 mW, the pump's equilibrium offset is 17.4, 11.2 and 4.8 ps at `vd` = -0.6, 0 and +0.6 V, and the filter droops 0.08 mV in 100 µs of standby. In the closed loop at tt the bench picked band code 9 and a locked `vd` of -80 mV from its own oscillator runs (Kvco -106 MHz/V). Started with fb 997.9 ps late, the first ten reference cycles cut the skew to 584.9 ps, so the correction has the right sign. Over the last 16 cycles of the 1.25 µs run the worst skew is -18.7 ps and the mean frequency is 41 ppm below 4.000 GHz. At ff the loop also locks (band code 4, worst skew -7.5 ps, -29 ppm, 27.5 mW). At ss the bench stops while characterising the oscillator (see `doc/failures.md`).

Random jitter and phase noise are not estimated yet. The closed-loop runs above have no device noise, so their skew is not random jitter.

## Sign-off

The project is judged by `signoff`, a tool this project needs but does not contain. `signoff run signoff/staquo.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/staquo.limits.toml`, a locked copy that is never edited here. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason, which is the state of this release.

## Running it

The machine needs ngspice 45, xschem, the sky130A PDK under `$PDK_ROOT`, `signoff` and Python 3 with the packages in `requirements.txt`.

| command | what it does |
|---|---|
| `make sim` | netlists the schematics and runs the closed loop on transistors at typical, writing `doc/lock_transient.png` |
| `make test` | builds everything from source (xschem netlists included), runs the unit tests, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending` |
| `make schematics` | rewrites each leaf schematic from its generator in `cells/gen/` |
| `signoff sim signoff/staquo.toml BENCH --corner tt` | one bench at one corner, while you work |

Both `make sim` and `make test` first install the Python packages in `requirements.txt` with pip. `.ci/run` checks for the EDA tools and calls `make test`.

## Benches

| bench | what it runs | figures |
|---|---|---|
| `osc` | QVCO with both ÷2 loads, the counter, four buffers and their switch loads, every band code at `vd` = -0.8, 0 and +0.8 V | `f_low_ghz`, `f_high_ghz`, `overlap_mhz`, Kvco at `vd` = -0.4, 0 and +0.4 V, Kcm, I/Q tank difference, QVCO power |
| `quad` | the same oscillator with its buffers, started from kicks on I+, I-, Q+ and Q- and from an established Q-leads-I oscillation, 10 mismatch seeds a corner | `err_deg`, `i_leads_q`, `worst_lead_deg` |
| `pump` | PFD, pump and filter at equilibrium for `vd` = -0.6, 0 and +0.6 V, with Kvco and Kcm from the oscillator in the same run; a late fb must raise the frequency | `static_phase_ps`, `spur_dbc`, `sign_ok`, `deadzone_ok`, `droop_mv_100us` |
| `div` | ÷2, converter and counter from a 4 GHz source, preset and slip | `ratio`, `preset_latency_ps`, `slip_step_ps`, `max_toggle_ghz` |
| `loop` | characterises the oscillator, then runs the whole transistor deck from the chosen band and locked `vd` with fb 1 ns late for 1.45 µs | `locked`, `power_mw`, `skew_initial_ps`, `skew_final_ps` |

Run times in the sign-off run of commit 1b50739, with eight runs in parallel on eight cores:

| bench | tt | ss | ff |
|---|---|---|---|
| `osc` | 9.7 min | 9.1 min | 12.0 min |
| `pump` | 2.7 min | 2.6 min | 3.0 min |
| `quad`, each of 10 samples | 3.4 to 3.7 min | stops after 0.6 min | 3.3 to 3.7 min |
| `loop` | 27.7 min (closed loop 25.3 min) | stops after 9 s | 28.9 min (closed loop 26.3 min) |
| `div` (from `signoff sim` runs while designing) | 3.0 min | 2.3 min | 2.5 min |

The whole `make test` took 42 minutes. A second clean-clone run of commit 1cef7aa, which adds the project's own rows, gave the same figures and ended SIGNOFF OPEN in 41 minutes, with every failed item in `signoff/pending`. Note that the closed loop on transistors is close to the 30 minutes a corner past which the specification lets two shorter runs stand in for it, and it ran for about 55 minutes on a machine loaded by other simulations.

## Plots

- `doc/tuning.png`: frequency against `vd` for every band code (schematic, `osc` bench at typical).
- `doc/lock_transient.png`: ref-to-fb skew and `vd` of the closed loop on transistors (schematic, `loop` bench at typical).

## Repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, each written by its script in `cells/gen/` |
| `spice/` | the levels above the leaf cells (`qvco.spice`, `staquo.spice`), the coil model and the switch load |
| `benches/` | the command benches and the shared measurement code |
| `model/` | the loop on behavioural blocks, used to bring the transistor loop up |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design failures and plots |
| `tests/` | unit tests of the measurement code and the schematic generators |
