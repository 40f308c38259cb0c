Design failures
===============

Each failure met while building the circuit, its benches and measurements, with its cause and
the fix now in place. Each figure names the run that gave it. The notes before "A schematic
fault against a drawn cell" give figures of the schematic; from that note on, a figure of an
extracted layout says so.

Op-amp dead at cold corners
---------------------------

The filter came up with every op-amp output at 0 V at slow_cold. With the outputs low, the
section inputs follow them down, the nfet_01v8_lvt pair turns off and its pfet loads pull both
first-stage outputs to vdd. The output pfets are then off and the biased nfet sinks hold the
outputs at ground. The common-mode loop cannot act through a pair that is off, so the state is
stable.

We added a start-up path to faiqua_opamp. A weak pfet_01v8 senses the output common mode and,
while it is low, feeds an nfet mirror that pulls both first-stage outputs down, which turns the
output pfets on. With the outputs at mid-supply the pfet's ``|Vth|`` of about 1 V leaves it under a
nanoamp. The tuning loop and top runs now ramp vdd and ibias from zero, so that every corner
starts from power-up and not from an operating point picked by the solver.

Replica limiter set by diode thresholds
---------------------------------------

The first replica limited its amplitude with back-to-back diode-connected lvt devices in series
with a damping resistor. In a transient run of the replica at tt they only began to conduct near
0.55 V per side and loaded the summing nodes, so the amplitude sat above the op-amps' swing and moved with temperature.

The negative damping is now a cross-connected lvt pair on a 40 µA tail. Once the pair switches
fully its current saturates, and the amplitude settles where the fundamental of that current
equals the loss in R2, 0.40 V per side at tt in the startup bench.

Idle replica with no defined operating point
--------------------------------------------

With the replica's op-amps switched off, ngspice found no operating point for the idle replica,
and the first transient step failed with the timestep too small. The kit's pw2dn diode, used
for the p-well junction of the bank switches, has a series resistance of about 1 nOhm, and
whenever its p-well node is not held by a running op-amp the transient solver stalls on it.
The bank now carries that junction as its capacitance at 0.9 V reverse bias (110 fF for the
320 µm² well), read from the same diode in a scratch .ac run at tt.

Replica pulling vcm
-------------------

The first idle replica held its outputs at the rails and its lossy integrator's outputs at vcm
through switches, and R1 returned to vcm as in the filter. Any imbalance of the parked levels,
and the damping pair's unequal currents while running, then flowed into the vcm divider. A
scratch transient run of bias, replica and comparator at tt moved vcm by 235 mV with the
replica idle and by 59 mV with it running, which the whole filter would follow.

The two halves of R1 now meet at a node of their own, which keeps the differential feedback
factor of the filter, and the outputs are parked through 100 kOhm pulls, about 110 mV apart
at 8 µA by hand calculation. The startup bench now prints a vcm error below 1 µV idle and
running at every corner (CI sign-off run).

Filter edge above 5 MHz at code 12
----------------------------------

With the drawn bank in place of the first estimate, the filter's edge at code 12 was 5.16 MHz
at tt, in a scratch .ac run with an ideal stand-in for the bias block, which was not written
yet. Every filter and replica resistor was made 3.1 % larger in value, which put the edge at
4.99 MHz at code 12 in the same kind of run. TARGET was then set to 125 from a scratch replica
run at code 12 with the same stand-in (125.1 counts of the 20 MHz reference over 32 periods).
With the real bias block and comparator the startup bench gives 4.732 MHz at code 16, which
scales to 125.3 counts at code 12, within 0.5 of TARGET, and the lock run locks at code 12.

Common-mode loop with too little margin
---------------------------------------

The first loopgain run at tt (``signoff sim``, schematic) gave 63° of differential margin
but only 12.7° for the common-mode loops, crossing near 60 MHz. Three causes were found in
turn, each by a loopgain run of the schematic at tt.

- The CMFB diode carried 20 µA against 1.2 pF of load gates, a pole near 30 MHz. Running the
  diodes and error pair at 80 µA moved it up, but the crossover rose to 89 MHz and the margin
  fell to 1.3°.
- The wider error pair put 0.1 pF on the sensed common mode behind 25 kOhm, a pole near
  60 MHz. A 0.25 pF MIM across each sense resistor keeps the sense flat, which gave 32°.
- The loop gain itself was too high. A 1 kOhm degeneration in each side of the error pair
  halves its gm and brought the crossover to about 62 MHz with 54° of margin. A 3.3 kOhm
  degeneration gave 76° but left the error pair's tail without headroom and the output
  common mode 137 mV high in the op-amp bench. At 1 kOhm the ``signoff sim`` runs of the
  op-amp bench show 10 to 16 mV over the four corners, once the CMFB tail is 9 units instead
  of 8 to match the main tail's current at its lower drain voltage.

Splitting the first-stage loads so that only a few units took the CMFB control also cut the
loop gain, but the op-amp bench then found a dead state in which the fixed units hold the
first stage up against the start-up path. That bench also pulled vcm down (see below), so the
case is not a clean one, but the split was not kept.

The loopgain bench also reported one margin of 423°. Below its crossing that CM loop meets the
filter's own resonance and its phase turns through +180°, so the unwrapped phase carried a
whole extra turn. The margin is now the distance from -180° modulo one turn, with a test that
adds such a turn to a two-pole loop of known margin.

Op-amp bench pulling vcm
------------------------

The op-amp bench first returned its 3.2 kOhm loads to the bias block's vcm. With the
first-stage loads split, its operating point came out with the op-amp off and vcm at 0.40 V,
since 1.6 kOhm of load against the divider's 24 kOhm let the outputs drag vcm down (a scratch
copy of the ``signoff sim`` deck at tt). The loads now return to a mid-supply source of the
bench, so that the bench no longer loads the bias block.

Comparator hysteresis and a fast_cold misdecision
-------------------------------------------------

The first comparator put its NAND output latch straight on the StrongARM's latch nodes. The
latch's gate load depended on the stored bit, which gave more than 5 mV of hysteresis in
scratch transient runs at the four corners. Small inverters now buffer the latch nodes, and
their state is the same after every reset. With a short tail device, 5 mV decisions at
fast_cold came out right only with 10 ps time steps; a weak tail (w 1, l 0.5) gives the same
decisions at 0.05 ns steps with trap as at 0.01 ns with gear.

Measurement and bench failures
------------------------------

- settling_time first took a run as settled whenever its last peaks lay within the band of
  their own mean, so a slowly growing amplitude passed. Its test with a 4 µs time constant
  failed; the final stretch must now spread by less than the band.
- top read its loop data with the tuning helper's list of vectors, and the strict reader
  refused the extra supply and output columns (first top run at tt). The helper now takes the
  list of saved vectors.
- At fast_cold the averaging window after lock ran a rounding error past the last data point,
  and top failed without figures (``signoff sim`` at fast_cold). The window now ends at the last
  point of the run.
- cmode wrote ``{vdd/2}`` inside its control section, where ngspice substitutes no parameters,
  so no measure had a vector (``signoff sim`` at tt). It now takes v(vdd)/2.
- The flow's timing report called OpenSTA functions that this OpenROAD no longer has, and the
  logic testbench gave false failures for replica periods under three clocks and for a
  restart that locks in its second window at some phases. Both were corrected before the flow
  and logic benches were added.

Whole-circuit loop too slow for CI
----------------------------------

top overran its time-out at tt and fast_cold on a loaded 8-core machine, because at tt it
searched from code 16 over five windows. It now starts from the replica estimate at every
corner, tt included, and locks in one or two windows; the search from code 16 is the make
target ``full-range``. Any XSPICE device makes ngspice cut trtol from 7 to 1, and
``set xtrtol=7`` cut the time points of a 3 µs slice of top at tt from 1,595 to 995 a µs, but
it is not kept (next note).

Comparator misdecisions at a coarse time step
---------------------------------------------

With trtol back at 7 and a 10 ns maximum step, the StrongARM latch decided wrongly. At
slow_hot the comparator gave edges one or two clock cycles apart in response, and at tt the
lock ended on code 11 with a count two below TARGET. With trtol at 7 and a 2 ns step, top at
slow_hot still gave one edge less than a clock cycle after another. A clock without
breakpoints failed the same way. The loop runs keep ngspice's trtol of 1, a 2 ns maximum step
and the pulse source's breakpoints, and every loop run fails when its comparator edges are not
about one replica period apart (``signoff sim`` of response and top, schematic).

Well diode that fails the operating point
-----------------------------------------

The kit's pw2dn diode sets a series resistance of 900e-12 Ohm, which ngspice divides by the
area, and the idle replica's operating point failed on it. The 110 fF capacitor that stood in
for it was an ideal element inside a cell to be drawn. Both it and the ps2dn diode of the deep
n-well are gone from faiqua_capbank. Magic extracts the wells as capacitance and draws no
diode for them, so the extracted netlist will carry the junctions and the schematic runs
have none.

Off units forward-biased at 85 °C
---------------------------------

At code 0 every unit is off, and its floating node followed about 96 % of the output swing, so
the switch's n+ to p-well junction was driven forward. IM3 at slow_hot was -53.9 dBc, against
-71.4 dBc with the nodes held (fixed-code IM3 deck at slow_hot, schematic). A weak pfet per
unit group now holds an off node at vdd. Its on-resistance times the group's capacitance
gives a corner near 12 MHz on every bit, so the op-amp sees a resistor near its loop
crossover rather than up to 31 units of capacitance.

The hold moved the bank and the edge
------------------------------------

With the hold, off units no longer couple through their floating nodes. C(0) fell from 7.164
to 6.978 pF, Cu/C0 rose to 2.76 % and the step at tt to 2.54 %. The C0 plates went from 29.35
to 30.25 µm, which restores 2.60 %. That moved the typical needed code from 11.9 to 10.0, and
the hold's loss at 5 MHz raised the tuned edge at tt to 5.07 MHz. The replica's resistors are
now 3.9 % lower in value and the filter's 2.5 % lower (``signoff sim`` of response at tt:
needed code 11.99, code 12, 4.98 MHz). Note that the hold's effect falls with the number of
off units, so the edge then ran from 5.06 MHz at slow_hot (code 0) to 4.85 MHz at fast_cold
(code 31). The filter's resistors were lowered by another 0.9 % to center that spread in the
cutoff limits.

Common-mode loop set by passives
--------------------------------

The CM loop's gain was set by the 1 kOhm degeneration of the error pair and its crossover by
Cz plus Cf, while the poles above it come from transistors, so slow transistors with low
passives left 37.6° (crossing run of the first circuit). Removing the degeneration alone gave
17°, because the error pair's tail then ran out of headroom. The degeneration is gone, the
error pair is halved, the tail mirror has one unit less, and a MIM ratio from cms to vcm
passes about 0.4 of the output common mode to the pair, so the crossover follows the
transistors (40 to 54 MHz).

CM reference pulled by the op-amps
----------------------------------

The first form of that ratio was a 16.7 kOhm resistor from each op-amp's cms to vcm. In top at
slow_hot the output common mode then sat 125 mV high while tuning and 375 mV high after lock:
eight such paths outweighed the 24 kOhm vcm divider, so vcm followed the op-amps, and the idle
replica's parked outputs pulled it up. The resistor is gone and only the 0.75 pF MIM sets the
ratio, above a few MHz.

Start-up sense on a held node
-----------------------------

With cms held towards vcm, the start-up device could no longer see a dead output state on it,
and the op-amp bench at tt landed with its tail at 7 µV and its outputs at ground. The start-up
now senses the outputs directly, with two pfet_01v8 in series, one gated by each output.

Op-amp bench on the dead state
------------------------------

The op-amp's own loop bench found its operating point with both outputs at ground, the same
dead state that the start-up path mends in a power-up ramp. An .ac run has no ramp, so the
bench now sets a .nodeset of mid-supply on the outputs and the integrator's inputs. Only the
whole-circuit runs judge the start-up itself.

A fault that no row catches
---------------------------

The first planted circuit fault returned Cf to its own output. Both branches then act as Miller
capacitors, the op-amp stays stable with more margin, and the phase-margin row still passed, so
the fault showed nothing. The planted fault returns Rz-Cz to the opposite output instead, which
gives positive feedback through both branches.

Comparator glitch counted as an edge
------------------------------------

In the CI run of the commit that started every tuned bench from the estimate, three of the
eight mismatch samples of response at tt stopped with comparator edges 1 and 2 cycles apart.
In sample 5 cmp fell 0.3 ns after a refclk edge and rose again 0.46 ns later: a metastable
decision when the replica crossed zero near the edge. The logic samples cmp on the next edge
through its synchroniser and never sees such a glitch, and it locked on code 12 with a count
of 125 in all three samples. The bench counted rises of the analog waveform. It now reads cmp
5 ns before each refclk edge, as the logic does, and a test holds a glitch in each direction.

A schematic fault against a drawn cell
--------------------------------------

Once faiqua_opamp had a layout, the planted Rz fault, which changed the schematic alone, broke
LVS and no longer reached the phase-margin row, which is judged on the extracted netlist. The
patch now moves Rz to the opposite output in the schematic and in the drawing script alike, so
that LVS matches and the extracted margin falls to 19.9 to 24.7° at the five corners of the
op-amp's configuration.

MIM fringe on the first-stage outputs
-------------------------------------

The extracted op-amp carries about 210 fF on each of x1p and x1n, of which about 145 fF is the
fringe of the Cz, Cf and Cb top plates onto their own bottom plates. The kit's MIM model counts
area only, so the drawn compensation is about 4 % larger than the schematic's. When the op-amp
was first drawn, its extracted margins were 1.7 to 2.8° below the schematic's (signoff sim of
the op-amp bench, extracted and schematic). 52.0° is left at slow_cold_rc_low in ``signoff run``
of the op-amp's configuration in the CI run that doc/results.md names, so the sizes were kept.

Needed codes moved by the extracted bank
----------------------------------------

With faiqua_capbank simulated as Magic extracts it, C(12) at tt is 10.20 pF against 9.72 pF
on the schematic (``signoff sim`` of bank at tt, extracted and schematic). The wiring does not
follow the MIM corner, so the rise is 4.6 % at slow_hot and 5.5 % at fast_cold. With the
resistors unchanged, the replica's needed code fell to -1.91 at slow_hot, 9.60 at tt and 26.82
at fast_cold (``signoff sim`` of startup, replica at code 16, extracted bank), and slow_hot
would have ended on code 0 far from TARGET. Every replica resistor is now 5.64 % lower in
value, which gives needed codes of 0.23 at slow_hot and 30.73 at fast_cold in the same runs.

Filter edge high against the replica
------------------------------------

With the filter's resistors lowered by the replica's 5.64 %, the filter's edge at the
replica's needed code came out at 5.10 MHz at tt, and at 5.23 MHz at slow_hot on code 0,
above the specification's 5.2 MHz (scratch .ac runs of the response deck at fixed codes,
extracted bank). The extracted bank moved the replica's frequency further than the filter's
edge. The filter's resistors are now lowered by 4.23 % only, which moved the edge down by
1.5 % at every code in the same runs.

Estimate and loop apart at code 0
---------------------------------

top at slow_hot ends on code 0 with a count of 128, three above TARGET, and prints clipped,
while the estimate's needed code there is 0.23 (``signoff sim`` of top at slow_hot, extracted
bank). The estimate scales the replica's frequency at code 16 linearly in the bank's
capacitance, and near code 0 the loop runs about one code slower than that. At tt the lock
count agrees with the estimate within the count's rounding. The edge at
slow_hot is 5.147 MHz, inside the limits. We have not found the cause, and the centring
follows the estimate's needed codes.

Whole-circuit loop slower with the extracted cells
--------------------------------------------------

``signoff sim`` of top took about 15 CPU minutes at tt with the extracted bank, against 8 CPU
minutes with every cell a schematic (cpu_s of top at tt in the CI run of this commit), and at
fast_cold it overran the bench's time-out. Run outside signoff on the same header and cells,
top at fast_cold took 43 minutes and locked at code 31 with the edge at 4.850 MHz. With the
op-amp extracted as well, top at tt had not finished after 60 minutes. Magic writes every
drawn finger as a device of its own (206 transistors in the op-amp against 23 in its
schematic, 48 in the bank against 10) and keeps the shorted dummy transistors and plates, and
the filter and replica hold 8 op-amps and 16 banks.

Fix: ``make extracted`` takes Magic's netlist of each cell from ``signoff extract`` and writes
it again with each device's parallel fingers as one instance of nf fingers, w and the
diffusion areas and perimeters summed (faiqua/extracted.py, with tests), as the schematic
writes them; it leaves out only transistors and plates with every terminal on one net, and
keeps every wiring capacitance. The kit's mismatch scales with the whole instance's w times
l, so a merged device keeps the mismatch of its fingers together. signoff/faiqua.toml gives
these netlists as the cells' ``extracted`` key, which signoff matches against the schematic.
With both cells so extracted, ``signoff sim`` of top took 606 CPU seconds at tt, against 487
on the schematics, and 799 at fast_cold, and gave the same needed codes as the
runs with Magic's bank netlist (0.21 at slow_hot to 30.69 at fast_cold, against 0.23 to 30.73).

Comparator output lost during reset in a mismatch sample
--------------------------------------------------------

In ``signoff sim`` of response at tt with the extracted bank, mismatch sample 2 failed: its loop sees comparator rises
one and three cycles apart, where four are due. A rerun of that sample's loop deck with the
replica saved shows a clean replica and decisions of the right sign, but the comparator's
output falls at the start of reset (the falling clock edge) and rises again at the next
decision, with the input 64 to 250 mV and unchanged in sign. The output latch does not hold its
state through reset with that sample's mismatch. The other seven samples lock on code 12 or 13, and in
the CI run of that commit, on the schematic bank, all eight samples locked.

Not reproduced since, and its cause is not found. With the op-amp extracted as well (commit
266928c), ``signoff sim`` of response at tt with 8 samples locked every sample on code 12 or
13. The new bench benches/cmp_hold.sp drives the comparator with the replica's swing, a
4.7 MHz sine of 0.4 V peak differential whose second decision is 65.6 mV, and reads its output
1 ns before each next edge, so an output lost in reset and restored at the next decision is
counted; a steady 5 mV pair must not toggle. In ``signoff sim`` of cmp_hold over tt, slow_hot,
slow_cold, fast_cold and slow_cold_rc_low with 30 samples each, all 150 runs had no miss. The
comparator is unchanged, and the row comparator_decisions holds it to no miss over 16
samples in every sign-off run.

Lock bench started from a fixed code
------------------------------------

The lock bench started from code 11, one below the typical code of the first circuit. After
the resistors were trimmed for the extracted bank, the schematic circuit locks on code 15 at
tt, so the bench moved four codes in five windows. It now starts one code from the estimate's
code at its corner.

Model op-amp fitted under one load
----------------------------------

The first Verilog-A model took the op-amp's open-loop gain under one fixed load (the op-amp
bench's 3.2 kOhm and 3.1 pF) and put it behind an ideal output. At tt, with its parameters
from block runs on the extracted cells of the CI run of commit 7f7d8b4, its cutoff at the
transistors' code 13 was 4.824 MHz against 4.975 MHz from that run's response bench, and
section 3's Q, from a biquad fit of each section's response, was 4.95 against 5.28. The extracted op-amp's open-loop output
impedance is about 4 kOhm at low frequency and 2.5 kOhm at 5 MHz, so its gain depends on
each integrator's own load, and the bank's off units load the output and lag its coupling.

Fix: the op-amp became a Thevenin source whose open-circuit gain and output impedance are
fitted with one denominator, the bank gained its held load and its lag, both per bit, and the
gain inside section 3 then agreed with the transistors' within 0.3 dB and 2 degrees at 5 MHz.
In the CI run of commit a5ecce7 the model bench's cutoffs came within 0.28 % at tt and
1.88 % at worst, at slow_cold_rc_low (doc/model.md).

Model transients stalled
------------------------

Where the model's AC runs agreed, its transients stalled: ngspice cut the step to 1e-21 s in
the first picoseconds, or at a reference clock edge in the loop runs, at some codes and
corners. Removing one element at a time on a failing deck found three causes: a capacitance
that varied with a code line's voltage through a steep tanh, the lag written as a
two-terminal admittance, and the summing nodes' capacitance. An eigenvalue check of one
section's linearised model with the fitted op-amp showed every pole in the left half-plane,
so the stalls are the solver's and not the model's.

Two more stalls came from the loop runs alone. ngspice cuts trtol to 1 when XSPICE devices
are present, and the model's loop then stalled at its first step at tt. And the logic
bridges start every code line at their undefined level of half the supply, which sat exactly
on a bit threshold of half the supply.

Fix: a bit turns on over 0.1 V around 55 % of the supply, the lag acts one way as a
current into the summing node, the summing nodes' capacitance is left out, which
doc/model.md states, and the model's loop decks set ``xtrtol=7``. The replica at codes 0, 13 and 31 and the loops from codes 0, 16 and 31 then
ran at tt and fast_cold, and every run of the model bench and of ``make model-lock`` since.

Lock count read from the other code's window
--------------------------------------------

The tuned benches printed the count of the last window before lock as the locked code's, and
flagged a search clipped when it ended on code 0 or 31 with that count more than one from
TARGET. When the logic steps back on lock, keeping the code that read closer, the last window
is the other code's. In the CI run of commit 7f7d8b4, top at slow_hot read 124 at code 0 and
128 at code 1, kept code 0, and printed count 128 and clipped 1; the fast_cold mismatch sample
7 of doc/mismatch.md kept code 31, which read 126, and printed code 30's 123.

Fix: tuning.read_lock takes the count from the last window that ran at the final code, which
ends at the step away from it when the logic stepped back (tuning.final_window_end, with
tests). Read so, the saved loop data of that slow_hot run (extracted layout) give count 124
and clipped 0, as top at slow_hot printed in the CI run of commit a5ecce7.

Loop data with repeated time points
-----------------------------------

The model's first loop run at tt locked, and its reading then failed with "time is not
strictly increasing": ngspice wrote 30 points at one time just after the first reference
edge, as the logic's events settled there, and the lock readers refuse time that does not
rise.

Fix: tuning.read_lock keeps the last point of each run of points at one time
(tuning.settled_points, with tests) and still refuses time that runs backwards.

Model block runs on a shared bias output
----------------------------------------

In the first block deck of the model, two of the op-amp copies took their bias from
outputs that also fed a bias diode, so each copy ran on about half its current: the output
impedance read 6.4 kOhm at 30 kHz, against 4.0 kOhm with the op-amp alone. Each copy now has an
output of its own, and only the unused outputs feed diodes.

Bank step over the limit once off units followed the output
-----------------------------------------------------------

With the off units leaked to vhold through 2 MOhm instead of held near AC ground, the first
drawn bank of this kind failed its step row in `signoff run signoff/faiqua_capbank.toml`:
2.55 % at slow_cold (extracted layout), with unit plates already 1 % smaller than before. The
steps of C(k) at tt showed why: bit 0 added 0.215 pF while bit 1 was off and 0.190 pF while it
was on. An off unit's node now carries about 90 % of the output, and the metal5 buses of
neighbouring bits ran 1.6 µm apart over the whole array, so each bus coupled its own state
into the next bit's step.

Fix: a metal5 shield on vdd between every two buses (the bus pitch doubled to 6.4 µm), which
turns that coupling into load to ground. The same run then gave a largest step of 2.41 to
2.43 %, and 2.43 to 2.46 % with the unit plates grown back to 9.64 µm.

Bank output plate cut off from C0
---------------------------------

When the bus channel grew, the metal3 strap that joins the unit array's bottom plates to C0's
moved above C0's own plate sheet, and LVS reported one cap_mim_m3_1 bottom plate on a net of
its own. C0's metal3 sheet now runs up to the strap.

Passband droop at slow_cold from narrow bank switches
-----------------------------------------------------

The first bank with C0 on its own switch had every switch at 4 µm a unit, which put the bank's
Ron times C near 0.2 ns at tt, where it cancelled the op-amps' lag: ripple 0.21 dB and the edge
5.064 MHz at the locked code 12 in `signoff sim signoff/faiqua.toml response --corner tt`
(extracted op-amp and bank). At slow_cold the same run could not read an edge: the passband
drooped to -0.26 dB at 4.5 MHz. The switches sit at mid-supply with their bodies on vg, so at
ss, 1.7 V and -40 °C they have about 0.25 V of overdrive, and their Ron roughly triples, while
the op-amps' bandwidth is higher at cold than at tt.

Fix: every switch is back at 10 µm a unit, and C0's switch at the same width per pF. In
schematic .ac runs at fixed codes 3 and 12, the ratio of the edge to the replica's frequency
then fell by 2.8 % from tt to slow_cold, against 5 % at 6 µm a unit; the lead offsets only
part of the lag at tt, and the resistors are trimmed to centre the edge over the corners.

Lock from one code below in three windows
-----------------------------------------

With both refclk edges counted and TARGET at 250, the lock bench at tt (``signoff sim``,
extracted op-amp and bank, schematic comparators and bias) started at code 11 and took three
windows against the specification's two. The replica needs code 12.42 there, so code 12 reads
248, two half cycles short. That is outside the ±1 band and has the same sign as code 11's
count, so the search stepped on to code 13, saw the sign change and stepped back to 12. The
±1 band is now a fifth of a code wide, and a search that starts below or above the best code
locks in its second window only when the best code's count lies within about one of TARGET.

Fix: the replica's resistors are trimmed so that the typical needed code sits on code 12, and
TARGET stays at 250. On commit 2a1abe5 the lock bench at tt (extracted op-amp and bank) read
count 251 on code 12, needed code 11.99, and locked from code 11 in two windows. The trim
moves every corner's needed code with it. In the CI run of commit a772dc9 the lock bench at tt
again locked from code 11 on code 12 in two windows, with needed code 11.95, and slow_hot's
needed code was -0.03, just below code 0 (see the tuning range in the README); both needed
codes are read as the next note describes.

False comparator edge in the drift record at ff and 27 °C
---------------------------------------------------------

Open. The drift record after the bank mend (doc/drift.md, run after, commit 2a1abe5, extracted
op-amp and bank) could not read the lock at ff, 1.9 V and 27 °C: within the last window the
comparators' interleaved decisions rose 8 half cycles apart, then 3, 3 and 9, so one decision
in the middle of a replica period was wrong. Every other lock of that record, and every tuned
bench at the sign-off corners, read clean windows. The cmp_hold bench holds only the comparator
on the rising edge to its decisions, so the falling-edge comparator has no bench of its own
yet; which of the two decided wrongly is not known.

The drift record on commit a772dc9 (doc/drift.md, run after, same circuit) failed the same way
at the same corner, with the same edges 8 half cycles apart but for 3, 3 and 9 in the last
window. It is still open.

Needed code extrapolated from the probe code
--------------------------------------------

The tuned benches printed a needed code taken from the replica's frequency at the estimate's
probe code 16, carried to the target through the bank's nominal law. That law is not the
extracted bank's, so the figure erred most where it mattered, at the ends of the range: the
crossings record on commit f731de2 printed distances of 0.70 to 0.83 code between the locked
and the needed code, where the search cannot have ended more than half a code plus a count
away.

Fix: the needed code now comes from the replica's own zero crossings while the loop runs at
its final code, in the same run, and the nominal law only carries it the fraction of a code
to the target. In the drift record on the same circuit (doc/drift.md, run after on commit
a772dc9, against the same record on commit f731de2 before the change), the needed codes moved
from 11.99 to 11.95 at tt, from -0.10 to -0.03 at slow_85c, and from 30.09 to 30.52 at
fast_m40c, where the old figure was carried over 15 codes.

Edge at the needed code outside ±1.5 %
--------------------------------------

Missed after three attempts. The aim was an edge within ±1.5 % of 5.0 MHz at the needed code,
that is, with the replica exactly on its target, at every corner and crossing. In the CI run
of commit a772dc9 (response bench, extracted op-amp and bank), the edge at the locked code
scaled by the bank's C(code)/C(needed code) from the bank bench of the same run lies at
-1.51 % at slow_cold_rc_low, +0.03 % at slow_cold, +0.39 % at fast_cold, +1.43 % at tt,
+1.33 to +1.73 % over the tt mismatch samples and +2.40 % at slow_hot, the best figure
reached. At the crossings (doc/crossings.md, commit a772dc9), scaled the same way but by the
bank's nominal step of 2.6 % of C(0) a code, it lies at -1.5 to +1.7 %. The specification's 4 % on the tuned edge holds at every corner: 4.913 to
5.116 MHz at the locked codes.

1. Commit a28cb5b: C0's always-on switch and the unit switches at 4 µm a unit, to cancel the
   op-amps' lag at tt. tt gave 5.064 MHz with 0.21 dB of ripple, but the passband drooped at
   slow_cold (see "Passband droop at slow_cold from narrow bank switches").
2. Commits 1823247 and 2a1abe5: switches at 10 µm a unit, the filter's resistors rescaled and
   the replica trimmed; the five corners' edges at the locked codes came to 4.92 to 5.05 MHz.
3. Commit cea7874: every filter resistor 6.7 % below the synthesis instead of 5.9 %, and the
   replica's 1.0 % above section 3's, to centre the edge against the replica over the
   corners; the figures above come from this circuit.

Cause: the ratio of the edge to the replica's frequency falls by 3.7 to 3.9 % from code 0 to
code 31 at tt and at the passive corners (doc/tracking.md, run after), since the op-amps' lag
costs more edge where the poles are higher and the switches' lead offsets only part of it.
The corners use the whole code range, slow_hot at code 0 and slow_cold_rc_low and fast_cold
at code 31, so the spread of 3.9 % is wider than the 3 % window, and a trim can only centre
it, to about ±2 %. A later cure needs a lead that tracks the op-amps over the corners, or
op-amps with more bandwidth.

Clipped flag raised on the nearer end code
------------------------------------------

The tuned benches print clipped, meant to say that the search stopped on code 0 or 31 because
the range ended there. It was raised whenever the last count at an end code lay more than one
off TARGET, in either direction. A first run of the mismatch record on commit a772dc9
(extracted op-amp and bank; its table replaced by the rerun in doc/mismatch.md) flagged six of the eight fast_cold samples:
each stopped on code 31 with a count of 252 and a needed code near 30.5, so code 31 was simply
the nearer code, inside the range.

Fix: the count grows as the replica slows, so code 0 is clipped only with a count above TARGET
by more than one, and code 31 only with a count below it by more than one. tests/test_tuning.py
holds a case of each end off TARGET towards the inside. The crossings record's one flag, at ff,
85 °C with high passives, where the needed code is -0.30, is the same under either rule.

Half bank's step raised by coupling between bit buses
-----------------------------------------------------

The first drawing of the half bank (two C0 plates, units of 6.83 µm, one 5 µm switch finger a
unit) gave a largest step of 2.49 to 2.53 % over the four corners of its own configuration
(bank bench, extracted half bank), against 2.5 %. The step was the one from code 4 to code 5,
where bit 0 comes in: bit 0 came out about 5 % heavier than an average unit. Its node coupled
to bit 1's by 5.0 fF where the buses ran side by side over the switch block with no shield,
and every stub of the lower unit row crossed bit 0's bus.

Fix: the vdd shields run between the buses over the whole switch block, and the metal4 stubs
are 0.4 µm wide except under their own via4. The step is now 2.39 to 2.45 % (slow_cold), and
the step from code 3 to code 4, set by Cu/C0 itself (0.0262, as in the whole bank), is next at
2.43 %.

Wide setting's Q raised by the op-amps' lag
-------------------------------------------

With each integrator side split into two equal half banks and nothing else changed, the wide
setting's passband rose across the band to a peak near 9.5 MHz. Scratch .ac runs of the filter
at the codes that the corners lock to (tt code 12, slow_hot 0, slow_cold 3, fast_cold and
slow_cold_rc_low 31; extracted op-amp and half bank) gave a wide ripple to 9 MHz of 1.62 dB
at tt and 2.21 dB at slow_hot, against the 1.5 dB of the wide row, while the narrow ripple
stayed at 0.16 to 0.48 dB. The op-amps' lag against each section's f0 doubles in the wide
setting, while the parasitics at the virtual grounds and outputs stay whole against half the
integrating capacitance, so the switches' lead, which scales with the setting, offsets less of
it than in the narrow setting, and the R2 predistortion made at tt for the narrow setting
covers only half of it.

1. Equal halves alone: 1.62 dB at tt and 2.21 dB at slow_hot, as above.
2. R2 of every section 3 to 5 % lower in both settings (the same scratch runs): the wide ripple
   came to 0.98 to 1.49 dB at 5 % (slow_hot the worst), but the narrow passband drooped to
   0.54 to 0.78 dB of ripple and its edge at the fixed codes fell by about 2.5 %, to 4.79 MHz
   at slow_cold_rc_low.
3. Fix: a resistor Rq of 13.3 R2 across R2 in each lossy integrator, switched in by wide at
   the virtual-ground end, so R2 falls to 0.93 R2 in the wide setting only. The same scratch
   runs gave a wide ripple of 0.30 to 1.38 dB (slow_hot the worst) and a wide edge of 9.66 to
   10.10 MHz, with the narrow figures unchanged.

Change of setting read past the end of its run
----------------------------------------------

The first top run with a change of setting (schematic bank, tt) stopped the transient exactly
2 µs after the wide source stepped, while the bench read the output common mode up to 2 µs
after wide crossed mid-supply at the filter, a buffer delay later. The bench refused its own
run. The transient now runs 50 ns past the read window.

A ripple-band edge at one code outside the band it is read in
-------------------------------------------------------------

The settings bench first compared the two settings' ripple-band edges at code 12. At slow_hot
and slow_cold, where code 12 puts the narrow edge near 3.8 MHz, the edge search read the
passband minimum over 0.1 to 4.5 MHz in the stopband and failed. The bench now compares the
-3 dB frequencies, which need no passband band, and tests/test_response.py holds known
answers in both orders and a garbled sweep.

Power-down: vcm dragged by vhold on wake-up
-------------------------------------------

The first power-down of faiqua_bias cut the one four-strip string from vdd, so vcm and vhold
fell to vss while pd was high. In a scratch transient of the bias block and the filter at tt
(schematic bias and op-amp, extracted bank, code 12, pd falling after 1 µs), vcm was still
6 % low 2 µs after pd fell and 5 % low 4 µs after, and the output common mode 40 mV from
mid-supply. The banks' off units discharge with vhold, and on wake-up they recharge from it
through their 2 MOhm holds for microseconds. That load pulled vhold down, and the shared
string passed it on to vcm.

vcm now has its own pair of equal strips, 42 kOhm and 43 µA at tt, and the head switch feeds
both dividers. In the same run vcm is within 1 % 0.6 µs after pd falls and the output common
mode within 50 mV after 0.46 µs. vhold itself still takes about 2.7 µs, which the banks' holds
set (see signoff/pending).

Power-down: bias outputs held off by the cascode bias
------------------------------------------------------

The first power-down held pc at vdd. On wake-up the 5 µA of the cascode-bias branch took about
300 ns to pull the 2 pF of pc down, while the output cascodes stayed off and pg fell towards vss
under the reference sink. Once pc arrived the outputs overshot to 38 µA. In the run above the
outputs were within 1 % of 20 µA only 0.86 µs after pd fell.

pc is now held at vss with the cascodes on, and a pfet in series with its diode opens the
diode's supply during pd. On wake-up the diode charges pc at once. The outputs are within 1 %
after 0.2 µs in the same run, with the trapezoidal rule's alternate-step ringing of the branch
currents averaged out.

Power-down: head switch moving vcm
----------------------------------

The first head switch of the divider, a pfet_01v8_lvt of 10 µm by 0.35 µm, lowered vcm and
vhold by 0.42 % at tt (bias block alone, schematic), its 400 Ohm against the 96 kOhm string.
A pfet_01v8 of 300 µm by 0.18 µm gives 13 Ohm and 0.04 % to 0.05 % over the corners. At
0.18 µm and 10 µm fingers it leaks tens of pA with pd high, where 15 µm fingers at 0.15 µm
leaked about 6 nA at tt in a scratch operating point.

Common-centroid fingers of the nfet mirror
------------------------------------------

The mirror nfets were one finger each, which no common-centroid placement can split. Drawn as
four fingers of 1 µm, they moved every output by -0.52 % at tt (bias block alone, schematic),
because the cascode-bias branch, one finger of 2 µm, then no longer tracked the narrow fingers,
and the outputs follow pc. The mirror nfets are now two fingers of 4 µm each, twice the old
width, and xmnc one finger of 4 µm, so every finger has the old size. Against the block before
power-down the outputs move by +0.04 % to +0.12 % over the corners (+0.12 % for the replica's
at slow_cold), and vcm and vhold by -0.04 %.

Clock coupled to one latch node of the drawn comparator
-------------------------------------------------------

An earlier drawing of faiqua_comparator ran ck as a met2 track in the latch's gate channel,
between the on and op tracks. The four reset pfets' gate stubs came down from the p-row through
the op track and the tail's stub came up through the on track, so Magic gave ck 0.89 fF to op
and 0.77 fF to on. The delay bench at tt (extracted comparator, `signoff sim` of a scratch
configuration holding cmp_delay) then gave no output edge with 1 mV in, where the schematic
resolves 0.05 mV.

ck now runs in metal3 on the axis, straight to the tail's gate bar and to the reset pfets'
bars, which are joined in metal1, and the inputs stay on their bars. ck crosses on and op once
each, Magic gives 0.21 and 0.23 fF, and the same bench resolves 0.15 mV at tt.

Settings ratio row centred on the edges' ratio
----------------------------------------------

Row wide_ratio held the wide setting's -3 dB frequency at code 12 within 1.94 to 2.06 times the
narrow one's, with the planted wide fault aimed at it. The band was set before Rq, which lowers
every Q of the wide setting by 7 % and so pulls the -3 dB frequency down against the ripple-band
edge. In the 8-core CI run of commit 1a72bc2 (extracted op-amp and half bank) the ratio was
1.932 to 1.953 over the corners, and the fault check refused a row that failed without the
fault. The ideal filter with the wide setting's Q gives 1.950 (faiqua/synthesis.py).

Fix: row wide_halving holds the measured ratio within 3 % of that ideal ratio, and the planted
fault aims at it (1.747, 10 % under). wide_ratio stays in signoff/pending with its figures.

Power-down: op-amps and the replica's start pull left on
--------------------------------------------------------

With pd high the bias block held every op-amp bias input at vss, but that did not turn the
op-amps off. With no current in the CMFB diodes the first-stage loads were off too, x1p and x1n
settled about 0.4 V below vdd, and the lvt output pfets passed tens of µA each into the filter's
resistors. A scratch transient of the bias block and the filter at tt, code 12, with the bias,
op-amp and bank extracted, drew 191 µA with pd high.

faiqua_opamp now has an enable. With en low two minimal pfets hold x1p and x1n at vdd, so the
output pfets are off, and an nfet in series with the start-up pfets opens that chain, which
would otherwise feed xmsd whenever both outputs sit low and turn xmsp and xmsn on against the
pullups. The top level drives the filter's en from pd through an inverter, and the replica's
op-amps take its own en.

The powerdown bench then gave 6.93 µA at tt. The replica's start pull still ran about 7 µA
through its loop whenever replica_en was low, from vdd into outn and from outp to vss. Its
upper pull now returns to pdb, the inverter's output, so both pulls sit at vss with pd high.
The powerdown bench gives 0.909 µA at tt and 1.81 µA at slow_hot, with the op-amp, bank and
bias extracted and the comparators as schematics.

The pull no longer precharges the replica through pd, only from the moment pd falls. A search
that begins when pd falls starts the replica about 100 ns later with part of the precharge.
In a scratch transient of the startup bench's deck at tt (extracted op-amp, bank and bias),
with pd falling 100 ns before replica_en rose, the replica started from 30 mV and was
within 10 % of its final amplitude 1.8 µs after enable, as in the startup bench itself, where
the pull has precharged it before enable. In a scratch run of the lock bench's deck at tt, from
code 11, pd was high from 2 to 3 µs, in the settling wait. The search was aborted and began
again 151 ns after pd fell, the replica's differential swing reached 0.66 V within 1.5 µs of
that, and the loop locked at code 12, as the lock bench does without pd, at 22.3 µs against
19.8 µs. The whole circuit was not run through such a sequence.
