=============================================
speckcentroid design notes
=============================================

1. Photodiode
=============

The bench photodiode is the kit's ``sky130_fd_pr__photodiode`` (n-well to
substrate), 102 um square (area 10404 um2, perimeter 408 um). Its capacitance
and dark current were read from an AC and an operating-point run of the
covered diode alone (tt models, ``.option gmin=1e-15``).

The following table gives the figures.

======================  ==========  ==========  ==========
Quantity                0 C         27 C        70 C
======================  ==========  ==========  ==========
Dark current at 0.21 V  0.0084 pA   0.62 pA     159 pA
======================  ==========  ==========  ==========

The capacitance is 1.04 pF at 0.15 V, 1.01 pF at 0.21 V and 0.97 pF at 0.28 V
(27 C), which covers the photodiode node from 1 nA to 10 pA. Note that
ngspice's default gmin (1 pS) adds about 0.2 pA to every junction at this
bias, more than the true dark current at 0 C, and more at the dark copies'
drains (section 3.13). Every sign-off configuration therefore sets gmin to
10 fS.

2. Winner count against the code
================================

With the 1 nA reference at 8.0 px the codesweep bench (``signoff sim
signoff/speckcentroid.toml codesweep --corner tt,ss_cold,ff_hot``, extracted
core) gives the counts below. The count never rises with the code, code 0
gives 16 winners, code 15 one, and the final code lies at least four codes
inside the three-winner window.

The following table lists the winner count at each code.

=======  ====  ====  ====  ====  =====  =====  =====  =====  ==========
Corner   0     1     2     3-10  11     12     13     14     15
=======  ====  ====  ====  ====  =====  =====  =====  =====  ==========
tt       16    3     3     3     3      3      1      1      1
ss_cold  16    3     3     3     3      3      3      3      1
ff_hot   16    5     3     3     3      1      1      1      1
=======  ====  ====  ====  ====  =====  =====  =====  =====  ==========

The window therefore runs from code 1 to 12 at tt, 1 to 14 at ss_cold and
2 to 11 at ff_hot. The calib bench's search, which starts from discharged
photodiodes, finds codes 12, 14 and 10 and applies 7, 8 and 6 (clean-clone
CI run of commit f3fa3da).

A reference between two pixels never gives three winners at 7.5 px, and its
count never falls below two up to code 15 at any corner, so the search keeps
every trial bit and applies code 8 (``signoff sim signoff/speckcentroid.toml
codesweep --corner tt,ss_cold,ff_hot --at reference=7.25,7.5,7.75``,
extracted core, with the holds of section 3.31). The following table gives
the codes at which each count is seen.

=======  =========================  =================  =========================
Corner   7.25 px                    7.5 px             7.75 px
=======  =========================  =================  =========================
tt       4: 1-2, 3: 3-6, 2: 7-15    4: 1-3, 2: 4-15    4: 1-2, 3: 3-6, 2: 7-15
ss_cold  4: 1-2, 3: 3-6, 2: 7-15    4: 1-4, 2: 5-15    4: 1-2, 3: 3-6, 2: 7-15
ff_hot   4: 1, 3: 2-5, 2: 6-15      4: 1-3, 2: 4-15    4: 1, 3: 2-5, 2: 6-15
=======  =========================  =================  =========================

Code 0 gives 16 winners at every position. The applied code 8 therefore sits
seven codes inside the codes that give 2 to 4 winners.

3. Design failures
==================

Each failure met while building the first cut is listed with its cause and
fix.

3.1 Photodiode cascode in triode
--------------------------------

The pixel mirror was first a stacked-diode cascode. At 1 nA its input
branch dropped 1.6 V, the drain of the photodiode cascode sat at 0.18 V,
level with its source, and the cascode no longer held the photodiode node.
The output cascodes now take their gate from vcas and the input branch is a
single diode, which leaves 0.47 V across the upper mirror device at 1 nA at tt
and 0.23 V at ss_cold.

3.2 Dummy cells drew 295 uA
---------------------------

The end dummies had their flow transistor's drain at vdd and source at vss.
Their sense node floated up to 1.08 V and each flow transistor conducted
about 150 uA. The dummies now hold out and c at vss, so the flow transistor
has no voltage across it.

3.3 Three-winner window at the top of the code range
----------------------------------------------------

With the replica equal to the ring's resistors, the 1 nA reference gave three
winners only from code 11 to 15. The search then found 15 and the mid-window
code (8) gave five winners. The replica is now W/L = 0.42/4, a tenth of the
resistor's, and the window spans codes 3 to 15.

3.4 Level follower oscillated
-----------------------------

The first follower was a five-transistor amplifier driving the sink of the
replica source. Both of its nodes were high-impedance, the loop had 80 dB
of gain with poles near 2 kHz and 30 kHz, and the phase at crossover was
-202 degrees. In transient it ran as a relaxation oscillator at code 8, and
the calibration cost 430 time points a clock cycle. The pair now has diode
loads, the sink mirrors the output diode four times, and the tail is switched
with the DAC at half its current, so the pair stays balanced at every code.
The dominant pole sits on vres. The loop bench gives 77 to 81 degrees at tt
(``signoff sim signoff/speckcentroid.toml loop --corner tt``, schematic).

3.5 Follower offset
-------------------

With L = 1 loads the follower had 29 dB of loop gain and 4 to 6 mV of
systematic offset. L = 4 loads and sinks raise the gain to 35 to 37 dB and
leave 2.3 mV at code 8 and 1 nA (``signoff sim signoff/speckcentroid.toml
level --corner tt``, schematic). At code 1 the offset is 15 mV,
because the half-unit tail device of bit 0 (L = 8) does not give exactly half
a unit. Code 1 is never the final code of the search at tt.

3.6 Time step held at the print step
------------------------------------

ngspice caps the time step at the print step when no maximum is given. The
benches printed every 2 us, so a 10 pA settle run took 25 minutes at 500
points a millisecond. Each transient now gives its own maximum step (20 us
where a settling time is measured, 100 us elsewhere).

3.7 Supply ramp stalls at ss_cold
---------------------------------

With the supply ramped from zero, ngspice stopped advancing at ss_cold (0 C,
1.62 V) and every run at that corner timed out after 30 minutes, while the
same circuit from its operating point at full supply runs in about a minute.
The benches start from the operating point at full supply, and the reset
release is taken as power-up. The ramp bench (bench/ramp.sp) shows the
supply coming up from zero.

The stall sets in between 8 us and 15 us of a 100 us ramp, with the supply
between 0.13 V and 0.24 V, and only with the reference beam on. Eight option
changes (gear integration, rshunt, a 1 ms ramp, gmin, abstol, reltol, itl4,
the logic left out) did not make the lit run finish. The bench bias was then
an ideal 50 nA source, which forced its current into ibias at vdd = 0 and
held that node a diode drop above the supply. The ramp bench now feeds ibias
from a self-cascode PMOS mirror from vdd whose 50 nA reference needs about
0.1 V of headroom, so ibias stays at 26 to 30 mV while vdd is 0.18 to 0.22 V
(50.0 nA at full supply at every corner). The lit run at ss_cold still
stopped (``signoff sim signoff/speckcentroid.toml ramp --corner ss_cold
--at tlight=0``), so the bias was not the cause.

A plain ngspice trace with the largest step set to 1 s showed the time step
falling to 2 to 7 ps at 13.709 us (vdd 0.222 V) on node pd8. One pixel's
input path alone (photodiode, cascode and mirror) stopped at the same
photodiode voltage, -0.290 V, and so did the schematic core. Swept alone at
0 C, the kit's photodiode junction shows its charge jumping by 15 fC at
0.290 V of forward bias, half the sidewall's built-in potential, where its
capacitance law changes form (10 fC at 0.267 V at 27 C, 1.6 fC at 0.231 V at
70 C). With the supply off and the beam on at 0 C, the centre pixel floats
to 0.297 V of forward bias, and on its way back Newton iteration cannot
cross that jump. At tt and ff_hot the lit nodes never reach it, which is why
the lit ramp always ran there. Holding the pixel cascodes off until the
supply reached 0.9 V only moved the stop to the moment they turned on.

The ramp bench now starts every photodiode node at 0 V, as when the beam
and the supply are switched on together. The centre pixel then reaches at
most 27 mV of forward bias before the mirror holds it, and the lit ramp
runs at every corner (63 s at ss_cold) with 37 cycles and 3 winners
(row ramp_lit_winners, with the four-trial search of that time). A beam that is on long before the supply comes up,
which leaves the lit photodiodes at their open-circuit voltage at 0 C,
cannot be simulated with the kit's junction in ngspice 45, and no row
covers that case.

3.8 Operating point on a ramped supply
--------------------------------------

The level bench's operating points were taken with the supply's value at
time zero, which was 0 V, so every figure read about 1e-15. The supply now
carries its DC value.

3.9 Comparator and bias mirrors
-------------------------------

A first comparator pulled both inverters down through one shared footer.
Its output low level followed the footer node up to 0.77 V at ff while the
comparator was parked. The first stage now has its own footer and a small
hysteresis current, and the output inverter's pull-up is fed by a 1/20 copy
of the flow, which caps its crowbar current near 0.5 nA. Plain L = 4 bias
mirrors ran 6 to 9% high because of the nfet's drain-induced barrier
lowering, so every bias mirror is a self-cascode.

3.10 Dark-copy mismatch at 70 C
-------------------------------

Twenty fixed-seed samples of the typ bench at ff_hot (``signoff sim
signoff/speckcentroid.toml typ --corner ff_hot --samples 20``, schematic) put
0.40 of the samples within 0.5 px at 100 pA and 0.50 within 1 px at 10 pA,
with two to seven winners. At 70 C each pixel path carried 160 pA of dark
current through its mirror, and a separate W/L = 1/4 sink took a copy off
again, so two mismatched copies of a current larger than the spot decided the
winners. The dark current is now taken off on the photodiode node by one
self-cascode pfet copy per pixel (lower device 4/10), so the mirror carries
the light alone and the sum needs no dark copies.

3.11 Dark copy aimed low by width
---------------------------------

The first reference device was drawn 5% wider than the pixel copies, to aim
every copy below the dark current. In plain ngspice runs at ff and 70 C the
copy moved from 1.00 to 0.995 of the dark current, and a 12% wider reference
moved it by 1.3%. Both widths lie in the same model bin (3 to 5 um), whose
width terms almost cancel in weak inversion. The lower devices are now equal,
and the aim comes from the upper devices. The reference's wide 8/0.5 device
saturates its lower device (drain at about 5 UT), while the pixel's 1/2
device leaves it near 2.3 UT. Six seeds of eight copies with the kit's
mismatch models gave a mean of 0.943 of the dark current, a largest copy of
0.990 and 1.4% spread between copies at ff and 70 C (0.919, 0.976 and 2.2% at
tt and 27 C).

3.12 Sense and flow loop oscillated
-----------------------------------

With the sense device grown to W/L = 2/4 for matching, the winning cell's
loop oscillated near 1 MHz during the calibration at ff_hot. The larger gate
on c pushed the second pole down to the crossover of the sense node, and an
AC run with the loop broken at the flow gate gave -29 deg of phase margin at
1 nA and code 8. The calibration then cost 7,500 time points a millisecond
and the typ run took 6 minutes in place of 10 s. A 15 fF MOS capacitor on
the sense node gave 90 deg, but slowed the 10 pA sub-pixel steps, and the
position bench at 10 pA failed because the winners of the 7.75 px hold
changed 20.6 ms after the step, inside the last quarter of its 27 ms hold.
The sense device is back at 1/2 (and the level diodes with it), and the
capacitor is an nfet_01v8_lvt of 1/0.5, about 4 fF. The same hold then
settles 9.6 ms after the step (``signoff sim signoff/speckcentroid.toml
position --corner tt --at ipeak=10p``, schematic).

3.13 Junction gmin charged unlit photodiodes
--------------------------------------------

ngspice places gmin across every junction. With its default of 1 pS, the
drain of each pixel's dark source added about 1.6 pA into the photodiode
node at tt, more than the true dark current of 0.62 pA. The unlit pixels'
nodes charged up to 0.97 V, where a pixel that the spot later reaches must
first discharge 0.7 V. The channel benches now run with gmin at 10 fS (the
[spice] options of each sign-off configuration), which adds 16 fA at 1.6 V,
and the same nodes sit near 0.43 V, about 0.09 V above the covered
photodiode's node, because their cascodes carry only the 6% residual of the
dark current (operating point of the typ bench at tt, schematic, gmin at
1 fS). At 1 fS the level bench's operating points at tt and 0 C converged
to false states (vsink at 0.15 V, tracking ratio 0.16), and 10 fS is the
smallest value tried that converged there.
A 20-sample run of typ at 10 pA and tt with the default gmin (and the
intermediate 2/4 sense device) put only 0.79 of the samples within 1 px,
with lone winners on the far side of the ring. Each unlit sense node then
received about 3.5 pA of gmin current from the mirror's output junctions.

3.14 Search window beyond code 15
---------------------------------

The replica of W/L = 0.42/4 lay in another model bin than the ring's 1/1
resistors, and every trial of the search gave three winners, so the search
ended on 15 at every corner. The replica is now eight copies of the ring's
1/1 resistor in series. Stacks of four and six still gave three winners at
code 15, sixteen put the window's upper edge at code 5. With eight, and
with the schematic core and level diodes of 2/4 of that step, the codesweep
bench gave the window from code 1 to 10, 11 and 12 (ff_hot, tt, ss_cold) and
one winner at code 15 (``signoff sim signoff/speckcentroid.toml codesweep
--corner tt,ss_cold,ff_hot``). Section 2 gives the present window.

3.15 First trial before the photodiodes had settled
---------------------------------------------------

With every photodiode node discharged at reset release, the first trial
(code 8) read one winner at every corner, because the reference pixels took
about 1.2 ms to charge up, and the search ended on code 7. The settle wait
is now 10 cycles, and its counter has four bits. The search then takes 37
of the 40 cycles.

3.16 Covered photodiode discharged at full supply
-------------------------------------------------

With pdark held at 0 V at full supply, its cascode pulled vdark down to
0.72 V at tt, every dark copy turned fully on, and the unlit photodiode
nodes were driven to about 1.5 V. From there they discharge only at their
net dark current, which takes seconds at tt. The search then found code 13
from pixels that were still high, and a spot at 2.0 px gave one winner. A
100 us supply ramp from zero (plain ngspice, tt and ff_hot) leaves vdark at
vdd while the covered photodiode charges, and nothing overshoots. The benches
that calibrate therefore start with vdark at vdd and every photodiode node
at 0 V, and the ramp bench shows that state arising from a supply that
comes up from zero at every corner, its photodiode nodes starting at 0 V
and its bias fed from a PMOS mirror that follows the supply (section 3.7).
No circuit holds the copies off if the
covered photodiode is discharged while the supply is already up (a glitch on
the photodiode, not a power-up). That case is not covered by a row.

3.17 Level tracking at 70 C
---------------------------

Each pixel's dark copy aims about 6% low, so 16 residuals of 8.4 pA (134 pA
in all) reached the sum at 70 C against 320 pA of light for a 100 pA spot.
The level bench gave a tracking ratio of 0.853 at ff_hot and at the 70 C
crossings. cal_dac now mirrors one more pixel-sized dark copy off the sum,
and the ratio is 1.028 at ff_hot and 1.002 at tt (``signoff sim
signoff/speckcentroid.toml level --corner ff_hot,tt``, extracted core).

3.18 Recovery after calibration at 10 pA
----------------------------------------

Without a dark current of 0.6 pA in each pixel path, an unlit pixel that
held the 1 nA reference keeps decaying as C*n*UT/t far longer, and the 13
such tails still moved the level sum by several percent after 60 ms at
10 pA. In three of 20 mismatch samples at tt an edge winner changed between
62 and 68 ms, inside the last quarter of the 72 ms hold, and the run failed
as unsettled. The typ bench now holds 12 ms + 1.2 nA/ipeak ms after the
reference goes off (132 ms at 10 pA).

The same cause showed in the position bench at ss_cold and 100 pA. The
pixels near 2.0 px had sat unlit since power-up, and after the jump from
13.0 px the winners changed 10.4 ms into the 12 ms recovery hold. The
position and settle benches now wait 8 ms + 1.2 nA/ipeak ms (20 ms at
100 pA), and the position bench gives 0.25 px at ss_cold from 10 pA to 1 nA
(``signoff sim signoff/speckcentroid.toml position --corner ss_cold``,
extracted core).

3.19 Layout
-----------

Guard rings laid on top of each other gave about 1,100 contact-spacing
errors (licon.2), because the contacts of two rings do not line up. The rings
now stand 0.5 um apart and local-interconnect straps join them. Metal-1 jogs
round the ends of the gate strips sat 0.09 to 0.115 um from the source and
drain strips (m1.2); they moved 0.4 to 0.45 um from the strip centre. When
the sense device went back to 1/2, the narrower row brought the c riser onto
the vsink via (ports vsink and vss shorted through the sink) and the c strap
onto the pg riser (m2.2). Both positions are now taken from the devices
that they must clear.

3.20 Bench comparisons in a control block
-----------------------------------------

In an ngspice control block ``>`` redirects output to a file. The first core
bench wrote a file named ``half`` and printed -1 winners. Comparisons there
use ``gt`` and ``ge``.

3.21 Sign of the dark ratio
---------------------------

The bias bench took the covered photodiode's current with the wrong sign, so
its dark ratio printed negative at every corner. It now reads the current
into the junction.

3.22 Ring law of the model in moderate inversion
------------------------------------------------

The first model took the active resistors and the replica as exponentials.
At the calibrated codes the replica carries up to 80 nA and each ring
resistor up to 130 nA with vres - c near 0.65 V, which is moderate
inversion, and the exponential fit missed the block simulation by up to a
factor of 1.8. The model's three-winner window ended at code 10 against 12
on transistors, so its search applied code 5 in place of 6. The resistors
and the replica now follow the EKV law with a source coefficient, fitted
over the band of vres - c that the replica spans in the DAC sweep (0.8%
r.m.s. error), and eight devices in series are one device of an eighth of
the specific current. The window is now 2 to 12 and the applied code 6,
against 1 to 12 and 6 on transistors. The model's vres for the reference
at code 6 is 1.047 V, the transistor channel's 1.046 V (operating points at
tt). At code 0 the model gives 5 winners against 16, because the DAC's
leakage at code 0 reads below zero in the block run and the model takes
1 fA. The search never applies codes 0 and 1 with the reference beam.

3.23 Side winners decided by one percent of the lateral current
---------------------------------------------------------------

With the reference calibration right, the model still lost the side winner
at 7.25 and 7.75 px and 100 pA. The operating points of both views at
7.25 px show why: the lateral currents into cell 6 are 132 nA and 123 nA,
and its flow of 11.35 nA (transistors) stands 1.75 nA above the comparator
threshold, so an error of 1% in one lateral current or 0.2 mV in c decides
the cell. Four parts of the model were wrong at that level: the sense
device ignored its drain (the winners' c differed by 0.6 mV), its slope
factor was held constant from 10 pA to 2 nA (1.36 to 1.49 in the kit), the
level was a separate exponential fit, and the follower's offset was one
mean value (4.3 mV, against 3.4 mV at code 6 and 100 pA). The sense device
now has a drain coefficient (0.007) and a slope factor n(1 + kx), the level
diodes are three sense devices, the follower's offset follows the level and
the odd codes' half-unit tail (0.2 mV residual at code 6), the sink has its
output conductance, and the node capacitances come from an AC run of the
cell. The winner sets then agree at all seven positions at 100 pA, 300 pA
and 1 nA.

3.24 Quadratic slope law with a false operating point
-----------------------------------------------------

A slope factor written as exp(x(1 - kx)/(n UT)) turns down beyond
x = 1/2k. Once each inner node had a leak of 1 fS, the operating point put
the level node at 3.5e9 V, where the diodes no longer conduct, and every
calibration ended with 16 winners. The law is now ln(1 + kx)/(k n UT),
which rises for every x, with the same 0.47 mV largest error.

3.25 Comparator threshold from a DC sweep
-----------------------------------------

The fit took the comparator's thresholds from a DC sweep up and down. A
downward DC point may settle on either branch, and one run gave 9.745 nA
both ways. A triangle of flow current at 2 nA/ms in a transient now gives
9.81 nA rising and 9.36 nA falling at tt, and the model uses the mean.

3.26 Model and transistors at 10 and 30 pA
------------------------------------------

At 10 pA and 30 pA the transistors' position bench had two winners at 7.25
and 7.75 px and the model three (``make sweep`` of commit 2c14f86, four of 35
points, 0.50 px). With the model bench comparing all five intensities, the
model's run also failed the settle check at 10 pA, because its third winner
at 7.75 px came in 25.5 ms into the 27 ms hold. Two causes were found and
mended, each confirmed by ``signoff sim signoff/speckcentroid.toml model
--corner tt`` (extracted core, schematic periphery).

The first was the level at low light. At 7.25 px and 10 pA the operating
points of both views (schematic core, code 6, plain ngspice at tt) agreed to
0.25 mV in every c, but the model's level sat 0.8 mV low and its vres 1.1 mV
low, so the side cell's flow was 10.6 nA against 8.5 nA on transistors. The
residual that the model took off the sum was the small difference of two
427 pA currents, the level fit ignored it, and each pixel mirror's sum output
adds about 30 fA of junction leakage. The level's diode count and residual
are now fitted together from the DAC block down to 3.2 pA, and a zero-light
run of the cell gives the sum output's own leakage. The model then agreed at
all 35 points.

The second was the comparator's hysteresis. The model switched every cell at
the mean threshold (9.59 nA), while the transistor comparator switches at
9.81 nA rising and 9.36 nA falling, so a side cell's state depends on the
path that the spot takes. The model's output now feeds back on its threshold
by the fitted hysteresis. With the first 100 kOhm output resistance the
latch's 1 ns loop drove the time step to picoseconds, and the output now
drives its 10 fF load through 100 MOhm (about 1 us).

The side cells of the model still end close to their thresholds (9.83 nA at
7.75 px and 100 pA against 9.81 nA rising, 9.21 nA at 7.25 px and 30 pA
against 9.36 nA falling), so an error of 1 to 2% in a lateral current can
still flip one. Section 3.23 gives the reason.

The sweep records (``make sweep``, doc/sweep/) take each point as a DC
operating point of the model, swept up from 2.0 px with the code held. At
the code of that time (6) they still gave three winners at those four
points, where the transistors' transient bench gives two, because the DC
sweep and the bench reach a side cell near its threshold from different
states. At the code that the search of section 3.35 applies (7) the records
agree with the transistors at all 35 points. The model bench runs both
views through the same transient deck.

3.27 Count table of the logic bench
-----------------------------------

The logic bench first took its count-against-code table from one operating
point per code. From a fresh start the model settles on states that the
search never reaches: 16 winners at code 1 with the reference at 8.0 px,
and at twice the ring's conductance at codes 3, 7, 8 and 9, so that table
expected final code 5 where the search, which sees one winner at code 8,
applies 2. The table now comes from 16 copies of the bench, each following
the search's own path to its code and read just before the logic latches
that trial.

3.28 Shared probe node in the fit deck
--------------------------------------

The AC run that gives the cell's node capacitances first used a second ring
cell whose flow drain shared the node out with the probe of the flow sweep.
Its flow current entered that probe, and the flow fit went to the edge of
its bounds (n of 3.0). The second cell's flow drain now goes to vdd.

3.29 Slang front end for the flow
---------------------------------

Yosys's own SystemVerilog reader stops at the size casts (5'(x)) of
rtl/wta_cal.sv. The flow reads the RTL through the slang front end built
into Yosys (SYNTH_HDL_FRONTEND = slang), and the RTL is unchanged.

3.30 Search on a reference between pixels and under mismatch
------------------------------------------------------------

The search kept a bit only while three cells won. A reference between two
pixels gives four winners or two and never three, so at 7.5 px and tt it
cleared codes 8 and 4, kept 2 and 3 and applied code 2, one code from the
lower edge of the codes that give 2 to 4 winners. Under mismatch a side cell
of a centred reference is decided by 1 to 2 nA of flow, the difference of
two lateral currents of 120 to 130 nA, so one side cell can drop out at a
low code. In 20 samples with the reference at 8.0 px the search applied any
code from 1 to 8, and one sample at ff_hot found no three-winner code at all,
applied code 1 and left a lone winner at cell 15.

The codesweep bench was run for 20 samples at tt and ff_hot with the
reference at 7.0, 7.25, 7.5, 7.75 and 8.0 px (``signoff sim
signoff/speckcentroid.toml codesweep --corner tt,ff_hot --samples 20 --at
reference=7.0,7.25,7.5,7.75,8.0``, extracted core, schematic periphery,
before the holds of section 3.31). In the 184 samples that settled, code 1
gave 3 to 5 winners, so the lower edge of the 2-to-4 range lies at code 1 or
2, while the count fell below two anywhere from code 4 to beyond code 15.
With the search replayed on the counts of every settled sweep (those samples
and the ten runs without mismatch), a bit kept at three winners left the
applied code on or outside the range's edge in 17 of 194 sweeps, and a bit
kept at two winners left every one at least one code inside. The search now
keeps a bit while at least two cells win. No new DAC range was needed, and a
floor of 3 on the applied code would put it on the upper edge in three
sweeps, whose count falls to one at code 4. Section 3.35 gives the applied
code that the search's own path needs.

With this rule and (found + 1)/2 applied, the reference at 7.5 px gave
code 8 in 18 of 20 samples at tt (7 and 2 in the others) and 17 of 20 at
ff_hot (6, 6 and 2), and every sample ended with two or three winners. The
20 typ samples at ff_hot and 100 pA put 0.95 within 0.5 px (row
dark_mismatch_hot, 0.90 before), and those at tt put 1.00 within 0.5 px at
100 pA and within 1 px at 10 pA (``signoff sim signoff/speckcentroid.toml
typ --corner tt --samples 20`` and ``signoff sim signoff/speckcentroid.toml
typ --corner ff_hot --samples 20 --at ipeak=100p``). ``make mc`` runs the
calib and codesweep benches of every sample at the five references and
tables the result in doc/mc/calibration.csv.

3.31 Code sweep unsettled at codes 0 and 1
------------------------------------------

Under mismatch the code sweep failed as unsettled in 16 of 200 samples,
because the winners at code 0 or code 1 still changed 1.7 to 2 ms after the
step, in the last quarter of a 2 ms hold. At code 0 the cells carry only
their own sink, so a cell whose flow sits near the comparator's threshold
decides slowly, and the reference beam had come on with the code-0 hold, so
the photodiodes were still charging. The beam now comes on 2 ms before the
sweep starts and every code is held 3 ms.

3.32 Sub-pixel hold at 30 pA
----------------------------

On transistors at 30 pA a side cell of the position bench's 7.25 px hold
changed 8.7 ms after its step, 15 us before the last quarter of the
11.7 ms hold, as read from the model bench's transistor run at tt. The
sub-pixel holds now last 6 ms + 0.3 nA/ipeak ms (16 ms at 30 pA).

3.33 Model missing on a fresh clone
-----------------------------------

Every sign-off configuration loads the compiled model through spice.osdi,
but only ``make test`` built it, so ``make typ`` and ``make calib`` stopped
on a fresh clone with "there is no file build/speckcentroid.osdi". Every
target that runs a bench now depends on the model, the logic's library, the
Python packages and the drawn core, and CI runs ``make typ SPOT=7.4
IPEAK=100p`` from a clean build before ``make test``.

3.34 Recovery given as the benches' wait
----------------------------------------

The datasheet's recovery table gave the benches' wait (8 ms + 1.2 nA/ipeak
ms) as the recovery time, and its position table gave the calibration's
supply window at every intensity. The typ and position benches now print
recovery_ms, from done to the first winner vector that stays, and
supply_meas_ua, the mean supply over the settled last quarter of the
measured hold. The datasheet gives both as measured, beside the wait and the
worst window. Note that the spot under test is applied about 0.8 ms after
done, so a recovery at that floor means that the winners had already
reached the spot's vector.

3.35 Applied code on the search's own path
------------------------------------------

The first ``make mc`` table, with the search setting all four bits and
applying (found + 1)/2, put the applied code on the lower edge of the
2-to-4 range in three of 178 samples, all at ff_hot (7.75 px sample 13,
8.0 px samples 4 and 8), and the winners still moved after done in 12 of
200 samples. In those three the search had found 2 or 4 where the upward
code sweep kept two winners up to code 3 or 5. Coming down from a trial
with one winner, the ring keeps its lone winner about one code lower than
on the way up, so the search's edge lies below the sweep's, and half of it
lands on code 1 or 2, where the range begins. Replayed on the same samples,
the midpoint between the found code and code 2, (found + 2)/2 rounded down,
left none of the 178 on an edge. That rule ignores bit 0 of the found code,
so the search now tries bits 3 to 1 only and applies found/2 + 1. It takes
32 of the 40 cycles (2 + 10 + 3 x 5 + 5) in place of 37.

With the new search, ``make mc`` (doc/mc/calibration.csv, extracted core
and schematic periphery) gives 2 to 4 winners at done in all 200 calib
samples and the applied code at least one code inside its sample's range in
every one of the 178 samples whose code sweep settled. The other 22 code
sweeps failed as unsettled at code 0, where the ring's resistors are off and
the cells with almost no light wander for the whole 5 ms hold. They stand in
the table as misses. Code 0 is never a trial or an applied code.

3.36 Winners moving after done under mismatch
---------------------------------------------

In 12 of the 200 calib samples of ``make mc`` (10 at ff_hot, 2 at tt) a
side cell of the reference still changes state 1.4 to 7.1 ms after done, so
the calib bench counts 48 to 105 cycles for those samples. The count stays
within 2 to 4 in each (2 and 3, or 3 and 4). The side cell of such a sample
sits within its comparator's hysteresis of the threshold while the unlit
pixels and the level sum still settle from power-up. The locked cycle row is
judged without mismatch and gives 32 at every corner. A longer settle wait
would not cover a drift of 7 ms within the 40-cycle budget, and no row
judges it.

3.37 Worst error between the grid points
----------------------------------------

The position rows hold the spot on a quarter-pixel grid, where the winner
set of a centred spot never changes, so they gave 0.25 px as the worst error.
A binary winner set reads a spot in half-pixel steps, and the count falls
from three to two at a distance t from a pixel centre, so the worst error
over a pixel is the larger of t and 0.5 px - t. At code 8 a spot gives three
winners only within 0.10 px of a centre at tt, so 7.15 px reads 7.5 px. The
transfer bench steps a 100 pA spot up from 6.9 to 8.1 px in 0.05 px steps
after the calibration of the typ bench (``signoff sim
signoff/speckcentroid.toml transfer --corner tt,ss_cold,ff_hot``, extracted
core, schematic periphery). It gives 0.35 px at tt (t = 0.15 px on both
sides) and 0.30 px at ss_cold and ff_hot (t = 0.20 px). The row
``transfer_error`` holds the worst error to the specification's 0.5 px at
every corner.

3.38 Two Verilator libraries in one run
---------------------------------------

The transfer bench's stepper was first a second d_cosim library beside the
calibration logic. ngspice 45 crashed with a segmentation fault right after
the operating point, and ran with either library alone. The stepper now
shares one library with the logic (bench/transfer/transfer_cosim.sv), and
the logic's source is compiled into it unchanged.

3.39 Late decisions past a fixed hold
-------------------------------------

A spot that lands just past a transition moves a side cell's flow current
only slightly beyond the comparator's threshold, so the cell crosses late.
Under mismatch at ff_hot a third winner came 2.93 ms after its step, 0.57 ms
before the end of a 3.5 ms hold, because the stepper saw the winners through
a two-flop synchroniser and ended the hold before the change reached it.
The stepper then compared the winners at every tick without synchroniser,
never ended a hold on a tick at which they differed, and held each step at
least 4 ms, and at least 2 ms and a quarter of the hold after the last
change. In the rule comparison of section 3.42, which ran with that
stepper, ff_hot sample 1 dropped its third winner at 7.40 px 4.10 ms after
the step. The hold had not ended yet, but a decision 0.4 ms later would
have been read at the next step. Each step is now held at least 6 ms.

3.40 Message at the end of the transfer run
-------------------------------------------

The transfer deck ends its transient with ``stop when v(finished) > 0.9``,
and ngspice then prints "doAnalyses: Too many iterations without
convergence" in place of "pause requested". A plain RC deck with the same
stop, also with XSPICE bridges, prints "pause requested", and the transfer
deck prints the same convergence message when stopped at a fixed time
(``stop when time > 40m``), so the message belongs to the pause in this
circuit and not to the finished flag. A run of the same deck to a fixed end
of 113 ms, with no stop, gave the same spot and winner waveforms as the
stopped run up to its last point, apart from interpolation at the edges.
The run is therefore taken as complete when v(finished) is high at its end.

3.41 Time points printed equal
------------------------------

In the fixed-end run of section 3.40, wrdata printed two time points 1 ns
apart at 102 ms as the same number, because it writes eight significant
digits, and the measurement refused the table. The transfer deck sets
``numdgt`` to 12.

3.42 Applied code from the transfer under mismatch
--------------------------------------------------

Without mismatch the applied code 8 leaves t at 0.15 to 0.20 px, below the
quarter pixel at which the worst error over a pixel is smallest, and a lower
code widens the three-winner zones. Under mismatch the zones move both
ways, so the code was chosen from the transfer bench's share of samples
whose worst error over the whole pixel stays within 0.5 px. The present
rule (found/2 + 1) was compared with the clamps min(found/2 + 1, K) for
K = 5, 6 and 7 on the same 20 samples at tt and ff_hot (``signoff sim
signoff/speckcentroid.toml transfer --corner tt --samples 20``, then
``--corner ff_hot``, each rule on a copy of the project whose
rtl/wta_cal.sv applies it, extracted core and schematic periphery, the
stepper of section 3.39 with its 4 ms minimum hold). The nominal figures
come from the same bench at every corner without mismatch.

The following table gives the comparison.

=========  ========  ====================  ===============  ==========  ==========
Rule       Code      Nominal worst (px),   t at tt (px)     Within      Within
           applied   tt, ss_cold, ff_hot                    0.5 px, tt  0.5 px,
                                                                        ff_hot
=========  ========  ====================  ===============  ==========  ==========
found/2+1  8         0.35, 0.30, 0.30      0.15, 0.15       13 of 20    12 of 20
K = 7      7         0.30, 0.25, 0.25      0.20, 0.20       11 of 20    13 of 20
K = 6      6         0.25, 0.30, 0.30      0.30, 0.30       12 of 20    10 of 20
K = 5      5         0.30, 0.30, 0.35      0.35, 0.35       12 of 20    13 of 20
=========  ========  ====================  ===============  ==========  ==========

``make mc-transfer`` (doc/mc/transfer.csv), which runs the same samples
with the final stepper's 6 ms minimum hold, gives the present rule's 13 and
12 of 20 again, with the slowest decision 4.19 ms after its step. Pooled
over both corners the rules give 25, 24, 22 and 25 of 40. With a
share near 0.6 the sampling spread of 40 samples is about three samples, so
no clamp raises the yield beyond it. The present rule and K = 5 tie on the
pooled share and on the nominal worst error (0.35 px), and the present rule
was kept, so the logic, its bench and the planted search fault are
unchanged. The clamp K = 7 would meet the stretch row
``transfer_error_fine`` (0.3 px) at every corner at one sample less.
Replayed on the recorded found codes and code sweeps of
doc/mc/calibration.csv, every one of the four rules leaves the applied code
at least one code inside the 2-to-4-winner range of all 178 settled
samples.

The misses are of two kinds, and both come from the cells' own offsets.
The two edges of a three-winner zone are decided by different side cells
(cell 6 leaving 7.0 px, cell 9 entering 8.0 px), and their mismatch moves
each edge by up to 0.35 px either way. Sample 11 at tt holds cells 6 to 8 up
to 7.65 px (t_low 0.5, t_high 0, 0.65 px), and sample 19 at tt reads 7.5 px
at 6.9 px and keeps a lone winner from 7.95 px (0.60 px). One code moves t
by about 0.05 px at every cell alike, so no code can follow offsets that
differ from cell to cell. The mismatch rows, which hold the spot at 7.4 px,
give 1.00 at tt and 0.95 at ff_hot on the same samples.

The found code tells only how far the ring keeps two winners with the
reference between two pixels. There the count stays at two from code 4 or 5 up
to code 15 at every corner, so the search keeps every trial bit and finds 14
in 19 of 20 samples at tt and 17 of 20 at ff_hot. It says nothing of where a
centred spot's count falls from three to two, which sets the error over the
pixel, and a clamp acts as one fixed code for nearly every sample. The
search changes the applied code only for a sample that loses its second
winner early (sample 13 found 4 at tt and 2 at ff_hot).

3.43 Nested bench include in the logic bench
--------------------------------------------

When the clock, reset and winner bridges moved from bench/logic.spice into
bench/clock.spice, which logic.spice includes, the logic bench stopped with
"Could not find include file clock.spice". Its deck builder
(model/decks.py) copied each included bench file in one level deep and left
the nested include relative to the wrong folder. It now copies nested bench
files in as well, and a test builds the typ deck through both levels.

3.44 Rails drawn past the cell's edge
-------------------------------------

The first cuts of ccomp and bias_gen drew their rails and pin lines with
the ``wire`` primitive, which runs half a width past each end point. The
comparator's rails then reached from -0.3 to 12.7 um, so sixteen abutted
cells overlapped, and bias_gen's bounding box started at -0.3 um, so its
pins no longer sat on its edge. Rails and edge pins are now drawn with
``rect`` from edge to edge.

3.45 Notches between wires and via pads
---------------------------------------

A 0.3 um metal 2 wire that met a 0.32 um via1 pad at its corner left a
0.045 um notch in ccomp (KLayout m2.2, Magic met2.2), and a 0.3 um metal 1
jumper beside a via1 pad on the same strip left a 0.137 um notch in
bias_gen (met1.2). The comparator's wires are now 0.32 um wide, as wide as
the pad, and bias_gen's jumper is 0.23 um, as wide as the strip. In cal_dac
two via2 pads of one track stood 0.6 um apart and failed m3.2; the script's
clearance between vias on a track is now 0.7 um.

3.46 The comparator's n-well against its nfet rings
---------------------------------------------------

With the n-well 0.4 um above the nfet guard rings, ccomp failed difftap.3
and diff/tap.10. At 0.5 um both DRC decks passed, but Magic reported
"parent and child disagree on CIF" for the NWELL layer while writing the
GDS, and still exited with 0. The gap is 0.6 um, where the log is clean, at
a cost of 0.05 um of height.

3.47 Script variables that share a name with the primitives'
------------------------------------------------------------

layout/draw.tcl keeps the devices' sizes in the global arrays width and
length. cal_dac's first cut set a scalar of the same name and stopped with
"can't set width: variable is array"; its block size is now block_width and
block_height. In bias_gen a loop variable named output overwrote the path of
the GDS, so Magic wrote vcas.gds into the project's root and the make rule
failed on the missing GDS. The loop variable was renamed.

3.48 DAC switch risers across the unit drains
---------------------------------------------

In cal_dac the metal 2 risers from the code switches' sources crossed the
DAC units' drain drops in the same band. The script now moves the switch
row right until no riser meets a drop, 3.9 um further than the first cut.

3.49 Pin positions read from the blocks
---------------------------------------

The channel's script reads each block's pins with Magic's findlabel after
loading the block. After a load the box keeps the coordinates of the cell
loaded before, and findlabel then leaves it where it was with no error, so
every pin of ccomp and cal_dac read as the centre of bias_gen. The script
resets the box after each load and stops when a label is not found.

3.50 Stubs across the tracks of other nets
------------------------------------------

bias_gen and cal_dac face a channel of vertical metal 4 tracks, one a net,
and each pin, bus and rail is joined to its track by a horizontal metal 3
stub. A stub passes every track between its end and its own track, so it
must not meet another net's via at its height. With the first track order
the stub of code2 crossed the via of code3. The order is now chosen so that
every block-side stub ends left of any track with a via at its height and
every core-side stub right of it, and the script stops on a crossing rather
than draw a short.

3.51 Initial conditions on a flat extraction
--------------------------------------------

typ, calib and transfer start with vdark at vdd through an ``.ic`` on
xdut.vdark. ngspice only warns when an ``.ic`` names a node that the netlist
lacks, and a flat extraction names an unlabelled net by its place, so the
run would start with every dark copy fully on and no error (design review,
P4). Every net that a deck probes or initialises is labelled in the top
cell (vdark, sum, vres) or in its block and again in the top cell
(xdac_srep, xcore_c8, xcore_v8), and the three decks read v(xdut.vdark)
back after the run, which fails the run when the node is missing. A typ run
at tt with the node misspelt (xdut.vdarkx, in a copy of the deck) stopped
earlier, at the ``.ic`` line, with an ngspice error, because signoff found
no net of that name to map it to.

3.52 An edge cell that settles after the typ bench's hold
---------------------------------------------------------

On the first CI run with every bench on the extracted channel, sample 13
of the 20 mismatch samples at ff_hot failed the typ bench as unsettled. Its
winners went from cells 6 to 8 to cells 7 and 8 at 8.6 ms and back to 6 to
8 at 25.1 ms, 20.1 ms after the 100 pA spot appeared, inside the last
quarter of the 24 ms hold (5 to 29 ms). Both sets lie within 0.5 px. The
edge cell 6 carries 55 pA, against 500 pA from the reference, and at 70 C
the dark current of its photodiode (160 pA) and its copy decide its slow
tail. The post script refuses such a run rather than report it, so the rows
calib_mismatch and dark_mismatch_hot had no value for that sample. The
typ bench's hold is now 20 ms + 1.2 nA/ipeak ms (32 ms at 100 pA, 140 ms at
10 pA) in place of 12 ms + 1.2 nA/ipeak ms. ``signoff sim
signoff/speckcentroid.toml typ --corner ff_hot --samples 13`` then gave
sample 13 three winners, an error of 0.4 px and a recovery of 21.5 ms, and
samples 1 to 12 settled as well.

3.53 Rows on the extracted channel
-----------------------------------

Before the channel was drawn, every channel bench ran the extracted core
with bias_gen, cal_dac and the comparators as schematics and estimated wire
loads (8 fF on each flow line and bias line, 40 fF on vth). They now run the
flat extraction of the whole macro, whose wiring adds up to 2996 fF. The
figures below compare the clean-clone CI runs of commits 4a21ebe (before)
and 20896ea (after). Every other row of the channel gave the same figure to
the printed digits: winners, position and transfer errors, settling at
100 pA and 10 pA, calibration cycles and winners, code windows and margins,
the mismatch shares, model agreement and the replica ratio.

The following table gives the figures that moved.

====================================  ==========  ===========  ==========
Figure                                Corner      Before       After
====================================  ==========  ===========  ==========
Loop phase margin, worst              ff_hot      77.8 deg     76.7 deg
Loop phase margin                     tt          78.7 deg     77.1 deg
Recovery after calibration, 100 pA    ff_hot      2.81 ms      2.94 ms
Recovery after calibration, 100 pA    tt          2.03 ms      2.02 ms
Recovery, 10 pA, median of 20         tt          10.8 ms      9.58 ms
Recovery, 10 pA, worst of 20          tt          28.3 ms      32.1 ms
Comparator rise (crossings)           ss 0 C      7.5 us       8.7 us
Comparator threshold (crossings)      ff 70 C     8.81 nA      8.78 nA
                                      1.62 V
Level tracking (crossings)            tt 70 C     1.025        1.024
Samples within 0.5 px over a pixel    tt          13 of 20     15 of 20
Samples within 0.5 px over a pixel    ff_hot      12 of 20     11 of 20
Worst sample over a pixel             tt          0.65 px      0.60 px
Worst sample over a pixel             ff_hot      0.75 px      0.80 px
====================================  ==========  ===========  ==========

The loop bench now puts each net's extracted total on the schematic cells,
in place of the core's wiring and the estimates, so cell 8's sense node and
the level follower carry a little more capacitance. The comparator rises
more slowly because its output and inner nodes now carry their drawn
wiring, 8.7 us against the crossings' own limit of 10 us. The comparator's
bench also takes vth from a 10 nA bench diode now, in place of bias_gen, as
the comparator's locked row asks. The 10 pA
recoveries come from holds of 140 ms in place of 132 ms (section 3.52). The
supply current is 0.661 uA before and after. Under mismatch over the whole
pixel the samples moved by one or two either way, within the spread that
section 3.42 found between rules, and the applied code is 8 in 19 of 20
samples at both corners. ``make mc`` (doc/mc/calibration.csv) was not rerun
on the drawn channel.

3.54 The replica fault once cal_dac is drawn
--------------------------------------------

The planted fault replica_half_width gives the replica's eight devices half
their width in cal_dac's schematic. With cal_dac drawn, the same change was
tried in layout/cal_dac.tcl as well, so that the patched layout and
schematic would agree. At W = 0.5 um the devices' strips move, and the
block's wiring, laid out for W = 1 um, failed DRC and LVS. The patch stays
on the schematic alone. The model is fitted on the blocks' schematics, so
the row replica_ratio still catches it (3 of 3 faults caught in CI), and the
channel's LVS would flag the disagreement too.

3.55 A co-simulation input wider than 32 bits
---------------------------------------------

The first detector logic for d_cosim took one 36-bit input vector (reset,
clock, sclk, load and both winner vectors). In xy_typ the logic never left
reset: both codes stayed at 0, done never rose and every cell of both rings
won. A deck with the library alone and digital sources showed the same.
ngspice's Verilator shim sets an input bit with a shift of a 32-bit
integer, so the bits above 31 of a wider port are never written. The
wrapper (bench/xy/xy_chain_cosim.sv) now takes three inputs of 4, 16 and 16
bits. vlnggen lists separate ports in its own order, so the build reads
that order back from the generated inputs.h and stops unless it is
control, win_x, win_y.

3.56 Time points of a serial read
---------------------------------

In the first xy_typ run the two reads of the chain (130 sclk cycles each)
took 6,100 of 8,450 time points and about 70% of the run's 320 s at tt.
Every corner of a source is a breakpoint, after which ngspice restarts from
a small step, so each 1 us cycle costs about 22 points whatever the
circuit does. Edges of 100 ns in place of 20 ns saved 7%. xy_typ keeps both
reads at every corner, because the frame row needs them, and takes a
parameter reads=0 that sets both bursts past the run's end. The mismatch
row runs with it, since it judges the winner pins alone. The position,
settle and calib benches make no read.

3.57 Crossings dropped by an asynchronous clock group
-----------------------------------------------------

The first constraints of the detector logic declared clk and sclk
asynchronous with ``set_clock_groups -asynchronous``. OpenSTA then drops
every path between the two clocks before the ``set_max_delay`` that bounds
the crossings from the calibration's code and done into the read-out's
synchronisers, and ``check_setup`` still reports nothing. The group now
carries ``-allow_paths``, and flow/xy_logic/figures.tcl fails the run unless
every register input and output ends a timed path. A run without
``-allow_paths`` failed that check.

3.58 Unknown clock in the read-out's reset test
-----------------------------------------------

The first reset test let sclk step from unknown to low while reset was
asserted. That step clocks the falling-edge sdo register, so a missing reset
on sdo went unseen. sclk now settles low before reset is asserted, and a
copy of the read-out with the sdo reset removed fails the test.

3.59 The read-out's switching current
-------------------------------------

The first routed read-out drew 0.667 uA at the bench's read activity (one
read of a chain of three, 129 sclk cycles, in every 1 ms) from the flow's
power report, against about 0.3 uA in the plan. With the channels' 1.20 uA
the detector came to about 1.87 uA against its 1.5 uA aim. The read-out had
130 registers on sclk, two synchroniser stages and a shift register of 42
each, at about 0.044 pJ each per cycle, and the flow's default clock tree
of clkbuf_16 with dummy loads drew 0.75 uW on sclk by itself.

Four changes brought it to 0.237 uA:

- The shift register is the second stage of each frame bit's synchroniser,
  so the second stage of 42 registers is gone. The first stage takes the
  frame on the second edge of a read and the shift register on the third,
  two edges after load is first sampled, as before.
- The first stage is clocked through the library's integrated clock gate
  only on the four edges around a capture (rtl/clock_gate.sv, enabled by
  the load synchroniser).
- Each search's clock stops through a clock gate once its done is set, so
  the idle calibration registers no longer switch at 10 kHz.
- sclk drives its 46 registers and the gate from one clkbuf_4, and the other
  trees are of clkbuf_4 without dummy loads.

The power report takes load high for three sclk periods once per read and
both searches done, because OpenSTA sees neither from its default activity
and would otherwise keep the first stage clocked on three edges in four and
both searches running. The shift register is now the largest item (about
250 nW).

3.60 Route checks of the detector's logic
-----------------------------------------

With the flow's ``-no_pin_access`` (flow/config.mk), the detailed router of
the detector's logic stopped on an assertion, because antenna repair had
added a diode after global routing's pin-access search. The detector's
logic routes with the router's own pin-access search. With the lighter
clock trees the router's re-check of the final layout then left one li1
spacing marker at the output pin via of a buf_4, in a 130 um core. Six
other buf_4 cells with the same via were not flagged, the marker went away
when the re-check's tile grid was moved, and KLayout found nothing. The
count of flow/xy_logic/run.sh was kept (the larger of the router's and the
re-check's, with KLayout's markers and the antenna nets), and the core was
made 125 um, where both report none.

3.61 CI time with the detector
------------------------------

With the detector's configuration running beside the channel's in ``make
test``, the first clean-clone CI run passed but took 2,780 s (46 minutes).
Each configuration's rows took about 2,300 s where the channel's alone had
taken 890 to 1,090 s, because both shared the 8 cores for the whole time.
The detector's position sweep from 10 pA to 1 nA (4 runs of 290 to 430 s)
and its 20 mismatch samples (90 to 160 s each) made up about 3,900 of its
6,500 core-seconds. They now stand in signoff/speckcentroid_xy_sweeps.toml,
which includes the detector's configuration and adds those two rows, run by
``make xy-sweeps`` and recorded in doc/mc/xy_sweeps.csv. The next
clean-clone CI run (commit ee5b4a9) took 1,814 s (30.2 minutes), with
1,368 s for the channel's rows and 1,096 s for the detector's beside them.

4. Matching runs
================

The runs below belong to the dark-current fix and are not rows of the
sign-off. Each uses fixed seeds and the extracted core.

The following table gives their figures.

=================================================  ===========  ===========
Run                                                First cut    Now
=================================================  ===========  ===========
typ, tt, 10 pA, spot 8.0 px, 50 samples: samples   8            1
with a spot pixel losing between two winners
same run: share within 1 px                        1.00         1.00
typ, ff_hot, 100 pA, 20 samples: share within      0.40         0.90
0.5 px (row ``dark_mismatch_hot``)
typ, ff_hot, 10 pA, 20 samples: share within 1 px  0.50         0.60
=================================================  ===========  ===========

The first-cut figures of the gap run come from commit 410cb94 (schematic).
The present ones come from ``signoff sim signoff/speckcentroid.toml typ
--corner tt --samples 50 --at ipeak=10p --at spot=8.0`` (gmin at 1 fS) and
``signoff sim signoff/speckcentroid.toml typ --corner ff_hot --samples
20``. At ff_hot and 100 pA the two misses are one lone winner at the far
side of the ring (cell 15) and one three-winner set shifted by a pixel
(7 to 9 in place of 6 to 8). At 10 pA and 70 C the 6% residual of each
pixel's dark current (9.6 pA, 2.3 pA of spread) is as large as the spot, so
far cells win and the share within 1 px is 0.60. That case lies outside the
specification's intensity range, which is set at the typical corner.

With the reference at 7.5 px and the search of section 3.35, the row
dark_mismatch_hot gives 0.95, and mismatch_100pA and mismatch_10pA give 1.00
(clean-clone CI run of commit f3fa3da, extracted core and schematic
periphery).

5. Crossed corners
==================

Each block's shortest bench runs once at every crossing of the
specification's ranges (``make crossings``, that is ``signoff run
signoff/crossings.toml``). The block benches run each drawn block's
extraction and the channel benches the drawn channel's flat extraction.
Every row of that configuration is met. The figures below come from the
clean-clone CI run of commit 20896ea, in which typ calibrates at 7.5 px,
the search applies found/2 + 1 and the comparator's bench takes vth from a
10 nA bench diode.

The following table gives the figures at each crossing.

========================  =========  =========  =========  =========  =========
Figure                    ss 0 C     ff 70 C    ff 70 C    tt 0 C     tt 70 C
                          1.62 V,    1.62 V     1.98 V,    1.8 V      1.8 V
                          low RC                high RC
========================  =========  =========  =========  =========  =========
Pixel mirror Vsd at 1 nA  0.226 V    0.446 V    0.744 V    0.401 V    0.566 V
Dark copy over dark       (10 fA)    0.944      0.944      (10 fA)    0.943
Comparator threshold      9.32 nA    8.78 nA    9.11 nA    9.38 nA    9.51 nA
Comparator parked supply  19.8 nA    20.6 nA    21.3 nA    20.4 nA    20.8 nA
Comparator rise           8.7 us     5.9 us     7.5 us     7.7 us     7.9 us
Level tracking, 100 pA    1.003      1.027      1.027      1.002      1.024
Window (codes)            1 to 14    2 to 12    2 to 11    1 to 13    2 to 12
Final-code margin         6          5          4          6          5
Core winners, code 6      2          2          2          2          2
typ winners, error        2, 0.1 px  2, 0.1 px  2, 0.1 px  2, 0.1 px  2, 0.1 px
Calibration cycles        32         32         32         32         32
Found, final code         14, 8      10, 6      10, 6      12, 7      10, 6
========================  =========  =========  =========  =========  =========

At 0 C the dark current is about 10 fA, under the simulator's gmin floor, so
the dark-copy ratio is not judged there.

6. Two-dimensional detector
===========================

6.1 Array line
--------------

Each line of the subaperture (row line y_i or column line x_j) holds the
quarters of its 16 pixels, 32 n-well photodiodes of 10 um square, so the
bench model (bench/pixel_array.spice) gives the kit's photodiode an area of
3,200 um2 and a perimeter of 1,280 um, with 50 fF of wire. The wire is a
400 um run across the array and about 200 um of branches, 0.14 um wide on
metal 1 or 2, from the nominal capacitance table of Magic's sky130A.tech.
The figures below come from ``make xy-line``, which runs bench/line.sp (an
operating point and an AC run at 1 kHz of line x0 held at 0.21 V, the other
lines held alike, gmin at 1 fS) with the process and temperature set.

The following table gives one line's figures.

==================  ===========  ==========  ==========  ==========  ==========
Quantity            ss, 0 C      tt, 0 C     tt, 27 C    tt, 70 C    ff, 70 C
==================  ===========  ==========  ==========  ==========  ==========
Capacitance         1.297 pF     1.223 pF    1.246 pF    1.279 pF    1.193 pF
Dark current        0.0089 pA    0.0089 pA   0.78 pA     244 pA      244 pA
==================  ===========  ==========  ==========  ==========  ==========

The edge term carries 216 of the 244 pA at 70 C and rises faster with
temperature than the area term, so a line's dark current is 1.26 times the
channel photodiode's at 27 C and 1.54 times at 70 C. Against the line peak
of a 1 nA reference (1.57 nA) the dark current keeps the channel's ratio,
0.156 against 0.159. A spot of FWHM 3 px gives a line peak of about 1.6
times the pixel peak, because each line sums the spot's light over its
column or row.

6.2 Pixel mirror compliance at ss_cold
--------------------------------------

A winning ring cell on a line carries 1.6 times the pixel peak, so the
mirror's headroom was checked at ss_cold before the detector's benches were
written. ``make xy-compliance`` runs bench/xy/compliance.sp (``signoff sim
signoff/speckcentroid_xy.toml xy_compliance --corner ss_cold --schematic``):
the detector with its shared bias, both codes held at 8 and the 1 nA
reference at (7.5, 8.0) px, a 3 ms transient from the operating point, and
the device parameters of row line y8's cell at its end. The second run sets
the pixel peak to 638 pA, which puts the channel's 1 nA on that line.

The following table gives the figures.

=========================  ============  ============
Quantity                   1 nA peak     638 pA peak
=========================  ============  ============
Mirror current             1.537 nA      0.982 nA
Mirror output Vsd          0.208 V       0.225 V
Its Vdsat                  0.038 V       0.038 V
Vsd less Vdsat             0.169 V       0.187 V
Sense node                 1.002 V       0.984 V
Line                       0.125 V       0.137 V
=========================  ============  ============

The line peak takes 17.5 mV from the mirror's output, not the 30 mV of the
plan's estimate, and 0.169 V remain above saturation. Cells 7, 8 and 9 of
the y ring and 7 and 8 of the x ring win in both runs. The crossed
corners' mirror figure (section 5, 0.226 V at ss 0 C on the channel's 1 nA
pixel) agrees with the 638 pA run.

6.3 Estimated wiring of the detector's top
------------------------------------------

The detector's top is not drawn. design/speckcentroid_xy.spice places each
channel as the drawn channel is, the x channel under the subaperture and
the y channel up its left edge with the shared bias_gen in the corner. Each
channel's top-level wiring is the drawn channel's, net by net, from its
extraction less its blocks' own (vcas 4.4, vdark 10.3, vsink 3.8, vth 6.1,
vdac 5.9, sum 4.4, vres 2.8 fF). Each shared bias line runs about 200 um
further to the y core, about 10 fF on metal 4. A line's run from the
subaperture's edge to its core input is about 200 um, 10 fF, because the
lines come at 25 um and the inputs at 12.4 um.
