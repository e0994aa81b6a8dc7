======================
mektrimbias datasheet
======================

mektrimbias gives you a 10 uA master bias current for the pixel columns of
an imaging sensor. It is built on IHP SG13G2 with sg13_hv MOS and rppd
resistors, and it runs from a 2.7 to 3.6 V analog supply over -20 to 85 C.
A self-biased zero-temperature-coefficient (ZTC) MOS core sets the current.
At power-up a 6-bit successive-approximation search trims it once against
an off-chip 100 kOhm resistor, after which the code is held and the
calibration circuits power down.

Two NMOS devices take their gates from taps of an rppd divider, one on each
side of the ZTC gate voltage, so their opposite drifts cancel in the summed
current. A cascoded PMOS mirror copies that current into the divider, which
closes the self-bias loop, and into the output, the pad and the comparator.
A start-up circuit kicks the core off its zero-current state and reports
core_ok once the core runs and vdda is high enough.

.. code-block:: text

                vdda
                 |
       +---------+-----------------------------------------+
       |  PMOS cascode mirror (pg, pcas)                    |
       |   |        |         |         |          |       |
       | master   feed      iout      pad copy   cmp bias   |
       |   |        |         |       (pad_en)   (cmp_en)   |
       | MN_CAS   V_TOP ------+---------|------------|----- startup (kick, core_ok)
       |   |        |                   |            |       |
       | MN_LO   divider: HI, LO taps   pad ----> comparator -> level_down -> cmp_hi
       | MN_HI   trim chain 6 bits + half step  ^   vref            |
       |          FB tap -> MN_FB               |                   v
       +----------------------------------------|----------- sar_cal (vddd)
                                                |                   |
                                     level_up x9 <-- trim[5:0], half_step, pad_en, cmp_en

Pins
====

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdda
     - supply
     - 2.7 to 3.6 V
     - Analog supply
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - Logic supply of sar_cal and the low side of the level shifters
   * - vss
     - ground
     -
     - Common ground and substrate
   * - iout
     - output
     - vdda
     - 10 uA sourced into the column bias diode
   * - pad
     - analog
     - vdda
     - Calibration copy of the current, to the off-chip 100 kOhm resistor
   * - vref
     - analog input
     - 1.0 V
     - Comparator reference
   * - clk
     - input
     - vddd
     - 200 kHz calibration clock
   * - rst_n
     - input
     - vddd
     - Active-low reset, calibration starts after its release
   * - done
     - output
     - vddd
     - Calibration finished, code held
   * - cal_err
     - output
     - vddd
     - Set with done when the held code is 0 or 63, and when a calibration
       is abandoned. Cleared by rst_n
   * - trim_code[5:0]
     - output
     - vddd
     - Held code

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - vdda
     - 2.7
     - 3.3
     - 3.6
     - V
   * - vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - clk frequency
     -
     - 200
     -
     - kHz
   * - vref, through at most 1 kOhm
     -
     - 1.0
     -
     - V
   * - Pad resistor, off chip
     -
     - 100
     -
     - kOhm
   * - Pad capacitance
     -
     -
     - 5
     - pF
   * - iout load, column line
     -
     -
     - 2
     - pF
   * - vdda ramp time at power-up
     - 10
     -
     -
     - us

The benches load iout with an sg13_hv NMOS diode (w 2 um, l 2 um) and 2 pF,
the pad with 100 kOhm and 5 pF, and feed vref through 1 kOhm.

Power-up and calibration
========================

You must hold rst_n low while vddd is below 1.08 V, at power-up and in any
vddd brownout, because sar_cal has no power-on reset. A vddd below 1.08 V
with rst_n high can leave it in any state, done included. Then ramp vdda. The start-up circuit brings the core to its
operating point and raises core_ok once vdda is above 2.07 to 2.55 V
(depending on the corner and the code; sense bench of the CI run of
commit 8a66d3d). Release rst_n once vdda has stopped
rising. sar_cal takes one decision at each clock edge and sets done after
the sixth. The clock must run for at least one edge after done, because
that edge checks core_ok once more, and may stop after it.

.. list-table::
   :header-rows: 1

   * - Step
     - Event
     - Time
   * - 1
     - vddd valid, rst_n low
     - before vdda
   * - 2
     - vdda ramps to its final value (2.7 V or more)
     - 10 us or slower
   * - 3
     - Core settled within 1% after the start of the ramp
     - 12.2 us at most (12.01 to 12.14 us over 10 mismatch samples at
       slow_cold, startup bench of the CI run of commit 8a66d3d)
   * - 4
     - Release of rst_n, counted from vdda at its final value
     - 10 us at least
   * - 5
     - Six decisions, at clock edges 2 to 7 after the release, later when
       core_ok rises late (step 6)
     - within 35 us of the release at 200 kHz, one or two periods more
       when core_ok rises late
   * - 6
     - done set, pad copy and comparator off, half-step segment inserted
     - edge 7 (edge 8 if core_ok rises just before the release, edge 9 if
       it rises just after the first clock edge after the release)

The least time from vdda reaching its final value to the release of rst_n is
10 us, which the mode_fast_ramp bench holds on a 100 us ramp. A slew of
vdda faster than about 20 mV/us, the power-up ramp included, pulls core_ok
low while it lasts and for some microseconds after it ends. On a 10 us
ramp core_ok rises 6.0 to 7.5 us after the ramp at the three corners, and
7.3 to 8.3 us after it in 10 mismatch samples at slow_cold (startup bench,
``signoff sim signoff/mektrimbias.toml startup``, with ``--samples 0``
for the corners, at commit 683c1da). A release before then still
calibrates, but the decisions move to later clock edges. So calibration
ends within 8 cycles of clk at the three sign-off corners, but at ss MOS
with wcs passives, 85 C and 2.7 V core_ok can still be low when rst_n is
released 10 us after a 10 us ramp, and calibration then takes one cycle
more.

A slew of that size during the search abandons it with cal_err set, as a
supply dip does, because the trim switch gates follow vdda and couple its
slope into the divider: about 0.028% of current for each mV/us at tt,
the supply rejection at 100 kHz below divided by 2 pi times 100 kHz. A
slower slew, below the sense's trip at about 20 mV/us, so moves the
calibrated current by less than about 0.6%.

The delivered current after done sits half a trim step above the
calibrated one, so the quantisation error is plus or minus half a step.

Supply dips and the calibration alarm
-------------------------------------

Only a release of rst_n starts a calibration. A search during a supply
recovery would decide with the pad copy out of compliance, so sar_cal never
searches on its own after a dip. The search is armed at the first clock
edge after the release at which core_ok is qualified (sampled high at the
two edges before it). When core_ok was already high, that is the first edge
after the release, so from the clock period of the release until done a
fall of core_ok abandons the search, also before the first decision. done
and cal_err then read as follows.

.. list-table::
   :header-rows: 1

   * - Event
     - done
     - cal_err
     - Code and current
   * - Search ends inside the range
     - set
     - clear
     - Held, iout half a step above the calibrated current
   * - Search ends at code 0 or 63 (pad open, pad shorted, or a current at
       an end of the trim range)
     - set
     - set
     - Held at the end code
   * - core_ok falls after done (vdda dip)
     - stays set
     - stays clear
     - Held. The start-up block restarts the core, and iout returns with the
       held code
   * - core_ok already sampled low at the edge of the last decision, seen
       at the edge after done
     - set
     - set
     - Held, but the last decision may have been taken on a collapsing pad
   * - core_ok falls after the search is armed and before done
     - clear
     - set
     - Reset code 100000, pad copy and comparator on, no decision until the
       next release of rst_n
   * - core_ok falls while rst_n is low, a clock edge or more before the
       release
     - clear
     - clear
     - Reset code 100000, the search waits for core_ok to be qualified
       again
   * - rst_n low
     - clear
     - clear
     - Reset code 100000

When cal_err is set, pulse rst_n low once the supplies are good to
calibrate again. At code 0 or 63 the search cannot tell a current at an end
of the range from one beyond it, so cal_err says that the code sits at an
end of the range, not that the part is bad. An open pad ends at code 0 and a
shorted pad at code 63, and both raise cal_err.

The range part of cal_err is decoded from the held code and done, so it
rises at the clock edge that sets done and always agrees with trim_code.
Only the code's flops take cmp_hi. A search that ends at code 62 passes 63
for an instant in the gates at that edge, and cal_err can pulse there for
the skew between two flops. Read cal_err at a clock edge after done, like
done itself.

The mode decks of ``signoff run signoff/mektrimbias.toml`` show these
cases on the whole circuit, ztc_core extracted and the other blocks as
schematics. The table is that of the CI run of commit 8a66d3d on a clean
clone.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Code
     - done
     - cal_err
     - iout
   * - vdda from its corner value to 2.0 V in 1 us after done, 20 us low,
       60 us back (mode_dip_after_done)
     - tt
     - 29, as before the dip
     - 1
     - 0
     - 9.98 uA, within 1% of its value before the dip from the moment vdda
       passes 2.7 V (0.7% low at most while vdda still ramps)
   * - The same
     - slow_cold
     - 39, as before the dip
     - 1
     - 0
     - 9.99 uA, within 1% from the moment vdda is back at 2.7 V
   * - The same dip between the third and fourth decisions
       (mode_dip_search)
     - tt
     - 32, the reset code, no decision on the ramp
     - 0
     - 1
     - 10.16 uA (pad copy on, half step shorted)
   * - The same dip from 0.5 us after the release of rst_n, before the first
       decision (mode_dip_release)
     - tt
     - 32, the reset code, no decision on the ramp
     - 0
     - 1
     - 10.16 uA
   * - vdda down by 0.6 V in 2 us, ending 0.4 us before the third decision
       (mode_step_search)
     - tt
     - 32, the search abandoned
     - 0
     - 1
     - 10.16 uA
   * - The same step up from 2.7 V
     - slow_cold
     - 32, the search abandoned
     - 0
     - 1
     - 9.52 uA
   * - vdda from 2.7 to 3.6 V over 27 us across the second to sixth
       decisions (mode_slew_search)
     - tt
     - 32, the search abandoned
     - 0
     - 1
     - 10.16 uA
   * - The same
     - slow_cold
     - 32, the search abandoned
     - 0
     - 1
     - 9.52 uA
   * - vdda down by 100 mV in 100 ns after done, back 20 us later
       (mode_step_held)
     - tt
     - not read by the bench
     - 1 before the step
     - not read by the bench
     - moves by 2.40% at most (open item), and settles within 0.1% in
       3.0 us after each edge
   * - Pad resistor 1 GOhm (mode_pad_open)
     - tt
     - 0
     - 1
     - 1
     - 7.99 uA
   * - Pad resistor 10 Ohm (mode_pad_short)
     - tt
     - 63
     - 1
     - 1
     - 12.39 uA


Key parameters
==============

Every row below comes from the sign-off runs named above the table. The
analog rows simulate ztc_core extracted from its layout (Magic, with
couplings below 0.1 fF moved to ground) and the other blocks as schematics,
except the core's own loop row, which uses Magic's full extraction. Min and
max are taken over the three corners and, where the row has them, the
mismatch samples. Typ is the tt value, or the median of the tt samples.
Rows that miss their limit are listed under Open items.

.. include:: parameters.rst

Corners: tt is typical MOS and passives at 3.3 V and 27 C. slow_cold is ss
MOS with worst-case passives at 2.7 V and -20 C. fast_hot is ff MOS with
best-case passives at 3.6 V and 85 C.

Output noise
============

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Unit
   * - Current noise density at 1 kHz
     - 34.1
     - pA/sqrt(Hz)
   * - Current noise density at 100 kHz
     - 6.30
     - pA/sqrt(Hz)
   * - Integrated current noise, 1 Hz to 1 MHz
     - 5.31
     - nA rms

These are estimates from ``.noise`` at the held operating point (code 29, tt,
core extracted), from ``signoff sim signoff/mektrimbias.toml noise --corner
tt`` at commit 8a66d3d. ngspice has no periodic noise analysis, so the clocked parts are not
included, which is fair after done, when the clock no longer moves the core.
Flicker noise of MN_FB makes up 72% of the noise power at 1 kHz. At 100 kHz
MN_FB still gives 26% of it, and no other device more than 6%.

Supply rejection
================

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt
     - Unit
   * - DC
     - 0.092
     - %/V
   * - 1 kHz
     - 0.20
     - %/V
   * - 100 kHz
     - 17.3
     - %/V
   * - 1 MHz
     - 31.2
     - %/V

These are the change of iout per volt of vdda, from an ac run at the held
operating point (code 29, half step inserted, tt, core extracted), from
``signoff sim signoff/mektrimbias.toml supply_rejection --corner tt`` at
commit 8a66d3d. The current falls as vdda rises. Above about 300 Hz the
rejection worsens by 20 dB a decade, because the closed trim switch gates
follow vdda and couple its slope into the divider. A fast supply step
therefore moves iout by far more than the line sensitivity says: 2.40% for
a fall of 100 mV in 100 ns at tt (mode_step_held, CI run of commit
8a66d3d), above the 1% of the row step_held_peak, which stands open. The 6 pF capacitor that holds the mirror gate to vdda
halved the rejection at 1 MHz: the same bench read 54.4 %/V there on the
design of commit 05342ef, before the capacitor.

Behavioural model
=================

va/mektrimbias_iout.va is a Verilog-A model of the output current for your
system simulations. ``make model`` compiles it with OpenVAF into
build/mektrimbias_iout.osdi. It sources the current of a held code from
vdda into iout:

.. code-block:: text

   x = code - code_mid,  dt = T - temp_ref,  v = V(vdda)
   I = i_mid * (1 + step*x + step_curvature*x^2)
             * (1 + (tc1 + tc1_per_code*x)*dt + (tc2 + tc2_per_code*x)*dt^2)
             * (1 + line*(v - vdd_ref))
             * (1 + low_rise*max(vdd_low - v, 0)/(v - vdd_pole))
             * tanh(max(v - V(iout), 0)/vsat)
             * g(v)

Over the specified supply range the current follows a straight line in
vdda. Below vdd_low (2.7 V) the core's current climbs as the supply falls,
ever faster as vdda nears vdd_pole, and the low-supply term follows it.
The term is one at 2.7 V, so it joins the line without a step.

The core has collapsed once its current leaves a band of 10% about its
value at 2.7 V, and that supply is vdd_collapse. Below it the current
climbs to 15 to 30% above its value at 2.7 V within about 0.1 V and then
falls away, which no smooth term follows. g is a smooth step that is zero
up to vdd_collapse and one from vdd_collapse + 20 mV, so the model carries
no current below the collapse, nor with iout at or above vdda. The 20 mV
width is a choice of shape, not a fitted value, and vdd_pole always lies
below vdd_collapse.

Using the model
---------------

va/cards holds a model card for each corner. Include the card of your
corner, load the compiled model, and place one instance with the code that
the calibration holds:

.. code-block:: text

   .include va/cards/mektrimbias_iout_tt.spice

   NBIAS vdda vss iout mektrimbias_iout_fit code=29

   .control
   pre_osdi build/mektrimbias_iout.osdi
   .endc

.. list-table:: Terminals and instance parameter of mektrimbias_iout
   :header-rows: 1

   * - Name
     - Kind
     - Description
   * - vdda
     - terminal
     - Analog supply. The output current is drawn from it.
   * - vss
     - terminal
     - Ground. It only sets the reference of the supply voltage and carries no current.
   * - iout
     - terminal
     - Output. The current leaves the model here into your load.
   * - code
     - instance parameter
     - Held trim code, 0 to 63 (clamped), which ``alter`` can change

The temperature follows ``.temp``. The model gives the current after done
and does not run the calibration itself, so take the code from a
calibration at your corner (the calibrated codes at 27 C are in the table
of fitted parameters).

The model bench writes the card at its corner as model_card.spice in its
run folder. ``make model-cards RUN=build/signoff/mektrimbias`` copies the
cards of a signoff run from RUN/spec/model/CORNER/ into va/cards. The first
lines of each card name the bench and its corner, the commit of the tree
that ran it and the run folder. The cards in va/cards come from the model
bench of the CI run of commit 8a66d3d on a clean clone, core extracted.

Fit and agreement
-----------------

The model bench fits the parameters at each corner from runs of the
extracted core. The code term comes from a sweep of every code at 27 C
with the calibrated code left out. The temperature terms at the calibrated
code come from a straight line through the two codes on either side of it,
fitted on sweeps at -20, 27 and 85 C. vsat is fitted to a sweep of the iout
voltage from the column diode's voltage up to vdda at the calibrated code
and 27 C.

Both supply terms come from held-code supply sweeps from 1.5 to 3.6 V at
27 C, one at each code beside the calibrated one (the two nearest codes at
code 0 or 63). line is the mean of their straight lines from 2.7 to 3.6 V,
and vdd_collapse the mean of the supplies at which their currents leave
the 10% band. low_rise and vdd_pole are fitted to both sweeps together, in
relative error, from vdd_collapse up to 2.7 V.

The bench then runs the compiled model and compares it with the
transistors on two sweeps of the calibrated code that the fit never sees:
its temperature sweep from -20 to 85 C (model_agreement) and its supply
sweep from 2.7 to 3.6 V at 27 C (model_supply). The error below 2.7 V, from
vdd_collapse + 20 mV up, is printed beside model_supply and has no row.
When the temperature fit still included the calibrated code's own sweep,
model_agreement read 0.092, 0.070 and 0.126 % at tt, slow_cold and
fast_hot (the CI run of 2026-12-25, 13:19 UTC, tabulated at commit
bcc576f). The bench also fails if the compiled model gives any current at
or below vdd_collapse.

.. list-table:: Model against transistors over the supply, calibrated code at 27 C, core extracted, model bench of the CI run of commit 8a66d3d
   :header-rows: 1

   * - Supply range
     - Term
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - 2.7 to 3.6 V (model_supply, at most 1 %)
     - line
     - 0.052
     - 0.086
     - 0.078
     - %
   * - vdd_collapse + 20 mV up to 2.7 V
     - low_rise, vdd_pole
     - 0.120
     - 0.634
     - 0.419
     - %
   * - Below vdd_collapse
     - none, the model gives no current
     - 1.953
     - 2.029
     - 1.830
     - V

.. list-table:: Fitted parameters, core extracted, model bench of the CI run of commit 8a66d3d
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Calibrated code at 27 C
     - 29
     - 39
     - 19
     -
   * - i_mid, current at code 32 and 27 C
     - 10.19
     - 9.554
     - 10.98
     - uA
   * - step, relative step per code at code 32
     - 0.684
     - 0.675
     - 0.686
     - %
   * - step_curvature
     - 3.60
     - 3.21
     - 3.07
     - ppm per code squared
   * - tc1 at code 32
     - 7.82
     - -26.2
     - 18.9
     - ppm/C
   * - tc2 at code 32
     - -1.64
     - -1.13
     - -2.82
     - ppm/C squared
   * - tc1_per_code
     - -2.49
     - -1.49
     - -4.62
     - ppm/C per code
   * - tc2_per_code
     - -0.029
     - -0.016
     - -0.054
     - ppm/C squared per code
   * - vdd_ref
     - 3.3
     - 2.7
     - 3.6
     - V
   * - line, from 2.7 to 3.6 V
     - -0.191
     - -0.212
     - -0.193
     - %/V
   * - low_rise, below 2.7 V
     - 0.596
     - 0.716
     - 0.662
     - %
   * - vdd_pole
     - 1.910
     - 1.983
     - 1.774
     - V
   * - vdd_collapse, where the current leaves 10% of its value at 2.7 V
     - 1.953
     - 2.029
     - 1.830
     - V
   * - vsat, headroom of the output
     - 110.8
     - 112.5
     - 109.5
     - mV
   * - Headroom fit against transistors, largest error
     - 2.2
     - 2.1
     - 2.1
     - % of full current
   * - Model against transistors at the calibrated code, -20 to 85 C
     - 0.115
     - 0.094
     - 0.157
     - %
   * - Equation against transistors over every other code at -20, 27 and 85 C
     - 0.28
     - 0.24
     - 0.34
     - %

The model sets temp_ref to 27 C and code_mid to 32. The last row compares
the same equation, evaluated in the bench's Python, with the three code
sweeps, and shows that the model can stand for any code, not only the
calibrated one.

``make model-record`` runs the model bench at the three corners and then the
fitted model over every code from -20 to 85 C (build/model_record/record.csv).
It is too long for CI. Its second step alone, ``python3
scripts/model_record.py CARDS --out build/model_record`` with
CARDS/CORNER/model_card.spice for each corner, runs the fitted model from
cards already made, and the table below is that step on the
three cards of the CI run of commit 8a66d3d. With the code held, drift
grows towards code 63 at every corner:

.. list-table:: Model record, scripts/model_record.py on the cards of the CI run of commit 8a66d3d (model fitted on the extracted core)
   :header-rows: 1

   * - Corner
     - vdda
     - Held current, every code and temperature
     - Drift at the calibrated code
     - Least drift
     - Worst drift
   * - tt
     - 3.3 V
     - 7.95 to 12.39 uA
     - 41.5 ppm/C (code 29)
     - 40.4 ppm/C (code 28)
     - 124.5 ppm/C (code 63)
   * - slow_cold
     - 2.7 V
     - 7.51 to 11.59 uA
     - 62.6 ppm/C (code 39)
     - 20.1 ppm/C (code 9)
     - 99.7 ppm/C (code 63)
   * - fast_hot
     - 3.6 V
     - 8.52 to 13.36 uA
     - 87.0 ppm/C (code 19)
     - 71.6 ppm/C (code 29)
     - 220.5 ppm/C (code 63)

Drift is the box method from -20 to 85 C about the current at 27 C. The
worst drift over all codes, 221 ppm/C at code 63 and fast_hot, stays within
the specification's 350 ppm/C, so by the model the drift limit holds at
every code and not only at the calibrated one. The model is fitted on the
nominal sample, without mismatch.

Plots
=====

Each plot is drawn by scripts/datasheet_plots.py (``make plots``) from the
benches' own outputs in the run folders of ``signoff run
signoff/mektrimbias.toml``, and its caption names the bench, the corners
and the view. The plots below are drawn from the CI run of commit 8a66d3d
on a clean clone.

.. figure:: datasheet_drift.png

   Held current against temperature, calibrated at 27 C (drift bench).

.. figure:: datasheet_line.png

   Held current against vdda (line bench).

.. figure:: datasheet_trim.png

   Current against trim code (trim bench).

.. figure:: datasheet_startup.png

   Start-up transient on a 10 us ramp of vdda (startup bench).

.. figure:: datasheet_loop.png

   Magnitude of the self-bias loop's return ratio (loop bench).

.. figure:: datasheet_calibration.png

   Calibration from power-up, with the trim code (main bench at tt).

.. figure:: ztc_core.png

   Layout of ztc_core (scripts/layout_ztc_core.py).

Open items
==========

Three rows of the project's own are not met. Each stands in
signoff/pending, two of them as out of reach with their recorded attempts
in doc/failures.rst and in their rows' out_of_reach lists. The figures are
those of the CI run of commit 8a66d3d on a clean clone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure, core extracted
     - Why it is open
   * - Dip of V_TOP after a trim edge, every calibrate sample (trim_knock_samples)
     - 5 %
     - 2.60 to 5.84, 1.54 to 2.83 and 2.67 to 6.75 % at tt, slow_cold and
       fast_hot, 10 samples each
     - Out of reach. The specification's trim puts the switches in series
       with the divider current, so they are wide and hold charge, and a
       switch gives up its charge before its dummies take theirs back
   * - Distance of the return ratio from +1 (loop_damping)
     - 0.5
     - 0.342, 0.372, 0.321 at tt, slow_cold, fast_hot
     - Out of reach. Needs a loop gain below 0.5 at DC, which the pair and
       MN_FB near their ZTC points do not allow. The row loop_margin
       (1 - T at DC at least 0.2) is met
   * - Move of iout on a 100 mV fall of vdda in 100 ns after done
       (step_held_peak)
     - 1 %
     - 2.40 % at tt
     - Open. The closed trim switch gates follow vdda and couple its slope
       into the divider. A filtered supply for the trim drivers met the row
       at 0.94 %, but stalled every held-code DC analysis of the whole
       circuit, so it was taken out (design failures, trim drivers on a
       filtered supply)

The dip at a trim edge does not reach the start-up threshold or the lower
crossing, and at the sign-off corners every calibrated current still lies
within 9.7 to 10.3 uA.
The dips happen only at the trim edges of the search and at done, so use
iout once done is set.

The corner crossings table (doc/crossings.rst) lists one further open item
of the project's own, outside the specification's corners
(crossing_trim_margin): mismatch samples at ff MOS with wcs passives and
at ss MOS with bcs passives were seen to end the search at code 63 or 0
with cal_err set, and at ff MOS with wcs passives some of them below
9.7 uA. The start-up block, the comparator and both level
shifters are not drawn yet, so every figure here has them as schematics,
and their locked rows (startup_drawn, comparator_drawn, level_up_drawn,
level_down_drawn) stand in signoff/pending as not built.
