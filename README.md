# mace-driver

mace-driver is a fully differential ADC driver on IHP SG13G2. It drives 1.6 Vpp differential into the 2 pF sampling capacitors of an ADC with a closed-loop gain of 2, from a 3.0 to 3.6 V supply over -20 to 85 C, and trims its own input offset at power-up. The analog part is hand-written SPICE on sg13_hv devices, sized from gm/ID tables swept in ngspice. The calibration is a successive-approximation search in SystemVerilog on the 1.2 V sg13g2 standard cells.

```
        rf 30k/15k/7.5k (gain 4/2/1)                      eq
       rin 7.45k  ┌──/\/\── outn               ┌──────┴──────┐
 inp ───/\/\──────┤ sum_p ──[series]── gate_p ┐│             │
                  │        [short] to vocm     ├┤  ota_core   ├── outp ──┬── 2 pF
 inn ───/\/\──────┤ sum_n ──[series]── gate_n ┘│ (ota, cmfb) ├── outn ──┼── 2 pF
                  └──/\/\── outp               └─┬────┬────┬─┘          │
                                             trimp/trimn  bias  vocm   comparator (StrongARM)
                                                  │        │              │
 trim[5:0] ── level_up x6 ── trim_dac ────────────┘    iref 10 uA    level_down ── comp
 cal, eq, strobe, round_n/p, half_n/p, rf_half, rf_quarter ── level_up x9 ── switches, equalisers,
                                                   rounding element, comparator clock, feedback branches
 cal_sar (1.2 V): clk 1 MHz, rst_n, comp, track, load, gain[1:0], code_in[5:0] -> trim[5:0], cal, eq, strobe,
                  round_n/p, half_n/p, rf_half, rf_quarter, done, saturated, busy
```

The input resistors (7.5 kOhm with the 50 Ohm source) and feedback resistors (15 kOhm at the specified gain) are rppd, so outp - outn = 2 (inp - inn). Gains of 1 and 4 can also be selected (see Programmable gain). The output common mode follows vocm, which the ADC supplies at 1.2 V. At power-up the logic opens the loop, ties both OTA gates to vocm and searches the 6-bit trim DAC code, MSB first, 8 cycles of the 1 MHz clock a bit. cal rises on the third rising clock edge after rst_n is released, and done rises on the 51st, with saturated raised too when the code ends at a rail. busy falls two cycles after done rises. The host must wait for done, and for busy to fall, before it uses the output, because the search takes its time in clock cycles and not from the supply ramp. After the search the logic can track the offset's drift in the ADC's idle windows, and it can restore a stored code instead of searching (see Background recalibration and code restore).

## Results

.ci/run on a clean clone of revision 9285b68 (empty HOME, confined to 2 cores) gave SIGNOFF PASS for mace_driver, ota_core and trim_dac, with signoff/pending empty. Its worst figures of the rows that moved against the table below: offset after calibration 0.150 mV (slow, sample 12), offset before trim 3.13 mV (fast, sample 7), settled common-mode error 14.2 mV (slow, sample 8), drift 5.94 uV/C (typical, sample 6), PSRR with the trim code held at 32 at 1 MHz 79.0 dB (slow, sample 12) and at 10 MHz 62.5 dB (slow, sample 4), trim step over the slow samples 0.335 mV (sample 2), deadband 1.45 to 1.63 steps, start-up 0.083 us (slow), offset after tracking by the model 0.209 mV (slow, sample 3, rows now at slow, slow_cold and fast) against 0.432 mV with the 27 C code alone (slow, sample 8), and the new settling time after cal falls 0.062 us (slow, project row track_settle_time, 2 us at most). Every sample figure moved, because the DAC's simulated netlist no longer holds its 60 shorted dummies and the kit draws mismatch in netlist order. Figures without mismatch agree with the table below within its last digit, except the start-up time at slow (0.083 us, against 0.078 us), which follows the bench's time steps, and the open-loop unity-gain frequency at slow (33.7 MHz). The table below is from the earlier CI run at 078c290.

### Rows at each gain

The table gives every row at each gain, from `signoff run signoff/mace_driver.toml -j 8` at revision dc189d2 (not a CI run), in which ota_core, trim_dac and gain_network are extracted layouts and every other block is its schematic. Worst is the worst value over the four corners, and over the 20 mismatch samples where the row has them. At gain 2 the rows are the specification's. Three runs gave no value in that run: typical sample 13 of the driver bench stopped with a timestep too small in the supply ramp, and the model bench at gain 4 and slow_cold did not finish its device characterisation. Both are fixed at revision 5247257 (design notes, Programmable gain), where the driver's 20 samples at typical and the model at gain 4 and slow_cold were rerun with `signoff sim` and gave the values in brackets.

| Row | Limit | Gain 1 | Gain 2 | Gain 4 |
|---|---|---|---|---|
| Gain (driver at gain 2 and at gain 1 typical, noise bench at gains 1 and 4) | within 2 % | 0.9972 (fast) | 1.9945 (fast) | 3.9877 (fast) |
| Gain after calibration, whole driver, typical | within 2 % | 0.9979 | 1.9961 | |
| Offset after calibration, whole driver | 1 mV at most | 0.181 mV (typical) | 0.152 mV (typical, sample 14, 20 samples at each corner) | |
| THD at 1.6 Vpp, 200 kHz (thd, model_g1, model_g4) | -66 dBc at most | -96.0 dBc (fast) | -105.6 dBc (slow) | -109.1 dBc at typical, slow and fast (-111.4 dBc at slow_cold) |
| Model HD3 against the transistors | 3 dB at most | 0.71 dB (fast) | 0.67 dB (slow) | (0.90 dB at slow_cold) |
| Phase margin, gain loop | 55 deg at least | 62.4 deg (fast) | 67.8 deg (fast) | 74.6 deg (fast) |
| Phase margin, CMFB loop | 55 deg at least | 62.3 deg (fast) | 62.1 deg (fast) | 62.0 deg (fast) |
| PSRR at 1 MHz, trim code held at 32, each corner | 40 dB at least | 82.7 dB (slow) | 72.1 dB (slow, sample 4, 20 samples at each corner) | 85.5 dB (slow) |
| PSRR at 1 MHz, trim code held at 32, 20 samples at slow | 40 dB at least | 78.3 dB (sample 4) | | 80.3 dB (sample 4) |
| Input-referred noise, 1 kHz to 1 MHz | 50 uVrms at most | 35.2 uVrms (slow) | 28.7 uVrms (slow) | 25.3 uVrms (slow) |
| Trim step at the input, each corner | 0.5 mV at most | 0.415 mV (slow) | 0.311 mV (slow) | |
| Trim step, 20 samples at slow | 0.5 mV at most | 0.435 mV (sample 14) | 0.327 mV (sample 14) | |
| Code after the search with full scale held (0.8 V at gain 1, 0.4 V at gain 2), from the code with the input at vocm | 1 at most | 1 | 1 | |
| Offset after that search, input back at vocm | 1 mV at most | 0.181 mV | 0.136 mV | |
| Code after six windows with full scale held | 1 at most | 1 | 1 | |
| Offset after those windows, input back at vocm | 1 mV at most | 0.181 mV | 0.136 mV | |
| Settling after a gain change, 0.5 mV input-referred (gain_change, typical, reported) | | | 2 to 4: 0.073 us, 4 to 2: 0.058 us | |

The held-input rows run once at typical without mismatch. Their reference is the code that the track bench finds from operating points with the input at vocm (31), while the power-up search ends on 32 with or without the held input, because codes 31 and 32 lie equally far from zero. The held input moved neither the codes nor the offsets: the search with 0.8 V or 0.4 V held ended on 32 with the same offset to the last printed digit as with the input at vocm, and tracking from 33 ended on 32. Before the branches opened with cal, 0.4 V held moved both to 31 (`make review-c2` at revision 0b0ca25).

The trim step at gain 1 is 4/3 of its gain-2 value, as the noise gain (1 + G)/G predicts, and its worst sample (0.435 mV at slow) is the thinnest margin of these rows. Every gain-2 figure with mismatch moved against the table below, because the gain network changes every netlist and the kit draws mismatch in netlist order.

Every figure below comes from `signoff run signoff/mace_driver.toml` in CI (.ci/run on a clean clone of revision 078c290, empty HOME, 8 cores), in which ota_core and trim_dac are extracted layouts and every other block is its schematic, at the corners typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -20 C) and fast (ff, 3.6 V, -20 C), with 20 fixed-seed mismatch samples where the row asks for them. Worst is the worst value over the corners and samples that the row covers. Note that signoff labels every row "on the schematic", because the periphery always is.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain after calibration, typical (driver) | 1.96 to 2.04 | 1.997 | typical |
| Gain after calibration (driver) | 1.96 to 2.04 | 1.995 | fast |
| Common-mode start-up (driver) | 5 us at most | 0.078 us | slow |
| Offset after calibration, 20 samples (driver) | 1 mV at most | 0.171 mV | slow, sample 11 |
| Offset before trim, 20 samples (driver, reported) | | 5.05 mV | slow, sample 15 |
| Settled output common mode against vocm, 20 samples (driver, reported) | | 14.9 mV | slow, sample 8 |
| Offset drift, 20 samples (drift, reported) | | 8.8 uV/C | typical, sample 16 |
| PSRR at 1 MHz, trim code held at 32, 20 samples (psrr) | 40 dB at least | 74.3 dB | slow, sample 11 |
| PSRR at 10 MHz, trim code held at 32, 20 samples (psrr, stretch) | 20 dB at least | 57.5 dB | slow, sample 11 |
| THD at 1.6 Vpp, 200 kHz (thd) | -66 dBc at most | -105.1 dBc | slow |
| Open-loop unity-gain frequency (openloop) | 20 MHz at least | 33.8 MHz | slow |
| Phase margin, gain-2 loop (loop) | 55 deg at least | 73.1 deg | fast |
| Phase margin, CMFB loop (cmloop) | 55 deg at least | 62.5 deg | fast |
| Input-referred noise, 1 kHz to 1 MHz (noise) | 50 uVrms at most | 28.4 uVrms | slow |
| Power, calibration idle (driver) | 3.3 mW at most | 2.15 mW | typical |
| Trim step between codes 31 and 32 (step, project row) | 0.5 mV at most | 0.311 mV | slow |
| Trim step, 20 samples at slow (step, project row) | 0.5 mV at most | 0.336 mV | slow, sample 19 |
| Tracking deadband at code 31, in steps (step, project row) | 1.25 to 1.75 | 1.53 | slow_cold |
| Tracking deadband, 20 samples at slow (step, project row) | 1.25 to 1.75 | 1.45 to 1.62 | samples 7 and 16 |
| Tracked code from the corner's own code (track, project row) | 1 at most | 1 | every corner |
| Offset after six windows (track, project row) | 1 mV at most | 0.156 mV | slow |
| Last window that moved the code (track, project row) | 4 at most | 2 | every corner |
| Code changes in windows 5 and 6 (track, project row) | 0 | 0 | every corner |
| Output from its final value when busy falls (track, project row) | 0.5 mV at most | below 1 nV | every corner |

The settled common-mode error is a reported figure, because the start-up row is judged without mismatch, where the error is 3.5 mV at typical. Over the 80 samples the median is 4.3 mV, and sample 8 holds 12.8 to 14.9 mV at every corner.

With the DAC drawn and the loads redrawn, every unit of the DAC and every finger of the loads draws its own mismatch. The untrimmed offset now reaches 5.05 mV, its rms over the 84 runs is 2.1 mV, and the calibrated codes spread from 10 to 45, within the trim range. Sample 11 has the lowest PSRR at code 32, where the psrr bench holds every sample, although its calibration ends on code 19. Before the DAC was drawn (CI at revision 12bdecd, with other draws) the worst figures were 2.59 mV before trim, 0.160 mV after calibration, 82.1 and 67.9 dB of PSRR and 7.2 uV/C of drift.

The drawn core alone, from `signoff run signoff/ota_core.toml` in the same CI run (DRC and LVS passed, 210.4 um by 195.2 um), has an open-loop unity-gain frequency of 33.8 MHz at slow, its worst corner, with 2 pF, the feedback network and the comparator's input on each output.

Power covers both supplies, the 10 uA reference, the level shifters, the comparator and the standard-cell buffers behind the logic. The logic's own flops run in Icarus through d_cosim and draw no current in the simulation.

The rows of the model, the logic and the flow come from the same run. The model's rows simulate the extracted core as well, and the logic and flow rows run once, with no analog corner.

| Row | Limit | Value, worst | Where |
|---|---|---|---|
| Model HD3 against its own transistor transient, 200 kHz, 1.6 Vpp (model) | 3 dB at most | 0.73 dB | slow |
| Model HD3 at 2 MHz, 1.6 Vpp (model, stretch) | -55 dBc at most | -59.5 dBc | slow |
| Offset after calibration by the model, 20 samples (model_offset) | 1 mV at most | 0.154 mV | slow, sample 16 |
| Offset after calibration by the model, no mismatch (model_offset, project row) | 1 mV at most | 0.156 mV | slow |
| Offset at 85 C after tracking from the 27 C code, 20 samples at slow (model_offset, project row) | 1 mV at most | 0.223 mV | sample 1 |
| Offset at 85 C with the 27 C code alone, 20 samples at slow (model_offset, reported) | | 0.767 mV | sample 15 |
| Code changes in windows 3 to 8 across the major carry, 20 samples (model_offset, project row) | 0 | 0 | every corner |
| Failed checks of the logic testbench (logic) | 0 | 0 | Icarus |
| Outputs unknown after reset (logic) | 0 | 0 | Icarus |
| Worst setup slack, slow and fast, 5% derate (flow) | 0 ns at least | 298.9 ns | slow |
| Worst hold slack, slow and fast, 5% derate (flow) | 0 ns at least | 0.133 ns | fast |
| Routing violations (flow) | 0 | 0 | |

The signoff/pending list is empty: every row of the specification is built and met, and every planted fault is caught (5 of 5 in `signoff run signoff/mace_driver.toml`, 1 of 1 in signoff/ota_core.toml and 1 of 1 in signoff/trim_dac.toml). The drawn DAC alone (`signoff run signoff/trim_dac.toml`, same CI run, DRC and LVS passed) gives a major carry of 0.946 to 1.092 unit steps over 20 samples at each corner (project row carry_ratio, 0.8 to 1.2).

The model_offset bench ends on the same code as the driver bench's real calibration on 81 of the 84 runs. On fast sample 5, slow sample 11 and slow sample 16 it ends one code away, and the two calibrated offsets differ by 30 uV at most (slow sample 11) and by 4.6 uV at most on the other runs.

At revision 4020401, before tracking was added, the driver, thd, openloop, loop, cmloop, noise, psrr, drift and step rows were also run with the schematic of ota_core in place of its layout. The extraction is capacitance only, so the operating point, the trim step, the power and the noise below 1 MHz did not move; the phase margins rose by 3 to 4 degrees (gain-2 loop) and about 1 degree (CMFB loop).

The rppd feedback network carries most of the noise. With rin and rf replaced by noiseless resistors, the noise bench at typical gave 15.1 uVrms instead of 24.4 uVrms on the first cut's schematic, so the rppd models contribute 19.2 uVrms, close to the 19 uVrms of their thermal noise.

Every block bench and the driver, thd, loop, cmloop, openloop, noise and psrr benches were also run once at the four crossings of the supply, temperature and passive ranges (`make crossings`, on the extracted core). Every figure with a limit meets it there, and doc/crossings.rst holds the table with the revision of each run.

## CPU time

CI's limit is 120 minutes, and the machine that runs it may have only 2 cores, so .ci/run is budgeted by its wall time on a clean clone confined to 2 cores (`taskset -c 0-1 .ci/run`), 75 minutes at most, and on 8 idle cores, 25 minutes at most. Both were run on a clean clone with an empty HOME.

| .ci/run | Revision | 2 cores | 8 cores |
|---|---|---|---|
| Before the cost cut (measured for the issue, not rerun here) | afe865b | 127.5 min, 253 CPU min | 34.6 min, CPU not measured |
| After the cost cut | 9285b68 (2 cores), e0a254b (8 cores) | 76.6 min (4599 s), 152 CPU min | 23.2 min (1392 s), 158 CPU min |
| After the cost cut, second 2-core run | f42cdf7 | 75.5 min (4530 s), 150 CPU min | |

CPU minutes are user plus system time from /usr/bin/time. The 2-core runs after the cut shared the machine's other 6 cores with other simulations (at f42cdf7 for most of the run), so they may read a little high. The second, at f42cdf7 with the same circuits and benches as 9285b68, gave SIGNOFF PASS for all three configurations with 445 tests passed, and missed the 75-minute aim by 0.5 minutes.

One run of each long bench at typical without mismatch, with `rusage all` added to a scratch copy of its decks (`signoff sim signoff/mace_driver.toml BENCH --corner typical --samples 0`), before the cut at afe865b and after it at revision 9285b68. Both sets ran one bench at a time while other simulations shared the machine (after the cut on a core of its own beside .ci/run's two), so the CPU column varies by about 20 % with the load, while the counts of points and iterations do not.

| Bench | Runs in `signoff run` | Accepted points | Rejected points | Iterations | Load time | Factor time | CPU of the run (signoff sim) |
|---|---|---|---|---|---|---|---|
| driver, before | 84 | 8400 | 2170 | 31692 | 73.8 s | 8.9 s | 92.7 s |
| driver, after | 84 | 4759 | 1228 | 19700 | 49.7 s | 6.4 s | 64.0 s |
| track, before (search and windows) | 4 | 17746 | 4628 | 72371 | 170.2 s | 21.7 s | 213.2 s |
| track, after | 4 | 10221 | 2598 | 47700 | 123.1 s | 15.7 s | 153.9 s |
| model_offset, before | 84 | op | op | 4570 | 8.7 s | 1.3 s | 15.7 s |
| model_offset, after | 84 | op | op | 4858 | 12.6 s | 2.1 s | 20.6 s |
| drift, before | 20 | op | op | 2283 | 4.3 s | 0.8 s | 30.5 s |
| drift, after | 20 | op | op | 7963 | 13.6 s | 2.2 s | 21.2 s |
| step, before | 24 | op | op | 677 | 1.4 s | 0.2 s | 11.7 s |
| step, after | 24 | op | op | 691 | 1.3 s | 0.2 s | 11.3 s |
| model, before (THD transient) | 4 | 7508 | 0 | 15694 | 30.6 s | 4.0 s | 62.3 s |
| model, after | 4 | 7508 | 0 | 15713 | 30.8 s | 4.1 s | 59.3 s |
| thd, before | 4 | 7508 | 0 | 15694 | 31.2 s | 4.0 s | 42.1 s |
| thd, after | 4 | 7508 | 0 | 15713 | 39.3 s | 5.2 s | 51.5 s |

The driver and track benches lost 43 % of their time points and 38 % of their iterations. Their decks keep signoff's reltol of 1e-4, set trtol to 7 (XSPICE forces it to 1 otherwise), take a 100 ns maximum step and drive the logic's clock with 20 ns edges. `make tolerance-compare` holds every figure of CI's 84 driver runs and 4 track runs to its value at signoff's tolerance (design notes, CI's cost). The drift bench alters the code sources in place instead of parsing the netlist again for each trial code, so it takes more iterations but a third less time. model_offset now takes its 27 C points at slow_cold and fast too, by a temperature sweep from the corner's solution, which at slow costs less than the separate operating points did. Every bench simulates the DAC without its 60 shorted dummies, 94 instead of 154 devices. The thd and model benches keep their tolerance and timeline, because their harmonics need them, and their counts did not move.

The rows of signoff/mace_driver.toml in the 2-core run took 4286 s and its planted faults 87 s. The 2-core run is 1.6 minutes over the 75-minute aim and halves the CPU minutes (253 to 152). It gave SIGNOFF PASS for mace_driver (31 of 31 rows, 5 of 5 faults), ota_core and trim_dac, with signoff/pending empty and 402 pytest tests passed. On 8 idle cores the rows took 1182 s and the faults 103 s, with the same verdicts and 443 tests passed. Revision 9285b68 holds the circuits, benches and rows of every later revision, which add documents and the mismatch budget's script and tests.

### With the gain network

The gain network adds gains 1 and 4, whose rows add 48 PSRR runs, 24 step runs, 8 model runs, 24 loop, CMFB-loop and noise runs, and seven whole-driver or track runs at typical, and every netlist holds the network's 32 switches, its 20 units and two more level shifters. A driver run at typical now solves 3538 equations against 3046 (rusage of one run, same time points and iterations). `signoff run signoff/mace_driver.toml -j 8` at revision dc189d2 took 216.6 CPU minutes, of which about 30 were a model run at gain 4 and slow_cold that timed out (fixed at 5247257), so about 187 CPU minutes for the rows and faults of mace_driver alone, where the whole .ci/run of f42cdf7 took 150. That is close to the 100-minute 2-core budget of this step. A 2-core .ci/run of 5247257 was started on a clean clone with an empty HOME, and the 8-core run was not made in this step, so neither wall time is recorded here yet.

## Distortion model

![Model harmonics](doc/plots/model_harmonics.png)

The model bench (`benches/volterra_model.py` with the package model/) predicts the driver's distortion by the nonlinear current method of High-Frequency Distortion Analysis of Analog Integrated Circuits (Wambacq et al., Sections II and III). Every kit device of the THD bench's circuit is characterised alone at its operating point in ngspice: an AC analysis gives its admittance, DC sweeps of its terminal voltages give the power series of its main current with every cross term, and .noise gives the noise of that current. A term of second or higher order is kept only if its largest current over the sweep is more than ten times the sweep's resolution, the largest residual of a fit two orders higher, because below that the fit follows the solver's noise. The linearised circuit is then solved at the fundamental, the second-order currents of every device are injected at twice the frequency, and the third-order currents (the third-order terms, and the second-order terms mixing the first- and second-order responses) at three times the frequency. The output is a sum over the injected currents, so each device and each coefficient gets its share. The drawn units of the extracted core are reported under the schematic device that they belong to. The table comes from `signoff sim signoff/mace_driver.toml model --corner NAME` at revision a348aa8, on the extracted ota_core with the schematics of the other blocks, and the model's error at the four crossings is 0.52 to 0.57 dB (Crossings of the specification's ranges, section model, run at revision d7bb5bd).

| Corner | Model HD3, 200 kHz | Transistors, 200 kHz | Error | Model HD3, 2 MHz | Model noise | .noise |
|---|---|---|---|---|---|---|
| typical | -106.8 dBc | -106.3 dBc | 0.52 dB | -63.3 dBc | 24.4 uVrms | 24.4 uVrms |
| slow | -105.8 dBc | -105.1 dBc | 0.73 dB | -59.5 dBc | 28.4 uVrms | 28.4 uVrms |
| slow_cold | -109.5 dBc | -108.9 dBc | 0.54 dB | -62.2 dBc | 23.1 uVrms | 23.1 uVrms |
| fast | -106.7 dBc | -106.3 dBc | 0.42 dB | -67.3 dBc | 21.1 uVrms | 21.1 uVrms |

Below 500 kHz HD3 is held by the output-stage NMOS (xota.xm7, xota.xm8), mostly their second-order transconductance mixing the differential gate swing with the common-mode response at twice the frequency, with their output conductance's cubic term behind it. In the model at typical their part rises only from -110.6 dBc at 20 kHz to -105.9 dBc at 200 kHz, while the loop gain falls from 53.4 to 36.8 dB (loop bench at typical). The input pair's part (xota.xm1, xota.xm2) rises faster, because the error voltage at the OTA input grows as the loop gain falls and the pair's second-order term mixes it with the tail's common-mode response. At 500 kHz the two parts are -99.4 and -100.4 dBc in nearly opposite phase, which keeps HD3 at -107.0 dBc, and above 1 MHz the input pair takes over and HD3 rises by about 20 dB an octave. The conductances alone reach the transistors within 1 dB at every corner, so the devices' nonlinear charges are not injected. `make model-plots` redraws the two plots of the model at typical (doc/plots/model_harmonics.png and doc/plots/model_hd3_shares.png).

![HD3 shares](doc/plots/model_hd3_shares.png)

The model_offset bench takes seven operating points of the closed-loop driver for each mismatch sample (code 0 and each single-bit code), forms the trim transfer as the sum of the bits' weights, and runs the logic's search with the rounding unit on it. At every corner away from 27 C (slow at 85 C, slow_cold and fast at -20 C) each point is a temperature sweep from the corner to 27 C, so the same points are also taken at 27 C. The bench finds the 27 C code and runs the tracking windows at the corner's temperature from that code, with the logic's deadband and filter. It also counts the code changes of windows 3 to 8 with residuals swept across the major carry. It ends on the same code as the driver bench's real calibration on 81 of the 84 runs of the sign-off run at 078c290 (see Results).

## Calibration logic

The logic bench (`benches/logic.py`) compiles rtl/cal_sar.sv with its self-checking testbench in Icarus. The testbench runs the search against a reference model for every offset code, for offsets just below and above each half step, for offsets beyond both rails, with the comparator stuck at either level, and with a reset asserted in the middle of a search. It runs tracking windows against a reference model of the window, its deadband and its filter (residuals inside the deadband and beyond it on either side, a contrary window between two agreeing ones, both rails, track edges during a search and during a window, a reset in the middle of a window), loads every one of the 64 codes, checks the rounding lines and busy on every cycle, and counts every unknown output after reset. It checks rf_half and rf_quarter on every cycle and 1 ps after every change of cal or gain[1:0], rotates the searches and windows through all four gain codes, steps through every gain code while idle, and steps the gain code on every cycle of one search and one window. The flow script (flow/run.py) runs the stock OpenROAD flow of $FLOW_HOME on cal_sar with the sg13g2 standard cells, at the slow and fast Liberty corners with a 5% derate and a 1 MHz clock, and reads the worst slacks and the router's violations. cal_sar has 296 cells after synthesis (34 flip-flops) on a 160 um by 160 um die, and the flow's GDS, DEF and ODB stay in build/flow.

## Background recalibration and code restore

The power-up search trims the offset at the temperature of the power-up, and the offset then drifts. Tracking follows that drift in the ADC's idle windows (frame blanking, for example). Each rising edge of track after done opens one window, which makes two decisions at the present code like two search bits, with the loop open. The DAC's rounding element puts 1.5 units into trimn for the first decision and into trimp for the second, so the two thresholds sit 0.75 of a step either side of zero. When both decisions find the residual beyond the same threshold, the window asks for one step toward zero. The code moves only when two consecutive windows ask for the same step, so one wrong decision never moves it, and it stops at 000000 and 111111 without wrapping (saturated is high there). The deadband of 1.5 steps is wider than the widest step of the DAC, the major carry included, so the code never moves back and forth across a wide step.

| Pin | Direction | Function |
|---|---|---|
| track | in | A rising edge while done is high and busy is low opens one window. Edges during a search or a window are ignored. |
| busy | out | High from the first cycle of a search or a window until two cycles after cal falls. The ADC must not sample while busy is high. |
| load | in | Sampled when reset is released. When high, trim takes code_in, done rises on the third clock edge and the search is skipped. |
| code_in[5:0] | in | A stored code, from an earlier search or a tester, read only when load is high |
| round_n, round_p | out | The rounding element's unit into trimn or trimp, dumped while both are low |
| half_n, half_p | out | The rounding element's half unit into trimn or trimp, dumped while both are low |

| Cycle of a window | Action |
|---|---|
| -3 to -1 | track rises and passes the two-flop synchroniser |
| 0 | cal, eq, round_n and half_n rise (1.5 units into trimn), busy rises |
| 2 | eq falls |
| 7 | strobe for half a cycle, comp sampled on the falling edge |
| 8 | eq rises, round_p and half_p replace round_n and half_n (1.5 units into trimp) |
| 10 | eq falls |
| 15 | strobe for half a cycle, comp sampled on the falling edge |
| 16 | cal and the rounding lines fall, the code moves if the filter allows it, the loop closes |
| 18 | busy falls |

A window therefore keeps busy high for 18 cycles, and a window can open every 21 cycles when track follows busy. vdd, vddl and vocm must stay valid from the track edge until busy falls. With vocm missing, the CMFB pulls both outputs low, the comparator repeats its last decision, and the code walks without a flag (`make review-b5`). A reset ends a search or a window at once and clears the filter.

The track bench (`benches/track.py`) finds the corner's own code from operating points of the driver with the loop closed (cal held low, as the drift bench does), taking the code whose output offset is nearest zero, releases reset with load high and that code plus two on code_in, and runs six windows, raising track 0.5 us after each fall of busy. In `signoff run signoff/mace_driver.toml` at revision 12bdecd, on the extracted core and without mismatch:

| Corner | Own code | Codes after windows 1 to 6 | Offset after six windows | Settled by window | Output from its final value when busy falls |
|---|---|---|---|---|---|
| typical | 31 | 33 32 32 32 32 32 | 0.136 mV | 2 | below 1 nV |
| slow | 31 | 33 32 32 32 32 32 | 0.156 mV | 2 | below 1 nV |
| slow_cold | 31 | 33 32 32 32 32 32 | 0.125 mV | 2 | below 1 nV |
| fast | 31 | 33 32 32 32 32 32 | 0.121 mV | 2 | below 1 nV |

Two windows ask for the same step before the code moves, so the code leaves 33 after window 2 and stops at 32, one from the own code, because the residual at 32 lies inside the deadband. The step bench gives the deadband as 1.52, 1.52, 1.53 and 1.53 steps of the major carry at typical, slow, slow_cold and fast, and 1.42 to 1.63 over the 20 samples at slow. The bench prints the output's distance from its final value when busy falls as 0.000000 mV, below 1 nV, because busy stays high for 2 us after the loop closes. The margin shows in the settling time, from cal falling until the output stays within 0.5 mV (input-referred) of its final value (project row track_settle_time, 2 us at most). At typical the output stands at about -440 mV (windows 1 and 2) or -245 mV (windows 3 to 6) when cal falls, and it settles in 48 ns at worst (`signoff sim signoff/mace_driver.toml track --corner typical --samples 0` at revision 0b0ca25).

model_offset starts each of the 20 samples at slow, slow_cold and fast from the code that it finds at 27 C, and tracks at the corner's temperature. Tracking moves the code on 8 samples at slow, 9 at slow_cold and 6 at fast, and the tracked offsets stay far below those with the 27 C code alone (see Results). Over windows 3 to 8 with residuals across the major carry, no sample at any corner changes its code.

With the drawn DAC every corner gives the same codes, and the offsets after six windows agree with the table within 3 nV. The bench's own search takes the code whose offset is nearest zero, and without mismatch codes 31 and 32 lie equally far from zero (0.1357 mV), so it picks 31 where the driver's power-up search ends on 32.

An input held during a search or a window reaches no output, because every feedback branch of the gain network is open while cal is high (see Programmable gain). Before the branches opened with cal, 0.4 V held (`make review-c2`, no mismatch, revision 0b0ca25) made tracking from 33 end on 31 instead of 32 at typical, and the power-up search end on 31 instead of 32 at typical and at slow, a shift of 0.60 and 0.56 of a step (0.163 and 0.175 mV at the driver input).

## Programmable gain

The gain is 1, 2 or 4, selected by gain[1:0] at the logic's supply. Tie both pins low for the specified gain of 2. The input resistor is fixed, so the source sees 7.5 kOhm at every gain. The feedback resistor of each side is four branches of 30 kOhm in parallel, each with a switch at the summing node. Branch a is on at every gain, branch b for gains 2 and 1, and branches c and d for gain 1. The input resistor is in series with an always-on replica of four branch switches in parallel, so that the switches' resistance cancels from rf/rin at every gain.

| gain[1:0] | Gain | Branches on | rf |
|---|---|---|---|
| 00 | 2 | a, b | 15 kOhm |
| 01 | 1 | a, b, c, d | 7.5 kOhm |
| 10 | 4 | a | 30 kOhm |
| 11 | 2 | a, b | 15 kOhm |

| Pin | Direction | Function |
|---|---|---|
| gain[1:0] | in | Gain select, static, at the logic's levels |
| rf_half | out | Enables branch b (gains 2 and 1), low while cal is high |
| rf_quarter | out | Enables branches c and d (gain 1), low while cal is high |

The logic gates both enables with its cal flop, and branch a's switch follows calb inside the gain network, so every branch opens in the same instant as cal rises and closes as it falls. A differential input held through the power-up search or a tracking window therefore reaches the open-loop outputs through no path. In reset cal is low, and the enables follow the pins. A change of gain[1:0] while the driver runs changes the gain at once and settles like an input step, which busy does not cover (see the datasheet for the settling time). A change during a search or a window takes effect when cal falls.

The calibration runs with the loop open, so the trim code does not depend on the gain, but an OTA offset or a trim step reaches the input as (1 + G)/G of itself. The trim step is therefore largest at gain 1, 4/3 of its gain-2 value, and it has its own row there.

## Layout of gain_network

![gain_network layout](doc/plots/gain_network_layout.png)

`make layout` also runs layout/gain_network.py, which writes build/gds/gain_network.gds (68.8 um by 149.7 um) from the kit's rppd, nmosHV and pmosHV PCells. The 20 rppd units of both sides lie in one row at a 3 um pitch, with a dummy at each end tied to the substrate ring. Each input resistor and each feedback branch is a pair of units mirrored through the centre of the row, so every group's centroid sits on the centre, and the p and n sides alternate. The 32 switches sit above the array in four blocks mirrored about the axis, every gate vertical. build/sim/gain_network.spice is the extraction without the two shorted dummies, and every bench simulates it. signoff/gain_network.toml signs the network off alone: DRC, LVS, and the gain at each setting around an ideal amplifier, within 2 % over 20 samples at each corner (bench gain_network, operating points).

## Layout of ota_core

![ota_core layout](doc/plots/ota_core_layout.png)

ota_core, the OTA with its CMFB, is one of the two drawn cells. `make layout` runs layout/ota_core.py, which places the kit's PCells (pmosHV, nmosHV, rppd, cmim) with gdstk and writes build/gds/ota_core.gds. The input pair sits on the axis in two common-centroid rows with dummies, in an n-well of its own tied to its tail and ringed by a substrate tie at vss, and no metal of another net crosses it. Below it the first-stage loads form one common-centroid array of single fingers in two mirrored rows (ABBAABBAAB over BAABBAABBA), with a dummy at vss at each row end, and the CMFB diode lies in a row of its own under them on the axis. The CMFB's error pair sits below that in its own well, tied to its tail. The Miller capacitors and nulling resistors are mirrored beside the second stages. The placement is derived from the kit's spacing rules and the device sizes, and the cell is 210.4 um by 195.2 um. The extracted netlist has 110 MOS devices. The CMFB output (cmc_fb) and the gates of the first-stage loads (cmc) are separate pins, which mace_driver joins, so that the cmloop bench breaks the common-mode loop outside the drawn cell.

## Layout of trim_dac

![trim_dac layout](doc/plots/trim_dac_layout.png)

The trim DAC is the other drawn cell. `make layout` also runs layout/trim_dac.py, which writes build/gds/trim_dac.gds (152.8 um by 93.9 um) from the kit's pmosHV PCell through layout/pcells.py. Every one of the 63 bit units, the rounding element's unit and its half unit is a single-finger device of its own, in one common-centroid array of 3 by 23 slots inside a ring of dummy units, with each bit's units in pairs mirrored through the centre and bit 0 in the centre slot. The switches, dump devices and clamp sit in one line below the array, in the same n-well, which a ring and a tie bar between every two columns tie to vdd. spice/trim_dac.spice lists every unit as its own device, with no m. Magic extracts 154 MOS devices from the layout, 60 of them the ring's shorted dummies, whose four terminals share vdd. `make layout` also writes build/sim/trim_dac.spice (layout/sim_netlist.py), the same extraction without those 60 devices, and every bench of signoff/mace_driver.toml simulates it (`extracted` key). signoff checks that this netlist matches the schematic and keeps Magic's capacitance. A shorted dummy carries no current and its capacitances join vdd to itself, so leaving it out changes no figure without mismatch (step bench at typical: 0.27146 mV and 1.5226 steps either way), but it changes the order in which the kit draws mismatch. signoff/trim_dac.toml signs the DAC off alone: DRC, LVS, and the major carry over 20 mismatch samples at each corner (bench trim_dac_carry, four operating points).

## Set-up and use

The project needs the machine's ngspice 45 (with the XSPICE d_cosim model and ivlng), Icarus Verilog 13, KLayout, Magic and Netgen on PATH, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`. The Python packages, gdstk among them, are in requirements.txt. `signoff` is the project's sign-off: only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the driver bench at typical and print its figures. The target first installs the Python packages of requirements.txt and builds the logic and the layouts of ota_core, trim_dac and gain_network:

```
make driver
```

Run the tests, which install the Python packages of requirements.txt, build the logic and the layout, run the pytest suite and run `signoff run` on every configuration in signoff/:

```
make test
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws ota_core, trim_dac and gain_network into build/gds/ and writes the simulation netlists of the DAC and the network into build/sim/ (`python3 layout/ota_core.py --out build/gds/ota_core.gds --png doc/plots/ota_core_layout.png`, and the same option of the other two scripts, also redraw the pictures) |
| `make crossings` | runs the block and sign-off benches once at the four crossings of the specification's ranges and writes doc/crossings.rst |
| `make gmid` | sweeps the sg13_hv devices (benches/gmid.sp) and writes build/gmid/gmid_tt.csv and doc/plots/gmid.png |
| `make logic` | runs the self-checking Icarus bench of cal_sar (the logic bench) |
| `make flow` | runs the stock OpenROAD flow on cal_sar into build/flow (the flow bench) |
| `make curves` | runs the datasheet's curves at typical (scripts/datasheet_curves.py) and redraws their plots |
| `make model-plots` | runs the model bench at typical and redraws the model's plots |
| `make review-r3` | the driver bench at slow_cold with an offset that rails the first decision and leaves a quarter step on the next |
| `make review-r5` | the driver bench with vocm held at 0 V, and with vocm arriving at 30 us |
| `make review-b5` | the track bench at typical with vocm at 0 V through the six windows |
| `make review-c2` | the driver bench at typical and slow, and the track bench at typical, with 0.4 V differential held at the input through the search or the windows, against the same runs with the input at vocm (gain 2) |
| `make tolerance-compare` | reruns the driver bench's 84 runs of CI and the track bench's four at signoff's tolerance and at the benches' own, and checks every figure against its bound (build/compare/driver_report.txt). Run it and record its result whenever a netlist changes, because a netlist change also redraws every sample's mismatch. |
| `signoff sim signoff/mace_driver.toml BENCH --corner typical --samples 0` | one bench at one corner; the unit_* benches check single blocks, and --schematic uses the schematic of ota_core |
| `signoff extract signoff/ota_core.toml ota_core` | the LVS match of the core in seconds, with its netlist in build/extracted/ota_core.spice (`signoff extract signoff/trim_dac.toml trim_dac` for the DAC) |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file (ota, cmfb, ota_core, bias, trim_dac, comparator, level_up, level_down, cal_switches, gain_network) and the analog top mace_driver |
| layout/ | the gdstk scripts of ota_core, trim_dac and gain_network, pcells.py, the kit PCells and drawing primitives that they share, and sim_netlist.py, which extracts the DAC and the gain network with Magic for the benches and leaves out their shorted dummies |
| rtl/ | cal_sar.sv |
| tb/ | the d_cosim wrapper and the self-checking logic bench |
| model/ | the Python model: flat netlist, device characterisation, Volterra distortion, noise and the calibration search |
| flow/ | the OpenROAD configuration, SDC and flow script of cal_sar |
| benches/ | ngspice decks, their post scripts, the command benches (model, model_offset, logic), the block benches in benches/unit/ and the datasheet's curves in benches/curves/ |
| scripts/ | the gm/ID table, the review-case runner, the crossings, the datasheet's curves and the model's plots |
| signoff/ | the configurations of the driver (kind models) and of the drawn core, trim DAC and gain network (kind analog), the copies of the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, the crossings table and plots |
| tests/ | pytest suite of the post scripts, the model, the logic and flow readers and the crossings table, its inputs in tests/cases/, and the planted faults in tests/faults/ |

## Blocks

| Block | File | Ports |
|---|---|---|
| OTA | spice/ota.spice | gate_p gate_n outp outn cmc trimp trimn eq eqb vbp vbpc vdd vss |
| CMFB | spice/cmfb.spice | outp outn vocm cmc_fb vbp vbpc vdd vss |
| OTA core, drawn | spice/ota_core.spice, layout/ota_core.py | gate_p gate_n outp outn vocm trimp trimn cmc cmc_fb eq eqb vbp vbpc vdd vss |
| Bias | spice/bias.spice | iref vbp vbpc vbdac vdd vss |
| Trim DAC, drawn | spice/trim_dac.spice, layout/trim_dac.py | d5 .. d0 d5b .. d0b round_n round_nb round_p round_pb half_n half_nb half_p half_pb trimp trimn vbdac vdd vss |
| Comparator | spice/comparator.spice | inp inn clk out vdd vss |
| Level shifter up | spice/level_up.spice | in out outb vddl vdd vss |
| Level shifter down | spice/level_down.spice | in out vddl vss |
| Calibration switches | spice/cal_switches.spice | sum_p sum_n gate_p gate_n vocm outp outn cal calb eq eqb vdd vss |
| Gain network, drawn | spice/gain_network.spice, layout/gain_network.py | inp inn outp outn sum_p sum_n cal calb rf_half rf_halfb rf_quarter rf_quarterb vdd vss |
| Analog top | spice/mace_driver.spice | the ports below |
| Calibration logic | rtl/cal_sar.sv | clk rst_n comp track load gain[1:0] code_in[5:0] trim[5:0] cal eq strobe done saturated busy round_n round_p half_n half_p rf_half rf_quarter |

mace_driver.spice also holds mace_driver_loops, the same driver with the switch side of each OTA gate and the CMFB output brought out as ports, which the loop, openloop and cmloop benches cut.

## Ports of the analog top

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | differential input, common mode at vocm |
| outp, outn | out | differential output, G (inp - inn) with G = 1, 2 or 4 |
| vocm | in | output common mode from the ADC, 1.2 V |
| iref | in | 10 uA reference current, flowing into the pin |
| trim5 .. trim0, cal, eq, strobe | in | logic outputs, 1.2 V levels |
| round_n, round_p, half_n, half_p | in | rounding element of the trim DAC from the logic, 1.2 V levels |
| rf_half, rf_quarter | in | feedback branch enables from the logic, 1.2 V levels (see Programmable gain) |
| comp | out | comparator decision at 1.2 V, high when outp is above outn, undefined from power-up until the first strobe, because the comparator's latch has no reset |
| vdd, vddl, vss | supply | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |

rst_n of the logic must rise only once vdd, vddl and vocm are valid. The inputs may carry any signal during the search and the windows, because every feedback branch is open while cal is high. With vocm missing during the search, the code runs to a rail and saturated rises (make review-r5), but vocm arriving part-way through gives a wrong code that is not flagged.
