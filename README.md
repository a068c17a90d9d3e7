# KILDA

KILDA sizes, draws and signs off a PMOS low-dropout regulator on IHP SG13G2.
It is written in Tcl and drives ngspice, Magic and the kit's KLayout decks.
The first product is one LDO (vin 3.0 V to 3.6 V, vout 1.2 V, 1 mA to 50 mA,
−40 C to 85 C) that feeds a VCO from a rail with switching ripple on it. The
next release adds the npn13G2 bandgap that feeds its reference.

The specification is `signoff/ldo.limits.toml`, a locked copy that is never
edited here. What is not built or not met yet is listed in `signoff/pending`.

## Quick start

With the PDK under `$PDK_ROOT` and a Python with KLayout's module in
`$PYTHON_EXE`, two commands build and check the design from a clean clone:

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk PYTHON_EXE=/opt/eda/bin/python3
    make                   # gm/ID tables, sizes, layouts and schematics into build/
    tclsh tests/run.tcl    # the unit tests, on what make built

`make` prints each step and ends with one line:

    make views: 14 cells drawn in build/layout and build/gds, schematics in build/cells, build/design/ldo.sizes.tcl holds the committed sizes

The tests print the cases that fail, if any, and end with a line such as
`769 passed, 0 failed`. `make test` runs both in turn.

| command | wall time | what runs |
|---|---|---|
| `make` | 74 s | gm/ID tables (24 s), sizer (45 s, rules checked after 14 s), tilers and netlists |
| `tclsh tests/run.tcl` | 99 s | 27 test files, each in its own tclsh |

The times are from a clean clone of eabf10d on the 8-core machine, with an
empty HOME, run as `taskset -c 0,1 make` and then
`taskset -c 0,1 tclsh tests/run.tcl`, that is, on two cores as CI runs. Both
are serial, so one core was busy at a time. `signoff run signoff/ldo.toml`
and `make check` take far longer (the CI budget is at the end).

## Status

The pass device is drawn and signed off for DRC, LVS and extraction:
`ldo_pass`, 280 fingers of sg13_hv_pmos (W = 200 um, L = 0.5 um, the
shortest length the process specification rates for 3.3 V), one hand-drawn
finger (`layout/leaf/pass_finger.mag`) tiled by `layout/pass_array.tcl` from
the finger count in `design/ldo.sizes.tcl`. Every other device exists in a
checked layout too: three more hand-drawn leaves (an input-pair unit, a cmim
unit and an rppd unit with its dummy) are tiled into the common-centroid
input pair, the four capacitor arrays and the three resistor strings, and the
analog core (bias, adaptive bias, amplifier, gate buffer with clamp and
keeper) is drawn from the sizes by our own MOS script, each sub-block in the
guard rings that `signoff/guard_rings.txt` lists. drc, lvs and pex pass on all
14 cells, the 13 sub-blocks and the top cell (`doc/layout.rst`). `layout/ldo.tcl` places and routes them into the
top cell `ldo`, which signoff checks with drc, lvs and pex and extracts with
wire resistance; from issue 15 on every bench runs on that extracted netlist
at the three corners (`doc/extracted.rst`). The sizer sizes the rest of the
LDO, with no PMOS shorter than 0.5 um and no NMOS shorter than 0.6 um, and
`bin/kilda netlist` types its schematic `cells/ldo.spice` from the sizes. Six
benches (loop, psrr, dc, loadstep, linestep, startup) judge the extracted
block at the three corners in `signoff run`, and at the three sign-off
corners every binding row of the specification is met after extraction: the
worst phase margin is 55.8 degrees (ss_hot, 1 mA, 4.7 uF), the worst loop
gain 82.8 dB and the worst rejection at 10 kHz 69.7 dB (signoff run of issue
37; the schematic's figures beside them are in `doc/extracted.rst`). The
phase margin misses at the crossing corners that `signoff/pending` lists
(`doc/crossings.rst`). From issue 15 `signoff run`
ends SIGNOFF PASS: every check it makes passes on the extracted block. The
project's own open rows in `signoff/pending` (the two spec faults, the
hand-over views, the bandgap and the studies) still stand, so no release is
cut. `make check` also runs the layout check (`bin/kilda layout-check`,
`doc/layout.rst`), and signoff's faults check holds the guard_ring and
kelvin_route faults to it on every run. The pass device is described in
`doc/pass_sizing.rst`, the sizer in `doc/sizer.rst`, the choice to reference
the amplifier output and the follower's drain to vin in
`doc/reference_vin.rst`, and the review findings of the plan are tracked in
`doc/design_review.rst`.

## gm/ID tables

`bin/kilda gmid` (kilda/gmid.tcl) writes one ngspice control script per
corner, which reads `cornerMOShv.lib` once and sweeps sg13_hv_pmos and
sg13_hv_nmos (W = 10 um) over eight lengths from the kit minimum to 4 um
(among them the rated 0.5 um for PMOS and 0.6 um for NMOS),
|VGS| from 0 to 3.3 V in 50 mV steps and |VDS| of 0.3, 1.2 and 2.4 V, with VSB
= 0. The corners are tt at 25 C, ss at 85 C and ff at −40 C. Each row holds
gm/ID, ID/W, gm/gds, Cgg/W, Cgs/W and Cgd/W at its VGS, with the overlap
capacitances (PSP's cgsol and cgdol) added to the gate capacitances.

The six tables are in `tests/cases/gmid/`, 1,608 rows each and 673 kB in all.
`make gmid` took 24 s for the three corners in series, one ngspice process at
a time (8.4 s, 7.9 s and 7.5 s as `bin/kilda gmid` printed them in the
clean-clone run of the quick start).
`kilda::gmid::lookup` interpolates a table at an L, a VDS and a gm/ID, and
`tests/gmid.test` checks one point of every column against a separate ngspice
operating point at half the table's width, and Cgg against an AC run.

## HBT tables

The bandgap's sizer will read VBE against collector current of one npn13G2
unit (Nx = 1) with collector and base at the same voltage and emitter and bn
on ground. `bin/kilda hbt` (kilda/hbt.tcl) writes one ngspice control script
per corner, which reads `cornerHBT.lib` once (section hbt_typ, hbt_wcs or
hbt_bcs) and steps the temperature from −40 C to 85 C in 5 C steps and IC
from 1 nA to 10 uA at ten points a decade. A unity buffer drives the base from
the collector, so the collector carries exactly the current of the row. Each
row holds VBE, the small-signal resistance dVBE/dIC from an AC run at 1 Hz
(r_ohm) and the base current (ib_a).

The three tables are in `tests/cases/hbt/`, 1,066 rows and 47 kB each. VBE of
wcs is above typ at every row (by 6.1 to 9.7 mV) and bcs below it (by 4.7 to
7.4 mV). The model card states VBE 0.65 to 0.96 V as its valid range, and 637
to 695 rows of each table lie below 0.65 V, the low currents at every
temperature (below 0.5 uA at 25 C in typ) and nearly every current at 85 C.
The second line of each table gives its count.

`make hbt` is part of `make`. It took 2.3 s for the three corners as
`taskset -c 0,1 make hbt` on the change that added the tables (0.74 s, 0.71 s
and 0.68 s as `bin/kilda hbt` printed them). `kilda::hbt::vbe` interpolates a
table linearly in temperature and in log(IC), and `kilda::hbt::ic` is its
inverse. `tests/hbt.test` checks one point of each table, off its grid, against
a separate ngspice run of a diode with collector and base shorted
(`tests/cases/hbt_check.sp`) to within 0.2 mV on VBE. On that change the three
points agreed within 4.2 uV.

## Bandgap

`bin/kilda size --spec signoff/bandgap.limits.toml` sizes the npn13G2
bandgap (`kilda/bandgap.tcl`) from its specification, `design/bandgap.choices.tcl`,
the HBT and gm/ID tables and the kit's rppd and mismatch files, and holds the
LDO's quiescent current at the bandgap's ibias plus the bandgap's own to 50 uA.
`make bandgap-sizes` copies its sizes and `doc/bandgap_sizer_report.txt` into
the repository, and `bin/kilda netlist design/bandgap.sizes.tcl` writes
`cells/bandgap.spice`. One sizing run takes about 39 s. The design, its error
budget and the predictions beside ngspice are in `doc/bandgap.rst`.

`make bandgap-signoff` runs `signoff run signoff/bandgap.toml`, whose op and
tc benches (`benches/bandgap_op.sp`, `benches/bandgap_tc.sp`) judge the
schematic at the five corners of the specification until the block is laid
out, then the stress check of the op runs (every MOS device and every
npn13G2, against |VCE| 1.0 V, VCB 3.8 V and VEB 1.0 V) and `bin/kilda compare`
of the bandgap's predictions at tt, ss_hot and ff_cold. `make check` runs it
after the LDO's checks; it ends SIGNOFF OPEN, with every row of the bandgap
listed in `signoff/pending` as not yet met on a layout. Its faults check
plants `emitter_ratio_one`, which the tc bench catches.

## Sizer

`bin/kilda size` reads the specification through Python's `tomllib`, the
hand-written choices in `design/ldo.choices.tcl` and the gm/ID tables, and
writes the sizes with W, L, finger, unit and tile counts for every block and
the predicted figures at every corner, load and C_out. Its targets come from
the specification: vout is the middle of the vout row, the loads and C_out
are the rows' `at` lists, and the load step runs from the lightest load above
zero to the heaviest. The choices hold only what a designer picks (the
reference, gm/ID, lengths, unit currents, pole ratios). Every size carries its
unit in its name (`comp(r_z_ohm)`, `pass(finger_current_ss_a)`); counts of
fingers, units, tiles and stacks have none. Its report,
`doc/sizer_report.txt`, explains its columns, holds the predictions from the
loop network model, the quiescent current branch by branch, the study of the
lag-lead's return and of Cff and the two planted compensation faults, and ends
with the design, one line a device (type, W, L, fingers, count and current at
tt at the light and heavy load) and the predicted worst figures.

`bin/kilda size` writes into `build/design/` unless it is given a path; `make`
rebuilds there, `make sizes` copies the sizes and the report into the
repository, and signoff's rebuilt check holds the committed files to the
rebuilt ones. Every input is checked before the first operating point is
computed: a TOML error is reported with tomllib's line and column, and a
limit or load that is not a number, a negative load, no load in a row whose
bench needs one, an `at` key other than iload and cout, a phase margin,
rejection or undershoot point that the loop_gain row lacks, a vout row
without both limits, a corner without its temperature, and a choice that is
misspelt, not a number or out of its range are each refused naming the row,
the corner or the choice. So are an output that is a folder, lies under a
file or sits in a read-only folder (`tests/spec.test`, `tests/sizer.test`,
`tests/cli.test`). Every command answers `-h` and `--help` with its usage and
does no work.

The sizer stops with an error naming the block or row when a length choice
is below the process specification's rating, when a pole is below twice the
unity-gain frequency, when the follower has less than 0.3 V across it, when
the quiescent current is above the quiescent row's max, or when a predicted
loop gain, phase margin or PSRR misses its row, unless `--listed PENDING
NAME` is given and PENDING lists the row as `NAME:sizer:ROW` (used by
`make retarget` below). The quiescent current is judged as soon as the sizes
are known, and every rule before the report's studies run, so a failed run
stops early. It writes neither output and leaves what it found in a report
beside the one asked for (`sizer_report.failed.txt` beside
`sizer_report.txt`). The undershoot is an upper bound and is printed as one,
since the loadstep bench decides its row.

The quiescent current is the vin current less the load, branch by branch,
with every copy of the bias network read at its own drain voltage from the
gm/ID tables (`kilda::sizer::supply`). Until issue 24 the sizer took each
mirror ratio as exact and read 6 % low at ff_cold, 1 mA. The pa sink, for
instance, copies the ns diode at 0.6 V from about 2.9 V and carries a fifth
more. The loop network still takes the exact ratios, so the sizes did not
change. `make quiescent` holds the prediction at ff_cold, 1 mA to the dc
bench on the committed schematic within 2 %, and `tests/quiescent.test`
runs the same point with ngspice.

| dc bench on the schematic | 0 mA | 1 mA | 10 mA | 50 mA |
|---|---|---|---|---|
| tt | 28.69 uA (+1.0 %) | 40.45 uA (+0.3 %) | | |
| ss_hot | 28.11 uA (+1.1 %) | 39.38 uA (+0.5 %) | | |
| ff_cold | 29.41 uA (+1.0 %) | 42.07 uA (−0.0 %) | 142.5 uA (−0.9 %) | 553.7 uA (−0.8 %) |

The bracket is the prediction's difference from the bench. The figures are
from `signoff sim signoff/ldo.toml dc --corner CORNER --schematic --samples
0 --at iload=...` on the working tree of issue 24 (the sizes of 51c4cd0).

One run of `bin/kilda size` on eabf10d takes 45 s on one core, and the rules
are checked after 14 s. The report's studies take the rest. The same run on
9633aa6 took 91 s (both timed with `/usr/bin/time bin/kilda size` on the
8-core machine, one after the other, in issue 24). The network model now solves
its matrix on real and imaginary arrays and stops its frequency sweep at the
first crossing of the unity loop gain, which give the same figures to the
last bit. The design and its figures are described in `doc/sizer.rst`,
`doc/lag_return.rst` and `doc/reference_vin.rst`.

## Sizing a design of your own

1. Write the specification in the form of `signoff/ldo.limits.toml`: the
   corners, a vout row with min and max, and the loop, rejection, undershoot
   and quiescent rows with their limits and `at` lists of iload and cout.
2. Copy `design/ldo.choices.tcl` and change what you want to choose
   differently; vout and the loads are not choices.
3. Run `bin/kilda size --spec SPEC --choices CHOICES build/mine/ldo.sizes.tcl`.
   The report beside it names every row the sizes miss, and ends with the
   design and the predicted worst figures.
4. Write the pass array, the schematic and the benches' parameters:

       tclsh cells/ldo_pass.tcl build/mine/ldo.sizes.tcl build/mine/ldo_pass.spice
       bin/kilda netlist build/mine/ldo.sizes.tcl build/mine/ldo.spice
       bin/kilda params build/mine/ldo.sizes.tcl build/mine/ldo_params.spice

5. Draw the layout. Every tiler and `layout/ldo.tcl` read the sizes from
   `KILDA_SIZES` and write into `KILDA_LAYOUT`, and the input pair must be
   drawn before the amplifier, which places it:

       export KILDA_SIZES=build/mine/ldo.sizes.tcl KILDA_LAYOUT=build/mine/layout
       MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"
       mkdir -p build/mine/layout build/mine/gds
       for tiler in pass_array input_pair bias adapt amp buffer; do $MAGIC layout/$tiler.tcl < /dev/null; done
       for cell in ldo_cc ldo_cff ldo_cfilter ldo_cbypass; do KILDA_CELL=$cell $MAGIC layout/cap_array.tcl < /dev/null; done
       for cell in ldo_rz ldo_rfilter ldo_divider; do KILDA_CELL=$cell $MAGIC layout/resistor_string.tcl < /dev/null; done
       $MAGIC layout/ldo.tcl < /dev/null
       for cell in ldo_rz ldo_rfilter ldo_divider ldo; do
           $PYTHON_EXE layout/gds.py build/mine/layout/$cell.gds build/mine/gds/$cell.gds
       done

   Each tool's last line names its cell and size. `build/mine/gds/ldo.gds`
   is the block with EXTBlock over its rppd bodies.
6. Run the benches with `signoff sim` on a configuration such as this
   `build/mine/ldo.toml`, with your specification copied to
   `build/mine/ldo.limits.toml`:

       include = "build/mine/ldo.limits.toml"

       [library]
       cells = ["ldo_pass", "ldo"]
       mag_path = ["layout/leaf", "build/mine/layout"]

       [[cell]]
       name = "ldo_pass"
       layout = "build/mine/layout/ldo_pass.mag"
       schematic = "build/mine/ldo_pass.spice"
       ports = "vin gate vout vss"

       [[cell]]
       name = "ldo"
       layout = "build/mine/gds/ldo.gds"
       schematic = "build/mine/ldo.spice"
       ports = "vin vss vout vsense vref ibias"
       parasitics = "rc"

       [spice]
       include = ["build/mine/ldo_params.spice"]

       [[bench]]
       name = "loop"
       deck = "benches/loop.sp"
       post = "bin/kilda nodeset-guard"

       [[bench]]
       name = "psrr"
       deck = "benches/psrr.sp"
       post = "bin/kilda nodeset-guard"

       [[bench]]
       name = "dc"
       deck = "benches/dc.sp"
       post = "bin/kilda nodeset-guard"

       [[bench]]
       name = "loadstep"
       deck = "benches/loadstep.sp"
       post = "bin/kilda stress"
       minutes = 2

       [[bench]]
       name = "linestep"
       deck = "benches/linestep.sp"
       post = "bin/kilda stress"
       minutes = 2

       [[bench]]
       name = "startup"
       deck = "benches/startup.sp"
       post = "bin/kilda stress"
       minutes = 5

   For example, `signoff sim build/mine/ldo.toml dc --corner ff_cold
   --schematic --samples 0 --at iload=1m` runs one point on the schematic in
   a few seconds, and `bin/kilda quiescent build/mine/ldo.sizes.tcl
   build/mine/sim/spec/dc/ff_cold_iload_1m/run.log ff_cold 1m` (with `--out
   build/mine/sim`) holds the sizer's quiescent current to it. Without
   `--schematic`, signoff extracts `ldo` from its GDS with wire resistance
   first, which takes minutes.

We ran steps 4 to 6 in issue 24 with the sizes of `make retarget`: every
tool finished, `signoff validate build/mine/ldo.toml` accepted the
configuration, and the dc point on the schematic gave 40.40 uA against the
sizer's 40.52 uA. We did not run the extracted benches on that layout.

`make retarget` does exactly this for the second specification in
`tests/cases/spec/ldo_1v8.limits.toml`, which has every row of ours but vout
at 1.8 V (beta = 1/3), with the committed choices and no hand edit. The
sizer divides with 24 rppd units over 12 and meets every row it predicts,
with 0.45 degrees to spare on the phase margin (45.45 degrees at ff_cold,
50 mA, 1 uF). In issue 12, before the input pair was rounded to whole units
of its leaf, that margin was 44.11 degrees and stood in `signoff/pending` as
`retarget:sizer:phase_margin`; the sizer fails a run whose listed miss is met,
which is how the row was found stale. It then runs
the dc bench at 1 mA and 50 mA and the loop bench at 50 mA with 1 uF at tt on
the schematic, and fails unless the vout, loop gain and phase margin rows are
met there. `.ci/run` runs it as part of `make check`.

| figure, tt | 1.8 V design | row |
|---|---|---|
| vout at 1 mA | 1.7999 V | 1.746 V to 1.854 V |
| vout at 50 mA | 1.7998 V | 1.746 V to 1.854 V |
| quiescent current at 1 mA | 38.9 uA | 50 uA max |
| loop gain at 50 mA, 1 uF | 89.53 dB | 70 dB min |
| phase margin at 50 mA, 1 uF | 58.22 degrees | 45 degrees min |
| unity-gain frequency at 50 mA, 1 uF | 864 kHz | (stretch, 3 MHz) |

The figures are from `make retarget` on the working tree of issue 13 before
its commit, and `make retarget` on the working tree of issue 24 gave the same.

## Layout

| cell | tiler | leaf | layout that signoff reads |
|---|---|---|---|
| ldo_pass | `layout/pass_array.tcl` | `pass_finger.mag` | `build/layout/ldo_pass.mag` |
| ldo_input_pair | `layout/input_pair.tcl` | `input_unit.mag` | `build/layout/ldo_input_pair.mag` |
| ldo_cc, ldo_cff, ldo_cfilter, ldo_cbypass | `layout/cap_array.tcl` (`KILDA_CELL`) | `cmim_unit.mag` | `build/layout/CELL.mag` |
| ldo_rz, ldo_rfilter, ldo_divider | `layout/resistor_string.tcl` (`KILDA_CELL`) | `rppd_unit.mag`, `rppd_dummy.mag` | `build/gds/CELL.gds`, from `layout/gds.py` |
| ldo_bias, ldo_adapt, ldo_amp, ldo_buffer | `layout/bias.tcl`, `adapt.tcl`, `amp.tcl`, `buffer.tcl` | `mos_device` of `layout/mos.tcl` (ldo_amp also places ldo_input_pair) | `build/layout/CELL.mag` |
| ldo | `layout/ldo.tcl` | the sub-block cells | `build/gds/ldo.gds`, from `layout/gds.py` |

Each tiler reads its counts from `design/ldo.sizes.tcl` (or `KILDA_SIZES`),
writes into `build/layout/` (or `KILDA_LAYOUT`) and reads its rings from
`signoff/guard_rings.txt`, and refuses a missing, zero, negative or non-whole
count, a leaf whose drawn size differs from the sizes and a ring table that
lacks a ring its cell needs. `layout/lib.tcl` holds the procs they share (rings of well and
substrate ties, straps, labels, refusals). Magic writes rppd without EXTBlock
(111/0), so `layout/gds.py`, run with `$PYTHON_EXE` (a Python with KLayout's
module), adds it over every rppd body of the strings' GDS and fails unless
every body is covered. Each sub-block's schematic comes from `bin/kilda block`
with the device lines of the flat `cells/ldo.spice`.

In the CI run of 0051e54 (issue 15, two cores) the drc, lvs and pex groups of
`signoff run` took 240 s, 247 s and 501 s for all 14 cells, most of the pex
time in the top cell with wire resistance. One cell at a time (a
configuration each, two cores), every sub-block drawn in issues 13 and 14
took 6.8 s to 11.5 s of drc and under 2 s of lvs and of pex; the table is in
`doc/layout.rst`. The pins of the block are listed there too.

## Schematic and benches

`bin/kilda netlist` (kilda/netlist.tcl) writes `cells/ldo.spice` from
`design/ldo.sizes.tcl`: subcircuit `ldo` with ports vin, vss, vout, vsense,
vref, ibias, built of kit devices only (sg13_hv_pmos, sg13_hv_nmos, rppd,
cap_cmim) and the pass array, one instance per unit and no `m=`. `make`
rebuilds it into `build/cells/`, and signoff's rebuilt check holds the
committed file to it.

The benches in `benches/` take `{vdd}`, `{iload}` and `{cout}` from the rows,
and everything else from `cells/ldo_params.spice`, which `bin/kilda params`
writes from the sizes and signoff includes through `spice.include`: the
target vout, the reference voltage and current, the light load and the load
step, the highest vin, the ESR and ESL of C_out (10 mOhm and 0.5 nH, from the
choices) and the `.nodeset` estimates. No deck holds the output voltage or
the load step as a number (`params-no-literal` in `tests/params.test`). The
load is a resistor of vout_target / iload.

| bench | runs | prints |
|---|---|---|
| `loop.sp` | Tian probe between vout and vsense, a voltage and a current AC run | `gain_db` at 1 Hz, `ugf_hz`, `pm_deg` |
| `psrr.sp` | AC from vin, plus the two Tian runs for the unity-gain frequency | `psrr10k_db`, `psrr1m_db`, `dip_db` |
| `dc.sp` | operating point, ammeters on the output and sense pins, no load at 0 mA | `iq_ua`, `ground_ua`, `vout_v` |
| `loadstep.sp` | light to heavy load and back (1 mA to 50 mA), 1 us edges, 60 us | `undershoot_mv`, `overshoot_mv` |
| `linestep.sp` | vin steps of 0.3 V in 1 us inside 3.0 V to 3.6 V, 60 us | `line_mv` |
| `startup.sp` | vin ramp from 0 V in 10 us, one of nine orders of vin, ibias and vref a run (signoff runs order 0) | `startup_us`, `startup_overshoot_mv` |

The three transient benches also print the largest |VDS|, |VGS|, |VGD| and
|VGB| over the run from their post step `bin/kilda stress`, once for the pass
device (`pass_vds_max_v` and so on) and once for every other hv device
(`vds_max_v` and so on). After sign-off, `make check` runs our own checks on
the signoff run: `bin/kilda stress-check` holds those figures to the process
specification's 3.3 V and every hv device to the gate length that the rating
assumes (0.5 um PMOS, 0.6 um NMOS), `bin/kilda undershoot` compares the sizer's undershoot
prediction with the loadstep bench and fails on a ratio beyond 2, and `make
compare` (below) does the same for the loop figures. Each fails unless its
miss is listed in `signoff/pending`, except a short gate, which no row
covers. The benches, their
results, the design changes they forced and the stress findings are in
`doc/transient.rst`.

Each bench holds a `.nodeset` for the operating point: at −40 C ngspice's
gmin and source stepping do not converge on this netlist without it. Its
voltages are the sizer's estimates at the coldest corner and the light load
(`node(...)` in the sizes), each within 0.1 V of the schematic's operating
point at ff, −40 C and 1 mA (`nodeset-estimates` in `tests/ldo_netlist.test`).
The point it reaches at tt, −40 C and 1 mA is within 0.2 uA and 0.5 mV of a
`dc temp` continuation from 25 C (`nodeset-equals-continuation`).
ngspice only warns when a `.nodeset` names a net that the circuit does not
have (`Warning : Nodeset on non-existent node - xdut.gate, ignored`) and then
runs the operating point without it. Every bench therefore has `bin/kilda
nodeset-guard` as its post step (the transient benches' `bin/kilda stress`
runs it first), which exits 1 when the run's `run.log` holds that warning, and
signoff then keeps no figure of the run.
`tests/cases/tian_check.sp` checks the Tian computation on an ideal two-pole
loop against the same loop broken with a 1 GH inductor and a 1 GF capacitor
(`tian-against-lc` in `tests/ldo_netlist.test`).

`make sweep` runs every bench at every load and C_out at the three corners
on the extracted block, with the start-up bench in all nine orders of vin,
ibias and vref (`make sweep SWEEP_ON=schematic` runs it on the schematic),
and `make review` the runs that `doc/design_review.rst` names. Both keep a
run only when `bin/kilda points` finds every point asked for printed with
numbers. `doc/sweep_schematic.txt` holds the points of one `make -j3 sweep`
of issue 13 on the schematic, which took 6 min 17 s on six cores (timed with
`time`). `doc/sweep_extracted.txt` holds those of the sweep on the extracted
block of issue 33, which took 86 min 41 s on six cores beside a CI run on
two, with all 162 start-up runs finished (`doc/extracted.rst`).

## Monte Carlo and crossing corners

`make mc` runs the rows of the specification that carry `samples` (now
vout_mismatch, dc at 1 mA and 50 mA) at tt for `N` samples (300 by default)
of the draw `SEED` (31847, not signoff's own), with `JOBS` ngspice runs at
a time (2). Like `make sweep`, it runs on the netlist of one `signoff
extract` (`build/extracted/ldo.spice`), and `MC_ON=schematic` runs the
schematic. `bin/kilda mc` then reads the run's `spec/values.csv` and prints
for every figure (row and point) the sample count, least, greatest, mean and
sigma, where sigma is the sample standard deviation (n − 1), as in
signoff's own spread. It prints every sample that misses its row or gives no
value, and fails on one that `signoff/pending` does not list as
`mc:ROW:POINT:SAMPLE`. signoff writes no line of a row into `values.csv`
once one of its runs gives no value, so such a row is read sample by sample
from the run folders.

`make crossings` adds the six crossing corners of
`signoff/ldo_crossings.corners.toml` to a copy of `signoff/ldo.toml` in
`build/crossings/` and runs the loop, psrr and dc benches at their rows' own
points there, on the extracted netlist (`CROSSINGS_ON=schematic` for the
schematic). They stay out of `signoff/ldo.toml` because CI would run every
row at them.

| corner | process | vin | temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 3.0 V | −40 C | wcs |
| ff_hot | ff | 3.0 V | 85 C | bcs |
| ss_bcs | ss | 3.0 V | 85 C | bcs |
| ff_wcs | ff | 3.6 V | −40 C | wcs |
| tt_hot_lo | tt | 3.0 V | 85 C | typical |
| tt_hot_hi | tt | 3.6 V | 85 C | typical |

ss_cold and ff_hot are ss_hot and ff_cold with the temperatures swapped
(ff_hot at 3.0 V). ss_bcs and ff_wcs keep the temperature and supply of ss_hot
and ff_cold and swap their passives. tt_hot_lo and tt_hot_hi are a typical
chip at 85 C at both ends of vin. `bin/kilda crossings` writes
`doc/crossings.rst` with every binding row's worst figure at each corner,
the commit and the command, and fails on a miss that `signoff/pending` does
not list as `crossing:CORNER:ROW`. `CROSSINGS_CORNERS` and `CROSSINGS_TABLE`
cut the run down to some of the corners and keep its table out of `doc/`.

`make crossings` on the extracted block with the design of fcc2734 (16 min
17 s on four cores, its extraction included, issue 33) met every binding row
at the six crossings except the phase margin at four of them: 37.20 degrees
(ss_cold, 50 mA, 1 uF), 44.95 (ff_hot, 1 mA, 4.7 uF), 44.09 (ss_bcs, 1 mA,
4.7 uF) and 25.52 (ff_wcs, 50 mA, 1 uF) against min 45. tt_hot_lo and
tt_hot_hi give 50.63 and 50.67 degrees at 1 mA, 4.7 uF. The table is
`doc/crossings.rst`, and the four misses are listed in `signoff/pending`.
The short schematic run of issue 18 gave 14.96 and 1.59 degrees at ss_cold
and ff_wcs, 50 mA, 1 uF, far from the extracted figures, which is not traced
yet.

`make mc JOBS=6` on the extracted block (N = 300, SEED = 31847, commit
0507963, 15 min 40 s on six cores, issue 18) put none of the 600 runs off
the vout_mismatch row: vout spans 1.18589 V to 1.20913 V at 1 mA (mean
1.19985 V, sigma 3.94 mV) and 1.18579 V to 1.20899 V at 50 mA (mean
1.19973 V, sigma 3.94 mV), against 1.164 V to 1.236 V
(`doc/extracted.rst`).

## Predictions against the benches

`make compare` (`bin/kilda compare`) holds the sizer's predicted loop gain
(±3 dB), unity-gain frequency (a ratio of 1.5), phase margin (±15 degrees)
and rejection at 1 MHz (±3 dB) against the signoff run's `spec/values.csv`
at every corner, load and C_out; each tolerance catches a factor of 2. It
prints the table, the worst phase margin and rejection of the benches and of
the predictions, and fails on a miss that `signoff/pending` does not list.
The last table is `doc/compare_table.txt`, from the signoff run of issue 37,
whose benches ran on the extracted block. In short:

| figure | points | largest difference, bench against prediction | misses and edge points (listed in `signoff/pending`) |
|---|---|---|---|
| loop gain | 18 | −6.2 dB (ff_cold, 50 mA, 1 uF) | 6 |
| unity-gain frequency | 18 | ratio 1.28 (ff_cold, 50 mA, 1 uF) | 0 |
| phase margin | 18 | +10.1 degrees (ff_cold, 50 mA, 1 uF) | 0 |
| rejection at 1 MHz | 18 | +14.5 dB (ff_cold, 1 mA, 4.7 uF) | 15 |

Two signoff runs of the same layout extract slightly different netlists, so
a point within 0.1 dB (0.2 degrees, 1 % of a ratio) of its tolerance is
undecided: `bin/kilda compare` fails it unless it is listed, and keeps it
open when listed (none now). The sizer's network model holds no wiring, so the loop gain misses where
extraction costs 2.6 dB to 6.2 dB at 50 mA (at ff_cold, traced to the vss
wiring), and the extracted block rejects 8 dB to 15 dB
more at 1 MHz than predicted at 1 mA and 10 mA (`doc/extracted.rst`). On the
schematic, in issue 13, all 72 points were within their tolerances (largest
differences +2.4 dB, ratio 1.12, −2.0 degrees and +1.4 dB).

Before issue 11 the network model left out five capacitances of the
schematic, and 19 of the 72 points missed. `doc/compare.rst` has the details
and the planted fault that doubles the predicted unity-gain frequency.

`make quiescent` (`bin/kilda quiescent`) runs the dc bench on the committed
schematic at ff_cold, 1 mA, where the predicted quiescent current is
highest, and fails when the prediction is more than 2 % from it (42.06 uA
against 42.07 uA now). It runs in `make check` after `make compare`.

## Hand-over views

A team that takes the LDO into a larger design gets four views, each built
or checked in `make check`:

| view | file | made by | checked by |
|---|---|---|---|
| xschem symbol and testbench | `views/ldo.sym`, `views/ldo_tb.sch` | drawn by hand | `make view-tb`: `bin/kilda symbol-check` holds the symbol's pin order to `cells/ldo.spice`, xschem netlists the testbench and ngspice's vout at tt must lie in the vout row (1.1999 V, doc/views.rst) |
| LEF | `views/ldo.lef` | `layout/lef.tcl` in Magic, in `make views` | signoff's lef check, and rebuilt against `build/views/ldo.lef` (doc/lef.rst) |
| Verilog-A model | `views/ldo.va` | `bin/kilda model` from the sizer's network at tt | OpenVAF compiles it and `make model` holds vout, loop gain, unity-gain frequency, phase margin, rejection at 10 kHz and 1 MHz and the undershoot to the signoff run's benches at tt (doc/model.rst) |
| datasheet | `doc/datasheet.md`, `doc/datasheet/*.svg` | `bin/kilda datasheet` and gnuplot from a signoff run's `spec/table.md`, `spec/values.csv` and the curves that the loop, psrr and loadstep benches write into each run folder | `make datasheet` rebuilds it into `build/datasheet/` on every CI run; the committed copy names its run |

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off (DRC, LVS, extraction, specification, faults) |
| Magic 8.3 | leaf cells, tiling, extraction |
| ngspice 45 | sizing sweeps and benches |
| KLayout, Netgen | run by signoff for DRC and LVS; KLayout's Python module (`$PYTHON_EXE`) for the GDS step and the layout check |
| Tcl 8.6 with tcllib | KILDA itself and its tests (tcltest) |
| Python 3, GNU make, rsync | build and lock |
| xschem 3.4 | the symbol's testbench (`make view-tb`) |
| OpenVAF | compiles the Verilog-A model (`make model`); not a Debian package, so `.ci/run` only checks that it is on PATH |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots |
| IHP SG13G2 PDK | under `$PDK_ROOT`, with `PDK=ihp-sg13g2` |

Only a last line of SIGNOFF PASS from `signoff run signoff/ldo.toml` is signed
off. SIGNOFF OPEN means that everything that fails is on the pending list.

## Commands

    make          build the views: gm/ID tables, sizes, the layouts and schematics of ldo_pass, the sub-blocks and ldo, and the bench parameters
    make sizes    run the sizer and copy the sizes and its report into the repository
    make gmid     rebuild the gm/ID tables into build/gmid/tables/
    make gmid-update  copy the rebuilt tables over the committed ones
    make check    run the tests, signoff run signoff/ldo.toml, then make stress-check layout-check undershoot compare model quiescent retarget view-tb datasheet, then make bandgap-signoff
    make bandgap-signoff  signoff run signoff/bandgap.toml, the stress check of its op runs and the compare of its predictions (doc/bandgap.rst)
    make test     build the views, then the tcltest files under tests/, ending with "N passed, N failed"
    make cells    refresh the committed schematics, the sub-blocks' and cells/ldo_params.spice
    make retarget size the 1.8 V specification with the committed choices and run dc and loop at tt
    make sweep    every bench at every load and C_out at the three corners, on the extracted block, start-up in all nine orders (SWEEP_ON=schematic for the schematic; make -j3 sweep runs the corners side by side)
    make review   the design review's loop, psrr and dc runs (doc/design_review.rst)
    make reference-study  the psrr bench with the R_z body and the follower's drain on vss (doc/reference_vin.rst)
    make stress-check  hold the transient benches' device stress to the rating (after signoff)
    make mc       the mismatch rows at tt for N samples (300) of the draw SEED (31847), on the extracted block (MC_ON=schematic for the schematic), printing least, greatest, mean and sigma of each figure and every sample that misses its row (15 min 40 s with JOBS=6, issue 18)
    make crossings  loop, psrr and dc at their rows' points at ss_cold, ff_hot, ss_bcs, ff_wcs, tt_hot_lo and tt_hot_hi on the extracted block (CROSSINGS_ON=schematic for the schematic), with the table in doc/crossings.rst (16 min 17 s with JOBS=4 and its extraction, issue 33)
    make join-study  loop, psrr and dc with the bandgap's schematic in place of the ideal vref and ibias sources, beside the ideal sources, on the extracted block, with the table in doc/join_table.rst (doc/join.rst; 34 min 39 s with JOBS=3, extraction included, issue 26)
    make mc-op    dc and loop over 200 mismatch samples of a seed other than signoff's at tt on the schematic, counting the samples off the regulation point (13 min 11 s with -j 3 beside other runs, issue 23; doc/extracted.rst)
    make undershoot    the sizer's undershoot prediction against the loadstep bench (after signoff)
    make compare  the sizer's loop predictions against the signoff run (after signoff)
    make quiescent  the sizer's quiescent current against the dc bench at ff_cold, 1 mA, on the schematic
    make view-tb  netlist views/ldo_tb.sch with xschem, run its operating point at tt and hold vout to the vout row (doc/views.rst)
    make lef      copy the LEF that make writes (build/views/ldo.lef) over views/ldo.lef (doc/lef.rst)
    make model    the Verilog-A model views/ldo.va, compiled by OpenVAF, on the loop, psrr, dc and loadstep benches at tt, one point a figure against the signoff run (after signoff; doc/model.rst)
    make model-update  copy the rebuilt model over views/ldo.va
    make datasheet  the datasheet and its plots into build/datasheet/ from the signoff run (after signoff)
    make datasheet-update  copy build/datasheet/ into doc/ (doc/datasheet.md, doc/datasheet/)
    make hbt      rebuild the HBT tables into build/hbt/tables/ (make hbt-update copies them over the committed ones)
    make bandgap-sizes  run the bandgap's sizer and copy its sizes and report into the repository (make bandgap-cells copies its schematic)
    make lock     copy the locked specification from the shared lock
    make extract  signoff extract of ldo_pass into build/extracted/
    make pass-tran  time a 30 us transient of the extracted pass array

`bin/kilda --help` lists the tool's own commands (gmid, hbt, size, netlist,
params, model, block, points, rows, nodeset-guard, stress, stress-check,
undershoot, compare, model-check, regulation, quiescent, mc, crossings,
symbol-check, vout-check, layout-check, datasheet, tc, startup, noise,
join-deck, gain-deck, join), and `bin/kilda COMMAND --help` gives each one's usage.

    bin/kilda layout-check [GDS [RINGS]]  the guard rings of signoff/guard_rings.txt, the rppd bodies' EXTBlock and the vsense pin and route, judged on build/gds/ldo.gds (after make; doc/layout.rst)

CI runs `.ci/run`, which installs missing tools, calls `make check` and prints
`signoff/pending`.

## CI budget

Each figure below comes from a clean clone run with
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, that is, on two cores of an
8-core machine, as CI is planned. The group times are from
`build/signoff/ldo/report.json`; the groups run side by side.

| commit | what `signoff run` held | drc | lvs | pex | spec | whole `.ci/run` |
|---|---|---|---|---|---|---|
| 2b2ce89 | ldo_pass; loop, psrr and dc benches on the schematic | 114 s | 108 s | 103 s | 388 s | 459 s |
| c00e302 | as above, plus loadstep, linestep and startup | 66 s | 94 s | 88 s | 766 s | 863 s |
| 08c4413 | as above, plus the ugf_double fault and make compare | 70 s | 101 s | 96 s | 674 s | 810 s |
| ecb823e | as above, issue 11: 280 pass fingers at L = 0.5 um, nodeset guard on every bench, loadstep at reltol 1e-4 | 72 s | 121 s | 116 s | 853 s | 1150 s |
| 6acb225 | as above, issue 12: benches parameterised from the sizes, make retarget in make check | 70 s | 124 s | 120 s | 916 s | 1305 s |
| d188a69 | as above, issue 13: eight more cells (input pair, capacitor arrays, resistor strings) | 72 s | 123 s | 116 s | 782 s | 1208 s |
| 4dfc4b0 | as above, issue 14: the four analog core cells, 13 cells in all | 113 s | 165 s | 165 s | 974 s | 1511 s |
| 05aaafb | as above, plus the top cell built by make views (not checked by signoff) | 87 s | 129 s | 129 s | 850 s | 1328 s |
| 9afd098 | as above, with the vss straps of the top cell | 86 s | 124 s | 124 s | 822 s | 1258 s |
| 63b21a5 | issue 15: `ldo` on its layout with wire resistance, every bench on the extracted block, start-up in order 0, the divider_short fault; failed at `make compare` (one point at the edge of its tolerance, mended in the next commit) | 225 s | 231 s | 452 s | 1574 s | 2043 s |
| 0051e54 | as above, with compare's edge band and three edge points listed | 240 s | 247 s | 501 s | 1632 s | 2235 s |
| 9715774 | issues 23 and 24: 1 fS shunt in the op benches, trtol 1 in the start-up deck, the quiescent check and the faster sizer; three clean clones run at once on cores 0-1, 2-3 and 4-5 | 244 s, 216 s, 194 s | 253 s, 223 s, 199 s | 441 s, 464 s, 496 s | 1621 s, 1652 s, 1700 s | 2082 s, 2094 s, 2160 s |
| 7a6ca29 | as above, plus issue 16's layout check in make check and the guard_ring and kelvin_route faults (five faults, cc_quarter only at a release), and issue 18's targets; two clean clones at once on cores 0-1 and 2-3, with studies running on the other cores | 208 s, 211 s | 214 s, 218 s | 483 s, 489 s | 1863 s, 1825 s | 2451 s, 2415 s |
| 0237a7d | as above, with make mc and make crossings run and their results written; two clean clones at once on cores 0-1 and 2-3, nothing else running | 243 s, 266 s | 253 s, 272 s | 541 s, 512 s | 1896 s, 1799 s | 2448 s, 2332 s |
| e349744 | issue 17: the hand-over views (lef check, xschem testbench, Verilog-A model, datasheet) and the bandgap's sizer in make views; one clean clone on cores 0-1 while helpers ran simulations on the other six | 226 s | 233 s | 505 s | 2273 s | 2807 s |
| b8b1683 | issue 25: as above, plus `make bandgap-signoff` after the LDO's checks (the bandgap's op and tc benches on its schematic, spec 125 s, faults 5 s, about 2.5 minutes with its stress check and compare); one clean clone on cores 0-1 with other work on the other six | 246 s | 255 s | 549 s | 1901 s | 2600 s |
| 60af0b7 | issue 33: C_C of 90 tiles (the block 21.8 um wider); the bandgap's sign-off with its psrr, startup and noise benches of issue 26 (spec 321 s, faults 4 s); one clean clone on cores 0-1 while make join-study and make sweep ran on cores 2-7 | 249 s | 257 s | 571 s | 1898 s | 2781 s |
| 9dff853 | issue 37: a 5 um slot between the vss straps with the 10 um star piece, which doubled Magic's resistance extraction of `ldo`; passed, but past CI's hour; one clean clone on cores 0-1 while extraction timings ran on cores 2-5 | 271 s | 279 s | 1118 s | 2797 s | 3812 s |
| 8eed5d8 | issue 37: the star piece 20 um wide; one clean clone on cores 0-1 while another ran on cores 2-7 for its first 1996 s | 279 s | 287 s | 577 s | 2355 s | 3379 s |

The three runs of 9715774 each extracted a netlist of their own (three
variants, none equal to another, `doc/extracted.rst`), and every start-up
point finished on each. Their slowest point of each bench, from the run
folders' file times (`run.sp` written to `run.log` last written), was:
dc 11 s, loop 25 s, psrr 27 s, loadstep 27 s, linestep 30 s and startup
64 s. The transient benches' `minutes` in `signoff/ldo.toml` are hang
guards of at least five times the slowest point seen on two cores in CI so
far, which for the start-up deck is 124 s (a run of 9633aa6, issue 23), so
loadstep has 4 minutes, linestep 5 and startup 12; the op and ac benches
keep signoff's own limit.

On 63b21a5 the spec group ran every bench on the extracted block; its pex
took 452 s (the top cell with wire resistance), and signoff's faults check
255 s. The spec group's 1574 s hold 18 loop points (2 s to 18 s each in a
run by hand on two cores), 18 psrr points (3 s to 22 s), 92 dc points with
the 80 mismatch samples (up to 9 s), 6 loadstep (18 s to 29 s), 12 linestep
(19 s to 39 s) and 12 start-up points. On c00e302 the transient rows add about 380 s to the spec group, most of it
the 12 start-up points of nine runs each. On ecb823e the spec group took
179 s more than on 08c4413; the whole `.ci/run` (1150 s, with 351 unit tests)
stays well inside 60 minutes. On 4dfc4b0 the spec group took 974 s against
782 s on d188a69 with the same benches and schematic figures; layout jobs
ran on the machine's other six cores during that run, which may explain it
(not measured apart). The first figures, on commit
acab510 with the pass device alone and all eight cores, were 40 s (drc),
138 s (lvs), 133 s (pex) and 142 s for the whole run.

`make pass-tran` times one 30 us transient (`doc/pass/tran_extracted.sp`) of
the extracted pass array with `set num_threads=1`. With 256 fingers at
L = 0.45 um (commit acab510) it took 10.4 s, which is 1.35 ms per device per
simulated microsecond, close to the 1.2 ms that the plan assumed. With 280
fingers at L = 0.5 um (issue 11, on the 8-core machine) it took 7.0 s,
0.84 ms per device per simulated microsecond. At the higher rate a 100 us
transient of the full LDO (about 480 devices, 280 of them pass fingers) would
take about 65 s on one core. That is an extrapolation from these runs, not a measurement of the
LDO.
