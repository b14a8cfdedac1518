bit90 datasheet
===============

bit90 is the 90 deg bit of a 57 to 64 GHz passive phase shifter on IHP SG13G2, a cross-coupled bridged-T after "A 57-to-64-GHz 0.094-mm² 5-bit Passive Phase Shifter in 65-nm CMOS", Section II-B. The cell holds three sg13_lv_nmos switches, two cap_cmim capacitors, three rppd gate feeds and a control inverter. The coupled coil pair L1, the shunt coil L2 and a series coil at each port are placed around the cell as lumped coils with a Q of 15, and are not part of the signed-off cell. The figures below are those of the extracted cell with these coils. The switches use the kit's default sg13_lv_nmos model (rfmode = 0). With its RF model (rfmode = 1), the insertion loss row fails at ss_hot. The testbenches hold only the port segments of the cell's drawn routes, and with the pin inductance of each state's own path phase_min fails at every corner (bit90 design, section Pin inductance of the drawn routes).

Circuit and states
------------------

L1 runs from IN and OUT to MID, L2 from X to ground, and each port coil from the 50 ohm port to IN or OUT. M1 bridges IN and OUT, M2 joins MID to X with C2 across it, and M3 shorts X to ground with C3 across it. D drives M1 and M2 through 10 kohm each, and the inverter drives M3 through its own 10 kohm.

.. list-table::
   :header-rows: 1

   * - D
     - M1, M2
     - M3
     - network
   * - 0
     - off
     - on
     - the lagging state: MID sees C2 to ground, and the off capacitance of M1 bridges the ports
   * - 1
     - on
     - off
     - the leading state: IN and OUT are joined, and L2 and C3 resonate open at X

The relative phase is the phase of S21 with D = 1 minus its phase with D = 0, about +90 deg.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - role
   * - IN, OUT
     - RF ports, 50 ohm through the port coils, each joined to one coil of the L1 pair
   * - MID
     - centre of the L1 pair
   * - X
     - top of L2
   * - D
     - control, 1 (VDD) selects the leading state
   * - VDD, VSS
     - supply of the control inverter (1.2 V), and ground

Elements and devices
--------------------

The values come from ``design/sizes/bit90.tcl``, written by ``bin/gieps size bit90`` from ``design/bit90.tcl`` after the extraction pass (``make annotate``).

.. list-table::
   :header-rows: 1

   * - element
     - value
     - device
   * - L1 (each coil of the pair), k
     - |bit90.l1_ph| pH, |bit90.k|
     - testbench coil, Q = 15
   * - L2
     - |bit90.l2_ph| pH
     - testbench coil, Q = 15
   * - port coils
     - |bit90.lp_ph| pH
     - testbench coils, Q = 15
   * - M1
     - |bit90.m1_w_um| um
     - |bit90.m1_ng| fingers of |bit90.m1_wf_um| um by |bit90.m1_l_um| um, in |bit90.m1_rows| row
   * - M2
     - |bit90.m2_w_um| um
     - |bit90.m2_ng| fingers of |bit90.m2_wf_um| um by |bit90.m2_l_um| um, in |bit90.m2_rows| row
   * - M3
     - |bit90.m3_w_um| um
     - |bit90.m3_ng| fingers of |bit90.m3_wf_um| um by |bit90.m3_l_um| um, in |bit90.m3_rows| row
   * - C2
     - |bit90.c2_mim_ff| fF
     - cap_cmim, |bit90.c2_mim_w_um| um square
   * - C3
     - |bit90.c3_mim_ff| fF
     - |bit90.c3_mims| cap_cmim, |bit90.c3_mim_w_um| um square
   * - gate feeds
     - 10 kohm
     - rppd, |bit90.rb_w_um| um by |bit90.rb_l_um| um
   * - inverter
     - minimum
     - sg13_lv_nmos |bit90.mn_w_um| um and sg13_lv_pmos |bit90.mp_w_um| um, |bit90.mn_l_um| um long

Specification
-------------

The figures are those of the sign-off recorded in ``doc/runs/signoff.txt``, a whole run of ``signoff run signoff/bit90.toml`` on the committed tree that ended in SIGNOFF PASS. Each figure is taken over 57 to 64 GHz and both states. How far the phase figures move between runs is given in bit90 design, section Sign-off figures. The control leakage (at most 100 nA) and the input P1dB (at least 5 dBm, a stretch row) are given for each state under Control leakage and Input compression below, where the row takes the larger leakage and the lower P1dB.

.. list-table:: Figures at the corners of the specification, recorded sign-off
   :header-rows: 1

   * - row
     - limit
     - tt (27 C, 1.2 V)
     - ss_hot (125 C, 1.08 V)
     - ff_cold (-40 C, 1.32 V)
   * - relative phase, lowest (deg)
     - at least 84
     - 90.14
     - 85.59
     - 90.31
   * - relative phase, highest (deg)
     - at most 96
     - 91.46
     - 86.62
     - 93.21
   * - insertion loss, worst state (dB)
     - at most 5
     - 3.13
     - 4.00
     - 2.86
   * - input return loss, worst state (dB)
     - at least 10
     - 16.09
     - 13.25
     - 18.07
   * - output return loss, worst state (dB)
     - at least 10
     - 16.63
     - 13.79
     - 17.58

.. list-table:: Monte Carlo and area, recorded sign-off
   :header-rows: 1

   * - row
     - limit
     - figure
   * - Monte Carlo, share of 40 samples within 84 to 96 deg at tt and 1.08 V
     - at least 0.9
     - 1
   * - area, bounding box of the cell (um²)
     - at most 1500 (stretch)
     - 711

Over the 40 samples the relative phase spans 89.38 to 90.57 deg, the insertion loss is at most 3.28 dB and the return loss at least 16.30 dB.

The ss_hot and ff_cold corners also set the MIMs to their worst and best case (cap_wcs, cap_bcs). Four crossings of these ranges, run outside the sign-off, meet every row as well (Corner crossings).

Band
----

The plots show the recorded sign-off at its three corners, made by ``make plots RUN=build/runs/signoff`` (``doc/plots/bit90_data.tcl`` and ``doc/plots/bit90.gp``) after ``tclsh doc/runs/record.tcl signoff``. Dashed lines are the limits.

.. image:: plots/bit90_phase.png
   :alt: relative phase over 57 to 64 GHz at tt, ss_hot and ff_cold

.. image:: plots/bit90_loss.png
   :alt: insertion loss of each state over 57 to 64 GHz at tt, ss_hot and ff_cold

.. image:: plots/bit90_return.png
   :alt: return loss of each state over 57 to 64 GHz at tt, ss_hot and ff_cold, the worse of input and output

The S-parameters of each state at tt are written as Touchstone files (50 ohm) by the sp testbench:

.. code-block:: sh

   make views
   signoff sim signoff/bit90.toml sp --corner tt --samples 0 --out build/touchstone
   ls build/touchstone/spec/sp/tt/bit90_d0.s2p build/touchstone/spec/sp/tt/bit90_d1.s2p

Control leakage
---------------

``benches/bit90/dc.sp`` holds the RF ports at 0 V and takes, in each state, the magnitude of the current from VDD plus that from D. The leakage row judges the larger state. With D low the inverter's output supplies the gate leakage of M3 and the inverter's nmos leaks, and with D high D supplies the gate leakage of M1 and M2 and the inverter's pmos leaks.

.. list-table:: Control leakage (nA), D low and D high, recorded sign-off
   :header-rows: 1

   * - corner
     - -40 C
     - 125 C
   * - tt
     - 1.66, 1.14
     - 4.55, 4.21
   * - ss_hot
     - 0.21, 0.14
     - 0.52, 0.52
   * - ff_cold
     - 12.01, 8.26
     - 33.55, 30.14

The kit's gate leakage of 0.4054 nA per um of on width (ff, 125 C, 1.32 V) with the inverter's own leakage at that corner gives 34.6 nA with D low (|bit90.m3_w_um| um of M3) and 30.9 nA with D high (|bit90.m1_w_um| um of M1 and |bit90.m2_w_um| um of M2), against the testbench's figures at ff_cold and 125 C in the table above. ``leakage_bench_against_hand`` holds the two within a factor of 1.5.

Input compression
-----------------

``benches/bit90/p1db.sp`` drives IN with a 60 GHz tone from 50 ohm in each state and loads OUT with 50 ohm, through the port coils. Each point is a transient of 32 periods, and the 60 GHz part of the output is taken over the last four. After a point at -20 dBm for the small-signal gain, six bisection steps over -5 to 25 dBm find the available power at which the gain has fallen by 1 dB, and ``bin/gieps figures p1db DIR`` interpolates between the last two bracketing steps.

.. list-table:: Input P1dB (dBm), recorded sign-off
   :header-rows: 1

   * - corner
     - D = 0
     - D = 1
   * - tt
     - 8.66
     - 10.74
   * - ss_hot
     - 8.18
     - 8.86
   * - ff_cold
     - 8.58
     - 11.69

An off switch whose gate sits at its dc level starts to conduct once a terminal swings a threshold voltage below the gate, and the 10 kohm feed leaves the gate free to follow part of that swing at 60 GHz, which delays the onset. The compression between that onset and 1 dB depends on how far the channel opens, which no hand estimate of this project predicts, so no test holds the testbench's P1dB to one.

.. |bit90.l1_ph| replace:: 107.93
.. |bit90.k| replace:: 0.1
.. |bit90.l2_ph| replace:: 58.55
.. |bit90.lp_ph| replace:: 60
.. |bit90.m1_w_um| replace:: 40
.. |bit90.m1_ng| replace:: 20
.. |bit90.m1_wf_um| replace:: 2
.. |bit90.m1_l_um| replace:: 0.13
.. |bit90.m1_rows| replace:: 1
.. |bit90.m2_w_um| replace:: 15.04
.. |bit90.m2_ng| replace:: 8
.. |bit90.m2_wf_um| replace:: 1.88
.. |bit90.m2_l_um| replace:: 0.13
.. |bit90.m2_rows| replace:: 1
.. |bit90.m3_w_um| replace:: 80
.. |bit90.m3_ng| replace:: 40
.. |bit90.m3_wf_um| replace:: 2
.. |bit90.m3_l_um| replace:: 0.13
.. |bit90.m3_rows| replace:: 1
.. |bit90.c2_mim_ff| replace:: 34.29
.. |bit90.c2_mim_w_um| replace:: 4.73
.. |bit90.c3_mims| replace:: 1
.. |bit90.c3_mim_ff| replace:: 36.89
.. |bit90.c3_mim_w_um| replace:: 4.91
.. |bit90.rb_w_um| replace:: 0.5
.. |bit90.rb_l_um| replace:: 19.42
.. |bit90.mn_w_um| replace:: 0.3
.. |bit90.mp_w_um| replace:: 0.5
.. |bit90.mn_l_um| replace:: 0.13
