# Verilog-A model

The model (model/faiqua_model.va, compiled by OpenVAF with `make model`) holds three modules.
faiqua_section is one Tow-Thomas section: the lossy integrator (R1 in, R2 and the banks
across), the output integrator (R4 in, the banks across) and R3 crossed back, each integrator
around an op-amp of finite gain, bandwidth and output impedance. faiqua_replica is the high-Q
section with its input resistors joined at their own node and the cross-coupled pair's
negative damping, whose current saturates at the tail current and so sets the amplitude.
faiqua_comparator is a steep continuous comparator; the logic samples it on its own clock.
model/faiqua_model.spice builds the filter from three sections, lowest Q first.

## Equations

Each op-amp is a Thevenin source on each side of its outputs:

    vout = [gain N(s) vin - Z(s) iout] / D(s)

N, Z and the shared D are polynomials in s normalised to 5 MHz, of order 4, 4 and 5. iout is
the difference of the currents that the two outputs deliver, so each integrator's own load
(its banks, the held units and the resistors) moves the gain as it does on the transistors.
The output then meets a tanh limit at the differential swing that the op-amp reaches into a
3.2 kOhm load.

Each bank is C0 plus the units of its code between the op-amp output and the summing node.
The units that are off load the op-amp output through their hold, and their switches couple
the held plates to the summing node, which adds -k w^2 / (1 + j w / wr) to the integrator's
feedback admittance. Both come per bit from the bank's own admittances. With C0 and every unit
on a switch, that term is a lead: the coupled loss grows as w^2 plus a constant over 2.5 to
7.5 MHz, k comes out negative and wr is set far above the band (1 GHz). A unit that is on adds
its switch's loss to what the output sees, so a bit's held conductance can step either way.

## Parameters

faiqua/model.py takes every parameter from block simulations at the corner of the run, with
faiqua_opamp and faiqua_capbank as their extracted layouts where signoff gives them so:

| Block run | Parameters |
|---|---|
| faiqua_opamp open loop, driven at its inputs and at its outputs, 10 kHz to 1 GHz | gain, N, Z and D, fitted together to the open-circuit gain and the output impedance (Sanathanan-Koerner, at most 0.1 dB off from 0.1 to 30 MHz) |
| faiqua_opamp open loop at DC, ±50 mV in | vsat |
| faiqua_capbank at codes 0, 1, 2, 4, 8, 16 and 31, at 2.5, 5 and 7.5 MHz | C0 and the units, the held load, k and wr |
| res_high_po strips of every drawn length | R1 to R4 of each section and of the replica |
| faiqua_bias with the replica enabled, and one lvt pair device at half the tail current | the pair's gm and tail current |

The model bench prints the main ones with its figures (op-amp gain at DC and at 5 MHz, GBW,
output impedance at 5 MHz, swing, bank C0, unit and held MSB, lag roll-off, section 3's R3,
the pair's gm and tail current), so a change in a cell shows in them.

## Agreement

The bench model (benches/model.py) runs the block simulations, the transistor tuning loop from
the quick estimate with its .ac at the locked code, the model's .ac at that same code, and the
model's own loop with faiqua_tune in d_cosim from code 16. fc_err_pct is the distance between
the two ripple-band edges, and the row model_agreement holds it to 2 %. doc/results.md gives
it at every corner for the CI run that it names.

## What the model leaves out

- The summing nodes' own capacitance (about 1 pF: the op-amp's input, the switches' side of
  the banks and the resistors' ends). It matters only near the op-amp's unity gain, and with
  it the transient solver stalled at the reference clock's edges in the model's loop runs.
- The estimated wire loads of the schematics, and the resistors' end capacitance.
- Common mode: the outputs sit at vcm, and no common-mode loop is modelled.
- Noise, and any distortion other than the swing limit and the pair's tanh.

## Solver settings

- A bank bit turns on over 0.1 V around 55 % of the supply. A step with no slope stalled the
  transient solver when the logic switched a code line, and the threshold keeps the logic
  bridges' undefined level of half the supply from reading as on.
- The model's loop decks set `xtrtol=7`: with the XSPICE logic present ngspice cuts trtol to 1,
  and the first steps then stalled on the op-amp's fastest states.

## The planted compensation fault

tests/faults/compensation_caps_halved.patch draws Cz and Cf at half their area in the schematic
and the layout alike, and `signoff run signoff/faiqua_opamp.toml` catches it by the op-amp's
phase margin. The same patch moves the figures that the model takes from the op-amp. The table
gives them from `make model-lock` on the working tree and from `signoff sim
benches/model_records.toml model_lock` at the same corners on a copy with the patch applied
and the op-amp drawn and extracted again, both before the commit that adds this note. The
figures are of the model, fitted to the extracted op-amp, clean then faulted:

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Op-amp gain at 5 MHz (dB) | 53.54 / 57.54 | 50.2 / 56.72 | 52.98 / 59.37 | 56.32 / 58.27 |
| Op-amp GBW (MHz) | 2375 / 3767 | 1617 / 3425 | 2229 / 4648 | 3274 / 4097 |
| Op-amp output impedance at 5 MHz (kOhm) | 2.45 / 3.061 | 2.108 / 3.366 | 1.792 / 2.814 | 2.529 / 2.603 |

With the fault the model's searches from either end still ended on the code that its replica
needs at every corner, since the model follows the op-amp that it is fitted to; the fault is
a stability fault, and the phase margin row is what catches it.
