Design notes
============

Each note below records a failure met while the receiver was designed, with its cause and the fix.
Figures come from schematic runs at the corner named, with estimated wire loads. The first notes
belong to the first cut. Those from "Body bias alone left the slow corner short" on belong to the
body-biased design.

Slow corner starves the Bazes stage
-----------------------------------

At ss, 1.08 V and -20 C the PMOS inputs see at most 0.48 V of source-gate voltage at vref 0.6 V,
which is at their threshold. The self-bias then drives both tails down to the PMOS current, about
4 uA for the whole stage with 8 um inputs, and the stage takes 1.0 to 1.4 ns from inp to so. Wider
PMOS inputs raise the current almost in proportion but add their drain capacitance to so, so past
24 um the delay no longer falls. The first cut uses 24 um PMOS and 6 um NMOS inputs. The slow-corner
delay rows are not met yet and stand on the pending list.

A slice run at the slow corner and vref 0.6 V (schematic, one period of the 1010 pattern) splits the
3.5 ns of tpLH + tpHL into 0.18 ns in the mux, 2.6 ns in the stage (1.6 ns for so falling, 1.0 ns for
so rising) and 0.76 ns in the driver, which is slow because the so edges are. The falling edge is the
slower one because the NMOS tail, biased from sb at about 0.5 V, carries little more than the DC
current that the PMOS inputs allow.

Trim unit carried no current in its first test
----------------------------------------------

The first test of a trim unit left the node vref undriven, because the bench only drove inm at vref.
The unit's input device then floated and carried 17 nA. Every bench now drives the vref pin from a
source through 50 ohm.

Driver threshold shifts the trip point
--------------------------------------

The output inverter switches at 0.61 V at the typical corner while the stage balances at 0.63 V,
so out crosses mid-supply about 1 mV away from the stage's own balance. The calibration trims this
with the rest of the offset. It is reported as systematic_offset_mv by the trim bench.

Tapered driver was slower than one inverter
-------------------------------------------

A chain of three tapered inverters behind the slow so edge took 480 to 620 ps (tpLH + tpHL) at ss,
1.08 V and -20 C into 50 fF, and its inner nodes added about 20 uA at 400 Mb/s. The kit's Liberty
figure for such a chain assumes a sharp input edge. A single inverter (4 um NMOS, 10 um PMOS) gives
319 ps and 16 uA, so the driver is a chain of one.

Input mux misses its share at the slow corner
---------------------------------------------

With the channel at 0.6 V, a 0.13 um NMOS is below threshold at ss and -20 C, so the data gate rests
on its PMOS. Its own gate capacitance sets a floor near 50 ps an edge. The gate uses a 32 um PMOS and
a 6 um NMOS, both 0.2 um long, which gives 72 ps (tpLH + tpHL) at tt and 176 ps at ss against the
80 ps share.

Short NMOS does not leak least
------------------------------

At ff and 85 C the NMOS off current rises with length (1.1 nA/um at 0.13 um, 8.9 nA/um at 0.5 um),
while the PMOS current falls. A 0.3 um NMOS in the data gate gave 48 nA of pad leakage. The gate now
uses 0.2 um, which leaks 27 nA at worst.

Full-size calibration gate loaded inp
-------------------------------------

A calibration gate as large as the data gate added about 28 ps at ss through its off capacitance on
inp. It is now a quarter of the data gate, with a matching quarter-size off gate on inm. While the
pad toggles during calibration, inp then shows 4 mV peak to peak of kickback, which dies out within
0.5 ns.

Driver deck stopped on a breakpoint
-----------------------------------

The driver deck stopped with "timestep too small" at a source breakpoint, even with method=gear and
reltol=1e-4. A 5 ps maximum step in its .tran fixed it.

Control-section vectors lost between plots
------------------------------------------

In ngspice a vector made by let after an analysis belongs to that analysis's plot and is gone once
the next analysis runs. The first trim and wake decks read such vectors and gave a wrong step and a
syntax error. The decks now carry values between analyses in set variables, and the trim bench sets
each code explicitly.

Sleep clamp lifts the bias node
-------------------------------

In sleep the clamp holds so at vdd, and the input PMOS devices, which stay on, carry that level
through ps to sb. A bias node preset to vss therefore rises to about 1.1 V within a few ns. The
start-up bench raises en 0.2 ns after the start, so the low preset is still near vss (0.1 V) when the
stage wakes.

Calibration request latch at reset
----------------------------------

A cal_req latch written with a reset was mapped to a plain latch whose data and gate both switch as
rst_n rises, which could start a search at random after reset. The latch is now open during reset
as well as in sleep, and rst_n gates the request instead.

Search ran on stored-code wakes
-------------------------------

Clearing the en synchroniser on en alone let the search run on wakes with cal_req low. Its
asynchronous clear is now the latched request, so the search leaves reset only on a calibrating wake.

Gate netlist stalled the sleep operating point
----------------------------------------------

With the logic's gate netlist in the sleep bench, the operating point at ss and -20 C failed and the
transient fallback stopped with "timestep too small", because the 33 flip-flops and the request
latch are bistable. The logic's own supply now ramps up over the first nanosecond, after the
operating point, and rst_n is held low until 3 ns, so the logic powers up into reset.

Body bias alone left the slow corner short
------------------------------------------

An ideal 0.5 V forward bias on the n-well of the first cut's PMOS tail and inputs took tpLH + tpHL at
the slow corner from 3.52 ns to 1.66 ns. Once the PMOS half was biased, the NMOS tail and inputs set
the falling edge of so, and the drains of the trim DAC's switches and of the driver's gate set its
load. The stage was then resized with the typical current in view, and well_bias took the place of
the ideal source. The attempts on the delay at the slow corner, each measured with the slice deck at
vref 0.6 V on the schematic, are these:

.. list-table::
   :header-rows: 1
   :widths: 6 54 14 14

   * - Attempt
     - Change
     - Slow (ns)
     - Typical (uA)
   * - 1
     - Ideal 0.5 V well source on the first cut's PMOS tail and inputs
     - 1.66
     - 148
   * - 2
     - Ideal 0.6 V, NMOS tail and inputs twice as wide
     - 1.43
     - 240
   * - 3
     - As 2, with the mux's PMOS devices in nw as well
     - 1.26
     - 240
   * - 4
     - Tails 72 um (PMOS) and 48 um (NMOS), inputs 24 um and 12 um
     - 0.98
     - 340
   * - 5
     - As 4, with the DAC's units of each bit behind one switch pair
     - 0.93
     - 345
   * - 6
     - As 5, with well_bias on the kit's devices in place of the ideal source (0.59 V at slow)
     - 0.941
     - 346

Attempts 1 to 5 were made with an ideal well source in a scratch copy of the slice deck. Attempt 6 is
the design as it stands, from ``signoff sim signoff/umbraslicer.toml slice --corner slow`` and
``--corner tt``. It meets the 1.0 ns row on the schematic but not the 0.85 ns aim, which leaves room
for the wiring of the drawn core. The slow-corner split is 119 ps in the mux, 504 ps in the stage and
318 ps in the driver, read from inp, so and out in the same run. Two levers were measured and not
taken: an ideal 0.65 V bias gives 0.89 ns, but well_bias would then exceed 0.5 V at 85 C, and
removing the DAC altogether saves about 180 ps, which shows how much of so's load its switches still
carry.

Per-unit DAC switches loaded so
-------------------------------

With a switch pair on every unit, 8.5 um of switch drain hung on so and on sb, and cost about 100 ps
at the slow corner. The units of each bit now share one pair sized for that bit's current, which
took the slow-corner sum from 0.98 ns to 0.93 ns with an ideal well source.

Mux data gate slow at the cold corner
-------------------------------------

At ss and -20 C the data gate's PMOS carries the edge, and with its well at vdd it gave 226 ps
(tpLH + tpHL) alone. Its well and those of the other mux PMOS devices now sit on nw, which is
forward biased while awake and at vdd in sleep, and the mux bench gives 93 ps at slow.

Break-before-make decode crossed two inverter ports
---------------------------------------------------

The first decode for break before make passed an inverter's output as its input in two places, so
the calibration path's gates floated and the mux bench's data_on_delay measure found no event. The
decode now uses a small inverter subcircuit of its own with the port order of the kit's cells, and
the bench prints data_on_delay_ps and break_before_make_ps so that a lost delay shows.

Systematic offset grows at the fast corner
------------------------------------------

The trim bench's systematic offset at vref 0.6 V (schematic) is +1.1 mV at slow, +6.5 mV at tt and
+15.2 mV at fast, against an aim of 2 mV, and reaches +24 mV at fast and vref 0.55 V. It is the
output inverter's threshold against the balance level of so, divided by the stage's gain, and the
short inputs that the slow corner needs give little gain. Three changes to the driver were measured
with the trim deck at vref 0.6 V and the slice deck at slow, each on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 6 44 12 12 12 14

   * - Attempt
     - Driver
     - Slow (mV)
     - tt (mV)
     - Fast (mV)
     - Slow delay (ns)
   * - 1
     - 2 um NMOS and 14 um PMOS
     - +0.6
     - +2.4
     - +7.2
     - about 1.00
   * - 2
     - 4 um NMOS and 10 um PMOS, the PMOS well on nw
     - worse at every corner
     -
     -
     -
   * - 3
     - 3 um NMOS and 12 um PMOS
     - +0.4
     - +4.9
     - +12.3
     - 0.964

None is taken, because each costs delay at slow while the aim still fails at fast, and the trim range
carries the systematic offset: the range check in the mismatch record adds it to 4.5 sigma at every
corner, and holds. Closing the aim would take a second stage that compares so with sb, so that the
balance level no longer matters, at the cost of another stage's delay. The aim stays on the pending
list with these figures.

The driver's PMOS later moved into nw for the delay at slow (note "Drawn core missed the delay row
at the slow corner", below). With it and the extracted core, the trim runs of the mismatch record
(vref 0.6 V) give -0.76, +5.32 and +15.23 mV at slow, tt and fast.

Well bias level against temperature
-----------------------------------

well_bias holds nw one PMOS diode drop below vdd, fed by a long NMOS sink, so the level follows the
PMOS threshold. The diode's width sets the current density, and with it the level and how far it
falls with temperature. A 7 um diode gave 0.561 V at slow and 0.473 V at ss and 85 C. A 4 um diode
gives 0.591 V and 0.503 V (well_bias bench, schematic), and was kept for the slow-corner delay. Both
sit a little above the 0.45 V aimed at for 85 C, where the well current of the stage's PMOS devices
is some hundreds of nA while awake.

Calibration gate opened a gate delay after the data gate closed
---------------------------------------------------------------

As cal rose, the calibration gate turned on 54 ps after the data gate's NMOS turned off at the fast
corner, since only one inverter stood between them. The pull-up of the calibration gate's drive is
now a pair of long PMOS devices, which gives 286 ps at fast and 429 ps at slow (mux bench,
break_before_make_ps). Its fall, which closes the gate, is unchanged.

Mux delay measured the data gate's turn-on
------------------------------------------

At the slow corner the data gate opens 2.8 ns after en, and the mux bench's fall measure, which
started 2 ns after en, took that first swing of inp for a data edge and printed -7.9 ns. The measures
now start 4 ns after en.

Wake kick on inp hid the calibration check
------------------------------------------

The first check that inp stays at vref through a calibration ran from en to ready and found 72 mV at
tt. A probe run of the calib deck showed two causes. The window reached past the fall of cal into
data mode, and as the stage wakes, its gates kick inp by about 78 mV for under a nanosecond while
only the quarter-size calibration gate holds it. The check now runs from 20 ns after en, a clock
cycle before the first trial, to the fall of cal. The pad's edges still reach inp through the off
data gate's capacitance (6.8 mV at tt), so the row allows 10 mV. A second row checks the data gate's
drive directly (nd at vdd and dn at vss from en to the fall of cal).

Mismatch samples of the calib deck needed the transient fallback
----------------------------------------------------------------

At the slow corner, five of the eight mismatch samples of the calib deck found their operating
point only through ngspice's transient fallback, while the nominal run and the wake deck converged
directly. In sleep the node between the release latch's two NMOS devices in well_bias floats between
two off devices, and at -20 C their leakage is too small to set it. A minimum NMOS on enb now holds
that node at vss in sleep, where both devices around it then see no voltage. With it, the operating
points of the five samples converge by gmin or source stepping (a probe run of each sample's
operating point alone).

Crossings of the supply and temperature ranges
----------------------------------------------

The slice, trim, sleep and well_bias benches were run once at the four crossings that the lock's
corners leave out, with the drawn core extracted (slicer_core) and the other blocks on the
schematic, after the driver's PMOS joined nw and the DAC's drain nodes got their sleep pulls, and
with the 1e13 ohm node shunt. Each run was made with a command of this form, where CROSSING names
its own folder::

    signoff sim signoff/umbraslicer.toml BENCH --corner slow --at temp=85 --out build/cross/CROSSING_BENCH -j 1
    signoff sim signoff/umbraslicer.toml BENCH --corner fast --at temp=-20 --at vdd=1.08 --out ...
    signoff sim signoff/umbraslicer.toml BENCH --corner fast --at vdd=1.08 --out ...
    signoff sim signoff/umbraslicer.toml BENCH --corner slow --at vdd=1.32 --out ...

The trim runs add ``--at vref=0.6``. The delay, pulse-width and supply figures are at vref 0.6 V
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.08 V, 85 C
     - ff, 1.08 V, -20 C
     - ff, 1.08 V, 85 C
     - ss, 1.32 V, -20 C
   * - tpLH + tpHL at vref 0.6 V (ns)
     - 0.771
     - 0.507
     - 0.465
     - 0.688
   * - tpLH + tpHL at vref 0.55 and 0.65 V, worse (ns)
     - 0.848
     - 0.553
     - 0.487
     - 0.870
   * - Pulse-width distortion (ps)
     - 23
     - 10
     - 19
     - 62
   * - Supply current at 400 Mb/s (uA)
     - 175
     - 358
     - 514
     - 188
   * - Trim step (mV)
     - 1.67
     - 1.91
     - 2.43
     - 1.58
   * - Shorter trim reach (mV)
     - 20.1
     - 22.2
     - 27.4
     - 19.1
   * - Systematic offset (mV)
     - -0.8
     - +0.1
     - +0.0
     - +6.8
   * - Disabled current, worst pad state (nA)
     - 4.0
     - 3.4
     - 132
     - 2.7
   * - nw forward bias (V)
     - 0.502
     - 0.478
     - 0.384
     - 0.623
   * - nw settling after en (ns)
     - 2.27
     - 1.23
     - 1.12
     - 1.31

Every crossing meets the rows that hold at the lock's corners. The first cut's 1.40 ns at ss and
85 C is now 0.771 ns, and the row delay_vref600_slow_hot keeps that crossing in the sign-off. The
range check of the mismatch record holds at the crossings too: with the largest sigma of the
record (2.47 mV), ss and 1.32 V needs 4.5 sigma plus 6.8 mV, 17.9 mV, against a shorter reach of
19.1 mV. The systematic offset follows the supply (+6.8 mV at ss and 1.32 V, near zero at ff and
1.08 V, +15.2 mV at the fast corner's 1.32 V), which shows that sb follows vdd more steeply than
the driver's threshold.

Three figures are written down here because no row judges them. At ss, 1.08 V and 85 C nw sits
0.502 V below vdd (peak 0.506 V, under the plan's 0.55 V bound on overshoot), above the plan's
aim of about 0.45 V at 85 C; the source junctions' forward current is inside that crossing's
supply figure and was not measured on its own. The supply current at the two fast crossings
exceeds 400 uA, which the specification sets at the typical corner alone; ``signoff sim`` prints
the typical-only row supply_current as missed at ff, 1.08 V and 85 C, and the slow-only row
well_forward_bias_slow as missed at both fast crossings, where the plan asks for less bias. At
ss, 1.32 V and vref 0.55 V the pulse-width distortion is 143 ps, close to the 150 ps that the pwd
row sets at vref 0.6 V.

Drawn core missed the delay row at the slow corner
--------------------------------------------------

With the core drawn and extracted, tpLH + tpHL at slow rose from 0.941 ns (schematic with estimated
wire loads) to 1.026 ns, against the 1.0 ns row. The extraction puts 15.7 fF of wiring on so, about
half of it coupling between neighbouring Metal1 stripes of the fingered input devices, and 10 fF on
so costs about 75 ps at slow, while 10 fF on sb, ps, ns, pg or ng costs 1 to 6 ps. The driver's
PMOS now sits in nw, where the forward bias lets 6 um do the work of 10 um at slow and takes 4 um of
gate off so. That gave 0.893 ns on the schematic and 0.975 ns on the extracted core (slice deck at
slow, vref 0.6 V), and it leaves the systematic offset as it was (-0.8 mV at slow and +15.3 mV at
fast, schematic). A wider well-bias sink (0.8 um) gave another 22 ps on the schematic but raised the
bias at ss and 85 C to 0.53 V, and was not taken.

Extracted core stalled the wake deck's operating point
------------------------------------------------------

At the slow corner the awake copy in the wake deck, with the extracted core, found no operating point
by gmin or source stepping, and its transient fallback stopped with "timestep too small". The
schematic converged. The core's extracted netlist has no node without a DC path, and the
difficulty is numerical, in a netlist that splits every finger into its own device. A 1e14 ohm shunt
on every node (the [spice] options of the configuration), which carries 10 fA at 1 V, lets dynamic
gmin stepping converge. The shunt later became 1e13 ohm (note
"Calib deck fell back again with the extracted core", below).

Repeated time stamps in a record
--------------------------------

wrdata prints six digits by default, so two time points less than 5 ps apart near 1.14 us printed
as the same time, and the first-bit measurement stopped on a record whose time did not increase.
Every deck that writes a record now sets numdgt to 12.

Well settled late once the driver joined it
-------------------------------------------

With the driver's PMOS in nw and the core's extracted wiring, nw at slow took 5.68 ns to settle
within 10 mV after en (well_bias bench), against 5 ns. After the boost's release the diode alone
closes the last 20 mV, with a time constant of its gm over the well's capacitance. The diode and the
sink were both made about 1.45 times wider (6 um and 0.8 um), which keeps the current density and so
the level (0.589 V at slow), and the well settles in 4.68 ns at slow with no overshoot. The bias
block then draws about 28 uA at tt, 9 uA more. A stronger boost was tried first and overshot by 17
to 21 mV at tt.

Calib deck fell back again with the extracted core
--------------------------------------------------

A clean-clone CI run with the extracted core (``make test``) noted that the calib deck's operating
point at the slow corner converged only through ngspice's transient fallback, in mismatch samples
1, 2, 5 and 6 of 8. Each sample's deck, cut to a 2 ps transient, showed the same in a few seconds.
A .nodeset from a converged solution was split by block: the well_bias nodes alone let dynamic gmin
stepping converge. Two changes to well_bias were tried in a scratch copy: the boost gate's PMOS pair
in the other order, which ties the stack node norp to vdd in sleep, and a sleep pull on foot. Each
moved the failure to other samples (2 and 5, then 1, 6 and 7) rather than ending it, and neither
was taken. More source steps (100) made it worse: five samples then failed outright. A 1e13 ohm
shunt on every node (100 fA at 1 V, in place of 1e14 ohm) let all 24 calib samples and every other
deck of the sign-off converge by gmin or source stepping, in the same cut-down check.

The next CI run with that shunt then missed well_settle at slow: 5.88 ns against 5 ns, where the
1e14 ohm shunt had given 4.68 ns, and a tighter reltol (1e-5 and 1e-6) changed neither figure, so
the difference was in the circuit and not in the time step. The operating points asleep showed
why: the drain node of each DAC bit whose switches are off, and the tail nodes of its units, sit
between off devices in sleep, and the shunt alone set them (0.54 to 0.77 V with 1e13 ohm, 0.97 to
0.99 V with 1e14 ohm). Awake they sit at vdd, so at wake they charge through the units and kick nw
through their junctions in the well, which stretched the diode's last 20 mV of settling. Each of
the five drain nodes now has a minimum PMOS to vdd, on in sleep, in the logic well at vdd. With it
the well settles in 4.05 ns at slow with the 1e13, 1e14 and 1e15 ohm shunts alike (well_bias
deck, extracted core), and the calib deck's eight samples at slow converge without the fallback
(``signoff sim signoff/umbraslicer.toml calib --corner slow``). The pulls' drain nodes now run down
to the logic row, and the extracted core puts 3.2 fF between so and the five drain nodes; in the
clean-clone CI runs before and after the pulls, tpLH + tpHL at slow and vref 0.6 V went from 0.977
to 0.993 ns, against the 1.0 ns row. The 1e13 ohm shunt stays. In the
sleeping receiver at slow it moved the stage's nodes by under 1 mV and the supply current by about
13 pA (sample 3, an operating point alone, before the pulls).

Placed logic leaks more than the mapped logic
---------------------------------------------

The sleep bench now runs the logic as the stock OpenROAD flow places and routes it, and at the fast
corner the logic leaks 1737 nA, against 1164 nA for the same RTL mapped by Yosys alone. The flow
adds 47 cells: 16 hold delay cells (most on the paths from the trial register to the code banks),
9 clock buffers with 7 dummy loads, and input, output and placement buffers, and its synthesis
recodes the state register one-hot. The figure is reported and not limited. By group it is 775 nA
in the code register, 815 nA in the search and 147 nA in the synchronisers (``signoff sim
signoff/umbraslicer.toml sleep --corner fast``).

Gate netlist writer met the flow's netlist
------------------------------------------

Two things in the flow's final netlist stopped or would have misled the gate netlist writer. The
clock tree's dummy loads are inverters with nothing on their outputs, which the writer rejected, so
an unconnected output now gets a node of its own. The flow also lists the module's ports in
alphabetical order, not in the RTL's, and written as they came the sleep bench would have joined the
trim bits to the wrong nodes. The writer now takes the subcircuit's port order from the Makefile and
fails when it does not match the netlist's ports.

Hold repair stops at its margin
-------------------------------

Hold repair at the fast corner stops once the slack reaches HOLD_SLACK_MARGIN, so the worst hold
slack there ends at 0.20 ns, the margin itself, with 16 delay cells inserted. Setup slack is 18.2 ns
at slow and 19.2 ns at fast.

Calib deck on a faster clock
----------------------------

The calib deck ran a 2 us transient at a 50 ps step, about 280 CPU seconds a run and most of the
CI's time. An earlier try with a 100 ps step saved only 20%, and showed that the charge drawn from
the pad depends on the time step. Clock edges turned out to be the main cost: at slow the first
270 ns of the deck took 24.6 s with the clock running and 6.4 s without it. The search now runs on
a 50 MHz clock that runs only from 310 ns to 820 ns, the PRBS7 data covers the wake and the
calibration only (the data gate's rows need its edges), the time step may grow to 1 ns, and the
record ends 140 ns after ready. First bit, which needs the part's 20 MHz clock, is measured in the
function bench. At slow the stage resolves a 0.03 mV overdrive in 13.2 ns of the 20 ns cycle, where
100 MHz would leave about 0.1 mV unresolved. The offset after trim agrees with the 20 MHz deck:

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 18 14 12 12

   * - Corner
     - Sample
     - 20 MHz (mV)
     - 50 MHz (mV)
     - Code
     - 20 MHz CPU (s)
     - 50 MHz CPU (s)
   * - tt
     - nominal
     - 0.35075
     - 0.35170
     - -2
     - 277.0
     - 56.8
   * - slow
     - nominal
     - 0.24195
     - 0.24195
     - 0
     - 288.6
     - 60.4
   * - fast
     - nominal
     - 0.35340
     - 0.35245
     - -6
     - 274.2
     - 50.0
   * - tt
     - 111
     - 0.87525
     - 0.87320
     - -2
     - 262.8
     - 51.7
   * - slow
     - 111
     - 0.21610
     - 0.21760
     - +3
     - 298.8
     - 54.8
   * - fast
     - 247
     - 0.66190
     - 0.66240
     - -6
     - 292.1
     - 57.3

Both decks ran on the schematic of the receiver before the trim DAC was rebuilt (note "Trim DAC
rebuilt for delay and range", above), with ``signoff sim CONFIG calib --corner C --at vref=0.6
--schematic --samples 0`` on a copy of the configuration that named each deck, and the samples as
``make calib-sample`` runs them. The CPU times were taken on a shared machine and vary by about
15%. On the extracted core the slow run took 84.5 s. The charge drawn from the pad between enable
and ready moved from between 0.05 and 0.48 fC to between 1.2 and 3.7 fC, because ready rises during a data edge and the
integral's end then depends on the time step, so it is reported only.

Model's operating point at zero supply
--------------------------------------

The first Newton step of the model's operating point sees V(vdd) at zero, which made the width of
the output's tanh zero and the operating point NaN. The supply inside the model now has a smooth
floor of 1 mV. OpenVAF also reserves input and edge as identifiers, so the model names its
functions' arguments otherwise.

A lag could not follow the delay's swing
----------------------------------------

A first-order lag into a tanh crosses mid-swing a fixed time after a step, whatever the swing, but
the transistors' tpLH + tpHL falls 1.5 to 1.9 times from +-75 to +-300 mV. The model's stage is now
a transconductance integrating into its capacitance with soft rails at +-vdd/2, fitted to the sums
at +-75 and +-300 mV, and it predicts the sum at +-150 mV within 3.5% at every corner (model bench).

Logic state carried between transients
--------------------------------------

The first yield record ran many wakes in one ngspice process, one transient each. A second tran
does not run the d_cosim logic again, and after a reset it runs, but in about 0.5% of wakes the
code differed between two identical runs, and 12 wakes of the first 10,000 at tt ended far outside
4 mV. That record was discarded. Each wake now runs in its own ngspice process, and the record
checks every code against the search worked through on the model's equation. Two d_cosim
instances in one circuit crash ngspice, even from copies of the library, so wakes cannot share a
deck either.

Measures in the model decks
---------------------------

A failed meas keeps its old value, and a five-wake loop printed the first wake's ready time five
times, so every measure has its own name and the logs are searched for failed measures. meas
results carry seven significant digits, 1 ps at 1.2 us, so the model's delay after calibration is
measured with trig and targ. The tran step sets ngspice's largest time step: 5 ps over 1.3 us
took 84 s, and 0.1 ns gives the same delay in 10 s.

Transistor trim is not linear
-----------------------------

On transistors the first steps of sign 0 are 13 to 23% smaller than those of sign 1, and the steps
shrink towards full scale, so the shorter reach is 25.5, 14.0 and 32.5 mV at tt, slow and fast
against 33.4, 17.6 and 46.1 mV for 15.5 model steps. The model's trim is linear, so the trim-range
row on the model bench takes the reach from the transistors' trip points at codes +15 and -15.

Trim DAC rebuilt for delay and range
------------------------------------

Two things of the trim DAC needed a new design. At ff, 85 C and vref 0.55 V the systematic offset is
+24 mV, and code -15 reached only -0.01 mV from vref, so no positive mismatch could be trimmed
there. At slow the delay grew with a positive code, 0.840 ns at +0 and 0.894 ns at +15 on the
schematic (1.107 ns at +15 on the extracted core), because each positive bit joined its unit drains
to so. The attempts below were each run with the trim deck and the slice deck on the schematic
(``signoff sim signoff/umbraslicer.toml trim --corner fast --at vref=0.55 --schematic``, and slice
at slow, vref 0.6 V, -20 C). The trip points are from vref, and the 4.5 sigma that each end must
pass is 11.1 mV at fast and 10.9 mV at slow.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - DAC
     - -15, ff 0.55 V (mV)
     - +15, ss 0.65 V (mV)
     - Step near zero, ff 0.6 V (mV)
     - Slow delay at +0 / -15 / +15 (ns)
   * - Units sourcing into so and sb, 1/20 copies (before)
     - -0.01
     -
     -
     - 0.840 / 0.844 / 0.894
   * - Sourcing units into sb 1.6/20, sinking units from sb 2/20
     - -7.7
     - +18.8
     - 4.4
     - 0.846 / 0.857 / 0.953
   * - As above, sourcing units 2.4/20
     - -13.6
     -
     - 5.2
     - not run, the sinking side was unchanged
   * - Input fingers, PMOS 2.88 um and NMOS 1.2 um
     - -8.0
     - +10.1
     - 4.6
     - 0.806 / 0.845 / 0.851
   * - Input fingers, PMOS 4 um and NMOS 1.6 um
     - -10.8
     - +13.9
     - 5.7
     - 0.805 / 0.860 / 0.867
   * - Input fingers, PMOS 4.4 um and NMOS 1.6 um, half units 0.4
     - -11.6
     - +13.8
     - 5.0
     - 0.804 / 0.866 / 0.867
   * - As above, sourcing switches halved
     - -2.7
     -
     -
     - not run
   * - Input fingers, PMOS 3.6 um, sourcing switches doubled
     - -16.4
     - +13.8
     - 6.4
     - not run
   * - Input fingers, PMOS 3 um, sourcing switches doubled (taken)
     - -14.0
     - +13.8
     - 5.7
     - see below

A current source that sinks from sb moves the tails' bias, because the self-bias loop must then make
the PMOS tail carry the sunk current as well, and +15 cost 108 ps at slow. The DAC's units are now
extra fingers of the input pair on the sb side, with their gates at vref and their sources on the
tail nodes ps and ns, so a code moves current between the branches, draws no current of its own and
puts nothing on so. The trip point moves less with each added finger, so the sourcing fingers are
larger than the reach alone would suggest, and the half units are 0.4 of a unit to keep the step
across zero near the first unit's step. At ff and vref 0.55 V sb sits within about 0.2 V of ps, so
the drop across a sourcing switch takes its fingers out of saturation at full scale: halving the
switches cut the reach at -15 from 35 to 26 mV, and doubling them let smaller fingers reach further
with a smaller first step (the largest step of the trim, 5.7 mV at fast and vref 0.6 V). The delay still moves by about 3 ps per mV of trip-point
shift at slow, 62 ps from +0 to +15, which is the stage running away from its balance and not the
DAC's load. That misses the aim of 30 ps from +0 to +15, and a smaller reach at slow would break the
range row there (4.5 sigma less the -3.4 mV systematic offset at vref 0.65 V needs 14.3 mV).

Sinking pulls opened a path in sleep
------------------------------------

The first finger DAC kept a sleep pull on every drain node, to vdd on the sourcing side and to vss
on the sinking side. The sleep deck at fast then drew 234 uA: the fingers' gates stay at vref in
sleep, so vdd reached vss through a sourcing pull, its fingers, both input pairs, the sinking
fingers and a sinking pull. The sinking side's drain nodes are in the substrate and follow ns
through their fingers, so their pulls were removed, and the analog blocks draw 149 nA asleep at
fast (schematic).

Fingers on the tail nodes cost phase margin
-------------------------------------------

With the finger DAC the self-bias loop's phase margin at slow and vref 0.65 V fell to 44.8 degrees
(stability deck, schematic), where the built receiver had at least 51.3 at slow. Runs with parts
removed or added (the same deck at slow and 0.65 V) put the loss in the sinking fingers on ns (3
degrees) and the switches' drains on sb (about 1 degree for each halving or doubling), and extra
capacitance on sb made it worse (35.6 degrees with 4 um by 1 um of gate on sb). Slowing the ng path
helped at 0.65 V and hurt at 0.55 V, where the pg path sets the crossover: with ng's switches at 0.5
um the margin was 55.9 degrees at 0.65 V and 44.7 at 0.55 V, and halving both paths' switches gave
no gain. ng's switches were made 1 um, half of pg's, and the wide sourcing switches put sb on their
inner stripes. The least margin was then 48.3 degrees, at slow and vref 0.55 V (schematic).

The slower ng path then took the start-up from sb at vdd to 10.004 ns at slow on the extracted core
(clean-clone CI), against 10 ns. With the extracted core at slow (start-up and stability decks):

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - ng's switches
     - Start-up (ns)
     - Least phase margin (degrees)
     - Where
   * - 1 um
     - 10.00
     - 48.5
     - vref 0.55 V
   * - 1.25 um (taken)
     - 8.60
     - 48.2
     - vref 0.65 V
   * - 1.5 um
     - 7.93
     - 46.7
     - vref 0.65 V


Trial codes kicked inp while calibrating
----------------------------------------

With the finger DAC the calib deck's check that inp stays at vref while calibrating gave 12.4 mV at
tt and 11.6 mV at fast on the extracted core, against 10 mV. A bit of the finger DAC moves up to
half of the sb branch's current, and when a trial switched bit 3 on or off, sb jumped by about 0.1
V within a few hundred picoseconds and the tails carried the step to inp. Charge sharing from the
bit's drain node was ruled out: slowing only the switch-on edges changed nothing. Long devices in
the steering gates slow both edges of the switches (calib deck at tt, schematic):

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Steering gates and switch inverters
     - inp from vref (mV)
   * - 0.3 um by 0.13 um (before)
     - 12.9
   * - 0.3 um by 1 um
     - 12.3
   * - 0.3 um by 2 um
     - 9.8
   * - NMOS of the NANDs and PMOS of the inverters 4 um long
     - 12.0
   * - 0.3 um by 4 um, every steering gate and inverter
     - 5.8
   * - 0.15 um by 2 um, the sourcing side's NANDs and the sinking side's inverters
     - 7.4

The sourcing side's NANDs and the sinking side's inverters are now 0.3 um by 4 um, because 0.15 um
devices put the generator's gate contact within 0.18 um of the Metal1 of their contacts (M1.b).
The extracted core then gives 4.8 mV at tt and 2.3 mV at fast (calib deck, nominal sample).

Cost of the CI
--------------

The clean-clone CI of the receiver as first signed off took about 11,400 CPU seconds, 7,000 of them
in the calib deck. The calib deck now runs its search on a 50 MHz clock (note "Calib deck on a
faster clock"), and four decks take longer time steps where their figures do not move: slice 10 ps
in place of 5 ps with shorter runs per code, wake 20 ps, start-up 10 ps, sleep 20 ps and function
100 ps (each deck says what the longer step changed). The planted fault wake_pg_held moved from the
wake bench to the start-up bench, which catches it at every corner (25.96 ns against 10 ns at tt)
in half the time. Two further cuts of the calib deck were measured and not taken. Data at a 10 ns
unit interval during the search, in place of 2.5 ns, cut a slow run from about 105 s to 64 s with
the same offsets, but the data gate's largest drive fell from 13.3 to 8.5 mV, because fewer edges
meet the trials, so the check would see less. A 100 MHz search saves about 15% but resolves only
0.1 mV at slow within a cycle.

The clean-clone CI at commit bab2c3d took 7,947 CPU seconds (7,886 user and 61 system under
/usr/bin/time) and 23 minutes 12 seconds on 8 cores, alone on the machine that submitted it, and
the run at 994af49 8,036 CPU seconds there, against the 6,000 s that the plan gives the 1.2 V
range. The same circuits and benches took 4,630 CPU seconds on another host.

The mirrored DAC's receiver cuts the calib deck. The lock's offset_untrimmed row reads the trip
bench, so calib sleeps until its calibrating wake and drops the stored-code wake and the two trip
ramps before it, its record ends 60 ns after the search with one ramp of 40 mV up and down, and its
data-gate, kick and pad-charge rows run on the 8 samples in place of three nominal runs. The drift
rows' slice runs take codes -15, +0 and +15 only, because in every five-code run -7 and +7 were
never slower than both neighbours, and the sleep bench's second code averages over two periods.
Against that, the sleep bench holds two codes, the wake bench a fourth case, and .ci/run runs
``make function`` before ``make test``.

The clean-clone CI at commit 96c0f50 took 4,574 CPU seconds (4,512 user and 62 system under
/usr/bin/time, with an empty HOME) and 16 minutes 31 seconds on this machine's 8 cores, with
nothing else running. The table gives each bench's runs in that run's sign-off folder, timed from
the writing of each run's deck to the end of its log, one core a run. The build, the flow for the
gate netlist, pytest, ``make function`` (one function run at tt) and the slicer_core sign-off take
the rest. The host matters as much as the benches: the finger DAC's receiver took 1.7 times as
much CPU time on the machine that submitted it as on the host that gave 4,630 s, and a host that
slow would put this run near 7,900 s.

.. list-table::
   :header-rows: 1
   :widths: 50 15 20

   * - Bench
     - Runs
     - Seconds
   * - calib
     - 24
     - 987
   * - slice
     - 10
     - 521
   * - sleep
     - 3
     - 477
   * - function
     - 3
     - 408
   * - wake
     - 3
     - 369
   * - trim
     - 9
     - 222
   * - abort
     - 1
     - 212
   * - fault dac_units_half (trim)
     - 9
     - 184
   * - startup
     - 3
     - 185
   * - model
     - 3
     - 167
   * - fault wake_pg_held (start-up)
     - 3
     - 165
   * - trip
     - 24
     - 159
   * - well_bias
     - 3
     - 104
   * - flow
     - 1
     - 59
   * - stability
     - 9
     - 35
   * - mux
     - 3
     - 18
   * - driver
     - 3
     - 3

The 24 runs of the calib deck now take about 41 s each on the extracted core, against about 105 s
before, and are 25% of the benches' time. A second clean-clone run at commit 6071949 took 4,778 CPU seconds
(4,718 user and 59 system) and 16 minutes 53 seconds, which shows how much the same run moves on one
host.

A third clean-clone run at commit 42fb143, whose changes after 6071949 are documents and one
comment, ended in SIGNOFF PASS on both configurations, and scripts/datasheet.py on its folders
writes the datasheet's table unchanged. It took 10,397 CPU seconds (10,288 user and 109 system) and
37 minutes 56 seconds on 8 cores. Nothing else of the project was running, and the load average was
0.12 at its start. Every bench took 1.7 to 2.6 times its time in the table (calib 2,440 s, slice
1,249 s, function 1,060 s, wake 920 s, sleep 832 s, abort 438 s, trim 410 s), so the host ran the
same decks at about half the speed. The host was not examined beyond its load average. On a host
like this one the 1.2 V range is about 4,400 s over its 6,000 s and leaves nothing for the 1.8 V
range, so the budget stands on the pending list.

Mismatch samples renumbered by a layout change
----------------------------------------------

A sample's mismatch comes from the simulator's draws in device order, so the trip bench and the
calib bench give sample N the same receiver only while both see the same netlist. After the
steering gates were lengthened and ng's switches widened, ``make calib-sample CORNER=slow
SAMPLE=243`` gave an offset before trim of -0.12 mV where the mismatch record had -6.58 mV for that
sample, while the trip and calib benches of the same CI run agreed within 0.004 mV sample by
sample. The extracted core now holds other devices in another order. The mismatch record was made
again on the final core (``make mismatch``). Its sigma is 2.49, 2.41 and 2.63 mV at tt, slow and
fast, against 2.15, 2.17 and 2.22 mV in the record of the core before, which is more than the
spread of a 300-sample estimate (about 4%) explains. With it the trim margin at fast and vref 0.55 V
fell from 2.09 to 0.25 mV (clean-clone CI at 994af49).

Share of the mismatch by device group
-------------------------------------

The rise of the record's sigma from 2.22 to 2.63 mV at fast was looked for by device group. The
trip bench's nominal deck at fast was written by ``signoff sim signoff/umbraslicer.toml trip
--corner fast --samples 0`` for the core of each record (the finger DAC's core at 8a5ece5, whose
record gave 2.22 mV, and its redraw at 14798fe, whose record gave 2.63 mV, with the core of
0ac1b62 beside them), and each sample's deck was then run with the kit's instance parameter
mm_ok=0 on every device outside one group, so that only that group drew its mismatch. Each group
ran the same 24 seeds (1 to 24).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Devices with mismatch (fast, 24 samples)
     - Sigma, core of 14798fe (mV)
     - Sigma, core of 0ac1b62 (mV)
   * - All
     - 2.28
     - 2.18
   * - Input pairs alone
     - 2.62
     - 2.57
   * - Tails alone
     - 0.08
     - 0.00
   * - Trim DAC alone (units, switches and steering)
     - 0.17
     - 0.01
   * - Output driver alone
     - 0.27
     - 0.27
   * - Input mux alone
     - 0.00
     - 0.00
   * - The rest of the core (self-bias switches, pulls, clamp)
     - 0.00
     - 0.07
   * - Well bias and the kit cells
     - 0.07
     - 0.07

Each group's run draws its own numbers, so the squares of a column need not add up to the first
row's, and a 24-sample sigma is good to about 15%. The input pairs carry the whole sigma, and the extracted pairs of 8a5ece5 and 14798fe are the
same instances (12 PMOS fingers of 2 um and 8 NMOS fingers of 1.5 um on each side, at 0.13 um).
Larger sets then showed the rise to be the sample set's and not the circuit's. On seeds 301 to 420
the two cores give 2.40 and 2.27 mV (the pairs of 14798fe alone 2.50 mV), and on seeds 1 to 120
2.52 and 2.25 mV. The draws fall on the devices in netlist order, so the same seed is a different
receiver on each core, and the two 300-sample records were two draws of one spread whose sigma
lies near 2.3 to 2.5 mV at fast. The trim range is sized on the record of the final core, with
1 mV to spare at every corner and vref, because a 300-sample sigma moves by this much between
sample sets.

Trim DAC mirrored from the tail bias
------------------------------------

The finger DAC took its units' current from the shared tail nodes with their gates at vref, which
is not the DAC that the specification asks for, and each finger moved the trip point less than the
one before (up to 5.7 mV a step near zero at fast). The DAC is now built from copies of the tails:
a positive bit sources current into so from copies of the PMOS tail on pg, a negative bit sinks it
from so through copies of the NMOS tail on ng under an NMOS at vref, each bit behind one small
switch on so that en gates as well as the code. The attempts below were run with the trim deck at
every corner and vref and the slice deck at slow, on the schematic
(``signoff sim signoff/umbraslicer.toml trim --corner CORNER --schematic``). Reach is measured from
the trip point midway between codes +0 and -0.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - DAC
     - Largest step, 0.6 V, fast (mV)
     - Trim margin, least (mV)
     - Sourcing reach, fast / ss 0.65 V (mV)
     - Slow delay, 0.6 V, +0 / -15 / +15 (ns)
   * - Tail copies of 0.65 um and 1.3 um under 0.65 um at vref, switches 0.15 to 0.4 um
     - steps fell from -8 to -7
     - -2.78 (fast, 0.55 V)
     -
     - 0.851 / 0.884 / 0.861 (about)
   * - Switches binary in width
     - monotonic
     - 0.96 (fast, 0.55 V)
     -
     - 16 to 33 ps slower
   * - Devices at vref doubled, tail copies 0.18 to 0.26 um long
     - 4.9 to 5.1
     - more reach at slow
     -
     - not run
   * - PMOS copies 0.6 um by 0.18 um in two fingers, NMOS copies 1.3 um under 0.36 um by 0.2 um at vref
     - 3.00
     - 2.71 (slow, 0.55 V)
     - 16.4 / 47.1
     - 0.851 / 0.884 / 0.861
   * - As above, each sourcing unit a device at vref (0.6 um) under its tail copy
     - 3.00
     - sourcing reach at ss 0.65 V 4.9 mV
     - 15.4 / 4.9
     - not run
   * - Device at vref 2.4 um under a 1.2 um tail copy
     - 3.00
     - 2.1 (slow, 0.55 V)
     - 32.4 / 20.7
     - 0.856 / 0.886 / 0.911
   * - Device at vref 2.4 um above a 1.2 um tail copy (built)
     - 3.00
     - 2.95 (slow, 0.65 V)
     - 30.0 / 22.7
     - 0.855 / 0.886 / 0.886

Tail copies in saturation do not follow the tails over corners, because the tails run deep in
triode (ns sits 8 to 35 mV above ground). A copy of 0.18 um length carries up to four times more
current for its width and length than one of 0.13 um at the slow corner and only 1.5 times more at
fast, which lifted the slow reach, but copies of the tail alone then reached 47 mV at ss and vref
0.65 V, where the stage starves, and only 16 mV above the fast corner's trip point at 0.6 V. The
model bench's trim range row asks 4.5 sigma plus the systematic offset on both sides, 27 mV at
fast, so the sourcing unit became a copy of the PMOS half-branch, as the sinking unit already was:
a device at vref in series with the tail copy. Below the tail copy it put its own wide drain on d,
which a code joins to so, and the slow delay at +15 rose by 50 ps; above it, with the tail copy's
smaller drain on d, the delay at +15 is that of the tail copies alone. The built DAC has steps of
at most 3.00, 1.41 and 2.32 mV at fast, slow and tt (vref 0.6 V, monotonic over every carry), half
units of 0.51 to 0.52 of their own side's first step, and at least 2.95 mV of trim margin at every
corner and vref, on the schematic.

Drawn DAC missed the delay row at the slow corner
-------------------------------------------------

With the mirrored DAC drawn, a slice run at slow on the extracted core gave 0.962 ns at code +0 and
1.003 ns at -15 (vref 0.6 V), against 0.851 and 0.884 ns on the schematic, and 1.517 ns at +15 and
vref 0.65 V. so carried 12.8 fF of wiring, 4.1 fF of it to ps and 2.6 fF to ns, and the nets that a
code joins to so carried 6 to 14 fF each. Each fF taken off so saved about 6 ps, and each fF off a
d or e net, which sits behind a switch, about 0.8 ps. The redraw put the tail nodes' sources on a
Metal1 comb under each device, so that no source stub runs beside so, and brought the switches and
units closer together: so fell to 10.4 fF (2.3 fF to ps and 1.2 fF to ns), and the d and e nets
to 2.3 to 7.5 fF each. The slow delay fell to 0.950 ns at +0 and 0.997 ns at +15, 3 ps inside the row. The rest came from the
well bias (note "Well bias deepened at cold with a resistor").

Well bias deepened at cold with a resistor
------------------------------------------

A PMOS diode alone cannot deepen the cold bias without deepening the hot one: at ss its level falls
only 65 to 94 mV from -20 to 85 C for any width or length (DC operating points of the block), and
an hv diode falls 145 mV but reaches 0.65 V only above about 600 um of width. The bias now comes
from a 24/0.13 um diode with an rhigh resistor (0.5/1.2 um) between it and nw. The sink current and
the resistor both fall with temperature, so the resistor's drop deepens nw at cold (0.644 V at ss
and -20 C, against 0.589 V) and hardly at 85 C (0.497 V, against 0.503 V). The release copy has a
short rhigh of its own, because a longer one delayed the release and overshot nw by up to 150 mV
(attempts with 5 um copies and 11 um resistors). The well_bias bench now prints the forward current
into nw, 0.26 to 0.29 uA while slicing at tt, slow and fast.

On the extracted core at slow the largest delay over the trim range fell from 0.997 to 0.922 ns at
vref 0.6 V and from 1.459 to 1.212 ns at 0.65 V (slice, ``--corner slow --at vref=0.6,0.65``). The
supply at tt rose by about 5 uA. Two crossings move the wrong way and are on the pending list: at
ss, 1.32 V and -20 C the sink current rises with vdd and the bias reaches 0.741 V (0.623 V before),
beyond the 0.7 V that well_forward_bias holds at the corners, and at ss and 85 C the wake overshoots
by 32.6 mV and settles in 5.33 ns (3.0 mV and 2.24 ns before). A sink mirrored from a
supply-independent current would hold the first, and is a redesign of the block.

Start-up slowed by the DAC's load on en, pg and ng
--------------------------------------------------

With the mirrored DAC drawn, the start-up bench at slow gave 12.99 ns against the 10 ns row (9.74
ns on the schematic, where the steering gates' long devices carry no wiring). The bench drives en
of both receivers from one kit buffer, and the five slow NAND3 gates, 0.3 by 4 um on every input,
made en cross mid-supply 1.8 ns after its source. After that, pg and ng followed sb through the
self-bias switches with a time constant of about 4 ns, because the DAC's tail copies add 19 um of
gate to pg and 20 um to ng. An ideal nw step at the deeper bias still gave 11.3 to 11.6 ns, so the
well bias was not the cause. The slow NAND3 gates are now short on en, their third input (the long
pair still slows a switch's turn-on), and ng's self-bias switches are 2 um again, as pg's are. The
start-up at slow is now 7.33 ns on the extracted core, and the self-bias loop's phase margin is at
least 57.4 degrees at slow (vref 0.65 V).

Sourcing side not monotonic at ff, 1.08 V and 85 C
--------------------------------------------------

The crossings run of the mirrored DAC (trim bench, ``--corner fast --at vdd=1.08``) found the
trip point at code +8 0.20 mV below that at +7, and only 0.12 mV between +3 and +4, with the first
sourcing step at 3.23 mV against the 3.2 mV of trim_step_max. At 1.08 V the sourcing stack (the
device at vref, the tail copy and the switch) has about 0.48 V above so, and the 0.6 and 0.3 um
switches of bits 3 and 2 dropped enough of it to starve their eight and four units. They are now
1.2 and 0.6 um, which no longer share an so strip with their neighbours, and the tail copies are
1.14 um in place of 1.2 um. At the crossing the steps at the carries are then 3.07 mV (+3 to +4)
and 2.75 mV (+7 to +8), the largest step 3.14 mV, and at the corners the largest step stays 3.00 mV
(schematic). The wider switches cost 10 to 13 ps at slow on the extracted core (0.922 to 0.935 ns
over the trim range).

Crossings with the mirrored DAC
-------------------------------

The slice, trim, sleep and well_bias benches were run again at the four crossings for the mirrored
DAC and the deeper cold well bias, with the final core extracted and the other blocks on the
schematic, once and outside CI::

    signoff sim signoff/umbraslicer.toml slice trim sleep well_bias --corner slow --at temp=85 --out build/cross/ss_1v08_85c -j 1
    signoff sim signoff/umbraslicer.toml slice trim sleep well_bias --corner fast --at temp=-20 --at vdd=1.08 --out build/cross/ff_1v08_m20c -j 1
    signoff sim signoff/umbraslicer.toml slice trim sleep well_bias --corner fast --at vdd=1.08 --out build/cross/ff_1v08_85c -j 1
    signoff sim signoff/umbraslicer.toml slice trim sleep well_bias --corner slow --at vdd=1.32 --out build/cross/ss_1v32_m20c -j 1

The receiver slices with the right phase at every crossing, and every delay, step, half-unit and
sleep row holds there. Three things miss a row that holds at the corners, and they stand on the
pending list. At ss, 1.32 V and -20 C the systematic offset at vref 0.55 V is +10.55 mV (+2.4 mV at
1.08 V), and code -15 reaches only -7.34 mV from vref, 3.28 mV inside 4.5 sigma of the mismatch record
where trim_margin asks 1 mV beyond it. The well bias settles late and overshoots at 85 C (ss, 1.08 V and ff, 1.08 V), and
reaches 0.740 V at ss, 1.32 V and -20 C (note "Well bias deepened at cold with a resistor"). The
supply rows hold the typical corner alone, and the currents at ff are printed for reference.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - ss, 1.08 V, 85 C
     - ff, 1.08 V, -20 C
     - ff, 1.08 V, 85 C
     - ss, 1.32 V, -20 C
   * - tpLH + tpHL at vref 0.6 V, code +0 (ns)
     - 0.745
     - 0.482
     - 0.456
     - 0.647
   * - Largest over the trim range at 0.6 V (ns)
     - 0.771
     - 0.497
     - 0.465
     - 0.679
   * - Largest over the trim range at 0.55 and 0.65 V (ns)
     - 0.885
     - 0.547
     - 0.486
     - 0.897
   * - Pulse-width distortion at 0.6 V (ps)
     - 24
     - 5
     - 21
     - 64
   * - Supply current at 400 Mb/s, code +0 / largest of -7 to +7 (uA)
     - 170 / 186
     - 362 / 397
     - 493 / 542
     - 177 / 192
   * - Trim margin beyond 4.5 sigma, least over 0.55 to 0.65 V (mV)
     - 9.27
     - 14.57
     - 19.55
     - -3.28 (missed)
   * - Largest one-code step at 0.6 V (mV)
     - 2.12
     - 2.58
     - 3.15
     - 1.48
   * - Half units, sourcing / sinking (steps)
     - 0.516 / 0.512
     - 0.517 / 0.515
     - 0.532 / 0.519
     - 0.510 / 0.514
   * - Systematic offset, largest over 0.55 to 0.65 V (mV)
     - -3.58
     - +4.64
     - +5.73
     - +10.55
   * - Disabled current of the analog blocks, codes -15 and +15 (nA)
     - 6.3
     - 10.4
     - 133.8
     - 5.9
   * - Well forward bias (V)
     - 0.497
     - 0.508
     - 0.357
     - 0.740 (missed)
   * - Well settling after enable (ns)
     - 6.46 (missed)
     - 1.52
     - 4.27
     - 3.92
   * - Well overshoot (mV)
     - 35.8 (missed)
     - 5.4
     - 35.8 (missed)
     - 0.06
