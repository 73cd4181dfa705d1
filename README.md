# umbraslicer

umbraslicer is a duty-cycled, self-calibrating single-ended data receiver on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -20 to 85 C). A self-biased complementary amplifier after Bazes slices
400 Mb/s data against a reference near 0.6 V. At every wake-up a successive-approximation search
trims its input offset with a 5-bit signed current DAC, and the code is kept in an always-on
register for short sleeps.

Every block exists as transistors. The receiver calibrates and slices at the typical, slow and fast
corners, and slices and trims at the four crossings of the supply and temperature ranges that the
corners leave out. The PMOS half of the stage, the DAC's copies of it, the mux's PMOS devices and the driver's
PMOS sit in one n-well, nw, which well_bias forward-biases while the receiver is awake and ties to
vdd in sleep. The core (stage and trim DAC) is drawn in Magic and its extracted netlist, with
wiring capacitance, stands in every sign-off row that uses it. The logic is placed and routed by
the kit's stock OpenROAD flow, and the sleep bench runs the flow's final netlist on the kit's cell
SPICE. A Verilog-A model of the receiver (model/umbraslicer.va, compiled with OpenVAF) takes its
offset, trim step, gain and delay from block runs at each corner, calibrates with the logic through
d_cosim, and carries `make yield`, the calibration-yield record in doc/yield.rst. The 1.8 V input
range is not built yet, two aims of the architecture are missed, and `signoff/pending` lists each of them.

## Block diagram

```
             +------------+ inp +-------------------+ so  +---------------+
 pad ---R----| input_mux  |---->|    slicer_core    |---->| output_driver |----> out (50 fF)
             |            | inm | bazes_stage and   |     | out = NOT so  |
 vref --R----|  (TGs)     |---->| trim_dac          |     |  one inverter |
             +------------+     | so clamped high   |     +---------------+
               ^ en, cal  ^     |  while en = 0     |            ^
               |          |     +-------------------+            |
               |          |       ^ trim[4:0], cal  ^ nw         | nw
               |          +-------|-----------------+------------+
               |                  |          +-----------+
               |                  |          | well_bias |<-- en
               |                  |          +-----------+
  clk, rst_n --+--- umbraslicer_cal (always on) <------------------ out
  en, cal_req -+
```

| Block | File | Function |
|---|---|---|
| bazes_stage | circuits/bazes_stage.spice | Shared PMOS and NMOS tails, two branches, self-bias node sb switched onto the tail gates through sbt by transmission gates, sleep pulls and a clamp that holds so at vdd. The PMOS tail and inputs sit in nw |
| trim_dac | circuits/trim_dac.spice | 8, 4, 2 and 1 units and a half unit on each side, mirrored from the stage's tail bias: a positive code sources current into so from copies of the PMOS half-branch (a device at vref above a copy of the tail on pg), a negative code sinks it from so through copies of the NMOS tail on ng under a device at vref. Each bit sits behind one small switch on so, steered by the code and en, so every switch is off in sleep. The half unit on the sign's side is on only while cal is low. Nothing of the DAC sits on sb, ps or ns |
| slicer_core | circuits/slicer_core.spice, layout/slicer_core.tcl | The stage and the DAC as one cell, the part that is drawn: a Magic script places and wires it, and `signoff` runs DRC, LVS and extraction on it |
| well_bias | circuits/well_bias.spice | One PMOS diode below vdd, which sets nw about 0.59 V below vdd at ss and -20 C and less where the PMOS threshold is lower; a wake boost released by a sensing copy of the diode; nw at vdd in sleep |
| input_mux | circuits/input_mux.spice | Data gate from pad to inp, calibration gate from vref to inp, matching gates on inm, and a decode that breaks before it makes at the wake and at both ends of a calibration. Its PMOS devices sit in nw |
| output_driver | circuits/output_driver.spice | One inverter into the 50 fF next stage, its PMOS in nw |
| umbraslicer_analog | circuits/umbraslicer_analog.spice | The top, with kit inverters for enb and calb |
| umbraslicer_cal | rtl/umbraslicer_cal.sv | Trial register, two code banks, en and slice synchronisers, about 22 clock cycles a calibration |

The logic runs in ngspice through d_cosim and Verilator (`benches/logic.inc`), and every one of its
outputs reaches the analog blocks through a kit buffer.

![slicer_core as drawn](doc/slicer_core_layout.png)

## Results

The datasheet, doc/datasheet.rst, gives every row of both sign-off configurations at every corner,
with its limit, its margin, its source (model, schematic or extracted core) and the run that made
it, and the behavioural model's figures, the calibration-yield record and the main curves. Its
figures come from one clean-clone CI run (`.ci/run`, which calls `make test` and so `signoff run`
on each configuration), on 2026-12-26 at commit 994af49, which ended in SIGNOFF PASS for slicer_core
and for umbraslicer (35 of 35 rows, 3 of 3 planted faults caught). It took 8,036 CPU seconds (user
plus system under /usr/bin/time, with an empty HOME) and 26 minutes 24 seconds on 8 cores, which
also ran two other simulations at the time. The run before it, at bab2c3d (the same circuits and
benches, with the mismatch record of the previous core), took 7,947 CPU seconds and 23 minutes 12
seconds on an otherwise idle machine. Both are over the 6,000 s that the plan gives the 1.2 V
range, and the design notes ("Cost of the CI") give each bench's share. Every bench that holds the core runs the extracted slicer_core (devices and wiring
capacitance from the drawn layout) with the other blocks on the schematic, which the sign-off
report calls "met on the schematic" because not every block is drawn. The binding rows at their
worst corner:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Offset after calibration at vref 0.6 V, 8 samples | at most 4 mV | 2.60 mV | fast |
| Enable to first correct bit, calibration included | at most 1.5 us | 1.10 us | every corner |
| Enable to valid output with the stored code | at most 15 ns | 3.97 ns | slow |
| tpLH + tpHL at vref 0.6 V, code +0 | at most 1.0 ns | 0.883 ns | slow |
| tpLH + tpHL at vref 0.6 V, largest over codes -15 to +15 | at most 1.0 ns | 0.924 ns | slow |
| tpLH + tpHL at vref 0.55 and 0.65 V, largest over the trim range | at most 1.5 ns | 1.166 ns | slow |
| Trim reach beyond 4.5 sigma of the mismatch record, vref 0.55 to 0.65 V | at least 0 mV | 0.25 mV | fast |
| Supply current at 400 Mb/s, code +0 | at most 400 uA | 345 uA | tt |
| Disabled current of the analog blocks | at most 200 nA | 169 nA | fast |
| Self-bias settling after enable | at most 10 ns | 8.60 ns | slow |
| Phase margin of the self-bias loop | at least 45 degrees | 48.2 degrees | slow |
| PRBS7 bits after calibration | 127 of 127 | 127 | every corner |
| Model's tpLH + tpHL against the transistors' | at most 10% | 2.98% | slow |
| Logic's routing violations, slack at slow and fast | 0, at least 0 ns | 0, 0.48 ns, 0.20 ns | one flow run |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | one run |

The trim DAC's units are extra fingers of the input pair, so nothing of it loads so, and the delay
moves by 31 ps from code +0 to +15 at slow (40 ps to -15). The logic's leakage in sleep, which is
reported and not limited, is 1738 nA at the fast corner on the flow's placed cells, about ten times
the analog blocks' 169 nA.

Aims of the architecture that are missed stand on `signoff/pending` with their figures: the
systematic offset (-0.8, +5.3 and +15.4 mV at slow, tt and fast against 2 mV), the largest delay
over the trim range at slow (0.924 ns against 0.90 ns), and the 2 mV stretch of the offset after
calibration (2.60 mV at fast). The second, 1.8 V input range is on the list as well. `make yield`
calibrated the model 10,000 times a corner with offsets drawn from the mismatch record: every wake
ended within 4 mV, and 93.41%, 100% and 74.31% within 2 mV at tt, slow and fast (doc/yield.rst).

### Mismatch and crossings

`make mismatch` runs the trip bench on 300 mismatch samples at each corner and writes the mismatch
record (doc/mismatch.rst), whose sigma the trim_margin row uses: 2.49, 2.41 and 2.63 mV at tt,
slow and fast, around means of +5.22, -0.95 and +15.37 mV. `make calib-sample SAMPLE=72
CORNER=fast VREF=0.55` took the record's largest positive fast sample, +31.39 mV before trim at vref
0.55 V, to 0.54 mV at code -10 (extracted core), and `make calib-sample SAMPLE=279 CORNER=slow`
took the largest slow sample, -9.11 mV, to 0.95 mV at code +5.

The four crossings of the supply and temperature ranges that the corners leave out were run once,
with the receiver as first signed off (the commands and the whole table are in the design notes,
"Crossings of the supply and temperature ranges"), and were not run again for the finger DAC. The
row delay_vref600_slow_hot keeps ss, 1.08 V, 85 C in the sign-off (0.748 ns over the trim range).

## Running it

You need the `signoff` command, the project's sign-off tool, installed on the machine; ngspice 45
with its XSPICE code models; OpenVAF; Verilator; Icarus Verilog; Yosys with read_slang;
OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD and OpenSTA; Magic and a Python with the
klayout module (`PYTHON_EXE`) for the layout; Python 3 with numpy, matplotlib and pytest; and the IHP
SG13G2 PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, and `SIGNOFF FAIL` that
one does not.

Run the main job, the receiver calibrating and then slicing PRBS7 at the typical corner:

    make function

Draw the core, measure its extra rules and draw its picture:

    make layout layout-rules layout-plot

Record the mismatch set, and calibrate one sample of it again:

    make mismatch
    make calib-sample CORNER=slow SAMPLE=279
    make calib-sample CORNER=fast SAMPLE=72 VREF=0.55

Run the model bench at each corner and then the calibration-yield record on the model, 10,000 wakes
a corner on two ngspice processes (about 27 minutes):

    make yield

Draw the datasheet's plots into doc/plots/ from the sign-off run in build/signoff/umbraslicer, the
mismatch record and the model's yield record in build/yield:

    make plots

`PLOTS_SIGNOFF` takes other folders laid out as a sign-off run, for example the `--out` folders of
`signoff sim` runs, and `PLOTS_OPTIONS=--no-yield` draws the offset after trim from the transistors
alone, which the plot then says. Each plot's title names its bench, its netlist and the kind of run,
and its PNG comment holds the command that drew it.

Write the datasheet's table of every row at every corner (doc/datasheet_rows.rst) from the sign-off
runs of both configurations, naming the run in its last column:

    python3 scripts/datasheet.py --pair signoff/umbraslicer.toml build/signoff/umbraslicer \
        --pair signoff/slicer_core.toml build/signoff/slicer_core --label "CI at COMMIT"

Run the tests and the whole sign-off of every configuration in `signoff/`:

    make test

`make test` builds the model, the d_cosim library and the logic benches, runs the stock OpenROAD
flow on the logic (`flow/run.sh`, about a minute on two cores) and writes its final netlist as
SPICE with `scripts/gate_netlist.py` for the sleep bench, draws the core, runs pytest, runs
`signoff run` on each configuration and prints `signoff/pending`. CI runs the same
through `.ci/run`; the run above took 26 minutes on 8 cores (8,036 CPU seconds).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block |
| layout/ | The Magic script that draws slicer_core, the rule measurements that the kit's DRC deck leaves out, and the picture's generator |
| rtl/ | The calibration logic and its d_cosim wrapper |
| flow/ | The logic's configuration, constraints and run script for the stock OpenROAD flow, and the OpenSTA script that times its result at each corner |
| benches/ | ngspice decks for the sign-off rows, the logic include and the generated PRBS7 sources |
| model/ | The Verilog-A model and the decks of the model bench and of the yield record |
| scripts/ | The PRBS7 generator, the gate netlist writer, the flow's figures, the measurements that benches run after ngspice (bits and first bit, settling, loop gain, trim margin, mismatch record), and the datasheet's plots and table |
| tests/ | pytest tests, the Verilator logic bench, the Icarus reset test, planted faults and test cases |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | The datasheet, the design review, the design notes, the model's guide, the mismatch and yield records, the layout picture and the datasheet's plots |
