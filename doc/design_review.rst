Design review
=============

The design plan (Faiqua architecture) was reviewed before any circuit existed, by reading and by hand calculation from the
kit's model files. We keep here each finding that held, its failing case, how serious it was,
the fix that the circuit now carries and the test or run that covers it. A second reading of
the plan, also without simulation, added three cases (10 to 12). A review of the first transistor-level circuit, by reading
its netlists, benches and waveforms with a clean-clone CI run and five short simulations,
added 13 to 21, and 22 was met while mending them. 23 and 24 came from the runs with both
drawn cells extracted, and 25 and 26 from building the Verilog-A model. A reading of the
landed design at commit 1a03b6b, with a clean-clone CI run and three .ac runs of the filter at
code 12 and tt at -40, 27 and 85 °C, added 27 to 33. A reading of the plan for the wide setting
and power-down, by hand calculation and before any of it was built, added 34 to 38. 39, 40
and 45 were met while building the wide setting, and 41 to 44 while building power-down and
drawing the bias block and the comparator. Where a
covering run is not built yet, the table says so, and the item stands in ``signoff/pending``.
Rows marked open carry the fix as planned, not yet in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 3 20 30 8 25 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reading the cutoff as the last return to the DC level is ill-conditioned
     - The ideal response touches its DC level at 2.50, 4.33 and 5.00 MHz, so a dip of a few
       mdB, or Q3 or the f0 of sections 1 and 2 off by 1 %, moves the reading to 2 to 4 MHz
     - serious
     - The edge is searched down from 15 MHz, at the lower of 0 dB and the passband minimum
       over 0.1 to 4.5 MHz. TARGET comes from the same function
     - ``tests/test_measure.py``: ideal prototype at 5.000 MHz, Q3 1 % low and sections 1 and 2
       with f0 1 % high, against the exact edge. Two cases that also bound the edge shift to
       2 % are listed misses, since that shift is +2.7 % and +2.2 % in the ideal filter model
       of the tests
   * - 2
     - The bank's range is shorter than the kit's RC spread
     - MIM edge term, tc2 and resistor heads widen the corner spread to 1.81 to 1.86; a bank of
       1.76 sticks at code 31 at fast_cold with the cutoff near 5.26 MHz
     - serious
     - Cu/C0 = 2.6 %, C0 in four large plates, resistors 5 µm wide or more, typical code 12
     - Rows bank_step and bank_span, met at every corner in the CI sign-off run on the
       schematic (2.38 to 2.45 % and 27.3 to 27.9 %). Row cutoff in the same run: 5.073 MHz
       at slow_hot (code 0) and 4.975 MHz at fast_cold (code 30). The ss run with res and cap
       low at -40 °C is not run yet
   * - 3
     - The replica tracks section 3's f0 but not the edge over the op-amp's corner spread
     - With a fixed bias current a 500 MHz op-amp moves the edge by +3.5/-2.3 %
     - serious
     - R2 and R3 = R4 predistorted at tt; op-amp gain of 54 dB at 2.5 MHz and 50 dB at 5.3 MHz
     - Row cutoff, met at every corner on the schematic in the CI sign-off run (4.975 to
       5.073 MHz), but not yet with the extracted core; the op-amp bench ``opamp`` prints its
       gain at 2.5 and 5.3 MHz
   * - 4
     - A ±1-count lock band is about one code step wide
     - The count is rounded either way by phase, so a start one code away may lock at once or
       take three windows
     - moderate
     - Exact count in a search's first window, then ±1 or the first sign change keeping the
       better code; TARGET set so that the typical code's count lies within 0.5 of it
     - Rows lock and lock_start; the logic testbench sweeps the replica model's phase
   * - 5
     - Too little loop gain for IM3
     - The lossy integrators' noise gain near 5 at 2.5 MHz leaves 32 dB of loop gain with a
       500 MHz op-amp, about -48 dBc
     - moderate
     - 54 dB open-loop gain at 2.5 MHz
     - Row im3 at tt; the op-amp bench
   * - 6
     - No input-pair headroom at slow_cold
     - Input common mode 0.85 V at 1.7 V and -40 °C leaves no tail room for pfet_01v8 or
       nfet_01v8 pairs
     - moderate
     - nfet_01v8_lvt pair with L = 0.5 µm; the op-amp bench prints the tail voltage
     - The op-amp bench at slow_cold, ``signoff sim`` of the schematic: 0.18 V, below the
       0.2 V aim, and listed as open
   * - 7
     - The replica's amplitude exceeds the op-amp's swing at slow_cold
     - Diode thresholds rise at ss and -40 °C, so a 0.5 V limit at tt becomes 0.6 V
     - moderate
     - The limit is the saturated current of a cross-connected pair, not a diode threshold
     - startup prints the peak amplitude per side at every corner: 0.33 to 0.46 V in the CI
       sign-off run, schematic
   * - 8
     - The CI budget does not close
     - From code 16 the extreme corners need 15 to 17 windows, and the caps sum to 127
       core-minutes
     - moderate
     - code_init 16 at tt only, a quick replica estimate elsewhere; caps of 6 and 1.5
       core-minutes
     - The tt run of top is timed in the README
   * - 9
     - A class-A op-amp does not fit the current limit
     - The section 3 output integrator loads each side with about 3.1 pF; class A needs
       2.7 mA per op-amp for 55°
     - moderate
     - Class-AB second stage, 1.44 mA per op-amp at tt (``signoff sim`` of the op-amp bench,
       schematic)
     - Rows supply_current and phase_margin
   * - 10
     - The op-amps can latch off at power-up
     - With every output at 0 V the section inputs sit near 0.36 V, the lvt pair is off, the
       loads pull the first stage to vdd and the output stage stays off. Benches that start
       from an operating point never see it
     - serious
     - A start-up path in faiqua_opamp pulls both first-stage outputs down while the sensed
       output common mode is low; every run of the tuning loop and of top ramps vdd and
       ibias from zero
     - top at every corner: the row output_cm and the project's own row powerup_sections, the
       worst common-mode error of sections 1 and 2 after the ramp and lock
   * - 11
     - The cutoff row can pass on schematic cells
     - Layout capacitance at the first-stage outputs lowers the gain at 5 MHz and moves Q3
       and the sections' f0, while top on schematics still passes
     - moderate
     - Once drawn, top uses the extracted faiqua_opamp and faiqua_capbank for every instance,
       replica included, at all four corners, and fails if either netlist is missing
     - Both cells are drawn and signed off alone on Magic's netlists. In the models
       configuration every bench, top and the replica included, simulates both as extracted,
       with each device's fingers merged (``make extracted``; Magic's netlist, with 206
       transistors in each op-amp, had not finished top at tt in 60 minutes). In ``signoff run`` of
       commit 266928c every row is met at every corner with both cells extracted: cutoff
       4.857 to 5.158 MHz, ripple 0.26 to 1.38 dB, phase margin 52.9 to 66.1°, CM margin 48.4
       to 64.6°
   * - 12
     - No run locks from either end of the code range on the model
     - Starting at code 0 at fast_cold leaves about 2 refclk samples per replica period; code
       31 at slow_hot has the slowest start-up. Neither is run
     - moderate
     - The Verilog-A model carries the replica; recorded searches from codes 0 and 31 at every
       corner, and a make target for the long linearity sweeps
     - Not built yet (no model); listed in ``signoff/pending``
   * - 13
     - CI does not pass on an 8-core machine
     - top from code 16 at tt, and top at fast_cold, overran their 12-minute time-out on a clean
       clone with every core busy
     - serious
     - top starts from the replica estimate at every corner and locks in one or two windows;
       every command bench has a time-out sized on a loaded run; the search from code 16 is the
       make target ``full-range``
     - The CI run's times are in the README
   * - 14
     - The common-mode loop fails at a crossing
     - section 3's output op-amp at ss, 1.7 V, -40 °C with res and cap low, code 30: 36.0°. The
       crossing run of the first circuit (``make crossings``) gave 37.6° there and 40.4° at
       85 °C with low passives
     - serious
     - The degeneration resistors that set the CM loop gain are gone. The gain is now the error
       pair's gm times a resistor ratio (16.7 kΩ and 1 pF from cms to vcm pass 0.4 of the
       output common mode), so the crossover tracks the transistor poles and sits at 40 to
       54 MHz
     - Row cm_phase_margin_crossing of the sign-off configuration (loopgain at
       slow_cold_rc_low): 48.4° in ``signoff run`` of commit 266928c with both cells extracted
       (69.5° on the schematic, before the MIM fringe on x1p and x1n was drawn); the op-amp's
       own row phase_margin, 52.0 to 62.1° on its extracted netlist in the CI run that
       doc/results.md names; ``make crossings`` on the
       extracted cells (doc/crossings.md): CM margin 48.4 to 73.9°, every row met
   * - 15
     - The tuning range is used up
     - needed codes -0.4 (slow_hot) to 30.4 (fast_cold); slow_hot ends on code 0 in its first
       window with the count above TARGET
     - serious
     - Every tuned bench prints the unrounded needed code, the last count and a clipped flag.
       The resistors were trimmed again after the off-unit hold moved the bank (finding 17), so
       that the typical needed code is 12.0
     - ``signoff sim`` of top with both cells extracted: needed code 0.21 at slow_hot, 2.77 at
       slow_cold, 12.42 at tt and 30.69 at fast_cold. The resistors, not C0, were trimmed, since
       Cu/C0 stays and only the RC product moves. The spread takes 30.5 of the 31 codes, so
       little range is left. Runs before the count was read from the final code's own window
       flagged slow_hot, and one fast_cold mismatch sample of doc/mismatch.md, as clipped; in
       the CI run of commit a5ecce7 slow_hot ends on code 0 with its count at 124 and fast_cold
       on code 31 with 125, neither clipped. Every cutoff stays inside the limits (4.862 to
       5.163 MHz over the mismatch samples); more range needs a larger Cu/C0 and a new bank
   * - 16
     - The bank bench and the well junction will not survive extraction
     - C read from the current into top counts the bottom plate's parasitic; cpw is an ideal
       capacitor, which LVS refuses
     - serious
     - benches/bank.sp reads the current into vg. cpw and the ps2dn diode are gone: Magic
       extracts the wells as capacitance and no diode, and the kit's pw2dn diode (series
       resistance of a few pΩ once divided by its area) fails the idle replica's operating point
     - ``tests/test_bank_deck.py``: a 2 pF parasitic on top and 0.5 pF on vg leave C(k) and the
       step unchanged; the bank rows at every corner, and the extracted bank's own sign-off
       (step 2.39 to 2.46 %)
   * - 17
     - IM3 at slow_hot
     - -53.9 dBc at code 0 against -73.0 at tt; off units' floating nodes follow about 96 % of
       the output and forward-bias their junctions at 85 °C
     - moderate
     - A weak pfet per unit group holds an off node at vdd. Its on-resistance times the group's
       capacitance puts a corner near 12 MHz on every bit, so the op-amp sees a resistor near
       its crossover rather than the off units' capacitance
     - im3 at slow_hot, ``signoff sim`` of the schematic: -70.3 dBc; loopgain at slow_hot and
       fast_cold kept their margins (68.2/51.3° and 56.8/55.1°)
   * - 18
     - Code lines under-loaded in the loop benches
     - 1.5 pF on bit 4 against about 2.3 pF of switch gates
     - moderate
     - The loop benches load each code line with kit nfets sized as the filter's twenty banks
       of switches
     - Every tuned bench and lock
   * - 19
     - Op-amp schematic lacks wire loads, and probes splice cell text
     - no estimated load on x1p, x1n, cmc, cms, gnp; loopgain edits the cell's netlist text
     - moderate
     - The probe reads either netlist form (source or drain first) and fails when the control
       net has no gate or loses its diode. The wire loads are not added, since LVS refuses
       ideal elements inside the cell and no layout replaces them yet
     - ``tests/test_probes.py`` on the schematic, on Magic's extraction of the drawn op-amp,
       whose nets are labelled, and on the merged netlist that the models configuration
       simulates; there the extraction carries the wire loads, and loopgain runs on it at every
       corner
   * - 20
     - res_high_po widths off the kit's set
     - 0.5, 1, 2 and 4 µm in the cells to be drawn
     - moderate
     - Every resistor of the op-amp, the biquads and the replica is at 0.35, 1.41 or 5.73 µm.
       R3 and R4 are two 5.73 µm strips in parallel, which keeps them above 300 µm²
     - The op-amp's own sign-off, loopgain and top
   * - 21
     - cmp hold path not constrained
     - 10 ns input delay as both minimum and maximum
     - moderate
     - cmp has a 0.25 ns minimum and a 3.0 ns maximum input delay from ``benches/cmp_delay.sp``
       (0.29 ns at ff, 1.95 V, -40 °C; 1.49 to 2.18 ns at ss, 1.60 V)
     - flow rows, ``signoff sim`` of flow: hold slack 0.095 ns, setup slack 28.2 ns, 0 violations
   * - 22
     - The comparator's decision depends on the time step
     - With trtol set back from 1 to 7 and a 10 ns maximum step, the loop runs gave extra
       comparator edges one or two clock cycles apart at slow_hot, and a count two off at tt;
       with trtol 7 and a 2 ns step, one extra edge in top at slow_hot. A breakpoint-free clock
       gave 33 to 38 comparator edges in place of 12
     - moderate
     - The loop runs keep ngspice's trtol of 1, a 2 ns maximum step and the reference pulse's
       breakpoints, and every loop run fails when the comparator's decisions, read before each
       refclk edge as the logic reads them, rise other than about one replica period apart
     - Every tuned bench and top

   * - 23
     - Ripple grows with extraction and at low codes
     - ``signoff run`` of commit 266928c, both cells extracted: ripple 1.38 dB at slow_hot
       (code 0), 1.11 at slow_cold (code 3), 0.97 at tt, 0.35 at fast_cold, against 1.06,
       0.76, 0.57 and 0.23 dB with both cells as schematics; the response rises towards
       4.5 MHz, section 3's peak
     - moderate
     - Not mended. The rise follows the code: at code 0 every unit is off and hangs on its
       hold pfet, a lossy branch that leads the integrators' phase and raises Q3, and the
       extracted op-amp adds about 0.4 dB at every code. A lower Q3 (a shorter R2 in section 3)
       with the filter's resistors trimmed again would centre the ripple, at the cost of the
       cutoff's margin at fast_cold (4.857 MHz at slow_cold_rc_low). A trial on a scratch copy
       with section 3's R2 10 % shorter (``signoff sim`` of response, not kept) gave 0.96 dB
       at slow_hot and 0.46 dB at tt, but the cutoff at tt fell from 4.975 to 4.814 MHz and
       the fast_cold response no longer came back up to its passband level, so that its edge
       could not be read
     - Row ripple, met at every corner with 0.12 dB of margin at slow_hot
   * - 24
     - The comparator's output lost through reset
     - One mismatch sample of response at tt with the extracted bank counted false edges
     - moderate
     - Not reproduced with both cells extracted; no cause found and the comparator unchanged.
       benches/cmp_hold.sp drives it with the replica's swing and reads its output before each
       next edge
     - Row comparator_decisions over 16 samples in every sign-off run, with the planted fault
       tests/faults/cmp_latch_cleared_by_clock.patch; ``signoff sim`` of cmp_hold with 30
       samples at five corners: no miss in 150 runs

   * - 25
     - A model op-amp of gain and bandwidth alone misses the integrators' load
     - The extracted op-amp's open-loop output impedance is about 4 kOhm below 2 MHz and 2.5 kOhm
       at 5 MHz, and each integrator loads it with 7.8 to 15.5 pF of bank and the held units;
       with its loaded gain under one load, the model's cutoff at tt was 2.2 % low and section
       3's Q 7 % low against the extracted circuit of the CI run of commit 7f7d8b4
     - serious
     - The model's op-amp is a Thevenin source whose open-circuit gain and output impedance
       share one fitted denominator, so each integrator's own load sets its gain, and each bank
       carries its held load and its lag (doc/model.md)
     - Row model_agreement at every corner: in the CI run of commit a5ecce7, 0.28 % at tt to
       1.88 % at slow_cold_rc_low (code 31); ``tests/test_model.py`` for the fit
   * - 26
     - The model's transients stall where its AC runs agree
     - A capacitance that varied with the code line's voltage, the lag as a two-terminal
       admittance, and the summing nodes' capacitance each stalled ngspice in the model's
       replica or loop runs, at the first steps or at a reference clock edge, at some codes
       and corners
     - moderate
     - Bits turn on over 0.1 V, the lag acts one way, the summing nodes' capacitance is left out,
       and the model's loop decks set ``xtrtol=7``; each failed run is a failure of its bench
     - ``make model-lock`` at every corner from both ends; the model bench's own loop at
       every corner in CI

   * - 27
     - The off-unit hold makes Q and the edge move with the code
     - The weak pfets hold off units at vdd with a corner near 10 MHz, a lossy load on the
       op-amp's output that is largest at code 0. In the CI run of commit 1a03b6b the ripple is
       1.38 dB at slow_hot (code 0) and 0.26 to 0.35 dB at code 31, and the edge at the needed
       code is +2.6 % at code 0.2 and -2.7 % at code 30.9. Half a step of quantization brings
       the worst case to 3.9 % of the 4 % allowed. The slow_hot mismatch samples reach 1.435 dB
     - serious
     - An off unit's node follows the output at signal frequencies through a leaker to
       about 1.3 V, with a corner of 50 kHz or less, so that no swing forward-biases a junction
       and the unit loads the output by its parasitic alone. A hard AC ground is ruled out by
       finding 34. The filter's resistors are trimmed again afterwards
     - Mostly fixed; the leak's corner and the forward bias miss the plan (``signoff/pending``,
       off_unit_hold). Each off unit is leaked to vhold (0.72 vdd) by a pfet 20 µm long, 1.7 to 3.1 MOhm
       over the corners, and metal5 shields on vdd separate the bit buses. In the CI run of commit
       a772dc9 (response bench, extracted op-amp and bank) the ripple was 0.17 to 0.49 dB at the
       five corners, 0.49 dB at slow_hot on code 0, and 0.38 to 0.44 dB over the tt mismatch
       samples; the crossings record on the same commit gave 0.17 to 0.46 dB, and the mismatch
       record on commit 17dca33 (doc/mismatch.md) 0.49 to 0.56 dB over the slow_hot samples,
       against 1.435 dB before. The leak's corner is 24 kHz with 16 Cu and 48 kHz with 8, but 97,
       194 and 390 kHz for bits 2, 1 and 0, above the 50 kHz asked for: 20 µm is the kit's longest
       pfet, and no series stack was drawn. Above its corner a group loads the output by about the
       leak's conductance, some 0.5 µS, whatever its size. A scratch transient of the IM3 tones at
       slow_hot on code 0 (schematic bank) swung the off units' nodes from 0.64 to 1.68 V, so the
       n+ to p-well junction reached 0.21 V of forward bias and the leaker's p+ to n-well junction
       none. Loop gain in the same CI run: slow_hot on code 0, 58.8° DM and 57.7° CM; fast_cold on
       code 31, 50.4° and 58.9°; slow_cold_rc_low on code 31, 50.5° and 47.8°
   * - 28
     - The op-amps' finite gain-bandwidth raises Q
     - The ripple is 0.97 dB at tt against the prototype's 0.1 dB, with a 1.85 dB peak at
       4.8 MHz at slow_hot. A two-integrator loop gains about 2.8·Q·ω0/ωt of Q, so the wide
       setting, which doubles ω0, doubles the error
     - serious
     - An always-on switch in series with C0, at the unit switches' width per pF, gives
       the whole bank one time constant at every code. Its width is set to cancel the op-amp's
       lag at tt, and a half bank keeps the same time constant, so the compensation scales with
       the setting. R2 and R3 = R4 are then predistorted again at tt. The aim is a ripple of
       1.0 dB or less, and an edge at the needed code within ±1.5 % of 5.0 MHz, at every
       corner and crossing
     - Partly fixed. C0 has an always-on switch at the unit switches' 10 µm a unit, so the bank
       has one Ron·C at every code. A narrower switch (4 µm a unit) cancelled the lag at tt but
       drooped the passband at slow_cold, where the switches have little overdrive
       (doc/design_failures.rst), so the lead offsets only part of the lag and the resistors are
       trimmed to centre the edge. The ripple aim is met: 0.17 to 0.49 dB at the corners and 0.17
       to 0.46 dB at the crossings (row 27). The edge aim is missed after three attempts: at the
       needed code it lies at -1.5 to +2.4 % over the corners of the CI run of commit a772dc9,
       +2.4 % at slow_hot (doc/design_failures.rst, "Edge at the needed code outside ±1.5 %").
       ``make tracking`` (doc/tracking.md) has the edge against the replica before and after: its
       fall from code 0 to 31 went from 6.0 to 6.1 % down to 3.7 to 3.9 %
   * - 29
     - The tuning range is exceeded at a crossing
     - The needed code is -0.27 at ff, hot, res and cap high, and 30.86 at ss, -40 °C, res and
       cap low. The tc1 of res_high_po alone spans about 6 % of RC over temperature
     - serious
     - The bank's reach grows to its bound within 5 bits, about ±29 % with the largest
       step 2.5 % inside ±25 %, a ratio of 1.82 against the 1.81 needed. The kit has no resistor
       with a cancelling tc1 that ngspice models. Every tuned bench prints the margin left at
       each end of the code range, and the datasheet states it per corner
     - Partly fixed; the margin asked for is out of reach. C(31)/C(0) is 1.785 to 1.812 over the
       corners (bank bench on the extracted bank, CI run of commit a772dc9), with the largest step
       2.42 to 2.45 % (``signoff run signoff/faiqua_capbank.toml``). In that run the needed codes
       ran from -0.03 at slow_hot to 30.82 at slow_cold_rc_low, and at the crossings
       (doc/crossings.md, same commit) from -0.30 at ff, 85 °C with high passives, whose edge at
       code 0 was 5.043 MHz, to 30.82. A code of margin at each end would need a ratio of 1.88 to
       1.89 and a step of 2.6 to 2.7 %, so 5 binary bits cannot give it. The response, top and
       loop benches print needed_code, code_distance and clipped; the README and the datasheet's
       tuning-range table state the reach left
   * - 30
     - The cutoff drifts after lock
     - At code 12 and tt the edge is 5.218, 5.079 and 4.900 MHz at -40, 27 and 85 °C, so a lock
       at 27 °C followed by a warm-up to 85 °C moves it by -3.5 %. No bench locks at one
       temperature and reads at another
     - serious
     - A drift record locks at one temperature and reads the response at the others, at
       the slow and fast corners. The datasheet gives the drift per kelvin at a fixed code and
       the temperature change after which a new search (a start pulse) is needed to stay within
       4 %
     - Recorded. ``make drift`` (doc/drift.md) locks at one temperature and reads the edge at the
       others, before and after this round. On commit a772dc9 (circuit of cea7874, extracted
       op-amp and bank) the edge at a fixed code moved by -358 to -378 ppm/K at the slow corner,
       -479 ppm/K at tt and -691 to -718 ppm/K at the fast corner, and the nearest relock came
       after 32 K. The README and the datasheet give the drift per kelvin and the rule of a new
       search after 30 K. The lock at ff, 1.9 V and 27 °C was not read, for a false comparator
       decision that stays open in ``signoff/pending``
   * - 31
     - The lock ends on either neighbour of the needed code
     - One code is about three counts and the rule accepts ±1. The tt mismatch samples split
       between codes 12 and 13 (5.08 against 4.97 MHz), and top at tt ends on code 13 with a
       needed code of 12.42
     - moderate
     - Both edges of refclk are counted, giving 0.42 % a count and about six counts a
       code, with TARGET doubled and the counter one bit wider. Each window stays 32 replica
       periods (finding 36). Every tuned bench prints the distance from the needed code, held
       to half a code plus one count
     - Fixed. Two comparators decide on the two clock edges and the logic counts half cycles
       against TARGET 250. The replica is trimmed so that code 12 reads within a count of TARGET
       at tt, which the lock row needs, since the ±1 band is now a fifth of a code
       (doc/design_failures.rst). In the CI run of commit a772dc9 (extracted op-amp and bank) the
       tt runs and all eight tt mismatch samples ended on code 12 with needed codes of 11.93 to
       11.97, the corners within 0.56 code of theirs (slow_cold, code 3 against 2.44), and lock at
       tt went from code 11 to 12 in two windows. The crossings record on the same commit ended
       within 0.55 code, with a count of 253 at fast_cold_rc_high
   * - 32
     - Devices outside the kit's ranges
     - The C0 plates are 30.25 µm, over the kit's 30 µm MIM limit, and the vcm divider's
       res_high_po is 2 µm wide, which is not a kit width
     - moderate
     - MIM plates of 30 µm or less, and the divider at one of the kit's widths
     - Fixed. C0 is four plates of 30 µm, signed off in the bank's own configuration. The
       vcm and vhold string is four res_high_po strips at the kit's 1.41 µm, in faiqua_bias,
       which is not drawn yet
   * - 33
     - The README does not open with its results, and the library imports the benches
     - The results table was in doc/results.md alone. faiqua/datasheet.py imported benches.im3
       and benches.loopgain
     - moderate
     - ``make results`` writes the worst figure over the corners of each main row into the
       README, right after the block diagram, and names the run. The two-tone test and the
       loop-gain runs' plan are in faiqua/im3.py and faiqua/loopgain.py, which the benches and
       the datasheet share
     - ``tests/test_results.py``: a known answer, the worst in either order, a missing row and a
       garbled run. ``tests/test_im3.py`` and ``tests/test_loopgain.py`` for the moved code. The
       README's table and doc/results.md come from the CI run of commit a772dc9, and so does the
       datasheet
   * - 34
     - A hard AC ground on off units overloads the op-amps
     - Sections 1 and 2 at code 0 would carry 2 × 31 Cu = 11.5 pF on each output in the narrow
       setting and about 19 pF in the wide one, against the 3.1 pF that the output stage was
       sized for. The second pole falls from about 190 to 35 MHz at fast_cold
     - serious
     - Folded into 27: off units and the open half bank are held through the leaker to
       about 1.3 V with a corner of 50 kHz or less
     - Done in both settings: loop gain at code 0 (slow_hot) and code 31 (fast_cold and
       slow_cold_rc_low). In the CI run of commit a772dc9 (extracted op-amp and whole bank) the
       narrow setting had 47.8° or more (row 27). In the 8-core CI run of commit 1a72bc2 (extracted
       op-amp and half bank) rows wide_phase_margin and wide_cm_phase_margin read 51.2° and
       48.7° at their worst corner, slow_cold_rc_low, against 45°
   * - 35
     - One code cannot hold the wide edge while the bank's phase lead moves with the code
     - The unit switches lead the phase only where a unit is on, 0 at code 0 and 0.0018 rad at
       code 31. That moves the edge by -1.9 % across the codes in the narrow setting and -3.8 %
       in the wide one. With the op-amp spread, the lock and mismatch added, the wide setting
       would need more than 6 % against 4 %
     - serious
     - Folded into 28: the always-on switch in series with C0 gives one time constant at
       every code
     - Narrow setting done: the always-on switch of row 28 gives the bank one Ron·C at every code,
       and the fixed-code sweep (doc/tracking.md, run after, extracted op-amp and bank) shows the
       edge's fall against the replica from code 0 to 31 cut from 6.0 to 6.1 % to 3.7 to 3.9 %.
       Wide setting: with the R2 change of row 39, row wide_cutoff read 9.66 to 10.10 MHz over
       the corners in the 8-core CI run of commit 1a72bc2 (extracted op-amp and half bank), at the
       code that the narrow search kept, against 9.6 to 10.4 MHz
   * - 36
     - Extra windows to choose the nearer code break the lock row
     - Choosing between the last two codes over more than one window each would take four
       windows from a start one code away, and the specification allows two
     - serious
     - Folded into 31: more resolution in place of more windows, by counting both edges
       of refclk
     - Fixed. Both edges of refclk are counted (row 31), and in the CI run of commit a772dc9
       (extracted op-amp and bank) a search started one code away locked in two windows (row lock)
   * - 37
     - A search in the wide setting cannot count the replica
     - The comparator samples at 20 MHz, while the wide replica would run at 7.2 to 13 MHz with
       its lock point at 10.24 MHz
     - serious
     - The replica always runs in the narrow setting, and one search serves both
       settings. The fallback is a fixed trim at tt of the split between the two half banks
     - Fixed. The replica has no half bank and no wide input, and every bench that reads the
       wide setting does so from the narrow lock. In the 8-core CI run of commit 1a72bc2
       (extracted op-amp and half bank) row wide_cutoff held at every corner (row 35), so the
       fallback trim is not built, and top's change of setting at tt read a wide edge of
       10.05 MHz at the kept code and an output common mode 23.1 mV off 2 µs after the change
       (rows wide_change_cutoff and wide_change_cm)
   * - 38
     - Power-down is invisible to the logic
     - With ``pd`` asserted during a search for 512 cycles or more, the search times out on an
       intermediate code. A shorter ``pd`` adds to the count and can lock on a wrong code. On
       release the replica gets no precharge, and after a reset during ``pd`` no search follows
     - serious
     - ``pd`` is synchronised into the logic. It aborts a search and restores the code
       and ``locked``, the replica's precharge is keyed to replica_en and not to ``pd``, and a
       search starts again on release
     - Fixed. The logic bench's power-down cases (``pd`` during a search for 200 and 1000
       cycles and in the settling wait, refclk stopped during ``pd``, ``pd`` after a lock and
       after time-outs, reset and start during ``pd``) gave 0 failures in ``make logic`` (Icarus)
       in the CI run of commit 9775799. The replica's start pull, which precharges it while
       replica_en is low, now stops during ``pd`` (row 42) and precharges again from the moment
       ``pd`` falls. In the same run top kept its code and ran no search through ``pd`` at tt and
       slow_cold (rows pd_wake_tone and pd_wake_cm)
   * - 39
     - The wide setting's Q rises with the op-amps' lag
     - Equal half banks alone gave a wide ripple to 9 MHz of 1.62 dB at tt and 2.21 dB at
       slow_hot (scratch .ac runs at the locked codes, extracted op-amp and half bank), against
       1.5 dB: the op-amps' lag against each f0 doubles while the parasitics stay whole. Lowering
       R2 in both settings drooped the narrow passband to 0.78 dB
     - serious
     - A resistor Rq of 13.3 R2 across R2 in each lossy integrator, switched in by ``wide`` at the
       virtual-ground end, so R2 falls to 0.93 R2 in the wide setting only
     - Fixed. Row wide_ripple read 1.38 dB at slow_hot, its worst corner, in the 8-core CI run of
       commit 1a72bc2 (extracted op-amp and half bank), against 1.5 dB, with the narrow rows met
       in the same run
   * - 40
     - Coupling between the half bank's bit buses raises bit 0's step
     - The first drawing of the half bank gave a largest step of 2.49 to 2.53 % over the four
       corners of its configuration (extracted half bank), against 2.5 %: bit 0's bus coupled
       to bit 1's by 5.0 fF where they ran side by side with no shield
     - moderate
     - vdd shields between the buses over the whole switch block, and metal4 stubs of 0.4 µm
       except under their own via4
     - Fixed. The bank's configuration signs off with a largest step of 2.39 to 2.45 % (its
       bank bench, extracted half bank, run of commit 3c796a9)

   * - 41
     - The op-amps stay on with their bias input at zero
     - With ``pd`` high the bias block held every op-amp bias input at vss, but the CMFB diodes
       then carried no current, the first-stage loads were off, x1p and x1n settled about 0.4 V
       below vdd and the lvt output pfets passed tens of µA each. A scratch transient of the
       bias block and the filter at tt (extracted bias, op-amp and bank) drew 191 µA
     - serious
     - faiqua_opamp has an enable: two minimal pfets hold x1p and x1n at vdd while it is low, and
       an nfet opens the start-up chain. The top level drives the filter's enable from ``pd``
       through an inverter, and the replica's op-amps take replica_en
     - Fixed. Row pd_current read 0.908 µA at tt in the CI run of commit 9775799 (all four
       analog leaves extracted), against 1 µA. At slow_hot, which CI does not run, a
       ``signoff sim`` of the powerdown bench on commit f952fd2 read 1.81 µA. The planted fault
       bias_left_on_in_power_down, the bias's ``pd`` tied to vss in the top level, is caught
       by that row
   * - 42
     - The replica's start pull draws current in power-down
     - With the op-amps off the powerdown bench still drew 6.93 µA at tt: the replica's start
       pull runs from vdd through its loop whenever replica_en is low
     - moderate
     - The pull's upper end returns to the top level's inverted ``pd``, so both pulls sit at vss
       through ``pd``. The replica is precharged again from the moment ``pd`` falls
     - Fixed, covered by row pd_current as row 41. A scratch run of the lock bench's deck at tt
       with ``pd`` high in the settling wait locked at code 12, as without ``pd``
   * - 43
     - vhold drags vcm on wake-up
     - The first power-down cut the one four-strip divider, so the banks' off units discharged
       with vhold, and on wake-up they recharged from it through their 2 MΩ holds. In a scratch
       transient at tt (bias and filter) vcm was still 6 % low 2 µs after ``pd`` fell
     - serious
     - vcm has its own pair of equal strips under the same head switch
     - Fixed. In the CI run of commit 9775799, top's wake-up at the kept code read a 1 MHz tone
       within 0.017 dB and the output common mode within 1.3 mV of their values before ``pd``,
       from 2 µs after ``pd`` fell, at tt and slow_cold. vhold itself takes longer
       (``signoff/pending``)
   * - 44
     - The drawn comparator's clock couples unequally to the latch nodes
     - A first drawing ran ck between the on and op tracks: 0.89 against 0.77 fF, and the
       extracted cell could not resolve 1 mV at tt where the schematic resolves 0.05 mV
     - serious
     - ck runs on the axis in metal3 and crosses on and op once each (0.21 and 0.23 fF)
     - Fixed. The comparator's configuration signs off with no wrong decision at its four
       corners and in 16 mismatch samples at tt (extracted comparator), and row
       comparator_decisions is met in the CI run of commit 9775799
   * - 45
     - The settings row's band ignores Rq
     - Row wide_ratio held the ratio of -3 dB frequencies within 1.94 to 2.06, set before Rq
       lowered every Q of the wide setting by 7 %. It read 1.932 to 1.953 in the 8-core CI run
       of commit 1a72bc2, and the planted wide fault could not count on it
     - moderate
     - Row wide_halving holds the ratio within 3 % of the ideal filter's 1.950, and the fault
       aims at it. wide_ratio stays in ``signoff/pending``
     - Fixed. wide_halving read -0.95 % at slow_cold, its worst corner, in the CI run of commit 9775799, and
       the planted fault is caught by it in the same run

The plan's checks of noise, rejection, feedback factor, replica start-up, comparator sampling
and supply current with the replica still on found no fault.
