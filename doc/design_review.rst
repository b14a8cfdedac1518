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
     - Not built yet (``rtps3:*`` in ``signoff/pending``).
   * - R5
     - medium
     - The sized coils reached no bench, so sign-off judged a circuit that the sizer never produced.
     - ``bin/gieps netlist`` writes the coil values into ``build/models/bit90.spice``, which ``spice.include`` lists.
     - ``sizes_models_hold_coils``.
   * - R6
     - medium
     - The rtps3 design mode has no minimum inside its range, and its smallest MIM falls under the kit's smallest.
     - L_T is an input, and the design mode stops at a 3 fF MIM or 1 fF of drain capacitance.
     - Not built yet (``rtps3:*``).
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
     - The sizer stops on a side under 2 um (``sizes_mim_under_generator``). bit90's MIMs are above it. The rtps3 case is not built yet.
