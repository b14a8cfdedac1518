bit90 design
============

bit90 is the cross-coupled bridged-T bit of "A 57-to-64-GHz 0.094-mm² 5-bit Passive Phase Shifter in 65-nm CMOS", Section II-B. The cell holds the three switches, the two MIMs, the gate feeds and the control inverter. The coupled coil pair L1 and the coil L2 are not laid out, and every testbench places them around the cell as the lumped models of ``models/lumped.lib``, each with a series resistance for a Q of 15 at 60 GHz.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - role
   * - IN, OUT
     - RF ports, 50 ohm, each joined to one coil of the L1 pair
   * - MID
     - centre of the L1 pair
   * - X
     - top of L2, whose other end is at ground
   * - D
     - control, 1 selects the leading state
   * - VDD, VSS
     - supply of the control inverter, and ground

States
------

M1 bridges IN and OUT, M2 joins MID to X with the C2 MIM across it, and M3 shorts X to VSS with the C3 MIM across it. D drives the gates of M1 and M2, and the inverter inside the cell drives M3. Each gate is fed through its own 10 kohm rppd, so that the gate follows the RF swing.

.. list-table::
   :header-rows: 1

   * - D
     - M1, M2
     - M3
     - network
     - phase of S21 at 60 GHz
   * - 0
     - off
     - on
     - MID sees C2 to ground, C1 (M1 off) bridges the ports
     - about -95 deg, the reference
   * - 1
     - on
     - off
     - L2 and C3 resonate open at X
     - about 0 deg

The relative phase of every block is the phase of S21 in the selected state minus its phase in the reference state, unwrapped over the band. For bit90 this is D = 1 minus D = 0 and is near +90 deg, and for rtps3 it will be code c minus code 0. A rising phase word then advances the phase in every block. This replaces the definition in the plan and in the issue that built bit90, in which D = 1 selected the lagging state and the phase was taken as D = 0 minus D = 1. The step between word 7 and word 8 of a cascade of bit90 and rtps3 depends on bit90's phase and on rtps3's total at each corner, and is not 11.25 deg by construction. It is judged only once the cascade exists, under ``cascade5:*``.

Sizing
------

``bin/gieps size bit90`` reads ``design/bit90.tcl`` and the device figures of ``design/kit.tcl``. It takes C1 as the off capacitance of M1 (coff times W1), L1 and C2 from equations (6) and (7), C3 from the equal phase slopes of (12) with the slope of the lagging state from (5), and L2 from (8). Equation (5) is checked against a centred difference of (4), and the sizer stops if they differ by more than 0.1 %. The elements become devices as follows.

.. list-table::
   :header-rows: 1

   * - element
     - device
   * - C1
     - off capacitance of M1
   * - C2
     - cap_cmim across M2, less coff and cj of M2 and the node capacitance of MID
   * - C3
     - cap_cmim across M3, less 2 cj of M2, coff and cj of M3, and the node capacitances of MID and X
   * - gate feeds
     - rppd of 10 kohm at 0.5 um width, bar 0, its length from the measured sheet and end resistance

The MIMs are square, with sides on the 5 nm grid from 1.5 fF/um² and 0.04 fF/um of perimeter. The sizer stops on a MIM side under 2 um, which Magic's generator refuses, and when the on width of either state times the gate leakage per um (measured at ff, 125 C and 1.32 V) exceeds the leakage row. The joint refinement of the plan, which corrects for M1's junctions at the ports and for the wiring, is not built yet.

Wiring inductance
-----------------

Extraction gives resistance and capacitance only. The layout script writes ``build/layout/bit90.wires`` with one line for each drawn segment of IN, OUT, MID, X and the ground return (``NET ROLE length_um width_um layer``). A port segment runs from the port to the first device's bus or plate, and an inner segment is a device bus or a wire between devices. ``bin/gieps netlist`` turns each segment into the partial self-inductance of a rectangular bar (Grover), with the metal thickness taken from the kit's interconnect description, and writes the sum of each net's port segments into ``build/models/bit90.spice``. The sp bench places these in series at the cell's ports, with the coils joined outside them.

A port segment is in series with the coil that lands on that port, so the model holds for it. An inner wire (on X, between C2 and M3) carries the lagging state's shunt current but no coil current, so placing its inductance at the port would move the phase the wrong way. The inner sums are written as comments in the models file and are in no bench yet, which the reasons in ``signoff/pending`` state.

.. list-table:: Route inductance of the current layout, from ``make views``
   :header-rows: 1

   * - net
     - port segments (pH)
     - inner segments (pH)
   * - IN
     - 1.40
     - 4.35
   * - OUT
     - 1.45
     - 4.35
   * - MID
     - 4.82
     - 2.91
   * - X
     - 3.21
     - 11.47
   * - VSS
     - 0
     - 7.78

When the joint refinement is built, the route inductances enter it as numbers committed in ``design/bit90.tcl`` with the pass they came from, inside the same bounded loop as the extracted node capacitances, so that a clean clone reproduces the sizes without a layout.

Extraction
----------

Only resistance and capacitance extraction (``parasitics = "rc"``) is signed off. Where Magic's resistance extraction fails on a cell, the cell's RF rows stay pending with a reason that starts with 'tool:', and a simulation with the wiring resistance calculated from the drawn routes and the kit's via resistance per cut stands in.

On bit90 the extracted netlist holds 1081 resistors and 214 capacitors. The capacitances and the set of resistor values on each net are the same in every run, but the resistors are joined in a different order from run to run. Three runs of ``signoff run signoff/bit90.toml --only pex,spec`` on one GDS gave phase_min of 71.44, 71.44 and 72.14 deg at ss_hot (78.64, 78.64 and 79.18 deg at tt), so a figure can move by about 0.7 deg between two sign-offs of the same layout. Margins on the phase rows must cover this until its cause is found.

Sign-off figures
----------------

The figures below are those of ``make test`` on a clean clone, run by ``.ci/run`` with an empty HOME on two cores (``taskset -c 0,1``), on the extracted rc netlist with the route inductance at the ports. The sizes have had no extraction pass, and the rows that are missed are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - phase_min (deg)
     - at least 84
     - 78.64
     - 71.44
     - 80.57
   * - phase_max (deg)
     - at most 96
     - 91.28
     - 81.28
     - 93.11
   * - insertion_loss (dB)
     - at most 5
     - 8.54
     - 9.12
     - 7.97
   * - return_loss_in (dB)
     - at least 10
     - 9.52
     - 9.87
     - 9.50
   * - return_loss_out (dB)
     - at least 10
     - 9.54
     - 9.89
     - 9.51

The Monte Carlo row gave 0 of 40 samples within the phase window, the leakage row has no bench yet, and the area is 644 um2 against the stretch goal of 1500 um2. The stages took 0 s (sizes), 2 s (views), 1 s (Tcl suite) and 71 s (sign-off), of which DRC took 23 s, the specification 50 s and the faults 19 s. The faults were not simulated, because the row that each must break already fails.

Layout
------

``layout/bit90.tcl`` draws the cell with the kit's device generators and writes ``build/gds/bit90.gds``, and ``layout/finish_gds.py`` adds EXTBlock over the rppd bodies. The cell is 24.96 um by 26.15 um (644 um2). C3 sits on a VSS bar along the bottom with C2 above it, M3 (three rows of 25 fingers), M2 and M1 are stacked to their right, each in a ptap ring tied to VSS, and the rppd feeds and the inverter lie along the top. IN and OUT enter on TopMetal2 from opposite sides, and MID and X on TopMetal2 from the left. Extraction adds 32.8 fF from X to VSS (about 20 fF of it between the contact stripes of M3's fingers), 5.2 fF from IN to OUT and from MID to X, and about 2 fF from each RF port to VSS.

The script cannot yet draw a C3 MIM much smaller than today's. With the node capacitances of the first extraction entered into ``design/bit90.tcl``, the sizer asks for a 2.14 um C3 and the script stops, because the X tower no longer fits on C3's top plate. The extraction pass needs this fixed first.

rtps3 interface
---------------

rtps3 is not built yet. Its rms error depends on the phase of the hybrid coupler's leakage into the isolated port, not only on its magnitude, so the datasheet will state a bound on \|S41\| at each frequency with its phase measured against the coupler's own S21 S31 at that frequency, either as a bound for any phase or as a phase window for each band point. The rtps3 sp bench gives the coupler model perfect isolation and adds the leak vector in its post over that window in fixed steps, so that one run per state covers the sweep, and it reports the worst rms error with its leak phase.
