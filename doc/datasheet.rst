==========================================================
anslim: limiting pre-driver channel, IHP SG13G2, datasheet
==========================================================

1. Description
==============

anslim is an inductorless limiting pre-driver channel for the Mach-Zehnder
modulator driver of a silicon-photonics transmitter. It takes DC-coupled
differential data from a 50 ohm source, amplifies and limits it by more than
24 dB over at least 3 GHz, and drives the modulator driver's input, which is
150 fF on each side. Its gain stays within 1.5 dB from 0 C to 125 C at the
process and supply of every sign-off corner, so the data path needs no
calibration as the die warms. The macro is built from sg13_lv devices, rppd
resistors and cap_cmim capacitors on one 1.2 V supply.

Two limiting cells and a CML output stage carry the data. Each cell holds
three common-source differential stages with an active feedback
transconductor from the third stage back to the first. Every load is an rppd
resistor with a PMOS triode device across its upper part, and every feedback
tail has an NMOS source beside it. One control voltage, vctrl, turns the
load PMOS down and the feedback source up as the temperature rises, so the
load resistance and the feedback current grow and the gain stays flat. vctrl
comes from a PTAT sensor and a two-stage Miller op-amp wired as a summing
amplifier, referenced to a replica of the load PMOS. A synthesised
SystemVerilog sequencer on a 100 MHz clock wakes the channel from power-down
and releases the output squelch after a fixed count that covers the blocks'
settling.

The block diagram is shown below.

.. code-block:: text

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

2. Pins
=======

The pins of the analog macro (anslim) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Pin
     - Type
     - Function
   * - inp, inn
     - input
     - Differential data, DC-coupled, common mode vdd - 0.2 V
   * - outp, outn
     - output
     - Limited differential data into 150 fF per side
   * - iref
     - input
     - 20 uA reference current, sunk by the macro from its own supply, from
       an accurate reference (section 3)
   * - en_bias, en_sensor, en_opamp
     - input
     - Block enables from the sequencer, active high
   * - squelch
     - input
     - Steers the output stage's tail to vdd while high, so both outputs rest
       near vdd. Data at the input is attenuated, not blocked.
   * - vdd, vss
     - supply
     - 1.2 V analog supply and ground

The pins of the sequencer (wakeup_sequencer) are listed in the following
table. It runs on the digital supply of the standard cells.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Pin
     - Type
     - Function
   * - clk
     - input
     - 100 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - enable
     - input
     - Asynchronous channel enable, active high
   * - en_bias, en_sensor, en_opamp
     - output
     - Block enables to the macro
   * - squelch
     - output
     - Output squelch to the macro, high in reset and power-down

3. Operating conditions
=======================

The macro is specified over the conditions in the following table. The
corners of sign-off combine them as section 4 lists.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Junction temperature
     - 0 C
     - 27 C
     - 125 C
   * - Reference current iref, from an accurate reference
     -
     - 20 uA
     -
   * - Input common mode
     -
     - vdd - 0.2 V
     -
   * - Source impedance, each side
     -
     - 50 ohm
     -
   * - Load, each side
     -
     - 150 fF
     -
   * - Sequencer clock
     -
     - 100 MHz
     -

Every characteristic is given at iref of exactly 20 uA. The control law's
pedestal, the load replica and the sensor all copy iref, so the law scales
with it, and an error in iref moves the gain drift from 0 C to 125 C.

4. Electrical characteristics
=============================

The characteristics below are those of the sign-off in the CI run on commit
7f426c5, which also drew every plot of this datasheet, at four corners: tt
(1.20 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, 0 C) and ff_cold
(1.32 V, 0 C), with the worst-case passives at the slow corners and the best-
case ones at the fast corner. Every analog block (both limiting cells, the
output stage, the sensor, the op-amp and the bias) is simulated from its
capacitance-only extraction with equal fingers joined. The summing network
of the control path and the wires between blocks are schematic, the latter
as estimated wire loads. The blocks' RC netlists, which hold the resistance
of every wire and via, are held to each block's own rows by
signoff/limiting_cell_rc.toml and signoff/blocks_rc.toml in the same run,
and the channel's gain, bandwidth and
drift on the cells' RC netlists agree with the capacitance-only figures
within 0.3 dB and 5 % at every corner (make rc-compare on commit 29b55c7,
recorded in the README). Rows
over mismatch run 30 fixed-seed samples. Each row gives its limit, its worst
figure with the corner where it was found, and where the figure comes from.

.. include:: electrical.rst

Gain is taken from the source EMF to the loaded output. The channel's gain
against frequency at each corner is shown below.

.. image:: gain_frequency.png

The eye at 5 Gb/s with PRBS7 at 50 mVpp at the typical corner is shown
below.

.. image:: eye_tt.png

The offset is untrimmed and DC coupling carries it to the output. Its three
sigma at the output-stage input misses the project's own 110 mV row, as
signoff/pending records, while every mismatch row of the specification holds
in all 30 samples. The same offset moves the crossings of the eye's centre
line. With no mismatch the duty-cycle distortion is 0.04 to 0.06 % of the
unit interval at every corner, and over the 30 samples at ss_cold it exceeds
10 % in 6 (18.3 % in sample 27 and 16.4 % in sample 3 the largest), so the
project's row dcd_mismatch (29 of 30) is missed and listed. These samples are
other draws of the same devices than those of earlier runs, because the kit
draws mismatch instance by instance in netlist order and the extracted
blocks changed that order.

The eye of the sample with the largest duty-cycle distortion among the 30
samples of eye_mismatch and dcd_mismatch at ss_cold is shown below, with the
same stimulus. Its title gives the sample's number, its distortion and its
horizontal eye width at the centre line, both in percent of the unit
interval.

.. image:: eye_worst.png

The drift row holds at each process and supply corner, so the locked row
gain_drift_supply runs tempsweep at tt, ss_cold and ff_cold at both 1.08 V and
1.32 V. It is met at five of the six points and missed at ss_cold and 1.32 V,
where the channel drifts 2.09 dB, and only 4 of 30 mismatch samples there
stay within 1.5 dB. The tails' drain-induced threshold shift lifts the gain
with the supply beside the law's own supply term, and four attempts on the
law and the tails did not meet the row with every other row held, nor did
four more on a loop that trims the tails ("anslim design failures",
section 9). Both rows are listed in signoff/pending. At ff,
1.08 V and 125 C with best-case passives the load overdrive falls to 0.041 V
against 0.05 V (ctrl, outside CI), also listed.

5. Power-down and wake-up
=========================

With enable low the sequencer holds every block enable low and squelch high.
The reference diode keeps conducting, every copied gate is pulled to its
rail, and vctrl is pulled to vss, so the macro draws only leakage from vdd.

The sequencer synchronises enable with two flip-flops and then steps through
the sequence in the following table, counted in clock cycles from the edge
that asserts en_bias.

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Cycle
     - Output
     - Block
   * - 0
     - en_bias high
     - Reference copies settle
   * - 2
     - en_sensor high
     - PTAT sensor settles
   * - 4
     - en_opamp high
     - Op-amp slews and vctrl settles
   * - 10
     - squelch low
     - Data reaches the output

When enable falls, squelch is asserted on the first clock edge after the
synchroniser, and every enable drops on the next edge, so the output is
squelched before the blocks lose their bias. An enable that falls during the
sequence restarts it from cycle 0 on its next rise. A pulse that no clock
edge samples is ignored. The wake-up of the whole channel with the sequencer
in the loop, from the rising edge of enable at the typical corner, is shown
below.

.. image:: wakeup.png

The sequencer is checked by a self-checking Icarus testbench (tb/) around a
behavioural model of the blocks it wakes, and by a reset test that counts any
unknown output as a failure. Both ended with no failure. It is placed and
routed by the kit's stock OpenROAD flow (flow/) at 100 MHz with a 5 % derate,
timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. In the
CI run on commit 7f426c5 the worst setup slack is 6.98 ns, the worst hold
slack 0.099 ns at the fast library, and the router leaves no violation. The
flow's own LVS target fails as installed and is not run, so the sequencer's
layout is not checked against its netlist.

6. Control law
==============

vctrl is vdd less the source-gate voltage of a replica of the load PMOS,
plus G times the PTAT sensor difference, less a pedestal. The load PMOS
therefore sees an overdrive that follows temperature alone and not its own
threshold corner. vctrl against temperature at each corner is shown below.

.. image:: vctrl_temperature.png

The gain against temperature at each corner is shown below, with the law
working and with vctrl held at its 27 C value, from the model bench's
transistor runs in the CI run on commit 7f426c5. Without the law the channel
loses 6 to 7 dB from 0 C to 125 C, and with it 0.6 to 0.9 dB. The slow corners
differ only in temperature, which the sweep sets, so ss_hot and ss_cold share
one line.

.. image:: gain_temperature.png

7. Layout
=========

Every analog block is drawn from the kit's PCells by a script of its own in
layout/ and passes DRC, LVS and the LEF check in its own sign-off
configuration. The channel's configuration simulates each block from its
capacitance-only extracted netlist, and signoff/limiting_cell_rc.toml and
signoff/blocks_rc.toml run each block's own rows again on its RC netlist. The blocks' areas are listed in the
following table (LVS figures of the CI run on commit 7f426c5).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Block
     - Area
     - Matching
   * - limiting_cell_input
     - 9,389 um2
     - first pair interleaved ABBA with dummies, halves mirrored about the axis
   * - limiting_cell
     - 9,285 um2
     - as the input cell
   * - output_stage
     - 3,839 um2
     - pair interleaved ABBA between dummies, loads side by side at the output edge
   * - opamp
     - 2,990 um2
     - input pair as a cross-coupled quad with dummies, folded sinks ABBA, mirror interleaved
   * - ptat_sensor
     - 2,117 um2
     - 3 x 3 array of equal units, the single device at the centre
   * - bias
     - 6,210 um2
     - every ratio a count of 5 um units, reference bank in rows A B B A

In each limiting cell the first pair is interleaved with dummies at the
centre, the two halves are mirrored about the horizontal axis with each
side's loads and triode PMOS side by side, and the tails fill the rows above
and below the core. Each cell's supply and ground enter on its axis of
symmetry, vdd on Metal5 at the right edge and vss on Topmetal1 at the left,
and each half has its own identical strap. vdd runs on Metal2 to Metal5 over
the load-top row of each half, with a row of cuts at every layer change, and
a Topmetal1 plate covers the vdd straps and trunk. Every tie strip of the
tail banks carries Metal2 to Metal5 and Topmetal1, joined to a 25 um
Topmetal1 plate on the left edge, so the tail sources sit at most 0.3 mV
above the vss pin at ss_hot ("anslim design review", section 8). The tail
risers are 3 to 5 um of Metal4 with via arrays at every junction, each pair
half reaches the shared tail node through three cuts a source stripe, and
every load resistor head has a row of cuts across its width.

The output stage's pair straddles the axis between two 3 um Metal4 tail
risers, with the squelch row and four tail rows stacked on each side. Both
loads sit at the edge where the driver is, mirrored about the axis, and the
outputs run straight to that edge at equal lengths. vss enters on a
Topmetal1 trunk at the left edge and vdd on a Topmetal1 plate over the core,
both on the axis. Every gate of the pair has its own cut along the gate bar,
and each load head two rows of cuts, so the RC netlist stays within 0.07 dB
and 3.5 % of bandwidth of the capacitance-only one.

The op-amp's input pair is a cross-coupled quad in its own n-well on the
tail node, A over B and B over A, with a dummy finger at each row end. The
folded sinks share one gate bar in two-finger units, and the PMOS mirror
interleaves its two devices in a well of its own on the axis. The Miller
capacitor's top plate is the zero resistor's node, so the output carries
the bottom plate.

The sensor's pair is nine equal units of 95 um by 0.26 um, the single device
at the centre of a 3 x 3 array and the eight-fold device around it, each unit
in its own n-well tied to its source. A substrate tie grid runs between the
wells. The two 20 uA copies are split in halves placed A B B A about the axis
between dummies.

In the bias block every mirror is a count of 5 um fingers. The reference
diode and its 5x and 8x copies share four rows of 28 fingers at l = 2 um, in
the order A B B A, so each centroid sits at the bank's middle, and the
cascodes follow in two-finger units in the same order. The vbn source row
interleaves its 45 fingers with the 8 of its diode under one gate bar. vbn
and vbp leave the block from their diodes' gate links on Metal4, where no
current flows, so the drop that each diode's current makes in its own
wiring stays out of every copy, and the vbn diode's ground runs to the vss
trunk on Topmetal1 ("anslim design failures", section 11).

The straps are sized against the current densities of "SG13G2 Process
Specification" (section 2.15), which are given there for 11 years at 105 C and
are halved here for 125 C, to 1 mA/um on Metal2 to Metal5 and 0.2 mA a cut.
Magic writes a LEF abstract of each block from its GDS (``make lef``), and
each configuration's lef check judges it. The sequencer's routed layout is
the flow's and is not checked by LVS.

The drawn blocks are shown below, each from its own ``make layout-plot-NAME``.

.. image:: layout_limiting_cell.png

.. image:: layout_output_stage.png

.. image:: layout_opamp.png

.. image:: layout_ptat_sensor.png

.. image:: layout_bias.png

8. Model
========

model/anslim_channel.va is a Verilog-A model of the channel for OpenVAF.
Each limiting cell is three stages of gain A0 and pole w0 whose feedback
pair returns K / A0^2 of the third output to the first stage, so that its
small-signal response is

.. math::

   H(s) = \frac{A_0^3}{(1 + s/\omega_0)^3 + K}

Each stage limits at its swing, and the feedback pair at its own tail. A0,
w0, K and the swing are cubic surfaces in vctrl and temperature. The output
stage is a pair of transconductance gm and tail current into its load
resistance and capacitance on each side, with the gate-drain charge of the
pair fed forward, so it gives the right-half-plane zero of a CML stage.

The model's parameters come from the model bench of sign-off at each corner.
It runs the transistor blocks at 0, 27, 50, 75, 100 and 125 C, each at the
control law's vctrl and at 30 mV and 60 mV either side of it, and once more
with vctrl at its 27 C value. It fits each cell's response up to 5 GHz at
every point, fits the surfaces over all points, compiles the model and runs it
on the same grid. It also runs nine points that the fit never uses, at 12, 62
and 112 C on the law and 45 mV either side, and compares the whole channel
from the 50 ohm source's EMF, so that the model's input capacitance counts.
model_gain is the largest gain difference up to 5 GHz over all three. The
cards of the CI run on commit 7f426c5 are committed in model/cards, one a
corner, and ``make model-cards`` writes them again from a sign-off run. The
model's gain is within 0.50 dB of the transistors up to 5 GHz at every
corner, and within 0.24 dB at 10 MHz, as the following table of that run
lists.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - vctrl at 27 C
     - Fitted points
     - Unseen points
     - From the EMF
     - Error at 10 MHz
   * - tt
     - 0.433 V
     - 0.34 dB
     - 0.16 dB
     - 0.50 dB
     - 0.24 dB
   * - ss_hot
     - 0.221 V
     - 0.46 dB
     - 0.30 dB
     - 0.30 dB
     - 0.23 dB
   * - ss_cold
     - 0.221 V
     - 0.46 dB
     - 0.30 dB
     - 0.30 dB
     - 0.23 dB
   * - ff_cold
     - 0.656 V
     - 0.22 dB
     - 0.14 dB
     - 0.27 dB
     - 0.12 dB

The model has ports inp, inn, outp, outn, vctrl, squelch, vdd and vss, takes
its temperature from the simulator, and needs the 150 fF load on its outputs
as the macro does. The model's squelch is ideal: while high, it switches the
pair's transconductance off entirely, and only the gate-drain charge cgd
feeds data forward.

Long PRBS15 eyes on the model (``make model-prbs``) are listed in the
following table, with 50 mVpp through 50 ohm and vctrl at the control law of
the corner. The model is fitted only up to 5 GHz, so the eye at the higher
rates is an extrapolation of its three-pole cells.

The eye opening is given as a share of the settled swing, and a negative
opening is a closed eye. The runs are those of ``make model-prbs`` in the
clone of commit 7a579e2, on the model fitted to the cells before their supply
network was redrawn. They were not run again on this revision.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Rate
     - tt
     - ss_hot
     - ss_cold
   * - 5 Gb/s
     - 99.8 %
     - 99.9 %
     - 99.8 %
   * - 8 Gb/s
     - 97.1 %
     - 92.8 %
     - 96.2 %
   * - 10 Gb/s
     - 91.7 %
     - 79.5 %
     - 89.0 %
   * - 12 Gb/s
     - 80.5 %
     - 55.2 %
     - 77.2 %
   * - 14 Gb/s
     - 67.2 %
     - 27.7 %
     - 54.1 %
   * - 16 Gb/s
     - 47.9 %
     - closed (-2.7 %)
     - 32.1 %
   * - 18 Gb/s
     - 19.7 %
     - closed (-40.5 %)
     - closed (-5.8 %)
   * - 20 Gb/s
     - closed (-11.3 %)
     - closed (-79.8 %)
     - closed (-38.5 %)

The highest rate with an open eye is 18 Gb/s at tt, 14 Gb/s at ss_hot and
16 Gb/s at ss_cold. At 5 Gb/s the model's eye opens 99.8 to 99.9 %, against
99.9 to 100.2 % for the transistors with PRBS7 in section 4.
