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
| iref | input | 20 uA reference current sunk by the macro |
| en_bias, en_sensor, en_opamp | input | block enables from the sequencer, active high |
| squelch | input | holds the output at zero differential while asserted |
| vdd, vss | supply | 1.2 V analog supply and ground |

## 2. Results

The locked rows and the project's own review rows are listed in the following
table, each with its worst figure over the corners where it runs, from the CI
run recorded in section 5 (commit db298d4).

| Row | Limit | Worst figure | At | Range over corners | Netlist |
|---|---|---|---|---|---|
| eye_typical, eye opening at tt | at least 70 % | 99.9 % | tt | | C-only cells |
| eye_corners, eye opening | at least 70 % | 99.9 % | tt | 99.9 to 100.1 % | C-only cells |
| gain, low-frequency gain | at least 24 dB | 26.7 dB | ss_hot | 26.7 to 28.9 dB | C-only cells |
| gain_drift, 0 C to 125 C | at most 1.5 dB | 0.88 dB | ff_cold | 0.56 to 0.88 dB | C-only cells |
| gain_drift_supply, 0 C to 125 C at 1.08 V and 1.32 V (unmet) | at most 1.5 dB | 2.09 dB | ss_cold, 1.32 V | 0.28 to 2.09 dB | C-only cells |
| bandwidth, -3 dB | at least 3 GHz | 3.51 GHz | ss_hot | 3.51 to 4.88 GHz | C-only cells |
| bandwidth_stretch (stretch, unmet) | at least 5 GHz | 3.51 GHz | ss_hot | 3.51 to 4.88 GHz | C-only cells |
| opamp_phase_margin | at least 55 deg | 64.1 deg | ff_cold | 64.1 to 73.2 deg | schematic loop, C-only cells as gate load |
| mismatch_gain, 30 samples at 22 dB | at least 29 of 30 | 30 of 30, lowest sample 26.05 dB (sample 12) | ss_cold | | C-only cells, fingers joined |
| wakeup, enable to settled tone | at most 200 ns | 135.8 ns | ss_hot | 133.0 to 135.8 ns | C-only cells with the sequencer |
| active_power | at most 40 mW | 24.7 mW | tt | | C-only cells |
| sleep_current (stretch) | at most 5 uA | 4.80 uA | tt | | C-only cells |
| vctrl_range, margin to the op-amp output range | at least 0 mV | 35.6 mV | ss, 0 C | 35.6 to 446 mV | schematic control path, C-only cells as gate load |
| cell_stability, peaking of each cell | at most 1 dB | 0.22 dB | ff_cold, 125 C | 0 to 0.22 dB | C-only cells |
| cell_stability on the RC netlists | at most 1 dB | 0.23 dB | ff_cold, 125 C | 0 to 0.23 dB | RC cells |
| model_gain, model against transistors up to 5 GHz | at most 1 dB | 0.38 dB | ss_hot | 0.29 to 0.38 dB | model, fitted to the C-only cells |
| sequencer_bench | 0 failures | 0 | | | Icarus, RTL |
| sequencer_setup, slow and fast | at least 0 ns | 6.98 ns | | | routed sequencer |
| sequencer_hold, slow and fast | at least 0 ns | 0.099 ns | | | routed sequencer |
| sequencer_routing | 0 violations | 0 | | | routed sequencer |
| load_overdrive (review) | at least 0.05 V | 0.072 V | ff_cold, 125 C | 0.072 to 0.385 V | schematic control path |
| feedback_k (review) | 0.35 to 0.95 | 0.77 | ff_cold, 125 C | 0.60 to 0.77 | C-only cells |
| tail_headroom (review) | at least 0.1 V | 0.121 V | ss_hot | 0.121 to 0.372 V | C-only cells |
| dcd, duty-cycle distortion with no mismatch (review) | at most 10 % | 0.043 % | ss_cold | 0.033 to 0.043 % | C-only cells |
| rc_gain_input, input cell gain (review) | at least 12.296 dB | 12.62 dB | ss_hot, 125 C | 12.62 to 13.33 dB | RC cells |
| rc_gain_cell, second cell gain (review) | at least 11.811 dB | 12.17 dB | ss_hot, 0 C | 12.17 to 13.54 dB | RC cells |
| rc_offset_input, nominal offset (review) | at most 2 mV | 0.64 mV | ff_cold, 125 C | 0.40 to 0.64 mV | RC cells |
| rc_offset_cell, nominal offset (review) | at most 2 mV | 1.40 mV | ff_cold, 125 C | 0.77 to 1.40 mV | RC cells |
| stage_offset, 3 sigma (review, unmet) | at most 110 mV | 157 mV | ss_cold | worst sample 135 mV (sample 12) | C-only cells, fingers joined |

In that run both limiting cells are their capacitance-only extracted
netlists (Magic, fingers joined as section 3 describes) in the channel's
configuration, and their RC netlists (one instance a finger, every wire and
via resistive) in signoff/limiting_cell_rc.toml. The output stage, the
control path and the bias are schematics with the kit's junction areas and
estimated wire loads. signoff labels every row of the channel's
configuration "on the schematic", and notes beside them which blocks had no
layout extracted; the figures themselves are those of the extracted cells.
The corners are the locked set (tt at 1.2 V and 27 C, ss_hot at 1.08 V and
125 C, ss_cold at 1.08 V and 0 C, ff_cold at 1.32 V and 0 C, with wcs
passives at ss and bcs at ff).

The RC gain floors are each cell's lowest capacitance-only gain over the
corners and both temperature ends, less 0.3 dB. model_gain is the worst of
three comparisons: the 36 points of the fit, nine points that the fit never
uses (12, 62 and 112 C, at the law and 45 mV either side), and the whole
channel from the 50 ohm source's EMF. At ss_hot these give 0.30, 0.16 and
0.38 dB.

The project's rows over mismatch samples are listed in the following table.
Each runs 30 fixed-seed samples on the capacitance-only cells with their
fingers joined, so the kit draws mismatch once for each device, as in the
schematic. The schematic alone gives 62 mV of offset sigma at the
output-stage input against 52 mV here (doc/design_review.rst, section 5).
Two rows miss, and each failing sample stays in the count.

| Row | Limit | Figure | Worst sample | At |
|---|---|---|---|---|
| eye_mismatch | at least 29 of 30 open to 70 % | 30 of 30 | 99.55 % (sample 28) | ss_cold |
| dcd_mismatch (unmet) | at least 29 of 30 at 10 % of the unit interval or less | 28 of 30 | 15.2 % (sample 12), 11.4 % (sample 28) | ss_cold |
| bandwidth_mismatch | at least 29 of 30 at 3 GHz | 30 of 30 | 3.27 GHz (sample 12) | ss_hot |
| peaking_mismatch | at most 1 dB in every sample | 0 to 0.056 dB | 0.056 dB (sample 12) | ss_hot |
| drift_mismatch | at least 29 of 30 within 1.5 dB | 30 of 30 | 1.17 dB (sample 30) | tt |
| drift_mismatch | at least 29 of 30 within 1.5 dB | 30 of 30 | 1.24 dB (sample 3) | ff_cold |
| drift_mismatch_supply (unmet) | at least 29 of 30 within 1.5 dB | 1 of 30 | 2.72 dB (sample 30) | ss_cold, 1.32 V |

The horizontal eye width at the centre line falls to 84.3 % of the unit
interval in sample 12, while its vertical opening stays at 99.6 %.

The channel's rows that the wiring moves were run on both netlists of the
drawn cells, the capacitance-only ones that sign-off uses and Magic's RC
netlists, with `make rc-compare` on commit 29b55c7 (the RC netlists hold one
instance a finger, so this is not a CI run). They agree within 0.3 dB and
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

The drawn second cell is shown below, from the CI run of section 5. The first
pair is interleaved with dummies at the centre, the two halves are mirrored
about the horizontal axis with each side's loads and triode PMOS side by side,
and the tails fill the rows above and below the core. The input cell is 9,389
um2 and the second cell 9,285 um2.

![limiting cell layout](doc/limiting_cell.png)

Rows that are not built yet, budgets that the design misses and parts of the
specification still to come stand in [signoff/pending](signoff/pending), which CI
prints. The design review is kept in [doc/design_review.rst](doc/design_review.rst)
and the design failures met on the way in [doc/failures.rst](doc/failures.rst).

## 3. Sign-off

The project needs `signoff`, the sign-off command, on PATH. It runs three
configurations. signoff/anslim.toml runs every bench at each locked corner,
with a fixed-seed mismatch run where a row asks for one, and holds each figure
to the locked limits in signoff/anslim.limits.toml. signoff/limiting_cell.toml
checks the two drawn cells (DRC, LVS and capacitance extraction) and holds the
extracted cells to the locked limits in signoff/limiting_cell.limits.toml. Its
planted faults are a layout slip caught by LVS and a circuit slip caught by the
cell bench. signoff/limiting_cell_rc.toml extracts the same GDS with wiring
resistance and holds each cell's gain to no more than 0.3 dB below the lowest
figure of its capacitance-only netlist over the corners, and each cell's
nominal output offset to 2 mV. Its planted fault is a supply slip, the lower
half's load tops reaching Metal5 through one via stack, caught by the offset
row. The channel's configuration plants two more, a load replica of the
wrong length, which shifts the gain law that the model is fitted to and is
caught by gain_drift, and a squelch released one count early, caught by the
sequencer's bench. The last line of each run is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending.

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
| `make layout` | both limiting cells as GDS in build/gds (never committed) |
| `make extract` | Magic's netlists in build/extracted and the merged ones in build/merged |
| `make extract-rc` | Magic's RC netlists in build/extracted_rc |
| `make rc-split` | the channel's ac at one corner with the wiring of one net group at a time, `CORNER=ss_hot` |
| `make rc-compare` | the channel's ac and tempsweep rows at every corner on both netlists of the cells, about 25 minutes on 4 cores |
| `make layout-plot` | build/limiting_cell.png from the drawn cell |
| `make flow` | the sequencer through the OpenROAD flow in build/flow, about 2 minutes on 2 cores |
| `make model-prbs` | PRBS15 eyes on the model at tt, ss_hot and ss_cold from 5 to 20 Gb/s, about 25 minutes on 3 cores |
| `make model-cards` | model/cards from the model bench of a sign-off run (MODEL_RECORDS, MODEL_RUN) |
| `make datasheet-plots` | the datasheet's plots and electrical table in doc from a sign-off run (DATASHEET_RUN, DATASHEET_NAME) |
| `make ac` (and every bench name) | one bench at one corner, `CORNER=tt` by default, with the mismatch rows of that bench |
| `make offset-split` | the offset at the output-stage input by device group, on the schematic, about 8 minutes on 2 cores |
| `make crossed` | every short bench at the four crossed corners, about 30 minutes on 3 cores |
| `make test` | unit tests of the measurement code, the finger merge, the model fit, the sequencer runner and the datasheet generator |
| `make signoff` | `signoff run` on each configuration in signoff/ |

The machine must have ngspice 45 with the kit's OSDI models, Icarus Verilog 13,
OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout's
Python module, Magic and netgen for `signoff`, and the IHP SG13G2 kit under
PDK_ROOT. Python packages (gdstk among them) come from requirements.txt,
and .ci/run installs them together with the Debian packages it uses.

## 5. Continuous integration

.ci/run installs what it uses and calls `make check`, which runs the three
sign-off configurations side by side and prints each log whole when all have
ended. One timed run, on commit db298d4 in a fresh clone on this machine
(8 cores) with an empty HOME and a copy of the lock beside it, took 18 min
53 s in all, of which `make check` took 1126 s and the channel's spec check
1066 s. It ended in SIGNOFF OPEN for signoff/anslim.toml, with 24 of the 28
items of its spec check passed and the four left (gain_drift_supply,
drift_mismatch_supply, dcd_mismatch and stage_offset) listed in
signoff/pending, both of its faults caught. signoff/limiting_cell.toml and
signoff/limiting_cell_rc.toml each ended in SIGNOFF PASS with every fault
caught. The figures of section 2, the datasheet's plots and table, and the
model cards in model/cards come from that run. The runs on the two commits
after it, which change documents and pending reasons only, gave the same
sign-off table in 21 min 58 s (421266e, with other simulations on the
machine) and 25 min 5 s (0b92e65, make check 1499 s). The earlier runs on
commits d250720, 0a78e8b and 1519d47, with the same circuits, gave it in
24 min 35 s to 27 min 29 s.

## 6. Tree

The tree holds one folder for each kind of view, as listed in the following
table.

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the parents temp_control and anslim |
| benches | plain ngspice decks, one a row group, and the d_cosim chain |
| rtl | the wake-up sequencer and its d_cosim wrapper |
| tb | the sequencer's self-checking testbench, reset test and runner |
| flow | the sequencer's OpenROAD configuration, constraints and run script |
| model | the Verilog-A model, its decks, and its cards for each corner (generated) |
| layout | the gdstk script of both limiting cells, its picture and Magic's extraction set-up |
| scripts | gm/ID tables, eye and wake-up measures, eye plot, finger merge, RC split and comparison, offset split, run-log readers, model fit and bench, model PRBS eyes, datasheet plots |
| tests | unit tests; tests/cases, tests/fixtures and tests/faults |
| signoff | the three configurations, the locked limits copies, pending, and the crossed-corner and RC comparison configurations |
| doc | datasheet with its plots and generated table, design review, design failures, the layout picture |
