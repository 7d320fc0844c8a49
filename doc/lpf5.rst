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
     - tuned to 1.00 MHz, 14.90 to 41.29 µA over the corners after extraction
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
     - 442.2
     - 245.6
     - 196.6
     - 55.5 %
     - 44.5 %
     - 7.985 × 8.1
   * - 2
     - 12 (1, +), 32 (3, −)
     - 1030.1
     - 986.6
     - 201.9
     - 784.7
     - 20.5 %
     - 79.5 %
     - 16.12 × 16.12
   * - 3
     - 23 (2, +), 43 (4, −)
     - 1273.2
     - 1426.4
     - 201.9
     - 1224.5
     - 14.2 %
     - 85.8 %
     - 20.15 × 20.15
   * - 4
     - 34 (3, +), 54 (5, −)
     - 1030.1
     - 986.6
     - 201.9
     - 784.7
     - 20.5 %
     - 79.5 %
     - 16.12 × 16.12
   * - 5
     - 45 (4, +), L (5, −)
     - 393.5
     - 442.2
     - 201.9
     - 240.3
     - 45.7 %
     - 54.3 %
     - 8.765 × 9.03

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

``lpf5_cmfb`` serves one node pair. Two NMOS pairs (6/4 µm) sense the two nets of the node against ``vcm``, with no divider on the node. Each pair's tail is four stacked copies of half a tail finger on ``vtail`` and a copy of the tuning sink on ``itune``, so the line's rest current follows tail/2 + IB, the current of one load, over the corners. The pairs' reference sides feed a PMOS diode (48/2 µm) on the node's ``vcmfb`` line. The diode mirrors into the controlled part of every load on the node (12/2 µm against the 84/2 µm main part) with its own short cascode (8/0.5 µm) into the output. At a quarter of the diode's width and the same length each controlled device carries a quarter of the diode's current, which is a quarter of its load's current, twice the share its width alone would give it. That share sets the node's common-mode conductance (see The alternating common-mode pattern). The diode's gm rises with its current, which keeps the line's pole above the loop's crossover. The amplifier's gain is 0.40 at tt. Each amplifier draws about twice the 5.4 µA of the previous version, and the filter's supply at tt rose from 160.3 to 191.0 µA.

The same amplifier holds a slow integrating path. A small OTA (1/4 µm pairs on ``vcm``, tails of about IB/100 from ``itune``, a PMOS mirror) drives the node's own fixed load line ``vload{k}``, whose only load is the large gate capacitance of the node's main loads (84/2 µm, two a cell). The common-mode error is integrated on that capacitance.

The design went through four versions:

- The first took ``vload`` from replicas in the bias cell. With a diode-loaded amplifier of gain near 0.25, any replica error of a few percent of the tail left the node's common mode 50 to 100 mV off, 0.82 to 0.89 V at slow_hot, where the tail sinks sit in triode and a replica could not follow them. With the integrating path every node settles at ``vcm`` at every corner, 0.7197 to 0.7204 V at slow_hot on the schematic.
- With the amplifier's pairs 0.5 µm and 1 µm wide, the slow_hot filter drifted away from its operating point after a 1 mV step on ``vcm`` without the integrating path, and oscillated near 1 MHz with it (HD3 −35.6 dBc at slow_hot). Pairs of 2 µm and wider were stable, and we chose 3 µm.
- With a 19/2 µm diode at a quarter of the present current, the loop-gain run gave only 22 to 40° of phase margin (30.3° at tt on node 2, 22.4° at slow_hot, 26.9° at fast_cold), although that version met every row and held the yield row with 40 of 40 samples (``signoff run`` at commit 361d798). Doubling the amplifier's current and shortening the diode moved the line's pole from about 6 to 15 MHz at tt.
- With 3/4 µm sensing pairs and an eighth of each load's current on the controlled part (commit 7d4493f), the five coupled loops had a pattern in which neighbouring nodes move against each other. It grew at rest at slow_hot and oscillated under the tone in 21 of 40 samples. The present version doubles the controlled share and the amplifier's current, which is the mend described below.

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
     - 0.398
     - 6.58 / 5.50
     - 11.29 / 14.29
     - 285.1
     - 58.4 / 67.8
   * - slow_hot
     - 0.367
     - 5.10 / 4.24
     - 10.73 / 13.58
     - 255.6
     - 63.4 / 71.7
   * - slow_cold
     - 0.410
     - 7.30 / 6.18
     - 11.80 / 14.95
     - 289.8
     - 56.8 / 66.3
   * - fast_cold
     - 0.416
     - 8.67 / 7.33
     - 13.02 / 16.48
     - 344.8
     - 54.9 / 64.8
   * - fast_hot
     - 0.367
     - 5.30 / 4.38
     - 11.18 / 14.11
     - 273.5
     - 63.5 / 71.8
   * - sf_cold
     - 0.410
     - 7.54 / 6.40
     - 11.67 / 14.80
     - 293.2
     - 55.7 / 65.3
   * - fs_cold
     - 0.416
     - 8.06 / 6.84
     - 12.36 / 15.68
     - 308.5
     - 55.4 / 65.1

By hand the least margin is 54.9° at fast_cold on node 1, where node 1's larger line brings its pole closest to the crossover (``lavgyro cmloop`` on the commit that carries these notes). Before the mend it was 65.5° at the same place, with a crossover of 5.55 MHz and the line's pole at 12.72 MHz. The mend raises the crossover by about 1.6 times, while the line's pole moves only from 12.72 to 13.02 MHz, because the diode's doubled gm is spent mostly on its own gate, four times the area of the 24/1 µm diode.

Loop-gain run
~~~~~~~~~~~~~

The same command breaks one node's ``vcmfb`` line on the schematic and measures the loop gain by double injection, a voltage and a current run at the break (``lavgyro cmloop --node N --cell X --corner C``, with ``xs`` on node 1 and ``x12`` on node 2):

.. list-table::
   :header-rows: 1

   * - Corner, node
     - Crossover, run / hand (MHz)
     - Phase margin, run / hand (°)
     - Phase margin before the mend (°)
   * - tt, 2
     - 8.17 / 5.50
     - 53.5 / 67.8
     - 59.0
   * - tt, 1
     - 9.35 / 6.58
     - 51.3 / 58.4
     - 65.2
   * - slow_hot, 2
     - 5.40 / 4.24
     - 59.7 / 71.7
     - 48.4
   * - slow_hot, 1
     - 6.54 / 5.10
     - 68.7 / 63.4
     - 83.7
   * - fast_cold, 2
     - 10.55 / 7.33
     - 50.1 / 64.8
     - 56.4
   * - fast_cold, 1
     - 11.98 / 8.67
     - 48.1 / 54.9
     - 62.0

The loop as built has 48 to 69° of phase margin, the least at fast_cold on node 1 (48.1°), against 48.4 to 83.7° before the mend, whose least was at slow_hot on node 2. The mend raised the margin at slow_hot and lowered it at tt and fast_cold, so the least margin is the same within 0.3°. Its first form, with a 12/1 µm diode at the previous current, gave 37.5 to 38.4° at fast_cold (see the design review, U1). The run crosses over 1.3 to 1.5 times higher than by hand, chiefly because the cell testbench's input capacitance is a differential figure, while for the common mode the quad's gate-source capacitance is bootstrapped by its tail node, so the node's common mode has less capacitance than the hand calculation gives it. The hand calculation overstates the margin by up to 15° (fast_cold, node 2). The integrating path is not in the three-pole model. It holds the node at low frequencies, so the broken loop's gain rises with frequency up to a peak below 1 MHz, and near the crossover it takes phase that the hand calculation does not count. At slow_hot on node 1 the run gives more margin than the hand calculation.

The filter testbench steps ``vcm`` by 10 mV and measures the overshoot of each node's common mode. It overshoots by at most 0.46 % (fast_hot, 1.55 % at slow_hot before the mend), far below the 23 % that a two-pole loop at 45° would give. The step reaches the nodes through the cells and the bias lines as well as through the loop, so the response is dominated by paths that do not ring. The 23 % row catches a loop that rings or runs away. It does not measure the phase margin, and the loop-gain run is the figure to follow.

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
     - −52.71
     - 47.75
     - 0.056
     - 0.63
     - 0.22
     - 41.8
     - 0.013
     - 0.00030
   * - slow_hot
     - −49.78
     - 46.01
     - 0.071
     - 1.10
     - 0.36
     - 35.2
     - 0.006
     - 0.00017
   * - slow_cold
     - −49.29
     - 47.99
     - 0.084
     - 0.72
     - 0.20
     - 42.8
     - 0.015
     - 0.00034
   * - fast_cold
     - −51.91
     - 47.79
     - 0.060
     - 0.72
     - 0.27
     - 42.1
     - 0.013
     - 0.00030
   * - fast_hot
     - −49.26
     - 45.50
     - 0.077
     - 0.53
     - 0.21
     - 35.8
     - 0.006
     - 0.00018
   * - sf_cold
     - −49.64
     - 47.86
     - 0.081
     - 0.76
     - 0.25
     - 42.7
     - 0.015
     - 0.00035
   * - fs_cold
     - −51.00
     - 47.80
     - 0.069
     - 0.68
     - 0.19
     - 42.0
     - 0.014
     - 0.00032

Every corner has settled, and node 1 carries the largest swing of the tone at every corner, 0.53 to 1.10 mVpp against 20 mVpp. Compression is 0.056 to 0.084 dB. After the kick the common mode has fallen by more than three decades 2 µs later at every corner, slow_hot included, and the ring ratio is at most 0.00035 against 0.05. The kick gives node 3 less voltage than before the mend (35 to 43 mVpp against 45 to 51 mVpp), because the wider sensing pairs add to the node's capacitance.

Before the mend (commit 7d4493f, the same testbench) slow_hot stood apart. Node 3 still swung 24.2 mVpp from 2 to 4 µs after the kick, a ring ratio of 0.478, and the mode grew at rest by about 2.2 % a 10 µs period. The other six corners read 0.00017 or less, as now.

Mismatch samples
~~~~~~~~~~~~~~~~

The same run, 40 fixed-seed samples at slow_hot, the seeds that ``signoff run`` gives them, meets every row in every sample:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst, after the mend
     - Before the mend (commit 7d4493f)
   * - ``cm_swing_mismatch`` (at most 20 mVpp)
     - 2.17 mVpp at node 1, sample 28
     - 21 samples missed, worst 452.2 mVpp at node 3, sample 25
   * - ``compression_mismatch`` (at most 1 dB)
     - 0.082 dB, sample 39
     - 13 samples missed, worst 4.91 dB, sample 25
   * - ``cm_ring_mismatch`` (at most 0.05)
     - 0.00018, sample 3
     - 37 samples missed, worst 5.40, sample 24
   * - ``settled_mismatch``
     - every sample settled, largest growth 0.011 % a period (sample 20)
     - 19 samples had not settled, worst 460 % a period, sample 18
   * - ``yield`` (rows_met, at least 0.95)
     - 1.0, 40 of 40
     - 0.525

Before the mend the 21 samples that missed the swing row oscillated in common mode at 0.95 to 1.2 MHz, with node 3 carrying the largest swing in each. Six of them had reached a steady limit cycle and read as settled, so only the swing and compression rows caught them. Four more samples (13, 17, 27 and 38) swung only 1.4 to 5.7 mVpp but grew by 5 to 340 % a period, so only the settling row saw them. After the mend node 3 swings 0.40 to 1.30 mVpp in the samples, and no sample misses any row.

The alternating common-mode pattern
-----------------------------------

The five common-mode loops are not independent. Each cell's tail node follows its input common mode, and the uncascoded tail sink (16/1 µm) then draws more current, so every cell inverts the common mode from its input node to its output node with a transconductance gc. A crossing of the output wires does not change the sign. The sink has an Early voltage of about 1 V, and at slow_hot it sits 54 mV inside triode (``lavgyro margins``, gm/gds of 5.3), where gc is largest. Each node's common-mode current then depends on its neighbours' common mode, nodes 1 and 5 also on their own (cells ``s`` and ``L``), and the five loops form one network.

In that network the pattern in which every node moves together is the best damped. The pattern in which neighbours move against each other, about (0.3, −0.8, 1, −0.8, 0.3), sees a negative conductance of 1.618·gc on its largest node, node 3. At 1 MHz the integrating path acts as an inductance in parallel with the node's common-mode capacitance, so the node resonates near 1.7 MHz and only the proportional path damps it.

Runs
~~~~

``lavgyro cmloop`` injects 0.5 A of AC common-mode current into each node in turn at every corner and inverts the node voltages into the 5 × 5 common-mode admittance matrix. On the netlist of commit 7d4493f, before the mend, at 1 MHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - Own conductance, node 3 (µS)
     - Own conductance, node 1 (µS)
     - Susceptance over ω, node 3 (fF)
     - gc, node 2 to 3 (µS)
     - 1.618·gc (µS)
   * - tt
     - 20.3
     - 37.5
     - −1094
     - 6.17
     - 10.0
   * - slow_hot
     - 16.4
     - 36.3
     - −1453
     - 10.79
     - 17.5
   * - slow_cold
     - 22.8
     - 41.7
     - −953
     - 6.61
     - 10.7
   * - fast_cold
     - 28.3
     - 51.4
     - −1044
     - 8.07
     - 13.1
   * - fast_hot
     - 18.0
     - 33.8
     - −1494
     - 5.92
     - 9.6
   * - sf_cold
     - 23.8
     - 43.1
     - −925
     - 6.70
     - 10.8
   * - fs_cold
     - 25.6
     - 46.6
     - −977
     - 7.38
     - 11.9

At slow_hot the own conductance of nodes 2 to 4, 16.4 µS, is below 1.618 × 10.8 = 17.5 µS, so the alternating pattern grows. At every other corner it is at least 1.9 times the product. Mismatch moves gc and the nodes' own conductance from sample to sample, and the same pattern oscillated under the tone in 21 of the 40 samples at slow_hot. We did not measure gc per sample. Without mismatch the tone happened to damp it.

The coupled model (below) puts the alternating pattern at slow_hot at 2.68 MHz with a decay of 0.34 µs⁻¹ (Q of 25), and it stops decaying when every gc rises by 1 %. A kick on node 3 at rest, with the tone off, rings at 1.73 MHz with a decay of 0.04 µs⁻¹ over 1 to 4 µs and the same pattern to two digits, (0.22, −0.76, 1, −0.83, 0.32). The case at rest of the common-mode bench issue read the same mode growing by 2.2 % a period over 40 µs. Close to the edge the model's decay is a small difference of large terms, and its susceptance is 25 to 35 % more inductive than the AC run (see the coupled model), so it gives the pattern and the margin on gc but not the slow decay.

Mend
~~~~

The tail sink cannot cheaply lower gc. It has no headroom for a cascode at slow_hot, and a wider or longer sink does not leave triode there, because its saturation voltage is set by the thermal voltage (see the xquad notes, Aims). The mend raises every node's own conductance instead:

- Each controlled device carries a quarter of its load's current instead of an eighth, which doubles the current that a volt on ``vcmfb`` drives into the node (25.8 µA/V a cell output at tt on the extracted cell bench, against 15.6 µA/V before).
- The line diode carries one load's current, twice the previous, through doubled sensing pairs and tails, so the amplifier's gain stays near its previous value (0.40 against 0.33 at tt by hand) and the diode's gm rises with the current. The diode has the controlled devices' length, so the mirror ratio is exact.
- The controlled cascode is doubled to 8/0.5 µm, so that the controlled device stays out of triode at twice its current (see the xquad notes).

On the mend at slow_hot the own conductance of nodes 2 to 4 is 32.4 µS against 1.618 × 11.2 = 18.0 µS, 1.8 times the product, and at the other corners 3.6 to 3.9 times.

Three forms were tried before this one (see the design review, U1 to U5):

- A 12/1 µm diode at the previous current doubled the gain but not the line's pole. It mended every failing case, but the loop-gain run gave 37.5 to 38.4° at fast_cold.
- Controlled devices of 6/1 µm (a quarter of the gate) gave 65 to 74° of phase margin, but the cell's gain at fast_hot fell to 34.87 dB on the extracted layout, 34.72 dB with an 8/1 µm cascode, and the extracted cell bench failed its operating point at fast_cold.
- A 24/1 µm diode at twice the current gave the present phase margins, but a controlled device carried 28 to 35 % of its load's current, because the diode was shorter than the controlled devices, and with a third the cell's gain at fast_hot falls to 34.2 dB on the schematic.

Coupled model
~~~~~~~~~~~~~

``lavgyro cmloop`` also builds each node's common-mode admittance from an operating point of the filter at each corner's tuned ``itune``: the node's capacitance, the proportional path with its line and path poles, the integrating path as a conductance over s, and every cell's gc between its input and output nodes. The eigenvalues of the five coupled nodes give the decay, frequency and pattern of every mode. The same command compares the model with the AC runs at 1 MHz and with one kicked run at slow_hot, fitted by Prony's method on 1 to 4 µs after the kick, and fails if the decay differs by more than 30 % or the patterns match by less than 0.9. The model's own conductance lies within 4 % of the AC runs and its gc 5 to 13 % below them. Its susceptance is 25 to 35 % more inductive than the runs', for a reason we have not traced, so the frequencies of slow complex modes come out about 1.5 times high.

On the mend, ``lavgyro cmloop`` at the commit that carries these notes gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Own conductance, node 3, AC run (µS)
     - gc, AC run (µS)
     - Least damped mode (µs⁻¹), largest on
     - Alternating pattern (µs⁻¹)
     - Factor on gc before a mode grows
   * - tt
     - 38.4
     - 6.21
     - 0.93, node 1
     - 2.26
     - 3.86
   * - slow_hot
     - 32.4
     - 11.15
     - 1.19, node 1
     - 6.08
     - 1.79
   * - slow_cold
     - 42.1
     - 6.63
     - 0.79, node 1
     - 1.87
     - 3.89
   * - fast_cold
     - 51.6
     - 8.10
     - 0.69, node 1
     - 1.62
     - 3.77
   * - fast_hot
     - 35.1
     - 6.02
     - 1.30, node 1
     - 3.35
     - 3.86
   * - sf_cold
     - 43.0
     - 6.73
     - 0.75, node 1
     - 1.77
     - 3.91
   * - fs_cold
     - 47.0
     - 7.42
     - 0.74, node 1
     - 1.73
     - 3.84

Every mode decays at every corner, the slowest at 0.69 µs⁻¹ at fast_cold, a node-1 pattern. The slow modes are real, set by the integrating paths, and the alternating pattern now decays at 1.6 to 6.1 µs⁻¹. The kicked run at slow_hot, on node 1 where the least damped mode there is largest, decays at 1.07 µs⁻¹, 0.90 of the model's rate, with a pattern match of 0.998. The test ``test_coupled_modes_of_the_filter_decay_and_agree_with_a_kicked_run`` runs the same comparison in CI and holds the factor on gc above 1.5 at every corner.

Layout
------

``make layout`` runs ``python -m layout.lpf5`` on ``cells/lpf5.spice``. It reads the block's instances and node capacitors, follows the ladder from ``inp`` and ``inn`` to find the nodes in order, and has each of the project's cells drawn by its own generator (``layout.xquad``, ``layout.lpf5_cmfb``, ``layout.lpf5_bias``), which places them as subcells without their labels. Nothing in the block is copied from the kit but its PCells.

The cells stand in one row, 1.44 µm apart, in the order of the ladder: the bias cell, then for each node its CMFB amplifier and the cells that drive the node (``xin``, ``xs`` and ``x21`` for node 1, and so on to ``x45`` and ``xl`` for node 5). The cells of a node share its ``vcmfb`` and ``vload`` lines, which stay inside the node's stretch of the row.

The block is wired above the cells. Each port of a cell is reached by a via stack on its Metal3 riser, or on its Metal2 lane where a stack keeps 0.21 µm from all Metal3 of the cell, and a Metal5 stub climbs from it over the rest of the cell. Every point of a cell has a column of its own, so no stub passes over a point of another net. The stubs end on Metal4 tracks in a band above the row. Each node pair, and ``inp`` with ``inn``, has a stretch of the band to itself: its two nets run over one common stretch on tracks two pitches (0.96 µm) apart, with a ``vdd`` shield track two pitches away on either side, so a node net's only neighbours are its own other net and a shield. The shields run the whole width of the row and are tied to ``vdd`` at both ends. The other nets take the tracks above the last shield, one track a net, where nets whose stretches lie 0.7 µm or more apart share a track. ``vss`` leaves each cell downwards from the foot of its supply risers to a 3 µm Metal4 strap under the row, and ``vdd`` climbs to a 3 µm strap at the top of the band. The bias lines (``vtail``, ``vcasn``, ``vcasp``, ``vcast``, ``itune``, ``vcm``) run on their tracks past every cell.

The node capacitors form one row over the band, mirrored about the middle of the block: C5B C4B C3B C2B C1B, then C1A C2A C3A C4A C5A, with a dummy of C5's size at each end whose plates are tied to ``vdd``. The two halves of each node are mirror images, so every node's capacitance has its centroid at the centre of the array and a linear gradient of the MIM thickness moves all five alike. Each half's top plate leaves on TopMetal1 to a TopVia1 1.6 µm below its bottom plate, and both plates drop to their node's tracks on Metal5, in columns that no cell uses.

The top cell labels every port and every node net on its Metal4 track, and the nets that the filter bench probes inside the cells (``gp``, ``gn``, ``shp``, ``shn`` and ``tail`` of each ``xquad``) on the cell's Metal3 riser under the name ``x21_gp`` and so on, the name that the flattened netlist gives them. Under a layout fault the benches reach only these nets.

Node capacitance after extraction
---------------------------------

``signoff extract signoff/lpf5.toml lpf5`` writes the extracted netlist of the block to ``build/extracted/lpf5.spice``, and ``lavgyro nodecap --netlist build/extracted/lpf5.spice --write`` measures the differential capacitance of each node pair on it at tt, with ``itune`` at 20.77 µA: one AC injection a node pair, Im(Ykk)/ω of the 5 × 5 admittance matrix at 1 MHz. It measures the tool's gm-C network on the netlist's own MIM in the same way, so the difference is what the block holds beside the model's estimate. The run recorded in ``design/lpf5_node_capacitance.toml`` took 2 min 44 s. The readings a decade lower, at 100 kHz, lie within 0.2 fF of these. The same command on the schematic (``lavgyro nodecap``, 18 s) gives the last column.

.. list-table::
   :header-rows: 1

   * - Node
     - MIM (fF)
     - Cells, tool's estimate (fF)
     - Model (fF)
     - Extracted (fF)
     - Extracted less model (fF)
     - Schematic less model (fF)
   * - 1
     - 196.6
     - 245.6
     - 433.3
     - 537.1
     - 103.7
     - 2.6
   * - 2
     - 784.7
     - 201.9
     - 986.6
     - 1082.2
     - 95.6
     - 9.6
   * - 3
     - 1224.5
     - 201.9
     - 1426.4
     - 1528.2
     - 101.8
     - 9.6
   * - 4
     - 784.7
     - 201.9
     - 986.6
     - 1103.2
     - 116.5
     - 9.6
   * - 5
     - 240.3
     - 201.9
     - 433.3
     - 554.8
     - 121.4
     - 9.6

MIM is the netlist's cap_cmim on the node pair alone, measured. Model is the tool's network on that MIM, whose cells carry the estimate that the pre-warp takes off each node: the cells' own capacitance from ``lavgyro model`` and the wiring of the extracted ``xquad`` (25.2 fF on each input, 13.5 fF on each output). The model less the MIM departs from the estimate by the gm phase of the cells that feed their own node (236.7 fF on node 1, 193.1 fF on node 5).

On the schematic the model misses only 2.6 to 9.6 fF a node: the sensing pairs of the CMFB amplifiers, less the cells' wiring that the schematic does not hold. The extracted block holds 96 to 121 fF more than the model on every node, which adds 24 % to node 1's total and 28 % to node 5's. The cells' own wiring is in the estimate already, so the rest is the block's routing. A node net climbs over the cells and the CMFB amplifier of its stretch on Metal5 stubs, runs along its Metal4 track between the ``vdd`` shields, and drops to its two capacitor halves over the band; its neighbours on every side are its own other net, a shield or the cells' supply. The wiring capacitors of the extracted netlist that the record names (by its sha256) give each node net 104 to 139 fF: 19 to 36 fF to its own other net, 23 to 42 fF to ``vdd`` (the shields and the cells' supply risers), 23 to 26 fF to ``vss``, 6 to 10 fF to ``vcasp`` where the node's stubs cross the bias lines, and the rest to nets inside the cells. Nodes 4 and 5 carry the most to their own other net and to ``vdd``, which is where their larger difference comes from. Between neighbouring node pairs the extracted block holds −1.5 to +2.4 fF of coupling beside the model's (−Im(Ykj)/ω at 1 MHz, measured less model), and less than 0.05 fF between pairs further apart; the pre-warp takes none of it. The wiring capacitors join a node net to each net of the next node by about the same 1.3 to 1.5 fF, so we have not traced where this coupling sits. The two MIM dummies at the ends of the array, tied to ``vdd``, lie on no node.

The pre-warp cannot take this difference. ``lavgyro design --node-capacitance design/lpf5_node_capacitance.toml`` refuses the design::

   order 5 at gm 4 uA/V and fc 1 MHz: the cells and the measured difference 349 fF fill node 1 to 89% of its 393 fF, above the two thirds they may take, so with the cells' estimate alone orders up to 5 fit (the measured difference belongs to order 5), or fc up to 750.9 kHz at this order

The cells' estimate already takes 245.6 fF of the 262.3 fF that node 1 may give them, so only 16.7 fF of routing fits there, a sixth of what this floorplan puts on it. The capacitors therefore stay as the model's pre-warp drew them. The block as drawn keeps 36.6 % of node 1 and 43.3 % of node 5 as MIM, so the cells and the routing take 63.4 % and 56.7 %, inside the two thirds; a re-solved set would have to take the difference off the MIM and leave node 1 about 92 fF of it. Making room is a change of the cell, not of the layout: less gate and drain area on node 1's cells (the design review, T3), or a larger g0, which the supply pays for. ``test_extracted_block_fills_node_1_past_two_thirds`` in ``tests/test_design.py`` holds the refusal with the committed measurement.

The routing adds 24 to 28 % to nodes 1 and 5 and 7 to 12 % to nodes 2 to 4, so the block needs more gm to reach fc and its nodes stand off the pre-warped ratios. ``lavgyro design --drawn design/lpf5_capacitors.spice --node-capacitance design/lpf5_node_capacitance.toml`` tunes every corner of the drawn set with the measured difference beside the cells (see Prediction against the testbench).

Results on the schematic
------------------------

Before the block was laid out, ``signoff run signoff/lpf5.toml`` at the commit of the common-mode mend met every row on the schematic at the seven corners and in the 40 samples, and ended SIGNOFF OPEN with those rows waiting in the pending list for the layout. The yield row holds with 40 of 40 fixed-seed samples at slow_hot. The supply row gives 191.0 µA at tt against 250 µA. Per corner, from the same run:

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
     - 20.77
     - 0.1051
     - 77.1
     - 1.0001
     - 0.016
     - 31.04
     - -52.7
     - 191.0
     - 0.07
     - 617
   * - slow_hot
     - 37.47
     - 0.2138
     - 26.2
     - 0.9999
     - 0.159
     - 32.09
     - -49.8
     - 219.3
     - 0.20
     - 608
   * - slow_cold
     - 15.48
     - 0.0802
     - 52.2
     - 1.0003
     - 0.025
     - 30.19
     - -49.3
     - 165.6
     - 0.00
     - 523
   * - fast_cold
     - 13.99
     - 0.0627
     - 34.7
     - 1.0000
     - 0.122
     - 30.60
     - -51.9
     - 212.4
     - 0.00
     - 665
   * - fast_hot
     - 32.85
     - 0.1679
     - 72.1
     - 1.0001
     - 0.083
     - 32.63
     - -49.3
     - 243.3
     - 0.46
     - 735
   * - sf_cold
     - 15.26
     - 0.0726
     - 44.6
     - 1.0004
     - 0.043
     - 30.59
     - -49.6
     - 169.3
     - 0.00
     - 567
   * - fs_cold
     - 14.40
     - 0.0701
     - 42.1
     - 0.9999
     - 0.083
     - 30.36
     - -51.0
     - 190.0
     - 0.00
     - 589

The limits are fc within 1.00 MHz ±2 %, a VB margin of at least 0, at most 0.3 dB of ripple to fc/2, at least 27 dB at 2 fc, HD3 of at most −40 dBc, at most 250 µA at tt and at most 23 % of overshoot. The least margins are 26.2 mV of VB at slow_hot, 3.2 dB of stop-band at slow_cold and 9.3 dB of HD3 at fast_hot. In the samples the VB margin falls to 17.9 mV (sample 39), HD3 to −48.8 dBc (sample 16), the ripple rises to 0.179 dB (sample 15) and the stop-band keeps 4.8 dB (sample 19). The supply row judges tt only. The stretch noise row is missed, 523 to 735 µVrms against 70 µVrms, as the architecture (Budgets) expected.

The mend moved the other rows as follows, against the run of commit 7d4493f:

- The supply at tt rose by 30.7 µA (160.3 to 191.0 µA), which leaves 59 µA of the row's margin where it left 90 µA.
- VB rose by about 1 to 2 %, because the wider sensing pairs load every node. The VB margin at slow_hot fell by 4.2 mV (30.4 to 26.2 mV), and at fast_cold it rose by 1.0 mV. The least margin of the samples is 17.9 mV.
- HD3 at slow_hot moved from −50.4 to −49.8 dBc. The least HD3 margin, at fast_hot, moved from 9.2 to 9.3 dB.
- The ripple at slow_hot rose from 0.149 to 0.159 dB, and the stop-band gained 0.6 to 0.7 dB at every corner.
- The cell's own gain at fast_hot fell from 35.4 to 35.2 dB on the extracted layout (see the xquad notes).

Results after extraction
------------------------

``signoff run signoff/lpf5.toml`` at commit 4094396 extracts the block from its layout and runs every row on the extracted netlist. Every figure of this section is taken with the extracted fingers of each drawn device merged into one device of ng fingers, as the filter bench simulates them. DRC, LVS and extraction pass (16 s, 12 s and 12 s). The seven corners meet every row, with the least VB margin at slow_hot, 5.3 mV where the schematic kept 26.2 mV. The supply row gives 202.9 µA at tt against 250 µA. Per corner:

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
     - 21.89
     - 0.1107
     - 82.7
     - 1.0000
     - 0.023
     - 33.02
     - -52.8
     - 202.9
     - 0.06
     - 601
   * - slow_hot
     - 41.29
     - 0.2347
     - 5.3
     - 1.0000
     - 0.176
     - 34.36
     - -48.9
     - 233.5
     - 0.17
     - 565
   * - slow_cold
     - 16.19
     - 0.0840
     - 56.0
     - 1.0000
     - 0.032
     - 32.04
     - -50.2
     - 178.7
     - 0.00
     - 514
   * - fast_cold
     - 14.90
     - 0.0668
     - 38.8
     - 1.0000
     - 0.143
     - 32.32
     - -50.8
     - 227.7
     - 0.00
     - 641
   * - fast_hot
     - 35.33
     - 0.1791
     - 60.9
     - 1.0000
     - 0.105
     - 34.73
     - -50.0
     - 254.8
     - 0.42
     - 703
   * - sf_cold
     - 16.06
     - 0.0765
     - 48.5
     - 1.0000
     - 0.054
     - 32.42
     - -50.5
     - 182.6
     - 0.00
     - 554
   * - fs_cold
     - 15.20
     - 0.0741
     - 46.1
     - 1.0000
     - 0.098
     - 32.09
     - -51.9
     - 204.0
     - 0.00
     - 574

The HD3 rows keep 8.9 dB of margin (slow_hot), the stop-band rows 5.0 dB (slow_cold) and the pass-band rows 0.124 dB (slow_hot). Every corner has settled, node 1 carries the largest common-mode swing of the tone (0.55 to 1.18 mVpp against 20 mVpp), compression is 0.054 to 0.085 dB and the ring ratio at most 0.00044 against 0.05. The stretch rows are missed and printed: the noise is 514 to 703 µVrms against 70 µVrms, and the block's bounding box 124 146 µm² against 20 000 µm².

The yield row is not met. Of the 40 fixed-seed samples at slow_hot, 19 meet every row, 7 are tuned but need VB past its bound (the least margin −8.49 mV, sample 33) and 14 cannot be tuned at all: the bench stops after its tuning search, in sample 1 with "the corner falls as itune rises to 4.45056E-05 A beyond the gm peak". A scan of ``itune`` from 36 to 49 µA in 0.5 µA steps on the deck of the signoff run, with plain ngspice, shows the nominal slow_hot corner peaking at 1.012 MHz near 43.5 µA, where the schematic peaked at 1.09 MHz, and samples 1 and 10 peaking at 0.987 and 0.977 MHz, below the 1.00 MHz they must reach. These scan decks were working files and are not committed. The routing's 96 to 121 fF a node (see Node capacitance after extraction) spends the tuning range that slow_hot had: the bench's VB there rose by 9.8 %. The four rows that judge every sample (common-mode swing, compression, ring and settling) get no figure from the 14 samples that cannot be tuned, so they fail too, while the 26 tuned samples meet them (at most 1.94 mVpp of swing, 0.090 dB of compression and a ring ratio of 0.00020, all settled). All five stay in the pending list with these figures. The remedy is not in the layout: node 1 has room for 16.7 fF of routing, so the cells must give up capacitance or g0 must grow (the design review, T3), which is left to a later change.

The fc row also fails at slow transistors, 1.32 V and 125 °C with the passives at wcs, a crossing that the sign-off corners do not hold, because there the extracted block's corner peaks below 0.98 MHz with VB inside its range and the filter bench stops beyond the gm peak (``signoff sim signoff/lpf5.toml filter --corner slow_hot --samples 0 --at vdd=1.32``).

The rows of the 26 tuned samples: VB margin −8.49 to 10.29 mV, ripple 0.140 to 0.199 dB, 34.07 to 34.90 dB at 2 fc and HD3 −49.6 to −48.3 dBc.

Planted faults
~~~~~~~~~~~~~~

The same run planted the five faults of the configuration, each on a copy of the project, and caught all five:

.. list-table::
   :header-rows: 1

   * - Fault
     - What it plants
     - Caught by
   * - ``swap_scaling``
     - the impedance and frequency scaling swapped in the engine
     - ``test_paper_capacitors`` fails
   * - ``reverse_phase``
     - the sense of the gm phase reversed in the network
     - ``test_lpf5_tt_point_against_ngspice`` fails
   * - ``short_quad``
     - every quad device of every ``xquad`` drawn 1.5 µm long in place of 4 µm
     - ``spec:hd3``: −39.18 dBc at fast_hot against −40 dBc; the seven corners give −44.63 to −39.18 dBc
   * - ``cut_c3``
     - both halves of C3 drawn at half their width and length, a quarter of the area
     - ``spec:passband``: 0.93 to 1.12 dB at all seven corners against 0.3 dB, the most at fs_cold
   * - ``open_tail``
     - cell ``x21`` drawn without its tail riser, so its tail net is open
     - ``lvs``: 254 nets in the layout against 253 in the schematic

Each layout fault rebuilds the block from the patched generator, and a spec fault runs its row again at the seven corners on the extracted netlist of the faulty layout. The faults took 514 s of the run.

The two layout faults that a spec row must catch were sized on the schematic, in working decks that are not committed, at the corner that each row is nearest to missing. A narrower quad device raises only HD2 in a differential cell, so ``short_quad`` cuts the length. On the schematic at fast_hot, where HD3 kept the least margin, quad devices 2 µm long gave −40.65 dBc and 1.5 µm long −37.84 dBc, and shortening only M3 and M4, to 3 µm, left HD3 at −49.34 dBc; the fault takes 1.5 µm on all four. The bench re-tunes every corner, so a smaller C3 shows first in the VB the corner needs and then in the shape. At slow_hot, where VB lay nearest its bound (26.2 mV), C3 at 50, 25 and 10 % of its area needed ``itune`` of 28.14, 22.97 and 19.06 µA and VB of 0.163, 0.134 and 0.112 V, and left 0.056, 0.99 and 2.52 dB of ripple; VB only moves away from its bound, so the cut is sized on the ripple, and the fault takes 25 %. After extraction the same cut needs 25.48 µA at slow_hot in place of 41.29 µA.

The bench's tuning search, given 10 steps at first, did not settle the cut-C3 filter at fast_cold and fs_cold, whose ratio at 1 MHz stays near 0.79 over 2.5 µA of ``itune``, so those two runs gave no figure and the row was not counted as failed. With 20 steps they take 13 and 11.

Run time after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

The whole ``signoff run signoff/lpf5.toml`` above took 13 min 11 s on eight cores: 276 s for the 47 runs of the spec rows, 514 s for the faults, whose two spec faults run their seven corners one after another, and under a minute for DRC, LVS and extraction. One run of the filter bench on the extracted block takes 52 s at tt and 45 s at slow_hot on one core (two runs beside each other, outside signoff, at commit 25c9d49). With its transients on the default sparse solver a run took about four minutes: the tone's first 4 µs alone took 13.5 s of transient against 2.1 s on KLU, nearly all of it in factoring the matrix of the extracted wiring (see the bench's comments). The figures of both solvers agree to their printed digits, but the common-mode ring and growth at the numerical floor. Before the switch the spec rows took 2014 s on eight cores, with the unit tests beside them for the first 16 minutes.

``bash .ci/run`` on a clean clone of commit 2cda9cc, with an empty home folder, passed in 40 min 10 s pinned to two cores (``taskset -c 0,1``): the unit tests 12 min 3 s, the ``xquad`` spec rows 126 s, the ``lpf5`` spec rows 948 s and its faults 509 s. A second clean clone run beside it on the other six cores passed in 23 min 28 s (unit tests 8 min 2 s, ``lpf5`` spec rows 336 s, faults 465 s). In bench runs (the design review, T4) the locked rows take 47 runs of the filter bench, 7 corners and 40 samples, and the two spec faults 14 more, 61 in all at 45 to 52 s a run on a core.

Prediction against the testbench
--------------------------------

``lavgyro design --drawn design/lpf5_capacitors.spice`` tunes every sign-off corner of the placed set from the cell model and prints the VB, the shape after tuning and the untuned corner; with ``--node-capacitance design/lpf5_node_capacitance.toml`` it adds the measured difference of the extracted block to every node. Both were run at commit e0fd043. The schematic figures of the bench are those of the run in Results on the schematic, and the extracted ones those of the run in Results after extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - VB, tool / bench, schematic (V)
     - VB, tool / bench, extracted (V)
     - Ripple, tool / bench, schematic (dB)
     - Ripple, tool / bench, extracted (dB)
     - At 2 fc, tool / bench, schematic (dB)
     - At 2 fc, tool / bench, extracted (dB)
   * - tt
     - 0.1082 / 0.1051
     - 0.1163 / 0.1107
     - 0.034 / 0.016
     - 0.061 / 0.023
     - 31.09 / 31.04
     - 33.72 / 33.02
   * - slow_hot
     - 0.2142 / 0.2138
     - 0.2289 / 0.2347
     - 0.111 / 0.159
     - 0.140 / 0.176
     - 31.05 / 32.09
     - 33.55 / 34.36
   * - slow_cold
     - 0.0810 / 0.0802
     - 0.0864 / 0.0840
     - 0.015 / 0.025
     - 0.007 / 0.032
     - 30.32 / 30.19
     - 32.87 / 32.04
   * - fast_cold
     - 0.0657 / 0.0627
     - 0.0711 / 0.0668
     - 0.137 / 0.122
     - 0.123 / 0.143
     - 30.35 / 30.60
     - 32.98 / 32.32
   * - fast_hot
     - 0.1710 / 0.1679
     - 0.1857 / 0.1791
     - 0.104 / 0.083
     - 0.133 / 0.105
     - 32.22 / 32.63
     - 34.75 / 34.73
   * - sf_cold
     - 0.0740 / 0.0726
     - 0.0795 / 0.0765
     - 0.051 / 0.043
     - 0.031 / 0.054
     - 30.58 / 30.59
     - 33.18 / 32.42
   * - fs_cold
     - 0.0726 / 0.0701
     - 0.0779 / 0.0741
     - 0.096 / 0.083
     - 0.080 / 0.098
     - 30.26 / 30.36
     - 32.81 / 32.09

The testbench resolves VB to about 0.1 mV (the bisection's last step of ``itune``), ripple to a few mdB and the attenuation exactly at its one frequency, so every difference above is real. The bench's VB is that of the cell nearest its bound, but the eleven cells agree within 2 µV on the schematic at tt, slow_hot and fast_cold.

An earlier form of this table gave as the tool's VB the cell's VB at the gm of the unit capacitor (``lavgyro model``), before the tuning of the placed set, and so showed the tool 1.1 % below the bench at fast_cold. The tool's tuned VB lies above the bench's on the schematic at every corner, by 0.2 % at slow_hot to 4.8 % at fast_cold. Several effects pull against each other:

- The model's gm of (K/2)·VB runs 1 to 5 % below the cell testbench (see the xquad notes, Model against simulation), so the tool asks for more VB for the same gm.
- The cells' capacitance in the tool includes the wiring of the extracted ``xquad`` (25.2 fF on each input, 13.5 fF on each output). The schematic has none, which leaves about 45 fF less across node 1 and about 39 fF less across the other nodes, so the schematic needs less gm.
- The CMFB amplifiers add their sensing pairs' gate capacitance to each node, which the tool does not count, and which works the other way. Doubling the pairs in the mend raised the bench's VB by 1 to 2 % at every corner, which brought it closer to the tool.

On the extracted block the tool, given the measured difference, asks for 2.9 to 6.4 % more VB than the bench at six corners and 2.5 % less at slow_hot. Against the schematic the bench's VB rose by 4.7 to 6.7 % at those six corners and by 9.8 % at slow_hot, the tool's by 6.7 to 8.6 %. The tool holds the difference that was read at tt at every corner. Why slow_hot alone needs more than the tool gives is not traced; it is also the corner that runs nearest the peak of its gm against ``itune`` (see Results after extraction).

The routing moves the placed set off its pre-warped ratios, most on nodes 1 and 5. The tool gives 2.50 to 2.63 dB more attenuation at 2 fc after extraction than before and the bench 1.72 to 2.27 dB more, and the extracted ripple lies within 0.04 dB of the tool's at every corner. Both rows keep their margin.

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

At a fixed ``itune`` the corner spreads from 0.57 to 1.53 MHz, set mainly by K, which falls to 40 µA/V² at slow_hot and rises to 117 µA/V² at fast_cold against 74 µA/V² at tt. The filter's tuning range must span this 2.7:1, and it does, with VB inside its range at every sign-off corner. The scaled tool lies within about 4 % of the testbench at every corner except slow_cold (7 % high) and fast_hot (11 % low). The scaling assumes that VB follows IB at a fixed RB and that gm follows VB linearly over a range of 2:1, which the moderate inversion of the quad and the block's tail current, off its law at the hot and cold corners, do not quite allow.

Supply
~~~~~~

``lavgyro model`` prints the cell's own supply, tail plus twice IB, at the tool's VB. Eleven times that against the testbench's supply of the run at commit 361d798, whose amplifiers drew a quarter of the present current (the present bench draws 191.0 µA at tt, see Results on the schematic):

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

The tool predicts the cells only. It leaves out the bias cell and the five CMFB amplifiers, each of which now draws about tail + 2·IB in its sensing pairs. It counts the IB of the input cell, which the source on ``inp`` and ``inn`` supplies and not ``vdd``, and it takes the tail from the law, where the block's ``vtail`` gives 12.5 % less at fs_cold and 2 to 7 % more at the hot corners. The rest is smallest at sf_cold and fs_cold, where the block's tail lies 10 to 12 % below the law. The tool's IB also differs from the testbench's itune/10, by −3 % at sf_cold to +15 % at fast_hot, and each cell counts twice IB. The bias cell alone draws 12.9 µA at tt, with ``itune`` at 20.41 µA and ``ibias`` at 1 µA from their own sources, and one amplifier 2.7 µA before its tails were doubled (an operating point of each subcircuit alone, with the fixed load line on a diode of two main loads).

Time
----

The testbench of commit 864d6f2 and the present one were run at once at slow_hot on two cores, beside a CI run on two others, each deck with ngspice's ``rusage`` after every analysis, and took 44.2 s and 42.9 s of processor time. The present testbench adds 20 µs of the tone (3.6 s, because the first period costs most), the kick at rest (2.9 s) and the AC point at 100 kHz (1.1 s). It pays for them with the tuning, whose steps change ``itune`` by ``alter`` with no reload of the circuit, which cuts the resets from 16 (10.9 s) to 3 (2.0 s). The 15 operating points of the tuning cost the same 17.3 s in both. Wall times on this machine moved by up to 20 % from one run to the next (39 to 60 s for the present deck at slow_hot with ``signoff sim -j 1``, with other runs or none beside it), so only the side-by-side figures above compare the two decks.

The whole ``signoff run signoff/lpf5.toml`` ran its spec group (7 corners and 40 samples) in 311 s on eight cores, against 252 s at 864d6f2. In that run a sample took 49 to 67 s and a corner 56 to 85 s (the times of each run's files), and slow_hot took 55.8 s, so eight runs at once are slower each than one alone. The cold corners were the slowest runs. On the mend the spec group took 668 s on eight cores, with the loop-gain runs of this issue beside it, and 1046 s for the previous form of the mend while a review ran on three of the cores.

The CI budget of the architecture (Budgets) and the design review (T4) allow about 40 s a run on two cores. A clean clone's ``.ci/run`` pinned to two cores (``taskset -c 0,1``, empty HOME) took 34.5 min at commit 54871af, of which the spec group of lpf5 took 1275 s, 54 s a run a core. With the mend it took 48.1 min at commit 9fbd84e: the unit tests 11 min 44 s (8 min 25 s at 864d6f2), xquad's spec group 171 s, and the spec group of lpf5 1891 s, 80 s a run a core. The coupled-loop test adds about 40 decks to the unit tests. We have not separated what makes each filter run slower. The mend adds 40 devices to the 523 of the block (kit devices of the flattened netlist) and doubles the speed of its common-mode loops, and the step count of the transients was not compared. At 864d6f2 the same took 31 min, 19 of them for lpf5. The extracted netlist is not built yet. The xquad cell testbench took 12.5 s at slow_hot on the extracted netlist (tool notes, signoff on an IHP analog cell) against about 7 s on the schematic, so we estimate an extracted lpf5 run at about twice the schematic's, 80 s at slow_hot. That gives about 31 min on two cores for the lpf5 rows alone, over the 40 s a run that the plan allows. The tuning search (an upward scan in 7 µA steps, then 9 bisection steps) is the first thing to cut, never the samples. The layout issue must settle this with one measured extracted sample at slow_hot before the Monte Carlo is configured.
