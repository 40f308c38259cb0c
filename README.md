# Faiqua

Faiqua is hard IP for SKY130 at 1.8 V: a sixth-order Chebyshev-I active-RC low-pass filter for
one I or Q branch of a direct-conversion LTE receiver, for a 10 MHz channel. A replica of its
high-Q section oscillates at that section's pole frequency, a clocked comparator squares it,
and a counter search in SystemVerilog steps a 5-bit capacitor code until the replica's period
matches the 20 MHz reference. The ripple-band edge is then 5.0 MHz.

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

Each section is a fully differential Tow-Thomas loop of res_high_po resistors and two
integrating capacitors, each a 5-bit cap_mim_m3_1 bank switched on the virtual-ground side.
The six op-amps are two-stage Miller amplifiers with continuous-time common-mode feedback and
cross-coupled Rf-Cf compensation between the stages, with Cf equal to Cz.

## Results

All figures are of the transistor-level schematic, since no layout is drawn yet. They come
from `signoff run signoff/faiqua.toml` as `.ci/run` ran it on a clean clone beside a copy of
the shared lock on 2026-12-23,
and the `signoff sim` runs of the same circuits gave the same values. The mismatch ranges at
slow_hot, slow_cold and fast_cold come from `signoff sim ... response --corner` runs alone,
since the sign-off run takes its mismatch samples at tt only. The configuration is
signed off only by a last line of SIGNOFF PASS; that run ended SIGNOFF OPEN, with the model
row as the only failure, and it is on the pending list.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Tuned edge, whole circuit from reset (top) | 4.8 to 5.2 MHz | 5.003 | 5.073 | 5.073 | 4.975 |
| Tuned edge under mismatch, 8 samples (response) | 4.8 to 5.2 MHz | 4.991 to 5.013 | 5.064 to 5.083 | 4.941 to 5.085 | 4.906 to 4.984 |
| Locked code (top, response) | | 12 | 0 | 2 | 30 |
| Passband ripple to 4.5 MHz | ≤ 1.5 dB | 0.38 | 0.58 | 0.36 | 0.24 |
| Rejection at 15 MHz | ≥ 55 dB (stretch 65) | 70.1 | 69.9 | 69.7 | 70.1 |
| Differential phase margin, worst op-amp | ≥ 45° | 61.2 | 66.6 | 69.7 | 56.1 |
| Common-mode phase margin, worst op-amp | ≥ 45° | 54.3 | 48.6 | 47.6 | 54.5 |
| Replica start-up, enable to settled | ≤ 6.4 µs | 1.81 | 2.32 | 2.02 | 1.31 |
| Replica amplitude per side | | 0.40 V | 0.46 V | 0.42 V | 0.33 V |
| Input noise, 0.1 to 4.5 MHz | ≤ 50 nV/√Hz | 34.1 | 38.7 | | |
| IM3, 1.5 and 2 MHz at 250 mV each | ≤ -50 dBc (stretch -55 at slow_hot) | -73.0 | -53.9 | | |
| Supply current after lock | ≤ 16 mA | 8.86 | | | |
| Output common mode error (top) | ≤ 50 mV | 12.7 | 10.0 | 12.1 | 16.1 |
| Sections 1 and 2 common mode error after power-up (top, own row) | ≤ 50 mV | 12.7 | 10.0 | 12.1 | 16.1 |
| Output common mode error, 8 samples (cmode) | ≤ 50 mV | 6.2 to 20.8 | | | |
| Lock from one code away | ≤ 2 windows, 1 code moved | 2, 1 | | | |
| Largest bank step within ±25 % | ≤ 2.5 % | 2.41 | 2.45 | 2.45 | 2.38 |
| Bank span | ≥ 25 % | 27.6 | 27.8 | 27.9 | 27.3 |
| Model against transistors | ≤ 2 % | not built | | | |
| Logic testbench failures, reset unknowns | 0, 0 | 0, 0 | | | |
| Routed logic: setup, hold slack, violations | ≥ 0 ns, ≥ 0 ns, 0 | 28.2, 0.090, 0 | | | |

Noise comes from .noise of the filter at its locked code with the replica and comparator
powered down, as after lock; ngspice has no periodic noise analysis, so the clocked parts'
noise is not in it. The stretch IM3 goal at slow_hot is missed by 1.1 dB. The op-amp
bench, which is not a row of the specification, gives 52.9 dB of open-loop gain at 2.5 MHz and
49.5 dB at 5.3 MHz at tt, with 1.44 mA (`signoff sim signoff/faiqua.toml opamp --corner tt`,
schematic).

Open rows and parts still to build are listed, with their reasons, in `signoff/pending`.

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

    make          # installs NumPy and SciPy, builds the d_cosim library, runs top at tt
    make test     # installs pytest if missing, runs pytest, then signoff run on each configuration

`make` ends with `signoff sim signoff/faiqua.toml top --corner tt`, the whole circuit from
reset to lock, which prints the locked code (`code`), the cutoff (`fc_mhz`) and the supply
current (`idd_ma`). `make sim BENCH=response CORNER=fast_cold` runs one bench at one corner.
`make full-range` runs top from code 16 at every corner and writes its
results, failed runs included, to `doc/full_range.md`. It takes far longer than CI and is not
part of it.

`.ci/run` installs the missing Debian packages, checks the tools of the machine image, runs
the same two commands from a clean tree and prints `signoff/pending`. It needs, on PATH,
ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD and Yosys, the SKY130 kit under
`$PDK_ROOT` and the stock OpenROAD-flow-scripts under `$FLOW_HOME`. Python packages come from
PyPI.

The project needs `signoff`, the sign-off tool of this workplace, which runs every bench at
every corner and holds each figure to the specification's limits in
`signoff/faiqua.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

Every tuned bench now starts its loop from the replica estimate, top included. Run alone on
an 8-core machine that other jobs shared, `signoff sim ... top` took 116 CPU seconds at tt and
312 at fast_cold. The full CI run has not been timed since this change.

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: leaf cells, then faiqua_biquad, faiqua_replica, faiqua_filter, faiqua_top |
| rtl/, tb/ | Tuning logic, its d_cosim wrapper and its testbenches |
| benches/ | ngspice decks and the command benches |
| faiqua/ | Python: Chebyshev synthesis, measurements, deck assembly and the tuning loop |
| flow/ | OpenROAD run of the tuning logic |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Design review and design failure notes |
| tests/ | pytest tests and their inputs |
