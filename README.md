# iroboost

iroboost is a 13.56 MHz single-stage voltage-boosting active rectifier for
SKY130, the AC-DC front end of an inductively powered neural implant. From a
1 V coil amplitude it delivers about 1.1 V DC. It has no supply of its own:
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

RESULTS_TABLE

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

RUN_TIMES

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
