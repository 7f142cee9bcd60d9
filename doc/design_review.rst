=====================
anslim design review
=====================

1. Scope
========

The channel plan was read against the specification before the first circuit
was drawn, by working concrete cases through it at the worst corner with real
loads. The first cut, the drawn channel and the plan for supply-independent
tail currents and law were read again in turn (sections 4, 7 and 9). Each
fault below was shown by its failing case. Each table gives the severity, the
fix that the plan or the circuit carries, and the bench or row that shows the
fix. A bench that is not built yet, or a case that still fails, is listed in
signoff/pending and named so here.

2. Faults of the first plan
===========================

The first plan was reviewed once, and the following faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A load PMOS gate referenced to vss makes its overdrive follow vdd and
       its own threshold. At ss and 1.08 V the device saturates when cold and
       is off when hot, so R_L barely adapts and the channel drifts by 2 to
       7 dB. At ff and 1.32 V the load falls and the channel loses 6 to 9 dB.
     - blocker
     - vctrl is vdd less the source-gate voltage of a replica of the load
       PMOS plus the scaled sensor term. The PMOS spans only the upper part
       of a tapped load.
     - tempsweep and ac at every corner, with the load margin printed at
       0 C and 125 C
   * - 2
     - The plain output stage has no temperature law and alone loses 1.7 dB
       from 0 C to 125 C at tt, more than the drift limit.
     - blocker
     - The cells' law is sized for the whole channel, with R_L rising about
       36 %.
     - tempsweep, which sweeps the output stage alone beside the channel
   * - 3
     - Feedback at K = 1 peaks by 0.78 dB, and with wcs resistors K reaches
       1.33 and peaks by 1.6 dB, growing further when hot. The cell gain was
       also misstated.
     - blocker
     - Design centre K = 0.55 at 27 C, held between 0.35 and 0.95. Gain
       budget redone with A0 = 1.9.
     - cell at every corner at 0 C and 125 C, printing K
   * - 4
     - Tail headroom at 1.08 V was not budgeted. The output stage tail kept
       0.10 V at ss and 0 C, and the first stage 0.15 V.
     - major
     - Headroom table at both slow corners, output pair at gm/ID 11, tails
       near gm/ID 18, input common mode vdd - 0.2 V, n1 load scaled for the
       feedback current.
     - cell and ac print every tail's drain voltage
   * - 5
     - The planned devices gave about 16.5 fF of node capacitance per mS
       against 10.6 fF/mS needed, so the channel would reach 2.6 GHz at the
       slow hot corner.
     - major
     - Stage gain-bandwidth of 14 GHz at tt, node capacitance at most 1.6
       times the next gate, gm/ID 8.5, K = 0.55.
     - ac at every corner, and the gm/ID tables
   * - 6
     - The control range was measured with a unity-gain follower, which
       tests the op-amp's input range and tops out below the needed vctrl.
     - blocker
     - The row measures the output range with the inputs at their operating
       common mode.
     - ctrl at every corner at 0 C and 125 C
   * - 7
     - With about 40 dB ahead of the output stage, the offset there reached
       157 to 230 mV sigma, so two or more of 30 samples were likely to fall
       under 22 dB.
     - blocker
     - 26 dB ahead of the output stage, and its pair keeps its gain within
       2 dB for 110 mV of input.
     - mismatch, printing each sample's offset at the output-stage input
   * - 8
     - The wake-up budget settled vctrl in 60 ns with a loop too slow to do
       so, and the CI budget left out faults, the flow and layout checks.
     - minor
     - 15 MHz closed-loop bandwidth and 0.9 V of slew in 15 ns. CI budget
       of about 95 core-minutes.
     - wakeup printing the vctrl settling time, and the timed CI run in the
       README
   * - 9
     - In power-down the reference current was sunk to vss, which put 20 uA
       into the sleep figure and slowed the bias step.
     - minor
     - The iref diode stays on in power-down and only its copies switch
       off. The bench feeds iref from its own supply.
     - power, printing the iref pin voltage in both modes

3. Faults of the second reading
===============================

A second reading of the plan found the following cases. Each was taken into
the first cut as described, and each is kept as a row of the project's own
configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The summing amplifier has no term for the sensor's pedestal. At 0 C
       the sensor difference is about 67 mV, so even G = 8 adds 0.54 V to the
       replica voltage and the load PMOS is off over the whole range.
     - blocker
     - A 2.6 uA current from vbp into the summing node takes about 0.68 V
       off vctrl, with G near 10.7. Its rppd spread moves the load overdrive
       by about 60 mV, which is listed as a budget miss.
     - ctrl at every corner, and the project's row load_overdrive at 0 C and
       125 C
   * - 11
     - At ss and 1.08 V a feedback source gated by vctrl itself stays off
       until about 100 C, because the NMOS and PMOS thresholds together
       exceed the supply when cold. K then stays low when hot.
     - major
     - The feedback source is gated from a wide PMOS follower on vctrl
       inside the cell, which lifts vctrl by a source-gate voltage that falls
       with temperature. The cell keeps its one control port.
     - cell at every corner, and the project's row feedback_k at 0 C and
       125 C
   * - 12
     - A 24 um^2 input pair loads the last stage of the cell ahead of it with
       0.3 pF, which breaks the bandwidth budget, since both cells are one
       subcircuit.
     - major
     - The later pairs are sized for bandwidth (4.2 um^2 a device). The
       first cell has its own subcircuit, limiting_cell_input, whose pair
       (12.5 um^2 a device) only the 50 ohm source drives. The offset at the
       output-stage input still misses its budget, so this case stays open.
     - mismatch at ss_cold, and the project's row stage_offset, listed in
       signoff/pending
   * - 13
     - The hot headroom figures assumed constant gm/ID and nominal resistors.
       At ss_hot the pairs need more gate-source voltage and wcs resistors
       drop more, which leaves the tails near 0.05 V.
     - major
     - The pairs keep gm/ID 8.4 with 0.25 V of load drop, and every tail
       was checked at fixed current with wcs resistors. The lowest tail
       holds 0.14 V at ss_hot.
     - cell and ac print every tail's drain voltage, and the project's row
       tail_headroom bounds the lowest

4. Faults of the first cut
==========================

The landed first cut was read against the specification and run over 30
fixed-seed mismatch samples on the schematic. Three faults were shown, and
each now has a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The offset budget of case 7 was not kept. The pairs were 4.2 um^2 at
       l=0.13u, where the kit's 2 nm length shift alone is 1.5 % of current,
       and the loads were short rppd pieces. The offset at the output-stage
       input was 325 mV three sigma at ss_cold, and the worst sample kept
       22.8 dB against the 22 dB floor.
     - blocker
     - Loads 4 um wide, and a first cell whose pair is 48u by 0.26u. The
       contributors are given in section 5. The three sigma figure is about
       half of what it was, still over 110 mV.
     - mismatch_gain and stage_offset at ss_cold, stage_offset listed in
       signoff/pending
   * - 15
     - The same offset steered cell 2's feedback pair (gm/ID 14, flat near
       0.2 V), so K fell in the worst samples and the channel's bandwidth
       spread from 3.00 to 3.89 GHz at ss_hot over 30 samples.
     - blocker
     - Feedback pair at gm/ID 10 with 1.6 times the current, which stays
       linear past 0.25 V, and the n1 load scaled to carry it.
     - bandwidth_mismatch, ac over 30 samples at ss_hot, at least 29 of 30
       at 3 GHz, with each sample's peaking printed
   * - 16
     - Drift under mismatch reached 4.5 dB at tt and 4.6 dB at ff_cold, with
       3 of 30 samples over 1.5 dB, from offset compression at 0 C. The load
       PMOS also sat at the edge of triode at 125 C while vctrl had 23 mV
       of sigma.
     - blocker
     - Less offset (cases 14 and 15), and a reference mirror four times the
       area, which cuts the vctrl sigma to 19 mV. The triode margin at
       125 C is still short of three sigma of vctrl and is listed.
     - drift_mismatch, tempsweep over 30 samples at tt and ff_cold, at least
       29 of 30 at 1.5 dB, and budget_load_margin in signoff/pending

5. Offset contributors
======================

The offset at the output-stage input was split by device group with
``make offset-split``, which reruns the mismatch bench at ss_cold on the
schematic over the same 30 fixed-seed samples, with the kit's mismatch left
on for one group at a time (mm_ok=0 on every other instance). The gain from
the input to the output-stage input used for the input-referred column is
25.0 dB. The table below is from that run on the circuits of this revision.

.. list-table:: Offset at the output-stage input by device group, ss_cold, 30 samples
   :header-rows: 1

   * - Group
     - Sigma at mid2 (mV)
     - Share of the variance (%)
     - Input-referred sigma (mV)
   * - cell 1 first pair
     - 25.8
     - 17.2
     - 1.45
   * - cell 1 later pairs
     - 31.6
     - 25.8
     - 1.77
   * - cell 1 loads
     - 14.7
     - 5.6
     - 0.83
   * - cell 1 load PMOS
     - 4.6
     - 0.6
     - 0.26
   * - cell 1 feedback pair
     - 9.3
     - 2.2
     - 0.52
   * - cell 1 tails and adaptive source
     - 0.0
     - 0.0
     - 0.00
   * - cell 2 first pair
     - 13.3
     - 4.6
     - 0.75
   * - cell 2 later pairs
     - 7.7
     - 1.5
     - 0.43
   * - cell 2 loads
     - 3.4
     - 0.3
     - 0.19
   * - cell 2 load PMOS
     - 1.1
     - 0.0
     - 0.06
   * - cell 2 feedback pair
     - 2.3
     - 0.1
     - 0.13
   * - cell 2 tails and adaptive source
     - 0.0
     - 0.0
     - 0.00
   * - output stage
     - 0.0
     - 0.0
     - 0.00
   * - control path and bias
     - 0.0
     - 0.0
     - 0.00
   * - root sum of squares of the groups
     - 47.3
     - 57.9
     - 2.66
   * - all devices
     - 62.2
     - 100.0
     - 3.49


The groups add up, as a root sum of squares, to 47.3 mV against 62.2 mV with
every device drawn. The difference is 1.5 standard errors for 30 samples.
The later pairs of the first cell now lead, ahead of its own first pair.
Tails, the output stage, the control path and the bias move only the common
mode and add nothing. The sign-off run, on the extracted cells with their
fingers joined, gives its own three sigma figure for the row stage_offset,
which is quoted in the README.

6. Crossed corners
==================

Each block's short bench was run once, outside CI, with ``make crossed`` at
the crossings that the specification's ranges allow, on the circuits and
drawn cells of this revision (the data path extracted, the control path and
bias on the schematic). The locked corners stay as they are. The crossings
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 10 20

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_hv
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ss_cold_hv_bcs
     - ss
     - 1.32 V
     - 0 C
     - bcs
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ff_hot_lv_wcs
     - ff
     - 1.08 V
     - 125 C
     - wcs

The benches were cell, ac, tempsweep, loop, ctrl, wakeup and power, each
with every row of the channel's configuration. Rows that run at 0 C and
125 C ran at both ends, not at the crossing's own temperature. The figures
are given in the following table, with misses in bold.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Row
     - ss_cold_hv
     - ss_cold_hv_bcs
     - ff_hot_lv
     - ff_hot_lv_wcs
   * - gain
     - 30.93 dB
     - 26.55 dB
     - 26.20 dB
     - 29.03 dB
   * - bandwidth
     - 4.38 GHz
     - 4.43 GHz
     - 4.08 GHz
     - 4.06 GHz
   * - gain_drift
     - **2.09 dB**
     - 0.77 dB
     - 0.93 dB
     - 1.37 dB
   * - cell_stability
     - 0.12 dB
     - 0.05 dB
     - 0.02 dB
     - 0.06 dB
   * - feedback_k
     - 0.80
     - 0.77
     - 0.74
     - 0.77
   * - tail_headroom
     - 0.302 V
     - 0.325 V
     - 0.173 V
     - 0.160 V
   * - opamp_phase_margin
     - 72.7 deg
     - 66.6 deg
     - 63.7 deg
     - 70.1 deg
   * - vctrl_range
     - 211 mV
     - 291 mV
     - 142 mV
     - 113 mV
   * - load_overdrive
     - 0.194 V
     - 0.081 V
     - **0.037 V**
     - 0.153 V
   * - wakeup
     - 132.6 ns
     - 133.0 ns
     - 132.2 ns
     - 135.8 ns
   * - active_power
     - 26.97 mW
     - 27.20 mW
     - 23.02 mW
     - 22.85 mW

No block stopped working: every run converged, every measure was found, no
cell peaked by more than 0.12 dB, and vctrl stayed inside the op-amp's
output range. The stretch bandwidth of 5 GHz was missed at all four. The
sleep current reads 448 uA at both fast hot crossings, almost all of it
leakage of the cell and output-stage tails with their gates at vss. The
specification bounds it at 27 C only, so no row is missed there.

Two rows were missed, both from one cause. The replica of the load PMOS is
fed by an l=0.5u copy of vbn whose drain sits one source-gate voltage below
vdd, so its current, and the replica's source-gate voltage, follow the
supply by channel-length modulation. The load overdrive rises by 46 mV from
1.08 V to 1.32 V (ctrl at ss_hot's process and passives). At ss and 1.32 V
the loads conduct too much when hot, and the channel falls from 30.94 dB at
0 C to 28.84 dB at 125 C. At ff and 1.08 V the overdrive at 125 C is 0.037 V
against the 0.05 V of load_overdrive. A replica four times wider with a
refitted pedestal and gain was tried (G 9.2, pedestal 30 um wide), and it
left the drift at 2.18 dB at ss_cold_hv while it raised the drift at ss_hot
to 1.18 dB, so it was not kept. The fix is a cascoded sink, which needs a
lower replica density to leave room at 1.08 V and a refit of the pedestal.
Both cases are listed in signoff/pending. The load PMOS is also out of
triode at 125 C at ss_cold_hv_bcs and ff_hot_lv (its overdrive less its
drain-source voltage is -0.032 V and -0.058 V), as at ff_cold, which
budget_load_margin lists.

7. Faults of the drawn channel
==============================

The channel with both cells drawn was read again, netlists, benches, layout
script, finger merge and model, and the drawn cells were extracted once more
with wiring resistance. Seven faults were shown, each by a run, and the
following table gives each with the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Capacitance-only extraction hid the supply, ground and tail wiring.
       On Magic's RC netlists the channel gave 23.73 dB and 2.32 GHz at
       ss_hot, below both rows, and 22.65 dB at ss_cold. vdd reached each
       half through a 0.6 um Metal3 spine and single cuts, and every tail
       source sat about 23 mV above the vss pin.
     - blocker
     - Metal2 to Metal5 straps with rows of cuts over every load-top row
       and tie strip, Topmetal1 plates for vss and vdd, tail risers sized to
       their current, via arrays at every tail junction and resistor head.
       Section 8 gives the split of the loss and the figures after.
     - signoff/limiting_cell_rc.toml (rc_gain_input, rc_gain_cell at every
       corner), and make rc-compare, recorded in the README
   * - 18
     - vdd entered on one half's side, so the halves' drops differed by
       15 mV and the cell outputs carried +12 mV (mid1) to +67 mV (output)
       of offset with no mismatch.
     - major
     - vdd enters on Metal5 and vss on Topmetal1, both on the axis, and
       each half has its own identical strap.
     - rc_offset_input and rc_offset_cell at most 2 mV on the RC netlists,
       and the fault vdd_single_stack, which they catch
   * - 19
     - The drift row holds at each process and supply corner, but ss ran
       only at 1.08 V. At ss_cold and 1.32 V the channel drifts 2.09 dB, and
       only 1 of 30 samples stays within 1.5 dB.
     - blocker
     - Not fixed. Four attempts (doc/failures.rst, section 9) showed that
       the replica's sink is only part of the cause, and that the tails'
       drain-induced threshold shift and the pedestal's rppd spread carry
       the rest.
     - gain_drift_supply (locked) and drift_mismatch_supply, both in
       signoff/pending
   * - 20
     - The vertical eye hid the timing cost of the offset. In the 30
       samples at ss_cold the duty-cycle distortion was over 5 % of the unit
       interval in 12 and over 10 % in 2 (worst 15.2 %, sample 12).
     - major
     - scripts/eye_post.py prints the distortion and the horizontal width
       at the centre line. The random offset was cut to 125.6 mV three
       sigma in a further attempt, which the law could not follow, so the
       offset stays as it was.
     - dcd at every corner, and dcd_mismatch (29 of 30 at 10 % or less),
       listed in signoff/pending
   * - 21
     - The cell bench loaded cell 2 with a third limiting cell (32 um pair)
       where the channel loads it with the output stage (60 um pair).
     - minor
     - Cell 2 drives the output stage and its 150 fF per side.
     - cell (cell_stability, feedback_k)
   * - 22
     - ctrl took the load threshold from a 1 um single-finger probe and cell
       and tempsweep from 4 um fingers. ctrl and loop fed iref from a fixed
       1.2 V, above the 1.08 V supply.
     - minor
     - One probe, a load device read by extrapolation at peak gm
       (benches/load_probe.inc), and iref fed from the corner's supply in
       every bench.
     - ctrl (load_overdrive, iref_headroom_v, 0.335 V at ss_cold) and
       tempsweep. The cell bench dropped its copy of the probe, whose
       figures no row read, because its sweep of 450 operating points
       doubled each run on the RC netlists.
   * - 23
     - The model was compared only at the 36 points it was fitted on, and
       from the cells' gates, so an over-fitted surface or a wrong input
       capacitance went unseen.
     - minor
     - Nine points the fit never uses (12, 62 and 112 C, at the law and
       45 mV either side) and a comparison from the 50 ohm source's EMF.
     - model (model_gain as the worst of the fitted, unseen and EMF
       comparisons)

8. Wiring resistance of the drawn cells
=======================================

The loss of case 17 was split by net group with ``make rc-split`` at ss_hot,
which copies Magic's RC netlists of both cells and keeps the wiring
resistance of one group at a time, every other wire shorted. The groups are
vdd, vss, the tail nets (tail1 to tail3, tailf and the adaptive source's
nodes), the gates (vbn, vctrl and the follower's vshift) and the signal nets
(inputs, n1, n2, outputs and the load taps). Each copy runs the channel's ac
bench. Magic's RC netlist sets postsim=1 on every rppd, so the kit leaves out
the head contacts that the extraction holds, and the copy with every wire
shorted gives 26.41 dB against 26.69 dB on the capacitance-only netlist.
Each group is therefore read against that copy. The first table is the
layout before the redraw (the layout script of commit c7b50dc with the cells
of this revision), and the second is this revision's, both run on commit
29b55c7's scripts.

.. list-table:: Channel at ss_hot with one group's wiring kept, before the redraw
   :header-rows: 1

   * - Wiring kept
     - Gain (dB)
     - Bandwidth (GHz)
     - Lowest tail drain (V)
   * - none
     - 26.41
     - 3.556
     - 0.123
   * - vdd
     - 27.29
     - 2.671
     - 0.074
   * - vss
     - 22.28
     - 3.025
     - 0.201
   * - tails
     - 22.72
     - 3.160
     - 0.098
   * - gates
     - 26.41
     - 3.539
     - 0.123
   * - signal
     - 28.47
     - 3.631
     - 0.100
   * - all (Magic's RC netlist)
     - 23.73
     - 2.320
     - 0.106
   * - capacitance-only netlist
     - 26.69
     - 3.555
     - 0.121

The ground carried the largest gain loss, 4.1 dB, because every tail source
sat above the pin that vbn is referred to. The tail wiring cost 3.7 dB
through single cuts between each pair half and its tail node, which
degenerate that half, and through thin risers that starved the far tail
rows. vdd took a quarter of the bandwidth, since 64 to 79 mV of drop at the
load tops pulled the load PMOS out of its law, and the single cuts at the
resistor heads added 2 dB of load resistance. The gates carried nothing.

.. list-table:: Channel at ss_hot with one group's wiring kept, this revision
   :header-rows: 1

   * - Wiring kept
     - Gain (dB)
     - Bandwidth (GHz)
     - Lowest tail drain (V)
   * - none
     - 26.41
     - 3.508
     - 0.123
   * - vdd
     - 26.55
     - 3.497
     - 0.121
   * - vss
     - 26.35
     - 3.498
     - 0.125
   * - tails
     - 26.04
     - 3.450
     - 0.121
   * - gates
     - 26.41
     - 3.492
     - 0.123
   * - signal
     - 26.98
     - 3.479
     - 0.116
   * - all (Magic's RC netlist)
     - 26.70
     - 3.388
     - 0.113
   * - capacitance-only netlist
     - 26.69
     - 3.506
     - 0.121

Each group now moves the gain by 0.6 dB or less and the bandwidth by 1.7 %
or less. What is left in the tails is the contact and cut resistance
between each pair half and the shared node, and in the signal nets the
resistor heads' cut rows, which the kit's rppd model counts only in part on
the capacitance-only netlist. The whole RC netlist agrees with the
capacitance-only one within 0.02 dB and 3.4 % here, and within 0.3 dB and
5 % at every corner (README, section 2). With only the vss wiring kept, the
tail sources sit at most 0.3 mV above the vss pin at ss_hot, against
17.8 mV before the redraw.

9. Faults of the supply-independent plan
========================================

The plan for supply-independent tail currents and law was read in the same
way before its first circuit, and the following faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - vbn lies between 0.29 V (ff, 0 C) and 0.39 V (ss, 0 C), while the
       tails' drains reach 0.37 to 0.54 V at 1.32 V, so no low-voltage
       cascode can lift the vbn diode's drain to theirs. A check with four
       devices left the reference drain at 0.24 to 0.30 V, and the tail
       current still grew 4 to 10 % from 1.08 V to 1.32 V against 3 %.
     - blocker
     - A replica loop sets the vbn diode's current from a replica half-stage
       whose drain sits at the tails' own voltage. Longer tails alone do not
       suffice, since at l = 1u they still move 13 % over 0.4 V to 0.6 V of
       drain.
     - the locked row gain_drift_supply, still open. The loop was built
       and met the 3 % budget (2.6 % worst) on its own bench, but was not kept (design
       failures, section 9)
   * - 25
     - Holding every tail at its width ratio lifts the currents at 1.08 V by
       3 to 4 mA over the channel (one tail from 1.95 to 2.45 mA at ss,
       0 C), and brings the lowest tail drain at ss_hot down from 0.12 V
       toward 0.03 V.
     - major
     - The loop's reference is centred on the slow corner's currents at
       1.08 V, so the correction lowers the currents at 1.32 V instead.
     - tail_headroom at ss_hot and active_power, run on the loop that was
       not kept (design failures, section 9), where the fixed target cost
       the gain at tt and ff_cold
   * - 26
     - A pedestal that tracks 1/R needs a voltage that holds within 3 % from
       ss to ff, and these devices offer none. An NMOS gate-source voltage
       moves 28 %, which is 0.20 V on the 0.70 V pedestal term, and a
       fraction of vdd moves 0.14 V over the supply range.
     - major
     - The law's process spread is cut by ratio instead, inside vctrl_range
       at ss, 1.08 V, 0 C and inside load_overdrive at ff, 125 C.
     - ctrl (vctrl_range, load_overdrive) at the locked corners and at the
       crossed corners of make crossed. The spread is not cut yet
       (signoff/pending).
   * - 27
     - A replica or cascode gate taken from a copy of vbn closes a positive
       loop. At ss, 1.08 V, 0 C a start at 0.46 V ends in a second state
       with vbn at vdd, where one tail draws 95 mA.
     - major
     - Every replica and correction branch is fed from the iref stack,
       which stays on in power-down.
     - wakeup and a start-up bench (vbn kicked to vdd and to vss at every
       corner), run on the loop that was not kept (design failures,
       section 9)
   * - 28
     - The eight-cell chain boosts its reference tenfold, which takes a
       cascoded reference out of its range. At tt it holds vbn at 0.50 V
       at four times and 0.70 V at five times, and has no operating point
       below the supply at ten times.
     - major
     - The supply correction is held during the boost, or the chain keeps
       plain local diodes.
     - none yet, as the eight-cell chain is not built. It is listed in
       signoff/pending (chain8), and its wake-up bench will cover this case.
