"""The transistor tuning loop that every tuned bench runs at its own corner."""

import re
from dataclasses import dataclass

import numpy as np

from faiqua import bench, decks, measure
from faiqua.spice import read_wrdata

REFCLK_HZ = 20e6
COUNTS_PER_CYCLE = 2        # the logic counts both edges of refclk
PERIODS = 32
WAIT_CYCLES = 128
UNIT_RATIO = 0.026          # Cu/C0 of faiqua_capbank
CODE_MAX = 31               # the bank's 5-bit code runs from 0 to CODE_MAX
SETTLE_S = WAIT_CYCLES / REFCLK_HZ
POWER_RAMP_S = 200e-9
CLOCK_DELAY_S = 250e-9
FIRST_EDGE_S = CLOCK_DELAY_S + 0.5e-9   # middle of the first refclk rise
SAMPLE_GUARD_S = 5e-9                   # cmp and cmp_fall read this long before each edge
RESET_RELEASE_S = 300e-9
START_S = 500e-9
ENABLE_S = 200e-9

PROBE_CODE = 16             # the estimate's replica run

# SOLVER
# ngspice cuts trtol from 7 to 1 in any circuit with XSPICE devices. Setting it back with
# xtrtol=7, or a 10 ns maximum step, let the StrongARM latch decide wrongly (extra comparator
# edges in top at slow_hot), so the loop runs keep trtol at 1 and a 2 ns maximum step.
MAX_STEP_S = 2e-9

# FILTER SWITCH GATES
# (width, fingers, ad, as, pd, ps) of one half bank's switch per bit, MSB first, as in
# faiqua_capbank. The code lines drive the filter's twenty first halves; the second halves
# hang on the wide setting's gates.
SWITCH = (
    (80, 16, 11.2, 12.6, 84.48, 95.04),
    (40, 8, 5.6, 7.0, 42.24, 52.8),
    (20, 4, 2.8, 4.2, 21.12, 31.68),
    (10, 2, 1.4, 2.8, 10.56, 21.12),
    (5, 2, 0.7, 1.4, 5.56, 11.12),
)
FILTER_BANKS = 20


def target_count():
    """TARGET as the RTL sets it, in half cycles of refclk, so that the estimate and the logic
    agree."""
    text = (bench.ROOT / "rtl" / "faiqua_tune.sv").read_text()
    match = re.search(r"parameter\s+logic\s*\[8:0\]\s*TARGET\s*=\s*9'd(\d+)", text)
    if not match:
        raise bench.SimulationError("TARGET not found in rtl/faiqua_tune.sv")
    return int(match.group(1))


def target_frequency():
    return PERIODS * COUNTS_PER_CYCLE * REFCLK_HZ / target_count()


def sources(corner, code_init=16, clock_cycles=None, start=True):
    """Supply, reference clock, bias current and control pins, as the IP sees them.

    Supply and bias current rise from zero, so that every loop run starts the circuit
    from power-up rather than from an operating point the solver picked. With clock_cycles
    the reference stops low after that many cycles, and with start false no search is asked
    for.
    """
    vdd = corner.vdd
    bits = bench.code_bits(code_init)
    period = 1 / REFCLK_HZ
    if clock_cycles is None:
        clock = f"vref refsrc 0 pulse(0 {vdd} {CLOCK_DELAY_S:g} 1n 1n 24n {period:g})"
    else:
        points = ["0 0"]
        for cycle in range(clock_cycles):
            edge = CLOCK_DELAY_S + cycle * period
            points += [f"{edge:g} 0", f"{edge + 1e-9:g} {vdd}", f"{edge + 25e-9:g} {vdd}",
                       f"{edge + 26e-9:g} 0"]
        clock = f"vref refsrc 0 pwl({' '.join(points)})"
    start_level = vdd if start else 0
    lines = [
        f"vsupply vdd 0 pwl(0 0 {POWER_RAMP_S:g} {vdd})",
        "* 20 MHz reference, 1 ns edges, 50 Ohm driver",
        clock,
        "rref refsrc refclk 50",
        "* 10 uA reference current with a 10 MOhm source",
        f"iref 0 ibias pwl(0 0 {POWER_RAMP_S:g} 10u)",
        "rrefout ibias 0 10meg",
        f"vrst rstsrc 0 pwl(0 0 {RESET_RELEASE_S:g} 0 {RESET_RELEASE_S + 1e-9:g} {vdd})",
        "rrst rstsrc rst_n 1k",
        f"vstart startsrc 0 pwl(0 0 {START_S:g} 0 {START_S + 1e-9:g} {start_level})",
        "rstart startsrc start 1k",
    ]
    for index, bit in enumerate(bits):
        name = 4 - index
        lines.append(f"vci{name} ci{name} 0 pwl(0 0 {POWER_RAMP_S:g} {bit * vdd})")
    return "\n".join(lines)


CLOCK_BUFFER = """xclk0 refclk 0 0 vdd vdd clka sky130_fd_sc_hd__clkbuf_2
xclk1 clka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xclk2 clka 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_2"""

COMPARATORS = """xcmp rp rn clk replica_en cmp vdd 0 faiqua_comparator
xcmpf rp rn clkb replica_en cmp_fall vdd 0 faiqua_comparator"""


def bias_with_filter_loads():
    """The bias block, its replica outputs gated by replica_en, and the six filter op-amps'
    bias diodes in place of the filter."""
    lines = ["xbias ibias replica_en 0 vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 faiqua_bias"]
    for index in range(1, 7):
        lines.append(f"xload{index} ib{index} ib{index} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 "
                     "ad=1.16 as=1.16 pd=8.58 ps=8.58")
    return "\n".join(lines)


def loop_netlist(corner, code_init):
    """Bias, replica, comparator, clock buffer and logic; the filter's code load as capacitance."""
    lines = [
        sources(corner, code_init),
        CLOCK_BUFFER,
        bias_with_filter_loads(),
        "xreplica rp rn code4 code3 code2 code1 code0 vcm vhold ib7 ib8 replica_en vdd vdd 0 faiqua_replica",
        COMPARATORS,
        "xlogic clk rst_n start 0 cmp cmp_fall ci4 ci3 ci2 ci1 ci0 code4 code3 code2 code1 code0 "
        "locked replica_en vdd 0 faiqua_digital",
    ]
    lines.append(filter_code_load(corner))
    return "\n".join(lines)


def filter_code_load(corner):
    """The filter's bank switches on the code lines, one device per bit as wide as twenty.

    The filter's op-amps hold the switches' sources at mid-supply, so a source does so here.
    """
    lines = [f"vswitchvg switchvg 0 {corner.vcm}"]
    for index, (width, fingers, ad, as_, pd, ps) in enumerate(SWITCH):
        bit = 4 - index
        n = FILTER_BANKS
        lines.append(f"xswitch{bit} switchvg code{bit} switchvg switchvg sky130_fd_pr__nfet_01v8 "
                     f"w={n * width} l=0.15 nf={n * fingers} ad={n * ad:g} as={n * as_:g} "
                     f"pd={n * pd:g} ps={n * ps:g}")
    return "\n".join(lines)


def top_netlist(corner, code_init, emf="vin emf 0 dc 0", pd="dc 0", **clock_and_start):
    """The whole circuit with its sources, the 1 kOhm source driven by emf and the next
    stage's load; wide (low) and pd (from the source pd) come from the bench's own buffers."""
    return "\n".join([
        sources(corner, code_init, **clock_and_start),
        "* the bench's drivers, on a supply of their own",
        f"vdrive vdrive 0 {corner.vdd}",
        "vwide widesrc 0 dc 0",
        "xwidebuf widesrc 0 0 vdrive vdrive wide sky130_fd_sc_hd__buf_2",
        f"vpd pdsrc 0 {pd}",
        "xpdbuf pdsrc 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2",
        "xtop inp inn outp outn refclk ibias start rst_n wide pd ci4 ci3 ci2 ci1 ci0 "
        "code4 code3 code2 code1 code0 locked vdd 0 faiqua_top",
        decks.source_and_load(corner, emf),
    ])


def lock_control(corner, t_stop, after_lock_s, save, steps=()):
    """Run until locked, then on for after_lock_s; t_stop bounds the run.

    Each of steps, a (settings, seconds) pair with settings a list of (source, value), then
    sets those DC sources and runs on for the given time, as pins that change after lock.
    """
    half = corner.vdd / 2
    after = ""
    for index, (settings, seconds) in enumerate(steps):
        alters = "".join(f"alter {source} dc={value:g}\n" for source, value in settings)
        after += f"""{alters}let t_step_end = t_end + {sum(step[1] for step in steps[:index + 1]):g}
delete all
stop when time > $&t_step_end
resume
"""
    return f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {' '.join(save)}
stop when v(locked) > {half}
tran 0.5n {t_stop:g} 0 {MAX_STEP_S:g}
let t_lock = time[length(time) - 1]
echo "lock_time_s = $&t_lock"
let t_end = t_lock + {after_lock_s:g}
delete all
stop when time > $&t_end
resume
{after}wrdata loop.txt {' '.join(save)}
.endc
"""


@dataclass
class Lock:
    code_init: int
    code: int
    windows: int
    lock_time_s: float
    count: int
    needed_code: float = float("nan")

    @property
    def code_distance(self):
        """How far the locked code lies from the needed one, in codes."""
        return abs(self.code - self.needed_code)

    @property
    def clipped(self):
        """1 when the search stopped on an end code with a count that asks for a code past it.

        The count grows as the replica slows, so code 0 is clipped when the count lies above
        TARGET by more than one, and code 31 when it lies below by more than one; a count off
        TARGET the other way asks for a code inside the range.
        """
        error = self.count - target_count()
        return int((self.code == 0 and error > 1) or (self.code == CODE_MAX and error < -1))

    def figures(self):
        """The lock figures that every tuned bench prints."""
        return {"code": self.code, "windows": self.windows, "count": self.count,
                "needed_code": self.needed_code, "code_distance": self.code_distance,
                "clipped": self.clipped}


CMP_VECTORS = ("v(cmp)", "v(cmp_fall)")
REPLICA_VECTORS = ("v(rp)", "v(rn)")
LOCK_VECTORS = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(locked)",
                *CMP_VECTORS, *REPLICA_VECTORS]


def last_window_count(time_s, cmp, cmp_fall, threshold, lock_time_s, first_edge_s=FIRST_EDGE_S):
    """Half cycles of refclk over the last PERIODS replica periods before lock, as the logic
    counts them.

    The logic samples cmp on rising refclk edges and cmp_fall on falling ones, so each is read
    just before its own edge and taken as the decision of the same edge one cycle before. The
    two trains of decisions, interleaved, give one decision every half cycle. A metastable
    decision can leave a glitch of under a nanosecond, which the logic never samples and which
    is not counted here either. The logic asserts locked three cycles after a window that
    closes on a rising-edge decision and 2.5 cycles after one that closes on a falling-edge
    decision, and stops the replica with it, so rises later than 2.25 cycles before lock are
    not the window's. A rise that comes far from one replica period after the last is a false
    decision and raises.
    """
    time = np.asarray(time_s, dtype=float)
    levels = [np.asarray(train, dtype=float) for train in (cmp, cmp_fall)]
    if any(level.shape != time.shape for level in levels) or time.size < 2:
        raise ValueError("cmp and cmp_fall need one sample per time point")
    if np.any(np.diff(time) < 0):
        raise ValueError("cmp time points are out of order")
    cycle = 1 / REFCLK_HZ
    half = cycle / COUNTS_PER_CYCLE
    edges = first_edge_s + half * np.arange(int((time[-1] - first_edge_s) / half))
    decided = np.empty(edges.size, dtype=bool)
    for offset, level in enumerate(levels):
        decided[offset::2] = np.interp(edges[offset::2] + cycle - SAMPLE_GUARD_S,
                                       time, level) > threshold
    rises = edges[1:][~decided[:-1] & decided[1:]]
    rises = rises[rises < lock_time_s - 2.25 * cycle]
    if rises.size < PERIODS + 1:
        raise ValueError(f"{rises.size} comparator edges before lock, fewer than {PERIODS + 1}")
    window = rises[-(PERIODS + 1):]
    gaps = np.round(np.diff(window) / half)
    typical = np.median(gaps)
    if np.any(np.abs(gaps - typical) > 1.5):
        raise ValueError(f"comparator edges {', '.join(f'{gap:.0f}' for gap in gaps)} "
                         "half cycles apart")
    return int(round((window[-1] - window[0]) / half))


def settled_points(time_s, vectors):
    """The last point of each run of points that share one time.

    ngspice can write several points at one time as the logic's events settle there, and
    the last is the settled one. Time that runs backwards is left for the readers to refuse.
    """
    time = np.asarray(time_s, dtype=float)
    keep = np.append(np.diff(time) != 0, True)
    return time[keep], {name: np.asarray(values)[keep] for name, values in vectors.items()}


def final_window_end(time_s, code, final, lock_time_s):
    """When the last window counted at the final code ended.

    That is the lock, unless the logic stepped back to the code before on lock: its window
    then ended at the step away from it, one window earlier.
    """
    time = np.asarray(time_s, dtype=float)
    code = np.asarray(code)
    before = code[time <= lock_time_s - 3 / REFCLK_HZ]
    if before.size == 0:
        raise ValueError("no code before lock")
    if before[-1] == final:
        return lock_time_s
    leaving = np.nonzero((code[:-1] == final) & (code[1:] != final))[0] + 1
    leaving = leaving[time[leaving] < lock_time_s - 3 / REFCLK_HZ]
    if leaving.size == 0:
        raise ValueError(f"the loop locked on code {final}, which no window counted")
    return float(time[leaving[-1]])


def final_code_frequency(time_s, code, final, window_end_s, v_replica, count_from_s):
    """The replica's frequency while the loop ran at its final code, from the analog output.

    It is read from the replica's own zero crossings, not from the comparators, over the
    whole periods between the later of count_from_s and the step onto the final code, and
    window_end_s. Fewer than PERIODS / 2 periods there raises.
    """
    time = np.asarray(time_s, dtype=float)
    code = np.asarray(code)
    if code.shape != time.shape:
        raise ValueError("code needs one sample per time point")
    before = (time < window_end_s) & (code != final)
    start = float(time[np.nonzero(before)[0][-1] + 1]) if before.any() else float(time[0])
    start = max(start, count_from_s)
    crossings = measure.rising_crossings(time, v_replica, start)
    crossings = crossings[crossings <= window_end_s]
    if crossings.size < PERIODS // 2 + 1:
        raise ValueError(f"{crossings.size} replica crossings at code {final}, "
                         f"fewer than {PERIODS // 2 + 1}")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def code_at(data, corner, time_s):
    """The code on the code lines of a loop run at time_s."""
    half = corner.vdd / 2
    return sum(int(np.interp(time_s, data.scale, data.vectors[f"v(code{bit})"].real) > half) << bit
               for bit in range(5))


def read_lock(folder, corner, code_init, t_stop, saved=LOCK_VECTORS, cmp=CMP_VECTORS,
              replica=REPLICA_VECTORS):
    """Code, windows, count and lock time from a loop run; a run that never locked raises.

    needed_code comes from the replica's frequency at the final code in the same run, so it
    is local to the locked code and independent of the comparators' decisions.
    """
    data = read_wrdata(folder / "loop.txt", saved)
    time, vectors = settled_points(data.scale, data.vectors)
    half = corner.vdd / 2
    code = sum((vectors[f"v(code{bit})"].real > half).astype(int) << bit for bit in range(5))
    locked = vectors["v(locked)"].real > half
    try:
        lock_time, final, windows = measure.lock_events(
            time, code, locked, count_from_s=START_S + SETTLE_S)
        window_end = final_window_end(time, code, final, lock_time)
        count = last_window_count(time, vectors[cmp[0]].real, vectors[cmp[1]].real, half,
                                  window_end)
        frequency = final_code_frequency(time, code, final, window_end,
                                         (vectors[replica[0]] - vectors[replica[1]]).real,
                                         START_S + SETTLE_S)
    except ValueError as error:
        raise bench.SimulationError(f"{error} within {t_stop * 1e6:.1f} us") from error
    if lock_time >= t_stop * 0.999:
        raise bench.SimulationError("the loop locked only at the end of the run")
    return Lock(code_init=code_init, code=final, windows=windows, lock_time_s=lock_time, count=count,
                needed_code=needed_code(frequency, final, target_frequency()))


def window_time_s(frequency_hz):
    return PERIODS / frequency_hz


def loop_stop_time(windows=4, slowest_hz=3.5e6):
    """Reset, start, settle, then the given number of windows at the slowest replica."""
    return START_S + SETTLE_S + 2e-6 + windows * (window_time_s(slowest_hz) + 0.3e-6)


def tune(corner, code_init, windows=4, folder=None):
    """Lock the transistor loop from reset at code_init and return the result."""
    folder = folder or corner.folder / f"tune{code_init}"
    t_stop = loop_stop_time(windows)
    save = LOCK_VECTORS
    body = loop_netlist(corner, code_init) + lock_control(corner, t_stop, 0.2e-6, save)
    bench.run(bench.deck(corner, f"tuning loop from code {code_init}", body), folder, "loop")
    return read_lock(folder, corner, code_init, t_stop)


def tune_from_estimate(corner):
    """The tuned benches' loop: the quick replica estimate, then the transistor loop from it."""
    estimate, frequency = estimate_code(corner)
    return estimate, frequency, tune(corner, estimate)


def needed_code(frequency_hz, probe_code, target_hz):
    """The code, unrounded and unbounded, that brings a replica running at frequency_hz at
    probe_code to target_hz.

    The bank's capacitance is C0 (1 + k Cu/C0), and the frequency scales as one over it.
    """
    if frequency_hz <= 0 or target_hz <= 0:
        raise ValueError("frequencies must be positive")
    capacitance = (1 + probe_code * UNIT_RATIO) * frequency_hz / target_hz
    return (capacitance - 1) / UNIT_RATIO


def code_for_frequency(frequency_hz, probe_code, target_hz):
    """needed_code rounded to the nearest code of the bank."""
    code = int(round(needed_code(frequency_hz, probe_code, target_hz)))
    return max(0, min(31, code))


def estimate_code(corner, probe_code=PROBE_CODE, folder=None):
    """Quick replica estimate: its frequency at one code, scaled to the target."""
    folder = folder or corner.folder / "estimate"
    frequency = replica_frequency(corner, probe_code, folder)
    return code_for_frequency(frequency, probe_code, target_frequency()), frequency


def replica_run(corner, code, folder, t_stop=5e-6):
    """Replica with its bias block, enabled at ENABLE_S through a kit buffer; returns the run."""
    vdd = corner.vdd
    lines = [
        f"vsupply vdd 0 {vdd}",
        "iref 0 ibias 10u",
        "rrefout ibias 0 10meg",
        f"venable ensrc 0 pwl(0 0 {ENABLE_S:g} 0 {ENABLE_S + 1e-9:g} {vdd})",
        "xenbuf ensrc 0 0 vdd vdd replica_en sky130_fd_sc_hd__buf_2",
        bias_with_filter_loads(),
        decks.code_lines(corner, code),
        "xreplica rp rn code4 code3 code2 code1 code0 vcm vhold ib7 ib8 replica_en vdd vdd 0 faiqua_replica",
        "* comparator input load, clocked as in the loop",
        f"vref refsrc 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)",
        "rref refsrc refclk 50",
        CLOCK_BUFFER,
        COMPARATORS,
        f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rp) v(rn) v(vcm)
tran 0.5n {t_stop:g} 0 2n
wrdata replica.txt v(rp) v(rn) v(vcm)
.endc
""",
    ]
    body = "\n".join(lines)
    bench.run(bench.deck(corner, f"replica at code {code}", body,
                         upper=("faiqua_replica", "faiqua_digital")), folder, "replica")
    return read_wrdata(folder / "replica.txt", ["v(rp)", "v(rn)", "v(vcm)"])


def replica_frequency(corner, code, folder, t_from=3e-6):
    """Replica frequency at a code, from its zero crossings after start-up."""
    data = replica_run(corner, code, folder)
    try:
        return measure.oscillation_hz(data.scale, (data.vectors["v(rp)"] - data.vectors["v(rn)"]).real,
                                      t_from)
    except ValueError as error:
        raise bench.SimulationError(f"replica at code {code}: {error}") from error
