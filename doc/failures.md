# Design failures

Each failure met while designing Staquo, with its cause and its fix. Figures are from schematic runs at the typical corner unless a note says otherwise.

## Oscillator and buffers

| symptom | cause | fix |
|---|---|---|
| The first core oscillated at 6.6 GHz. | Varactors, bank and devices gave about 0.3 pF of the 0.79 pF that the 2.0 nH coil needs at 4 GHz. | A fixed MIM pair of about 0.48 pF differential was added to the bank. |
| The oscillator bench stalled with a collapsing time step, at typical and at the fast corner. | A ±0.35 V `.ic` kick drove 160 mA through the 4.4 ohm coil at the operating point. | Kicks of 20 to 50 mV, with the varactor coupling capacitors preset to their running charge. |
| ngspice stopped at -40 °C with "u0 not positive" on an nfet_01v8 of W 6 µm and nf 2. | A model fault of multi-finger devices at the fast corner. | Single-finger devices repeated with mult. |
| The buffer output swung only 0.15 V. | The first stage (L 0.3 µm) self-biased at 0.76 V while the second (L 0.15 µm) tripped at 0.87 V. | The second stage is a scaled copy of the first, so its trip point equals the bias point. |
| A systematic quadrature error of 0.57°, with each tank's edges 180.5° apart. | Even finger counts on the bank switches gave the source twice the drain's junction area, so one plate was loaded less. | Single-finger bank switches. The error fell to 0.1°. |
| The coupling lag measured 48° against the 20° planned. | The coupling gates loaded the lag resistor about three times more than estimated. | The resistor was cut from 2.2 to 0.7 kohm, giving 19.7°. |
| The oscillator barely started at code 0 at the slow corner (0.05 V after 9 ns). | Bank switches with a Q of about 12 and a small core. | 8 µm bank switches, a larger core and a 60 µm power switch. |
| The varactor range was 2.6 to 2.9 band steps. | Varactors too small for the bank step. | Larger varactors. Kvco at `vd = 0` rose to 108 MHz/V. |
| Quadrature error under mismatch of 2.1 to 4.3° over three seeds at typical, against 2.5°. | Buffer delay mismatch of about 0.9 ps σ against the 0.28 ps budget, spread over four stages. | Fewer stages, AC-coupled and self-biased, with larger first stages (below). |
| With the cross pairs swapped to LVT at their old sizes, the start-up gain at code 0 at ss, -40 °C and 1.71 V was 1.17, and the QVCO drew 13.8 mW at tt. | The 60 µm standard-Vt power switch dropped 90 to 200 mV at the slow cold corner, and the tank loss was twice the coil's. | An LVT power switch and wider LVT pairs. The gain is now 1.36 to 2.32. A gain of 2 was reached later with less tank loss and a wider nMOS pair (Oscillator margins). |
| The coupling lag network took about 1 mS of differential tank loss. | A 45° RC lag draws ωC/2 from each tank node, and the LVT pMOS coupling gates made up most of C. | Coupling gm moved mostly to the nMOS pair. A 72 fF MIM and 340 Ω give 50° at tt and 44° at ff. |
| The band fell to 3.27 to 3.88 GHz at tt. | The LVT pMOS at 0.35 µm and the wider devices added about 0.2 pF differential. | The fixed MIM pair was cut to 8.3 µm square and the bank units to 4.07 µm square. |
| The pMOS varactor reference sat at 0 V. | The \|Vt\| of pfet_01v8 at `vcm` is near 0.9 V, so a centred C-V step needs a gate bias below ground. | The varactor wells were moved to `vtp`. `vgp` was still 0.02 V, so the pMOS step sat near `vd` = +0.1 V. The replica was mended later (Oscillator margins). |
| The bench read `vgn` as 1.56 V against 1.68 V at DC. | The eight 20 kΩ gate resistors load the weak reference while the tank's mean settles at start-up. | The bench takes the references from an operating point. This also matters at wake. |
| An off bank switch saw 1.81 V from drain to gate at tt. | `vpl` was at 2/3 of vdd. | `vpl` moved to 10/18 of vdd: 1.61 V at tt and 1.76 V at ff. |
| The osc bench failed at ss, code 0, after 3.2 ns, with the amplitude still rising by 5.3 %. | The Q tank builds up only through the coupling. | A code still settling at 3.2 ns is run again for 6.4 ns, and the bench fails if it is still not steady. |
| A self-biased buffer stage drew 2 µA at ss, 1.71 V and -40 °C. | Vtn + \|Vtp\| is about vdd at slow and cold. | pfet_01v8_lvt in the self-biased stages (83 µA there). |
| One device at the DC-coupled interface after the self-biased stages gave 0.3 to 0.43 ps of delay spread. | A trip offset divided by the slope of a small-swing 4 GHz edge. | Three AC-coupled stages, with only the driver DC-coupled. |
| A scratch buffer deck showed a false 1.4x mismatch gain. | `mult` alone on a kit device scales only its mismatch term, and xschem writes both `mult` and `m`. | Both are set in hand-written decks. |
| The buffer σ estimated from A_vt/√(WL) was 0.29 ps, and mismatch runs gave 0.37 to 0.45 ps. | The nfet_01v8 mismatch carries the kit's length and width factors (1.67 times at W 3, L 0.15). | L 0.2 nMOS in the AC-coupled stages. |
| At ss, 1.71 V and -40 °C some buffers skipped cycles at 0.15 V peak, and σ of the falling edge was 0.39 to 0.46 ps at ss. | The lvt pMOS needs L 0.35 µm, which left each self-biased stage a gain of about 2 at 4 GHz and a total delay of 173 ps at tt. The narrow feedback resistors (W 0.35 µm) added 0.06 to 0.10 ps each, and the 10 µm driver nMOS was the largest single share (0.175 ps at tt). | Every stage at L 0.15 µm with a standard pMOS and a low-Vt nMOS, 32 µm footers, feedback resistors of W 0.69 and L 20 µm, and a 14 µm driver nMOS with a 12 µm pMOS. The delay is 112 ps at tt, every buffer toggles at ss -40 °C, and σ is 0.25 to 0.28 ps at tt and 0.31 to 0.34 ps at ss, at the same power. |
| Coupling caps of 18 µm square gave a buffer σ of 0.21 to 0.23 ps at tt, but the quad error at tt rose to 1.5 to 3.0° over 10 seeds. | Not found. Slower bias settling inside the reverse start's window is suspected. | The caps stay at 9 and 10 µm square. |
| An AC-coupled driver input, with a switched feedback resistor, raised σ at ss to 0.54 and 0.57 ps in the earlier cell. | Not found. | The driver stays DC-coupled after three full-swing stages. |
| With the standard pMOS, σ at ss, 1.71 V and -40 °C rose from 0.47 to 0.57 ps to 0.70 to 0.88 ps. | The first stage's standard pMOS has little overdrive there. | Open, in `signoff/pending` as `buf_sigma_cold`. The quad error there is 1.9° for seed 10 and 2.0° for seed 8. |
| The gate spacings settled 3 to 4 ns after the tanks, 2.4° off. | The self-bias time constant with 20 kΩ feedback. | 10 kΩ feedback. |
| Seed 10 held its tanks 1.6° out of quadrature at tt and 2.3° at ss, while the other seeds stayed below 0.6°. | Mismatch between the I and Q lag resistors. The res_high_po of W 2.85 and L 1.9 µm has about 1.34 % σ a resistor, and swapping only its mismatch out of that seed removed 1.27° of its 1.74° at tt (scratch runs). | Lag resistors of W 10 and L 9.75 µm (360 Ω, 0.27 % σ) and coupling nMOS of W 30 µm. The fixed MIM pair was cut from 8.3 to 8.26 µm square for the resistors' 6 fF a node. The tanks of seed 10 are now 0.53°, 0.91° and 0.47° out at tt, ss and ff. |
| With the wider coupling pair, the start-up gain at code 0 fell from 1.36 to 1.27 at ss and from 1.94 to 1.79 at tt. | The start-up bench counts the coupling nMOS output conductance on the I tank and their gate load on the lag network as tank loss, and both grew with W. | Fixed with less tank loss and a wider core (Oscillator margins). |
| The reverse forcing of the quad bench held only 147° of lead at ff and 204° at tt. | 3 mA was too weak for the redesigned cores and coupling. | 10 mA, which holds 260 to 271°. |
| The ss reverse start measured 19 to 34° of error. | The wrong order flips only 9 to 11 ns after its release at ss. | A 21 ns reverse run. |

## Oscillator margins

Figures in this section come from schematic runs of the osc and quad benches on the cells that fixed each case, at the corner named.

| symptom | cause | fix |
|---|---|---|
| The start-up gain at code 0 was 1.23 at ss and 1.32 to 1.74 at tt and three crossings, against 2. | At ss the coil took 2.29 mS, the other core's lag network 0.84 mS, the bank switches 0.46 mS and the core and coupling output conductance 0.93 mS, against 5.82 mS of negative conductance. | Less loss first: a lag resistor 15 µm long with a 3 µm square cap (0.55 mS), 10 µm bank switches (0.34 mS) and a 2.45 nH coil (1.77 mS). Then a cross-coupled nMOS of W 132 µm, which gave 51 % more negative conductance for 8 % more current. The gain is 2.22 at ss and 2.34 to 3.42 at tt, ff and the four crossings, and the QVCO still draws 13.0 mW at tt. A wider power switch gave only 26 % more negative conductance for 46 % more current. |
| After the wider core, the band reached only 4.007 GHz at ff with high passives, 2.3 % below 4.10 GHz. | The wider nMOS added about 100 fF differential. | The fixed MIM pair was removed, the bank units cut to 3.82 µm square and the coil set at 2.45 nH rather than 2.5 nH. The top is 4.214 GHz there (2.77 % above). |
| The varactor range was 2.97 band steps at ff with high passives after the varactors were scaled to 0.8. | Too little varactor for the bank step. | Varactors of W 38 µm (3.15 steps). |
| The band was read 0.14 to 0.5 % high (0.31 % in the earlier cells) from the 1.6 to 3.2 ns window. | The start transient of the tanks and the slow settling of the varactor gate bias through 20 kΩ (2 mV still off at 56 ns). The gate presets were already at their references. | Every code is read over 6 to 12 ns and must drift by at most 100 ppm between the window's halves, and row 1's two end codes are run for 60 ns and read over their last 12 ns. |
| The varactor gate references did not track a threshold, and `vgp` moved only 0.01 to 0.30 V/V with vdd. | Both replica current sources sat in triode, the `vgp` sink at 0 to 80 mV against a saturation voltage of 0.12 to 0.27 V, because the pfet_01v8 varactor's threshold (about 1 V) exceeds `vcm` and every mirror of the bias cell's beta multiplier needs 0.2 to 0.38 V. | Weak-inversion 4:1 mirrors from full copies of the bias current, an nMOS replica diode for `vgn` and an LVT level shift for `vgp`. Every device is saturated at tt, ss, ff and the two cold and hot crossings, and `vcm` is vdd/2 within 0.5 mV. The pMOS step still cannot be centred at `vd = 0`, because its midpoint lies below vss. |
| Quarter-width copies of the bias mirror moved `vcm` by 9 to 18 mV. | Narrow-width threshold shift (12 to 23 %), and at L 4 the reverse short-channel effect (up to 40 %). | Full copies feeding finger-ratio mirrors. |
| The supply pushing read -202 MHz/V at tt where it was -267 MHz/V. | The pushing case preset the varactor gates at the unstepped references, so a 3.2 ns run measured almost none of the references' share. | Each pushing run presets the gates at the references of its own bias supply. |
| With the Q coil at +0.2 % inductance and -2 % Q, seed 8 gave 2.59° at ss on the earlier cells, against 2.5°. | At ss the coupling injected only 0.33 mS in quadrature against 2.88 mS from the core, half its share at tt, because the tanks swing less and the lag attenuates more at 125 °C. At tt the inductance and Q halves of the case cancel. | The redesigned tank and lag give 1.00 to 1.70° over 10 seeds at ss. Scratch runs on the earlier cells found that 1.5 times wider coupling pairs gave 2.27°, and AC-coupled coupling gates biased at 0.75 V gave 2.01°. Coupling pairs twice as wide latched the two cores' common modes (0.49 V against 0.77 V). |

## Dividers

| symptom | cause | fix |
|---|---|---|
| The ÷2 outputs stayed equal with an 8 GHz ripple. | The hold pair had gm·R below 1, so the latch never regenerated. | Sense and hold pairs of W 6 µm with a 740 ohm load. |
| The ÷2 tail current was 1.16 mA against 1.4 mA. | With the clock DC-coupled at 0.9 V, the tail node sat at 0.12 to 0.25 V. | AC coupling with the clock gates biased at 1.14 V. |
| ngspice could not find a valid model name. | A replica inverter of W 0.32 µm, below the kit's 0.42 µm minimum. | The minimum width with the same ratio. |
| Slip pulses were missed. | A one-period pulse sampled by one flop can straddle its setup and hold windows. | A toggle request, retimed twice. |
| The counter swallowed an edge after the preset was released. | NOR reset in both latches of the swallow flop left the slave node inverted. | Reset on the swallow flop only, NAND in the master and NOR in the slave. |
| Slip steps alternated between 496 and 504 ps. | The request flops loaded the clock differently with their stored data. | The request flops run on their own buffered clock. |
| At the slow corner each slip swallowed two edges. | The swallow signal changed just as the gate latch closed. | Stronger clock buffers and a registered swallow. |
| The divider bench counted 9 edges from preset to fb. | The ripple through four stages is longer than one input period. | The bench traces the first fb edge back through the stages. |
| The ÷2 fell to a balanced state at 300 mV peak differential at tt, ss and ff, and failed at every amplitude at ff, 1.71 V and 125 °C. | W 5 clock pairs on 700 µA tails steered little of the tail from 0.11 to 0.14 V at their gates, and the hold gain fell below 1 with hot devices and low resistors. | 200 µA tails, W 8 clock and hold pairs, W 4 sense pairs and 2 kΩ loads. It now divides from 50 to 100 mV peak differential. |
| The series enable switch of the ÷2 left its bias branch at 87 µA at tt. | The switch's source sits at the 0.8 V diode, which raises its threshold, so it pushed the bias pMOS out of saturation. | An nfet_01v8_lvt of W 10. The pin sits at 0.83 to 1.04 V. |
| The new converter's first stage stayed below mid-rail at ss and -40 °C. | A narrower replica of the same W ratio tripped higher than the stage, and standard devices have about 0.1 V of overdrive there. | An LVT first stage with an equal replica. |
| The old converter gave no output at ss, 125 °C and low R, at 2.3 GHz. | Its `ck_en` retiming flops ran from its own partial-swing clock, so `en` never reached the gate. | A new converter. |
| The latch-only clock gate passed an 86 ps runt at ff with high R. | `en` rose within a few ps of the latch closing. | A flop on the falling edge of the internal clock before the NAND. |
| One slip in three was lost at ss, and the edge after each swallowed edge came 65 to 74 ps late. | The unregistered XOR of TSPC flops settled 250 to 300 ps after the edge, so it straddled the gating window. | The XNOR is registered and then latched. |
| The div bench judged good divisions as failures at 4.3 GHz at ss, and printed a ratio of 33 at ff and 125 °C. | Counting clock edges between output edges that land on clock edges. | The ratio is taken from fb periods. |
| At ss, 1.71 V and -40 °C the div bench found no output at any amplitude. | The bias cell gave 2.7 µA on `ib_cml` against 100 µA. | See the bias cell below. |
| In the first phase select, 5 of 64 steps at tt came out 562.5 ps rather than 62.5 ps. | Weak literal drivers let the new select rise about 80 ps after the old one fell, so a step requested late in the old phase's low time missed the new phase's first pulse. | Stronger literal drivers, with a skew of about 20 ps, and a stronger latch pull-down. |
| With no missed pulse left, the steps still ranged from 25 to 79 ps. | Each output term started on the complement phase's falling edge, which carries the converter's duty-cycle error, and each plain stack in the OR tree charged its middle node only when the input next to the rail switched (6 to 16 ps a level). | Each term starts on its own phase's rising edge, and the OR tree uses mirrored stacks. Every step is 61.6 to 63.1 ps at tt, ss and ff. |
| At ss and 125 °C every step came out near 312 ps. | The flop that detects the replica divider's state against the main one sampled three gates after ck_i1, past ck_q0's edge, and read the wrong state. | A sample one gate after ck_i1. |
| An `.ic` on the replica's slave did not set the replica's state in the div bench. | The slave latch is open at the first instant, so the master decides. | The bench presets master and slave of both dividers, reads the state each run lands in and requires its two runs to cover both states. |
| At ss, 1.71 V and -40 °C the div bench's chain found no counter clock after 4.5 ns (crossing run of commit 126607f). `ck_i0` and `ck_q0` ran rail to rail, but `ck2` stayed near 1.7 V. | The dividers' preset left each converter's AC coupling up to 0.3 V off its running level, and it settled with about 2 ns there. The standard second stage tripped about 0.17 V below the centre of the first stage's swing, so the complement outputs (`ck_i1`, `ck_i2`, `ck_q2`) stayed high until about 8 ns. A phase select latch is written only while its own phase is low, so the latch of a phase that stays high keeps its power-up state, and two of them held selects that kept the OR high. | The converter's first stage is biased through its 20 kΩ from its own output, and the trip-point replica is gone. The second stage is lvt at the first stage's p to n ratio. Every converter output runs from 1.7 ns and `ck2` from about 3 ns at ss -40 °C (scratch runs). `ck2` is valid once every phase has been low once after `ck_en` rises. |
| Under mismatch the converters failed at ss -40 °C and spread in delay everywhere. Of 32 converter outputs behind 8 dividers, 8 to 10 never toggled at ss -40 °C, and the delays had a σ of 20 ps at tt (scratch runs, seeds 1 and 2). The crossing runs of commit 126607f lost `ck_q0` in one ss -40 °C sample, read the replica 95.9 ps late in one ff, -40 °C, high-R sample and gave phase steps of 43.0 and 77.1 ps in the ff, 125 °C samples. | The first stage sat at the replica's trip point, which differed from its own by mismatch, and its gain of about 4 at ss -40 °C carried that offset to the second stage. | The self-biased first stage and lvt second stage above. No output sticks, and the delay σ is 4.8 to 8.2 ps at tt, ff and the two ff crossings and 11.9 to 15.6 ps at ss and the two ss crossings (same scratch deck, seed 1), against 14 to 40 ps before. That is still too much for steps of 62.5 ps ± 10 % under mismatch: the two ss -40 °C samples of the div bench give steps of 24.2 to 97.1 ps. |
| With that converter, one slip in three at ss -40 °C moved fb by 1500 ps. | The NOR of the phase select's OR rose through series pMOS of W 1 in 108 ps and fell in 39 ps, so `ck2` stayed high 80 ps longer than its phase and low for only 155 ps. In that time the counter's swallow latch pulled `swl` only to 0.8 V, so the clock gate passed a runt. The old converter's 44 % duty had hidden this. | NOR pMOS of W 2. `ck2` is now high within 16 ps of its phase's high time at every corner, and low for 199 ps at worst at ss -40 °C. |

## Detector, pump and filter

| symptom | cause | fix |
|---|---|---|
| The PFD reset overlap was 540 ps. | Long-channel delay inverters in the reset path. | The chain was removed and the gates resized. |
| UP and DN were runt pulses with a 36 ps width difference, about -110 ps of static phase error. | The NAND4 reset of the internal nodes cut the pulses short. | Reset from the UP and DN outputs. |
| ref and fb were skewed by 14 to 20 ps inside the PFD. | The window detector loaded the two input squarers unequally. | Separate buffers for the window detector. |
| Charge tails of 25 to 40 fC a pulse and an incremental gain 1.7 times the DC current. | Large long-channel pMOS sources switched at their sources. | pfet_01v8_lvt sources of W 16 µm, L 1 µm. The ratio is now about 1.3. |
| After a 0.5 µs preset, `vd` was still 50 mV and calibration fell 4 % short. | Filter switches of W 0.42 µm, L 0.5 µm. | W 2/4 µm, L 0.3 µm transmission gates. |
| UP peaked at 1.17 V and the gain rose to 4.6 times the DC current. | Wire estimates of 15 fF on UP and DN. | 4 fF estimates and stronger drivers. |
| Restarting the pump after hold would take about 100 ns. | Hold cut the pump's bias. | Hold gates the switch drives and leaves the bias on. |
| The pump's differential gain was 6 times its DC current (313 µA against 52 µA a side at tt). | Output devices of W 20 and 48 µm at L 1 put 0.2 to 0.4 pF on the switched source nodes, and the NOR drivers made runts of 85 ps pulses. | Outputs at L 0.5, NOR pMOS of W 10 and an `up_b` inverter of W 5/2.5. The gain is now 1.6 to 2.4 times the DC current. |
| `vd` moved 420 mV in 200 µs of hold (35 nA). | The CMFB's sources and bleeds sat at unequal drain voltages on `vtp` and `vtn`. | Cascodes with their gates on `vcm`: 24 mV (about 2 nA). |
| The pump's sides differed by 14 % at code 0. | The pMOS side has one more mirror, at unequal drain voltages. | A pMOS diode of W 4.7 against the outputs' 4: 6 % at tt. It is still 13.5 % at ff, 1.71 V and 125 °C (open). |
| The trim was not monotonic at ss and -40 °C (code 19 to 20 fell 2.6 %). | The fine-trim nMOS switches were nearly off, with `nbias` near 0.8 V. | LVT switches of W 2. |
| The reset overlap was 113 ps at ss. | Pump and reset load on `up`. | Output inverter W 8/6, reset NAND W 12, reset pull-up W 10: 103 ps at ss. |
| `win` stayed high with fb 1 ns late. | Minimum-size stacked pMOS could not flip the latch during the 100 ps reset. | A clocked inverter of W 1.5. |
| The `win` threshold was about 290 ps. | Delay inverters at L 0.5. | L 0.2: 140 to 190 ps at tt. |
| The pump's sources exceeded its sinks by 13.5 % at ff, 1.71 V and 125 °C and by 10.5 % at ff with high passives, most at code 0. | The lvt pMOS diode at L 0.5 µm ran at about 0.30 V source-to-drain, in weak inversion there, while the sources ran at about 0.83 V, so channel-length modulation and DIBL moved the ratio. W 4.7 against 4 only centred tt. | The pMOS diode and sources at L 1 µm, W 10.75 against 10: at most 4.2 % over every corner and crossing. The reference spur rose by about 4 dB, to -53.6 dBc at worst, and the charge a pulse, as an incremental current, rose from 84 to 120 µA at tt (sign-off run of commit b253b15), for a cause not found. The model must take the new charge up for row 5. |
| A cascode on the pMOS diode could not mend that mismatch. | A cascode in the diode's path only lowers its source-to-drain voltage further, and a cascode on the outputs does not fit in the 0.33 V left at `vtp` = 1.35 V and 1.71 V. | Longer pMOS diode and sources instead (above). |
| The pMOS sources were at the edge of saturation at `vtp` = 1.35 V, 1.71 V and 125 °C (0.307 V across them against 0.331 V needed, the current 17 % below its value at `vcm`). | W 4 at L 0.5 µm needs too much overdrive at 90 µA and high temperature. | W 10 at L 1 µm: 0.304 V against 0.281 V needed, and 8 % below its value at `vcm`. |

## Bias and closed loop

| symptom | cause | fix |
|---|---|---|
| The bias drew 52 µA in standby. | The OTA output, pulled to vdd, made its input pair conduct backwards into the mirror diode. | An nMOS foot switch on the OTA. |
| `icp_ref` was 1.3 % low. | An 8 mV OTA offset from unequal mirror drain voltages. | L 2 µm devices and a wider mirror. The offset fell to 2.3 mV. |
| The behavioural ÷2 divided by ten. | XSPICE flip-flop delays default to 1 ns. | Every XSPICE delay is set in ps. |
| "Timestep too small" at t = 0 in the behavioural loop. | The VCO phase was integrated on 1 F driven by 4e9 A. | The phase capacitor was scaled to 1 nF. |
| The transistor deck ran at 2 ps steps. | An XSPICE stand-in forces trtol to 1. | No XSPICE in transistor decks. Steps of 5 ps (50 a cycle) were restored. |
| ngspice's `bypass` option ran 2.3 times faster but moved the oscillator by 340 to 780 ppm. | Device evaluations skipped at the tank's fast swings. | Not used. |
| The loop started with a 1463 ps skew instead of 1000 ps. | The fb latency was predicted from an oscillator run alone, and the start-up kick moved the phase so that the divider caught another 2 GHz edge after its preset. | A short run of the whole deck with ref held low gives the first fb edge. The initial skew is now 997.5 ps. |
| The loop bench's band search went the wrong way. | The bank's polarity changed while the cells were designed. | The bench measures codes 0 and 15 first and interpolates between them. |
| The whole-deck transient hung at t = 0 with no error message. | Trap integration rang on the inconsistent start made by a ±0.2 V tank kick together with the `vtp` and `vtn` presets. | A ±50 mV kick. |
| Within 4 ns of its start the oscillator moved `vd` by -49 to -152 mV, and that charge then leaked into C1 over tens of ns. | The growing swing shifts the varactors' charge onto `vtp` and `vtn`. | A 12 ns run of the whole deck measures the shift, and `vtp`, `vtn` and C1 are preset against it. |
| At ss the whole deck ran 756 ppm below the oscillator runs at the same `vd`. | Not isolated. The oscillator runs hold `vtp` and `vtn` with ideal sources. | The target `vd` comes from the whole deck's own frequency. |
| At ss the loop bench's characterisation stopped at code 0. | The search started at code 0, where the old ÷2 collapsed. | The bench starts from codes 7 and 8 and interpolates. |
| Started 1 ns late, the loop stays near 100 ppm for about 1.25 µs, which is 60 to 70 minutes a corner on transistors. | The slow tail of the filter zero. | The closed loop starts 200 ps late and runs 0.45 µs. |
| One closed-loop run at a corner takes about 50 minutes. | About 690 devices at 5 ps steps, 70 % of them in the PFD, the counter and the two converters. | A PFD of 100 devices, a counter of 138 and a converter of 29, with a 0.45 µs run from a 200 ps error: 24 to 26 minutes a corner. |

## Bias settling

The design review's W8 found the closed loop unlocked at ss, 1.71 V, -40 °C because the bias references moved for 300 ns. Figures in this section come from the schematic: the bias bench at the corner named, or scratch copies of the loop bench's oscillator deck (band code 5, `vd` = -0.2 V, 300 ns at ss -40 °C).

| symptom | cause | fix |
|---|---|---|
| At ss -40 °C the QVCO at a fixed `vd` fell 2378 ppm from 10 to 300 ns, with `vgn` at 1.48 V 2 ns after the start, back at 1.606 V only near 300 ns, and `vcm` 40 mV low. | Not a second operating point: the operating point equals the bias cell's own, and the failed gmin stepping converges to it. The tanks' start pulled the varactor gate networks (8 gates of about 0.6 pF behind 20 kΩ) down, which cut off the replica diode M25; M26 then drew its 5 µA from the `vcm` tap (about 6 kΩ), pulling `vcm`, `vgp` and the whole ladder down, and M24 recharged the gates with 5 µA. | `vgn`, `vgp` and `vpl` are driven by two-stage buffers from the replicas, whose nodes carry no load. From 50 to 300 ns the same deck now moves +145 ppm. |
| The core came up 90 ns after `en` at tt and 200 ns at ss -40 °C. | M10 was as strong as the core's diode M6 against a 1 µA pull-up, so `start` fell once the core carried about 5 % of its current, and the core grew from there on its own loop gain against 1 pF on `pbias`. `en` also kicked `start` to -0.5 V. | M10 of L 2, so `start` falls at about a third of the current, a 75 fF kick from `en` onto `start`, and a `kick` phase that pulls `pbias`, `pout`, `pgn` and `ngp` towards their operating points. |
| A `pbias` pull-down driven by `start` put 285 µA into `ib_cml` at tt, and `ib_cml` took 100 ns to come within 0.1 %. | `start` falls slowly through the 75 fF kick capacitor, so the kicks stayed half on. The core settles with a time constant of 14 ns because the ten output mirrors sit on `pbias`. | Kicks driven by `kick = NOR(en_b, run)`, which ends sharply, and the outputs on their own gate line `pout`. The core then settles in a few ns. |
| `pout` from an nMOS copy of `nbias` gave `ib_cml` 2.7 % low at tt and 5 % at ss -40 °C. | The copy sits at 0.4 to 0.5 V drain, against 0.79 V on the core's diode. | The `pout` diode trimmed to W 7.8, which restores tt; `ib_cml` is still 2.8 % low at ss -40 °C (64.7 against 66.6 µA). |
| `icp_ref` took 60 to 100 ns to settle. | The OTA slewed `ota_out` from vdd to about 0.6 V on its 20 µA tail through 1 pF. Pulling `ota_out` to tap5 while `start` was high did not help, because the ladder tap moved with the charge. | `ota_out` is held at tap5 in standby, and M21 and M22 are cut at their sources instead. |
| Symmetric OTA buffers for `vgn` and `vgp` sat 17 to 19 mV off at ss -40 °C. | The pull-up mirror output had only 0.1 to 0.12 V across it and left saturation. | Two-stage buffers with a wide lvt output device: 1.6 mV off at ss -40 °C. |
| The first two-stage buffers let `vgn` undershoot by 0.2 to 0.4 V, 100 to 150 ns after `en`, and rang with 40 to 45° of phase margin (15 to 35° for `vpl`). | The first stage's output sat at vdd in standby and slewed 0.6 V before the output device turned on, and the 5 kΩ load of the gate networks leaves the second stage little gain above 13 MHz. | Until `run`, each buffer follows a ladder tap (tap16, tap2) with its output held at that tap; then it follows its replica. Miller caps with nulling resistors give the buffers 60 to 86° of phase margin at every corner and crossing. |
| Buffers precharged near their operating points in standby drew 2.7 µA more standby current. | The output device was on in standby and drove the ladder through the hold switch. | The output devices are held off in standby. |
| At ss (125 °C) `vgn_ref` took 55 ns to rise. | It leaked down to 0.2 V in standby. | `vgn_ref` and `vgp_ref` are parked at `vcm` in standby, with no current in M25 or M26. |
| At ss -40 °C `vpl`, `vcm`, `vcal_p` and `icp_ref` stayed 1.5 to 2 mV (0.17 %) off for 200 ns. | The banks' open plates are held through plate-bias inverters that are nearly off at ss -40 °C, and after `en` moves the tanks they push about 0.3 µA into `vpl` for 200 ns. | `vpl` is buffered from tap10. A buffer with half-size tail and sink took 100 ns at ss, so it has full copies. |
| The bench's output currents alternated by ±70 µA from step to step while the node voltages were smooth. | Trap integration rings in the branch current of a meter beside a 5 fF wire estimate. | The bias bench uses gear integration. |
| With the buffered references the osc bench refused codes 10 to 15 at `vd` = +0.8 V at tt and ss -40 °C (118 to 141 ppm between the halves of 12 to 24 ns). | The varactor gates settle from their preset in about 40 ns at ss -40 °C (design review, W10); with the old cell, code 12 at `vd` = +0.8 V at tt drifted less within the window but read 450 ppm above its frequency at 110 ns, which was still falling. | A code still drifting at 12 ns is rerun for 36 ns and read over its last 12 ns. |

## Corners

These were met in the first sign-off run at ss (1.71 V, 125 °C) and ff (1.89 V, -40 °C).

| symptom | cause | fix |
|---|---|---|
| The quadrature bench found no falling edge on the Q- switch gate at ss, in every mismatch sample. | The buffers' DC-coupled second and third stages multiplied offsets, and their standard-Vt self-biased stages starve at slow corners. | Three AC-coupled, self-biased stages with pfet_01v8_lvt, and one DC-coupled driver. Every gate toggles at every corner in the quad bench. |
| The loop bench stopped while characterising at ss: at band code 0 no fb edge came within 6 ns of the preset release. | The ÷2 collapsed at the tank swing of code 0, and the search started at code 0. | A ÷2 that divides from 50 to 100 mV peak differential, and a search from codes 7 and 8. The loop locks at ss. |
| At ff an oscillation started with Q leading I stayed in that order in every mismatch sample. | A coupling lag of 21.5° at ff, set by gate capacitance and the kit's low resistors. | A res_high_po and cap_mim_m3_1 lag of 44° at ff. The wrong order dies in every seed at every corner. |
| At ss, 1.71 V and -40 °C the oscillator did not start, and the osc bench still printed a band. | Vtn + \|Vtp\| of cold slow devices left the no-tail cores no gain, and the bench timed the zero crossings of a dying tank. | LVT cross pairs and switch, and a bench that counts only steady tanks. Every code oscillates there. |

## Loop gain, detector and comparator

| symptom | cause | fix |
|---|---|---|
| The pump with its sources always on and steered between the output and a dummy node still gave 2.1 to 2.4 times its DC current a pulse at code 34 (115.8 µA against 51.9 µA at tt). | Not the switched source nodes, as design review C1 had it: with ideal pulses of 100 ps and 30 ps edges the same pump gives 1.00. Two things add up at the detector's short pulses. The detector's reset ended UP and DN before they reached the rail, so a wider runt also fell later through the switches' threshold, and the steering pairs commutate too slowly for pulses under about 150 ps. | The detector's outputs now reach their rails (below). The steering is open (charge per pulse attempts). |
| Three pumps with a latch at their inputs, which turn the detector's pulses into full-swing ones, failed. A latch set on the detector's level with a delayed reset gave 55 to 63 ps of static phase at `vd` = ±0.8 V; a set pulse with a two-inverter reset gave a ratio of 0.98 at tt but 61 ps at ss and 1.7 at ff; a latch held until the full-height output fell gave 0.68 and a dead zone at tt and no pulses at ff. | The long overlap multiplies the output-voltage dependent mismatch, and a latch adds its own delay spread at each corner. A latched pump is also bistable at DC, so its trim sweep would need a transient. | Not used. |
| The filter's R read 18 kΩ for 30 kΩ from the admittance at 50 MHz. | The varactors behind their gate resistors add a loss that rises with the square of frequency. | R is read at 1 MHz, where both sides agree within 1 %. |
| `lead` from the arbiter had a threshold of -9.5 ps at ss. | The divider's fb edge is twice as slow as ref's, and a slow edge trips the NAND mutex late. | Request nMOS of W 1.68 against 0.84: -7.3 ps. |
| Taking the mutex from the detector's input inverters gave a threshold of -19.4 ps at ss. | The inverters' delay grows with the input's slope, which differs between ref and fb. | The mutex takes ref and fb at the pins. |
| With request nMOS of W 1.68 `lead` still took fb late by 4.9 ps at tt, 7.9 ps at ss and 10.5 ps at ss, 1.71 V, -40 °C, where the pump bench's sweep of ±12.5 ps no longer reached the threshold. | The edge rate again: with ref given fb's own slow edge in a scratch run, the offset fell to 0.8 ps at tt and 0.35 ps at ss -40 °C. A standard-Vt request device conducts only from high on a slow edge, and more so at slow and cold corners. | LVT request devices of the same size: 2.7, 3.0 and 2.9 ps at tt, ss and ff, and 5.7 ps at ss -40 °C (pump bench, schematic). Identical inverter pairs ahead of the mutex (10 to 26 ps late), weaker cross-coupled devices (5 ps of hysteresis at ss) and feedforward capacitors did worse. The sweep now spans ±20 ps. |
| With fb from the divider the pump bench put +8 fC into its first cycle. | The DC solution left DN half on (0.32 V), which moved `vd` by 60 mV before the first edge. | The detector is enabled and the pump released from hold 1 ns before the first edges. |
| The pump bench's equilibrium was about 4 ps off and the dead-zone check at tt read +0.003 fC. | One settle cycle left the charge a cycle still moving by 0.5 fC. | Four settle cycles. |
| The first comparator moved the held `vd` by 15 mV at its decisions. | Each input pair's common source follows the DAC's input when the pair is steered, and couples into the filter's input through the device's gate-source capacitance. | Native nMOS followers in front of both pairs: 0.05 mV. |
| The comparator showed 4.3 mV, then 1.9 mV, of hysteresis. | The input stage settled with a time constant of 1.8 ns, so the previous decision's residue was still worth about 1 mV at the next edge. | Pairs of half the width and followers at twice the current (0.95 ns): 0.1 mV at tt and 0.3 mV at ss. |
| In a nominal run the latch picked the same side every cycle at ±9 mV. | A NAND hold latch on the regenerative stage's outputs loaded them by its held state. | Equal inverters on both outputs, then a NOR hold latch. |
| The comparator drew 87 µA with `en` low. | The hold latch sat at its balanced point. | `en_b` clears it: 2.5 nA at tt. |
| One search of the comparator was 3.9 to 4.3 mV σ off (11.7 to 12.8 mV for 3σ), against 2 mV. | The native devices' mismatch, about 1.1 mV σ at W 40, L 0.9 µm. Meeting 2 mV directly needs about 800 µm² a device and followers too slow at 20 µA. | A `swap` input: a second search with the inputs exchanged and the mean of the two codes leaves at most 0.08 mV. |
| A common-mode step of 20 mV moved the offset by 0.88 mV. | The two pairs' tails were mismatched. | Tails of W 16, L 4 µm: 0.2 mV at worst. |
| `buf_toggles` read 1 for a buffer that skipped 2 of 10 cycles or swung 0.1 V about vdd/2, `div_counter_speed` read 16 from a counter that stopped after two fb edges, and `steady_amplitude` counted a sample on the mean as two crossings. | Crossings were counted over the window, only whole fb periods were counted, and a sample on the mean was taken as both sides. | One fall in every source cycle with 0.8 vdd of swing, the clock edges after the last fb edge counted as a period once they pass 16, and a sample on the mean counted as above it. The stricter toggle rule fails at ss, 1.71 V and -40 °C (listed). |
| A unit test passed 200 fF against 100 fF. | `pytest.approx` keeps its 1e-12 absolute tolerance beside `rel=`. | Small values are compared in ps, fF or ns. |
| The detector's UP peaked near 1.5 V at equilibrium, and the pump saw pulses that grew about twice as fast as the phase error. | The reset NAND read the loaded outputs, which rose slowly through a three-high stack and one heavily loaded inverter. | The reset runs on light copies of the state nodes, and each output has its own buffer chain: UP and DN peak at 1.83 V at tt and 1.73 V at ss. |
| The first buffered detector still gave a ratio of about 1.9. | The state node fell slowly and the first buffer was overloaded, so narrow pulses shrank more than wide ones. | A faster set path, with the enable device next to the state node, and a first buffer of W 5/2.5. |
| With `up_b` taken from `up`, the pump's steering gates crossed at 0 V and 1.3 V, so both nMOS switches of a pair were briefly off on each leading edge. | The pump's NOR on `up_b` is slower than its NAND on `up`. | `up_b` switches one stage ahead of `up`, and the steering nets cross at 0.95 to 1.07 V and 0.38 to 0.57 V. |
| A 9-bit resistor string with two binary switch trees took over 35 minutes for a 300 ns transient. | About 4000 transistors. | Two R-2R ladders from the rails, one on the code and one on its complement, with follower amplifiers. |
| The search found codes 3 steps off (10 mV preset errors at tt). | A ladder of L 120 µm units with 2 pF on its outputs settled too slowly for a register that updated half a cycle after each decision. | Units of L 60 µm, drivers twice as wide, 1 pF outputs, and a register that samples 1.5 ns after the comparator's clock edge, which leaves the DAC 6.5 ns. |
| The DAC reached only ±0.765 V at ss. | Its first buffers had too little gain and headroom. | LVT mirrors, W 32 / L 0.5 pairs, 0.8 mA tails and a span of 0.54 of the rails. |
| One search put the preset more than 5 mV off. | The comparator's offset of up to 6 mV a sample. | A second search with `swap` high, and the preset from the mean of the two codes. |
| The steered pump's sides differed by 11.4 % at ss, 1.71 V and -40 °C. | With the replica switches gone, the sources were about 10 % weaker than the sinks at cold, and the error ran from -11.4 % to +6.4 % over the corners, beyond what a width can centre. | A quarter-size replica of one output and an amplifier that trims the pMOS bias until the replica's node sits at `vcm` gave 0.2 to 2.1 % over every corner and crossing in DC sweeps. In the pump bench at ss, 1.71 V, -40 °C and `vd` = +0.8 V it put -424 fC into the first cycle and pulled `vtp` from 1.255 to 0.87 V, so the equilibrium sweep failed, and it was taken out again. The miss at ss -40 °C is listed. |
| The first cascoded pump's sides differed by 10.6 % at ff, 1.71 V, 125 °C. | Its cascode gate diodes (an nMOS of L 1 and W 0.5, a pMOS of W 4 and L 1) starved the sinks at code 0 and 125 °C. | An nMOS diode of L 3 and an lvt pMOS diode of L 2: 7.92 % there, and 4.4 to 4.5 % at tt, ss and ff. |
| One cascoded candidate, not kept, gave 114.5 µA a side at ss, 1.71 V, -40 °C and `vd` = -0.8 V. | The detector missed the first fb edge and UP stayed high for a whole period (about 450 fC). The same devices in another netlist order did not show it, so the detector's start is marginal there. | Not mended; the committed cells do not show it. |
| The difference of the UP and DN widths grew 1.36 to 1.38 times as fast as the skew. | It was a step, not a gain: the side set first ended its pulse 14 ps later, because the later side's output chain had not settled when the reset arrived (about 80 %) and its state node had not reached the rail (about 20 %). A ±20 ps sweep across the step, near -16 ps, reads it as a slope. | Both pulses end at NANDs of the output chain and a buffered copy of the reset, and the state and latches reset a stage later, with a wider output chain: 1.09 to 1.11. |
| With the state reset moved behind the output reset, `win` no longer flagged fb 1 ns late. | The reset stayed low for about 370 ps instead of 244 ps at tt, and `up_late` fell before `win`'s latch closed. | Reset-gate pull-ups of W 2, and lvt nMOS on the edges that act only at the reset: the reset is 65 ps shorter at ss. `win` still reads the late case with a race, listed in `signoff/pending`. |
| A NOR on the last output stage, fed from a shared reset, left the width gain as it was. | The chain's own reset reached the stage as early as the shared one. | The state resets after the outputs. |
| Dump gates made as inverted copies of the output gates, for make-before-break steering, raised the pump's share at codes 0 and 34 (1.22 to 1.28 and 1.10 to 1.14). | The inverter's delay put both switches of a pair off together for longer. | Not used. |
| In the clean-clone run of commit 25ba514 the vdac bench's second mismatch sample at ss preset mid-scale 6.85 mV from the held `vd`, against the 6 mV of row `vdac_preset` (4.70 mV at worst before). The search with `swap` low gave code 254 and the one with `swap` high 255, for a held `vd` of +2.2 mV that lies between codes 257 (+0.7 mV) and 258. | Only the second search's first decision was wrong. With the code held, this draw's comparator trips at `vd` - (`dac_p` - `dac_n`) = +8.4 mV with `swap` low and -8.5 mV with it high, so the first search's 254 is right for its offset and the two trips cancel within 0.4 mV. The second search starts with the step from code 255 to 256, a major carry, and the R-2R ladders of L 60 put a glitch of +166 mV on `dac_p` - `dac_n` 1 to 2 ns after it, still 18 mV at the ladders' outputs after 4 ns. The comparator's two resistor-loaded stages, about 1.3 ns each at ss, carry roughly the last 2 ns of their input into the decision, so 6.4 ns after the carry it tripped at +20.7 mV, although the DAC was then within 0.34 mV of its final value. The same glitch moved the decision after the trial steps from code 256 to 128 by +8.5 mV and from 256 to 384 by -20.5 mV (scratch runs of the bench's deck in that draw at ss, the codes from the bench's own drivers). | Ladder units of W 3, L 40 in place of W 2, L 60, which keeps their area and halves the ladder's time constant, with the driver-side unit of each leg at L 39.7 (below), and comparator stages at twice the current on half the load. In the same scratch runs the decisions after the three steps lie -0.48, -0.63 and +0.04 mV from the trips with the code held (-1.03 mV after the carry with `swap` low). The vdac bench presets within 2.78 mV at ss (sample 2: codes 254 and 259, 1.40 mV), 2.45 mV at tt and 3.07 mV at ff, nominal and two samples (vdac bench runs of this change); the nominal sample at ss, +0.78 V, fell from 5.07 to 0.80 mV. |
| With ladder units of L 40 the step at code 256 was 0.71 LSB short at tt, ss and ff at the nominal sample, against 0.31 LSB at L 60, and code 256 lay 0.38 LSB below mid-scale. | Each leg's driver puts its on-resistance in series with the leg's 2R. Drivers of twice the width halved the error, so it scales with the drivers and not with the corner. | The unit on the driver's side of each leg is 0.3 µm shorter: the step at code 256 is 0.08 to 0.10 LSB short at tt, ss and ff, and `vdac_mid` reads 0.04, 0.06 and 0.02 LSB (static sweeps, and vdac bench runs of this change). The mismatch of that step is still about ±0.8 LSB over the two samples (+0.73 and -0.23 at ss), which the 0.3 LSB short step used to offset in sample 1: its largest step grew from 4.93 to 5.62 mV at ss. |
| After steps that take a vdac output above about 1.0 V from well below it (codes 128 to 383, 191 to 0, 0 to 511), the outputs crawled at a few mV/ns and were still 35 to 45 mV from their final values 12 ns later (scratch run at ss in sample 2's draw, ladders of L 60). | Not isolated. The tail bias lines `pb` and `nb` move by at most 20 mV and are back within 2 mV 8 ns later, while the active halves' tail nodes settle as slowly as the outputs. | Open. The search's own steps are at most half scale and settle within 2.3 mV in 6.4 ns with the old ladders (256 to 384 and 256 to 128), and the bench's searches at ±0.78 V agree with the static levels. |

## Preset search attempts

The comparator's trip in the second mismatch sample at ss, 6.4 ns after the step from code 255 to 256 with `swap` high, against its trip with the code held at 256 (-8.5 mV). Each figure comes from a scratch run of the vdac bench's mid-scale deck in that draw, with only the named sizes changed.

| attempt | design | trip after the carry less the trip with the code held |
|---|---|---|
| 0 | cells of commit 25ba514 | +29.2 mV |
| 1 | comparator stages at twice the current on half the load | +11.1 mV |
| 2 | ladder units of W 4, L 60 (half the resistance, twice the capacitance) | +21.4 mV |
| 3 | the output buffers' input pairs at half width | +31.1 mV |
| 4 | ladder units of W 2.83, L 42.4 (the same area, half the time constant) | +5.6 mV |
| 5 | ladder units of L 30 at W 2, and at W 4 | +1.7 and +1.6 mV. W 2 halves the area, so the mismatch grows 1.4 times, and W 4 draws 0.2 mA more and leaves the step at code 256 1.38 LSB short in that draw |
| 6 | attempts 1 and 4 together | +0.1 mV |
| 7 | attempt 1 with ladder units of W 3, L 40 and the driver-side unit at L 39.7 | -0.5 mV, kept |

Attempts 2 to 5 show that the ladder's own distributed RC, which goes with L squared, sets the glitch's length, and that the buffer's input capacitance does not. Neither half alone was enough at the same area. The comparator's half costs 45 µA at ss (`vcomp_ua` 107 to 152 µA) and the ladder's 0.1 mA (`vdac_ua` 1.61 to 1.70 mA).

## Charge per pulse attempts

The rows `pump_charge_low` and `pump_charge_high` ask for the pump's charge a pulse, as an incremental current, within 0.9 to 1.1 of its DC current at trim codes 0, 34 and 63 at every corner, so that the trim can reach row 5.

| attempt | design | best figure (schematic, pump bench) |
|---|---|---|
| 1 | Current sources always on, steered between the output and a dummy node held by a complementary follower, with the detector of the first loop. | 1.67 to 2.23 at tt, 1.48 to 2.37 at ss, 1.57 to 2.24 at ff. The same pump gives 1.00 from ideal pulses of 100 ps. |
| 2 | The detector's outputs reach their rails before the reset. | 1.61 to 2.01 over tt, ss and ff. With ideal pulses of 30 ps edges the pump gives 1.00 at 100 ps of overlap, 1.66 at 60 ps and 1.52 at 40 ps, and about 1.2 at 100 to 120 ps and 1.04 at 140 to 160 ps in another run. The steering itself is too slow for the 65 to 106 ps of overlap that the detector has at equilibrium, which row `pfd_overlap` holds to 110 ps at ss. |

| 3 | The steering switches halved (nMOS W 3 to 1.68, pMOS W 6 to 3), on a pump with a source-match replica. Scratch variants of the same deck at tt, code 34 (98.9 µA a pulse against 52.7 µA DC): make-before-break drivers 92.1 µA, steering gates straight from `up` and `up_b` 85.3 µA, switches of W 1/2 with split drivers 76.4 µA, W 0.5/1 70.8 µA with 10 % less DC current at 1.35 V, and cascodes on ideal biases between each source and its steering pair 71.1 µA, 55.7 µA with W 1/2 switches and 51.6 µA (a ratio near 1.0) with W 0.5/1. | 1.46 to 1.73 over tt, ss and ff with the halved switches, which also raised the hold common-mode error at ff from 10.8 to 18.4 mV and the side mismatch from 0.2 to 0.7 %, so it was not kept. |
| 4 | A cascode between each source and its steering pair (nMOS W 4, pMOS W 16 with its body on its source), steering switches of W 1 and 3, and cascode gates from copies of the trimmed current into diodes (an nMOS of L 3 and an lvt pMOS of L 2). | 1.48 to 1.65 at tt, 1.52 to 1.67 at ss and 1.42 to 1.62 at ff (pump bench, schematic, commit 74256fa); every other pump row met, the loop locks at tt. Scratch variants at tt, code 34: W 0.5/1 switches with W 2 cascodes 58 µA a pulse against about 50 µA DC but 11 to 35 % side mismatch, split and skewed drivers 60 to 90 µA, pulse stretchers in the drivers 69 to 272 µA, complementary gates from inverters 79 µA, W 2/4 switches 85 µA. |
| 5 | Both detector pulses end at output NANDs from one buffered reset, and the state resets a stage later; the pump's cascodes halved (nMOS W 2, pMOS W 8), pMOS switches of W 2.5 and lighter NOR drivers, so the steered common nodes are smaller. | 1.26 to 1.38 at tt, 1.27 to 1.37 at ss and 1.17 to 1.32 at ff (pump bench, schematic, commit 36dbd21). The detector's width gain fell from 1.36 to 1.38 to 1.09 to 1.11, and the pump's own share to 1.08 to 1.10 at code 0 and 1.00 to 1.05 at codes 34 and 63 (scratch reruns of the bench's decks, each with the other block's previous cell). The linear loop at code 0 now gives 1.84, 1.85 and 1.72 MHz, so 1.95 MHz lies inside the trim's reach at every corner. |

Attempt 2 showed that the cause is not the switched source node that design review C1 named, nor only the detector's runts, but the steering itself. In an 81 ps pulse the nMOS steering gate reaches only 1.54 V, and the switch then acts as a follower, so the common node ends the pulse 0.19 V below its rest (about 20 fF times 0.19 V, as much as the pulse's own 4 fC). The pMOS common node carries the drain of a 60 µm source and takes about 300 ps to recover, and the switches' channel charge adds the same order. Attempt 3 pointed to a cascode between each source and its steering pair, with small switches. Attempt 4 built it and showed that the scratch figure of 51.6 µA was not real: with this detector even a behavioural pump that switches exactly at vdd/2 of `up` and `dn` gives 1.38, 1.44 and 1.39 at tt, ss and ff. The detector turns the skew into a difference of UP and DN widths that grows 1.36 to 1.38 times as fast, because the output that rose first falls later (at tt, with ref 21.6 ps early, UP falls 14.5 ps after DN; with fb 18.5 ps early, 1.3 ps before it). The pump's own share is 1.06 to 1.09 at code 34 and 1.16 to 1.19 at code 0, because the steering pair's common node dips at the start of each pulse and recovers through the output switch while the pulse is still on. Attempt 5 took most of both shares out. What is left of the detector's share falls only as the overlap grows (a width gain of 1.04 at 103 ps of overlap at tt, which would put ss past row `pfd_overlap`), so the next step is a set path that settles faster. What is left of the pump's is a fixed kick of the common node by the switch gates, which settles through the on-switch with a time constant of the switch and the node, not the current, so code 0 is worst. A cell with switches of W 0.7 and 2 reached a share of 1.03, 0.98 and 0.98 at tt, but starved the DN sink at ss, 1.71 V, -40 °C and `vd` = +0.8 V, and raised the side mismatch at ff, 1.71 V, 125 °C to 9.0 %.

## Row 4 attempts

Row 4 asks for at most 2.5° of quadrature error at the switch gates in every one of 10 mismatch seeds at every corner.

| attempt | design | best figure (schematic, quad bench) |
|---|---|---|
| 1 | Standard-Vt cores with a 20° coupling lag set by gate capacitance, and buffers with one self-biased stage followed by DC-coupled stages. | 1.1 to 7.4° over 10 seeds at tt. At ss the Q gates stopped toggling, and at ff a start with Q leading I persisted. |
| 2 | LVT cores with a 50° RC lag, and buffers with three AC-coupled, self-biased stages (σ of 0.28 to 0.46 ps a buffer). | 0.43 to 3.46° at tt, 0.63 to 4.18° at ss and 0.33 to 2.62° at ff over 10 seeds (sign-off run). Only seed 10 misses, where the tanks alone are 1.6° (tt) and 2.3° (ss) out of quadrature and the buffers add about 1.8°. I leads Q in every start. |
| 3 | Lag resistors of W 10 and L 9.75 µm (0.27 % σ) and coupling nMOS of W 30 µm, and buffers at L 0.15 µm with low-Vt nMOS, wider feedback resistors and a stronger driver nMOS (σ of 0.17 to 0.34 ps a buffer). | Seed 10 gives 1.08° at tt, 1.56° at ss and 0.80° at ff, with the tanks alone 0.57°, 0.96° and 0.48° out. Seeds 1 to 10 give at most 1.25° at tt, 1.63° at ss and 0.91° at ff (sign-off run of commit 810cffa). I leads Q in every start. Row 4 is met. |

Attempt 2 left two shares to halve: the tank error, through better matched lag resistors, and the buffer's σ. Attempt 3 did both.

## Coil mismatch cases

Figures in this section come from schematic runs of the quad bench at ss, with the Q coil at +0.2 % inductance and +2 % Q (plus) and at -0.2 % and -2 % (minus), except where a line names a scratch run.

| symptom | cause | fix |
|---|---|---|
| With both same-sign coil cases, `quad_coil` misses at ss in each of samples 1 to 8, at 3.89 to 5.07° (seed 8 worst, in the minus case), and at the nominal sample (3.43°). It reaches 2.38° at tt (sample 2). | The inductance and Q shares add when their signs match. At the nominal sample, 0.1 % of inductance turns Q by 0.51° at the gates at tt and 1.03° at ss, and 1 % of Q by 0.28° and 0.66°, both the same way. | Open. No cell was changed. The datasheet must give the coil match, and a quadrature trim or stronger coupling comes later (the design review, W9). |
| Both cases from their own kick on I+, each run to 14 ns (commit f2bd394), took 77 to 80 s of CPU a sample against 47 to 55 s with the single case, and read 0.07 to 0.14° away from the same case run on to 40 or 60 ns (seeds 2 and 8, scratch reruns of the bench's decks). | The varactor gates start at their references and are still settling at 14 ns. | The cases continue the reverse run from its settled state, 10 ns each, and read within 0.002 to 0.023° of the long runs. |
| A case continued for 6 ns moved a gate spacing by 0.60° across its window, and one of 8 ns by 0.11° (seed 2, scratch run). | After the coil changes, the quadrature relaxes with a time constant of about 1.2 ns, and the second case starts from the first, a step twice as large. | 10 ns a case, which leaves 0.016 to 0.027° across the window at ss and 0.006 to 0.010° at tt. |
| A resumed ngspice transient stopped again at once (scratch deck). | A `stop when time > T` that has been met stays armed across `resume`. | The bench gives `delete all` and then the next stop before each `resume`. |
| The first stop of a continued run logs "doAnalyses: Too many iterations without convergence", though the waveform runs on smoothly and the later stops log "pause requested". | The line appears only after an operating point that needed dynamic gmin stepping, so ngspice prints the error text left by the failed first Newton attempt in place of the pause message. | None needed. The bench counts the stops met and checks that the Q coil took each case's element values, so a stop that did not come is refused. |

## Sign-off time

| symptom | cause | fix |
|---|---|---|
| The clean-clone CI run took 51 minutes on 8 cores and about 270 core-minutes, against 30 minutes and 200. | The 30 quadrature samples take 3.0 to 4.0 minutes each (104 core-minutes), the closed loop 26 to 28 minutes a corner, and signoff started the loop last, after every other bench. | Listing the loop first in the configuration did not make signoff start it first, so the quad and osc benches were made cheaper (below). The sign-off run of commit 810cffa, on a faster machine, took 14.1 minutes and about 67 core-minutes. Most of that gain is the machine's: the closed loop at ss with the earlier buffer took 7.5 minutes there against 22.4 minutes before. |
| signoff starts the closed loop only once the osc, pump and quad runs have all started, so the loop's 27 minutes come on top of their share of the cores. | signoff queues the benches in the order of the rows they serve, and rows 1, 3 and 4 come before row 8. | The benches ahead of the loop were made cheaper. The quad probe and kick runs give a frequency and an order, so they take 5 ps steps (50 a cycle) and only the reverse run that gives the error keeps 1.25 ps (a sample at tt, seed 10: 2.7 to 1.9 minutes on an idle machine, the error unchanged at 3.457°). The counter was taken off the osc and pump decks, since it sits behind the converter and does not load the tank, and it was a third of their devices (osc at tt: 3.9 minutes on an idle machine, every figure unchanged). |
| A closed-loop step costs about 14 ms, so 0.45 µs takes 24 minutes a corner. | The whole deck holds about 590 transistors, all evaluated at every 5 ps step. Scratch runs of the 12 ns start deck without one block at a time took 20 % less time without the counter and about 10 % less without the PFD or the pump. Device bypass saved 20 % but moved the frequency by 0.9 %, and a 10 ps step moved it by 0.4 %. | The step stays at 5 ps (50 a cycle) and bypass stays off. The run cannot be shorter: at ss the frequency over the last 16 reference edges is still 166 ppm off at 0.375 µs and 73 ppm at 0.40 µs, against the 100 ppm of `locked`. |
| The osc bench at ff did not finish within signoff's 30 minutes in the clean-clone CI run of commit 25ba514. Its log ended at "running osc_wake", so the wake looked stalled. | The band sweep takes most of the time at ff, not the wake. At ff every one of the 32 band cases drifts by 126 to 205 ppm between the halves of 6 to 12 ns, against 100 ppm, so all 32 run again for 36 ns, and that rerun prints nothing until it ends. In the CI run the rerun took 17.8 minutes and the wake began 27.4 minutes after the bench. With one other run beside it, the bench took 19.5 minutes at ff, of which the rerun took 10.3 and the wake 2.8 (osc bench run of commit f36855c). At tt 4 cases run again and at ss none. | The wake was cut from 320 to 240 ns (Wake, below), which saves 0.5 to 0.9 minutes a corner. That alone does not bring ff within the time-out under CI load, about 1.65 times the lightly loaded times. The band sweep's rerun at ff is open. |
| In the clean-clone CI run of commit a3e65c3 the osc bench at ff and the div bench at every corner stopped after 20 and 15 minutes. | A bench's `minutes` in the configuration is its time-out itself, not a base that signoff's patience multiplies, so the 20 and 15 minutes given to osc and div to lengthen their time-outs shortened them from the default 30. | osc gets 60 minutes and div 45 (commit 623db97). |


## Wake

Figures in this section come from schematic runs of the osc bench's wake deck at the band code nearest 4 GHz and `vd` = 0, scratch runs unless a note names the bench run.

| symptom | cause | fix |
|---|---|---|
| After a wake from standby the QVCO ran 3166 ppm low at 10 ns and 478 ppm high at 100 ns at tt, 685 and 1424 ppm high at ss, and 7085 and 472 ppm low at ff, against its final frequency (osc bench runs of the wake case), and it settled with a time constant of 50 to 85 ns in its tail. | In standby the tanks sit at about 0.22 V, and they run at a mean of 0.55 to 0.60 V. The step pulls the varactor gates through their coupling caps and the bank plates through the bank's MIMs, and they push that charge into `vgn`, `vgp` and the ladder taps `vcm` and `vpl`, which have little drive. At tt `vgn` rose from 1.605 to 1.80 V, `vgp` from 0.189 to 0.49 V and `vcm` from 0.900 to 1.035 V within 5 ns, and they took hundreds of ns to come back. With `vgn` and `vgp` held by ideal sources the errors were -680 and +30 ppm at tt and +560 and +77 ppm at ss, with a tail of 29 to 43 ns. | Open. The bias cell's references must hold against the wake's load step as well as settle after `en` (the design review, W8 and W10). The osc bench measures the transient at every corner. |
| Two-exponential fits of the wake's cycle frequencies over 5 to 200 ns and 20 to 300 ns gave final frequencies 22 to 485 ppm off those of 500 and 600 ns runs at tt and ss. | The fits settled on two nearly equal time constants with large opposite amplitudes that cancel, because the rise and fall of the wake are not two clean exponentials. | One exponential over the second half of a 320 ns run, where the earlier settling has died out. |
| A 160 ns wake run fitted over its second half put the final frequency 91 ppm off the 500 ns run's at ff (-369 ppm at 100 ns against -461), although a fit over the window's first three quarters agreed with it within 2 ppm. | A slower settling barely shows in an 80 ns window. | A 320 ns run, whose final frequency lies within 10 to 46 ppm of the 500 and 600 ns runs' at tt, ss and ff. |
| The wake at ff seemed slow in the clean-clone CI run of commit 25ba514. | It is not slower than at tt. The 320 ns wake at ff takes 64168 time points with 2 rejected, 4.07 Newton iterations a point under KLU and 158 s of CPU, and at tt 64126 points with none rejected and 157 s. The 5 ps step is the 50 steps a cycle that frequency needs, and device evaluation takes 70 % of the time. Only the references ring, for about 40 ns (`vgn` 1.70 to 1.91 to 1.59 V and `vpl` 1.06 to 1.29 to 0.91 V at ff), and they are still by 70 ns. | The run was shortened (below). |
| Looser solver settings did not make the wake cheaper without moving it. | Over 20 ns at tt, `bypass=1` saved 15 % of the time but moved the frequency by -4770 ppm, and reltol 1e-2 with vntol 1e-4 and abstol 1e-9 cut the iterations from 3.9 to 3.2 a point but moved it by -124 ppm. Over 320 ns, reltol 2e-3 saved 6 % and moved the final frequency by 2.4 ppm, and vntol 1e-5 with abstol 1e-10 saved nothing and moved the 10 ns error by 3.9 ppm. The default solver was 10 % slower than KLU. | KLU with the default tolerances stays. |
| The 320 ns wake took 140 to 167 s of the osc bench's 7.5 to 19.5 minutes a corner (osc bench runs of commit f36855c, two at a time). | The tail is within a few ppm by 150 ns at tt and ss, and at ff by 80 ns, but the run went on to 320 ns. At ss the tail still falls by about 1 ppm between 180 and 240 ns. Read from the 320 ns runs, a 200 ns run would have put the final frequency 2.9 ppm off at ss and the instant it last leaves 10 ppm 7.2 ns early, and a 240 ns run 0.81 ppm and 0.76 ns. | A 240 ns run, with its final frequency over 180 to 240 ns and the same check against 120 to 180 ns (5.7 ppm at ss, 1.6 ppm at tt, against 10 ppm). Every wake figure moved by at most 0.81 ppm and 0.76 ns at tt, ss and ff, and the wake takes 108 to 116 s at tt, ss and ff (osc bench runs of commit 0a2f43e). |


## Loop start

The loop bench started the whole deck from its operating point, so the oscillator's wake transient (the design review, W10) ran through the closed loop's first hundreds of ns. Figures in this section come from the schematic: the loop bench's crossing runs of commit b457107, scratch copies of its held start at tt (band code 9), ss, 1.71 V, -40 °C (ss_cold, code 5) and ff, 1.89 V, -40 °C with high passives (ff_highrc, code 12) on the same cells, and the loop bench runs named in the attempts below.

| symptom | cause | fix |
|---|---|---|
| At ss_cold the loop did not lock in 0.45 µs (+245 ppm over the last 16 edges) from a whole deck that started 971 ppm fast, and at ff_highrc `locked` read 0 because `vd` rose from -3.5 to +20.9 mV over the first ten cycles while the skew fell. | The start from the operating point. The tanks' running mean (0.59 to 0.66 V) lies 0.2 to 0.3 V below the `vdd/2` they started at, and their swing pulls the varactor gates, the open bank plates and both dividers' input gates through their coupling capacitors. In a 300 ns held start these were still 20 to 60 mV off at 20 ns and the open plates 100 to 190 mV, settling with time constants of 10 to 50 ns (bank plates at ss_cold still 9 mV off at 240 ns), and the frequency came within 25 ppm of its end only after 100 to 150 ns and within 10 ppm after 150 to 200 ns. The gates' charge also moved `vtp` and `vtn` through the filter. The 12 ns start run read the whole deck's frequency and the start's shift of `vd` while all of this moved, so the presets were wrong by tens of mV. | The bench runs the held start for 200 ns once, takes every net that is still moving after 16 to 24 ns as slow, and starts the loop runs from the settled means (attempt 1 below). |
| With the slow nets preset at their settled means and the tanks at their running means, the start still ran 3300 to 4700 ppm fast at 4 ns and fell over 30 ns. | The tanks' swing builds within 2 ns and moves charge onto `vtp` and `vtn` through the varactors: `vd` steps by -122, -82 and -149 mV at tt, ss_cold and ff_highrc, and then leaks into C1 with a time constant of 24 to 28 ns. | `vtp - vtn` is preset against the step. |
| With `vd` held against its step, ss_cold and ff_highrc still ran 2400 and 950 ppm fast at 4 ns with `vd` flat. | At -40 °C the start also lifts the common mode of `vtp` and `vtn` by about 45 mV (the nMOS varactors move more charge than the pMOS), and the CMFB takes it back with a time constant of 17 to 19 ns. At tt the two cancel. | The common mode is preset against its step as well. |
| A ±50 mV kick on the I tank left the I core's varactor gates 30 to 40 mV off their settled means at 4 to 8 ns. | The operating point under `.ic` charges the coupling capacitors to the kicked tank voltage. The kick also drove about 1.7 times the running current through the coil. | The kick is sized so that the coil carries the tank's running peak current (26 to 32 mV), and each net behind a capacitor from the I tank is preset with its share of the kick, read from the held start by a fit of its swing to the tanks' (shares of 0.80 to 0.91). |
| Presetting each slow net against its own step, from an exponential fit of its deviation, left the start 150 to 375 ppm off and flat, and moved `vd` 10 to 23 mV off at tt and ff_highrc. | The steps depend on each other and on the presets (a gate preset changes how much charge the varactors move onto `vtn`), and the nets' deviations are not single exponentials, so the extrapolations were wrong. | Fixed-point rounds instead: each 10 ns held run moves every trimmed preset by its net's mean deviation over 6 to 10 ns. After three rounds the deviations were within 5.5 mV for `vd`, 5.3 mV for the common mode and 3.6 mV for the nets, and the start lay within 52 ppm of 4 GHz from 4 ns on at tt and ff_highrc. |
| After the rounds the start at ss_cold still ran 55 to 120 ppm slow from 8 ns on. | The target `vd` lay 26 mV from the held start's, and the oscillator runs' Kvco did not fit the whole deck over that span. | The frequency over the reference period before the first fb edge in `loop_start` sets the target once more. |
| With the settled start, ff_highrc still read `locked` 0: the first-ten-cycle check saw `vd` go from +1.1 to +12.5 mV while the skew fell from +199.9 to +116.7 ps, although the loop started 3.1 ppm from 4 GHz and ended at -33.1 ps and +35.3 ppm (attempt 1). | The check reads `vd` at two single instants, the ref edges of cycles 1 and 11, and `vd` carries 95 mV peak to peak of the tanks' feedthrough there. Its samples at the ref edges swing between -60 and +26 mV from cycle to cycle, while its mean over each reference cycle falls from +10.5 to -30.5 mV over the same ten cycles and the tank runs 1230 ppm fast, as the correction of a late fb must. | The check compares `vd`'s mean over the first reference cycle with its mean over the tenth (commit a3e65c3). Applied to the same waveform it reads +10.2 and -32.2 mV, the right sign. |

### Attempts

| attempt | loop bench | figures (schematic, loop bench runs of commit 302fedc) |
|---|---|---|
| 1 | A 200 ns held start gives the slow nets and their settled means; three 10 ns trim rounds and `loop_start` set the start's presets; the closed loop refuses a start more than 100 ppm from 4 GHz. | tt: start -27.1 ppm, `locked` 1, final skew -32.7 ps, -56.2 ppm. ss_cold: start -60.1 ppm, `locked` 1, final skew -61.7 ps, +73.0 ppm, first zero crossing 191.1 ns. ff_highrc: start -3.1 ppm, `locked` 0 from the first-ten-cycle check alone (row above), final skew -32.9 ps, +35.3 ppm. The start takes 15.6 to 19.0 minutes a corner against 5.8 to 7.1 before. |
| 2 | The first-ten-cycle check reads `vd`'s means over the first and the tenth reference cycle (commit a3e65c3); ff_highrc run again, and ff_hot and ss_lowrc run on commit 302fedc. | ff_highrc: start -3.1 ppm, `locked` 1, `vd` +10.3 mV over the first cycle and -32.1 mV over the tenth, final skew -32.9 ps, +35.3 ppm, 71.6 minutes beside a sign-off run. ff_hot: `locked` 1, -29.0 ps, -67.6 ppm. ss_lowrc: `locked` 1, -36.0 ps, -68.2 ppm. |
