=======================
anslim design failures
=======================

1. Scope
========

Each failure below was met in simulation while the first cut was brought up,
at the corner named. The cause and the fix are given in one line each. Hand
runs were ngspice decks outside sign-off, and sign-off runs were
``signoff sim`` or ``signoff run`` on signoff/anslim.toml.

2. Limiting cell and output stage
=================================

The following failures were met on the data path.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The cell drew 8.3 mA instead of 7 mA (hand run, tt).
     - NMOS copies with 10 um fingers carry about 30 % more current per um
       than the 5 um fingers of the vbn diode.
     - Every l=0.5u copy keeps 5 um fingers, in every block.
   * - The adaptive feedback current stayed flat over temperature (hand run,
       tt).
     - With 10 kohm of degeneration the adaptive NMOS sat in triode at about
       0.3 V on the feedback tail.
     - Feedback pair at gm/ID 14, which lifts the tail, 3 kohm degeneration
       and a short, narrow NMOS.
   * - The adaptive current was still flat at 125 C (hand run, tt).
     - A 2 um follower turned off when hot, and a long NMOS sat above its
       zero temperature coefficient point.
     - Wide follower in weak inversion and an l=0.13u NMOS.
   * - Cell gain rose 3.3 dB from 0 C to 125 C (hand run, tt).
     - Too much of the load was shunted by the PMOS at the first tap.
     - Smaller tap fraction (122 ohm over 174 ohm).
   * - Channel bandwidth fell to 3.5 GHz at tt (hand run).
     - The output pair at gm/ID 11 loads cell 2 with about 170 fF.
     - Output pair at gm/ID 8.6, at the cost of output stage gain.
   * - Squelch left -24 dB of feedthrough (hand run, tt).
     - A 240 um steering device took too little of the tail current.
     - 800 um steering device, -41 dB or lower at every corner.
   * - The rppd sizes were labelled 35/w ohm low (hand run).
     - The end resistance of the rppd model was read as half its value.
     - Labels corrected. The values had been tuned in simulation, so the
       circuit did not change.
   * - Power-down current was 25.6 uA at tt (sign-off, power bench).
     - With vctrl pulled to vss, each cell's vctrl follower drew 11 uA through
       its 78 kohm pull-up.
     - Foot switches on vbn under the follower and the adaptive source, so
       both open in power-down.

3. Bias and temperature control
===============================

The following failures were met on the control path.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Bias copies ran high (hand run, tt).
     - Plain l=0.5u copies at a different drain voltage than the diode, with
       gm/gds near 24.
     - Cascoded copies in the bias block.
   * - vbn settled too slowly (hand run, tt).
     - The cells put about 30 pF on vbn, not the 3 pF first assumed, and a
       400 uA branch could not charge it in 20 ns.
     - A 900 uA vbn branch driven from its own PMOS gate node.
   * - An enable edge took about 200 ns to recover (hand run, tt).
     - A long (l=2u) reference and cascodes were kicked by the switch.
     - l=1u mirror and l=0.5u cascodes.
   * - vctrl sigma was 39 mV over 16 samples (hand run, ss, 0 C).
     - A 10 um by 0.5 um reference diode and its copies mismatched.
     - Reference and copies at l=1u, which gave 23 mV.
   * - Op-amp gain fell to 50 dB with an output floor near 0.15 V (hand run,
       ff, 125 C).
     - The cascode into an NMOS output gate had no headroom.
     - Folded cascode into a PMOS mirror and a PMOS output device.
   * - The op-amp cascode current fell to 3.6 uA (hand run, tt).
     - A 1 um bias switch dropped about 40 mV.
     - 8 um switch.
   * - The op-amp started slowly (hand run, tt).
     - 5 uA charged about 275 um of sink gates.
     - 20 uA bias and smaller sinks.
   * - G had to reach 13 (hand run, tt).
     - A stack of l=0.5u devices for the pedestal current rose 6 % over
       temperature, against the sensor slope.
     - One long device (l=6u), whose current falls 8 % and adds to the slope.
   * - vb settled 60 ns after enable (hand run, tt).
     - The wide 0.5 um long sensor device held too much gate charge.
     - l=0.26u sensor pair.
   * - vctrl took over 150 ns to settle, and wake-up read 309 ns at tt and
       343 ns at ss_cold (sign-off, wakeup bench).
     - 0.46 pF of input capacitance and a 100 kohm R1 left a slow
       pole-zero pair, and so did a feedback capacitor of 38 fF or more.
     - Input capacitors removed, R1 of 25 kohm and Cf of 30 fF.
   * - 1 uA flowed in power-down (hand run, tt).
     - A path from vdd through the replica, Rf and R1 into the sensor.
     - NMOS switch in series with Rf.

4. Sequencer and benches
========================

The following failures were met in the mixed-signal benches.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Squelch was released 60 ns after en_bias, not 100 ns (hand run, tt).
     - An input bridge with two thresholds gave an unknown state during each
       clock edge, which the logic read as a second edge.
     - One threshold at vdd/2.
   * - "Timestep too small" at 129.9 ns (hand run, tt).
     - Fixed 20 ps steps lined up with the 10 ps grid of the source corners
       and ended just short of a clock corner.
     - Step limits off that grid (39.937 ps and 19.937 ps).
   * - The RTL check read unknown outputs at reset (Icarus).
     - The reset is asynchronous and rst_n started at 0 with no edge.
     - The check drives rst_n from unknown to 0. d_cosim does the same for
       its inputs.
   * - vctrl dipped to about -50 mV near 55 ns in the wake-up run at every
       corner, while the op-amp was still off (sign-off, wakeup bench).
     - When en_bias rises, each cell's foot switch pulls the follower node
       vshift from vdd to 0.35 V, and the 80u by 0.5u follower's gate pulls
       about 0.4 pC out of vctrl through the op-amp's 2 um power-down
       device.
     - Power-down device 8 um wide, which holds the dip to -10.5 to -12.6 mV
       at the four corners (sign-off, wakeup bench). The dip was harmless
       before, since it forward-biases the drains on vctrl by 49 mV and is
       over before en_sensor.
   * - The power bench took about 10 minutes at tt (sign-off, power bench).
     - ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices, and
       the data edges set the time step over the whole 700 ns.
     - xtrtol=7, and the data as a 300-period burst around the active
       window. The run takes about 2 minutes with the same figures.
   * - Detailed routing of the sequencer held a Metal3 spacing error until
       about its twentieth iteration and took 3 min 58 s (make flow).
     - With the platform's core margin of 17.5 um the supply ring lies 1 um
       from the die edge, beside the clk pin.
     - CORE_MARGIN = 21 um. The router ends clean by its third iteration, in
       22 s.

5. Offset, mismatch and the drawn cells
=======================================

The following failures were met while the offset was cut and the cells were
drawn. Each figure is from ``signoff sim`` on signoff/anslim.toml, on the
schematic unless the row says extracted, over the 30 fixed-seed samples of
the mismatch rows.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The offset at the output-stage input stayed at 99.9 mV sigma with
       every load 4 um wide (mismatch, ss_cold).
     - The loads carry only 9 % of the variance. The first pair of cell 1
       carries 34 % and the later pairs of cell 1 another 10 %.
     - Kept the wide loads, and gave cell 1 its own first pair (next rows).
   * - A 48u by 0.26u first pair in both cells cut the bandwidth from 3.96
       to 3.42 GHz (ac, ss_hot).
     - Cell 2's first pair loads the last node of cell 1.
     - Only the first cell, which the 50 ohm source alone drives, has the
       long pair (limiting_cell_input). Bandwidth 3.88 GHz, offset 67.6 mV
       sigma.
   * - The worst mismatch sample reached only 3.22 GHz (ac over 30 samples,
       ss_hot), against 3.88 GHz nominal.
     - Cell 2's feedback pair at gm/ID 14 is steered flat by about 0.2 V of
       offset, so K falls in the worst samples.
     - Feedback pair at gm/ID 10 with 1.6 times the current, n1 load scaled
       to 0.93 of the others. Spread 3.85 to 4.07 GHz.
   * - A feedback pair at gm/ID 7 left its tail at 0.105 V and the channel
       at 3.46 GHz (ac, ss_hot).
     - The larger gate-source voltage pushed the tail and the adaptive
       source below saturation, and K fell.
     - gm/ID 10, which keeps the tail at 0.18 V at ss_hot.
   * - One sample drifted by 1.55 dB at tt (tempsweep over 30 samples).
     - vctrl spread of 22.8 mV sigma, mostly from the reference mirror that
       sets the pedestal current (1 % of that current is 7 mV of vctrl).
     - Reference diode and its copies 2 um long at four times the area,
       which gave 19.4 mV sigma and a worst drift of 1.48 dB.
   * - A larger op-amp mirror (20u by 1u) cut the phase margin to 55.6 deg
       at ff_cold (loop).
     - The mirror pole moved in.
     - Mirror kept at 10u by 0.5u. The op-amp's share of the vctrl spread
       stays at about 12 mV.
   * - The K reading of the input cell came out at 1.15 to 1.44 (cell).
     - The reading assumes three equal poles, and the long first pair puts
       a slower pole on n1.
     - K is read on the second cell, which has the same feedback devices
       and loads. The input cell is held by its peaking.
   * - An eye on Magic's netlist ran for more than 10 minutes against 1
       minute on the schematic (eye, tt, extracted).
     - Magic writes one instance a finger, about 930 a cell.
     - scripts/merge_fingers.py joins equal fingers with m. Both netlists
       give 3.555 GHz at ss_hot, and the eye takes 112 s.
   * - Joining fingers into one device with ng raised the cell's bandwidth
       from 6.7 to 9.1 GHz (cell, tt, extracted).
     - The kit gives each device a fixed edge capacitance, about 1.6 fF of
       gate, that a multi-finger device carries once.
     - Fingers are joined with m, which keeps each finger's own edge
       capacitance, as Magic's netlist has it.
   * - A fault copy's layout build failed with a missing
       /tmp/bondpad_code_pre.py (sign-off, faults of the drawn cells).
     - The kit's PCell library writes and removes fixed names in the
       temporary folder while it loads, and sign-off builds the two fault
       copies at once.
     - layout/limiting_cell.py loads the library from a temporary folder of
       its own. Four runs at once then passed.
   * - signoff extract wrote the merged netlist over Magic's once the
       configuration named it.
     - It writes the netlist that a configuration simulates.
     - Magic's own extraction runs from layout/magic.toml, which names no
       extracted netlist.

6. Attempts on the stage offset
===============================

The project's row stage_offset asks for at most 110 mV three sigma at the
output-stage input at ss_cold. Three attempts were made, each in a
``signoff sim`` mismatch run on the schematic, and none reached it.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Attempt
     - Change
     - Three sigma, and what it cost
   * - 1
     - Every rppd load 4 um wide, at four times the area.
     - 308 mV, nothing lost.
   * - 2
     - The input cell's first pair 48u by 0.26u (12.5 um2).
     - 211 mV, bandwidth at ss_hot from 3.96 to 3.88 GHz.
   * - 3
     - That pair 72u by 0.36u, or the 0.26u pair with the input cell's
       second pair 40u by 0.18u.
     - 180 mV and 191 mV, at 3.73 and 3.76 GHz. Rejected, since
       extraction takes another 12 % of bandwidth.

The second attempt stands. What is left is spread over the later pairs of
both cells and the input cell's own first pair, and each further halving of
a pair's offset quadruples its gate area, which the node before it must
drive. The figure of the CI run is kept in signoff/pending.

7. Channel model
================

The following failures were met while the model of the channel was brought
up. The runs were the model bench (``signoff sim signoff/anslim.toml model``)
and the long PRBS runs of ``make model-prbs``.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - A first fit with each cell's response taken up to 10 GHz missed the
       transistors by 1.0 to 1.7 dB a cell (model bench, tt).
     - Above about 6 GHz the cell has poles and zeros beyond its three
       stage poles.
     - The fit and the comparison stop at 5 GHz, where each cell fits within
       0.15 dB.
   * - With quadratic laws of vctrl and temperature the channel missed by
       0.6 dB (model bench, tt).
     - The gain law bends more than a quadratic over 0 C to 125 C and
       60 mV either side of the control law.
     - Cubic surfaces, and a right-half-plane zero in the output stage for
       its gate-drain charge. The worst error fell to 0.29 dB.
   * - A PRBS15 run at 5 Gb/s on the model had not ended after ten minutes
       (make model-prbs, tt).
     - Trapezoidal steps rang on the model's stage nodes in the flat parts
       of the pattern and shrank the step to under a femtosecond.
     - The PRBS deck runs with gear, as the sign-off runs do, and a run takes
       about two minutes.
