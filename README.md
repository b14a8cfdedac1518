# GIEPS

GIEPS sizes switched passive phase-shifter bits for 57 to 64 GHz on IHP SG13G2. The sizer is a Tcl package (`sizer/`, command `bin/gieps`) that turns a bit's requirement into element values with the closed-form equations of "A 57-to-64-GHz 0.094-mm² 5-bit Passive Phase Shifter in 65-nm CMOS", maps them onto sg13_lv_nmos switches, cap_cmim capacitors and rppd gate resistors with device figures measured on the kit, and writes the schematic and the sizes that the Magic layout reads. Every figure reported for a block comes from ngspice runs on the netlist extracted from its layout.

The first block is bit90, the cross-coupled bridged-T 0/90 deg bit. Its coils are not laid out. The testbenches place them around the signed-off cell as lumped models with a Q of 15 (`models/lumped.lib`), together with the inductance of the port segments of the cell's drawn routes.

## Commands

    make          # sizes bit90, builds its views and prints the tt figures of its sp bench
    make test     # the Tcl suite, the views and a whole sign-off, then the open items and the verdict

Both commands do all the set-up on a fresh machine that has the tools below. `.ci/run` installs the system packages that are missing and calls `make test`, whose last line is the sign-off's verdict.

| command | result |
|---|---|
| `bin/gieps size bit90` | element values and device sizes in `build/sizes/bit90.tcl` |
| `bin/gieps size rtps3` | the design mode of the 3-bit reflective bit: its total phase, element values and device sizes in `build/sizes/rtps3.tcl` |
| `bin/gieps size BLOCK --design FILE --out DIR` | sizes a variant of the requirement, FILE, into `DIR/BLOCK.tcl` and leaves `design/` and `build/sizes/` as they are (`--design` needs `--out`, and DIR may be neither the requirement's own file nor any folder of `design/`) |
| `bin/gieps bridged-t --phase-deg P --f0-ghz F --c1-ff C --k K` | one point of the bridged-T equations |
| `bin/gieps reflective --lt-ph L --total-deg T --ratio R --bits N --f0-ghz F` | one point of the reflective-load equations |
| `bin/gieps table 1`, `bin/gieps table 2` | the paper's Tables I and II recomputed beside the printed values, under a header line that names the columns |
| `bin/gieps netlist bit90` | `build/cells/bit90.spice` and the coil and wiring values in `build/models/bit90.spice`, from the committed `design/sizes/bit90.tcl` |
| `bin/gieps inductance bit90` | the series inductance and resistance at 60 GHz from each pin of bit90 to its devices, from the drawn routes in `build/layout/bit90.routes` (the partial inductance of every bar and its mutual terms with the parallel bars of its net), with X and VSS also through M3 alone and through C3 alone, beside the bench's port sum and the inner sum of each net from `build/models/bit90.spice` |
| `bin/gieps figures sp DIR`, `bin/gieps figures p1db DIR` | the figures of one testbench at one corner from the data files in its run folder (for example `build/signoff/bit90/spec/sp/tt` after `make test`) |
| `bin/gieps help` | the usage (also `--help` and `-h`) |
| `make kit` | measures the device figures and rewrites `design/kit.tcl` |
| `bin/gieps backannotate bit90 DIR` | writes the wiring of an extracted netlist (`DIR/netlists/bit90.spice`, from `signoff run signoff/bit90.toml --only pex --out DIR`) into the extraction pass of `design/bit90.tcl` |
| `make annotate` | the extraction pass: size, views, extraction and back-annotation, at most three passes, failing if the wiring still moves |
| `make study` | the design study of bit90, on the lossy model and then on the extracted netlist, into `study/model.txt` and `study/extracted.txt` |
| `tclsh study/inner.tcl RUNDIR OUTDIR [spread\|lumped]` | the sp figures with the route inductance inside the cell added to the extracted netlist of a `signoff sim` run, into `OUTDIR/table.txt`. `spread` (the default) shares each net's inner sum among its resistors in proportion to their resistance, and `lumped` places it as one inductor at the net's port, which is a bound, and also runs each net alone |
| `tclsh study/sensitivity.tcl OUTFILE JOBS RUNDIR...` | the phase sensitivity of every key of the extraction pass, each stepped alone on the extracted netlists of `signoff sim signoff/bit90.toml sp --corner tt,ss_hot,ff_cold --samples 0` runs (RUNDIR), into OUTFILE; `study/sensitivity.txt` holds the one that sets the pass's tolerances, outside CI |
| `tclsh tests/faults/generate.tcl` | the planted faults of the sign-off, from the committed sizes and bench |
| `signoff sim signoff/bit90_crossings.toml sp --corner ss_cold,ff_hot_low,ss_hot_rc_bcs,ff_cold_rc_wcs --samples 0 --out DIR` | the sp figures at the corner crossings ("Corner crossings"), outside CI |
| `tclsh study/layout_range.tcl study/layout_range_points.txt study/layout_range.txt` | draws each point of the points file (changes of the committed sizes) in a copy of the tree and judges it with the sign-off's DRC and LVS, outside CI |
| `tclsh doc/runs/record.tcl signoff`, `repeat`, `crossings`, `inner`, `model`, `pins` | runs the whole sign-off, eight sp runs at the three corners, the corner crossings, the inner route inductance study, the schematic beside the sizer's lossy model, or the specification's rows with the pin inductances of `bin/gieps inductance bit90` in a scratch models file, in `build/runs/`, and writes `doc/runs/KIND.txt` with the command, its figures and the hash of every file that fixes them. The documents quote bit90's run figures from these records only, and the suite fails when a record was made on other contents of those files, so rerun the kind that it names after a change |
| `make em` | the Palace field solves at 60 GHz, each on a ladder of mesh sizes with the change of the last refinement: two Metal5 bars of 20 by 2 um joined at one end, at centre spacings of 4, 8 and 16 um, into `em/bars.txt`, and the metal of bit90's nets X and VSS cut from `build/gds/bit90.gds` with XM3's channels shorted or with C3's plates joined, into `em/bit90.txt`, outside CI. The suite holds the bars to the closed form within 15 % and fails with "field solve stale, run make em" when a structure drawn today differs from the committed one |
| `make plots [RUN=DIR]` | rewrites the datasheet's plots, `doc/plots/bit90_*.png`, from the sp runs at tt, ss_hot and ff_cold of a sign-off whose `--out` folder is DIR (by default `build/signoff/bit90`, that of `make test`; the committed plots are of `RUN=build/runs/signoff`, the recorded sign-off); needs gnuplot |

Files and folders given to `bin/gieps` are taken from the current directory. Every value of `design/sizes/bit90.tcl` that the netlist and the layout read is checked before either writes anything: a number in the one decimal form that every reader of the project takes, every width, length and side on the 10 nm grid on which the kit's generators draw, and each within the range that the layout draws clean in DRC and LVS ("bit90 design", section Layout range). The sizer checks its own output against the same rules. `design/sizes/BLOCK.tcl` is the committed copy of the sizer's output, and every later step reads it. After a change to the requirement, the device figures or the sizer, copy `build/sizes/BLOCK.tcl` over it, or for bit90 run `make annotate`, which also brings the wiring up to date. The sign-off compares the committed and the built file, and its planted faults patch the committed sizes, so regenerate them after any change. A document quotes a value of a sizes file only through a reStructuredText substitution named after its block and key (`|rtps3.total_deg|`, defined at the end of the document), and the suite compares each one with the committed file, so a resize that leaves a document behind fails it. rtps3 is sized but not laid out yet. The equations, the design mode and the deviations from the paper's tables are described in "Sizer" (`doc/sizer.rst`). bit90's datasheet is "bit90 datasheet" (`doc/bit90.rst`), its design notes "bit90 design" (`doc/design.rst`), its corner crossings "Corner crossings" (`doc/corners.rst`), and the reviews of its architecture "Design review" (`doc/design_review.rst`).

## Run folders

`make` leaves its sp run at tt in `build/signoff/bit90_tt`, and `make test` (like `make signoff`) leaves its sign-off in `build/signoff/bit90`. Each run keeps the data files of every bench and corner in `RUN/spec/BENCH/CORNER`, where RUN is the `--out` folder of the `signoff run` or `signoff sim`. The sp testbench writes these files:

| file in `RUN/spec/sp/CORNER` | contents |
|---|---|
| `sp_d0.txt`, `sp_d1.txt` | S21, S11 and S22 of each state over 57 to 64 GHz, read by `bin/gieps figures sp` and `make plots` |
| `bit90_d0.s2p`, `bit90_d1.s2p` | the S-parameters of each state as Touchstone files (50 ohm) |

After `make`, `bin/gieps figures sp build/signoff/bit90_tt/spec/sp/tt` gives the tt figures again. After `make test`, the folder is `build/signoff/bit90/spec/sp/CORNER` for tt, ss_hot and ff_cold. `make plots` reads all three corners, so it needs a sign-off run, by default that of `make test`. The tt run of `make` is not enough, and `make plots` stops on it with "no sp run at ss_hot".

## Listed misses

The Tcl suite prints a `MISS` line for each case that fails and is kept as a known miss, with its reason, before its count line (`N passed, N failed`). A listed miss does not fail the suite, and a listed case that starts to pass does, until its line is taken out. The cases and their reasons are listed in `tests/misses`. They are entries of the paper's Tables I and II that the equations do not reproduce ("Sizer", section The paper's tables), changes of bit90's sizes from the reviews' random draws that no row of the specification can see ("Design review", section Random draws of the reviews), and `inner_lumped_phase_within_1_deg`.

That last case is not a figure of the signed-off cell. It adds the route inductance inside the cell, which the rc extraction does not give, to the extracted netlist with each net's whole inner sum lumped at its port. This is a bound from above, so the phase that it gives is the bound's, not the bit's. The bound's figures are given in "bit90 design", section Route inductance inside the cell, and the bit's own in "bit90 datasheet", section Specification. The next step computes that inductance from the drawn geometry and replaces the bound with the extraction.

## Tools

The project needs ngspice, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), tclsh 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of the machine, which judges DRC, LVS, extraction, the specification over corners and Monte Carlo, the committed views and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed, with its reason, in `signoff/pending`.

`make plots` also needs gnuplot with its pngcairo terminal. Neither `make test` nor `.ci/run` runs it.

`make em` installs the pinned versions of Palace (`palace-solver`), gmsh and gds2palace of `em/requirements.txt` from PyPI into `build/em/venv`. gdspy, which gds2palace needs, is built from source, so `make em` also needs a C++ compiler and the headers of the Python that makes the environment (`$PYTHON_EXE`). Neither `make test` nor `.ci/run` runs it.

The specification is `signoff/bit90.limits.toml`, a locked copy that the project never edits.

`signoff/pending` holds a row for each block that is planned but not built, with its reason. None of them names bit90, so none covers an item of bit90's sign-off. `rtps3:*` stands for the 3-bit reflective bit, which is sized but has no cell, layout, coupler model, benches or sign-off configuration yet. `cascade5:*` stands for the full 5-bit cascade, and `vga:*` for the VGA on npn13G2 transistors that corrects gain error. Both are planned for the next release.

## Sign convention

The relative phase of every block is the phase of S21 in the selected state minus its phase in the reference state. For bit90, D = 1 turns M1 and M2 on and M3 off, and leads D = 0 by about 90 deg. A rising phase word therefore advances the phase in every block.
