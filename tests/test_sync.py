import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import clkphase_steps  # noqa: E402
import decode  # noqa: E402
import sync  # noqa: E402

SUPPLY = 1.8
SLOT = decode.SLOT
STEP = 50e-12


def square(time, rise, high=5e-9):
    return np.where((time - rise) % SLOT < high, SUPPLY, 0.0)


def sync_waves(bits, first_slot, lock_slot, latency=3, flip=(), clock_rise=2e-9, stop_slots=None):
    """A sync run: the clock rises clock_rise into each slot, the pulse of slot k is centred 5 ns into it, LOCK rises
    1 ns after the clock edge of lock_slot, and RXD after edge n + latency carries the bit of the cycle n holding
    the pulse; slots listed in flip read the wrong bit."""
    count = len(bits)
    slots = stop_slots or first_slot + count + 6
    time = np.arange(0, slots * SLOT, STEP)
    symbol = np.zeros_like(time)
    rxd = np.zeros_like(time)
    for index, bit in enumerate(bits):
        slot = first_slot + index
        symbol[(time >= slot * SLOT) & (time < (slot + 1) * SLOT)] = bit
        cycle = slot if clock_rise < 5e-9 else slot - 1
        start = (cycle + latency) * SLOT + clock_rise + 0.3e-9
        value = bit ^ (slot in flip)
        rxd[(time >= start) & (time < start + SLOT)] = SUPPLY * value
    lock = np.where(time > lock_slot * SLOT + clock_rise + 1e-9, SUPPLY, 0.0)
    waves = {"time": time, "clk": square(time, clock_rise), "clks": square(time, clock_rise + 3e-9), "sym": symbol,
             "lock": lock, "rxd": rxd, "power": np.full_like(time, 7.5e-3),
             "v(xdut.xcmp.inp)-v(xdut.xcmp.inn)": np.where(symbol > 0.5, 0.03, -0.02)}
    for index in range(6):
        waves[f"ph{index}"] = np.full_like(time, SUPPLY if index in (0, 2) else 0.0)
    return waves


def pattern(data=31):
    return [1] * 64 + [int(bit) for bit in np.random.default_rng(5).integers(0, 2, data)]


def test_clean_run_counts_slots_and_no_errors():
    result = sync.figures(sync_waves(pattern(), 4, 30), 4, 64, 31, SUPPLY)
    assert result["slots_to_lock"] == 27
    assert result["bit_errors"] == 0
    assert result["latency_cycles"] == 3
    assert result["locked_code"] == 5
    assert result["eye_mv"] == pytest.approx(20)


def test_flipped_bits_after_lock_are_counted():
    result = sync.figures(sync_waves(pattern(), 4, 30, flip=(70, 80)), 4, 64, 31, SUPPLY)
    assert result["bit_errors"] == 2


def test_a_run_without_lock_gives_a_count_above_the_run():
    waves = sync_waves(pattern(), 4, 500)
    result = sync.figures(waves, 4, 64, 31, SUPPLY)
    assert result["slots_to_lock"] > 95
    assert result["bit_errors"] == 95


def test_too_few_bits_after_lock_give_no_figure():
    with pytest.raises(decode.MeasureError, match="fewer than"):
        sync.figures(sync_waves(pattern(), 4, 90), 4, 64, 31, SUPPLY)


def steps_waves(extra=None, stop=1.05e-6):
    time = np.arange(0, stop, STEP)
    rises = np.arange(5e-9, stop, SLOT) + 0.2e-9 * np.sin(np.arange(len(np.arange(5e-9, stop, SLOT))))
    clks = np.zeros_like(time)
    for rise in rises:
        clks[(time >= rise) & (time < rise + 5e-9)] = SUPPLY
    if extra is not None:
        clks[(time >= extra) & (time < extra + 0.3e-9)] = SUPPLY
    waves = {"time": time, "clks": clks}
    code = (np.floor(time / SLOT) % 64).astype(int)
    for index in range(6):
        waves[f"ph{index}"] = SUPPLY * ((code >> index) & 1)
    return waves


def test_steps_clean_clock_has_no_runt():
    result = clkphase_steps.figures(steps_waves(), SUPPLY)
    assert result["runts"] == 0
    assert result["extra_edges"] == 0
    assert result["codes_visited"] == 64


def test_steps_runt_is_counted():
    result = clkphase_steps.figures(steps_waves(extra=502e-9), SUPPLY)
    assert result["runts"] >= 1
    assert result["extra_edges"] >= 1


def test_steps_without_code_changes_give_no_figure():
    waves = steps_waves()
    for index in range(6):
        waves[f"ph{index}"] = np.zeros_like(waves["time"])
    with pytest.raises(decode.MeasureError, match="did not run"):
        clkphase_steps.figures(waves, SUPPLY)
