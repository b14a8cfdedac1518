Corner crossings
================

bit90 is signed off at the three corners of its specification. Besides tt, each corner takes the same side of every range: ss_hot is slow, hot and at low supply with the passives at wcs, and ff_cold is fast, cold and at high supply with the passives at bcs. The ranges also allow combinations in which these quantities move against each other, and four of them are run outside CI as crossings, on the extracted netlist with the sp testbench of the sign-off.

.. list-table:: Crossings
   :header-rows: 1

   * - corner
     - transistors
     - temperature (C)
     - VDD (V)
     - res, cap
   * - ss_cold
     - ss
     - -40
     - 1.08
     - wcs
   * - ff_hot_low
     - ff
     - 125
     - 1.08
     - bcs
   * - ss_hot_rc_bcs
     - ss
     - 125
     - 1.08
     - bcs
   * - ff_cold_rc_wcs
     - ff
     - -40
     - 1.32
     - wcs

ss_cold and ff_hot_low keep the passives of ss_hot and ff_cold and swap the temperature, and ff_hot_low also takes the low supply. ss_hot_rc_bcs and ff_cold_rc_wcs keep the transistors, temperature and supply of ss_hot and ff_cold and take the opposite passive corner.

The crossings are corners of their own configuration, ``signoff/bit90_crossings.toml``. It includes the locked specification, so every row and limit is the sign-off's, and repeats the library, SPICE and sp testbench entries of ``signoff/bit90.toml``, which must be kept in step with it. It has no dc or P1dB testbench, so only the sp rows are run at the crossings:

.. code-block:: sh

   signoff sim signoff/bit90_crossings.toml sp \
       --corner tt,ss_hot,ff_cold,ss_cold,ff_hot_low,ss_hot_rc_bcs,ff_cold_rc_wcs \
       --samples 0 -j 7 --out RUNDIR

Figures
-------

The table gives one run of the command above on the committed sizes and layout, with the corners of the specification in the same run.

.. list-table:: sp figures over 57 to 64 GHz, extracted netlist
   :header-rows: 1

   * - corner
     - phase_min (deg)
     - phase_max (deg)
     - insertion loss (dB)
     - return loss in (dB)
     - return loss out (dB)
   * - limit
     - at least 84
     - at most 96
     - at most 5
     - at least 10
     - at least 10
   * - tt
     - 90.15
     - 91.47
     - 3.13
     - 16.10
     - 16.64
   * - ss_hot
     - 85.60
     - 86.63
     - 4.00
     - 13.26
     - 13.79
   * - ff_cold
     - 90.32
     - 93.22
     - 2.86
     - 18.07
     - 17.57
   * - ss_cold
     - 89.77
     - 90.39
     - 3.53
     - 14.48
     - 14.98
   * - ff_hot_low
     - 87.91
     - 88.90
     - 3.62
     - 18.12
     - 18.18
   * - ss_hot_rc_bcs
     - 85.27
     - 85.66
     - 3.70
     - 15.36
     - 16.13
   * - ff_cold_rc_wcs
     - 93.18
     - 95.04
     - 3.00
     - 15.94
     - 16.32

Every row is met at every crossing. The least margins are 1.27 deg on phase_min (ss_hot_rc_bcs), 0.96 deg on phase_max (ff_cold_rc_wcs), 1.00 dB on insertion loss (ss_hot) and 3.26 dB on return loss (ss_hot). Over the seven corners the relative phase spans 85.27 to 95.04 deg.

Mending the design
------------------

The design point that the first study chose (W1 40 um, W2 15 um, W3 120 um, 60 pH port coils, k = 0.1) met every row at the three corners of the specification, but not at two crossings. On one run of the command above it gave 82.12 to 83.95 deg at ss_hot_rc_bcs, missing phase_min by 1.88 deg, and 94.66 to 98.24 deg at ff_cold_rc_wcs, missing phase_max by 2.24 deg, while ss_cold and ff_hot_low met every row. Over seven runs the misses ranged from 1.77 to 1.99 deg and from 2.00 to 2.49 deg.

The relative phase follows the MIMs. Between ss_hot and ss_hot_rc_bcs only res and cap change, and the phase fell by about 5 deg, and between ff_cold and ff_cold_rc_wcs it rose by about 6 deg. With the same passives, the transistors, temperature and supply of ss_hot put the phase about 6 deg below those of ff_cold, so in the corners of the specification the MIMs offset much of the transistor shift, and at the two rc crossings the two add.

The lossy model of the sizer holds both effects, because it scales the MIMs by the cap corner and the switches by the transistor corner. A scan of 72 points of the model with the rc crossings among its corners, not committed, found the phase over five corners narrowest with M3 at 80 um, where the capacitance at X depends less on the MIM. Seven points from that scan, the first study's point among them, were then run on the extracted netlist at all seven corners by

.. code-block:: sh

   tclsh study/bit90.tcl extract study/crossing_points.txt study/crossings.txt 7 \
       signoff/bit90_crossings.toml tt,ss_hot,ff_cold,ss_cold,ff_hot_low,ss_hot_rc_bcs,ff_cold_rc_wcs

which centres each point's target over the seven corners and writes ``study/crossings.txt``. Five points met every row at every corner. The point with W1 = 40 um, W2 = 15 um, W3 = 80 um and 60 pH port coils was taken, with its target moved to 94.74 deg, because it keeps the most margin at the corners of the specification: 1.5 deg on phase_min, 2.8 deg on phase_max, 1.0 dB on insertion loss and 3.1 dB on return loss in that run. Each of the other four keeps at most 1.1 deg on phase_max, or at most 0.7 deg on phase_min, or at most 0.5 dB on return loss or insertion loss. The first study's point, run in the same way, still missed both rc crossings. The design notes (``doc/design.rst``) give the chosen point's sizes and sign-off figures.

Note that Magic's extraction joins some nodes differently from run to run. On the chosen point, eight runs of the three corners moved phase_min by at most 0.10 deg and phase_max by at most 0.13 deg.
