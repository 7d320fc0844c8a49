xquad: offset-biased cross-quad transconductor
==============================================

``xquad`` is the unit cell of the filter and of the tuning master. Four sg13_lv_nmos devices M1 to M4 share the source net ``tail``. M1 and M2 take the inputs, and M3 and M4 take copies of the inputs shifted down by VB, so that the drains of M1 and M4 (``outn``) and of M2 and M3 (``outp``) carry a differential current of K·VB times the input. The transconductance of each output is gm = (K/2)·VB (gyrator filter paper, section II, equations 5 and 6). VB is IB·RB, made by a poly resistor from each input to its shifted node and a cascoded NMOS sink carrying the tuning current IB. Both outputs are cascoded with NMOS devices on the quad drains and cascoded PMOS loads, whose gate line ``vcmfb`` comes from the node's common-mode loop.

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
     - differential input, gates of M1 and M2 and top of the shift resistors
   * - outp, outn
     - output
     - differential output current
   * - vcmfb
     - input
     - gate line of the PMOS loads, from the node's CMFB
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

The nets ``shp``, ``shn`` and ``tail`` are labelled in the top cell so that a bench can probe them on the layout.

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
     - 0.4/2, 2
     - W/L from VB = 0.133 V at tt; one finger of each device in each row of the common-centroid layout
   * - MT (tail)
     - sg13_lv_nmos
     - 16/1, 4
     - weak inversion, least saturation voltage
   * - MCA, MCB
     - sg13_lv_nmos
     - 32/4, 4
     - long for output resistance, wide for headroom
   * - MPCA, MPCB
     - sg13_lv_pmos
     - 64/2, 8
     - carry half the tail plus IB at 0.34 V of headroom
   * - MPLA, MPLB
     - sg13_lv_pmos
     - 96/2, 16
     - as above
   * - MSCA, MSCB
     - sg13_lv_nmos
     - 16/4, 2
     - sink cascodes on their own line ``vcast``
   * - MSA, MSB
     - sg13_lv_nmos
     - 24/4, 2
     - tuning sinks
   * - RA, RB
     - rppd
     - 4 × 0.5/24.3 in series
     - RB = 49.9 kΩ at tt; straight segments, no bends

rppd was chosen over rhigh because its resistance moves by about 3 % from −40 °C to 125 °C, and by 12 % over the seven corners with the process spread. With rhigh, RB falls to 30 kΩ at fast_hot and IB rises by 40 % there, all of which the PMOS loads must carry at the corners with the least headroom.

Bias
----

The cell bench makes every bias line from replicas and ideal sources, which stand in for the filter's bias cell. The tail current follows

  I_tail = 2K·v3² + 4·g0·v3 + 2·g0·VB

with v3 = 0.18 V and g0 = 4 µA/V. In square law this holds the overdrive of M3 and M4 at v3 at every corner and VB. The K term comes from a ΔVGS loop on two quad replicas (1:16, 0.225 V), the VB term from a shift-resistor replica carrying IB. A tail with the K term alone starves M3 and M4 at slow_hot, where VB is largest. The filter's bias cell must therefore provide the VB term as well. The common mode is 0.74 V, and the cascode lines sit 0.17 V from the common mode (NMOS) and from the supply (PMOS).

The tool states the VB range as 0.038 V to 0.300 V. The bottom is where the phase lead of the gm zero reaches 15 mrad at the corner of highest K, and the top leaves the tail sink four thermal voltages at the corner of lowest K (slow_hot) with M3 at 0.10 V of overdrive.

Cell bench
----------

``benches/xquad_cell.sp`` loads the outputs with one cap_cmim unit (20.5 µm square) and draws the tuned IB from each output, as the next cell's input does in the filter. With the outputs held at the common mode, an upward scan and a bisection of IB set the output current per volt of input to 2π·1.00 MHz times the unit's capacitance, which a second, separately driven unit measures at each corner. The bench then prints VB and its margin inside the stated range, the supply current, the gain of one output (gm·Ro, with an ideal sink drawing IB), the gain with the next cell's shift resistor and cascoded sink on each output (``node_gain_db``, no row), gm at 100 kHz and HD3 for 200 mVpp differential at 100 kHz (``benches/xquad_hd3.py`` reads the fourier table).

Figures
-------

``signoff run signoff/xquad.toml`` on the extracted layout at commit 4e50f9e (SIGNOFF OPEN, drc, lvs and pex pass):

.. list-table::
   :header-rows: 1

   * - Corner
     - Cu (fF)
     - IB (µA)
     - VB (V)
     - VB margin (mV)
     - HD3 (dBc)
     - Gain (dB)
     - Node gain (dB)
     - gm (µA/V)
     - IDD (µA)
   * - tt
     - 633.7
     - 2.55
     - 0.130
     - 92
     - −52.2
     - 42.6
     - 35.6
     - 3.98
     - 18.2
   * - slow_hot
     - 697.0
     - 4.55
     - 0.259
     - 41
     - −52.7
     - 34.9
     - 29.4
     - 4.38
     - 22.3
   * - slow_cold
     - 696.5
     - 1.98
     - 0.105
     - 67
     - −48.8
     - 44.6
     - 38.3
     - 4.38
     - 15.2
   * - fast_cold
     - 570.5
     - 1.69
     - 0.077
     - 39
     - −52.2
     - 39.5
     - 35.6
     - 3.58
     - 20.2
   * - fast_hot
     - 570.8
     - 4.57
     - 0.227
     - 73
     - −47.2
     - 27.5
     - 24.1
     - 3.59
     - 25.1
   * - sf_cold
     - 633.5
     - 1.89
     - 0.092
     - 54
     - −50.2
     - 42.6
     - 37.2
     - 3.98
     - 16.1
   * - fs_cold
     - 633.5
     - 1.74
     - 0.087
     - 49
     - −52.4
     - 40.0
     - 36.0
     - 3.98
     - 18.6

The limits are a VB margin of at least 0, HD3 of at most −46 dBc and a gain of at least 34 dB. The gain row fails at fast_hot only, and the row stands in ``signoff/pending``. The stretch rows are missed: the supply current at tt is 18.2 µA against 16 µA, and the cell's bounding box is 3,474 µm² against 400 µm², set by the PMOS loads and the long cascodes.

The tool's predictions at tt (``lavgyro design``) are VB = 0.133 V and Cu = 633.7 fF, against 0.130 V and 633.7 fF in the table above. A test compares both with the schematic bench.

From commit 3be22be on, the cell bench also prints figures that no row judges; the table below comes from ``signoff run signoff/xquad.toml`` at that commit, whose rows gave the figures above again. The phase of gm at 1 MHz is taken with the outputs held, the input noise density at 100 kHz with the outputs open, and the capacitances at 1 MHz, the output one with the outputs driven in antiphase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase at 1 MHz (mrad)
     - Input noise (nV/√Hz)
     - Input capacitance (fF)
     - Output capacitance (fF)
   * - tt
     - −17.7
     - 397
     - 60.9
     - 91.0
   * - slow_hot
     - −36.9
     - 370
     - 64.5
     - 109.8
   * - slow_cold
     - −14.0
     - 330
     - 59.4
     - 96.5
   * - fast_cold
     - +0.6
     - 487
     - 59.9
     - 89.2
   * - fast_hot
     - −29.2
     - 485
     - 65.6
     - 109.2
   * - sf_cold
     - −10.3
     - 377
     - 59.5
     - 94.8
   * - fs_cold
     - −3.4
     - 419
     - 59.7
     - 98.2

The phase is a lag at every corner but fast_cold. The zero of the shift resistor leads by 4 to 13 mrad, and the pole at the quad drains, made by the gate capacitance of the long NMOS cascodes (about 0.4 pF each), lags by 23 to 39 mrad. The capacitance that one cell adds to a node is large: on the extracted layout an input adds 60 fF and an output 91 fF to each net at tt. Node 1 of the ladder, with three outputs and two inputs, then carries about 0.2 pF across the pair against a C1 of 0.393 pF. The network and pre-warping steps must take both from the cell, and the filter may need a larger unit capacitor.

Model against simulation
------------------------

``lavgyro model`` predicts the cell from the device fit and the sizes. It takes the operating point of each distinct device from a sweep of that device alone, at the current and voltages that the square law and the bias offsets give, and composes the cell from them: gm = (K/2)·VB, the output resistance through both cascodes, the zero of the shift resistor and the pole at the quad drains, the input noise from the quad, the PMOS load, the shift resistor and its sink, and the capacitance of each input and output. At tt and the bench's VB (``lavgyro model --vb 0.129942`` against ``signoff sim signoff/xquad.toml cell --schematic --corner tt``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Bench, schematic
   * - gm (µA/V)
     - 3.906
     - 3.981
   * - Output resistance (MΩ)
     - 31.0
     - 33.9 (from gain_db and gm)
   * - Phase at 1 MHz (mrad)
     - −20.4
     - −21.0
   * - Input noise at 100 kHz (nV/√Hz)
     - 429
     - 397
   * - Input capacitance (fF)
     - 33.8
     - 39.6
   * - Output capacitance (fF)
     - 56.9
     - 74.9

``tests/test_model.py`` holds each of these within 5 % (gm), 25 % (resistance, noise) or 30 % (phase, capacitance) of the bench. The table holds the devices alone. For the network the model adds the wiring of the drawn cell (18.4 fF on each input and 16.7 fF on each output, summed from the extraction), which gives 52.2 fF and 73.6 fF against the extracted bench's 60.9 fF and 91.0 fF. Where a device sits within 10 mV of saturation or past it, the model still predicts and names the device, as it does for the PMOS cascode at slow_hot and for M1 at fast_hot.

Gain at fast_hot
----------------

At fast_hot (1.08 V, 125 °C, fast devices) the threshold of the quad is about 0.12 V and the NMOS cascode needs about 0.155 V across it to stay saturated. The inputs and outputs of the cell sit at the same common mode, because in the ladder they are the same nodes. M1 is saturated only while its drain stays above roughly the gate voltage minus VT, and the cascode only while the drain stays 0.155 V below the output, which leaves a window of about 9 mV for the quad drain. The operating points below show M1 32 mV inside triode with a gm/gds of 7. A larger quad (lower VB) moves the tail up by as much as it lowers the overdrive, so the window does not open. We therefore list the row as out of reach for this topology at 1.08 V and 125 °C.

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
     - quad as two 0.2 µm fingers (the design above); quad W 0.5 and 0.6 µm; NMOS cascode line 0.16 and 0.15 V below the common mode
     - 27.5 to 27.9
     - 34.5 to 36.2

All attempts ran the cell bench on the schematic with ``signoff sim signoff/xquad.toml cell --schematic`` over the seven corners. The first attempt's gain included the next cell's input, which lowers it by 3.4 to 7.0 dB, so its figures compare only roughly with the others.

Operating points
----------------

``lavgyro margins`` prints the operating point of every device from the cell bench on the schematic at the tuned IB. The margin is VDS minus PSP's saturation voltage. At slow_cold every device has at least 66 mV of margin and the least gm/gds is 24 (the tail sink). At fast_hot M1 and M2 are in triode as explained above, the PMOS cascodes have 9 mV and the NMOS cascodes 21 mV. At slow_hot (``lavgyro margins --corner slow_hot``) the tail sink is 5 mV inside triode, because VB there is 0.26 V. That costs common-mode rejection, which no row of the cell measures.

.. include:: xquad_margins.rst

Layout
------

``make layout`` runs ``python -m layout.xquad`` on ``cells/xquad.spice``. The quad is a common-centroid pair of rows (M1 M2 M3 M4 over M2 M1 M4 M3) with dummies, the NMOS and PMOS cascodes are mirrored pairs, the loads are interdigitated, and the shift resistors are interleaved segment by segment with dummy lines. Substrate and NWell taps tie every well inside the cell. The extraction of the run above holds 329 fF of wiring capacitance. The inputs and the shifted nets are not quite symmetric (summed wiring capacitance of ``inp`` 4.9 fF against ``inn`` 6.2 fF, ``shp`` 13.5 fF against ``shn`` 11.6 fF, and 0.64 fF from ``inn`` to ``shp`` against 0.03 fF from ``inp`` to ``shn``), because the vertical connectors of the quad's two halves are placed mirror-wise.

Timing
------

One cell bench run at slow_hot on the extracted netlist (``signoff sim signoff/xquad.toml cell --corner slow_hot``) takes 12.5 s, extraction included. The whole ``signoff run signoff/xquad.toml`` takes about 20 s, and ``.ci/run`` on a clean clone, with the Python environment installed, the unit tests and both sign-off runs, took 2 min 30 s on an eight-core machine.
