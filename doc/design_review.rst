Design review findings
======================

The design review of the architecture hunted failures in ordinary operation, in limits and mode changes, and in the budgets. It found ten serious cases (R1 to R10) and six minor ones (M1 to M6). A second review of the plan added two cases about the load that the next cell puts on each node (S1 and S2). A review of the revised plan after the first cell added five more (T1 to T5). The architecture carries the fixes of every round. This note keeps one row per finding with the test or run that covers it.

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
     - Built on the schematic: one eighth of each load on ``vcmfb`` (the cell's split), one amplifier a node with a slow integrating path on the node's own fixed load line, and the project's row ``cm_overshoot`` on the filter bench's 10 mV step on ``vcm``, at most 1.55 % at every corner (``signoff run signoff/lpf5.toml`` of this issue, see the filter notes). The hand calculation of the three poles at the seven corners and five nodes gives 65.5 to 79.6° (``lavgyro cmloop``), and the AC loop-gain run by double injection gives 48.4 to 83.7° at tt, slow_hot and fast_cold on nodes 1 and 2, the least at slow_hot on node 2, where the hand calculation overstates it by 31°. An earlier amplifier with a 19/2 µm diode gave 22 to 40° in the same run. The step row does not measure the phase margin, because the step reaches the nodes through the cells and bias lines as well as through the loop.
   * - T3
     - The cells' own capacitance fills much of node 1, so too little of its capacitor is MIM to follow the capacitor corner.
     - serious
     - The tool refuses a node whose cells take more than two thirds of its capacitor, with one line that names the node. ``lavgyro design`` prints the fill of every node.
     - Built: ``test_fill_just_inside_two_thirds_is_placed`` and ``test_fill_just_past_two_thirds_is_refused`` in ``tests/test_prewarp.py`` (66.6 % placed, 66.75 % refused), and the order and fc cases of ``test_outside_the_window_fails_in_one_line_and_writes_nothing`` with ``test_order_just_inside_the_fill_limit_is_sized`` in ``tests/test_cli.py`` (with the shifted cell, order 5 sized and order 6 refused at 74 % of node 1). For lpf5 the cells take 55.2 % of node 1 after pre-warping (see the engine notes). With the extracted cell's capacitance, at least 39.8 % of every node is MIM at every corner, the least at node 1 at fast_hot (``test_extracted_cell_leaves_a_third_of_every_node_as_mim`` in ``tests/test_design.py``). The estimate is replaced by the extracted node capacitance once lpf5 is drawn (lpf5).
   * - T4
     - The CI budget was counted in minutes, not bench runs.
     - serious
     - The budget is stated in runs, and one extracted lpf5 sample at slow_hot is timed before the Monte Carlo is configured.
     - One schematic run of the filter bench takes 31 s at tt and 39 s at slow_hot on one core, and the spec group of ``signoff run signoff/lpf5.toml`` (7 corners and 40 samples) took 252 s on eight cores, so the 47 runs take about 15 minutes on two cores. The extracted sample is timed with the layout (lpf5), before its Monte Carlo is configured. The figures are in the filter notes.
   * - T5
     - The spread of the gm phase over the corners eats the ripple margin, because the capacitors cannot follow it.
     - serious
     - Pre-warping takes the cell model of every corner and chooses the set that maximises the least margin of the pass-band and stop-band rows, each corner tuned to fc. It prints the least margins and their corners. The rise above DC up to fc is held to the pass-band row as well, so the search cannot hide a peak above fc/2.
     - Built: ``tests/test_prewarp.py`` holds two corners of unequal phase in both orders (``test_corner_order_changes_nothing``, ``test_least_margin_is_named_at_its_corner``, ``test_peak_is_held_to_the_passband_row_and_named_at_its_corner``), each row just past and just inside its limit, and the result against pre-warping at tt alone. For lpf5 with the unshifted cell the least margins rose from 0.098 to 0.212 dB of ripple and from 2.90 to 4.24 dB of stop-band. With the shifted cell, whose gm phase spreads from −35.4 to +9.2 mrad, they are 0.162 dB of ripple at fast_cold and 3.24 dB of stop-band at fs_cold (``lavgyro design`` on this commit, see the engine notes). Not built yet: the lpf5 pass-band and stop-band rows on the filter bench (lpf5).
