"""Two-tone IM3 test of the tuned filter: 1.5 and 2 MHz, read over whole common periods."""

from faiqua import measure

TONE_PEAK_V = 0.25          # differential, each tone
F1_HZ = 1.5e6
F2_HZ = 2.0e6
COMMON_PERIOD_S = 2e-6
SETTLE_S = 4e-6
PERIODS = 3                 # of the common period


def tone_sources(peak_v=TONE_PEAK_V):
    """The two tones in series between the source's emf node and ground."""
    return (f"vin emf tone2 sin(0 {peak_v:g} {F1_HZ:g})\n"
            f"vtone2 tone2 0 sin(0 {peak_v:g} {F2_HZ:g})")


def stop_time_s():
    return SETTLE_S + PERIODS * COMMON_PERIOD_S


def im3_dbc(time_s, v):
    return measure.im3_dbc(time_s, v, F1_HZ, F2_HZ, t_start_s=SETTLE_S, periods=PERIODS)
