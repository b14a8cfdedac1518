bit90 design
============

bit90 is the cross-coupled bridged-T bit of "A 57-to-64-GHz 0.094-mm² 5-bit Passive Phase Shifter in 65-nm CMOS", Section II-B. The cell holds the three switches, the two MIMs, the gate feeds and the control inverter. The coupled coil pair L1, the coil L2 and a series coil Lp at each port are not laid out, and every testbench places them around the cell as the lumped models of ``models/lumped.lib``, each with a series resistance for a Q of 15 at 60 GHz.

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
   * - 0
     - off
     - on
     - MID sees C2 to ground, C1 (M1 off) bridges the ports
   * - 1
     - on
     - off
     - L2 and C3 resonate open at X

The relative phase of every block is the phase of S21 in the selected state minus its phase in the reference state, unwrapped over the band. For bit90 this is D = 1 minus D = 0 and is near +90 deg, and for rtps3 it will be code c minus code 0. A rising phase word then advances the phase in every block. The step between word 7 and word 8 of a cascade of bit90 and rtps3 depends on bit90's phase and on rtps3's total at each corner, and is not 11.25 deg by construction. It is judged only once the cascade exists, under ``cascade5:*``.

Sizing
------

``bin/gieps size bit90`` reads ``design/bit90.tcl`` and the device figures of ``design/kit.tcl``. It starts from the closed form: C1 as the off capacitance of M1 (coff times W1), L1 and C2 from equations (6) and (7), C3 from the equal phase slopes of (12) with the slope of the lagging state from (5), and L2 from (8). Equation (5) is checked against a centred difference of (4), and the sizer stops if they differ by more than 0.1 %. The joint refinement below then moves L1, C2, C3 and L2 to the values that the drawn cell and its testbench need, and the elements become devices as follows.

.. list-table::
   :header-rows: 1

   * - element
     - device
   * - C1
     - off capacitance of M1, with its gate node, and the extracted wiring from IN to OUT
   * - C2
     - cap_cmim across M2 at the refined value, because M2 and the wiring are elements of the model
   * - C3
     - one cap_cmim from X to VSS, or two in series of twice the value when one would fall under Magic's 2 um side; with ``c3_form switch`` no MIM, and M3's width is solved in place of C3
   * - switches
     - sg13_lv_nmos in fingers of ``finger_um``, folded into an odd number of rows (``mN_rows``), at most the rows that the layout draws (one for M1 and M2, three for M3)
   * - gate feeds
     - rppd of 10 kohm at 0.5 um width, bar 0, its length from the measured sheet and end resistance

The MIMs are square, with sides from 1.5 fF/um² and 0.04 fF/um of perimeter. Every side, width and length is written on the 10 nm grid on which the kit's generators draw, so the schematic holds what the layout draws. The sizer stops when no MIM or pair can be drawn, when the refinement drives an element to zero, and when the on width of either state times the gate leakage per um (measured at ff, 125 C and 1.32 V) exceeds the leakage row. ``c3_form switch`` is built and tested, but the study did not choose it, because the extracted capacitance at X follows M3's width and the extraction pass then needs more than three passes.

The sizes file also holds the closed-form values (``closed_*``), the refinement's step count and the lossy model's figures at each corner (``model_*``), which are figures only and judge nothing.

Device figures
--------------

Magic extracts each finger of a switch as an sg13_lv_nmos of its own (ng = 1, pre_layout = 0) with its share of the diffusion, and the kit's model gives such a finger more gate-drain capacitance than a finger inside one device of ng fingers. The schematic template (``cells/bit90.spice.in``, filled by ``bin/gieps netlist bit90``) therefore writes each switch finger by finger, with the drain and source areas that Magic gives it (an outer stripe 0.34 um wide is the finger's own, an inner stripe 0.38 um wide is shared by two fingers). For every sizes file of the layout range, the sums of ad, as, pd and ps on each net equal those of the extracted netlist, so the extracted netlist differs from the schematic by wiring only.

``make kit`` measures every switch figure at 60 GHz on 20 interior fingers of 2 um in that form, at tt (27 C, 1.2 V), ss_hot (125 C, 1.08 V) and ff_cold (-40 C, 1.32 V). ``benches/kit/switch.sp`` is a two-port with the gate fed through 10 kohm, as in the cell, and gives ron, coff and cj per um. ``benches/kit/gate.sp`` has a third port at the gate, which carries the gate's bias, and gives the capacitances around the gate node, because the gates float at 60 GHz and the extracted wiring reaches them.

.. list-table:: Switch figures per um of width, from ``make kit``
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ron (ohm um)
     - 657.8
     - 987
     - 524.9
   * - coff, gate floating (fF/um)
     - 0.226
     - 0.2186
     - 0.2333
   * - cj, gate floating (fF/um)
     - 0.2545
     - 0.2919
     - 0.2294
   * - off cgd = cgs (fF/um)
     - 0.4805
     - 0.4664
     - 0.495
   * - off cdb = csb (fF/um)
     - 0.2253
     - 0.2619
     - 0.2004
   * - off cgb (fF/um)
     - 0.062
     - 0.064
     - 0.0616
   * - on cgd = cgs (fF/um)
     - 0.7326
     - 0.6991
     - 0.7644
   * - on cdb = csb (fF/um)
     - 0.2498
     - 0.2858
     - 0.2258

The direct coupling from drain to source is under 0.2 % of coff in the off state, so nearly all of coff runs through the gate. Folded by the star-to-mesh transform, the gate figures give coff and cj within 0.03 % at every corner (``kit_gate_*``). In the on state the channel charge gives a negative drain-to-source term (about -0.083 fF/um), which the model leaves out because it sits across the channel's conductance.

Joint refinement
----------------

The refinement solves a nodal model of the cell and its testbench (``sizer/nodal.tcl``, ``sizer/refine.tcl``). It holds the two 50 ohm ports, the series coil at each port, the port route inductance of each RF net and of VSS, the coupled pair L1, L2, C2 and C3, and each switch as its gate node with the figures above. An on switch is its channel between its drain and source, and an off switch its direct coupling. Every back-annotated capacitance sits on its net or pair of nets, and the wiring resistance of each net runs from its port to its switches, so that the switches and their own capacitances sit behind it and the MIMs in front.

In the solve the model is lossless: the coils have no resistance, an on switch is a short and the gate feeds are open. Newton steps with a finite-difference Jacobian move L1, C2, C3 and L2 from the closed form until, at 60 GHz, each state is matched (the imaginary part of S11/S21, which is zero exactly when S11 is for a lossless symmetric two-port), the relative phase equals the target and the two states have equal phase slopes. A step that would drive an element to zero is halved, at most ten times. The loop stops with an error after 20 steps, and the sizes file records the count. The committed point took |bit90.refine_steps| steps. With every parasitic at zero it returns the closed form to 1e-6 (``refine_bare_returns_closed_form``).

The same model with each corner's figures, the coils' resistance for Q = 15, the switches' on resistance, the wiring resistance, the gate feeds and the MIMs scaled by the kit's cap_wcs (1.1) or cap_bcs (0.9) gives the band figures only. At one point it agrees with an ngspice run of the same network within 0.2 deg and 0.2 dB (``refine_lossy_against_ngspice``). Against the kit's devices it is compared on the schematic of the committed sizes, which holds no wiring, in the sp testbench with its port route inductance, and the model is given the same, every capacitance and resistance of the extraction pass at 0. The run is recorded in ``doc/runs/model.txt`` (``signoff sim signoff/bit90.toml sp --schematic`` at the three corners). The model reads within 0.6 deg of the schematic on phase_min, 1.1 deg on phase_max, 0.14 dB on insertion loss and 0.4 dB on return loss, the worse of the two ports. The schematic misses rows that the extracted cell meets, because the sizes are solved for the extracted wiring.

.. list-table:: Lossy model against the schematic of the committed sizes without wiring, recorded run
   :header-rows: 1

   * - corner
     - lossy model
     - schematic, sp testbench
   * - tt
     - 82.63 to 90.75 deg, 4.18 dB, 8.96 dB
     - 82.95 to 90.48 deg, 4.06 dB, 9.30 dB
   * - ss_hot
     - 85.10 to 90.36 deg, 4.88 dB, 9.93 dB
     - 85.02 to 89.27 deg, 4.75 dB, 10.31 dB
   * - ff_cold
     - 79.38 to 88.00 deg, 3.95 dB, 8.22 dB
     - 79.91 to 88.20 deg, 3.83 dB, 8.51 dB

At the chosen point the model reads |bit90.model_tt_phase_min_deg| to |bit90.model_tt_phase_max_deg| deg at tt, |bit90.model_ss_hot_phase_min_deg| to |bit90.model_ss_hot_phase_max_deg| deg at ss_hot and |bit90.model_ff_cold_phase_min_deg| to |bit90.model_ff_cold_phase_max_deg| deg at ff_cold (``model_*`` of the sizes file). The extracted netlist of the recorded sign-off (bit90 datasheet, section Specification) lies 0.7 to 1.1 deg lower on phase_min and 0.4 to 1.5 deg lower on phase_max, because the wiring resistance is distributed over the fingers there and lumped at each net's port here. The study therefore ranks points on the model and chooses on the extracted netlist.

Extraction pass
---------------

The extracted netlist and the schematic differ by wiring only, and the sizer reads that wiring from the section "extraction pass" of ``design/bit90.tcl``, with the pass that it came from (``node_pass``). Pass 0 is an allowance of 4 fF from each RF net to ground. ``bin/gieps backannotate bit90 DIR`` reads Magic's netlist in ``DIR/netlists/bit90.spice`` (left by ``signoff run signoff/bit90.toml --only pex --out DIR``) and the routes file, and rewrites the section's keys.

.. list-table::
   :header-rows: 1

   * - keys
     - figure
   * - ``in_ff``, ``out_ff``, ``mid_ff``, ``x_ff``, ``g1_ff``, ``g2_ff``, ``g3_ff``
     - capacitance from each RF net and gate net to any other net (VSS, substrate, D, VDD, DN)
   * - ``in_out_ff`` to ``g2_g3_ff``
     - capacitance between each pair of the seven nets
   * - ``lw_in_ph`` to ``lw_vss_ph``
     - port route inductance, the sum of the net's port segments in the routes file
   * - ``r_in_ohm`` to ``r_vss_ohm``
     - resistance from the port node to the drain and source pins of the switch fingers on the net, shorted together

Each net's pieces are joined through the extracted resistors, and every extracted capacitor is wiring, because the device capacitances are in the models of the per-finger devices. The reader stops on a missing net, a short between named nets, an element or value it cannot read and a port that reaches no switch pin. The figure at X is compared with a hand sum of the extracted capacitors on X (``backannotate_today_x_by_hand``), and the resistances with an independent iteration (``backannotate_today_resistance_by_iteration``).

``make annotate`` runs at most three passes of size, views, extraction and back-annotation, counted in ``node_pass``. It stops when no key moved by more than its tolerance, and then keeps the values that sized the extracted layout, so that a clean clone sizes the committed ``design/sizes/bit90.tcl`` again without a layout (the ``[[rebuilt]]`` check). Reaching the third pass without meeting it is a failure.

Each key's tolerance is set by its effect on phase: a quarter of 0.7 deg, the phase allowance of the extraction pass, over the key's own sensitivity. The sensitivity is the largest slope of phase_min or phase_max at tt, ss_hot and ff_cold when the key alone is stepped with the sizes held, over five extractions of the committed layout, from ``tclsh study/sensitivity.tcl`` on five ``signoff sim signoff/bit90.toml sp`` runs at those corners (``study/sensitivity.txt``, which also states how each kind of key is stepped). The slopes hold at the committed point only, so a key is given at least a tenth of the largest sensitivity of its unit, and no tolerance is more than ten times the tightest of its unit.

.. list-table:: Sensitivities and tolerances of the extraction pass, from study/sensitivity.txt
   :header-rows: 1

   * - unit
     - sensitivities
     - tightest tolerance
     - keys at the floor
   * - fF
     - 0.007 to 2.20 deg/fF
     - 0.080 fF (``in_out_ff``)
     - ``in_ff``, ``out_ff``, ``g3_ff``, ``x_g2_ff``, ``g1_g2_ff``, ``g1_g3_ff``, ``g2_g3_ff`` at 0.80 fF
   * - pH
     - 0.11 to 2.04 deg/pH
     - 0.086 pH (``lw_vss_ph``)
     - ``lw_in_ph``, ``lw_out_ph`` at 0.86 pH
   * - ohm
     - 0.04 to 1.34 deg/ohm
     - 0.13 ohm (``r_vss_ohm``)
     - ``r_mid_ohm`` at 1.30 ohm

The route inductance at X moves the phase by 1.29 deg/pH (phase_max at ss_hot) and at MID by 0.45 deg/pH, which gives them 0.135 and 0.386 pH. The slope at X agrees with the sizer's lossy model within 6 % on both rows (``sensitivity_x_route_by_model``). ``design/bit90.tcl`` holds pass 2 (``node_pass``), which met the earlier rule of one tolerance per unit (0.55 fF, 0.22 ohm and 0.44 pH). The extraction of the committed layout is within every key's own tolerance of that pass, at most 0.10 of it (``out_mid_ff``, ``backannotate_today_within_tolerance``), and so are the route inductances of the committed design and sizes files against the drawn routes, at most 0.12 of it (``lw_x_ph``, ``backannotate_route_lag_committed``).

Layout
------

``layout/bit90.tcl`` draws the cell with the kit's device generators and writes ``build/gds/bit90.gds``, and ``layout/finish_gds.py`` adds EXTBlock over the rppd bodies. Every size comes from the sizes file, including the row count of each switch. The capacitors stand in a column at the left, C3 with its top plate on VSS and C2 above it, X runs on Metal5 through their bottom plates to M3, and the switches are stacked to the right in ptap rings tied to VSS, with the gate feeds and the inverter along the top. Each RF port lands on a stack of every metal from its bus to its TopMetal2 strap, drawn over the whole length of the bus, so that each via level has many cuts in parallel.

The floor of the wiring resistance is set by the fingers' own contacts and Via1 cuts, and the landings put each via level's cuts in parallel over the whole bus. The committed point's resistance from port to switch fingers is |bit90.r_in_ohm| ohm on IN, |bit90.r_out_ohm| ohm on OUT, |bit90.r_mid_ohm| ohm on MID, |bit90.r_x_ohm| ohm on X and |bit90.r_vss_ohm| ohm on VSS (``r_*_ohm``, extraction pass). The cell's area is given in the datasheet.

``tests/cases/layout_range.tcl`` draws the three sizes files of ``tests/cases/layout_range/`` (smallest: 8, 5 and 10 fingers, C2 at 2 um, C3 as two 2 um MIMs; the first layout's sizes, M1 15, M2 10 and M3 75 fingers; largest: 30, 20 and 150 fingers of 2 um) with Magic and checks that each GDS and routes file is written. Which sizes the layout draws clean in DRC and LVS is set out below.

Layout range
~~~~~~~~~~~~

The rule table of ``sizer/sizes.tcl`` accepts only sizes that the layout draws clean in DRC and LVS, and every view and the sizer itself check a sizes file against it before anything is written. Each bound is either a rule that the layout meets there or the edge of the range that was drawn. Every width, length and side must also lie on the 10 nm grid of the kit's generators, which round anything else, and ``layout_committed_sizes_drawn_exactly`` holds the committed sizes to the w and l that Magic extracts from the drawn cell.

.. list-table:: Drawn range of each key, one key or group changed from the committed sizes
   :header-rows: 1

   * - key
     - drawn clean
     - one step outside
   * - M1 fingers (``m1_wf_um``)
     - 1.66 to 8 um
     - the IN and OUT landings come within 2 um
   * - M1 finger count
     - 2 to 80
     - one finger leaves IN and OUT each without a diffusion (LVS)
   * - M1 and M2 rows
     - 1
     - five rows of M1 short IN to OUT, three rows of M2 short MID to X (LVS)
   * - M2 fingers
     - 1.47 to 7.52 um, 1 to 32 of them
     - the MID landing comes within 0.21 um of the X landing
   * - M3 fingers
     - 0.49 to 8 um, 1 to 160 of them
     - Metal1 area of the finger stripes, 0.09 um² (at 0.48 um)
   * - M3 rows
     - 1 to 3
     - five rows short X to VSS (LVS)
   * - switch length
     - 0.13 to 1 um
     - not run above 1 um
   * - inverter nmos and pmos width
     - 0.28 to 2 um (nmos), 0.28 to 2.1 um (pmos)
     - M1.b at 0.27 um, and for the pmos from 2.15 um, with D shorted to VDD from 2.5 um
   * - inverter length
     - 0.13 to 0.83 um
     - NWell space to the substrate tie, 0.24 um (at 0.84 um)
   * - C2, C3 as one MIM
     - 2 to 30 um, the generator's range
     - the generator's limits
   * - C3 as two MIMs in series
     - 2 to 8.8 um
     - M5.f at 8.9 um
   * - gate resistors
     - 0.5 to 0.53 um wide, 0.5 to 60 um long
     - EXTBlock space at 0.6 um wide (0.54 to 0.59 um not run), and not run beyond 60 um long

``tclsh study/layout_range.tcl study/layout_range_points.txt study/layout_range.txt`` drew both edges of every key inside the table, each in a copy of the tree judged by ``signoff run signoff/bit90.toml --only drc,lvs``, and all passed. The same run shows each point one step outside refused by the table before it is drawn. What fails outside was seen in 65 runs of the same layout script before the table held these bounds, recorded in ``study/layout_range_before.txt``. Upper bounds marked as the edge of the range (finger counts, finger widths and totals, switch and resistor lengths, the nmos width) are the largest values run, not failures. Two keys changed together were not run, so the corners of the range are not covered.

Wiring inductance
-----------------

Extraction gives resistance and capacitance only. The layout script writes ``build/layout/bit90.wires`` with one line for each drawn segment of IN, OUT, MID, X and the ground return (``NET ROLE length_um width_um layer``). A port segment runs from the port to the first device's bus or plate, and an inner segment is a device bus or a wire between devices. ``bin/gieps netlist`` turns each segment into the partial self-inductance of a rectangular bar (Grover), with the metal thickness taken from the kit's interconnect description, and writes the sum of each net's port segments into ``build/models/bit90.spice``. The sp bench places these in series at the cell's ports, with the coils joined outside them, and the refinement holds them through the extraction pass.

.. list-table:: Route inductance of the committed point, port segments as sized (``lw_*_ph``) and inner segments from ``make views``
   :header-rows: 1

   * - net
     - port segments (pH)
     - inner segments (pH)
   * - IN
     - |bit90.lw_in_ph|
     - 4.41
   * - OUT
     - |bit90.lw_out_ph|
     - 3.47
   * - MID
     - |bit90.lw_mid_ph|
     - 1.35
   * - X
     - |bit90.lw_x_ph|
     - 13.78
   * - VSS
     - |bit90.lw_vss_ph|
     - 9.53

The port segments of the drawn routes differ from the sized values by less than each key's tolerance of the extraction pass, which ``backannotate_route_lag_committed`` holds, and the inner segments are held to the models file of ``make views`` by ``runs_inner_sums_of_the_layout``.

Pin inductance of the drawn routes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout script also writes ``build/layout/bit90.routes``, with every piece of metal that it draws on IN, OUT, MID, X and VSS (layer, width, the kit's thickness and end points), every via stack and every device terminal on them. The metal inside the kit's device cells is not in it. ``bin/gieps inductance bit90`` gives each piece the partial self-inductance of a bar, as the port sums do, and each pair of parallel pieces of a net the partial mutual inductance of Grover's parallel filaments at the geometric mean distance of the two cross sections. Pieces at right angles do not couple, stacked pieces of one route are merged first, and a via stack is a vertical bar through the kit's layer heights. Each net is solved at 60 GHz with the kit's sheet resistance, with 1 A into its pin and its device terminals joined, and the pin inductance is the imaginary part of the impedance over the angular frequency. X and VSS are also solved for the path through M3 and the path through C3 alone.

.. list-table:: Pin inductance of the drawn routes at 60 GHz, recorded run
   :header-rows: 1

   * - net, path
     - inductance (pH)
     - resistance (ohm)
     - bench port sum (pH)
     - bench inner sum (pH)
   * - IN, pin to M1
     - 5.99
     - 0.71
     - 1.26
     - 4.41
   * - OUT, pin to M1
     - 7.63
     - 1.07
     - 2.66
     - 3.47
   * - MID, pin to M2 and C2
     - 1.14
     - 0.25
     - 5.09
     - 1.35
   * - X, pin to every device joined
     - 0.53
     - 0.06
     - 4.00
     - 13.78
   * - X, pin to M3
     - 7.71
     - 1.47
     - 4.00
     - 13.78
   * - X, pin to C3
     - 0.58
     - 0.05
     - 4.00
     - 13.78
   * - VSS, every device joined to pin
     - 1.02
     - 0.23
     - 0.00
     - 9.53
   * - VSS, M3 to pin
     - 1.02
     - 0.24
     - 0.00
     - 9.53
   * - VSS, C3 to pin
     - 12.99
     - 2.48
     - 0.00
     - 9.53

The run is recorded in ``doc/runs/pins.txt``. One inductance at the X pin cannot stand for both states. With M3 on (D = 0) the current runs from X to M3's fingers and back from M3 to the VSS pin, and with M3 off (D = 1) it runs to C3's bottom plate, which lies beside the X pin, and from C3's top plate along the ground return to the VSS pin. The two paths differ by several pH on each side, and in the selected state most of the inductance is in the ground return from C3, which the bench does not hold today (its VSS port sum is 0).

The same run places these values in a scratch models file in place of the bench's port sums, with a copy of ``signoff/bit90.toml`` that names it, and runs the rows of the specification (``signoff run --only spec``), never in the committed bench. Each phase, loss and return-loss cell gives phase_min to phase_max, the insertion loss and the worse return loss.

.. list-table:: bit90 with the pin inductances in place of the bench's port sums, recorded run
   :header-rows: 1

   * - X and VSS
     - tt
     - ss_hot
     - ff_cold
     - Monte Carlo share
   * - every terminal joined
     - 90.79 to 92.89 deg, 3.15 dB, 17.62 dB
     - 87.55 to 88.22 deg, 3.73 dB, 13.83 dB
     - 90.54 to 94.55 deg, 3.04 dB, 15.51 dB
     - 1
   * - X and VSS through M3, both states
     - 83.39 to 85.52 deg, 3.40 dB, 13.10 dB
     - 78.99 to 81.51 deg, 4.22 dB, 11.43 dB
     - 84.30 to 86.53 deg, 2.83 dB, 15.60 dB
     - 0
   * - X and VSS through C3, both states
     - 68.38 to 75.99 deg, 7.59 dB, 6.61 dB
     - 63.26 to 71.29 deg, 8.38 dB, 6.59 dB
     - 70.00 to 74.69 deg, 6.69 dB, 6.85 dB
     - 0
   * - X and VSS through M3 with D = 0, through C3 with D = 1
     - 61.09 to 67.35 deg, 7.58 dB, 6.64 dB
     - 55.59 to 61.90 deg, 8.38 dB, 6.61 dB
     - 62.81 to 66.50 deg, 6.69 dB, 6.89 dB
     - 0

With every terminal joined, bit90 meets every row. That network is not one that the cell forms in either state, and with each state's own path it misses phase_min at every corner, the insertion loss and return loss rows and the Monte Carlo row. Driving the selected state's return from C3's top plate along the ground bar to the VSS pin is what moves it most. The rows that it misses are listed misses of the suite (``pins_state_*``), until bit90 is closed with its wiring inductance. The model leaves out the return through the substrate, the field of the coils and of other nets (each net is solved alone), the gate nets, and the current that M3's off capacitance carries beside C3 in the selected state, and it places each via array at its centre.

Field-solve check
~~~~~~~~~~~~~~~~~

``make em`` installs Palace (``palace-solver``), gmsh and gds2palace from PyPI into ``build/em/venv`` and solves each structure at 60 GHz with a lumped port, on a ladder of four mesh sizes, with the metal solved inside at the kit's thickness and sheet resistance. The results are committed with each structure's shapes as text and the command, in ``em/bars.txt`` and ``em/bit90.txt``, and no mesh or field file is. CI does not run Palace. The suite cuts the structures again from today's drawing and fails with "field solve stale, run make em" when one differs from the committed one (``em_bars_current``, ``em_bit90_current``).

The closed forms are checked on two Metal5 bars of 20 by 2 um joined at one end by a bar across, with the port across the open ends. At a lumped port the port's own sheet closes the loop, so the project's figure (``::gieps::inductance::port_loop``) is the loop of the two bars and the bar across, with the mutual terms of the parallel pairs, plus a bar across the port's gap.

.. list-table:: Two Metal5 bars joined at one end, Palace against the closed form (``em/bars.txt``)
   :header-rows: 1

   * - centre spacing (um)
     - Palace, mesh of 1, 0.5, 0.25 and 0.125 um (pH)
     - change of the last refinement
     - closed form (pH)
   * - 4
     - 14.77, 15.64, 15.75, 15.90
     - +0.99 %
     - 16.27
   * - 8
     - 23.45, 24.39, 24.65, 24.75
     - +0.42 %
     - 24.78
   * - 16
     - 36.24, 37.53, 37.85, 38.00
     - +0.41 %
     - 38.17

The two agree within 2.3 %, against the 15 % that ``em_bars_closed_form`` allows. Without the port's sheet the closed form reads 16 % low at 16 um.

bit90's X and VSS metal is cut from the GDS with KLayout's net tracing in two structures: with XM3's channels shorted and C3 left out, and with C3's plates joined and XM3 open. The X pin and the VSS label lie 18 um apart, so the port is a sheet at the X pin's outer edge that runs down to the VSS bar, and the project's figure is taken for the same structure, X's pin path to the device and VSS's path from it to the port's end of the bar, each net solved alone.

.. list-table:: bit90's paths from X to VSS, Palace against the pin paths (``em/bit90.txt``)
   :header-rows: 1

   * - structure
     - Palace, mesh of 1, 0.7, 0.5 and 0.35 um (pH)
     - change of the last refinement
     - pin paths (pH)
   * - through M3, channels shorted
     - 6.92, 7.00, 7.06, 7.11
     - +0.71 %
     - 16.31
   * - through C3, plates joined
     - 5.58, 5.70, 5.74, 5.85
     - +1.97 %
     - 6.09

The path through C3 agrees within 4 %. The path through M3 reads 2.3 times Palace's, and ``em_bit90_closed_form_m3`` is a listed miss. Over M3 the X and VSS buses run side by side with opposite currents, and the pin paths, solved net by net, leave out their mutual inductance, which a loop solve holds. The route records also join the VSS bar's five metals at one via in its middle. The pin paths through M3 therefore overstate that loop, while the method agrees with the field solve on the path through C3, which carries the selected state's current.

Route inductance inside the cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The inner segments are in no testbench and the sizer does not compensate them, because the signed-off netlist cannot hold them. ``tclsh study/inner.tcl RUNDIR OUTDIR [RULE]`` inserts them into the extracted netlist of a ``signoff sim`` run and simulates the sp testbench again, without and with them. With the rule ``spread``, every resistor of a net gets an inductor in proportion to its resistance, scaled so that the path of least resistance from the port to the farthest device terminal carries the net's inner sum. With the rule ``lumped``, each net's inner sum is one inductor between its port node and the rest of the net, which is a bound, because the inner sums are the longest path of each net. The spread rule puts much of the inductance on contacts and vias, which have little, so the truth lies between the two.

.. list-table:: Change of the sp figures with the inner route inductance of the table above, recorded run
   :header-rows: 1

   * - rule, nets
     - phase_min tt (deg)
     - phase_max tt (deg)
     - phase_min ss_hot (deg)
     - phase_max ss_hot (deg)
     - insertion loss tt, ss_hot (dB)
   * - spread, all
     - -0.28
     - -0.11
     - -0.17
     - -0.28
     - +0.00, +0.00
   * - lumped, all
     - -25.55
     - -12.77
     - -24.53
     - -13.48
     - +4.65, +4.30
   * - lumped, VSS
     - -17.22
     - -13.99
     - -18.40
     - -14.69
     - +3.56, +3.61
   * - lumped, X
     - -13.82
     - -10.91
     - -13.96
     - -10.36
     - +1.09, +0.98
   * - lumped, MID
     - +0.48
     - +0.61
     - +0.52
     - +0.47
     - +0.01, +0.02
   * - lumped, IN
     - -0.11
     - +0.46
     - +0.51
     - +0.30
     - -0.08, -0.11
   * - lumped, OUT
     - -0.11
     - +0.33
     - +0.38
     - +0.08
     - -0.07, -0.09

The run is recorded in ``doc/runs/inner.txt``: ``signoff sim signoff/bit90.toml sp --corner tt,ss_hot --samples 0`` on the committed tree, then ``tclsh study/inner.tcl`` with the rules ``spread`` and ``lumped`` on its folder. Each change is taken against the same run's extracted netlist without the inner inductance. The spread rule stays under 1 deg (``inner_phase_within_1_deg``). The lumped rule moves phase_min by up to 26 deg, VSS and X most, and ``inner_lumped_phase_within_1_deg`` is a listed miss. M3 stands in one row of 40 fingers, which lengthens the X bus and the ground return, so the ground return and the path from X to M3 and C3 are the inner paths to shorten next. Both cases build their own views and run, so their figures follow the layout.

Design study
------------

The study chose W1, W2, W3, the port coils, k and the tt phase target. ``make study`` runs it in two stages on 7 cores. The first sizes a grid of 216 points on the lossy model (W1 40, 50 and 60 um, W2 15, 20 and 25 um, W3 120, 150 and 180 um, port coils of 30 to 60 pH, k 0.05 and 0.1), each at a first target of 97 deg and again with the target moved by the distance of the window's centre from 90 deg, and writes ``study/model.txt``. The model's wiring is the committed extraction with the capacitance at X, across M1 and across M2 scaled by the width of the switch that sets most of it. The second takes the 12 best points of the grid and the 14 points of ``study/neighbourhood.txt`` around the chosen one, and runs each in its own copy of the tree: ``make annotate`` from the committed wiring, the sp bench on the extracted netlist at the three corners, the target moved again to centre the window, and both once more. It writes ``study/extracted.txt``.

A point's score is the least, over the corners and rows, of its margin divided by the margin that the row must keep: 1.4 deg on phase_min, 2.6 deg on phase_max (twice the spread that each row showed between extractions before the landings), 0.25 dB on insertion loss and 0.5 dB on return loss. A score of 1 keeps every margin.

.. list-table:: Lossy model, the 12 best of 216 points (``study/model.txt``)
   :header-rows: 1

   * - point
     - target (deg)
     - score
     - tt
     - ss_hot
     - ff_cold
   * - W1 40, W2 15, W3 120, Lp 60, k 0.05
     - 93.49
     - 1.67
     - 89.9 to 91.7 deg, 3.00 dB, 17.8 dB
     - 88.3 to 88.7 deg, 3.65 dB, 14.7 dB
     - 88.3 to 91.1 deg, 2.79 dB, 17.5 dB
   * - W1 40, W2 20, W3 120, Lp 60, k 0.1
     - 93.64
     - 1.64
     - 90.0 to 91.7 deg, 3.10 dB, 17.4 dB
     - 88.2 to 88.6 deg, 3.91 dB, 14.4 dB
     - 88.9 to 91.7 deg, 2.77 dB, 17.2 dB
   * - W1 40, W2 15, W3 120, Lp 60, k 0.1
     - 93.47
     - 1.64
     - 89.7 to 91.7 deg, 3.01 dB, 17.6 dB
     - 88.3 to 88.7 deg, 3.76 dB, 14.6 dB
     - 88.2 to 91.2 deg, 2.81 dB, 17.3 dB
   * - W1 40, W2 15, W3 150, Lp 40, k 0.1
     - 94.93
     - 1.62
     - 89.9 to 91.8 deg, 3.62 dB, 17.1 dB
     - 88.3 to 89.3 deg, 4.27 dB, 14.2 dB
     - 88.4 to 91.6 deg, 3.31 dB, 18.9 dB
   * - W1 50, W2 20, W3 150, Lp 50, k 0.1
     - 93.79
     - 1.60
     - 89.0 to 91.8 deg, 3.31 dB, 16.3 dB
     - 88.0 to 88.7 deg, 3.89 dB, 13.3 dB
     - 88.0 to 91.8 deg, 3.06 dB, 17.8 dB
   * - W1 40, W2 20, W3 150, Lp 40, k 0.1
     - 94.87
     - 1.56
     - 90.0 to 91.9 deg, 3.50 dB, 17.2 dB
     - 88.1 to 89.0 deg, 4.19 dB, 14.3 dB
     - 89.0 to 91.9 deg, 3.19 dB, 18.9 dB
   * - W1 50, W2 15, W3 120, Lp 60, k 0.05
     - 93.47
     - 1.54
     - 89.5 to 91.8 deg, 3.09 dB, 16.4 dB
     - 88.0 to 88.5 deg, 3.50 dB, 13.2 dB
     - 88.3 to 92.0 deg, 2.93 dB, 17.1 dB
   * - W1 40, W2 15, W3 120, Lp 50, k 0.05
     - 94.57
     - 1.52
     - 90.6 to 91.9 deg, 3.23 dB, 17.4 dB
     - 88.0 to 89.2 deg, 3.74 dB, 14.2 dB
     - 89.3 to 92.0 deg, 3.02 dB, 18.0 dB
   * - W1 50, W2 15, W3 150, Lp 40, k 0.05
     - 94.63
     - 1.51
     - 89.0 to 91.9 deg, 3.76 dB, 16.3 dB
     - 88.5 to 89.1 deg, 4.37 dB, 13.3 dB
     - 87.7 to 92.1 deg, 3.48 dB, 17.7 dB
   * - W1 50, W2 15, W3 120, Lp 60, k 0.1
     - 93.40
     - 1.51
     - 89.3 to 91.8 deg, 3.09 dB, 16.3 dB
     - 87.8 to 88.4 deg, 3.51 dB, 13.0 dB
     - 88.1 to 92.1 deg, 2.93 dB, 17.0 dB
   * - W1 50, W2 20, W3 150, Lp 40, k 0.05
     - 94.28
     - 1.51
     - 88.8 to 91.7 deg, 3.58 dB, 16.4 dB
     - 87.7 to 88.5 deg, 4.23 dB, 13.3 dB
     - 88.1 to 92.1 deg, 3.30 dB, 18.0 dB
   * - W1 50, W2 20, W3 120, Lp 60, k 0.05
     - 93.31
     - 1.49
     - 89.4 to 91.6 deg, 3.02 dB, 16.4 dB
     - 87.7 to 88.1 deg, 3.52 dB, 13.1 dB
     - 88.6 to 92.1 deg, 2.84 dB, 17.1 dB

.. list-table:: Extracted netlist, in the order run (``study/extracted.txt``)
   :header-rows: 1

   * - point
     - target (deg)
     - score
     - tt
     - ss_hot
     - ff_cold
   * - W1 40, W2 15, W3 120, Lp 60, k 0.05
     - 93.49
     - none
     - not drawn: C3 of 2.454 fF is under two 2 um MIMs in series
     - not simulated
     - not simulated
   * - W1 40, W2 20, W3 120, Lp 60, k 0.1
     - 93.64
     - none
     - not drawn: C3 of 2.422 fF is under two 2 um MIMs in series
     - not simulated
     - not simulated
   * - W1 40, W2 15, W3 120, Lp 60, k 0.1
     - 95.05
     - 1.63
     - 89.4 to 91.8 deg, 3.35 dB, 15.8 dB
     - 87.0 to 88.1 deg, 4.17 dB, 13.5 dB
     - 88.6 to 91.7 deg, 2.91 dB, 18.5 dB
   * - W1 40, W2 15, W3 150, Lp 40, k 0.1
     - 95.58
     - 1.52
     - 89.2 to 92.1 deg, 3.79 dB, 16.3 dB
     - 87.6 to 88.4 deg, 4.47 dB, 14.0 dB
     - 88.0 to 91.9 deg, 3.48 dB, 18.8 dB
   * - W1 50, W2 20, W3 150, Lp 50, k 0.1
     - 94.79
     - 1.28
     - 89.2 to 92.5 deg, 3.52 dB, 15.0 dB
     - 87.7 to 89.1 deg, 4.17 dB, 12.6 dB
     - 88.5 to 92.7 deg, 3.25 dB, 17.5 dB
   * - W1 40, W2 20, W3 150, Lp 40, k 0.1
     - 94.87
     - none
     - extraction pass unmet: 1.189 times the tolerance after three passes
     - not simulated
     - not simulated
   * - W1 50, W2 15, W3 120, Lp 60, k 0.05
     - 95.19
     - 1.38
     - 88.8 to 91.8 deg, 3.32 dB, 14.5 dB
     - 86.7 to 88.1 deg, 3.91 dB, 12.1 dB
     - 88.3 to 92.4 deg, 3.14 dB, 17.3 dB
   * - W1 40, W2 15, W3 120, Lp 50, k 0.05
     - 96.52
     - 1.32
     - 90.3 to 92.2 deg, 3.36 dB, 15.8 dB
     - 87.4 to 88.0 deg, 4.15 dB, 13.4 dB
     - 89.7 to 92.6 deg, 3.13 dB, 18.7 dB
   * - W1 50, W2 15, W3 150, Lp 40, k 0.05
     - 95.86
     - 1.37
     - 88.7 to 92.1 deg, 3.97 dB, 14.8 dB
     - 87.6 to 88.5 deg, 4.61 dB, 12.5 dB
     - 87.7 to 92.4 deg, 3.67 dB, 17.2 dB
   * - W1 50, W2 15, W3 120, Lp 60, k 0.1
     - 95.68
     - 1.08
     - 89.7 to 92.5 deg, 3.26 dB, 14.4 dB
     - 87.4 to 88.7 deg, 3.95 dB, 11.9 dB
     - 89.2 to 93.2 deg, 3.08 dB, 17.4 dB
   * - W1 50, W2 20, W3 150, Lp 40, k 0.05
     - 94.28
     - none
     - extraction pass unmet: 19.155 times the tolerance after three passes
     - not simulated
     - not simulated
   * - W1 50, W2 20, W3 120, Lp 60, k 0.05
     - 95.41
     - 1.29
     - 89.4 to 91.7 deg, 3.17 dB, 14.2 dB
     - 86.8 to 87.7 deg, 3.98 dB, 11.8 dB
     - 89.3 to 92.6 deg, 2.97 dB, 17.1 dB
   * - W1 40, W2 15, W3 130, Lp 50, k 0.1
     - 95.62
     - 1.37
     - 89.6 to 92.4 deg, 3.56 dB, 15.9 dB
     - 87.7 to 88.7 deg, 4.40 dB, 13.7 dB
     - 88.5 to 92.3 deg, 3.23 dB, 18.5 dB
   * - W1 40, W2 15, W3 100, Lp 50, k 0.1
     - 95.69
     - 1.03
     - 90.8 to 92.0 deg, 3.27 dB, 15.8 dB
     - 86.8 to 88.1 deg, 3.96 dB, 13.1 dB
     - 90.5 to 93.3 deg, 3.09 dB, 18.6 dB
   * - W1 40, W2 15, W3 110, Lp 50, k 0.1
     - 96.03
     - 1.13
     - 90.0 to 92.4 deg, 3.53 dB, 15.7 dB
     - 87.3 to 87.9 deg, 4.40 dB, 13.4 dB
     - 89.4 to 93.1 deg, 3.27 dB, 18.9 dB
   * - W1 40, W2 15, W3 120, Lp 50, k 0.1
     - 96.21
     - 1.28
     - 90.1 to 92.2 deg, 3.41 dB, 15.7 dB
     - 87.3 to 88.0 deg, 4.26 dB, 13.4 dB
     - 89.5 to 92.7 deg, 3.13 dB, 18.7 dB
   * - W1 40, W2 15, W3 140, Lp 50, k 0.1
     - 95.5
     - none
     - extraction pass unmet: 1.875 times the tolerance after three passes
     - not simulated
     - not simulated
   * - W1 35, W2 15, W3 120, Lp 50, k 0.1
     - 96.44
     - 1.28
     - 90.3 to 92.6 deg, 3.69 dB, 16.8 dB
     - 87.5 to 88.3 deg, 4.56 dB, 14.5 dB
     - 89.5 to 92.7 deg, 3.21 dB, 19.7 dB
   * - W1 45, W2 15, W3 120, Lp 50, k 0.1
     - 96.21
     - 1.23
     - 90.1 to 91.9 deg, 3.39 dB, 14.9 dB
     - 87.0 to 87.7 deg, 4.04 dB, 12.5 dB
     - 89.5 to 92.8 deg, 3.20 dB, 18.1 dB
   * - W1 40, W2 12, W3 120, Lp 50, k 0.1
     - 96.27
     - 1.29
     - 90.3 to 92.4 deg, 3.40 dB, 15.8 dB
     - 87.4 to 88.3 deg, 4.15 dB, 13.4 dB
     - 89.4 to 92.7 deg, 3.20 dB, 18.8 dB
   * - W1 40, W2 18, W3 120, Lp 50, k 0.1
     - 96.88
     - 1.06
     - 90.7 to 92.6 deg, 3.48 dB, 15.6 dB
     - 87.6 to 88.3 deg, 4.37 dB, 13.3 dB
     - 90.3 to 93.2 deg, 3.08 dB, 18.6 dB
   * - W1 40, W2 15, W3 120, Lp 40, k 0.1
     - 96.91
     - 1.13
     - 90.8 to 91.9 deg, 3.56 dB, 15.4 dB
     - 86.7 to 88.3 deg, 4.11 dB, 12.9 dB
     - 90.3 to 93.0 deg, 3.34 dB, 18.7 dB
   * - W1 40, W2 15, W3 120, Lp 55, k 0.1
     - 96.11
     - 1.40
     - 90.2 to 92.1 deg, 3.34 dB, 15.6 dB
     - 87.2 to 88.1 deg, 4.18 dB, 13.3 dB
     - 89.5 to 92.4 deg, 2.95 dB, 18.5 dB
   * - W1 40, W2 15, W3 120, Lp 50, k 0.15
     - 96.09
     - 1.27
     - 90.2 to 92.2 deg, 3.43 dB, 15.5 dB
     - 87.2 to 87.9 deg, 4.33 dB, 13.2 dB
     - 89.6 to 92.7 deg, 3.09 dB, 18.6 dB
   * - W1 40, W2 15, W3 130, Lp 50, k 0.05
     - 95.52
     - 1.43
     - 89.6 to 92.3 deg, 3.49 dB, 16.0 dB
     - 87.7 to 88.7 deg, 4.29 dB, 13.8 dB
     - 88.5 to 92.1 deg, 3.22 dB, 18.5 dB
   * - W1 40, W2 15, W3 140, Lp 50, k 0.1, C3 by M3
     - 95.5
     - none
     - extraction pass unmet: 3.914 times the tolerance after three passes
     - not simulated
     - not simulated

Of the 216 points of the grid, 94 could not be sized (the refinement drove C3 to zero, or C3 fell under two 2 um MIMs in series). On the extracted netlist the model read 1 to 3 deg high, as in the comparison above, and the two best points of the grid needed a C3 that could not be drawn. Four points stopped at the extraction pass's bound, one of them with M3 forming C3 alone, because the wiring at X follows M3's width.

The best of these runs (W1 40 um, W2 15 um, W3 120 um, 60 pH port coils, k = 0.1) met every row at the three corners of the specification with at least 3.2 deg of phase margin, but missed the phase rows by about 2 deg at two corner crossings, where the MIMs and the transistors take opposite corners (Corner crossings). A third stage ran seven points on the extracted netlist at the three corners and the four crossings, with each target centred over all seven, and wrote ``study/crossings.txt``:

.. code-block:: sh

   tclsh study/bit90.tcl extract study/crossing_points.txt study/crossings.txt 7 \
       signoff/bit90_crossings.toml tt,ss_hot,ff_cold,ss_cold,ff_hot_low,ss_hot_rc_bcs,ff_cold_rc_wcs

Five of the seven met every row at every corner, and the first study's point did not.

The chosen point is the one of those five that keeps the most margin at the corners of the specification: W1 |bit90.m1_w_um| um (|bit90.m1_ng| fingers of |bit90.m1_wf_um| um in one row), W2 |bit90.m2_w_um| um (|bit90.m2_ng| fingers of |bit90.m2_wf_um| um), W3 |bit90.m3_w_um| um (|bit90.m3_ng| fingers of |bit90.m3_wf_um| um in one row), a |bit90.lp_ph| pH coil at each port, k = |bit90.k| and a target of |bit90.phase_deg| deg. The refinement took |bit90.refine_steps| steps and moved L1 from |bit90.closed_l1_ph| to |bit90.l1_ph| pH and L2 from |bit90.closed_l2_ph| to |bit90.l2_ph| pH. C2 is a |bit90.c2_mim_w_um| um MIM (|bit90.c2_mim_ff| fF) and C3 a |bit90.c3_mim_w_um| um MIM (|bit90.c3_mim_ff| fF). In ``study/crossings.txt`` its phase over the seven corners spans 85.2 to 95.0 deg, against 81.8 to 98.3 deg for the first study's point. At ss_hot it keeps less phase margin than the first study's point, and its margins in sign-off are given below. Note that ``make annotate`` from the allowance, run in the committed tree, does not retrace the study's passes, so the recorded sign-off differs from the study's row for this point by up to 0.2 deg.

Sign-off figures
----------------

The bit90 datasheet (section Specification) gives the figures of the sign-off recorded in ``doc/runs/signoff.txt``, a whole run of ``signoff run signoff/bit90.toml`` on the committed tree, on the extracted rc netlist with the port route inductance and the coils of the testbench. It ended in SIGNOFF PASS: DRC, LVS, extraction, every row of the specification, the comparison of committed and built sizes and the three planted faults passed. In that run the specification took 42 s and the planted faults took 8 s.

The worst margins in that run are 1.59 deg on phase_min (ss_hot), 2.79 deg on phase_max (ff_cold), 1.00 dB on insertion loss (ss_hot) and 3.25 dB on return loss (ss_hot).

Magic's extraction joins a few nodes of X differently from run to run (the capacitor and resistor values are the same), so the phase figures move a little between runs. Eight runs of ``signoff sim signoff/bit90.toml sp --corner tt,ss_hot,ff_cold --samples 0``, recorded in ``doc/runs/repeat.txt``, moved phase_min by at most 0.104 deg and phase_max by at most 0.134 deg at any corner. The phase_min margin is more than seven times twice that spread, and more than twice the 0.7 deg phase allowance of the extraction pass.

rtps3 interface
---------------

rtps3 is not built yet. Its rms error depends on the phase of the hybrid coupler's leakage into the isolated port, not only on its magnitude, so the datasheet will state a bound on \|S41\| at each frequency with its phase measured against the coupler's own S21 S31 at that frequency, either as a bound for any phase or as a phase window for each band point. The rtps3 sp bench gives the coupler model perfect isolation and adds the leak vector in its post over that window in fixed steps, so that one run per state covers the sweep, and it reports the worst rms error with its leak phase.

.. |bit90.model_tt_phase_min_deg| replace:: 91.16
.. |bit90.model_tt_phase_max_deg| replace:: 91.92
.. |bit90.model_ss_hot_phase_min_deg| replace:: 86.34
.. |bit90.model_ss_hot_phase_max_deg| replace:: 88.06
.. |bit90.model_ff_cold_phase_min_deg| replace:: 91.08
.. |bit90.model_ff_cold_phase_max_deg| replace:: 93.83
.. |bit90.refine_steps| replace:: 5
.. |bit90.m1_w_um| replace:: 40
.. |bit90.m1_ng| replace:: 20
.. |bit90.m1_wf_um| replace:: 2
.. |bit90.m2_w_um| replace:: 15.04
.. |bit90.m2_ng| replace:: 8
.. |bit90.m2_wf_um| replace:: 1.88
.. |bit90.m3_w_um| replace:: 80
.. |bit90.m3_ng| replace:: 40
.. |bit90.m3_wf_um| replace:: 2
.. |bit90.lp_ph| replace:: 60
.. |bit90.k| replace:: 0.1
.. |bit90.phase_deg| replace:: 94.74
.. |bit90.closed_l1_ph| replace:: 116.84
.. |bit90.l1_ph| replace:: 107.93
.. |bit90.closed_l2_ph| replace:: 54.93
.. |bit90.l2_ph| replace:: 58.55
.. |bit90.c2_mim_w_um| replace:: 4.73
.. |bit90.c2_mim_ff| replace:: 34.29
.. |bit90.c3_mim_w_um| replace:: 4.91
.. |bit90.c3_mim_ff| replace:: 36.89
.. |bit90.lw_in_ph| replace:: 1.25
.. |bit90.lw_out_ph| replace:: 2.66
.. |bit90.lw_mid_ph| replace:: 5.05
.. |bit90.lw_x_ph| replace:: 3.98
.. |bit90.lw_vss_ph| replace:: 0
.. |bit90.r_in_ohm| replace:: 1.3
.. |bit90.r_out_ohm| replace:: 1.59
.. |bit90.r_mid_ohm| replace:: 2.78
.. |bit90.r_x_ohm| replace:: 0.86
.. |bit90.r_vss_ohm| replace:: 0.54
