Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run
that made them and say whether it simulated the schematic or the extracted
core.

Loop gain of 0.3 out of reach
-----------------------------

The plan asked for a loop gain T of 0.3 or less, with MN_FB near its own
ZTC density. With the gate of MN_FB on V_TOP, the divider slope is about
that of the pair, so T stays above 1 and the wanted crossing is unstable.
T is the relative slope of the pair current against V_TOP divided by that
of the feed (divider plus MN_FB). An undegenerated pair has a relative
slope of about 5, and MN_FB at ZTC density has about the same, so no share
of the feed through MN_FB brings T below 1.

Fix: rppd source resistors on MN_LO (49.2 kOhm) and MN_HI (21.2 kOhm) bring
the pair slope down to about 2.5, and the gate of MN_FB moves to a tap at
0.754 of V_TOP, where it still runs near ZTC (gate about 1.05 V) with a
relative slope of about 3.8. T is then 0.63 to 0.68 (loop bench, t_dc, at
slow_cold, tt and fast_hot). A T of 0.3 would need MN_FB in weak
inversion, where its current at fixed gate voltage rises by more than 1%/C,
which breaks the drift limit. The design target is therefore T below 0.75
with the loop gain row as the bar. The trim, drift and line budgets carry
1/(1-T) of about 3 instead of 1.4, and the benches decide them.

Trim below every tap went the wrong way
---------------------------------------

Segments at the bottom of the string, below the FB tap, lowered the current
when inserted (12.16 to 11.88 uA for 20 kOhm at tt), because the FB tap
fraction rises most and MN_FB takes a larger share of the feed.

Fix: the six segments and the half-step segment sit between the LO tap and
the FB tap. An inserted segment raises both pair taps and lowers the FB
tap, so a higher code gives a higher current. The switches there have their
sources near 1.1 V and still see at least 1.6 V of gate drive at 2.7 V.

Relaxation oscillation of the loop
----------------------------------

The first closed loop oscillated between 0.15 and 3.1 V on V_TOP with an 8
us period at tt. The trim switches put about 1.5 pF on the FB tap behind
about 110 kOhm, so the tap lags V_TOP above 1 MHz. There MN_FB no longer
takes its share of a change, the feed looks like the bare string, and the
loop gain reaches about 15.

Fix: a 4 pF MIM capacitor from V_TOP to the FB tap (about three times the
tap's own load) holds the tap ratio at high frequency. The largest return
ratio is then -2.0 to -3.1 dB with no unity crossing (loop bench).

Kick never let go
-----------------

The V_TOP sense device had a diode in its source, so the kick node could not
fall below one gate drop, and the kick device stayed partly on. The loop sat
at 19 uA.

Fix: the sense node drives an inverter whose long NMOS stays in weak
inversion at that level, and a second inverter drives the kick devices.

No start-up at ss and -20 C
---------------------------

The kick pulled the mirror gate down, but the cascode bias is made by a copy
of the mirror itself, so pcas stayed near vdda and every copy stayed off.
At tt leakage hid this.

Fix: a second kick device pulls pcas down with the mirror gate.

Start-up threshold above the wanted point
-----------------------------------------

A sense stack of two 2/2 um devices put the threshold at 1.56 V at ss and
-20 C, above the wanted V_TOP of about 1.46 V, so the kick kept adding
current (13.5 uA at code 100000).

Fix: two 60/1 um devices in weak inversion give 1.31 V at slow_cold, 1.09 V
at tt and 0.80 V at fast_hot, with at least 128 mV to either crossing (loop
bench, v_kick, kick margins, three corners).

Switch resistance follows vdda
------------------------------

The plan sized the trim switches to 5% of the smallest segment. The switch
gates sit at vdda, so the on-resistance halves from 2.7 to 3.6 V, and at
5% the closed switches alone would move the current by up to 0.8%/V.

Fix: each switch is sized to 2% of its own segment at ss, 2.7 V and -20 C,
so the on-resistance scales with the binary weight and the steps stay
binary. The LSB switch is 384 um wide in 32 fingers.

Operating point in the zero state
---------------------------------

A DC operating point or DC sweep of the core converges to zero current, or
not at all, because the NMOS bias branch has a zero-current state of its own
(MN_CAS has no gate bias until the mirror runs). ngspice then falls back to
a transient operating point, which lands in the zero state.

Fix: benches ramp the supply from 0 V and let the start-up act (trim,
startup, main), the loop bench's open copy is powered only in the
transient and started by a bench pulse, and the loop bench's closed copy
has node guesses at the wanted point. The trim bench steps the codes in one
transient instead of 64 operating points.

Drift balance moved in the full core
------------------------------------

A DC harness with an ideal mirror and a fixed pair drain put the best TC
balance at MN_LO 4.5 um. In the full core (mirror, MN_CAS, switches) that
width gave 220 ppm/C at tt, because the current fell by 1.8% at 85 C.

Fix: MN_LO at 5.1 um. DC temperature sweeps of the core and start-up, at
the code nearest 10 uA at 27 C, gave 49 ppm/C at tt, 66 ppm/C at ss and 2.7 V,
and 95 ppm/C at ff and 3.6 V. These are scratch runs outside the benches.
The drift bench gives the figures that count.

Trim window off centre
----------------------

After the drift change, code 0 gave 9.08 uA at tt, which left too little
range below 10 uA at fast_hot.

Fix: the fixed part of the LO to FB string went from 139 to 133 kOhm. The
trim bench then gives 8.46 to 11.59 uA at tt, 7.93 to 10.82 uA at slow_cold
and 9.13 to 12.28 uA at fast_hot.

Trim switch edges knocked the core
----------------------------------

In the whole circuit, the gate edge of the 384 um LSB switch threw about
1.7 pC onto the FB tap. V_TOP fell from 1.40 to 0.65 V, the current fell to
a third and overshot to 16 uA, and it took about 5 us to settle, which is a
whole decision period. core_ok dropped out for 35 ns at one edge.

Fix: every switch has two half-size dummies, shorted and driven from the
complement of its gate, one on each side. In the main bench at tt the
lowest V_TOP during the decisions is now 1.09 V, and 0.86 V at the done
edge, where the LSB and half-step switches move together. core_ok no
longer drops, and the pad changes by less than 0.4 mV over the last 0.5 us
before each decision. The dummies cancel only part of the charge, because
the shifter's two outputs switch a few ns apart. This was read from a copy
of the main deck run by hand with V_TOP, core_ok and the pad saved.

core_ok at 2.3 V
----------------

The vdda sense first gave core_ok from 2.28 V at tt, below the 2.5 V of the
plan. Its threshold is vdda less V_TOP against the VSG of a 1/7 um PMOS at a
quarter of the 1 uA bias.

Fix: the sink is 1.4/4 um, for 0.35 uA. A DC sweep of the sense devices
alone gives 2.47 V at tt, 2.59 V at ss and -20 C and 2.33 V at ff and 85 C.
The spread over the corners is 0.26 V, so 2.5 V cannot hold at every corner
while 2.7 V still reads ready at the slow corner. The core itself works
from about 2.2 V, so a search that starts at 2.33 V still holds its code
within the line sensitivity.

Operating point of a mismatch sample
------------------------------------

The startup bench finds each sample's wanted point by an operating point
after its transient. With node guesses from tt only, Newton failed in one
to four samples of ten at some corners, and the transient fallback then
failed too.

Fix: the guesses follow the supply with slopes fitted to the three corners'
transients, and the operating point may take up to 1000 Newton iterations.
All 30 samples then converge without the fallback. The post script fails a
run whose wanted point came from the transient fallback.

Comparator nodes floating while disabled
----------------------------------------

With the comparator off, its tail, load and mirror nodes floated and moved
by hundreds of mV between DC points of the drift and line benches, which
moved the pad and iout by up to 0.8 nA.

Fix: minimum-size devices park each of these nodes while en is low.

Qualification count unknown at wake
-----------------------------------

With core_ok already high at the first clock edge, the ten-edge count of
sar_cal started unknown in Icarus and was never cleared, so no decision
was taken. The count could not have a power-on value, and a reset by rst_n
would have stopped it from running while rst_n was low.

Fix: the count is replaced by a shift register of the last two
synchronised core_ok samples, with no reset. Any wake state, unknown
included, is shifted out in two edges. Two 5 us edges cover the worst
settling of core and pad to 0.1% after core_ok rises, 6.44 us, taken from
the startup bench's ten slow_cold samples rerun with the pad and core_ok
saved. The logic bench wakes two instances with core_ok high from the
first edge and checks done at edges 8 and 7 with the right code.

Loop gain peaked after the dummies
----------------------------------

The switch dummies added load to the FB tap, and the largest return ratio
at fast_hot rose from -2.0 to -1.5 dB, 1.8 dB above its DC value of 0.68.
The row (at most 0 dB) is still met.

Tried: the speed-up capacitor at 6.9 pF instead of 4 pF. The loop bench
then gave -3.0 dB at tt, -3.6 dB at slow_cold and -2.6 dB at fast_hot. But
one calibrate sample of 30 (tt, seed 7) then stopped with "time reversal in
Icarus Shim VPI" at 90.0008 us. ngspice had retried an analog step 0.6 ns
behind a logic event that Icarus had already passed, and Icarus cannot step
back. A 1 ns time precision in sar_cal hid the report but made the fast_hot
main run fail with "timestep too small" 1.8 ns after the start. Smaller
time steps, other tolerances and slower bridge edges did not remove the
retry. The capacitor is back at 4 pF, where every calibrate, main and mode
run completes, and the retry stays a risk of the co-simulation for any
change of the circuit's dynamics.

Loop figures from the zero state
--------------------------------

The loop bench read its return ratio from an operating point that nothing
checked. Had that point fallen into the zero-current state, the return
ratio would have been near zero and both stability rows would have passed.

Fix: the bench writes the closed copy's V_TOP, current and kick at its
operating point, and the post script fails the run unless the current is
at least 5 uA, the kick is off, the point did not come from the transient
fallback, and V_TOP lies within 20 mV of the wanted crossing of the open
copy.

Trim knock from the shifter skew
--------------------------------

The latch of each level_up cell pulls one output down hard and the other
up weakly, so the two outputs crossed tens of ns apart. A trim switch then
gave up its channel charge before its dummies took it back. In the main
bench V_TOP fell from 1.40 to 0.86 V (38.5%) at the done edge at tt, and
the review saw 0.28 V at fast_hot, below the lower crossing.

Fix: both phases are taken from one latch node, one small inverter apart,
and each gate is driven through its own 100 kOhm rppd resistor, so the
switch and its dummies see equal RC edges at every corner. The undershoot
of V_TOP (main bench, schematic) is 6.9% at tt, 7.5% at slow_cold and
12.8% at fast_hot, against the bound of 5%. The remainder comes from the
threshold: a channel holds charge only above about 2 V on these gates, so
two RC edges that cross at mid-supply still let the switch release its
charge before the dummies form theirs, and the loop (T near 0.66) rings on
what is left. Further attempts, each from a main run at one corner:

#. The falling output waits until the other output passes an NMOS
   threshold: 6.9% at tt.
#. The same with a sense inverter that trips near 2 V: the dummies then
   take their charge first, V_TOP rises by 7% and dips by 10% as the loop
   rings (tt).
#. 5 pF from V_TOP to vss: 2.5% at tt, but the pad still moved 2.9 mV in
   the last 0.5 us before a decision, because the capacitor slows the
   closed loop by 1/(1-T).
#. Driver resistors of 150, 250 and 500 kOhm: 11.4% at fast_hot (150
   kOhm), 5.0% at tt (250 kOhm) and 4.6% at tt (500 kOhm), with the pad
   moving 5.1 and 16.7 mV before the last decision at the two slower ones.
#. Trim units 1.45 times longer with switches 1.45 times narrower (the
   design before the sixth attempt): 6.9, 7.5 and 12.8%.
#. Switches sized for an equal share of the step error, with a smaller
   speed-up capacitor. The spread of a closed switch against the rppd
   enters a step once for the LSB and 32 times for the MSB, so the
   switches of bits 0 to 3 were given one width of 26.5 um (79 Ohm at tt,
   a tenth of the former LSB switch), each with two 13.25 um dummies, and
   bits 4 and 5 kept 2% of their segment. The units of bits 0 to 3 were
   made 9.8, 4.6, 1.8 and 0.3% longer, so that each segment less its
   closed resistance stays binary at tt, and the fixed part of the string
   lost the 0.18 kOhm that the closed switches add.

   With the 4 pF speed-up capacitor kept, the pad at slow_cold settled
   without ringing but slowly (1.07 mV in the last 0.5 us before a
   decision). The narrower switches take roughly 0.8 pF of channel
   capacitance off the chain next to the FB tap (estimated from the gate
   area), so 4 pF overcompensated the divider. For the same reason the
   planted fault that returns the capacitor to vss no longer lifted the
   core's loop gain above 0 dB (-0.87 dB at tt). The capacitor was
   therefore made 2.5 pF (41 by 41 um). The drawn core also failed V3.a,
   where two Via3 landings of one net came 0.04 um apart in the channel
   below the trim array, so the layout script joined drops of one net that
   arrive within a via pitch onto one via.

   The figures below come from `signoff sim` runs on the extracted core,
   with the dip measured below the lower of the settled levels before and
   after each edge. The main rows give the undershoot and the pad's
   movement over the last 0.5 us before a decision, the trim rows the
   largest and the smallest step. Each calibrate row has 10 mismatch
   samples, and one of them stopped at fast_hot with the 2.5 pF design.

   ===========================  ================  ================  ================
   Run and corner               Former design     Switches, 4 pF    Switches, 2.5 pF
   ===========================  ================  ================  ================
   main, tt                     10.24%, 0.55 mV   4.69%, 0.43 mV    4.97%, 0.02 mV
   main, slow_cold              3.96%, 0.25 mV    1.48%, 1.07 mV    1.63%, 0.13 mV
   main, fast_hot               6.86%, 0.47 mV    4.58%, 0.16 mV    4.80%, 0.02 mV
   calibrate, tt                5.77 to 10.30%    2.58 to 5.21%     2.68 to 5.64%
   calibrate, slow_cold         not run           not run           1.63 to 2.93%
   calibrate, fast_hot          6.17 to 10.85%    not run           2.78 to 6.77%
   trim, tt                     0.85%, 0.58%      0.85%, 0.58%      0.85%, 0.58%
   trim, slow_cold              0.84%, 0.58%      0.86%, 0.55%      0.86%, 0.55%
   trim, fast_hot               0.83%, 0.51%      0.82%, 0.50%      0.82%, 0.50%
   ===========================  ================  ================  ================

   The delivered current and the code of each main run, and the ends of
   the trim range, moved by 0.1 points or less. The calibrate samples
   delivered 9.87 to 10.07 uA at tt (9.92 to 10.10 uA before), 9.90 to
   10.11 uA at slow_cold and 9.89 to 10.05 uA at fast_hot (9.92 to 10.05
   uA before), and five at tt and six at fast_hot still dipped by more
   than 5%. The main bench's worst edge at tt is still the one at 90 us,
   where bits 0 and 1 move, and the done edge, where the 66.2 um half-step
   switch moves, gives 2.6%. With 2.5 pF the loop bench gives a loop gain
   of -3.2, -3.7 and -2.8 dB and a smallest return distance of 0.33, 0.36
   and 0.30 at tt, slow_cold and fast_hot, with kick margins of at least
   130 mV, and the core's own configuration (`signoff run
   signoff/ztc_core.toml`) passed with a loop gain of -3.1, -3.7 and -2.7
   dB and a drawn area of 26,860 um2. The startup bench at slow_cold (10
   samples) settled in 11.6 to 11.7 us, the line bench gave 0.13%/V at
   slow_cold and the drift bench 45.8 ppm/C at tt.

   The calibrate bench at fast_hot lost one of its ten samples to
   'timestep too small' at 35.0 us, on the output of the thin-oxide input
   inverter of bit 2's shifter, so the row current_calibrated failed
   there. The logic nets from sar_cal to the shifters had no capacitance
   at all, so the bridge's 0.2 ns edge through 2 kOhm met only that
   inverter's gates. The analog top now gives each of these nine nets an
   estimated route of 20 fF, as its other nets have. The stopped sample,
   run again by hand from its deck, then completed with 10 fF and with
   20 fF, and all 30 calibrate samples and the main runs at three corners
   completed (`signoff sim signoff/mektrimbias.toml main calibrate`,
   extracted core): undershoot 4.97, 1.63 and 4.80% and pad change 0.021,
   0.133 and 0.024 mV in main at tt, slow_cold and fast_hot, calibrated
   current 9.87 to 10.11 uA, and undershoot 2.68 to 5.63%, 1.63 to 2.92%
   and 2.78 to 6.77% over the samples. The sizing with 2.5 pF is kept. The
   row trim_knock and the row pad_settling are met, and trim_knock_samples
   stays open as out of reach with these six records.

Matching the times at which a switch and its dummies cross their channel
threshold was not tried. With the shifter's equal RC edges, a falling gate
crosses 2 V at about 0.5 of a time constant and a rising one at about 0.93
at 3.3 V, so a switch releases its charge first on opening and its dummies
release theirs first on closing. Gate sizes alone cannot align both
directions, and the drive lives in the level shifter.

Before the sixth attempt, with ztc_core extracted from its layout and the
dip measured below the value at the next edge, the main bench gave 10.0%
at tt, 4.3% at slow_cold and 8.7% at fast_hot, and the calibrate samples
4.2 to 10.9% (one signoff run).

Loop damping out of reach at this loop gain
-------------------------------------------

The smallest distance of the return ratio from +1 must be at least 0.5.
At DC it is 1 - T, so T must stay below 0.5 at every frequency, while the
core runs at T of 0.63 to 0.68. Attempts, from the loop bench and a DC and
AC harness of the closed copy:

#. Speed-up capacitor 7.4 pF instead of 4 pF: the peak of the return ratio
   falls from 0.80 to 0.70 at tt, and the distance rises from 0.23 to
   0.32, the DC value. The larger capacitor couples the FB tap's share of
   the switch charge straight onto V_TOP, so the main bench's undershoot
   rose from 7.2 to 8.0% at tt.
#. Source resistors 1.5 times longer: the operating point fell to 5.2 uA at
   a V_TOP of 1.19 V. A degenerated device's relative slope tends to
   Vg/(Vg - Vgs), which stays above 4 while the pair runs near its ZTC gate
   voltage, so degeneration cannot bring T below 0.5 at the headroom of
   2.7 V without moving the pair towards weak inversion.
#. MN_FB two and three times wider, at a lower density with a steeper
   slope: the wanted point was lost (the kick held the core at 24.6 uA, or
   it settled at 2.65 uA).

Trim units 1.45 times longer with switches 1.45 times narrower loaded the
FB tap less, which gave a distance of 0.29 at tt, 0.33 at slow_cold and
0.26 at fast_hot (loop bench, schematic). The switches sized for an equal
share of the step error, with the speed-up capacitor at 2.5 pF (trim
knock, sixth attempt), give 0.33, 0.36 and 0.30 on the extracted core. At
DC the distance is 1 - T, and T cannot fall below about 0.58 with the pair
and MN_FB near their ZTC points, so the row loop_damping stays open as out
of reach with the three attempts above, and the row loop_margin (1 - T at
DC at least 0.2) guards the merging of the two crossings.

Trim range short at the passives crossings
------------------------------------------

At ff MOS with wcs resistors and capacitors, 85 C and 3.6 V, the search
ended at code 63 with 9.51 uA, and at ss MOS with bcs passives, -20 C and
2.7 V at code 0 with 10.04 uA. The untrimmed spread there is about -17 to
+19% against a range of about -15 to +15% (crossings run).

Fix: the trim units are 1.45 times longer (l 5.02 um), the switches 1.45
times narrower so each stays at 2% of its segment, and the fixed part of
the string is 5.8 kOhm shorter so that code 32 stays at the centre. The
trim bench gives a range of -22.0 to +22.0% at tt and a largest step of
0.87% (schematic).

Loop bench operating point at the cold crossings
------------------------------------------------

With one fixed set of node guesses, Newton failed at ff and at ss with bcs
passives, both at -20 C and 2.7 V, and the post refused the transient
fallback.

Fix: the loop bench takes the supply-dependent guesses of the startup
bench and up to 1000 Newton iterations.

Shifters in the block benches
-----------------------------

Once the startup, loop and trim benches fed the switch gates through
level_up cells, Newton failed in 6 of 10 startup samples at slow_cold,
because the shifter latches had no guesses.

Fix: the guesses name each shifter's latch and phase nodes at the reset
state.

Timestep failure at a trim edge
-------------------------------

After the shifter change the main run at fast_hot stopped with 'timestep
too small' 0.76 ns after the decision edge at 90 us, on the thin-oxide
inverter of a shifter.

Fix: the co-simulation decks set chgtol to 1e-16 C. Trapezoidal
integration also completed the run, but the project keeps Gear.

Calibration from a fallback operating point
-------------------------------------------

The calibrate bench started from an operating point of the whole top,
which converged only through ngspice's transient fallback.

Fix: the bench ramps vdda in 10 us and lets the start-up act, as the main
bench does, and its post fails a run whose log shows the fallback.

core_ok high on a slow supply ramp
----------------------------------

On a 2 ms supply ramp at tt, core_ok went high four times between 0.86 and
1.0 V of vdda, for up to 12 us each, while V_TOP was below 0.3 V. The
mode_slow_start deck (10 ms ramp) gave 181.9 us of core_ok high before
start-up. The vdda sense pulled its node up through a PMOS gated from
V_TOP and down through a core copy, so with the core off nothing pulled it
down and it followed vdda. Near 0.9 V the weak pull-up of the kick sense
also lost to the leakage of the 60 um sense device.

Fix: the sense node is pulled down only through an NMOS on vn in series
with a long NMOS on the mirror gate, and held high by a 0.2 uA mirror copy
and by a wide off PMOS whose leakage wins while the core is off. core_ok
therefore needs core current and vdda above about 2.1 V. mode_slow_start
gives 0 us at tt.

vdda sense followed V_TOP and the code
--------------------------------------

The first sense compared vdda less V_TOP with a PMOS VSG. At slow_cold
core_ok fell at 2.571 V at code 32 and at 2.672 V at code 63.

Fix: the trip point is the mirror's VSG plus the gate drop of a 0.3/34 um
NMOS at a 0.2 uA copy, with no divider tap. The sense bench (codes 0 and
63 held, vdda at 1 mV/us down and up) gives trip points of 2.37 to 2.52 V
at slow_cold, 2.24 to 2.40 V at tt and 2.10 to 2.26 V at fast_hot
(schematic). The code still moves the trip point by about 0.15 V through
the core current. A PMOS diode in place of the mirror gate gave the same
trip points, but its new node sent the startup bench's wanted point to the
transient fallback in 2 of 10 slow_cold samples. A sense biased from a
current of its own had no code dependence but spread 0.7 V between
corners.

Timestep failure on slow supply ramps
-------------------------------------

On a 10 ms ramp at tt, ngspice stopped with 'timestep too small' at 2.5 ms
(vdda 0.82 V), with the old start-up block and the new one, and with the
core and start-up block alone. gmin, abstol, vntol, maxord=2, itl4=100
and trapezoidal integration did not help.

Fix: the slow-ramp decks limit the step, to 0.5 us in mode_slow_start and
1 us in sense.

Calibration during a supply ramp
--------------------------------

With a 100 us ramp at tt and rst_n released 2 us after vdda passed 2.7 V,
the code came out 40 instead of 31 and the current 10.43 uA. While vdda
rises at 33 mV/us the current at code 32 is about 4% low.

Fix: rst_n must be released after the ramp ends (see the README's Ports
section). mode_fast_ramp releases it 2 us after the ramp ends.

Extracted core ten times slower
-------------------------------

With ztc_core extracted by Magic, the main bench took 5 minutes at tt
instead of about 20 s, and the loop bench almost 6 minutes instead of 20
s. The operating point alone took 31 s instead of 3 s. Removing the 1,146
couplings below 0.1 fF, 31 fF of the 830 fF of coupling, brought it back to
3 s, so the solver spent its time on those tiny capacitors and not on the
devices.

Fix: the whole-circuit configuration simulates Magic's netlist with those
couplings moved to ground at both ends (scripts/reduce_extraction.py,
`make extraction`), so every net keeps its total capacitance. The loop
bench then takes 34 s at tt and the main bench about 90 s. The drawn
core's own configuration still simulates Magic's netlist as it is. The
trim switches were also redrawn with fingers of at most 16.6 um, which
halves the number of extracted transistors (36 switch and 38 dummy fingers
instead of 71 each). Fingers of up to 33 um did not route in the layout
script's channel, and fingers of up to 50 um broke V3.a and LU.b.

Calibration with more mismatch draws
------------------------------------

The review saw one calibrate sample of another mismatch draw stop with
'timestep too small' at a trim edge. The calibrate bench was run at the
three corners with two more draws (`signoff sim
signoff/mektrimbias.toml calibrate --seed 2`, and `--seed 3`), 60 runs on
the extracted core. With the third draw one tt sample stopped
with 'time reversal in Icarus Shim VPI' at the done edge: ngspice retried
an analog step 0.83 ns behind an event that Icarus had passed, and the
shim reports a retry longer than one tick of the logic's 1 ps precision.

Fix: sar_cal and its wrapper use a 1 ns precision, so a retry shorter
than 1 ns is within one tick. The first cut had tried this and lost the
fast_hot main run to 'timestep too small' at 1.8 ns; with the charge
tolerance of 1e-16 C that run completes. With the design as committed
both draws then ran all 30 samples without a stop, on the extracted core:
9.88 to 10.06 uA with the second draw and 9.94 to 10.10 uA with the third,
with undershoots of 4.1 to 10.8% and 4.2 to 10.8%. These were `signoff
sim` runs of the calibrate bench alone, not whole `signoff run --seed`
runs.

Pad settling at fast_hot on the extracted core
----------------------------------------------

With the shifters' 100 kOhm gate resistors, the pad moved 0.507 mV at
fast_hot in the last 0.5 us before a decision, against 0.5 mV, once
ztc_core was extracted (0.39 mV at tt, 0.25 mV at slow_cold). The pad
follows the closed loop, which settles 1/(1 - T) times slower than the
open loop, and a slower gate edge leaves more of the knock's ring.

Attempts, main bench on the extracted core:

#. 150 kOhm: 0.58 mV at fast_hot (undershoot 7.8%).
#. 68 kOhm: 0.37, 0.15 and 0.46 mV at tt, slow_cold and fast_hot, at the
   cost of a deeper knock (11.1, 5.0 and 9.7%).
#. 68 kOhm with the trim window moved up for the passives crossings
   (below): the search visits other codes and the bench gives 0.52, 0.15
   and 0.43 mV, so the figure sits at the bound and moves with the code
   sequence. In the sign-off run of that design three of the 55 runs then
   stopped: 'timestep too small' at the done edge on a shifter's input
   inverter (calibrate, fast_hot), at 12 us of a DC bench's start-up
   transient (drift, fast_hot), and a failed wanted point at slow_cold
   (startup). The same three runs complete with 100 kOhm.

The design keeps 100 kOhm, and the row pad_settling stays in
signoff/pending.

Trim window off centre at the passives crossings
------------------------------------------------

With the 1.45 times longer units the crossings run still ended at code 63
with 9.96 uA at ff MOS with wcs passives, 85 C and 3.6 V, while ss MOS with
bcs passives at -20 C and 2.7 V ended at code 9.

Fix: the fixed part of the string is 2 kOhm longer (129 kOhm), which moves
the window up by about 2.5%. The same two crossings then end at code 61
with 10.02 uA and at code 6 with 9.97 uA (main bench, extracted core).

Logic fault left no figure to judge
-----------------------------------

The planted fault that bypasses the core_ok qualification in sar_cal made
the logic bench report 9 failed checks, but the bench then stopped with
$fatal, so make returned an error and sign-off had no value of
logic.failures to compare (``signoff run signoff/mektrimbias.toml``, faults
check). The fault counted as not caught.

Fix: the testbench prints its failure and unknown-output counts and
finishes normally, and the logic_bench and logic_reset rows judge the
counts.

Loop bench stopped in a mismatch sample
---------------------------------------

With 10 mismatch samples for the row loop_margin, sample 9 at tt stopped
the loop bench with 'timestep too small' on the open copy's gate node at
6.1 us, during the kick of its start-up transient. The other decks had
already met the same stop at a trim edge and carry a charge tolerance of
1e-16 C.

Fix: the loop deck sets the same charge tolerance. All 10 samples at tt
then ran, with 1 - T at DC from 0.327 to 0.354, and the nominal figures
were unchanged to four digits (loop bench, extracted core).

With the trim switches sized for an equal share of the step error, sample
6 at slow_cold failed its operating point in the CI run: Newton, both gmin
steppings and source stepping gave up, and the post script refused the
transient fallback. The point converged with either the open copy or the
kick copy left out, so no single guess was wrong. A 1 TOhm shunt on every
node let that sample converge by source stepping but sent seven of the
ten slow_cold samples to the fallback, so it was dropped. ngspice's gmin
stepping takes itl2 (50 by default) as its limit for each step, and with
itl2 at 300 the stopped sample converged by gmin stepping. With itl1 at
3000 and itl2 at 300, all 30 samples converge without the fallback, V_TOP of the stopped sample agrees with
its fallback point within 0.1 mV, and 1 - T at DC is 0.334 to 0.356, 0.365
to 0.385 and 0.310 to 0.340 at tt, slow_cold and fast_hot (`signoff sim
signoff/mektrimbias.toml loop --samples 10`, extracted core).

PCell library race between two layout builds
--------------------------------------------

In one CI run the layout fault of ztc_core failed to build, which counts
as no catch: the kit's PCell library preprocesses a module into one fixed
file in the temporary folder and deletes it after loading, and a second
layout build running at the same time had already deleted it. The run
before it, with the same sources, had passed.

Fix: the layout and picture rules of the Makefile point TMPDIR at their own
scratch folder, as they already did KLAYOUT_PATH and KLAYOUT_HOME.

Fall of core_ok before the first decision not abandoned
-------------------------------------------------------

The abandon of sar_cal was guarded by a decision having been taken. A dip
of vdda starting 0.5 us after the release of rst_n pulled core_ok low before
the edge that takes the release, so the first decision edge saw core_ok
unqualified with no decision taken, and the search waited instead. When
core_ok came back, six decisions were taken on the recovery ramp and the
search ended at code 30 with done set and cal_err clear (fourth round of
the design review, tt). With that logic the logic bench now reports 17
failed checks (`make logic`), all in the new case of a fall before the
first qualified edge.

Fix: a flop arms the abandon at the first clock edge after the release at
which core_ok is qualified, which is the edge that takes the release when
core_ok was already high. The mode_dip_release deck then ends with cal_err
set, done clear and no decision on the ramp (`signoff sim
signoff/mektrimbias.toml mode_dip_release --corner tt`, extracted core).

Range alarm took the comparator at a second flop
------------------------------------------------

The range alarm of sar_cal was a flop loaded from the decided code at the
sixth decision, so the asynchronous cmp_hi reached both trim[0] and the
alarm. In gates a slowly resolving comparator could then give code 63 with
cal_err clear (fourth round of the design review).

Fix: the alarm is decoded from the held code and done, and a test of the
synthesised gates checks that cmp_hi reaches the six trim flops and no
other. A search ending at 62 passes 63 at the edge that sets done, so the
decode can pulse there in gates. In Icarus the code is assigned ahead of
done, and the logic bench counts every change of cal_err around searches
to codes 0, 1, 62 and 63, zero-width pulses included. With done assigned
first, Icarus shows such a pulse at code 62 and the bench fails.

Model gave no current below the core_ok supply
----------------------------------------------

The model's supply gate sat at the rise of core_ok, 2.323 V at tt, so the
model gave no current below it. The extracted core at the calibrated code
still delivers 10.05 uA at 2.3 V and 10.47 uA at 2.0 V, and climbs to
12.24 uA at 1.84 V before it falls away (held supply sweep of code 29 at
27 C, model bench at tt, commit e2a3956, extracted core). The design
review's fourth round (finding 31) found that a single line down to 2.0 V
would err by about 1.7% inside the specified range.

Fix: the line stays over 2.7 to 3.6 V, and a second term takes over below
2.7 V, rising as (2.7 V - vdda)/(vdda - vdd_pole). The model's gate moves
to the collapse supply, where the current leaves a 10% band about its
value at 2.7 V. Both terms are fitted on the codes beside the calibrated
one. At tt the compiled model then follows the calibrated code within
0.052% from 2.7 to 3.6 V and within 0.120% from 1.973 V up to 2.7 V, with
the collapse at 1.953 V (same run).

Supply steps and slews during the search
----------------------------------------

The supply-step decks failed on the design as it stood (`signoff sim
signoff/mektrimbias.toml BENCH --corner CORNER`, extracted core):

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Code
     - iout
     - Error or move
   * - mode_step_search
     - tt
     - 23
     - 9.565 uA
     - 4.35%
   * - mode_step_search
     - slow_cold
     - 40
     - 10.065 uA
     - 0.65%
   * - mode_slew_search
     - tt
     - 31
     - 10.119 uA
     - 1.19%
   * - mode_slew_search
     - slow_cold
     - 41
     - 10.128 uA
     - 1.28%
   * - mode_step_held
     - tt
     - 29
     - 9.980 uA
     - 3.41% peak

The main run ends at code 29 at tt. With the fall from 3.3 to 2.7 V ending
0.4 us before the third decision, the pad read 1043 mV at trial code 20, so
bit 3 was cleared and the search ended six codes low with done set and
cal_err clear. After done, the 100 mV fall moved iout by 3.41% and it
settled to 0.1% in 2.4 us after each edge. The rows step_search_error and
step_search_goal at tt, slew_search_goal at both corners and
step_held_peak miss. The next entry finds most of the fast path in the
drive of the trim gates.

Slew error of the search in the trim gate drive
-----------------------------------------------

The fourth review recorded that decisions taken on a 33 mV/us ramp ended
about nine codes high, while the core moved only about 0.9% at 30 mV/us.
The error was split by block in lab copies of mode_slew_search at tt on the
extracted core, with code 32 held, the pad copy and comparator on, and
vdda rising from 2.7 V at 33 mV/us. Each block was moved to a steady 3.3 V
supply in turn, with a shifter of its own for every enable that crosses
between supplies. The pad copy current is compared with the static line
between its settled values at 2.7 and 3.3 V.

.. list-table::
   :header-rows: 1

   * - Supplies
     - Pad copy current against static
   * - Every block on vdda
     - -1.02%
   * - Comparator and its shifters steady
     - -1.02%
   * - Half-step shifter steady
     - -0.67%
   * - Trim and half-step shifters steady
     - +0.03%

The pad node stays within 0.2 mV (0.02%) of the pad copy current times
100 kOhm. The comparator alone, from an ideal 2 uA bias (schematic), trips
at +0.47 and -0.66 mV with the pad crossing vref at 1 mV/us while its
supply slews at 33 mV/us, and at +0.46 to +0.51 and -0.53 to -0.76 mV on a
steady 2.7 or 3.6 V, so the slew moves its trip by less than 0.1 mV, a
hundredth of a code. vref stays within 2 uV of 1.0 V at every decision
edge. With the trim shifters steady the pad copy follows its static line
within 0.03%, so its cascode stays in compliance on the slew. Neither the
pad node, the comparator, vref, the comparator's shifters nor the pad
copy's cascode adds a measurable error.

The whole slew error lies in the trim gate drive. Every closed trim switch
and every dummy of an inserted segment has its gate pulled to vdda by its
level shifter, and its channel lies on the divider. A moving vdda pushes
the gate capacitance times dV/dt into the string and lifts the FB tap, so
MN_FB takes more of the feed and the loop lowers the current. On the slew
the tap rises by 0.26% against its share of V_TOP, and by 0.02% with the
trim shifters steady. At code 32 during calibration 197 um of gate width
sits on the string. The core's own benches feed the trim switches through
the same shifters, so the core-alone figure of 0.9% already holds this
path.

The nine codes belonged to the design before the trim units were
lengthened by 1.45 and the switches shrunk, whose 100 us ramp deck was
written then. Rerun with rst_n released 2 us after vdda passes 2.7 V at tt
(schematic), that design ends at code 40 (10.43 uA) against its settled
code 31. At trial code 32 on the ramp its pad read 958.0 mV, 4.4% low,
so the first decision kept bit 5. With its trim and half-step shifters
on a steady supply the same run reads 1002.5 mV there and ends at code 31
(9.98 uA). It had 852 um of gate width on the string at code 32, 4.3 times
today's, which matches 4.4% against 1.02%. The current design, with the
same release on the extracted core, ends at code 29 (9.98 uA) as the main
run does, with the comparator on vdda or on a steady supply, because only
the first two decisions fall on the ramp and the pad copy is then about
0.9% low at trial code 32.

The same path carries most of the step errors of the previous entry (lab
copies at tt, extracted core, trim and half-step shifters on a steady 3.3 V):

.. list-table::
   :header-rows: 1

   * - Case
     - Every block on vdda
     - Trim shifters steady
   * - mode_step_search, final code
     - 23
     - 29
   * - mode_slew_search, final code
     - 31
     - 29
   * - mode_step_held, peak move of iout
     - 3.41%
     - 1.42%
   * - mode_step_held, peak move of V_TOP
     - 1.42%
     - 0.40%

The supply rejection shows the path as a derivative. At tt (supply_rejection
bench, extracted core) it is 0.092 %/V at DC and rises by 20 dB a decade
from about 300 Hz, through 0.21 %/V at 1 kHz and 1.84 %/V at 10 kHz to
18.0 %/V at 100 kHz, with the current falling as vdda rises. A derivative
of 1.84 %/V at 10 kHz gives 0.97% at 33 mV/us.

Fix: the next entry. The trim gates cannot stop following vdda during the
search, so a slew that would move the current by more than about 0.7% now
abandons the search.

Fast supply path of the core
----------------------------

The core was split by supply in lab ac runs at tt (the analog top with
code 011101 held, the start-up block, the schematic core with every PMOS
source, PMOS well and shifter supply on a source of its own, each given
the ac unit in turn, and the pad copy current read). At 100 kHz the whole
circuit moves the pad copy by 18.6 %/V. The trim and half-step shifters
give 13.3 and 6.6 %/V, in proportion to the 131 um and 66 um of closed
gate width that they hold at vdda, with the current falling as vdda rises.
The PMOS mirror gives 2.7 %/V of the opposite sign, the start-up block 0.5
%/V and the cascode bias and enable shifters almost nothing. A capacitor of
100 fF from vdda onto the FB tap moves the current by 4.3 %/V, onto the
pair's taps or V_TOP by 1.2 to 1.4 %/V of the opposite sign, and onto the
cascode gates by almost nothing, so the step of 200 mV in 100 ns that moved
the pad copy by 4.3% came through the trim gates. In the held state the
same split leaves 1.5 %/V at 100 kHz once the trim drivers are steady, and
a step of 100 mV in 100 ns then moves iout by -1.3% within 0.1 us. With
the mirror gate tied to vdda by 100 pF that dip falls to -0.28%: the gate
lags vdda by the share of its capacitance that goes to vss, about 190 fF
of 6.5 pF in the extraction, mostly the wiring beside slo and t6 and
MN_CAS.

Remedies tried in the lab (schematic core unless named):

* A 10 pF speed-up capacitor with 3.3 pF from the FB tap to vss, in place
  of 2.5 pF. The held step fell from 3.6% to 1.75% and the pad error 0.4
  us after the 0.6 V step from 7.9% to 4.7%. Below 30 kHz nothing changed,
  because there the coupled current meets the divider's resistance. Not
  taken.
* Capacitors from vdda onto V_TOP, the LO tap or the HI tap, sized to
  cancel the trim gates. 1.5 pF onto V_TOP cut the rejection at 10 kHz
  from 1.9 to 0.2 %/V and raised it at 1 MHz from 55 to 104 %/V. Not
  taken.
* A trim gate supply clamped against vss. The closed switches sit at 1.05
  to 1.3 V, and at ss and -20 C their channels need about 2.4 V of gate,
  so the gates need the whole of a 2.7 V supply there. A clamp fed from a
  mirror copy needs 0.2 V of headroom, and a stack of three NMOS diodes
  spreads from 2.1 to 3.0 V over the corners. Not taken.
* A supply for the trim drivers through 2 MOhm with 5 pF. The held step
  fell to 1.2% (extracted core, 0.27% of it from the trim gates). During
  a search the filter cannot serve: a release 2 us after a 10 us ramp
  finds the filtered supply 1.4 V low and still slewing, and each trim
  edge draws its gate charge from the capacitor. With the filter shorted
  by a 4 um PMOS during the search, the main run's dip of V_TOP at a trim
  edge rose from 4.97% to 5.42%. With the bypass gate on pad_on_n and 80
  um wide, the pad copy's cascode switches parted at done, pcas was
  pulled to vdda and V_TOP fell to 0.36 V.

Fix: two parts, and one that was taken out again.

* XCPG in spice/ztc_core.spice, 6 pF from the mirror gate to vdda, drawn
  over the PMOS band where only vdda-referred nets run below its bottom
  plate. The core grows from 26,840 to 28,747 um2. mode_step_held moves
  iout by 2.40% at tt (3.41% before), the rest coming through the trim
  gates.
* A supply slew sense in spice/startup.spice. A 5 pF capacitor from vdda
  adds its current to a 150 nA rest current in an NMOS diode, and copies
  held against 250 nA and 50 nA trip above about 20 mV/us of either sign.
  The trip pulls core_ok_a low and is held for about 4 us, so sar_cal
  abandons an armed search. Slower slews move the current by less than
  about 0.7% at tt. mode_step_search and mode_slew_search end with cal_err
  set and done clear at tt and slow_cold. On a power-up ramp the sense
  holds core_ok low for 4 to 7.2 us after the ramp ends (10 us and 100 us
  ramps, slow_cold to fast_hot), so the least release time of rst_n is
  10 us after vdda stops rising, and mode_fast_ramp and calibrate release
  there.
* The trim and half-step drivers on a supply of their own, fed through 2
  MOhm with 5 pF and shorted to vdda by a 160 um PMOS while pad_on is set.
  mode_step_held then moved iout by 0.94%, and the main run's dip at a
  trim edge read 4.98%. It was taken out again (trim drivers on a filtered supply, below).

Start-up transient of core_loop with uic
----------------------------------------

With the 6 pF gate hold capacitor in the extraction, the core_loop deck's
start-up transient with uic found no first step (time step too small at 1
ns, at tt and fast_hot). The same deck without the capacitor ran.

Fix: the transient starts from the operating point at time zero, where
vdda is 0 V and every node sits at 0 V, the same zero state.

Loop gain no longer showed a lost speed-up capacitor
----------------------------------------------------

The planted fault that returns the speed-up capacitor to vss was caught by
core_loop_gain. With the gate hold capacitor the loop is damped, and the
core's loop gain with the fault reads -1.36, -0.96 and -0.89 dB at tt,
slow_cold and fast_hot (`signoff run signoff/ztc_core.toml`, fault run), so
no row caught it.

Fix: the row tap_ratio_hf judges what the capacitor is for, the FB tap's
share of V_TOP at 3 MHz against its share at DC. It reads 0.86 to 0.93 on
the design and 0.27 with the fault (lab run at tt).

Slew sense hold slowed every operating point
--------------------------------------------

The first hold of the slew sense charged its 0.25 pF capacitor from a 100
nA copy of the mirror. Its node then had nothing but that copy and an off
NMOS at DC, and Newton needed dynamic gmin stepping to place it: one loop
bench run took 240 s of CPU against 46 s without the sense (lab copy of
the CI run's loop deck at tt), and the CI run of commit a9f23e2 was stopped
after 40 minutes with the loop bench's mismatch samples still running.

Fix: the capacitor is 2 pF, charged through a 0.3 by 30 um PMOS with its
gate on vss, a resistor of about 2 MOhm, so the node has a conductance to
vdda at DC. The same loop run takes 57 s. core_ok now rises 6.5 to 7.2 us
after the end of a 10 us ramp and 4.1 to 4.7 us after a 100 us ramp.

Trim drivers on a filtered supply
---------------------------------

With the trim and half-step drivers fed through 2 MOhm, every DC analysis
of the whole circuit in the held state became hard for Newton. A code
sweep of the model bench converged only through the transient fallback
and took minutes instead of 2 s (lab copy of the CI run's deck at tt with
the resistor as 20 kOhm, 200 kOhm and 2 MOhm, and with a PMOS diode across
it), and the model bench of the CI run of commit 32f72b9 outran its 30
minutes at all three corners. Feeding only the output drivers from the
filtered supply and the latch from vdda still took 107 s for one sweep.
The trim bench, which walks the codes with the half step inserted, also
read its largest step as 0.925% instead of 0.848%, because each edge drew
its gate charge from the 5 pF.

Fix: none yet. The supply was taken out, and step_held_peak stands open
in signoff/pending at 2.40%.


Loop bench slow at slow_cold
----------------------------

The CI run of commit cbf2be4 on a clean clone took 23 minutes of wall time
and 157 CPU minutes, over the 150 that CI may take. Its loop bench alone
held 43 minutes of run time (the run folders' times, summed): the nominal
slow_cold run and all ten of its mismatch samples took 190 to 207 s each,
against 40 to 50 s at the other corners. Each needed dynamic gmin stepping
at all three of its operating points (the op, and those of the ac and
transient analyses), some 45 s each (lab copy of the CI run's deck with
rusage after each analysis). The cause is the start-up copy that the loop
deck runs alone with V_TOP held at 0.5 V, whose kick is on: it had no
nodesets, and at -20 C Newton did not find its state. With nodesets for
that copy, four slow_cold samples still fell to gmin stepping, on the
slew sense of the start-up block in the loop, which had none either.

Fix: nodesets for the start-up copy's kick state and for the slew sense
at rest in both start-up blocks. Every loop figure at every corner and
sample is the same to the printed digits, no run needs gmin stepping, and
the loop bench takes 17 CPU minutes for its 33 runs instead of about 43
(`signoff sim signoff/mektrimbias.toml loop`, on the CI clone of commit
cbf2be4 with the new deck).
