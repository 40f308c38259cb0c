# Faiqua

Faiqua is hard IP for SKY130 at 1.8 V: a sixth-order Chebyshev-I active-RC low-pass filter for
one I or Q branch of a direct-conversion LTE receiver, for a 10 MHz channel. A replica of its
high-Q section oscillates at that section's pole frequency, two clocked comparators square it
on the rising and falling edges of the 20 MHz reference, and a counter search in SystemVerilog
steps a 5-bit capacitor code until 32 replica periods last a set number of half cycles of that
reference. The ripple-band edge is then 5.0 MHz, or 10.0 MHz for a 20 MHz channel with the
wide input high.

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
 ibias, pd ─► faiqua_bias: mirrors, vcm divider, replica gating, power-down
```

<!-- results: written by make results (faiqua/results.py) up to the end marker -->

Worst figure over the corners of each main row in each setting, from .ci/run of commit 9775799
on a clean clone, pinned to 6 of the 8 cores beside a 2-core run. doc/results.md holds every row
at every corner.

| Row | Narrow limit | Worst | Corner | Wide limit | Worst | Corner | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Tuned ripple-band edge | 4.8 to 5.2 MHz | 5.114 MHz | slow_hot | 9.6 to 10.4 MHz | 9.665 MHz | slow_cold_rc_low | no schematic cell | pass; pass |
| Passband ripple to 4.5 or 9 MHz | ≤ 1.5 dB | 0.4842 dB | slow_hot | ≤ 1.5 dB | 1.382 dB | slow_hot | no schematic cell | pass; pass |
| Rejection at 15 or 30 MHz | ≥ 55 dB | 68.84 dB | slow_hot | ≥ 55 dB | 69.72 dB | tt | no schematic cell | pass; pass |
| Differential phase margin of each op-amp | ≥ 45 deg | 49.62 deg | fast_cold | ≥ 45 deg | 51.16 deg | slow_cold_rc_low | no schematic cell | pass; pass |
| Input noise, 0.1 to 4.5 or 9 MHz | ≤ 50 nV/rtHz | 37.6 nV/rtHz | slow_hot | ≤ 50 nV/rtHz | 41.43 nV/rtHz | slow_hot | no schematic cell | pass; pass |
| IM3, two tones of 250 mV peak | ≤ -50 dBc | -71.83 dBc | tt | ≤ -50 dBc | -66.12 dBc | tt | no schematic cell | pass; pass |
| Supply current after lock | ≤ 16 mA | 8.869 mA | tt | ≤ 16 mA | 8.86 mA | tt | no schematic cell | pass; pass |
| Model's cutoff error against the transistors | ≤ 2 % | 1.004 % | fast_cold | none yet |  |  | no schematic cell | pass; not built |

faiqua_opamp, faiqua_capbank, faiqua_bias and faiqua_comparator are simulated as their
extracted layouts in every command bench, which signoff labels as having no schematic
cell. The settings bench, a plain deck that includes the filter's netlists by file, is
labelled schematic. The Verilog-A model has no wide setting yet.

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
own plates and loads the op-amp by its parasitic and the leak's 0.5 µS or so. The junctions
stay off: with the IM3 tones at slow_hot on code 0, a scratch transient (schematic bank) put
0.21 V of forward bias at most on an off unit's n+ to p-well junction.
Metal5 shields on vdd between the bit buses keep one bit's state out of the next bit's step.

Each integrator side carries its capacitance as two equal halves on the same code, four
faiqua_capbank cells in sections 1 and 2 and two in section 3. In the wide setting the second
halves are opened, C0 and units alike: their code lines go low through AND gates on wide, and
their C0 switch's enable with them, so an opened half is held as an off unit is and loads the
output by its parasitic alone. Each half bank keeps the whole bank's Ron·C, so the switches'
lead scales with the setting. The replica's two halves are always in, so the replica runs in
the narrow setting and one search serves both; a change of wide needs no new search. The
op-amps' lag against each section's f0 doubles in the wide setting, so a resistor of 13.3 R2
is switched across R2 in each lossy integrator by wide, which lowers each section's Q by 7 %
there and leaves the narrow setting as it was.

With pd high the bias block shunts the 10 µA reference to vss, holds its mirror gates off and
every op-amp bias output at vss, and opens one head switch above the vcm and vhold dividers.
Each op-amp has an enable, which the top level drives from pd through an inverter and the
replica from its own enable: while it is low, two small pfets hold the first-stage outputs at
vdd, so the output pfets are off, and the start-up chain is opened. The logic keeps its code,
and refclk may stop once it has run four cycles with pd high.

## Results

`doc/results.md` holds the results table of `signoff run signoff/faiqua.toml` from `.ci/run`
on a clean clone, row by row and corner by corner, with the netlist that each figure came from.
`make results` writes it from a finished run.

In every bench of that configuration, top and the replica included, the four analog leaves,
faiqua_opamp, faiqua_capbank, faiqua_bias and faiqua_comparator, are simulated as their drawn
layouts: `make extracted` takes Magic's netlist of each from `signoff extract` and writes it
again with each device's fingers as one instance of nf fingers (faiqua/extracted.py), and
signoff matches that netlist against the schematic and Magic's capacitance before it is used.
What the levels above add (the filter's resistors and switches, the kit's buffers and gates,
the wiring between leaves) is simulated from their netlists with no drawn wiring.

Each drawn cell is also signed off alone on Magic's netlist, with SIGNOFF PASS from
`signoff run` of its own configuration in the CI run that `doc/results.md` names:

| Cell | Row | Limit | Extracted layout | Area |
|---|---|---|---|---|
| faiqua_opamp | Phase margin, worse of the differential and CM loops | ≥ 45° | 51.8° at slow_cold_rc_low, 57.3 to 62.1° at the other corners | 10,433 µm² |
| faiqua_capbank | Largest step within ±25 % of mid-code, one half bank | ≤ 2.5 % | 2.39 to 2.45 % | 21,705 µm² |
| faiqua_bias | Worst output current's error against twice the reference | ≤ 2 % | 0.18 to 1.13 % | 16,080 µm² |
| faiqua_comparator | Decisions wrong or not held through reset, 11 edges with the replica's swing | 0 misses | 0 at the four corners and in 16 mismatch samples at tt | 685 µm² |

The bias block's own current with pd high was 1.4 nA at tt in the same run.

The tuning range is all used, and 5 bits cannot leave a code of margin at each end. The
needed code is the unrounded code at which the replica would run at the loop's target, read
from the replica's own zero crossings at the locked code in the same run. The response bench
in the CI run that `doc/results.md` names gave needed codes of -0.004 at slow_hot, 2.46 at slow_cold, 11.97 at tt, 30.73 at fast_cold
and 31.03 at slow_cold_rc_low. slow_hot and slow_cold_rc_low lie just past the ends of the
range, by 0.004 and 0.03 code, and stop on codes 0 and 31 with edges of 5.114 and 4.918 MHz,
within the specification's limits.
At the crossings of the specification's ranges (`make crossings`, doc/crossings.md, run on
commit a772dc9 with the whole bank) the needed code reached -0.30 at ff, 85 °C, 1.9 V with high
resistors and capacitors, where the edge at code 0 was still 5.043 MHz. A half bank has
Cu/C0 of 0.0262, as the whole bank had, so C(31)/C(0) is about 1.81, and its largest step within
±25 % of mid-code was 2.39 to 2.45 % against the specification's 2.5 %: with 31 equal units, a
code more at each end would need a ratio of 1.88 to 1.89 and a step of 2.6 to 2.7 %.
With the replica exactly on its target, the edge would lie at -1.5 to +2.4 % of 5.0 MHz over
the corners of the CI run of commit a772dc9 (whole bank, +2.4 % at slow_hot), wider than the
±1.5 % aimed at; doc/design_failures.rst gives the three attempts and the cause, the edge's
fall against the replica across the codes. That figure was not worked out again for the half
bank. `doc/datasheet.md` gives the design, its ports, the results table, the tuning range left
at every corner and the curves of the narrow setting from the CI run of commit a772dc9, before
the wide setting, power-down and the last two drawn cells; it is not regenerated yet
(`signoff/pending`).
`make crossings` (doc/crossings.md) and `make mismatch` (doc/mismatch.md) record the runs at
the crossings of the specification's ranges and the mismatch samples at the extreme corners,
outside CI, in the narrow setting, and were last run with the whole bank. `make tracking` (doc/tracking.md) records the edge against the replica's frequency
at codes 0, 16 and 31 at tt and its passive corners, and `make drift` (doc/drift.md) the edge
at -40, 27 and 85 °C at the code locked at one temperature, with the relock rule. Each keeps the
tables of earlier runs and names its own run by `LABEL=...` (the short commit by default).

The code stays where the search left it, so the edge follows the resistors' temperature
coefficient after lock. In `make drift` on commit a772dc9 (doc/drift.md, run after, circuit
of commit cea7874, extracted op-amp and bank), the edge at a fixed code fell by 358 to
378 ppm/K at the slow corner, 479 ppm/K at tt and 691 to 718 ppm/K at the fast corner. The
nearest relock came after 32 K of cooling from a lock at 85 °C at the slow corner, so a start
pulse should run a new search whenever the die temperature has moved by 30 K since the last
lock. The lock at ff, 1.9 V and 27 °C could not be read in that record, nor in an earlier run
of the same record on commit f731de2, because one comparator decision in its last window was
false; that fault is open in `signoff/pending`.

In the same CI run, with pd high and refclk stopped, the whole circuit drew 0.908 µA at tt
(row pd_current, against 1 µA; the powerdown bench, the logic holding the code that reset
loaded). After a lock at tt and at slow_cold, top raised pd for 5 µs with a 1 MHz tone at the
input, and from 2 µs after pd fell the tone's amplitude was within 0.017 dB and the output
common mode within 1.3 mV of their values before pd rose, at the kept code with no new search
(rows pd_wake_tone and pd_wake_cm). Power-down must be held at least four refclk cycles, which
the logic needs to see it.

Noise comes from .noise of the filter at its locked code with the replica and comparator
powered down, as after lock; ngspice has no periodic noise analysis, so the clocked parts'
noise is not in it.

Open rows and parts still to build are listed, with their reasons, in `signoff/pending`.

### The drawn bias block

The pfet mirrors stand in common-centroid rows, the nfet mirror's fingers sit symmetrically
about the cell's centre, and the six divider strips are interdigitated, with vcm's two strips
symmetric. vcm has its own pair of strips: on wake-up the banks' off units recharge from vhold
through their 2 MΩ holds for microseconds, and on a shared string that load held vcm 6 % low
2 µs after pd fell. In power-down the cascode bias pc is held at vss with its diode's supply
open, so that on wake-up the diode charges pc at once and the outputs come back without the
overshoot of a slow pc (doc/design_failures.rst).

### The drawn comparator

The StrongARM latch sits above a shared substrate tap, mirrored about the cell's axis: the
n-row with the input pair and the tail, a gate channel with on and op, and the p-row with the
cross-coupled and reset pfets. The tail is drawn as two fingers about the axis, and ck runs on
the axis in metal3 to the tail's gate bar and to the reset pfets' bars, which are joined in
metal1, so it crosses on and op alike. The inputs stay on their gate bars with no track beside
a latch node. Below the tap, ten columns each hold an nfet over a pfet on one gate: the output
buffer, the SR latch's columns together, then the clock gate and the enable inverter.

- The cell is 25.0 by 27.4 µm (685 µm²), with no error in the kit's KLayout deck or Magic's
  full rules, and LVS matches 35 devices and 7 ports. Magic finds 111.1 fF of wiring.
- Each latch node carries about 7.8 fF of wiring. The delay bench at tt, from the clock
  buffer to the output, gives 0.76 to 0.89 ns with the extracted cell against 0.42 to 0.49 ns
  with the schematic (`signoff sim` of cmp_delay on the drawing of commit bb4dfcf, from a
  scratch configuration that includes signoff/faiqua.toml, kit cells as schematics). In a
  scratch run of the first drawing with Magic's wiring capacitors taken out, the delay came
  within 4 % of the schematic's, so the wiring accounts for the rest.
- At ss, 1.60 V with 0.2 mV in, the same bench gives 2.99 ns at 85 °C and 5.06 ns at -40 °C
  on the extracted cell (1.46 and 2.01 ns on the schematic). The logic's constraints now allow
  6.0 ns of input delay on cmp and cmp_fall.
- The extracted cell resolves 0.15 mV in that bench at tt and not 0.1 mV, the schematic
  0.05 mV, so the drawing leaves the latch balanced to about 0.1 mV.
- With the extracted cell, cmp_hold at tt (16 mismatch samples) gives no miss, and the output
  with the steady 5 mV pair moves 1.1 to 7.8 mV peak to peak (1.2 to 2.3 mV on the schematic).
  The lock bench at tt locks from code 11 at code 12 in 2 windows with a needed code of 11.974,
  as it does with the schematic.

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
`doc/results.md` names, the model's cutoff was within 0.27 to 0.47 % of the extracted
circuit's at tt, slow_hot and slow_cold, 0.88 % at slow_cold_rc_low and 1.00 % at fast_cold,
both on code 31. Two records run the model where transistors would take too long, failures
included. Both were last run on commit a5ecce7, before the bank and the switches were mended,
and were not run again on the mended design:

- `make model-lock` (doc/model_lock.md): the model's loop from code 0 and from code 31 at every
  corner, each checked against the code that the model's own replica needs. On commit a5ecce7
  all eight searches ended right, in up to 32 windows.
- `make model-linearity` (doc/model_linearity.md): IM3 of the 1.5 and 2 MHz tones from 50 to
  500 mV peak differential each, and the 1 dB compression point at 1 MHz, at every corner. On
  commit a5ecce7 the model gave -75.8 to -82.5 dBc at 250 mV, against -74.1 dBc of the
  extracted circuit at tt in that commit's CI, so it is a few dB optimistic; the filter
  model's only
  distortion is the op-amp's swing limit.

The logic bench also runs faiqua_tune in ngspice through d_cosim against the model's replica,
with the typical parameters kept in model/faiqua_parameters_tt.json (`make model-parameters`
writes them again from a run of the model bench at tt).

## Planted faults

Each is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and
each must turn a passing check into a failing one:

| Patch | Slip | Caught by |
|---|---|---|
| cmp_latch_cleared_by_clock | The comparator's output latch is set and cleared through the clock gate in place of the enable, in schematic and layout | faiqua: comparator_decisions; faiqua_comparator: decisions |
| error_from_registered_count | The logic reads a window's error from the count before its closing cycle | faiqua: logic_bench |
| rz_to_opposite_output | Rz-Cz returned to the opposite output, in schematic and layout | faiqua_opamp: phase_margin |
| compensation_caps_halved | Cz and Cf drawn at half their area, in schematic and layout; it moves the op-amp's gain that the model takes | faiqua_opamp: phase_margin |
| capbank_unit_off_bus | One bank unit drawn off its bus | faiqua_capbank: LVS |
| second_half_left_in | One side's second half bank in section 3 wired to the first half's code lines and enable, so it stays in when wide is high | faiqua: wide_halving |
| bias_left_on_in_power_down | The bias block's pd tied to vss in the top level, so pd reaches the logic and the op-amps' enables but the op-amps' bias currents, the replica's reference and the dividers stay on | faiqua: pd_current |

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Differential input, common mode at VDD/2, from a 1 kΩ differential source |
| outp, outn | out | Filtered output into 10 kΩ differential and 2 pF from each side to ground |
| refclk | in | 20 MHz reference, 1.8 V CMOS |
| ibias | in | 10 µA sourced into the pin |
| start | in | A rising edge starts a tuning search from the present code |
| rst_n | in | Active-low asynchronous reset; loads code_init, clears locked, powers the replica down |
| wide | in | Static. Low: 5.0 MHz ripple-band edge. High: 10.0 MHz at the same code, with no new search |
| pd | in | Static. High: every op-amp, the bias and its vcm divider, the replica and the comparators off; the logic keeps its code. Synchronised to refclk in the logic, so refclk must run for 4 cycles after each change |
| code_init[4:0] | in | Code loaded at reset, mid-scale 16 in normal use |
| code[4:0] | out | Tuning code, changed only at the end of a count window |
| locked | out | High once a search has ended on a code |
| vdd, vss | supply | 1.7 to 1.9 V, -40 to 85 °C |

### Power-down

pd reaches the bias block at once and the logic through a two-flop synchroniser, and the
logic acts on the third refclk edge after a change. A search in progress is aborted, and the
code and locked go back to their values at the search's start. A flag records whether a search
is due on release: reset, an abort and a start during pd set it, and a lock clears it. Each
sequence below is a case of the logic testbench (`make logic`):

| Sequence | While pd is high | After pd falls |
|---|---|---|
| pd during a search, in the settling wait or while counting, for 200 or 1000 cycles | Search aborted, code and locked as at its start, replica_en low | Search from that code |
| The same with refclk stopped during pd, released before or after it runs again | The same, held with no clock | Search from the third refclk edge with pd low |
| pd after a lock | Code held, locked high | No search |
| pd after a time-out with no lock since reset | Code held, locked low | Search |
| pd after a time-out that followed a lock | Code held, locked low | No search |
| Reset while pd is high | code_init loaded, locked low | Search from code_init |
| start while pd is high | Ignored | Search from the present code |

pd also turns every op-amp off through its enable, and stops the replica's start pull, which
would otherwise draw about 7 µA. The pull precharges the replica again from the moment pd
falls, so a search after release starts about 100 ns later from a partly precharged replica.
In a scratch run at tt it still reached 90 % of its amplitude 1.8 µs after enable, as from a
full precharge (Design failures, "Power-down: op-amps and the replica's start pull left
on").

## Building and testing

Two commands do everything, from the project's root:

    make          # installs NumPy and SciPy, builds the d_cosim library and the Verilog-A
                  # model, draws and extracts the four analog leaves, runs top at tt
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
any file or figure that the run lacks. It adds the drift table, the drift per kelvin and the
relock rule from the run folder of `make drift` (`DRIFT=build/records/drift`, named by
`DRIFT_NAME="which run"`), and lists any corner of that record that printed no edges. It
installs matplotlib first (`make datasheet-deps`),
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
(commit 9775799, all four analog leaves extracted, pinned to six of the eight cores while a
2-core run of commit a5c8117 used the other two), the whole of `.ci/run` took 98 minutes of
wall time: 36 for top at tt in the main job of `make`, then 55 for the spec check of
`signoff run signoff/faiqua.toml`, whose length top at tt and at fast_cold set, and the rest
for the faults and the four cells' own configurations. That is far over the 30 minutes aimed
at on 8 cores, and no 8-core run was made of this commit. The 8-core run of commit 1a72bc2 (the
wide setting with the op-amp and the half bank extracted, no other simulation running) took
86 minutes, with top at fast_cold at 64 wall minutes. The long benches, by their worst
corner, in CPU minutes and wall minutes of the run of commit 9775799:

| Bench | Worst corner | CPU min | Wall min | Time-out min |
|---|---|---|---|---|
| top | fast_cold | 45.1 | 45.7 | 200 |
| loopgain | fast_cold | 11.5 | 11.7 | 60 |
| response | fast_cold | 8.0 | 8.2 | 60 |
| im3 | slow_hot | 7.1 | 7.3 | 30 |
| model | fast_cold | 5.9 | 5.9 | 60 |
| lock | tt | 3.0 | 3.0 | 60 |
| powerdown | tt | 2.6 | 2.6 | 30 |
| noise | tt | 2.0 | 2.0 | 30 |
| startup | fast_cold | 1.6 | 1.6 | 30 |
| logic | its own | not printed | 0.5 | 5 |
| flow | its own | not printed | 3.1 | 30 |

top at tt took 36.0 CPU minutes in the main job and 44.3 in the signoff run, against 22.9 in
the 8-core run of commit 1a72bc2: it now locks in two windows where it locked in one, and it
runs power-down, the wake-up and the change of setting after lock. Each time-out is more than
twice its bench's wall time in both runs. On 2 cores, the `.ci/run` of commit a5c8117 (the
wide setting, op-amp and half bank extracted, bias and comparator as schematics) on a clean
clone pinned to two cores, with the other six busy, took 140 minutes, over the 120 allowed, and passed. The whole-circuit loop runs
set CI's length, and cutting them is the next step (`signoff/pending`).

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: leaf cells, then faiqua_biquad, faiqua_replica, faiqua_filter, faiqua_top |
| rtl/, tb/ | Tuning logic, its d_cosim wrapper and its testbenches |
| benches/ | ngspice decks and the command benches |
| layout/ | The klayout.db script that draws faiqua_opamp, faiqua_capbank, faiqua_bias and faiqua_comparator, and their pictures |
| model/ | The Verilog-A model, its filter netlist and its kept typical parameters |
| mk/ | Make rules of the logic, the model, the layout and the recorded runs |
| faiqua/ | Python: Chebyshev synthesis, measurements, deck assembly, the tuning loop, the model's parameters and the merged extraction |
| flow/ | OpenROAD run of the tuning logic |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Design review, design failure notes, the results table, the recorded crossing and mismatch runs, and the layout pictures |
| tests/ | pytest tests and their inputs |
