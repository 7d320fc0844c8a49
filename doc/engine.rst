The equation engine
===================

``lavgyro design [SPEC]`` turns a filter specification into a gm-C network and sizes its cell. The steps run in this order: prototype, scaling, gyrator substitution, device fit, transconductor sizing and model, network analysis, pre-warping and netlist. Each step hands its result to the next in memory, so the sizing made in a run is the one its model, network and pre-warping use, and no step reads a file of the checkout that the user did not name. The files are written at the end of the run into a temporary folder and moved into place together, so a failed run changes no file. ``specs/lpf5.toml`` writes the committed ``design/`` and ``cells/``, and any other specification writes ``build/NAME/`` unless ``--out`` names a folder.

- The prototype gives the g-values of the doubly terminated Butterworth ladder with equal terminations and its denominator, exactly through sympy.
- Scaling uses Sz = 1/gm and Sf = 2π·fc. Resistances scale as R·Sz, inductances as L·Sz/Sf and capacitances as C/(Sz·Sf). The gyrator filter paper prints R' = R·Sf in section IV, equation 14, which would give a resistance in 1/s.
- The gyrator step turns every shunt capacitor into a node capacitor and every series inductor into a node capacitor of L'·gm², with gm from the specification. A fifth-order ladder gives eleven cells on five nodes.
- The network step solves the nodes with each cell's output resistance, input conductance, node capacitance, the zero of its shift resistor and the pole at its quad drains. A differential cell enters the network with twice its per-output resistance and half its per-net capacitance and conductance.
- Pre-warping chooses the node capacitors, less the cells' own capacitance on each node, from the cell model of every corner. It is described below.

Element tables
--------------

``lavgyro design specs/gyrator_paper.toml`` reproduces the uncompensated capacitors of the gyrator filter paper (section IV, Table 2) within 0.2 %:

.. list-table::
   :header-rows: 1

   * - Element
     - g
     - Scaled
     - Node capacitor (pF)
     - Paper (pF)
   * - C1
     - 0.618034
     - 902.5 fF
     - 0.9025
     - 0.902
   * - L2
     - 1.618034
     - 701.7 mH
     - 2.3627
     - 2.362
   * - C3
     - 2.000000
     - 2.92 pF
     - 2.9205
     - 2.920
   * - L4
     - 1.618034
     - 701.7 mH
     - 2.3627
     - 2.362
   * - C5
     - 0.618034
     - 902.5 fF
     - 0.9025
     - 0.902

The paper prints the s² coefficient of the fifth-order denominator as 5.2350680 (section IV, equation 13), where the prototype gives 3 + √5 = 5.2360680.

With an ideal cell of 28 MΩ output resistance, the unwarped corner falls to 195.6 kHz and a factor of 1.0227 restores 200 kHz. The paper reports 182.4 kHz and a factor of 1.096 from its transistor-level simulation, which also holds the cell's parasitic capacitance. The figures are printed side by side for comparison only.

``lavgyro design`` gives for lpf5 (4 µA/V, 1.00 MHz) C1 = C5 = 0.3935 pF, C2 = C4 = 1.0301 pF and C3 = 1.2732 pF, 4.12 pF in all.

The window of the sizing
------------------------

Before the cell is sized, ``lavgyro design`` checks gm and fc against the window that the sizing's own equations reach, from the device fit of the run. VB at every corner follows from VB at tt (0.108 V) and the fits alone, so the ends of the window are set as follows:

.. list-table::
   :header-rows: 1

   * - End
     - Limit
     - lpf5 (4 µA/V, 1.00 MHz)
   * - least gm
     - the quad needs two fingers of at least the kit's 0.15 µm
     - 1.25 µA/V
   * - greatest gm
     - the tail sink's square-law VDSAT must fit the headroom VCM − VG − VT − v3 − VB at every corner with M3 at 0.1 V, where VG is the gate shift of half VB, because only the quad and the shift resistor scale with gm
     - 7.14 µA/V, set at slow_hot (107 mV)
   * - greatest fc
     - the gm zero's phase at fc stays within 100 mrad at the corner of highest K, where VB is least, which keeps the zero a decade above fc
     - 2.07 MHz, set at fast_cold
   * - least fc
     - the unit capacitor g0/(2π·fc) fits in one cap_cmim of at most 5,625 µm² (rule MIM.g)
     - 75.2 kHz

The gm window is given at the specification's fc and the fc window at its gm. After the model, the cells' capacitance is compared with every ideal node capacitor. A node whose cells would take more than two thirds of it is refused, with the largest order and the highest fc that fit. For lpf5 the cells take 62 % of node 1 before pre-warping at tt, so orders up to 5 fit at 1.00 MHz, and a fifth order fits up to 1.068 MHz. The gate shift raised the cell's input capacitance from about 40 to 115 fF, and the input is what fills node 1. Every specification must keep its order between 1 and 153, because the corner search reaches two decades above its estimate, where the response of order N has fallen by about 2N decades, and that must stay in the normal range of a double. A specification with an ideal cell of given Ro is refused where gm·Ro lies below the least value at which a capacitor scale of 0.2 to 5 still restores fc (0.114 for the fifth-order ladder). Each refusal is one line that names the window and the limit that sets its nearer end. The cases in ``tests/cases/`` hold each limit, and ``tests/test_cli.py`` runs them.

Pre-warping lpf5
----------------

The cell's gm phase at fc spreads over the corners (−35.4 to +9.2 mrad for lpf5), and the capacitors cannot follow it, because only VB is tuned at each corner. Pre-warping therefore takes the cell model of every corner. Each corner's MIM capacitors are the tt set times its cap_cmim factor, and its gm is tuned until the −3 dB corner sits at fc, as the filter's tuning does. The set has one multiplier on each symmetric pair of nodes (nodes 1 and 5, 2 and 4, and 3), and one overall scale that puts the untuned corner at tt on fc. The multipliers are chosen to maximise the least margin over the corners, each margin taken in units of the reserve that the prediction must keep:

- the pass-band row (ripple up to fc/2), against a reserve of 0.05 dB,
- the stop-band row (attenuation at 2 fc), against 1 dB,
- the rise of the response above DC anywhere up to fc, held to the pass-band row with the same reserve.

The last term is our own. The pass-band row ends at fc/2, and without it the search moved a peak of 0.58 dB to 774 kHz, just outside the row's band, at slow_hot. The search is a grid of five points on each multiplier within ±50 %, then Nelder–Mead from the best point, both limited by counts of evaluations. The uniform set of pre-warping at tt alone is one of the candidates, so the result is never worse. A node whose cells take more than two thirds of its pre-warped capacitor, a corner whose tuning cannot reach fc, or a set that leaves the untuned corner at tt outside the fc row's ±2 % is an error.

The figures below come from ``lavgyro design`` on this commit (the committed ``design/`` files, made for the cell of the common-mode mend).

.. list-table::
   :header-rows: 1

   * - Node
     - Ideal (fF)
     - Factor
     - Cells (fF)
     - Placed MIM (fF)
     - Fill by the cells
   * - 1
     - 393.5
     - 1.1239
     - 245.6
     - 196.6
     - 55.5 %
   * - 2
     - 1030.1
     - 0.9578
     - 201.9
     - 784.7
     - 20.5 %
   * - 3
     - 1273.2
     - 1.1203
     - 201.9
     - 1224.5
     - 14.2 %
   * - 4
     - 1030.1
     - 0.9578
     - 201.9
     - 784.7
     - 20.5 %
   * - 5
     - 393.5
     - 1.1239
     - 201.9
     - 240.3
     - 45.7 %

.. list-table::
   :header-rows: 1

   * - Corner
     - gm·Ro
     - Phase at fc (mrad)
     - Corner, ideal C (MHz)
     - Corner, pre-warped (MHz)
     - Ripple (dB)
     - At 2 fc (dB)
     - Peak (dB)
   * - tt
     - 134.1
     - −13.9
     - 0.8813
     - 1.0000
     - 0.034
     - 31.09
     - 0.035
   * - slow_hot
     - 102.7
     - −35.4
     - 0.8981
     - 1.0241
     - 0.110
     - 31.05
     - 0.133
   * - slow_cold
     - 142.4
     - −7.6
     - 0.8856
     - 1.0012
     - 0.015
     - 30.32
     - 0.000
   * - fast_cold
     - 91.5
     - +9.2
     - 0.8342
     - 0.9373
     - 0.137
     - 30.35
     - 0.000
   * - fast_hot
     - 60.6
     - −24.5
     - 0.8614
     - 0.9818
     - 0.104
     - 32.22
     - 0.137
   * - sf_cold
     - 117.2
     - −2.6
     - 0.8652
     - 0.9767
     - 0.051
     - 30.58
     - 0.000
   * - fs_cold
     - 95.1
     - +3.4
     - 0.8537
     - 0.9611
     - 0.096
     - 30.26
     - 0.000

The least margins are 0.163 dB of ripple at fast_cold, 3.26 dB of stop-band at fs_cold and 0.163 dB of peak at fast_hot, so both reserves are kept. The placed set is no longer in Butterworth ratios. Nodes 1, 3 and 5 rise by about 12 % and nodes 2 and 4 fall by 4 %, which flattens the droop of the lossy integrators and the peaking of their phase lag together. The gate shift moved the gm phase of the fast corners from lag to lead (+9.2 mrad at fast_cold), so the spread that pre-warping must straddle is about as wide as before (45 mrad against 24 mrad before the shift) but no longer one-sided. The cells' own capacitance counts the devices from ``lavgyro model`` and the wiring of the drawn ``xquad``: 25.2 fF on each input and 13.5 fF on each output, the extracted cell bench less the schematic one at tt. The model now follows the cell bench's tail reference and the shifted chain, and at tt, slow_hot and fast_cold its input capacitance lies within 2 % and its output capacitance within 8 % of the schematic cell bench (see the xquad notes); the extracted node capacitance of the filter must still replace the estimate before lpf5 is drawn, because the filter's own wiring between the cells is not in it.

With an ideal cell and no parasitics, pre-warping at one corner meets both rows down to a gm·ro of about 22 in the network's terms (``prewarp.least_gain``), which is 11 for the gm·Ro of one differential output.

Second simulation of the network
--------------------------------

``network.simulate`` runs ngspice AC on the same network with every term of the cell model. Each node carries its capacitor and the cells' capacitance, a resistor for the output resistance of its cell outputs and one for the input conductance of its cell inputs. Every transconductor takes its control from a small stage whose voltage is the source node's times (1 + s/ωz)/(1 + s/ωp), made of a 1 A/V source into 1 Ω and an inductor of 1/ωz, then a second source into 1 Ω and a capacitor of 1/ωp. ``tests/test_network.py`` holds the tool's corner, ripple and attenuation against it with a cell of the lpf5 tt point (8.0 mrad of lead, 28.7 mrad of lag and 9.55 nS per input in the network's terms): 943,336.60 Hz against 943,335.86 Hz (0.8 ppm), with ripple and attenuation equal to 1e-8 dB. The test allows 10 ppm and 1e-4 dB. With the sign of the phase reversed by the planted patch ``tests/faults/reverse_phase.patch``, the tool's corner moves by 7 %, and the comparison fails. All input conductance counted on node 1 moves the simulated corner by 301 ppm.
