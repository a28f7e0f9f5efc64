# iroboost

iroboost is a 13.56 MHz single-stage voltage-boosting active rectifier for
SKY130, the AC-DC front end of an inductively powered neural implant. From a
1 V coil amplitude it delivers about 1.56 V DC into 3 kOhm at typical with
its comparators simulated as schematic; with the comparators as drawn it
does not yet reach that (The core, below). It has no supply of its own: the
comparators, bias, power-on reset, limiter and calibration logic all run
from the rectified output, and the comparators are trimmed by a short
calibration after every power-up.

The power stage follows the single-stage voltage-boosting rectifier of
Hosseini, Maghami, Amiri and Sawan (Electronics 12(14), 2023, Section 3). A
gate cross-coupled NMOS pair clamps one coil terminal while two flying
capacitors are charged from the other terminal and stacked on it, so VRECT
can exceed the coil amplitude. Two common-gate comparators time the PMOS pump
switches, and their turn-off levels are trimmed against a sense latch that
tells whether each switch opened before or after its current reached zero.
Above about 1.67 V the comparators skip pump pulses, and a shunt about
100 mV higher catches fast transients. Skipping waits until the limiter's
reference is up, so that a late reference cannot withhold pulses at
start-up.

## Block diagram

```
 coil (bench)          +----------------- core ---------------------------+
 RFP o-----------------| power_stage:  Mn1 Mn2  Mp1..Mp4  CFly1 CFly2       |---o VRECT --> load (bench)
 RFN o-----------------|        X1, X2 |        ^ G1, G2                   |       3 kOhm || 500 pF
                       | comparator 1, comparator 2 (4-bit trim each)      |
                       +------|--------|--------^---------^-------^--------+
                              | SN     | IB     | trim    | SKIP  | RSTN
                   sense_latch x2      bias     |         |       |
                              | LATE, TOGGLE    |      limiter    |
 CLK o----------------------> cal_io / iroboost_cal -------+--------+---o DONE
                               ^ RSTN                            |
                              por ---------------------------------+
                                            (all from VDDA, tied to VRECT)
```

## Results

The figures come from `signoff run signoff/iroboost.toml` on 7e297d7,
transistor level with the calibration logic co-simulated in ngspice through
d_cosim. The power stage is simulated as drawn and extracted (capacitance
only), and the comparators, bias, POR, limiter, sense latches and logic
interface as schematic, with the drawn core's wiring outside the power stage
added to its switching nets. The comparators on the drawn core do not work
yet (see The core below). The last column gives the all-schematic figures
of the run on 06bb672 (tt / slow_cold / fast_hot), the table of the issue
before this one. Both use the rectifier deck's 0.25 ns maximum step.

| figure | limit | tt | slow_cold | fast_hot | status | schematic core, 06bb672 |
|---|---|---|---|---|---|---|
| VRECT at 1.0 V, 3 kOhm (V) | at least 1.0 | 1.56 | 1.34 | 1.64 | not met on the extracted core; met with schematic comparators | 1.36 / 1.33 / 1.54 |
| PCE at 1.0 V, 3 kOhm (%) | at least 60 | 74.1 | 64.9 | 72.4 | not met on the extracted core; met with schematic comparators | 66.5 / 65.5 / 61.7 |
| trim codes found at 1.0 V | | 7, 7 | 3, 3 | 7, 7 | | 10, 10 at tt |
| power stage under ideal gate timing, 1.0 V, 3 kOhm (%) | at least 70 at slow_cold | 82.2 | 71.4 | 85.9 | met | 83.3 / 72.6 / 87.0 |
| VRECT at 1.1 V, 6 kOhm, fast_hot (V) | at most 1.8 | | | 1.56 | met | 1.64 |
| PCE at 1.1 V, 6 kOhm, fast_hot (%) | 55, stretch | | | 47.1 | not met | 52.9 |
| reverse charge at the corner's own amplitude (%) | at most 5 | 5.2 | 1.0; 15.8 at 1.0 V | 8.0 | not met at any corner | 15.4 / 1.75 / 7.2 |
| reverse charge, five mismatch samples at tt (%) | at most 5 | 5.8 to 12.9 | | | not met | 8.3 to 16.1 |
| VRECT of the five mismatch samples at tt (V) | at least 1.2 | 1.06 to 1.52 | | | not met | 0.88 to 1.46 |
| cycles from reset release to DONE | at most 150 | 48 | never | 45 | not met at slow_cold | 43 / never / 47 |
| cycles from reset release to VRECT settled | at most 150 | 43 | never | 27 | not met at slow_cold | 17 / 1 / 53 |
| VDDA current at 1.0 V, 3 kOhm (uA) | at most 60 | 56.7 | | | met | 43.0 |
| X above VRECT at turn-on (V) | at most 0.3 | 0.30 | 0.26 | 0.53 | not met at fast_hot | 0.68 / 0.55 / 0.59 |
| largest voltage on a power device from reset release (V) | at most 1.95 | 2.12 | 1.12 | 2.16 | not met at tt and fast_hot | 2.11 / 1.48 / 2.12 |
| lowest coil terminal (V) | at least -0.25 | -0.06 | -0.06 | -0.07 | met | -0.07 / -0.07 / -0.14 |
| skip level, and with DONE low (V) | 1.60 to 1.72, 1.30 to 1.45 | 1.67, 1.38 | 1.68, 1.41 | 1.67, 1.36 | met | 1.67, 1.38 / 1.68, 1.41 / 1.67, 1.36 |
| calibration logic testbench failures | 0 | 0 | | | met | 0 |
| logic flow violations, worst slack (ns) | 0, at least 0 | 0, 0.11 | | | met | 0, 0.11 |

The specification binds the VRECT and PCE rows on the extracted core, and
there they fail at every corner (The core, below). slow_cold misses the
reverse-charge row at 1.0 V; its 1.0% is at 0.9 V, where the calibration
never ends. There VRECT never settles either: after the handover it falls
until the POR fires again, and the cycle repeats; the bench's settle count
starts at the last reset release and so reads 0 (cal_cycles in
`signoff/pending`). A mismatch sample can also collapse below the coil
amplitude at tt and never finish its calibration.

Where the two runs differ by more than 2 points of PCE or 20 mV of VRECT,
the search decides it. At tt it ends at codes 7 and 7 with the drawn power
stage and at 10 and 10 on the schematic, which is worth about 0.2 V and
7.6 points; the drawn stage itself costs 1.1 points under ideal timing
(82.2% against 83.3%). The same search ended at 7 and 7 on the schematic at
the former 0.5 ns step, with 1.56 V and 74.7%, so at tt the two runs sit on
either side of the code boundary that `doc/design_notes.rst` (reproducibility
under signoff) describes. fast_hot at 1.0 V read 61.7% on the schematic,
the lowest of five runs at different steps (the others 68.9 to 72.3%); the
drawn stage's 72.4% lies at the top of that spread. At 6 kOhm and 1.1 V
the search ends at codes 11 and 12 against 7 and 11 on the schematic, with
29% of reverse charge, and VRECT stays 0.08 V lower. Every mismatch
sample ends at other codes than on the schematic (sample 4 at 7 and 7
against 13 and 7, sample 1 at 4 and 6 against 10 and 2), and slow_cold at
0.9 V never finishes its calibration in either run. The VDDA current is
13.7 uA higher. By hand (C V f for both gate nets) about half of that is
gate charge: the gate nets now carry 0.14 pF of drawn wiring against the
estimated 50 fF, and VRECT is 0.2 V higher.

The tt and slow_cold columns of the reverse charge, overshoot and device
voltage are at each corner's own amplitude (tt 1.0 V, slow_cold 0.9 V,
fast_hot 1.1 V). On 06bb672 the IP stood 16.8 points of PCE under the stage
under ideal timing at tt: 7.8 points were the present comparator's turn-on and
turn-off timing at its best code, 1.8 points its current above ideal gate
drive, and 8.8 points the search ending three codes late, because the
sense latch reads LATE only 4.5 to 5 ns after the current zero; the
calibrated start gains 2.1 points back (`doc/design_notes.rst`, the whole
IP against the stage reference).

The pump comparator of the next build (`cells/pump_comparator.sp`: the
gate driver, the trimmed turn-off branch and the late latch) is judged on
its own benches in the same run, at each corner's VRECT (1.2, 1.0 and
1.8 V):

| figure | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| X crossing VRECT to the gate (ns) | 0.5, 0.8 at slow_cold | 0.58 | 0.84 | 0.40 | not met at tt and slow_cold |
| the same at VDDA 0.85 V (ns) | at most 5 at slow_cold | | 1.21 | | met |
| trimmed level to the gate on 10 mV/ns (ns) | at most 2 | 2.00 | 2.91 | 1.69 | not met at tt and slow_cold |
| code 0 and code 15 from X falling through VRECT (ns) | at most -2, at least 2 | -5.3, 2.8 | -4.3, 3.1 | -4.6, 3.1 | met |
| turn-off branch lag, largest code step (ns) | 1.3, 1 | 1.05, 0.84 | 1.26, 0.93 | 1.10, 0.95 | met |
| blanking at VDDA 0.85 to 1.8 V (ns) | at most 15 | 7.8 to 9.2 | 10.1 to 14.3 | 5.9 to 6.4 | met |
| driver current at VDDA 1.5 V, gate net (uA, pF) | 14, 0.6 | 16.4, 0.44 | 0.42 | 0.48 | current not met |
| late latch strobe after G rises (ns) | 0.5 to 1.5 | 1.02 | 1.80 | 0.54 | not met at slow_cold |
| late latch offset at 3 sigma, five samples (mV) | 20 | -35 to 41 | | | not met |

In the whole IP this comparator fixed the turn-on at tt (X 0.11 V above
VRECT, against 0.30 V for the present comparator, both with the deck's
former 0.5 ns step), but at fast_hot its blanking ends in the valley of
the current after the ring, where the current falls to about zero, and the
trimmed branch then opens the switch with most of the pulse still to come;
it cannot set the pump again in that half-cycle. Four attempts left fast_hot at
1.0 V between 1.03 V, 37.7% and 1.28 V, 54.2%, and the VDDA current at tt
between 59.5 and 65.3 uA, so the IP keeps the present comparator for now
(`doc/design_notes.rst`, the next comparator in the whole IP). The stretch
row (PCE of at least 80% at tt) reads 66.5%, and the model rows are not
measured, because the model is not built. Every row that is not met, and
every part of the specification not built yet, is listed in
`signoff/pending` with its reason and best figure.

## The core

![core layout](doc/core_layout.png)

The drawn core is the power stage and both comparators with their trim
ladders, 619.6 x 328.8 um (0.204 mm2). `make gds` draws it with
`layout/core.py` in gdstk. The bias, POR, limiter, sense latches and logic
interface stay schematic.

| block | drawn by | size (um) | notes |
|---|---|---|---|
| power_stage | `layout/power_stage.py` | 344.4 x 201.7 | mirror symmetric about the axis; clamps in deep n-well with a VRECT ring; VSS guard ring around the devices; the two MIM capacitors on top |
| comparator | `layout/comparator.py` | 307.1 x 89.3 | drawn from its schematic; the four common-gate branches split in common centroid with a dummy at each end; the ladder beside its branch |
| core | `layout/core.py` | 619.6 x 328.8 | comparator 1 left of the axis and comparator 2 its mirror image, under the power stage, both drivers towards the gate pins |

`signoff run signoff/core.toml` on 5b5ec30 passes DRC in Magic's full rules
and the kit's KLayout deck and LVS for all three cells, extracts them with
capacitance only, catches the planted open pump gate, and ends SIGNOFF OPEN
on its own row: comparator 1 on the extracted core opens 16.6 ns after X1
falls through its static level at 10 mV/ns, against 2 ns (7.3 ns on the
schematic core). The comparator's slow nodes carry 14 to 50 fF of wiring in
this drawing. With both comparators extracted and the calibration running,
the IP never reaches DONE at any corner: it restarts from reset again and
again. At a held code 8 it falls into a low mode at the handover (0.60 V at
tt in three drawings). So the rectifier benches take the drawn power stage
only (`doc/design_notes.rst`, the comparators on the drawn core).
`make layout` extracts the power stage and merges its 384 fingers back into
the schematic's six devices (`tools/merge_fingers.py`), which keeps the
rectifier runs as fast as on the schematic; the bench fails when that
netlist is missing.

## Sign-off

The project's sign-off is the `signoff` command, which is installed on the
machine and required. `signoff run signoff/iroboost.toml` runs every bench
at every corner and holds each figure to the specification's limits, and
`signoff run signoff/core.toml` checks the drawn core. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

## Set-up and use

On a fresh machine of this kind (ngspice with d_cosim, Icarus Verilog,
Yosys, OpenROAD and signoff already installed), two commands do the set-up
and run what CI runs:

```
bash tools/install.sh
PATH=$PWD/build/venv/bin:$PATH make test
```

`tools/install.sh` installs `make` from Debian and the Python packages of
`requirements.txt` (numpy, scipy, matplotlib, gdstk and pytest) into
`build/venv`. `make test` builds the logic and the layout from source, runs
`signoff run signoff/core.toml` and `signoff run signoff/iroboost.toml`
whole, prints `signoff/pending` and runs the pytest tests.

| target | what it does |
|---|---|
| `make gds` | draws the core into build/layout (core.gds, power_stage.gds, comparator.gds) |
| `make layout` | `make gds`, then extracts the power stage and merges its fingers into build/extracted/power_stage.merged.spice |
| `make core` | `make layout`, then `signoff run signoff/core.toml`: DRC, LVS, extraction, the core bench on the extracted core and the planted layout fault |
| `make typ` | one run of the whole rectifier at tt, 1.0 V and 3 kOhm, printing VRECT, PCE and VCR; it fails only when the run fails |
| `make code CODE=8` | the core at one held trim code at tt, printing VRECT, PCE, reverse charge, overshoot and VDDA current |
| `make sweep` | the core at each trim code 0 to 15 at tt (1.0 V), slow_cold (1.0 V) and fast_hot (1.1 V) through `signoff sim`, eight runs at a time, printing turn-off time from the current zero, LATE, the delay from X's crossing to the gate, reverse charge and PCE, and whether LATE flips within one code of the least reverse charge; it draws `doc/fixed_code_sweep.png` and exits non-zero when the flip misses at a corner, as it does at tt and slow_cold on this tree (21 minutes with `--jobs 6` and two other runs on the 8 cores) |
| `make stage` | the power stage under ideal gate timing at every corner, the reference for the control |
| `make hold` | the power stage at fast_hot, 1.1 V and 6 kOhm with both gates held high for 10 cycles, printing the sets and the device voltages before, during and after the hold |
| `make startup CORNER=slow_cold` | the coil ramped from zero stored energy, printing reset release (`release_us`), calibration done (`done_us`) and VRECT settled (`settle_us`) |
| `make corners AMP=0.9` | the whole rectifier at every corner and at each row's own conditions, then five fixed-seed mismatch samples at typical, printing VRECT, PCE and VCR of every run (about 30 minutes on 8 cores) |
| `make rtl` | the calibration logic's self-checking testbench in Icarus |
| `make flow` | the stock OpenROAD flow on the logic, printing violations, slack and power |
| `make test` | what CI runs |

`make model` and `make datasheet` are not built yet; they are listed in
`signoff/pending`. `make typ` and `make code` simulate the drawn power stage,
as signoff does. `layout/plot.py` redraws `doc/core_layout.png`.

## Run times

One whole-circuit run of `benches/rectifier.sp` (130 input cycles, 9.6 us)
takes about 4 minutes on one core at tt with the deck's 0.25 ns step,
about as long as at the former 0.5 ns (hand runs of the signoff deck at
0.5, 0.25 and 0.1 ns took 4.0, 3.8 and 6.5 minutes with other runs on
the machine). `make typ` on 06bb672 took 4 minutes 29 seconds, the logic
build included, and printed 1.361 V, 66.5% and 15.4% of reverse charge at
codes 10 and 10, the sign-off run's figures. It runs ngspice in the HSPICE
compatibility mode that `signoff sim` uses; a plain `ngspice -b` run of the
same deck (a hand run at 0.25 ns) gives codes 7 and 7, 1.572 V and 75.0%, because the kit's
multi-finger devices differ by a few percent between the two modes
(`doc/design_notes.rst`, reproducibility under signoff). `signoff run
signoff/iroboost.toml` on 7e297d7 took 19.6 minutes on 8 cores, and
`signoff run signoff/core.toml` about 4 minutes, most of it the core bench
on the extracted core. `.ci/run` in a fresh clone of cdfa317, with an empty
HOME, installs and the layout included, took 23.5 minutes on 8 cores, alone
on the machine, ended SIGNOFF OPEN for both configurations with 14 pytest
tests passed, and gave the same VRECT and PCE at 1.0 V and the three corners
as the run on 7e297d7; on 8a72f14 it took 23.7 minutes. The
extracted power stage runs at about the schematic's speed because its
fingers are merged back into six devices; the core bench on the whole
extracted core took about 3.5 minutes, and about 1 minute on the schematic
core (hand run). Earlier, `.ci/run` on d3782a4 took 25.3 minutes. The same work took 24.6 minutes on 5b64304 and 33.1 minutes on
e7e176c, both alone on the machine, with each simulation about 30% slower
in the second; d3782a4 no longer runs the five mismatch samples twice (once
for qrev_mismatch and again for samples_settle), and its run was at about
the same speed per simulation as that of e7e176c (the four longest rectifier
runs took 501 to 571 s against 517 to 601 s). A stage bench run takes about 15 seconds and a
fixed-code core run about 2 minutes.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: power_stage, comparator, core, bias, por, limiter, sense_latch, cal_io, iroboost; the next comparator's gate_driver, turn_off and late_latch, and pump_comparator, which joins the first two |
| rtl/ | iroboost_cal.sv, its testbench and the d_cosim smoke deck |
| benches/ | the ngspice decks (rectifier, stage, fixed_code, core, comparator, driver, turn_on, turn_off, late_latch, bias, por, limiter) and the rectifier's measurement script |
| layout/ | the gdstk scripts of the core: devices.py (the kit devices it uses), power_stage.py, comparator.py, core.py, and plot.py for the layout picture |
| flow/ | the OpenROAD configuration and script for the logic |
| tools/ | gm/ID and delay table generators with their tables, the held-code sweep script, and merge_fingers.py for the extracted power stage |
| signoff/ | iroboost.toml, core.toml, the locked limits and the pending list |
| tests/ | pytest tests, tests/cases/ and tests/faults/ |
| doc/ | the design review table, the design notes and the plots (core layout, held-code sweep) |
