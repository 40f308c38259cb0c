# Faiqua

Faiqua is hard IP for SKY130 at 1.8 V: a sixth-order Chebyshev-I active-RC low-pass filter for
one I or Q branch of a direct-conversion LTE receiver, for a 10 MHz channel. A replica of its
high-Q section oscillates at that section's pole frequency, two clocked comparators square it
on the rising and falling edges of the 20 MHz reference, and a counter search in SystemVerilog
steps a 5-bit capacitor code until 32 replica periods last a set number of half cycles of that
reference. The ripple-band edge is then 5.0 MHz.

```
                 code[4:0] ──────────────┬──────────────┬──────────────┐
                                         ▼              ▼              ▼
 inp ─┐  1 kΩ diff   ┌──────────┐   ┌──────────┐   ┌──────────┐
      ├─────────────►│ biquad 1 ├──►│ biquad 2 ├──►│ biquad 3 ├──► outp, outn
 inn ─┘   source     │ Q 0.60   │   │ Q 1.33   │   │ Q 4.63   │
                     │ gain 2   │   │          │   │          │
                     └──────────┘   └──────────┘   └──────────┘
 refclk ─► clock buffer ─┬────────────────────┐
                         ▼                    ▼
 replica (biquad 3, ─► comparator ─► faiqua_tune ─► code[4:0], locked
 negative damping)       ▲                    │
        ▲                └──── enable ────────┤ replica_en
 ibias ─► faiqua_bias: mirrors, vcm divider, replica gating
```

<!-- results: written by make results (faiqua/results.py) up to the end marker -->

Worst figure over the corners of each main row, from signoff run signoff/faiqua.toml in .ci/run
of commit a5ecce7 on a clean clone, 8 cores. doc/results.md holds every row at every corner.

| Row | Limit | Worst | Corner | Netlist | Status |
|---|---|---|---|---|---|
| Tuned ripple-band edge | 4.8 to 5.2 MHz | 5.158 MHz | slow_hot | schematic | pass |
| Passband ripple to 4.5 MHz | ≤ 1.5 dB | 1.383 dB | slow_hot | schematic | pass |
| Rejection at 15 MHz | ≥ 55 dB | 70.56 dB | fast_cold | schematic | pass |
| Differential phase margin of each op-amp | ≥ 45 deg | 52.89 deg | fast_cold | schematic | pass |
| Input noise, 0.1 to 4.5 MHz | ≤ 50 nV/rtHz | 38.17 nV/rtHz | slow_hot | schematic | pass |
| IM3, two tones of 250 mV peak | ≤ -50 dBc | -74.1 dBc | tt | schematic | pass |
| Supply current after lock | ≤ 16 mA | 8.838 mA | tt | schematic | pass |
| Model's cutoff error against the transistors | ≤ 2 % | 1.882 % | slow_cold_rc_low | schematic | pass |

signoff labels a row schematic when any cell of its bench is, and faiqua_bias and
faiqua_comparator are not drawn. faiqua_opamp and faiqua_capbank are simulated as their
extracted layouts in every bench.

<!-- results: end -->

Each section is a fully differential Tow-Thomas loop of res_high_po resistors and two
integrating capacitors, each a 5-bit cap_mim_m3_1 bank switched on the virtual-ground side.
The six op-amps are two-stage Miller amplifiers with continuous-time common-mode feedback and
cross-coupled Rf-Cf compensation between the stages, with Cf equal to Cz.

The bank's fixed part C0 sits on an always-on switch of the same width per pF as the unit
switches, so the whole bank has one Ron·C at every code. Its phase lead offsets part of the
op-amps' lag, which would otherwise raise each section's Q by more at the low codes, where the
pole frequencies are highest. An off unit's node is leaked to vhold (0.72 of vdd, from the bias
block's vcm string) through a pfet 20 µm long, so in the band it follows the output through its
own plates, loads the op-amp by its parasitic alone and keeps its junctions reverse-biased.
Metal5 shields on vdd between the bit buses keep one bit's state out of the next bit's step.

## Results

`doc/results.md` holds the results table of `signoff run signoff/faiqua.toml` from `.ci/run`
on a clean clone, row by row and corner by corner, with the netlist that each figure came from.
`make results` writes it from a finished run.

In every bench of that configuration, top and the replica included, faiqua_opamp and
faiqua_capbank are simulated as their drawn layouts: `make extracted` takes Magic's netlist
of each from `signoff extract` and writes it again with each device's fingers as one instance
of nf fingers (faiqua/extracted.py), and signoff matches that netlist against the schematic
and Magic's capacitance before it is used. faiqua_bias and faiqua_comparator are not drawn,
so signoff names a row's netlist schematic wherever its bench holds them.

Both drawn cells are also signed off alone on Magic's netlist, with SIGNOFF PASS from
`signoff run` of their own configurations:

| Cell | Row | Limit | Extracted layout | Area |
|---|---|---|---|---|
| faiqua_opamp | Phase margin, worse of the differential and CM loops | ≥ 45° | 52.0° at slow_cold_rc_low, 57.4 to 62.1° at the other corners | 10,397 µm² |
| faiqua_capbank | Largest step within ±25 % of mid-code | ≤ 2.5 % | 2.39 to 2.46 % | 21,666 µm² |

Both rows come from `signoff run` of the two cells' configurations, on Magic's netlist, in the
CI run that `doc/results.md` names.

The tuning range is nearly all used. With both cells extracted, top in the CI run that
`doc/results.md` names gave needed codes (the unrounded code at which the replica would run at
5.0 MHz) of 0.21 at slow_hot, 2.77 at slow_cold, 12.42 at tt and 30.69 at fast_cold, and every
search ended on the nearest code with its last count within one of the target of 125: code 0
with 124 at slow_hot and code 31 with 125 at fast_cold. Earlier runs printed a clipped search
at slow_hot and in one fast_cold mismatch sample; they read the count of the other code's
window after the logic stepped back, which doc/design_failures.rst describes, and the mismatch
record still carries those flags from its run before the fix.
`doc/datasheet.md` gives the design, its ports, the results table and the curves, with the
cutoff at the fixed code 16 (3.53 to 6.40 MHz over the corners) against the tuned cutoff
(4.86 to 5.16 MHz), all from the same CI run.
`make crossings` (doc/crossings.md) and `make mismatch` (doc/mismatch.md) record the runs at
the crossings of the specification's ranges and the mismatch samples at the extreme corners,
outside CI. `make tracking` (doc/tracking.md) records the edge against the replica's frequency
at codes 0, 16 and 31 at tt and its passive corners, and `make drift` (doc/drift.md) the edge
at -40, 27 and 85 °C at the code locked at one temperature, with the relock rule. Each keeps the
tables of earlier runs and names its own run by `LABEL=...` (the short commit by default).

The code stays where the search left it, so the edge follows the resistors' temperature
coefficient after lock. In `make drift` on commit cea7874 (doc/drift.md, extracted op-amp and
bank), the edge at a fixed code fell by 358 to 378 ppm/K at the slow corner, 479 ppm/K at tt
and 691 to 718 ppm/K at the fast corner. The nearest relock came after 32 K of cooling from a
lock at 85 °C at the slow corner, so a start pulse should run a new search whenever the die
temperature has moved by 30 K since the last lock. The lock at ff, 1.9 V and 27 °C could not be
read in that record, because one comparator decision in its last window was false; that fault
is open in `signoff/pending`.

Noise comes from .noise of the filter at its locked code with the replica and comparator
powered down, as after lock; ngspice has no periodic noise analysis, so the clocked parts'
noise is not in it.

Open rows and parts still to build are listed, with their reasons, in `signoff/pending`.

## Model

`make model` compiles the Verilog-A model (model/faiqua_model.va) with OpenVAF. Each section is
its two integrators around an op-amp whose gain and output impedance are fitted to the
extracted op-amp's, each bank is C0 plus its code's units with the measured steps, held
load and the lead of its switches, and the replica adds its pair's saturating negative
damping. faiqua/model.py takes every parameter from block simulations at the corner of the run, and doc/model.md
gives the equations, the block runs and what the model leaves out.

The bench model runs those block simulations, the transistor tuning loop and .ac, the model's
.ac at the same code and the model's own loop with faiqua_tune in d_cosim, at every corner;
its row model_agreement holds the two cutoffs within 2 %. In the CI run that
`doc/results.md` names, the model's cutoff was within 0.28 % of the extracted circuit's at tt,
0.62 to 0.97 % at slow_hot, slow_cold and fast_cold, and 1.88 % at slow_cold_rc_low, where the
code is 31; the error grows towards either end of the code range. Two records run the model
where transistors would take too long, failures included:

- `make model-lock` (doc/model_lock.md): the model's loop from code 0 and from code 31 at every
  corner, each checked against the code that the model's own replica needs. On commit a5ecce7
  all eight searches ended right, in up to 32 windows.
- `make model-linearity` (doc/model_linearity.md): IM3 of the 1.5 and 2 MHz tones from 50 to
  500 mV peak differential each, and the 1 dB compression point at 1 MHz, at every corner. On
  commit a5ecce7 the model gave -75.8 to -82.5 dBc at 250 mV, against -74.1 dBc of the
  extracted circuit at tt in CI, so it is a few dB optimistic; the filter model's only
  distortion is the op-amp's swing limit.

The logic bench also runs faiqua_tune in ngspice through d_cosim against the model's replica,
with the typical parameters kept in model/faiqua_parameters_tt.json (`make model-parameters`
writes them again from a run of the model bench at tt).

## Planted faults

Each is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and
each must turn a passing check into a failing one:

| Patch | Slip | Caught by |
|---|---|---|
| cmp_latch_cleared_by_clock | The comparator's output latch is cleared by the clock gate in place of the enable | faiqua: comparator_decisions |
| error_from_registered_count | The logic reads a window's error from the count before its closing cycle | faiqua: logic_bench |
| rz_to_opposite_output | Rz-Cz returned to the opposite output, in schematic and layout | faiqua_opamp: phase_margin |
| compensation_caps_halved | Cz and Cf drawn at half their area, in schematic and layout; it moves the op-amp's gain that the model takes | faiqua_opamp: phase_margin |
| capbank_unit_off_bus | One bank unit drawn off its bus | faiqua_capbank: LVS |

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Differential input, common mode at VDD/2, from a 1 kΩ differential source |
| outp, outn | out | Filtered output into 10 kΩ differential and 2 pF from each side to ground |
| refclk | in | 20 MHz reference, 1.8 V CMOS |
| ibias | in | 10 µA sourced into the pin |
| start | in | A rising edge starts a tuning search from the present code |
| rst_n | in | Active-low asynchronous reset; loads code_init, clears locked, powers the replica down |
| code_init[4:0] | in | Code loaded at reset, mid-scale 16 in normal use |
| code[4:0] | out | Tuning code, changed only at the end of a count window |
| locked | out | High once a search has ended on a code |
| vdd, vss | supply | 1.7 to 1.9 V, -40 to 85 °C |

## Building and testing

Two commands do everything, from the project's root:

    make          # installs NumPy and SciPy, builds the d_cosim library and the Verilog-A
                  # model, draws and extracts the op-amp and the bank, runs top at tt
    make test     # installs pytest if missing, runs pytest, then signoff run on each configuration

`make` ends with `signoff sim signoff/faiqua.toml top --corner tt`, the whole circuit from
reset to lock, which prints the locked code (`code`), the cutoff (`fc_mhz`) and the supply
current (`idd_ma`). `make sim BENCH=name CORNER=corner` runs one bench at one corner, for
example `make sim BENCH=response CORNER=fast_cold`.
`make full-range` runs top from code 16 at every corner and writes its
results, failed runs included, to `doc/full_range.md`. It is not part of CI: on the working
tree between commits c95228a and e711e5a (both cells extracted), with two runs at a time on
8 cores, it took 1 hour 58 minutes. Every corner locked from code 16: tt on code 12 in 5
windows, slow_hot on 0 in 17, slow_cold on 3 in 14 and fast_cold on 30 in 15, with cutoffs
of 4.957 to 5.158 MHz; fast_cold alone took 77 CPU minutes.
`make datasheet RUN=folder RUN_NAME="which run"` writes `doc/datasheet.md` and its curves
(`doc/datasheet_*.png`) from a finished run of `signoff run signoff/faiqua.toml`, and stops on
any file or figure that the run lacks. It installs matplotlib first (`make datasheet-deps`),
which nothing else needs.

`.ci/run` installs the missing Debian packages, checks the tools of the machine image, runs
the same two commands from a clean tree and prints `signoff/pending`. It needs, on PATH,
ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenVAF, OpenROAD and Yosys, the SKY130 kit under
`$PDK_ROOT` and the stock OpenROAD-flow-scripts under `$FLOW_HOME`. Python packages come from
PyPI.

The project needs `signoff`, the sign-off tool of this workplace, which runs every bench at
every corner and holds each figure to the specification's limits in
`signoff/faiqua.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

Every command bench prints its CPU time as `cpu_s`. In the CI run that `doc/results.md` names
(commit a5ecce7, both drawn cells extracted, 8 cores, nothing else running), the whole of
`.ci/run` took 34.2 minutes of wall time, and the command benches of `signoff run
signoff/faiqua.toml` printed 127 CPU minutes in all. The long benches, by their worst corner,
in CPU minutes and wall minutes of that run:

| Bench | Worst corner | CPU min | Wall min | Time-out min |
|---|---|---|---|---|
| top | fast_cold | 14.6 | 14.7 | 120 |
| loopgain | fast_cold | 8.6 | 8.7 | 60 |
| response | fast_cold | 7.3 | 7.4 | 60 |
| model | fast_cold | 7.1 | 7.1 | 60 |
| im3 | tt | 3.3 | 3.4 | 30 |
| startup | fast_cold | 2.3 | 2.4 | 30 |
| lock | tt | 2.2 | 2.2 | 60 |
| noise | tt | 2.0 | 2.0 | 30 |
| logic | its own | not printed | 0.8 | 5 |
| flow | its own | not printed | 3.9 | 30 |

top at tt took 11.3 CPU minutes in that signoff run and 9.7 in the main job of `make`, which
runs it alone. Each time-out is more than twice its bench's wall time in that run. On 2 cores
(`.ci/run` of commit 8160cd8, before the model, on a clean clone, pinned to two cores with
`taskset -c 0,1`, CI=true, empty HOME), CI passed in 65.1 minutes of wall time, of which
`signoff run signoff/faiqua.toml` took 52 minutes, for 87 CPU minutes of command benches in
its 8-core run. The model bench and the fixed-code sweep have since added about 40 CPU
minutes; scaled the same way, a 2-core run would take about 90 minutes, which was not run.

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: leaf cells, then faiqua_biquad, faiqua_replica, faiqua_filter, faiqua_top |
| rtl/, tb/ | Tuning logic, its d_cosim wrapper and its testbenches |
| benches/ | ngspice decks and the command benches |
| layout/ | The klayout.db script that draws faiqua_opamp and faiqua_capbank, and their pictures |
| model/ | The Verilog-A model, its filter netlist and its kept typical parameters |
| mk/ | Make rules of the logic, the model, the layout and the recorded runs |
| faiqua/ | Python: Chebyshev synthesis, measurements, deck assembly, the tuning loop, the model's parameters and the merged extraction |
| flow/ | OpenROAD run of the tuning logic |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Design review, design failure notes, the results table, the recorded crossing and mismatch runs, and the layout pictures |
| tests/ | pytest tests and their inputs |
