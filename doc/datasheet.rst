Taigate datasheet
=================

2.40 to 2.48 GHz common-gate/common-source low-noise amplifier with load-tank trim and power-down, SKY130

Unless a figure says otherwise, it comes from Magic's extraction of the drawn core (capacitance only), placed in the package and board of section 4 with both coil models, after trim, in the sign-off run ``signoff run signoff/taigate.toml`` that CI makes. Figures of the Verilog-A model say so. Every plot carries a line that names the commit it was drawn at, the signoff version and the netlist of its runs.

1. Description
--------------

Taigate amplifies the 2.40 to 2.48 GHz band of a short-range radio receiver. Its first stage is a common-gate device (M1) whose 1/gm sets a broadband 50 ohm match at RFIN, so the match needs one input coil (Ls) and holds over process without tuning. A cascode (M2), drawn on M1's own diffusion, drives an interstage coil (L1) that a poly resistor (R1) damps to a loaded Q under 2, so the interstage passes the band at every corner. The second stage is a common-source device (M3) with light poly degeneration and its own cascode (M4), loaded by the output tank of L2 and MIM capacitance. A capacitor divider (C1, C2) maps the 50 ohm load onto the tank's own loss, which puts the S22 minimum at 2.44 GHz.

The tank is where process shows. MIM plates move by 12 to 16% between capacitor corners and junctions by about 16%, so the untrimmed peak would move by about 150 MHz either way against a 40 MHz limit. A 3-bit bank of switched MIM units across the tank (TRIM2 to TRIM0) brings the peak back. The typical die uses code 2 or 3, the slow dice code 0 or 1 and the fast die code 5 to 7, depending on the coil, and the best code leaves the peak within 20 MHz of 2.44 GHz at every corner. A die is trimmed once, at 1.8 V and 27 C, from a single measurement at code 3 (section 11).

The core sits at the chip's edge. It is specified in a stated package and board (section 4): pads on every pin, 1 nH bond wires with their mutual coupling, two ground pins that keep the stages' returns apart, and the three coils on the board. M1's current is set by its mirror alone, whose replica shares M1's source, so a coil's DC resistance does not move it. EN powers the core down to nanoamperes, and the part comes back within 1 us (section 7).

Every nfet is a 1.8 V nfet_01v8, and the supply may reach 1.98 V. Both cascode gates and the trim switch gates sit 3 to 5% below the pin level, and the drains of the off trim switches are held near half the supply, so that up to -20 dBm no device sees more than 1.98 V across any pair of terminals. The core is drawn in 252.69 x 142.00 um.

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
     - lumped 10, 18.8 and 4.25 nH coils with Q = 10 on the board, behind bond wires
     - coils of this size would fill the die at 2.44 GHz
   * - Cascodes
     - a single CG device and a single CS device
     - a cascode on each, gates at 0.95 of EN, M2 stacked on M1
     - the tank swing at -20 dBm would put more than 1.98 V across a single device
   * - Interstage
     - the CS device's gate parasitics and a linking capacitor
     - coil damped by R1 to a loaded Q under 2, with a 1 pF coupling capacitor
     - a low Q keeps the interstage centred without trim
   * - CS stage
     - no source degeneration
     - 44 ohm poly degeneration at 3.5 mA
     - linearity at the slow corners and a tank swing within the devices' rating
   * - Output match
     - coil and capacitors
     - capacitor divider onto the tank, with a 2 kohm damping resistor
     - centres S22 at 2.44 GHz and keeps mu above 1 below the band
   * - Tank trim
     - none, the paper design is retuned at every corner
     - 3-bit switched MIM bank, TRIM2 to TRIM0
     - brings the peak within 40 MHz at every corner
   * - Grounds and power-down
     - one ground
     - VSS1 and VSS2 on pins of their own, EN
     - keeps the CS stage's returns off M1's gate in a package, and powers the part down

3. Pins
-------

The pins of the drawn core are listed below. Section 13 gives their order on the block's edges.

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
     - RF output, 50 ohm through the capacitor divider, DC at VSS2
   * - IREF
     - input
     - 50 uA reference current from VDD
   * - EN
     - input
     - VDD turns the part on, VSS powers it down; draws 6.6 to 10.8 uA while high over the four corners (tran testbench)
   * - TRIM0, TRIM1, TRIM2
     - input
     - static trim code, TRIM0 the least significant bit; VDD closes a bit's switches; a high pin draws 14 to 19 uA while EN is high and nothing in power-down
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS1
     - ground
     - CG stage, input, bias tree and the static pads' ESD
   * - VSS2
     - ground
     - CS stage, tank, trim bank and output, on a substrate region of its own

4. Application circuit
----------------------

Every figure of this datasheet is taken with the core in the package and board below, which ``ip/package.sp`` and ``ip/taigate_lna.sp`` hold as subcircuits. The coils are on the board and reach the die through their bond wires, so each bond wire adds 1 nH to its coil.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Pad on RFIN and RFOUT
     - 150 fF to VSS1 and VSS2
     - a signal pad with its ESD diodes
   * - Pad on SOURCE, INTERSTAGE and TANK
     - 50 fF
     - a small top-metal pad with light diodes, because a tuned node cannot carry more
   * - Pad on IREF, EN, TRIM0 to TRIM2 and VDD
     - 150 fF to VSS1
     - a static pad's diodes on VSS2 would resonate with its wire in the VSS2 return near 9 GHz
   * - Bond wire on every pin
     - 1 nH and 0.1 ohm, k = 0.4 between neighbours
     - a 1 mm wire
   * - Ground
     - three wires on VSS1 and three on VSS2
     - keeps M1's gate and M3's degeneration within about 0.35 nH of the board
   * - Ls, SOURCE to board ground
     - 10 nH, Q = 10 at 2.44 GHz
     - tunes the source node, a little inductive to cancel the input block
   * - L1, INTERSTAGE to board VDD
     - 18.8 nH, Q = 10
     - centres the interstage at tt with its wire and pad
   * - L2, TANK to board VDD
     - 4.25 nH, Q = 10
     - with its wire, puts the trimmed peak within 20 MHz at every corner
   * - IREF
     - 50 uA from VDD, with 10 pF on the board
     - the bench reference; the capacitor holds the pin's wire
   * - Board VDD
     - decoupled on the board
     - the coils return to it

The bond wires leave the die edge in this order, and each couples to its neighbours: VSS1, RFIN, VSS1, SOURCE, VSS1, IREF, INTERSTAGE, EN, VDD, TRIM0, TANK, TRIM1, TRIM2, VSS2, RFOUT, VSS2, VSS2. RFIN and RFOUT run between ground wires, and INTERSTAGE and TANK sit between pins that carry no RF current on the board.

Each coil is given in two models of the same impedance and noise at 2.44 GHz (``ip/coil_q10.sp``). In the series model the whole Q = 10 loss is also the coil's DC resistance. In the other the coil has 0.3 ohm of DC resistance, and the rest of its loss sits across the inductor, as skin and proximity loss do. The rf testbench trims and runs the part with each model and judges the worse figure of the two. The tran, iip3, stress, power, model and production testbenches use the series model. Note that M3's gate bias rides on SOURCE's DC level, so M3 draws about 0.4 mA more at tt with the series coil's 37 mV drop than with the 0.3 ohm coil. M1 carries the same current with both.

L2 moves the tank by half its own tolerance. Process alone spans the trim range, so a 5% L2 fails the specification's peak offset limit after trim at the slow corners (L2 high) and at fast_cold (L2 low), and L2 must be a 2% part. Ls and L1 move the input reactance and the interstage centre by the same half, which the broadband match and the interstage's Q under 2 absorb without trim; no run with coils off their nominal values was made.

5. Operating conditions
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
   * - EN and trim pins
     - VSS or VDD, static
   * - Trim conditions
     - 1.8 V and 27 C, once per die
   * - Maximum input level, in band
     - -20 dBm available power

At -20 dBm no nfet sees more than 1.941 V from gate to drain, drain to source, gate to source or gate to body at any corner (stress testbench, fast_cold). The rating is first passed at -17.3 dBm at fast_cold and at -7.3 dBm at slow_hot (section 8).

6. Electrical characteristics
-----------------------------

Each row of the specification is listed with its worst figure over the four corners (tt at 1.8 V and 27 C, slow_hot at ss, 1.62 V and 85 C, slow_cold at ss, 1.62 V and -40 C, fast_cold at ff, 1.98 V and -40 C, with the passives high at the slow corners and low at the fast one) or over the 16 mismatch samples at tt, and with the worse of the two coil models where the rf testbench gives it. The source is the extracted core unless the model is named. The table is generated by ``make figures`` (``python3 -m taigate.tables rows``) from the sign-off run's report and included from ``doc/limits_table.rst``; the corner table after it names the testbench and the printed name of each figure.

.. include:: limits_table.rst

The figures of every testbench at each corner follow, generated by ``make figures`` (``python3 -m taigate.tables corners``) from the sign-off run and included from ``doc/corner_table.rst``. The rf figures are the worse of the two coil models, and the trim code is the series coil's.

.. include:: corner_table.rst

7. Power-down
-------------

EN at VDD turns the core on. Inside the bias tree EN reaches the enable logic through a divider held 5% below the pin (ENF). With EN low and the reference off, a clamp takes the replica node and through it both gate biases to VSS1, both cascode gates follow ENF to VSS, the follower that makes MID for the trim bank loses its gate drive, and the trim pins' gate dividers are cut, so every bias node sits at VSS and no static path is left. Design note 22 lists every path with its state.

The power testbench powers the part down at code 7, where every trim pin is high, and averages the current from the board VDD, which the coils return to, and the three trim pins. It then raises EN and the reference together with 2 ns edges under a 2.44 GHz tone and times the gain to within 1 dB of its final value. The power-down current and the turn-on time at every corner are in the corner table of section 6, and both are held by project rows (at most 1 uA and 1 us). ``make crossings`` also prints them at ff, 1.98 V and 85 C, which design note 16 lists.

8. Linearity and overload
-------------------------

The two-tone test places tones at 2.435 and 2.445 GHz, from -41 to -29 dBm each, and fits lines of slope 1 and 3 to the fundamental and IM3 outputs. It runs on the transistors at tt, slow_hot and slow_cold, and the model runs the same test at every corner. The transistors give -4.30 dBm at tt, -7.33 dBm at slow_hot and -7.23 dBm at slow_cold, and the model lies within 0.8 dB of them (section 12). The intercept from the lowest level alone is printed beside the fit.

.. image:: figures/two_tone_tt.png

The stress testbench sweeps a 2.44 GHz tone from -35 to -5 dBm at each corner's trimmed code and prints the gain and the largest voltage across any pair of nfet terminals at each level. The input P1dB lies between -17.9 dBm (slow_cold) and -15.0 dBm (fast_cold), so at the -20 dBm rating the gain is already within 3 dB of compression at the slow corners. An interferer near -20 dBm is passed compressed, not linearly.

.. image:: figures/compression.png

9. Stability and supply rejection
---------------------------------

The least K and mu over the eight codes are plotted from 0.1 to 40 GHz at every corner, with both coil models. Both stay above 1 over the whole sweep; the specification's rows take 0.1 to 10 GHz.

.. image:: figures/stability.png

The gain from a small signal on the board supply to the 50 ohm load is printed at 1 MHz and at 2.44 GHz. At 2.44 GHz the coils carry the board supply straight onto the interstage and the tank, so the board must decouple VDD at the coils' return.

10. Typical characteristics
---------------------------

Every curve below comes from the sign-off run's extracted core and is drawn by ``make figures`` from that run's folders. ``make plots`` makes the run first. The first shows S21 at every code and the other S-parameters at the chosen code at tt, with the specification's limits.

.. image:: figures/sparameters_tt.png

The same curves at the three other corners show how the trim moves the peak back into the band.

.. image:: figures/sparameters_slow_hot.png

.. image:: figures/sparameters_slow_cold.png

.. image:: figures/sparameters_fast_cold.png

The noise figure from 2.2 to 2.7 GHz at the chosen code is taken from ``.noise`` with the source resistor at 290 K and the load's own noise left out. slow_hot is the worst corner, where M1 has its least gm.

.. image:: figures/noise_figure.png

The group delay of S21 at each corner's trimmed code follows.

.. image:: figures/group_delay.png

The peak of S21 against the code is plotted next, with the chosen code ringed and the step to the next code beside it.

.. image:: figures/trim_steps.png

The supply current against VDD at each corner's process and temperature, with code 3, comes from the core_bias testbench of ``signoff/taigate_core.toml`` swept by ``make supply``.

.. image:: figures/supply_current.png

11. Trim
--------

11.1 Tank equation
~~~~~~~~~~~~~~~~~

The peak moves with the code as f = 1/(2 pi sqrt(L2 (C0 + n dC))). Fitted to the eight peaks of the extracted core at tt under the trim conditions, with 5.25 nH for L2 and its bond wire, the tank holds C0 = 733.5 fF and a step dC = 22.89 fF. These constants are typed into ``taigate/production.py`` with the run they come from.

11.2 Production procedure
~~~~~~~~~~~~~~~~~~~~~~~~

A die is measured at 1.8 V and 27 C. The procedure reads one two-port Touchstone file taken at code 3 and finds its S21 peak. The ratio of the design's code 3 capacitance to the measured one scales both C0 and dC, because process moves the fixed plates and the bank units together. The code whose scaled tank resonates nearest 2.44 GHz is then measured to confirm it. When that peak is more than half the predicted step from 2.44 GHz, the neighbouring code on that side is measured as well, and the nearer of the two is kept. When the prediction is code 3 itself, the first file is the confirmation. A die thus takes one to three measurements.

Dividing the capacitance error by the design-time step instead would pick the wrong code on a die between the corners. The tests hold such a die at 72% of the way to the low capacitor corner, where the step division gives code 6 at 25.5 MHz off and the procedure picks code 7 at 5.6 MHz off. They also hold a die whose fixed plates and bank units move apart, which needs the neighbouring code.

The command line reads the die's files by a pattern that holds ``{code}`` and asks for each further file it needs.

::

    python3 -m taigate.production 'wafer1/die07_code{code}.s2p'

It prints the ratio, the predicted code, each code measured with its peak, the number of measurements, the chosen code and its offset, as ``name = value`` lines. A missing file stops it with exit status 1 and the code that must be measured. A garbled file or a one-port file is refused.

11.3 Results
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
     - 10.9 MHz
   * - slow_hot
     - 1
     - 2
     - 1
     - 1
     - 12.6 MHz
   * - slow_cold
     - 1
     - 2
     - 1
     - 1
     - 2.6 MHz
   * - fast_cold
     - 6
     - 3
     - 7
     - 7
     - 1.1 MHz

Every one of the 16 mismatch samples chose code 3 from one measurement, the code of the full sweep, with 9.8 to 11.6 MHz of offset. At the slow corners the predicted code is confirmed by a second measurement, and at fast_cold the prediction is one code low and the neighbour measurement corrects it.

12. Behavioural model
---------------------

12.1 Structure
~~~~~~~~~~~~~~

``model/taigate_lna.va`` is a weakly nonlinear model of the core about its operating point, with the ports RFIN, SOURCE, INTERSTAGE, TANK, RFOUT, VDD, VSS1 and VSS2. It is placed in the same package, with the same coils, as the transistors. ``make model`` compiles it with OpenVAF, and ngspice loads it as OSDI. Each of the four devices has its gate as a node of its own, with that gate's decoupling or bias path, and draws a drain current that is the Taylor series of its gate-source and drain-source voltages up to the third order,

    i = gm vgs + gds vds + gm2 vgs^2 + gmd vgs vds + gds2 vds^2 + gm3 vgs^3 + gm2d vgs^2 vds + gmd2 vgs vds^2 + gds3 vds^3,

with its body acting as a second gate of gain eta, a gate-source and a gate-drain capacitance, a drain-source capacitance and a channel transcapacitance. The tank holds its capacitance and conductance for each code, and the parameter ``code`` selects one. Every shunt loss that the devices see is a conductance of the model, and each element returns to the pin that the core returns it to.

12.2 Parameter extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

The model testbench takes every parameter from runs of the extracted core that it makes itself at the corner, at the code that the trim holds. It brings the seven internal nets (the three device gates of the stages, the cascode nodes and the degeneration node) out as ports of a copy of the netlist and holds every RF pin and internal net at its operating point. An AC run driving each node in turn gives the admittance matrix, and each capacitance and shunt loss is one of its entries, less the devices' own terms. Each device's DC curve then sweeps its gate and drain with its source held, and a fifth-order fit gives its terms at the operating point. The parameters are fitted at the transistors' own S21 peak at that corner.

12.3 Agreement
~~~~~~~~~~~~~~

The model's peak S21 lies within 0.15 dB of the transistors' at every corner. Its two-tone IIP3 is within 0.14 dB of the transistors' at tt and 0.8 dB optimistic at slow_hot and slow_cold, where the transistors' IM3 slope is 3.16; design note 29 gives the attempt to close that gap.

.. image:: figures/model_s21.png

The model does not describe compression, and its polynomials diverge once a node's swing goes well past the fitted range, as happens at -29 dBm per tone when R1 is ten times too large. Its two-tone run makes one deck a level, and a level whose transient stops there ends the sweep and is counted in the printed ``levels_stopped`` (design note 20).

12.4 Parameters
~~~~~~~~~~~~~~~

The table is generated by ``make figures`` (``python3 -m taigate.tables model``) from the model testbench's runs in the sign-off run, and is included here from ``doc/model_parameters.rst``. Conductances are in mS, second-order terms in mA/V2, third-order terms in mA/V3 and capacitances in fF.

.. include:: model_parameters.rst

13. Layout
----------

The core is drawn by one klayout.db script, ``layout/taigate_core.py``, in 252.69 x 142.00 um (0.0359 mm2), most of it MIM. Its stages stand side by side: the three input capacitors at the west edge, the CG row over its gate bypass with the bias tree under the row's east end, the CS stage beside its coupling capacitor, and the trim bank with the output divider at the east edge. M2 stands on M1's diffusion finger by finger, so the cascode node is one contacted stripe in each finger, and these stripes are strapped on met1 along the row. The replica is one finger at the east end of the same diffusion with two dummies on each side, and M1's gate straps reach the bypass from both ends on met4. The bank is placed with its array next to the TANK line at the top of the block and the gate dividers under it. The CS stage, the bank and the output stand in their own substrate region (layer 81/53) with their own tap rings on VSS2, so VSS1 and VSS2 stay separate nets in the extraction. Every ring reaches its ground at both ends on upper metal, and design note 23 gives the resistance of the gate and ring paths.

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

The extraction (Magic, capacitance only, in the sign-off run of ``signoff/taigate.toml``) gives the wiring capacitance below on the nets that set the noise figure and the tank, summed over the coupling capacitors of each net in the extracted netlist. Magic also counts the met4 over met3 under a MIM's top plate as wiring between the two plates (design note 17). That part belongs to the capacitor and is listed apart.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Between the plates of its own MIMs
   * - INTERSTAGE
     - 27.6 fF
     - 42.1 fF (Cc)
   * - BIAS_CS
     - 28.3 fF
     - 42.1 fF (Cc)
   * - CG cascode node
     - 16.9 fF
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

14. Simulation settings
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

A deck run without them gives other figures: on the first cut's schematic, the rf testbench's noise deck at tt drew 5.17 mA without them and 4.72 mA with them. The model's DC sweeps run with a relative tolerance of 1e-6, and the two-tone runs with 1e-4.

15. Views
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
   * - LEF abstract of the layout, checked by ``signoff/taigate_core.toml``
     - ``make layout``
     - build/layout/taigate_core.lef
   * - Model
     - ``make model``
     - build/model/taigate_lna.osdi
   * - S-parameters of every corner and code, 0.1 to 40 GHz, at the corner's supply and temperature
     - ``make touchstone``
     - build/touchstone/taigate_CORNER_codeN.s2p
   * - S-parameters of every corner and code, 1.9 to 3.1 GHz, at the trim conditions
     - ``make touchstone``
     - build/touchstone/taigate_CORNER_trim_codeN.s2p

Each Touchstone file names its corner, code, supply, temperature and generator in its header, and is written by scikit-rf's own writer. The files at the trim conditions hold what a production tester measures, so they are the ones to try the production trim on.

16. Verification
----------------

CI builds the layout and the model, runs the unit tests and then ``signoff run`` on both configurations. ``signoff/taigate.toml`` holds every row of the specification and the project's rows. Three planted circuit faults are patches that it applies to a copy: tying the bit-2 trim gates to TRIM1 must fail the peak offset row, R1 made ten times too long must fail the model's IIP3 row, and the MID follower gated from VDD must fail the power-down current row. ``signoff/taigate_core.toml`` holds a layout fault, a trim switch without the via to its MIM unit, which must fail LVS.

The open items stand in ``signoff/pending``: the noise figure and S11 stretch rows, the noise figure at the crossing of ss transistors with low passives at 1.62 V and 85 C (5.56 dB against 5.5 dB), one production trim test that is a listed miss, and the differential version, which is not built yet. The trim bank also misses one budget of its plan, the on-state Q of a switched unit (design note 7), which is a budget and not a row.

The crossings of the specification's ranges were run outside CI by ``make crossings``, and their tables are in ``doc/design_notes.rst``. The design review and its findings are in ``doc/design_review.rst``.
