"""Two-tone IM3 test of the tuned filter: 1.5 and 2 MHz, or 3 and 4 MHz in the wide setting,
read over whole common periods."""

from dataclasses import dataclass

from faiqua import measure

TONE_PEAK_V = 0.25          # differential, each tone
PERIODS = 3                 # of the common period


@dataclass(frozen=True)
class Tones:
    f1_hz: float
    f2_hz: float
    common_period_s: float
    settle_s: float


NARROW = Tones(1.5e6, 2.0e6, 2e-6, 4e-6)
WIDE = Tones(3.0e6, 4.0e6, 1e-6, 2e-6)      # every time halves with the setting

# the narrow test, as the model records read it
F1_HZ = NARROW.f1_hz
F2_HZ = NARROW.f2_hz
COMMON_PERIOD_S = NARROW.common_period_s
SETTLE_S = NARROW.settle_s


def tone_sources(peak_v=TONE_PEAK_V, tones=NARROW):
    """The two tones in series between the source's emf node and ground."""
    return (f"vin emf tone2 sin(0 {peak_v:g} {tones.f1_hz:g})\n"
            f"vtone2 tone2 0 sin(0 {peak_v:g} {tones.f2_hz:g})")


def stop_time_s(tones=NARROW):
    return tones.settle_s + PERIODS * tones.common_period_s


def im3_dbc(time_s, v, tones=NARROW):
    return measure.im3_dbc(time_s, v, tones.f1_hz, tones.f2_hz, t_start_s=tones.settle_s,
                           periods=PERIODS)
