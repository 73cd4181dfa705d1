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
offset, each trim side's step and half unit, gain and delay from block runs at each corner, calibrates with the logic through
d_cosim, and carries `make yield`, the calibration-yield record in doc/yield.rst. The 1.8 V input
range is not built yet, two aims of the architecture and four rows at crossings of the supply and
temperature ranges are missed, and `signoff/pending` lists each of them.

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
figures come from one clean-clone CI run (`.ci/run`, which calls `make function` and then `make
test` and so `signoff run` on each configuration), on 2026-12-26 at commit 96c0f50, which ended in
SIGNOFF PASS for slicer_core and for umbraslicer (40 of 40 rows, 3 of 3 planted faults caught).
It took 4,574 CPU seconds (4,512 user and 62 system under /usr/bin/time, with an empty HOME) and
16 minutes 31 seconds on this machine's 8 cores, with nothing else running, against the 6,000 s
that the plan gives the 1.2 V range. A second clean-clone run at commit 6071949, whose changes
after 96c0f50 are documents, plots, comments and the pending list, also ended in SIGNOFF PASS on
both and took 4,778 CPU seconds and 16 minutes 53 seconds. A third at commit 42fb143, after
documents and a comment, ended in SIGNOFF PASS on both with the datasheet's table unchanged, but
took 10,397 CPU seconds and 37 minutes 56 seconds, each bench 1.7 to 2.6 times as long. That is
over the budget and stands on the pending list. The design notes ("Cost of the CI") give each
bench's share.
Every bench that holds the core runs the extracted slicer_core (devices and wiring capacitance from
the drawn layout) with the other blocks on the schematic, which the sign-off report calls "met on
the schematic" because not every block is drawn. The binding rows at their worst corner:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Offset after calibration at vref 0.6 V, 8 samples | at most 4 mV | 1.82 mV | fast |
| Enable to first correct bit, calibration included | at most 1.5 us | 1.10 us | every corner |
| Enable to valid output with the stored code | at most 15 ns | 10.72 ns | slow |
| tpLH + tpHL at vref 0.6 V, code +0 | at most 1.0 ns | 0.893 ns | slow |
| tpLH + tpHL at vref 0.6 V, largest over codes -15 to +15 | at most 1.0 ns | 0.935 ns | slow |
| tpLH + tpHL at vref 0.55 and 0.65 V, largest over the trim range | at most 1.5 ns | 1.237 ns | slow |
| Largest one-code trim step at vref 0.6 V | at most 3.2 mV | 3.00 mV | fast |
| Trim reach beyond 4.5 sigma of the mismatch record, vref 0.55 to 0.65 V | at least 1 mV | 3.48 mV | slow |
| Supply current at 400 Mb/s, code +0 | at most 400 uA | 342 uA | tt |
| Supply current at 400 Mb/s, codes -7, +0 and +7 | at most 400 uA | 377 uA | tt |
| Disabled current of the analog blocks, codes -15 and +15 | at most 200 nA | 168 nA | fast |
| Self-bias settling after enable | at most 10 ns | 7.30 ns | slow |
| Phase margin of the self-bias loop | at least 45 degrees | 58.1 degrees | slow |
| PRBS7 bits after calibration | 127 of 127 | 127 | every corner |
| Model's tpLH + tpHL against the transistors' | at most 10% | 2.82% | slow |
| Model's trip points against the transistors' | at most 0.5 mV | 0.17 mV | fast |
| Logic's routing violations, slack at slow and fast | 0, at least 0 ns | 0, 0.48 ns, 0.20 ns | one flow run |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | one run |

The trim DAC is mirrored from the stage's tail bias. Its steps are monotonic over every binary carry
and at most 3.00, 1.33 and 2.32 mV at fast, slow and tt, with each half
unit at 0.51 to 0.52 of its own side's first step. Its switch drains sit on so, and the delay at
slow moves by 41 ps from code +0 to +15 (38 ps to -15). The offset after calibration is within the
2 mV stretch at every corner (1.82 mV at worst). The logic's leakage in sleep, which is reported
and not limited, is 1738 nA at the fast corner on the flow's placed cells, about ten times the
analog blocks' 168 nA.

Items on `signoff/pending`, each with its figures: two aims of the architecture that are missed,
the systematic offset (-0.3, +5.7 and +15.2 mV at slow, tt and fast against 2 mV) and the largest
delay over the trim range at slow (0.935 ns against 0.90 ns); the well bias at three crossings of
the supply and temperature ranges and the trim margin at one (ss, 1.32 V, -20 C, vref 0.55 V); and
the second, 1.8 V input range.

`make yield` calibrated the model 10,000 times a corner with offsets drawn from the mismatch record: every wake
ended within 2 mV at tt, slow and fast, and the worst within 1.53 mV (fast, doc/yield.rst).

### Mismatch and crossings

`make mismatch` runs the trip bench on 300 mismatch samples at each corner and writes the mismatch
record (doc/mismatch.rst), whose sigma the trim_margin row uses: 2.41, 2.36 and 2.51 mV at tt,
slow and fast, around means of +5.67, -0.31 and +15.29 mV. `make calib-sample SAMPLE=11
CORNER=fast VREF=0.55` took the record's largest fast sample (+21.72 mV before trim at vref 0.6 V)
to 0.80 mV at code -11 with vref at 0.55 V, and `make calib-sample SAMPLE=73 CORNER=slow` took the
largest slow sample, -6.03 mV, to 0.50 mV at code +4 (extracted core).

The four crossings of the supply and temperature ranges that the corners leave out were run once
for the mirrored DAC (slice, trim, sleep and well_bias; the commands and the whole table are in the
design notes, "Crossings with the mirrored DAC"). The receiver slices with the right phase and meets
every delay, step and sleep row at each of them. The well bias settles late or overshoots at 85 C and
lies too deep at ss, 1.32 V and -20 C, and the trim margin at ss, 1.32 V, -20 C and vref 0.55 V is
-3.28 mV, and these stand on the pending list. The row delay_vref600_slow_hot keeps ss, 1.08 V, 85 C
in the sign-off (0.771 ns over the trim range).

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
`signoff run` on each configuration and prints `signoff/pending`. CI runs `make function` and then
the same through `.ci/run`; the run above took 16.5 minutes on 8 cores (4,574 CPU seconds).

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
