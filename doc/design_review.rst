Taigate design review
=====================

1. Findings on the plan
-----------------------

The plan was reviewed before design work by reviewers who had no part in it. Each finding below was worked through a concrete case, and the plan was fixed without easing any limit of the specification. The last column names the testbench or run that covers the finding, or says plainly that nothing covers it yet. Figures quoted here are schematic figures from ``signoff run signoff/taigate.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The locked configuration is of kind models, which runs no DRC, LVS or extraction, so a layout fault caught by LVS could not be declared there.
     - Blocks the design
     - The locked rows stay in ``signoff/taigate.toml``. The drawn core gets its own configuration, ``signoff/taigate_core.toml`` of kind analog, with DRC, LVS, extraction and the layout fault.
     - Not covered yet: the core is not drawn (``layout_taigate_core`` in ``signoff/pending``).
   * - R2
     - Estimated wire loads written as ideal capacitors inside taigate_core would make LVS of the drawn core fail.
     - Blocks LVS
     - The wire loads live in their own subcircuit, core_wires, which taigate_core instantiates once and loses when the core is drawn.
     - Built in ``ip/core_wires.sp``. LVS is not covered yet.
   * - R3
     - BIAS_CAS at 0.95 V leaves M1 in triode at tt and at slow_cold.
     - Blocks the design
     - BIAS_CAS comes from a replica of M2 stacked on a replica of M1, with a poly level shift that holds the M1 replica at about 0.3 V of VDS.
     - The rf testbench prints VDS - VDSAT of every device at every corner (``op_*_margin_mv``). The least margin of a device that must saturate is 162 mV at tt, 167 mV at slow_hot, 209 mV at slow_cold and 163 mV at fast_cold. The crossings are not run yet.
   * - R4
     - The noise terms summed to 4.3 dB at tt and 5.2 to 5.3 dB at slow_hot, close to the 5.5 dB limit before extraction.
     - Costs margin
     - Gain moved to the interstage, M1 biased at gm Rs about 1.1, and the targets restated as 4.3 dB at tt and 5.1 dB at slow_hot.
     - The rf testbench prints ``nf_db`` and the ten largest noise contributions at every corner. The noise figure is 4.02 dB at tt and 4.81 dB at slow_hot. At tt the source gives 39.6% of the output noise, M1 38.7% and R1 8.4%.
   * - R5
     - The trim range was sized for a 12% MIM spread with uniform steps, and fast_cold ran out of codes.
     - Costs margin
     - The range covers the whole tank spread, the typical corner sits at code 3, and the steps are taken from the tank equation.
     - The rf testbench prints the chosen code, the peak offset and the peak of all eight codes at every corner. The codes are 3 (tt), 1 (slow_hot and slow_cold) and 5 (fast_cold), with at most 7.9 MHz of offset. The steps at tt run from 46.1 MHz (code 0 to 1) to 36.6 MHz (code 6 to 7).
   * - R6
     - The model had no tank loss, and any omitted shunt loss below 8 kohm moves its peak S21 past the 0.5 dB agreement limit.
     - Breaks model agreement
     - The model carries every shunt conductance, extracted from the same block runs.
     - Not covered yet: the model is not built (``model`` in ``signoff/pending``).
   * - R7
     - A planted short of the CS degeneration moved the model's IIP3 anywhere from -14 to -5 dBm, so iip3_model would not dependably catch it.
     - Blocks the faults check
     - The planted circuit fault that must move a model figure is R1 made ten times too large.
     - Not covered yet: the fault needs the model (``fault_damping_units`` in ``signoff/pending``).

2. Second review of the plan
----------------------------

A second reading of the plan found three more cases. Each was worked through the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The model gives a cubic term to the CS transconductance alone. With a CG intercept of -8 dBm and a CS intercept of -10 dBm the whole amplifier reaches only -12.1 dBm, while the model still prints -10 dBm.
     - Hides a linearity miss at the corners
     - The model must carry third-order terms for the CG stage and the cascode too, extracted at each corner, and its IIP3 at tt must agree with the transistor two-tone run within 1 dB.
     - Not covered yet: the rule stands in the ``model`` entry of ``signoff/pending``. The transistor two-tone run gives -7.65 dBm at tt.
   * - D2
     - Each corner chose its own trim code, although a production die is trimmed once and then runs over the whole supply and temperature range. A drift of 4.7 fF after trim uses up the 8 MHz left by the step error.
     - Hides a peak offset miss
     - Every testbench now picks the code on the corner's own process, resistor, capacitor and mismatch draw, but at 1.8 V and 27 C, and holds that code at the corner's supply and temperature.
     - The rf, tran and iip3 testbenches. The rf testbench also prints ``code_at_corner``, the code that the corner's own conditions would choose. It equals the held code at all four corners.
   * - D3
     - The one-measurement production trim divides the capacitance error by the design-time step. A die at 82% of the high corner then gets code 0 (46 MHz off) where code 1 would give 13 MHz.
     - Ships a die off band
     - Scale both C0 and the step by the measured capacitance ratio, measure the neighbouring code when the confirming peak is more than half a step off, and test dice between the corners.
     - Not covered yet: the production trim is not built, and the rule stands in the ``production_trim`` entry of ``signoff/pending``.
