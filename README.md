# mace-driver

mace-driver is a fully differential ADC driver on IHP SG13G2. It drives 1.6 Vpp differential into the 2 pF sampling capacitors of an ADC with a closed-loop gain of 2, from a 3.0 to 3.6 V supply over -20 to 85 C, and trims its own input offset at power-up. The analog part is hand-written SPICE on sg13_hv devices, sized from gm/ID tables swept in ngspice. The calibration is a successive-approximation search in SystemVerilog on the 1.2 V sg13g2 standard cells.

```
                 rf 15k                                   eq
       rin 7.45k  ┌──/\/\── outn               ┌──────┴──────┐
 inp ───/\/\──────┤ sum_p ──[series]── gate_p ┐│             │
                  │        [short] to vocm     ├┤  ota_core   ├── outp ──┬── 2 pF
 inn ───/\/\──────┤ sum_n ──[series]── gate_n ┘│ (ota, cmfb) ├── outn ──┼── 2 pF
                  └──/\/\── outp               └─┬────┬────┬─┘          │
                                             trimp/trimn  bias  vocm   comparator (StrongARM)
                                                  │        │              │
 trim[5:0] ── level_up x6 ── trim_dac ────────────┘    iref 10 uA    level_down ── comp
 cal, eq, strobe ── level_up x3 ── switches, equalisers, rounding unit, comparator clock
 cal_sar (1.2 V): clk 1 MHz, rst_n, comp -> trim[5:0], cal, eq, strobe, done, saturated
```

The input resistors (7.45 kOhm, 7.5 kOhm with the 50 Ohm source) and feedback resistors (15 kOhm) are rppd, so outp - outn = 2 (inp - inn). The output common mode follows vocm, which the ADC supplies at 1.2 V. At power-up the logic opens the loop, ties both OTA gates to vocm and searches the 6-bit trim DAC code, MSB first, 8 cycles of the 1 MHz clock a bit. The search ends within about 57 us of the supply ramp, with done raised, and with saturated raised too when the code ends at a rail.

## Results

Every figure below comes from `signoff run signoff/mace_driver.toml` on the schematic (no layout is drawn yet), at the corners typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -20 C) and fast (ff, 3.6 V, -20 C), with 20 fixed-seed mismatch samples where the row asks for them. Worst is the worst value over the corners and samples that the row covers.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain after calibration, typical (driver) | 1.96 to 2.04 | 1.997 | typical |
| Gain after calibration (driver) | 1.96 to 2.04 | 1.995 | fast |
| Common-mode start-up (driver) | 5 us at most | 0.29 us | slow |
| Offset after calibration, 20 samples (driver) | 1 mV at most | 0.21 mV | slow, sample 8 |
| Offset before trim, 20 samples (driver, reported) | | 4.9 mV | |
| Offset drift, 20 samples (drift, reported) | | 13 uV/C | typical |
| PSRR at 1 MHz, 20 samples (psrr) | 40 dB at least | 79 dB | slow, sample 5 |
| PSRR at 10 MHz, 20 samples (psrr, stretch) | 20 dB at least | 68 dB | slow_cold, sample 5 |
| THD at 1.6 Vpp, 200 kHz (thd) | -66 dBc at most | -104.8 dBc | slow |
| Open-loop unity-gain frequency (openloop) | 20 MHz at least | 34 MHz | slow |
| Phase margin, gain-2 loop (loop) | 55 deg at least | 69.9 deg | fast |
| Phase margin, CMFB loop (cmloop) | 55 deg at least | 61 deg | fast |
| Input-referred noise, 1 kHz to 1 MHz (noise) | 50 uVrms at most | 28 uVrms | slow |
| Power, calibration idle (driver) | 3.3 mW at most | 2.18 mW | typical |

Power covers both supplies, the 10 uA reference, the level shifters, the comparator and the standard-cell buffers behind the logic. The logic's own flops run in Icarus through d_cosim and draw no current in the simulation.

The model rows (Volterra distortion and calibration by the model), the logic rows and the flow rows are not built yet and stand in signoff/pending with the drawn OTA core and the planted faults. The trim step at the driver input, from the DAC unit current and the input pair's gm in the driver bench, is 0.40 mV at typical, 0.46 mV at slow, 0.37 mV at slow_cold and 0.36 mV at fast.

The rppd feedback network carries most of the noise. With rin and rf replaced by noiseless resistors, the noise bench at typical gave 15.1 uVrms instead of 24.4 uVrms, so the rppd models contribute 19.2 uVrms, close to the 19 uVrms of their thermal noise.

One driver run at typical (power-up, calibration and the gain step, 65 us) takes 50 s of CPU. A whole `signoff run` of signoff/mace_driver.toml takes 9 minutes on 8 cores, and CI as a whole (.ci/run on a clean clone) took 9 minutes.

## Set-up and use

The project needs the machine's ngspice 45 (with the XSPICE d_cosim model and ivlng), Icarus Verilog 13 on PATH, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`. `signoff` is the project's sign-off: only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the driver bench at typical and print its figures:

```
make driver
```

Run the tests, which install the Python packages of requirements.txt, build the logic, run the pytest suite and run `signoff run` on every configuration in signoff/:

```
make test
```

Other targets:

| Target | What it does |
|---|---|
| `make gmid` | sweeps the sg13_hv devices (benches/gmid.sp) and writes build/gmid/gmid_tt.csv and doc/plots/gmid.png |
| `make logic` | runs the self-checking Icarus bench of cal_sar |
| `make review-r3` | the driver bench at slow_cold with an offset that rails the first decision and leaves a quarter step on the next |
| `make review-r5` | the driver bench with vocm held at 0 V, and with vocm arriving at 30 us |
| `signoff sim signoff/mace_driver.toml BENCH --corner typical --samples 0` | one bench at one corner; the unit_* benches check single blocks |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file (ota, cmfb, ota_core, bias, trim_dac, comparator, level_up, level_down, cal_switches) and the analog top mace_driver |
| rtl/ | cal_sar.sv |
| tb/ | the d_cosim wrapper and the self-checking logic bench |
| benches/ | ngspice decks, their post scripts and the block benches in benches/unit/ |
| scripts/ | the gm/ID table and the review-case runner |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review table, design notes and plots |
| tests/ | pytest suite of the post scripts |

## Ports of the analog top

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | differential input, common mode at vocm |
| outp, outn | out | differential output, 2 (inp - inn) |
| vocm | in | output common mode from the ADC, 1.2 V |
| iref | in | 10 uA reference current, flowing into the pin |
| trim5 .. trim0, cal, eq, strobe | in | logic outputs, 1.2 V levels |
| comp | out | comparator decision at 1.2 V, high when outp is above outn |
| vdd, vddl, vss | supply | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |

rst_n of the logic must rise only once vdd, vddl and vocm are valid. With vocm missing during the search, the code runs to a rail and saturated rises (make review-r5), but vocm arriving part-way through gives a wrong code that is not flagged.
