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

Every figure below is from a schematic simulation in ngspice (no block is drawn yet). The run is named in the last column: `signoff run` is the whole sign-off of `signoff/staquo.toml` as CI runs it. Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

RESULTS_TABLE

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

`.ci/run` installs the Python packages and calls `make test`.

## Benches

| bench | what it runs | figures |
|---|---|---|
| `osc` | QVCO with both ÷2 loads, the counter, four buffers and their switch loads, every band code at `vd` = -0.8, 0 and +0.8 V | `f_low_ghz`, `f_high_ghz`, `overlap_mhz`, Kvco at `vd` = -0.4, 0 and +0.4 V, Kcm, I/Q tank difference, QVCO power |
| `quad` | the same oscillator with its buffers, started from kicks on I+, I-, Q+ and Q- and from an established Q-leads-I oscillation, 10 mismatch seeds a corner | `err_deg`, `i_leads_q`, `worst_lead_deg` |
| `pump` | PFD, pump and filter at equilibrium for `vd` = -0.6, 0 and +0.6 V, with Kvco and Kcm from the oscillator in the same run; a late fb must raise the frequency | `static_phase_ps`, `spur_dbc`, `sign_ok`, `deadzone_ok`, `droop_mv_100us` |
| `div` | ÷2, converter and counter from a 4 GHz source, preset and slip | `ratio`, `preset_latency_ps`, `slip_step_ps`, `max_toggle_ghz` |
| `loop` | characterises the oscillator, then runs the whole transistor deck from the chosen band and locked `vd` with fb 1 ns late for 1.45 µs | `locked`, `power_mw`, `skew_initial_ps`, `skew_final_ps` |

BENCH_TIMES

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
