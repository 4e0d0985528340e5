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
| Quadrature error under mismatch of 2.1 to 4.3° over three seeds at typical, against 2.5°. | Buffer delay mismatch of about 0.9 ps σ against the 0.28 ps budget, spread over four stages. | Open. It needs fewer, larger buffer stages with more first-stage gain. |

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
| One closed-loop run at a corner takes about 50 minutes. | About 690 devices at 5 ps steps, 70 % of them in the PFD, the counter and the two converters. | Open. It stands in the pending list. |

## Corners (open)

These were met in the sign-off run at ss (1.71 V, 125 °C) and ff (1.89 V, -40 °C) and are not mended yet.

| symptom | cause | fix |
|---|---|---|
| The quadrature bench finds no falling edge on the Q- switch gate after 7.5 ns, in every mismatch sample. The Q+ gate stops toggling after two edges. | Not known yet. The Q tank swings 0.25 to 1.26 V, so the self-biased Q buffers lose their bias point while the I buffers keep toggling. | Open. |
| The loop bench stops while characterising: at band code 0 no fb edge comes within 6 ns of the divider's preset release. | The oscillator starts slowly at code 0 at ss, so the divider has no full-swing clock in the 12 ns run. | Open. |
| At ff, an oscillation started with Q leading I stays in that order in every mismatch sample (gate error 180.5 to 184.3°). Starts from kicks settle with I leading Q. | Likely the coupling lag. ff takes the kit's low resistors, which shorten the RC lag at the coupling gates, and the second reading of the plan predicted that the wrong order stays stable below about 20° of lag. The lag at ff was not measured. | Open. The coupling lag must grow until the wrong order decays at every corner. |
