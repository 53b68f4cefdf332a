"""Time base"""

from dataclasses import dataclass

import numpy as np

F_CARRIER = 900e6
PERIOD = 1.0 / F_CARRIER
SLOT = PERIOD / 4
F_STREAM = 2 * F_CARRIER
T_SAMPLE = 2 * SLOT

TONE_DIVIDER = 128
F_TONE = F_STREAM / TONE_DIVIDER
TONE_PERIOD = TONE_DIVIDER * T_SAMPLE
TONE_AMPLITUDE = 0.7

EDGE = 40e-12
T_START = 0.5e-9
# Typical delay from a phase input to the flip-flops' clock edge, ph0 to p0 less the lead of
# clk_i over p1, from the drawn clock buffer's own bench (extracted, tt)
SAMPLE_DELAY = 242e-12

# Release the precharge once the nine flip-flops of each line hold data, about 5.5 ns.
T_RELEASE = 6.0e-9

# Start the records 12.2 ns after the clocks, which leaves the matching network about 4 ns
# after the taps are enabled.
SETTLE_PERIODS = 11
CARRIER_RECORD_PERIODS = 16
TONE_RECORD_PERIODS = 1

# Wake and sleep benches start in reset and run the sequencer built with an 8-cycle reset hold,
# because every clk450 edge costs a whole-circuit time step and the decks start the outputs at
# mid-rail. The sequencer is asleep 12 clk450 cycles after reset release (synchroniser, RESET and
# the hold), so clk450 runs from the release until four cycles later. Every clock restarts three
# periods before en, as a radio restarts its synthesiser, which is still three clk450 edges before
# the synchroniser lets clk_en rise.
# en changes 20 ps after a clk450 rising edge, so the synchroniser waits the longest.
BENCH_RESET_HOLD_CYCLES = 8
CLOCK_SLEEP_CYCLES = BENCH_RESET_HOLD_CYCLES + 8
CLOCK_LEAD_PERIODS = 3
EN_AFTER_EDGE = 20e-12

WAKE_RESET_RELEASE = 20e-9
WAKE_NEAR = 1.4e-6
WAKE_RUN_PERIODS = 54

# The sleep bench wakes from reset and runs a short burst. Every clock then freezes 50 ps after
# the sixth clk450 rising edge after en falls, the datasheet's minimum, with ph0 and clk450 held
# high. It then sleeps 20 us and averages the supply over the last 2 us.
SLEEP_RESET_RELEASE = 20e-9
SLEEP_EN = 1.4e-6
SLEEP_BURST_PERIODS = 36
SLEEP_STOP_EDGES = 6
SLEEP_FREEZE_AFTER = 50e-12
SLEEP_HOLD = 20e-6
SLEEP_AVERAGE = 2e-6

R_LOAD = 50.0


@dataclass(frozen=True)
class Window:
    t_stop: float
    t_rec0: float
    t_rec1: float


def carrier_window(record_periods=CARRIER_RECORD_PERIODS):
    t_rec0 = T_START + SETTLE_PERIODS * PERIOD
    t_rec1 = t_rec0 + record_periods * PERIOD
    return Window(t_stop=t_rec1, t_rec0=t_rec0, t_rec1=t_rec1)


def tone_window(tone_periods=TONE_RECORD_PERIODS):
    t_rec0 = T_START + SETTLE_PERIODS * PERIOD
    t_rec1 = t_rec0 + tone_periods * TONE_PERIOD
    return Window(t_stop=t_rec1, t_rec0=t_rec0, t_rec1=t_rec1)


def clk450_edge_after(t):
    """First clk450 rising edge at or after t."""
    return T_START + np.ceil((t - T_START) / (2 * PERIOD) - 1e-9) * 2 * PERIOD


WAKE_EN = float(clk450_edge_after(WAKE_NEAR) + EN_AFTER_EDGE)


def wake_window(t_en=WAKE_EN, run_periods=WAKE_RUN_PERIODS):
    t_stop = t_en + run_periods * PERIOD
    return Window(t_stop=t_stop, t_rec0=t_en - CLOCK_LEAD_PERIODS * PERIOD, t_rec1=t_stop)


def clock_sleep(t_release):
    """Instant clk450 stops, once the sequencer has gone to sleep after reset release."""
    return t_release + CLOCK_SLEEP_CYCLES * 2 * PERIOD


def clock_on(t_en, lead_periods=CLOCK_LEAD_PERIODS):
    """First ph0 rising edge on the period grid at least lead_periods before en."""
    index = np.floor((t_en - T_START) / PERIOD) - lead_periods
    return T_START + index * PERIOD


def sleep_en_off(t_en=SLEEP_EN, burst_periods=SLEEP_BURST_PERIODS):
    return float(clk450_edge_after(t_en + burst_periods * PERIOD) + EN_AFTER_EDGE)


def sleep_freeze(t_en=SLEEP_EN, burst_periods=SLEEP_BURST_PERIODS, edges=SLEEP_STOP_EDGES):
    """Instant every clock freezes, just after the given clk450 rising edge past en falling."""
    first = clk450_edge_after(sleep_en_off(t_en, burst_periods))
    return float(first + (edges - 1) * 2 * PERIOD + SLEEP_FREEZE_AFTER)


def sleep_window(t_en=SLEEP_EN, burst_periods=SLEEP_BURST_PERIODS):
    t_stop = sleep_freeze(t_en, burst_periods) + SLEEP_HOLD
    return Window(t_stop=t_stop, t_rec0=t_stop - SLEEP_AVERAGE, t_rec1=t_stop)


def phase_start(k, period_index):
    """50 % crossing of the rising edge of phase k in a given carrier period."""
    return T_START + period_index * PERIOD + k * SLOT


def i_change(m, sample_delay=SAMPLE_DELAY):
    return T_START + 2 * m * SLOT + sample_delay


def q_change(m, sample_delay=SAMPLE_DELAY):
    return T_START + (2 * m + 1) * SLOT + sample_delay


def i_send(m):
    """Start of the slot in which the first tap sends I sample m."""
    return T_START + (2 * m + 2) * SLOT


def q_send(m):
    return T_START + (2 * m + 3) * SLOT
