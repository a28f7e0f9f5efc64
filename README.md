# iroboost

iroboost is a 13.56 MHz single-stage voltage-boosting active rectifier for
SKY130, the AC-DC front end of an inductively powered neural implant. From a
1 V coil amplitude it delivers about 1.0 to 1.3 V DC at typical, depending on
the mode that the stage settles in after calibration. It has no supply of its own:
the comparators, bias, power-on reset and calibration logic all run from the
rectified output, and the comparators are trimmed by a short calibration
after every power-up.

The power stage follows the single-stage voltage-boosting rectifier of
Hosseini, Maghami, Amiri and Sawan (Electronics 12(14), 2023, Section 3). A
gate cross-coupled NMOS pair clamps one coil terminal while two flying
capacitors are charged from the other terminal and stacked on it, so VRECT
can exceed the coil amplitude. Two common-gate comparators time the PMOS pump
switches, and their turn-off levels are trimmed against a sense latch that
tells whether each switch opened before or after its current reversed.

## Block diagram

```
 coil (bench)          +----------------- core ---------------------------+
 RFP o-----------------| power_stage:  Mn1 Mn2  Mp1..Mp4  CFly1 CFly2       |---o VRECT --> load (bench)
 RFN o-----------------|        X1, X2 |        ^ G1, G2                   |       3 kOhm || 500 pF
                       | comparator 1, comparator 2 (4-bit trim each)      |
                       +---------------|--------^---------------^----------+
                                       |        | IB            | trim codes
                        sense_latch x2 <        bias            |
                                 | LATE, TOGGLE                 |
 CLK o----------------------> cal_io / iroboost_cal ------------+---o DONE
                               ^ RSTN
                              por      limiter        (all from VDDA, tied to VRECT)
```

## Results

All figures are schematic transistor-level figures (no layout is drawn yet)
with the calibration logic co-simulated in ngspice through d_cosim. The
signoff run that made them is named in the last column.

| figure | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| VRECT at 1.0 V, 3 kOhm (V) | at least 1.0 | 1.03 | 0.57 | 0.90 | met at tt only |
| PCE at 1.0 V, 3 kOhm (%) | at least 60 | 49.8 | 29.7 | 35.3 | not met |
| VCR at 1.0 V, 3 kOhm (%) | | 103 | 57 | 90 | |
| VRECT at 1.1 V, 6 kOhm, fast_hot (V) | at most 1.8 | | | 1.45 | met |
| reverse charge at the corner's own amplitude (%) | at most 5 | 17.8 | 1.2 | 2.2 | not met at tt |
| reverse charge, five mismatch samples at tt (%) | at most 5 | 8.7 to 22.5 | | | not met |
| cycles from reset release to DONE | at most 150 | 36 | never | 40 | not met at slow_cold |
| cycles from reset release to VRECT settled | at most 150 | 89 | never | 48 | not met at slow_cold |
| VDDA current at 1.0 V, 3 kOhm (uA) | at most 60 | 24.1 | | | met |
| bias start-up (us) | at most 2 | 0 | 0 | 0 | met |
| calibration logic testbench failures | 0 | 0 | | | met |
| logic flow violations, worst slack (ns) | 0, at least 0 | 0, 0.10 | | | met |
| logic power from the flow, estimate (uW) | | 0.65 | | | |
| POR release on a slow ramp (V) | 0.9 to 1.05 | 1.00 | 0.97 | 1.02 | met |

The tt, slow_cold and fast_hot columns are the corners' own amplitudes (1.0,
0.9 and 1.1 V) except in the rows that name 1.0 V. All of them come from
`signoff run signoff/iroboost.toml` on the tree of this commit, whose report
CI prints again. The model rows (the model's worst PCE and its agreement
with the transistors) are not measured, because the model is not built. The
stretch row (PCE of at least 80% at tt) reads 49.8%.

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
| `make typ` | the whole rectifier at typical, printing VRECT, PCE and VCR |
| `make startup CORNER=slow_cold` | the coil ramped from zero stored energy, printing reset release (`release_us`), calibration done (`done_us`) and VRECT settled (`settle_us`) |
| `make corners AMP=0.9` | the whole rectifier at every corner, then five fixed-seed mismatch samples at typical |
| `make rtl` | the calibration logic's self-checking testbench in Icarus |
| `make flow` | the stock OpenROAD flow on the logic, printing violations, slack and power |
| `make test` | what CI runs |

`make core`, `make model` and `make datasheet` are not built yet; they are
listed in `signoff/pending`.

## Run times

One whole-circuit run of `benches/rectifier.sp` (130 input cycles, 9.6 us)
took 3 minutes 37 seconds of CPU on one core at tt, run alone. The whole `signoff run`, with 12 rectifier
runs on 8 cores, took 8.6 minutes of wall time (48.6 minutes of CPU), and
the flow about 1.5 minutes of it. `.ci/run` in a fresh clone with an empty HOME, installs included, took 8.8 minutes on 8 cores.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: power_stage, comparator, core, bias, por, limiter, sense_latch, cal_io, iroboost |
| rtl/ | iroboost_cal.sv, its testbench and the d_cosim smoke deck |
| benches/ | the ngspice decks and the rectifier's measurement script |
| flow/ | the OpenROAD configuration and script for the logic |
| tools/ | gm/ID and delay table generators, with their tables |
| signoff/ | iroboost.toml, the locked limits and the pending list |
| tests/ | pytest tests, tests/cases/ and tests/faults/ |
| doc/ | the design review table and the design notes |
