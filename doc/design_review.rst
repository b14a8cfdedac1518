Design review
=============

The plan was reviewed before any design work, and the findings R1 to R11 below are that review's, with R12 found afterwards when cells were first drawn with Magic's generators. The rows S1 to S4 are the cases of a second review of the plan, which read the plan and the specification without simulating, and C1 onwards are the findings of the review of the changed plan that answered S1 to S4. The last column names the test or run of this project that covers each finding, or says plainly that nothing covers it yet.

Tests named here are cases of ``tclsh tests/all.tcl``, found in ``tests/cases/``. Sign-off items are those of ``signoff run signoff/bit90.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The sizer wrote the committed sizes in place, so the comparison of committed and built sizes compared a file with itself, and a change of coff from 0.19 to 0.21 fF/um passed with stale sizes.
     - The sizer writes ``build/sizes/``, the views are built from the committed ``design/sizes/``, and the sign-off compares the two. Extracted node capacitances are committed as numbers in ``design/bit90.tcl``.
     - ``[[rebuilt]]`` in ``signoff/bit90.toml``, and ``sizes_follow_coff`` (a 10 % larger coff moves both MIM sides and L1). ``sizes_committed_equal_sizer`` makes the same comparison inside the suite.
   * - R2
     - high
     - M1's junctions on IN and OUT are in no term of the closed form, and cost several dB of return loss in the reference state.
     - A joint refinement on a nodal model that holds every parasitic.
     - Not covered yet. The refinement is part of closing bit90, and the rows that it must win are listed in ``signoff/pending``.
   * - R3
     - high
     - Return loss at ss_hot decides bit90's sizes, and widening M3 to win phase pushes the gate leakage over 100 nA.
     - W1 chosen from ss_hot return loss with a 4 fF wiring allowance per port, W3 capped by the measured gate leakage, a minimum inverter, and a design study.
     - The sizer stops when the on width of either state times the measured leakage per um passes the leakage row (``inputs_leakage_over_row``). The sign-off rows after extraction are run, and the unmet ones are listed. The design study is not done yet.
   * - R4
     - high
     - The rms budget of rtps3 left out the coupler.
     - rtps3 is judged only through its coupler.
     - Not built yet (``rtps3:*`` in ``signoff/pending``). The rms figures of ``bin/gieps size rtps3`` exclude the coupler, and ``doc/sizer.rst`` says so.
   * - R5
     - medium
     - The sized coils reached no bench, so sign-off judged a circuit that the sizer never produced.
     - ``bin/gieps netlist`` writes the coil values into ``build/models/bit90.spice``, which ``spice.include`` lists.
     - ``sizes_models_hold_coils``.
   * - R6
     - medium
     - The rtps3 design mode has no minimum inside its range, and its smallest MIM falls under the kit's smallest.
     - L_T is an input, and the design mode stops at a 3 fF MIM or 1 fF of drain capacitance.
     - ``rtps3_lsb_just_under_3_ff`` (B0's MIM at 2.995 fF stops the sizer), ``rtps3_lsb_just_over_3_ff``, ``rtps3_drain_under_wiring`` (B0's node just under and just over the wiring allowance) and ``rtps3_search_against_sweep`` (the minimax total within 0.1 deg of a 0.1 deg sweep). With L_T fixed at 220 pH the minimum lies inside the range, at 85.455 deg.
   * - R7
     - medium
     - ``m1_width_halved`` cannot fail insertion loss, because the L1 path is in parallel with M1.
     - The fault names ``spec:phase_min``.
     - The ``m1_width_halved`` fault entry. It is open while phase_min is not met at every corner.
   * - R8
     - medium
     - A lumped branch-line coupler cannot meet 17 dB of return loss and isolation over the band.
     - The coupler follows the paper's transformer type.
     - Not built yet (``rtps3:*``).
   * - R9
     - medium
     - The rows of next-release blocks keep the pending list non-empty, so no first release can be tagged.
     - Not taken. The first release is recorded as a milestone without a tag.
     - The pending list printed by ``make test``.
   * - R10
     - medium
     - CI time, with P1dB swept in 1 dB steps and sign-off run twice.
     - P1dB by bisection, one sign-off per block, 20 minutes per block on 2 cores.
     - The stage times printed by ``make test``. The P1dB bench is not built yet.
   * - R11
     - low
     - The coupling-sense test could not fail, because reversing k moves the phase whichever way the pair is wound.
     - The test asserts the lagging state's S11 below -40 dB as wound and above -25 dB reversed.
     - ``coupling_sense_as_wound`` and ``coupling_sense_reversed``.
   * - R12
     - medium
     - Magic's cap_cmim generator refuses a side under 2 um, so a small switched MIM cannot be drawn as one generated device.
     - Such a capacitor is drawn as two MIMs in series, or as the kit's KLayout PCell read into Magic.
     - The sizer stops on a side under 2 um for bit90 (``sizes_mim_under_generator``), and for rtps3 maps such a MIM onto two of twice the value in series (``rtps3_lsb_pair_drawn``) and stops when even the pair is under 2 um (``rtps3_lsb_just_over_3_ff``). rtps3's B0 is such a pair of 2.085 um MIMs. The rtps3 layout and its LVS are not built yet.

Second review
-------------

Each case was run on the shortest simulation that shows it, on the schematic netlist of bit90 with the sized coils unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - case
     - run and outcome
     - covered by
   * - S1
     - bit90 and rtps3 turned the phase in opposite directions for a rising control code, so a cascade's word 8 would sit 191.25 deg from word 7.
     - Held. With M3 on, S21 is at -98 deg against -6 deg with M1 and M2 on (57 GHz, tt), so in the plan's cell, where D = 1 turns M3 on, D = 1 lags, while equation (14) makes rtps3 lead as c rises. Fixed by one sign for every block (selected minus reference) and a cell in which D = 1 turns M1 and M2 on.
     - ``figures_sense_lagging_fails`` (a lagging selected state reads -90 deg and fails), the ``states_swapped`` fault (open while phase_min is not met), and ``cascade5:*`` for the step between the two blocks' words.
   * - S2
     - Wiring inductance inside the cell is in no model, yet 15 pH in the shunt path can move bit90 out of its phase window.
     - Held. At tt, 15 pH in series at MID moved the relative phase from 90.6 to 96.9 deg (lowest over the band), and 15 pH at VSS moved it to 70.8 deg with 8.6 dB of insertion loss. The sp bench now places the inductance of each port's drawn route in series at the port. The device buses and the wires between devices (11.5 pH on X, 7.8 pH on VSS in today's layout) are not modelled yet.
     - ``wiring_bar_by_hand``, ``wiring_roles_apart`` and the sp bench. The inner wires are still open and named in the reasons of ``signoff/pending``.
   * - S3
     - A fallback to capacitance-only extraction lets a block pass without its wiring resistance.
     - Held in part. At ss_hot, 2 ohm in series with M1 moved phase_min from 84.0 to 83.1 deg, while return loss rose from 10.97 dB to 11.3 dB at the input and 11.0 dB at the output rather than falling, so the row that moves is the phase. Fixed by signing off with rc only. Magic's resistance extraction works on bit90 and gives 1081 resistors, among them about 7.7 ohm of contact and via resistance for each finger of M3.
     - ``parasitics = "rc"`` in ``signoff/bit90.toml``. No test checks the extracted resistors.
   * - S4
     - rtps3 could pass on one favourable coupler leak phase that the user is never told to match.
     - Not built yet. The rule is written into the rtps3 part of ``doc/design.rst``.
     - ``rtps3:*`` in ``signoff/pending``.

Review of the changed plan
--------------------------

The plan as changed for S1 to S4 was reviewed by a reader who had only the requirements and the changed plan. The reader's figures come from ideal-element decks and a reduced Python model of rtps3, not from kit devices or layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - A wire between two devices carries the lagging state's shunt current but no coil current. With 15 pH on the X wire between C2 and M3, an ideal bench gave 97.3 deg at 60 GHz, and the same 15 pH placed at the X port gave 83.0 deg, so a port model can move the phase the wrong way by up to 14 deg.
     - The layout writes each segment as a port segment (from the port to the first device) or an inner one. Only port segments are placed at the ports, and the inner ones are reported in ``build/models/bit90.spice`` and listed as not modelled.
     - ``wiring_roles_apart``. The inner wires are not modelled, which the reasons in ``signoff/pending`` state.
   * - C2
     - not recorded
     - Magic's resistance extraction can leave short wide nets lumped, and a hand estimate from route lengths misses the via resistance (about 3.8 ohm for a ten-cut stack from Metal1 to TopMetal1 at typical).
     - rc only, and a stand-in that counts via cuts if resistance extraction ever fails.
     - The extracted netlist of bit90 was read once and holds resistors on IN, OUT, MID, X and VSS, including the contact and via stacks of each finger. No test covers it, and the stand-in is not built because extraction has not failed.
   * - C3
     - not recorded
     - The coupler's leak phase had no reference, and a coupler whose isolation null lies in the band turns its leak phase by about 180 deg across it.
     - The leak is bounded in magnitude at each frequency with its phase measured against the coupler's own S21 S31, and the bench adds it in the post.
     - Not built yet. Written into the rtps3 part of ``doc/design.rst``.
   * - C4
     - not recorded
     - With rtps3's total at 89.5 deg and bit90's phase between 84 and 96 deg, the step from word 7 to word 8 is about 6 deg at tt and can turn negative, so the claim of one 11.25 deg step was false. The issue that built bit90 also still defined the phase as D = 0 minus D = 1.
     - The claim is dropped, the step is left to the cascade's rows, and ``doc/design.rst`` states that the new sign replaces the old definition.
     - ``cascade5:*`` in ``signoff/pending``, ``figures_sense_lagging_fails`` and the ``states_swapped`` fault.
   * - C5
     - not recorded
     - If the sizer read the route inductances of a layout in ``build/``, a clean clone (no layout when ``make sizes`` runs) would size differently from a working tree, and sizes would move with the routes in an unbounded second loop.
     - The sizer does not read the routes today. When the joint refinement uses them, they are committed as numbers in ``design/bit90.tcl`` with their pass, inside the bounded extraction loop.
     - ``[[rebuilt]]`` on a clean clone in CI, where ``make sizes`` runs before any layout exists.
