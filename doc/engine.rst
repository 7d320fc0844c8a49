The equation engine
===================

``lavgyro design [SPEC]`` turns a filter specification into a gm-C network and sizes its cell. The steps run in this order: prototype, scaling, gyrator substitution, device fit, transconductor sizing and model, network analysis, pre-warping and netlist.

- The prototype gives the g-values of the doubly terminated Butterworth ladder with equal terminations and its denominator, exactly through sympy.
- Scaling uses Sz = 1/gm and Sf = 2π·fc. Resistances scale as R·Sz, inductances as L·Sz/Sf and capacitances as C/(Sz·Sf). The gyrator filter paper prints R' = R·Sf in section IV, equation 14, which would give a resistance in 1/s.
- The gyrator step turns every shunt capacitor into a node capacitor and every series inductor into a node capacitor of L'·gm², with gm from the specification. A fifth-order ladder gives eleven cells on five nodes.
- The network step solves the nodes with each cell's output resistance, input conductance, node capacitance, the zero of its shift resistor and the pole at its quad drains. A differential cell enters the network with twice its per-output resistance and half its per-net capacitance and conductance.
- Pre-warping scales every ideal capacitor by one factor, less the cells' own capacitance on the node, so that the −3 dB corner lands on fc, and reports what remains of the pass-band and stop-band rows.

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

Pre-warping lpf5
----------------

The capacitor set is pre-warped at tt with the cell that ``lavgyro model`` predicts there, and then checked at every corner with that corner's cell and the gm that the tuning sets for the corner's unit capacitor. The figures below come from ``lavgyro design``. The pass-band ripple runs to fc/2 and the attenuation is taken at 2 fc, both after the corner is tuned to fc.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm·Ro
     - Phase at fc (mrad)
     - Corner, ideal C (MHz)
     - Corner, pre-warped (MHz)
     - Ripple (dB)
     - At 2 fc (dB)
   * - tt
     - 123.4
     - −20.7
     - 0.9410
     - 1.0000
     - 0.131
     - 30.60
   * - slow_hot
     - 48.9
     - −34.2
     - 0.9592
     - 1.0214
     - 0.202
     - 30.22
   * - slow_cold
     - 114.3
     - −11.5
     - 0.9353
     - 0.9911
     - 0.060
     - 29.90
   * - fast_cold
     - 100.2
     - −9.7
     - 0.9157
     - 0.9718
     - 0.046
     - 30.54
   * - fast_hot
     - 31.4
     - −33.6
     - 0.9340
     - 0.9960
     - 0.179
     - 30.67
   * - sf_cold
     - 101.6
     - −11.0
     - 0.9259
     - 0.9820
     - 0.054
     - 30.20
   * - fs_cold
     - 94.0
     - −10.4
     - 0.9246
     - 0.9805
     - 0.050
     - 30.18

The pre-warped capacitors are C1 = 242.2 fF, C2 = C4 = 934.2 fF, C3 = 1184.5 fF and C5 = 279.0 fF (``design/lpf5_capacitors.spice``). The cells' own capacitance counts the devices from ``lavgyro model`` and the wiring of the drawn ``xquad`` (18.4 fF on each input, 16.7 fF on each output, from its extraction). The phase lag of the cell peaks the response slightly and makes up for the loss, so every corner meets the pass-band (0.3 dB) and stop-band (27 dB) rows in this model. The device capacitance of the model lies 15 to 25 % below the cell bench (see the xquad notes), so the extracted node capacitance of the filter must replace the estimate before lpf5 is drawn.

With an ideal cell and no parasitics, pre-warping meets both rows down to a gm·ro of about 22 in the network's terms (``prewarp.least_gain``), which is 11 for the gm·Ro of one differential output.
