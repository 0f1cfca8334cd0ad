Taigate datasheet
=================

2.40 to 2.48 GHz common-gate/common-source low-noise amplifier with load-tank trim, SKY130

Unless a figure says otherwise, it comes from Magic's extraction of the drawn core (capacitance only) with the three coils outside, after trim, in the sign-off run ``signoff run signoff/taigate.toml`` that CI makes. Figures of the Verilog-A model say so.

1. Description
--------------

Taigate amplifies the 2.40 to 2.48 GHz band of a short-range radio receiver. Its first stage is a common-gate device (M1) whose 1/gm sets a broadband 50 ohm match at RFIN, so the match needs one input coil (Ls) and holds over process without tuning. A cascode (M2) above M1 drives an interstage coil (L1) that a poly resistor (R1) damps to a loaded Q under 2, so the interstage passes the band at every corner. The second stage is a common-source device (M3) with poly degeneration and its own cascode (M4), loaded by the output tank of L2 and MIM capacitance. A capacitor divider (C1, C2) maps the 50 ohm load onto the tank's own loss, which puts the S22 minimum at 2.44 GHz.

The tank is where process shows. Large MIM plates move by about 12% between capacitor corners and small ones by about 16%, so the untrimmed peak would move by about 150 MHz either way against a 40 MHz limit. A 3-bit bank of switched MIM units across the tank (TRIM2 to TRIM0) brings the peak back. The typical die uses code 3, the slow dice code 1 and the fast die code 6, and the best code leaves the peak within 29 MHz of 2.44 GHz at every corner. A die is trimmed once, at 1.8 V and 27 C, from a single measurement at code 3 (section 7).

Every nfet is a 1.8 V nfet_01v8, and the supply may reach 1.98 V. Both cascode gates sit at VDD and the drains of the off trim switches are held at half the supply, so that up to the maximum input level no device sees more than 1.98 V across any pair of terminals. A mirror bias tree with poly isolation resistors sets both stages from one 50 uA reference current. The core (both stages, the bias tree and the trim bank) is drawn in 250.93 x 142.00 um, and the coils are lumped models with Q = 10 outside it.

2. Changes from the K-band reference design
-------------------------------------------

Taigate takes its architecture from the two-stage CG-CS amplifier of the study of matched two- and three-stage 1.2 V CMOS amplifiers for the K band (section "Two-Stage 1.2-V CMOS Amplifiers"), which that study found to have the widest linear range of the two-stage combinations (an IIP3 of -5.2 dBm) at about 19 dB of peak gain in a 90 nm process. The table lists what changed and why.

.. list-table::
   :header-rows: 1

   * - Item
     - K-band CG-CS design
     - Taigate
     - Reason
   * - Band
     - about 21 GHz
     - 2.40 to 2.48 GHz
     - the receiver's band
   * - Devices and supply
     - 90 nm devices at 1.2 V
     - nfet_01v8 (0.15 um) at 1.62 to 1.98 V
     - the SKY130 kit's 1.8 V device
   * - Coils
     - on-chip spirals of 0.1 to 0.8 nH
     - lumped 10, 27 and 6 nH coils with Q = 10, outside the core
     - coils of this size would fill the die at 2.44 GHz
   * - Cascodes
     - a single CG device and a single CS device
     - a cascode on each, gates at VDD
     - the tank swing at -20 dBm would put more than 1.98 V across a single device
   * - Interstage
     - the CS device's gate parasitics and a linking capacitor
     - coil damped by R1 to a loaded Q under 2, with a 1 pF coupling capacitor
     - a low Q keeps the interstage centred without trim
   * - CS stage
     - no source degeneration
     - 125 ohm poly degeneration
     - linearity and a tank swing within the devices' rating
   * - Output match
     - coil and capacitors
     - capacitor divider onto the tank, with a 2 kohm damping resistor
     - centres S22 at 2.44 GHz and keeps mu above 1 below the band
   * - Tank trim
     - none, the paper design is retuned at every corner
     - 3-bit switched MIM bank, TRIM2 to TRIM0
     - brings the peak within 40 MHz at every corner

3. Pins
-------

The pins of the drawn core are listed below. The coils attach at SOURCE (Ls, 10 nH, to VSS), INTERSTAGE (L1, 27 nH, to VDD) and TANK (L2, 6 nH, to VDD), as ``ip/taigate_lna.sp`` shows.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - RF input, 50 ohm, DC blocked on chip
   * - SOURCE
     - coil
     - CG source, to Ls
   * - INTERSTAGE
     - coil
     - CG cascode drain, to L1
   * - TANK
     - coil
     - CS cascode drain and trim bank, to L2
   * - RFOUT
     - output
     - RF output, 50 ohm through the capacitor divider, DC at VSS
   * - IREF
     - input
     - 50 uA reference current from VDD
   * - TRIM0, TRIM1, TRIM2
     - input
     - static trim code, TRIM0 the least significant bit; VDD closes a bit's switches
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

4. Operating conditions
-----------------------

The part is specified over the conditions below. Code 0 gives the highest tank frequency, and each code adds one step of tank capacitance.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current at IREF
     - 50 uA
   * - Trim pins
     - VSS or VDD, static
   * - Trim conditions
     - 1.8 V and 27 C, once per die
   * - Maximum input level, in band
     - -20 dBm available power

At -20 dBm no nfet sees more than 1.98 V from gate to drain, drain to source, gate to source or gate to body at any corner (stress testbench). The largest figure, 1.98 V at fast_cold, is the gate-body voltage of the two cascodes, whose gates sit at VDD. The largest drain-source voltage is 1.75 V, on M4. Note that the CS stage compresses about 10 dB above the intercept's fit levels, so an interferer near -20 dBm is passed compressed, not linearly.

5. Electrical characteristics
-----------------------------

Each row of the specification is listed with its worst figure over the four corners (tt at 1.8 V and 27 C, slow_hot at ss, 1.62 V and 85 C, slow_cold at ss, 1.62 V and -40 C, fast_cold at ff, 1.98 V and -40 C, with the passives high at the slow corners and low at the fast one) or over the 16 mismatch samples at tt. The source is the extracted core unless the model is named, and the testbench that printed each figure is given.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - At
     - Source, testbench
   * - S21 at 2.44 GHz
     - at least 12 dB
     - 15.03 dB
     - slow_hot
     - extracted, rf
   * - Noise figure at 2.44 GHz
     - at most 5.5 dB
     - 5.14 dB
     - slow_hot
     - extracted, rf
   * - S11, 2.40 to 2.48 GHz
     - at most -10 dB
     - -10.96 dB
     - fast_cold
     - extracted, rf
   * - S12, 2.40 to 2.48 GHz
     - at most -25 dB
     - -73.74 dB
     - fast_cold
     - extracted, rf
   * - Peak offset from 2.44 GHz, best code
     - at most 40 MHz
     - 28.9 MHz
     - slow_hot
     - extracted, rf
   * - Least K, 0.1 to 10 GHz, every code
     - above 1
     - 289.8
     - fast_cold
     - extracted, rf
   * - Least mu, 0.1 to 10 GHz, every code
     - above 1
     - 1.0061
     - slow_hot
     - extracted, rf
   * - Gain of a 2.44 GHz tone after a supply ramp
     - at least 12 dB
     - 14.99 dB
     - slow_hot
     - extracted, tran
   * - Supply power
     - at most 14 mW at tt
     - 8.50 mW
     - tt
     - extracted, tran
   * - Two-tone IIP3 of the transistors
     - at least -12 dBm at tt
     - -7.01 dBm
     - tt
     - extracted, iip3
   * - Two-tone IIP3 of the model
     - at least -12 dBm
     - -9.93 dBm
     - slow_hot
     - model, model
   * - Peak S21 of the model against the transistors
     - at most 0.5 dB
     - 0.13 dB
     - fast_cold
     - model and extracted, model
   * - S11, mismatch
     - at most -10 dB
     - -12.56 dB
     - sample 16
     - extracted, rf
   * - S21, mismatch
     - at least 12 dB
     - 15.60 dB
     - sample 4
     - extracted, rf
   * - Peak offset, mismatch
     - at most 40 MHz
     - 5.2 MHz
     - sample 3
     - extracted, rf
   * - Noise figure at tt (stretch)
     - at most 4.0 dB
     - 3.98 dB
     - tt
     - extracted, rf
   * - S11 (stretch)
     - at most -15 dB
     - -10.96 dB, missed
     - fast_cold
     - extracted, rf

The project adds its own rows, which are held the same way.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - At
     - Source, testbench
   * - S22, 2.40 to 2.48 GHz
     - at most -10 dB at tt
     - -16.72 dB
     - tt
     - extracted, rf
   * - Largest nfet terminal voltage at -20 dBm
     - at most 1.98 V
     - 1.98 V
     - fast_cold
     - extracted, stress
   * - Interstage Q at codes 0 and 7
     - at most 2
     - 1.96
     - slow_hot
     - extracted, interstage
   * - IIP3 of the model against the transistors
     - at most 1 dB at tt
     - 0.22 dB
     - tt
     - model and extracted, iip3
   * - Peak offset with the production trim
     - at most 40 MHz
     - 28.9 MHz
     - slow_hot
     - extracted, production
   * - Peak offset with the production trim, mismatch
     - at most 40 MHz
     - 5.2 MHz
     - sample 3
     - extracted, production
   * - Idle power of the core alone
     - at most 14 mW
     - 9.94 mW
     - fast_cold
     - extracted, core_bias in ``signoff/taigate_core.toml``

The figures at each corner follow. The S11 stretch row is missed at three corners, and no other row is missed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Trim code
     - 3
     - 1
     - 1
     - 6
   * - S21 at 2.44 GHz (dB)
     - 16.01
     - 15.03
     - 16.04
     - 16.99
   * - Noise figure (dB)
     - 3.98
     - 5.14
     - 3.38
     - 2.84
   * - Worst S11 in band (dB)
     - -14.17
     - -17.35
     - -14.33
     - -10.96
   * - Worst S22 in band (dB)
     - -16.72
     - -15.19
     - -15.29
     - -13.44
   * - Worst S12 in band (dB)
     - -76.0
     - -78.7
     - -78.8
     - -73.7
   * - Peak offset (MHz)
     - 4.0
     - 28.9
     - 22.7
     - 14.2
   * - Supply power (mW)
     - 8.50
     - 7.27
     - 6.83
     - 9.96
   * - Model IIP3 (dBm)
     - -6.80
     - -9.93
     - -9.37
     - -6.12

6. Typical characteristics
--------------------------

Every curve below comes from the sign-off run's extracted core and is drawn by ``make figures`` (``python3 -m taigate.plots``) from that run's folders. ``make plots`` makes the run first. The first shows S21 at every code and the other S-parameters at the chosen code at tt.

.. image:: figures/sparameters_tt.png

The same curves at the three other corners show how the trim moves the peak back into the band.

.. image:: figures/sparameters_slow_hot.png

.. image:: figures/sparameters_slow_cold.png

.. image:: figures/sparameters_fast_cold.png

The noise figure from 2.2 to 2.7 GHz at the chosen code is taken from ``.noise`` with the source resistor at 290 K and the load's own noise left out. slow_hot is the worst corner, where M1 has its least gm.

.. image:: figures/noise_figure.png

The peak of S21 against the code is plotted next, with the chosen code ringed and the step to the next code beside it. The step falls from about 50 MHz at code 0 to 33 MHz at code 7, because the tank frequency goes with the inverse square root of its capacitance.

.. image:: figures/trim_steps.png

The two-tone test at tt places tones at 2.435 and 2.445 GHz, from -41 to -29 dBm each, and fits lines of slope 1 and 3 to the fundamental and IM3 outputs.

.. image:: figures/two_tone_tt.png

7. Trim
-------

7.1 Tank equation
~~~~~~~~~~~~~~~~~

The peak moves with the code as f = 1/(2 pi sqrt(L2 (C0 + n dC))). Fitted to the eight peaks of the extracted core at tt under the trim conditions, with 5.25 nH for L2 and its bond wire, the tank holds C0 = 733.5 fF and a step dC = 22.89 fF. These constants are typed into ``taigate/production.py`` with the run they come from.

7.2 Production procedure
~~~~~~~~~~~~~~~~~~~~~~~~

A die is measured at 1.8 V and 27 C. The procedure reads one two-port Touchstone file taken at code 3 and finds its S21 peak. The ratio of the design's code 3 capacitance to the measured one scales both C0 and dC, because process moves the fixed plates and the bank units together. The code whose scaled tank resonates nearest 2.44 GHz is then measured to confirm it. When that peak is more than half the predicted step from 2.44 GHz, the neighbouring code on that side is measured as well, and the nearer of the two is kept. When the prediction is code 3 itself, the first file is the confirmation. A die thus takes one to three measurements.

Dividing the capacitance error by the design-time step instead would pick the wrong code on a die between the corners. The tests hold such a die at 72% of the way to the low capacitor corner, where the step division gives code 6 at 25.5 MHz off and the procedure picks code 7 at 5.6 MHz off. They also hold a die whose fixed plates and bank units move apart, which needs the neighbouring code.

The command line reads the die's files by a pattern that holds ``{code}`` and asks for each further file it needs.

::

    python3 -m taigate.production 'wafer1/die07_code{code}.s2p'

It prints the ratio, the predicted code, each code measured with its peak, the number of measurements, the chosen code and its offset, as ``name = value`` lines. A missing file stops it with exit status 1 and the code that must be measured. A garbled file or a one-port file is refused.

7.3 Results
~~~~~~~~~~~

The production testbench runs the procedure on the simulated die at every corner, each measurement a single-code run at the trim conditions, and also sweeps all eight codes. It then measures the chosen code at the corner's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted code
     - Measurements
     - Chosen code
     - Code of the full sweep
     - Peak offset at the corner
   * - tt
     - 3
     - 1
     - 3
     - 3
     - 4.0 MHz
   * - slow_hot
     - 0
     - 3
     - 1
     - 1
     - 28.9 MHz
   * - slow_cold
     - 0
     - 3
     - 1
     - 1
     - 22.7 MHz
   * - fast_cold
     - 6
     - 2
     - 6
     - 6
     - 14.2 MHz

Every one of the 16 mismatch samples chose code 3 from one measurement, the code of the full sweep, with at most 5.2 MHz of offset. At the slow corners the prediction is one code low and the neighbour measurement corrects it.

8. Behavioural model
--------------------

8.1 Structure
~~~~~~~~~~~~~

``model/taigate_lna.va`` is a weakly nonlinear model of the whole amplifier about its operating point, with the ports RFIN and RFOUT and the coils inside it. ``make model`` compiles it with OpenVAF, and ngspice loads it as OSDI. It keeps the internal nodes of the circuit: the CG source, the CG cascode node, the interstage, the CS gate, the degeneration node, the CS cascode node and the tank. Each of the four devices draws a drain current that is the Taylor series of its gate-source and drain-source voltages up to the third order,

    i = gm vgs + gds vds + gm2 vgs^2 + gmd vgs vds + gds2 vds^2 + gm3 vgs^3 + gm2d vgs^2 vds + gmd2 vgs vds^2 + gds3 vds^3,

plus a drain-source capacitance and a channel transcapacitance. M3's body acts as a second gate of gain eta_cs, so its effect shares the gate's curvature. Each coil is its inductance in series with the resistance that gives Q = 10 at 2.44 GHz. The tank holds its capacitance and conductance for each code, and the parameter ``code`` selects one. Every shunt loss that the devices see is a conductance of the model (R1 with the interstage, the bias path at the CS gate, the degeneration, the tank's switches and the divider's damping resistor).

8.2 Parameter extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The model testbench takes every parameter from runs of the extracted core that it makes itself at the corner, at the code that the trim holds. It first brings the four internal nets out as ports of a copy of the netlist and holds every RF pin and internal net at its operating point. An AC run driving each node in turn gives the admittance matrix, and each capacitance and shunt loss of the model is one of its entries, less the devices' own terms. The tank column is repeated at every code. DC sweeps of SOURCE against INTERSTAGE, of the reference current against TANK and of M3's gate against its drain then give each device's terms from a fifth-order fit about the operating point. M1's transconductance is taken from its admittance column, because the gate bypass lowers it at the band by about 3% from DC. The parameters are fitted at the transistors' own S21 peak at that corner.

8.3 Agreement
~~~~~~~~~~~~~

The model's peak S21 lies within 0.13 dB of the transistors' at every corner, and its two-tone IIP3 at tt is -6.80 dBm against -7.01 dBm on the transistors. The model's S21 runs 0.06 to 0.15 dB above the transistors' from 1.9 to 3.1 GHz.

.. image:: figures/model_s21.png

The model's IIP3 is -6.80 dBm at tt, -9.93 dBm at slow_hot, -9.37 dBm at slow_cold and -6.12 dBm at fast_cold. The intercept is fitted on the lowest levels whose fundamental and IM3 keep slopes near 1 and 3. The model does not describe compression, and its polynomials diverge once a node's swing goes well past the fitted range, as happens at -29 dBm per tone when R1 is ten times too large.

8.4 Parameters
~~~~~~~~~~~~~~

The table is generated by ``make figures`` (``python3 -m taigate.tables``) from the model testbench's runs in the sign-off run, and is included here from ``doc/model_parameters.rst``. Conductances are in mS, second-order terms in mA/V2, third-order terms in mA/V3 and capacitances in fF.

.. include:: model_parameters.rst

8.5 Use
~~~~~~~

The model card takes these parameters as printed by the model testbench, and the coils as given (l_source, l_interstage and l_tank, with q_coil = 10 at f_coil = 2.44 GHz).

::

    .control
    pre_osdi build/model/taigate_lna.osdi
    .endc
    .model taigate taigate_lna code=3 gm_cg=29.76m ...
    nlna rfin rfout taigate

9. Layout
---------

The core is drawn by one klayout.db script, ``layout/taigate_core.py``, in 250.93 x 142.00 um (0.0356 mm2), most of it MIM. Its stages stand side by side: the three input capacitors at the west edge, the CG row over its gate bypass with the bias tree under the row's east end, the CS stage beside its coupling capacitor, and the trim bank with the output divider at the east edge. M2 stands on M1's diffusion finger by finger, so the cascode node is one contacted stripe in each finger, and these stripes are strapped on met1 along the row. The replica is one finger at the east end of the same diffusion with two dummies on each side, and M1's gate straps reach the bypass from both ends on met4. The bank is placed with its array next to the TANK line at the top of the block and the gate dividers under it. The CS stage, the bank and the output stand in their own substrate region (layer 81/53) with their own tap rings on VSS2, so VSS1 and VSS2 stay separate nets in the extraction. Every ring reaches its ground at both ends on upper metal, and design note 23 gives the resistance of the gate and ring paths.

The pins lie on the block's edges in the package's bond order, as listed below. Each is labelled on met4 in the top cell. VSS1 and VSS2 are each labelled on one edge piece, and the other pieces of the same net, which take the other bond wires, join it on metal.

.. list-table::
   :header-rows: 1

   * - Edge
     - Pins, in order
   * - West, south to north
     - VSS1, RFIN
   * - North, west to east
     - VSS1 (second piece), SOURCE, VSS1 (third piece), IREF, INTERSTAGE, EN, VDD, TRIM0, TANK, TRIM1, TRIM2
   * - East, north to south
     - VSS2 (second piece), RFOUT, VSS2

The ground buses run along the whole south edge, VSS1 under the CG stage and the bias tree and VSS2 under the rest.

The extraction (``signoff extract``, Magic, capacitance only) gives the wiring capacitance below on the nets that set the noise figure and the tank. Magic also counts the met4 over met3 under a MIM's top plate as wiring between the two plates (design note 17). That part belongs to the capacitor and is listed apart.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Between the plates of its own MIMs
   * - INTERSTAGE
     - 26.9 fF
     - 42.1 fF (Cc)
   * - BIAS_CS
     - 28.3 fF
     - 42.1 fF (Cc)
   * - CG cascode node
     - 16.2 fF
     - none
   * - CS cascode node
     - 42.7 fF
     - none
   * - TANK
     - 38.8 fF
     - 38.3 fF (C1 and the trim units)

``make layout`` also writes a LEF abstract of the core with Magic, whose pins carry all the metal of their nets. ``signoff/taigate_core.toml`` runs DRC in KLayout and Magic, LVS in netgen, extraction and the LEF check on the drawn core.

.. image:: figures/taigate_core_layout.png

The picture is drawn by ``make layout_plot`` (``layout/plot.py``) from the GDS that ``make layout`` builds.

10. Simulation settings
-----------------------

Every figure assumes these ngspice settings, which ``signoff`` writes into its own start-up file and ``spice/.spiceinit`` repeats for decks run directly (the Makefile points ``SPICE_USERINIT_DIR`` at that folder).

.. list-table::
   :header-rows: 1

   * - Setting
     - Effect
   * - ``set num_threads=1``
     - one thread for each run
   * - ``set ng_nomodcheck``
     - no model parameter check at load
   * - ``set norefvalue``
     - no reference value printed in batch runs
   * - ``set numdgt=10``
     - ten digits in printed values
   * - ``set ngbehavior=hsa``
     - HSPICE-compatible parameter handling, which the kit's models expect

A deck run without them gives other figures. The rf testbench's noise deck at tt on the schematic draws 5.17 mA without them and 4.72 mA with them. The model's DC sweeps run with a relative tolerance of 1e-6, and the two-tone runs with 1e-4.

11. Views
---------

The views below are built from the sources by the Makefile. None is committed.

.. list-table::
   :header-rows: 1

   * - View
     - Target
     - File
   * - Layout
     - ``make layout``
     - build/layout/taigate_core.gds
   * - LEF abstract of the layout
     - ``make layout``
     - build/layout/taigate_core.lef
   * - Model
     - ``make model``
     - build/model/taigate_lna.osdi
   * - S-parameters of every corner and code, 0.1 to 10 GHz, extracted core with Q = 10 coils
     - ``make touchstone``
     - build/touchstone/taigate_CORNER_codeN.s2p

Each Touchstone file names its corner, code, supply, temperature and generator in its header, and is written by scikit-rf's own writer.

12. Verification
----------------

CI builds the layout and the model, runs the unit tests and then ``signoff run`` on both configurations. ``signoff/taigate.toml`` holds every row of the specification and the project's rows above. Two planted circuit faults are patches that it applies to a copy: tying the bit-2 trim gates to TRIM1 must fail the peak offset row, and R1 made ten times too large (55 um for 5.5 um) must fail the model's IIP3 row. A run of the model testbench on a copy with that patch gave -13.50 dBm at tt and -15.29 dBm at slow_hot. ``signoff/taigate_core.toml`` holds a layout fault, a trim switch without the via to its MIM unit, which must fail LVS. All three are caught.

The S11 stretch row (-15 dB) is missed at tt (-14.17 dB), slow_cold (-14.33 dB) and fast_cold (-10.96 dB). More gm in M1 would lower the noise figure and move the match the other way. The trim bank misses one budget of its plan. The on-state Q of one switched unit is about 30 at slow_hot against 40, and a wider switch would push the off capacitance, already 0.33 of the unit, further past its budget of 0.3. The peak offset rows, which the budget serves, are met. The S11 stretch row stands in ``signoff/pending``, and the unit Q, a budget of the plan and not a row, is recorded here and in note 7 of the design notes.

The crossings of the specification's ranges were run outside CI by ``make crossings``, and their tables are in ``doc/design_notes.rst``. The design review and its findings are in ``doc/design_review.rst``.
