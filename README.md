# anslim

anslim is an inductorless limiting pre-driver channel, a hard macro for a
silicon-photonics transmitter on IHP SG13G2. It sits in front of a
Mach-Zehnder modulator driver and holds its gain and bandwidth flat from 0 C to
125 C, because the modulator side of the die runs hot. It is built from sg13_lv
devices, rppd resistors and cap_cmim capacitors on one 1.2 V supply (1.08 V to
1.32 V).

## 1. Design

Two limiting cells and a CML output stage carry the data, DC-coupled, into the
driver's input (150 fF per side). Each limiting cell has three common-source
differential stages with third-order active feedback from the last stage to the
first ("A Temperature Independent Driver for Mach-Zehnder Modulators", section
II-C). Each load is an rppd resistor with a PMOS triode device across its upper
part, and each feedback tail has a degenerated NMOS source beside it. One
control voltage, vctrl, turns the load PMOS down and the feedback source up as
the die warms, so the load resistance and the feedback current rise with
temperature and the gain stays flat.

The first cell (limiting_cell_input) differs from the second (limiting_cell)
only in its input pair. The 50 ohm source alone drives it, so that pair is
48 um by 0.26 um, three times the area of the later pairs, which cuts the
channel's untrimmed offset where it matters most. Every load is a 4 um wide
rppd, and the feedback pair runs at gm/ID 10 so that it stays linear under
the offset that the second cell's output carries.

vctrl comes from a PTAT sensor (two weak-inversion PMOS at a 1:8 current
density) and a two-stage Miller op-amp wired as a summing amplifier. The
amplifier adds the scaled sensor difference, less a pedestal current, to the
source-gate voltage of a replica of the load PMOS, so the load overdrive follows
temperature alone. A SystemVerilog sequencer on a 100 MHz clock wakes the
channel from power-down and releases the output squelch after a fixed count.
Every analog block is drawn by its own script and signed off alone, with a
LEF abstract of each, and circuits/anslim.sym places the macro in an xschem
schematic.

The block diagram is shown below.

```
               +-------------+   +-------------+   +--------------+
  inp/inn ---->| limiting    |-->| limiting    |-->| output_stage |----> outp/outn
  (50 ohm src) | cell, input |   | cell        |   | CML, squelch |      (150 fF each)
               +------^------+   +------^------+   +------^-------+
                      | vctrl           | vctrl           | squelch
         +------------+-----------------+                 |
         |                                                |
   +-----+------+   +-----------+        +----------------+--+
   | opamp      |<--| ptat      |        | wakeup_sequencer  |<-- clk, rst_n, enable
   | summing    |   | sensor    |        | (SystemVerilog)   |
   +-----^------+   +-----^-----+        +--+-----+-----+----+
         | en_opamp       | en_sensor       |     |     |
         +----------------+-----------------+     |     |
   iref ---> bias (mirrors, power-down) <--- en_bias    |
             vbn, vbp to every block                    squelch
```

The ports of the analog top cell are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | data, DC-coupled, common mode vdd - 0.2 V |
| outp, outn | output | limited data into 150 fF per side |
| iref | input | 20 uA reference current sunk by the macro, from an accurate reference. Every figure is given at exactly 20 uA. The control law scales with iref, so an error in iref moves the gain drift |
| en_bias, en_sensor, en_opamp | input | block enables from the sequencer, active high |
| squelch | input | steers the output stage's tail to vdd while high, so both outputs rest near vdd. Data at the input is attenuated, not blocked |
| vdd, vss | supply | 1.2 V analog supply and ground |

## 2. Results

The locked rows and the project's own review rows are listed in the following
table, each with its worst figure over the corners where it runs, from the CI
run recorded in section 5 (commit 7f426c5). Every analog block is simulated
from its capacitance-only extracted netlist (Magic, equal fingers joined as
section 3 describes). The summing network of the control path, between the
drawn sensor and op-amp, and the wires between blocks are still schematic,
the wires as estimated loads.

| Row | Limit | Worst figure | At | Range over corners | Netlist |
|---|---|---|---|---|---|
| eye_typical, eye opening at tt | at least 70 % | 99.9 % | tt | | extracted blocks |
| eye_corners, eye opening | at least 70 % | 99.9 % | ff_cold | 99.9 to 100.2 % | extracted blocks |
| gain, low-frequency gain | at least 24 dB | 26.7 dB | ss_hot | 26.7 to 28.9 dB | extracted blocks |
| gain_drift, 0 C to 125 C | at most 1.5 dB | 0.88 dB | ff_cold | 0.56 to 0.88 dB | extracted blocks |
| gain_drift_supply, 0 C to 125 C at 1.08 V and 1.32 V (unmet) | at most 1.5 dB | 2.09 dB | ss_cold, 1.32 V | 0.28 to 2.09 dB | extracted blocks |
| bandwidth, -3 dB | at least 3 GHz | 3.37 GHz | ss_hot | 3.37 to 4.70 GHz | extracted blocks |
| bandwidth_stretch (stretch, unmet) | at least 5 GHz | 3.37 GHz | ss_hot | 3.37 to 4.70 GHz | extracted blocks |
| opamp_phase_margin | at least 55 deg | 64.0 deg | ff_cold | 64.0 to 72.8 deg | extracted blocks, schematic summing network |
| mismatch_gain, 30 samples at 22 dB | at least 29 of 30 | 30 of 30, lowest sample 25.18 dB (sample 27) | ss_cold | | extracted blocks, fingers joined |
| wakeup, enable to settled tone | at most 200 ns | 136.6 ns | ss_hot | 133.8 to 136.6 ns | extracted blocks with the sequencer |
| active_power | at most 40 mW | 24.7 mW | tt | | extracted blocks |
| sleep_current (stretch) | at most 5 uA | 4.97 uA | tt | | extracted blocks |
| vctrl_range, margin to the op-amp output range | at least 0 mV | 35.6 mV | ss, 0 C | 35.6 to 446 mV | extracted blocks, schematic summing network |
| cell_stability, peaking of each cell | at most 1 dB | 0.22 dB | ff_cold, 125 C | 0 to 0.22 dB | extracted blocks |
| cell_stability on the RC netlists | at most 1 dB | 0.23 dB | ff_cold, 125 C | 0 to 0.23 dB | RC cells |
| model_gain, model against transistors up to 5 GHz | at most 1 dB | 0.50 dB | tt | 0.27 to 0.50 dB | model, fitted to the extracted blocks |
| sequencer_bench | 0 failures | 0 | | | Icarus, RTL |
| sequencer_setup, slow and fast | at least 0 ns | 6.98 ns | | | routed sequencer |
| sequencer_hold, slow and fast | at least 0 ns | 0.099 ns | | | routed sequencer |
| sequencer_routing | 0 violations | 0 | | | routed sequencer |
| eye_schematic, the xschem testbench's eye at tt | at least 70 % | 99.9 % | tt | | extracted blocks |
| load_overdrive (review) | at least 0.05 V | 0.072 V | ff_cold, 125 C | 0.072 to 0.385 V | schematic summing network |
| feedback_k (review) | 0.35 to 0.95 | 0.55 | ss, 0 C | 0.55 to 0.72 | extracted blocks |
| tail_headroom (review) | at least 0.1 V | 0.121 V | ss_hot | 0.121 to 0.372 V | extracted blocks |
| dcd, duty-cycle distortion with no mismatch (review) | at most 10 % | 0.063 % | ss_cold | 0.043 to 0.063 % | extracted blocks |
| stage_offset, 3 sigma (review, unmet) | at most 110 mV | 214 mV | ss_cold | worst sample 173 mV (sample 27) | extracted blocks, fingers joined |

The drawn blocks' own rows are listed in the following table, each from its
configuration in the same run, on the capacitance-only netlist and on the RC
netlist (one instance a finger, every wire and via resistive).

| Row | Limit | C only, worst | RC, worst | At |
|---|---|---|---|---|
| rc_gain_input, input cell gain | at least 12.296 dB | 12.60 dB | 12.62 dB | ss, 125 C |
| rc_gain_cell, second cell gain | at least 11.811 dB | 12.11 dB | 12.17 dB | ss, 0 C |
| rc_offset_input, nominal offset | at most 2 mV | 0 mV | 0.64 mV | ff_cold, 125 C |
| rc_offset_cell, nominal offset | at most 2 mV | 0 mV | 1.40 mV | ff_cold, 125 C |
| stage_gain, output stage from cell 2 into 150 fF | at least 0.9 dB | 1.41 dB | 1.51 dB | ss_hot |
| stage_bandwidth | at least 8 GHz | 9.00 GHz | 8.75 GHz | ss_cold |
| opamp_phase_margin, op-amp alone in its loop | at least 55 deg | 61.5 deg | 61.6 deg | ff_cold |
| sensor_slope, va - vb from 0 C to 125 C | 190 to 230 uV/K | 204.6 to 210.7 uV/K | 204.5 to 210.6 uV/K | ff_cold, ss |
| sensor_departure from a straight line | at most 0.5 mV | 0.19 mV | 0.19 mV | ff_cold |
| bias_vbp_ratio, vbp copy against its ratio | at most 3 % | 1.0 % | 0.8 % | ss_cold, ff_cold |
| bias_vbn_ratio, vbn copy against its ratio | at most 6 % | 4.8 % | 3.6 % | ss_cold |

The RC gain floors are each cell's lowest capacitance-only gain over the
corners and both temperature ends, less 0.3 dB. The output stage's floor is
its 2.6 dB at tt less the 1.7 dB that a plain stage may lose from 0 C to
125 C, which the cells' law covers. model_gain is the worst of three
comparisons: the 36 points of the fit, nine points that the fit never uses
(12, 62 and 112 C, at the law and 45 mV either side), and the whole channel
from the 50 ohm source's EMF. At tt these give 0.34, 0.16 and 0.50 dB.

The project's rows over mismatch samples are listed in the following table.
Each runs 30 fixed-seed samples on the extracted blocks with their fingers
joined, so the kit draws mismatch once for each device, as in the schematic.
Three rows miss, and each failing sample stays in the count. The kit draws
mismatch instance by instance in netlist order, so the four blocks that were
extracted for this run changed which draw each device gets. The samples are
therefore new draws of the same devices: with those four blocks as
schematics the run gives the former figures exactly (157 mV of stage
offset, 28 of 30 within the duty-cycle row, 1 of 30 within the drift row at
1.32 V).

| Row | Limit | Figure | Worst sample | At |
|---|---|---|---|---|
| eye_mismatch | at least 29 of 30 open to 70 % | 30 of 30 | 96.61 % (sample 27) | ss_cold |
| dcd_mismatch (unmet) | at least 29 of 30 at 10 % of the unit interval or less | 24 of 30 | 18.3 % (sample 27), 16.4 % (sample 3) | ss_cold |
| bandwidth_mismatch | at least 29 of 30 at 3 GHz | 30 of 30 | 3.23 GHz (sample 27) | ss_hot |
| peaking_mismatch | at most 1 dB in every sample | 0 to 0.134 dB | 0.134 dB (sample 27) | ss_hot |
| drift_mismatch | at least 29 of 30 within 1.5 dB | 30 of 30 | 1.06 dB (sample 13) | tt |
| drift_mismatch | at least 29 of 30 within 1.5 dB | 30 of 30 | 1.38 dB (sample 26) | ff_cold |
| drift_mismatch_supply (unmet) | at least 29 of 30 within 1.5 dB | 4 of 30 | 2.67 dB (sample 13) | ss_cold, 1.32 V |

The horizontal eye width at the centre line falls to 81.3 % of the unit
interval in sample 27, while its vertical opening stays at 96.6 %.

The channel's rows that the wiring moves were run on both netlists of the
drawn cells, the capacitance-only ones that sign-off uses and Magic's RC
netlists, with `make rc-compare` on commit 29b55c7, before the other blocks
were drawn (the RC netlists hold one instance a finger, so this is not a CI
run). They agree within 0.3 dB and
5 % at every corner, as the following table shows.

| Row | At | C only | RC | RC less C |
|---|---|---|---|---|
| gain | tt | 28.08 dB | 28.15 dB | +0.07 dB |
| gain | ss_hot | 26.69 dB | 26.70 dB | +0.01 dB |
| gain | ss_cold | 27.46 dB | 27.58 dB | +0.13 dB |
| gain | ff_cold | 28.88 dB | 28.94 dB | +0.07 dB |
| bandwidth | tt | 4.174 GHz | 4.011 GHz | -3.9 % |
| bandwidth | ss_hot | 3.506 GHz | 3.388 GHz | -3.4 % |
| bandwidth | ss_cold | 3.632 GHz | 3.505 GHz | -3.5 % |
| bandwidth | ff_cold | 4.882 GHz | 4.661 GHz | -4.5 % |
| gain_drift | tt | 0.557 dB | 0.588 dB | +0.03 dB |
| gain_drift | ss (both) | 0.770 dB | 0.884 dB | +0.11 dB |
| gain_drift | ff_cold | 0.883 dB | 0.917 dB | +0.03 dB |
| gain_drift_supply | tt, 1.08 V | 0.278 dB | 0.237 dB | -0.04 dB |
| gain_drift_supply | tt, 1.32 V | 1.157 dB | 1.182 dB | +0.02 dB |
| gain_drift_supply | ss_cold, 1.32 V | 2.092 dB | 2.120 dB | +0.03 dB |
| gain_drift_supply | ff_cold, 1.08 V | 0.926 dB | 0.930 dB | +0.00 dB |

Before the supply network was redrawn the RC netlists gave 23.73 dB and
2.32 GHz at ss_hot. doc/design_review.rst, section 8, splits that loss by net
group and gives the split after the redraw.

The crossed corners (ss at 1.32 V and 0 C, ff at 1.08 V and 125 C, each with
both sets of passives) were run once outside CI with `make crossed`, before
the supply network was redrawn. Every block worked there, and two rows were
missed, gain_drift at ss, 1.32 V (2.09 dB) and load_overdrive at ff, 1.08 V,
125 C (0.037 V), both from the law's supply dependence. The first is now the
locked row gain_drift_supply, and both are listed in signoff/pending and
described in doc/failures.rst, section 9.

The supply-independent tail currents that the law needs were built as a
replica loop that trims the vbn diode (commit 497da71), and were run on the
extracted cells with `signoff sim` outside CI. The loop held every tail
within 2.6 % from 1.08 V to 1.32 V, with 59 to 90 degrees of phase margin and
no second state, but its target is a fixed ratio of iref. Every tail then
carried 1.90 to 1.99 mA at every corner, and the channel fell to 23.6 dB at
tt and 20.6 dB at ff_cold, so the loop was not kept. doc/failures.rst,
section 9, gives its figures, two further attempts and the window that any
target must fit: the former currents rose 26 % from ss_cold to ff at 125 C,
and no reference on the macro's devices carries that spread without the
supply. With an ideal 1.08 V source as the loop's reference, an experiment
outside the design (plain ngspice, schematic cells), the channel drifts at
most 1.40 dB at tt, ss and ff at both supply ends, so what the row lacks is
a reference within about 30 mV, which is a bandgap's accuracy.

Long PRBS15 eyes on the model, with 50 mVpp through 50 ohm and vctrl at the
corner's control law, are listed in the following table as the opening in
percent of the settled swing (`make model-prbs`, run in the clone of commit
7a579e2, whose model was fitted to the cells before their supply network was
redrawn, and not run again on this revision). A negative opening is a closed
eye. The model is fitted up to 5 GHz, so the figures above 10 Gb/s are an
extrapolation of its three-pole cells, and the transistor eye is judged at
5 Gb/s only.

| Rate | tt | ss_hot | ss_cold |
|---|---|---|---|
| 5 Gb/s | 99.8 % | 99.9 % | 99.8 % |
| 8 Gb/s | 97.1 % | 92.8 % | 96.2 % |
| 10 Gb/s | 91.7 % | 79.5 % | 89.0 % |
| 12 Gb/s | 80.5 % | 55.2 % | 77.2 % |
| 14 Gb/s | 67.2 % | 27.7 % | 54.1 % |
| 16 Gb/s | 47.9 % | closed (-2.7 %) | 32.1 % |
| 18 Gb/s | 19.7 % | closed (-40.5 %) | closed (-5.8 %) |
| 20 Gb/s | closed (-11.3 %) | closed (-79.8 %) | closed (-38.5 %) |


The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with
its source, the sequence of the wake-up, the control law, the layout and the
model, with its plots drawn from the records of the CI run of section 5. The
eye at the typical corner is shown below.

![eye at tt](doc/eye_tt.png)

Every analog block is drawn by a script of its own in layout/, and its area
(LVS figure of the CI run of section 5) is listed in the following table.
The datasheet's layout section describes each drawing.

| Block | Area | Drawn by |
|---|---|---|
| limiting_cell_input | 9,389 um2 | layout/limiting_cell.py |
| limiting_cell | 9,285 um2 | layout/limiting_cell.py |
| output_stage | 3,839 um2 | layout/output_stage.py |
| opamp | 2,990 um2 | layout/opamp.py |
| ptat_sensor | 2,117 um2 | layout/ptat_sensor.py |
| bias | 6,210 um2 | layout/bias.py |

The drawn blocks are shown below (`make layout-plot`): the second limiting
cell, the output stage, the op-amp, the sensor and the bias block.

![limiting cell layout](doc/layout_limiting_cell.png)
![output stage layout](doc/layout_output_stage.png)
![op-amp layout](doc/layout_opamp.png)
![PTAT sensor layout](doc/layout_ptat_sensor.png)
![bias layout](doc/layout_bias.png)

Rows that are not built yet, budgets that the design misses and parts of the
specification still to come stand in [signoff/pending](signoff/pending), which CI
prints. The design review is kept in [doc/design_review.rst](doc/design_review.rst)
and the design failures met on the way in [doc/failures.rst](doc/failures.rst).

## 3. Sign-off

The project needs `signoff`, the sign-off command, on PATH. It runs eight
configurations, listed in the following table. Each includes its copy of the
locked limits of the same name (the RC ones the limiting cell's and the
op-amp's), and
the last line of each run is its verdict. Only SIGNOFF PASS is signed off,
and SIGNOFF OPEN means that every failing item is listed in signoff/pending.

| Configuration | Judges | Planted faults |
|---|---|---|
| signoff/anslim.toml | every channel bench at each locked corner, with fixed-seed mismatch where a row asks for one, every analog block from its capacitance-only extraction | a load replica of the wrong length (gain_drift), a squelch released one count early (sequencer bench) |
| signoff/limiting_cell.toml | both limiting cells: DRC, LVS, extraction, LEF and the cell bench | an open load tap (LVS), an oversized feedback pair (cell_stability) |
| signoff/output_stage.toml | the output stage alone, gain and bandwidth from cell 2 into 150 fF a side | |
| signoff/opamp.toml | the op-amp alone, the locked phase margin into both cells' gates | |
| signoff/ptat_sensor.toml | the sensor alone, its slope and straightness from 0 C to 125 C | one unit of the eight wired to the single device's side (LVS) |
| signoff/bias.toml | the bias block alone, each copy against iref times its drawn ratio | |
| signoff/limiting_cell_rc.toml | both cells on their RC netlists: gain floors and nominal offsets | the lower half's load tops on one via stack (rc_offset_input) |
| signoff/blocks_rc.toml | the output stage, sensor, op-amp and bias on their RC netlists, each held to its own rows and the op-amp to the locked phase margin | |

The RC gain floors of the cells are each cell's lowest capacitance-only gain
over the corners and both temperature ends, less 0.3 dB. Each drawn block
also has its own rows on its RC netlist at the same limits as in its own
configuration.

Magic writes one instance for each finger, about 930 for a cell, which made a
single eye run take more than ten minutes. scripts/merge_fingers.py joins the
equal fingers of each device into one instance with m, which keeps every
finger's model, junction areas and edge capacitance and every extracted
capacitor. The channel's and the drawn cells' configurations simulate these
merged netlists, and sign-off checks that each still matches its schematic.
The merged and the per-finger netlists gave the same bandwidth (3.555 GHz at
ss_hot, before the supply network was redrawn). The RC configuration
simulates Magic's RC netlists as they are, one instance a finger with about
12,000 wires a cell, with the KLU solver, which finds their operating point
seven times faster than the default one. With m the kit draws
mismatch once for each device, as in the schematic, where Magic's per-finger
netlist would draw it once for each finger and understate the offset.

Three of the channel's benches are commands rather than decks. The model bench
(scripts/model_bench.py) simulates the data path through sign-off's netlist at
six temperatures and five values of vctrl about the control law, fits the
Verilog-A model to the responses, compiles it with OpenVAF and prints the
largest gain difference up to 5 GHz, on the fitted points, on nine points
that the fit never uses, and from the 50 ohm source's EMF. The sequencer bench (tb/run.sh) runs the
self-checking testbench and the reset test in Icarus. The flow bench
(flow/run.sh) takes the sequencer through the kit's stock OpenROAD flow and
times the routed design at the slow and fast libraries. The flow's own LVS
target fails as installed and is left out.

## 4. Use

Two commands do all the set-up on a fresh machine. The first runs the main job,
the channel's eye at the typical corner, and prints its figure and draws it in
build/eye_tt.png. The second passes the tests, which are the unit tests of the
measurement code and both sign-off runs, and then prints signoff/pending.

```
make eye-plot
make check
```

Other targets are listed in the following table.

| Target | What it does |
|---|---|
| `make tables` | sg13_lv gm/ID, fT, capacitance-per-gm and delay tables in build/tables (generated, not committed) |
| `make rtl` | Icarus image of the sequencer for d_cosim |
| `make layout` | every drawn block as GDS in build/gds (never committed) |
| `make lef` | Magic's LEF abstract of every drawn block in build/lef |
| `make extract` | Magic's netlists in build/extracted and the merged ones in build/merged |
| `make xschem` | the netlist of benches/anslim_eye.sch in build/xschem, which the channel's configuration runs |
| `make extract-rc` | Magic's RC netlists in build/extracted_rc |
| `make rc-split` | the channel's ac at one corner with the wiring of one net group at a time, `CORNER=ss_hot` |
| `make rc-compare` | the channel's ac and tempsweep rows at every corner on both netlists of the cells, about 25 minutes on 4 cores |
| `make layout-plot` | doc/layout_NAME.png of each drawn block, one target each (`make layout-plot-bias`) |
| `make flow` | the sequencer through the OpenROAD flow in build/flow, about 2 minutes on 2 cores |
| `make model-prbs` | PRBS15 eyes on the model at tt, ss_hot and ss_cold from 5 to 20 Gb/s, about 25 minutes on 3 cores |
| `make model-cards` | model/cards from the model bench of a sign-off run (MODEL_RECORDS, MODEL_RUN) |
| `make datasheet-plots` | the datasheet's plots and electrical table in doc from a sign-off run (DATASHEET_RUN, DATASHEET_NAME) |
| `make ac` (and every bench name) | one bench at one corner, `CORNER=tt` by default, with the mismatch rows of that bench |
| `make offset-split` | the offset at the output-stage input by device group, on the schematic, about 8 minutes on 2 cores |
| `make crossed` | every short bench at the four crossed corners, about 30 minutes on 3 cores |
| `make test` | unit tests of the measurement code, the finger merge, the model fit, the sequencer runner and the datasheet generator |
| `make signoff` | `signoff run` on each configuration in signoff/ |

The channel is placed in an xschem schematic from circuits/anslim.sym, with
circuits/xschemrc on xschem's command line (`--rcfile`) or its lines in the
user's own, so that the symbol's netlist includes circuits/anslim.sp.
benches/anslim_eye.sch is such a testbench on the eye bench's stimulus
(benches/eye_stimulus.inc), and `make xschem` netlists it for the channel's
configuration, whose eye_schematic row holds it at tt. `make lef` gives each
drawn block's size and pins for placement.

The machine must have ngspice 45 with the kit's OSDI models, Icarus Verilog 13,
OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout's
Python module, xschem, Magic and netgen for `signoff`, and the IHP SG13G2 kit under
PDK_ROOT. Python packages (gdstk among them) come from requirements.txt,
and .ci/run installs them together with the Debian packages it uses.

## 5. Continuous integration

.ci/run installs what it uses and calls `make check`, which runs the eight
sign-off configurations side by side, the channel's at normal priority and
the others below it, and prints each log whole when all have ended. One timed
run, on commit 7f426c5 in a fresh clone on this machine (8 cores) with an
empty HOME and a copy of the lock beside it, took 29 min 2 s in all, of which
`make check` took 1734 s and the channel's spec check 1520 s. It ended in
SIGNOFF OPEN for signoff/anslim.toml, with 25 of the 29 items of its spec
check passed and the four left (gain_drift_supply, drift_mismatch_supply,
dcd_mismatch and stage_offset) listed in signoff/pending, both of its faults
caught. The seven other configurations each ended in SIGNOFF PASS with every
fault caught. The figures of section 2, the datasheet's plots and table, and
the model cards in model/cards come from that run. A run on commit f01953a,
which moves one layout helper into the shared script with every GDS
unchanged, gave the same table in 29 min 49 s (`make check` 1780 s), and
one on commit 6b72496, which shares one dummy-gate helper among the scripts
(the bias block's dummies redrawn, DRC and LVS clean, its figures unchanged),
in 29 min 30 s (`make check` 1761 s).

Two earlier runs on the same circuits and drawings gave the same sign-off
table. On commit ae30000 it took 37 min 22 s, with the four blocks' RC rows
in the cells' RC configuration, which made the RC cells the output stage's
driver and the op-amp loop's gate load. On commit 55f8eb9 it took 32 min
12 s, before the cell bench dropped its copy of the load probe, whose
450-point sweep doubled each run on the RC netlists and fed no row.

## 6. Tree

The tree holds one folder for each kind of view, as listed in the following
table.

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, the parents temp_control and anslim, and the channel's xschem symbol |
| benches | plain ngspice decks, one a row group, the d_cosim chain, and the eye testbench schematic |
| rtl | the wake-up sequencer and its d_cosim wrapper |
| tb | the sequencer's self-checking testbench, reset test and runner |
| flow | the sequencer's OpenROAD configuration, constraints and run script |
| model | the Verilog-A model, its decks, and its cards for each corner (generated) |
| layout | one gdstk script a drawn block, the picture and LEF scripts, and Magic's extraction set-up |
| scripts | gm/ID tables, eye and wake-up measures, eye plot, finger merge, RC split and comparison, offset split, run-log readers, model fit and bench, model PRBS eyes, datasheet plots |
| tests | unit tests; tests/cases, tests/fixtures and tests/faults |
| signoff | the eight configurations, the locked limits copies, pending, and the crossed-corner and RC comparison configurations |
| doc | datasheet with its plots and generated table, design review, design failures, the layout pictures |
