lpf5: fifth-order gm-C low-pass filter
======================================

``lpf5`` is the fifth-order Butterworth ladder of the architecture (Filter), built from eleven ``xquad`` cells at g0 = 4 µA/V with its corner tuned to 1.00 MHz. The cells sit on five differential node pairs. A cell's sign is a crossing of its two output wires, so the ladder needs no inverting cell. Each node capacitor is a floating cap_cmim across its pair, split into two equal halves whose bottom plates lie on opposite nets, so each net carries one top and one bottom plate and the pair stays symmetric. Every bias line is made inside the block from ``ibias``, ``itune`` and ``vcm``, and each node has a common-mode feedback amplifier of its own.

``lavgyro design`` writes ``cells/lpf5.spice`` through ``lavgyro/ladder.py``. The node capacitors come from pre-warping (see the engine notes), and the bias cell and the CMFB amplifier are rendered from the templates ``lpf5_bias.spice.j2`` and ``lpf5_cmfb.spice.j2``. The netlist is edited only through those sources.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - On the benches
   * - inp, inn
     - input
     - differential input, common mode at ``vcm``
     - common mode at vcm, 200 mVpp differential at 100 kHz for HD3
   * - outp, outn
     - output
     - differential output (node 5), unbuffered
     - unloaded
   * - ibias
     - input
     - reference current into the bias cell
     - 1 µA
   * - itune
     - input
     - tuning current, sets IB = itune/10 in every cell and so VB
     - tuned to 1.00 MHz, 13.7 to 36.6 µA over the corners
   * - vcm
     - input
     - common-mode reference of every node, drives gates only
     - 0.72 V
   * - vdd, vss
     - supply
     - supply and ground
     - 1.2 V at tt, 1.08 V or 1.32 V at the other corners

Nodes and capacitors
--------------------

.. list-table::
   :header-rows: 1

   * - Node
     - Cells driving it (input node, sign)
     - Ideal (fF)
     - Total (fF)
     - Cells (fF)
     - Placed MIM (fF)
     - Fill by the cells
     - MIM share
     - Each half, W × L (µm)
   * - 1
     - in (input, +), s (1, −), 21 (2, −)
     - 393.5
     - 441.5
     - 243.6
     - 197.9
     - 55.2 %
     - 44.8 %
     - 7.99 × 8.15
   * - 2
     - 12 (1, +), 32 (3, −)
     - 1030.1
     - 985.4
     - 200.6
     - 784.8
     - 20.4 %
     - 79.6 %
     - 15.985 × 16.26
   * - 3
     - 23 (2, +), 43 (4, −)
     - 1273.2
     - 1428.2
     - 200.6
     - 1227.7
     - 14.0 %
     - 86.0 %
     - 20.075 × 20.28
   * - 4
     - 34 (3, +), 54 (5, −)
     - 1030.1
     - 985.4
     - 200.6
     - 784.8
     - 20.4 %
     - 79.6 %
     - 15.985 × 16.26
   * - 5
     - 45 (4, +), L (5, −)
     - 393.5
     - 441.5
     - 200.6
     - 240.9
     - 45.4 %
     - 54.6 %
     - 8.745 × 9.075

The figures are those of ``lavgyro design`` on this commit. Total is the pre-warped capacitance of the node, Cells is the cells' own capacitance across the pair at tt from ``lavgyro model`` plus the wiring of the extracted ``xquad``, Placed is Total less Cells, and the MIM share is Placed over Total. Node 1 carries one cell output more than the others. Every node keeps more than a third of its capacitance as MIM.

Bias cell
---------

``lpf5_bias`` makes ``vtail``, ``vcast``, ``vcasn`` and ``vcasp``. The tuning sinks take no line of their own.

- Tuning. ``itune`` flows into a diode of ten sink widths (240/4 µm, 20 fingers of the sinks' 12 µm), and the gates of all 22 tuning sinks and of the CMFB tail copies hang on the ``itune`` net itself. IB is therefore itune/10, and ``itune`` stays above 13 µA at every corner, where the architecture asks for 10 µA.
- Tail. The tail law I_tail = 2K·v3² + 4·g0·v3 + 2·g0·VB is summed in PMOS mirrors into a diode of one tail finger (4/1 µm), which therefore carries a quarter of the law. The K term comes from a ΔVGS loop: one quad finger (0.475/4 µm) against sixteen (7.6/4 µm), with ``ibias`` through 18 rppd segments between their gates, and the loop's current is mirrored into the line. The constant term is a mirror of ``ibias``. The IB term is a quarter-size copy of the tuning sink on ``itune``, mirrored through a PMOS pair.
- Sink cascodes. ``vcast`` is the diode of a quarter-size sink-cascode replica over a quarter-size tuning sink on ``itune``. A constant current derived from ``ibias`` flows through an rppd resistor at the replica's source, which lifts the source so that the sinks stay saturated at the highest IB.
- NMOS cascodes. ``vcasn`` is the diode of a quarter-size NMOS cascode replica carrying an eighth of the tail. Its source is held a fixed rppd drop below a copy of ``vcm``, and that copy is made by two matched NMOS followers, one down from ``vcm`` and a diode back up, both at the same current. In the bias cell ``vcm`` drives one gate only and is not loaded.
- PMOS cascodes. ``vcasp`` is the diode of a quarter-size PMOS cascode replica under an rppd resistor from ``vdd``, carrying a quarter of half a tail plus IB.

The bias cell no longer makes the fixed load lines. Each node's CMFB amplifier makes its own ``vload`` (see below).

The bias testbench (``signoff sim signoff/lpf5.toml bias --schematic --samples 0``) compares every line of the block with the ideal source of the cell testbench at the seven corners, with ``ibias`` at 1 µA and the inputs at ``vcm``. The tables give the block's line less the ideal one in mV. ``vload2`` stands for the balanced nodes 2 to 5. The ``itune`` net lies within 1 µV of the ideal sink diode at every corner and is not listed.

.. list-table:: itune = 15 µA (IB = 1.5 µA), mV
   :header-rows: 1

   * - Corner
     - vcast
     - vtail
     - vcasn
     - vcasp
     - vload1
     - vload2
   * - tt
     - 6.6
     - −0.2
     - 19.4
     - 43.5
     - 1.0
     - 0.1
   * - slow_hot
     - 18.2
     - 3.7
     - −14.1
     - 48.4
     - −2.0
     - −3.6
   * - slow_cold
     - −1.7
     - −1.6
     - −24.1
     - 54.0
     - 1.9
     - 1.3
   * - fast_cold
     - 0.1
     - −3.0
     - 50.2
     - 22.7
     - 3.2
     - 2.5
   * - fast_hot
     - 5.9
     - 1.2
     - 18.3
     - 38.3
     - −2.1
     - −4.7
   * - sf_cold
     - −7.6
     - −4.0
     - −2.4
     - 61.4
     - 3.7
     - 2.9
   * - fs_cold
     - −12.6
     - −5.1
     - −25.3
     - 46.1
     - 4.4
     - 3.6

.. list-table:: itune = 35 µA (IB = 3.5 µA), mV
   :header-rows: 1

   * - Corner
     - vcast
     - vtail
     - vcasn
     - vcasp
     - vload1
     - vload2
   * - tt
     - 27.5
     - −0.5
     - 18.1
     - −12.3
     - 2.3
     - 0.9
   * - slow_hot
     - 28.4
     - 1.7
     - −19.0
     - −12.3
     - 1.9
     - −0.2
   * - slow_cold
     - 13.8
     - −2.6
     - −28.0
     - 7.8
     - 3.4
     - 2.3
   * - fast_cold
     - 28.9
     - −2.6
     - 50.9
     - −29.3
     - 3.4
     - 2.3
   * - fast_hot
     - 13.8
     - 1.4
     - 16.4
     - −14.9
     - 0.6
     - −2.0
   * - sf_cold
     - 10.9
     - −4.3
     - −5.3
     - 14.7
     - 4.4
     - 3.2
   * - fs_cold
     - 3.8
     - −5.3
     - −28.1
     - −0.6
     - 4.9
     - 3.7

``vcasp`` lies furthest from its ideal, 61 mV high at sf_cold with ``itune`` at 15 µA, and 23 to 61 mV high at every corner at that end of the range. A high ``vcasp`` takes headroom from the PMOS loads and gives it to the cascodes. ``vtail`` stays within 5.3 mV of the ideal line, but at the cold corners that is a large error in current. A copy of the cell's tail sink on the block's ``vtail`` carries 9.57 µA against the law's 10.93 µA at fs_cold and 35 µA, 12.5 % low, and 2 to 7 % above the law at the hot corners. The error moves the quad's overdrive rather than gm, and every row still holds at those corners (see Results on the schematic).

Common-mode feedback
--------------------

``lpf5_cmfb`` serves one node pair. Two NMOS pairs (3/4 µm) sense the two nets of the node against ``vcm``, with no divider on the node. Each pair's tail is two stacked copies of half a tail finger on ``vtail`` and a half-size copy of the tuning sink on ``itune``, so the line's rest current follows (tail/2 + IB)/2 over the corners. The pairs' reference sides feed a PMOS diode (24/1 µm) on the node's ``vcmfb`` line. The diode mirrors into the controlled part of every load on the node, one eighth of each load (12/2 µm against 84/2 µm) with its own short cascode (4/0.5 µm) into the output. The diode is shorter than the loads it mirrors, to keep its own gate capacitance off the line, because the integrating path below sets the node's common mode and the mirror ratio only sets the controlled share. The amplifier's gain is 0.33 at tt. With half the present tails it drew 2.7 µA at tt, so it draws about 5.4 µA now, against the 6 µA it may.

The same amplifier holds a slow integrating path. A small OTA (1/4 µm pairs on ``vcm``, tails of about IB/100 from ``itune``, a PMOS mirror) drives the node's own fixed load line ``vload{k}``, whose only load is the large gate capacitance of the node's main loads (84/2 µm, two a cell). The common-mode error is integrated on that capacitance.

The design went through three versions:

- The first took ``vload`` from replicas in the bias cell. With a diode-loaded amplifier of gain near 0.25, any replica error of a few percent of the tail left the node's common mode 50 to 100 mV off, 0.82 to 0.89 V at slow_hot, where the tail sinks sit in triode and a replica could not follow them. With the integrating path every node settles at ``vcm`` at every corner, 0.7197 to 0.7204 V at slow_hot on the schematic.
- With the amplifier's pairs 0.5 µm and 1 µm wide, the slow_hot filter drifted away from its operating point after a 1 mV step on ``vcm`` without the integrating path, and oscillated near 1 MHz with it (HD3 −35.6 dBc at slow_hot). Pairs of 2 µm and wider were stable, and we chose 3 µm.
- With a 19/2 µm diode at half the present current, the loop-gain run gave only 22 to 40° of phase margin (30.3° at tt on node 2, 22.4° at slow_hot, 26.9° at fast_cold), although that version met every row and held the yield row with 40 of 40 samples (``signoff run`` at commit 361d798). Doubling the amplifier's current and shortening the diode moved the line's pole from about 6 to 15 MHz at tt, which gives the present figures.

Hand calculation
~~~~~~~~~~~~~~~~

``lavgyro cmloop`` computes the three poles of each node's loop at the seven corners: the node's common mode as an integrator on the cells' and the amplifier's capacitance, the ``vcmfb`` line (the diode on the line's gate capacitance) and the controlled path (the short cascode on its source node). The cells' figures are those of the extracted cell testbench (see the xquad notes, Figures), and the amplifier's come from an operating point of the filter at each corner's tuned ``itune``. Nodes 2 to 5 give the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Crossover, node 1 / 2 (MHz)
     - Line pole, node 1 / 2 (MHz)
     - Path pole (MHz)
     - Phase margin, node 1 / 2 (°)
   * - tt
     - 0.332
     - 4.11 / 3.38
     - 10.98 / 15.53
     - 274.0
     - 68.6 / 77.0
   * - slow_hot
     - 0.308
     - 3.11 / 2.56
     - 10.35 / 14.62
     - 237.4
     - 72.5 / 79.4
   * - slow_cold
     - 0.338
     - 4.57 / 3.79
     - 11.48 / 16.24
     - 282.3
     - 67.4 / 76.1
   * - fast_cold
     - 0.340
     - 5.55 / 4.60
     - 12.72 / 17.98
     - 343.6
     - 65.5 / 74.9
   * - fast_hot
     - 0.309
     - 3.25 / 2.66
     - 10.84 / 15.30
     - 259.7
     - 72.6 / 79.6
   * - sf_cold
     - 0.339
     - 4.76 / 3.97
     - 11.31 / 16.01
     - 291.3
     - 66.2 / 75.3
   * - fs_cold
     - 0.341
     - 5.11 / 4.25
     - 12.00 / 16.98
     - 302.4
     - 66.0 / 75.1

By hand the least margin is 65.5° at fast_cold on node 1, where node 1's larger line brings its pole closest to the crossover.

Loop-gain run
~~~~~~~~~~~~~

The same command breaks one node's ``vcmfb`` line on the schematic and measures the loop gain by double injection, a voltage and a current run at the break (``lavgyro cmloop --node N --cell X --corner C``, with ``xs`` on node 1 and ``x12`` on node 2):

.. list-table::
   :header-rows: 1

   * - Corner, node
     - Crossover, run / hand (MHz)
     - Phase margin, run / hand (°)
   * - tt, 2
     - 5.36 / 3.38
     - 59.0 / 77.0
   * - tt, 1
     - 6.11 / 4.11
     - 65.2 / 68.6
   * - slow_hot, 2
     - 2.70 / 2.56
     - 48.4 / 79.4
   * - slow_hot, 1
     - 3.84 / 3.11
     - 83.7 / 72.5
   * - fast_cold, 2
     - 7.08 / 4.60
     - 56.4 / 74.9
   * - fast_cold, 1
     - 8.01 / 5.55
     - 62.0 / 65.5

The loop as built has 48 to 84° of phase margin, the least at slow_hot on node 2. The run crosses over 1.05 to 1.6 times higher than by hand, chiefly because the cell testbench's input capacitance is a differential figure, while for the common mode the quad's gate-source capacitance is bootstrapped by its tail node, so the node's common mode has less capacitance than the hand calculation gives it. The hand calculation overstates the margin by up to 31° (slow_hot, node 2). The integrating path is not in the three-pole model. It holds the node at low frequencies, so the broken loop's gain rises with frequency up to a peak below 1 MHz, and near the crossover it takes phase that the hand calculation does not count. At slow_hot on node 1 the run gives more margin than the hand calculation.

The filter testbench steps ``vcm`` by 10 mV and measures the overshoot of each node's common mode. It overshoots by at most 1.55 % (slow_hot), far below the 23 % that a two-pole loop at 45° would give. The step reaches the nodes through the cells and the bias lines as well as through the loop, so the response is dominated by paths that do not ring. The 23 % row catches a loop that rings or runs away. It does not measure the phase margin, and the loop-gain run is the figure to follow.

Common mode at rest and under the tone
--------------------------------------

A step on ``vcm`` moves every node together, which is the best-damped of the common-mode patterns, so the step cannot show a mode in which neighbouring nodes move against each other. The filter testbench therefore also kicks node 3 at rest and reads the nodes' common mode during the HD3 tone. Both are judged by ``benches/lpf5_post.py``.

- Kick. With the tone off and ``vcm`` held, a 1 ns pulse of 10 µA into each net of node 3 at 0.5 µs puts 10 fC on each net. The post script takes the swing of node 3's common mode from the kick to 1 µs after it, and the largest swing of the five nodes from 2 to 4 µs after it, each less its least-squares straight line, and prints their ratio as ``cm_ring_ratio``. The ring is read on ngspice's own time points, because a copy linearized at 10 ns misses the peak of the first nanoseconds (35 mV against 50 mV at slow_hot). Each point is weighted by the time it spans, so the dense steps at the kick do not pull the line.
- Tone. One transient of 40 µs, four periods of the 100 kHz tone, at a 20 ns step and linearized onto it. HD3, the fundamental and each node's peak-to-peak common mode are read on the last period (30 to 40 µs) by the post script's own Fourier sums. ``compression_db`` is the small-signal gain at 100 kHz from the AC analysis after tuning, less the settled gain, which is the output's fundamental over the input's on the last period.
- Settling. A run has settled when the fundamental of its last period lies within 0.05 dB of the period before and no node's swing grows from one period to the next by more than 0.5 % plus 1 µV. Between the last two periods no node's swing grows by more than 0.03 % at any corner, so the allowance only covers the simulator's noise, and the 2.2 % a period of the mode that grows at rest is still caught. A run that has not settled prints every figure, with ``settled = 0`` and ``rows_met = 0``, and is never voided.

The tuning steps change ``itune`` with ``alter`` on its source rather than ``alterparam`` and ``reset``, so a step costs one operating point and no reload of the circuit, and a sample keeps its mismatch because nothing is reloaded. The tuned value is then set with ``alterparam`` once, so the resets before the kick and the step keep it. The search itself is unchanged and lands on the same ``itune`` to the printed digit at every corner.

The post script's figures were compared with a second calculation once each (``tests/test_lpf5_post.py``). HD3 and the fundamental of a tanh stage agree with ngspice's own ``fourier`` on the same last period within 0.05 dB and 0.1 %. The ratio of a parallel RLC tank of Q = 10 at 1.67 MHz, kicked with 10 fC, agrees with its closed-form ring within 3 %. A sinusoid that grows by 2.2 % a period reads as not settled, although its two last periods agree within 1 mV.

Corners
~~~~~~~

``signoff run signoff/lpf5.toml`` at the commit that carries these notes gives, on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - HD3, last period (dBc)
     - Fundamental (mV)
     - Compression (dB)
     - CM swing, node 1 (mVpp)
     - CM swing, node 3 (mVpp)
     - Node 3 after the kick (mVpp)
     - Node 3, 2 to 4 µs (mVpp)
     - Ring ratio
   * - tt
     - −52.72
     - 47.74
     - 0.056
     - 0.89
     - 0.29
     - 49.5
     - 0.005
     - 0.00010
   * - slow_hot
     - −50.35
     - 46.22
     - 0.067
     - 1.29
     - 0.40
     - 50.5
     - 24.2
     - 0.478
   * - slow_cold
     - −49.32
     - 47.99
     - 0.084
     - 1.13
     - 0.35
     - 49.0
     - 0.008
     - 0.00016
   * - fast_cold
     - −51.87
     - 47.78
     - 0.060
     - 1.09
     - 0.39
     - 48.3
     - 0.008
     - 0.00017
   * - fast_hot
     - −49.20
     - 45.53
     - 0.078
     - 0.63
     - 0.23
     - 45.1
     - 0.001
     - 0.00004
   * - sf_cold
     - −49.66
     - 47.86
     - 0.081
     - 1.15
     - 0.38
     - 48.7
     - 0.009
     - 0.00017
   * - fs_cold
     - −51.00
     - 47.79
     - 0.069
     - 1.08
     - 0.34
     - 47.8
     - 0.008
     - 0.00017

Every corner has settled, and node 1 carries the largest swing of the tone at every corner, 0.63 to 1.29 mVpp against 20 mVpp. HD3 on the last period equals the 10 to 20 µs reading of the earlier testbench to its printed 0.1 dB at every corner (−50.35 dBc in both at slow_hot), and at tt and slow_hot the fundamental of the last three periods agrees to six digits, so the differential path without mismatch settles within its first period. Compression is 0.056 to 0.084 dB.

The kick separates slow_hot from the other six corners. Elsewhere the common mode has fallen by more than three decades 2 µs after the kick. At slow_hot node 3 still swings 24.2 mVpp from 2 to 4 µs, against 0.05 × 50.5 mVpp allowed, so the ``cm_ring`` row is missed by a factor of ten. The ratio is below 1 although the mode grows at rest, because the first window holds the fast part of the response: node 3 jumps by 41 mV within the 1 ns pulse and falls to about 30 mV within 50 ns before it rings. The late swing agrees with the case at rest of the common-mode bench issue, 22.0 mVpp for 9 fC, which is 24.4 mVpp for 10 fC. The 4.5 µs of the testbench are too short to show that case's growth of 2.2 % a 10 µs period, which the ``cm_ring`` row does not need.

Mismatch samples
~~~~~~~~~~~~~~~~

The same run, 40 fixed-seed samples at slow_hot, the seeds that ``signoff run`` gives them:

.. list-table::
   :header-rows: 1

   * - Row
     - Samples that miss
     - Worst
   * - ``cm_swing_mismatch`` (at most 20 mVpp)
     - 21: 2, 3, 4, 7, 8, 10, 14, 16, 18, 19, 20, 24, 25, 28, 30, 31, 32, 33, 35, 36, 40
     - 452.2 mVpp at node 3, sample 25
   * - ``compression_mismatch`` (at most 1 dB)
     - 13: 2, 4, 7, 14, 16, 20, 24, 25, 28, 31, 33, 35, 36
     - 4.91 dB, sample 25
   * - ``cm_ring_mismatch`` (at most 0.05)
     - 37, all but 5, 12 and 26 (0.029 to 0.032)
     - 5.40, sample 24
   * - ``settled_mismatch``
     - 19: 2, 3, 4, 7, 8, 10, 13, 14, 16, 17, 18, 19, 20, 27, 30, 32, 36, 38, 40
     - growth of 460 % a period, sample 18
   * - ``yield`` (rows_met, at least 0.95)
     - 19, the samples that have not settled
     - 0.525

No sample misses fc, the VB range, the stop band, the pass band or HD3 on its last period, so every miss of the yield row comes from settling. The 21 samples that oscillate are those of the common-mode bench issue, and node 3 carries the largest swing in each of them. Of the 21, six (24, 25, 28, 31, 33 and 35) have reached a steady limit cycle and read as settled, so ``rows_met`` counts them as met, and only the swing and compression rows catch them. Fifteen are still growing at 40 µs and read as not settled. Four more samples (13, 17, 27 and 38) swing only 1.4 to 5.7 mVpp but grow by 5 to 340 % a period, so only the settling row sees them.

The figures differ from the table of the common-mode bench issue where that table read other periods:

- The oscillating samples swing 70 to 452 mVpp at node 3 on the last period, against 53 to 453 mVpp in the issue's table. Fifteen of them still grow between the last two periods, so a later period reads more. Sample 18 gives the low end, and it grows by a factor of 5.6 from one period to the next.
- Sample 25 settles at a fundamental of 26.50 mV, as in the table, and its compression is 4.91 dB.
- Sample 36 reads −48.20 dBc on 30 to 40 µs, inside the −47.8 to −51.2 dBc that the table gives from 30 µs on. Its fundamental of 36.47 mV and compression of 2.24 dB agree with the table's 36.5 mV and 2.2 dB. It still grows by 1.25 % a period, so it is not settled and misses the yield row, as it did through HD3 before.

The mend of the mode is the next issue. These rows stand in ``signoff/pending`` with the figures above until it lands.

Results on the schematic
------------------------

``signoff run signoff/lpf5.toml`` on the present design meets every binding row of the differential path on the schematic at the seven corners, and ends SIGNOFF OPEN with those rows waiting in the pending list for the layout. The yield row is missed, 21 of 40 fixed-seed samples at slow_hot (0.525 against 0.95), because 19 samples have not settled (see Common mode at rest and under the tone). At commit 864d6f2, which read HD3 on 10 to 20 µs and judged no settling, it held with 39 of 40, and sample 36 missed HD3 alone at −37.7 dBc. The supply row gives 160.3 µA at tt against 250 µA. Per corner, from the same run, whose figures in this table are those of commit 864d6f2 to the printed digits:

.. list-table::
   :header-rows: 1

   * - Corner
     - itune (µA)
     - VB (V)
     - VB margin (mV)
     - fc (MHz)
     - Ripple (dB)
     - At 2 fc (dB)
     - HD3 (dBc)
     - Supply (µA)
     - CM overshoot (%)
     - Noise (µVrms)
   * - tt
     - 20.47
     - 0.1036
     - 75.6
     - 1.0002
     - 0.008
     - 30.38
     - -52.7
     - 160.3
     - 0.57
     - 624
   * - slow_hot
     - 36.69
     - 0.2095
     - 30.4
     - 1.0001
     - 0.149
     - 31.38
     - -50.4
     - 181.0
     - 1.55
     - 618
   * - slow_cold
     - 15.28
     - 0.0792
     - 51.2
     - 0.9999
     - 0.033
     - 29.58
     - -49.3
     - 139.6
     - 0.39
     - 528
   * - fast_cold
     - 13.77
     - 0.0617
     - 33.7
     - 1.0002
     - 0.131
     - 29.89
     - -51.9
     - 179.8
     - 0.16
     - 674
   * - fast_hot
     - 32.10
     - 0.1646
     - 75.4
     - 1.0001
     - 0.071
     - 31.91
     - -49.2
     - 201.8
     - 1.21
     - 746
   * - sf_cold
     - 15.04
     - 0.0716
     - 43.6
     - 0.9997
     - 0.053
     - 29.94
     - -49.7
     - 142.8
     - 0.35
     - 574
   * - fs_cold
     - 14.19
     - 0.0691
     - 41.1
     - 0.9995
     - 0.092
     - 29.70
     - -51.0
     - 160.6
     - 0.28
     - 596

The limits are fc within 1.00 MHz ±2 %, a VB margin of at least 0, at most 0.3 dB of ripple to fc/2, at least 27 dB at 2 fc, HD3 of at most −40 dBc, at most 250 µA at tt and at most 23 % of overshoot. The least margins are 30 mV of VB at slow_hot, 2.6 dB of stop-band at slow_cold and 9.2 dB of HD3 at fast_hot. The supply row judges tt only. The stretch noise row is missed, 528 to 746 µVrms against 70 µVrms, as the architecture (Budgets) expected.

Prediction against the testbench
--------------------------------

The testbench figures of this section come from the run at commit 361d798, whose amplifier had the 19/2 µm diode at half the present current. The present amplifier moves VB by at most 0.6 mV, the attenuation at 2 fc by at most 0.11 dB and the ripple by at most 0.002 dB, and it raises the supply by 14 to 22 µA (the results above).

``lavgyro design`` predicts the tuned VB, the shape after tuning and the untuned corner of every sign-off corner from the cell model. The testbench figures below are those of the run above.

.. list-table::
   :header-rows: 1

   * - Corner
     - VB, tool / bench (V)
     - Ripple, tool / bench (dB)
     - At 2 fc, tool / bench (dB)
   * - tt
     - 0.108 / 0.1033
     - 0.033 / 0.007
     - 31.06 / 30.27
   * - slow_hot
     - 0.219 / 0.2090
     - 0.110 / 0.148
     - 31.08 / 31.28
   * - slow_cold
     - 0.081 / 0.0790
     - 0.016 / 0.035
     - 30.29 / 29.48
   * - fast_cold
     - 0.062 / 0.0615
     - 0.138 / 0.133
     - 30.31 / 29.77
   * - fast_hot
     - 0.168 / 0.1641
     - 0.104 / 0.070
     - 32.25 / 31.81
   * - sf_cold
     - 0.072 / 0.0715
     - 0.052 / 0.054
     - 30.56 / 29.83
   * - fs_cold
     - 0.070 / 0.0690
     - 0.097 / 0.093
     - 30.24 / 29.59

The testbench resolves VB to about 0.1 mV (the bisection's last step of 14 nA of ``itune``), ripple to a few mdB and the attenuation exactly at its one frequency, so every difference above is real. The bench's VB is that of the cell nearest its bound, but the eleven cells agree within 2 µV on the schematic at tt, slow_hot and fast_cold. The tool needs 1 to 5 % more VB, the most at tt and slow_hot:

- The model's gm of (K/2)·VB runs 1 to 5 % below the cell testbench (see the xquad notes, Model against simulation), so the tool asks for more VB for the same gm.
- The cells' capacitance in the tool includes the wiring of the extracted ``xquad`` (25.2 fF on each input, 13.5 fF on each output). The schematic has none, which leaves about 45 fF less across node 1 and about 39 fF less across the other nodes, so the schematic needs less gm.
- The CMFB amplifiers add their pairs' gate capacitance to each node, which the tool does not count, and which works the other way.
- The filter's wiring between the cells is not in the schematic.

The same differences move the placed set off its pre-warped ratios, most on nodes 1 and 5, where the missing wiring is about a tenth of the node. The testbench gives 0.2 to 0.8 dB less attenuation at 2 fc than the tool, and a ripple within 0.04 dB of the prediction. Both rows keep their margin. The extracted filter must replace the tool's estimate before the prediction is compared again.

Corner before tuning
~~~~~~~~~~~~~~~~~~~~

The tool's two untuned corners are taken with the cell of each corner at the gm that its own tuning gives the unit capacitor, gm = 2π·1.00 MHz times the unit cap_cmim of that corner. "fc before" is the corner of the ideal Butterworth set (times the corner's cap_cmim factor) with the cells' capacitance on top of it, before pre-warping. "fc after" is the corner of the placed set, scaled in the same way, with the cells' capacitance, so it is the pre-warped filter before the filter's own tuning. Neither holds ``itune`` fixed. The testbench's corner before tuning was measured with ``itune`` held at the tt tuned value of 20.41 µA, in a copy of the filter deck whose tuning, noise, transient and step are removed and whose corner search spans 0.3 to 2.5 MHz in 1 kHz steps. Each copy was the corner's ``run.sp`` of the ``signoff sim`` run at commit 361d798 with ``itune=20.41u``, run with plain ngspice beside the kit's ``.spiceinit``. These copies were working files and are not committed. To compare the tool with it, the last column scales "fc after" by the tool's own IB ratio, IB at tt over IB at the corner (from ``lavgyro model``), which takes gm as proportional to IB at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc before, tool (MHz)
     - fc after, tool (MHz)
     - Bench at itune 20.41 µA (MHz)
     - Tool at itune 20.41 µA, scaled (MHz)
   * - tt
     - 0.8823
     - 1.0000
     - 1.0000
     - 1.000
   * - slow_hot
     - 0.8984
     - 1.0234
     - 0.5677
     - 0.566
   * - slow_cold
     - 0.8863
     - 1.0010
     - 1.3626
     - 1.455
   * - fast_cold
     - 0.8352
     - 0.9374
     - 1.5345
     - 1.472
   * - fast_hot
     - 0.8617
     - 0.9812
     - 0.6546
     - 0.580
   * - sf_cold
     - 0.8660
     - 0.9766
     - 1.3879
     - 1.448
   * - fs_cold
     - 0.8545
     - 0.9610
     - 1.4793
     - 1.476

At a fixed ``itune`` the corner spreads from 0.57 to 1.53 MHz, set mainly by K, which falls to 40 µA/V² at slow_hot and rises to 117 µA/V² at fast_cold against 74 µA/V² at tt. The filter's tuning range must span this 2.7:1, and it does, with VB inside its range at every corner. The scaled tool lies within about 4 % of the testbench at every corner except slow_cold (7 % high) and fast_hot (11 % low). The scaling assumes that VB follows IB at a fixed RB and that gm follows VB linearly over a range of 2:1, which the moderate inversion of the quad and the block's tail current, off its law at the hot and cold corners, do not quite allow.

Supply
~~~~~~

``lavgyro model`` prints the cell's own supply, tail plus twice IB, at the tool's VB. Eleven times that against the testbench's supply:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell (µA)
     - Eleven cells (µA)
     - Bench (µA)
     - Rest (µA)
   * - tt
     - 11.37
     - 125.1
     - 143.6
     - 18.6
   * - slow_hot
     - 12.99
     - 142.9
     - 160.8
     - 17.9
   * - slow_cold
     - 9.91
     - 109.0
     - 125.3
     - 16.2
   * - fast_cold
     - 13.20
     - 145.2
     - 162.4
     - 17.2
   * - fast_hot
     - 14.36
     - 158.0
     - 180.3
     - 22.3
   * - sf_cold
     - 10.61
     - 116.7
     - 128.3
     - 11.6
   * - fs_cold
     - 12.26
     - 134.9
     - 144.8
     - 9.9

The tool predicts the cells only. It leaves out the bias cell and the five CMFB amplifiers, each of which now draws about (tail + 2·IB)/2 in its sensing pairs. It counts the IB of the input cell, which the source on ``inp`` and ``inn`` supplies and not ``vdd``, and it takes the tail from the law, where the block's ``vtail`` gives 12.5 % less at fs_cold and 2 to 7 % more at the hot corners. The rest is smallest at sf_cold and fs_cold, where the block's tail lies 10 to 12 % below the law. The tool's IB also differs from the testbench's itune/10, by −3 % at sf_cold to +15 % at fast_hot, and each cell counts twice IB. The bias cell alone draws 12.9 µA at tt, with ``itune`` at 20.41 µA and ``ibias`` at 1 µA from their own sources, and one amplifier 2.7 µA before its tails were doubled (an operating point of each subcircuit alone, with the fixed load line on a diode of two main loads).

Time
----

The testbench of commit 864d6f2 and the present one were run at once at slow_hot on two cores, beside a CI run on two others, each deck with ngspice's ``rusage`` after every analysis, and took 44.2 s and 42.9 s of processor time. The present testbench adds 20 µs of the tone (3.6 s, because the first period costs most), the kick at rest (2.9 s) and the AC point at 100 kHz (1.1 s). It pays for them with the tuning, whose steps change ``itune`` by ``alter`` with no reload of the circuit, which cuts the resets from 16 (10.9 s) to 3 (2.0 s). The 15 operating points of the tuning cost the same 17.3 s in both. Wall times on this machine moved by up to 20 % from one run to the next (39 to 60 s for the present deck at slow_hot with ``signoff sim -j 1``, with other runs or none beside it), so only the side-by-side figures above compare the two decks.

The whole ``signoff run signoff/lpf5.toml`` ran its spec group (7 corners and 40 samples) in 311 s on eight cores, against 252 s at 864d6f2. In that run a sample took 49 to 67 s and a corner 56 to 85 s (the times of each run's files), and slow_hot took 55.8 s, so eight runs at once are slower each than one alone. The cold corners were the slowest runs.

The CI budget of the architecture (Budgets) and the design review (T4) allow about 40 s a run on two cores. A clean clone's ``.ci/run`` pinned to two cores (``taskset -c 0,1``, empty HOME) took 34.5 min at commit 54871af, of which the spec group of lpf5 took 1275 s, 54 s a run a core. At 864d6f2 the same took 31 min, 19 of them for lpf5. The extracted netlist is not built yet. The xquad cell testbench took 12.5 s at slow_hot on the extracted netlist (tool notes, signoff on an IHP analog cell) against about 7 s on the schematic, so we estimate an extracted lpf5 run at about twice the schematic's, 80 s at slow_hot. That gives about 31 min on two cores for the lpf5 rows alone, over the 40 s a run that the plan allows. The tuning search (an upward scan in 7 µA steps, then 9 bisection steps) is the first thing to cut, never the samples. The layout issue must settle this with one measured extracted sample at slow_hot before the Monte Carlo is configured.
