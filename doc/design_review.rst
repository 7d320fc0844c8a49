Design review findings
======================

The design review of the architecture hunted failures in ordinary operation, in limits and mode changes, and in the budgets. It found ten serious cases (R1 to R10) and six minor ones (M1 to M6). A second review of the plan added two cases about the load that the next cell puts on each node (S1 and S2). A review of the revised plan after the first cell added five more (T1 to T5). Runs of the filter's schematic Monte Carlo with the nodes' common mode written out found six more (T6 to T11), and the mend's own runs and two reviews of it, each by a reviewer who had no part in it, found five more (U1 to U5). A run of the extracted filter at a crossing of supply and temperature found one more (V1). The architecture carries the fixes of every round. This note keeps one row per finding with the test or run that covers it.

Work is split into parts, and a row whose cover belongs to a part that is not built yet names that part:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Content
   * - xquad
     - the transconductor cell, its cell bench and ``signoff run signoff/xquad.toml`` (this part)
   * - engine: prototype, scaling, gyrator
     - Butterworth prototype, impedance and frequency scaling, gyrator substitution
   * - engine: device fit and transconductor model
     - fit of K, VT and output conductance, cross-quad sizing, noise formula
   * - engine: network and pre-warping
     - nodal analysis with finite Ro and the gm zero, capacitor pre-warping
   * - engine: group-delay sensitivities
     - second-order group-delay sensitivities against the group-delay paper
   * - lpf5
     - the fifth-order filter, its bench, faults and Monte Carlo
   * - qosc
     - the quadrature oscillator and its bench

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 35 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The group-delay sensitivity test cannot pass as the paper words it.
     - serious
     - S_a = −1 and S_b = +1/2 are asserted against central-difference perturbation. The sign that the group-delay paper prints in section II, equation 9, and its lost factor a in equation 3 are recorded as disagreements. The summed sensitivities come from perturbing every element, with the closed form of equation 31 recorded beside them.
     - Built: ``tests/test_delay.py`` holds S_a = −1 and S_b = +1/2 at ω² = b against central differences to 1e-6, records the sign of equation 9 and the lost factor of equation 3, and sums 3.000 for G2 = 0 and 1.02 for G1 = G2 = 0.7, G3 = G4 = 0.714 by perturbation, with equation 31's 1.49 beside it (``lavgyro delay``).
   * - R2
     - A swap of the impedance and frequency scaling factors leaves every capacitor unchanged.
     - serious
     - Scaling returns L' = L·Sz/Sf in henries, and the gyrator step computes C = L'·gm² with gm taken from the specification. A swap then moves C2 and C4.
     - Built: ``test_paper_capacitors`` reproduces the uncompensated capacitors of the gyrator filter paper (section IV, Table 2) within 0.2 %, and the fault ``tests/faults/swap_scaling.patch`` in ``signoff/lpf5.toml`` fails it (``signoff run signoff/lpf5.toml``, faults check). Swapped, C2 and C4 become 12.56 pF.
   * - R3
     - A cut C3 is hidden by the bench's re-tuning of the corner.
     - serious
     - The fault is expected to fail ``spec:vb_range``, which re-tuning cannot hide. The shifted net is labelled in the top cell so that it can be probed under the fault. The cut is sized with one schematic run at fast_cold.
     - ``signoff run signoff/lpf5.toml``, faults check. Not built yet (lpf5).
   * - R4
     - A narrower cross-coupled device raises only HD2, and no row checks HD2.
     - serious
     - The fault shortens the device instead, which breaks the square law and raises HD3. The shrink is sized with one schematic run, and the fault is listed as a miss if the kit's devices still pass.
     - ``signoff run signoff/lpf5.toml``, faults check. Not built yet (lpf5).
   * - R5
     - The plain cell's low gm·Ro and the phase lead of a large shift resistor break the filter's stop-band.
     - serious
     - Cascoded NMOS and PMOS outputs, RB of 50 kΩ or less, and a gain row of gm·Ro ≥ 50 (34 dB) at the tuned VB, derived from the ladder's nodal analysis. Network and pre-warping use the gm zero and the Ro of each corner.
     - Built here: the cascoded outputs, RB within 50 kΩ and the xquad gain row over seven corners in ``signoff run signoff/xquad.toml``. With the gate shift the row is met at all seven corners on the extracted layout, least 35.4 dB at fast_hot (``signoff run signoff/xquad.toml`` at commit 1c62fcf, see the xquad notes), and its pending row is dropped. Built: ``tests/test_network.py`` holds the corner shift of the nodal analysis within 1 % of an ngspice AC of the same network at three values of gm·Ro, and the corner, ripple and attenuation of a cell with the lpf5 tt zero, pole, input conductance and parasitics within 10 ppm and 1e-4 dB, which the planted reversed phase fails. ``lavgyro design`` pre-warps with the fitted Ro, gm zero and drain pole of every corner. Not built yet: the lpf5 pass-band and stop-band rows (lpf5).
   * - R6
     - Pre-warping ran before the steps that produce Ro, parasitic capacitance and the gm zero.
     - serious
     - The steps run as prototype, scaling, gyrator, devices, transconductor, network, prewarp, netlist.
     - Built: ``test_design_passes_the_fitted_ro_into_prewarping`` in ``tests/test_prewarp.py``, and ``lavgyro design`` runs the steps in that order (``test_design_runs_every_step``).
   * - R7
     - A fixed tail current leaves no window between HD3 failing cold and the tail sink in triode hot.
     - serious
     - A constant-overdrive tail, whose current follows K through a replica, and node common mode of 0.70 to 0.75 V. Cell figures are taken at the VB each corner needs.
     - Built here: the constant-overdrive tail in the cell bench's bias, the operating points at slow_cold and fast_hot from ``lavgyro margins`` before layout (see the xquad notes), and ``signoff run signoff/xquad.toml`` over seven corners. With the gate shift the tail sink at slow_hot sits 54 mV inside triode on the schematic, because VG + VB + v3 take about 0.54 V of the 0.72 V common mode there (VB 0.216 V); every row still holds at that corner. No row measures the cell's common-mode gain, so this stays open for the filter's CMFB part.
   * - R8
     - The Monte Carlo corner sits at the top of the VB range, and about half the samples fall outside it.
     - serious
     - The quad is sized so that slow_hot needs VB near 0.28 V, and the slack of the range is spent at the hot end.
     - The lpf5 yield row (``rows_met``). Not built yet (lpf5).
   * - R9
     - The symmetric oscillator has no differential state to grow from and does not start within the row's time.
     - serious
     - A fixed 10 µV differential kick in the bench, and a net negative conductance of at least 0.22 µA/V.
     - The qosc start-up row. Not built yet (qosc).
   * - R10
     - The noise budget was too optimistic for eleven cells at the planned g0.
     - serious
     - None in the design. Meeting the stretch row would take far more current than the supply row allows. The supply and HD3 budgets therefore set g0, and the row is printed as unmet. The tool's noise formula is checked once against ``.noise`` at tt.
     - Built: ``lavgyro model`` predicts the input noise at 100 kHz from the device operating points, and ``tests/test_model.py`` holds it within 25 % of ``.noise`` in the cell bench at tt (429 against 397 nV/√Hz). The printed stretch row waits for the filter bench (lpf5).
   * - M1
     - HD3 measured at the top of the range put M3 in weak inversion at the cold corners.
     - minor
     - The cell bench tunes gm over a cap_cmim unit to the filter's unit integrator at 1.00 MHz and measures HD3 at that VB.
     - Built here: the xquad hd3 row in ``signoff run signoff/xquad.toml``.
   * - M2
     - A negative ripple or a failed measure in the tuning search could void a sample.
     - minor
     - Ripple and supply current are printed as magnitudes. The bisection compares the gain at 1.00 MHz with the DC gain minus 3 dB, which is defined for every IB. A negative HD3 against a negative max needs no fix, because signoff judges it as expected.
     - The lpf5 filter bench. Not built yet (lpf5).
   * - M3
     - ISS in the input-range formula was taken as the whole tail current.
     - minor
     - ISS is half the tail current.
     - Built here: the transconductor's range test (``tests/test_transconductor.py``).
   * - M4
     - Parasitic capacitance on node 1 was taken as a few percent of C1, where it is 10 to 12 %.
     - minor
     - The tool subtracts its estimate from each capacitor before rounding to MIM units, and replaces the estimate with the extracted node capacitance once a layout exists.
     - Built: pre-warping subtracts the cells' own capacitance, taken from ``lavgyro model``, before the capacitors are set (``tests/test_prewarp.py``). Not built yet: the extracted node capacitance in place of the estimate (lpf5).
   * - M5
     - The CI time budget left out the faults and the qosc Monte Carlo.
     - minor
     - The qosc Monte Carlo is cut to 20 samples as a stretch row, and each bench run must take 38 s or less on two cores. One slow_hot sample of each bench is timed when the bench is written.
     - The CI run time, with the cell bench in this part and the lpf5 and qosc benches later.
   * - M6
     - The first headroom table named slow_cold as the corner of smallest VB, where it is fast_cold.
     - minor
     - Corrected in the architecture. No change to the design.
     - The xquad vb_range row, whose low end is reached at fast_cold.
   * - S1
     - The ladder's loss budget left out the shift-current sinks that load each node.
     - serious
     - The xquad sinks are cascoded on their own bias line (``vcast``), with sizes chosen for output resistance. The gain row keeps the cell's own gm·Ro, as the specification defines it. The cell bench also prints ``node_gain_db``, the gain with the next cell's input (its shift resistor and cascoded sink at the tuned IB) on each output, which is the loss the ladder sees. With the gate shift it lies 3.2 to 8.3 dB below the cell's own gain on the extracted layout (see the xquad notes). From the two gains, two inputs on a node load it with 0.009 to 0.034 of g0 (fs_cold to slow_hot), against the 0.14 of the case with plain sinks, and two cell outputs with 0.014 to 0.034. Network and pre-warping count the input conductance and capacitance of every cell input on a node, from ``lavgyro model``.
     - Built: ``node_gain_db`` of the cell bench, printed by ``signoff run signoff/xquad.toml``, and the input conductance in ``lavgyro design`` (model 33.1 nS per input at tt against 30.7 nS from the two gains of the extracted bench).
   * - S2
     - The cell was to be signed off at a third of the PMOS load current it carries in the filter.
     - serious
     - The cell bench draws the tuned IB from each output, so each PMOS load carries half the tail current plus IB, as in the filter, and every row is measured in that state. The PMOS stack was resized for that load (wider and longer devices), and the shift resistor became rppd, whose flat temperature coefficient keeps IB from rising by 40 % at the hot corners.
     - Built here: every row of ``signoff run signoff/xquad.toml``. With the gate shift each load is split, seven eighths on ``vload`` and one eighth with a cascode of its own on ``vcmfb``, and the bench's ``vload`` comes from a replica of the main load carrying its share of half the tail current plus IB, so the split load carries the filter's current at every corner (SIGNOFF PASS at commit 1c62fcf).
   * - T1
     - A gate shift proportional to VB does not fit the planned VB range, because it is largest at slow_hot, where the tail sink has the least headroom.
     - serious
     - The tool sizes the shift, the quad, v3 and the tail sink together and states the range of the shifted cell.
     - Built: ``transconductor.plan`` picks the least number of chain segments that keeps M1 saturated at the corner of lowest VT (two of six, VG = VB/2) and the narrowest quad that puts the lowest-K corner 9 % below the top of the range. The range (0.028 to 0.240 V) runs from the quad's offset floor to the lower of the tail's and the chain's ceilings. ``tests/test_transconductor.py`` holds the plan and its edges (``test_plan_takes_two_segments_and_puts_slow_hot_its_slack_below_the_top``, ``test_plan_just_past_the_one_segment_edge``, ``test_plan_refuses_when_no_shift_keeps_m1_saturated``, the ceiling in both orders and the offset floor by hand). The xquad VB margin row holds at every corner on the extracted layout, least 24 mV at slow_hot, and the matching row over ten samples at tt gives 72.8 to 80.1 mV (``signoff run signoff/xquad.toml`` at commit 1c62fcf). The tail sink's triode at slow_hot is listed under R7.
   * - T2
     - The CMFB loop cannot reach 45° of phase margin with the whole PMOS load on ``vcmfb``.
     - serious
     - About a tenth of each load on ``vcmfb``, the rest on ``vload``, with the fraction and the amplifier's gain set by a hand calculation of all three poles at the seven corners.
     - Built on the schematic: one eighth of each load on ``vcmfb`` (the cell's split), one amplifier a node with a slow integrating path on the node's own fixed load line, and the project's row ``cm_overshoot`` on the filter bench's 10 mV step on ``vcm``, at most 1.55 % at every corner (``signoff run signoff/lpf5.toml`` of this issue, see the filter notes). The hand calculation of the three poles at the seven corners and five nodes gives 65.5 to 79.6° (``lavgyro cmloop``), and the AC loop-gain run by double injection gives 48.4 to 83.7° at tt, slow_hot and fast_cold on nodes 1 and 2, the least at slow_hot on node 2, where the hand calculation overstates it by 31°. An earlier amplifier with a 19/2 µm diode gave 22 to 40° in the same run. The step row does not measure the phase margin, because the step reaches the nodes through the cells and bias lines as well as through the loop. What T2 missed: it broke one node's loop with the other four at rest and took the cells as loads with no common-mode transconductance of their own. Each cell's tail sink gives it a gc of 6 to 11 µS, so the five loops are coupled, and the pattern in which neighbouring nodes move against each other sees −1.618·gc, more than a node's own conductance at slow_hot (T7). Neither the hand calculation nor a loop broken at one node can show that mode, so ``lavgyro cmloop`` now also takes the five coupled loops with every cell's gc at every corner. The mend put a quarter of each load's current on ``vcmfb``, and the loop-gain runs now give 48.1 to 68.7° (U1).
   * - T3
     - The cells' own capacitance fills much of node 1, so too little of its capacitor is MIM to follow the capacitor corner.
     - serious
     - The tool refuses a node whose cells take more than two thirds of its capacitor, with one line that names the node. ``lavgyro design`` prints the fill of every node.
     - Built: ``test_fill_just_inside_two_thirds_is_placed`` and ``test_fill_just_past_two_thirds_is_refused`` in ``tests/test_prewarp.py`` (66.6 % placed, 66.75 % refused), and the order and fc cases of ``test_outside_the_window_fails_in_one_line_and_writes_nothing`` with ``test_order_just_inside_the_fill_limit_is_sized`` in ``tests/test_cli.py`` (with the shifted cell, order 5 sized and order 6 refused at 75 % of node 1). For lpf5 the cells take 55.5 % of node 1 after pre-warping (see the engine notes). With the extracted cell's capacitance, at least 39.1 % of every node is MIM at every corner, the least at node 1 at fast_hot (``test_extracted_cell_leaves_a_third_of_every_node_as_mim`` in ``tests/test_design.py``). With lpf5 drawn, ``lavgyro nodecap`` on the extracted block finds 96 to 121 fF a node beside the estimate, the block's routing. Re-solved with it, the cells and the routing would fill node 1 to 89 %, which ``lavgyro design --node-capacitance`` refuses (``test_extracted_block_fills_node_1_past_two_thirds`` in ``tests/test_design.py``), so the capacitors stay as the estimate placed them. The block as drawn keeps 36.6 % of node 1 as MIM, but the routing spends the tuning range at slow_hot: the yield row is met in 19 of 40 samples after extraction (see the filter notes, Results after extraction). Open: the fix of this row, less gate and drain area on node 1's cells or a larger g0, is not built yet.
   * - T4
     - The CI budget was counted in minutes, not bench runs.
     - serious
     - The budget is stated in runs, and one extracted lpf5 sample at slow_hot is timed before the Monte Carlo is configured.
     - One schematic run of the filter bench takes 31 s at tt and 39 s at slow_hot on one core, and the spec group of ``signoff run signoff/lpf5.toml`` (7 corners and 40 samples) took 252 s on eight cores, so the 47 runs take about 15 minutes on two cores. With the layout, one extracted run takes 52 s at tt and 45 s at slow_hot on one core once its transients run on KLU, and about four minutes on sparse, which spends them factoring the extracted wiring. The locked rows and the two spec faults take 61 runs, and a clean-clone CI passed in 40 min 10 s on two cores and 23 min 28 s on six (see the filter notes, Run time after extraction).
   * - T5
     - The spread of the gm phase over the corners eats the ripple margin, because the capacitors cannot follow it.
     - serious
     - Pre-warping takes the cell model of every corner and chooses the set that maximises the least margin of the pass-band and stop-band rows, each corner tuned to fc. It prints the least margins and their corners. The rise above DC up to fc is held to the pass-band row as well, so the search cannot hide a peak above fc/2.
     - Built: ``tests/test_prewarp.py`` holds two corners of unequal phase in both orders (``test_corner_order_changes_nothing``, ``test_least_margin_is_named_at_its_corner``, ``test_peak_is_held_to_the_passband_row_and_named_at_its_corner``), each row just past and just inside its limit, and the result against pre-warping at tt alone. For lpf5 with the unshifted cell the least margins rose from 0.098 to 0.212 dB of ripple and from 2.90 to 4.24 dB of stop-band. With the shifted cell, whose gm phase spreads from −35.4 to +9.2 mrad, they are 0.163 dB of ripple at fast_cold and 3.26 dB of stop-band at fs_cold (``lavgyro design`` on this commit, see the engine notes). Not built yet: the lpf5 pass-band and stop-band rows on the filter bench (lpf5).
   * - T6
     - Under the HD3 tone 21 of the 40 samples at slow_hot fall into a common-mode oscillation at 0.95 to 1.2 MHz, up to 452 mVpp at node 3 (sample 25), and the bench counted them as meeting every row.
     - serious
     - Rows for the common-mode swing during the tone (at most 20 mVpp) and for compression (at most 1 dB), at the seven corners and in every sample, and the mend of the mode (T7).
     - Built: the rows ``cm_swing``, ``compression`` and their mismatch twins on the filter bench. Before the mend 21 samples missed the swing row and 13 the compression row (worst 4.91 dB, sample 25). After it, ``signoff run signoff/lpf5.toml`` on the commit of the mend meets both at every corner and in every sample, at most 1.10 mVpp and 0.084 dB at the corners and 2.17 mVpp and 0.082 dB in the samples (see the filter notes).
   * - T7
     - The mode that oscillates is never excited by a step on ``vcm``. Every cell inverts the common mode through its tail sink (gc), and the alternating pattern (0.31, −0.81, 1, −0.81, 0.31) sees up to 1.6·gc of negative conductance.
     - serious
     - A kick on node 3 at rest held to the ``cm_ring`` row. The mend doubles every node's proportional common-mode conductance: a quarter of each load's current on the controlled part in place of an eighth, through a 48/2 µm diode that carries one load's current, so the line's pole follows the doubled gain. ``lavgyro cmloop`` takes the five coupled loops with every cell's gc, at every corner.
     - Built: the AC injection runs of ``lavgyro cmloop`` on the netlist of commit 7d4493f give gc = 5.9 to 10.8 µS and an own conductance of 16.4 µS on nodes 2 to 4 at slow_hot, below 1.618 × 10.8 µS, and the coupled model puts that pattern at 1.01 of the gc that makes it grow. On the mend the own conductance is 32.4 µS at slow_hot, and gc must rise by a factor of 1.79 at slow_hot and 3.8 to 3.9 at the other corners before any pattern grows. ``test_coupled_modes_of_the_filter_decay_and_agree_with_a_kicked_run`` holds every corner's modes decaying and that factor above 1.5, and the kicked run at slow_hot agrees with the model's least damped mode (0.90 of its decay, pattern match 0.998).
   * - T8
     - At rest the mode grows at slow_hot without mismatch, by about 2.2 % a 10 µs period.
     - serious
     - The kick is given with the tone off, and the mend (T7).
     - Built: ``cm_ring`` at the seven corners and in the 40 samples. Before the mend slow_hot read 0.478 against 0.05 and 37 samples missed. After it the ring ratio is at most 0.00035 at the corners (0.00017 at slow_hot) and 0.00018 in the samples.
   * - T9
     - A settle test of two periods that agree passes slow growth, because at 2.2 % a period two periods agree within 1 mV.
     - serious
     - The settle test fails any growth of a node's swing between the last two periods beyond 0.5 % plus 1 µV, and the kick carries the stability.
     - Built: ``test_slowly_growing_sinusoid_is_not_settled``, ``test_swing_growth_at_limit`` and ``test_one_growing_node_is_not_settled`` in ``tests/test_lpf5_post.py``. Before the mend it caught 19 samples, four of which swung only 1.4 to 5.7 mVpp.
   * - T10
     - A run that does not settle would be voided and lose its figures.
     - serious
     - The run prints every figure with ``settled = 0`` and ``rows_met = 0``, and ``settled`` is a row of the project's own configuration.
     - Built: ``test_unsettled_run_still_prints_every_figure`` and the rows ``settled`` and ``settled_mismatch``. Before the mend 19 samples printed their figures as not settled; after it every corner and sample has settled.
   * - T11
     - The settle bound was not in the CI budget.
     - serious
     - One transient of fixed length (40 µs, four periods of the tone), judged in the post script.
     - The CI time of a clean clone, in the closing note of the mend, and the extracted timing of the layout (lpf5).
   * - U1
     - The first form of the mend doubled the proportional gain with a smaller diode (12/1 µm). The crossover doubled to 12 MHz while the line's pole stayed, and the loop-gain run gave 37.5 to 38.4° at fast_cold, with a 30 % undershoot after a kick on node 1. No row saw it.
     - serious
     - The diode carries twice the current instead, so its gm and the line's pole rise with the gain. The sensing pairs and their tails are doubled with it. The reviewer's own proposal, controlled devices of 6/1 µm with a quarter of the gate, gave 65 to 68° at fast_cold, but it cost the cell 0.5 dB of gain at fast_hot on the extracted layout (34.87 dB) and the extracted cell bench failed its operating point at fast_cold.
     - Built: the loop-gain runs of ``lavgyro cmloop`` on the mend give 48.1 to 68.7°, the least at fast_cold on node 1, against 48.4 to 83.7° before the mend (see the filter notes). The ``cm_overshoot`` row does not see this loop, because the step on ``vcm`` barely excites it.
   * - U2
     - The margin of the mend against gc was not known. With the first form the mode returned at 0.6 of the new conductance.
     - serious
     - None beyond the doubled conductance. The extracted filter must repeat the count.
     - Built: the coupled model's factor on gc (``lavgyro cmloop``), 1.79 at slow_hot, and the second review's runs on the form with a 24/1 µm diode, in which samples 24 and 25 ring again only when the proportional conductance is cut to about 0.6 of that form's. The final form has 6 % less conductance at slow_hot (32.4 against 34.3 µS), which would put its edge near 0.66 by that scaling. The stress was not run on the final form. Not built yet: the same on the extracted netlist (lpf5).
   * - U3
     - Each controlled device carried 28 to 35 % of its load's current, not a quarter, because the diode of both earlier forms was 1 µm long and the controlled devices are 2 µm long. The cell was signed off at a quarter, and at a third its gain at fast_hot falls to 34.2 dB on the schematic.
     - serious
     - The diode has the controlled devices' length (48/2 µm), so the mirror ratio is exact. Node 1 still reads a higher share (31 to 33 %), because its loads carry less IB: two inputs draw on three outputs. Its controlled devices carry the same current as those of the other nodes.
     - Built: the operating point of the filter at slow_hot and fast_hot, where each controlled device carries 1.68 µA at slow_hot on every node, a quarter of the diode's 6.85 µA. That is 26.2 % of a load on node 3 and 32.6 % on node 1 (working runs of the second review's deck on the final netlist, not committed). The cell bench's quarter is that of nodes 2 to 4, and a node-1 cell carries the same controlled current with less in its main part.
   * - U4
     - The xquad cell bench rested its common-mode loop on ``vload``, so with the outputs held the controlled part ran at the share its width gives it (an eighth), not the filter's quarter.
     - serious
     - The bench's loop rests on a replica of the controlled part under its cascode carrying its share.
     - Built: ``test_common_mode_control_against_the_bench`` in ``tests/test_model.py``, which found it (model 26.1 µA/V against 13.9 µA/V on the bench), now within 10 % (25.8 µA/V on the bench at tt).
   * - U5
     - With twice its current the controlled device XMPFA sat at the edge of saturation behind its 4/0.5 µm cascode, and the cell's gain at fast_hot fell to 34.05 dB on the extracted layout.
     - serious
     - The controlled cascode is doubled to 8/0.5 µm, which leaves the controlled device 29 mV out of triode at fast_hot in the cell bench.
     - Built: ``signoff run signoff/xquad.toml`` on the mended cell's layout, SIGNOFF PASS with 35.2 dB at fast_hot (see the xquad notes), and ``lavgyro margins``.
   * - V1
     - At ss, 1.32 V and 125 °C the extracted filter's corner peaks below 0.98 MHz with VB inside its range.
     - serious
     - None yet. The fix of T3 must also cover this crossing.
     - Open: ``study:fc_ss_1v32_125c`` in the pending list.
