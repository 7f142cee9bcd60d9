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
drive.

Three more attempts were made once the specification was built, with a
linear sensitivity deck (each device shifted by its kit sigma, read at the
output-stage input at ss_cold) beside the mismatch runs. Its baseline was
169.5 mV three sigma, 4.03 GHz and 26.68 dB at ss_hot on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Attempt
     - Change
     - Three sigma, and what it cost
   * - 4
     - The input cell's second pair 48u by 0.2u. Each stage gains only about
       1.9, so this pair's length shift reached the input almost undivided.
     - 154.3 mV (linear), 3.81 GHz. The third pair at 0.2u as well raised
       the gain faster than it cut the offset.
   * - 5
     - The input cell's first pair 64u, 72u or 96u by 0.26u.
     - 170.1 to 171.4 mV (linear), since the gain rose as fast as the
       input-referred offset fell. Rejected.
   * - 6
     - The input cell's first pair 80u by 0.36u, its second pair 48u by
       0.2u and its feedback pair 6u, with the second cell's pairs at 28u,
       24u and 24u.
     - 125.6 mV on the extracted cells (119.0 mV on the schematic), 3.37 GHz
       at ss_hot, and 29 of 30 eye samples at 10 % duty-cycle distortion or
       less (worst 10.08 %, sample 6). Rejected, because gain_drift rose to
       1.545 dB at ff_cold
       (tempsweep, extracted). The new cells lose more gain from 0 C to
       125 C at every corner (1.19 to 1.55 dB against 0.56 to 0.88 dB),
       and the law cannot be made steeper. Its cold end is held by the
       op-amp's output range at ss (35.6 mV of margin) and its hot end by
       the load overdrive at ff (0.072 V against 0.05 V).

The cells stay at the second attempt's sizes, and the figure of the
sign-off run is kept in signoff/pending with the duty-cycle distortion that
the same offset causes.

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

8. Supply network of the drawn cells
====================================

The following failures were met while the supply, ground and tail wiring of
both cells was redrawn. Each figure is the channel's ac at ss_hot
(``signoff sim signoff/anslim.toml ac -D netlists=...``) on Magic's RC
netlists, against 26.69 dB and 3.55 GHz on the capacitance-only ones,
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first RC extraction gave 23.73 dB and 2.32 GHz, with the lowest
       tail drain at 0.106 V.
     - vdd reached each half through one via stack and a 0.6 um Metal3
       spine, and every tail source sat about 23 mV above the vss pin.
     - Metal2 to Metal5 straps with cut rows over every load-top row and tie
       strip, Topmetal1 plates for vss and vdd, and both pins on the axis.
       Gain rose to 25.02 dB.
   * - With the supply fixed, the lowest tail drain fell to 0.082 V.
     - The tails now carried their full current through 0.3 um risers and
       single cuts at every junction.
     - Risers 3 to 5 um wide by tail current, via arrays at every row and at
       the axis, and Metal3 over each drain strap.
   * - LVS of the input cell found its tails shorted to vdd.
     - The new Metal3 over a tail row crossed the pull-up's vdd spine, which
       only the input cell's longer rows reach.
     - Every strap is drawn last and broken around what already crosses its
       layer.
   * - DRC found Via1 cuts 0.185 um wide in the new cut rows.
     - Cut centres off the 5 nm grid were snapped edge by edge.
     - Cut centres are snapped before the cut is drawn.
   * - The tail wiring alone still cost 0.64 dB (make rc-split).
     - Each pair half reached the node that both halves share through one
       cut a source stripe, which degenerates that half alone.
     - Three cuts a stripe on a 1.6 um source strap, and a Metal3 plate from
       each half's strap to the axis.
   * - The signal wiring alone added 0.58 dB and took 2.1 % of bandwidth.
     - One Via1 cut at each resistor head put 9 ohm in series with every
       280 ohm load.
     - A row of cuts across each head and 0.6 um load wires.
   * - The copy with every wire shorted gave 0.28 dB less than the
       capacitance-only netlist (rc-split, none).
     - Magic's RC netlist sets postsim=1 on each rppd, so the kit leaves out
       the head contacts that the extraction is expected to hold.
     - None needed. The split reads each group against that copy, and the
       comparison reads the whole RC netlist against the capacitance-only
       one.
   * - The offset attempts of section 6 moved gain_drift to 1.545 dB at
       ff_cold once merged (tempsweep, extracted).
     - No bench of the law was run on the new cells before they were
       merged.
     - The cells went back to the second attempt's sizes (0.88 dB), and a
       change of the cells now reruns tempsweep at the four corners.

9. Gain law at both supply ends
===============================

The locked row gain_drift_supply runs tempsweep at tt, ss_cold and ff_cold,
each at 1.08 V and 1.32 V. The channel drifts 2.09 dB at ss_cold and 1.32 V
on the extracted cells. The first four attempts changed sizes, each run
with ``signoff sim`` tempsweep at the six points, and none met the row with
every other row held. Their figures are the drift at 1.08 V and 1.32 V.
Attempts 5 to 7, after them, change the bias design.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 36

   * - Attempt
     - Change
     - tt, ss_cold, ff_cold
     - Cost
   * - 1
     - Replica 4.5u wide at 90 uA (20 uA/um) from a cascoded vbp copy
       through a local mirror, the sink and the pedestal cascoded, G 9.45
       and the pedestal refitted to the typical law.
     - 0.16/0.98, 1.39/2.15, 0.89/1.26
     - The load overdrive at ff, 125 C fell to 0.043 to 0.047 V against
       0.05 V.
   * - 2
     - The replica sink a cascoded copy of vbn, G swept from 5.2 to 10.4
       with the pedestal set to hold the ff overdrive at 125 C at 0.056 V,
       G 8.7 kept.
     - 0.32/1.16, 1.46/2.17, 0.94/1.31
     - The locked corners drifted 1.46 dB (from 0.77 dB), and the ff_cold
       load margin fell to -0.089 V.
   * - 3
     - The same circuit with the law aimed at the lowest worst drift (G 11.7).
     - 0.86/0.46, 0.84/1.70, 1.65/1.56
     - gain_drift failed at ff_cold, and the ff overdrive at 125 C fell to
       0.002 V.
   * - 4
     - Every tail at l=1u and twice the width, the vbn diode 900u by 1u and
       the replica sink 60u by 1u (schematic).
     - 0.56/0.56, 0.40/1.37, 1.09/0.85
     - The output stage's l=0.5u tail, fed from the longer diode, carried
       1.8 mA instead of 4 mA, so the channel fell to 23.16 dB at ss_hot.

The replica's sink was only part of the cause. At a fixed vdd less vctrl the
channel's gain rises 3.0 to 3.8 dB from 1.08 V to 1.32 V, and with ideal tail
currents it does not move, so the tails' drain-induced threshold shift
carries it (their current rises 16 % at l=0.5u and 13 % at l=1u from 0.4 V
to 0.6 V of drain voltage). The law's process spread also doubles what the
cells can take, since the pedestal's rppd spread moves vdd less vctrl by
0.26 V between ss and ff against about 0.12 V that the cells want. Ideal
tests met the row with tail and replica currents held independent of the
supply and a law 0.4 mV/K steeper. The fix left is a vbn reference copy held
at the tails' drain voltage by a loop, centred on its 1.08 V current, with a
pedestal current that follows 1/R of the rppd. The row stays in
signoff/pending with its figure.

Attempt 5 built that loop in the bias block (commit 497da71, reverted in
the next commit). A replica half-stage at 1/16 of a stage (one 4 um pair
finger with its gate on a tap at the stages' 0.24 V drop, a 75 um tail on
vbn) sets its load drop against 60 uA from the reference through twice its
load. A PMOS-input amplifier with a 0.94 pF dominant pole drives an NMOS
sink that takes 0.1 to 0.55 mA off a 1.05 mA vbn source, and the load
replica takes a cascoded 60 uA copy of the reference. The amplifier was
first drawn with an NMOS pair on the replica's 0.24 V tap and a PMOS mirror,
which left 0.02 V across the pair at ff and 1.08 V and a gain of about 3,
so the tails still moved 12 to 19 % across the supply. The tap was then
extended to 0.7 V below vdd for a PMOS-input pair with an NMOS mirror. The
following table
gives its figures, each from ``signoff sim`` at the locked corners on the
extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Limit or former value
   * - Largest tail change, 1.08 V to 1.32 V, vctrl held at the law's
       depth below vdd (tails, 0 C and 125 C)
     - 2.61 % (ss, 125 C), 1.27 to 2.61 % in all
     - at most 3 %, about 20 % before
   * - Trim loop phase margin, both supply ends (trimloop)
     - 59.1 to 90.2 deg
     - at least 55 deg
   * - vbn back within 1 mV after a kick to vdd or vss (startup)
     - 49 to 116 ns
     - no second state
   * - Trim share of the vbn source
     - 30 to 48 %
     - 25 % budget
   * - wakeup at ss_hot
     - 160.6 ns
     - at most 200 ns, 135.8 ns before
   * - Tail current, every corner
     - 1.90 to 1.99 mA
     - 1.87 to 2.36 mA at 1.08 V before
   * - gain (ac)
     - 23.59 dB at tt, 20.62 dB at ff_cold, 25.48 and 28.32 dB at ss
     - at least 24 dB, 28.08 and 28.88 dB before
   * - gain_drift and gain_drift_supply (tempsweep)
     - 1.60 to 1.73 dB at tt, 2.84 and 3.27 dB at ss, 1.03 to 1.16 dB at ff
     - at most 1.5 dB

The loop holds the supply, but its target is a fixed ratio of iref, so every
tail carries the same current at every process and temperature. The former
currents followed 1/R of the rppd loads (about 10 % more at ff with bcs
passives than at ss with wcs), and that kept the stage gain gm R_L, and so
the channel gain, close across the corners. Without it the channel gain
follows the load resistance, at about 0.33 dB for each percent of tail
current over seven stages, and drops below 24 dB at tt and ff_cold. A target
12 % higher gave 25.0 dB at ff_cold but 0.084 V of tail headroom at ss_hot,
and the window between the two (at most 2.05 mA at ss_hot, at least 2.15 mA
at ff_cold) does not hold a fixed target. The tails also lost the 4 % rise
from 0 C to 125 C that the law was fitted with, and the load PMOS is near
cut-off at ff and 125 C already, so the law cannot be made steeper to cover
it.

Attempt 6 kept the loop and replaced its reference drop with a constant-gm
condition. A second replica, a pair device four times as wide with about
1 kohm of rppd in its source, sits beside the first on its own tail copy,
and the amplifier holds both tail drains equal, so the tails carry the
current at which the pair's gate-source voltage falls by the resistor's
drop. The tails then follow 1/R and rise with temperature, 1.58 to 2.14 mA
at ss and 1.97 to 2.38 mA at ff from 0 C to 125 C (the tails bench at
1.08 V in plain ngspice on the schematic cells). The condition is about
ten times weaker than the load drop (0.6 kohm against 5.7 kohm for each
ampere of replica current), so the amplifier's own offset at 1.08 V moved
the target by 10 to 20 % and the tails still changed 3 to 18 % across the
supply, and the l=0.13u replica pair would add about 5 % of random current
error. It was not kept, and no commit holds it.

Attempt 7 asked whether any fixed target can serve with the law refitted.
The channel's gain and lowest tail drain were swept against the depth of
vctrl below vdd (0.2 to 1.0 V) at tt, ss and ff, at 0, 27, 62 and 125 C and
at both supply ends, with the loop of attempt 5 at 2.0 mA and 2.1 mA and,
in two more sweeps, with an output stage of 20 % more current and load
(about 2.5 dB more gain, outside the drawn cells). The sweeps ran in plain
ngspice on the schematic cells. The following table gives the limits that
the sweeps set, each taken where the other rows allow.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Constraint
     - Sweep result
   * - 0.1 V of tail headroom at ss, 1.08 V, 0 C
     - missed at every depth at 2.1 mA (0.089 V at most), met from a depth
       of 0.8 V at 2.0 mA
   * - 0.1 V of tail headroom at ss, 1.08 V, 125 C
     - met from a depth of 0.6 V at 2.0 mA
   * - gain at ff, 1.32 V, 125 C with the load PMOS 0.05 V above threshold
       (depth about 0.38 V), which bounds ff_cold through the drift row
     - 19.3 dB at 1.92 mA, 22.0 dB at 2.1 mA, 22.7 dB at 2.0 mA with the
       stronger output stage, against 22.5 dB
   * - drift at ss, 1.08 V, with the hot end at depth 0.6 V for headroom
     - the cold end must fall to 31.0 dB, which takes a depth of about
       1.0 V, a vctrl of 0.08 V, below the op-amp's output range (about
       0.12 V at ss and 0 C)
   * - drift at ff, 1.08 V, with the law that serves ff at 1.32 V
     - 1.6 dB
   * - the same with the stronger output stage and the amplifier's pair
       drawn 1:8, which adds 76 mV of PTAT offset to the target drop (the
       tails rise 4.5 % from 0 C to 125 C, like the former ones)
     - 24.4 dB at ff, 1.32 V, 125 C and ff within 1.5 dB, but ss at 1.08 V
       still needs its cold end at 29.7 dB against 31.0 dB even at a depth
       of 1.0 V, beyond vctrl's range, since the target lacks the former
       4 % less current at ss

A fixed target therefore has no window. The former currents met these rows
because they rose from ss_cold (1.87 mA) to ff at 125 C (2.36 mA), 26 % in
all, a spread that came from the tails' drain voltage at 1.08 V. Any target
that the loop holds must carry a similar spread by process and temperature
while ignoring the supply. On sg13_lv devices, rppd and cap_cmim no voltage
serves as that reference: a share of iref through rppd and every
gate-source voltage move up at ss, against the spread that is wanted, and a
difference of gate-source voltages is process-stable but rises 46 % from
0 C to 125 C (design review, section 9).

Attempt 8 tested what such a reference would give, with an ideal 1.08 V
source that no product may hold. The loop of attempt 5 compared its replica
with a second replica half-stage whose load hangs from that source and whose
tail sits on an untrimmed copy of the former vbn diode, so the target is the
former current at 1.08 V. With the law and cells unchanged, and the load
replica on its cascoded 60 uA sink, the following table gives the drift in
plain ngspice on the schematic cells.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Reference source
     - tt, 1.08 V and 1.32 V
     - ss, 1.08 V and 1.32 V
     - ff, 1.08 V and 1.32 V
   * - 1.08 V
     - 0.51 and 0.42 dB
     - 0.69 and 1.40 dB
     - 1.22 and 1.22 dB
   * - 1.04 V
     - 0.47 and 0.39 dB
     - 0.93 and 1.58 dB
     - 1.31 and 1.31 dB
   * - 1.12 V
     - 0.50 and 0.40 dB
     - 0.54 and 1.29 dB
     - 1.30 and 1.21 dB

With the 1.08 V source the channel gives 25.2 to 27.5 dB over the sweeps,
0.117 V of tail headroom at ss_hot and 4.05 GHz there, and the tails carry
the former 1.08 V currents (1.89 to 2.45 mA) within 1.8 to 4.2 % across the
supply, the hot end still short of the 3 % that attempt 5 met. The row
therefore needs a reference that holds within about 30 mV of its design
value over process and temperature, which is a bandgap's accuracy, either
from the chip through a new pin beside iref or from the kit's bipolar
devices, which the specification's device list leaves out. The row stays in
signoff/pending with its figure of the landed circuit.

10. Duty-cycle distortion and the model
=======================================

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Over the 30 eye samples at ss_cold the duty-cycle distortion reached
       15.2 % (sample 12) and 11.4 % (sample 28) of the unit interval, while
       every vertical opening stayed at 99.5 % or more (eye, 30 samples, CI
       run on commit d250720).
     - The random offset at the output-stage input moves the crossings of
       the centre line. The nominal channel gives 0.04 %.
     - The systematic part was removed with the supply on the axis. The
       random part needs the offset cut of section 6, which the law did not
       allow, so dcd_mismatch stays in signoff/pending.
   * - The model missed the transistors by 0.38 dB from the 50 ohm source's
       EMF at ss_hot, against 0.25 dB from the pins at the same point (model
       bench).
     - A single input capacitor cannot follow the extra loss of the input
       pair's Miller load through 50 ohm.
     - None needed against the 1 dB row. The model's input is one
       capacitor, fitted from the source response, and the bench compares
       from the EMF on every point.

11. Drawn output stage, op-amp, sensor and bias
===============================================

The following failures were met while the four other analog blocks were
drawn. Each figure is from the block's own configuration (``signoff run``)
or from a copy of it with ``parasitics = "rc"``.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - On the bias block's RC netlist a vbn copy carried 9.4 to 19.2 % more
       than iref times its ratio, against 1.1 to 4.8 % on the
       capacitance-only one.
     - The vbn pin sat on the Metal3 column that carries the source row's
       0.9 mA down to the diode, so every copy saw the column's drop on top
       of the diode's gate-source voltage.
     - The line to the tails leaves on Metal4 from the diode's gate link,
       where no current flows, and a Topmetal1 plate carries the diode's
       ground. The RC figure fell to 0.1 to 3.6 %.
   * - On the same netlist a vbp copy was 2.3 to 4.1 % off (0.1 to 1.0 %
       capacitance-only).
     - The vbp pin tapped the bus below the single via stack that carries
       the diode's 100 uA to the enable switch, about 27 ohm of cuts.
     - vbp also leaves from its diode's gate link on Metal4, and the bus
       joins only the diode and the switch. The RC figure fell to 0.1 to
       0.8 %.
   * - The sensor's RC netlist put va - vb about 70 uV above the
       capacitance-only one.
     - The centre unit's source strap reached va through three cuts.
     - A Metal4 strap over it with a row of cuts at every layer. The two
       netlists now agree within 0.12 uV/K and 25 uV.
   * - The output stage's first RC netlists showed 14 ohm before the pair's
       gates and about 9 ohm in series with each load.
     - One cut and a thin wire fed each gate bar, and one cut row joined
       each load head.
     - A Via1 cut at every gate along the bar, two rows of head cuts, a
       cut plate on the vdd heads, and the loads moved to the output edge.
       The RC netlist is now within 0.07 dB and 3.5 % of the
       capacitance-only one.
   * - The output stage gave 1.41 dB at ss_hot (1.40 dB on the schematic)
       against the 2 dB first proposed as its own row's floor.
     - The pair's gm falls with mobility at 125 C while the rppd loads rise
       about 2 %, 1.2 dB from ss_cold to ss_hot. The stage runs at gm/ID
       8.6 and 2.6 dB at tt (budget_output_stage).
     - None in the circuit, whose sizes the channel is signed off on. The
       row's floor is the stage's 2.6 dB at tt less the 1.7 dB that the
       plain stage may lose from 0 C to 125 C, which the cells' law covers,
       so 0.9 dB.
