mace-driver datasheet
=====================

mace-driver is a fully differential ADC driver on IHP SG13G2. It drives 1.6 Vpp differential
into the 2 pF sampling capacitor on each input of an ADC, with a closed-loop gain of 2 (1 and 4
can also be selected), from a 3.0 to 3.6 V supply over -20 to 85 C. At power-up it trims its own input offset. The analog
part is built from sg13_hv devices and the kit's rppd resistors and cap_cmim capacitors. The
calibration is a successive-approximation search in SystemVerilog (cal_sar), which runs from
a 1.2 V supply on the sg13g2 standard cells.

The IP has two parts, the analog top mace_driver and the calibration logic cal_sar. The
logic supply vddl is separate from vdd, and level shifters inside mace_driver cross between
the two.

Block diagram
-------------

::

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

The core (ota_core) is a two-stage OTA with a PMOS input pair and RC Miller compensation,
together with a continuous-time CMFB that senses the output common mode through rppd
resistors. A 6-bit binary current DAC trims the first-stage loads, and a StrongARM comparator
reads the sign of the residual offset during calibration.

Pins
----

These pins of the IP connect to the rest of the chip.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - in
     - Differential input. Its common mode must be at vocm.
   * - outp, outn
     - out
     - Differential output, outp - outn = G (inp - inn) with G = 1, 2 or 4, with its common
       mode at vocm
   * - vocm
     - in
     - Output common mode from the ADC, 1.2 V
   * - iref
     - in
     - 10 uA reference current, flowing into the pin
   * - clk
     - in
     - 1 MHz calibration clock at vddl levels
   * - rst_n
     - in
     - Asynchronous reset of the logic, active low. Its release starts the calibration.
   * - done
     - out
     - High once the calibration has ended, at vddl levels
   * - saturated
     - out
     - High with done when the code is 0 or 63, after a search, a load or a tracking window
   * - track
     - in
     - A rising edge while done is high and busy is low opens one tracking window
   * - busy
     - out
     - High through a search or a tracking window until the loop has closed and settled.
       The ADC must not sample while it is high.
   * - load
     - in
     - Sampled when rst_n is released. When high, the logic takes code_in and skips the search.
   * - code_in[5:0]
     - in
     - Stored trim code, read only when load is high
   * - gain[1:0]
     - in
     - Gain select at vddl levels: 00 for 2, 01 for 1, 10 for 4, 11 for 2. Tie both low for
       the specified gain of 2.
   * - vdd
     - supply
     - Analog supply, 3.0 to 3.6 V
   * - vddl
     - supply
     - Logic supply, 1.08 to 1.32 V
   * - vss
     - supply
     - Ground

The logic and the analog top are joined by these nets, all at vddl levels.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Net
     - From
     - Description
   * - trim[5:0]
     - cal_sar
     - Trim DAC code, MSB first (trim5 .. trim0 on mace_driver)
   * - cal
     - cal_sar
     - Opens the gain loop and ties both OTA gates to vocm during the search
   * - eq
     - cal_sar
     - Shorts outp to outn and the two first-stage outputs to each other at the start of
       each bit
   * - strobe
     - cal_sar
     - Clocks the comparator
   * - round_n, round_p
     - cal_sar
     - Steer the rounding element's one unit into trimn or trimp, dumped while both are low
   * - half_n, half_p
     - cal_sar
     - Steer the rounding element's half unit into trimn or trimp, dumped while both are low
   * - rf_half
     - cal_sar
     - Closes feedback branch b (gains 2 and 1), low while cal is high
   * - rf_quarter
     - cal_sar
     - Closes feedback branches c and d (gain 1), low while cal is high
   * - comp
     - mace_driver
     - Comparator decision, high when outp is above outn, undefined from power-up until the
       first strobe, because the comparator's latch has no reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Simulated at
   * - vdd
     - 3.0 to 3.6 V
     - 3.0, 3.3 and 3.6 V
   * - vddl
     - 1.08 to 1.32 V
     - 1.08, 1.2 and 1.32 V
   * - Temperature
     - -20 to 85 C
     - -20, 27 and 85 C
   * - vocm
     - 1.2 V
     - 1.2 V through 1 kOhm
   * - iref
     - 10 uA
     - 10 uA with a 10 MOhm shunt
   * - Source resistance
     - 50 Ohm on each input
     - 50 Ohm
   * - Load
     - 2 pF on each output
     - 2 pF
   * - clk
     - 1 MHz
     - 1 MHz, 20 ns edges

The input resistors are 7.45 kOhm and each of the four feedback branches 30 kOhm, with
switches whose resistance cancels from the ratio, so the gain is 30 kOhm / (k (7.45 kOhm + Rs))
with k branches on, for a source resistance Rs on each side. The gains of 1, 2 and 4 assume the
50 Ohm source. Every bench feeds its supplies through 1 Ohm and its signals through the
source resistances above.

The corners of the sign-off are these.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 15 20

   * - Corner
     - Process
     - vdd
     - vddl
     - Temperature
     - rppd, cap_cmim
   * - typical
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - wcs
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs
   * - fast
     - ff
     - 3.6 V
     - 1.32 V
     - -20 C
     - bcs

At the fast corner the kit's hv models are used above the 3.3 V that they state, for the
devices that see the whole supply. Those devices are listed in Design notes, section Devices
above 3.3 V at the fast corner.

Power-up
--------

Bring up vdd, vddl, vocm and iref with rst_n held low. You must release rst_n only once vdd,
vddl and vocm are valid, because the search reads the offset against vocm. With vocm missing
for the whole search, every decision agrees, the code runs to a rail and saturated rises with
done. If vocm arrives part-way through the search, the code is wrong and nothing flags it.
``make review-r5`` at typical on the extracted core, with vocm arriving at 30 us, ended on
code 15 with 6.0 mV at the input.

The inputs may carry any signal during the search. Every feedback branch of the gain network
is open while cal is high, so no input current reaches the open-loop outputs (see Programmable
gain for the runs that show it).

While rst_n is low the logic holds trim at 100000 with cal, eq and strobe low, so the driver
already amplifies with the selected gain and its untrimmed offset. Its output common mode settles within
10 mV of vocm in well under a microsecond after the supplies (see the common-mode start-up
below), and the driver bench releases rst_n 5.25 us after the end of a 1 us supply ramp.

Normal operation
----------------

Once done is high, the driver is a fixed-gain amplifier and the logic holds its code. The
input common mode must be at vocm, which sets the output common mode as well. The
comparator's input stays on outp and outn, and every figure below includes it beside the
2 pF load.

Calibration
-----------

The release of rst_n passes through a two-flop synchroniser. On the next clock edge cal
rises: the series switches open the gain loop, both OTA gates are tied to vocm, and the OTA
amplifies its own residual offset into the outputs. Each of the six bits then takes eight
clock cycles, MSB first. eq is high for the first two cycles, the comparator is strobed in
the first half of the eighth and its decision is sampled on the falling edge, and the next
rising edge keeps or clears the bit under test and sets the next one. While cal is high
round_n puts one DAC unit into trimn, which shifts every comparison by half a step, so the
search ends on the nearest code rather than the one below. After the sixth bit cal falls, the
loop closes and done rises, and busy falls two cycles later.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Event
     - Clock edges after the release of rst_n
     - In the driver bench at typical
   * - rst_n rises
     - 0
     - 6.25 us
   * - cal rises, trim 100000 under test
     - 3
     - 9.00 us
   * - strobe rises for bit k (5 .. 0), for half a period
     - 10 + 8 (5 - k)
     - 16.0, 24.0 .. 56.0 us
   * - Bit k kept or cleared
     - 11 + 8 (5 - k)
     - 17.0, 25.0 .. 57.0 us
   * - cal falls, done rises
     - 51
     - 57.00 us
   * - busy falls
     - 53
     - 59.00 us

Because rst_n is asynchronous, done rises 50 to 51 clock periods after its release, which is
50.75 us in the bench. The outputs swing to the rails during the search (see the calibration
figure below), so the ADC must ignore them until done is high. A new search starts each
time rst_n is released. Only the search at power-up was simulated with the whole driver.

The trim reaches 31.5 steps from mid-scale. The step at the driver input is 0.272 mV at
typical, 0.311 mV at slow, 0.250 mV at slow_cold and 0.242 mV at fast, so the range is about
8.6, 9.8, 7.9 and 7.6 mV (step bench of ``signoff run signoff/mace_driver.toml`` on the
extracted core, without mismatch), well beyond the largest untrimmed offset in the table below.
The step was cut by a quarter from the first design, so that it stays under 0.5 mV at the
input at a gain of 1 as well, where an OTA offset reaches the input 4/3 as large.

Background recalibration
------------------------

The offset drifts with temperature after the power-up search. Tracking follows the drift in
the ADC's idle windows, such as frame blanking. Each rising edge of track after done opens one
window, which decides twice at the present code, each time like one search bit with the loop
open. The trim DAC's rounding element puts 1.5 units into trimn for the first decision and
1.5 units into trimp for the second, so the two thresholds sit 0.75 of a step either side of a
zero residual. When both decisions find the residual beyond the same threshold, the window asks
for one step toward zero. The code moves only when two consecutive windows ask for the same
step, so a single wrong decision never moves it. It stops at 000000 and 111111 without
wrapping, and saturated is high there. The deadband is 1.5 steps wide, wider than the widest
step of the DAC (the major carry), so the code never moves back and forth across a wide step.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cycle of a window
     - Action
   * - -3 to -1
     - track rises and passes the two-flop synchroniser
   * - 0
     - cal, eq, round_n and half_n rise, busy rises
   * - 2
     - eq falls
   * - 7
     - strobe for half a cycle, comp sampled on its falling edge
   * - 8
     - eq rises, round_p and half_p replace round_n and half_n
   * - 10
     - eq falls
   * - 15
     - strobe for half a cycle, comp sampled on its falling edge
   * - 16
     - cal and the rounding lines fall, the code moves if the filter allows it, the loop closes
   * - 18
     - busy falls

A window keeps busy high for 18 cycles, so a window can open every 21 cycles when track is
raised again each time busy falls. A track edge during a search or a window is ignored, and a
reset ends either at once and clears the filter. vdd, vddl and vocm must stay valid from the
track edge until busy falls. The inputs may carry any signal during a window, as during the
search. With vocm missing, the CMFB pulls both outputs low and the
comparator no longer sees the offset, so the code walks without a flag (``make review-b5``,
below).

Code restore
------------

When load is high as rst_n is released, the logic takes code_in as the trim code, raises done
on the third clock edge and skips the search, so a code stored from an earlier search or a
tester is restored in 3 us. saturated follows the code as after a search. Tracking then starts
from the restored code.

Tracking figures
~~~~~~~~~~~~~~~~

The track bench finds the corner's own code from operating points of the closed-loop driver
(cal held low), taking the code whose output offset is nearest zero. It then releases
rst_n with load high and the own code plus two on code_in, and raises track 0.5 us after each
fall of busy for six windows. These figures are from ``signoff run signoff/mace_driver.toml``
in CI at revision 12bdecd, on the extracted core without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 16 14 14

   * - Corner
     - Own code
     - Codes after windows 1 to 6
     - Offset after six windows
     - Settled by window
     - Deadband (steps)
   * - typical
     - 31
     - 33 32 32 32 32 32
     - 0.136 mV
     - 2
     - 1.52
   * - slow
     - 31
     - 33 32 32 32 32 32
     - 0.156 mV
     - 2
     - 1.52
   * - slow_cold
     - 31
     - 33 32 32 32 32 32
     - 0.125 mV
     - 2
     - 1.53
   * - fast
     - 31
     - 33 32 32 32 32 32
     - 0.121 mV
     - 2
     - 1.53

The code needs two agreeing windows to move, so it leaves 33 after window 2 and stops at 32,
whose residual lies inside the deadband. The output has settled when busy falls: the bench
prints its distance from the final value as 0.000000 mV. Over the 20 mismatch samples at slow
the deadband spans 1.42 to 1.63 steps (step bench, same run).

The model (model_offset, same run) finds each sample's code at 27 C and tracks at 85 C, at the
slow process: after tracking the worst offset is 0.220 mV (sample 5), against 0.461 mV
(sample 6) with the 27 C code alone. With residuals swept across the major carry, no sample at
any corner changes its code in windows 3 to 8.

Programmable gain
-----------------

gain[1:0] selects the gain at vddl levels, and the logic decodes it into the branch enables
rf_half and rf_quarter. The input resistor is fixed, so the source sees 7.5 kOhm at every gain.
The feedback resistor of each side is four 30 kOhm branches, each with a switch at the summing
node, and an always-on replica of four branch switches in series with the input resistor keeps
the ratio exact at every gain.

.. list-table::
   :header-rows: 1

   * - gain[1:0]
     - Gain
     - Branches on
   * - 00
     - 2
     - a, b
   * - 01
     - 1
     - a, b, c, d
   * - 10
     - 4
     - a
   * - 11
     - 2
     - a, b

Every branch is open while cal is high, branch a included, so a differential input held through
the power-up search or a tracking window reaches the open-loop outputs through no path. A change
of gain[1:0] while the driver runs changes the gain at once and settles like an input step, which
busy does not cover. With 0.2 V differential at the input, the output settles to within 0.5 mV
input-referred 0.073 us after a change from gain 2 to gain 4 and 0.058 us after the change back
(bench gain_change, typical, revision dc189d2). A change during a search or a window takes
effect when cal falls.

The rows at each gain come from ``signoff run signoff/mace_driver.toml -j 8`` at revision dc189d2
(extracted ota_core, trim_dac and gain_network), worst over the four corners and the mismatch
samples that each row has, except the figures marked 5247257, which come from ``signoff sim`` of
the bench at that revision after the model's characterisation was fixed (see the README).

.. list-table::
   :header-rows: 1
   :widths: 40 14 15 16 15

   * - Row
     - Limit
     - Gain 1
     - Gain 2
     - Gain 4
   * - Gain (driver at gain 2 and at gain 1 typical, noise bench at gains 1 and 4)
     - within 2 %
     - 0.9972 (fast)
     - 1.9945 (fast)
     - 3.9877 (fast)
   * - Offset after calibration, whole driver
     - 1 mV at most
     - 0.181 mV (typical)
     - 0.152 mV (typical, sample 14)
     -
   * - THD at 1.6 Vpp, 200 kHz
     - -66 dBc at most
     - -96.0 dBc (fast)
     - -105.6 dBc (slow)
     - -109.1 dBc (typical, slow, fast), -111.4 dBc (slow_cold, 5247257)
   * - Model HD3 against the transistors
     - 3 dB at most
     - 0.71 dB (fast)
     - 0.67 dB (slow)
     - 0.90 dB (slow_cold, 5247257)
   * - Phase margin, gain loop
     - 55 deg at least
     - 62.4 deg (fast)
     - 67.8 deg (fast)
     - 74.6 deg (fast)
   * - Phase margin, CMFB loop
     - 55 deg at least
     - 62.3 deg (fast)
     - 62.1 deg (fast)
     - 62.0 deg (fast)
   * - PSRR at 1 MHz, trim code held at 32, 20 samples at slow
     - 40 dB at least
     - 78.3 dB
     - 72.1 dB (20 samples at each corner)
     - 80.3 dB
   * - Input-referred noise, 1 kHz to 1 MHz
     - 50 uVrms at most
     - 35.2 uVrms (slow)
     - 28.7 uVrms (slow)
     - 25.3 uVrms (slow)
   * - Trim step at the input, 20 samples at slow
     - 0.5 mV at most
     - 0.435 mV
     - 0.327 mV
     -
   * - Code after the search and after six windows with full scale held, from the code with the input at vocm
     - 1 at most
     - 1
     - 1
     -
   * - Offset after the search or the windows with full scale held, input back at vocm
     - 1 mV at most
     - 0.181 mV
     - 0.136 mV
     -

The trim step and the offset reach the input as (1 + G)/G of their value at the OTA, so both
are largest at gain 1, where the trim step's worst sample leaves 0.065 mV of margin.

Electrical characteristics
--------------------------

Every figure in this table comes from ``signoff run signoff/mace_driver.toml``, in which
ota_core and trim_dac are extracted layouts (capacitance only) and every other block is its schematic,
and is read from the values that the run writes for each corner and sample.
Typical is the typical corner without mismatch, or for a row with mismatch samples the median
of its 20 samples at typical. Worst is the worst over the corners and samples that the row covers, with the
corner and sample where it fell. The AC, noise, PSRR and distortion benches hold the trim code
at 32 through the kit's standard-cell buffers, with cal, eq and strobe low. Note that
signoff labels every row "on the schematic", because the periphery is.

.. list-table::
   :header-rows: 1
   :widths: 26 30 10 16 10 8

   * - Parameter
     - Conditions
     - Typical
     - Worst
     - Limit
     - Bench
   * - Gain after calibration
     - Whole driver with its logic, 0.4 V differential input step
     - 1.997
     - 1.995 (fast)
     - 1.96 to 2.04
     - driver
   * - Common-mode start-up
     - From the end of a 1 us supply ramp to the last entry into 10 mV of the settled
       output common mode
     - 0.047 us
     - 0.083 us (slow)
     - 5 us at most
     - driver
   * - Offset after calibration
     - Input-referred, 20 mismatch samples at each corner
     - 0.057 mV
     - 0.150 mV (slow, sample 12)
     - 1 mV at most
     - driver
   * - Offset before trim
     - Input-referred, trim at 100000, 20 samples at each corner
     - 1.21 mV
     - 3.13 mV (fast, sample 7)
     - reported
     - driver
   * - Settled output common mode against vocm
     - Mean over 1 us before reset is released, 20 samples at each corner
     - 5.27 mV
     - 14.2 mV (slow, sample 8)
     - reported
     - driver
   * - Offset drift
     - From calibration at 27 C to -20 C and 85 C, typical process, 20 samples
     - 2.55 uV/C
     - 5.94 uV/C (typical, sample 6)
     - reported
     - drift
   * - PSRR at 1 MHz
     - Differential, from vdd, input-referred, trim code held at 32, 20 samples at each corner
     - 94.8 dB
     - 79.0 dB (slow, sample 12)
     - 40 dB at least
     - psrr
   * - PSRR at 10 MHz
     - As above
     - 73.1 dB
     - 62.5 dB (slow, sample 4)
     - 20 dB at least (stretch)
     - psrr
   * - THD
     - 1.6 Vpp differential output, 200 kHz
     - -106.2 dBc
     - -105.1 dBc (slow)
     - -66 dBc at most
     - thd
   * - Open-loop unity-gain frequency
     - Full load, DC loop closed through an inductor
     - 43.1 MHz
     - 33.7 MHz (slow)
     - 20 MHz at least
     - openloop
   * - Phase margin, gain-2 loop
     - Full load, loop cut at both OTA gates
     - 75.8 deg
     - 73.1 deg (fast)
     - 55 deg at least
     - loop
   * - Phase margin, CMFB loop
     - Full load, loop cut between cmc_fb and cmc
     - 65.7 deg
     - 62.5 deg (fast)
     - 55 deg at least
     - cmloop
   * - Input-referred noise
     - 1 kHz to 1 MHz, .noise of the closed loop with rin and rf
     - 24.4 uVrms
     - 28.4 uVrms (slow)
     - 50 uVrms at most
     - noise
   * - Power
     - vdd and vddl, calibration idle, 58 to 61 us of the driver bench
     - 2.15 mW
     - typical only
     - 3.3 mW at most
     - driver
   * - Trim step
     - At the driver input, between codes 31 and 32
     - 0.271 mV
     - 0.311 mV (slow)
     - 0.5 mV at most (project row)
     - step
   * - Trim step, 20 samples
     - As above, 20 mismatch samples at slow
     - slow only
     - 0.335 mV (slow, sample 2)
     - 0.5 mV at most (project row)
     - step
   * - Tracking deadband
     - At code 31, in steps of the major carry (31 to 32)
     - 1.52
     - 1.53 (slow_cold)
     - 1.25 to 1.75 (project row)
     - step
   * - Tracking deadband, 20 samples
     - As above, 20 mismatch samples at slow
     - slow only
     - 1.45 to 1.63 (slow, highest at sample 13)
     - 1.25 to 1.75 (project row)
     - step
   * - Tracked code
     - Distance from the corner's own code after six windows, loaded at own code plus 2
     - 1
     - 1 (every corner)
     - 1 at most (project row)
     - track
   * - Offset after tracking
     - Input-referred, after six windows
     - 0.136 mV
     - 0.156 mV (slow)
     - 1 mV at most (project row)
     - track
   * - Last window that moved the code
     - Of six windows
     - 2
     - 2 (every corner)
     - 4 at most (project row)
     - track
   * - Code changes in windows 5 and 6
     -
     - 0
     - 0 (every corner)
     - 0 (project row)
     - track
   * - Output from its final value when busy falls
     - Input-referred, worst of six windows
     - below 1 nV
     - below 1 nV (every corner)
     - 0.5 mV at most (project row)
     - track

At the code that a part's calibration finds, PSRR can be lower than at code 32, most at 10 MHz,
and these rows do not cover it.

The table is from .ci/run on a clean clone of revision 9285b68 (2 cores), with ota_core and
trim_dac extracted. Figures without mismatch moved by less than their last digit from the run at
078c290, but for the start-up time, which follows the bench's time steps, and the slow
unity-gain frequency. Every sample figure moved, because the DAC's simulated netlist no longer holds its 60
shorted dummies and the kit draws mismatch in netlist order. The
start-up row is judged without mismatch. With mismatch, sample 8 holds a settled common-mode
error of 12.8 to 14.9 mV at every corner, so the common mode of a part may stay outside 10 mV
of vocm, which the specification judges at nominal only. Power covers both supplies, the 10 uA reference, the level shifters, the
comparator and the standard-cell buffers behind the logic. The logic's own flip-flops run in
Icarus through d_cosim and draw no current in the simulation. The noise is from .noise with
the logic outputs held, as they are once the calibration has ended.

Model, logic and flow rows
~~~~~~~~~~~~~~~~~~~~~~~~~~

These rows come from the same run. The model's rows simulate the extracted core too. The
logic and flow rows run once, with no analog corner.

.. list-table::
   :header-rows: 1
   :widths: 40 18 22 20

   * - Row
     - Limit
     - Worst
     - Bench
   * - Model HD3 against its own transistor transient, 200 kHz, 1.6 Vpp differential
     - 3 dB at most
     - 0.73 dB (slow)
     - model
   * - Model HD3 at 2 MHz, 1.6 Vpp differential
     - -55 dBc at most (stretch)
     - -59.5 dBc (slow)
     - model
   * - Offset after calibration by the model, 20 samples at each corner
     - 1 mV at most
     - 0.154 mV (slow, sample 16)
     - model_offset
   * - Offset after calibration by the model, without mismatch
     - 1 mV at most (project row)
     - 0.156 mV (slow)
     - model_offset
   * - Offset at 85 C after tracking from the 27 C code, 20 samples at slow
     - 1 mV at most (project row)
     - 0.223 mV (slow, sample 1)
     - model_offset
   * - Offset at 85 C with the 27 C code alone, 20 samples at slow
     - reported
     - 0.767 mV (slow, sample 15)
     - model_offset
   * - Code changes in windows 3 to 8 across the major carry, 20 samples at each corner
     - 0 (project row)
     - 0
     - model_offset
   * - Failed checks of the logic testbench
     - 0
     - 0
     - logic
   * - Outputs unknown after reset in Icarus
     - 0
     - 0
     - logic
   * - Worst setup slack, slow and fast corners, 5% derate
     - 0 ns at least
     - 298.9 ns (slow)
     - flow
   * - Worst hold slack, slow and fast corners, 5% derate
     - 0 ns at least
     - 0.133 ns (fast)
     - flow
   * - Routing violations
     - 0
     - 0
     - flow

Typical curves
--------------

The curves are made by ``python3 scripts/datasheet_curves.py``, which runs ``signoff sim
signoff/mace_driver.toml BENCH --corner typical --samples 0`` once for each point (the PSRR
also with ``--samples 20``), one ngspice thread a run and three runs at once, and writes the
plots into doc/plots. A whole run at revision 12bdecd took 3.6 minutes on three cores and 10.6 CPU minutes in simulations. Like
the sign-off, the curves simulate the extracted ota_core, trim_dac and gain_network with the
schematics of the other blocks. They are at the typical corner alone, and signoff judges nothing in them. Where a
curve passes through a point that the sign-off also measures at typical (THD at 200 kHz, both
phase margins, the noise from 1 kHz to 1 MHz, and PSRR of the same sample), it gives the same
figure as the sign-off run.

Distortion against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/thd_vs_frequency.png

   THD and HD2 at typical with 1.6 Vpp differential at the output at gains 1, 2 and 4 (bench
   curve_thd, one run for each frequency and gain, 1.6/(4 G) V peak at each input), extracted
   ota_core, trim_dac and gain_network, revision 78f3f01.

Each point is a transient of 5 us to settle and two periods, whose coherent FFT gives the
harmonics up to the ninth. Each point is held at 1.6 Vpp differential output by scaling the
input with the gain, and the output stays at 1.596 to 1.597 Vpp up to 500 kHz. At 5 MHz it
falls to 1.588, 1.555 and 1.438 Vpp at gains 1, 2 and 4 as the closed-loop gain rolls off. The
points are in doc/plots/thd_points.csv, which names the revision of every point.

THD in dBc:

.. list-table::
   :header-rows: 1

   * - Frequency
     - 20 kHz
     - 50 kHz
     - 100 kHz
     - 200 kHz
     - 500 kHz
     - 1 MHz
     - 2 MHz
     - 5 MHz
   * - Gain 1
     - -100.8
     - -100.4
     - -99.3
     - -96.7
     - -91.8
     - -84.2
     - -64.2
     - -35.4
   * - Gain 2
     - -110.6
     - -110.1
     - -108.9
     - -106.6
     - -105.9
     - -82.4
     - -62.5
     - -37.0
   * - Gain 4
     - -112.5
     - -112.0
     - -110.7
     - -109.1
     - -102.6
     - -78.7
     - -60.1
     - -39.4

Up to 500 kHz gain 1 shows the most distortion, about 10 dB more than gain 2 (-96.7 dBc at
200 kHz against -106.6 dBc), and every gain stays more than 30 dB under the -66 dBc limit. The
model, which agrees with the transistors within 0.6 dB there, puts gain 1's HD3 almost entirely
on the output-stage NMOS (see Distortion model).
From 1 MHz the falling loop gain dominates, and gain 4 has the most distortion at 1 and 2 MHz.
At gain 2 the figures moved by up to 1.1 dB from the table of revision 12bdecd, with the gain
network drawn.

At gain 2, HD3 stays near -106 dBc up to 500 kHz and then rises by about 20 dB an octave as the loop gain
falls. THD is below -66 dBc up to 1 MHz and reaches -62.5 dBc at 2 MHz at typical, so the
specification's -66 dBc, which it sets at 200 kHz, does not extend to 2 MHz. Without mismatch
the two halves are nearly equal and HD2 stays far below HD3. Two mismatch samples at 200 kHz
(``signoff sim signoff/mace_driver.toml curve_thd --corner typical --samples 2 --at
fsig=200e3``, each waveform read by benches/thd_fft.py, at revision 12bdecd) gave HD2 of -135.5 and
-109.7 dBc and THD of -105.5 and -103.9 dBc, so mismatch can bring HD2 within 5 dB of HD3.

Distortion against amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/thd_vs_amplitude.png

   THD and HD3 at 200 kHz and typical against the differential output amplitude, from 0.4 to
   2.4 Vpp (bench curve_thd), extracted ota_core.

HD3 rises by about 12 dB for each doubling of the amplitude, from -131.0 dBc at 0.4 Vpp to
-118.8 dBc at 0.8 Vpp and -98.1 dBc at 2.4 Vpp.

Loop gain
~~~~~~~~~

.. figure:: plots/loop_gain.png

   Loop gain of the gain-2 loop (bench loop, Tian probe at both OTA gates) and of the CMFB
   loop (bench cmloop, Tian probe between cmc_fb and cmc) at typical with full load,
   extracted ota_core.

The gain-2 loop crosses unity at 13.5 MHz with a phase margin of 76.0 deg, and the CMFB loop
at 11.2 MHz with 65.5 deg.

Noise
~~~~~

.. figure:: plots/noise_density.png

   Input-referred noise density from 1 kHz to 10 MHz at typical (bench curve_noise, .noise of
   the closed loop with the feedback resistors), extracted ota_core.

The density is 154 nV/sqrt(Hz) at 1 kHz, 51 nV/sqrt(Hz) at 10 kHz, 25.6 nV/sqrt(Hz) at
100 kHz and 21.8 nV/sqrt(Hz) at 1 MHz. Integrated from 1 kHz, it gives 24.4 uVrms to 1 MHz
and about 69 uVrms to 10 MHz. Most of the noise from 1 kHz to 1 MHz is the thermal noise of
the rppd input and feedback resistors, as the Results section of the README shows.

PSRR
~~~~

.. figure:: plots/psrr.png

   Differential PSRR from vdd, input-referred, trim code held at 32, at typical for the 20
   mismatch samples of the sign-off's draw (bench curve_psrr, ``--samples 20``) and without
   mismatch, extracted ota_core. Sample 2, the lowest at 1 MHz, is drawn in colour.

Without mismatch (dashed, ``--samples 0``) only the small asymmetries of the extracted
layout and of the periphery turn the ripple into a differential output, which gives 103.3 dB
at 1 MHz and 84.5 dB at 10 MHz. Mismatch lowers it. Sample 2 gives 83.3 dB at 1 MHz and
68.5 dB at 10 MHz, and it is also the lowest of the 20 at 10 MHz. The sign-off
rows hold the worst of 20 samples at each corner, which the table above gives.

Calibration waveforms
~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/calibration.png

   Power-up, calibration and a 0.4 V differential input step at typical, without mismatch
   (bench curve_calibration, the driver bench's timeline), extracted ota_core. The dotted
   line marks the release of rst_n and the dashed line the rise of done.

The search tries 32, 48, 40, 36, 34 and 33 and ends on code 32, where this driver without
mismatch has 0.136 mV of offset at the input. The output rails while the MSB is decided and
comes back closer to zero with each bit. The input step at 61 us moves the output by 0.80 V.

Distortion model
----------------

.. figure:: plots/model_harmonics.png

   HD2 and HD3 at 1.6 Vpp differential from the model (lines, model bench at typical,
   ``make model-plots``) and from the transistors (points, bench curve_thd), extracted
   ota_core.

The model bench predicts the distortion by the nonlinear current method of High-Frequency
Distortion Analysis of Analog Integrated Circuits (Wambacq et al., Sections II and III). Each
kit device is characterised alone in ngspice at its operating point, the linearised driver is
solved at the fundamental, and the second- and third-order currents of every device are
injected at twice and three times the frequency. A term that the device's sweep does not
resolve above the solver's noise is left out. The model runs its own THD transient at
200 kHz and reports its error against it. The table comes from the model bench of
``signoff sim signoff/mace_driver.toml model --corner NAME`` at revision a348aa8, one corner
at a time, on the extracted ota_core with the schematics of the other blocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model HD3, 200 kHz
     - Transistors, 200 kHz
     - Error
     - Model HD3, 2 MHz
     - Model noise
     - .noise
   * - typical
     - -106.8 dBc
     - -106.3 dBc
     - 0.52 dB
     - -63.3 dBc
     - 24.4 uVrms
     - 24.4 uVrms
   * - slow
     - -105.8 dBc
     - -105.1 dBc
     - 0.73 dB
     - -59.5 dBc
     - 28.4 uVrms
     - 28.4 uVrms
   * - slow_cold
     - -109.5 dBc
     - -108.9 dBc
     - 0.54 dB
     - -62.2 dBc
     - 23.1 uVrms
     - 23.1 uVrms
   * - fast
     - -106.7 dBc
     - -106.3 dBc
     - 0.42 dB
     - -67.3 dBc
     - 21.1 uVrms
     - 21.1 uVrms

The noise columns integrate the input-referred noise from 1 kHz to 1 MHz, once by the model
(each device's own noise times its transfer to the output) and once by .noise in the same
deck.

At the four crossings of the supply, temperature and passive ranges the model's error is
0.52 to 0.57 dB (Crossings of the specification's ranges, section model, run at revision
d7bb5bd). Before the model left out the terms that its sweeps do not resolve, it read 6.2 dB
pessimistic at fast_wcs, as Design notes, section Resolution of the sweeps, describes.

.. figure:: plots/model_amplitude.png

   HD3 of the model and of the transistors at 200 kHz and typical against the differential
   output amplitude, from ``python3 scripts/datasheet_curves.py --model-amplitude`` at revision
   4b0b526 (model bench, and bench curve_thd with one run for each amplitude). Both simulate
   the extracted ota_core with the schematics of the other blocks.

The model holds its 1 dB agreement, and so its 3 dB agreement, over the whole range that was
compared, from 0.4 to 2.0 Vpp. Its HD3 rises by exactly 12 dB for each doubling of the
amplitude, because the model stops at the third order, while the transistors' higher orders
add a little more as the swing grows. The model therefore reads optimistic above 1 Vpp, by
0.52 dB at 1.6 Vpp and 0.98 dB at 2.0 Vpp. It was not compared above 2.0 Vpp, where you must
expect it to leave its 1 dB agreement first. The points are in doc/plots/model_amplitude.csv.

.. list-table::
   :header-rows: 1

   * - Output, Vpp
     - 0.4
     - 0.6
     - 0.8
     - 1.0
     - 1.2
     - 1.4
     - 1.6
     - 1.8
     - 2.0
   * - Model HD3, dBc
     - -130.8
     - -123.8
     - -118.8
     - -114.9
     - -111.7
     - -109.0
     - -106.7
     - -104.7
     - -102.8
   * - Transistors, dBc
     - -131.0
     - -123.9
     - -118.8
     - -114.8
     - -111.5
     - -108.7
     - -106.2
     - -103.9
     - -101.9
   * - Model less transistors, dB
     - 0.16
     - 0.10
     - 0.03
     - -0.07
     - -0.19
     - -0.34
     - -0.52
     - -0.73
     - -0.98

.. figure:: plots/model_hd3_shares.png

   The six largest shares of the HD3 phasor at 200 kHz and 2 MHz by device and coefficient,
   model bench at typical, extracted ota_core. A term marked mixed is a second-order
   coefficient that mixes the first- and second-order responses.

Below 500 kHz HD3 comes from the output-stage NMOS xota.xm7 and xota.xm8, whose second-order
transconductance mixes the differential gate swing with the common-mode response at 2f. Their
part rises only from -110.6 dBc at 20 kHz to -105.9 dBc at 200 kHz, while the loop gain falls
from 53.4 to 36.8 dB (loop bench at typical). The input pair's part rises faster, because the error voltage at the OTA input
grows as the loop gain falls. At 500 kHz the two parts are nearly equal and in nearly opposite
phase, which keeps HD3 near -107 dBc, and above 1 MHz the input pair xota.xm1 and xota.xm2
take over and HD3 rises by about 20 dB an octave. If your ADC needs the driver above 1 MHz,
budget the distortion from the curve, not from the 200 kHz figure.

The model_offset bench reads the trim transfer of each mismatch sample from seven operating
points of the closed-loop driver (code 0 and each single-bit code), and runs the logic's
search with the rounding unit on it. In the sign-off run it ends on the same code as the whole
driver's calibration on all 80 samples, and the two calibrated offsets differ by 9 uV at most.

Calibration logic
-----------------

The logic bench compiles cal_sar with its self-checking testbench in Icarus. The testbench
runs the search against a reference model for every offset code, for offsets just below and
above each half step, beyond both rails, with the comparator stuck at either level, and with
a reset asserted in the middle of a search. It runs tracking windows against a reference model
of the window, its deadband and its filter (residuals inside and beyond the deadband on either
side, a contrary window between two agreeing ones, both rails, track edges during a search and
during a window, a reset in the middle of a window), loads every one of the 64 codes, checks
the rounding lines and busy on every cycle, and counts every unknown output after reset.
The flow bench runs the stock OpenROAD flow on cal_sar with the sg13g2 standard cells at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with a 1 MHz clock and a 5%
derate on cells and nets. cal_sar has 265 cells after synthesis, 34 of them flip-flops, on a
160 um by 160 um die, and its inputs track, load and code_in are timed like comp.

Layout
------

ota_core is drawn, 210.4 um by 195.2 um, with DRC and LVS passed in
``signoff run signoff/ota_core.toml``. Its input pair is a common-centroid array with dummies
in an n-well of its own, ringed by a substrate tie, and its first-stage loads are one
common-centroid array of single fingers across the axis, with the CMFB diode below them.
The trim DAC is drawn too, 152.8 um by 93.9 um, with DRC, LVS and its major carry passed in
``signoff run signoff/trim_dac.toml``. Its 65 units are single-finger devices in one
common-centroid array inside a ring of dummy units, with the switches beside it.
``make layout`` writes build/gds/ota_core.gds and build/gds/trim_dac.gds from the kit's PCells,
and every bench simulates both as extracted. The other analog blocks are not drawn yet. The
logic is placed and routed by the flow bench, whose layout is not joined to the analog cells.
