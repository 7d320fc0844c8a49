xquad: offset-biased cross-quad transconductor
==============================================

``xquad`` is the unit cell of the filter and of the tuning master. Four sg13_lv_nmos devices M1 to M4 share the source net ``tail``. M3 and M4 take copies of the inputs shifted down by VB, and M1 and M2 take copies shifted down by a smaller gate shift VG, so that the drains of M1 and M4 (``outn``) and of M2 and M3 (``outp``) carry a differential current of K·VB times the input. The transconductance of each output is gm = (K/2)·VB (gyrator filter paper, section II, equations 5 and 6), where VB is the difference between the two gate nets of one side. Each input reaches the quad through a chain of six equal rppd segments that carries the tuning current IB to a cascoded NMOS sink. M1 sits at the tap after two segments (``gp``, ``gn``), M3 and M4 at the end of the chain (``shp``, ``shn``), so VG = IB·RA = VB/2. Both outputs are cascoded with NMOS devices on the quad drains and cascoded PMOS loads. Seven eighths of each load's width hang on the fixed line ``vload``. The other eighth feeds the output through a short cascode of its own from the node's common-mode line ``vcmfb``, and the filter's CMFB diode sets it to a quarter of the load's current.

Every size comes from ``lavgyro design``, which fits the kit's NMOS and the shift resistor at the seven sign-off corners and writes ``design/xquad_sizing.toml``. The same run renders ``cells/xquad.spice`` from it, and ``python -m layout.xquad`` draws the layout from that netlist.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input, top of the shift chains
   * - outp, outn
     - output
     - differential output current
   * - vcmfb
     - input
     - gate line of the controlled part of the PMOS loads, from the node's CMFB
   * - vload
     - input
     - gate line of the fixed part of the PMOS loads
   * - vtail
     - input
     - gate line of the tail sink
   * - vcasn, vcasp
     - input
     - gate lines of the NMOS and PMOS cascodes
   * - vtune
     - input
     - gate line of the shift-current sinks
   * - vcast
     - input
     - gate line of the shift-current sink cascodes
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

The nets ``gp``, ``gn``, ``shp``, ``shn`` and ``tail`` are labelled in the top cell so that a bench can probe them on the layout.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Kind
     - W/L (µm), fingers
     - Reason
   * - M1 to M4
     - sg13_lv_nmos
     - 0.95/4, 2
     - W/L from the top of the VB range at slow_hot; long for the quad's share of the output resistance at fast_hot
   * - MT (tail)
     - sg13_lv_nmos
     - 16/1, 4
     - weak inversion, least saturation voltage
   * - MCA, MCB
     - sg13_lv_nmos
     - 32/3, 4
     - output resistance against the lag of their gate capacitance at the quad drains
   * - MPCA, MPCB
     - sg13_lv_pmos
     - 64/2, 8
     - carry the main part of half the tail plus IB at 0.36 V of headroom
   * - MPLA, MPLB
     - sg13_lv_pmos
     - 84/2, 14
     - main part of the loads, on ``vload``
   * - MPFA, MPFB
     - sg13_lv_pmos
     - 12/2, 2
     - controlled part of the loads, on ``vcmfb``
   * - MPFCA, MPFCB
     - sg13_lv_pmos
     - 8/0.5, 2
     - cascodes of the controlled part, whose small source node keeps its pole far above the CMFB crossing; twice the first cut's width, to keep the controlled part 29 mV out of triode at fast_hot at a quarter of the load's current
   * - MSCA, MSCB
     - sg13_lv_nmos
     - 16/4, 2
     - sink cascodes on their own line ``vcast``
   * - MSA, MSB
     - sg13_lv_nmos
     - 24/4, 2
     - tuning sinks
   * - RA1 to RA6, RB1 to RB6
     - rppd
     - 6 × 0.5/24.3 in series, tap after two
     - RB = 49.9 kΩ at tt between the taps, RA = RB/2 above them; straight segments, no bends

rppd was chosen over rhigh because its resistance moves by about 3 % from −40 °C to 125 °C, and by 12 % over the seven corners with the process spread. With rhigh, RB falls to 30 kΩ at fast_hot and IB rises by 40 % there, all of which the PMOS loads must carry at the corners with the least headroom.

Gate shift
----------

The cell's input and output share one common mode, because in the ladder they are the same nodes. Without a shift, M1's drain must stay above its gate minus VT and below the output minus the NMOS cascode's saturation voltage. At fast_hot (1.08 V, 125 °C) VT falls to about 0.10 V, and the first cell left M1 32 mV in triode with 27.5 dB of gain against the 34 dB row. Moving M1 and M2 below the node by VG opens that window by VG.

The shift is taken from the same chain that makes VB, as a whole number of its segments, so it is VB·n/4 and needs no current or bias line of its own. The tool picks the least n that keeps M1 saturated at the corner of lowest VT (square-law margin VG + VT − 0.17 V of at least 10 mV), which is n = 2. A shift proportional to VB is largest at slow_hot, where the tail sink has the least headroom, so every step of n lowers the top of the range and widens the quad. We chose it over a constant drop from a shift current of its own for three reasons:

- The two hot corners need almost the same VB (0.16 V at fast_hot, 0.22 V at slow_hot), so a constant drop that serves fast_hot would take only about 25 mV less from slow_hot's tail.
- A separate shift current flows from the node as well, so the PMOS loads would carry it and lose output resistance, and every input would need another cascoded sink and bias line.
- The cold corners need no shift, and a proportional one is small there because VB is small.

A shift that follows VT would serve the tail best, because fast_hot and slow_hot differ mainly in VT. It would need a VT-referenced current from the bias cell and was not tried.

The VB range
------------

``lavgyro design`` states a VB range of 0.028 V to 0.240 V.

- The top is the lower of two limits at slow_hot, the corner of lowest K. The shift chain's cascoded sink needs 0.36 V (the sink at 0.19 V and its cascode's 0.17 V), so VCM − VG − VB ≥ 0.36 V, which gives 0.240 V. The tail sink, at two thermal voltages (86 % of its saturated current) under M3 at 0.10 V of overdrive, gives 0.246 V.
- The quad is sized so that slow_hot's VB lies 9 % below the top, because the Monte Carlo samples scatter around that corner.
- The bottom is ten sigma of the VT difference of two quad devices, 10·A_VT·√2/√(W·L) with the kit's A_VT of 3.9 mV·µm for sg13_lv_nmos, read from its mismatch library. At the bottom a 3σ offset takes 30 % of VB.
- The gm zero of the chain must stay a decade above fc (at most 100 mrad of lead) at every corner. The sizing refuses a cell past it (``test_size_just_past_the_phase_limit`` in ``tests/test_transconductor.py``), but it does not set the range for lpf5. The lead at fast_cold is 48 mrad in the square-law estimate. The first cell held this lead to 15 mrad, a budget of the tool's own and no row of the specification. The shifted cell's chain has six segments where it had four and its quad is 4 µm long where it was 2 µm, and at 15 mrad it would be refused. The budget is now 100 mrad, because pre-warping takes the phase of every corner (design review T5), and with the phase spread of −35.4 to +9.2 mrad the predicted filter keeps its ripple and stop-band reserves (see the engine notes).

Bias
----

The cell bench makes every bias line from replicas and ideal sources, which stand in for the filter's bias cell. The tail current follows

  I_tail = 2K·v3² + 4·g0·v3 + 2·g0·VB

with v3 = 0.20 V and g0 = 4 µA/V. The K term comes from a ΔVGS loop on two quad replicas (1:16, 0.225 V), the VB term from a replica of the resistance between the taps carrying IB. The common mode is 0.72 V. The NMOS cascode line sits 0.17 V below the common mode, the PMOS line 0.17 V below the supply, and the sink cascodes hold their sinks at 0.19 V. The fixed load line comes from a replica of the main load under its cascode, carrying three quarters of half the cell's own tail plus IB. The tail is read from a copy of the sink held at the cell's tail voltage, because the tail reference is off by up to 20 % over the corners and the controlled part would have to absorb that.

The ΔVGS loop carries only about 60 % of the square-law K term at tt, because the quad replicas run in moderate inversion. M3 therefore runs at 0.10 to 0.18 V of overdrive rather than v3 (see the operating points), and the model follows the bench's loop. The filter's bias cell must make the same law, and its K coefficient can be raised there.

Cell bench
----------

``benches/xquad_cell.sp`` loads the outputs with one cap_cmim unit (20.5 µm square) and draws the tuned IB from each output, as the next cell's input does in the filter. With the outputs held at the common mode, an upward scan and a bisection of IB set the output current per volt of input to 2π·1.00 MHz times the unit's capacitance, which a second, separately driven unit measures at each corner. The bench then prints:

- VB between the taps (``gp`` to ``shp``) and its margin inside the stated range,
- the cell's own supply current, from a supply source of its own, so that no bias replica counts,
- the gain of one output (gm·Ro, with an ideal sink drawing IB),
- the gain with the next cell's whole input chain and cascoded sink on each output (``node_gain_db``, no row),
- gm at 100 kHz and HD3 for 200 mVpp differential at 100 kHz (``benches/xquad_hd3.py`` reads the fourier table),
- the phase of gm at 1 MHz, the input noise density at 100 kHz and the input and output capacitance at 1 MHz,
- for the filter's common-mode loop, the current that a volt on ``vcmfb`` drives into each held output (``cmfb_gm_ua_v``) and the capacitance of ``vcmfb`` (``cmfb_cap_ff``).

The bench's common-mode loop rests on a replica of the controlled part under its cascode, carrying the other quarter of the same current, so the controlled part carries its share while the outputs are held, and the open-output operating point starts near its solution. With a fixed rest point, mismatch sample 8 at tt failed its operating point on the extracted layout. While the share was that of the widths (one eighth) the loop rested on ``vload``. With a quarter it must not, or the held outputs measure the controlled part at an eighth (13.9 µA/V at tt on the schematic, against 25.8 µA/V in the filter's state).

The supply current of the first cell's figures included the PMOS cascode replica of the bench (about 6 µA at tt). The cell's own current is tail plus twice IB.

Figures
-------

``signoff run signoff/xquad.toml`` on the extracted layout at the commit of the common-mode mend ends SIGNOFF PASS. drc, lvs and pex pass, and every row holds at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - IB (µA)
     - VB (V)
     - VB margin (mV)
     - HD3 (dBc)
     - Gain (dB)
     - Node gain (dB)
     - gm (µA/V)
     - IDD (µA)
   * - tt
     - 2.06
     - 0.103
     - 75
     - −51.3
     - 42.7
     - 36.4
     - 3.98
     - 11.1
   * - slow_hot
     - 3.84
     - 0.216
     - 24
     - −52.5
     - 39.2
     - 31.1
     - 4.38
     - 12.8
   * - slow_cold
     - 1.52
     - 0.079
     - 51
     - −48.0
     - 43.1
     - 38.5
     - 4.37
     - 9.9
   * - fast_cold
     - 1.29
     - 0.058
     - 30
     - −51.6
     - 39.4
     - 36.2
     - 3.58
     - 12.7
   * - fast_hot
     - 3.17
     - 0.162
     - 78
     - −49.6
     - 35.2
     - 29.4
     - 3.59
     - 13.3
   * - sf_cold
     - 1.45
     - 0.070
     - 42
     - −49.1
     - 41.4
     - 37.4
     - 3.98
     - 10.5
   * - fs_cold
     - 1.34
     - 0.066
     - 38
     - −50.9
     - 39.7
     - 36.6
     - 3.97
     - 11.9

The mend put a quarter of each load's current on ``vcmfb`` in place of an eighth and doubled the controlled cascode. Against the run at commit 1c62fcf it costs 0.1 to 0.2 dB of gain at every corner (35.4 to 35.2 dB at fast_hot) and of node gain, and leaves VB, HD3, gm and the supply unchanged to the printed digits.

The limits are a VB margin of at least 0, HD3 of at most −46 dBc and a gain of at least 34 dB. The supply stretch row is met (11.1 µA against 16 µA at tt). The area stretch row is missed, 3,864 µm² against 400 µm², set by the PMOS loads, the long cascodes and the twelve resistor lines.

The same run holds the cell's matching at tt over ten fixed-seed mismatch samples, with IB tuned for each (the project's rows ``hd3_mismatch`` and ``vb_range_mismatch``). HD3 lies between −52.0 and −50.3 dBc, and the VB margin between 70.9 and 79.3 mV (−52.4 to −50.8 dBc and 72.8 to 80.1 mV at commit 1c62fcf, whose layout differed only in the controlled cascodes). No sample misses.

Figures that no row judges, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase at 1 MHz (mrad)
     - Input noise (nV/√Hz)
     - Input capacitance (fF)
     - Output capacitance (fF)
     - vcmfb to each output (µA/V)
     - vcmfb capacitance (fF)
   * - tt
     - −12.3
     - 352
     - 114.1
     - 89.6
     - 25.8
     - 316
   * - slow_hot
     - −38.6
     - 329
     - 114.2
     - 108.4
     - 22.8
     - 304
   * - slow_cold
     - −5.2
     - 308
     - 112.3
     - 93.2
     - 28.4
     - 318
   * - fast_cold
     - +16.4
     - 430
     - 117.2
     - 88.1
     - 34.2
     - 348
   * - fast_hot
     - −25.0
     - 415
     - 118.3
     - 104.8
     - 23.8
     - 317
   * - sf_cold
     - +1.3
     - 348
     - 113.5
     - 92.7
     - 29.8
     - 332
   * - fs_cold
     - +9.3
     - 376
     - 115.9
     - 94.4
     - 32.3
     - 333

The phase spreads from −38.6 to +16.4 mrad. The zero of the chain leads most at fast_cold, where VB is least, and the pole at the quad drains lags most at slow_hot. Each input adds 112 to 118 fF and each output 88 to 108 fF to its net. Across the pair, node 1 of lpf5 (three outputs and two inputs) then carries 248 fF at tt and 277 fF at slow_hot. With the placed capacitors, at least 39.1 % of every node is MIM at every corner, the least at node 1 at fast_hot (``test_extracted_cell_leaves_a_third_of_every_node_as_mim`` in ``tests/test_design.py``).

The controlled load carries 1.40 µA at tt in ``lavgyro model``, a quarter of its load's current, and its gm and gate capacitance there are 26.1 µA/V and 2 × 151 fF, against 25.8 µA/V and 316 fF on the bench (``test_common_mode_control_against_the_bench``).

Aims
----

The cell was sized for margin beyond the bare rows. On the extracted layout:

.. list-table::
   :header-rows: 1

   * - Aim
     - Reached
   * - 1 dB of gain above the row at fast_hot
     - yes, 1.2 dB (35.2 dB)
   * - 1.5 dB of HD3 at every corner
     - yes, 2.0 dB at slow_cold (−48.0 dBc)
   * - 15 mV of VB margin at every corner
     - yes, 24 mV at slow_hot
   * - the tail sink saturated at slow_hot
     - no, 54 mV inside triode on the schematic
   * - a third of every node as MIM with the extracted cell
     - yes, 39.1 % at node 1, fast_hot

The tail sink at slow_hot carries VG + VB + v3 above the quad's threshold, about 0.54 V of the 0.72 V common mode, and the tail node sits at 99 mV, where the sink needs 153 mV. It then carries about 17 % less than the law asks, which lowers M3's overdrive to 0.10 V. Every row still holds there, and HD3 is −52.5 dBc. What it costs is the cell's rejection of input common mode, which the node's CMFB must absorb. A quad of W/L 0.3 gave −5 mV at slow_hot on the schematic, but only 0.7 dB of gain margin and 0.2 dB of HD3 margin at fast_hot. A wider or longer tail sink (64/1, 32/2, 24/3) did not raise its margin, because its saturation voltage is set by the thermal voltage. Only a shift that shrinks at slow_hot would free this headroom.

Model against simulation
------------------------

``lavgyro model`` predicts the cell from the device fit and the sizes. It takes the operating point of each distinct device from a sweep of that device alone and composes the cell from them. The tail current is the bench's own: the ΔVGS loop, the tail diode and the tail node are solved from sweeps, where the sink leaves saturation at the slow corners. The zero of the chain comes from the Elmore delays to the tap and to the chain's end, weighted by the gm of M1 and of M3. The drain pole includes the charge partition of the cascode, the cascodes' source nodes appear at their drains scaled by gds over gm, and the controlled path sits in parallel with the main PMOS path. At the bench's VB on the schematic (``lavgyro model --corner C --vb X`` against ``signoff sim signoff/xquad.toml cell --schematic --corner C``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, model / bench
     - slow_hot, model / bench
     - fast_cold, model / bench
   * - gm (µA/V)
     - 3.823 / 3.980
     - 4.332 / 4.380
     - 3.407 / 3.580
   * - Output resistance (MΩ)
     - 33.5 / 34.3
     - 23.5 / 20.9
     - 25.3 / 25.9
   * - Phase at 1 MHz (mrad)
     - −12.6 / −13.0
     - −35.0 / −35.1
     - +11.7 / +10.7
   * - Input noise at 100 kHz (nV/√Hz)
     - 354 / 352
     - 330 / 329
     - 435 / 430
   * - Input capacitance (fF)
     - 89.3 / 88.9
     - 89.2 / 88.6
     - 92.7 / 92.5
   * - Output capacitance (fF)
     - 73.8 / 74.1
     - 82.9 / 91.0
     - 74.0 / 74.0

``tests/test_model.py`` holds the tt column within 5 % (gm), 25 % (resistance, noise) or 30 % (phase, capacitance) of the bench, and the tail voltage within 10 mV and the supply within 5 %. The table is of the mended cell and bench, at the commit of the common-mode mend. The output resistance at slow_hot is 12 % high, because the PMOS cascode's drain junction leaks about 6 nS at 125 °C, which is outside gds. At slow_hot the model also warns that the controlled device lies within 8 mV of saturation, where the bench (``lavgyro margins``) gives it 32 mV. The gm of (K/2)·VB runs 1 to 5 % low, because the fit's K' is taken at one current. For the network the model adds the wiring of the drawn cell, the extracted bench's capacitance less the schematic's at tt (25.2 fF on each input and 13.5 fF on each output).

Gain at fast_hot
----------------

The first cell missed the gain row at fast_hot, where M1 sat in triode. The gate shift met it on the extracted layout in the fifth attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - fast_hot gain (dB)
     - slow_hot gain (dB)
   * - 1
     - first cut: quad W/L 0.35 (0.7/2, one finger), rhigh 0.5/17, NMOS cascodes 8/2, PMOS 16/1 over 48/2; gain taken with the next cell's input on each output
     - 21.5
     - 29.9
   * - 2
     - quad W/L 0.2 (tt VB 0.136 V), PMOS 64/2 over 96/2, NMOS cascodes 32/4, sinks 24/4 under 16/4 cascodes, rhigh 0.5/15.3; the cell's own gain
     - 26.4
     - 33.1
   * - 3
     - rppd shift resistor, tail law with v3 = 0.18 V, quad as one 0.4 µm finger
     - 30.3
     - 34.8
   * - 4
     - quad as two 0.2 µm fingers; quad W 0.5 and 0.6 µm; NMOS cascode line 0.16 and 0.15 V below the common mode
     - 27.5 to 27.9
     - 34.5 to 36.2
   * - 5
     - gate shift of VB/2 from the chain, quad 0.95/4, NMOS cascodes 32/3, v3 = 0.20 V, common mode 0.72 V, split loads (the design above), extracted
     - 35.4
     - 39.5

Attempts 1 to 4 ran the cell bench on the schematic. The first attempt's gain included the next cell's input, so its figures compare only roughly with the others. On the way to attempt 5 the schematic showed what sets the gain at fast_hot:

- With the shift in place, the NMOS side limits: at fast_hot its cascode gave about 17 MΩ against about 87 MΩ for the PMOS side, with the cascode only 21 mV above its saturation voltage.
- A quad of L = 4 µm gave about 1.5 dB more than one of L = 2 µm at the same W/L, through the quad's output resistance under the cascode.
- The common mode at 0.72 V rather than 0.74 V gave about 1.5 dB, through the headroom of the PMOS stack.
- An NMOS cascode of L = 2 µm cut the phase lag at fast_hot from 38 to 11 mrad but cost 0.8 dB, and L = 3 µm lies between them.
- The gain follows VB/(v3² + v3·VB + VB²/2), so a narrower quad helps it, as it helps HD3 at the cold corners, and costs headroom at slow_hot.

Operating points
----------------

``lavgyro margins`` prints the operating point of every device from the cell bench on the schematic at the tuned IB. The margin is VDS minus PSP's saturation voltage. At fast_hot M1 has 47 mV, the NMOS cascodes 20 mV, the PMOS cascodes 26 mV (31 mV before the common-mode mend), and the controlled part and its cascode 29 and 20 mV. At slow_cold every device has at least 50 mV. At slow_hot the tail sink is 54 mV inside triode, as explained above, the NMOS cascodes have 15 mV, the controlled cascode 17 mV, and the chain's sink and its cascode have 27 and 38 mV.

.. include:: xquad_margins.rst

Layout
------

``make layout`` runs ``python -m layout.xquad`` on ``cells/xquad.spice``. The quad is a common-centroid pair of rows (M1 M2 M3 M4 over M2 M1 M4 M3) with dummies. The NMOS cascodes are a mirrored pair, and the PMOS cascodes and the controlled cascodes a mirrored row of four. The main loads are interdigitated, with half of each controlled load at the ends of the two load rows, so that both share a centroid. The twelve chain segments are interleaved line by line with dummy lines, and each tap meets its lane on its own riser. Substrate and NWell taps tie every well inside the cell, with a row of substrate taps between the cascodes and the resistor lines. The extraction of commit 1c62fcf held 369.6 fF of wiring capacitance, and the figures of this paragraph are from it. The mend's controlled cascodes of two fingers keep the cell at 45.12 × 85.7 µm, and it was not extracted again for these figures. The pair is not quite symmetric: the summed wiring capacitance of ``gp`` is 7.9 fF against 10.2 fF for ``gn``, that of ``shp`` 15.6 fF against 13.1 fF for ``shn``, and ``gn`` couples 0.91 fF to ``shp`` with no matching term from ``gp`` to ``shn``. Most of it comes from the stacked gate lanes in the quad channels.

Timing
------

One cell bench run at slow_hot on the extracted netlist (``signoff sim signoff/xquad.toml cell --corner slow_hot``) takes about 33 s with extraction on an eight-core machine that was also running the unit tests. The whole ``signoff run signoff/xquad.toml``, seventeen bench runs with the mismatch samples, takes about 45 s.
