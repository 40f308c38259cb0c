import math

import numpy as np

from faiqua import probes

SWEEP = "ac dec 20 100k 3g"


def tian_loop_gain(vx_vrun, ip_vrun, vx_irun, ip_irun):
    """Loop gain from the two AC runs of Tian's method.

    The method is the two-injection measurement of "Striving for
    Small-Signal Stability" (Tian, Kollman et al., IEEE Circuits and Devices
    Magazine, 2001). The loop is broken by a 0 V source Vprobe from node x to
    node y, and a current source Iprobe drives node x:

    .. code-block:: spice

        .param vinj=1 iinj=0
        Vprobe x y dc 0 ac {vinj}
        Iprobe 0 x dc 0 ac {iinj}
        .control
        ac dec 50 1k 10g
        alterparam vinj=0
        alterparam iinj=1
        reset
        ac dec 50 1k 10g
        let vx_vrun = ac1.v(x)
        let ip_vrun = ac1.i(vprobe)
        let vx_irun = ac2.v(x)
        let ip_irun = ac2.i(vprobe)
        .endc

    The voltage run has Vprobe at ac 1 and Iprobe at ac 0, the current run
    the reverse. Both injections must be of unit magnitude.

    - vx_vrun: V(x) in the voltage run
    - ip_vrun: i(Vprobe) in the voltage run, the branch current that enters
      Vprobe at x and leaves at y, as ngspice reports it
    - vx_irun: V(x) in the current run
    - ip_irun: i(Vprobe) in the current run

    The result is independent of which side of the break is x, as long as
    every path of the loop passes through the probe. Where |T| is far below
    1 the probe terms cancel, so the nine digits that wrdata writes leave
    about 1e-9/|T| of relative error there. The closed loop goes as
    1/(1 + T), so a negative-feedback loop has T positive at low frequency.

    For a differential loop, each half gets its own probe pair at half
    amplitude (ac 0.5 and -0.5 in the two halves for the differential
    mode, 0.5 and 0.5 for the common mode). Then V(xp) - V(xn) and
    i(Vprobe_p) - i(Vprobe_n) are passed for the differential loop, and the
    sums for the common-mode loop.
    """
    vx_v, ip_v, vx_i, ip_i = (np.asarray(value, dtype=complex)
                              for value in (vx_vrun, ip_vrun, vx_irun, ip_irun))
    if not vx_v.shape == ip_v.shape == vx_i.shape == ip_i.shape:
        raise ValueError("the four probe quantities differ in shape")
    if vx_v.size == 0:
        raise ValueError("no probe data")
    for name, value in (("vx_vrun", vx_v), ("ip_vrun", ip_v),
                        ("vx_irun", vx_i), ("ip_irun", ip_i)):
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} contains NaN or inf")

    # Equal to (Y12 + Y21)/(Y11 + Y22) of the network seen between x and y
    ratio = 2 * (ip_v * vx_i - vx_v * ip_i) + vx_v + ip_i
    if np.any(ratio == 0) or np.any(ratio == 1):
        raise ValueError("probe data is degenerate (no loop through the probe)")
    return -1 / (1 - 1 / ratio)


def _crossings(freq_hz, t):
    freq = np.asarray(freq_hz, dtype=float)
    loop = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or loop.shape != freq.shape:
        raise ValueError("frequency and loop gain must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ValueError("frequency or loop gain contains NaN or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(loop == 0):
        raise ValueError("loop gain has zero magnitude")

    log_freq = np.log(freq)
    log_magnitude = np.log(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))

    found = []
    for index in np.nonzero((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0))[0]:
        fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing_hz = math.exp(log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
        phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
        # A CM loop that meets the filter's own resonance turns its phase through +180 degrees
        # below the crossing, so the margin is the distance from -180 degrees modulo one turn.
        found.append((180 - (-phase) % 360, crossing_hz))
    if not found:
        raise ValueError("|T| never falls through 1 in the data")
    return min(found)


def phase_margin_deg(freq_hz, t):
    """Worst phase margin over every downward crossing of |T| = 1.

    The phase is unwrapped from the lowest frequency and interpolated
    linearly in log frequency.
    """
    return _crossings(freq_hz, t)[0]


def crossover_hz(freq_hz, t):
    """Frequency of the crossing that sets the phase margin."""
    return _crossings(freq_hz, t)[1]


def injection(source, magnitude, phase=0):
    """ngspice control lines that set the AC injection of one probe source."""
    return f"alter @{source}[acmag] = {magnitude}\nalter @{source}[acphase] = {phase}"


def margin_from_runs(vrun, irun, vectors):
    """Phase margin and crossover of one loop from its voltage and current runs.

    Four vectors name a differential loop, v(xp), v(xn), i(vprobe_p) and i(vprobe_n), whose
    differences are taken. Two name a single break, v(x) and i(vprobe).
    """
    def quantities(run):
        values = [run.vectors[name] for name in vectors]
        if len(values) == 4:
            return values[0] - values[1], values[2] - values[3]
        if len(values) == 2:
            return values[0], values[1]
        raise ValueError(f"a loop is read from 2 or 4 vectors, not {len(values)}")

    vx_v, ip_v = quantities(vrun)
    vx_i, ip_i = quantities(irun)
    t = tian_loop_gain(vx_v, ip_v, vx_i, ip_i)
    return phase_margin_deg(vrun.scale, t), crossover_hz(vrun.scale, t)


# PROBED FILTER
def probe_runs():
    """(file, settings, vectors) of every AC run of the tuned filter's loops, the voltage run of
    each loop followed by its current run."""
    plan = []
    for section, amplifier in probes.positions():
        prefix = f"xfilter.{section}"
        nets = probes.AMPLIFIERS[amplifier]
        vsrc = [f"v.{prefix}.vprobe_{net}" for net in nets]
        isrc = [f"i.{prefix}.iprobe_{net}" for net in nets]
        dm_vectors = [f"v({prefix}.{net})" for net in nets] + [f"i({source})" for source in vsrc]
        tag = f"{section}_{amplifier}"
        plan.append((f"dm_v_{tag}.txt", [(vsrc[0], 0.5, 0), (vsrc[1], 0.5, 180)], dm_vectors))
        plan.append((f"dm_i_{tag}.txt", [(isrc[0], 0.5, 0), (isrc[1], 0.5, 180)], dm_vectors))
        control = f"{prefix}.{amplifier}"
        cm_vectors = [f"v({control}.{probes.CONTROL_NET})", f"i(v.{control}.vprobe_cm)"]
        plan.append((f"cm_v_{tag}.txt", [(f"v.{control}.vprobe_cm", 1, 0)], cm_vectors))
        plan.append((f"cm_i_{tag}.txt", [(f"i.{control}.iprobe_cm", 1, 0)], cm_vectors))
    return plan


def loops(plan):
    """(kind, tag, voltage run's file, current run's file, vectors) of each loop of a plan."""
    if len(plan) % 2:
        raise ValueError("a plan holds a voltage and a current run for each loop")
    for index in range(0, len(plan), 2):
        (file_v, _, vectors), (file_i, _, _) = plan[index], plan[index + 1]
        if file_v[2:5] != "_v_" or file_i != file_v[:3] + "i" + file_v[4:]:
            raise ValueError(f"{file_v} and {file_i} are not one loop's two runs")
        yield file_v[:2], file_v[5:-4], file_v, file_i, vectors


def probe_control(plan):
    """Control block of a plan; each run clears the probes it set."""
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for name, settings, vectors in plan:
        lines += [injection(source, magnitude, phase) for source, magnitude, phase in settings]
        lines += [SWEEP, f"wrdata {name} {' '.join(vectors)}"]
        lines += [injection(source, 0) for source, _, _ in settings]
    lines.append(".endc")
    return "\n".join(lines)
