"""Delay bench"""

import re
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import pytest

from crosstrip.analysis import sizing
from crosstrip.sim import bench, spice

TYPICAL = sizing.TYPICAL
SLOW = sizing.SLOW
OVERDRIVES = (("_od0p5", 0.5), ("_od1", 1), ("_od2", 2), ("_od4", 4), ("", 10), ("_od20", 20))

# Seeds from a scan of seeds 1 to 40 with the trip bench at tt_1v20_27c with mismatch: seed 20 trips EN1 at
# 11.40 mV and seed 3 at 8.42 mV, the farthest above and below 10 mV in that scan
HELD_SEEDS = (20, 3)

# The old method: VFB stepped to VREF + 20 mV whatever the trip point
FIXED_STEP = """
alter @vfb[pwl] = [ 0 0.6 500n 0.6 501n 0.62 ]
tran 10n 5u 0 5n
meas tran fixed_cross when v(en1)=v(half) rise=1
let fixed_ns = (fixed_cross - 500.5e-9) * 1e9
echo "fixed_ns = $&fixed_ns"
"""


def elements(circuit):
    return [line for line in circuit.splitlines() if line.strip() and not line.startswith("*")]


def is_vfb(line):
    return line.split()[0].lower() in ("vfb", "vshift")


def test_circuit_is_the_trip_bench_apart_from_vfb():
    trip = elements(bench.parts(bench.TRIP_DECK)[1])
    delay = elements(bench.parts(bench.DELAY_DECK)[1])
    assert sum(map(is_vfb, trip)) == 2 and sum(map(is_vfb, delay)) == 2
    assert [line for line in delay if not is_vfb(line)] == [line for line in trip if not is_vfb(line)]


def test_trip_search_is_the_trip_bench_search():
    search = re.compile(r"(dc |meas dc |(let|set) (low|top|trip)\d)")
    trip = [line for line in bench.parts(bench.TRIP_DECK)[2].splitlines() if search.match(line)]
    delay = [line for line in bench.parts(bench.DELAY_DECK)[2].splitlines() if search.match(line)]
    assert {"set trip1 = $&fine1", "set trip2 = $&fine2"} <= set(trip)
    assert delay == trip


@pytest.mark.parametrize("name, says", [("absent.sp", "cannot read"), ("no_control.sp", "no .control section")])
def test_unreadable_bench_fails(name, says, tmp_path):
    corner = spice.corners()[SLOW]
    with pytest.raises(spice.SpiceError, match=says):
        bench.deck(f"tests/cases/{name}", corner)
    with pytest.raises(spice.SpiceError, match=says):
        bench.run(f"tests/cases/{name}", SLOW, tmp_path)


def test_mismatch_without_a_seed_fails():
    with pytest.raises(spice.SpiceError, match="fixed seed"):
        bench.deck(bench.DELAY_DECK, spice.corners()[TYPICAL], mismatch=True)


def test_every_figure_is_positive_and_rises_as_overdrive_falls(slow_delay):
    for comparator in (1, 2):
        names = [f"en{comparator}{tag}_ns" for tag, _ in OVERDRIVES]
        delays = [slow_delay[name] for name in names]
        print(f"EN{comparator} at {SLOW}: trip {slow_delay[f'en{comparator}_trip_mv']:.3f} mV, "
              + ", ".join(f"{overdrive} mV {delay:.1f} ns" for (_, overdrive), delay in zip(OVERDRIVES, delays)))
        assert all(earlier > later for earlier, later in zip(delays, delays[1:])), names
    negative = {name: value for name, value in slow_delay.items() if not value > 0}
    assert not negative


@pytest.fixture(scope="module")
def held_samples(tmp_path_factory):
    """The delay bench and a fixed-step run at each held seed, on two threads."""

    def delay_bench(seed):
        folder = tmp_path_factory.mktemp(f"delay_seed{seed}")
        return bench.run(bench.DELAY_DECK, TYPICAL, folder, mismatch=True, seed=seed)

    def fixed_step(seed):
        folder = tmp_path_factory.mktemp(f"fixed_seed{seed}")
        return bench.run(bench.DELAY_DECK, TYPICAL, folder, mismatch=True, seed=seed,
                         control=bench.trip_search() + FIXED_STEP)

    print(f"running the delay bench and a fixed step at {TYPICAL}, seeds {HELD_SEEDS}", flush=True)
    with ThreadPoolExecutor(2) as pool:
        jobs = {seed: (pool.submit(delay_bench, seed), pool.submit(fixed_step, seed)) for seed in HELD_SEEDS}
        return {seed: (figures.result(), fixed.result()) for seed, (figures, fixed) in jobs.items()}


@pytest.mark.parametrize("seed", HELD_SEEDS)
def test_fixed_step_is_off_as_the_trip_predicts(held_samples, seed):
    figures, fixed = held_samples[seed]
    trip = figures["en1_trip_mv"]
    print(f"seed {seed} at {TYPICAL}: EN1 trips at {trip:.3f} mV, delay bench {figures['en1_ns']:.1f} ns, "
          f"step to VREF + 20 mV {fixed['fixed_ns']:.1f} ns")

    # A sample near 10 mV cannot tell the two methods apart
    assert abs(trip - 10.0) > 1.0, f"seed {seed} trips at {trip:.3f} mV, within 1 mV of 10 mV"

    # The second run must be the same mismatch sample
    assert fixed["en1_mv"] == pytest.approx(trip, abs=1e-3)

    if trip > 10.0:
        assert fixed["fixed_ns"] > figures["en1_ns"]
    else:
        assert fixed["fixed_ns"] < figures["en1_ns"]


def plain_step(comparator, level, folder):
    """EN's delay from a transient of its own, VFB stepped at 1 us by a PWL source and timed by trig and targ."""
    corner = spice.corners()[SLOW]
    folder.mkdir()
    (folder / "comparator.spice").write_text(spice.schematic(bench.SCHEMATIC))
    middle = (0.6 + level) / 2
    edge = "rise" if level > 0.6 else "fall"
    deck = bench.setup(corner).replace("Vfb vfb 0 0.6\n", f"Vfb vfb 0 PWL(0 0.6 1u 0.6 1.001u {level:.7f})\n")
    deck += (f".control\ntran 1n 2u 0 1n\nmeas tran delay trig v(vfb) val={middle:.7f} {edge}=1 "
             f"targ v(en{comparator}) val={corner['vdd'] / 2:g} rise=1\n"
             'let delay_ns = delay * 1e9\necho "delay_ns = $&delay_ns"\n.endc\n.end\n')
    return spice.values(spice.run(deck, folder))["delay_ns"]


def test_delay_agrees_with_a_plain_step(slow_delay, tmp_path):
    levels = {1: 0.6 + slow_delay["en1_trip_mv"] / 1000 + 0.010, 2: 0.6 - slow_delay["en2_trip_mv"] / 1000 - 0.010}
    with ThreadPoolExecutor(2) as pool:
        plain = dict(zip(levels, pool.map(lambda item: plain_step(*item, tmp_path / f"en{item[0]}"), levels.items())))
    for comparator, delay in plain.items():
        print(f"EN{comparator} at {SLOW}, 10 mV past its trip: delay bench {slow_delay[f'en{comparator}_ns']:.1f} ns, "
              f"plain PWL step {delay:.1f} ns")
        assert slow_delay[f"en{comparator}_ns"] == pytest.approx(delay, abs=3.0)


def test_trip_bench_converges_where_a_cold_start_failed(tmp_path):
    """Sample 123 of signoff's 200 at typical, on the schematic: from 0 V on IB the operating point at the start
    of EN2's fine sweep does not converge, and the benches' nodeset of IB carries it to both trip points."""
    fixture = Path(__file__).parent / "fixtures" / "trip_seed123"
    deck = (fixture / "run.sp").read_text().replace("/opt/pdk/", f"{spice.kit_root().parent}/")
    nodeset = [line for line in bench.read(bench.TRIP_DECK).splitlines() if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(iba)=0.45 v(ibb)=0.45"]
    for name in ("cold", "seeded"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text((fixture / "cells.spice").read_text())
    with pytest.raises(spice.SpiceError, match="en2_mv: no such variable"):
        spice.run(deck, tmp_path / "cold")
    seeded = deck.replace(".control\n", f"{nodeset[0]}\n.control\n", 1)
    printed = spice.values(spice.run(seeded, tmp_path / "seeded"))
    assert printed["en1_mv"] == pytest.approx(11.3134, abs=0.001)
    assert printed["en2_mv"] == pytest.approx(10.1296, abs=0.001)
