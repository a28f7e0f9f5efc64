# iroboost

iroboost is a 13.56 MHz single-stage voltage-boosting active rectifier for
SKY130, the AC-DC front end of an inductively powered neural implant. From a
1 V coil amplitude it delivers about 1.56 V DC into 3 kOhm at typical. It has
no supply of its own: the comparators, bias, power-on reset, limiter and
calibration logic all run from the rectified output, and the comparators are
trimmed by a short calibration after every power-up.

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

All figures are schematic transistor-level figures with the calibration logic
co-simulated in ngspice through d_cosim; no layout is drawn yet. They come
from `signoff run signoff/iroboost.toml` in `.ci/run` on a fresh clone of
tree d464ccf, whose report CI printed.

| figure | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| VRECT at 1.0 V, 3 kOhm (V) | at least 1.0 | 1.56 | 1.33 | 1.59 | met on the schematic |
| PCE at 1.0 V, 3 kOhm (%) | at least 60 | 74.7 | 65.5 | 71.9 | met on the schematic |
| VCR at 1.0 V, 3 kOhm (%) | | 156 | 133 | 159 | |
| power stage under ideal gate timing, 1.0 V, 3 kOhm (%) | at least 70 at slow_cold | 82.8 | 72.1 | 86.5 | met |
| VRECT at 1.1 V, 6 kOhm, fast_hot (V) | at most 1.8 | | | 1.65 | met |
| PCE at 1.1 V, 6 kOhm, fast_hot (%) | printed | | | 53.2 | |
| reverse charge at the corner's own amplitude (%) | at most 5 | 5.2 | 1.6 | 9.9 | not met |
| reverse charge, five mismatch samples at tt (%) | at most 5 | 8.6 to 16.2 | | | not met |
| reverse charge after the EMF rises from 0.9 to 1.1 V (%) | at most 5 | 9.9 | 23.0 | 6.0 | not met |
| reverse charge after the EMF falls from 1.1 to 0.9 V (%) | at most 5 | 10.2 | 1.2 | 5.3 | not met at tt and fast_hot |
| VRECT after the EMF falls from 1.1 to 0.9 V (V) | at least 1.0 | 0.69 | 0.88 | 1.22 | not met at tt and slow_cold |
| cycles from reset release to DONE | at most 150 | 44 | never | 47 | not met at slow_cold |
| cycles from reset release to VRECT settled | at most 150 | 43 | 1 | 99 | met as measured |
| VDDA current at 1.0 V, 3 kOhm (uA) | at most 60 | 52.8 | | | met |
| X above VRECT at turn-on (V) | at most 0.3 | 0.30 | 0.25 | 0.64 | not met at fast_hot |
| lowest coil terminal (V) | at least -0.25 | -0.06 | -0.07 | -0.14 | met |
| largest voltage on a power device (V) | at most 1.95 | 1.86 | 1.18 | 2.13 | not met at fast_hot |
| gate edges in a half-cycle of an X ramp, codes 0, 8 and 15 | exactly 2 | 2 | 2 | 2 | met |
| code 0 turn-off after X falls through VRECT at 10 mV/ns (ns) | at most 0, stretch | 1.9 | 4.4 | 5.8 | not met |
| driver VDDA current with the real gate load (uA) | at most 14.5, stretch | 13.7 | 9.9 | 42.1 | not met at fast_hot |
| turn-on delay at VDDA 0.85 V (ns) | at most 5 | | 38.2 | | not met |
| turn-on after both gates held high for a cycle | at most 5 ns | never | never | never | not met |
| bias start-up from VDDA at 0.8 V (us) | at most 2 | 0.33 | 0.54 | 0.24 | met |
| POR release and falling level (V) | release 0.75 to 0.85, 150 mV apart | 0.82, 0.64 | 0.80, 0.59 | 0.83, 0.67 | met |
| skip level (V), shunt onset above it (mV) | 1.60 to 1.72, at least 80 | 1.67, 98 | 1.68, 99 | 1.67, 92 | met |
| SKIP while VRECT rises from 0.8 to 1.2 V at start-up (V) | at most 0.1 | 4.4e-5 | 7.5e-6 | 8.7e-5 | met |
| shunt device current at VRECT 1.45 V (nA) | at most 500 | 0.006 | 0.002 | 0.08 | met |
| peak VRECT, 5 mA step in 10 ns into 500 pF (V) | at most 1.8 | 2.28 | 2.30 | 2.25 | not met |
| calibration logic testbench failures | 0 | 0 | | | met |
| logic flow violations, worst slack (ns) | 0, at least 0 | 0, 0.11 | | | met |

The tt, slow_cold and fast_hot columns are the corners' own amplitudes (1.0,
0.9 and 1.1 V) except in the rows that name an amplitude. The comparator,
driver and turn-on benches run one comparator at the corner's VRECT (1.2,
1.0 and 1.8 V), the turn-on delay at 0.85 V. At slow_cold and 0.9 V the
comparators take over near 0.93 V, their driver is too slow at that
supply, and DONE never rises; the settling figure of that run means
little. Three of the five mismatch samples at tt settle in a lossy mode
at 0.88 to 0.90 V, with 25.8 to 27.5% PCE (see `doc/design_notes.rst`).
The stretch row (PCE of at least 80% at tt) reads 74.7%.
The model rows are not measured, because the model is not built.

At tt, 1.0 V and 3 kOhm the whole IP gives 74.7% against 82.8% for the
same stage under ideal gate timing (`benches/stage.sp`), a gap of 8.1
points. The IP's figures come from the signoff run, the reference's from
`signoff sim signoff/iroboost.toml stage --corner tt --at vdd=1.0`:

| term | whole IP | stage reference | points |
|---|---|---|---|
| control power over input power | VDDA current times VRECT, 82 uW of 1092 uW (7.5%) | gate drive from VRECT, 52 uW of 928 uW (5.6%) | 1.9 |
| timing and reverse charge | the pump turns on about 1.8 ns after X crosses VRECT, X 0.30 V above VRECT; reverse charge 5.2% | set 0.5 ns after X crosses VRECT, X 0.25 V above it; reverse charge 2.7 to 4.2% | 6.2 |

The timing term is the remainder. About 85% of the IP's reverse charge at
tt flows right after each turn-on, while the ring current of the dead
interval still runs backwards through the new pump, and the rest at the
turn-off, which the trim cannot bring ahead of the current zero (see
`doc/design_notes.rst`). The reference's ideal control sets a pump on the
ring of the dead interval and again on the main edge, so its gate drive is
about twice what one pulse a half-cycle would cost, and its reverse-charge
figure moves between 2.7 and 4.2% with the bench's node count alone.

Sweeping the reference's own delays shows how little room those rows
leave. With the reset 1 ns after X falls back through VRECT, a set 0.5 ns
after the crossing gives 2.7% of reverse charge and 0.25 V of overshoot at
tt, while a set after 1 ns already overshoots by 0.53 V. Reverse charge
and overshoot are both within their rows at tt and fast_hot only near a
0.5 ns set and a 1 ns reset, and slow_cold at 1.0 V returns 5.5% even
there (`signoff sim signoff/iroboost.toml stage --at ton=... --at toff=...`,
table in `doc/design_notes.rst`).

The held-code sweep of the core at tt (`make sweep`, 1.0 V, 3 kOhm) shows
that every code opens the switch after the current zero, 2.8 ns at codes
0 to 7 and up to 5.8 ns at code 15, and that LATE reads 1 only from code
10:

![held-code sweep at tt](doc/fixed_code_sweep.png)

At the lowest amplitude of the range, `make corners AMP=0.9` (3 kOhm) gave:

| run | VRECT (V) | PCE (%) | VCR (%) | reverse charge (%) |
|---|---|---|---|---|
| tt | 1.07 | 55.9 | 119 | 14.6 |
| slow_cold (DONE never rises) | 0.93 | 54.9 | 104 | 1.6 |
| fast_hot | 1.23 | 63.0 | 136 | 5.2 |
| tt, five mismatch samples | 0.87 to 1.10 | 37.8 to 60.0 | 96 to 122 | 2.8 to 10.3 |

Every row that is not met, and every part of the specification not built
yet, is listed in `signoff/pending` with its reason and best figure.

## Sign-off

The project's sign-off is the `signoff` command, which is installed on the
machine and required: `signoff run signoff/iroboost.toml` runs every bench
at every corner and holds each figure to the specification's limits. Only a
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
`build/venv`. `make test` builds the logic from source, runs
`signoff run signoff/iroboost.toml` whole, prints `signoff/pending` and runs
the pytest tests.

| target | what it does |
|---|---|
| `make typ` | one run of the whole rectifier at tt, 1.0 V and 3 kOhm, printing VRECT, PCE and VCR; it fails only when the run fails |
| `make code CODE=8` | the core at one held trim code at tt, printing VRECT, PCE, reverse charge, overshoot and VDDA current |
| `make sweep` | the core at each trim code 0 to 15 at tt, two runs at a time (about 21 minutes), printing turn-off time from the current zero, LATE, reverse charge and PCE, and drawing `doc/fixed_code_sweep.png` |
| `make stage` | the power stage under ideal gate timing at every corner, the reference for the control |
| `make hold` | the power stage at fast_hot, 1.1 V and 6 kOhm with both gates held high for 10 cycles, printing the sets and the device voltages before, during and after the hold |
| `make startup CORNER=slow_cold` | the coil ramped from zero stored energy, printing reset release (`release_us`), calibration done (`done_us`) and VRECT settled (`settle_us`) |
| `make corners AMP=0.9` | the whole rectifier at every corner and at each row's own conditions, then five fixed-seed mismatch samples at typical, printing VRECT, PCE and VCR of every run (about 30 minutes on 8 cores) |
| `make rtl` | the calibration logic's self-checking testbench in Icarus |
| `make flow` | the stock OpenROAD flow on the logic, printing violations, slack and power |
| `make test` | what CI runs |

`make core`, `make model` and `make datasheet` are not built yet; they are
listed in `signoff/pending`.

## Run times

One whole-circuit run of `benches/rectifier.sp` (130 input cycles, 9.6 us)
takes 4 minutes 41 seconds of wall time on one core at tt through
`signoff sim` (a copy of the configuration with only the rows at 1.0 V,
so that it runs the single point), and `make typ` takes 5 minutes 3 seconds,
because it loads the kit's library itself, which costs about 12 seconds.
Both were run on an otherwise idle machine. KLU, which the deck selects,
took the run from 327 to 260 seconds in a pair of `make typ`-style runs
made side by side with other simulations on the machine, with VRECT,
PCE and reverse charge within 1.4 mV, 0.05 points and 0.08 points. `make typ`
reads 1.572 V, 75.0% and 157.2%, a little off the sign-off run's 1.565 V
and 74.7%. `.ci/run` in a fresh clone of 02eeabd, whose circuits and
benches are this tree's, with an empty HOME, installs included, took 14.2
minutes on 8 cores, alone on the machine, and ended SIGNOFF OPEN with 13
pytest tests passed, with the same figures as d464ccf's run. Its `signoff run` has 18
rectifier runs, six of them 200 cycles long. A stage bench run takes
about 7 seconds and a fixed-code core run about 90 seconds.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: power_stage, comparator, core, bias, por, limiter, sense_latch, cal_io, iroboost |
| rtl/ | iroboost_cal.sv, its testbench and the d_cosim smoke deck |
| benches/ | the ngspice decks (rectifier, stage, fixed_code, comparator, driver, turn_on, bias, por, limiter) and the rectifier's measurement script |
| flow/ | the OpenROAD configuration and script for the logic |
| tools/ | gm/ID and delay table generators with their tables, and the held-code sweep script |
| signoff/ | iroboost.toml, the locked limits and the pending list |
| tests/ | pytest tests, tests/cases/ and tests/faults/ |
| doc/ | the design review table and the design notes |
