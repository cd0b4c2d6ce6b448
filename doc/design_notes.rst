Design notes
============

Each note records a failure met while the first cut was built, with its cause and the fix.
Figures come from schematic runs of ``signoff sim`` at the corner named.

CMFB common-mode error
----------------------

The first OTA took 30 uA of each first-stage load from the NMOS bias line (vbn) and left the
rest to the CMFB. The output common mode then sat 8.5 mV above vocm at typical and 11 mV at
slow (cmloop bench, ``cm_error_mv``), and at slow the driver bench never saw the common mode
inside 10 mV of vocm before rst_n rose. The error amplifier must unbalance itself to supply
whatever the fixed part leaves, and the fixed part followed the NMOS mirror while the pair
current followed the PMOS mirror.

All first-stage load current is now set by the CMFB, in a ratio of 5.31 to its diode, so that
the loads match the pair and DAC currents, which both come from PMOS units. The error fell to
between -1.4 and -2.7 mV at the four corners, and the CMFB phase margin stayed between 61 and
69 degrees.

Loop gain needs cut points
--------------------------

The gain-2 loop and the CMFB loop close inside mace_driver and ota_core, so a bench that
includes only the top cannot cut them. The top is split into driver_periphery and ota_core,
which mace_driver joins at the OTA gates, and the loop, cmloop and openloop benches place the
same periphery beside the OTA and CMFB with their own probes.

Comparator repeated its last decision
-------------------------------------

A NAND SR latch on the StrongARM outputs loaded the two latch nodes unequally, depending on the
held state, which outweighed a 1 mV input. Equal inverters now buffer both latch outputs ahead
of a NOR SR latch.

Trim DAC matching of wide bits
------------------------------

The kit draws one width error for all copies of an instance with m, so bit 5 as a single m=32
device of 1 um width gave a DNL sigma of 0.1 LSB at the 31 to 32 carry. Units are now
w=2u l=20u, bit 5 is four instances of m=8 and bit 4 two, which gives 0.042 LSB
(unit_trim_dac, 30 samples at typical).

Bias cascode margin
-------------------

A 26 kOhm level-shift resistor left only about 70 mV between the unit's VDS and its VDSsat.
The resistor is now 34 kOhm, which gives 108 to 160 mV over the four corners (unit_bias).

Logic clock seen twice
----------------------

With different low and high thresholds, the adc_bridge turned each clock edge into 0, x, 1,
which Verilog counts as two rising edges, so calibration ended at 50 us. Both thresholds are
now vddl/2.

Bench language traps
--------------------

ngspice reads ``<`` and ``>`` in a ``let`` as redirection, and a vector made by ``let`` is lost
when the next analysis opens a new plot. The decks compare with ``lt`` and ``gt`` and carry
values between analyses in ``set`` variables. A ``reset`` also restores the deck's ``.temp``,
so the drift bench changes the temperature with ``option temp`` and no reset.

Devices above 3.3 V at the fast corner
--------------------------------------

At the fast corner (3.6 V) the kit's hv models are used beyond the 3.3 V that they state.
The trim DAC's rounding dump path runs through a PMOS diode to vss, which keeps its switch
below 3.2 V. Nothing else is stacked yet. Every vdd-domain device of level_up, the comparator,
the level_down input gates and the calibration switch gates sees up to 3.6 V on VGS or VDS,
and the DAC's off switches see up to 3.3 V gate to drain when a first-stage node swings to
0.3 V during calibration. The PMOS branch switches of the gain network see up to the whole
supply gate to drain or source while the branches are open during calibration, because their
gates sit at vdd while the switch node of an open branch follows a railed output through its
30 kOhm. Stacking would need an intermediate supply or a vddl-gated cascode, which the corners
work will weigh against the area.

Timestep failure in the supply ramp
-----------------------------------

At slow_cold, mismatch samples 1 and 13 of the driver bench stopped at 0.33 us, where vdd
passes 1 V in its ramp, with "timestep too small". Moving the vocm delay from a PWL point
1 ps after zero to the source's own td cleared sample 1 but not sample 13, and a 1 TOhm
rshunt on every node carried both through.

ngspice gave no node ("cause unrecorded"). The first cut's sample 13 was rerun without the
shunt, its transient stopped at 0.3296 us, and every node was written up to that point. The
node moving fastest was the comparator's NOR latch (qb, from 0.36 V to 0.50 V in the last two
steps, with vdd at 0.99 V). Nothing floats there. The latch has no reset and the precharged
StrongARM holds both of its inputs low, so at power-up its state is set by mismatch alone,
and a sample that is nearly balanced regenerates sharply as vdd passes 1 V.

The qb pull-up pair of the latch is now twice as wide as the q side, so without mismatch qb
follows vdd and comp starts low. With that change the same sample runs through the ramp
without the shunt (qb settles high by 0.42 us), the comparator's unit bench gives the same
decisions and offset at typical, slow_cold and fast, and the driver bench no longer sets
rshunt. The 20 slow_cold samples of the current netlist also ran without the shunt before the
change. With mismatch the power-up state of comp stays undefined, which does not matter to
cal_sar, because it reads comp only on a strobe.

With the tracking rounding element, its four level shifters and the new mismatch draws that
they bring, fast sample 3 stopped the same way at 0.2587 us, with vdd at 0.93 V and vddl at
0.34 V (``signoff run signoff/mace_driver.toml`` at revision e14af3b). Every node was written
up to the stop. The fastest were the input inverters of the level shifters of trim4 and eq,
whose outputs rose 12 times faster than vddl as their lv PMOS turned on, and the level
shifters' outputs rising with vdd. No latch regenerated and no node moved apart from its
supply. The sample ran through with a 1 TOhm rshunt, with an abstol of 10 pA or with a reltol
of 5e-5, each alone. The driver and track benches now set rshunt=1e12, which costs no run
time. At typical it moved the calibrated offset by 10 nV and the settled common-mode error by
0.1 uV, and the sample ended on code 30 with 0.017 mV at the input.

The shunt did not carry every sample. In the first clean-clone CI run of the tracking work
(before revision 505ad0d), slow_cold sample 7 of the driver bench stopped with "timestep too
small" at 0.357 us, where vdd passes about 1.07 V, and the comparator's NOR latch was again
the node that moved fastest: the wider qb pull-up had not yet pulled qb up to vdd, and the
sample's mismatch left it to regenerate. The latch now has two MOS capacitors, one from qb to
vdd and one from q to vss (2 um by 1 um each), which couple qb up and q down while vdd ramps,
so the latch starts in its power-up state instead of regenerating into it. Each sits near
depletion once qb is high and neither loads the StrongARM. With them the same sample ran
through (code 35, 0.128 mV at the input, gain 2.0017), and the comparator's unit bench gave
the same decisions and 0.240 mV of offset at typical, slow_cold and fast. The comparator and driver
benches were rerun at the four crossings with the capacitors (Crossings of the specification's
ranges, revision 6f7601b), and every figure with a limit meets it there.

Trim step at the major carry
----------------------------

The trim step was first computed in the driver bench from the DAC unit's drain current and the
input pair's gm, which are device probes that an extracted core no longer has. The step bench
now measures it at the driver input from two operating points, at codes 31 and 32, where the
MSB's mismatch gives the widest step. With 50 reference units in the DAC bias (0.2 uA a unit),
the slow corner gave 0.463 mV nominal, and 2 of 20 mismatch samples gave up to 0.527 mV,
over the 0.5 mV limit (``signoff sim signoff/mace_driver.toml step --corner slow --samples 20``).

The DAC reference diode now has 56 units, so a unit carries 0.18 uA. The step is 0.361 mV at
typical, 0.414 mV at slow, 0.332 mV at slow_cold and 0.320 mV at fast, and the worst of the
20 slow samples is 0.472 mV. The trim range at the fast corner is still 31.5 steps, about
10 mV at the input, against at most 4.9 mV of untrimmed offset.

Layout of ota_core
------------------

The drawn ota_core is 210.4 um by 170.0 um (0.0358 mm2). ``make layout`` writes it from the
kit's PCells, and ``python3 layout/ota_core.py --png FILE`` also renders the picture in
doc/plots. The input pair sits on the axis in two common-centroid rows of 30 um fingers with a
dummy at each row end, in an n-well tied to its tail. The tail and its cascode form one
interleaved array above it, and the equalising switches sit above the tail. Each first-stage
load is an array beside the pair with one unit of the CMFB diode in its middle. The
second-stage loads and their cascodes are interleaved in 54 um fingers under their Miller
capacitors, mirrored left and right, with the second-stage NMOS and the nulling resistor
beside them. The CMFB error pair, its tail, its idle-side diode, the sense capacitors and the
two bent sense resistors lie below the core on the axis. vdd and vss run in two rings of 3 um
Metal4 around the cell, and every pin is labelled at the cell edge or on its own wire.

The schematic's m values follow the drawn fingers, so the extracted netlist holds 104 MOS
devices. The open-loop bench on the extracted core gives these unity-gain frequencies:

========== ========
Corner     ugf, MHz
========== ========
typical    43.2
slow       33.8
slow_cold  47.6
fast       53.7
========== ========

Input gate shorted to the first-stage output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extraction found gate_n and trimn shorted. The via pad where an input gate line met
its trunk overlapped the right-hand load's first-stage bus, which crossed the same trunk 0.5 um
lower. The loads now sit 0.9 um lower and 0.4 um further out.

Second-stage drain left open
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS then found one NMOS source/drain missing on each output. The output bus of each second
stage ran from the wrong end of its row, away from the output trunk, and missed the drain strip.
It now runs towards the trunk.

Well and thick-oxide spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DRC flagged NW.e1, because the wells ended 0.5 um beyond their tie rings where 0.62 um is
needed inside thick oxide. They now end 0.7 um beyond. It also flagged TGO.e between the error
pair and its idle-side diode, whose thick oxide was 0.7 um apart, so the diode moved 0.5 um out.

Slits in the bent sense resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rppd PCell with b=3 and ps=0.4u leaves slits of 20 to 40 nm in pSD and EXTBlock
beside its contact heads, which DRC flags as pSD.b and EXTB.b. The layout script closes them
by growing and shrinking those layers of the PCell by 50 nm. With the default ps of 0.18 um the
same PCell stops on a Python error and draws a broken device, so ps stays at 0.4 um. Four
stripes of 93.2 um then give a centre line of 380 um, which LVS matches to the schematic's l.

Small pads and close trunks
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate pad of each one-finger switch was under the Metal1 minimum area (M1.d), and the via
stacks on gate buses were under the Metal2 and Metal3 minimum area (M2.d, M3.d). One of those
stacks, 0.4 um tall on a 0.3 um gate bus, also came 0.15 um from a drain strip (M1.b). The pads
are now longer and as tall as the bus. The vbp and vbpc trunks were 0.1 um apart (M3.b) and now
keep a pitch of 0.9 um.

Rows on the extracted core
--------------------------

Once ota_core had its layout key, every bench of ``signoff run signoff/mace_driver.toml``
simulated the extracted core, and every transistor row stayed met. The same benches with
``--schematic`` at the same revision give the comparison below. The extraction is capacitance
only, so the gain, start-up, power, trim step and noise agree to four digits. The gain-2 loop
gained 2.8 to 3.7 degrees of phase margin (69.7 to 73.3 degrees at fast), the CMFB loop 0.7 to
0.9 degrees (61.6 to 62.5 degrees at fast), the open-loop unity-gain frequency 0.1 to 0.3 %,
and THD improved by 0.1 dB.

The offset, drift and PSRR samples cannot be compared one by one, because the extracted core
has a device for each drawn unit and each draws its own mismatch, where the schematic's m
draws once. The untrimmed offset sigma at typical is 1.1 mV extracted against 1.4 mV on the
schematic, the worst calibrated offset 0.19 mV against 0.20 mV, and the worst PSRR at 1 MHz
82.4 dB against 79.5 dB.

An extracted driver run at typical takes 69 s of CPU, against 55 s with the schematic core,
with 104 MOS devices in the drawn core after its units were regrouped into wider fingers.

Start-up with a static common-mode error
----------------------------------------

The driver bench took start-up as the last entry of the output common mode into 10 mV of vocm
before rst_n rises. In a second mismatch draw at slow (another seed), two of 20 samples held a
static common-mode error of +10.2 and -11.0 mV from 6 us to 61 us, so they never entered the
band and the bench printed no figure. The start-up row is judged at nominal only, so nothing
failed, but the figure was not defined for such parts. Start-up is now the last entry into
10 mV of the settled common mode, which is the mean over the microsecond before rst_n rises,
and the settled error against vocm is printed apart as cm_error_mv and reported over 20
samples at every corner. A common mode that still moves by more than 10 mV in that microsecond
fails the bench. At typical without mismatch the settled error is 3.5 mV and start-up 0.05 us
(``signoff sim signoff/mace_driver.toml driver --corner typical``), against 0.27 us measured
from vocm before.

Tracking that never settles in the model
----------------------------------------

With the planted DAC fault in which bit 4 weighs 88 units, the model's tracking from the 27 C
code at slow moved between codes 47 and 48 for all of its 128 windows, because the offset jumps
from about +20 to -53 steps across that carry. model_offset stopped with exit code 1, which
voided the run and with it the power-up figures of the same sample. It now prints the power-up
figures and leaves only the tracked offset unmeasured, with the reason on its error output, so
the fault is caught by the calibrated offset at every corner and a part whose tracking never
settles still fails the tracked-offset row.

Model
-----

The Volterra model (``benches/volterra_model.py`` with the package ``model/``) copies every kit
device of the THD bench's circuit alone into one deck, its terminals held at their operating
point by sources. A 4-port AC analysis gives the device's admittance, DC sweeps of drain, gate
and body by ±40 mV in 20 mV steps give a power series of order four, of which the second- and
third-order coefficients that the sweep resolves are injected, and a .noise analysis gives
the noise of its main current. Three failures were met on the way.

The characterisation deck's operating point failed ("timestep too small") with reltol=1e-9,
abstol=1e-18 and vntol=1e-12, although each device converged on its own. It converges with
reltol=1e-6, abstol=1e-15 and vntol=1e-9, which still resolve the third-order terms of the
MOS devices.

Magic writes a drawn unit's drain and source in the order of the drawing, so two of the four
output-stage units had their source on outp or outn. Their power series in vgs and vds then
held cross terms about 70 dB above their sum, which cancelled only to the accuracy of the fit,
and the model read HD3 at 200 kHz 5 dB low (-111.2 against -106.2 dBc). Every MOS is now turned
so that its source is the terminal nearer its bulk's rail (lower for NMOS, higher for PMOS),
with as, ad, ps and pd swapped to suit. The model then read -106.7 dBc.

ngspice lists each noise primitive's total and then its generators under longer names, some with
spaces. Reading names up to the first space merged generators, and summing every name counted
each source twice, so the model gave 34.5 uVrms against 24.5 uVrms from .noise. The raw file's
names are now split at tabs and only each primitive's total is summed, which gives 24.4 uVrms.

Fit check of a nearly-off switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench exited 1 at the slow_cold_high crossing (ss, 3.6 V, -20 C, wcs passives,
vddl 1.32 V). The characterisation compared each fitted first-order term with the device's
AC conductance and allowed 10 % of the device's own largest conductance plus 1 nS. The series
PMOS switches of cal_switches (xss_pp and xss_pn) are nearly off there, and their swept vds
term read 1.51 nS against 2.84 nS from AC. The departure of 1.33 nS was over the 1.28 nS
allowed, although each switch sits beside its 330 Ohm NMOS partner and does nothing to the
distortion.

A term more than 10 % off its device's own conductance is now judged at the weaker node of
the device's main current, and fails only beyond 1 % of that node's admittance at 1 MHz. The
switches' departure is 2.0e-7 of the 6.8 mS at their nodes, so the bench writes it as a note
in its log and in fit_notes.csv. The admittance includes the node's capacitance, because the
comparator's inner nodes sit below 1 pS with its clock low, where the sweep's currents are at
the solver's abstol. By conductance alone they would fail at slow_cold. With their
capacitance every noted term stays below 3e-6 of its node's admittance at the four sign-off
corners (``signoff sim signoff/mace_driver.toml model --corner typical,slow,slow_cold,fast``
at revision 4b0b526, which gave the model figures of the sign-off run again) and at the crossings.

Resolution of the sweeps
~~~~~~~~~~~~~~~~~~~~~~~~

The model bench then ran at the four crossings (``python3 scripts/crossings.py --bench
model`` at revision d90f052, on the extracted ota_core with the schematic periphery) and
missed its 3 dB at fast_wcs. There it read HD3 at 200 kHz as -103.1 dBc against -109.3 dBc
from the transistors, an error of 6.23 dB, with -62.6 dBc at 2 MHz. The errors at the other
three crossings were 0.51 to 0.56 dB.

The rppd feedback resistors (xperiph.xrf_p and xperiph.xrf_n) gave -111.8 dBc each at
fast_wcs, against about -175 dBc at typical. Their sweep held steps of about 1.2 pA between
repeats of one point, on the 2.5 uA of the sweep, which is inside the deck's reltol of 1e-6,
and the fit's terms above the first order followed these steps. At slow_cold the same fit
leaves 5e-18 A.

A fitted term of second or higher order is now set to zero unless its largest current over
the sweep (its coefficient times 40 mV to its order) exceeds ten times the resolution of
its own device's sweep. The resolution is the largest residual of a fit of order six, which
adds the cross terms of fifth and sixth order but no power above four in any one voltage,
because such a power would follow the solver's scatter of some 1e-14 V in the swept
voltages. Neither the residual of the order-four fit nor the deck's tolerance (reltol times
the current, plus abstol) can serve as the resolution, because both lie near or above real
terms of the MOS devices. On the 147 uA of a drawn unit of xota.xm7 at typical, the vds^3
term carries 35 pA over the sweep, the order-four residual is 25 pA (mostly the unit's fifth
and sixth orders) and the tolerance is 147 pA, while the order-six residual is 0.07 pA.
Refitted from the files of the sign-off corners' run at revision 4b0b526, the model at
typical falls by 3.1 dB when the terms are judged by the order-four residual and by 7.1 dB
when they are judged by the tolerance, both at the same factor of ten.

Refitted from the files of the d90f052 run, the model gives -109.86 dBc at fast_wcs, 0.53 dB
from the transistors, and moves the other three crossings by 0.02 dB at most. Every term of
second and third order of the two rppd is dropped there, the largest carrying 0.51 pA
against a resolution of 0.69 pA. The factor leaves room on both sides, because any factor
from 1 to 300 gives HD3 within 0.05 dB of the same figure in the eight runs of revisions
4b0b526 and d90f052.

The model bench was then run again at the four sign-off corners (``signoff sim
signoff/mace_driver.toml model --corner NAME``, one corner at a time, at revision a348aa8)
and at the four crossings (``python3 scripts/crossings.py --bench model --parallel 2`` at
revision d7bb5bd), on the extracted ota_core with the schematic periphery:

==============  ==================  ====================  =======  ================
Corner          Model HD3, 200 kHz  Transistors, 200 kHz  Error    Model HD3, 2 MHz
==============  ==================  ====================  =======  ================
typical         -106.8 dBc          -106.3 dBc            0.52 dB  -63.3 dBc
slow            -105.8 dBc          -105.1 dBc            0.73 dB  -59.5 dBc
slow_cold       -109.5 dBc          -108.9 dBc            0.54 dB  -62.2 dBc
fast            -106.7 dBc          -106.3 dBc            0.42 dB  -67.3 dBc
fast_hot        -103.2 dBc          -102.6 dBc            0.52 dB  -64.2 dBc
slow_cold_high  -109.6 dBc          -109.0 dBc            0.56 dB  -62.4 dBc
fast_wcs        -109.9 dBc          -109.4 dBc            0.52 dB  -62.6 dBc
slow_bcs        -103.1 dBc          -102.5 dBc            0.57 dB  -64.0 dBc
==============  ==================  ====================  =======  ================

Each run drops 435 to 635 terms of second and third order, and the filter moves no HD3
figure of these runs by more than 0.02 dB. In these runs the rppd sweeps at fast_wcs were
clean (a resolution of 4e-18 A on xperiph.xrf_p), so the model gives -109.9 dBc there with
or without the filter. The deck has held more devices since the trim DAC grew, which
changes the solver's path through the sweeps, and the steps can come back with any such
change. The largest shares of HD3 at 200 kHz are those of the output-stage NMOS xota.xm7
and xota.xm8 at every corner and crossing, as before, and the rppd no longer appear among
them at fast_wcs.

What the model finds
~~~~~~~~~~~~~~~~~~~~

Below 500 kHz HD3 is held by the output-stage NMOS xota.xm7 and xota.xm8. Their second-order
transconductance mixes the differential gate swing with the even-order (common-mode) response
at 2f, and their output conductance adds a cubic term. In the model at typical their part rises
only from -110.6 dBc at 20 kHz to -105.9 dBc at 200 kHz, while the loop gain falls from
53.4 to 36.8 dB (loop bench at typical). The input pair xota.xm1 and xota.xm2 rise faster, because the error voltage at the OTA
input grows as the loop gain falls and the pair's second-order term mixes it with the tail's
common-mode response at 2f. At 500 kHz the two parts are -99.4 and -100.4 dBc in nearly
opposite phase, so the total stays at -107.0 dBc, and above 1 MHz the input pair takes over
and HD3 rises by about 20 dB an octave. The rppd resistors give about -175 dBc each at 200 kHz,
and the switches and the comparator less.

Junction capacitance of the input pair's well
---------------------------------------------

The input pair's n-well is 17.62 um by 67.60 um (1191.1 um2, 170.4 um of perimeter) and is
tied to the tail, so its junction to the substrate is a capacitance from the tail to vss. The
CMFB error pair's well (19.10 um by 15.60 um, 298.0 um2) is tied to the CMFB tail in the same
way, and the five other wells (2868 um2 in all) are tied to vdd.

The extraction cannot give any of these junctions. ``signoff extract signoff/ota_core.toml
ota_core`` runs Magic with the kit's own tech file, whose extraction section gives poly and
metal their capacitance to the substrate and to the n-well but gives the n-well itself no area
or perimeter capacitance. That section notes the reverse-biased well capacitances as still to
be given, with a diode as the proper model. Magic's output therefore gives every well node no
capacitance to the substrate, and the extracted netlist has no capacitor from the tail or the
CMFB tail to vss. Its 77 fF from vdd to vss is wiring over the substrate. The signoff settings
offer no way to add it, because ``parasitics`` chooses only between "c" and "rc" from the same
tech file. A netlist of your own under ``extracted`` is accepted only where it still matches
the schematic, so an added well diode would have to be a device of the schematic too.

The kit has no model of a plain n-well to substrate junction. The nearest data are those of
the outer junction of the kit's isolation box (ddnwpsub in the kit's ngspice diode library),
whose bottom is the buried n-layer and whose sidewall is the n-well's edge. At xd = 0 its
model doutcaparea_mod gives cj = 70.13 aF/um2 (mj 0.3874, vj 0.3357 V) and cjsw = 471.3 aF/um
(mjsw 0.2843, php 0.6372 V), and doutcapcorner_mod adds 389.8 aF/um over a fixed 14.4 um (mjsw
0.3029, php 0.51 V). The buried layer lies deeper than the bottom of a plain n-well, so the
area term is an estimate. The sidewall term carries more than half of the total. Area and
perimeter were taken from the merged NWell shapes of the drawn GDS.

================================  ============  ================  ==========
Well                              Reverse bias  Capacitance       Tied to
================================  ============  ================  ==========
Input pair (typical, 27 C)        1.868 V       98.2 fF           tail
Input pair (slow, 85 C)           1.863 V       96.2 fF           tail
Input pair, no bias               0 V           169.5 fF          tail
CMFB error pair (typical)         2.009 V       35.1 fF           CMFB tail
vdd wells                         3.0 to 3.6 V  247 to 234 fF     vdd
================================  ============  ================  ==========

At typical the input pair's 98.2 fF splits into 40.3 fF of area, 54.4 fF of sidewall and 3.5 fF
of corners. The vdd wells sit across the supply, which the psrr bench drives through 1 Ohm, so
they do not enter the figures below.

The psrr bench was then run on the schematic of ota_core at revision 5ac37e5, with the
junction added as the kit's diode cards (doutcaparea_mod, doutcapcorner_mod and the two
leakage diodes of ddnwpsub at xd = 0, area 1191.11 um2, perimeter 170.44 um) from xota.tail to
vss, so that its capacitance follows the bias. The runs used scratch copies under build/ of
signoff/mace_driver.toml, of the OTA schematic and of the psrr deck, which adds an operating
point that prints the tail voltage. The same copies without the diode gave the figures
without it. Each figure comes from ``signoff sim CONFIG psrr --corner CORNER --schematic
--samples N -j 1`` with the default seed, and the mismatch rows give the worst of the five
samples (sample 5 in every case).

=====================  ===================  ===================  ====================  ====================
Run                    1 MHz, without       1 MHz, with          10 MHz, without       10 MHz, with
=====================  ===================  ===================  ====================  ====================
typical, no mismatch   106.40 dB            106.40 dB            80.23 dB              80.22 dB
slow, no mismatch      104.61 dB            104.60 dB            79.27 dB              79.27 dB
typical, 5 samples     85.97 dB             85.97 dB             72.02 dB              72.02 dB
slow, 5 samples        84.40 dB             84.40 dB             72.44 dB              72.45 dB
=====================  ===================  ===================  ====================  ====================

No sample moved by more than 0.02 dB at either frequency. With the CMFB well's junction added
as well, the worst slow sample gave 84.40 dB and 72.40 dB. A fixed 1 pF from the tail to vss,
ten times the estimate, moved the slow figures by less than 0.1 dB (79.20 dB at 10 MHz without
mismatch, 84.39 dB and 72.50 dB for the worst of five samples). At 10 MHz 98 fF is about
160 kOhm, against some 330 Ohm into the two sources of the pair (gm1 near 1.5 mS each), so the
well takes about 0.2% of the tail's ripple current. The missing junction therefore leaves the
extracted PSRR of the sign-off run optimistic by far less than the spread of its samples, and
the rows need no correction for it.

First-stage loads as a common-centroid group
--------------------------------------------

The first-stage loads xota.xm3 (on trimp) and xota.xm4 (on trimn) are drawn as one array on
the axis, below the input pair, with the CMFB diode xcmfb.xm3 in the same substrate-tie ring.
The loads are single fingers of 4.25 um by 1 um in two rows, ABBAABBAAB over BAABBAABBA, where
A is xm3 and B is xm4. Each row holds five fingers of each load and the lower row is the mirror
image of the upper one, so the two centroids fall on the same point. Neighbouring fingers of
the two loads share a source strip at vss, and two fingers of one load share a drain strip. A
dummy at vss closes each row end beyond a break in the diffusion. The diode's two fingers form
a row of their own under the loads, with the drain strip on the axis and a dummy at each end.
This replaces the arrangement of the Layout of ota_core note above, where each load was a
cluster beside the pair.

The idle-side diode of the error pair, xcmfb.xm4, stays beside the error pair. Its current only
sets the drain voltage of xcmfb.xm2, and it takes no part in the mirror from the diode into the
loads, so matching it to them gains nothing.

The input pair's n-well is now ringed by a substrate tie at vss, which is strapped across the
pin channel to the load array's ring. The cmc and cmc_fb lines no longer cross the pair. cmc is
labelled on the Metal2 strap over the loads' gates, and cmc_fb on its Metal3 riser between the
array and the error pair. The block-to-block spacings in the layout script come from the kit's
NW.b1, NW.f1, TGO.b and TGO.e values and the reach of each tie ring past its row, and the cell
is now 210.4 um by 195.2 um (0.0411 mm2, from 0.0358 mm2).

Load centroids
~~~~~~~~~~~~~~

The centroids are the mean finger centres of each load in the layout script's placement, in
um from the axis (x) and from the bottom of the upper input row (y), printed by ``python3
scripts/core_matching.py``. For revision 5ac37e5 the script was pointed (``--layout``) at that
revision's layout scripts.

=================  ===================  ==================
Load               5ac37e5              40d6a81
=================  ===================  ==================
xota.xm3 (trimp)   (-21.94, -1.90)      (0.00, -48.07)
xota.xm4 (trimn)   (21.94, -1.90)       (0.00, -48.07)
Distance           43.88 um             0.00 um
=================  ===================  ==================

Drift and offsets
~~~~~~~~~~~~~~~~~

The drift bench (``signoff sim signoff/mace_driver.toml drift --corner typical --samples 20``,
on the extracted ota_core with the schematic periphery) prints code_27c, step_mv and
offset_27c_mv from the deck and drift_cold_uv_per_c, drift_hot_uv_per_c and drift_uv_per_c from
its post-processing, each as a range over the samples. It does not print the offsets at -20 C
and 85 C. Those below are read from the drift_offsets.txt that each sample leaves in its run
folder (half the differential output at the code trimmed at 27 C, that is at the driver input).

=========================================  =====================  =====================
Figure, 20 samples at typical              5ac37e5                40d6a81
=========================================  =====================  =====================
Worst drift (drift_uv_per_c)               7.21 uV/C, sample 2    5.49 uV/C, sample 17
Worst offset at -20 C                      0.388 mV, sample 2     0.306 mV, sample 17
Worst offset at 85 C                       0.376 mV, sample 3     0.354 mV, sample 19
Worst offset at 27 C (offset_27c_mv)       0.126 mV, sample 12    0.134 mV, sample 16
=========================================  =====================  =====================

The change is not the centroid's doing. The mismatch model draws a random offset for each
device of the netlist, and the redrawn core has six more devices (the dummies) in another order,
so each sample draws another set. The gradients that the common centroid cancels are not
modelled. Without mismatch (``--samples 0``) the bench gives the same figures on both layouts:
code 31, offset 0.1357 mV and a drift of 0.2995 uV/C.

Paired nets
~~~~~~~~~~~

Each net's capacitance is the sum of every extracted capacitor on it, to ground and to other
nets, from ``signoff extract signoff/ota_core.toml ota_core`` and ``python3
scripts/core_matching.py``. The imbalance is the difference over the mean. The junctions of the
devices are in their models, not in this sum.

=================  ===================  ===================
Nets               5ac37e5              40d6a81
=================  ===================  ===================
gate_p / gate_n    60.21 / 59.40 fF     59.79 / 58.82 fF
Imbalance          1.34 %               1.63 %
trimp / trimn      120.12 / 119.90 fF   126.23 / 125.98 fF
Imbalance          0.18 %               0.19 %
outp / outn        44.96 / 45.10 fF     47.73 / 47.87 fF
Imbalance          0.32 %               0.30 %
=================  ===================  ===================

The gate imbalance comes from the input pair itself, whose gate_n buses lie between its two
rows. gate_p couples 26.52 fF to the tail and 8.30 fF to vss, gate_n 25.95 fF and 8.10 fF. The
cmc and cmc_fb lines that crossed the pair at 5ac37e5 coupled 0.90 fF to gate_n and 0.78 fF to
gate_p, which hid part of it. trimp and trimn each gain about 6 fF from the trunks' run down to
the load array.

At 40d6a81 the driver bench (``--corner typical --samples 0``) gives a gain of 1.9971, an
offset of 0.1357 mV, code 32 and 2.1515 mW, as before. The psrr bench at typical gives 86.2 dB
at 1 MHz and 70.6 dB at 10 MHz, worst of 20 samples (83.3 and 68.5 dB on the layout of
5ac37e5, with other draws as above). The loop and cmloop benches at fast give phase margins of
73.3 and 62.6 degrees (73.3 and 62.4 before). The drawn core alone (``signoff run
signoff/ota_core.toml -j 2``) has an open-loop unity-gain frequency of 43.2, 33.8, 47.5 and
53.7 MHz at typical, slow, slow_cold and fast.

No exact centroid with two-finger units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loads were first laid out as units of two fingers that share a drain, as the input pair is.
With five such units a load, no full rectangle puts both centroids on one point. In one row of
ten the position sums are 22 and 23, and in two rows of five one load has three units in one
row. The loads are now drawn finger by finger, which allows five fingers of each in every row.

Dummies shorted on the first-stage outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rows of single fingers end on drain strips, and the first cut closed them with dummies whose
gate, drain and source were all on that strip. The extraction then gave one such dummy on each
of trimp and trimn a source of 58.4 um2 with 452 um of perimeter, an n+ junction that is not
drawn, where the NMOS drains on each node, the equaliser's included, add up to 10.0 um2. The dummies are now at vss past a 0.25 um
break in the diffusion, and the NMOS drain area on trimp and trimn is 10.03 um2 again, as at
5ac37e5.

Guard strap missed the load ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The strap from the pair's guard to the load array's ring first assumed that the two rings'
sides overlap. The dummies widened the array past the guard, and the script's check stopped the
drawing. The straps now run from the side of the narrower ring, which lies over both.

Wells of different nets too close
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 5ac37e5 the input pair's well (at its tail) ended 1.4 um from the tail array's well (at
vdd), and the CMFB error pair's well likewise from its tail source's, where NW.b1 asks 1.8 um.
The rings were spaced by sums such as 0.5 + 1.8 + 0.5 um, which left out that each well reaches
0.7 um past its ring. The kit's deck as signoff runs it did not report this. The guard now lies
between the pair's well and the tail's (1.84 um apart), and rings with wells of different nets
are kept 3.2 um apart.

Drawn trim DAC
--------------

Every unit of the trim DAC is now its own device, in the schematic and in the layout, so each
unit draws its own mismatch. The DAC's own configuration judges its major carry, the change of
differential current from code 31 to code 32 over two unit currents, which is 1.0 for a
perfect DAC. Three things failed on the way.

The first cut of signoff/trim_dac.toml took the carry from the DAC's unit bench, which also
steps through all 64 codes and runs a 8.1 us transient at 0.1 ns steps for the glitch at the
carry. On the extracted DAC one run took about 3 minutes, so the row's 84 runs would have cost
about 4 CPU hours and doubled CI. The row now has a bench of its own (trim_dac_carry) with four
operating points (codes 0, 31, 32 and 63), about 3 s a run. Fed from the bias block like the unit bench, it gave the same carry ratios
as the unit bench on the two samples compared at typical (1.0697 on sample 13, 1.0463 on
sample 1).

The unit bench biases the DAC from the schematic bias block, and a configuration of kind analog
judges a row only on drawn cells, so the row failed with "bias has no layout yet". The carry
bench now drives vbdac from a servo instead, which holds the total current of the 63 units into
trimp and trimn at 63 times the design's unit current (0.137 uA). Without mismatch it gives a
step of 0.274 uA and a carry ratio of 0.9997 at typical, 0.9996 at slow, 0.9997 at slow_cold
and 0.9998 at fast (``signoff sim signoff/trim_dac.toml trim_dac_carry --corner
typical,slow,slow_cold,fast --samples 0`` at revision da2ec85, extracted DAC).

In the first whole run with the drawn DAC, the planted fault dac_bit5_tail failed to build:
KLayout stopped in the kit's PCell library with "No such file or directory:
'/tmp/bondpad_code_pre.py'". The three faults that patch the DAC's layout rebuild it side by
side, and the library writes and removes fixed files in /tmp while it loads, so one run removed
another's file. layout/pcells.py now holds an exclusive lock on a file in /tmp while KLayout
makes the PCells, so one run at a time loads the library, and the three faults built and were
caught in the rerun.

CI's cost
---------

.ci/run on a clean clone of afe865b took 34.6 minutes on 8 idle cores and 127.5 minutes (253
CPU minutes) confined to 2 cores, past CI's 120-minute limit. The driver bench's 84 transients
were two thirds of it. One driver run at typical (``rusage all`` in a scratch copy of the deck at
afe865b) took 8400 accepted and 2170 rejected time points and 31692 iterations, and 74 s of its
89 s went to evaluating devices. Its points were not spread over the run. 4672 of them were
steps under 0.1 ns, and 6575 fell within 25 ns after a clock edge, where the logic's outputs,
the level shifters and the switches all move.

XSPICE's trtol and the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run log of every deck with d_cosim says "Reducing trtol to 1 for xspice 'A' devices".
ngspice sets trtol to 1 whenever a deck holds an A device, unless the control variable xtrtol
is set, so the truncation error of every analog node was judged seven times more tightly than
in a plain analog deck. ``set xtrtol=7`` restores ngspice's analog default.

=====================================  ========  ========  ====  ====
Driver deck at typical, no mismatch    Accepted  Rejected  CPU   Code
=====================================  ========  ========  ====  ====
afe865b, reltol 1e-4, trtol 1          8400      2170      89 s  32
reltol 5e-4                            6035      1313      64 s  32
trtol 7                                5690      1216      61 s  32
reltol 5e-4 and trtol 7                4347      659       45 s  32
=====================================  ========  ========  ====  ====

These are scratch runs of the deck at afe865b with the named options, on a machine shared with
up to four other runs. Three looser settings were ruled out. reltol 5e-4 with trtol 7 stopped
with "timestep too small" at 72 ns, in the supply ramp, on typical sample 17. reltol 3e-4 with
trtol 7 stopped at 0.20 and 0.38 us on the two runs at typical with 0.26 uA of offset current
of either sign. reltol 1e-4 with trtol 7 finished all three, so the decks keep signoff's reltol,
and itl4=100 did not help the runs that stopped. trtol 30 ended on code 31 instead of 32. At
typical without mismatch the first decision sees 0.07 mV of differential output after 5 us of
integration, because the offset at code 32 and the rounding unit's half step cancel, so the
comparator decides on almost nothing there and any change of the time steps may flip it.

Time step and clock edges
~~~~~~~~~~~~~~~~~~~~~~~~~

In a quiet microsecond the driver deck took about 44 points, about 20 at its 50 ns maximum step
and about 12 after each edge of the clock pulse, where ngspice restarts the step at a tenth of
the 2 ns edge. With trtol 7, a 100 ns maximum step and 20 ns clock edges cut the points at
typical from 5567 to 4759, with the same code and strobe voltages within 3 uV. Both are bench
settings, so make tolerance-compare takes them together with trtol. Its tight deck has trtol 1,
a 50 ns maximum step and 2 ns edges, and the track bench's --tight option does the same.

The reset release stays at 6.25 us. The untrimmed offset is read in reset, and the DAC's bias
line settles with a time constant of about 0.5 us, so with the release at 3.25 us and the offset
read from 2.5 to 3.2 us it read 0.1229 mV instead of 0.1357 mV at typical. A quiet microsecond
costs about 44 of a run's 8400 points, so the release was not moved. The gain is now read 1 us
after the input step, and the run ends at 62.05 us instead of 65 us.

Shorted dummies
~~~~~~~~~~~~~~~

The drawn DAC's ring holds 60 dummy units whose four terminals share vdd. They carry no current
and their capacitances join vdd to itself, yet each cost a device evaluation at every
iteration. layout/sim_netlist.py extracts the DAC with Magic, leaves those 60 out and writes
build/sim/trim_dac.spice, which signoff/mace_driver.toml gives the DAC as its ``extracted``
netlist. signoff checks it against the schematic and Magic's capacitance. Without mismatch the
step bench gives 0.27146 mV and 1.5226 steps with either netlist. The 12 dummies of ota_core
stay, because the model names the core's drawn units by the schematic's net names, which only
signoff's own extraction gives.

signoff refuses a netlist of the project's own that does not match the schematic, so the three
DAC faults that patched only the layout would have failed their rows by that refusal and not by
their figures. They now patch the DAC's schematic and layout alike, and each was seen to fail its
row by its figure (``signoff sim`` at typical on a patched copy): dac_bit5_tail gave a step of
4.07 mV, dac_bit4_weight an offset of 4.48 mV by the model, and track_round_one_unit a deadband
of 1.00 step. The layout-only fault dac_layout_half_tail of signoff/trim_dac.toml still fails LVS.

Drift bench
~~~~~~~~~~~

The drift bench set each trial code by alterparam and reset, and each reset parsed the whole
netlist again: 26 s of a run's 30 s. It now alters the six code sources in place, as
model_offset does, and the figures at typical are the same to the last digit (code 31, step
0.27146 mV, offset 0.13573 mV, 0.2995 uV/C).

The old deck's reset also restored the corner's own temperature after ``option temp=27``, so at
any corner but typical its "27 C" search ran at the corner's temperature. The sign-off row runs
at typical alone and was not affected. With the sources altered in place there is no reset, and
the search runs at 27 C at every corner.

Tolerance comparison
~~~~~~~~~~~~~~~~~~~~

``python3 scripts/tolerance_compare.py`` (``make tolerance-compare``) runs the driver bench's
84 runs of CI (nominal and 20 samples at each corner) with signoff's tolerance (trtol 1, 50 ns,
2 ns edges) and with the deck's own, and compares every figure with the bound set before the
runs. It ran at revision 5087d04, whose driver deck and netlists are those of the sign-off run
below, with CI's seeds and with seed 7 at slow_cold and fast, and for the track bench's four
runs.

=====================  ============  ==================  ==================  ================
Figure                 Bound         CI's seeds, 84      Seed 7, 42 runs     Track, 4 runs
=====================  ============  ==================  ==================  ================
code, flags            the same      the same            the same            codes the same
strobe 1               1 mV          0.067 mV            0.105 mV
strobe 2               1 mV          0.102 mV            0.104 mV
strobe 3               1 mV          0.034 mV            0.034 mV
strobe 4               1 mV          0.015 mV            0.016 mV
strobe 5               1 mV          0.008 mV            0.008 mV
strobe 6               1 mV          0.004 mV            0.004 mV
offset after trim      2 uV          5e-6 uV             5e-5 uV             0 uV
offset before trim     2 uV          0.001 uV            0.001 uV
gain                   1e-4          1e-10               3e-10
power                  0.1 %         0                   0
start-up               one step      0.15 us, below      0
common-mode error      10 uV         0.3 uV              0.1 uV
settling time          20 ns                                                 12.7 ns
=====================  ============  ==================  ==================  ================

The one figure beyond its bound is the start-up time of slow sample 13, 0.0816 us at signoff's
tolerance and 0.2316 us at the deck's. Its output common mode stays 9.98 to 9.99 mV from its
settled value from 1.15 to 1.6 us, 10 to 20 uV inside the 10 mV band, and the two runs differ
there by 20 uV (9.986 against 10.007 mV at 1.2 us), so the last entry into the band moves by the
length of the stretch it grazes. The start-up row is judged without mismatch, where the two
settings gave 0.0455 and 0.0468 us at typical. The CPU of the comparison's runs, on a machine
that other work shared, was 124.5 minutes at signoff's tolerance and 79.1 minutes at the deck's
for CI's seeds (1.57 times), and 77.3 and 44.8 minutes for seed 7.

With the offset current offset_ua at -0.26 and 0.26 uA at typical, the last bit's residual sits
0.05 of a step from its threshold (last strobe voltage -8.79 and 8.87 mV, against about 172 mV a
step). Both settings ended on the same codes (32 and 31) with the last strobe voltages equal
within 0.2 uV (-8.789081 against -8.789251 mV, and 8.870397 against 8.870476 mV).

With the gain network (revision 5247257, whose netlists redraw every sample's mismatch, and
whose driver deck starts with a 1 ns print step), ``python3 scripts/tolerance_compare.py --bench
driver -j 6`` compared CI's 84 driver runs again. Every code and flag was the same, the largest
strobe difference was 0.188 mV (strobe 1, slow_cold sample 12) and 0.177 mV (strobe 2, fast
sample 9), offsets moved by at most 0.05 nV after trim and 0.001 uV before it, gain by 3e-10
and power not at all. Two start-up times were beyond one step: slow_cold sample 11 (0.0286 us at
signoff's tolerance, 0 at the deck's) and fast sample 11 (0 against 0.0229 us). The start-up row
is judged without mismatch, and these two samples were not examined further. The runs took 155.5 CPU minutes at signoff's
tolerance and 99.4 at the deck's, on six cores beside a 2-core CI run. The track bench's four runs (``--bench track --samples 0``) gave
the same codes, the same offsets and settling times within 18.8 ns (fast), every figure within
its bound.

d_cosim path in the project's own decks
---------------------------------------

ngspice lowercases the path in d_cosim's sim_args. The track bench wrote the project's absolute
path there, so in a clone whose path held a capital letter Icarus could not open the program.
The logic's outputs then stayed low and the bench ended with 0 tracking windows, or the run hung
at 0 % CPU. The only trace is the log line "PATH: Unable to open input file.", which the run's
error check does not match. The track bench now copies build/cal_sar_cosim.vvp into its run
folder and names it ./cal_sar_cosim.vvp, as signoff does for the plain decks. It stops before the
search when the program is missing, after the transient on that log line, and when done or busy
never rose, naming the program that d_cosim was to load. A test writes the logic into a folder
named RunFolder and runs it for 13 us.

Transient fallback in the step bench
------------------------------------

At slow the step bench's two tracking operating points, with both rounding sources in trimn
and then both in trimp, failed gmin and source stepping in all 21 runs and converged only
through ngspice's transient op (revision 8cda5c5). With both sources steered, the dump network
of the rounding element carries no current. In the first point dump_round and dump_half sit
between the off n-side dump switches and the p-side ones, which nothing holds on, and in the
second point dump sits between the two off p-side switches and the clamp, which carries no
current. Gmin stepping converged down to gmin, and its last pass without the diagonal gmin found
the matrix singular. The node that ngspice named (xcmfb_vcm) was not the cause. Either source
steered alone converged, and so did every point with the element dumped.

A nodeset on the dump nodes, or on every node of the DAC at its solved value, did not help,
because a nodeset acts only in the first iterations. A 1 Tohm path to vss, one gmin, on the
three dump nodes did. On slow sample 11 it agreed with the exact solution (from a nodeset on
every node) within 5.4 nV at the output, while the transient op was 150 nV off, and 1 Gohm moved
the deadband by 0.56 % through the leakage of an off dump switch. Over the 20 samples at slow
the trim step did not move and the deadband moved by 0.024 % at most (sample 11), and the bench
took 7.5 s of CPU a run instead of 22 s. The simulated DAC netlist names its inner nets by
Magic, so the bench now gives every node the 1 Tohm shunt (``.options rshunt=1e12``) that the
driver and track benches already have, instead of three named resistors. With it none of the 21
runs at slow falls back (``signoff sim signoff/mace_driver.toml step --corner slow --samples 20``
at revision 9285b68). The circuit is unchanged, because the dump nodes carry no current to trimp
or trimn in those states, and a device added to the DAC would shift every sample's mismatch.
No operating point of the drift, psrr, noise, loop, cmloop, openloop, thd and model_offset
benches at slow and slow_cold falls back (with their samples, revisions 895c3dc and e756bb5).

27 C points of the offset model
-------------------------------

model_offset took its 27 C points only at a corner hotter than 27 C, so it tracked from the
27 C code only at slow, while the offset drifts as far at -20 C. It now takes them at every
corner away from 27 C. Seven more operating points after option temp=27 cost 10.5 s of CPU a
run, because every op starts again through gmin stepping. Each code now runs a temperature
sweep from the corner to 27 C, whose 27 C point starts from the corner's solution, and agrees
with the separate operating points within 0.34 uV at the output. A run at slow takes 19 s
instead of 30 s, and at slow_cold and fast 2 to 4 s more than without the 27 C points. Over the
21 runs at slow every printed figure was unchanged.

Untrimmed offset and common mode by source
------------------------------------------

The mismatch budget splits each mismatch sample by source. ``python3 scripts/offset_budget.py
run`` writes a scratch copy of signoff/mace_driver.toml under build/offset_budget with the
command bench benches/mismatch_budget.py and a reported row for each figure, and runs it with
``signoff sim``. For each sample the bench takes the closed-loop operating point of the driver
in the fixture at code 32 (the code during reset) with all mismatch, with none, and with the
mismatch of one group of devices alone. A group's share of a sample is its operating point less
the one with none. The offset is half of v(outp) - v(outn), at the driver input, and the
common-mode error is the mean of the outputs less vocm.

The kit draws mismatch in netlist order and draws nothing for a device with mm_ok=0, so switching
a group off that way would move every later device's draw. The bench therefore runs on masked
copies of the kit's hv MOS and rppd mismatch libraries, in which every draw is still taken and
is scaled by an instance parameter mmx. With every mask on, the copies give the kit's own figures
(typical sample 1: -2.476078 mV at the output, as in model_offset at code 32), and the worst
samples are those of CI (slow sample 15 at 5.052 mV untrimmed, slow sample 8 at 14.892 mV of
common-mode error, against 5.05 and 14.9 mV from the driver bench). The groups add up per sample
to within 0.04 mV of offset and 0.1 mV of common mode. The lv MOS of the logic's buffers and the
MIM capacitors keep the kit's draws. ``make offset-budget`` runs the budget at typical and slow.

Untrimmed offset
~~~~~~~~~~~~~~~~

Runs: ``python3 scripts/offset_budget.py run --standard`` (typical and slow, default seed) and
``run --corner typical --seed 2`` and ``--seed 3``, at revision 7ab8d6e (product as at 8cda5c5),
20 samples each, extracted ota_core and trim_dac. Shares are of the mean square of the mismatch
part. The groups are drawn independently, so with 20 samples their shares need not add to 100 %.

================================  ===================  ================  ===================
Source                            Typical, 20 samples  Slow, 20 samples  Typical, 60 samples
================================  ===================  ================  ===================
First-stage loads                 1.935 mV, 81.6 %     1.944 mV, 84.2 %  1.679 mV, 81.0 %
Input pair                        0.607 mV, 8.0 %      0.548 mV, 6.7 %   0.754 mV, 16.3 %
Second-stage NMOS                 0.037 mV             0.037 mV          below 0.1 %
Trim DAC, all units and switches  0.003 mV             0.003 mV          below 0.1 %
Bias, gain network, others        below 0.006 mV       below 0.006 mV    below 0.1 %
CMFB (all of it)                  below 0.001 mV       below 0.001 mV    below 0.1 %
Sum of the groups                 2.029 mV, 89.6 %     2.020 mV, 91.0 %  1.841 mV, 97.4 %
Total, mismatch part              2.143 mV             2.118 mV          1.866 mV
================================  ===================  ================  ===================

The nominal offset is -0.136 mV at typical and -0.155 mV at slow, and the worst sample is 15
(-5.018 and -5.052 mV). The first-stage loads set the untrimmed offset. Each load has 42.5 um2
of NMOS against 180 um2 of PMOS for each side of the pair, and the kit's threshold coefficient is
7 mV um for the hv NMOS against 4.5 mV um for the hv PMOS, so a load's threshold spreads about
three times as far as the pair's. The loads' gm, about 0.6 of the pair's, refers it to the input.
The trim DAC adds 3 uV at code 32, and the calibration switches, the CMFB and the comparator
nothing that shows.

The doubling of the spread seen in CI came with a new draw, not with the redrawn loads. In both
layouts each load is extracted as ten single fingers of 4.25 um by 1 um, so the mismatch model
sees the same devices, and it models no gradient that the common centroid cancels. The layout of
ota_core drawn by the scripts of 5ac37e5, with today's drawn DAC (``run --corner typical
--old-layout ota_core=5ac37e5``, 7ab8d6e, 20 samples), gives 1.616 mV rms (loads 1.515 mV,
pair 0.840 mV) and a worst of 3.575 mV. Four draws of 20 give 1.48 to 2.14 mV rms over the two
layouts. The calibrated codes of CI (10 to 45) stay inside the trim range. With the schematic of
ota_core (``--core-schematic --totals``), where each load is one device with m=10 and draws one
width and one length, the rms is 2.66 to 3.18 mV over the four corners.

Common-mode error
~~~~~~~~~~~~~~~~~

Same runs as above.

==============================  ===================  =================  ===================
Source                          Typical, 20 samples  Slow, 20 samples   Typical, 60 samples
==============================  ===================  =================  ===================
CMFB diode                      4.617 mV, 96.9 %     4.605 mV, 96.7 %   4.864 mV, 96.7 %
CMFB tail and its cascode       1.579 mV, 11.3 %     1.589 mV, 11.5 %   1.243 mV, 6.3 %
CMFB error pair                 1.014 mV, 4.7 %      1.015 mV, 4.7 %    1.127 mV, 5.2 %
First-stage loads               0.993 mV, 4.5 %      0.987 mV, 4.4 %    1.115 mV, 5.1 %
OTA tail and its cascode        0.527 mV, 1.3 %      0.537 mV, 1.3 %    0.554 mV, 1.3 %
Bias                            0.429 mV, 0.8 %      0.425 mV, 0.8 %    0.400 mV, 0.7 %
Sense resistors, second stages  below 0.03 mV        below 0.03 mV      below 0.1 %
Sum of the groups               5.127 mV, 119.5 %    5.119 mV, 119.5 %  5.309 mV, 115.2 %
Total, mismatch part            4.689 mV             4.682 mV           4.947 mV
==============================  ===================  =================  ===================

The nominal error is 3.519 mV at typical and 4.570 mV at slow (2.969 mV at slow_cold and
2.674 mV at fast), and sample 8 is the worst (13.749 and 14.892 mV). The CMFB diode xcmfb.xm3
(two fingers of 4 um by 1 um) mirrors its current into the loads 1 to 5.31. A threshold error in
it changes the current that the error pair must deliver to make the loads carry the pair and
DAC currents, and the pair gives that current only with a difference at its gates, which is the
output's common-mode error. The diode and the error pair carry the same 20 uA with a similar gm,
so the diode's threshold error reaches the output nearly twice over. The tail, the error pair and
the loads follow at about 1 mV each. The sense resistors carry no current while the outputs sit
at one common mode, and the second stages only shift the first-stage nodes.

The nominal part is a ratio error of the same mirror. Both diodes drawn 4.07 um wide instead of
4 um bring it to between -0.182 and 0.588 mV at the four corners, so the drawn ratio of 5.31
is about 1.7 % above what the pair and DAC currents ask for.

The fix was tried on a scratch copy of the ota_core schematic (``run --cmfb-scale K
--cmfb-diode-width 4.07 --totals --corner typical,slow,slow_cold,fast``, revision b17c296, 20
samples), against the schematic as it is (``run --core-schematic --totals``, 7ab8d6e). Scaling
multiplies the m of the CMFB tail and its cascode, of the error pair and of both diodes, so the
diode current and the loads' mirror ratio change in step and the loads keep their current. The
phase margin is from ``signoff sim CONFIG cmloop --corner typical,slow,slow_cold,fast
--samples 0`` on the scratch configurations that the script writes.

=============================  ===================================  =================  ============
ota_core schematic             Worst error, typical/slow/cold/fast  CMFB margin, fast  CMFB current
=============================  ===================================  =================  ============
As drawn                       14.81/15.78/14.21/13.95 mV           61.5 deg           40 uA
Diodes 4.07 um                 11.55/11.90/11.32/11.18 mV                              40 uA
CMFB times 4                   10.79/11.79/10.20/9.92 mV                               160 uA
CMFB times 2, diodes 4.07 um   9.18/9.54/8.97/8.81 mV               60.6 deg           80 uA
Same, another draw (--seed 2)  6.09/6.32/6.18/6.35 mV
CMFB times 4, diodes 4.07 um   7.50/7.88/7.29/7.13 mV               54.3 deg           160 uA
=============================  ===================================  =================  ============

Neither the width nor the scale alone is enough. The CMFB at twice its size with both diodes
4.07 um wide (tail and cascode m=8, error pair m=8, diodes w=4.07u m=4) keeps every sample of
both draws under 10 mV at every corner, with 0.46 mV to spare on the worst (slow sample 2 of
the default draw). It adds 169 um2 of gate area (about 0.4 % of the cell before rings and
spacing) and 40 uA from vdd: the driver bench at typical without mismatch (``signoff sim
build/offset_budget/cm_cmfb_x2_diode_4.07u_typical.toml driver --corner typical --samples 0``)
gives 2.287 mW against 2.152 mW, start-up in 0.054 us, a settled error of 0.17 mV and the same
gain of 1.9971. Its CMFB loop crosses at 12.4 MHz at fast against 13.7 MHz. At four times the
size the error pair's gate capacitance on the sense node takes the fast margin to 54.3 degrees,
below the 55-degree row, so that step needs larger sense capacitors and new loop runs. These are
schematic runs. The drawn core would need four diode fingers in the load array's row.

PSRR of slow sample 11
~~~~~~~~~~~~~~~~~~~~~~

The psrr bench runs at the fixture's code 32. Runs: ``signoff sim signoff/mace_driver.toml psrr
--corner slow --samples 20`` with and without ``--at code=19``, and ``--samples 0 --at
code=...``, at revision 8cda5c5 (extracted ota_core and trim_dac unless named). The swaps use
copies of signoff/mace_driver.toml under build/offset_budget without the [[cell]] entry of one
drawn cell, whose schematic is then simulated.

======================================  ================  ================
Slow, PSRR at 1 MHz / 10 MHz            Code 32           Code 19
======================================  ================  ================
Sample 11                               74.30 / 57.48 dB  81.75 / 54.15 dB
Worst of 20 samples                     74.30 / 57.48 dB  73.54 / 54.05 dB
No mismatch, both drawn                 77.77 / 60.11 dB  77.08 / 55.24 dB
No mismatch, DAC drawn, core schematic  78.32 / 60.60 dB  74.45 / 55.08 dB
No mismatch, core drawn, DAC schematic  92.80 / 79.90 dB  73.05 / 58.98 dB
No mismatch, both schematic             96.20 / 90.71 dB  71.34 / 59.01 dB
======================================  ================  ================

Two terms of the trim DAC set the PSRR, and neither is sample 11's own. Each unit couples the
supply ripple into the node that its switch selects, more so with frequency (on the schematic at
code 0, 88 dB at 1 kHz and 63.4 dB at 1 MHz, ``curve_psrr --schematic``), so the split of units
between trimp and trimn sets a code-dependent term. On the schematic it cancels at code 32
(96.2 dB) and gives 71.3 dB at code 19 and 63.4 dB at codes 0 and 63. The drawn DAC adds a term
that does not depend on the code: its tail wires run over the DAC's n-well at vdd, and the
extraction gives bit 5's tail 26.2 fF to vdd against 42.2 fF for the tails of bits 0 to 4
together, which at code 32 puts 16 fF more on trimn. With it the nominal PSRR at code 32 is
77.8 dB and falls at 20 dB a decade from about 5 kHz (123.4 dB at 1 kHz, 97.6 dB at 100 kHz).
The two terms cancel near code 24 (84.4 dB nominal) and add toward the rails (71.2 dB at codes 0
and 63, 72.4 dB at code 10, 77.4 dB at code 45).

Sample 11's 74.3 dB at code 32 is the drawn DAC's fixed term with the sample's mismatch on top.
At its calibrated code 19 the code-dependent term opposes both, and its PSRR at 1 MHz rises to
81.7 dB, while at 10 MHz it falls to 54.2 dB. Over the 20 samples at code 19 the worst figures
are 73.5 dB (sample 2) and 54.1 dB (sample 3), against 74.3 and 57.5 dB at code 32. All are far
above the 40 and 20 dB rows, but the bench's figure at code 32 leaves the code-dependent term
out. Balancing the tails' wiring over the well would remove the fixed term. That was not tried.

Programmable gain
-----------------

Branch switches
~~~~~~~~~~~~~~~

Each branch switch is an sg13_hv transmission gate (NMOS 4 um by 0.45 um, PMOS 4 um by 0.4 um)
at the summing node, where it sees only the common mode. Its resistance, from an operating
point with 10 uA through the gate at vocm = 1.2 V, is 567 ohm at typical, 982 ohm at slow, 638
ohm at slow_cold and 373 ohm at fast, and 488 to 919 ohm at slow_cold over vocm from 0.9 to
1.5 V. That is 1 to 3 % of a 30 kOhm branch, and the replica in series with rin cancels it from
the ratio. The input units are 114.33 um long against the feedback units' 115.1 um, so that
two in parallel with the 50 ohm source make a quarter of a branch (14.81 kOhm against
14.91 kOhm at typical).

The NMOS carries nearly all of the switches' current near vocm. With the replica's NMOS gates
on vss (the planted fault gain_replica_off), its PMOS alone passes the input, and the gain at
gain 4 falls to 0.25 at typical and 0.07 at slow_cold (``signoff sim`` of noise_g4 on a
patched copy of revision 9380575), because the body effect lifts the PMOS threshold with its
n-well at vdd and its source near 1.2 V.

Held input during calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held-input rows compare the code after a search or six windows with the code that the
track bench finds from operating points with the input at vocm. Without mismatch that code is
31 at typical, while the driver's own search ends on 32, because codes 31 and 32 lie equally
far from zero. A fault that left branch a closed during cal would shift the residual by about
0.7 of a step at gain 1 with 0.8 V held, which moves the search from 32 to 31 and stays within
one of the reference, so the held-input rows cannot catch it. The network's planted fault
therefore takes the replica, whose loss the gain rows catch at every corner.

Track bench's search mode
~~~~~~~~~~~~~~~~~~~~~~~~~

benches/track.py runs the power-up search with a held input for the held-input rows of the
driver (``--search``). The first runs of its tracking mode with a held input ran the search
instead, because the text of the own-code deck was kept in a local variable named search,
which hid the mode's parameter. The deck text now has its own name.

Model transient without its parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench built its transistor transient from benches/thd.sp with the include lines
removed. When the gain network came in, thd.sp became a title, the gain and an include of
benches/thd.inc, so the model's deck lost the sources and the parameters code, fsig and apk,
and ngspice stopped on "Undefined parameter [code]" at typical and slow (revision 81e7bec).
The bench now reads thd.inc at the gain of its --gain option, so that its transient is the
THD testbench of that gain. At gain 2 and typical it gives -106.63 dBc, as the thd bench does.

Noise shares of drawn units
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model ranked its noise sources by flat element, while it grouped the HD3 shares by
schematic device. Each drawn unit of the core's loads (xota.xm3, xota.xm4) then ranked below
the input resistors, although each device carries 0.13 of the noise power at typical. The
noise shares are now grouped as the HD3 shares are, and written to shares_noise.csv.

Test tolerance of noise densities
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pytest.approx adds an absolute tolerance of 1e-12, which passes any two densities in V^2/Hz
or A^2/Hz. A test of the model's input noise still passed with 4kT halved. The model's tests
of small quantities now set abs=0.

Track bench without the gain pins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The analog top gained the branch enables rf_half and rf_quarter with the gain network, but both
decks that benches/track.py writes still placed mace_driver with the old pin list, and its
search deck set no parameter gain for the fixture's gain sources. The search deck now passes the
fixture's rf_half and rf_quarter, the track deck passes the logic's, and both take the gain from
SIGNOFF_GAIN or the --gain option, 2 unless set. Any value but 1, 2 or 4 fails.

Layout of gain_network
~~~~~~~~~~~~~~~~~~~~~~

layout/gain_network.py draws the gain network from the kit's rppd, nmosHV and pmosHV PCells
through layout/pcells.py (68.8 um by 149.7 um). The 20 rppd units of both sides lie in one row
of vertical stripes at a 3 um pitch, with a dummy unit at each end whose heads are tied to the
substrate guard ring at vss. Each input resistor and each feedback branch is a pair of units
mirrored through the centre of the row, so every group's centroid sits on the centre. From the
centre outwards the pairs are branches a and b, the input resistors and branches c and d, with
the p and n sides taking turns (p n n p). The 32 switches sit above the array in four blocks
mirrored about the axis, every gate vertical, the PMOS of each side nearer the axis in a well
of their own at vdd. Metal2 channels below and above the array carry every net between the
units and the switches, and a p-side net left of the axis shares its track with its n-side
twin, so that the two sides' wires are mirror images. DRC passed on the first cut, and LVS
matched 52 devices and 14 ports with the two shorted dummies left out.

The first unit-bench run on the extracted network stopped with a singular matrix and then
"timestep too small" in the transient operating point. Magic gives each rppd body a net of its
own that only capacitors reach (about 30 fF to vss and 1.4 fF to each neighbouring body), which
leaves the operating point undefined. These 22 nets hold 704 of the 937 fF, so their
capacitors cannot be left out. layout/sim_netlist.py now shunts every net that only capacitors
reach with 1e15 ohm to ground, as signoff's own extraction does, and it leaves out an rppd
whose ends and body share one net.

``signoff sim signoff/mace_driver.toml loop loop_g1 loop_g4 thd --corner typical --samples 0``
at revision 7ee75f3, against a copy of the configuration without the network's layout:

=========  ================  ================  =================  =================
Bench      pm_deg extracted  pm_deg schematic  ugf_mhz extracted  ugf_mhz schematic
=========  ================  ================  =================  =================
loop       70.70             70.92             13.17              13.22
loop_g1    65.82             66.91             19.11              19.21
loop_g4    76.77             76.51             8.18               8.19
=========  ================  ================  =================  =================

THD was -106.63 dBc either way. The extracted network adds about 310 capacitors and 22 nets to
every bench, and a thd run took 50 to 55 s of CPU against 46 to 49 s with the schematic.
